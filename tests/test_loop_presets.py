"""The loop bench's choice of preset codes from a swept table of band edges."""

import importlib.util
from pathlib import Path

import pytest

from ftpll.measure import MeasureError

spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def table(bands, f0=4.70e9, step=20e6, span=50e6):
    return {**{(b, 0): f0 + (b - 30) * step for b in bands}, **{(b, 255): f0 + (b - 30) * step + span for b in bands}}


def test_picks_the_band_that_holds_the_target_nearest_its_middle():
    t = table([34, 35, 36])           # band 35 spans 4.80-4.85 GHz, band 34 4.78-4.83
    band, fine = loop.choose_codes(t, 4.805e9)
    assert band == 34                 # 4.805 is 50% into band 34, 10% into band 35
    assert fine == round(255 * 0.5)


def test_order_of_the_table_does_not_matter():
    t = table([34, 35, 36])
    reordered = dict(reversed(list(t.items())))
    assert loop.choose_codes(reordered, 4.805e9) == loop.choose_codes(t, 4.805e9)


def test_fine_code_interpolates():
    band, fine = loop.choose_codes(table([30]), 4.70e9 + 12.5e6)
    assert (band, fine) == (30, round(255 * 0.25))


def test_unreached_target_or_inverted_bank_fails():
    with pytest.raises(MeasureError):
        loop.choose_codes(table([30, 31]), 5.5e9)
    inverted = {(30, 0): 4.75e9, (30, 255): 4.70e9}
    with pytest.raises(MeasureError):
        loop.choose_codes(inverted, 4.72e9)
    with pytest.raises(MeasureError):
        loop.choose_codes({(30, 0): 4.70e9}, 4.72e9)


def test_tail_for_swing_scales_the_current():
    # code 20: 0.5 + 20 x 0.1125 = 2.75 mA; half the target swing wants 5.5 mA -> clipped at 31
    assert loop.tail_for_swing(20, 0.25, 0.50) == 31
    # swing 10% high at code 20: 2.5 mA -> code 17.8 -> 18
    assert loop.tail_for_swing(20, 0.55, 0.50) == 18
    assert loop.tail_for_swing(20, 0.50, 0.50) == 20
    with pytest.raises(MeasureError):
        loop.tail_for_swing(20, 0.0, 0.50)


def test_code_of_reads_msb_first_at_the_asked_time():
    import numpy as np
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    data = {"time": t,
            "v(b2)": np.array([0.0, 0.0, 1.2, 1.2]),   # MSB: 0 then 1
            "v(b1)": np.array([1.2, 1.2, 0.0, 0.0]),
            "v(b0)": np.array([1.2, 1.2, 1.2, 1.2])}
    names = ["v(b2)", "v(b1)", "v(b0)"]
    from ftpll.loopmeas import code_of
    assert code_of(data, names, 0.5e-9) == 0b011
    assert code_of(data, names, 2.5e-9) == 0b101


def test_dco_frequency_uses_the_differential_tank():
    import numpy as np
    t = np.linspace(0, 10e-9, 40001)
    a = 0.25 * np.sin(2 * np.pi * 4.8e9 * t)
    data = {"time": t, "v(ta)": a, "v(tb)": -a}
    assert loop.dco_frequency(data, 1e-9, 9e-9) == pytest.approx(4.8e9, rel=1e-5)


def test_start_phase_sign_and_the_edge_it_picks():
    import numpy as np
    t = np.arange(0, 40e-9, 2e-12)
    T = loop.T_REF

    def square(rises):
        v = np.zeros_like(t)
        for r in rises:
            v += np.clip((t - r) / 30e-12, 0, 1) - np.clip((t - r - T / 2) / 30e-12, 0, 1)
        return v

    ref = np.arange(5) * T + 1e-9
    data = {"time": t, "v(xtop.vclk)": np.ones_like(t), "v(ref_clk)": square(ref),
            "v(div_clk)": square(ref + np.array([0, 0, 0, 20e-12, -7e-12]))}
    assert loop.start_phase(data, ref[3]) == pytest.approx(20e-12, abs=0.1e-12)
    assert loop.start_phase(data, ref[4]) == pytest.approx(-7e-12, abs=0.1e-12)
    data["v(div_clk)"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        loop.start_phase(data, ref[3])
