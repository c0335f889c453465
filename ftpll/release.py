"""The divider's first edge after its reset: where it lands and how far it moves with the phase
of the clock that resamples the release.

The release (div_rst falling) is taken by the first TSPC stage on a rising edge of its clock c2,
so the first divider edge L(r) is a step function of the release time r: constant while r moves
within one period of c2, one period later once r passes the threshold of that c2 edge. Two runs a
period apart bracket a threshold (their first edges differ by one period); bisection narrows it.
The delay from release to first edge, L(r) - r, is least just before the threshold and spreads
over one period of c2 (the span).

The c2 edge that takes a release shows first on the first stage's output, which rises on it, a
fixed count of c2 periods before the divider's first edge: a bisection may read that rise, a
period of c2 after the release, and take the divider's edge from one whole run (divider_edge).
"""

import numpy as np

from .measure import MeasureError, crossings


def same_edge(launch_a, launch_b, period):
    """Whether two releases' first edges came from the same c2 edge (within half a period), or
    one period apart; anything else is no resampled release and fails."""
    gap = abs(launch_b - launch_a)
    if gap < 0.5 * period:
        return True
    if abs(gap - period) < 0.25 * period:
        return False
    raise MeasureError(f"first edges {gap * 1e12:.1f} ps apart: neither the same c2 edge nor one "
                       f"period ({period * 1e12:.1f} ps) apart")


def narrow(bracket, mid, launch_mid, period):
    """One bisection step. bracket = (lo, launch_lo, hi, launch_hi): releases lo < hi whose first
    edges are one period apart. Returns the half that still brackets the threshold."""
    lo, l_lo, hi, l_hi = bracket
    if not lo < mid < hi:
        raise MeasureError(f"release {mid:.4g} s outside the bracket {lo:.4g} .. {hi:.4g} s")
    if same_edge(l_lo, l_hi, period):
        raise MeasureError("the bracket's two releases share their first edge: no threshold inside")
    if same_edge(l_lo, launch_mid, period):
        return (mid, launch_mid, hi, l_hi)
    return (lo, l_lo, mid, launch_mid)


def release_delay(bracket, period):
    """(least delay from release to first edge, span over the release's phase, resolution), all s,
    from a narrowed bracket: the least delay is launch_lo minus the threshold, taken at the
    bracket's middle (resolution: half its width); the span is the two first edges' distance."""
    lo, l_lo, hi, l_hi = bracket
    if not hi > lo:
        raise MeasureError("empty release bracket")
    if same_edge(l_lo, l_hi, period):
        raise MeasureError("the bracket's two releases share their first edge: no threshold inside")
    if l_hi < l_lo:
        raise MeasureError("a later release gave an earlier first edge")
    threshold = 0.5 * (lo + hi)
    return l_lo - threshold, l_hi - l_lo, 0.5 * (hi - lo)


def divider_edge(stage_ref, edge_ref, stage, period):
    """The divider's first edge for a release whose first stage rose at `stage`, from a whole
    run's first-stage rise stage_ref and first divider edge edge_ref: the same c2 edge gives the
    same divider edge, the next one the divider edge one period later; anything else fails."""
    if stage < stage_ref - 0.5 * period:
        raise MeasureError("the first stage rose a c2 period or more before the whole run's")
    return edge_ref if same_edge(stage_ref, stage, period) else edge_ref + period


def release_edges(t, div_rst, stage, rst_level, level, div_clk=None):
    """A release run's edges: the release (div_rst's one fall through rst_level), the first
    stage's first rise after it and, given div_clk, the divider's first rising edge after it
    (both through level). Fails when div_rst does not fall exactly once, when the first stage or
    div_clk is high under reset, or when either does not rise after the release.
    Returns (release, first stage's rise, first divider edge or None)."""
    t = np.asarray(t, float)
    for v in (div_rst, stage, div_clk):
        if v is not None and np.shape(v) != t.shape:
            raise MeasureError(f"a waveform of {np.shape(v)} points against a time of {t.shape}")
    rel = crossings(t, div_rst, rst_level, "fall")
    if rel.size != 1:
        raise MeasureError(f"div_rst fell {rel.size} times, once expected")
    found = []
    for name, v in (("the first stage", stage), ("div_clk", div_clk)):
        if v is None:
            found.append(None)
            continue
        if np.any(np.asarray(v, float)[t < rel[0]] > level):
            raise MeasureError(f"{name} high under reset")
        rises = crossings(t, v, level, "rise", rel[0])
        if rises.size == 0:
            raise MeasureError(f"{name} did not rise in the {t[-1] - rel[0]:.3g} s after the release")
        found.append(float(rises[0]))
    return float(rel[0]), found[0], found[1]
