#!/usr/bin/env python3
"""loop: the closed loop on transistors, at one corner (signoff command bench).

Every analog block is on transistors (ft_top and its leaf cells from $SIGNOFF_NETLIST); the logic
(rtl/, built by `make verilate-loop` into build/logic/ft_logic_loop.so with the registers of this
near-lock start, logic.mk's LOGIC_LOOP_GPARAMS) runs in ngspice through d_cosim.
The reference comes from a 0..vdd source with 50 ps edges through 50 ohm; clk_out drives 200 fF
of MIM. Both runs use one deck and one time step: the trapezoidal rule at no more than 1/50 of the
DCO period, so the presets found here are right for the closed loop (the trapezoidal rule lowers
an LC oscillator's frequency by (wh)^2/12, so presets found at another step would miss).

Start of every run: the logic's reset is released before the first reference edge, and the first
two reference edges come 1.5 ns apart (the logic's two-flop reset synchroniser needs them; no
block but the logic uses the reference while the DCO is off). The third edge, HOLD_EDGE, moves
the logic to HOLD, its open-loop mode, in which band and fine follow their presets on every edge;
from then on the reference runs at 150 MHz and the DCO starts, started by a 50 fC current pulse
on the tank where silicon would start from noise. Cycle n counts reference edges from HOLD_EDGE.
The tail preset loads in reset only; level control trims it in HOLD and ACQUIRE (one step at
most every 8 cycles, the first at cycle 8), so the tail must be right before the run.

Runs:
  edges  HOLD at band 32, fine 128 and tail 16; the deck stops once, in cycle 2, and moves to
         the band nearest 32 f_ref by the nominal band step. That band's swing at fine 128 in
         cycle 5, f(fine 0) in cycle 6 and f(fine 255) in cycle 7, before level control's first
         step. Gives the band
         to use (the target nearest mid-range; a nominal band step when it lies outside 15-85%),
         a first fine code, the fine LSB (scaled to another band as f^3), and the tail code (swing
         proportional to the tail current above the pair's threshold I_ON).
  loop   HOLD at those codes for PREFIX cycles, then hold released: ACQUIRE (high gear) ->
         SETTLE (medium) -> TRACK (low gear, P unit) for CYCLES reference cycles. The deck stops
         its own transient twice in HOLD (ngspice's stop and resume) and sets the presets from what
         it measured so far:
           cycle PREFIX-3: the DCO's frequency and swing over the last two cycles; the fine
             preset that brings it to 32 f_ref (the logic takes it at the next edge);
           cycle PREFIX-1: the frequency at that code and the divider's phase; the fine preset
             for the release (within a code or two), and the reference's phase step that makes
             the divider 20 ps late at the release edge. The step is split between the last high
             phase and the last low phase before the release, so the receiver's AC-coupled input
             keeps its mean and its delay.
         When the first stop finds that the band can't reach 32 f_ref inside 15-85% of its fine
         range, or that the swing is more than 7% off its target (level control might then step
         the tail during the closed loop), the deck ends at the second stop without releasing the
         loop; the bench picks the band (from the two bands measured) and the tail (from the
         swing it measured) again and runs the loop again, twice at most.

Prints settle_cycles (reference cycles from the release until |phase error| stays within 5 ps),
hold_pp_ps (peak-to-peak phase error over the last 10 cycles), power_mw (mean power from the
1.2 V bench supply over the last 10 cycles: both LDOs, bias, DCO, dividers, detector, receiver,
buffer into 200 fF; the logic's power comes from the flow), start_phase_ps, peak_phase_ps
(largest error, with its sign), start_df_lsb (frequency error at the release, fine LSB),
tail_steps (level control's steps after the release: 0 when the presets were right), the
model's agreement with this run (ftpll/agree.py from loop.json: settle_err_pct, peak_err_pct,
settle_cycles_model, peak_ps_model, peak_ps_transistor; left out, with the reason on stderr, when
the run can't be compared), the presets, and the CPU time: loop_cpu_min (all runs),
closed_loop_cpu_min (the last loop run) and cpu_s_per_10ns (its mean CPU for 10 ns of simulated
time).
The phase error is t(div_clk rising) - t(ref_clk rising) at the detector's inputs, each at half
of the measured vclk rail; positive: the divider is late.

loop.json (beside the runs), for the loop model's comparison (ftpll/agree.py) and the lock plot:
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
  presets          band, tail; fine_prefix (the code through most of HOLD), fine_check (the
                   code measured at the second stop), fine_release (the integrator's start)
  start            phase_s (measured at cycle 0), df_hz and df_lsb (frequency error of the code
                   at the release: measured at fine_check over the cycle before the second stop,
                   plus (fine_release - fine_check) fine LSB), ref_step_s (the reference's step)
  dco              f_start_hz (band 32, fine 128, the edges run's first cycles), edges_band,
                   f_fine0_hz, f_fine255_hz, lsb_edges_hz (that band, edges run), lsb_hz (at the
                   loop's band), band_step_hz (nominal, or measured when a retry measured two
                   bands), f_prefix_hz (at fine_prefix), f_check_hz (at fine_check),
                   swing_prefix_v (differential peak before the first stop)
  logic            the registers as built (ftpll.model.registers_as_built of the build's -G
                   flags): gains, gear timers, pipeline and the rest, by the loop model's names
  figures          the printed figures; notes: one line a run
  agreement        agree.agreement's figures and the model's phase errors (model_phase_s)
"""

