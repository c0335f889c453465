#!/usr/bin/env python3
"""loop: the closed loop on transistors, at one corner (signoff command bench).

Every analog block is on transistors (ft_top and its leaf cells from $SIGNOFF_NETLIST); the logic
(rtl/, built by `make verilate` into build/logic/ft_logic_ng.so) runs in ngspice through d_cosim.
The reference comes from a 0..vdd pulse with 50 ps edges through 50 ohm; clk_out drives 200 fF
of MIM. All runs use one deck and one time step: the trapezoidal rule at no more than 1/50 of
the DCO period, so the presets found here are right for the closed-loop run (DR11).

Runs, all on the same deck (reset for half a reference period, then HOLD: the logic's open-loop
mode, in which band and fine follow their presets; the DCO starts at reference edge 3, started by
a 50 fC current pulse on the tank where silicon would start from noise):
  edges  band edges: fine 0, then fine 255 for one reference cycle, at a band; the first run is
         at band 32, the next (two at most) at the band that the measured edges point to. Each
         also scales the tail code from the measured swing (swing proportional to tail current).
  check  HOLD at the chosen codes for PREFIX reference cycles with the reference's phase step,
         as the closed loop will have it; up to CHECKS runs, correcting the tail code (swing
         within 4% of 0.5 V), the fine code (frequency error within 1.5 LSB, measured over the
         last two cycles before the release) and the reference's step (the divider 20 ps late at
         the release, within 1.5 ps).
  loop   the same prefix, then hold released at reference edge 0: ACQUIRE (high gear) -> SETTLE
         (medium) -> TRACK (low gear, P unit), for CYCLES reference cycles.

Prints settle_cycles (reference cycles from the release until |phase error| stays within 5 ps),
hold_pp_ps (peak-to-peak phase error over the last 10 cycles), power_mw (mean power from the
1.2 V bench supply over the last 10 cycles: both LDOs, bias, DCO, dividers, detector, receiver,
buffer into 200 fF; the logic's power comes from the flow), and the presets, the start phase,
and the CPU time of the runs (loop_cpu_min for all runs, closed_loop_cpu_min for the closed-loop
run, cpu_s_per_10ns its mean CPU time for 10 ns of simulated time).
The phase error is t(div_clk rising) - t(ref_clk rising) at the detector's inputs, each at half
of the measured vclk rail.
"""

import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll.measure import MeasureError, amplitude, crossings, frequency, read_wrdata  # noqa: E402
from ftpll.loopmeas import loop_figures  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
N_DIV = 32
F_OUT = N_DIV * F_REF
TMAX = 1 / (F_OUT * 50)          # the loop's own step: 50 a DCO cycle (trap), every run
PHASE0 = 20e-12                  # divider late by 20 ps at the release
PREFIX = 12                      # reference cycles of HOLD between the DCO's start and the release:
                                 # the DCO's frequency still moves 0.4 MHz a cycle 25 ns after its start
T_JUMP = 4 * T_REF               # the reference's phase step, one cycle after the DCO starts, so the
                                 # receiver's AC-coupled input has ten cycles to settle before the release
CYCLES = 46                      # reference cycles of closed loop after the release (>= 45)
DCO_ON_EDGE = 3                  # the logic leaves RESET at reference edge 3 (rst_n rises at T/2)
EDGE0 = DCO_ON_EDGE + PREFIX      # reference edge 0 of the closed loop
BAND0, TAIL0 = 32, 16
BAND_STEP = 18e6                 # ft_dco's mean band step at typ (for the next band's guess only)
FINE_EDGE = DCO_ON_EDGE + 4      # the fine code goes 0 -> 255 at this reference edge
MARGIN = 0.15                    # keep the preset fine code within 15-85% of the band
CHECKS = 5                       # check runs at most: the tail, then the fine code, then the phase
I0_TAIL, I_LSB_TAIL = 0.5e-3, 0.1125e-3   # ft_dco's tail DAC: fixed branch and LSB
SWING_TARGET = 0.50              # differential peak, V (sw_code 4)
LOGIC = ROOT / "build" / "logic" / "ft_logic_ng.so"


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


