"""Tests of ftpll.bbpd: balance point and regeneration from decisions at known skews."""

import math

import numpy as np
import pytest

from ftpll.bbpd import alternate, flip, regeneration, window
from ftpll.measure import MeasureError

OFFSET, TAU, A = 0.3e-12, 70e-12, 0.6e-9


def latch(phi):
    """A model detector: early = 1 below the offset; decision time of a regenerative latch."""
    return int(phi < OFFSET), A - TAU * math.log(abs(phi - OFFSET) / 1e-12)


SKEWS = np.array([-3, -1.5, -0.75, -0.25, 0.25, 0.75, 1.5, 3]) * 1e-12


def test_alternate():
    assert alternate([3, 1, 2, 4]) == [1, 4, 2, 3]
    assert alternate([5]) == [5]


def test_flip_and_regeneration_recover_the_latch():
    decisions = [(p, latch(p)[0]) for p in SKEWS]
    low, high = flip(decisions)
    assert (low, high) == (0.25e-12, 0.75e-12)
    points = [(p, latch(p)[1]) for p in SKEWS]
    offset, tau, a = regeneration(points, low, high)
    assert offset == pytest.approx(OFFSET, abs=0.01e-12)
    assert tau == pytest.approx(TAU, rel=1e-3)
    assert a == pytest.approx(A, rel=1e-3)
    slow = [(p, A - 2 * TAU * math.log(abs(p - OFFSET) / 1e-12)) for p in SKEWS]
    assert regeneration(slow, low, high)[1] == pytest.approx(2 * TAU, rel=1e-3)


def test_flip_refuses_no_change_and_reversal():
    with pytest.raises(MeasureError, match="did not change"):
        flip([(p, 1) for p in SKEWS])
    with pytest.raises(MeasureError, match="monotonic"):
        flip([(-1e-12, 0), (1e-12, 1)])          # a swapped sense of early
    with pytest.raises(MeasureError):
        flip([(0.0, 2)])


def test_regeneration_refuses_thin_data():
    with pytest.raises(MeasureError, match="four"):
        regeneration([(1e-12, 1e-9)] * 3, 0, 1e-12)
    flat = [(p, 0.5e-9) for p in SKEWS]
    with pytest.raises(MeasureError, match="does not grow"):
        regeneration([(p, A + TAU * math.log(abs(p - OFFSET) / 1e-12)) for p in SKEWS], 0.25e-12, 0.75e-12)
    with pytest.raises(MeasureError):
        regeneration(flat, 1e-12, 1e-12)


def test_window():
    # a decision 0.6 ns for 1 ps, tau 70 ps, capture 3.33 ns later: 2 ps e^-39
    assert window(TAU, A, 3.333e-9) == pytest.approx(2e-12 * math.exp((A - 3.333e-9) / TAU))
    assert window(TAU, A, 3.333e-9) < 1e-27
    with pytest.raises(MeasureError):
        window(0.0, A, 3e-9)
