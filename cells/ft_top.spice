* ft_top: Funnel-Tank's analog level, every analog block joined.
* The logic (rtl/ft_logic.sv) joins it in the closed-loop deck through ngspice's d_cosim, since a
* co-simulated model can't sit inside a SPICE subcircuit. This level is .included by the loop
* deck and never listed as a cell, so that a drawn child's layout is not hidden by it.
*
* Ports (logic side at 0/1.2 V from the logic on vdd; analog outputs on their own rails):
*   ref        reference input, 150 MHz from the link partner (0..vdd through 50 ohm)
*   clk_out    forwarded 4.8 GHz clock into the pad load (200 fF)
*   ref_clk    received reference (vclk levels): the logic's clock, whose tree starts at Xlck
*              here (the closed-loop deck's bridge takes ref_clk itself)
*   div_clk    retimed divided clock (vclk levels), brought out for the bench's phase measurement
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
* Rails (architecture, section Rails): ft_bias, LDO B and the reference receiver are enabled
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

* ---- feedback divider: CML /2, CML-to-CMOS (the CML swing alone leaves the first TSPC on at
* slow), four TSPC /2: 4.8 GHz / 32 = 150 MHz ----
* div_rst holds the TSPC stages and the retimer; the CML /2 and its converter keep running, so c2
* is whole when they are released (a converter restarted with them gave short first pulses, and
* the first stage took the first one or not as vclk moved by 10 mV)
Xd1 ta tb vss d1p d1n iref_div vclk vss ft_div_cml
Xcc d1p d1n c2 vclk vss ft_c2c
Xt1 c2 q1 qb1 z1 div_rst vclk vss ft_div_tspc
Xt2 q1 q2 qb2 z2 div_rst vclk vss ft_div_tspc
Xt3 q2 q3 qb3 z3 div_rst vclk vss ft_div_tspc
Xt4 q3 q4 qb4 z4 div_rst vclk vss ft_div_tspc
* routes, Metal2 at ~0.2 fF/um: c2 to the first stage and the retimer ~40 um, as rc's below;
* q1 to the retimer ~20 um (counted inside ft_retime on the reference side's copies); the slower
* stages' taps ~15 um each
Cwc2 c2 vss 8f
Cwq1 q1 vss 4f
Cwz2 z2 vss 3f
Cwqb2 qb2 vss 3f
Cwq3 q3 vss 3f
Cwqb3 qb3 vss 3f
Cwq4 q4 vss 3f

* ---- retimer: div_clk from the first stage's edge, and the P window ----
Xrt c2 q1 z2 qb2 q3 qb3 q4 div_rst div_clk pwin vclk vss ft_retime

* ---- reference: AC-coupled to CML levels, two converters as the divider's (their input's
* high-pass set for 150 MHz), then copies of the divided clock's last cells (ft_refrx) ----
Xrx ref rp rn ra rb ref_clk vclk vss ft_refrx
Xcra rp rn ra vclk vss ft_c2c lf=74u
Xcrb rp rn rb vclk vss ft_c2c lf=74u
Cwra ra vss 8f   $ as c2's route
Cwrb rb vss 8f
Cwrp rp vss 2f   $ receiver to converter, ~10 um each
Cwrn rn vss 2f
* the detector's two inputs: each ~150 um of Metal2 (~30 fF) from the retimer; ref_clk also clocks
* the level detector and the logic, so div_clk carries a copy of each: the level detector's clock
* gate, and the logic's clock root with its tree behind it
Cwdc div_clk vss 30f
Cwrc2 ref_clk vss 30f
Xdl dl_y div_clk vclk vclk vss sg13g2_nand2_1   $ dummy: the level detector's clock gate on ref_clk
* the logic's clock tree starts at a kit buffer beside the detector, ~25 um of Metal2 (~5 fF) from
* ref_clk. buf_8: a 7,600-cell block has ~1,000 flops, at most 8 a leaf buffer (the flow's cluster
* size), so ~4 levels; the root drives the trunk, ~400 um of Metal2 (~80 fF), and four branch
* buffers (~4 fF each), ~100 fF that its 5.9/9.0 um output stage drives as the branch buffers
* drive theirs; its 2.2/3.4 um input is ~7 fF on ref_clk. On vclk, as the clock it takes: a
* vclk-level input on a 1.2 V buffer leaves its input PMOS near its threshold (and the whole chip's DC
* operating point at slow was not found with it there); the shift to the logic's 1.2 V follows it.
Xlck lclk ref_clk vclk vss sg13g2_buf_8
Cwlr ref_clk vss 5f
Cwlk lclk vss 96f   $ the trunk and four branch buffers' inputs
* its twin on div_clk, so that both detector inputs carry the same load with the same Miller
* charge (a load on ref_clk alone slows its edge, and the balance point follows, ft_bbpd)
Xlckd lclkd div_clk vclk vss sg13g2_buf_8
Cwld div_clk vss 5f
Cwlkd lclkd vss 96f

* ---- P window: the P unit acts only while pwin is high, one quarter reference period
* (ft_retime); pwin leaves a flop, so the gates cannot pass a runt. Route to the DCO ~100 um. ----
Cwpw pwin vss 20f
Xgp pp ppreq pwin vclk vss sg13g2_and2_1
Xgn pn pnreq pwin vclk vss sg13g2_and2_1

* ---- detector ----
Xpd ref_clk div_clk early vclk vclk vss ft_bbpd
* (early's route to the logic is counted inside ft_bbpd)

* ---- forwarded clock ----
Xbuf ta tb clk_out iref_buf vclk vss ft_buf
.ends ft_top
