* bbpd: the bang-bang detector between two equal clock edges.
* Its offset, hysteresis, sign and decision time.
* benches/bbpd.py runs this deck after the corner's header and the cells; the detector's inputs'
* delays and their supply sensitivity come from benches/clkpaths.sp in the same bench.
* Both ports are driven alike: a bench pulse 0..vreg (30 ps edges, 100 ohm) into a copy of the
* last cells of ref_clk's and div_clk's paths (a set node pulled down like ft_retime's by ~2 um of
* NMOS against 1 um of PMOS, its keeper, the 6/12 um driver), loaded as in ft_top (~150 um of
* route, the level detector's clock gate or its dummy, the logic's clock root or its twin).
* Both ports thus have the same edge at every corner, and the offset is the detector's own.
* Skew = t(ref_clk) - t(div_clk), both rising through vclk/2 at the detector's ports: positive =
* div_clk first = early should be 1. It is measured at the ports in every cycle that is judged.
* div_clk is the series sum of two pulse sources, A for odd and B for even cycles, so a single
* transient alternates two skews (sa, sb). For a skew sweep B is off and A runs with a period
* tref - dstep (rising sweep) or tref + dstep (falling sweep), so the skew moves by dstep a cycle.
* Runs (trapezoidal rule, maximum step 10 ps: 1 ps gave the same
* offsets within their 0.25 ps steps, edges within 1 ps and decision times within 10 ps):
*   (1) calibration at zero programmed skew: the bench sources' own skew and the ports' edges
*   (2) sign: +20 ps on odd cycles, -20 ps on even cycles
*   (3) coarse rising sweep, 1 ps a cycle, -8 to +8 ps
*   (4) fine rising sweep, 0.25 ps a cycle, 1.25 ps either side of the coarse flip (early 0 -> 1)
*   (5) fine falling sweep, the same range downwards (early 1 -> 0)
*   (6) +-1 ps about the centre of (4) and (5): decision times and power
* A flip is the first judged cycle whose decision differs from the sweep's starting decision; the
* offset of a sweep is the mean of that cycle's skew and the one before (+-0.125 ps in (4), (5)).
* Prints:
*   offset_ps       signed offset of the worse of the two fine sweeps (larger magnitude): the
*                   skew at which early changes; positive = div_clk must lead to give early = 1
*   offset_rise_ps  flip of the rising sweep (4);  offset_fall_ps  flip of the falling sweep (5)
*   hyst_ps         offset_rise_ps - offset_fall_ps (the pull of the previous decision)
*   decide_ns       ref_clk at vclk/2 to early at vclk/2, worse of +1 ps and -1 ps about the centre
*   sign_ok         1 when +20 ps gives early = 1 and -20 ps gives early = 0
*   refclk_edge_ps, divclk_edge_ps   20-80% rise of ref_clk and of div_clk at the ports
*   pbbpd_mw        vclk power of ft_bbpd over two cycles of run (6)
* Every measure is preset to -1 and prints nothing itself; a measure that fails leaves a value
* the deck checks, and the deck then prints an error line and quits with status 1.
.param tref=6.666667n t0=2n dcal=0 sa=0 sb=0 pera={2*tref} ampb={vreg}
Vvclk vclks 0 {vreg}
Rvclk vclks vclk 1
Vvdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 100
* the ports' copies run from their own rail, so that the power read is the detector's
Vdrv vdrv 0 {vreg}
* reference side: one pulse source
Vref rs 0 PULSE(0 {vreg} {t0} 30p 30p {tref/2-30p} {tref})
Rref rs rsrc 100
* divided side: two sources in series (odd and even cycles)
Vda na nb PULSE(0 {vreg} {t0+dcal-sa} 30p 30p {tref/2-30p} {pera})
Vdb nb 0 PULSE(0 {ampb} {t0+tref+dcal-sb} 30p 30p {tref/2-30p} {2*tref})
Rd na dsrc 100
* copies of the paths' last cells: set node (2 um NMOS, 1 um PMOS: the stacks' and the pull-up's
* strength), keeper 0.3/0.5 um, driver 6/12 um
XNr ddr rsrc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XPr ddr rsrc vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XNkr ddr ref_clk 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1
XPkr ddr ref_clk vdrv vdrv sg13_lv_pmos w=0.3u l=0.5u ng=1
XNor ref_clk ddr 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
XPor ref_clk ddr vdrv vdrv sg13_lv_pmos w=12u l=0.13u ng=6
XNd ddd dsrc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XPd ddd dsrc vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1
XNkd ddd div_clk 0 0 sg13_lv_nmos w=0.3u l=0.5u ng=1
XPkd ddd div_clk vdrv vdrv sg13_lv_pmos w=0.3u l=0.5u ng=1
XNod div_clk ddd 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
XPod div_clk ddd vdrv vdrv sg13_lv_pmos w=12u l=0.13u ng=6
* the detector and the ports' loads as in ft_top
Xpd ref_clk div_clk early en vclk 0 ft_bbpd
Cwr ref_clk 0 30f
Cwd div_clk 0 30f
Xpk pk_y ref_clk vdrv vdrv 0 sg13g2_nand2_1
Xdl dl_y div_clk vdrv vdrv 0 sg13g2_nand2_1
Xlr lr_y ref_clk vclk 0 sg13g2_buf_8
Xld ld_y div_clk vclk 0 sg13g2_buf_8
Cwlr ref_clk 0 5f
Cwld div_clk 0 5f
Clr lr_y 0 96f
Cld ld_y 0 96f
Cea early 0 10f
.options method=trap
.control
set num_threads=1
* the largest time step of every run
set tstep = 10p
* the reference's edges: t0 + (k-1) tref (t0 = 2 ns, tref = 6.666667 ns, as the .param line)
let tk3 = 2n + 2*6.666667n - 0.1n
let tk4 = 2n + 3*6.666667n - 0.1n
set tk3 = "$&tk3"
set tk4 = "$&tk4"
* scalars that outlive a run are kept in shell variables (a new run starts a new plot)
* ---- (1) calibration: zero programmed skew ----
tran 1p 22n 0 $tstep
let m_vck = -1
meas tran m_vck find v(vclk) at=20n > /dev/null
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
let m_e20 = -1
let m_e80 = -1
let m_d20 = -1
let m_d80 = -1
meas tran m_tr when v(ref_clk)=$th rise=1 td=$tk3 > /dev/null
let tw = m_tr - 1n
meas tran m_td when v(div_clk)=$th rise=1 td=$&tw > /dev/null
meas tran m_e20 when v(ref_clk)=$&v20 rise=1 td=$&tw > /dev/null
meas tran m_e80 when v(ref_clk)=$&v80 rise=1 td=$&tw > /dev/null
meas tran m_d20 when v(div_clk)=$&v20 rise=1 td=$&tw > /dev/null
meas tran m_d80 when v(div_clk)=$&v80 rise=1 td=$&tw > /dev/null
if m_tr < 0 or m_td < 0 or m_e20 < 0 or m_e80 <= m_e20 or m_d20 < 0 or m_d80 <= m_d20
  echo "error: bbpd calibration measures failed (ref_clk or div_clk edges missing)"
  quit 1
