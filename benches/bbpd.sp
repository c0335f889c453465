* bbpd bench: ft_refrx receives the 150 MHz reference and ft_bbpd compares div_clk with ref_clk.
* ref: bench pulse 0..vdd, 50 ps edges, through 50 ohm (external source). div_clk: bench pulse
* 0..vreg, 30 ps edges, through 100 ohm into a copy of ft_refrx's output inverters on its own
* vreg rail, loaded like ref_clk: both ports see the same edge at every corner, so the offset is
* the detector's own (the divider must deliver that edge; see ft_bbpd's header).
* Loads: ref_clk also drives the peak detector's comparator clock (10 fF) and the logic's clock
* bridge (10 fF); early drives the logic's bridge (10 fF). vclk from {vreg} through 1 ohm.
* Skew = t(ref_clk) - t(div_clk), both rising through vclk/2 at the detector's ports: positive =
* div_clk first = early should be 1. It is measured at the ports in every cycle that is judged.
* div_clk is the series sum of two pulse sources, A for odd and B for even cycles, so a single
* transient alternates two skews (sa, sb). For a skew sweep B is off and A runs with a period
* tref - dstep (rising sweep) or tref + dstep (falling sweep), so the skew moves by dstep a cycle.
* Runs:
*   (1) calibration at zero programmed skew: source delay, receiver delay, ref_clk edge
*   (2) sign: +20 ps on odd cycles, -20 ps on even cycles
*   (3) coarse rising sweep, 1 ps a cycle, about -12 to +12 ps
*   (4) fine rising sweep, 0.25 ps a cycle about the coarse flip (early 0 -> 1)
*   (5) fine falling sweep, 0.25 ps a cycle (early 1 -> 0)
*   (6) +-1 ps about the centre of (4) and (5): decision times and power
*   (7,8) receiver delay at vclk +-10 mV
* A flip is the first judged cycle whose decision differs from the sweep's starting decision; the
* offset of a sweep is the mean of that cycle's skew and the one before (+-0.125 ps in (4), (5)).
* Prints:
*   offset_ps       signed offset of the worse of the two fine sweeps (larger magnitude): the
*                   skew at which early changes; positive = div_clk must lead to give early = 1
*   offset_rise_ps  flip of the rising sweep (4);  offset_fall_ps  flip of the falling sweep (5)
*   hyst_ps         offset_rise_ps - offset_fall_ps (the pull of the previous decision)
*   decide_ns       ref_clk at vclk/2 to early at vclk/2, worse of +1 ps and -1 ps about the centre
*   sign_ok         1 when +20 ps gives early = 1 and -20 ps gives early = 0
*   trx_ps          ref at vdd/2 to ref_clk at vclk/2
*   refclk_edge_ps, divclk_edge_ps   20-80% rise of ref_clk and of div_clk at the ports
*   trx_ps_per_mv   magnitude of the receiver delay's change with vclk (it falls as vclk rises)
*   pbbpd_mw        vclk power of ft_refrx + ft_bbpd over two cycles of run (6)
* Every measure is preset to -1 and prints nothing itself; a measure that fails leaves a value
* the deck checks, and the deck then prints an error line and quits with status 1.
.param tref=6.666667n t0=2n dcal=0 sa=0 sb=0 pera={2*tref} ampb={vreg} dvclk=0
Vvclk vclks 0 {vreg+dvclk}
Rvclk vclks vclk 1
Ven ens 0 {vdd}
Ren ens en 100
* reference: the second source holds ref at vdd/2 until 1 ns before the first edge, so the
* receiver's self-bias starts where a running clock leaves it
Vref rs rs2 PULSE(0 {vdd} {t0} 50p 50p {tref/2-50p} {tref})
Vrefb rs2 0 PULSE({vdd/2} 0 {t0-1n} 50p 50p 1 2)
Rref rs ref 50
Vda na nb PULSE(0 {vreg} {t0+dcal-sa} 30p 30p {tref/2-30p} {pera})
Vdb nb 0 PULSE(0 {ampb} {t0+tref+dcal-sb} 30p 30p {tref/2-30p} {2*tref})
Vdiv vdiv 0 {vreg}
Rd na dsrc 100
* div_clk gets ref_clk's edge: a copy of ft_refrx's two inverters (3/6 um, 12/24 um) on the
* divider's vreg rail, loaded like ref_clk (its 30 fF of wire inside ft_refrx and the two 10 fF
* loads below, as 35 fF here on top of the 15 fF divider-to-detector wire). The detector's
* offset is measured with equal edges; a divider edge that differs moves it by about 0.4 ps per
* ps of 20-80% difference (see ft_bbpd's header).
XMap d1 dsrc vdiv vdiv sg13_lv_pmos w=6u l=0.13u ng=2
XMan d1 dsrc 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
XMbp div_clk d1 vdiv vdiv sg13_lv_pmos w=24u l=0.13u ng=12
XMbn div_clk d1 0 0 sg13_lv_nmos w=12u l=0.13u ng=6
Cdl div_clk 0 35f
Cw_div div_clk 0 15f
Xrx ref ref_clk vclk 0 ft_refrx
Xpd ref_clk div_clk early en vclk 0 ft_bbpd
Cpk ref_clk 0 10f
Clg ref_clk 0 10f
Cea early 0 10f
.options method=trap
.control
set num_threads=1
* the reference's edges: t0 + (k-1) tref (t0 = 2 ns, tref = 6.666667 ns, as the .param line);
* every edge is found after its own source edge, so an extra receiver edge while the self-bias
* settles can't shift the count
let tk4 = 2n + 3*6.666667n - 0.1n
let tk5 = 2n + 4*6.666667n
let tk6 = 2n + 5*6.666667n
set tk4 = "$&tk4"
set tk5 = "$&tk5"
set tk6 = "$&tk6"
* scalars that outlive a run are kept in shell variables (a new run starts a new plot)
* ---- (1) calibration: 5 cycles at zero programmed skew ----
tran 1p 36n 0 2p
let m_vck = -1
meas tran m_vck find v(vclk) at=30n > /dev/null
if m_vck < 0.5
  echo "error: bbpd vclk not up in the calibration run"
  quit 1
end
let th = m_vck/2
set th = "$&th"
let v20 = 0.2*m_vck
let v80 = 0.8*m_vck
let m_tr = -1
let m_td = -1
let m_tin = -1
let m_e20 = -1
let m_e80 = -1
meas tran m_tin when v(ref)=0.6 rise=1 td=$tk4 > /dev/null
meas tran m_tr when v(ref_clk)=$th rise=1 td=$&m_tin > /dev/null
let tw = m_tr - 1n
meas tran m_td when v(div_clk)=$th rise=1 td=$&tw > /dev/null
meas tran m_e20 when v(ref_clk)=$&v20 rise=1 td=$&m_tin > /dev/null
meas tran m_e80 when v(ref_clk)=$&v80 rise=1 td=$&m_tin > /dev/null
meas tran m_d20 when v(div_clk)=$&v20 rise=1 td=$&tw > /dev/null
meas tran m_d80 when v(div_clk)=$&v80 rise=1 td=$&tw > /dev/null
if m_tr < 0 or m_td < 0 or m_tin < 0 or m_e20 < 0 or m_e80 <= m_e20 or m_d20 < 0 or m_d80 <= m_d20
  echo "error: bbpd calibration measures failed (ref_clk or div_clk edges missing)"
  quit 1
end
let sk0 = m_tr - m_td
let trx = (m_tr - m_tin)*1e12
set trx = "$&trx"
let tedge = (m_e80 - m_e20)*1e12
set tedge = "$&tedge"
let dedge = (m_d80 - m_d20)*1e12
set dedge = "$&dedge"
set pvck = "$&m_vck"
alterparam dcal = $&sk0
* ---- (2) sign: +20 ps on odd cycles, -20 ps on even cycles ----
alterparam sa = 20p
alterparam sb = -20p
reset
tran 1p 42n 0 2p
let m_t5 = -1
let m_t6 = -1
meas tran m_t5 when v(ref_clk)=$th rise=1 td=$tk5 > /dev/null
meas tran m_t6 when v(ref_clk)=$th rise=1 td=$tk6 > /dev/null
if m_t5 < 0 or m_t6 < 0
  echo "error: bbpd sign run lost ref_clk edges"
  quit 1
end
let a5 = m_t5 + 3.3n
let a6 = m_t6 + 3.3n
let m_e5 = -1
let m_e6 = -1
meas tran m_e5 find v(early) at=$&a5 > /dev/null
meas tran m_e6 find v(early) at=$&a6 > /dev/null
set sign_ok = 0
if m_e5 > $th
  if m_e6 < $th
    if m_e6 > -0.5
      set sign_ok = 1
    end
  end
end
* ---- (3) coarse rising sweep: about -12 ps to +12 ps, 1 ps a cycle (cycles 3..27) ----
alterparam sa = -14p
alterparam sb = 0
alterparam ampb = 0
alterparam pera = 6.665667n
reset
tran 1p 186n 0 2p
let k = 3
let found = 0
let sc = 0
let skprev = 0
while k < 28
  let m_a = -1
  let m_b = -1
  let tk = 2n + (k - 1)*6.666667n
  meas tran m_a when v(ref_clk)=$th rise=1 td=$&tk > /dev/null
  let tw = m_a - 1n
  meas tran m_b when v(div_clk)=$th rise=1 td=$&tw > /dev/null
  if m_a < 0 or m_b < 0
    echo "error: bbpd coarse sweep lost an edge"
    quit 1
  end
  let at = m_a + 3.3n
  let m_e = -1
  meas tran m_e find v(early) at=$&at > /dev/null
  let skn = m_a - m_b
  if found = 0
    if m_e > $th
      if k > 3
        let found = 1
        let sc = (skn + skprev)/2
      else
        echo "error: bbpd coarse sweep starts with early = 1 at -12 ps"
        quit 1
      end
    end
  end
  let skprev = skn
  let k = k + 1
end
if found = 0
  echo "error: bbpd early did not flip within the coarse sweep (-12 to +12 ps)"
  quit 1
end
set sc = "$&sc"
* ---- (4) fine rising sweep: 0.25 ps a cycle from the coarse flip - 3 ps (cycles 3..28) ----
let sf = $sc - 3e-12
alterparam sa = $&sf
alterparam pera = 6.66641700n
reset
tran 1p 193n 0 2p
let k = 3
let found = 0
let off = 0
let skprev = 0
while k < 29
  let m_a = -1
  let m_b = -1
  let tk = 2n + (k - 1)*6.666667n
  meas tran m_a when v(ref_clk)=$th rise=1 td=$&tk > /dev/null
  let tw = m_a - 1n
  meas tran m_b when v(div_clk)=$th rise=1 td=$&tw > /dev/null
  if m_a < 0 or m_b < 0
    echo "error: bbpd rising sweep lost an edge"
    quit 1
  end
  let at = m_a + 3.3n
  let m_e = -1
  meas tran m_e find v(early) at=$&at > /dev/null
  let skn = m_a - m_b
  if found = 0
    if m_e > $th
      if k > 3
        let found = 1
        let off = (skn + skprev)/2
      else
        echo "error: bbpd rising sweep starts with early = 1"
        quit 1
      end
    end
  end
  let skprev = skn
  let k = k + 1
end
if found = 0
  echo "error: bbpd early did not rise within the fine rising sweep"
  quit 1
end
set offr = "$&off"
* ---- (5) fine falling sweep: 0.25 ps a cycle from the coarse flip + 3 ps (cycles 3..28) ----
let sf = $sc + 3e-12
alterparam sa = $&sf
alterparam pera = 6.66691700n
reset
tran 1p 193n 0 2p
let k = 3
let found = 0
let off = 0
let skprev = 0
while k < 29
  let m_a = -1
  let m_b = -1
  let tk = 2n + (k - 1)*6.666667n
  meas tran m_a when v(ref_clk)=$th rise=1 td=$&tk > /dev/null
  let tw = m_a - 1n
  meas tran m_b when v(div_clk)=$th rise=1 td=$&tw > /dev/null
  if m_a < 0 or m_b < 0
    echo "error: bbpd falling sweep lost an edge"
    quit 1
  end
  let at = m_a + 3.3n
  let m_e = -1
  meas tran m_e find v(early) at=$&at > /dev/null
  let skn = m_a - m_b
  if found = 0
    if m_e < $th
      if k > 3
        let found = 1
        let off = (skn + skprev)/2
      else
        echo "error: bbpd falling sweep starts with early = 0"
        quit 1
      end
    end
  end
  let skprev = skn
  let k = k + 1
end
if found = 0
  echo "error: bbpd early did not fall within the fine falling sweep"
  quit 1
end
set offf = "$&off"
* ---- (6) +-1 ps about the centre of the two flips: decision times and power ----
let ctr = ($offr + $offf)/2
let sp = ctr + 1e-12
let sm = ctr - 1e-12
alterparam sa = $&sp
alterparam sb = $&sm
alterparam ampb = $pvck
alterparam pera = 13.333334n
reset
tran 1p 42n 0 2p
let m_r5 = -1
let m_r6 = -1
meas tran m_r5 when v(ref_clk)=$th rise=1 td=$tk5 > /dev/null
meas tran m_r6 when v(ref_clk)=$th rise=1 td=$tk6 > /dev/null
if m_r5 < 0 or m_r6 < 0
  echo "error: bbpd decision run lost ref_clk edges"
  quit 1
end
let m_x5 = -1
let m_x6 = -1
meas tran m_x5 when v(early)=$th rise=1 td=$&m_r5 > /dev/null
meas tran m_x6 when v(early)=$th fall=1 td=$&m_r6 > /dev/null
if m_x5 < m_r5 or m_x5 > m_r6 or m_x6 < m_r6
  echo "error: bbpd early did not toggle for +-1 ps about the centre (hysteresis or no decision)"
  quit 1
end
let dp = (m_x5 - m_r5)*1e9
let dm = (m_x6 - m_r6)*1e9
let decide = dp
if dm > dp
  let decide = dm
end
set decide = "$&decide"
let p1 = m_r5 - 0.5n
let p2 = p1 + 13.333334n
let m_i = 1
meas tran m_i avg i(vvclk) from=$&p1 to=$&p2 > /dev/null
if m_i >= 0
  echo "error: bbpd power measure failed"
  quit 1
end
let pw = -m_i*$pvck*1e3
set pw = "$&pw"
* ---- (7,8) receiver delay at vclk +-10 mV ----
alterparam dvclk = 10m
reset
tran 1p 36n 0 2p
let m_tr = -1
let m_tin = -1
meas tran m_tin when v(ref)=0.6 rise=1 td=$tk4 > /dev/null
meas tran m_tr when v(ref_clk)=$th rise=1 td=$&m_tin > /dev/null
if m_tr < 0 or m_tin < 0
  echo "error: bbpd receiver delay measure failed at vclk + 10 mV"
  quit 1
end
let dhi = m_tr - m_tin
set dhi = "$&dhi"
alterparam dvclk = -10m
reset
tran 1p 36n 0 2p
let m_tr = -1
let m_tin = -1
meas tran m_tin when v(ref)=0.6 rise=1 td=$tk4 > /dev/null
meas tran m_tr when v(ref_clk)=$th rise=1 td=$&m_tin > /dev/null
if m_tr < 0 or m_tin < 0
  echo "error: bbpd receiver delay measure failed at vclk - 10 mV"
  quit 1
end
let dlo = m_tr - m_tin
let sens = abs($dhi - dlo)*1e12/20
let offr = $offr*1e12
let offf = $offf*1e12
let offw = offr
if abs(offf) > abs(offr)
  let offw = offf
end
let hyst = offr - offf
echo "offset_ps = $&offw"
echo "offset_rise_ps = $&offr"
echo "offset_fall_ps = $&offf"
echo "hyst_ps = $&hyst"
echo "decide_ns = $decide"
echo "sign_ok = $sign_ok"
echo "trx_ps = $trx"
echo "refclk_edge_ps = $tedge"
echo "divclk_edge_ps = $dedge"
echo "trx_ps_per_mv = $&sens"
echo "pbbpd_mw = $pw"
.endc
.end
