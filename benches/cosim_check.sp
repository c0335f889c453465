* cosim_check: ft_logic (Verilator model build/logic/ft_logic_ng.so, `make -f logic.mk verilate`)
* run in ngspice through d_cosim. A 150 MHz reference pulse through 50 ohm and a 20 fF gate load
* clocks it through an adc_bridge; rst_n, hold, early and swing_hi come from sources, the presets
* from 0 V / 1.2 V rails, all through adc_bridges; every output comes back through a dac_bridge
* (0/1.2 V, 50 ps edges) into 5 fF. Prints `cosim_* = N` lines: the codes read back at reset
* (port and bit order), the fine code under early = 0 then early = 1 in high gear, the P-unit
* requests in low gear, the tail stepping down with the swing above the window, and a count of
* failed checks. Run from the project's root: ngspice -b benches/cosim_check.sp
* Timing: rising reference edges at 0.5 ns + k * 6.667 ns; d_cosim's outputs follow the input
* edge that caused them by its delay (1 ns, set below), plus the dac_bridge's 50 ps edge.
* Default build: T_ACQ 16, T_SETTLE 32, ALC_PERIOD 16. rst_n rises at 20 ns; the synchroniser
* releases on edge 4 (27.2 ns), ACQUIRE runs from edge 5 (33.8 ns) for 16 cycles, SETTLE from
* edge 21 (140.5 ns), TRACK from edge 53 (353.8 ns).

.options method=trap

* ---- sources (real edges and source impedance) ----
Vhi hi 0 1.2
Vlo lo 0 0
Vref refs 0 pulse(0 1.2 0.5n 50p 50p 3.2833n 6.6667n)
Rref refs ref_clk 50
Cref ref_clk 0 20f
Vrst rst_n 0 pwl(0 0 20n 0 20.05n 1.2)
* early = 0 (DCO lags: raise the frequency) until 81 ns, 1 until 201 ns, 0 until 401 ns, then 1
Vearly earlys 0 pwl(0 0 81n 0 81.05n 1.2 201n 1.2 201.05n 0 401n 0 401.05n 1.2)
Rearly earlys early 50
Cearly early 0 5f
* swing above the window on both references: the tail must step down when level control acts
Vswing swing_hi 0 1.2

* ---- analog to digital: thresholds at mid rail, 10 ps bridge delay ----
.model adc12 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
Actl [ref_clk rst_n lo early swing_hi] [d_ref d_rst d_hold d_early d_swing] adc12
* presets: band 45 (101101), fine 100 (01100100), tail 19 (10011)
Apb [hi lo hi hi lo hi] [d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0] adc12
Apf [lo hi hi lo lo hi lo lo] [d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0] adc12
Apt [hi lo lo hi hi] [d_pt4 d_pt3 d_pt2 d_pt1 d_pt0] adc12

* ---- the logic: in_vec[23:0] and out_vec[28:0], first node = most significant bit ----
.model ftlogic d_cosim(simulation="build/logic/ft_logic_ng.so" delay=1n)
Alogic [d_ref d_rst d_hold d_early d_swing d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0
+ d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pt4 d_pt3 d_pt2 d_pt1 d_pt0]
+ [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_pp d_pn
+ d_t4 d_t3 d_t2 d_t1 d_t0 d_win d_en d_drst d_s2 d_s1 d_s0 d_g1 d_g0] ftlogic

* ---- digital to analog: 0/1.2 V, 50 ps edges, into 5 fF each ----
.model dac12 dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=50p t_fall=50p)
Aout [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_pp d_pn
+ d_t4 d_t3 d_t2 d_t1 d_t0 d_win d_en d_drst d_s2 d_s1 d_s0 d_g1 d_g0]
+ [b5 b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 pp pn t4 t3 t2 t1 t0 win dco_en div_rst
+ s2 s1 s0 g1 g0] dac12
Cb5 b5 0 5f
Cb4 b4 0 5f
Cb3 b3 0 5f
Cb2 b2 0 5f
Cb1 b1 0 5f
Cb0 b0 0 5f
Cf7 f7 0 5f
Cf6 f6 0 5f
Cf5 f5 0 5f
Cf4 f4 0 5f
Cf3 f3 0 5f
Cf2 f2 0 5f
Cf1 f1 0 5f
Cf0 f0 0 5f
Cpp pp 0 5f
Cpn pn 0 5f
Ct4 t4 0 5f
Ct3 t3 0 5f
Ct2 t2 0 5f
Ct1 t1 0 5f
Ct0 t0 0 5f
Cwin win 0 5f
Cen dco_en 0 5f
Cdr div_rst 0 5f
Cs2 s2 0 5f
Cs1 s1 0 5f
Cs0 s0 0 5f
Cg1 g1 0 5f
Cg0 g0 0 5f

