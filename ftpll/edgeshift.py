"""How far an event moved a clock's edges: two runs of one deck, with and without the event.

Two decks that differ only in an event (a P-unit pulse, a charge kick, a step of a rail) take
the same time steps until the event, so their edges agree to the last digit before it; after it,
each edge of the run with the event is later or earlier by the event's effect. The spread of that
shift over a stretch with no event is the runs' numerical noise.
Times in seconds; a shift is t(run) - t(base): positive means the run's edge came later.
"""

import numpy as np

from .measure import MeasureError


def edge_shifts(base_edges, run_edges, max_shift):
    """Shift of each edge, t(run) - t(base), over the edges that both runs have, paired in order.

    A shift larger than max_shift in magnitude means an edge was lost or added in one run (the
    pairing is then wrong), and fails, as does an empty or unsorted list.
    """
    base = np.asarray(base_edges, float)
    run = np.asarray(run_edges, float)
    for name, edges in (("base", base), ("run", run)):
        if edges.ndim != 1 or edges.size < 2:
            raise MeasureError(f"{name} run: {edges.size} edges, at least 2 needed for a shift")
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"{name} run: edge times not finite and increasing")
    count = min(base.size, run.size)
    shift = run[:count] - base[:count]
    worst = int(np.argmax(np.abs(shift)))
    if abs(shift[worst]) > max_shift:
        raise MeasureError(f"edge {worst} moved {shift[worst]:.4g} s, more than {max_shift:.4g} s: "
                           "an edge was lost or added in one of the runs")
    return base[:count], shift


def level(times, shifts, t_from, t_to, min_edges=3):
    """Mean shift of the edges in [t_from, t_to] and its peak-to-peak spread there (the noise)."""
    times = np.asarray(times, float)
    shifts = np.asarray(shifts, float)
    if times.shape != shifts.shape:
        raise MeasureError("edge times and shifts differ in length")
    if not t_to > t_from:
        raise MeasureError(f"empty stretch {t_from:.4g} .. {t_to:.4g} s")
    inside = (times >= t_from) & (times <= t_to)
    if inside.sum() < min_edges:
        raise MeasureError(f"{int(inside.sum())} edges in {t_from:.4g} .. {t_to:.4g} s, "
                           f"{min_edges} needed for a level")
    part = shifts[inside]
    return float(np.mean(part)), float(np.ptp(part))


def step(times, shifts, before, after, min_edges=3):
    """The change of the shift across an event: level over the stretch `after` minus level over
    the stretch `before` (each a (t_from, t_to) pair). Returns (step, noise), noise being the
    larger spread of the two stretches."""
    low, spread_low = level(times, shifts, *before, min_edges=min_edges)
    high, spread_high = level(times, shifts, *after, min_edges=min_edges)
    return high - low, max(spread_low, spread_high)
