#!/usr/bin/env python3
"""loop: the closed loop at one corner, in two runs (signoff command bench).

The whole chip on transistors (622 devices with ft_retime and the receiver's copies) through a
settling of some 30 reference cycles takes over 30 CPU-minutes a corner, so two runs serve in its
place, as the specification's section How it is checked allows; each figure names its run.

In-lock run (transistors). Every analog block is on transistors (ft_top and its leaf cells from
$SIGNOFF_NETLIST); the logic (rtl/, built by `make verilate-lock` into build/logic/ft_logic_lock.so,
logic.mk's LOGIC_LOCK_GPARAMS) runs in ngspice through d_cosim. The RTL has no release from HOLD
straight into TRACK, so the lock build releases HOLD into ACQUIRE with the shortest timers it
allows: one cycle of high gear, one of medium, then TRACK, with no integral gain in those two
(their proportional terms act on the phase alone), so that TRACK starts from the integrator's
preset. Presets, the fine code and the integrator's fraction (pre_fine, pre_frac), are found by
the deck's own stops in HOLD (below), the divider released PHASE0 (5 ps) late so that the two
cycles' code moves bring TRACK's start near the detector's balance point, and CYCLES (12)
closed-loop cycles follow, the last ten in TRACK. The reference comes from a 0..vdd source with 50 ps edges through 50 ohm;
clk_out drives 200 fF of MIM. One deck and one time step for the presets and the closed loop: the
trapezoidal rule at no more than 1/STEPS of the DCO period, so the presets found in the run are
right for it (the trapezoidal rule lowers an LC oscillator's frequency by (wh)^2/12, so presets
found at another step would miss). It shows the right count (one divider edge a reference edge,
32 tank cycles between divider edges) and a correction of the right sign (the fine code's
proportional moves and the P unit's requests follow the detector), and measures the hold, the
power and the plant that the settling run takes: the DCO's frequency at the release's code, the
fine LSB and the code's delay (a fit of the closed loop's phase steps to the code's moves, the
P unit's step taken out), the P unit's step (the tank's period inside the P window against after it), where the P
window opens, the band step (nominal: the band does not move in the run) and div_clk's 20-80%
edge time.

Settling run (behavioural DCO and dividers). The logic's near-lock build (`make verilate-loop`,
LOGIC_LOOP_GPARAMS: ACQUIRE 6 cycles, SETTLE 24) through d_cosim; ft_refrx with its two ft_c2c
copies and ft_bbpd on transistors on a vclk from the corner's vreg, with ft_top's wires and dummy
gates about them; the DCO's phase integrated from a frequency that follows band, fine, tail and the
P unit (pp, pn gated by a quarter-period window where the in-lock run found ft_retime's), with the
in-lock run's gains; div_clk from a copy of ft_retime's driver (6/12 um), its set node a tanh
edge whose constant the deck's stops in HOLD fit so that div_clk's 20-80% time is the in-lock
run's within EDGE_TOL (the detector's balance point moves with the difference of its two inputs'
edges). The level detector is behavioural (the swing in its window: no tail step). The same
reference edges, HOLD for S_PREFIX cycles, the divider moved at a stop so that it is 20 ps late
at the release edge, then S_CYCLES (40) cycles: ACQUIRE, SETTLE, TRACK. Its step limit is
S_TMAX, set by the detector's and receiver's edges, not by the tank.

Start of every run (both runs): the logic's reset is released before the first reference edge, and
the reference runs at 300 MHz for three edges: ft_refrx lets the first go by and passes the next two,
which the logic's two-flop reset synchroniser needs (no block but the logic uses the reference
while the DCO is off). The next edge, HOLD_EDGE, moves the logic to HOLD, its open-loop mode, in
which band and fine follow their presets on every edge; from then on the reference runs at 150 MHz
and the DCO starts, started by a 50 fC current pulse on the tank where silicon would start from
noise. Cycle n counts reference edges from HOLD_EDGE. The tail preset loads in reset only; level
control trims it in HOLD and ACQUIRE (one step at most every 8 cycles, the first at cycle 8), so
the tail must be right before the run.

The in-lock run, normally one: HOLD from the corner's START_CODES (BAND0, FINE0, TAIL0 elsewhere)
for PREFIX (13) cycles, then hold released: ACQUIRE (high gear) -> SETTLE (medium) -> TRACK (low
gear, P unit), CYCLES reference cycles in all. The band never moves inside a run (the band bank's
off nodes take some 9 ns to settle, more than the cycles between stops leave), so the deck stops
its own transient three times in HOLD (ngspice's stop and resume) and sets the fine preset from
what it measured so far (the arithmetic with the nominal fine LSB LSB_NOM, each correction
measured again at the next stop; the last with the corner's LSB_CORNER):
  A, cycle 2: the frequency and swing at the first codes, once the tank has grown. A swing more
    than 12% off its target, scaled to 4.8 GHz (SWING_BAND_EXP), or a fine code needed outside
    15-85% of its range (the band must move) ends the run here. Otherwise the fine code that
    brings the DCO to 32 f_ref, taken at edge 3.
  B, cycle 5: the frequency (a divider period's count of the tank) and swing at that code over
    the cycle before; the run ends here when the fine code needed has left 15-85%, or the swing
    is further off its target than level control mends with one step (swing_tolerance).
    Otherwise the fine code, taken at edge 6.
  D, cycle PREFIX-1: the frequency at that code over the cycle before (a divider period's count,
    a cycle after the code moved) and the divider's phase; the fine preset for the release
    (within a code or two) and the fraction's top four bits (pre_frac: the preset in sixteenths of
    an LSB, from this count and LSB_CORNER), and the reference's phase step that makes the
    divider 5 ps late at the release edge. The step is split between the last high phase and the last low phase
    before the release, so the receiver's AC-coupled input keeps its mean and its delay.
Level control decides at cycles 8 and 16, in HOLD before stop D's count and in the closed loop:
the tail must be the one it settles on (START_CODES), or a step moves the DCO after stop D's count
or during the hold (in_lock_tail_steps counts steps in the closed loop).
When a stop ends the run, the bench picks the band (by the nominal band step) and the tail (from
the swing measured) again and runs the loop again, three times at most. ft_bias alone runs first,
and its operating point seeds the whole chip's (.nodeset, ftpll/opseed.py); each run tries the shunts and solvers of ATTEMPTS in turn until its
operating point converges.

Prints, from the settling run: settle_cycles (reference cycles from the release until |phase
error| stays within 5 ps), start_phase_ps, peak_phase_ps (largest error, with its sign),
settle_hold_pp_ps (its last 10 cycles), settle_tail_steps, settle_div_edge_ps (div_clk's edge as
fitted), the model's agreement with this run (ftpll/agree.py: settle_err_pct, peak_err_pct,
settle_cycles_model, peak_ps_model, peak_ps_settle; left out, with the reason on stderr, when the
run can't be compared), settle_track_run_max (the longest run of equal detector decisions in
TRACK's low gear once the run is within its 5 ps bound: a loop in lock toggles about the
detector's balance point, a long run is a drift), settle_track_early and settle_track_late (the
decisions' balance over those cycles) and settle_track_cycles (how many; the four left out, with
the reason on stderr, when the run is not within its bound by the end) and settle_cpu_min.
From the in-lock run: hold_pp_ps (peak-to-peak phase error over the ten TRACK cycles), power_mw
(mean power from the 1.2 V bench supply over those cycles: both LDOs, bias, DCO, dividers,
detector, receiver, buffer into 200 fF; the logic's power comes from the flow),
in_lock_count_ok with in_lock_ref_cycles, in_lock_div_edges, in_lock_dco_min and in_lock_dco_max,
in_lock_sign_ok with in_lock_fine_moves, in_lock_p_requests and in_lock_sign_errors,
in_lock_track_run_max, in_lock_track_early, in_lock_track_late and in_lock_track_cycles (the
same over the run's TRACK cycles, ftpll/loopmeas.py's track_decisions),
in_lock_start_phase_ps, in_lock_peak_phase_ps, in_lock_start_df_lsb (the frequency error at the
integrator's preset, fine and fraction, by stop D's count and the fitted LSB; in_lock_fit_df_lsb
the same as the closed loop saw it, by the plant fit), in_lock_tail_steps,
in_lock_p_step_tank_ps and in_lock_p_step_measured (1: the tank's step taken, 0: the unit's design step,
where the tank's count came out with the wrong sign); the plant
for the settling run (fit_lsb_khz, fit_code_delay_ns, fit_df_khz, fit_kp_khz and fit_p_step_ps, the
P step of one pp request, fit_win_start, fit_rms_ps, fit_alt_ps (the receiver's alternate-edge term),
div_edge_ps, band_step_mhz) and hold_df_khz
(the frequency error at the release's code by stop D's tank count in HOLD, beside fit_df_khz); the presets, the shunt
used (rshunt_gohm) and the solver (klu: 1 KLU, 0 ngspice's default), in_lock_cpu_min (every in-lock run), closed_loop_cpu_min (the last one) and
cpu_s_per_10ns (its mean CPU for 10 ns of simulated time). loop_cpu_min is both runs' CPU.
The phase error is t(div_clk rising) - t(ref_clk rising) at the detector's inputs, each at half
of the measured vclk rail; positive: the divider is late.

loop.json (beside the runs): the settling run, for the loop model's comparison (ftpll/agree.py)
and the lock plot:
  run              which run this is
  corner, t_ref (s), n_div, f_out (Hz), cycles, release (s: hold's fall; the first reference edge
    after it is cycle 0 of the closed loop), edges (s: reference edges at the detector, cycles
    0..cycles)
  phase_s          phase error at each reference edge from the release, cycles + 1 of them (s)
  early            the detector's decision on each of those edges (1: divider first), as the logic
                   captures it on the falling edge that follows
  fine, tail       codes driving the DCO during each cycle (read 2 ns after the edge)
  state, gear      the logic's state (ft_pkg's codes: 1 HOLD, 2 ACQUIRE, 3 SETTLE, 4 TRACK) and
                   gear (0 off, 1 high, 2 medium, 3 low) after each edge; lock: its lock flag
  pp, pn           the P unit's requests during each cycle (1: requested)
  presets          band, tail, fine_release (the integrator's start; the in-lock run's also
                   frac_release, its fraction in sixteenths)
  start            phase_s (measured at cycle 0), df_hz and df_lsb (the behavioural DCO's error at
                   the release's code)
  dco              lsb_hz: LSB_NOM (agree.py fits the run's own)
  plant            the behavioural DCO's and dividers' parameters, from the in-lock run
  logic            the near-lock build's registers (ftpll.model.registers_as_built of its -G flags)
  figures          the settling run's figures; notes: one line a run
  agreement        agree.agreement's figures and the model's phase errors (model_phase_s)
lock.json: the in-lock run's record, the same keys (presets also fine_prefix, the code that stop B
counted, and fine_check, the code that stop D counted;
start also ref_step_s; dco the stops' measurements), with its figures, shunt and steps a cycle.
"""

