* buffer: tank-driven ft_buf into 200 fF at 4.8 GHz; prints duty_pct, pbuf_mw, tbuf_ps_per_mv, swing_v
* The tank: a differential sine, +-0.25 V a side around 0 V, through 165 ohm a side (half the
* tank's parallel resistance). vclk from {vreg} through 1 ohm; ibias from {vdd} through 10 kohm,
* 50 uA into the block's bias diode (its node sits near 0.71 V). Load: 200 fF of kit MIM.
* One transient: 50 ns for the block's duty loop to settle, then duty, swing and power over the
* 10 whole cycles after 50 ns; at 54 ns vclk steps up 10 mV (0.2 ns ramp) and the rising-edge
* delay from ta is read again 6 ns later (the duty loop moves little in 6 ns), for the delay
* sensitivity to vclk. Duty: high time over period at vclk/2. clk_out's mean period over those
* 10 cycles must equal the input's within 1%, or the run fails (a lost or extra edge).
.param f0=4.8g
Vclk vc0 0 pwl(0 {vreg} 54n {vreg} 54.2n {vreg+0.01})
Rclk vc0 vclk 1
Vdd vdd 0 {vdd}
Rib vdd ibias 10k
Vsa sa 0 sin(0 0.25 {f0} 0 0 0)
Vsb sb 0 sin(0 0.25 {f0} 0 0 180)
Rsa sa ta 165
Rsb sb tb 165
Xbuf ta tb clk_out ibias vclk 0 ft_buf
* 200 fF load: 11.5 x 11.5 um MIM (1.5 fF/um2)
XCl clk_out 0 cap_cmim w=11.5u l=11.5u
.options method=trap
.tran 2p 61n 0 2p
.control
run
meas tran vmid avg v(vclk) from=50n to=52.5n
let th = vmid/2
let k = 1
let hsum = 0
let tsum = 0
while k <= 10
  meas tran t_r when v(clk_out)=$&th rise=$&k td=50n
  meas tran t_f when v(clk_out)=$&th fall=1 td=$&t_r
  meas tran t_n when v(clk_out)=$&th rise=1 td=$&t_f
  let hsum = hsum + t_f - t_r
  let tsum = tsum + t_n - t_r
  let k = k + 1
end
let per = tsum/10
if abs(per*4.8e9 - 1) > 0.01
  echo "error: clk_out period $&per s is not the input's (a lost or extra edge)"
  quit 1
end
meas tran vhi max v(clk_out) from=50n to=52.08n
meas tran vlo min v(clk_out) from=50n to=52.08n
meas tran ivclk avg i(Vclk) from=50n to=52.08n
let duty_pct = 100*hsum/tsum
let pbuf_mw = -1000*ivclk*vmid
let swing_v = vhi - vlo
echo "duty_pct = $&duty_pct"
echo "pbuf_mw = $&pbuf_mw"
echo "swing_v = $&swing_v"
* delay from ta's rising zero crossing to clk_out's next rising crossing, before and after the step
meas tran tin0 when v(ta)=0 rise=1 td=52.5n
meas tran tout0 when v(clk_out)=$&th rise=1 td=$&tin0
meas tran vmid1 avg v(vclk) from=59n to=61n
let th1 = vmid1/2
meas tran tin1 when v(ta)=0 rise=1 td=59.5n
meas tran tout1 when v(clk_out)=$&th1 rise=1 td=$&tin1
let ddly = (tout1 - tin1) - (tout0 - tin0)
* the same edge before and after: fold the change into one half period either way
if ddly > 0.5/4.8e9
  let ddly = ddly - 1/4.8e9
end
if ddly < -0.5/4.8e9
  let ddly = ddly + 1/4.8e9
end
let tbuf_ps_per_mv = 1e12*ddly/(1000*(vmid1 - vmid))
echo "tbuf_ps_per_mv = $&tbuf_ps_per_mv"
.endc
