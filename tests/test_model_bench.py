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


# ---- the new noise sources' reading ----

import numpy as np  # noqa: E402


def test_block_of_a_whole_chip_noise_contributor():
    assert mb.block_of("n.xtop.xldoa.xm1.nsg13_lv_pmos") == "xldoa"
    assert mb.block_of("n.xtop.xbias.xr1.nr1") == "xbias"
    assert mb.block_of("rref") is None                   # a bench element
    assert mb.block_of("n.xtop") is None                 # no instance under ft_top


def race(t, r0, fall_at, ramp_s, vclk=1.0):
    """A pair drain held at vclk, falling linearly over ramp_s from fall_at; reset at r0 + T/2."""
    return np.interp(t, [0, fall_at, fall_at + ramp_s, r0 + 3.3e-9, r0 + 3.4e-9, 1],
                     [vclk, vclk, 0, 0, vclk, vclk])


def detector_run(r0=2e-9, xa_fall=2.13e-9, xb_fall=2.12e-9):
    t = np.linspace(0, 6e-9, 60001)
    edge = lambda at, up: np.interp(t, [0, at - 20e-12, at + 20e-12, 1], [0, 0, 1, 1] if up else [1, 1, 0, 0])
    return {"time": t, "v(xtop.xpd.xa)": race(t, r0, xa_fall, 40e-12), "v(xtop.xpd.xb)": race(t, r0, xb_fall, 80e-12),
            "v(xtop.xpd.dp)": edge(2.10e-9, True), "v(xtop.xpd.d_n)": edge(2.05e-9, False),
            "v(xtop.xpd.rp)": edge(2.09e-9, True), "v(xtop.xpd.r_n)": edge(2.04e-9, False)}


def test_detector_stages_known_crossings():
    stages = {node: (t_mid, dt) for node, t_mid, dt in mb.bbpd_stages(detector_run(), 2e-9)}
    assert list(stages) == ["xtop.xpd.xa", "xtop.xpd.dp", "xtop.xpd.d_n", "xtop.xpd.xb", "xtop.xpd.rp", "xtop.xpd.r_n"]
    # the drains' mid crossings and their 10%-50% times (40 ps ramp: 16 ps; 80 ps: 32 ps), each side its own
    assert stages["xtop.xpd.xa"][0] == pytest.approx(2.15e-9, abs=0.2e-12)
    assert stages["xtop.xpd.xa"][1] == pytest.approx(16e-12, abs=0.3e-12)
    assert stages["xtop.xpd.xb"][0] == pytest.approx(2.16e-9, abs=0.2e-12)
    assert stages["xtop.xpd.xb"][1] == pytest.approx(32e-12, abs=0.3e-12)
    assert stages["xtop.xpd.dp"][0] == pytest.approx(2.10e-9, abs=0.2e-12)
    assert stages["xtop.xpd.r_n"][0] == pytest.approx(2.04e-9, abs=0.2e-12)
    # the sides swapped: each drain keeps its own figures
    swapped = {node: (t_mid, dt) for node, t_mid, dt in
               mb.bbpd_stages(detector_run(xa_fall=2.12e-9, xb_fall=2.13e-9), 2e-9)}
    assert swapped["xtop.xpd.xa"][0] == pytest.approx(2.14e-9, abs=0.2e-12)
    assert swapped["xtop.xpd.xb"][0] == pytest.approx(2.17e-9, abs=0.2e-12)


def test_detector_stages_refuse_garble():
    data = detector_run()
    del data["v(xtop.xpd.xb)"]
    with pytest.raises(mb.BenchError, match="xtop.xpd.xb"):
        mb.bbpd_stages(data, 2e-9)
    # a drain that never falls in the cycle, or falls before ref_clk rises
    data = detector_run()
    data["v(xtop.xpd.xa)"] = np.ones_like(data["time"])
    with pytest.raises(mb.BenchError, match="xtop.xpd.xa"):
        mb.bbpd_stages(data, 2e-9)
    with pytest.raises(mb.BenchError, match="before ref_clk"):
        mb.bbpd_stages(detector_run(xa_fall=1.7e-9), 2e-9)


def test_shares_print_every_source_and_fail_on_one_missing(capsys):
    got = {source: 0.1 for source in mb.JITTER_SHARES}
    got.update({"LDO A (vdco)": 0.03, "LDO B (vclk)": 0.04, "total": 0.5})
    mb.shares({"jitter_estimate_ps": got, "sigma_in_ps": 0.62})
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["jitter_ldo_ps"]) == pytest.approx(0.05)
    assert float(out["jitter_ldo_a_ps"]) == pytest.approx(0.03)
    assert float(out["sigma_in_ps"]) == pytest.approx(0.62)
    del got["detector"]
    with pytest.raises(mb.BenchError, match="detector"):
        mb.shares({"jitter_estimate_ps": got, "sigma_in_ps": 0.62})


