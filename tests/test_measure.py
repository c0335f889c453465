"""Known answers for the shared waveform measurements, and failures on bad input."""

import math

import numpy as np
import pytest

from ftpll.measure import (MeasureError, alternation, crossings, last_edge_before, duty, frequency, mean_power, peak_to_peak,
                           phase_errors, read_wrdata, settle_cycles, settle_time, worst_abs)


def square(f, duty_cycle, t_end, dt=1e-12, delay=0.0):
    t = np.arange(0, t_end, dt)
    phase = ((t - delay) * f) % 1.0
    return t, np.where(phase < duty_cycle, 1.0, 0.0)


def test_frequency_of_a_sine_is_exact_not_double_or_half():
    t = np.linspace(0, 10e-9, 20001)
    v = np.sin(2 * np.pi * 4.8e9 * t)
    assert frequency(t, v, 0.0) == pytest.approx(4.8e9, rel=1e-5)


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.2e-9) / 0.1e-9, 0, 1) - np.clip((t - 0.6e-9) / 0.1e-9, 0, 1)
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.25e-9], abs=1e-13)
    assert crossings(t, v, 0.5, "fall") == pytest.approx([0.65e-9], abs=1e-13)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, "both")


def test_duty_of_a_known_square():
    t, v = square(1e9, 0.3, 20e-9, dt=1e-12, delay=0.1e-9)
    v = np.convolve(v, np.ones(5) / 5, mode="same")  # finite edges
    assert duty(t, v, 0.5, 1e-9, 19e-9) == pytest.approx(0.30, abs=0.002)


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 6.6667e-9
    div_late = ref + 20e-12
    div_early = ref - 7e-12
    assert phase_errors(ref, div_late) == pytest.approx(np.full(10, 20e-12), abs=1e-16)
    assert phase_errors(ref, div_early) == pytest.approx(np.full(10, -7e-12), abs=1e-16)


def test_phase_error_refuses_a_missing_edge():
    ref = np.arange(10) * 6.6667e-9
    div = np.delete(ref + 1e-12, 5)
    with pytest.raises(MeasureError):
        phase_errors(ref, div)


def test_settle_counts_the_last_excursion():
    err = [20, 15, 9, 6, 4, -6, 3, -2, 1, 0]
    assert settle_cycles(err, 5) == 6
    assert settle_cycles([1, 2, 3], 5) == 0
    assert settle_cycles([1, 2, 9], 5) == 3


def test_peak_to_peak_and_worst_in_both_orders():
    assert peak_to_peak([1, -2, 3]) == 5
    assert worst_abs([1.0, -4.0, 3.0]) == -4.0
    assert worst_abs([3.0, -4.0, 1.0]) == -4.0
    assert worst_abs([-1.0, 4.0, -3.0]) == 4.0
    with pytest.raises(MeasureError):
        worst_abs([])
    with pytest.raises(MeasureError):
        peak_to_peak([1.0, float("nan")])


def test_mean_power():
    t = np.linspace(0, 1e-6, 1001)
    i = np.where(t < 0.5e-6, 1e-3, 3e-3)
    assert mean_power(t, i, 1.2) == pytest.approx(2.4e-3, rel=1e-2)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 1\n 2e-9 1 0\n")
    data = read_wrdata(good)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(a)"][1] == 0.5


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 0\n 1e-9\n 2e-9 1\n", " time v(a)\n 0 0\n 1e-9 x\n 2e-9 1\n",
                                  " time v(a)\n 0 0\n 2e-9 0.5\n 1e-9 1\n", " time v(a) v(a)\n 0 0 0\n 1 1 1\n 2 2 2\n"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(bad)


def test_read_wrdata_refuses_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


def test_frequency_refuses_too_few_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        frequency(t, np.sin(2 * np.pi * 1e9 * t), 0.0)


def test_amplitude_of_a_known_sine_not_its_peak_to_peak():
    t = np.linspace(0, 5e-9, 50001)
    v = 0.1 + 0.25 * np.sin(2 * np.pi * 4.8e9 * t)
    from ftpll.measure import amplitude
    assert amplitude(t, v) == pytest.approx(0.25, rel=1e-3)


def test_amplitude_refuses_a_flat_line():
    from ftpll.measure import amplitude
    t = np.linspace(0, 5e-9, 1001)
    with pytest.raises(MeasureError):
        amplitude(t, np.zeros_like(t))


