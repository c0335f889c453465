"""Tests of ftpll.pnoise: ISF from kicks, phase noise from ISF and device noise, integration."""

import math

import numpy as np
import pytest

from ftpll.measure import MeasureError
from ftpll.pnoise import (Isf, corner_hz, dphi_psd, integrate_dbc, isf_samples, jitter_rms,
                          kick_phases, ssb_dbc)

K_T = 1.380649e-23 * 300.0


def test_kick_phases():
    rises = np.array([0.0, 200e-12, 400e-12, 600e-12])
    theta = kick_phases(rises, [50e-12, 300e-12, 590e-12])
    assert theta == pytest.approx([math.pi / 2, math.pi, 1.9 * math.pi])
    with pytest.raises(MeasureError):
        kick_phases(rises, [700e-12])                  # after the last whole period
    with pytest.raises(MeasureError):
        kick_phases([0.0], [0.1e-12])


def test_isf_samples_sign_and_scale():
    # an edge 0.1 ps later after a 5 fC kick at 200 ps: the phase fell by 2 pi 0.1/200
    h = isf_samples([0.1e-12, -0.2e-12], 200e-12, 5e-15)
    assert h[0] == pytest.approx(-2 * math.pi * 0.1 / 200 / 5e-15)
    assert h[1] == pytest.approx(-2 * h[0])
    with pytest.raises(MeasureError):
        isf_samples([0.1e-12], 0.0, 5e-15)
    with pytest.raises(MeasureError):
        isf_samples([], 200e-12, 5e-15)


def shape(theta):
    return 2.0 + np.cos(theta) - 0.5 * np.sin(2 * theta)


def test_isf_fit_known_shape():
    rng = np.random.default_rng(3)
    theta = np.sort(np.mod(np.linspace(0.1, 2 * math.pi + 0.1, 24, endpoint=False)
                           + rng.uniform(-0.05, 0.05, 24), 2 * math.pi))
    isf = Isf(theta, shape(theta), harmonics=4)
    assert isf.dc == pytest.approx(2.0, abs=1e-9)
    assert isf.rms == pytest.approx(math.sqrt(4 + 0.5 + 0.125), abs=1e-9)
    assert isf(np.array([0.3, 1.0])) == pytest.approx(shape(np.array([0.3, 1.0])), abs=1e-9)
    doubled = Isf(theta, 2 * shape(theta), harmonics=4)
    assert doubled.rms == pytest.approx(2 * isf.rms)


def test_isf_fit_refuses_poor_coverage():
    theta = np.linspace(0, math.pi, 24)                # half the cycle has no kick
    with pytest.raises(MeasureError, match="gap"):
        Isf(theta, shape(theta), harmonics=4)
    with pytest.raises(MeasureError, match="samples"):
        Isf(theta[:8], shape(theta[:8]), harmonics=4)
    with pytest.raises(MeasureError):
        Isf(theta, np.full(24, np.nan), harmonics=4)


def test_tank_resistor_gives_the_textbook_phase_noise():
    """A noiseless LC tank (differential C, peak A) with its loss R as the only noise: the ISF of
    a differential charge is cos(theta) / (C A), R's current i across the tank gives i_d = 2 i,
    and L(f) = k T / (R C^2 A^2 (2 pi f)^2), i.e. k T / (2 P Q^2) (f0 / f)^2."""
    c, a, r = 1.1e-12, 0.5, 330.0
    m = 12
    theta = 2 * math.pi * np.arange(m) / m
    h = np.cos(theta) / (c * a)
    s_id = 4 * 4 * K_T / r
    offsets = np.array([1e5, 1e6, 1e7])
    signs = np.ones(m)
    s = dphi_psd(h, signs, np.full((m, 3), s_id), np.full(m, s_id))
    expected = K_T / (r * c ** 2 * a ** 2 * (2 * math.pi * offsets) ** 2)
    assert 10 ** (ssb_dbc(offsets, s) / 10) == pytest.approx(expected, rel=1e-9)
    # the same white source whatever its signs: only its power counts
    flipped = dphi_psd(h, np.where(np.arange(m) % 2, 1.0, -1.0), np.full((m, 3), s_id), np.full(m, s_id))
    assert flipped == pytest.approx(s, rel=1e-9)


