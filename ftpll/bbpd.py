"""A bang-bang detector's balance point and regeneration from a few decisions at known skews.

Skew phi = t(div_clk) - t(ref_clk) at the detector's ports; the detector gives early = 1 when
phi < offset (the divider's edge came first). A regenerative latch decides in
t_d = a - tau ln(|phi - offset| / 1 ps): each factor e closer to the balance point costs tau.
"""

import math

import numpy as np

from .measure import MeasureError


def alternate(values):
    """The values taken from both ends in turn (lowest, highest, next lowest, ...), so that
    successive decisions alternate and the detector's output moves every cycle."""
    ordered = sorted(values)
    out = []
    while ordered:
        out.append(ordered.pop(0))
        if ordered:
            out.append(ordered.pop())
    return out


def flip(decisions):
    """(low, high): the largest skew that gave early = 1 and the smallest that gave 0, from
    [(phi, early), ...]. Fails when early never changes or is not monotonic in the skew."""
    ones = [phi for phi, bit in decisions if bit == 1]
    zeros = [phi for phi, bit in decisions if bit == 0]
    if any(bit not in (0, 1) for _, bit in decisions):
        raise MeasureError("a decision that is not 0 or 1")
    if not ones or not zeros:
        raise MeasureError("early did not change over the skews tried")
    if max(ones) > min(zeros):
        raise MeasureError(f"early is 1 at {max(ones):.3g} s but 0 at {min(zeros):.3g} s: not monotonic")
    return max(ones), min(zeros)


def regeneration(points, low, high, grid=401):
    """Fit t_d = a - tau ln(|phi - offset| / 1 ps) to [(phi, t_d), ...] with the offset inside
    [low, high] (the flip's bracket). Returns (offset, tau, a): a is the decision time for 1 ps.
    Needs four decisions or more over a skew range of at least 3 to 1."""
    phi = np.array([p for p, _ in points], float)
    t_d = np.array([t for _, t in points], float)
    if phi.size < 4 or not (np.all(np.isfinite(phi)) and np.all(np.isfinite(t_d))):
        raise MeasureError(f"{phi.size} decision times, four or more finite ones needed")
    if not high > low:
        raise MeasureError("the flip's bracket is empty")
    best = None
    for offset in np.linspace(low, high, grid)[1:-1]:
        dist = np.abs(phi - offset)
        if np.any(dist == 0) or dist.max() < 3 * dist.min():
            continue
        x = np.log(dist / 1e-12)
        slope, icpt = np.polyfit(x, t_d, 1)
        error = float(np.sum((icpt + slope * x - t_d) ** 2))
        if best is None or error < best[0]:
            best = (error, offset, -slope, icpt)
    if best is None:
        raise MeasureError("the skews tried span less than 3 to 1 about the balance point")
    _, offset, tau, icpt = best
    if not tau > 0:
        raise MeasureError(f"decision time does not grow toward the balance point (tau {tau:.3g} s)")
    return float(offset), float(tau), float(icpt)


def window(tau, decide_1ps, deadline):
    """The skew spread (s) about the balance point within which the decision would come after
    the deadline (the logic's capture edge): 2 x 1 ps x exp((t_1ps - deadline) / tau)."""
    if not (tau > 0 and deadline > 0):
        raise MeasureError("window needs a positive tau and deadline")
    return 2e-12 * math.exp((decide_1ps - deadline) / tau)