import json
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll import agree, inlock, model, opseed  # noqa: E402
from ftpll.loopmeas import (SETTLE_BOUND, STATE_BITS, codes_at, cycle_records, loop_figures,  # noqa: E402
                             track_decisions)
from ftpll.measure import MeasureError, crossings  # noqa: E402
from ftpll.runner import RunError, check_table, printed, run_deck  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
N_DIV = 32
F_OUT = N_DIV * F_REF
STEPS = 30                       # time steps a DCO cycle at most (trap): the in-lock run's own
                                 # step, presets found in it (the rule's lowering of the tank's
                                 # frequency, (wh)^2/12, is the same at the stops and in the loop)
TMAX = 1 / (F_OUT * STEPS)
PHASE0 = 5e-12                   # the in-lock run's divider late by 5 ps at the release: the lock
                                 # build's one cycle of high gear (10 LSB) and one of medium (3 LSB)
                                 # take about 5 ps off, so that TRACK starts near the balance point
PRE_EDGES = (1.0e-9, 1.0e-9 + T_REF / 2, 1.0e-9 + T_REF)   # 300 MHz before HOLD; rst_n rises at
                                 # 0.5 ns. ft_refrx lets its first edge from rest go by (a TSPC
                                 # copy's select opens in a low phase) and follows from the second
                                 # one at 300 MHz, not at 600 MHz (receiver hand runs, all corners)
HOLD_EDGE = 1.0e-9 + 1.5 * T_REF # the third edge that ft_refrx passes: the reset synchroniser's two
                                 # before it, RESET -> HOLD on it, dco_en 1 ns later
KICK_DELAY = 3.0e-9              # the tank's start pulse after HOLD_EDGE: 1.5-2 ns after dco_en
PREFIX = 13                      # HOLD cycles before the release: the fine code found in cycles
                                 # 1-2 (stop A) and 4-5 (B), checked in 11-12 (D). The drawn DCO
                                 # settles slowly after its start at slow: at one code its
                                 # frequency still rose some 2.4 MHz from cycle 4 to cycle 13
                                 # (in-lock run, extracted), so a check in 7-8 released it 7 LSB
                                 # off (hold 19 ps); on the schematic a check in 7-8 was enough,
                                 # one in 5-6 missed the release's phase by 6 ps
CYCLES = 12                      # the in-lock run's closed-loop cycles: ACQUIRE 1, SETTLE 1, then
                                 # the ten of the hold in low gear (logic.mk's lock build)
BAND0, FINE0, TAIL0 = 32, 128, 13   # the first run's codes: the tail that brings typ's swing to
                                 # target near 4.8 GHz (loop bench runs: 0.533 V at code 15, band
                                 # 32; 0.53 V at code 13, band 34: the swing saturates there)
LSB_CORNER = {"typ": 226e3, "slow": 222e3, "fast": 200e3}
                                 # the fine LSB near 4.8 GHz at each corner's START_CODES, as the
                                 # in-lock runs' fits on the extracted DCO found it (typ 226-227,
                                 # slow 221-224, fast 193-206 kHz): stop D's last correction, which
                                 # sets the release's preset to a sixteenth of an LSB. Its error is
                                 # the correction times the LSB's: the correction is a code or two
                                 # at typ and fast and about ten at slow, where the DCO still rises
                                 # after stop B (with the schematic DCO's 292 kHz at fast the preset
                                 # came out 0.13 LSB off, with 224 at slow 0.11)
LSB_NOM = 250e3                  # ft_dco's fine LSB, nominal: the presets' arithmetic only (each
                                 # correction is measured again); the model takes the run's own
BAND_STEP = 18e6                 # ft_dco's mean band step at typ (first guess of a band only)
MARGIN = 0.15                    # the fine code stays within 15-85% of its range
RETRIES = 3                      # loop runs that may end at a band or swing check: the fast corner
                                 # took two (band eight steps away, then the swing 15% high at a
                                 # tail that the swing model had put 9% high: the swing grows by
                                 # some 6% between the first and third stops there)
I_ON = 1.0e-3                    # tail current below which the pair does not swing: 0.9 mA at typ
                                 # and 1.1 mA at slow (band 32: the swing at code 16 and the trimmed
                                 # codes of the dco bench); with none, the slow corner's code came
                                 # out 7 above its trim
SWING_BAND_EXP = 5.5             # the swing at a fixed tail goes as f^5.5 across the bands (the band
                                 # bank's switches load the tank less at higher bands; loop bench
                                 # runs: +26% from 4.60 to 4.80 GHz at slow, +3-4% from 4.77 at typ)
SWING_TOL_START = 0.12           # at the first stop, the swing scaled to 4.8 GHz that far off: no
                                 # run from these codes can pass stop B; retry there
ALC_MARGIN = 0.03                # level control's window is +-6% with a comparator offset up to 3%:
                                 # a swing within 3% of target needs no step, and one further off
                                 # than 3% plus one tail step's change may need two (swing_tolerance)
SWING_TARGET = 0.50              # differential peak, V (sw_code 4)
PHASE_TOL = 1.5e-12              # the settling run's start phase's tolerance about S_PHASE0
LOCK_PHASE_TOL = 4e-12           # the in-lock run's about PHASE0: stop D's phase arithmetic lands
                                 # within a few ps (2.35 ps short at typ), and the run need only
                                 # start near lock; its start is printed
START_CODES = {"typ": (35, 113, 13), "slow": (45, 140, 17), "fast": (23, 86, 9)}
                                 # (band, fine, tail) of the first run at each corner: what the
                                 # corners' runs found on the extracted DCO (loop bench: from
                                 # the schematic's codes typ released at fine 185 of band 34 and
                                 # slow took a retry from band 43); the stops still find the
                                 # codes, and retry from elsewhere. The tails are those level
                                 # control settled on: a tail step moves the DCO for a cycle or
                                 # more after it (1.3 MHz at slow, its rail and swing settling),
                                 # which stop D's count would miss (slow's 16 stepped to 17 at
                                 # cycle 8 with the redrawn P unit: +1.4 MHz, ten codes for stop
                                 # D's last correction, whose LSB then set the preset's error)
ATTEMPTS = ((1e10, True), (1e10, False), (1e9, True))
                                 # (shunt from every node to ground, KLU) tried in turn until the
                                 # whole chip's operating point converges: 10 Gohm and KLU at typ
                                 # and fast; at slow KLU's gmin and source stepping fail with the
                                 # level detector's 40 kohm bias (failures) and the default solver
                                 # converges at 10 Gohm; 1 Gohm fails at typ with ft_retime and
                                 # ft_refrx in. A later run starts from the attempt that worked.
OP_FAILED = re.compile(r"operating point could not|transient op failed", re.IGNORECASE)
LOGIC = ROOT / "build" / "logic" / "ft_logic_lock.so"
LOGIC_DELAY = 1.02e-9            # the logic's codes after ref_clk's edge: d_cosim's 1 ns and half of
                                 # the output bridges' 40 ps edge
