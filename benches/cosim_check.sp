* cosim_check: ft_logic (Verilator model build/logic/ft_logic_loop.so, `make -f logic.mk verilate-loop`)
* run in ngspice through d_cosim, to check the wrapper's vectors (order of ports and bits) and the
* timing. A 150 MHz reference pulse through 50 ohm and a 20 fF gate load clocks it through an
* adc_bridge; div_clk is the same pulse 0.3 ns later (a divider in lock); rst_n, hold and early
* come from sources, the presets from 0 V / 1.2 V rails, all through adc_bridges; swing_hi is the
* inverse of win (a swing inside the level-control window, so the tail holds its preset); every
* output comes back through a dac_bridge (0/1.2 V, 50 ps edges) into 5 fF. Prints `cosim_* = N`
* lines: the codes read back in reset and in HOLD (port and bit order), the states and gears on the
* HOLD path, the fine code under early = 0 then early = 1 in high gear, the P-unit requests in low
* gear, lock after two good windows in TRACK (which needs div_clk's edges counted), the
* clock-to-output delay, and a count of failed checks. Run from the project's root:
* ngspice -b benches/cosim_check.sp
* Timing: rising reference edges at 0.5 ns + k * 6.667 ns; d_cosim's outputs follow the input
* edge that caused them by its delay (1 ns, set below), plus the dac_bridge's 50 ps edge; each
* output is read 3 ns after its edge. Registers of the loop bench's near-lock build (logic.mk's
* LOGIC_LOOP_GPARAMS: KP_HIGH 10, KI_HIGH 1/8 LSB, T_ACQ 6, T_SET 24, W_LOG2 3; the rest at reset values).
* rst_n rises at 20 ns: the synchroniser lets go at edge 4, HOLD from edge 5; hold falls at 75 ns:
* ACQUIRE from edge 12, SETTLE from 18, TRACK from 42. The lock detector's windows start at edge
* 16, again at 43 on TRACK's first cycle, and end at 107 and 171: lock at edge 171.

.options method=trap

* ---- sources (real edges and source impedance) ----
Vhi hi 0 1.2
Vlo lo 0 0
Vref refs 0 pulse(0 1.2 0.5n 50p 50p 3.2833n 6.6667n)
Rref refs ref_clk 50
Cref ref_clk 0 20f
Vdiv divs 0 pulse(0 1.2 0.8n 50p 50p 3.2833n 6.6667n)
Rdiv divs div_clk 50
Cdiv div_clk 0 5f
Vrst rst_n 0 pwl(0 0 20n 0 20.05n 1.2)
Vhold hold 0 pwl(0 1.2 75n 1.2 75.05n 0)
* early: 0 until 101 ns (after edge 15), 1 until 134 ns (after edge 20), then alternating a cycle
* each (1 during the cycle that ends at edge 21, 0 for edge 22, ...)
Vestep est 0 pwl(0 0 101n 0 101.05n 1.2)
Vealt eal 0 pulse(0 1.2 134n 50p 50p 6.6167n 13.3333n)
Bearly earlys 0 V = time < 134n ? V(est) : V(eal)
Rearly earlys early 50
Cearly early 0 5f

* ---- analog to digital: thresholds at mid rail, 10 ps bridge delay ----
.model adc12 adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
Actl [ref_clk rst_n hold early div_clk] [d_ref d_rst d_hold d_early d_div] adc12
* presets: band 45 (101101), fine 100 (01100100), fraction 10/16 (1010), tail 19 (10011)
Apb [hi lo hi hi lo hi] [d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0] adc12
Apf [lo hi hi lo lo hi lo lo] [d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0] adc12
Apq [hi lo hi lo] [d_pq3 d_pq2 d_pq1 d_pq0] adc12
Apt [hi lo lo hi hi] [d_pt4 d_pt3 d_pt2 d_pt1 d_pt0] adc12
* the level detector inside its window: above vsw_lo (win = 0), below vsw_hi (win = 1)
.model inv1 d_inverter(rise_delay=10p fall_delay=10p)
Ainv d_win d_swing inv1

