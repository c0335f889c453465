"""An oscillator's phase noise estimated from its impulse sensitivity function and device noise.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the phase
noise is an estimate in the linear time-varying picture of the oscillator:

  * the impulse sensitivity function (ISF) h(theta), in rad/C: the lasting phase shift per unit
    of charge put onto the tank at phase theta of the oscillation, measured by small charge
    kicks in one transient against the same run without them. Here the charge goes into one
    side of the tank and out of the other (differential), and theta = 0 is the rising zero
    crossing of the differential voltage. A kick that advances the phase (later edges come
    earlier) has h > 0;
  * the noise currents of the devices at the bias points of the cycle (`.noise` with the tank's
    two nodes held at their voltages at phase theta_j, each device's contribution to the
    differential current i_d = i_a - i_b into the two held nodes).

A current i_d gives dphi/dt = (h(theta) / 2) i_d (a differential kick of q puts q into one node
and takes q from the other: i_d = 2 q). White noise, uncorrelated from one instant to the next,
adds in power over the cycle:
    S_dphi(white) = mean_j[ (h_j / 2)^2 S_j ]
while noise slow against the cycle (flicker, or thermal noise behind a low-pass filter) acts
through the cycle's mean of its signed weight:
    S_dphi(f) = ( mean_j[ (h_j / 2) sigma_j sqrt(S_j(f)) ] )^2
with sigma_j the sign of the device's transfer to i_d at bias point j (dphi_psd joins the two). The single-sideband phase
noise is L(f) = S_dphi(f) / (2 (2 pi f)^2), in dBc/Hz (Hajimiri and Lee's time-varying model,
with the cyclostationary noise taken from the bias points).
"""

import math

import numpy as np

from .measure import MeasureError


def kick_phases(rises, kick_times):
    """Phase (rad, 0 .. 2 pi) of each kick time in the oscillation of the run without kicks:
    0 at the rising zero crossing before it, 2 pi at the next one."""
    rises = np.asarray(rises, float)
    kicks = np.asarray(kick_times, float)
    if rises.ndim != 1 or rises.size < 2 or np.any(np.diff(rises) <= 0):
        raise MeasureError("kick phases need two or more increasing rising crossings")
    if kicks.size == 0:
        raise MeasureError("no kick times")
    index = np.searchsorted(rises, kicks, side="right") - 1
    if np.any(index < 0) or np.any(index >= rises.size - 1):
        raise MeasureError("a kick lies outside the crossings of the run without kicks")
    start, end = rises[index], rises[index + 1]
    return 2 * math.pi * (kicks - start) / (end - start)


def isf_samples(time_steps, period, charge):
    """h = -2 pi dt / (T q) in rad/C for each kick: dt is the lasting shift of the edges (s,
    positive = later), T the period, q the kick's charge (C, into the tank's first node)."""
    steps = np.asarray(time_steps, float)
    if not (period > 0 and charge != 0 and math.isfinite(period) and math.isfinite(charge)):
        raise MeasureError(f"period {period!r} and charge {charge!r} must be finite, period > 0, charge != 0")
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise MeasureError("no finite kick shifts")
    return -2 * math.pi * steps / (period * charge)


class Isf:
    """A periodic function of theta as a Fourier series fitted by least squares to samples:
    h(theta) = a0 + sum_n (a_n cos n theta + b_n sin n theta), n = 1 .. harmonics."""

    def __init__(self, theta, h, harmonics=5):
        theta = np.mod(np.asarray(theta, float), 2 * math.pi)
        h = np.asarray(h, float)
        if theta.shape != h.shape or theta.ndim != 1:
            raise MeasureError("ISF: phases and values must be two equal 1-D arrays")
        if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(h))):
            raise MeasureError("ISF: phases or values not finite")
        if theta.size < 2 * harmonics + 3:
            raise MeasureError(f"ISF: {theta.size} samples for {harmonics} harmonics, "
                               f"{2 * harmonics + 3} needed")
        ordered = np.sort(theta)
        gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))
        if gaps.max() > 2 * math.pi / (2 * harmonics + 1):
            raise MeasureError(f"ISF: the kicks leave a gap of {gaps.max():.2f} rad in the cycle, "
                               f"more than {2 * math.pi / (2 * harmonics + 1):.2f} for {harmonics} harmonics")
        self.harmonics = harmonics
        basis = self._basis(theta)
        self.coef, *_ = np.linalg.lstsq(basis, h, rcond=None)
        self.residual = float(np.sqrt(np.mean((basis @ self.coef - h) ** 2)))

    def _basis(self, theta):
        columns = [np.ones_like(theta)]
        for n in range(1, self.harmonics + 1):
            columns += [np.cos(n * theta), np.sin(n * theta)]
        return np.column_stack(columns)

    def __call__(self, theta):
        theta = np.asarray(theta, float)
        return (self._basis(np.atleast_1d(theta).ravel()) @ self.coef).reshape(theta.shape)

    @property
    def dc(self):
        """The cycle's mean of h (rad/C)."""
        return float(self.coef[0])

    @property
    def rms(self):
        """The cycle's rms of h (rad/C)."""
        return float(math.sqrt(self.coef[0] ** 2 + 0.5 * np.sum(self.coef[1:] ** 2)))