# in-deck measurements need the tank; the table holds what loopmeas and inlock read (the tank for
# the count and the P step, the P window for its place)
SAVED = ("v(ref_clk) v(div_clk) v(xtop.vclk) v(ta) v(tb) i(vsup) v(early)"
         " v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(t4) v(t3) v(t2) v(t1) v(t0)"
         " v(s3) v(s2) v(s1) v(s0) v(g1) v(g0) v(lock) v(ppreq) v(pnreq) v(xtop.pwin)")
TABLE = ("v(ref_clk) v(div_clk) v(xtop.vclk) i(vsup) v(early)"
         " v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(t4) v(t3) v(t2) v(t1) v(t0)"
         " v(s3) v(s2) v(s1) v(s0) v(g1) v(g0) v(lock) v(ppreq) v(pnreq) v(xtop.pwin) v(ta) v(tb)")


def tail_current(code):
    """ft_dco's tail DAC (A): 1.2 mA + 0.1 mA a code up to 15; from 16, 2.8 mA + 0.2333 mA a code."""
    return 1.2e-3 + 0.1e-3 * code if code < 16 else 2.8e-3 + (0.7e-3 / 3) * (code - 16)


def edge(n):
    """Reference edge n (counted from HOLD_EDGE) before any phase step, at the bench's source."""
    return HOLD_EDGE + n * T_REF


def pwl_code(name, width, segments, vdd):
    """One PWL source a bit, through 100 ohm, stepping through [(t_start, code), ...] with 50 ps edges."""
    lines = []
    for bit in range(width):
        shift = width - 1 - bit
        points, last = [], None
        for start, code in segments:
            level = vdd * ((code >> shift) & 1)
            if last is None:
                points.append(f"0 {level}")
            elif level != last:
                points.append(f"{start:.6e} {last} {start + 50e-12:.6e} {level}")
            last = level
        lines.append(f"V{name}{bit} {name}{bit}s 0 pwl({' '.join(points)})")
        lines.append(f"R{name}{bit} {name}{bit}s {name}{bit} 100")
    return lines


def reference_corners(vdd, t_end):
    """The reference's PWL corners [(t, v), ...]: mid-rail until its first edge (the receiver
    starts settled), the two reset edges 1.5 ns apart with half-period pulses, then 150 MHz from
    HOLD_EDGE, 50 ps edges; the last rising edge at or after t_end."""
    corners, low = [(0.0, vdd / 2)], vdd / 2
    rises = [(t, T_REF / 4) for t in PRE_EDGES]
    n = 0
    while True:
        rises.append((edge(n), T_REF / 2))
        if edge(n) >= t_end:
            break
        n += 1
    for rise, width in rises:
        corners += [(rise, low), (rise + 50e-12, vdd), (rise + width, vdd), (rise + width + 50e-12, 0.0)]
        low = 0.0
    return corners


def step_mask(corners, n_release):
    """How far each corner moves with the reference's phase step: half of it for the falling edge
    of cycle n_release - 1, all of it from the rising edge of cycle n_release on."""
    split = edge(n_release - 1) + T_REF / 2
    release = edge(n_release)
    mask = []
    for t, _ in corners:
        if t >= release - 1e-15:
            mask.append(1.0)
        elif t >= split - 1e-15:
            mask.append(0.5)
        else:
            mask.append(0.0)
    return mask


def logic_lines(vdd, library):
    """The logic through d_cosim (library: the Verilator build), with its input and output bridges."""
    return [
        # logic inputs: mid-rail thresholds of the 1.0 V (vclk, vdco) and 1.2 V signals
        ".model adcl adc_bridge(in_low=0.5 in_high=0.5 rise_delay=5p fall_delay=5p)",
        "Ain [ref_clk rst_n hold early swing_hi div_clk pb0 pb1 pb2 pb3 pb4 pb5 pf0 pf1 pf2 pf3 pf4 pf5"
        " pf6 pf7 pq0 pq1 pq2 pq3 pt0 pt1 pt2 pt3 pt4]"
        " [d_ref d_rst d_hold d_early d_swing d_div d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0"
        " d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pq3 d_pq2 d_pq1 d_pq0"
        " d_pt4 d_pt3 d_pt2 d_pt1 d_pt0] adcl",
        f".model ftlogic d_cosim(simulation=\"{library}\" delay=1n)",
        "Alogic [d_ref d_rst d_hold d_early d_swing d_div d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0"
        " d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pq3 d_pq2 d_pq1 d_pq0"
        " d_pt4 d_pt3 d_pt2 d_pt1 d_pt0]"
        " [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_pp d_pn"
        " d_t4 d_t3 d_t2 d_t1 d_t0 d_win d_en d_drst d_s3 d_s2 d_s1 d_s0 d_g1 d_g0 d_lock] ftlogic",
        # logic outputs: 0/1.2 V with 40 ps edges, the logic's output drivers
        f".model dacl dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=40p t_fall=40p)",
        "Aout [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_pp d_pn"
        " d_t4 d_t3 d_t2 d_t1 d_t0 d_win d_en d_drst d_s3 d_s2 d_s1 d_s0 d_g1 d_g0 d_lock]"
        " [b5 b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 ppreq pnreq t4 t3 t2 t1 t0 win dco_en div_rst"
        " s3 s2 s1 s0 g1 g0 lock] dacl",
    ]


