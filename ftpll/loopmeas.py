"""Figures of a closed-loop run: phase error a reference cycle, settling, hold and power."""

import numpy as np

from .measure import MeasureError, crossings, mean_power, peak_to_peak, phase_errors, settle_cycles

SETTLE_BOUND = 5e-12     # |phase error| within 5 ps: locked (rows lock_*)
HOLD_CYCLES = 10         # the last 10 reference cycles: hold and power


def loop_phase(data, t_release, t_ref, cycles):
    """Phase errors (s) at the reference edges from the first one after t_release, cycles + 1 of
    them at most: t(div_clk rising) - t(ref_clk rising), each at half the measured vclk rail."""
    t = data["time"]
    level = 0.5 * float(np.median(data["v(xtop.vclk)"]))
    if not 0.3 < level < 0.7:
        raise MeasureError(f"vclk's median is {2 * level:.3f} V: the clock rail is not up")
    ref = crossings(t, data["v(ref_clk)"], level, "rise", t_release, None)
    div = crossings(t, data["v(div_clk)"], level, "rise", t_release - t_ref / 2, None)
    ref = ref[: cycles + 1]
    if ref.size < cycles:
        raise MeasureError(f"{ref.size} reference edges after the release, {cycles} asked")
    return ref, phase_errors(ref, div)


def loop_figures(data, t_release, t_ref, cycles, vdd=None):
    """settle_cycles, hold_pp_ps, power_mw, start_phase_ps and peak_phase_ps of a closed-loop run.

    settle_cycles counts reference cycles from the first edge after the release (cycle 0) until
    |phase error| stays within 5 ps; hold_pp_ps is the peak-to-peak error over the last 10
    cycles; power_mw is the mean of vdd x the supply current over those cycles.
    """
    ref, errors = loop_phase(data, t_release, t_ref, cycles)
    if errors.size < HOLD_CYCLES + 1:
        raise MeasureError(f"{errors.size} cycles: too few for a {HOLD_CYCLES}-cycle hold")
    if vdd is None:
        vdd = float(np.median(data["v(vdd)"])) if "v(vdd)" in data else None
    if vdd is None:
        raise MeasureError("no supply voltage for the power")
    # ngspice's current through a source runs from + to - inside it: drawn current is negative
    power = mean_power(data["time"], -data["i(vsup)"], vdd, ref[-HOLD_CYCLES - 1], ref[-1])
    return {
        "settle_cycles": settle_cycles(errors, SETTLE_BOUND),
        "hold_pp_ps": 1e12 * peak_to_peak(errors[-HOLD_CYCLES:]),
        "power_mw": 1e3 * power,
        "start_phase_ps": 1e12 * errors[0],
        "peak_phase_ps": 1e12 * float(errors[np.argmax(np.abs(errors))]),
    }


def code_of(data, names, t):
    """The code on the bit nodes names (MSB first) at time t, from their levels."""
    index = min(np.searchsorted(data["time"], t), data["time"].size - 1)
    vdd = max(float(np.max(data[names[0]])), 0.6)
    value = 0
    for name in names:
        value = 2 * value + int(data[name][index] > 0.5 * vdd)
    return value