* ---- the logic: in_vec[28:0] and out_vec[30:0], first node = most significant bit ----
.model ftlogic d_cosim(simulation="build/logic/ft_logic_loop.so" delay=1n)
Alogic [d_ref d_rst d_hold d_early d_swing d_div d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0
+ d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pq3 d_pq2 d_pq1 d_pq0
+ d_pt4 d_pt3 d_pt2 d_pt1 d_pt0]
+ [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_pp d_pn
+ d_t4 d_t3 d_t2 d_t1 d_t0 d_win d_en d_drst d_s3 d_s2 d_s1 d_s0 d_g1 d_g0 d_lock] ftlogic

* ---- digital to analog: 0/1.2 V, 50 ps edges, into 5 fF each ----
.model dac12 dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=50p t_fall=50p)
Aout [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_pp d_pn
+ d_t4 d_t3 d_t2 d_t1 d_t0 d_win d_en d_drst d_s3 d_s2 d_s1 d_s0 d_g1 d_g0 d_lock]
+ [b5 b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 pp pn t4 t3 t2 t1 t0 win dco_en div_rst
+ s3 s2 s1 s0 g1 g0 lock] dac12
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
Cs3 s3 0 5f
Cs2 s2 0 5f
Cs1 s1 0 5f
Cs0 s0 0 5f
Cg1 g1 0 5f
Cg0 g0 0 5f
Clk lock 0 5f

