"""Tests of benches/handrun.py: a header's corner read back, figures picked from a log."""

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("handrun", ROOT / "benches" / "handrun.py")
handrun = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(handrun)


def header(corner):
    done = subprocess.run(["bash", str(ROOT / "benches" / "corner_header.sh"), corner],
                          capture_output=True, text=True, env={"PDK_ROOT": "/kit", "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_crossing_headers_read_back():
    # transistors, supply and temperature from the corner; passives from the other end
    assert handrun.corner_of(header("ss_bcs")) == {
        "PROCESS": "ss", "RES": "bcs", "CAP": "bcs", "HBT": "wcs", "TEMP": "125", "VDD": "1.14",
        "VREG": "0.95"}
    assert handrun.corner_of(header("ff_wcs")) == {
        "PROCESS": "ff", "RES": "wcs", "CAP": "wcs", "HBT": "bcs", "TEMP": "-40", "VDD": "1.26",
        "VREG": "1.05"}


def test_cold_and_hot_headers_read_back():
    assert handrun.corner_of(header("cold")) == {
        "PROCESS": "ss", "RES": "wcs", "CAP": "wcs", "HBT": "wcs", "TEMP": "-40", "VDD": "1.14",
        "VREG": "0.95"}
    assert handrun.corner_of(header("hot")) == {
        "PROCESS": "ff", "RES": "bcs", "CAP": "bcs", "HBT": "bcs", "TEMP": "125", "VDD": "1.14",
        "VREG": "0.95"}


def test_limits_corners_unchanged():
    assert handrun.corner_of(header("slow"))["RES"] == "wcs"
    assert handrun.corner_of(header("fast"))["RES"] == "bcs"
    assert handrun.corner_of(header("typ"))["VDD"] == "1.2"


def test_unknown_corner_fails():
    done = subprocess.run(["bash", str(ROOT / "benches" / "corner_header.sh"), "nokit"],
                          capture_output=True, text=True, env={"PDK_ROOT": "/kit", "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


@pytest.mark.parametrize("drop", [".temp", ".param vreg", "cornerRES"])
def test_header_missing_a_line_fails(drop):
    text = "\n".join(line for line in header("ss_bcs").splitlines() if drop not in line)
    with pytest.raises(handrun.HandRunError):
        handrun.corner_of(text)


def test_header_with_a_line_twice_fails():
    text = header("ss_bcs") + ".temp 27\n"
    with pytest.raises(handrun.HandRunError):
        handrun.corner_of(text)


def test_figures_from_a_log():
    log = "\n".join([
        "duty_pct = 51.09",
        "vmid                =  9.476400e-01 from=  5.0e-08 to=  5.25e-08",
        "t_r = 5.0e-08", "t_r = 5.2e-08",           # printed twice: not a figure
        "tbuf_ps_per_mv = -0.1606",
        "Note: duty = high time over period",       # no number: not a figure
        "  swing_v = .8317",
    ])
    assert handrun.figures(log) == {"duty_pct": 51.09, "vmid": 0.94764, "tbuf_ps_per_mv": -0.1606,
                                    "swing_v": 0.8317}


def test_figures_of_a_garbled_log_are_empty():
    assert handrun.figures("duty_pct = nan\nswing_v = \n= 3\n") == {}


def test_bench_lookup():
    config = {"library": {"schematic": "cells/{cell}.spice"},
              "bench": [{"name": "buffer", "deck": "benches/buffer.sp", "cell": ["ft_buf"]},
                        {"name": "bare", "command": "true"}]}
    bench, files = handrun.bench_of(config, "buffer")
    assert bench["deck"] == "benches/buffer.sp" and files == [ROOT / "cells" / "ft_buf.spice"]
    with pytest.raises(handrun.HandRunError):
        handrun.bench_of(config, "bare")            # no cells
    with pytest.raises(handrun.HandRunError):
        handrun.bench_of(config, "nokit")           # no such bench
