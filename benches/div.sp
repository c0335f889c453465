* div: the feedback divider with its retimer, driven like the tank and loaded like the loop.
* benches/div.py runs this deck four times (4.8 GHz at vclk and vclk +-10 mV, 6.2 GHz at vclk)
* after the corner's header, the cells and these lines of its own:
*   .param fin= dv= trel=   input frequency, vclk's offset from vreg, div_rst's release
*   .tran                the run's step and length
* The table div.txt holds every edge the measurements use.
*
* Input: a tank-like differential sine, +-0.25 V a side around 0 V, through 165 ohm a side (half
* the tank's 330 ohm parallel resistance). ibias from a resistor off vdd sized for 50 uA, vclk
* from vreg + dv through 1 ohm. div_rst from a kit buffer on vdd (the logic's levels), held until
* trel and then released, so every run starts from the same state; as in ft_top it holds the
* TSPC stages and the retimer, not the CML /2 and ft_c2c, which start with the run.
* Loads as in ft_top: the estimated routes, the detector's input (ft_bbpd, its reference input
* held low), the level detector's dummy gate and the logic's clock root's twin on div_clk, the
* two P-unit gates on pwin.

Vvclk vclks 0 {vreg+dv}
Rvclk vclks vclk 1
Vvdd vdd 0 {vdd}
* the ft_bias output this stands for sources 50 uA into the bias diode (~0.7 V at typ)
Rib vdd ibias {(vdd-0.7)/50u}

* ---- tank-like input ----
Vsp sp 0 sin(0 0.25 {fin})
Vsn sn 0 sin(0 -0.25 {fin})
Rsp sp ckp 165
Rsn sn ckn 165

* ---- reset: kit buffer on vdd from a 50 ps ramp, released at trel ----
Vrsti rsti 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
Xrst rst rsti vdd 0 sg13g2_buf_1

* ---- the divider and the retimer, as in ft_top ----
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

* ---- loads as in ft_top ----
Cwdc div_clk 0 30f
Xdl dl_y div_clk vclk vclk 0 sg13g2_nand2_1
Xlckd lclkd div_clk vclk 0 sg13g2_buf_8
Cwld div_clk 0 5f
Cwlkd lclkd 0 96f
Xpd 0 div_clk early vclk vclk 0 ft_bbpd
Cwpw pwin 0 20f
Xgp pp vdd pwin vclk 0 sg13g2_and2_1
Xgn pn 0 pwin vclk 0 sg13g2_and2_1

.save v(ckp) v(ckn) v(d1p) v(d1n) v(c2) v(q1) v(z2) v(q3) v(qb3) v(q4) v(xrt.z) v(xrt.cky)
+ v(xrt.cks) v(xrt.yq) v(xrt.m) v(div_clk) v(pwin) v(pp) v(vclk) v(rst) i(vvclk)
.control
set wr_singlescale
set wr_vecnames
run
wrdata div.txt v(ckp) v(ckn) v(d1p) v(d1n) v(c2) v(q1) v(z2) v(q3) v(qb3) v(q4) v(xrt.z)
+ v(xrt.cky) v(xrt.cks) v(xrt.yq) v(xrt.m) v(div_clk) v(pwin) v(pp) v(vclk) v(rst) i(vvclk)
.endc
.end