end
let sk0 = m_tr - m_td
let tedge = (m_e80 - m_e20)*1e12
set tedge = "$&tedge"
let dedge = (m_d80 - m_d20)*1e12
set dedge = "$&dedge"
set pvck = "$&m_vck"
alterparam dcal = $&sk0
* ---- (2) sign: +20 ps on odd cycles, -20 ps on even cycles (cycles 3 and 4) ----
alterparam sa = 20p
alterparam sb = -20p
reset
tran 1p 28n 0 $tstep
let m_t3 = -1
let m_t4 = -1
meas tran m_t3 when v(ref_clk)=$th rise=1 td=$tk3 > /dev/null
meas tran m_t4 when v(ref_clk)=$th rise=1 td=$tk4 > /dev/null
if m_t3 < 0 or m_t4 < 0
  echo "error: bbpd sign run lost ref_clk edges"
  quit 1
end
let a3 = m_t3 + 3.3n
let a4 = m_t4 + 3.3n
let m_e3 = -1
let m_e4 = -1
meas tran m_e3 find v(early) at=$&a3 > /dev/null
meas tran m_e4 find v(early) at=$&a4 > /dev/null
set sign_ok = 0
if m_e3 > $th
  if m_e4 < $th
    if m_e4 > -0.5
      set sign_ok = 1
    end
  end
