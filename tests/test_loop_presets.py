"""The loop bench's presets: band and fine choice, tail, and the reference's phase step."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ftpll.measure import MeasureError

spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

F = 4.8e9


def test_choose_band_keeps_a_band_that_holds_the_target():
    # 4.77-4.834 GHz: 4.8 GHz at 47% of the range
    band, fine, lsb, low = loop.choose_band(32, 4.770e9, 4.834e9, F)
    assert band == 32
    assert fine == round(255 * 30e6 / 64e6)
    assert lsb == pytest.approx(64e6 / 255)
    assert low == 4.770e9


def test_choose_band_moves_by_the_nominal_step_both_ways():
    # target 90% up the range: the range's middle is 4.768 GHz, 32 MHz below: two bands up
    band, fine, lsb, low = loop.choose_band(32, 4.7424e9, 4.8064e9, F, band_step=16e6)
    assert band == 34
    assert low == pytest.approx(4.7424e9 + 32e6)
    assert lsb == pytest.approx(64e6 / 255 * (F / 4.7744e9) ** 3)
    assert fine == round((F - low) / lsb)
    # and down: the middle 36 MHz above the target
    band, _, lsb_down, _ = loop.choose_band(32, 4.804e9, 4.868e9, F, band_step=18e6)
    assert band == 30
    assert lsb_down < 64e6 / 255          # a slower band has a smaller LSB (f^3)


def test_choose_band_stays_in_the_code_range():
    band, _, _, _ = loop.choose_band(60, 4.0e9, 4.064e9, F, band_step=18e6)
    assert band == 63
    band, _, _, _ = loop.choose_band(3, 5.5e9, 5.564e9, F, band_step=18e6)
    assert band == 0
    with pytest.raises(MeasureError):
        loop.choose_band(32, 4.83e9, 4.77e9, F)


def test_next_band_from_two_measured_bands():
    # band 32 at 4.70 GHz (fine 0), band 40 at 4.84 GHz: 17.5 MHz a band; the target's middle is
    # then band 38 (4.805 - 32 MHz of half range ... )
    lsb = 0.25e6
    band, fine, step, low = loop.next_band(32, 4.70e9, 40, 4.84e9, lsb, F)
    assert step == pytest.approx(17.5e6)
    middle_40 = 4.84e9 + 127.5 * lsb
    assert band == 40 + round((F - middle_40) / step)
    assert low == pytest.approx(4.84e9 + (band - 40) * step)
    assert fine == round((F - low) / lsb)
    # the same two bands in the other order give the same answer
    assert loop.next_band(40, 4.84e9, 32, 4.70e9, lsb, F)[2] == pytest.approx(17.5e6)
    with pytest.raises(MeasureError):
        loop.next_band(32, 4.84e9, 40, 4.70e9, lsb, F)     # higher band slower: wrong sign
    with pytest.raises(MeasureError):
        loop.next_band(32, 4.70e9, 32, 4.71e9, lsb, F)


def test_tail_for_swing_scales_the_current_above_the_pairs_threshold():
    # code 20: 0.5 + 20 x 0.1125 = 2.75 mA, 1.75 mA above I_ON; half the target swing wants 3.5 mA
    # above it, 4.5 mA in all -> clipped at 31
    assert loop.I_ON == pytest.approx(1.0e-3)
    assert loop.tail_for_swing(20, 0.25, 0.50) == 31
    # swing 10% high at code 20: 1.75 / 1.1 + 1 = 2.59 mA -> code 18.6 -> 19
    assert loop.tail_for_swing(20, 0.55, 0.50) == 19
    assert loop.tail_for_swing(20, 0.50, 0.50) == 20
    # the slow corner's 0.285 V at code 16: 1.3 x 0.5 / 0.285 + 1 = 3.28 mA -> code 24.7 -> 25
    # (a current proportional to the swing, with no threshold, would give 31)
    assert loop.tail_for_swing(16, 0.285, 0.50) == 25
    # 10% low at code 20: code 21.5 -> 22, and 10% high the other way
    assert loop.tail_for_swing(20, 0.45, 0.50) == 22
    with pytest.raises(MeasureError):
        loop.tail_for_swing(20, 0.0, 0.50)


def test_reference_corners_and_the_step_mask():
    corners = loop.reference_corners(1.2, loop.edge(12))
    times = [t for t, _ in corners]
    assert times == sorted(times)
    assert corners[0] == (0.0, 0.6)                      # mid-rail until the first edge
    rises = [t for (t, v), (_, before) in zip(corners[1:], corners[:-1]) if v == 1.2 and before != 1.2]
    assert rises[0] == pytest.approx(loop.RESET_EDGES[0] + 50e-12)
    assert rises[2] == pytest.approx(loop.HOLD_EDGE + 50e-12)
    assert rises[3] - rises[2] == pytest.approx(loop.T_REF)
    mask = loop.step_mask(corners, 10)
    for (t, _), m in zip(corners, mask):
        if t < loop.edge(9) + loop.T_REF / 2 - 1e-13:
            assert m == 0.0
        elif t < loop.edge(10) - 1e-13:
            assert m == 0.5                              # the last falling edge before the release
        else:
            assert m == 1.0
    assert mask.count(0.5) == 2                          # both corners of that falling edge


def test_dco_frequency_uses_the_differential_tank():
    t = np.linspace(0, 10e-9, 40001)
    a = 0.25 * np.sin(2 * np.pi * 4.8e9 * t)
    data = {"time": t, "v(ta)": a, "v(tb)": -a}
    assert loop.dco_frequency(data, 1e-9, 9e-9) == pytest.approx(4.8e9, rel=1e-5)