import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll import agree, model  # noqa: E402
from ftpll.loopmeas import cycle_records, loop_figures  # noqa: E402
from ftpll.measure import MeasureError, amplitude, frequency  # noqa: E402
from ftpll.runner import RunError, check_table, printed, run_deck  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
N_DIV = 32
F_OUT = N_DIV * F_REF
TMAX = 1 / (F_OUT * 50)          # the loop's own step: 50 a DCO cycle (trap), every run
PHASE0 = 20e-12                  # divider late by 20 ps at the release
RESET_EDGES = (1.0e-9, 2.5e-9)   # the reset synchroniser's two edges; rst_n rises at 0.5 ns
HOLD_EDGE = 4.0e-9               # the third reference edge: RESET -> HOLD, dco_en 1 ns later
KICK_DELAY = 3.0e-9              # the tank's start pulse after HOLD_EDGE
PREFIX = 10                      # HOLD cycles before the release: the DCO's frequency rises some
                                 # 10 MHz for about 50 ns after its start (typ), and level
                                 # control's first step can come at cycle 8
CYCLES = 45                      # closed-loop cycles: TRACK starts at cycle 34, so the last 10
                                 # cycles (the hold) are all in low gear
BAND0, TAIL0 = 32, 16            # the edges run's first band, and its tail
EDGES_START = (HOLD_EDGE + T_REF + 1.5e-9, HOLD_EDGE + 2 * T_REF + 1.0e-9)  # the frequency at
                                 # BAND0 and fine 128, early: within a third of a band step is enough
EDGES_SWITCH = 3                 # the edges run moves to its second band at this edge; the band
                                 # switches and the swing settle for 3 cycles before its windows
BAND_STEP = 18e6                 # ft_dco's mean band step at typ (first guess of a band only)
MARGIN = 0.15                    # the fine code stays within 15-85% of its range
RETRIES = 2                      # loop runs that may end at the band and swing check
I0_TAIL, I_LSB_TAIL = 0.5e-3, 0.1125e-3   # ft_dco's tail DAC: fixed branch and LSB
I_ON = 1.0e-3                    # tail current below which the pair does not swing: 0.9 mA at typ
                                 # and 1.1 mA at slow (band 32: the swing at code 16 and the trimmed
                                 # codes of the dco bench); with none, the slow corner's code came
                                 # out 7 above its trim
SWING_TOL = 0.07                 # the swing within 7% of target before level control's first
                                 # decision (cycle 8): with its 6% window, a comparator offset up to
                                 # 3% and 4.5% a tail step, it then steps once at most, inside HOLD;
                                 # further off, a second step could fall in the closed loop
SWING_TARGET = 0.50              # differential peak, V (sw_code 4)
PHASE_TOL = 1.5e-12              # the start phase's tolerance about PHASE0
LOGIC = ROOT / "build" / "logic" / "ft_logic_loop.so"
SAVED = ("v(ref_clk) v(div_clk) v(xtop.vclk) v(ta) v(tb) i(vsup) v(early) v(swing_hi)"
         " v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(t4) v(t3) v(t2) v(t1) v(t0)"
         " v(s3) v(s2) v(s1) v(s0) v(g1) v(g0) v(lock) v(ppreq) v(pnreq) v(xtop.pp) v(xtop.pn)")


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
    rises = [(t, 0.75e-9) for t in RESET_EDGES]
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


