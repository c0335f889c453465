* clkpaths: the detector's two inputs through their real paths, for their supply sensitivity.
* benches/bbpd.py runs this deck at vclk - 10 mV and vclk + 10 mV after the corner's header, the
* cells and these lines of its own:
*   .param dv=      vclk's offset from vreg
*   .tran           the run's step and length
* The table paths.txt holds every edge the measurements use.
*
* Divided path, as in ft_top: a tank-like differential sine (4.8 GHz, +-0.25 V a side through
* 165 ohm) into ft_div_cml, ft_c2c, four ft_div_tspc and ft_retime; div_rst held for 2 ns.
* Reference path, as in ft_top: a 150 MHz pulse 0..vdd with 50 ps edges through 50 ohm, held at
* vdd/2 until 1 ns before its first edge (the receiver's AC coupling then starts where a running
* clock leaves it), into ft_refrx and its two ft_c2c (lf = 74u).
* Both outputs drive ft_bbpd and the loads of ft_top: ~150 um of route each, the level
* detector's clock gate on ref_clk and its dummy on div_clk, the logic's clock root on ref_clk
* and its twin on div_clk (a kit buffer each, its route and its tree's trunk).
* vclk from vreg + dv through 1 ohm (the reference path from its own source of the same level, so
* that its power is read apart); the reference and the tank are the same in both runs, so a
* change of an output's edge time between the runs is the change of its path's delay.

Vvclk vclks 0 {vreg+dv}
Rvclk vclks vclk 1
Vvdd vdd 0 {vdd}
Rib vdd ibias {(vdd-0.7)/50u}

* ---- divided path ----
Vsp sp 0 sin(0 0.25 4.8e9)
Vsn sn 0 sin(0 -0.25 4.8e9)
Rsp sp ckp 165
Rsn sn ckn 165
Vrsti rsti 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Xrst rst rsti vdd 0 sg13g2_buf_1
Xd1 ckp ckn 0 d1p d1n ibias vclk 0 ft_div_cml
Xcc d1p d1n c2 vclk 0 ft_c2c
Xt1 c2 q1 qb1 z1 rst vclk 0 ft_div_tspc
Xt2 q1 q2 qb2 z2 rst vclk 0 ft_div_tspc
Xt3 q2 q3 qb3 z3 rst vclk 0 ft_div_tspc
Xt4 q3 q4 qb4 z4 rst vclk 0 ft_div_tspc
Xrt c2 q1 z2 qb2 q3 qb3 q4 rst div_clk pwin vclk 0 ft_retime
Cwc2 c2 0 8f
Cwq1 q1 0 4f
Cwz2 z2 0 3f
Cwqb2 qb2 0 3f
Cwq3 q3 0 3f
Cwqb3 qb3 0 3f
Cwq4 q4 0 3f
Cwpw pwin 0 20f
Xgp pp vdd pwin vclk 0 sg13g2_and2_1
Xgn pn 0 pwin vclk 0 sg13g2_and2_1

* ---- reference path: first edge at 7 ns; its second (13.7 ns) is the one measured ----
Vref rs rs2 PULSE(0 {vdd} 7n 50p 50p 3.2833n 6.6667n)
Vrefb rs2 0 PULSE({vdd/2} 0 6n 50p 50p 1 2)
Rref rs ref 50
* the reference path's own copy of the rail, so that its power is read apart
Vvclkr vclkrs 0 {vreg+dv}
Rvclkr vclkrs vclkr 1
Xrx ref rp rn ra rb ref_clk vclkr 0 ft_refrx
Xcra rp rn ra vclkr 0 ft_c2c lf=74u
Xcrb rp rn rb vclkr 0 ft_c2c lf=74u
Cwra ra 0 8f
Cwrb rb 0 8f
Cwrp rp 0 2f
Cwrn rn 0 2f

* ---- detector and the ports' loads ----
Xpd ref_clk div_clk early vclk vclk 0 ft_bbpd
Cwdc div_clk 0 30f
Cwrc2 ref_clk 0 30f
Xpk pk_y ref_clk vclk vclk 0 sg13g2_nand2_1
Xdl dl_y div_clk vclk vclk 0 sg13g2_nand2_1
Xlr lr_y ref_clk vclk 0 sg13g2_buf_8
Xld ld_y div_clk vclk 0 sg13g2_buf_8
Cwlr ref_clk 0 5f
Cwld div_clk 0 5f
Clr lr_y 0 96f
Cld ld_y 0 96f

.save v(ckp) v(ckn) v(div_clk) v(ref) v(ref_clk) v(vclk) i(vvclkr)
.control
set wr_singlescale
set wr_vecnames
run
wrdata paths.txt v(ckp) v(ckn) v(div_clk) v(ref) v(ref_clk) v(vclk) i(vvclkr)
.endc
.end
