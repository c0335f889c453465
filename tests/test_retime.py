"""Known answers for the retimer's timing measurements, and failures on bad input."""

import numpy as np
import pytest

from ftpll.measure import MeasureError
from ftpll.retime import (count_before, divided_frequency, gate_margins, logic_edges, pulses,
                          rise_time, sampling_margins, sensitivity, trace_back, window_figures,
                          wrapped_difference)

T = 833e-12


def test_sampling_margins_known_answer():
    clock = np.arange(10) * T
    data = np.array([2 * T + 300e-12, 5 * T + 500e-12])
    hold, setup, judged = sampling_margins(clock, data)
    assert judged == 2
    assert hold == pytest.approx(300 / 833, rel=1e-9)
    assert setup == pytest.approx(333 / 833, rel=1e-9)


def test_sampling_margins_pick_the_worst_in_both_orders():
    clock = np.arange(10) * T
    one = [2 * T + 200e-12, 5 * T + 600e-12]
    hold, setup, _ = sampling_margins(clock, one)
    hold_r, setup_r, _ = sampling_margins(clock, one[::-1])
    assert (hold, setup) == (hold_r, setup_r)
    assert hold == pytest.approx(200 / 833) and setup == pytest.approx(233 / 833)


def test_sampling_margins_swapped_arguments_are_not_the_same():
    # data right after a clock edge has little hold, a lot of setup: a swap of the two shows
    clock = np.arange(10) * T
    hold, setup, _ = sampling_margins(clock, [3 * T + 50e-12])
    assert hold == pytest.approx(50 / 833) and setup == pytest.approx(783 / 833)


def test_sampling_margins_factor_two_in_the_period_shows():
    clock = np.arange(10) * 2 * T
    hold, _, _ = sampling_margins(clock, [4 * T + 300e-12])
    assert hold == pytest.approx(300 / (2 * 833))


def test_sampling_margins_refuse_missing_input():
    with pytest.raises(MeasureError):
        sampling_margins([1e-9], [1.5e-9])
    with pytest.raises(MeasureError):
        sampling_margins(np.arange(5) * T, [10 * T])          # nothing between clock edges
    with pytest.raises(MeasureError):
        sampling_margins(np.array([0, T, 3 * T, 4 * T]), [2.5 * T])   # a clock edge is missing


def test_gate_margins_known_answer_and_refusal():
    rise = np.arange(6) * T
    fall = rise + 400e-12
    after, before, judged = gate_margins(rise, fall, [2 * T + 550e-12, 4 * T + 700e-12])
    assert judged == 2
    assert after == pytest.approx(150e-12)
    assert before == pytest.approx(133e-12)
    with pytest.raises(MeasureError):
        gate_margins(rise, fall, [3 * T + 100e-12])     # inside a high phase


def test_window_width_runts_and_swapped_edges():
    rise = np.array([1e-9, 7.6667e-9, 9.5e-9])
    fall = np.array([2.6667e-9, 9.3333e-9, 9.7e-9])
    width, spread, runts = window_figures(rise, fall, 1.6667e-9)
    assert runts == 1
    assert width == pytest.approx(1.6667e-9, rel=1e-4)
    assert spread == pytest.approx(0.1e-12, abs=0.01e-12)
    # falls taken for rises: the low time (5 ns), three times the window, not its width
    width_swapped, _, _ = window_figures(fall[:2], rise[1:], 1.6667e-9)
    assert width_swapped == pytest.approx(5e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        pulses([1e-9, 2e-9], [3e-9])          # two rises, no fall between
    with pytest.raises(MeasureError):
        window_figures([], [], 1.6667e-9)


def test_pulses_skip_a_leading_fall():
    assert pulses([2e-9], [1e-9, 3e-9]) == [(2e-9, pytest.approx(1e-9))]


def test_sensitivity_sign_and_wrap():
    # delay 300 ps at -10 mV, 280 ps at +10 mV: -1 ps/mV
    assert sensitivity(300e-12, 280e-12, 0.01) == pytest.approx(-1e-12 / 1e-3)
    assert sensitivity(280e-12, 300e-12, 0.01) == pytest.approx(+1e-12 / 1e-3)
    # the high run's edge one input period (208 ps) later: folded back
    assert sensitivity(300e-12, 280e-12 + 208.33e-12, 0.01, period=208.33e-12) == pytest.approx(-1e-9, rel=1e-6)
    assert wrapped_difference(10e-12, 0.0, 208e-12) == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        sensitivity(1, 2, 0)


def test_trace_back_and_count():
    q1 = np.array([1.0e-9, 1.8e-9])
    c2 = np.array([0.4e-9, 0.85e-9, 1.25e-9, 1.65e-9])
    chain = trace_back(2.0e-9, [q1, c2], [0.5e-9, 0.4e-9])
    assert chain == pytest.approx([2.0e-9, 1.8e-9, 1.65e-9])
    with pytest.raises(MeasureError):
        trace_back(2.0e-9, [q1, c2], [0.1e-9, 0.4e-9])
    assert count_before(c2, 1.5e-9, 0.5e-9) == 2
    with pytest.raises(MeasureError):
        count_before(c2, 0.3e-9, 0.5e-9)


def test_logic_edges_mask_and_order():
    # a: high 1-5 ns; b: high 0-2 and 3-4 ns (masked by a's low phase at 0-1 ns only)
    a = (False, [1e-9], [5e-9])
    b = (True, [3e-9], [2e-9, 4e-9])
    both = logic_edges([a, b], lambda x: x[0] and x[1])
    assert both == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9])
    either = logic_edges([a, b], lambda x: x[0] or x[1])
    assert either == pytest.approx([5e-9])
    # the same signals listed in the other order give the same changes
    assert logic_edges([b, a], lambda x: x[0] and x[1]) == pytest.approx(both)
    with pytest.raises(MeasureError):
        logic_edges([(True, [1e-9], [])], lambda x: x[0])      # rises while already high


def test_rise_time_known_ramp_and_refusals():
    t = np.linspace(0, 1e-9, 10001)
    v = np.clip((t - 0.3e-9) / 50e-12, 0, 1)          # 0 to 1 in 50 ps from 0.3 ns
    assert rise_time(t, v, 0.2, 0.8, 0) == pytest.approx(30e-12, abs=0.2e-12)
    assert rise_time(t, v, 0.1, 0.9, 0) == pytest.approx(40e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        rise_time(t, v, 0.8, 0.2, 0)                  # levels swapped
    with pytest.raises(MeasureError):
        rise_time(t, v, 0.2, 0.8, 0.5e-9)             # no edge after
    with pytest.raises(MeasureError):
        rise_time(t, 0.5 * v, 0.2, 0.8, 0)            # never reaches 0.8


def test_divided_frequency_divide_by_32_not_16():
    f_in = 4.8e9
    rises = 1e-9 + np.arange(4) * 32 / f_in
    assert divided_frequency(rises, f_in, 32) == pytest.approx(150e6)
    with pytest.raises(MeasureError):
        divided_frequency(rises, f_in, 16)
    with pytest.raises(MeasureError):
        divided_frequency(np.delete(rises, 2), f_in, 32)   # a missing edge: one period doubles
    with pytest.raises(MeasureError):
        divided_frequency(rises[:1], f_in, 32)
