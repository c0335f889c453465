"""Timing measurements of the retimed divider and the detector's input paths, from edge times.

Edges are times in seconds (numpy arrays, rising or falling crossings from ftpll.measure).
Every function raises MeasureError when its input can't answer: too few edges, edges out of
order, or a result outside the run.
"""

import numpy as np

from .measure import MeasureError, crossings


def _edges(name, edges, least=1):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < least or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: {edges.size} edges, at least {least} needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times not increasing")
    return edges


def sampling_margins(clock, data):
    """Setup and hold of a flop's data against its clock, as shares of the clock period.

    clock: the flop's active clock edges; data: every transition of its data input (both
    directions). For each data transition between two clock edges, hold is its distance from
    the edge before (the data stayed put that long after that edge) and setup its distance to
    the edge after. Returns (worst hold, worst setup, transitions judged), each share of the
    median clock period. A data transition outside the clock's span is not judged; none judged
    is an error.
    """
    clock = _edges("clock", clock, 2)
    data = np.sort(np.asarray(data, float))
    if data.ndim != 1 or not np.all(np.isfinite(data)):
        raise MeasureError("data: edge times must be a finite 1-D list")
    period = float(np.median(np.diff(clock)))
    holds, setups = [], []
    for time in data:
        after = np.searchsorted(clock, time, side="right")
        if after == 0 or after == clock.size:
            continue
        before_edge, after_edge = clock[after - 1], clock[after]
        if after_edge - before_edge > 1.5 * period:
            raise MeasureError(f"clock edge missing between {before_edge:.4g} and {after_edge:.4g} s")
        holds.append(time - before_edge)
        setups.append(after_edge - time)
    if not holds:
        raise MeasureError("no data transition lies between two clock edges")
    return min(holds) / period, min(setups) / period, len(holds)


def logic_edges(inputs, function):
    """Transition times of a logic function of several signals, from their edges.

    inputs: list of (initial level, rising edges, falling edges), one a signal, each level the
    signal's value before its first edge; function: takes the list of levels (booleans) and
    returns the output level. Returns the times at which the output changes. A flop whose data
    input is a gate of several signals sees only these changes: a signal that changes while the
    others hold the gate's output (a masked input) changes nothing.
    """
    events, levels = [], []
    for index, (initial, rises, falls) in enumerate(inputs):
        levels.append(bool(initial))
        events += [(float(time), index, True) for time in np.asarray(rises, float)]
        events += [(float(time), index, False) for time in np.asarray(falls, float)]
    events.sort()
    changes, output = [], bool(function(levels))
    for time, index, level in events:
        if levels[index] == level:
            raise MeasureError(f"signal {index} goes to {int(level)} at {time:.6g} s while already there")
        levels[index] = level
        now = bool(function(levels))
        if now != output:
            changes.append(time)
            output = now
    return np.array(changes)


def gate_margins(gate_rise, gate_fall, enable):
    """How far an enable's changes keep from a gating clock's high phases (seconds).

    The set stack passes the gating clock (q1) only while the enable (the select M) is high, so
    the enable must change only while the gate is low. For each enable change: the time since
    the gate last fell and the time until it next rises. Returns (least time after a fall,
    least time before a rise, changes judged); an enable change inside a high phase is an error.
    """
    rise = _edges("gate rise", gate_rise, 2)
    fall = _edges("gate fall", gate_fall, 2)
    enable = np.sort(np.asarray(enable, float))
    after_fall, before_rise = [], []
    for time in enable:
        last_rise, last_fall = rise[rise < time], fall[fall < time]
        next_rise = rise[rise > time]
        if last_fall.size == 0 or next_rise.size == 0:
            continue
        if last_rise.size and last_rise[-1] > last_fall[-1]:
            raise MeasureError(f"enable changes at {time:.6g} s while the gate is high (rose at {last_rise[-1]:.6g} s)")
        after_fall.append(time - last_fall[-1])
        before_rise.append(next_rise[0] - time)
    if not after_fall:
        raise MeasureError("no enable change lies between a gate fall and a gate rise")
    return min(after_fall), min(before_rise), len(after_fall)


