"""Tests of the model bench's netlist reading (benches/model.py): the tank's devices by terminals."""
import importlib.util
import os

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
