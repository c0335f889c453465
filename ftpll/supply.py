"""Supply-side measurements of the code path: a tone's amplitude in a rail's current, and the
delay of a driver from its input's edge to its output's.

Every function raises MeasureError on input it can't use.
"""

import math

import numpy as np

from .measure import MeasureError, crossings


def tone(t, x, f, t_from, periods, detrend=False):
    """Peak amplitude of x's component at f over `periods` whole periods of f from t_from (the
    waveform resampled on a uniform grid; a component at another harmonic of f/periods drops out).
    detrend: a straight line fitted over the window is taken off first (a slow drift would
    otherwise leak into every harmonic)."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.shape != x.shape or t.ndim != 1 or t.size < 4:
        raise MeasureError("tone: time and signal must be equal 1-D arrays of 4 or more points")
    if not (f > 0 and periods >= 1 and int(periods) == periods):
        raise MeasureError(f"tone: frequency {f!r} and whole periods {periods!r} needed")
    t_to = t_from + periods / f
    if t_from < t[0] or t_to > t[-1] * (1 + 1e-12):
        raise MeasureError(f"tone: {t_from:.4g} .. {t_to:.4g} s lies outside the run {t[0]:.4g} .. {t[-1]:.4g} s")
    inside = int(np.count_nonzero((t >= t_from) & (t <= t_to)))
    if inside < 8 * periods:
        raise MeasureError(f"tone: {inside} points over {periods} periods, too few")
    n = 64 * int(periods) * max(1, int(math.ceil(inside / (64 * periods))))
    grid = t_from + (np.arange(n) + 0.5) * (t_to - t_from) / n
    y = np.interp(grid, t, x)
    if detrend:
        y = y - np.polyval(np.polyfit(grid - grid.mean(), y, 1), grid - grid.mean())
    w = 2 * math.pi * f
    a = 2 * np.mean(y * np.cos(w * grid))
    b = 2 * np.mean(y * np.sin(w * grid))
    return float(math.hypot(a, b))


def driver_delays(t, v_in, v_out, level_in, level_out, edge_in, edge_out, t_from=None, t_to=None):
    """Delay from each edge of v_in (through level_in, `edge_in`) to the next edge of v_out
    (through level_out, `edge_out`), for every input edge in the window; fails when an input edge
    has no output edge before the next input edge."""
    ins = crossings(t, v_in, level_in, edge_in, t_from, t_to)
    if ins.size == 0:
        raise MeasureError(f"no {edge_in} of the input through {level_in:.4g} V in the window")
    outs = crossings(t, v_out, level_out, edge_out, t_from, None)
    delays = []
    for k, when in enumerate(ins):
        limit = ins[k + 1] if k + 1 < ins.size else np.inf
        later = outs[(outs > when) & (outs < limit)]
        if later.size == 0:
            raise MeasureError(f"the input's {edge_in} at {when:.4g} s reached no output {edge_out}")
        delays.append(float(later[0] - when))
    return delays