def pulses(rise, fall):
    """High pulses of a signal from its rising and falling crossings: a list of (start, width).

    Only whole pulses count (a rise followed by a fall); a fall without a rise before it is
    skipped, and two rises without a fall between them are an error.
    """
    rise = np.asarray(rise, float)
    fall = np.asarray(fall, float)
    found = []
    for start in rise:
        later = fall[fall > start]
        if later.size == 0:
            break
        following = rise[rise > start]
        if following.size and following[0] < later[0]:
            raise MeasureError(f"two rises at {start:.6g} and {following[0]:.6g} s without a fall")
        found.append((float(start), float(later[0] - start)))
    return found


def window_figures(rise, fall, nominal, runt_share=0.5):
    """The P window: (width of its whole pulses, widest minus narrowest, count of runts).

    A runt is a pulse narrower than runt_share of the nominal width. The width returned is the
    mean of the pulses that are not runts; none at all is an error.
    """
    found = pulses(rise, fall)
    widths = np.array([width for _, width in found])
    if widths.size == 0:
        raise MeasureError("no whole window pulse in the run")
    runts = int(np.sum(widths < runt_share * nominal))
    good = widths[widths >= runt_share * nominal]
    if good.size == 0:
        raise MeasureError(f"every window pulse is a runt: {widths}")
    return float(good.mean()), float(good.max() - good.min()), runts


def trace_back(edge, sources, reach):
    """The chain of edges that caused `edge`: for each source in turn, its last edge no more
    than reach[i] before the previous one. sources: arrays of edge times, from the output's
    neighbour back to the input. Returns the list of edge times, output first."""
    chain = [float(edge)]
    for index, times in enumerate(sources):
        times = np.asarray(times, float)
        now = chain[-1]
        candidates = times[(times < now) & (times >= now - reach[index])]
        if candidates.size == 0:
            raise MeasureError(f"no edge of source {index} within {reach[index]:.3g} s before {now:.6g} s")
        chain.append(float(candidates[-1]))
    return chain


def wrapped_difference(later, earlier, period):
    """later - earlier, folded into (-period/2, period/2]: the change of a delay between two
    runs when the edges compared may be whole periods of the input apart."""
    difference = float(later) - float(earlier)
    return difference - period * np.floor(difference / period + 0.5)


def sensitivity(delay_low, delay_high, step, period=None):
    """Delay per volt of supply, with its sign, from delays at supply - step and + step.

    Negative: the delay falls as the supply rises. With period given, the difference is folded
    (wrapped_difference), so that a run that started one input period later does not count.
    """
    if not step > 0:
        raise MeasureError(f"supply step must be positive, not {step}")
    if period is None:
        change = float(delay_high) - float(delay_low)
    else:
        change = wrapped_difference(delay_high, delay_low, period)
    return change / (2 * step)


def count_before(edges, first, start):
    """How many edges lie after start and before first (the first output edge after a release)."""
    edges = np.asarray(edges, float)
    if not first > start:
        raise MeasureError(f"the first output edge {first:.6g} s is not after the release {start:.6g} s")
    return int(np.sum((edges > start) & (edges < first)))


def rise_time(t, v, low, high, after):
    """Rise time (s) of the first whole rising edge after `after`: from its crossing of low to
    its next crossing of high (pass 20% and 80% of the swing for a 20-80% figure)."""
    if not high > low:
        raise MeasureError(f"rise time from {low} to {high}: the upper level must be above the lower")
    start = crossings(t, v, low, "rise", after)
    if start.size == 0:
        raise MeasureError(f"no crossing of {low} after {after:.4g} s")
    end = crossings(t, v, high, "rise", start[0])
    if end.size == 0:
        raise MeasureError(f"the edge at {start[0]:.4g} s never reaches {high}")
    return float(end[0] - start[0])


def divided_frequency(rises, f_in, ratio):
    """Frequency (Hz) of a divider output from its rising edges; every period must be ratio
    input periods (within half an input period), or the division is wrong and this fails."""
    rises = _edges("divider output", rises, 2)
    periods = np.diff(rises)
    if np.any(np.abs(periods * f_in - ratio) > 0.5):
        raise MeasureError(f"periods {np.round(periods * 1e9, 4)} ns: not {ratio} input periods at {f_in / 1e9:.3g} GHz")
    return float(1 / periods.mean())