def deck(corner, tstop, band_segments, fine_segments, tail, hold_fall, control):
    """The closed-loop deck: ft_top, the bench's sources and loads, the logic through d_cosim.
    hold_fall: the time at which hold falls (None: HOLD throughout); control: the .control lines."""
    vdd = float(corner["vdd"])
    ref = " ".join(f"{t:.9e} {v:g}" for t, v in reference_corners(vdd, tstop))
    lines = [
        "* Funnel-Tank closed loop: every analog block on transistors, the logic through d_cosim",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT / 'cells' / 'ft_top.spice'}",
        # 1 Gohm from every node to ground lets ngspice find the whole chip's operating point at
        # the slow and fast corners (without it gmin and source stepping fail there, and 10 Gohm
        # still fails at slow); it moves vdco about 5 mV (0.5%) at typ (ldo bench, hand runs).
        # KLU: the same operating point as ngspice's default solver, found by plain gmin stepping
        # (6 times fewer iterations), and a quarter of its factor time in the transient.
        ".options method=trap rshunt=1e9 klu",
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
    lines += pwl_code("pt", 5, [(0, tail)], vdd)
    lines += [
        # logic inputs: mid-rail thresholds of the 1.0 V (vclk, vdco) and 1.2 V signals
        ".model adcl adc_bridge(in_low=0.5 in_high=0.5 rise_delay=5p fall_delay=5p)",
        "Ain [ref_clk rst_n hold early swing_hi div_clk pb0 pb1 pb2 pb3 pb4 pb5 pf0 pf1 pf2 pf3 pf4 pf5"
        " pf6 pf7 pt0 pt1 pt2 pt3 pt4]"
        " [d_ref d_rst d_hold d_early d_swing d_div d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0"
        " d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pt4 d_pt3 d_pt2 d_pt1 d_pt0] adcl",
        f".model ftlogic d_cosim(simulation=\"{LOGIC}\" delay=1n)",
        "Alogic [d_ref d_rst d_hold d_early d_swing d_div d_pb5 d_pb4 d_pb3 d_pb2 d_pb1 d_pb0"
        " d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0 d_pt4 d_pt3 d_pt2 d_pt1 d_pt0]"
        " [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_pp d_pn"
        " d_t4 d_t3 d_t2 d_t1 d_t0 d_win d_en d_drst d_s3 d_s2 d_s1 d_s0 d_g1 d_g0 d_lock] ftlogic",
        # logic outputs: 0/1.2 V with 40 ps edges, the logic's output drivers
        f".model dacl dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=40p t_fall=40p)",
        "Aout [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_pp d_pn"
        " d_t4 d_t3 d_t2 d_t1 d_t0 d_win d_en d_drst d_s3 d_s2 d_s1 d_s0 d_g1 d_g0 d_lock]"
        " [b5 b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 ppreq pnreq t4 t3 t2 t1 t0 win dco_en div_rst"
        " s3 s2 s1 s0 g1 g0 lock] dacl",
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


def write_table(table, saved=SAVED):
    return f"wrdata {table} {saved}"


def frequency_meas(name, t_from, t_to):
    """Control lines that measure the DCO's mean frequency over the whole cycles from t_from to
    about t_to into the vector `name` (Hz): rising zero crossings of v(ta) - v(tb)."""
    cycles = int((t_to - t_from) * F_OUT * 0.85)    # whole cycles that fit down to 0.85 f_out
    return [
        "let vd = v(ta) - v(tb)",
        f"meas tran {name}_a when vd=0 rise=1 td={t_from:.9e}",
        f"meas tran {name}_b when vd=0 rise={cycles + 1} td={t_from:.9e}",
        f"let {name} = {cycles}/({name}_b - {name}_a)",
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


def edges_control(vdd, table, saved=SAVED):
    """The edges run's control lines: one stop, after the first cycles at BAND0 and fine 128,
    that moves the band to the one nearest 32 f_ref by the nominal band step (the logic takes it
    at edge EDGES_SWITCH)."""
    stop = edge(EDGES_SWITCH - 1) + 0.2 * T_REF
    return [
        f"stop when time = {stop:.9e}",
        "run",
        *frequency_meas("f_start", *EDGES_START),
        *round_code("band_next", f"{BAND0} + ({F_OUT:.6e} - f_start)/{BAND_STEP:.6e}", 0, 63),
        f"let band_start = {BAND0}",
        *code_alter("pb", 6, "band_next", "band_start", stop + 0.1e-9, vdd),
        "resume",
        write_table(table, saved),
    ]


def loop_control(vdd, fine_prefix, lsb, corners, table, saved=SAVED):
    """The loop run's control lines: two stops in HOLD that set the fine preset and the
    reference's phase step from what the run measured (see the module's docstring)."""
    stop0 = edge(PREFIX - 3) + 0.2 * T_REF
    stop1 = edge(PREFIX - 1) + 0.2 * T_REF
    low, high = round(MARGIN * 255), round((1 - MARGIN) * 255)
    mask = step_mask(corners, PREFIX)
    base = " ".join(f"{t:.9e} {v:g}" for t, v in corners)
    shift = " ".join(f"{m:g} 0" for m in mask)
    return [
        f"stop when time = {stop0:.9e}",
        f"stop when time = {stop1:.9e}",
        "run",
        # first stop: the frequency at the prefix's code and the swing over cycles PREFIX-5..PREFIX-3,
        # before level control's first decision (cycle 8)
        *frequency_meas("f_prefix", edge(PREFIX - 5) + 1.2e-9, edge(PREFIX - 3) + 1.2e-9),
        f"meas tran swing_max max vd from={edge(PREFIX - 4):.9e} to={edge(PREFIX - 3):.9e}",
        f"meas tran swing_min min vd from={edge(PREFIX - 4):.9e} to={edge(PREFIX - 3):.9e}",
        "let swing_prefix = (swing_max - swing_min)/2",
        "print swing_prefix",
        *round_code("fine_check", f"{fine_prefix} - (f_prefix - {F_OUT:.6e})/{lsb:.6e}"),
        f"let fine_prefix = {fine_prefix}",
        f"let swing_error = swing_prefix/{SWING_TARGET} - 1",
        f"if (fine_check lt {low}) or (fine_check gt {high}) or (abs(swing_error) gt {SWING_TOL})",
        # the band can't hold 32 f_ref with margin, or the tail is off: no release; the bench
        # picks the band and tail again from what this run measured
        "let retry = 1",
        "print retry",
        "resume",
        write_table(table, saved),
        "else",
        "let retry = 0",
        "print retry",
        *code_alter("pf", 8, "fine_check", "fine_prefix", stop0 + 0.1e-9, vdd),
        "resume",
        # second stop: the frequency at the checked code over cycle PREFIX-2..PREFIX-1 (after any
        # level-control step at cycle PREFIX-2), and the divider's phase at edge PREFIX-1
        *frequency_meas("f_check", edge(PREFIX - 2) + 1.5e-9, edge(PREFIX - 1) + 1.2e-9),
        f"meas tran vclk_mean avg v(xtop.vclk) from={edge(PREFIX - 2):.9e} to={edge(PREFIX - 1):.9e}",
        "let level = 0.5*vclk_mean",
        f"meas tran t_ref when v(ref_clk)=$&level rise=1 td={edge(PREFIX - 1) - 0.5e-9:.9e}",
        "meas tran t_div when v(div_clk)=$&level rise=last",
        # the release edge without a step comes one period after t_ref; the divider's edge nearest
        # to it is a whole number of its own periods after t_div. The step (wrapped to -T/2..T/2)
        # moves the reference so that this edge is PHASE0 late.
        f"let period = {N_DIV}/f_check",
        f"let phase_next = t_div - t_ref - {T_REF:.9e} + period*floor((t_ref + {T_REF:.9e} - t_div)/period + 0.5)",
        f"let ref_step = (phase_next - {PHASE0:.6e}) - {T_REF:.9e}*floor((phase_next - {PHASE0:.6e})/{T_REF:.9e} + 0.5)",
        "print phase_next",
        "print ref_step",
        *round_code("fine_release", f"fine_check - (f_check - {F_OUT:.6e})/{lsb:.6e}"),
        *code_alter("pf", 8, "fine_release", "fine_check", stop1 + 0.1e-9, vdd),
        f"compose ref_base values {base}",
        f"compose ref_mask values {shift}",
        "let ref_new = ref_base + ref_mask*ref_step",
        "alter @vrf[pwl] = ref_new",
        "resume",
        write_table(table, saved),
        "end",
    ]


def tail_for_swing(code, swing, target):
    """The tail code that brings the swing to target. The swing grows in proportion to the tail
    current above I_ON, the current that the pair needs before it swings at all:
    swing = k (I - I_ON), I(code) = I0 + code x I_LSB (ft_dco's DAC)."""
    if not swing > 0.02:
        raise MeasureError(f"the DCO swings {swing:.3f} V: it did not start")
    current = I_ON + (I0_TAIL + code * I_LSB_TAIL - I_ON) * target / swing
    return int(np.clip(round((current - I0_TAIL) / I_LSB_TAIL), 0, 31))


def choose_band(band, f_low, f_high, target, band_step=BAND_STEP, lsb_exponent=3):
    """The band and fine code to start from, given f(fine 0) and f(fine 255) of one band.

    The band stays if target lies within 15-85% of its fine range; otherwise it moves by the
    nominal band step. The fine LSB is scaled to the new band as f^3 (df/dC of an LC tank).
    Returns (band, fine code, LSB at that band in Hz, the band's f(fine 0) as estimated).
    """
    if not f_high > f_low:
        raise MeasureError(f"f(fine 255) {f_high:.6g} not above f(fine 0) {f_low:.6g}")
    lsb = (f_high - f_low) / 255
    share = (target - f_low) / (f_high - f_low)
    if MARGIN <= share <= 1 - MARGIN:
        return band, int(round(255 * share)), lsb, f_low
    middle = 0.5 * (f_low + f_high)
    new = int(np.clip(band + round((target - middle) / band_step), 0, 63))
    f_new_low = f_low + (new - band) * band_step
    lsb_new = lsb * (target / middle) ** lsb_exponent
    fine = int(np.clip(round((target - f_new_low) / lsb_new), 0, 255))
    return new, fine, lsb_new, f_new_low


def next_band(band_a, f_low_a, band_b, f_low_b, lsb, target):
    """The band and fine code from two bands' f(fine 0) (the second estimated at the loop's own
    band from its measured frequency): the band step between them, then as choose_band.
    Returns (band, fine, band step in Hz, that band's f(fine 0))."""
    if band_a == band_b:
        raise MeasureError("two different bands are needed for a band step")
    step = (f_low_b - f_low_a) / (band_b - band_a)
    if not step > 0:
        raise MeasureError(f"band step {step:.4g} Hz: a higher band must run faster")
    middle_b = f_low_b + 127.5 * lsb
    new = int(np.clip(band_b + round((target - middle_b) / step), 0, 63))
    f_new_low = f_low_b + (new - band_b) * step
    fine = int(np.clip(round((target - f_new_low) / lsb), 0, 255))
    return new, fine, step, f_new_low


def run(name, text, folder, tables=None, stops=0):
    """Run one deck through the project's runner; its deck and log stay in the folder."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        return run_deck(path, cwd=folder, tables=tables, stops=stops)
    except RunError as error:
        sys.exit(f"loop bench: ngspice run {name} failed: {error}")


def dco_frequency(data, t_from, t_to):
    return frequency(data["time"], data["v(ta)"] - data["v(tb)"], 0.0, t_from, t_to)


def edges_run(corner, folder):
    """The band-edge run: BAND0 first, then the band nearest 32 f_ref by the nominal step, whose
    f(fine 0), f(fine 255) and swing it measures before level control's first step (cycle 8).
    Returns its measurements and CPU seconds."""
    vdd = float(corner["vdd"])
    fine_segments = [(0, 128), (edge(6) - T_REF / 2, 0), (edge(7) - T_REF / 2, 255)]
    t_end = edge(8) + 1.0e-9
    text = deck(corner, t_end, [(0, BAND0)], fine_segments, TAIL0, None, edges_control(vdd, "edges.txt"))
    data, log, cpu = run("edges", text, folder, {"edges.txt": t_end}, stops=1)
    data = data["edges.txt"]
    f_start, band = printed(log, "f_start"), int(printed(log, "band_next"))
    wanted = np.clip(BAND0 + (F_OUT - dco_frequency(data, *EDGES_START)) / BAND_STEP, 0, 63)
    if abs(band - wanted) > 0.51:
        raise MeasureError(f"the edges deck moved to band {band}; its own table points to {wanted:.2f}")
    low_window, high_window = (edge(6) + 1.2e-9, edge(7) + 0.9e-9), (edge(7) + 1.5e-9, edge(8) + 0.9e-9)
    f_low, f_high = dco_frequency(data, *low_window), dco_frequency(data, *high_window)
    if not f_high > f_low:
        raise MeasureError(f"fine 255 ({f_high:.6g} Hz) not above fine 0 ({f_low:.6g} Hz): sign of the fine bank")
    # the swing at mid-range (it rises with the fine code: 4% from fine 0 to 255 at band 24,
    # fast), once the band's switches have settled
    swing = amplitude(data["time"], data["v(ta)"] - data["v(tb)"], edge(5) + 1.0e-9, edge(6) + 0.9e-9)
    return {"f_start": f_start, "band": band, "f_low": f_low, "f_high": f_high, "swing": swing,
            "tail": tail_for_swing(TAIL0, swing, SWING_TARGET)}, cpu


def main():
    corner = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "vdd": os.environ["SIGNOFF_VDD"], "name": os.environ.get("SIGNOFF_CORNER", "?")}
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not LOGIC.is_file():
        sys.exit(f"loop bench: no logic model {LOGIC}: run `make verilate-loop` first")
    stamp = LOGIC.with_suffix(".gparams")
    try:
        logic = model.registers_as_built(stamp.read_text() if stamp.is_file() else "")
    except model.ModelError as error:
        raise MeasureError(f"the logic's build flags {stamp}: {error}") from None
    vdd = float(corner["vdd"])
    notes, cpu_total = [], 0.0

    # ---- band edges near 32 f_ref and the codes to start the loop from ----
    edges, cpu = edges_run(corner, folder)
    cpu_total += cpu
    band, fine, lsb, _ = choose_band(edges["band"], edges["f_low"], edges["f_high"], F_OUT)
    tail, band_step = edges["tail"], BAND_STEP
    notes.append(f"edges: band {BAND0} at {edges['f_start'] / 1e9:.5f} GHz (fine 128, early) -> band "
                 f"{edges['band']}: f(fine 0) {edges['f_low'] / 1e9:.6f}, f(fine 255) {edges['f_high'] / 1e9:.6f} "
                 f"GHz, swing {edges['swing']:.3f} V at tail {TAIL0} -> band {band} fine {fine} tail {tail}, "
                 f"LSB {lsb / 1e3:.1f} kHz ({cpu / 60:.2f} CPU-min)")

    # ---- the closed loop, its last presets set by its own stops in HOLD ----
    hold_fall = edge(PREFIX - 1) + 0.3 * T_REF
    tstop = edge(PREFIX + CYCLES) + 1.05 * T_REF      # the last edge (moved by up to half a period)
                                                      # and the falling edge that captures its decision
    for attempt in range(RETRIES + 1):
        name = "loop" if attempt == 0 else f"loop{attempt}"
        corners = reference_corners(vdd, tstop)
        control = loop_control(vdd, fine, lsb, corners, f"{name}.txt")
        text = deck(corner, tstop, [(0, band)], [(0, fine)], tail, hold_fall, control)
        begin = time.time()
        _, log, cpu = run(name, text, folder, stops=2)
        cpu_total += cpu
        retry = printed(log, "retry") == 1
        f_prefix, swing_prefix = printed(log, "f_prefix"), printed(log, "swing_prefix")
        if retry:
            check_table(folder / f"{name}.txt", edge(PREFIX - 1) + 0.2 * T_REF)
            if attempt == RETRIES:
                raise MeasureError(f"after {RETRIES} retries, band {band} tail {tail} gives {f_prefix / 1e9:.6f} GHz "
                                   f"at fine {fine} and a {swing_prefix:.3f} V swing")
            new_band, new_fine, new_lsb = band, fine, lsb
            share = (fine + (F_OUT - f_prefix) / lsb) / 255
            if not MARGIN <= share <= 1 - MARGIN:
                f_low_here = f_prefix - fine * lsb        # this band's f(fine 0), as the loop measured it
                if band == edges["band"]:
                    new_band, new_fine, new_lsb, _ = choose_band(band, f_low_here, f_low_here + 255 * lsb, F_OUT)
                else:
                    new_band, new_fine, band_step, _ = next_band(edges["band"], edges["f_low"], band, f_low_here,
                                                                 lsb, F_OUT)
                    new_lsb = lsb * (F_OUT / (f_low_here + 127.5 * lsb)) ** 3
            new_tail = tail
            if abs(swing_prefix / SWING_TARGET - 1) > SWING_TOL:
                new_tail = tail_for_swing(tail, swing_prefix, SWING_TARGET)
            notes.append(f"{name}: band {band} fine {fine} tail {tail} runs at {f_prefix / 1e9:.6f} GHz with a "
                         f"{swing_prefix:.3f} V swing -> band {new_band} fine {new_fine} tail {new_tail} "
                         f"({cpu / 60:.2f} CPU-min)")
            if (new_band, new_tail) == (band, tail):
                raise MeasureError(f"{name}: a retry that changes nothing")
            band, fine, lsb, tail = new_band, new_fine, new_lsb, new_tail
            continue
        data = check_table(folder / f"{name}.txt", tstop)
        break
    fine_check, fine_release = int(printed(log, "fine_check")), int(printed(log, "fine_release"))
    f_check, ref_step = printed(log, "f_check"), printed(log, "ref_step")
    release = hold_fall
    figures = loop_figures(data, release, T_REF, CYCLES, vdd=vdd)
    records = cycle_records(data, release, T_REF, CYCLES, vdd)
    df_hz = f_check + (fine_release - fine_check) * lsb - F_OUT
    figures["start_df_lsb"] = df_hz / lsb
    figures["tail_steps"] = sum(a != b for a, b in zip(records["tail"], records["tail"][1:]))
    if abs(figures["start_phase_ps"] * 1e-12 - PHASE0) > PHASE_TOL:
        raise MeasureError(f"the start phase is {figures['start_phase_ps']:.2f} ps, not "
                           f"{PHASE0 * 1e12:.0f} +- {PHASE_TOL * 1e12:.1f} ps")
    notes.append(f"{name}: band {band} tail {tail}: fine {fine} at {f_prefix / 1e9:.6f} GHz, swing "
                 f"{swing_prefix:.3f} V, checked "
                 f"{fine_check} at {f_check / 1e9:.6f} GHz, released at {fine_release}; reference step "
                 f"{ref_step * 1e12:+.1f} ps; wall {time.time() - begin:.0f} s, {cpu / 60:.2f} CPU-min")
    (folder / "notes.txt").write_text("\n".join(notes) + "\n")
    record = {
        "corner": corner["name"], "t_ref": T_REF, "n_div": N_DIV, "f_out": F_OUT, "cycles": CYCLES,
        "release": release, **records,
        "presets": {"band": band, "tail": tail, "fine_prefix": fine, "fine_check": fine_check,
                    "fine_release": fine_release},
        "start": {"phase_s": figures["start_phase_ps"] * 1e-12, "df_hz": df_hz, "df_lsb": df_hz / lsb,
                  "ref_step_s": ref_step},
        "dco": {"f_start_hz": edges["f_start"], "edges_band": edges["band"], "f_fine0_hz": edges["f_low"],
                "f_fine255_hz": edges["f_high"], "lsb_edges_hz": (edges["f_high"] - edges["f_low"]) / 255,
                "lsb_hz": lsb, "band_step_hz": band_step, "f_prefix_hz": f_prefix, "f_check_hz": f_check,
                "swing_prefix_v": swing_prefix},
        "logic": logic, "figures": figures, "notes": notes}
    # the loop model from this run's start, with its registers (rows agree_settle, agree_peak); a
    # record that can't be compared leaves those figures out, and their rows fail unmeasured
    try:
        agreed = agree.agreement(record)
    except agree.AgreeError as error:
        agreed = None
        print(f"loop bench: no model agreement: {error}", file=sys.stderr)
    if agreed is not None:
        record["agreement"] = {key: value for key, value in agreed.items() if key != "model_phase_errors_s"}
        record["agreement"]["model_phase_s"] = [float(x) for x in agreed["model_phase_errors_s"]]
        for key in ("settle_err_pct", "peak_err_pct", "settle_cycles_model", "peak_ps_model", "peak_ps_transistor"):
            figures[key] = float(agreed[key])
    (folder / "loop.json").write_text(json.dumps(record, indent=1))
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine_release}")
    print(f"preset_tail = {tail}")
    print(f"loop_cpu_min = {cpu_total / 60:.2f}")
    print(f"closed_loop_cpu_min = {cpu / 60:.2f}")
    print(f"cpu_s_per_10ns = {cpu / (tstop * 1e8):.2f}")   # the closed-loop run's mean CPU for 10 ns


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop bench: {error}")