# ---- settle_time: when a rising rail comes to stay within a relative band of its final value ----

def _rc_rise(tau=7e-6, t0=2e-6, final=0.5, stop=80e-6, n=80001):
    t = np.linspace(0.0, stop, n)
    v = np.where(t < t0, 0.0, final * (1.0 - np.exp(-(t - t0) / tau)))
    return t, v


def test_settle_time_of_an_rc_rise():
    t, v = _rc_rise()
    ts, final = settle_time(t, v, 0.01, 1e-6)
    assert final == pytest.approx(0.5, rel=1e-4)
    assert ts == pytest.approx(2e-6 + 7e-6 * math.log(100), abs=2e-8)       # 34.2 us
    # a band twice as wide settles one tau times ln 2 earlier
    ts2, _ = settle_time(t, v, 0.02, 1e-6)
    assert ts - ts2 == pytest.approx(7e-6 * math.log(2), abs=2e-8)


def test_settle_time_counts_an_overshoot_and_a_falling_approach():
    t = np.linspace(0.0, 40e-6, 40001)
    ring = 1.0 + 0.05 * np.exp(-t / 3e-6) * np.cos(2 * np.pi * t / 2e-6)    # starts 5% high
    ts, _ = settle_time(t, ring, 0.01, 1e-6)
    assert 3e-6 * math.log(5) - 2e-6 < ts <= 3e-6 * math.log(5)             # last peak above 1.01
    fall = 1.0 + 0.2 * np.exp(-t / 2e-6)                                     # from above
    ts, final = settle_time(t, fall, 0.01, 1e-6)
    assert final == pytest.approx(1.0, rel=1e-5)
    assert ts == pytest.approx(2e-6 * math.log(20), abs=2e-9)


def test_settle_time_refuses_a_rail_still_moving_or_bad_input():
    t, v = _rc_rise(stop=20e-6, n=20001)             # stopped at 2.6 tau: still rising
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, v, 0.01, 1e-6)
    t, v = _rc_rise()
    with pytest.raises(MeasureError):
        settle_time(t, v[:-1], 0.01, 1e-6)
    bad = v.copy()
    bad[100] = math.nan
    with pytest.raises(MeasureError):
        settle_time(t, bad, 0.01, 1e-6)
    with pytest.raises(MeasureError):
        settle_time(t, -v, 0.01, 1e-6)               # no relative band about a negative value
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        settle_time(t[:1], v[:1], 0.01, 1e-6)

def test_alternation_sign_size_and_parity():
    # even edges 2 ps late: periods ending on them 4 ps longer than the others
    edges = np.arange(12) * 6.667e-9 + np.where(np.arange(12) % 2 == 0, 2e-12, 0.0)
    assert alternation(edges, 0) == pytest.approx(4e-12, abs=1e-16)
    assert alternation(edges, 1) == pytest.approx(-4e-12, abs=1e-16)
    assert alternation(edges[1:], 1) == pytest.approx(4e-12, abs=1e-16)
    assert alternation(np.arange(9) * 6.667e-9, 0) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("edges, kind", [([0, 1, 2, 3], 0), ([0, 1, 3, 2, 4], 0),
                                         ([0, 1, 2, float("nan"), 4], 0), ([0, 1, 2, 3, 4], 2)])
def test_alternation_refuses_short_disordered_or_garbled(edges, kind):
    with pytest.raises(MeasureError):
        alternation(edges, kind)


def test_last_edge_before_takes_the_latest_in_its_window():
    edges = [1e-9, 2e-9, 2.9e-9, 3.5e-9]
    assert last_edge_before(edges, 3.0e-9, 1.5e-9) == pytest.approx(2.9e-9)
    assert last_edge_before(edges[::-1], 3.0e-9, 1.5e-9) == pytest.approx(2.9e-9)
    assert last_edge_before(edges, 2.5e-9, 1.0e-9) == pytest.approx(2e-9)
    with pytest.raises(MeasureError):
        last_edge_before(edges, 0.5e-9, 1e-9)          # none before
    with pytest.raises(MeasureError):
        last_edge_before(edges, 5e-9, 1e-9)            # none within the window
    with pytest.raises(MeasureError):
        last_edge_before([1e-9, float("nan")], 2e-9, 1e-9)
