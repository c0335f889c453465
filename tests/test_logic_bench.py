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


def write_table(path, rows, header="# corner typ ft_dco extracted\n# band f_fine0_hz f_fine255_hz\n"):
    path.write_text(header + "".join(f"{b} {lo:.6e} {hi:.6e}\n" for b, lo, hi in rows))
    return path


def ramp_rows(carry_drop=0.0):
    """Bands 17 MHz apart from 4.4 GHz, 64 MHz of fine range; bands from 32 up carry_drop lower."""
    return [(b, 4.4e9 + 17e6 * b - (carry_drop if b >= 32 else 0.0),
             4.464e9 + 17e6 * b - (carry_drop if b >= 32 else 0.0)) for b in range(64)]


def test_bank_table_reads_every_band(tmp_path):
    table = cases.bank_table("typ", write_table(tmp_path / "t.txt", ramp_rows()))
    assert len(table["fine0"]) == 64 and table["fine0"][10] == pytest.approx(4.57e9)
    assert table["fine255"][10] == pytest.approx(4.634e9)
    assert cases.table_f(table, 10, 255) == pytest.approx(4.634e9)
    assert cases.table_f(table, 10, 127.5) == pytest.approx(4.602e9)


@pytest.mark.parametrize("garble", ["missing", "repeated", "falling", "text", "extra"])
def test_bank_table_refuses_garble(tmp_path, garble):
    rows = ramp_rows()
    if garble == "missing":
        rows = rows[:40] + rows[41:]
    elif garble == "repeated":
        rows = rows + [rows[5]]
    elif garble == "falling":
        rows[7] = (7, rows[7][2], rows[7][1])
    path = write_table(tmp_path / "t.txt", rows)
    if garble == "text":
        path.write_text(path.read_text().replace("12 ", "twelve ", 1))
    elif garble == "extra":
        path.write_text(path.read_text() + "64 4.9e9 5.0e9 7\n")
    with pytest.raises(ValueError):
        cases.bank_table("typ", path)
    with pytest.raises(OSError):
        cases.bank_table("typ", tmp_path / "none.txt")


def test_carry_length_counts_the_bits_that_clear():
    assert [cases.carry_length(b) for b in (0, 1, 2, 3, 7, 30, 31, 47, 62)] == [0, 1, 0, 2, 3, 0, 5, 4, 0]


def test_carries_in_range_keeps_those_the_range_walks_across(tmp_path):
    table = cases.bank_table("typ", write_table(tmp_path / "t.txt", ramp_rows(10e6)))
    # walk up at fine 217 of band b: 4.4 GHz + 17 MHz b + 54.4 MHz; walk down at fine 38 of b + 1
    # (4.90-4.95 GHz: up from 27, down to 28, 29, 30 and 31; 28 and 30 are steps of bit 0 alone,
    # and 31 -> 32 only by its walk down, from 4.9435 GHz, its walk up leaving at 4.981 GHz)
    got = cases.carries_in_range(table, 217, 38, out_range=(4.90e9, 4.95e9))
    assert got == [27, 29, 31]
    assert cases.carries_in_range(table, 217, 38, out_range=(4.90e9, 4.93e9)) == [27, 29]
    assert cases.carries_in_range(table, 217, 38, out_range=(4.0e9, 4.1e9)) == []
