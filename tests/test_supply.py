"""Tests of ftpll.supply: a tone's amplitude, a driver's delays."""

import math

import numpy as np
import pytest

from ftpll.measure import MeasureError
from ftpll.supply import driver_delays, tone

F = 150e6


def test_tone_amplitude_of_one_harmonic():
    t = np.linspace(0, 40e-9, 40001)
    x = 3e-3 + 2e-6 * np.sin(2 * math.pi * F * t + 0.3) + 5e-6 * np.sin(2 * math.pi * F / 2 * t) \
        + 7e-6 * np.cos(2 * math.pi * 2 * F * t)
    # over two whole periods of f/2 (four of f) the other tones drop out
    assert tone(t, x, F, 5e-9, 4) == pytest.approx(2e-6, rel=2e-3)
    assert tone(t, x, F / 2, 5e-9, 2) == pytest.approx(5e-6, rel=2e-3)
    assert tone(t, x, 2 * F, 5e-9, 8) == pytest.approx(7e-6, rel=2e-3)
    # a pulse train at f: its fundamental is 2 A/pi sin(pi duty) for amplitude A
    pulses = np.where((t * F) % 1 < 0.25, 1e-3, 0.0)
    assert tone(t, pulses, F, 0.0, 4) == pytest.approx(2e-3 / math.pi * math.sin(math.pi / 4), rel=5e-3)


def test_tone_detrend_takes_off_a_drift_only():
    t = np.linspace(0, 40e-9, 40001)
    x = 2e-6 * np.sin(2 * math.pi * F * t) + 1e-4 * t / 40e-9      # 100 uA of drift over the run
    drifting = tone(t, x, F, 5e-9, 2)
    assert abs(drifting - 2e-6) > 1e-6                                # leaks without detrend
    assert tone(t, x, F, 5e-9, 2, detrend=True) == pytest.approx(2e-6, rel=3e-3)
    # a pure sine is left as it is
    assert tone(t, x - 1e-4 * t / 40e-9, F, 5e-9, 2, detrend=True) == pytest.approx(2e-6, rel=3e-3)


def test_tone_refuses_short_or_garbled_input():
    t = np.linspace(0, 10e-9, 1001)
    x = np.sin(2 * math.pi * F * t)
    with pytest.raises(MeasureError):
        tone(t, x, F, 5e-9, 2)            # past the run's end
    with pytest.raises(MeasureError):
        tone(t, x, F, 0.0, 1.5)           # not whole periods
    with pytest.raises(MeasureError):
        tone(t[:3], x[:3], F, 0.0, 1)
    with pytest.raises(MeasureError):
        tone(t, x[:-1], F, 0.0, 1)


def test_driver_delays_both_edges_and_missing_output():
    t = np.linspace(0, 4e-9, 4001)
    vin = np.interp(t, [0, 1e-9, 1.04e-9, 2e-9, 2.04e-9, 4e-9], [0, 0, 1.2, 1.2, 0, 0])
    # an inverter: falls 30 ps after the input's rise (mid to mid), rises 50 ps after its fall
    vout = np.interp(t, [0, 1.04e-9, 1.06e-9, 2.06e-9, 2.08e-9, 4e-9], [1, 1, 0, 0, 1, 1])
    rise = driver_delays(t, vin, vout, 0.6, 0.5, "rise", "fall")
    fall = driver_delays(t, vin, vout, 0.6, 0.5, "fall", "rise")
    assert rise == [pytest.approx(30e-12, abs=1.5e-12)]
    assert fall == [pytest.approx(50e-12, abs=1.5e-12)]
    # an output that never moves fails
    with pytest.raises(MeasureError):
        driver_delays(t, vin, np.ones_like(t), 0.6, 0.5, "rise", "fall")
    with pytest.raises(MeasureError):
        driver_delays(t, np.zeros_like(t), vout, 0.6, 0.5, "rise", "fall")
