"""Tests of the logic bench's own reading code: the register map read from ft_pkg, the phase
figures of a closed-loop trace, and cocotb's results file."""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic_cocotb"


def load(name):
    sys.path.insert(0, str(BENCH))
    try:
        spec = importlib.util.spec_from_file_location(f"logic_bench_{name}", BENCH / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    finally:
        sys.path.remove(str(BENCH))


cases = load("cases")
run = load("run")


def test_package_constants_read_from_the_rtl():
    k = cases.package_constants()
    assert (k["ST_RESET"], k["ST_HOLD"], k["ST_TRACK"], k["ST_CAL_FAIL"]) == (0, 1, 4, 10)
    assert (k["A_CTRL"], k["A_STATUS"], k["A_SBAND"], k["A_STAIL"]) == (0, 13, 14, 15)
    assert k["DEF_CTRL"] == 0b10011100          # written 8'b10_0_111_00


def test_package_constants_missing_name_fails(tmp_path):
    text = (ROOT / "rtl" / "ft_pkg.sv").read_text().replace("ST_CAL_FAIL", "ST_CALFAIL")
    garbled = tmp_path / "ft_pkg.sv"
    garbled.write_text(text)
    with pytest.raises(RuntimeError, match="ST_CAL_FAIL"):
        cases.package_constants(garbled)


def test_peak_abs_takes_the_larger_magnitude_of_either_sign():
    assert cases.peak_abs([1e-12, -3e-12, 2e-12]) == pytest.approx(3e-12)
    assert cases.peak_abs([-1e-12, 3e-12, -2e-12]) == pytest.approx(3e-12)
    assert cases.peak_abs([math.nan, -0.5e-12, math.nan]) == pytest.approx(0.5e-12)


def test_peak_to_peak_skips_nan_and_is_order_blind():
    assert cases.peak_to_peak([4e-12, math.nan, -2e-12, 1e-12]) == pytest.approx(6e-12)
    assert cases.peak_to_peak([1e-12, -2e-12, 4e-12]) == pytest.approx(6e-12)


def test_longest_run_counts_equal_neighbours():
    assert cases.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert cases.longest_run([1, 1, 0, 0, 0, 0]) == 4
    assert cases.longest_run([]) == 0


def test_phase_figures_fail_without_a_finite_value():
    with pytest.raises(ValueError):
        cases.peak_abs([math.nan, math.nan])
    with pytest.raises(ValueError):
        cases.peak_to_peak([])


def test_results_count_failures_and_errors(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite name="all">'
                   '<testcase name="a"/>'
                   '<testcase name="b"><failure message="x"/></testcase>'
                   '<testcase name="c"><error message="y"/></testcase>'
                   '</testsuite></testsuites>')
    assert run.read_results(xml) == [("a", True), ("b", False), ("c", False)]


@pytest.mark.parametrize("text", [None, "<testsuites><testsuite", "<testsuites></testsuites>",
                                  '<testsuites><testcase/></testsuites>'])
def test_results_missing_garbled_or_empty_fail(tmp_path, text):
    xml = tmp_path / "results.xml"
    if text is not None:
        xml.write_text(text)
    with pytest.raises(ValueError):
        run.read_results(xml)
