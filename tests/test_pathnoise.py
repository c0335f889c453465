"""Tests of ftpll.pathnoise: binary raw files, mid-swing ramps, a switching node's jitter."""

import math

import numpy as np
import pytest

from ftpll.measure import MeasureError
from ftpll.pathnoise import (at, edge_psd, node_voltages, path_jitter, ramp, read_binary_raw,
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


def test_edge_psd_white_part_gives_back_the_edges_jitter():
    # 1e-23 A^2/Hz white, 100 uA for 20 ps, edges at 4.8 GHz: 2 sigma^2 / f_edge, flat, and its
    # integral over 0 .. f_edge/2 is sigma^2
    s_w, f_edge = 1e-23, 4.8e9
    f = np.geomspace(1e4, 1e8, 9)
    psd = edge_psd(f, np.full(f.size, s_w), s_w, 100e-6, 20e-12, f_edge)
    sigma = stage_jitter(s_w, 100e-6, 20e-12)
    assert np.allclose(psd, 2 * sigma ** 2 / f_edge, rtol=1e-12)
    assert psd[0] * f_edge / 2 == pytest.approx(sigma ** 2)
    # edges twice as often spread the same variance over twice the band: half the density
    assert edge_psd(f, np.full(f.size, s_w), s_w, 100e-6, 20e-12, 2 * f_edge)[0] == pytest.approx(psd[0] / 2)


def test_edge_psd_slow_part_moves_every_edge_alike():
    # flicker 1e-21 (1e4 / f) A^2/Hz over a 1e-23 floor: (dt / I)^2 of it, (0.2 ps/uA)^2 x 1e-21
    s_w, dt, current = 1e-23, 20e-12, 100e-6
    f = np.array([1e4, 1e5, 1e6])
    s_i = s_w + 1e-21 * 1e4 / f
    psd = edge_psd(f, s_i, s_w, current, dt, 4.8e9)
    white = 2 * stage_jitter(s_w, current, dt) ** 2 / 4.8e9
    assert psd[0] - white == pytest.approx(1e-21 * (dt / current) ** 2, rel=1e-9)    # 4e-35 s^2/Hz
    assert (psd[0] - white) / (psd[1] - white) == pytest.approx(10.0, rel=1e-9)     # the 1/f kept, in order
    # twice the current quarters both parts; the current's sign does not matter
    assert np.allclose(edge_psd(f, s_i, s_w, -2 * current, dt, 4.8e9), psd / 4, rtol=1e-12)
    # a density below the floor adds no slow part
    assert edge_psd(f, np.full(3, s_w / 2), s_w, current, dt, 4.8e9) == pytest.approx(np.full(3, white))


def test_edge_psd_refuses_garble():
    f = np.array([1e4, 1e5])
    good = (f, np.array([2e-23, 1e-23]), 1e-23, 1e-4, 20e-12, 4.8e9)
    edge_psd(*good)
    bad_cases = [
        (f[::-1], *good[1:]),                                  # offsets falling
        (np.array([1e4, 3e9]), *good[1:]),                     # past f_edge / 2
        (f, np.array([1e-23]), *good[2:]),                     # lengths differ
        (f, np.array([1e-23, -1e-23]), *good[2:]),             # a negative density
        (f, np.array([1e-23, float("nan")]), *good[2:]),
        (*good[:3], 0.0, *good[4:]),                           # no charging current
        (*good[:4], 0.0, good[5]),                             # no ramp
        (*good[:5], 0.0),                                      # no edges
    ]
    for bad in bad_cases:
        with pytest.raises(MeasureError):
            edge_psd(*bad)
