* div: the feedback divider chain ft_div_cml -> ft_c2c -> 4 x ft_div_tspc (/32), driven like
* the tank and loaded like the loop.
*
* Input: a tank-like differential sine, +-0.25 V a side around 0 V, through 165 ohm a side (half
* the tank's 330 ohm parallel resistance). ibias from a resistor off vdd sized for 50 uA, vclk
* from {vreg} through 1 ohm. rst (all five stages) from a kit buffer, held for the first 2 ns and
* then released, so every run starts from the same divider state.
* Loads as in ft_top: q3 and qb4 drive the two P-window AND3 gates, the last output drives the
* detector wire and input (Cwdiv plus a kit inverter).
*
* Runs (trap, maximum step 2 ps = T/100 at 4.8 GHz, T/80 at 6.2 GHz):
*   1) 4.8 GHz, vclk = vreg:        fdiv48_mhz, tdiv_ps, pdiv_mw
*   2) 4.8 GHz, vclk = vreg + 10 mV: tdly_ps_per_mv = (tdiv(2) - tdiv(1)) / 10 mV
*   3) 6.2 GHz, vclk = vreg:        fdiv62_mhz
* Frequency: the output's rising edges after 5 ns are first counted (a count cannot fail); with
* at least five, f = 4 / (time of the 5th - time of the 1st); with fewer, the count over the
* window is printed as the frequency, so a failed division shows as a wrong frequency.
* tdiv_ps: the delay from the input's rising differential zero crossing to the output's rising
* edge at vclk/2, summed stage by stage along the edge that caused it (each stage from its
* output edge back to the last edge of its input that triggers it: ckp rising for the CML
* stage, d1p-d1n rising for ft_c2c (non-inverting), ck rising for each TSPC).
* The two 4.8 GHz runs are compared stage by stage, not by absolute edge times: after the
* reset ft_c2c's output starts from mid-rail, and at ss/-40 C the chain's first edge was seen
* to land one ft_c2c period apart between vclk and vclk + 10 mV.
* Each measure starts from -1 and prints nothing itself (its result is checked: a measure that
* failed leaves -1 or edges out of order, and the deck then prints an error line).

.options method=trap
.param fin=4.8e9 dv=0

* ---- supplies and bias ----
Vvclk vclks 0 {vreg+dv}
Rvclk vclks vclk 1
Vvdd vdd 0 {vdd}
* the ft_bias output this stands for sources 50 uA into the bias diode (~0.7 V at typ)
Rib vdd ibias {(vdd-0.7)/50u}
* separate rail for the bench's own logic (reset buffer), so pdiv counts the chain and its loads
Vlog vlog 0 {vreg+dv}

* ---- tank-like input ----
Vsp sp 0 sin(0 0.25 {fin})
Vsn sn 0 sin(0 -0.25 {fin})
Rsp sp ckp 165
Rsn sn ckn 165

* ---- reset: kit buffer from a 50 ps ramp, released at 2 ns ----
Vrsti rsti 0 pwl(0 {vreg+dv} 2n {vreg+dv} 2.05n 0)
Xrst rst rsti vlog 0 sg13g2_buf_1

* ---- the chain ----
Xd1 ckp ckn rst d1p d1n ibias vclk 0 ft_div_cml
Xcc d1p d1n c2 vclk 0 ft_c2c
Xt1 c2 q1 qb1 rst vclk 0 ft_div_tspc
Xt2 q1 q2 qb2 rst vclk 0 ft_div_tspc
Xt3 q2 q3 qb3 rst vclk 0 ft_div_tspc
Xt4 q3 q4 qb4 rst vclk 0 ft_div_tspc