def dphi_psd(h_bias, signs, lf_density, hf_density):
    """PSD of dphi/dt ((rad/s)^2/Hz) at each offset from one noise source (one device).

    h_bias (M): the ISF at the M bias points, evenly spread over the cycle (rad/C); signs (M):
    the sign of the source's transfer to the differential current there; lf_density (M, F): its
    differential current density (A^2/Hz) at the offsets; hf_density (M): the same near the
    carrier. Noise near the offset reaches the phase through the cycle's mean of its signed
    weight, noise near the carrier and its harmonics through the rest of the weight's power:
        S(f) = mean(w sqrt(S_lf(f)))^2 + [mean(w^2 S_hf) - mean(w sqrt(S_hf))^2],  w = sigma h / 2
    (for a white, stationary source the two parts add up to mean(h^2) S / 4).
    """
    h_bias = np.asarray(h_bias, float)
    signs = np.asarray(signs, float)
    lf = np.asarray(lf_density, float)
    hf = np.asarray(hf_density, float)
    if h_bias.ndim != 1 or h_bias.size == 0 or signs.shape != h_bias.shape or hf.shape != h_bias.shape:
        raise MeasureError(f"{h_bias.size} bias points against {signs.size} signs and {hf.size} densities")
    if lf.ndim != 2 or lf.shape[0] != h_bias.size:
        raise MeasureError(f"low-offset densities {lf.shape} do not match {h_bias.size} bias points")
    if not np.all(np.isin(signs, (-1.0, 1.0))):
        raise MeasureError("each sign must be +1 or -1")
    for block in (h_bias, lf, hf):
        if not np.all(np.isfinite(block)):
            raise MeasureError("ISF or densities not finite")
    if np.any(lf < 0) or np.any(hf < 0):
        raise MeasureError("a noise density is negative")
    w = signs * h_bias / 2
    low = np.mean(w[:, None] * np.sqrt(lf), axis=0) ** 2
    high = np.mean(w ** 2 * hf) - np.mean(w * np.sqrt(hf)) ** 2
    return low + max(high, 0.0)


def ssb_dbc(offsets, s_dphi):
    """Single-sideband phase noise L(f) = S_dphi / (2 (2 pi f)^2), in dBc/Hz."""
    offsets = np.asarray(offsets, float)
    s_dphi = np.broadcast_to(np.asarray(s_dphi, float), offsets.shape)
    if offsets.size == 0 or np.any(offsets <= 0) or np.any(s_dphi <= 0) or not np.all(np.isfinite(s_dphi)):
        raise MeasureError("phase noise needs positive offsets and positive densities")
    return 10 * np.log10(s_dphi / (2 * (2 * math.pi * offsets) ** 2))


def integrate_dbc(offsets, dbc, f_lo, f_hi):
    """Integral of 10^(L/10) over f_lo .. f_hi (rad^2 / 2 of the SSB spectrum: the phase
    variance is twice this), exact for a spectrum that is a power law between its points."""
    f = np.asarray(offsets, float)
    dbc = np.asarray(dbc, float)
    if f.ndim != 1 or f.size < 2 or dbc.shape != f.shape or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("integration needs two or more increasing positive offsets, one level each")
    if not np.all(np.isfinite(dbc)):
        raise MeasureError("phase noise levels not finite")
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        raise MeasureError(f"band {f_lo:.4g} .. {f_hi:.4g} Hz lies outside the table {f[0]:.4g} .. {f[-1]:.4g} Hz")
    log_f, log_s = np.log(f), dbc * math.log(10) / 10
    edges = np.concatenate([[f_lo], f[(f > f_lo) & (f < f_hi)], [f_hi]])
    log_se = np.interp(np.log(edges), log_f, log_s)
    total = 0.0
    for k in range(edges.size - 1):
        ratio = edges[k + 1] / edges[k]
        slope = (log_se[k + 1] - log_se[k]) / math.log(ratio)
        start = math.exp(log_se[k]) * edges[k]
        if abs(slope + 1) < 1e-9:
            total += start * math.log(ratio)
        else:
            total += start * (ratio ** (slope + 1) - 1) / (slope + 1)
    return total


def jitter_rms(offsets, dbc, f_lo, f_hi, f_carrier):
    """Rms jitter (s) of a carrier at f_carrier whose SSB phase noise is dbc, over f_lo .. f_hi."""
    if not f_carrier > 0:
        raise MeasureError("carrier frequency must be positive")
    return math.sqrt(2 * integrate_dbc(offsets, dbc, f_lo, f_hi)) / (2 * math.pi * f_carrier)


def corner_hz(offsets, white_dbc, flicker_dbc):
    """Offset at which the flicker part of the phase noise falls to the white part (the 1/f^3
    corner), by log interpolation; fails when they do not cross inside the table."""
    f = np.asarray(offsets, float)
    diff = np.asarray(flicker_dbc, float) - np.asarray(white_dbc, float)
    if diff.shape != f.shape or f.size < 2:
        raise MeasureError("corner: offsets and levels differ in length")
    cross = np.nonzero((diff[:-1] >= 0) & (diff[1:] < 0))[0]
    if cross.size == 0:
        raise MeasureError("the flicker part does not fall below the white part inside the table")
    k = int(cross[0])
    frac = diff[k] / (diff[k] - diff[k + 1])
    return float(math.exp(math.log(f[k]) + frac * (math.log(f[k + 1]) - math.log(f[k]))))