.control
set num_threads=1
tran 10p 480n 0 20p
let band = (32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) / 1.2
let fine = (128*v(f7) + 64*v(f6) + 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / 1.2
let tail = (16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)) / 1.2
let state = (4*v(s2) + 2*v(s1) + v(s0)) / 1.2
let gear = (2*v(g1) + v(g0)) / 1.2
let ppv = v(pp) / 1.2
let pnv = v(pn) / 1.2
let env = v(dco_en) / 1.2
* samples 3 ns after a rising edge k (0.5 ns + k * 6.667 ns): outputs have settled
* in reset (edge 2)
meas tran band_rst find band at=16.83n
meas tran fine_rst find fine at=16.83n
meas tran tail_rst find tail at=16.83n
meas tran state_rst find state at=16.83n
meas tran gear_rst find gear at=16.83n
meas tran en_rst find env at=16.83n
* ACQUIRE, early = 0: edges 7 and 12
meas tran state_acq find state at=50.17n
meas tran gear_acq find gear at=50.17n
meas tran fine_a find fine at=50.17n
meas tran fine_b find fine at=83.5n
* ACQUIRE, early = 1 (from 81 ns, captured at the falling edge 83.8 ns): edges 14 and 20
* (the step of tail at edge 21 is the first level-control period's, 16 cycles after ACQUIRE began)
meas tran fine_c find fine at=96.83n
meas tran fine_d find fine at=136.8n
meas tran tail_acq find tail at=136.8n
meas tran tail_set find tail at=203.5n
meas tran tail_set2 find tail at=350.2n
* SETTLE (edges 30 and 52), TRACK (edges 56, 63 and 70)
meas tran state_set find state at=203.5n
meas tran gear_set find gear at=203.5n
meas tran state_trk find state at=376.8n
meas tran gear_trk find gear at=376.8n
meas tran pp_trk find ppv at=376.8n
* delay from the reference edge 5 (RESET -> ACQUIRE) to state[1] at the dac_bridge's output
meas tran tdel trig v(ref_clk) val=0.6 rise=6 targ v(s1) val=0.6 rise=1
meas tran pn_trk find pnv at=376.8n
meas tran pp_trk2 find ppv at=423.5n
meas tran pn_trk2 find pnv at=423.5n
meas tran tail_trk find tail at=470.2n
echo cosim_band_reset = $&band_rst
echo cosim_fine_reset = $&fine_rst
echo cosim_tail_reset = $&tail_rst
echo cosim_state_reset = $&state_rst
echo cosim_dco_en_reset = $&en_rst
echo cosim_state_acquire = $&state_acq
echo cosim_gear_acquire = $&gear_acq
echo cosim_fine_early0_edge7 = $&fine_a
echo cosim_fine_early0_edge12 = $&fine_b
echo cosim_fine_early1_edge14 = $&fine_c
echo cosim_fine_early1_edge20 = $&fine_d
echo cosim_tail_acquire_edge20 = $&tail_acq
echo cosim_tail_settle_edge30 = $&tail_set
echo cosim_tail_settle_edge52 = $&tail_set2
echo cosim_state_settle = $&state_set
echo cosim_gear_settle = $&gear_set
echo cosim_state_track = $&state_trk
echo cosim_gear_track = $&gear_trk
echo cosim_pp_track_early0 = $&pp_trk
echo cosim_pn_track_early0 = $&pn_trk
echo cosim_pp_track_early1 = $&pp_trk2
echo cosim_pn_track_early1 = $&pn_trk2
echo cosim_tail_track_edge70 = $&tail_trk
let tdel_ps = tdel * 1e12
echo cosim_clk_to_out_ps = $&tdel_ps
let nfail = 0
let nfail = nfail + (abs(band_rst - 45) gt 0.1) + (abs(fine_rst - 100) gt 0.1)
let nfail = nfail + (abs(tail_rst - 19) gt 0.1) + (abs(state_rst) gt 0.1) + (abs(en_rst) gt 0.1)
let nfail = nfail + (abs(state_acq - 2) gt 0.1) + (abs(gear_acq - 1) gt 0.1)
* high gear from preset 100: +6 P, +1/2 a cycle (early = 0), then -6 P, -1/2 (early = 1)
let nfail = nfail + (abs(fine_a - 107) gt 0.1) + (abs(fine_b - 110) gt 0.1)
let nfail = nfail + (abs(fine_c - 96) gt 0.1) + (abs(fine_d - 94) gt 0.1)
* one trim step down at the end of ACQUIRE (edge 21), frozen in SETTLE, one step in TRACK (edge 69)
let nfail = nfail + (abs(tail_acq - 19) gt 0.1) + (abs(tail_set - 18) gt 0.1)
let nfail = nfail + (abs(tail_set2 - 18) gt 0.1)
let nfail = nfail + (abs(state_set - 3) gt 0.1) + (abs(gear_set - 2) gt 0.1)
let nfail = nfail + (abs(state_trk - 4) gt 0.1) + (abs(gear_trk - 3) gt 0.1)
let nfail = nfail + (pp_trk lt 0.9) + (pn_trk gt 0.1) + (pp_trk2 gt 0.1) + (pn_trk2 lt 0.9)
let nfail = nfail + (abs(tail_trk - 17) gt 0.1)
let nfail = nfail + (abs(tdel_ps - 1035) gt 30)
echo cosim_failures = $&nfail
.endc
.end
