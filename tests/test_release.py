"""Tests of ftpll.release: the divider's first edge after its reset, by bisection."""

import numpy as np
import pytest

from ftpll.measure import MeasureError
from ftpll.release import divider_edge, narrow, release_delay, release_edges, same_edge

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


def test_divider_edge_from_the_first_stage():
    # the whole run's first stage rose at 1.3 ns and its divider edge came at 7.7 ns
    assert divider_edge(1.3e-9, 7.7e-9, 1.3e-9 + 5e-12, PERIOD) == pytest.approx(7.7e-9)
    assert divider_edge(1.3e-9, 7.7e-9, 1.3e-9 + PERIOD, PERIOD) == pytest.approx(7.7e-9 + PERIOD)
    with pytest.raises(MeasureError):
        divider_edge(1.3e-9, 7.7e-9, 1.3e-9 + 0.6 * PERIOD, PERIOD)   # neither edge: garbled
    with pytest.raises(MeasureError):
        divider_edge(1.3e-9, 7.7e-9, 1.3e-9 - PERIOD, PERIOD)         # a period early


def ramp(t, when, low, high, width=40e-12):
    """A level from low to high, its ramp centred on when."""
    return low + (high - low) * np.clip((t - when) / width + 0.5, 0, 1)


def release_waves(release=1.0e-9, stage=1.25e-9, first=7.5e-9):
    t = np.arange(0, 9e-9, 1e-12)
    div_rst = ramp(t, release, 1.2, 0.0)
    q1 = ramp(t, stage, 0.0, 1.0) if stage is not None else np.zeros_like(t)
    div_clk = ramp(t, first, 0.0, 1.0) if first is not None else np.zeros_like(t)
    return t, div_rst, q1, div_clk


def test_release_edges_known_answer():
    t, div_rst, q1, div_clk = release_waves()
    rel, stage, first = release_edges(t, div_rst, q1, 0.6, 0.5, div_clk)
    assert rel == pytest.approx(1.0e-9, abs=1e-12)
    assert stage == pytest.approx(1.25e-9, abs=1e-12)
    assert first == pytest.approx(7.5e-9, abs=1e-12)
    # the first stage alone
    assert release_edges(t, div_rst, q1, 0.6, 0.5)[1:] == (pytest.approx(1.25e-9, abs=1e-12), None)


def test_release_edges_refuse_a_bad_run():
    t, div_rst, q1, div_clk = release_waves()
    with pytest.raises(MeasureError, match="fell 0 times"):
        release_edges(t, np.full_like(t, 1.2), q1, 0.6, 0.5, div_clk)           # never released
    step = [ramp(t, when, 0.0, 1.0) for when in (1e-9, 3e-9, 4e-9)]
    twice = 1.2 * (1 - step[0] + step[1] - step[2])                            # released, reset, released
    with pytest.raises(MeasureError, match="fell 2 times"):
        release_edges(t, twice, q1, 0.6, 0.5, div_clk)
    with pytest.raises(MeasureError, match="first stage did not rise"):
        release_edges(*release_waves(stage=None)[:3], 0.6, 0.5)
    with pytest.raises(MeasureError, match="div_clk did not rise"):
        release_edges(*release_waves(first=None)[:3], 0.6, 0.5, release_waves(first=None)[3])
    with pytest.raises(MeasureError, match="high under reset"):
        release_edges(*release_waves(stage=0.5e-9)[:3], 0.6, 0.5)                # q1 up before it
    with pytest.raises(MeasureError):
        release_edges(t, div_rst, q1[:-5], 0.6, 0.5)                           # garbled: lengths
