"""Tests of ftpll.release: the divider's first edge after its reset, by bisection."""

import pytest

from ftpll.measure import MeasureError
from ftpll.release import narrow, release_delay, same_edge

PERIOD = 416.7e-12


def first_edge(release, threshold=123e-12, delay=6.5e-9):
    """A c2 edge every PERIOD from 0 takes a release that came threshold before it; the first
    divider edge follows that c2 edge by delay."""
    n = 0
    while n * PERIOD - threshold < release:
        n += 1
    return n * PERIOD + delay


def bisect(lo, steps, threshold):
    bracket = (lo, first_edge(lo, threshold), lo + PERIOD, first_edge(lo + PERIOD, threshold))
    for _ in range(steps):
        mid = 0.5 * (bracket[0] + bracket[2])
        bracket = narrow(bracket, mid, first_edge(mid, threshold), PERIOD)
    return bracket


@pytest.mark.parametrize("threshold", [123e-12, 300e-12])
def test_bisection_finds_least_delay_and_span(threshold):
    lo = 2e-9
    bracket = bisect(lo, 6, threshold)
    least, span, resolution = release_delay(bracket, PERIOD)
    # the least delay: release just before a c2 edge's threshold
    true_least = 6.5e-9 + threshold
    assert abs(least - true_least) <= resolution + 1e-15
    assert resolution == pytest.approx(PERIOD / 2 ** 7)
    assert span == pytest.approx(PERIOD)


def test_same_edge_and_garble():
    assert same_edge(1e-9, 1e-9 + 10e-12, PERIOD)
    assert not same_edge(1e-9, 1e-9 + PERIOD, PERIOD)
    assert not same_edge(1e-9 + PERIOD, 1e-9, PERIOD)
    with pytest.raises(MeasureError):
        same_edge(1e-9, 1e-9 + 0.6 * PERIOD, PERIOD)     # neither: no resampled release
    with pytest.raises(MeasureError):
        narrow((1e-9, 7e-9, 2e-9, 7e-9), 1.5e-9, 7e-9, PERIOD)   # no threshold inside
    with pytest.raises(MeasureError):
        narrow((1e-9, 7e-9, 2e-9, 7e-9 + PERIOD), 3e-9, 7e-9, PERIOD)   # outside the bracket
    with pytest.raises(MeasureError):
        release_delay((1e-9, 7e-9 + PERIOD, 2e-9, 7e-9), PERIOD)  # later release, earlier edge