def deck(corner, tstop, band_segments, fine_segments, tail, hold_fall, control, attempt=ATTEMPTS[0],
         seed=""):
    """The closed-loop deck: ft_top, the bench's sources and loads, the logic through d_cosim.
    hold_fall: the time at which hold falls (None: HOLD throughout); control: the .control lines."""
    vdd = float(corner["vdd"])
    ref = " ".join(f"{t:.9e} {v:g}" for t, v in reference_corners(vdd, tstop))
    lines = [
        "* Funnel-Tank closed loop: every analog block on transistors, the logic through d_cosim",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT / 'cells' / 'ft_top.spice'}",
        # a shunt from every node to ground (ATTEMPTS) lets ngspice find the whole chip's operating
        # point (without one, gmin and source stepping fail); 1 Gohm moves vdco about 5 mV (0.5%)
        # at typ (ldo bench, hand runs), 10 Gohm about 0.5 mV. KLU: the same operating point as
        # ngspice's default solver, found by plain gmin stepping (6 times fewer iterations), and a
        # quarter of its factor time in the transient, where it converges.
        f".options method=trap rshunt={attempt[0]:g}" + (" klu" if attempt[1] else ""),
        # ft_bias's own operating point seeds the whole chip's (ftpll/opseed.py): from a zero
        # start every stepping failed at slow
        seed,
        # supply: the bench source with its resistance; its current is the IP's
        f"Vsup vsup 0 {vdd}",
        "Rsup vsup vdd 0.1",
        # reference: 0..vdd, 50 ps edges, through 50 ohm (the deck may move its later edges)
        f"Vrf refs 0 pwl({ref})",
        "Rrf refs ref 50",
        # the pad load of the forwarded clock: 200 fF of MIM (about 1.5 fF/um2)
        "Xcl clk_out 0 cap_cmim w=11.5u l=11.5u",
        "Xtop ref clk_out ref_clk div_clk early swing_hi win b5 b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0"
        " ppreq pnreq t4 t3 t2 t1 t0 dco_en div_rst ta tb vdd 0 ft_top",
        # the tank starts from noise in silicon; ngspice has none, so a 0.5 mA, 100 ps differential
        # current pulse (50 fC, about 45 mV on the tank) starts it 2 ns after dco_en rises, when
        # the tail current has reached the pair (0.2 ns after, the kick decayed for some ns first)
        f"Ikick ta tb pulse(0 0.5m {HOLD_EDGE + KICK_DELAY:.6e} 20p 20p 100p 1)",
        # straps and presets of the logic, through 100 ohm with 50 ps edges; reset is released
        # before the first reference edge
        f"Vrst rsts 0 pwl(0 0 0.5e-9 0 0.55e-9 {vdd})",
        "Rrst rsts rst_n 100",
    ]
    if hold_fall is None:
        lines.append(f"Vhold holds 0 {vdd}")
    else:
        lines.append(f"Vhold holds 0 pwl(0 {vdd} {hold_fall:.6e} {vdd} {hold_fall + 50e-12:.6e} 0)")
    lines.append("Rhold holds hold 100")
    lines += pwl_code("pb", 6, band_segments, vdd)
    lines += pwl_code("pf", 8, fine_segments, vdd)
    lines += pwl_code("pq", 4, [(0, 0)], vdd)        # pre_frac: set at stop D
    lines += pwl_code("pt", 5, [(0, tail)], vdd)
    lines += [
        *logic_lines(vdd, LOGIC),
        # the unused status outputs each drive a wire of about 5 fF
        *(f"Cw{n} {n} 0 5f" for n in ("s3", "s2", "s1", "s0", "g1", "g0", "lock")),
        f".tran 1p {tstop:.6e} 0 {TMAX:.6e}",
        f".save {SAVED}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def write_table(table, saved=TABLE):
    return f"wrdata {table} {saved}"


def frequency_meas(name, t_from, t_to=None):
    """Control lines that measure the DCO's mean frequency into the vector `name` (Hz), from the
    rising zero crossings of v(ta) - v(tb): over the whole cycles from t_from to about t_to that
    fit down to 0.85 f_out, or, with no t_to, over N_DIV cycles from t_from, one divider period:
    the code drivers and dividers pull the tank's frequency within each reference cycle, and only a
    whole period gives the divider's (in-lock run at typ: 4.8011 GHz over 25 cycles, 4.8021 GHz
    by the divider's period at the same code)."""
    cycles = N_DIV if t_to is None else int((t_to - t_from) * F_OUT * 0.85)
    return [
        "let vd = v(ta) - v(tb)",
        f"meas tran {name}_a when vd=0 rise=1 td={t_from:.9e}",
        f"meas tran {name}_b when vd=0 rise={cycles + 1} td={t_from:.9e}",
        f"let {name} = {cycles}/({name}_b - {name}_a)",
        f"print {name}",
    ]


def swing_meas(name, t_from, t_to):
    """Control lines: the tank's differential peak from t_from to t_to into the vector `name` (V)."""
    return [
        "let vd = v(ta) - v(tb)",
        f"meas tran {name}_max max vd from={t_from:.9e} to={t_to:.9e}",
        f"meas tran {name}_min min vd from={t_from:.9e} to={t_to:.9e}",
        f"let {name} = ({name}_max - {name}_min)/2",
        f"print {name}",
    ]


def round_code(name, expression, low=0, high=255):
    """Control lines: name = expression rounded to the nearest integer, clamped to low..high."""
    return [
        f"let {name} = floor({expression} + 0.5)",
        f"if {name} lt {low}",
        f"let {name} = {low}",
        "end",
        f"if {name} gt {high}",
        f"let {name} = {high}",
        "end",
        f"print {name}",
    ]


def band_move(name, pos, step):
    """Control lines: `name` = the band steps from the present band that bring the fine position
    `pos` (a vector: the fine code that would give 32 f_ref, in nominal LSB, possibly outside
    0..255) back to mid-range, 0 when it lies within MARGIN..1-MARGIN of the range; step: the band
    step in Hz (a vector or a number)."""
    low, high = MARGIN * 255, (1 - MARGIN) * 255
    return [
        f"let {name} = 0",
        f"if ({pos} lt {low:g}) or ({pos} gt {high:g})",
        f"let {name} = floor(({pos} - 127.5)*{LSB_NOM:.6e}/{step} + 0.5)",
        "end",
    ]


def code_alter(source, width, new, old, t_step, vdd):
    """Control lines that move a preset (sources V<source>0.., bit 0 the code's MSB, as pwl_code
    writes them) from the code in vector `old` to the code in vector `new` at t_step, with a
    50 ps edge. Vectors, not printed numbers, carry the values into the sources (printing rounds
    them)."""
    lines = [f"compose ca_time values 0 0 {t_step:.9e} 0 {t_step + 50e-12:.9e} 0",
             "compose ca_old values 0 1 0 1 0 0",
             "compose ca_new values 0 0 0 0 0 1"]
    for bit in range(width):
        weight = 2 ** (width - 1 - bit)
        lines += [
            f"let ca_b1 = floor({new}/{weight}) - 2*floor({new}/{2 * weight})",
            f"let ca_b0 = floor({old}/{weight}) - 2*floor({old}/{2 * weight})",
            f"let ca_pwl{bit} = ca_time + {vdd}*(ca_b0*ca_old + ca_b1*ca_new)",
            f"alter @v{source}{bit}[pwl] = ca_pwl{bit}",
        ]
    return lines


STOPS = (2, 5, PREFIX - 1)        # the cycles in which the loop deck stops (STOP_AT after the edge)
STOP_AT = 0.25 * T_REF            # after the edge: a divider period's count from 1.2 ns after the
                                  # edge before ends by then down to 4.5 GHz
COUNT_AT = 1.2e-9                 # a count starts this long after the edge that set its code: the
                                  # logic's 1.02 ns and the fine bank's switches


def loop_control(vdd, band0, fine0, tail, corners, table, saved=TABLE, lsb_release=LSB_NOM):
    """The loop run's control lines: three stops in HOLD that find the fine presets and the
    reference's phase step from what the run measured so far (see the module's docstring). The
    deck ends at the first or second stop when it must run again from other codes (it prints
    retry_stop: 0, or the stop it ended at). lsb_release: the fine LSB for stop D's last correction
    (the corner's, LSB_CORNER)."""
    stop_a, stop_b, stop_d = (edge(n) + STOP_AT for n in STOPS)
    low, high = MARGIN * 255, (1 - MARGIN) * 255
    below, above = swing_tolerance(tail)
    mask = step_mask(corners, PREFIX)
    base = " ".join(f"{t:.9e} {v:g}" for t, v in corners)
    shift = " ".join(f"{m:g} 0" for m in mask)
    return [
        *(f"stop when time = {t:.9e}" for t in (stop_a, stop_b, stop_d)),
        "run",
        # A, cycle 2: the frequency and swing at the first codes, once the tank has grown; the fine
        # code that brings it to 32 f_ref, taken at edge 3, or the band it would need
        *frequency_meas("f_start", edge(1) + 1.5e-9, edge(2) + 1.0e-9),
        *swing_meas("swing_start", edge(1) + 1.5e-9, edge(2) + 1.0e-9),
        f"let band0 = {band0}",
        f"let fine0 = {fine0}",
        f"let pos_a = fine0 + ({F_OUT:.6e} - f_start)/{LSB_NOM:.6e}",
        *band_move("nb_a", "pos_a", f"{BAND_STEP:.6e}"),
        *round_code("band_a", "band0 + nb_a", 0, 63),
        "let nb_a = band_a - band0",
        *round_code("fine_a", f"pos_a - nb_a*{BAND_STEP:.6e}/{LSB_NOM:.6e}"),
        # the swing that these codes would give at 4.8 GHz (a band move changes it)
        f"let swing_scaled = swing_start*exp({SWING_BAND_EXP}*ln({F_OUT:.6e}/f_start))",
        "print swing_scaled",
        f"if (abs(swing_scaled/{SWING_TARGET} - 1) gt {SWING_TOL_START}) or (nb_a ne 0)",
        # the tail is far off, or the band must move: the bench runs again from these codes, with
        # a tail for this swing
        "let retry_stop = 1",
        "print retry_stop",
        write_table(table, saved),
        "else",
        *code_alter("pf", 8, "fine_a", "fine0", stop_a + 0.1e-9, vdd),
        "resume",
        # B, cycle 5: the frequency (a divider period's count) and swing at fine_a over cycle 4-5;
        # the fine code, taken at edge 6, or the end of the run when the band or the tail is off
        *frequency_meas("f_band", edge(4) + COUNT_AT),
        *swing_meas("swing_prefix", edge(4), edge(5)),
        f"let pos_b = fine_a + ({F_OUT:.6e} - f_band)/{LSB_NOM:.6e}",
        *round_code("fine_b", "pos_b"),
        f"let swing_error = swing_prefix/{SWING_TARGET} - 1",
        f"if (pos_b lt {low:g}) or (pos_b gt {high:g}) or (swing_error lt {-below:.4f}) or (swing_error gt {above:.4f})",
        "let retry_stop = 2",
        "print retry_stop",
        write_table(table, saved),
        "else",
        "let retry_stop = 0",
        "print retry_stop",
        *code_alter("pf", 8, "fine_b", "fine_a", stop_b + 0.1e-9, vdd),
        "resume",
        # D, cycle PREFIX-1: the frequency at fine_b over cycle PREFIX-2..PREFIX-1 (a divider
        # period's count; the code has held since edge 6) and the divider's phase at edge PREFIX-1
        *frequency_meas("f_check", edge(PREFIX - 2) + COUNT_AT),
        f"meas tran vclk_mean avg v(xtop.vclk) from={edge(PREFIX - 2):.9e} to={edge(PREFIX - 1):.9e}",
        "let level = 0.5*vclk_mean",
        # ref_clk's edge two cycles before the release: the receiver's two copies pass alternate
        # edges, and that one came through the release edge's copy
        f"meas tran t_ref when v(ref_clk)=$&level rise=1 td={edge(PREFIX - 2) - 0.5e-9:.9e}",
        "meas tran t_div when v(div_clk)=$&level rise=last",
        # the release edge without a step comes two periods after t_ref; the divider's edge
        # nearest to it is a whole number of its own periods after t_div. The step (wrapped to
        # -T/2..T/2) moves the reference so that this edge is PHASE0 late.
        f"let period = {N_DIV}/f_check",
        f"let phase_next = t_div - t_ref - {2 * T_REF:.9e} + period*floor((t_ref + {2 * T_REF:.9e} - t_div)/period + 0.5)",
        f"let ref_step = (phase_next - {PHASE0:.6e}) - {T_REF:.9e}*floor((phase_next - {PHASE0:.6e})/{T_REF:.9e} + 0.5)",
        "print phase_next",
        "print ref_step",
        # the integrator's preset for the release in sixteenths of an LSB: pre_fine and pre_frac
        *round_code("q_release", f"16*(fine_b - (f_check - {F_OUT:.6e})/{lsb_release:.6e})", 0, 4095),
        "let fine_release = floor(q_release/16)",
        "let frac_release = q_release - 16*fine_release",
        "print fine_release",
        "print frac_release",
        "let frac_zero = 0",
        *code_alter("pf", 8, "fine_release", "fine_b", stop_d + 0.1e-9, vdd),
        *code_alter("pq", 4, "frac_release", "frac_zero", stop_d + 0.1e-9, vdd),
        f"compose ref_base values {base}",
        f"compose ref_mask values {shift}",
        "let ref_new = ref_base + ref_mask*ref_step",
        "alter @vrf[pwl] = ref_new",
        "resume",
        write_table(table, saved),
        "end",
        "end",
    ]


# ---- the settling run: the logic through d_cosim, ft_refrx and ft_bbpd on transistors on vclk,
# ---- the DCO and the dividers behavioural, fitted to the in-lock run ----
S_PREFIX = 10                    # HOLD cycles before the release: the receiver's AC-coupled input
                                 # settles as in the in-lock run (the reference runs unstepped)
S_CYCLES = 40                    # closed-loop cycles: ACQUIRE 6, SETTLE 24, TRACK 10 (near-lock build)
S_PHASE0 = 20e-12                # divider late by 20 ps at the release
S_TMAX = 20e-12                  # the step limit: the set node's edge (tens of ps) is never stepped
                                 # over; the receiver's and detector's edges set the rest
S_LOGIC = ROOT / "build" / "logic" / "ft_logic_loop.so"
TAIL_STEP_NOM = 196e3            # ft_dco's tail step at the trimmed code (dco bench, typ): the
                                 # behavioural level detector keeps the swing in its window, so the
                                 # tail holds and this enters only if level control steps (tail_steps)
TE_START = 60.0                  # ps: the behavioural set node's first edge constant
TE_SLOPE = 0.3                   # div_clk's 20-80% time moves about 0.3 ps a ps of that constant (typ
                                 # hand runs, 25-45 ps): the secant's first guess
EDGE_TOL = 1.5e-12               # div_clk's 20-80% time within this of the in-lock run's: the detector's
                                 # balance moves about 0.4 ps a ps of edge difference (ft_bbpd)
S_TABLE = TABLE.replace("v(xtop.vclk)", "v(vclk)").replace(" v(xtop.pwin) v(ta) v(tb)", "")


def behavioural_plant(plant, vdd, t0):
    """The behavioural DCO and dividers. The DCO's frequency error from 32 f_ref follows the codes
    (fitted gains about the release's codes), through a lag that makes the code's delay the
    in-lock run's, and the P unit's step while a quarter-period window is open, placed where
    ft_retime puts it; its integral is the divider edge's delay tau (ps). The divided clock's set
    node dd falls at each whole divider period (t - t0 - tau) / t_ref and rises a third of a period
    later, with a tanh edge whose constant (vte, ps) the deck's own stops fit; a copy of ft_retime's
    driver (6/12 um) drives div_clk from it. div_clk is held low while dco_en is low or div_rst high,
    as ft_retime holds it."""
    fine = "+".join(f"{2 ** k}*v(f{k})" for k in range(8))
    band = "+".join(f"{2 ** k}*v(b{k})" for k in range(6))
    tail = "+".join(f"{2 ** k}*v(t{k})" for k in range(5))
    lag = max(plant["code_lag_s"], 1e-12)
    return [
        f".param t_ref={T_REF:.9e} f_out={F_OUT:.6e} vlog={vdd} df_pre={plant['f_pre_hz'] - F_OUT:.6e}",
        f".param lsb={plant['lsb_hz']:.6e} bstep={plant['band_step_hz']:.6e} tstep={plant['tail_step_hz']:.6e}"
        f" kp={plant['kp_hz']:.6e} uw={plant['win_start']:.4f}",
        f".param fine0={plant['fine']} band0={plant['band']} tail0={plant['tail']}",
        # code part of the frequency error (MHz), and its lag (1 kohm into C: the in-lock run's
        # code delay beyond the logic's 1 ns)
        f"Bcode fc 0 V=1e-6*(lsb*(({fine})/vlog - fine0) + bstep*(({band})/vlog - band0)"
        f" + tstep*(({tail})/vlog - tail0))",
        "Rcode fc fcl 1k",
        f"Ccode fcl 0 {lag / 1e3:.4e}",
        # the divider's phase: th in divider periods; u about each edge, w from each edge
        f"Vt0 t0n 0 {t0 * 1e9:.6f}",
        "Bth th 0 V=(time - v(t0n)*1e-9 - v(tau)*1e-12)/t_ref",
        "Bu u 0 V=v(th) - floor(v(th) + 0.5)",
        "Bw w 0 V=v(th) - floor(v(th))",
        # the P window: a quarter period from uw, 30 ps edges
        "Bwin pw 0 V=0.25*(1 + tanh((v(w) - uw)*t_ref/30e-12))*(1 + tanh((uw + 0.25 - v(w))*t_ref/30e-12))",
        # tau (ps): the divider edge's delay, the integral of -df/f from dco_en
        "Bdf 0 tau I=-(df_pre + 1e6*v(fcl) + kp*v(pw)*(v(ppreq) - v(pnreq))/vlog)/f_out*v(dco_en)/vlog",
        "Ctau tau 0 1p",
        ".ic v(tau)=0",
        f"Vte ten 0 {TE_START}",
        "Bdd dd 0 V=v(vclk)*(1 - 0.25*(1 + tanh(v(u)*t_ref/(v(ten)*1e-12)))"
        "*(1 + tanh((0.3333 - v(u))*t_ref/(v(ten)*1e-12)))*(v(dco_en)/vlog)*(1 - v(div_rst)/vlog))",
        # ft_retime's driver, as drawn there
        "XNo div_clk dd 0 0 sg13_lv_nmos w=6u l=0.13u ng=3",
        "XPo div_clk dd vclk vclk sg13_lv_pmos w=12u l=0.13u ng=6",
    ]


def settle_deck(corner, plant, tstop, hold_fall, control, t0):
    """The settling run's deck: ft_refrx with its two ft_c2c copies and ft_bbpd on transistors,
    with ft_top's wires and dummies about them; vclk from the corner's vreg through 0.5 ohm; the
    behavioural DCO and dividers; the level detector behavioural (swing_hi says the swing lies in
    its window); the logic through d_cosim as in the in-lock run."""
    vdd = float(corner["vdd"])
    ref = " ".join(f"{t:.9e} {v:g}" for t, v in reference_corners(vdd, tstop))
    lines = [
        "* Funnel-Tank settling run: behavioural DCO and dividers, receiver and detector on transistors",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        ".options method=trap",
        f"Vsup vsup 0 {vdd}",
        "Rsup vsup vdd 0.1",
        "Vclk vclks 0 vreg",
        "Rclk vclks vclk 0.5",
        f"Vrf refs 0 pwl({ref})",
        "Rrf refs ref 50",
        "Xrx ref rp rn ra rb ref_clk vclk 0 ft_refrx",
        "Xcra rp rn ra vclk 0 ft_c2c lf=74u",
        "Xcrb rp rn rb vclk 0 ft_c2c lf=74u",
        "Cwra ra 0 8f", "Cwrb rb 0 8f", "Cwrp rp 0 2f", "Cwrn rn 0 2f",
        "Cwdc div_clk 0 30f", "Cwrc2 ref_clk 0 30f",
        # the level detector's clock gate on ref_clk, and its dummy on div_clk, as in ft_top
        "Xpkl pk_y ref_clk vclk vclk 0 sg13g2_nand2_1",
        "Xdl dl_y div_clk vclk vclk 0 sg13g2_nand2_1",
        # the logic's clock root on ref_clk with its route and trunk, and its twin on div_clk
        "Xlck lclk ref_clk vclk 0 sg13g2_buf_8", "Cwlr ref_clk 0 5f", "Cwlk lclk 0 96f",
        "Xlckd lclkd div_clk vclk 0 sg13g2_buf_8", "Cwld div_clk 0 5f", "Cwlkd lclkd 0 96f",
        "Xpd ref_clk div_clk early vclk vclk 0 ft_bbpd",
        *behavioural_plant(plant, vdd, t0),
        f"Bsw swh 0 V=v(vclk)*(1 - v(win)/{vdd})",
        "Rsw swh swing_hi 100",
        f"Vrst rsts 0 pwl(0 0 0.5e-9 0 0.55e-9 {vdd})",
        "Rrst rsts rst_n 100",
        f"Vhold holds 0 pwl(0 {vdd} {hold_fall:.6e} {vdd} {hold_fall + 50e-12:.6e} 0)",
        "Rhold holds hold 100",
        *pwl_code("pb", 6, [(0, plant["band"])], vdd),
        *pwl_code("pf", 8, [(0, plant["fine"])], vdd),
        *pwl_code("pq", 4, [(0, 0)], vdd),           # no fraction: ACQUIRE and SETTLE find it
        *pwl_code("pt", 5, [(0, plant["tail"])], vdd),
        *logic_lines(vdd, S_LOGIC),
        *(f"Cw{n} {n} 0 5f" for n in ("s3", "s2", "s1", "s0", "g1", "g0", "lock")),
        f".tran 1p {tstop:.6e} 0 {S_TMAX:.6e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_meas(name, n):
    """Control lines: div_clk's 20-80% rise time at reference edge n into `name` (s)."""
    return [
        f"meas tran vclk_{name} avg v(vclk) from={edge(n - 1):.9e} to={edge(n):.9e}",
        f"let l20 = 0.2*vclk_{name}",
        f"let l80 = 0.8*vclk_{name}",
        f"meas tran {name}_a when v(div_clk)=$&l20 rise=1 td={edge(n) - 0.3e-9:.9e}",
        f"meas tran {name}_b when v(div_clk)=$&l80 rise=1 td={edge(n) - 0.3e-9:.9e}",
        f"let {name} = {name}_b - {name}_a",
        f"print {name}",
    ]


def settle_control(plant, t0, table):
    """The settling run's stops in HOLD: at cycles 3, 5 and 7 the set node's edge constant moves
    (secant) so that div_clk's 20-80% time is the in-lock run's (div_edge_s), checked at cycle
    S_PREFIX-2; there the divider's phase moves so that it is S_PHASE0 late at the release edge
    (the DCO runs at f_pre in HOLD, so its drift over the two cycles is known)."""
    target = plant["div_edge_s"]
    drift = 2 * T_REF * (plant["f_pre_hz"] - F_OUT) / F_OUT
    secant = []
    for k, n in enumerate((5, 7), start=1):
        secant += [
            "resume",
            *edge_meas(f"r{k}", n),
            f"let te{k + 1} = te{k}",
            f"if abs(r{k} - r{k - 1}) gt 0.05e-12",
            f"let te{k + 1} = te{k} + ({target:.6e} - r{k})*(te{k} - te{k - 1})/(r{k} - r{k - 1})",
            "end",
            f"print te{k + 1}",
            f"alter @vte[dc] = te{k + 1}",
        ]
    return [
        *(f"stop when time = {edge(n) + 0.5 * T_REF:.9e}" for n in (3, 5, 7, S_PREFIX - 2)),
        "run",
        *edge_meas("r0", 3),
        f"let te0 = {TE_START}",
        f"let te1 = te0 + ({target:.6e} - r0)*1e12/{TE_SLOPE}",
        "alter @vte[dc] = te1",
        *secant,
        "resume",
        *edge_meas("div_edge", S_PREFIX - 2),
        f"meas tran vclk_mean avg v(vclk) from={edge(S_PREFIX - 3):.9e} to={edge(S_PREFIX - 2):.9e}",
        "let level = 0.5*vclk_mean",
        f"meas tran t_ref when v(ref_clk)=$&level rise=1 td={edge(S_PREFIX - 2) - 0.3e-9:.9e}",
        "meas tran t_div when v(div_clk)=$&level rise=last",
        f"let ph = t_div - t_ref - {T_REF:.9e}*floor((t_div - t_ref)/{T_REF:.9e} + 0.5)",
        f"let shift = {S_PHASE0:.6e} - (ph - {drift:.6e})",
        f"let shift = shift - {T_REF:.9e}*floor(shift/{T_REF:.9e} + 0.5)",
        "print shift",
        f"let t0new = {t0 * 1e9:.9f} + shift*1e9",
        "alter @vt0[dc] = t0new",
        "resume",
        f"wrdata {table} {S_TABLE}",
    ]


def settle_run(corner, folder, plant):
    """The settling run from the in-lock run's presets and fitted plant. Returns (table, log,
    CPU seconds, release time)."""
    hold_fall = edge(S_PREFIX - 1) + 0.3 * T_REF
    tstop = edge(S_PREFIX + S_CYCLES) + 1.4 * T_REF
    t0 = edge(S_PREFIX) + 0.45e-9 + S_PHASE0      # ft_refrx's delay about 0.45 ns: the stop mends it
    text = settle_deck(corner, plant, tstop, hold_fall, settle_control(plant, t0, "settle.txt"), t0)
    path = folder / "settle.sp"
    path.write_text(text)
    try:
        tables, log, cpu = run_deck(path, cwd=folder, tables={"settle.txt": tstop}, stops=4)
    except RunError as error:
        sys.exit(f"loop bench: the settling run failed: {error}")
    data = tables["settle.txt"]
    data["v(xtop.vclk)"] = data["v(vclk)"]          # loopmeas reads the clock rail by ft_top's name
    return data, log, cpu, hold_fall


def swing_tolerance(code):
    """(below, above): how far the swing may lie below and above its target (relative) at stop B
    so that level control steps the tail once at most, at its first decision (cycle 8, in HOLD),
    and never in the closed loop: ALC_MARGIN plus the swing's change for one step up (below) or
    down (above) at this code, by the swing model of tail_for_swing. No step across the DAC's
    segments (15 to 16 or back): it moves every branch, and at slow it moved the DCO 3.7 MHz
    and left it drifting by some 6 MHz through the closed loop (loop bench)."""
    def change(a, b):
        if {a, b} == {15, 16}:
            return 0.0          # the segments' joint: no step across it (see below)
        return abs(tail_current(b) - tail_current(a)) / (tail_current(a) - I_ON)
    up = change(code, min(code + 1, 31)) if code < 31 else 0.0
    down = change(code, code - 1) if code > 0 else 0.0
    return ALC_MARGIN + up, ALC_MARGIN + down


def tail_for_swing(code, swing, target):
    """The tail code that brings the swing to target. The swing grows in proportion to the tail
    current above I_ON, the current that the pair needs before it swings at all:
    swing = k (I - I_ON), I(code) from tail_current (ft_dco's DAC). The code whose current is
    nearest to the one wanted."""
    if not swing > 0.02:
        raise MeasureError(f"the DCO swings {swing:.3f} V: it did not start")
    wanted = I_ON + (tail_current(code) - I_ON) * target / swing
    return min(range(32), key=lambda c: abs(tail_current(c) - wanted))


def start_codes(band, fine, f_dco, band_step=BAND_STEP):
    """The band and fine code that bring the DCO from f_dco at (band, fine) to 32 f_ref: the band
    stays when the fine code needed lies within MARGIN..1-MARGIN of its range (nominal LSB), and
    moves by the band step otherwise (as the deck's own stops do)."""
    pos = fine + (F_OUT - f_dco) / LSB_NOM
    moves = 0
    if not MARGIN * 255 <= pos <= (1 - MARGIN) * 255:
        moves = int(np.floor((pos - 127.5) * LSB_NOM / band_step + 0.5))
    new = int(np.clip(band + moves, 0, 63))
    return new, int(np.clip(np.floor(pos - (new - band) * band_step / LSB_NOM + 0.5), 0, 255))


def run(name, text, folder, tables=None, stops=0):
    """Run one deck through the project's runner; its deck and log stay in the folder."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    return run_deck(path, cwd=folder, tables=tables, stops=stops)


def children_cpu():
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def bias_seed(corner, folder):
    """The .nodeset line from ft_bias alone at the corner (ftpll/opseed.py), and its CPU seconds."""
    text = opseed.bias_deck(corner["header"], corner["netlist"], corner["vdd"])
    _, log, cpu = run("bias_seed", text, folder)
    return opseed.nodesets(log), cpu


def loop_run(name, corner, folder, band, fine, tail, hold_fall, tstop, first=0, seed=""):
    """One loop run from (band, fine, tail), with the first of ATTEMPTS from `first` on whose
    operating point converges. Returns (log, CPU seconds of every attempt, the attempt's index)."""
    vdd = float(corner["vdd"])
    corners = reference_corners(vdd, tstop)
    control = loop_control(vdd, band, fine, tail, corners, f"{name}.txt",
                           lsb_release=LSB_CORNER.get(corner["name"], LSB_NOM))
    begin = children_cpu()
    for index in range(first, len(ATTEMPTS)):
        text = deck(corner, tstop, [(0, band)], [(0, fine)], tail, hold_fall, control, ATTEMPTS[index],
                    seed)
        try:
            _, log, _ = run(name, text, folder, stops=(1, 2, 3))
            return log, children_cpu() - begin, index
        except RunError as error:
            if index == len(ATTEMPTS) - 1 or not OP_FAILED.search(str(error)):
                sys.exit(f"loop bench: ngspice run {name} failed: {error}")
            rshunt, klu = ATTEMPTS[index]
            print(f"loop bench: {name}: no operating point with {rshunt:g} ohm shunts"
                  f"{' and KLU' if klu else ''}", file=sys.stderr)
    raise AssertionError("unreachable")


def lock_analysis(data, log, release, vdd, lsb=LSB_NOM):
    """The in-lock run's figures and the plant that the settling run takes from it (lsb: the
    corner's fine LSB, for the P unit's design step where the tank's count can't resolve it)."""
    figures = loop_figures(data, release, T_REF, CYCLES, vdd=vdd)
    records = cycle_records(data, release, T_REF, CYCLES, vdd)
    t = data["time"]
    vclk = float(np.median(data["v(xtop.vclk)"]))
    edges = np.array(records["edges"])
    divs = crossings(t, data["v(div_clk)"], 0.5 * vclk, "rise", edges[0] - T_REF / 2, edges[-1] + T_REF / 2)
    vd = data["v(ta)"] - data["v(tb)"]
    figures.update(inlock.count_check(edges, divs, inlock.dco_counts(t, vd, divs), N_DIV))
    track = track_decisions(records)
    figures.update({f"in_lock_track_{key}": track[key]
                    for key in ("cycles", "run_max", "early", "late", "opening", "run_after")})
    sign = inlock.correction_sign(records)
    figures.update({"in_lock_sign_ok": sign["in_lock_sign_ok"], "in_lock_fine_moves": sign["fine_moves"],
                    "in_lock_p_requests": sign["p_requests"], "in_lock_sign_errors": sign["sign_errors"]})
    # the P unit's step on the tank: every closed-loop cycle, and HOLD's last divider periods (no
    # request; there the divider's phase to the reference is still the presets')
    hold_edges = crossings(t, data["v(div_clk)"], 0.5 * vclk, "rise", edge(PREFIX - 3), release)
    spans = [(a, b, 0) for a, b in zip(hold_edges, hold_edges[1:])]
    spans += [(edges[k], edges[k + 1], records["pp"][k] - records["pn"][k]) for k in range(len(edges) - 1)]
    tank = inlock.p_step_tank(t, vd, data["v(xtop.pwin)"], 0.5 * vclk, spans)
    p_unit, measured = inlock.usable_p_step(tank, lsb, F_OUT)
    figures.update({"in_lock_p_step_tank_ps": tank["p_pos_s"] * 1e12, "in_lock_p_step_measured": measured})
    fit = inlock.plant_fit(records, T_REF, N_DIV, LSB_NOM, p_unit["p_pos_s"])
    opens = crossings(t, data["v(xtop.pwin)"], 0.5 * vclk, "rise", edges[0], edges[-1])
    fine_check, fine_release = int(printed(log, "fine_b")), int(printed(log, "fine_release"))
    frac_release = int(printed(log, "frac_release"))
    plant = {
        "band": int(printed(log, "band_a")), "fine": fine_release, "tail": None,
        # the DCO's frequency at the release's code as the closed loop saw it (the fit's c): the
        # tank's count at stop D in HOLD differs from it by 0.5-2 LSB (code drivers switching in
        # the closed loop, failures), and the settling run is a closed loop
        "f_pre_hz": F_OUT + fit["df_hz"],
        "f_hold_hz": printed(log, "f_check") + (fine_release + frac_release / 16 - fine_check) * fit["lsb_hz"],
        "lsb_hz": fit["lsb_hz"], "band_step_hz": BAND_STEP, "tail_step_hz": TAIL_STEP_NOM,
        # the same phase step from the behavioural quarter-period window
        "kp_hz": p_unit["kp_hz"] * p_unit["window_s"] / (T_REF / 4),
        "win_start": inlock.window_start(divs, opens, T_REF),
        "code_delay_s": fit["code_delay_s"],
        "code_lag_s": fit["code_delay_s"] - LOGIC_DELAY,
        "div_edge_s": inlock.rise_time(t, data["v(div_clk)"], vclk, edges[0], edges[-1]),
        "p_pos_s": p_unit["p_pos_s"], "fit_rms_s": fit["fit_rms_s"], "alternation_s": fit["alternation_s"],
        "window_own_hz": p_unit["base_hz"],
    }
    return figures, records, plant


def settle_analysis(data, release, vdd, plant, lock_start, logic):
    """The settling run's figures, its record (loop.json) and the model's agreement with it."""
    figures = loop_figures(data, release, T_REF, S_CYCLES, vdd=vdd)
    records = cycle_records(data, release, T_REF, S_CYCLES, vdd)
    if abs(figures["start_phase_ps"] * 1e-12 - S_PHASE0) > PHASE_TOL:
        raise MeasureError(f"the settling run's start phase is {figures['start_phase_ps']:.2f} ps, not "
                           f"{S_PHASE0 * 1e12:.0f} +- {PHASE_TOL * 1e12:.1f} ps")
    df_hz = plant["f_pre_hz"] - F_OUT
    record = {
        "run": "settling run: behavioural DCO and dividers fitted to the in-lock run at this corner; "
               "receiver and detector on transistors; logic through d_cosim",
        "corner": lock_start["corner"], "t_ref": T_REF, "n_div": N_DIV, "f_out": F_OUT, "cycles": S_CYCLES,
        "release": release, **records,
        "presets": {"band": plant["band"], "tail": plant["tail"], "fine_release": plant["fine"]},
        "start": {"phase_s": figures["start_phase_ps"] * 1e-12, "df_hz": df_hz, "df_lsb": df_hz / plant["lsb_hz"]},
        "dco": {"lsb_hz": LSB_NOM}, "plant": plant, "logic": logic}
    out = {"settle_cycles": figures["settle_cycles"], "start_phase_ps": figures["start_phase_ps"],
           "peak_phase_ps": figures["peak_phase_ps"], "settle_hold_pp_ps": figures["hold_pp_ps"],
           "settle_tail_steps": sum(a != b for a, b in zip(records["tail"], records["tail"][1:]))}
    # TRACK's decisions once the run has settled within its bound (the run reaches TRACK on its
    # timers, so a run without TRACK fails; one that never settles there has no such figures)
    track = track_decisions(records)
    if figures["settle_cycles"] <= track["last"]:
        track = track_decisions(records, figures["settle_cycles"])
        out.update({f"settle_track_{key}": track[key]
                    for key in ("cycles", "run_max", "early", "late", "opening", "run_after")})
    else:
        print(f"loop bench: the settling run is not within {SETTLE_BOUND * 1e12:g} ps by the end of TRACK: "
              "no settle_track figures", file=sys.stderr)
    try:
        agreed = agree.agreement(record)
    except agree.AgreeError as error:
        agreed = None
        print(f"loop bench: no model agreement: {error}", file=sys.stderr)
    if agreed is not None:
        record["agreement"] = {key: value for key, value in agreed.items() if key != "model_phase_errors_s"}
        record["agreement"]["model_phase_s"] = [float(x) for x in agreed["model_phase_errors_s"]]
        for key in ("settle_err_pct", "peak_err_pct", "settle_cycles_model", "peak_ps_model"):
            out[key] = float(agreed[key])
        out["peak_ps_settle"] = float(agreed["peak_ps_transistor"])
    record["figures"] = out
    return out, record


def main():
    corner = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "vdd": os.environ["SIGNOFF_VDD"], "name": os.environ.get("SIGNOFF_CORNER", "?")}
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    registers = {}
    for library, target in ((LOGIC, "verilate-lock"), (S_LOGIC, "verilate-loop")):
        if not library.is_file():
            sys.exit(f"loop bench: no logic model {library}: run `make {target}` first")
        stamp = library.with_suffix(".gparams")
        try:
            registers[library] = model.registers_as_built(stamp.read_text() if stamp.is_file() else "")
        except model.ModelError as error:
            raise MeasureError(f"the logic's build flags {stamp}: {error}") from None
    logic = registers[S_LOGIC]
    vdd = float(corner["vdd"])
    notes, cpu_total, first = [], 0.0, 0

    # ---- the in-lock run: band, fine and the reference's step found by its own stops in HOLD,
    # ---- then the closed loop; again from other codes when a stop finds the tail or band off ----
    hold_fall = edge(PREFIX - 1) + 0.3 * T_REF
    tstop = edge(PREFIX + CYCLES) + 1.4 * T_REF       # the last edge (moved by up to half a period)
                                                      # and the falling edge that captures its decision:
                                                      # ft_refrx's falls come up to 1.5 ns after the
                                                      # reference's
    band, fine, tail = START_CODES.get(corner["name"], (BAND0, FINE0, TAIL0))
    seed, cpu = bias_seed(corner, folder)
    cpu_total += cpu
    for attempt in range(RETRIES + 1):
        name = "loop" if attempt == 0 else f"loop{attempt}"
        begin = time.time()
        log, cpu, first = loop_run(name, corner, folder, band, fine, tail, hold_fall, tstop, first, seed)
        rshunt, klu = ATTEMPTS[first]
        cpu_total += cpu
        retry = int(printed(log, "retry_stop"))
        stops = log.lower().count("simulation interrupted")
        if stops != (retry or len(STOPS)):
            raise MeasureError(f"{name}: {stops} stops reached with retry_stop = {retry}")
        if retry == 1:
            # the swing at the first codes, scaled to 4.8 GHz, is far off, or the band is: the
            # band and fine found there, and the tail for that swing
            swing = printed(log, "swing_scaled")
            new = (int(printed(log, "band_a")), int(printed(log, "fine_a")), tail_for_swing(tail, swing, SWING_TARGET))
            what = (f"{printed(log, 'f_start') / 1e9:.6f} GHz with a {printed(log, 'swing_start'):.3f} V swing "
                    f"({swing:.3f} V at 4.8 GHz) at the first stop")
        elif retry == 2:
            # at the second stop the fine code needed has left 15-85% (the band must move) or the
            # swing is off: the band and fine for that frequency, and the tail for that swing
            band_b, fine_b = int(printed(log, "band_a")), int(printed(log, "fine_a"))
            f_prefix, swing = printed(log, "f_band"), printed(log, "swing_prefix")
            below, above = swing_tolerance(tail)
            new_tail = tail
            if not -below <= swing / SWING_TARGET - 1 <= above:
                new_tail = tail_for_swing(tail, swing, SWING_TARGET)
            new = (*start_codes(band_b, fine_b, f_prefix), new_tail)
            what = f"{f_prefix / 1e9:.6f} GHz with a {swing:.3f} V swing at band {band_b} fine {fine_b}"
        else:
            data = check_table(folder / f"{name}.txt", tstop)
            break
        check_table(folder / f"{name}.txt", edge(STOPS[retry - 1]) + STOP_AT)
        notes.append(f"{name}: band {band} fine {fine} tail {tail}: {what} -> band {new[0]} fine {new[1]} "
                     f"tail {new[2]} ({cpu / 60:.2f} CPU-min)")
        if attempt == RETRIES:
            raise MeasureError(f"after {RETRIES} retries: {notes[-1]}")
        if new == (band, fine, tail):
            raise MeasureError(f"{name}: a retry that changes nothing")
        band, fine, tail = new
    band = int(printed(log, "band_a"))
    fine_prefix, fine_check = int(printed(log, "fine_a")), int(printed(log, "fine_b"))
    fine_release, frac_release = int(printed(log, "fine_release")), int(printed(log, "frac_release"))
    f_prefix, swing_prefix = printed(log, "f_band"), printed(log, "swing_prefix")
    f_check, ref_step = printed(log, "f_check"), printed(log, "ref_step")
    release = hold_fall
    # the logic left RESET for HOLD on the reference's third edge, which every stop assumes
    states = codes_at(data, STATE_BITS, [edge(0) + 0.2e-9, edge(0) + 0.5 * T_REF], vdd)
    if list(states) != [0, 1]:
        raise MeasureError(f"the logic's state is {list(states)} around edge 0, not RESET then HOLD: "
                           f"ft_refrx passed another count of the first reference edges")
    figures, records, plant = lock_analysis(data, log, release, vdd, LSB_CORNER.get(corner["name"], LSB_NOM))
    plant["tail"] = tail
    # the frequency error at the integrator's preset (fine and fraction), by stop D's count and
    # the run's fitted LSB
    df_hz = f_check + (fine_release + frac_release / 16 - fine_check) * plant["lsb_hz"] - F_OUT
    lock_figures = {
        "hold_pp_ps": figures["hold_pp_ps"], "power_mw": figures["power_mw"],
        **{key: value for key, value in figures.items() if key.startswith("in_lock_")},
        "in_lock_start_phase_ps": figures["start_phase_ps"],
        "in_lock_peak_phase_ps": figures["peak_phase_ps"],
        "in_lock_start_df_lsb": df_hz / plant["lsb_hz"],
        # the same error as the closed loop saw it: the plant fit's, at the preset's code and fraction
        "in_lock_fit_df_lsb": (plant["f_pre_hz"] - F_OUT) / plant["lsb_hz"] + frac_release / 16,
        "in_lock_tail_steps": sum(a != b for a, b in zip(records["tail"], records["tail"][1:])),
        "fit_lsb_khz": plant["lsb_hz"] / 1e3, "fit_code_delay_ns": plant["code_delay_s"] * 1e9,
        "fit_kp_khz": plant["kp_hz"] / 1e3, "fit_p_step_ps": plant["p_pos_s"] * 1e12,
        "fit_win_start": plant["win_start"], "fit_rms_ps": plant["fit_rms_s"] * 1e12,
        "fit_alt_ps": plant["alternation_s"] * 1e12,
        "fit_df_khz": (plant["f_pre_hz"] - F_OUT) / 1e3, "hold_df_khz": (plant["f_hold_hz"] - F_OUT) / 1e3,
        "div_edge_ps": plant["div_edge_s"] * 1e12, "band_step_mhz": plant["band_step_hz"] / 1e6,
    }
    if abs(figures["start_phase_ps"] * 1e-12 - PHASE0) > LOCK_PHASE_TOL:
        raise MeasureError(f"the in-lock run's start phase is {figures['start_phase_ps']:.2f} ps, not "
                           f"{PHASE0 * 1e12:.0f} +- {LOCK_PHASE_TOL * 1e12:.1f} ps")
    notes.append(f"{name}: band {band} tail {tail}: fine {fine_prefix} at {f_prefix / 1e9:.6f} GHz, swing "
                 f"{swing_prefix:.3f} V, checked {fine_check} at {f_check / 1e9:.6f} GHz, released at "
                 f"{fine_release} + {frac_release}/16; reference step {ref_step * 1e12:+.1f} ps; shunts {rshunt:g} ohm; "
                 f"wall {time.time() - begin:.0f} s, {cpu / 60:.2f} CPU-min")
    lock_record = {
        "run": "in-lock run: every analog block on transistors, the logic's lock build through d_cosim",
        "corner": corner["name"], "t_ref": T_REF, "n_div": N_DIV, "f_out": F_OUT, "cycles": CYCLES,
        "release": release, **records,
        "presets": {"band": band, "tail": tail, "fine_prefix": fine_prefix, "fine_check": fine_check,
                    "fine_release": fine_release, "frac_release": frac_release},
        "start": {"phase_s": figures["start_phase_ps"] * 1e-12, "df_hz": df_hz, "ref_step_s": ref_step},
        "dco": {"f_start_hz": printed(log, "f_start"), "band_step_hz": BAND_STEP,
                "f_prefix_hz": f_prefix, "f_check_hz": f_check, "swing_prefix_v": swing_prefix},
        "plant": plant, "logic": registers[LOGIC],
        "figures": lock_figures, "rshunt_ohm": rshunt, "klu": klu, "steps_per_cycle": STEPS}
    (folder / "lock.json").write_text(json.dumps(lock_record, indent=1))

    # ---- the settling run: behavioural DCO and dividers with the in-lock run's plant ----
    begin = time.time()
    data, log, cpu_settle, release = settle_run(corner, folder, plant)
    div_edge = printed(log, "div_edge")
    if abs(div_edge - plant["div_edge_s"]) > EDGE_TOL:
        raise MeasureError(f"the settling run's div_clk edge is {div_edge * 1e12:.1f} ps (20-80%), the "
                           f"in-lock run's {plant['div_edge_s'] * 1e12:.1f} ps")
    settle_figures, record = settle_analysis(data, release, vdd, plant, {"corner": corner["name"]}, logic)
    record["notes"] = notes
    notes.append(f"settle: div_clk edge {div_edge * 1e12:.1f} ps, wall {time.time() - begin:.0f} s, "
                 f"{cpu_settle / 60:.2f} CPU-min")
    (folder / "notes.txt").write_text("\n".join(notes) + "\n")
    (folder / "loop.json").write_text(json.dumps(record, indent=1))
    for key, value in {**settle_figures, **lock_figures}.items():
        print(f"{key} = {value:.4g}")
    print(f"settle_div_edge_ps = {div_edge * 1e12:.4g}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine_release}")
    print(f"preset_frac = {frac_release}")
    print(f"preset_tail = {tail}")
    print(f"rshunt_gohm = {rshunt / 1e9:g}")
    print(f"klu = {int(klu)}")
    print(f"loop_cpu_min = {(cpu_total + cpu_settle) / 60:.2f}")
    print(f"in_lock_cpu_min = {cpu_total / 60:.2f}")
    print(f"closed_loop_cpu_min = {cpu / 60:.2f}")
    print(f"settle_cpu_min = {cpu_settle / 60:.2f}")
    print(f"cpu_s_per_10ns = {cpu / (tstop * 1e8):.2f}")   # the in-lock run's mean CPU for 10 ns


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop bench: {error}")
