"""Known answers for the dco bench's own measurements, and failures on bad input."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from dco import (diff_peak, logic_bit, overlap_pct, start_code, swing_err_pct,  # noqa: E402
                 trim_step)
from ftpll.measure import MeasureError  # noqa: E402


def sine(amplitude, f=4.8e9, t_end=3e-9, dt=0.9e-12):
    t = np.arange(0, t_end, dt)
    return t, amplitude * np.sin(2 * np.pi * f * t)


def test_diff_peak_of_a_known_sine_is_its_amplitude_not_peak_to_peak():
    t, d = sine(0.5)
    assert diff_peak(t, d, 0.5e-9, 2.5e-9) == pytest.approx(0.5, rel=2e-3)


def test_diff_peak_follows_a_growing_swing():
    t, d = sine(1.0)
    d = d * np.where(t < 1.5e-9, 0.3, 0.6)
    assert diff_peak(t, d, 0.2e-9, 1.4e-9) == pytest.approx(0.3, rel=2e-3)
    assert diff_peak(t, d, 1.7e-9, 2.9e-9) == pytest.approx(0.6, rel=2e-3)


def test_diff_peak_refuses_a_flat_or_short_signal():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasureError):
        diff_peak(t, np.zeros_like(t), 0, 3e-9)
    ts, ds = sine(0.5)
    with pytest.raises(MeasureError):
        diff_peak(ts, ds, 1e-9, 1.3e-9)          # fewer than two whole cycles


def test_overlap_of_known_bands():
    # band steps 20 MHz, fine range 50 MHz: overlap (50 - 20) / 20 = 150 %
    f_lo = 4.4e9 + 20e6 * np.arange(4)
    f_hi = f_lo + 50e6
    assert overlap_pct(f_lo, f_hi) == pytest.approx(150.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    f_lo = np.array([4.40e9, 4.42e9, 4.45e9, 4.47e9])       # steps 20, 30, 20 MHz
    f_hi = f_lo + 45e6
    worst = (45 - 30) / 30 * 100                           # the 30 MHz step
    assert overlap_pct(f_lo, f_hi) == pytest.approx(worst)
    # the wide step first instead of in the middle
    f_lo2 = np.array([4.40e9, 4.43e9, 4.45e9, 4.47e9])
    assert overlap_pct(f_lo2, f_lo2 + 45e6) == pytest.approx(worst)


def test_overlap_can_be_negative_and_refuses_a_non_monotonic_band():
    f_lo = np.array([4.40e9, 4.42e9])
    assert overlap_pct(f_lo, f_lo + 10e6) == pytest.approx(-50.0)   # a gap of half a step
    with pytest.raises(MeasureError):
        overlap_pct(np.array([4.42e9, 4.40e9]), np.array([4.47e9, 4.45e9]))
    with pytest.raises(MeasureError):
        overlap_pct([4.4e9, 4.42e9], [4.45e9])
    with pytest.raises(MeasureError):
        overlap_pct([4.4e9, float("nan")], [4.45e9, 4.47e9])


def test_swing_error_is_the_worst_in_both_orders():
    assert swing_err_pct([0.49, 0.53, 0.50], 0.5) == pytest.approx(6.0)
    assert swing_err_pct([0.53, 0.49, 0.50], 0.5) == pytest.approx(6.0)
    assert swing_err_pct([0.46, 0.52], 0.5) == pytest.approx(8.0)     # a low worst counts too
    with pytest.raises(MeasureError):
        swing_err_pct([], 0.5)


def test_logic_bit_reads_levels_and_refuses_the_middle():
    assert logic_bit(0.98, 1.0) == 1
    assert logic_bit(0.02, 1.0) == 0
    with pytest.raises(MeasureError):
        logic_bit(0.5, 1.0)
    with pytest.raises(MeasureError):
        logic_bit(float("nan"), 1.0)


def test_trim_rule_direction():
    assert trim_step(0, 0) == +1      # below vsw_lo: more tail current
    assert trim_step(1, 1) == -1      # above vsw_hi: less
    assert trim_step(0, 1) == 0       # above vsw_lo: no step from this side
    assert trim_step(1, 0) == 0       # below vsw_hi: no step from this side
    with pytest.raises(MeasureError):
        trim_step(2, 0)


def test_start_code_scales_the_current():
    # code 10 is 0.1125 x 14.44 mA; half the target swing there asks for twice the current
    assert start_code(10, 0.25, 0.5) == 24
    assert start_code(20, 0.5, 0.5) == 20
    assert start_code(20, 1.0, 0.5) == round(12.22 - 4.44)
    assert start_code(30, 0.1, 0.5) == 31                            # clipped to the range
    with pytest.raises(MeasureError):
        start_code(20, 0.0, 0.5)
