"""Waveform measurements shared by the benches: reading ngspice's wrdata tables, edge crossings,
frequency, duty cycle, phase error between two clocks, settling, peak-to-peak and the alternation
of a clock's periods.

Every function raises MeasureError when its input is missing, garbled or too short to answer:
a measurement that can't be made is never returned as a number.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that can't give the asked figure."""


def read_wrdata(path):
    """Read a table written by ngspice's `wrdata` with `set wr_singlescale` and `set wr_vecnames`.

    Returns {name: numpy array}; the first column is the scale (for a transient, 'time').
    Names are lower-cased as ngspice writes them, e.g. 'v(xdut.ta)'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table (did the simulation run and reach its wrdata?)")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines)} lines, too short to be a waveform table")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}; was wr_singlescale set?")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale column '{names[0]}' goes backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def _window(t, v, t_from, t_to):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError(f"time and signal must be two equal 1-D arrays of 2 or more points (got {t.shape}, {v.shape})")
    keep = np.ones(t.size, bool)
    if t_from is not None:
        keep &= t >= t_from
    if t_to is not None:
        keep &= t <= t_to
    if keep.sum() < 2:
        raise MeasureError(f"the window {t_from} .. {t_to} holds fewer than 2 points of a run from {t[0]} to {t[-1]}")
    return t[keep], v[keep]


def crossings(t, v, level, edge="rise", t_from=None, t_to=None):
    """Times at which v crosses level, rising (edge='rise') or falling ('fall'), by linear
    interpolation between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _window(t, v, t_from, t_to)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def frequency(t, v, level, t_from=None, t_to=None):
    """Mean frequency over the whole rising-edge periods in the window (Hz)."""
    edges = crossings(t, v, level, "rise", t_from, t_to)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings of {level} in the window: too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, t_from=None, t_to=None):
    """Mean share of each period that v spends above level, over whole periods (rise to rise)."""
    rises = crossings(t, v, level, "rise", t_from, t_to)
    falls = crossings(t, v, level, "fall", t_from, t_to)
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising crossings in the window: too few for a duty cycle")
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings between rises at {start:.4g} and {end:.4g} s")
        highs.append((inside[0] - start) / (end - start))
    return float(np.mean(highs))


def phase_errors(ref_edges, div_edges):
    """For each reference edge, t(div edge) - t(ref edge) for the divider edge nearest to it (s).

    Positive: the divider's edge came after the reference's (the oscillator lags). A reference
    edge with no divider edge within half a reference period is an error (a missing edge or a
    slipped cycle), never a large number.
    """
    ref, div = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if ref.size < 2 or div.size < 1:
        raise MeasureError(f"{ref.size} reference and {div.size} divider edges: too few to compare")
    half = 0.5 * float(np.median(np.diff(ref)))
    errors = []
    for edge in ref:
        nearest = div[np.argmin(np.abs(div - edge))]
        if abs(nearest - edge) > half:
            raise MeasureError(f"no divider edge within half a period of the reference edge at {edge:.6g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def alternation(edges, first_kind):
    """Mean of a clock's periods ending on its even edges minus those ending on its odd ones (s).

    edges: rising edge times in order; first_kind: 0 or 1, the parity of the first edge. For a
    clock whose edges come from two alternating paths (even and odd), a positive result means the
    even edges come late against the odd ones by half of it. Two periods of each kind at least.
    """
    edges = np.asarray(edges, float)
    if first_kind not in (0, 1):
        raise MeasureError(f"the first edge's kind must be 0 or 1, not {first_kind!r}")
    if edges.ndim != 1 or edges.size < 5 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{edges.size} edges: the alternation needs 5 or more finite edge times")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edge times out of order")
    kinds = (first_kind + np.arange(1, edges.size)) % 2      # the kind of the edge each period ends on
    return float(periods[kinds == 0].mean() - periods[kinds == 1].mean())


def last_edge_before(edges, when, within):
    """The last of `edges` before `when` and no earlier than `within` before it (s): the edge
    of an earlier stage that made the one at `when`."""
    edges = np.asarray(edges, float)
    if not (np.isfinite(when) and within > 0) or not np.all(np.isfinite(edges)):
        raise MeasureError("last edge before: garbled edges, time or window")
    found = edges[(edges < when) & (edges > when - within)]
    if found.size == 0:
        raise MeasureError(f"no edge within {within * 1e12:.0f} ps before {when:.6g} s")
    return float(found.max())


def settle_cycles(errors, bound):
    """The number of leading samples before |error| stays within bound for the rest of the run.

    0 means within bound from the first sample. A run that ends outside the bound gives
    len(errors): it never settled within the run.
    """
    errors = np.abs(np.asarray(errors, float))
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("settling needs a non-empty, finite list of errors")
    outside = np.nonzero(errors > bound)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def settle_time(t, v, tol, hold):
    """When v comes to stay within tol (relative) of its final value, the mean of v over the
    run's last `hold` seconds. Returns (time in the run's scale, final value).

    The first sample after the last one outside the band is the answer (0 when never outside).
    A run whose last `hold` seconds move by more than tol / 4 of the final value has not settled,
    and a final value at or below zero can't carry a relative band: both are errors.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) \
            or not np.all(np.isfinite(v)):
        raise MeasureError("settling time needs two equal, finite 1-D arrays of 2 or more points")
    if not tol > 0 or not hold > 0:
        raise MeasureError(f"settling time needs tol > 0 and hold > 0 (got {tol}, {hold})")
    tail = v[t >= t[-1] - hold]
    if tail.size < 2:
        raise MeasureError(f"fewer than 2 points in the run's last {hold:g} s")
    final = float(np.mean(tail))
    if final <= 0:
        raise MeasureError(f"final value {final:g}: no relative band around it")
    if tail.max() - tail.min() > tol / 4 * final:
        raise MeasureError(f"still moving by {tail.max() - tail.min():.3g} over the last {hold:g} s: "
                           "not settled within the run")
    n = settle_cycles(v - final, tol * final)
    return float(t[n]), final


def peak_to_peak(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("peak-to-peak needs a non-empty, finite list")
    return float(values.max() - values.min())


def worst_abs(values):
    """The value of largest magnitude, with its sign (for worst errors)."""
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise MeasureError("worst of an empty or non-finite list")
    return max(values, key=abs)


def mean_power(t, current, volts, t_from=None, t_to=None):
    """Mean power (W) drawn from a supply of `volts`, from the current into the circuit over the
    window, averaged by the trapezoidal rule over time."""
    t, i = _window(t, current, t_from, t_to)
    return float(volts * np.trapezoid(i, t) / (t[-1] - t[0]))


def amplitude(t, v, t_from=None, t_to=None):
    """Mean peak amplitude of an oscillation about its mean: half of (max - min) taken cycle by
    cycle between rising crossings of the mean, averaged over the whole cycles in the window."""
    t, v = _window(t, v, t_from, t_to)
    middle = float(np.mean(v))
    rises = crossings(t, v, middle, "rise")
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising crossings in the window: too few for an amplitude")
    halves = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = v[(t >= start) & (t <= end)]
        if inside.size < 4:
            raise MeasureError("fewer than 4 samples in a cycle: too coarse for an amplitude")
        halves.append(0.5 * (inside.max() - inside.min()))
    return float(np.mean(halves))
