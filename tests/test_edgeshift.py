"""Tests of ftpll.edgeshift: the shift of a sine's crossings after a known phase step."""

import math

import numpy as np
import pytest

from ftpll.edgeshift import edge_shifts, level, step
from ftpll.measure import MeasureError, crossings

F0 = 4.8e9


def sine_edges(jumps, t_end=6e-9, dt=0.5e-12):
    """Rising zero crossings of sin(2 pi F0 t - phi(t)), phi stepping by each (time, seconds of
    delay) in jumps: a positive delay makes every later crossing come that much later."""
    t = np.arange(0, t_end, dt)
    delay = np.zeros_like(t)
    for when, amount in jumps:
        delay += np.where(t >= when, amount, 0.0)
    return crossings(t, np.sin(2 * math.pi * F0 * (t - delay)), 0.0, "rise")


def test_known_step_and_sign():
    base = sine_edges([])
    run = sine_edges([(2.0e-9, 0.10e-12), (4.0e-9, -0.25e-12)])
    times, shift = edge_shifts(base, run, 5e-12)
    first, noise = step(times, shift, (0.5e-9, 1.9e-9), (2.2e-9, 3.9e-9))
    assert first == pytest.approx(0.10e-12, abs=2e-15)          # later edges: positive
    assert noise < 5e-15
    second, _ = step(times, shift, (2.2e-9, 3.9e-9), (4.2e-9, 5.9e-9))
    assert second == pytest.approx(-0.25e-12, abs=2e-15)       # a factor 2 or a sign would miss
    assert level(times, shift, 0.2e-9, 1.9e-9)[0] == pytest.approx(0.0, abs=1e-18)


def test_swapped_runs_swap_the_sign():
    base = sine_edges([])
    run = sine_edges([(2.0e-9, 0.10e-12)])
    t1, s1 = edge_shifts(base, run, 5e-12)
    t2, s2 = edge_shifts(run, base, 5e-12)
    a, _ = step(t1, s1, (0.5e-9, 1.9e-9), (2.2e-9, 3.9e-9))
    b, _ = step(t2, s2, (0.5e-9, 1.9e-9), (2.2e-9, 3.9e-9))
    assert a == pytest.approx(-b, rel=1e-6)


def test_lost_edge_fails():
    base = sine_edges([])
    run = np.delete(base, 7)                    # one edge missing: the pairing slips a period
    with pytest.raises(MeasureError, match="lost or added"):
        edge_shifts(base, run, 5e-12)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        edge_shifts([], [1e-9, 2e-9], 1e-12)
    with pytest.raises(MeasureError):
        edge_shifts([2e-9, 1e-9], [1e-9, 2e-9], 1e-12)
    with pytest.raises(MeasureError):
        edge_shifts([1e-9, float("nan")], [1e-9, 2e-9], 1e-12)
    times = np.array([1e-9, 2e-9])
    with pytest.raises(MeasureError, match="edges in"):
        level(times, np.zeros(2), 0.5e-9, 2.5e-9)           # fewer than 3 edges in the stretch
    with pytest.raises(MeasureError):
        level(times, np.zeros(3), 0.5e-9, 2.5e-9)