def test_tail_vgs_mean_and_empty_window():
    t = np.linspace(0, 4e-9, 401)
    data = {"time": t, "v(xtop.xdco.vbf)": 0.45 + 0.01 * np.sin(2 * np.pi * 4.8e9 * t), "v(vdco)": np.full(t.size, 1.0)}
    assert mb.tail_vgs(data, 1e-9, 3e-9) == pytest.approx(-0.55, abs=1e-3)
    with pytest.raises(mb.BenchError):
        mb.tail_vgs(data, 5e-9, 6e-9)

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
        "tail_step_hz": 196e3, "p_step_pos_s": -0.0794e-12, "p_step_neg_s": 0.0774e-12,
        "bbpd_offset_s": 0.89e-12, "bbpd_window_s": 0.05e-12, "latency_cycles": 1,
        "code_delay_s": 1.0e-9,
        "dco_pn": {"offset_hz": [1e4, 1e5, 1e6, 1e7, 1e8], "dbc_hz": [-55, -85, -112, -132, -148]},
        "ref_floor_dbc_hz": -150, "clk_path_jitter_s": 0.05e-12,
        "div_release_phase_s": -0.2e-9, "div_release_span_s": 0.417e-9,
        "tdiv_s_per_v": -0.1e-9, "tref_s_per_v": 0.145e-9, "tbuf_s_per_v": -0.15e-9,
        "kpush_hz_per_v": 8.0e6, "bbpd_jitter_s": 0.1e-12, "kvgs_hz_per_v": -70e6,
        "buf_jitter_psd": {"offset_hz": [1e4, 1e6, 1e8], "s2_hz": [4e-33, 5e-35, 7e-36]},
        "vdco_noise": {"offset_hz": [10, 1e4, 1e6, 1e8], "v2_hz": [2e-9, 2e-12, 5e-15, 1e-17]},
        "vclk_noise": {"offset_hz": [10, 1e4, 1e6, 1e8], "v2_hz": [2e-9, 2e-12, 5e-15, 1e-17]},
        "bias_vgs_noise": {"offset_hz": [10, 1e4, 1e6, 1e8], "v2_hz": [6e-11, 6e-14, 1e-16, 1e-19]},
    }


def test_run_model_prints_what_a_wrong_sign_loop_does(monkeypatch, capsys):
    monkeypatch.setattr(mb, "MODEL_FIGURES", ("lock_us", "bw_mhz", "pm_deg"))
    mb.run_model(loop_params())
    out = capsys.readouterr().out
    assert "lock_us = " in out and "bw_mhz = " in out and "pm_deg = " in out
    params = loop_params()
    params["p_step_pos_s"], params["p_step_neg_s"] = 0.0794e-12, -0.0774e-12
    mb.run_model(params)                                  # no failure: the sign is a result
    captured = capsys.readouterr()
    lock = [float(line.split("=")[1]) for line in captured.out.splitlines() if line.startswith("lock_us")]
    assert len(lock) == 1 and 3 < lock[0] < 11           # what the loop does: TRACK, two windows on
    assert "bw_mhz" not in captured.out and "no bw_mhz" in captured.err and "no pm_deg" in captured.err


def test_run_model_fails_on_a_missing_parameter(monkeypatch):
    monkeypatch.setattr(mb, "MODEL_FIGURES", ("bw_mhz",))
    params = loop_params()
    del params["kfine_hz"]
    with pytest.raises(mb.BenchError, match="kfine_hz"):
        mb.run_model(params)


def test_run_model_gives_a_wrong_sign_loop_its_time_domain_jitter(monkeypatch, capsys):
    monkeypatch.setattr(mb, "MODEL_FIGURES", ("jitter_ps", "jitter_td_ps"))
    mb.run_model(loop_params())
    healthy = capsys.readouterr()
    assert "time-domain" not in healthy.err
    params = loop_params()
    params["p_step_pos_s"], params["p_step_neg_s"] = 0.0794e-12, -0.0774e-12
    mb.run_model(params)
    captured = capsys.readouterr()
    got = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    assert got["jitter_ps"] == pytest.approx(got["jitter_td_ps"])
    assert "jitter_ps is the time-domain figure" in captured.err
    ok = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in healthy.out.splitlines()}
    assert got["jitter_ps"] > 4 * ok["jitter_td_ps"]
