#!/usr/bin/env python3
"""dco bench: the LC DCO (ft_dco + ft_coil) with its peak detector (ft_peakdet) on transistors.

Circuit of every deck: vdco from {vreg} through 1 ohm (the DCO) and a second 1 ohm (the peak
detector), iref sunk by 20 kohm to a -1.57 V bench source, standing for ft_bias (100 uA), vsw_hi and
vsw_lo from bench sources through 10 kohm, clk from a 150 MHz source (50 ohm, 50 ps edges)
through a kit inverter on a 1.0 V rail, every code bit from a source with 50 ps edges through
100 ohm. The tank carries the next stages' estimated input capacitance (divider and buffer,
20 fF a side each). Trapezoidal rule, maximum step 0.9 ps (T/200 at 5.55 GHz, DR11).
Each transient starts the tank with a short decaying current burst near the band's frequency,
so it reaches its level in about 1 ns instead of growing from noise.

Runs, all at the corner of the environment (one ngspice at a time):
  1. Level-control trim at the lowest, middle and highest band (fine 128): each run holds one
     tail code and one window side (win alternating 1, 0) and reads the comparator's decision
     where the logic samples it, just before clk falls (clk rises at 4 ns, when the hold node
     has settled from the start; at ss, 125 C, 0.95 V the StrongARM takes about 1 ns to resolve
     20 mV, so a read 1 ns after the rising edge can find it undecided).
     The first run's swing only chooses the code the trim starts from (as the logic's preset
     would); every step after it and the stop are the comparator's. Rule: swing below vsw_lo -> tail + 1, above vsw_hi -> tail - 1,
     inside on both sides -> stop. The swing is then read from the waveform: the differential
     peak averaged over the whole cycles of the last 1 ns before the clock edge.
  2. Middle band at its trimmed code: vdco at vreg, vreg +- 25 mV (pushing), tail + 1 (df per
     tail step); DCO power and tail current from the first.
  3. Middle band, fine 0 then 255 in one run (mean fine LSB).
  4. Band edges: one run a band, fine 0 then 255, tail at the trimmed code of the nearest
     trimmed band; gives fmin, fmax and the least overlap of adjacent bands.
Prints only "name = number" lines; exits non-zero when a simulation or a measurement fails.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll.measure import MeasureError, crossings, frequency, read_wrdata  # noqa: E402

TSTEP = 0.9e-12        # maximum step: T/200 at 5.55 GHz
F_REF = 150e6          # comparator clock
SW_CODE = 4            # swing target code: Vt = 0.30 + 0.05 x 4 = 0.50 V differential peak
TARGET = 0.30 + 0.05 * SW_CODE
BANDS, FINES, TAILS = 64, 256, 32
TAIL_START = 20        # first trial tail code of the middle band (about 2.75 mA)
TRIM_RUNS = 14         # limit on trim runs a band (by count)
HAND_VREG = {"typ": 1.00, "slow": 0.95, "fast": 1.05}
# iref stand-in for ft_bias: 20 kohm from the iref node (about 0.43 V at typ) to a -1.57 V bench
# source sinks 100 uA, and moves only 5% for 0.1 V on the node across corners
R_IREF, V_IREF = 20e3, -1.57


class BenchError(RuntimeError):
    """A simulation that failed or a figure that could not be read."""


# ---------------------------------------------------------------- measurements (tested)

def diff_peak(t, d, t_from, t_to):
    """Differential peak swing: the mean over whole cycles in the window of (max - min) / 2 of
    each cycle of d = v(ta) - v(tb), cycles cut at the rising zero crossings (V)."""
    edges = crossings(t, d, 0.0, "rise", t_from, t_to)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising zero crossings in {t_from}..{t_to}: too few cycles for a swing")
    t, d = np.asarray(t, float), np.asarray(d, float)
    peaks = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t <= end)
        if inside.sum() < 8:
            raise MeasureError(f"cycle {start:.4g}..{end:.4g} s holds {inside.sum()} points: too coarse for a peak")
        peaks.append(0.5 * (d[inside].max() - d[inside].min()))
    return float(np.mean(peaks))


def overlap_pct(f_lo, f_hi):
    """Least overlap of adjacent bands as a share of the band step (%):
    min over k of (f_hi[k] - f_lo[k+1]) / (f_lo[k+1] - f_lo[k]) x 100, where f_lo[k] is band k
    at fine 0 and f_hi[k] band k at the top fine code."""
    f_lo, f_hi = np.asarray(f_lo, float), np.asarray(f_hi, float)
    if f_lo.ndim != 1 or f_lo.shape != f_hi.shape or f_lo.size < 2:
        raise MeasureError(f"overlap needs two equal lists of 2 or more bands (got {f_lo.shape}, {f_hi.shape})")
    if not (np.all(np.isfinite(f_lo)) and np.all(np.isfinite(f_hi))):
        raise MeasureError("overlap of a band list holding nan or inf")
    step = np.diff(f_lo)
    if np.any(step <= 0):
        k = int(np.nonzero(step <= 0)[0][0])
        raise MeasureError(f"band {k + 1} at fine 0 is not above band {k}: the band code is not monotonic")
    return float(np.min((f_hi[:-1] - f_lo[1:]) / step) * 100.0)


def swing_err_pct(swings, target):
    """Worst |swing / target - 1| x 100 over the given swings."""
    swings = np.asarray(swings, float)
    if swings.size == 0 or not np.all(np.isfinite(swings)) or not target > 0:
        raise MeasureError("swing error needs a non-empty finite list and a positive target")
    return float(np.max(np.abs(swings / target - 1.0)) * 100.0)


def logic_bit(volts, rail):
    """A comparator output read as a bit: above 70% of its rail is 1, below 30% is 0; anything
    between is an undecided output and an error, never a guess."""
    volts = float(volts)
    if not np.isfinite(volts):
        raise MeasureError("comparator output is not a number")
    if volts > 0.7 * rail:
        return 1
    if volts < 0.3 * rail:
        return 0
    raise MeasureError(f"comparator output {volts:.3f} V is neither low nor high on a {rail:.2f} V rail")


def trim_step(win, swing_hi):
    """The level-control rule for one comparator decision: with win = 0 (vsw_lo) a low output
    means the swing is below the window: +1. With win = 1 (vsw_hi) a high output means it is
    above: -1. Otherwise this side asks for no step: 0."""
    if win not in (0, 1) or swing_hi not in (0, 1):
        raise MeasureError(f"win and swing_hi must be bits (got {win!r}, {swing_hi!r})")
    if win == 0 and swing_hi == 0:
        return +1
    if win == 1 and swing_hi == 1:
        return -1
    return 0


# ---------------------------------------------------------------- decks and runs

def bits(name, value, width):
    return {f"{name}{i}": (value >> i) & 1 for i in range(width)}


class Bench:
    def __init__(self):
        env = os.environ
        if "SIGNOFF_HEADER" in env:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = Path(env.get("SIGNOFF_DIR", "."))
            self.vreg = float(env["SIGNOFF_VREG"])
            self.userinit = env.get("SPICE_USERINIT_DIR")
        else:  # hand run from the project's root: python3 benches/dco.py [corner]
            corner = sys.argv[1] if len(sys.argv) > 1 else "typ"
            self.header = str(ROOT / f"build/spice/{corner}.spice")
            self.dir = ROOT / f"build/dco/run_{corner}"
            self.dir.mkdir(parents=True, exist_ok=True)
            self.netlist = str(self.dir / "cells.spice")
            Path(self.netlist).write_text("".join(f".include {ROOT}/cells/{c}.spice\n"
                                                  for c in ("ft_coil", "ft_dco", "ft_peakdet")))
            self.vreg = HAND_VREG[corner]
            self.userinit = str(ROOT / "build/spice")
        self.count = 0

    def deck(self, band, tail, fine=128, fine_to=None, t_step=None, win=1, dv=0.0, f_kick=4.8e9,
             t_stop=3.2e-9, clk_rise=4.0e-9):
        """One transient. fine_to/t_step: fine code stepped at t_step (50 ps edges)."""
        codes = {**bits("band", band, 6), **bits("tail", tail, 5), "pp": 0, "pn": 0, "en": 1}
        lines = ["* dco bench run", f".include {self.header}", f".include {self.netlist}",
                 ".options method=trap",
                 "* supplies: vdco for the DCO and for the peak detector, each through 1 ohm",
                 f"Vreg vr 0 {self.vreg + dv:.6g}", "Rregd vr vdco 1", "Rregp vr vdcop 1",
                 "* stands for ft_bias sinking iref: 100 uA at typ, high compliance",
                 f"Vnref nref 0 {V_IREF:.6g}", f"Rref iref nref {R_IREF:.6g}",
                 "XL ta tb 0 ft_coil",
                 "* next stages on the tank: divider input, about 20 fF a side (AC coupling + gate)",
                 "Cwdiva ta 0 20f", "Cwdivb tb 0 20f",
                 "* output buffer input, about 20 fF a side",
                 "Cwbufa ta 0 20f", "Cwbufb tb 0 20f",
                 f"* start-up burst near the band's frequency, gone after about 1 ns",
                 f"Ik ta tb sin(0 3m {f_kick:.6g} 0 4e9)"]
        for name, value in codes.items():
            lines += [f"V{name} {name}_s 0 {1.2 * value:.3g}", f"R{name} {name}_s {name} 100"]
        for i in range(8):
            v0 = 1.2 * ((fine >> i) & 1)
            if fine_to is None:
                lines.append(f"Vfine{i} fine{i}_s 0 {v0:.3g}")
            else:
                v1 = 1.2 * ((fine_to >> i) & 1)
                lines.append(f"Vfine{i} fine{i}_s 0 pwl(0 {v0:.3g} {t_step:.6g} {v0:.3g} "
                             f"{t_step + 50e-12:.6g} {v1:.3g})")
            lines.append(f"Rfine{i} fine{i}_s fine{i} 100")
        period = 1 / F_REF
        lines += [
            f"XD ta tb band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 "
            f"fine1 fine0 pp pn tail4 tail3 tail2 tail1 tail0 en iref vdco 0 ft_dco",
            "* swing references from bench sources through 10 kohm",
            f"Vhi hi_s 0 {1.06 * TARGET:.6g}", "Rhi hi_s vsw_hi 10k",
            f"Vlo lo_s 0 {0.94 * TARGET:.6g}", "Rlo lo_s vsw_lo 10k",
            f"Vwin win_s 0 {1.2 * win:.3g}", "Rwin win_s win 100",
            "* clk: 150 MHz source, 50 ohm, 50 ps edges, through a kit inverter on a 1.0 V rail",
            "Vck1 vck 0 1.0",
            f"Vclk clk_s 0 pulse(1.0 0 {clk_rise - 25e-12:.6g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
            "Rclk clk_s clk_in 50", "XIclk clk clk_in vck 0 sg13g2_inv_1",
            "XP ta tb vsw_hi vsw_lo win clk swing_hi en vdcop 0 ft_peakdet",
            f".tran {TSTEP:.3g} {t_stop:.6g} 0 {TSTEP:.3g}",
            ".end"]
        return "\n".join(lines) + "\n"

    def run(self, deck, save):
        """Runs one deck; returns its wrdata table of the saved vectors."""
        self.count += 1
        name = f"run{self.count:03d}"
        out = self.dir / f"{name}.txt"
        control = [".control", "set wr_singlescale", "set wr_vecnames", "run",
                   f"wrdata {out} " + " ".join(save), "quit", ".endc"]
        deck = deck.replace(".end\n", "\n".join(control) + "\n.end\n")
        path = self.dir / f"{name}.sp"
        path.write_text(deck)
        env = dict(os.environ)
        if self.userinit:
            env["SPICE_USERINIT_DIR"] = self.userinit
        with open(self.dir / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", str(path)], stdout=log, stderr=subprocess.STDOUT,
                                    cwd=self.dir, env=env)
        if result.returncode != 0 or not out.is_file():
            raise BenchError(f"ngspice failed on {path} (exit {result.returncode}); see {name}.log")
        return read_wrdata(out)


def band_freq(data, t_from, t_to):
    return frequency(data["time"], data["v(ta)"] - data["v(tb)"], 0.0, t_from, t_to)


def f_estimate(band):
    """Rough frequency of a band at mid fine, only to tune the start-up burst."""
    return 4.33e9 + band * (5.45e9 - 4.33e9) / 63


def start_code(code, swing, target):
    """The tail code whose current would give the target swing, from one run at `code`: the tank
    is current-limited, swing proportional to the tail current 0.1125 mA x (code + 4.44)."""
    if not (swing > 0 and target > 0) or not 0 <= code < TAILS:
        raise MeasureError(f"no start code from a swing of {swing!r} at code {code!r}")
    guess = round((code + 4.44) * target / swing - 4.44)
    return int(min(max(guess, 0), TAILS - 1))


def trim(bench, band, start):
    """Level-control trim at one band. Returns (code, swing, trace)."""
    code, win, quiet = start, 1, set()
    trace = []
    for _ in range(TRIM_RUNS):
        data = bench.run(bench.deck(band, code, win=win, f_kick=f_estimate(band), t_stop=7.3e-9),
                         ["v(ta)", "v(tb)", "v(swing_hi)", "v(vdcop)"])
        t = data["time"]
        read_at = 7.2e-9            # where the logic samples it: just before clk falls (7.33 ns)
        k = int(np.searchsorted(t, read_at))
        if k >= t.size:
            raise BenchError("the trim run ended before its read time")
        decision = logic_bit(data["v(swing_hi)"][k], data["v(vdcop)"][k])
        swing = diff_peak(t, data["v(ta)"] - data["v(tb)"], 3.0e-9, 4.0e-9)
        trace.append((code, win, decision, swing))
        if len(trace) == 1:
            first = start_code(code, swing, TARGET)
            if first != code:        # start the trim from the code the first swing points at
                code, win = first, 1
                continue
        step = trim_step(win, decision)
        if step == 0:
            quiet.add(win)
            if quiet == {0, 1}:
                return code, swing, trace
            win = 1 - win
            continue
        code += step
        if not 0 <= code < TAILS:
            raise BenchError(f"trim at band {band} ran off the tail code range: {trace}")
        quiet = set()
        win = 1 - win
    raise BenchError(f"trim at band {band} did not settle in {TRIM_RUNS} runs: {trace}")


def main():
    bench = Bench()
    figures = {}
    # 1. level-control trim at the lowest, middle and highest band
    mid, low, high = BANDS // 2, 0, BANDS - 1
    trimmed = {}
    code, swing, _ = trim(bench, mid, TAIL_START)
    trimmed[mid] = (code, swing)
    for band in (low, high):
        trimmed[band] = trim(bench, band, trimmed[mid][0])[:2]
    figures["swing_err_pct"] = swing_err_pct([s for _, s in trimmed.values()], TARGET)
    cmid = trimmed[mid][0]

    # 2. middle band at its trimmed code: power, pushing, df per tail step
    save = ["v(ta)", "v(tb)", "v(vr)", "v(vdco)", "v(iref)"]
    window = (1.2e-9, 3.2e-9)
    base = bench.run(bench.deck(mid, cmid, f_kick=4.8e9), save)
    f0 = band_freq(base, *window)
    keep = (base["time"] >= window[0]) & (base["time"] <= window[1])
    idco = (base["v(vr)"] - base["v(vdco)"]) / 1.0
    tt = base["time"][keep]
    span = tt[-1] - tt[0]
    pdco = np.trapezoid(idco[keep] * base["v(vdco)"][keep], tt) / span
    iref = np.trapezoid((base["v(iref)"][keep] - V_IREF) / R_IREF, tt) / span
    figures["pdco_mw"] = pdco * 1e3
    figures["i_tail_ma"] = (np.trapezoid(idco[keep], tt) / span - iref) * 1e3
    up = band_freq(bench.run(bench.deck(mid, cmid, dv=+0.025), save), *window)
    dn = band_freq(bench.run(bench.deck(mid, cmid, dv=-0.025), save), *window)
    figures["kpush_mhz_per_v"] = (up - dn) / 0.05 / 1e6
    if cmid + 1 < TAILS:
        f1 = band_freq(bench.run(bench.deck(mid, cmid + 1), save), *window)
        figures["df_per_tail_khz"] = (f1 - f0) / 1e3
    else:
        f1 = band_freq(bench.run(bench.deck(mid, cmid - 1), save), *window)
        figures["df_per_tail_khz"] = (f0 - f1) / 1e3

    # 3. mean fine LSB at the middle band
    run = bench.run(bench.deck(mid, cmid, fine=0, fine_to=FINES - 1, t_step=3.0e-9, t_stop=5.2e-9),
                    ["v(ta)", "v(tb)"])
    figures["kfine_khz"] = (band_freq(run, 3.4e-9, 5.2e-9) - band_freq(run, 1.2e-9, 3.0e-9)) / (FINES - 1) / 1e3

    # 4. band edges, one run a band
    f_lo, f_hi = [], []
    for band in range(BANDS):
        near = min(trimmed, key=lambda b: abs(b - band))
        run = bench.run(bench.deck(band, trimmed[near][0], fine=0, fine_to=FINES - 1, t_step=1.8e-9,
                                   t_stop=2.9e-9, f_kick=f_estimate(band)), ["v(ta)", "v(tb)"])
        f_lo.append(band_freq(run, 1.0e-9, 1.8e-9))
        f_hi.append(band_freq(run, 2.1e-9, 2.9e-9))
    np.savetxt(bench.dir / "bands.txt", np.column_stack([np.arange(BANDS), f_lo, f_hi]),
               header="band f_fine0_hz f_fine255_hz")
    figures["fmin_ghz"] = min(f_lo + f_hi) / 1e9
    figures["fmax_ghz"] = max(f_lo + f_hi) / 1e9
    figures["overlap_pct"] = overlap_pct(f_lo, f_hi)
    figures["band_step_mhz"] = (f_lo[mid + 1] - f_lo[mid]) / 1e6
    figures["tail_code"] = cmid
    for name in ("fmin_ghz", "fmax_ghz", "overlap_pct", "swing_err_pct", "kfine_khz",
                 "kpush_mhz_per_v", "df_per_tail_khz", "pdco_mw", "i_tail_ma", "band_step_mhz",
                 "tail_code"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, KeyError) as exc:
        print(f"dco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
