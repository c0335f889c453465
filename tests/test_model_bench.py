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
