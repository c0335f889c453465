* ft_top: Funnel-Tank's analog level, every analog block joined; the logic (rtl/ft_logic.sv)
* joins it in the closed-loop deck through ngspice's d_cosim, since a co-simulated model can't
* sit inside a SPICE subcircuit. This level is .included by the loop deck and never listed as a
* cell, so that a drawn child's layout is not hidden by it.
*
* Ports (logic side at 0/1.2 V from the logic on vdd; analog outputs on their own rails):
*   ref        reference input, 150 MHz from the link partner (0..vdd through 50 ohm)
*   clk_out    forwarded 4.8 GHz clock into the pad load (200 fF)
*   ref_clk    received reference (vclk levels): the logic's clock
*   div_clk    divided clock (vclk levels), brought out for the bench's phase measurement
*   early      bang-bang decision (vclk levels): 1 = divider edge first, lower the frequency
*   swing_hi   level detector decision (vdco levels): 1 = swing above the selected reference
*   win        logic: 1 = compare the swing with vsw_hi, 0 = with vsw_lo
*   band5..0, fine7..0, tail4..0   logic: DCO codes (higher band/fine = higher frequency)
*   ppreq pnreq  logic: P-unit requests for one reference cycle; gated here to a quarter period
*   dco_en     logic: DCO and level detector enable
*   div_rst    logic: divider reset (1 holds the dividers)
*   ta tb      the tank, brought out for test (a bench observes it, and starts the oscillator with
*              a small current pulse where a real tank starts from its noise)
*   vdd vss    1.2 V supply and ground
*
* Rails (architecture, Rails; DR1): ft_bias, LDO B and the reference receiver are enabled
* whenever vdd is present, never by a logic output: the logic's clock depends on them (a dead
* chip otherwise). LDO A (vdco) is enabled from vdd as well; the DCO itself waits for dco_en.
.subckt ft_top ref clk_out ref_clk div_clk early swing_hi win band5 band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ppreq pnreq tail4 tail3 tail2 tail1 tail0 dco_en
+ div_rst ta tb vdd vss

* ---- bias, references and the two LDOs ----
* vref trim code 100 (mid-scale) and swing code 100 (target 0.50 V differential peak) are tied
* here until the register block drives them.
Xth1 trim2 vdd vss sg13g2_tiehi
Xtl1 trim1 vdd vss sg13g2_tielo
Xtl2 trim0 vdd vss sg13g2_tielo
Xth2 sw2 vdd vss sg13g2_tiehi
Xtl3 sw1 vdd vss sg13g2_tielo
Xtl4 sw0 vdd vss sg13g2_tielo
Xbias vdd vref trim2 trim1 trim0 iref_dco iref_div iref_buf vsw_hi vsw_lo sw2 sw1 sw0 vdd vss ft_bias
XldoA vdd vref vdd vdco vss ft_ldo
XldoB vdd vref vdd vclk vss ft_ldo

* ---- oscillator ----
Xcoil ta tb vss ft_coil
Xdco ta tb band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ pp pn tail4 tail3 tail2 tail1 tail0 dco_en iref_dco vdco vss ft_dco
* The level detector is on whenever vdco is: its megohm bias dividers take about 100 ns to
* settle, longer than the first level-control decision after the DCO starts.
Xpk ta tb vsw_hi vsw_lo win ref_clk swing_hi vdco vdco vss ft_peakdet
Cwta ta vss 8f   $ tank to divider and buffer taps: about 60 um of top metal a side
Cwtb tb vss 8f   $ the same on tb, so the tank stays symmetric

* ---- feedback divider: CML /2, CML-to-CMOS (DR7), four TSPC /2: 4.8 GHz / 32 = 150 MHz ----
Xd1 ta tb div_rst d1p d1n iref_div vclk vss ft_div_cml
Xcc d1p d1n c2 vclk vss ft_c2c
Xt1 c2 q1 qb1 div_rst vclk vss ft_div_tspc
Xt2 q1 q2 qb2 div_rst vclk vss ft_div_tspc
Xt3 q2 q3 qb3 div_rst vclk vss ft_div_tspc
Xt4 q3 q4 qb4 div_rst vclk vss ft_div_tspc
Cwdiv q4 vss 15f   $ last TSPC to the divider's output driver: about 100 um of Metal2
* Output driver of div_clk: a copy of ft_refrx's output stage (3/6 um then 12/24 um) with a copy of
* ref_clk's load, so the detector's two inputs rise with the same edge at every corner: its balance
* point moves about 0.4 ps per ps of edge difference, and the last TSPC's own q edge (about 100 ps,
* 20-80%) would put it some 40 ps off (bbpd bench, scratch check). Two kit inverters first give the
* copied stage an input edge as steep as the receiver's AC-coupled input; without them the loop
* held its phase about 3 ps early (loop bench, typ).
Xdi1 dq1 q4 vclk vss sg13g2_inv_2
Xdi2 dq2 dq1 vclk vss sg13g2_inv_4
XMdn1 dd dq2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2       $ as ft_refrx's first inverter
XMdp1 dd dq2 vclk vclk sg13_lv_pmos w=6u l=0.13u ng=2
XMdn2 div_clk dd vss vss sg13_lv_nmos w=12u l=0.13u ng=6  $ as ft_refrx's output inverter
XMdp2 div_clk dd vclk vclk sg13_lv_pmos w=24u l=0.13u ng=12
Cwdc div_clk vss 30f   $ divider to detector: routed like ref_clk (about 150 um of Metal2)
Xdl dl_y div_clk vclk vclk vss sg13g2_nand2_1   $ dummy: the level detector's clock gate on ref_clk

* ---- P window (DR2): the P unit acts only while the 300 MHz stage is high and the 150 MHz stage
* low, the third quarter after a divider edge, away from the logic's output changes (about 1 ns
* after ref_clk's rising edge). Measured in the loop bench's typ run (TRACK): each window pulse
* starts 3.35 ns after the divider edge and lasts 1.37 ns, not the full 1.67 ns quarter, and a
* 0.23 ns runt follows at the next divider edge, where q3 rises before qb4 falls (the ripple
* divider's decode glitch). Both shrink or add to the P step: open (signoff/pending, p_window).
Xgp pp ppreq q3 qb4 vclk vss sg13g2_and3_1
Xgn pn pnreq q3 qb4 vclk vss sg13g2_and3_1

* ---- reference and detector ----
Xrx ref ref_clk vclk vss ft_refrx
* (ref_clk's route, about 150 um of Metal2, is counted inside ft_refrx)
Xpd ref_clk div_clk early vclk vclk vss ft_bbpd
* (early's route to the logic is counted inside ft_bbpd)

* ---- forwarded clock ----
Xbuf ta tb clk_out iref_buf vclk vss ft_buf
.ends ft_top
