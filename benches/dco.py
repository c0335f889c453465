#!/usr/bin/env python3
"""dco bench: the LC DCO (ft_dco + ft_coil) with its level detector (ft_peakdet) on transistors.

Circuit of every unit (a deck holds several units side by side, each with its own sources): vdco
from {vreg} through 1 ohm (the DCO) and a second 1 ohm (the level detector), iref sunk by 20 kohm
to a -1.57 V bench source, standing for ft_bias (100 uA), vsw_hi and vsw_lo from bench sources
through 10 kohm, clk from a 150 MHz source (50 ohm, 50 ps edges) through a kit inverter on a
1.0 V rail, every code bit from a bench source through 100 ohm. The tank carries the next stages'
estimated input capacitance (divider and buffer, 20 fF a side each). Trapezoidal rule.
Start-up: a bench current holds the coil's current until t = 0 and lets go in 20 ps, so that the
tank starts ringing at about the swing it settles at (0.5 V unless said), instead of growing
from noise; the frequency then settles within about 50 ppm in 0.6 ns. Decision decks put the
same energy in as the tank's charge, a 20 ps pulse across it, since a coil current held before
t = 0 leaves its drop on the coil's series resistance on the detector's coupling capacitors, and
start the detector's hold between the replicas' holds (read in deck 1), near its level.

Decks, all at the corner of the environment (one ngspice at a time, at most six units a deck):
  1. predict  (max step T/25) the middle, lowest and highest band (32, 0, 63; fine 0) at a first
     tail code each, and band 0 at the top code: the swing of each gives the tail code that the
     trim starts from (as the logic's preset would), the last gives the DAC's full current, against
     which the spare current of each trimmed band is given (supply currents, which include the off
     branches' dummies, so the spare reads a little low).
  2. trim     (T/25) one round a deck: each band still open runs twice at its code, once with
     win = 1 (vsw_hi) and once with win = 0 (vsw_lo). clk rises at 5 ns, when the detector's
     hold has settled to 0.2% of the swing; the decision is read 2 ns later, and if one is still
     undecided the deck runs again to clk's fall and is read where the logic samples it.
     Above vsw_hi -> tail - 1, below vsw_lo -> tail + 1, inside on both sides -> trimmed. The
     swing is read from the waveform: the differential peak over the whole cycles of the last
     1 ns before clk rises.
  3. window   (T/25) band 32 at its trimmed code, the reference of each side set so that the
     comparator's input difference is about +1 mV and -1 mV: the decisions bracket the
     comparator's offset on each side to 2 mV (more rounds if they do not; an input still
     undecided at clk's fall bounds nothing, and that side's next pair is twice as far apart, so
     a slow comparator's undecided zone shows as a wider bracket, window_tol_pct; the logic's
     falling-edge flop gives such a decision half a period to resolve), and a run one code
     higher gives the hold's slope against the swing. With the hold and reference of every
     trimmed band, that gives the swing at which each decision flips with the nominal references:
     the window's edges. With the comparator's offset budget (3% of the target) on each edge they
     bound the swing that trim can leave: the swing row's figure is the worse of that and the
     trimmed swings.
  4. edges    the range's ends (band 0 at fine 0, band 63 at fine 255) at T/200 (0.9 ps at
     5.55 GHz; the trapezoidal rule then lowers f by under 0.01%); at T/50, where only
     differences are read, the adjacent pairs of least overlap: the lower band at fine 0 and 255,
     the upper at fine 0; band 32 at both fine ends and band 33 (fine LSB, band step). The pairs:
     the step of bit 0 at the bottom (0 -> 1) and the highest carries into bits 4 and 2 (47 -> 48,
     59 -> 60); full sweeps of every band at typ, slow and fast (--all-bands) put the least
     overlap there. Frequency from the zero crossings in 0.45-0.95 ns. Tail codes between the
     trimmed bands follow the trimmed currents, interpolated by band.
  5. steps    (T/100) band 32 at mid fine: at vreg, at vreg +-25 mV (pushing), at one tail code
     more; frequency over 1.1-2.2 ns (the tail step reads within about 10% of its value in
     a run of 6 ns; hand runs at slow and fast).
Prints only "name = number" lines; exits non-zero when a simulation or a measurement fails.
Hand run from the project's root: python3 benches/dco.py [typ|slow|fast] [--all-bands] [--extracted];
a crossing with a header of its own in build/spice: python3 benches/dco.py NAME --vreg=0.95
(--all-bands also runs every band at fine 0 and 255, writes them to all_bands.txt and prints the
least overlap of all pairs; --extracted simulates the drawn ft_dco, make extract's
build/extracted/ft_dco_folded.spice, in place of cells/ft_dco.spice, in build/dco/run_CORNER_extracted).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll.measure import MeasureError, crossings  # noqa: E402
from ftpll.runner import RunError, run_deck  # noqa: E402

STEP_F = 0.9e-12       # frequency decks: T/200 at 5.55 GHz (trap lowers f by (wh)^2/12: under 0.01%)
STEP_D = 1.8e-12       # decks read for frequency differences only (T/100, pushing and the tail
                       # step): the trapezoidal rule's shift, -(wh)^2/12 (190-300 ppm here), is
                       # common to units that share the time points, and a zero crossing read
                       # between two samples is off by at most 0.1 fs: about 1 kHz over 1.1 ns
STEP_E = 3.6e-12       # band-edge decks read for differences of 15 MHz or more (T/50): the shift's
                       # difference is about 30 kHz on a band step, a crossing up to 1 fs
STEP_A = 7.2e-12       # swing and decision decks: T/25 (frequencies are not read there)
F_REF = 150e6          # comparator clock
T_REF = 1 / F_REF
SW_CODE = 4            # swing target code: Vt = 0.30 + 0.05 x 4 = 0.50 V differential peak
TARGET = 0.30 + 0.05 * SW_CODE
HI, LO = 1.06, 0.94    # the level-control window (vsw_hi, vsw_lo) as shares of the target
OFFSET_BUDGET = 3.0    # the comparator's random offset budget, % of the target
BANDS, FINES, TAILS = 64, 256, 32
L_COIL = 1.0e-9        # ft_coil's differential inductance (start-up current only)
CLK_RISE = 5.0e-9      # first rising clk edge of a decision deck
T_READ = CLK_RISE + 2.0e-9                 # decision read 2 ns after clk rises
T_DECIDE = T_READ + 0.07e-9                # decision deck stop
T_LOGIC = CLK_RISE + T_REF / 2 - 0.1e-9    # where the logic samples it: just before clk falls
T_PREDICT = 2.0e-9
HOLD_STEP = 0.012      # the hold's start one tail code up (7% more swing at 0.35 V/V), V
EDGE_WINDOW = (0.45e-9, 0.95e-9)           # band edges: settled to about 0.2 MHz, two periods at 4 GHz
STEP_WINDOW = (1.1e-9, 2.2e-9)             # pushing and tail step: settled to a few kHz
FIRST_CODE = {32: 14, 0: 20, 63: 5}        # first tail codes of deck 1 (deck 1 corrects them)
TRIM_ROUNDS = 5        # trim decks at most
WINDOW_ROUNDS = 3      # window decks at most
DELTA = 1.0e-3         # comparator input difference aimed at either side of its offset (V)
# Adjacent pairs whose overlap is measured: the band bits' capacitance steps shrink towards the
# top of the range while the fine bank's stays, so the least overlap is a step of bit 0 at the
# bottom (typ, fast) or a carry into bit 2 or 4 at its highest place (slow): full sweeps of every
# band at the three corners (--all-bands). The steps of bit 0 at the bottom scatter by about 3%
# of their overlap from one to the next (frequencies read to about 0.2 MHz): a full sweep's
# least is up to that much below the figure here
PAIRS = (0, 47, 59)
DECK_UNITS = 6         # units a deck at most: a larger deck costs more CPU a unit (every unit
                       # waits for the slowest to converge at each time point)
HAND_VREG = {"typ": 1.00, "slow": 0.95, "fast": 1.05}
# iref stand-in for ft_bias: 20 kohm from the iref node (about 0.43 V at typ) to a -1.57 V bench
# source sinks 100 uA, and moves only 5% for 0.1 V on the node across corners
R_IREF, V_IREF = 20e3, -1.57


class BenchError(RuntimeError):
    """A simulation that failed or a figure that could not be read."""


# ---------------------------------------------------------------- measurements (tested)

def _vertex(t, v, k):
    """Extreme value of the parabola through samples k-1, k, k+1 (times need not be even)."""
    t0, t1, t2 = t[k - 1], t[k], t[k + 1]
    v0, v1, v2 = v[k - 1], v[k], v[k + 1]
    d0, d2 = (v0 - v1) / (t0 - t1), (v2 - v1) / (t2 - t1)
    a = (d2 - d0) / (t2 - t0)               # v = v1 + b (t - t1) + a (t - t1)^2
    b = d0 - a * (t0 - t1)
    if a == 0:
        return v1
    return v1 - b * b / (4 * a)


def diff_peak(t, d, t_from, t_to):
    """Differential peak swing: the mean over whole cycles in the window of (max - min) / 2 of
    each cycle of d = v(ta) - v(tb), cycles cut at the rising zero crossings. Each extreme is the
    vertex of the parabola through the largest sample and its neighbours, so that a sampled peak
    that falls between two time steps is not read low (V)."""
    edges = crossings(t, d, 0.0, "rise", t_from, t_to)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising zero crossings in {t_from}..{t_to}: too few cycles for a swing")
    t, d = np.asarray(t, float), np.asarray(d, float)
    peaks = []
    for start, end in zip(edges[:-1], edges[1:]):
        index = np.nonzero((t >= start) & (t <= end))[0]
        if index.size < 8:
            raise MeasureError(f"cycle {start:.4g}..{end:.4g} s holds {index.size} points: too coarse for a peak")
        k_max = index[np.argmax(d[index])]
        k_min = index[np.argmin(d[index])]
        top = _vertex(t, d, k_max) if 0 < k_max < t.size - 1 else d[k_max]
        bottom = _vertex(t, d, k_min) if 0 < k_min < t.size - 1 else d[k_min]
        peaks.append(0.5 * (top - bottom))
    return float(np.mean(peaks))


def cycle_mean(t, d, v, t_from, t_to):
    """Mean of v over the whole cycles of d (rising zero crossings) in the window."""
    edges = crossings(t, d, 0.0, "rise", t_from, t_to)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising zero crossings in {t_from}..{t_to}: no whole cycle to average over")
    t, v = np.asarray(t, float), np.asarray(v, float)
    grid = np.linspace(edges[0], edges[-1], 2001)
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (edges[-1] - edges[0]))


def overlap_pct(f_lo, f_hi):
    """Least overlap of adjacent bands as a share of the band step (%):
    min over k of (f_hi[k] - f_lo[k+1]) / (f_lo[k+1] - f_lo[k]) x 100, where f_lo[k] is band k
    at fine 0 and f_hi[k] band k at the top fine code."""
    f_lo, f_hi = np.asarray(f_lo, float), np.asarray(f_hi, float)
    if f_lo.ndim != 1 or f_lo.shape != f_hi.shape or f_lo.size < 2:
        raise MeasureError(f"overlap needs two equal lists of 2 or more bands (got {f_lo.shape}, {f_hi.shape})")
    return float(np.min(pair_overlaps(f_lo, f_hi)))


def pair_overlaps(f_lo, f_hi):
    """Overlap of each adjacent pair (k, k+1) as a share of its band step (%), as overlap_pct."""
    f_lo, f_hi = np.asarray(f_lo, float), np.asarray(f_hi, float)
    if not (np.all(np.isfinite(f_lo)) and np.all(np.isfinite(f_hi))):
        raise MeasureError("overlap of a band list holding nan or inf")
    step = np.diff(f_lo)
    if np.any(step <= 0):
        k = int(np.nonzero(step <= 0)[0][0])
        raise MeasureError(f"band {k + 1} at fine 0 is not above band {k}: the band code is not monotonic")
    return (f_hi[:-1] - f_lo[1:]) / step * 100.0


def swing_err_pct(swings, target):
    """Worst |swing / target - 1| x 100 over the given swings."""
    swings = np.asarray(swings, float)
    if swings.size == 0 or not np.all(np.isfinite(swings)) or not target > 0:
        raise MeasureError("swing error needs a non-empty finite list and a positive target")
    return float(np.max(np.abs(swings / target - 1.0)) * 100.0)


def edge_err_pct(edges_hi, edges_lo, target, budget):
    """Worst swing error that level control can leave (%): a trimmed swing may settle anywhere
    between the lowest lo edge and the highest hi edge of the window (the swings at which the
    decisions flip), and a comparator offset of up to `budget` % of the target moves either edge
    out by that much."""
    hi, lo = np.asarray(edges_hi, float), np.asarray(edges_lo, float)
    if hi.size == 0 or lo.size == 0 or not (np.all(np.isfinite(hi)) and np.all(np.isfinite(lo))):
        raise MeasureError("window edges need non-empty finite lists")
    if not (target > 0 and budget >= 0):
        raise MeasureError(f"window error needs a positive target and a budget >= 0 (got {target!r}, {budget!r})")
    if not hi.min() > lo.max():
        raise MeasureError(f"a hi edge ({hi.min():.4g} V) at or below a lo edge ({lo.max():.4g} V): no window")
    return float(max(hi.max() / target - 1, 1 - lo.min() / target) * 100 + budget)


def logic_bit(volts, rail, open_ok=False):
    """A comparator output read as a bit: above 70% of its rail is 1, below 30% is 0; anything
    between is an undecided output: None where the caller allows it (open_ok), otherwise an
    error, never a guess."""
    volts = float(volts)
    if not np.isfinite(volts):
        raise MeasureError("comparator output is not a number")
    if volts > 0.7 * rail:
        return 1
    if volts < 0.3 * rail:
        return 0
    if open_ok:
        return None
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


def trim_move(decision_hi, decision_lo):
    """One trim round from the decision against vsw_hi (win = 1) and against vsw_lo (win = 0) at
    the same code: -1, +1 or 0 (inside). Above vsw_hi and below vsw_lo at once is a comparator
    fault and an error."""
    up, down = trim_step(0, decision_lo), trim_step(1, decision_hi)
    if up and down:
        raise MeasureError("the swing reads above vsw_hi and below vsw_lo at the same code")
    return up + down


def tail_units(code):
    """ft_dco's tail current at a code in fingers of its DAC (nominal): a lower half of 108 + 9 n
    fingers and, with tail4, an upper half that adds 144 + 12 n (n = the code's low four bits)."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < TAILS):
        raise MeasureError(f"tail code {code!r} is not one of 0..{TAILS - 1}")
    low, upper = code & 15, code >> 4
    return 108 + 9 * low + upper * (144 + 12 * low)


def code_for(units):
    """The tail code whose nominal current is nearest (by ratio) the given current in fingers."""
    if not units > 0:
        raise MeasureError(f"no tail code for a current of {units!r}")
    table = np.array([tail_units(c) for c in range(TAILS)], float)
    return int(np.argmin(np.abs(np.log(table / units))))


def start_code(code, swing, target):
    """The tail code whose current would give the target swing, from one run at `code`: the tank
    is current-limited, the swing proportional to the tail current."""
    if not (swing > 0 and target > 0):
        raise MeasureError(f"no start code from a swing of {swing!r} at code {code!r}")
    return code_for(tail_units(code) * target / swing)


def spare_pct(i_trim, i_full):
    """Share of the DAC's full current left above the trimmed code (%)."""
    if not (i_full > 0 and 0 < i_trim):
        raise MeasureError(f"spare current needs positive currents (got {i_trim!r}, {i_full!r})")
    return (1.0 - i_trim / i_full) * 100.0


def offset_bounds(differences, decisions):
    """Bounds (low, high) on the comparator's offset from decisions at known input differences:
    a decision 1 at difference D (hold minus reference) says the offset is below D, a 0 that it
    is above D. Inconsistent decisions are an error."""
    low, high = -math.inf, math.inf
    for d, bit in zip(differences, decisions):
        if bit not in (0, 1) or not math.isfinite(d):
            raise MeasureError(f"decision {bit!r} at difference {d!r}")
        if bit:
            high = min(high, d)
        else:
            low = max(low, d)
    if low >= high:
        raise MeasureError(f"decisions disagree: the offset would lie above {low:.4g} and below {high:.4g} V")
    return low, high


def flip_swing(swing, hold, ref, offset, slope):
    """The swing at which the comparator's decision flips: where hold (which moves by `slope` V a
    volt of swing) minus the reference equals the comparator's offset."""
    if not slope > 0:
        raise MeasureError(f"the hold's slope against the swing must be positive (got {slope!r})")
    return swing + (ref + offset - hold) / slope


def tank_frequency(t, d, t_from, t_to):
    """Mean frequency of the differential tank voltage d over the window, from its zero crossings
    both ways: between the first and the last crossing of the same direction, so that a duty
    error does not bias it (Hz)."""
    rises = crossings(t, d, 0.0, "rise", t_from, t_to)
    falls = crossings(t, d, 0.0, "fall", t_from, t_to)
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size < 4:
        raise MeasureError(f"{edges.size} zero crossings in {t_from}..{t_to}: too few for a frequency")
    if (edges.size - 1) % 2:
        edges = edges[:-1]
    return (edges.size - 1) / 2.0 / (edges[-1] - edges[0])


def f_estimate(band):
    """Rough frequency of a band at mid fine, only for the start-up current."""
    return 4.33e9 + band * (5.45e9 - 4.33e9) / 63


# ---------------------------------------------------------------- decks and runs

class Unit:
    """One DCO with its coil, level detector and bench sources, side by side with others in a deck."""

    def __init__(self, band, tail, fine=0, win=1, dv=0.0, hi=HI * TARGET, lo=LO * TARGET, swing=TARGET,
                 clock=False, hold_ic=None):
        self.band, self.tail, self.fine, self.win, self.dv = band, tail, fine, win, dv
        self.hi, self.lo, self.swing, self.clock, self.hold_ic = hi, lo, swing, clock, hold_ic
        tail_units(tail)
        if not (0 <= band < BANDS and 0 <= fine < FINES):
            raise BenchError(f"band {band} or fine {fine} out of range")

    def lines(self, i, vreg):
        s = f"_{i}"
        codes = {"band": (self.band, 6), "fine": (self.fine, 8), "tail": (self.tail, 5)}
        omega = 2 * math.pi * f_estimate(self.band)
        if self.hold_ic is None:
            # the coil's current at the swing's peak, let go at t = 0: the frequency settles fastest
            kick = f"pwl(0 {self.swing / (omega * L_COIL):.5g} 20p 0)"
        else:
            # the tank's charge at the swing's peak, put in over 20 ps: a current held in the coil
            # before t = 0 would leave its drop on the coil's series resistance (about 20 mV a side)
            # on the detector's coupling capacitors, which its bias network then has to even out
            pulse = -self.swing / (omega ** 2 * L_COIL * 20e-12)
            kick = f"pwl(0 0 1p {pulse:.5g} 21p {pulse:.5g} 22p 0)"
        out = [f"* unit {i}: band {self.band}, fine {self.fine}, tail {self.tail}, win {self.win}, "
               f"vdco {vreg + self.dv:.4g} V, vsw_hi {self.hi:.5g} V, vsw_lo {self.lo:.5g} V",
               f"Vr{s} vr{s} 0 {vreg + self.dv:.6g}", f"Rd{s} vr{s} vdco{s} 1", f"Rp{s} vr{s} vdcop{s} 1",
               f"Vn{s} nref{s} 0 {V_IREF:.6g}", f"Rn{s} iref{s} nref{s} {R_IREF:.6g}",
               f"XL{s} ta{s} tb{s} 0 ft_coil",
               f"Cda{s} ta{s} 0 20f", f"Cdb{s} tb{s} 0 20f", f"Cba{s} ta{s} 0 20f", f"Cbb{s} tb{s} 0 20f",
               f"Ik{s} ta{s} tb{s} {kick}"]
        if self.hold_ic is not None:
            # the detector's hold starts near where it settles: from 0 V it climbs onto its level
            # by its followers' peak conduction, and a start far off leaves 1-2 mV at 5 ns
            out.append(f".ic v(xp{s}.hold)={self.hold_ic:.5g} v(xp{s}.holdf)={self.hold_ic:.5g}")
        bits = {f"{name}{k}": (value >> k) & 1 for name, (value, width) in codes.items() for k in range(width)}
        bits.update({"pp": 0, "pn": 0, "en": 1, "win": self.win})
        for name, bit in bits.items():
            out += [f"V{name}{s} {name}{s}_s 0 {1.2 * bit:.3g}", f"R{name}{s} {name}{s}_s {name}{s} 100"]
        port = " ".join(f"{n}{s}" for n in
                        ["ta", "tb", "band5", "band4", "band3", "band2", "band1", "band0", "fine7", "fine6",
                         "fine5", "fine4", "fine3", "fine2", "fine1", "fine0", "pp", "pn", "tail4", "tail3",
                         "tail2", "tail1", "tail0", "en", "iref", "vdco"])
        out += [f"XD{s} {port} 0 ft_dco",
                f"Vhi{s} hi{s}_s 0 {self.hi:.6g}", f"Rhi{s} hi{s}_s vsw_hi{s} 10k",
                f"Vlo{s} lo{s}_s 0 {self.lo:.6g}", f"Rlo{s} lo{s}_s vsw_lo{s} 10k"]
        if self.clock:
            out.append(f"Vclk{s} clk{s}_s 0 pulse(1.0 0 {CLK_RISE - 25e-12:.6g} 50p 50p "
                       f"{T_REF / 2 - 50e-12:.6g} {T_REF:.6g})")
        else:
            out.append(f"Vclk{s} clk{s}_s 0 1.0")
        out += [f"Vck{s} vck{s} 0 1.0", f"Rclk{s} clk{s}_s clk{s}_in 50", f"XIclk{s} clk{s} clk{s}_in vck{s} 0 sg13g2_inv_1",
                f"XP{s} ta{s} tb{s} vsw_hi{s} vsw_lo{s} win{s} clk{s} swing_hi{s} en{s} vdcop{s} 0 ft_peakdet"]
        return out


class Bench:
    def __init__(self, corner=None):
        env = os.environ
        self.corner = corner
        self.extracted = "--extracted" in sys.argv[1:]
        if self.extracted and "SIGNOFF_HEADER" in env:
            raise BenchError("--extracted is for hand runs: signoff gives the netlist it simulates")
        if "SIGNOFF_HEADER" in env:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = Path(env.get("SIGNOFF_DIR", "."))
            self.vreg = float(env["SIGNOFF_VREG"])
            self.corner = env.get("SIGNOFF_CORNER", corner)
            self.env = dict(env)
        else:  # hand run from the project's root: python3 benches/dco.py [corner] [--extracted]
            self.header = str(ROOT / f"build/spice/{corner}.spice")
            cells = {c: ROOT / f"cells/{c}.spice" for c in ("ft_coil", "ft_dco", "ft_peakdet")}
            self.dir = ROOT / f"build/dco/run_{corner}"
            if self.extracted:          # the drawn core, as every signoff deck simulates it
                cells["ft_dco"] = ROOT / "build/extracted/ft_dco_folded.spice"
                self.dir = ROOT / f"build/dco/run_{corner}_extracted"
            for path in cells.values():
                if not path.is_file():
                    raise BenchError(f"missing {path}" + (": run make extract" if self.extracted else ""))
            self.dir.mkdir(parents=True, exist_ok=True)
            self.netlist = str(self.dir / "cells.spice")
            Path(self.netlist).write_text("".join(f".include {path}\n" for path in cells.values()))
            self.vreg = HAND_VREG.get(corner)
            for arg in sys.argv[1:]:                  # a crossing: --vreg=0.95 with its own header
                if arg.startswith("--vreg="):
                    self.vreg = float(arg.split("=", 1)[1])
            if self.vreg is None:
                raise BenchError(f"no vdco level for corner {corner}: give --vreg=V")
            self.env = dict(env, SPICE_USERINIT_DIR=str(ROOT / "build/spice"))
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise BenchError(f"missing {path}")
        self.count, self.cpu, self.notes, self.late = 0, 0.0, [], 0

    def run(self, units, t_stop, step, extra=()):
        """One transient of the units side by side; returns {unit index: {name: vector}} with the
        unit's suffix taken off the names, and 'time' in each."""
        self.count += 1
        name = f"d{self.count:02d}"
        save = []
        for i in range(len(units)):
            save += [f"v(ta_{i})", f"v(tb_{i})", f"v(vr_{i})", f"v(vdco_{i})", f"v(iref_{i})", f"v(xp_{i}.holdh)",
                     f"v(xp_{i}.holdl)"]
            if units[i].clock:
                save += [f"v(swing_hi_{i})", f"v(vdcop_{i})", f"v(xp_{i}.holdf)", f"v(xp_{i}.ref)"]
        lines = [f"* dco bench deck {name}: {len(units)} units", f".include {self.header}",
                 f".include {self.netlist}", ".options method=trap", *extra]
        for i, unit in enumerate(units):
            lines += unit.lines(i, self.vreg)
        lines += [f".tran {step:.3g} {t_stop:.6g} 0 {step:.3g}", ".control", "set wr_singlescale",
                  "set wr_vecnames", "save " + " ".join(save), "run",
                  f"wrdata {name}.txt " + " ".join(save), "quit", ".endc", ".end"]
        deck = self.dir / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        try:
            tables, _, cpu = run_deck(deck, cwd=self.dir, tables={f"{name}.txt": t_stop}, env=self.env)
        except RunError as error:
            raise BenchError(str(error)) from None
        self.cpu += cpu
        self.notes.append(f"{name}: {len(units)} units, {t_stop * 1e9:.2f} ns at {step * 1e12:.1f} ps, "
                          f"{cpu:.1f} CPU-s")
        table = tables[f"{name}.txt"]
        out = {}
        for i in range(len(units)):
            tag = f"_{i}"
            out[i] = {"time": table["time"]}
            for key, vec in table.items():
                if key.endswith(tag + ")") or tag + "." in key:
                    out[i][key.replace(tag, "")] = vec
        return out


def diff(data):
    return data["v(ta)"] - data["v(tb)"]


def supply_current(data, t_from, t_to):
    """The DCO's supply current less iref (A), over whole cycles."""
    i_dco = data["v(vr)"] - data["v(vdco)"]
    i_ref = (data["v(iref)"] - V_IREF) / R_IREF
    return cycle_mean(data["time"], diff(data), i_dco - i_ref, t_from, t_to)


def at(data, name, t):
    return float(np.interp(t, data["time"], data[name]))


def decision(data, t_read=T_READ, open_ok=False):
    return logic_bit(at(data, "v(swing_hi)", t_read), at(data, "v(vdcop)", t_read), open_ok)


def decide(bench, units, open_ok=False):
    """A decision deck: the comparator's decision of every unit 2 ns after clk rises. If one is
    still undecided then (a slow comparator), the deck runs again to clk's fall and every decision
    is read where the logic samples it; undecided there too is an error, or None where the caller
    allows it (open_ok: the window deck's inputs a mV or two apart). Returns (runs, bits)."""
    runs = bench.run(units, T_DECIDE, STEP_A)
    bits = [decision(runs[k], T_READ, True) for k in range(len(units))]
    if None not in bits:
        return runs, bits
    bench.late += bits.count(None)
    bench.notes.append(f"{bits.count(None)} undecided 2 ns after clk rose: run again to clk's fall")
    runs = bench.run(units, T_LOGIC + 0.07e-9, STEP_A)
    bits = [decision(runs[k], T_LOGIC, open_ok) for k in range(len(units))]
    if None in bits:
        bench.notes.append(f"{bits.count(None)} still undecided at clk's fall")
    return runs, bits


def next_aims(low, high, spread):
    """The two comparator input differences (hold minus reference, V) that the next window round
    tries on one side, given the offset's bounds so far: `spread` either side of zero (an ideal
    comparator) while the bounds are wide, or of their middle once they are narrow. None when the
    bounds are already within 2.5 spreads."""
    if not spread > 0 or not low < high:
        raise MeasureError(f"no aims from bounds {low!r}..{high!r} with spread {spread!r}")
    if high - low <= 2.5 * spread:
        return None
    centre = min(max(0.0, low + spread), high - spread)
    if high - low <= 6 * spread:
        centre = 0.5 * (low + high)
    return centre + spread, centre - spread


def comparator_input(data):
    """Hold minus reference at the comparator just before clk rises (V)."""
    t = CLK_RISE - 0.03e-9
    return at(data, "v(xp.holdf)", t), at(data, "v(xp.ref)", t)


def trim(bench, figures):
    """Decks 1 and 2. Returns {band: dict(code, swing, current, hold/ref of both sides)}."""
    bands = (32, 0, 63)
    units = [Unit(b, FIRST_CODE[b]) for b in bands] + [Unit(0, TAILS - 1, swing=1.5 * TARGET)]
    runs = bench.run(units, T_PREDICT, STEP_A)
    window = (T_PREDICT - 1e-9, T_PREDICT)
    code = {b: start_code(FIRST_CODE[b], diff_peak(runs[i]["time"], diff(runs[i]), *window), TARGET)
            for i, b in enumerate(bands)}
    i_full = supply_current(runs[3], *window)
    # where the decision decks start the detector's hold: between the replicas' holds (the levels
    # at the window's edges), within a few mV of where a trimmed swing puts it
    hold_ic = 0.5 * (at(runs[0], "v(xp.holdh)", T_PREDICT) + at(runs[0], "v(xp.holdl)", T_PREDICT))
    done, history = {}, {b: [] for b in bands}
    for _ in range(TRIM_ROUNDS):
        todo = [b for b in bands if b not in done]
        if not todo:
            break
        units = [Unit(b, code[b], win=w, clock=True, hold_ic=hold_ic) for b in todo for w in (1, 0)]
        runs, bits = decide(bench, units)
        for k, b in enumerate(todo):
            hi_run, lo_run = runs[2 * k], runs[2 * k + 1]
            d_hi, d_lo = bits[2 * k], bits[2 * k + 1]
            swing = 0.5 * sum(diff_peak(r["time"], diff(r), CLK_RISE - 1e-9, CLK_RISE) for r in (hi_run, lo_run))
            history[b].append((code[b], d_hi, d_lo, round(swing, 4)))
            move = trim_move(d_hi, d_lo)
            if move == 0:
                done[b] = {"code": code[b], "swing": swing, "hold_ic": hold_ic,
                           "hold_ref": (comparator_input(hi_run), comparator_input(lo_run)),
                           "decisions": (d_hi, d_lo),
                           "current": supply_current(hi_run, CLK_RISE - 1e-9, CLK_RISE)}
                continue
            code[b] += move
            if not 0 <= code[b] < TAILS:
                raise BenchError(f"trim at band {b} ran off the tail code range: {history[b]}")
    bench.notes.append(f"trim rounds (code, decision hi, decision lo, swing): {history}")
    if len(done) < len(bands):
        raise BenchError(f"trim did not settle in {TRIM_ROUNDS} rounds: {history}")
    for b in bands:     # against the DAC's full current at band 0 (the least headroom is there)
        figures[f"tail_spare_b{b}_pct"] = spare_pct(done[b]["current"], i_full)
    figures["tail_spare_pct"] = figures["tail_spare_b0_pct"]
    figures["i_full_b0_ma"] = i_full * 1e3
    return done


def window_edges(bench, trimmed, figures):
    """Deck 3: the swing at which each decision flips, with the comparator's offset bracketed."""
    b32 = trimmed[32]
    (h1, r1), (h0, r0) = b32["hold_ref"]
    slope_ref = (r1 - r0) / ((HI - LO) * TARGET)     # reference against the bench's vsw, V/V
    if not slope_ref > 0:
        raise BenchError(f"the references do not rise with vsw (hold/ref {b32['hold_ref']})")
    seen = {1: ([h1 - r1], [b32["decisions"][0]]), 0: ([h0 - r0], [b32["decisions"][1]])}
    spread = {1: DELTA, 0: DELTA}     # doubled on a side after an input left undecided there
    slope = None
    for _ in range(WINDOW_ROUNDS):
        aims = {}
        for win, (hold, ref, vsw) in {1: (h1, r1, HI * TARGET), 0: (h0, r0, LO * TARGET)}.items():
            pair = next_aims(*offset_bounds(*seen[win]), spread[win])
            if pair is not None:
                aims[win] = [vsw + (hold - d - ref) / slope_ref for d in pair]
        if not aims and slope is not None:
            break
        units, keys = [], []
        for win, refs in aims.items():
            for vsw in refs:
                units.append(Unit(32, b32["code"], win=win, clock=True, hold_ic=b32["hold_ic"],
                                  hi=vsw if win else HI * TARGET, lo=vsw if not win else LO * TARGET))
                keys.append(win)
        if slope is None:
            units.append(Unit(32, b32["code"] + 1, win=1, clock=True, hold_ic=b32["hold_ic"] + HOLD_STEP,
                              swing=1.05 * TARGET))
            keys.append("slope")
        runs, bits = decide(bench, units, open_ok=True)
        for win in {key for k, key in enumerate(keys) if key != "slope" and bits[k] is None}:
            spread[win] *= 2
        for k, key in enumerate(keys):
            if key != "slope" and bits[k] is None:
                hold, ref = comparator_input(runs[k])
                bench.notes.append(f"window side {key}: undecided at clk's fall with {1e3 * (hold - ref):+.2f} mV in")
                continue
            if key == "slope":
                hold, _ = comparator_input(runs[k])
                swing = diff_peak(runs[k]["time"], diff(runs[k]), CLK_RISE - 1e-9, CLK_RISE)
                slope = (hold - h1) / (swing - b32["swing"])
                continue
            hold, ref = comparator_input(runs[k])
            seen[key][0].append(hold - ref)
            seen[key][1].append(bits[k])
    bounds = {win: offset_bounds(*seen[win]) for win in (1, 0)}
    for win, (low, high) in bounds.items():
        if not (math.isfinite(low) and math.isfinite(high)):
            raise BenchError(f"the comparator's offset against {'vsw_hi' if win else 'vsw_lo'} was not bracketed "
                             f"in {WINDOW_ROUNDS} rounds: {seen[win]}")
    offset = {win: 0.5 * sum(bounds[win]) for win in (1, 0)}
    bench.notes.append(f"comparator offset against vsw_hi in {bounds[1]}, against vsw_lo in {bounds[0]} V; "
                       f"hold {slope:.4f} V per V of swing")
    edges_hi, edges_lo = [], []
    for band, t in trimmed.items():
        (hh, rh), (hl, rl) = t["hold_ref"]
        edges_hi.append(flip_swing(t["swing"], hh, rh, offset[1], slope))
        edges_lo.append(flip_swing(t["swing"], hl, rl, offset[0], slope))
    figures["window_hi_pct"] = 100 * max(edges_hi) / TARGET
    figures["window_lo_pct"] = 100 * min(edges_lo) / TARGET
    figures["window_err_pct"] = edge_err_pct(edges_hi, edges_lo, TARGET, OFFSET_BUDGET)
    figures["window_tol_pct"] = 100 * max(0.5 * (h - l) for l, h in bounds.values()) / slope / TARGET
    figures["comp_offset_mv"] = 1e3 * max(offset.values(), key=abs)
    figures["hold_slope"] = slope


def codes_by_band(trimmed):
    """Tail code of every band: the trimmed currents interpolated by band, nearest code."""
    bands = sorted(trimmed)
    currents = [tail_units(trimmed[b]["code"]) for b in bands]
    return {b: code_for(float(np.interp(b, bands, currents))) for b in range(BANDS)}


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    bench = Bench(args[0] if args else "typ")
    figures = {}
    trimmed = trim(bench, figures)
    figures["swing_trim_err_pct"] = swing_err_pct([t["swing"] for t in trimmed.values()], TARGET)
    window_edges(bench, trimmed, figures)
    # the row: the worst that trim can leave, the window's edges with the offset budget included
    figures["swing_err_pct"] = max(figures["swing_trim_err_pct"], figures["window_err_pct"])

    # 4. band edges: the range's ends at T/200 (their frequencies are figures); each pair's lower
    # band at both fine ends and its upper band at fine 0, band 32 at both fine ends and band 33
    # (fine LSB, band step) at T/50, where only differences are read
    tail = codes_by_band(trimmed)
    ends = [(0, 0), (BANDS - 1, FINES - 1)]
    runs = bench.run([Unit(b, tail[b], fine=fine) for b, fine in ends], EDGE_WINDOW[1], STEP_F)
    f_end = {key: tank_frequency(runs[k]["time"], diff(runs[k]), *EDGE_WINDOW) for k, key in enumerate(ends)}
    lo_bands = sorted({b for k in PAIRS for b in (k, k + 1)} | {32, 33})
    hi_bands = sorted(set(PAIRS) | {32})
    wanted = [(b, 0) for b in lo_bands] + [(b, FINES - 1) for b in hi_bands]
    f_lo, f_hi = {}, {}
    size = -(-len(wanted) // -(-len(wanted) // DECK_UNITS))      # as even as the decks allow
    for start in range(0, len(wanted), size):
        chunk = wanted[start:start + size]
        runs = bench.run([Unit(b, tail[b], fine=fine) for b, fine in chunk], EDGE_WINDOW[1], STEP_E)
        for k, (b, fine) in enumerate(chunk):
            (f_hi if fine else f_lo)[b] = tank_frequency(runs[k]["time"], diff(runs[k]), *EDGE_WINDOW)
    figures["overlap_pct"] = min(float(pair_overlaps([f_lo[k], f_lo[k + 1]], [f_hi[k], f_hi[k]])[0])
                                 for k in PAIRS)
    figures["kfine_khz"] = (f_hi[32] - f_lo[32]) / (FINES - 1) / 1e3
    figures["band_step_mhz"] = (f_lo[33] - f_lo[32]) / 1e6

    # 5. the middle band at mid fine (where the loop locks): power, pushing, tail step
    c32 = trimmed[32]["code"]
    c32_next = c32 + 1 if c32 + 1 < TAILS else c32 - 1
    mid = FINES // 2
    units = [Unit(32, c32, fine=mid), Unit(32, c32, fine=mid, dv=+0.025), Unit(32, c32, fine=mid, dv=-0.025),
             Unit(32, c32_next, fine=mid, swing=TARGET * tail_units(c32_next) / tail_units(c32))]
    runs = bench.run(units, STEP_WINDOW[1], STEP_D)
    f_mid, f_up, f_dn, f_tail = (tank_frequency(runs[k]["time"], diff(runs[k]), *STEP_WINDOW) for k in range(4))
    base = runs[0]
    i_dco = cycle_mean(base["time"], diff(base), (base["v(vr)"] - base["v(vdco)"]) * base["v(vdco)"], *STEP_WINDOW)
    figures["pdco_mw"] = i_dco * 1e3
    figures["i_tail_ma"] = supply_current(base, *STEP_WINDOW) * 1e3
    figures["kpush_mhz_per_v"] = (f_up - f_dn) / 0.05 / 1e6
    figures["df_per_tail_khz"] = (f_tail - f_mid) / 1e3 * (1 if c32_next > c32 else -1)
    figures["fmin_ghz"] = f_end[(0, 0)] / 1e9
    figures["fmax_ghz"] = f_end[(BANDS - 1, FINES - 1)] / 1e9
    others = [f for b, f in f_lo.items() if b] + list(f_hi.values())
    if not (f_end[(0, 0)] < min(others) and max(others) < f_end[(BANDS - 1, FINES - 1)]):
        raise BenchError(f"the range's ends {f_end} are not its lowest and highest frequencies ({f_lo}, {f_hi})")
    for b in (0, 32, 63):
        figures[f"tail_code_b{b}"] = trimmed[b]["code"]
        figures[f"swing_b{b}_v"] = trimmed[b]["swing"]
    figures["tail_code"] = c32
    figures["transients"] = bench.count
    figures["late_decisions"] = bench.late
    figures["dco_cpu_min"] = bench.cpu / 60
    np.savetxt(bench.dir / "bands.txt",
               np.column_stack([np.arange(BANDS), [f_lo.get(b, np.nan) for b in range(BANDS)],
                                [f_hi.get(b, np.nan) for b in range(BANDS)]]),
               header="band run_fine0_hz run_fine255_hz (nan: not run; T/50 runs, the range's ends "
                      f"at T/200: band 0 fine 0 {f_end[(0, 0)]:.6e}, band 63 fine 255 {f_end[(63, 255)]:.6e})")
    bench.notes += [f"trimmed band {b}: code {t['code']}, swing {t['swing']:.4f} V" for b, t in trimmed.items()]
    (bench.dir / "notes.txt").write_text("\n".join(bench.notes) + "\n")
    if "--all-bands" in sys.argv:
        all_bands(bench, tail, figures)
        (bench.dir / "notes.txt").write_text("\n".join(bench.notes) + "\n")    # with the sweep's decks
    for name in ("fmin_ghz", "fmax_ghz", "overlap_pct", "swing_err_pct", "kfine_khz", "kpush_mhz_per_v",
                 "df_per_tail_khz", "pdco_mw", "i_tail_ma", "band_step_mhz", "tail_code", "tail_code_b0",
                 "tail_code_b32", "tail_code_b63", "tail_spare_pct", "tail_spare_b32_pct", "tail_spare_b63_pct",
                 "i_full_b0_ma", "swing_trim_err_pct", "swing_b0_v", "swing_b32_v",
                 "swing_b63_v", "window_hi_pct", "window_lo_pct", "window_err_pct", "window_tol_pct",
                 "comp_offset_mv", "hold_slope", "late_decisions", "transients",
                 "dco_cpu_min") + tuple(k for k in figures if k.startswith("all_")):
        print(f"{name} = {figures[name]:.6g}")


def all_bands(bench, tail, figures):
    """Hand check of the pairs: every band at fine 0 and 255, DECK_UNITS units a deck."""
    units = [Unit(b, tail[b], fine=f) for b in range(BANDS) for f in (0, FINES - 1)]
    f, cpu = {}, bench.cpu
    for start in range(0, len(units), DECK_UNITS):
        chunk = units[start:start + DECK_UNITS]
        runs = bench.run(chunk, EDGE_WINDOW[1], STEP_F)
        for k, unit in enumerate(chunk):
            f[(unit.band, unit.fine)] = tank_frequency(runs[k]["time"], diff(runs[k]), *EDGE_WINDOW)
    lo = [f[(b, 0)] for b in range(BANDS)]
    hi = [f[(b, FINES - 1)] for b in range(BANDS)]
    netlist = "extracted" if bench.extracted else "schematic"
    np.savetxt(bench.dir / "all_bands.txt", np.column_stack([np.arange(BANDS), lo, hi]),
               header=f"corner {bench.corner} ft_dco {netlist}\nband f_fine0_hz f_fine255_hz")
    figures["all_overlap_pct"] = overlap_pct(lo, hi)
    figures["all_worst_pair"] = float(np.argmin(pair_overlaps(lo, hi)))
    figures["all_fmin_ghz"] = min(lo + hi) / 1e9
    figures["all_fmax_ghz"] = max(lo + hi) / 1e9
    figures["all_cpu_min"] = (bench.cpu - cpu) / 60        # the sweep's decks, beyond dco_cpu_min


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, KeyError) as exc:
        print(f"dco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
