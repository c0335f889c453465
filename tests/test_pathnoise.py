"""Tests of ftpll.pathnoise: binary raw files, mid-swing ramps, a switching node's jitter."""

import math

import numpy as np
import pytest

from ftpll.measure import MeasureError
from ftpll.pathnoise import (at, node_voltages, path_jitter, ramp, read_binary_raw,
                             stage_jitter)


def write_raw(path, names, table, *, flags="real", points=None, cut=0):
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    body = np.asarray(table, "<f8").tobytes()
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_binary_raw_round_trip_and_nodes(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    table = np.column_stack([t, 2 * t / 1e-9, -t / 1e-9, t * 0 + 5, t * 0 + 1, t * 0 + 0.3])
    names = ["time", "v(xtop.q1)", "v(n.xm1.nsg13_lv_nmos#gp)", "i(vdd)", "v(ref_clk)", "v(xtop.xc1.1)"]
    path = tmp_path / "run.raw"
    write_raw(path, names, table)
    data = read_binary_raw(path)
    assert data["v(xtop.q1)"][10] == pytest.approx(2.0)
    assert data["time"][3] == pytest.approx(0.3e-9)
    nodes = node_voltages(data)
    assert set(nodes) == {"xtop.q1", "ref_clk"}      # no scale, current, device or model node
    assert at(data["time"], nodes["xtop.q1"], 0.25e-9) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        at(data["time"], nodes["xtop.q1"], 2e-9)


def test_binary_raw_refuses_garble(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    table = np.column_stack([t, t])
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(a)"], table, cut=8)
    with pytest.raises(MeasureError, match="bytes"):
        read_binary_raw(path)
    write_raw(path, ["time", "v(a)"], table, flags="complex")
    with pytest.raises(MeasureError, match="complex"):
        read_binary_raw(path)
    path.write_text("Title: x\nVariables:\n")
    with pytest.raises(MeasureError, match="Binary"):
        read_binary_raw(path)
    with pytest.raises(MeasureError, match="no such"):
        read_binary_raw(tmp_path / "missing.raw")
    write_raw(path, ["time", "v(a)"], np.column_stack([t[::-1], t]))
    with pytest.raises(MeasureError, match="backwards"):
        read_binary_raw(path)


def test_ramp_finds_last_mid_crossing_and_its_rise_time():
    t = np.linspace(0, 10e-9, 10001)
    # a 1 V ramp from 2 to 3 ns (rise), down 5 to 5.5 ns (fall), up again 7 to 8 ns
    v = np.interp(t, [0, 2e-9, 3e-9, 5e-9, 5.5e-9, 7e-9, 8e-9, 10e-9], [0, 0, 1, 1, 0, 0, 1, 1])
    t_mid, dt = ramp(t, v, 0.0, 1.0, "rise", 6e-9)
    assert t_mid == pytest.approx(2.5e-9, abs=2e-12)
    assert dt == pytest.approx(0.4e-9, abs=2e-12)             # 10% to 50% of a 1 ns ramp
    t_mid, dt = ramp(t, v, 0.0, 1.0, "fall", 9e-9)
    assert t_mid == pytest.approx(5.25e-9, abs=2e-12)
    assert dt == pytest.approx(0.2e-9, abs=2e-12)             # twice as steep
    t_mid, _ = ramp(t, v, 0.0, 1.0, "rise", 9e-9)
    assert t_mid == pytest.approx(7.5e-9, abs=2e-12)          # the last rise before 9 ns
    with pytest.raises(MeasureError):
        ramp(t, v, 0.0, 1.0, "rise", 2e-9)                    # none yet
    with pytest.raises(MeasureError):
        ramp(t, v, 1.0, 0.0, "rise", 9e-9)                    # swing upside down
    with pytest.raises(MeasureError):
        ramp(t, v, 0.0, 1.0, "up", 9e-9)


def test_stage_jitter_known_answer():
    # 4 kT gamma gm with gm = 1 mS, gamma = 1 at 300 K: 1.657e-23 A^2/Hz; 100 uA for 20 ps
    s_i = 4 * 1.380649e-23 * 300 * 1e-3
    sigma = stage_jitter(s_i, 100e-6, 20e-12)
    assert sigma == pytest.approx(math.sqrt(s_i * 20e-12 / 2) / 100e-6)
    assert sigma == pytest.approx(1.287e-16, rel=1e-3)
    # the charging current's sign does not matter; twice the current halves the jitter
    assert stage_jitter(s_i, -100e-6, 20e-12) == pytest.approx(sigma)
    assert stage_jitter(s_i, 200e-6, 20e-12) == pytest.approx(sigma / 2)
    # four times the window doubles it
    assert stage_jitter(s_i, 100e-6, 80e-12) == pytest.approx(2 * sigma)
    for bad in ((s_i, 0.0, 20e-12), (-1.0, 1e-4, 20e-12), (s_i, 1e-4, 0.0), (float("nan"), 1e-4, 1e-12)):
        with pytest.raises(MeasureError):
            stage_jitter(*bad)


def test_path_jitter_adds_in_power():
    assert path_jitter([3e-15, 4e-15]) == pytest.approx(5e-15)
    assert path_jitter([4e-15, 3e-15]) == pytest.approx(5e-15)
    for bad in ([], [1e-15, -1e-15], [float("inf")]):
        with pytest.raises(MeasureError):
            path_jitter(bad)