def reference_points(vdd, tstop, shift):
    """The reference: 0..vdd with 50 ps edges, rising at k*T_REF + T_REF/4 until T_JUMP and
    shift later from then on (a phase step while the loop is still open in HOLD), so that the
    oscillator's start, which follows the first reference edges, is the same in every run."""
    points, k, low = [f"0 {vdd / 2}"], 0, vdd / 2   # mid-rail until the first edge: the receiver starts settled
    while True:
        rise = k * T_REF + T_REF / 4 + (shift if k * T_REF >= T_JUMP else 0.0)
        if rise > tstop:
            break
        points += [f"{rise:.7e} {low}", f"{rise + 50e-12:.7e} {vdd}", f"{rise + T_REF / 2:.7e} {vdd}",
                   f"{rise + T_REF / 2 + 50e-12:.7e} 0"]
        k, low = k + 1, 0
    return " ".join(points)


def deck(corner, tstop, band_segments, fine_segments, tail, ref_shift, release, table):
    """The closed-loop deck. release: time at which hold falls (None: HOLD throughout)."""
    vdd = float(corner["vdd"])
    lines = [
        "* Funnel-Tank closed loop: every analog block on transistors, the logic through d_cosim",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {ROOT / 'cells' / 'ft_top.spice'}",
        # 1 Gohm from every node to ground lets ngspice find the whole chip's operating point at
        # the slow and fast corners (without it gmin and source stepping fail there, and 10 Gohm
        # still fails at slow); it moves vdco about 5 mV (0.5%) at typ (ldo bench, hand runs)
        ".options method=trap rshunt=1e9",
        # supply: the bench source with its resistance; its current is the IP's
        f"Vsup vsup 0 {vdd}",
        "Rsup vsup vdd 0.1",
        # reference: 0..vdd, 50 ps edges, through 50 ohm
        f"Vrf refs 0 pwl({reference_points(vdd, tstop, ref_shift)})",
        "Rrf refs ref 50",
        # the pad load of the forwarded clock: 200 fF of MIM (about 1.5 fF/um2)
        "Xcl clk_out 0 cap_cmim w=11.5u l=11.5u",
        "Xtop ref clk_out ref_clk div_clk early swing_hi win b5 b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0"
        " ppreq pnreq t4 t3 t2 t1 t0 dco_en div_rst ta tb vdd 0 ft_top",
        # the tank starts from noise in silicon; ngspice has none, so a 0.5 mA, 100 ps differential
        # current pulse (50 fC, about 45 mV on the tank) starts it 1.2 ns after dco_en rises
        f"Ikick ta tb pulse(0 0.5m {DCO_ON_EDGE * T_REF + T_REF / 4 + 1.2e-9:.6e} 20p 20p 100p 1)",
        # straps and presets of the logic, through 100 ohm with 50 ps edges
        f"Vrst rsts 0 pwl(0 0 {T_REF / 2:.6e} 0 {T_REF / 2 + 50e-12:.6e} {vdd})",
        "Rrst rsts rst_n 100",
    ]
    if release is None:
        lines.append(f"Vhold holds 0 {vdd}")
    else:
        lines.append(f"Vhold holds 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 50e-12:.6e} 0)")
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
        ".save v(ref_clk) v(div_clk) v(xtop.vclk) v(ta) v(tb) i(vsup) v(early) v(swing_hi)"
        " v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(t4) v(t3) v(t2) v(t1) v(t0)"
        " v(s2) v(s1) v(s0) v(xtop.pp) v(xtop.pn)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {table} v(ref_clk) v(div_clk) v(xtop.vclk) v(ta) v(tb) i(vsup) v(early)"
        " v(swing_hi) v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(t4) v(t3) v(t2) v(t1) v(t0)"
        " v(s2) v(s1) v(s0) v(xtop.pp) v(xtop.pn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(name, text, folder):
    """Run one deck; its log stays in the folder. A failed run stops the bench."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    begin = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - begin
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        sys.exit(f"loop bench: ngspice run {name} failed ({done.returncode}): {bad[:2]}; see {log}")
    table = folder / f"{name}.txt"
    return read_wrdata(table), cpu


def dco_frequency(data, t_from, t_to):
    diff = data["v(ta)"] - data["v(tb)"]
    return frequency(data["time"], diff, 0.0, t_from, t_to)


def main():
    corner = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "vdd": os.environ["SIGNOFF_VDD"], "name": os.environ.get("SIGNOFF_CORNER", "?")}
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not LOGIC.is_file():
        sys.exit(f"loop bench: no logic model {LOGIC}: run `make verilate` first")
    cpu_total, notes = 0.0, []
    t_on = DCO_ON_EDGE * T_REF + T_REF / 4          # the logic leaves RESET: dco_en rises

    # ---- band edges: HOLD at a band with fine 0, then fine 255 for one reference cycle. The
    # presets change half a period before a reference edge; the logic takes them at that edge and
    # its outputs move about 1 ns later. The band is set from the start: its switches' bias
    # resistors need tens of ns to settle, the fine bank's MOS capacitors none. The first run
    # also gives the swing at TAIL0, from which the tail preset is scaled. ----
    band, tail, table = BAND0, TAIL0, {}
    for attempt in range(3):
        name = f"edges{attempt}"
        change = FINE_EDGE * T_REF + T_REF / 4 - T_REF / 2
        t_end = (FINE_EDGE + 1) * T_REF + T_REF / 4 + 1e-9
        data, cpu = run(name, deck(corner, t_end, [(0, band)], [(0, 0), (change, 255)], tail, 0.0, None,
                                   f"{name}.txt"), folder)
        cpu_total += cpu
        edge = FINE_EDGE * T_REF + T_REF / 4 + 1e-9
        low = dco_frequency(data, edge - 2 * T_REF + 0.2e-9, edge - 0.1e-9)
        high = dco_frequency(data, edge + 0.8e-9, edge + T_REF - 0.1e-9)
        table[(band, 0)], table[(band, 255)] = low, high
        notes.append(f"{name}: band {band} tail {tail}: f(fine 0) = {low / 1e9:.5f}, f(fine 255) = {high / 1e9:.5f} GHz")
        diff = data["v(ta)"] - data["v(tb)"]
        swing = amplitude(data["time"], diff, edge - 2 * T_REF + 0.2e-9, edge - 0.1e-9)
        new_tail = tail_for_swing(tail, swing, SWING_TARGET)
        notes.append(f"swing {swing:.3f} V at tail {tail} -> tail {new_tail}")
        tail = new_tail
        share = (F_OUT - low) / (high - low)
        if MARGIN <= share <= 1 - MARGIN:
            break
        band = int(np.clip(band + round((F_OUT - 0.5 * (low + high)) / BAND_STEP), 0, 63))
    band, fine = choose_codes(table, F_OUT)
    notes.append(f"presets: band {band} fine {fine} tail {tail}")

    # ---- check: the prefix at the chosen codes, with the reference's phase step, as the closed
    # loop will have it; up to CHECKS runs, each correcting the fine code (frequency error over
    # 1.5 LSB), the tail code (swing off its target by more than 4%, inside level control's 6%
    # window) and the reference's step (start phase off 20 ps by more than 1.5 ps: the receiver's
    # AC-coupled input moves its delay for some cycles after the step). ----
    edge0 = EDGE0 * T_REF + T_REF / 4
    release = edge0 - T_REF / 2
    lsb = (table[(band, 255)] - table[(band, 0)]) / 255
    shift = 0.0
    for attempt in range(CHECKS):
        name = f"check{attempt}"
        data, cpu = run(name, deck(corner, edge0 + shift + 0.5 * T_REF, [(0, band)], [(0, fine)], tail,
                                   shift, None, f"{name}.txt"), folder)
        cpu_total += cpu
        f_check = dco_frequency(data, edge0 - 2 * T_REF, edge0)   # the frequency the loop starts from
        error_lsb = (f_check - F_OUT) / lsb
        swing = amplitude(data["time"], data["v(ta)"] - data["v(tb)"], edge0 - 2 * T_REF, edge0)
        phase = start_phase(data, edge0 + shift)
        notes.append(f"{name}: fine {fine} tail {tail} step {shift * 1e12:+.1f} ps: f = {f_check / 1e9:.6f} GHz "
                     f"({error_lsb:+.2f} LSB), swing {swing:.3f} V, start phase {phase * 1e12:+.2f} ps")
        good_f = abs(error_lsb) <= 1.5
        good_swing = abs(swing / SWING_TARGET - 1) <= 0.04
        good_phase = abs(phase - PHASE0) <= 1.5e-12
        if good_f and good_swing and good_phase:
            break
        if attempt == CHECKS - 1:
            break
        if not good_swing:
            tail = tail_for_swing(tail, swing, SWING_TARGET)
        if not good_f:
            fine = int(np.clip(round(fine - error_lsb), 0, 255))
        # the divider edge should come PHASE0 after the (stepped) reference edge
        shift = (shift + phase - PHASE0 + T_REF / 2) % T_REF - T_REF / 2

    # ---- the closed loop ----
    tstop = edge0 + shift + (CYCLES + 0.6) * T_REF
    begin = time.time()
    data, cpu = run("loop", deck(corner, tstop, [(0, band)], [(0, fine)], tail, shift, release + shift, "loop.txt"), folder)
    cpu_total += cpu
    figures = loop_figures(data, edge0 + shift - T_REF / 2, T_REF, CYCLES, vdd=float(corner["vdd"]))
    (folder / "notes.txt").write_text("\n".join(notes) + f"\nloop wall time {time.time() - begin:.0f} s\n")
    (folder / "loop.json").write_text(json.dumps({"release": edge0 + shift - T_REF / 2, "t_ref": T_REF, "cycles": CYCLES,
                                                  "band": band, "fine": fine, "tail": tail, "figures": figures,
                                                  "corner": corner["name"], "notes": notes}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"preset_tail = {tail}")
    print(f"loop_cpu_min = {cpu_total / 60:.2f}")
    print(f"closed_loop_cpu_min = {cpu / 60:.2f}")
    print(f"cpu_s_per_10ns = {cpu / (tstop * 1e8):.2f}")   # the closed-loop run's mean CPU for 10 ns


def start_phase(data, t_edge):
    """t(div_clk rising) - t(ref_clk rising) at the reference edge nearest t_edge, each at half
    the measured vclk rail."""
    level = 0.5 * float(np.median(data["v(xtop.vclk)"]))
    t = data["time"]
    ref = crossings(t, data["v(ref_clk)"], level, "rise", t_edge - T_REF / 2, None)
    div = crossings(t, data["v(div_clk)"], level, "rise", t_edge - T_REF, None)
    if ref.size < 1 or div.size < 1:
        raise MeasureError(f"{ref.size} reference and {div.size} divider edges near {t_edge:.4g} s")
    edge = ref[0]
    return float(div[np.argmin(np.abs(div - edge))] - edge)


def tail_for_swing(code, swing, target):
    """The tail code that brings the swing to target, taking the swing as proportional to the tail
    current (the current-limited regime): I(code) = I0 + code x I_LSB (ft_dco's DAC)."""
    if not swing > 0.02:
        raise MeasureError(f"the DCO swings {swing:.3f} V: it did not start")
    current = (I0_TAIL + code * I_LSB_TAIL) * target / swing
    return int(np.clip(round((current - I0_TAIL) / I_LSB_TAIL), 0, 31))


def choose_codes(table, target):
    """The band and fine code nearest target, from f(band, 0) and f(band, 255) of a few bands.

    Prefers the band whose fine range holds the target nearest its middle (the most room for the
    integrator either way); the fine code by linear interpolation across that band.
    """
    best = None
    for band in sorted({b for b, _ in table}):
        low, high = table.get((band, 0)), table.get((band, 255))
        if low is None or high is None:
            raise MeasureError(f"band {band} lacks one of its edges in the sweep")
        if not high > low:
            raise MeasureError(f"band {band}: fine 255 ({high:.6g}) not above fine 0 ({low:.6g}): sign of the fine bank")
        share = (target - low) / (high - low)
        if 0 <= share <= 1:
            score = abs(share - 0.5)
            if best is None or score < best[0]:
                best = (score, band, int(round(255 * share)))
    if best is None:
        raise MeasureError(f"no swept band reaches {target / 1e9:.4f} GHz: {table}")
    return best[1], best[2]


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop bench: {error}")
