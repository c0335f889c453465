"""Known answers for the closed-loop figures: a divider clock with a chosen phase error a cycle."""

import numpy as np
import pytest

from ftpll.loopmeas import loop_figures
from ftpll.measure import MeasureError

T = 1 / 150e6


def clocks(errors, current=-10e-3, vclk=1.0, dt=2e-12):
    """ref_clk rising at k*T + T/4, div_clk rising errors[k] later; 50 ps edges."""
    n = len(errors)
    t = np.arange(0, (n + 1) * T, dt)
    ref_rise = np.arange(n) * T + T / 4
    div_rise = ref_rise + np.asarray(errors)

    def square(rises):
        v = np.zeros_like(t)
        for r in rises:
            v += np.clip((t - r) / 50e-12, 0, 1) - np.clip((t - r - T / 2) / 50e-12, 0, 1)
        return vclk * v

    return {"time": t, "v(ref_clk)": square(ref_rise), "v(div_clk)": square(div_rise),
            "v(xtop.vclk)": np.full_like(t, vclk), "i(vsup)": np.full_like(t, current)}


def test_settle_hold_and_power_known():
    # 20 ps decaying by 2 ps a cycle to 0, then a +-1 ps limit cycle
    errors = [20e-12 - 2e-12 * k for k in range(10)] + [(-1) ** k * 1e-12 for k in range(40)]
    fig = loop_figures(clocks(errors), 0.0, T, 45, vdd=1.2)
    # |error| > 5 ps up to cycle 7 (6 ps), within from cycle 8 (4 ps)
    assert fig["settle_cycles"] == 8
    assert fig["hold_pp_ps"] == pytest.approx(2.0, abs=0.05)
    assert fig["power_mw"] == pytest.approx(12.0, rel=0.01)
    assert fig["start_phase_ps"] == pytest.approx(20.0, abs=0.05)
    assert fig["peak_phase_ps"] == pytest.approx(20.0, abs=0.05)


def test_sign_of_phase_error_follows_the_divider():
    errors = [-15e-12] * 3 + [0.0] * 20
    fig = loop_figures(clocks(errors), 0.0, T, 20, vdd=1.2)
    assert fig["start_phase_ps"] == pytest.approx(-15.0, abs=0.05)
    assert fig["settle_cycles"] == 3


def test_a_missing_divider_edge_fails():
    data = clocks([0.0] * 30)
    t = data["time"]
    data["v(div_clk)"][(t > 10 * T) & (t < 11.5 * T)] = 0.0
    with pytest.raises(MeasureError):
        loop_figures(data, 0.0, T, 25, vdd=1.2)


def test_a_dead_clock_rail_fails():
    data = clocks([0.0] * 30)
    data["v(xtop.vclk)"][:] = 0.05
    with pytest.raises(MeasureError):
        loop_figures(data, 0.0, T, 25, vdd=1.2)


def test_too_short_a_run_fails():
    with pytest.raises(MeasureError):
        loop_figures(clocks([0.0] * 12), 0.0, T, 45, vdd=1.2)