end
* ---- (3) coarse rising sweep: -8 ps to +8 ps, 1 ps a cycle (cycles 3..19) ----
alterparam sa = -10p
alterparam sb = 0
alterparam ampb = 0
alterparam pera = 6.665667n
reset
tran 1p 126n 0 $tstep
let k = 3
let found = 0
let sc = 0
let skprev = 0
while k < 20
  let m_a = -1
  let m_b = -1
  let tk = 2n + (k - 1)*6.666667n - 0.1n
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
        echo "error: bbpd coarse sweep starts with early = 1 at -8 ps"
        quit 1
      end
    end
  end
  let skprev = skn
  let k = k + 1
end
if found = 0
  echo "error: bbpd early did not flip within the coarse sweep (-8 to +8 ps)"
  quit 1
end
set sc = "$&sc"
* ---- (4) fine rising sweep, 0.25 ps a cycle: coarse flip -1.25 to +1.25 ps (cycles 3..13) ----
let sf = $sc - 1.75e-12
alterparam sa = $&sf
alterparam pera = 6.66641700n
reset
tran 1p 93n 0 $tstep
let k = 3
let found = 0
let off = 0
let skprev = 0
while k < 14
  let m_a = -1
  let m_b = -1
  let tk = 2n + (k - 1)*6.666667n - 0.1n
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
* ---- (5) fine falling sweep, 0.25 ps a cycle: coarse flip +1.25 to -1.25 ps (cycles 3..13) ----
let sf = $sc + 1.75e-12
alterparam sa = $&sf
alterparam pera = 6.66691700n
reset
tran 1p 93n 0 $tstep
let k = 3
let found = 0
let off = 0
let skprev = 0
while k < 14
  let m_a = -1
  let m_b = -1
  let tk = 2n + (k - 1)*6.666667n - 0.1n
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
* ---- (6) +-1 ps about the centre of the two flips: decision times and power (cycles 3, 4) ----
let ctr = ($offr + $offf)/2
let sp = ctr + 1e-12
let sm = ctr - 1e-12
alterparam sa = $&sp
alterparam sb = $&sm
alterparam ampb = $pvck
alterparam pera = 13.333334n
reset
tran 1p 28n 0 $tstep
let m_r3 = -1
let m_r4 = -1
meas tran m_r3 when v(ref_clk)=$th rise=1 td=$tk3 > /dev/null
meas tran m_r4 when v(ref_clk)=$th rise=1 td=$tk4 > /dev/null
if m_r3 < 0 or m_r4 < 0
  echo "error: bbpd decision run lost ref_clk edges"
  quit 1
end
let m_x3 = -1
let m_x4 = -1
meas tran m_x3 when v(early)=$th rise=1 td=$&m_r3 > /dev/null
meas tran m_x4 when v(early)=$th fall=1 td=$&m_r4 > /dev/null
if m_x3 < m_r3 or m_x3 > m_r4 or m_x4 < m_r4
  echo "error: bbpd early did not toggle for +-1 ps about the centre (hysteresis or no decision)"
  quit 1
end
let dp = (m_x3 - m_r3)*1e9
let dm = (m_x4 - m_r4)*1e9
let decide = dp
if dm > dp
  let decide = dm
end
set decide = "$&decide"
let p1 = m_r3 - 0.5n
let p2 = p1 + 13.333334n
let m_i = 1
meas tran m_i avg i(vvclk) from=$&p1 to=$&p2 > /dev/null
if m_i >= 0
  echo "error: bbpd power measure failed"
  quit 1
end
let pw = -m_i*$pvck*1e3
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
echo "refclk_edge_ps = $tedge"
echo "divclk_edge_ps = $dedge"
echo "pbbpd_mw = $&pw"
.endc
.end
