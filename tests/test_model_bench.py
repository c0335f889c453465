"""Tests of the model bench's netlist reading (benches/model.py): the tank's devices by terminals."""
import importlib.util
import os

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location(
    "model_bench", os.path.join(os.path.dirname(__file__), "..", "benches", "model.py"))
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)

EXTRACTED = """* ft_dco, extracted
.subckt ft_dco ta tb vdco vss
X88 ta tb cs cs sg13_lv_pmos w=160u l=0.13u ng=32 pre_layout=0
X386 cs ta tb cs sg13_lv_pmos w=160u
+ l=0.13u ng=32 pre_layout=0
X1 ta f7g ta vss sg13_lv_nmos w=35.84u l=0.15u ng=128 pre_layout=0
X3 ntf vbf vdco vdco sg13_lv_pmos w=216u l=0.26u ng=108 pre_layout=0
X6 ta b0a cap_cmim l=7u w=7u
.ends ft_dco
.subckt ft_other ta tb
X5 ta tb ta vss sg13_lv_nmos w=1u l=0.13u
.ends ft_other
"""


def test_pair_and_tank_devices_by_terminals_through_an_include(tmp_path):
    (tmp_path / "ft_dco.spice").write_text(EXTRACTED)
    (tmp_path / "cells.spice").write_text(f".include {tmp_path / 'ft_dco.spice'}\n")
    pair, on_tank = mb.tank_side_devices(tmp_path / "cells.spice")
    assert pair == {"x88", "x386"}                 # gate on the other tank node, source swapped in
    assert on_tank == {"x88", "x386", "x1"}        # the fine bank is on the tank; the tail and MIM not
    assert "x5" not in on_tank                     # another cell's device


def test_no_ft_dco_or_no_pair_fails(tmp_path):
    (tmp_path / "none.spice").write_text(".subckt ft_other a b\n.ends ft_other\n")
    with pytest.raises(mb.BenchError, match="no subcircuit ft_dco"):
        mb.tank_side_devices(tmp_path / "none.spice")
    (tmp_path / "nopair.spice").write_text(EXTRACTED.replace("ta tb cs cs", "ta g cs cs").replace("cs ta tb cs", "cs g tb cs"))
    with pytest.raises(mb.BenchError, match="no cross-coupled pair"):
        mb.tank_side_devices(tmp_path / "nopair.spice")
    with pytest.raises(FileNotFoundError):
        mb.tank_side_devices(tmp_path / "missing.spice")


# ---- the P unit's windows in each request, whichever input pulses ----

def gate_wave(pulses_ns, t):
    """A 0/1.0 V gate output with pulses (start, end) in ns, 10 ps edges."""
    v = np.zeros_like(t)
    for a, b in pulses_ns:
        v += np.clip((t - a * 1e-9) / 10e-12, 0, 1) - np.clip((t - b * 1e-9) / 10e-12, 0, 1)
    return v


def test_request_windows_as_wired_and_crossed():
    t = np.linspace(0, 20e-9, 20001)
    first, second = (3.0, 4.6), (9.7, 11.4)          # one window in each request (0-6.7, 6.7-13.4 ns)
    wired = {"time": t, "v(xtop.pp)": gate_wave([first], t), "v(xtop.pn)": gate_wave([second], t)}
    crossed = {"time": t, "v(xtop.pp)": gate_wave([second], t), "v(xtop.pn)": gate_wave([first], t)}
    for data in (wired, crossed):
        pp, pn = mb.request_windows(data, 0.5, 0.0, 6.7e-9, 13.4e-9)
        assert len(pp) == 1 and len(pn) == 1
        assert pp[0][0] == pytest.approx(3.0e-9, abs=10e-12) and pp[0][1] - pp[0][0] == pytest.approx(1.6e-9, abs=20e-12)
        assert pn[0][0] == pytest.approx(9.7e-9, abs=10e-12) and pn[0][1] - pn[0][0] == pytest.approx(1.7e-9, abs=20e-12)


def test_request_without_a_window_fails():
    t = np.linspace(0, 20e-9, 20001)
    data = {"time": t, "v(xtop.pp)": gate_wave([(3.0, 4.6)], t), "v(xtop.pn)": np.zeros_like(t)}
    with pytest.raises(mb.BenchError, match="0 in the pn request"):
        mb.request_windows(data, 0.5, 0.0, 6.7e-9, 13.4e-9)
    with pytest.raises(KeyError):
        mb.request_windows({"time": t, "v(xtop.pp)": data["v(xtop.pp)"]}, 0.5, 0.0, 6.7e-9, 13.4e-9)


# ---- the model's figures: a loop of the wrong sign is a result, a missing parameter a failure ----

def loop_params():
    return {
        "f_ref": 150e6, "n_div": 32, "kfine_hz": 252.6e3, "band_step_hz": 18.8e6,
        "tail_step_hz": 196e3, "p_step_pos_s": -0.125e-12, "p_step_neg_s": 0.125e-12,
        "bbpd_offset_s": 0.89e-12, "bbpd_window_s": 0.05e-12, "latency_cycles": 1,
        "code_delay_s": 1.0e-9,
        "dco_pn": {"offset_hz": [1e4, 1e5, 1e6, 1e7, 1e8], "dbc_hz": [-55, -85, -112, -132, -148]},
        "ref_floor_dbc_hz": -150, "clk_path_jitter_s": 0.05e-12,
        "div_release_phase_s": -0.2e-9, "div_release_span_s": 0.417e-9,
    }


def test_run_model_prints_what_a_wrong_sign_loop_does(monkeypatch, capsys):
    monkeypatch.setattr(mb, "MODEL_FIGURES", ("lock_us", "bw_mhz", "pm_deg"))
    mb.run_model(loop_params())
    out = capsys.readouterr().out
    assert "lock_us = " in out and "bw_mhz = " in out and "pm_deg = " in out
    params = loop_params()
    params["p_step_pos_s"], params["p_step_neg_s"] = 0.125e-12, -0.125e-12
    mb.run_model(params)                                  # no failure: the sign is a result
    captured = capsys.readouterr()
    lock = [float(line.split("=")[1]) for line in captured.out.splitlines() if line.startswith("lock_us")]
    assert len(lock) == 1 and lock[0] > 4
    assert "bw_mhz" not in captured.out and "no bw_mhz" in captured.err and "no pm_deg" in captured.err


def test_run_model_fails_on_a_missing_parameter(monkeypatch):
    monkeypatch.setattr(mb, "MODEL_FIGURES", ("bw_mhz",))
    params = loop_params()
    del params["kfine_hz"]
    with pytest.raises(mb.BenchError, match="kfine_hz"):
        mb.run_model(params)
