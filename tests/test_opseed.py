"""Tests of the bias block's seed for the whole chip's operating point."""
import pytest

from ftpll.measure import MeasureError
from ftpll.opseed import bias_deck, nodesets

PRINT = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
ibuf = 3.7799141228e-01
n.xb.xl1.nsg13_lv_pmos#gp = 5.5329348786e-01
vdd = 1.1400000000e+00
vref = 5.0006727483e-01
xb.a = 5.6637947219e-01
xb.xq1.t = 1.6458149949e-02
xb.xr1.dt = 0.0000000000e+00
"""


def test_nodes_renamed_under_the_instance():
    line = nodesets(PRINT)
    assert line == ".nodeset v(xtop.xbias.a)=0.566379 v(xtop.xbias.xq1.t)=0.0164581"


def test_thermal_nodes_of_resistors_and_device_internals_left_out():
    line = nodesets(PRINT)
    assert "dt" not in line and "#" not in line and "ibuf" not in line and "vdd" not in line


def test_other_instance_name():
    assert nodesets(PRINT, instance="xa").startswith(".nodeset v(xa.a)=0.566379")


def test_no_bias_node_fails():
    with pytest.raises(MeasureError):
        nodesets("vref = 0.5\nvdd = 1.2\n")


def test_missing_vref_fails():
    with pytest.raises(MeasureError):
        nodesets("xb.a = 0.56\n")


@pytest.mark.parametrize("bad", ["nan", "inf", "0.5x"])
def test_garbled_value_fails(bad):
    with pytest.raises(MeasureError):
        nodesets(f"vref = 0.5\nxb.a = {bad}\n")


def test_deck_ties_trim_and_swing_to_four():
    text = bias_deck("h.spice", "n.spice", 1.14)
    assert "XB vdd vref vdd 0 0 idco idiv ibuf vhi vlo vdd 0 0 vdd 0 ft_bias" in text
    assert "Vdd vdd 0 1.14" in text and "print all" in text