* ---- loads as in ft_top ----
Xgp pp 0 q3 qb4 vclk 0 sg13g2_and3_1
Xgn pn 0 q3 qb4 vclk 0 sg13g2_and3_1
Cwdiv q4 0 15f $ divider to detector: about 100 um of Metal2 (ft_top's estimate)
Xdet det q4 vclk 0 sg13g2_inv_1

.control
set num_threads=1
set have1 = 0

* ================= run 1: 4.8 GHz, vclk = vreg =================
alterparam fin=4.8e9
alterparam dv=0
reset
tran 2p 40n 0 2p
let fin = 4.8e9
let t0 = 5n
let b = v(q4) gt (mean(v(vclk))/2)
let n = length(b)
let r = ((b[1,n-1] - b[0,n-2]) gt 0.5) * (time[1,n-1] gt t0)
let nedge = mean(r) * length(r)
let vh = mean(v(vclk))/2
let din = v(ckp) - v(ckn)
let dd1 = v(d1p) - v(d1n)
let pw = -v(vclk) * i(Vvclk)
if nedge ge 5
  let ta1 = -1
  meas tran ta1 when v(q4)=$&vh rise=1 td=$&t0 > /dev/null
  let tb1 = -1
  meas tran tb1 when v(q4)=$&vh rise=5 td=$&t0 > /dev/null
  if ta1 lt 0 or tb1 le ta1
    echo error: the period measure failed at 4.8 GHz
  end
  let fdiv48 = 4 / (tb1 - ta1) / 1e6
  let pav1 = -1
  meas tran pav1 avg pw from=$&ta1 to=$&tb1 > /dev/null
  let pdiv = pav1 * 1e3
  * delay, stage by stage, along the edge that made the second output edge
  let tq4 = -1
  meas tran tq4 when v(q4)=$&vh rise=2 td=$&t0 > /dev/null
  let tw = tq4 - 16 / fin
  let tq3 = -1
  meas tran tq3 when v(q3)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tq3 - 8 / fin
  let tq2 = -1
  meas tran tq2 when v(q2)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tq2 - 4 / fin
  let tq1 = -1
  meas tran tq1 when v(q1)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tq1 - 2 / fin
  let tc2 = -1
  meas tran tc2 when v(c2)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tc2 - 2 / fin
  let td1 = -1
  meas tran td1 when dd1=0 rise=1 td=$&tw > /dev/null
  let tw = td1 - 1 / fin
  let tin = -1
  meas tran tin when din=0 rise=1 td=$&tw > /dev/null
  let tdiv1 = (tq4 - tin) * 1e12
  let okord = (tin gt 0) * (td1 gt tin) * (tc2 gt td1) * (tq1 gt tc2) * (tq2 gt tq1) * (tq3 gt tq2) * (tq4 gt tq3)
  if okord lt 0.5
    echo error: a delay measure failed at 4.8 GHz (edges out of order)
  end
  set tdiv1val = "$&tdiv1"
  set have1 = 1
  echo fdiv48_mhz = $&fdiv48
  echo tdiv_ps = $&tdiv1
  echo pdiv_mw = $&pdiv
  let tst = (td1 - tin) * 1e12
  echo tcml_ps = $&tst
  let tst = (tc2 - td1) * 1e12
  echo tc2c_ps = $&tst
  let tst = (tq4 - tc2) * 1e12
  echo ttspc_ps = $&tst
else
  let fdiv48 = nedge / (40n - t0) / 1e6
  echo fdiv48_mhz = $&fdiv48
  echo error: no division at 4.8 GHz, no delay or power measured
end

* ================= run 2: 4.8 GHz, vclk = vreg + 10 mV =================
alterparam dv=0.01
reset
tran 2p 40n 0 2p
let fin = 4.8e9
let t0 = 5n
let b = v(q4) gt (mean(v(vclk))/2)
let n = length(b)
let r = ((b[1,n-1] - b[0,n-2]) gt 0.5) * (time[1,n-1] gt t0)
let nedge = mean(r) * length(r)
let vh = mean(v(vclk))/2
let din = v(ckp) - v(ckn)
let dd1 = v(d1p) - v(d1n)
if nedge ge 5
  let tq4b = -1
  meas tran tq4b when v(q4)=$&vh rise=2 td=$&t0 > /dev/null
  let tw = tq4b - 16 / fin
  let tq3b = -1
  meas tran tq3b when v(q3)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tq3b - 8 / fin
  let tq2b = -1
  meas tran tq2b when v(q2)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tq2b - 4 / fin
  let tq1b = -1
  meas tran tq1b when v(q1)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tq1b - 2 / fin
  let tc2b = -1
  meas tran tc2b when v(c2)=$&vh rise=1 td=$&tw > /dev/null
  let tw = tc2b - 2 / fin
  let td1b = -1
  meas tran td1b when dd1=0 rise=1 td=$&tw > /dev/null
  let tw = td1b - 1 / fin
  let tinb = -1
  meas tran tinb when din=0 rise=1 td=$&tw > /dev/null
  let tdiv2 = (tq4b - tinb) * 1e12
  let okord = (tinb gt 0) * (td1b gt tinb) * (tc2b gt td1b) * (tq1b gt tc2b) * (tq2b gt tq1b) * (tq3b gt tq2b) * (tq4b gt tq3b)
  if okord lt 0.5
    echo error: a delay measure failed at vclk + 10 mV (edges out of order)
  end
  if $have1 eq 1
    let sens = (tdiv2 - $tdiv1val) / 10
    echo tdly_ps_per_mv = $&sens
  else
    echo error: no delay at vclk = vreg, no supply sensitivity
  end
else
  echo error: no division at 4.8 GHz with vclk + 10 mV, no supply sensitivity
end

* ================= run 3: 6.2 GHz, vclk = vreg =================
alterparam fin=6.2e9
alterparam dv=0
reset
tran 2p 32n 0 2p
let t0 = 5n
let b = v(q4) gt (mean(v(vclk))/2)
let n = length(b)
let r = ((b[1,n-1] - b[0,n-2]) gt 0.5) * (time[1,n-1] gt t0)
let nedge = mean(r) * length(r)
let vh = mean(v(vclk))/2
if nedge ge 5
  let ta3 = -1
  meas tran ta3 when v(q4)=$&vh rise=1 td=$&t0 > /dev/null
  let tb3 = -1
  meas tran tb3 when v(q4)=$&vh rise=5 td=$&t0 > /dev/null
  if ta3 lt 0 or tb3 le ta3
    echo error: the period measure failed at 6.2 GHz
  end
  let fdiv62 = 4 / (tb3 - ta3) / 1e6
else
  let fdiv62 = nedge / (32n - t0) / 1e6
end
echo fdiv62_mhz = $&fdiv62
.endc