def test_slow_source_acts_through_its_signed_mean():
    m = 12
    theta = 2 * math.pi * (np.arange(m) + 0.5) / m
    h = np.cos(theta)
    lf = np.full((m, 2), 4.0)                  # slow noise only (nothing near the carrier)
    hf = np.zeros(m)
    follows = dphi_psd(h, np.sign(np.cos(theta)), lf, hf)     # transfer changes sign with the cycle
    fixed = dphi_psd(h, np.ones(m), lf, hf)                    # transfer of one sign
    assert follows == pytest.approx((np.mean(np.abs(h)) / 2 * 2.0) ** 2)
    assert fixed == pytest.approx([0.0, 0.0], abs=1e-24)      # a swapped sign rule would show
    with pytest.raises(MeasureError):
        dphi_psd(h, np.full(m, 0.5), lf, hf)
    with pytest.raises(MeasureError):
        dphi_psd(h, np.ones(m), lf[:5], hf)
    with pytest.raises(MeasureError):
        dphi_psd(h, np.ones(m), -lf, hf)


def test_integration_of_power_laws():
    f = np.array([1e4, 1e5, 1e6, 1e7, 7.5e7])
    a = 1e-2
    dbc = 10 * np.log10(a / f ** 2)
    assert integrate_dbc(f, dbc, 1e4, 7.5e7) == pytest.approx(a * (1 / 1e4 - 1 / 7.5e7), rel=1e-9)
    assert integrate_dbc(f, dbc, 3e4, 5e6) == pytest.approx(a * (1 / 3e4 - 1 / 5e6), rel=1e-9)
    flat = np.full(5, -150.0)
    assert integrate_dbc(f, flat, 1e4, 7.5e7) == pytest.approx(1e-15 * (7.5e7 - 1e4), rel=1e-9)
    slope1 = 10 * np.log10(1e-8 / f)
    assert integrate_dbc(f, slope1, 1e4, 1e7) == pytest.approx(1e-8 * math.log(1e3), rel=1e-9)


def test_jitter_of_a_known_spectrum():
    f = np.array([1e4, 1e6, 1e8])
    dbc = 10 * np.log10(1e-2 / f ** 2)          # -120 dBc/Hz at 1 MHz
    sigma = jitter_rms(f, dbc, 1e4, 7.5e7, 4.8e9)
    expected = math.sqrt(2 * 1e-2 * (1 / 1e4 - 1 / 7.5e7)) / (2 * math.pi * 4.8e9)
    assert sigma == pytest.approx(expected, rel=1e-9)
    louder = jitter_rms(f, dbc + 10 * math.log10(2), 1e4, 7.5e7, 4.8e9)
    assert louder == pytest.approx(math.sqrt(2) * sigma, rel=1e-9)
    with pytest.raises(MeasureError):
        jitter_rms(f, dbc, 1e3, 7.5e7, 4.8e9)       # band outside the table
    with pytest.raises(MeasureError):
        jitter_rms(f[::-1], dbc, 1e4, 7.5e7, 4.8e9)
    with pytest.raises(MeasureError):
        jitter_rms(f, dbc[:2], 1e4, 7.5e7, 4.8e9)


def test_flicker_corner():
    f = np.logspace(3, 8, 21)
    white = -120 - 20 * np.log10(f / 1e6)
    flicker = -130 - 30 * np.log10(f / 1e6)          # equal to white at 100 kHz
    assert corner_hz(f, white, flicker) == pytest.approx(1e5, rel=1e-6)
    with pytest.raises(MeasureError):
        corner_hz(f, flicker, white)                # the order matters: white never falls below
    assert ssb_dbc([1e6], [1.0])[0] == pytest.approx(-10 * math.log10(2 * (2 * math.pi * 1e6) ** 2))
    with pytest.raises(MeasureError):
        ssb_dbc([1e6], [0.0])
