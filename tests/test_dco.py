"""Known answers for the dco bench's own measurements, and failures on bad input."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from dco import (PAIRS, code_for, cycle_mean, diff_peak, edge_err_pct, flip_swing,  # noqa: E402
                 logic_bit, next_aims, offset_bounds, overlap_pct, pair_overlaps, spare_pct, start_code,
                 swing_err_pct, tail_units, tank_frequency, trim_move, trim_step)
from ftpll.measure import MeasureError  # noqa: E402


def sine(amplitude, f=4.8e9, t_end=3e-9, dt=0.9e-12, phase=0.0):
    t = np.arange(0, t_end, dt)
    return t, amplitude * np.sin(2 * np.pi * f * t + phase)


def test_diff_peak_of_a_known_sine_is_its_amplitude_not_peak_to_peak():
    t, d = sine(0.5)
    assert diff_peak(t, d, 0.5e-9, 2.5e-9) == pytest.approx(0.5, rel=2e-4)


def test_diff_peak_of_a_coarse_uneven_sampling_is_not_read_low():
    # 25 points a cycle at 4.8 GHz with uneven steps and any phase: the plain sample maximum
    # reads up to 0.8% low; the parabola through the top samples must not
    rng = np.random.default_rng(7)
    for phase in (0.0, 0.3, 1.1):
        dt = 1 / 4.8e9 / 25 * rng.uniform(0.7, 1.3, 2000)
        t = np.cumsum(dt)
        d = 0.5 * np.sin(2 * np.pi * 4.8e9 * t + phase)
        assert diff_peak(t, d, 1e-9, 5e-9) == pytest.approx(0.5, rel=5e-4)


def test_diff_peak_follows_a_growing_swing():
    t, d = sine(1.0)
    d = d * np.where(t < 1.5e-9, 0.3, 0.6)
    assert diff_peak(t, d, 0.2e-9, 1.4e-9) == pytest.approx(0.3, rel=2e-4)
    assert diff_peak(t, d, 1.7e-9, 2.9e-9) == pytest.approx(0.6, rel=2e-4)


def test_diff_peak_refuses_a_flat_or_short_signal():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasureError):
        diff_peak(t, np.zeros_like(t), 0, 3e-9)
    ts, ds = sine(0.5)
    with pytest.raises(MeasureError):
        diff_peak(ts, ds, 1e-9, 1.3e-9)          # fewer than two whole cycles


def test_cycle_mean_of_a_supply_current_over_whole_cycles():
    t, d = sine(0.5)
    current = 2e-3 + 0.5e-3 * np.sin(2 * np.pi * 9.6e9 * t)   # 2 mA with a ripple at 2f
    assert cycle_mean(t, d, current, 0.3e-9, 2.9e-9) == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        cycle_mean(t, d, current, 1.0e-9, 1.15e-9)             # no whole cycle in the window


def test_overlap_of_known_bands():
    # band steps 20 MHz, fine range 50 MHz: overlap (50 - 20) / 20 = 150 %
    f_lo = 4.4e9 + 20e6 * np.arange(4)
    f_hi = f_lo + 50e6
    assert overlap_pct(f_lo, f_hi) == pytest.approx(150.0)
    assert pair_overlaps(f_lo, f_hi) == pytest.approx([150.0] * 3)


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


def test_edge_error_takes_the_worst_edge_with_the_offset_budget():
    # window 0.47-0.535 V about a 0.5 V target: the hi side is worse, 7% + 3% = 10%
    assert edge_err_pct([0.535], [0.47], 0.5, 3.0) == pytest.approx(10.0)
    # the worst edge over bands, in both orders, and on the low side
    assert edge_err_pct([0.52, 0.53], [0.46, 0.48], 0.5, 3.0) == pytest.approx(11.0)
    assert edge_err_pct([0.53, 0.52], [0.48, 0.46], 0.5, 3.0) == pytest.approx(11.0)
    assert edge_err_pct([0.53], [0.47], 0.5, 0.0) == pytest.approx(6.0)      # the budget adds, once
    with pytest.raises(MeasureError):
        edge_err_pct([0.47], [0.53], 0.5, 3.0)        # edges swapped: no window
    with pytest.raises(MeasureError):
        edge_err_pct([], [0.47], 0.5, 3.0)
    with pytest.raises(MeasureError):
        edge_err_pct([float("nan")], [0.47], 0.5, 3.0)


def test_logic_bit_reads_levels_and_refuses_the_middle():
    assert logic_bit(0.98, 1.0) == 1
    assert logic_bit(0.02, 1.0) == 0
    with pytest.raises(MeasureError):
        logic_bit(0.5, 1.0)
    with pytest.raises(MeasureError):
        logic_bit(float("nan"), 1.0)
    # where the caller allows an open decision, the middle reads None and the levels still read
    assert logic_bit(0.5, 1.0, open_ok=True) is None
    assert logic_bit(0.98, 1.0, open_ok=True) == 1 and logic_bit(0.02, 1.0, open_ok=True) == 0
    with pytest.raises(MeasureError):
        logic_bit(float("nan"), 1.0, open_ok=True)


def test_next_aims_bracket_zero_then_the_middle():
    # wide bounds: either side of zero
    assert next_aims(-0.02, 0.02, 1e-3) == pytest.approx((1e-3, -1e-3))
    # bounds all above zero: the pair moves up to stay inside them
    assert next_aims(0.002, 0.02, 1e-3) == pytest.approx((4e-3, 2e-3))
    # narrow bounds: about their middle; a doubled spread after an undecided input steps wider
    assert next_aims(-1e-3, 4e-3, 1e-3) == pytest.approx((2.5e-3, 0.5e-3))
    assert next_aims(-0.02, 0.02, 2e-3) == pytest.approx((2e-3, -2e-3))
    # bracketed to within 2.5 spreads: nothing more to run
    assert next_aims(-1e-3, 1e-3, 1e-3) is None
    with pytest.raises(MeasureError):
        next_aims(1e-3, -1e-3, 1e-3)


def test_trim_rule_direction():
    assert trim_step(0, 0) == +1      # below vsw_lo: more tail current
    assert trim_step(1, 1) == -1      # above vsw_hi: less
    assert trim_step(0, 1) == 0       # above vsw_lo: no step from this side
    assert trim_step(1, 0) == 0       # below vsw_hi: no step from this side
    with pytest.raises(MeasureError):
        trim_step(2, 0)


def test_trim_move_from_both_sides():
    assert trim_move(0, 1) == 0       # below vsw_hi, above vsw_lo: inside
    assert trim_move(1, 1) == -1      # above vsw_hi
    assert trim_move(0, 0) == +1      # below vsw_lo
    with pytest.raises(MeasureError):
        trim_move(1, 0)               # above the top and below the bottom at once


def test_tail_law_of_the_two_segment_dac():
    assert [tail_units(c) for c in (0, 1, 15, 16, 17, 31)] == [108, 117, 243, 252, 273, 567]
    steps = np.array([tail_units(c + 1) / tail_units(c) - 1 for c in range(31)])
    assert np.all(steps > 0) and steps.max() == pytest.approx(1 / 12)
    for bad in (-1, 32, 3.0):
        with pytest.raises(MeasureError):
            tail_units(bad)


def test_start_code_scales_the_current():
    # code 4 is 144 fingers; half the target swing there asks for 288: code 18 (294) is nearest
    assert start_code(4, 0.25, 0.5) == 18
    assert start_code(20, 0.5, 0.5) == 20
    assert start_code(20, 1.0, 0.5) == code_for(tail_units(20) / 2)
    assert start_code(30, 0.1, 0.5) == 31                             # clipped to the range
    assert code_for(1.0) == 0
    with pytest.raises(MeasureError):
        start_code(20, 0.0, 0.5)


def test_spare_current():
    assert spare_pct(3.0e-3, 5.0e-3) == pytest.approx(40.0)
    assert spare_pct(5.0e-3, 4.0e-3) == pytest.approx(-25.0)           # short of current: negative
    with pytest.raises(MeasureError):
        spare_pct(3.0e-3, 0.0)


def test_offset_bounds_in_either_order():
    diffs, bits = [-2e-3, 1e-3, -0.5e-3, 3e-3], [0, 1, 0, 1]
    assert offset_bounds(diffs, bits) == pytest.approx((-0.5e-3, 1e-3))
    assert offset_bounds(diffs[::-1], bits[::-1]) == pytest.approx((-0.5e-3, 1e-3))
    assert offset_bounds([2e-3], [0]) == (2e-3, math.inf)
    with pytest.raises(MeasureError):
        offset_bounds([-1e-3, 1e-3], [1, 0])      # a 1 below a 0: no offset fits


def test_flip_swing_direction():
    # hold 4 mV below the reference, offset 0, hold moves 0.4 V per V of swing: flips 10 mV higher
    assert flip_swing(0.50, 0.200, 0.204, 0.0, 0.4) == pytest.approx(0.510)
    assert flip_swing(0.50, 0.204, 0.200, 0.0, 0.4) == pytest.approx(0.490)
    assert flip_swing(0.50, 0.200, 0.200, 1e-3, 0.4) == pytest.approx(0.5025)
    with pytest.raises(MeasureError):
        flip_swing(0.50, 0.2, 0.2, 0.0, 0.0)


def test_tank_frequency_from_crossings_both_ways():
    t, d = sine(0.5, f=4.2e9, t_end=1.2e-9)
    assert tank_frequency(t, d, 0.5e-9, 1.1e-9) == pytest.approx(4.2e9, rel=2e-5)
    t, d = sine(0.5, f=5.5e9, t_end=1.2e-9, phase=1.0)
    assert tank_frequency(t, d, 0.5e-9, 1.1e-9) == pytest.approx(5.5e9, rel=2e-5)
    # an offset moves the crossings each way apart; same-direction spans keep it exact
    assert tank_frequency(t, d + 0.2, 0.5e-9, 1.1e-9) == pytest.approx(5.5e9, rel=2e-5)
    with pytest.raises(MeasureError):
        tank_frequency(t, d, 0.5e-9, 0.7e-9)             # too few crossings


def test_the_pairs_are_bottom_steps_of_bit_0_and_top_carries():
    # 47 -> 48 carries into bit 4 and 59 -> 60 into bit 2, each at its highest place
    assert PAIRS == (0, 47, 59)
    for k, bit in ((47, 4), (59, 2)):
        assert k ^ (k + 1) == 2 ** (bit + 1) - 1 and k + 2 ** (bit + 1) > 63