.control
set num_threads=1
tran 10p 1410n 0 20p
let band = (32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)) / 1.2
let fine = (128*v(f7) + 64*v(f6) + 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / 1.2
let tail = (16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)) / 1.2
let state = (8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0)) / 1.2
let gear = (2*v(g1) + v(g0)) / 1.2
let ppv = v(pp) / 1.2
let pnv = v(pn) / 1.2
let env = v(dco_en) / 1.2
let drv = v(div_rst) / 1.2
let lockv = v(lock) / 1.2
* samples 3 ns after a rising edge k (0.5 ns + k * 6.667 ns): outputs have settled
* in reset (edge 2)
meas tran band_rst find band at=16.83n
meas tran fine_rst find fine at=16.83n
meas tran tail_rst find tail at=16.83n
meas tran state_rst find state at=16.83n
meas tran en_rst find env at=16.83n
* HOLD (edge 8): codes at the presets, DCO on, gear off
meas tran state_hold find state at=56.83n
meas tran gear_hold find gear at=56.83n
meas tran band_hold find band at=56.83n
meas tran fine_hold find fine at=56.83n
meas tran tail_hold find tail at=56.83n
meas tran en_hold find env at=56.83n
meas tran dr_hold find drv at=56.83n
* ACQUIRE, high gear from the preset 100 + 10/16: early = 0 for the updates at edges 13-15, 1 from 16
meas tran state_acq find state at=90.17n
meas tran gear_acq find gear at=90.17n
meas tran fine_13 find fine at=90.17n
meas tran fine_15 find fine at=103.5n
meas tran fine_16 find fine at=110.17n
meas tran fine_18 find fine at=123.5n
meas tran dr_acq find drv at=123.5n
* SETTLE (edge 30), TRACK (edges 52 and 53: P requests follow the alternating early)
meas tran state_set find state at=203.5n
meas tran gear_set find gear at=203.5n
meas tran state_trk find state at=350.17n
meas tran gear_trk find gear at=350.17n
meas tran pp_52 find ppv at=350.17n
meas tran pn_52 find pnv at=350.17n
meas tran pp_53 find ppv at=356.83n
meas tran pn_53 find pnv at=356.83n
meas tran tail_trk find tail at=356.83n
* lock: not after edge 170, set after edge 171
meas tran lock_170 find lockv at=1136.83n
meas tran lock_171 find lockv at=1143.5n
meas tran state_end find state at=1403.5n
* delay from the reference edge 12 (HOLD -> ACQUIRE) to state[1] at the dac_bridge's output
meas tran tdel trig v(ref_clk) val=0.6 rise=13 targ v(s1) val=0.6 rise=1
echo cosim_band_reset = $&band_rst
echo cosim_fine_reset = $&fine_rst
echo cosim_tail_reset = $&tail_rst
echo cosim_state_reset = $&state_rst
echo cosim_dco_en_reset = $&en_rst
echo cosim_state_hold = $&state_hold
echo cosim_gear_hold = $&gear_hold
echo cosim_band_hold = $&band_hold
echo cosim_fine_hold = $&fine_hold
echo cosim_tail_hold = $&tail_hold
echo cosim_dco_en_hold = $&en_hold
echo cosim_div_rst_hold = $&dr_hold
echo cosim_state_acquire = $&state_acq
echo cosim_gear_acquire = $&gear_acq
echo cosim_fine_edge13 = $&fine_13
echo cosim_fine_edge15 = $&fine_15
echo cosim_fine_edge16 = $&fine_16
echo cosim_fine_edge18 = $&fine_18
echo cosim_div_rst_acquire = $&dr_acq
echo cosim_state_settle = $&state_set
echo cosim_gear_settle = $&gear_set
echo cosim_state_track = $&state_trk
echo cosim_gear_track = $&gear_trk
echo cosim_pp_edge52 = $&pp_52
echo cosim_pn_edge52 = $&pn_52
echo cosim_pp_edge53 = $&pp_53
echo cosim_pn_edge53 = $&pn_53
echo cosim_tail_track = $&tail_trk
echo cosim_lock_edge170 = $&lock_170
echo cosim_lock_edge171 = $&lock_171
echo cosim_state_end = $&state_end
let tdel_ps = tdel * 1e12
echo cosim_clk_to_out_ps = $&tdel_ps
let nfail = 0
let nfail = nfail + (abs(band_rst - 45) gt 0.1) + (abs(fine_rst - 100) gt 0.1)
let nfail = nfail + (abs(tail_rst - 19) gt 0.1) + (abs(state_rst) gt 0.1) + (abs(en_rst) gt 0.1)
let nfail = nfail + (abs(state_hold - 1) gt 0.1) + (abs(gear_hold) gt 0.1) + (abs(band_hold - 45) gt 0.1)
let nfail = nfail + (abs(fine_hold - 100) gt 0.1) + (abs(tail_hold - 19) gt 0.1)
let nfail = nfail + (en_hold lt 0.9) + (dr_hold gt 0.1)
let nfail = nfail + (abs(state_acq - 2) gt 0.1) + (abs(gear_acq - 1) gt 0.1)
* high gear (KP 10, 1/8 LSB a cycle, sigma-delta carry) from 100.625: 110 after one rise (residue
* 0.75), 111 after three (the carries of 100.875 and 101.0), then 91 at the first fall (the carry of
* 100.875) and 90 after three falls (100.625 without a carry); a fraction's bits in reverse order
* (5/16) would give 110 after three rises
let nfail = nfail + (abs(fine_13 - 110) gt 0.1) + (abs(fine_15 - 111) gt 0.1)
let nfail = nfail + (abs(fine_16 - 91) gt 0.1) + (abs(fine_18 - 90) gt 0.1) + (dr_acq gt 0.1)
let nfail = nfail + (abs(state_set - 3) gt 0.1) + (abs(gear_set - 2) gt 0.1)
let nfail = nfail + (abs(state_trk - 4) gt 0.1) + (abs(gear_trk - 3) gt 0.1)
let nfail = nfail + (pp_52 lt 0.9) + (pn_52 gt 0.1) + (pp_53 gt 0.1) + (pn_53 lt 0.9)
let nfail = nfail + (abs(tail_trk - 19) gt 0.1)
let nfail = nfail + (lock_170 gt 0.1) + (lock_171 lt 0.9) + (abs(state_end - 4) gt 0.1)
let nfail = nfail + (abs(tdel_ps - 1035) gt 30)
echo cosim_failures = $&nfail
.endc
.end
