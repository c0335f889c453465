"""The divider's first edge after its reset: where it lands and how far it moves with the phase
of the clock that resamples the release.

The release (div_rst falling) is taken by the first TSPC stage on a rising edge of its clock c2,
so the first divider edge L(r) is a step function of the release time r: constant while r moves
within one period of c2, one period later once r passes the threshold of that c2 edge. Two runs a
period apart bracket a threshold (their first edges differ by one period); bisection narrows it.
The delay from release to first edge, L(r) - r, is least just before the threshold and spreads
over one period of c2 (the span).
"""

from .measure import MeasureError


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
