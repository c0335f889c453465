"""The tuning plot's reading of a band sweep: a known file, the least overlap, garbled files."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from plot_tuning import least_overlap, output_range, plot, read_bands  # noqa: E402
from ftpll.measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "tuning_known.txt"     # f0 = 4.30 GHz + 17.5 MHz a band, fine range 60 MHz,
                                       # band 40 at fine 255 only 3.5 MHz above band 41 at fine 0


def test_known_sweep_reads_in_hz_band_by_band():
    corner, netlist, f0, f255 = read_bands(KNOWN)
    assert (corner, netlist) == ("typ", "extracted")
    assert f0.shape == f255.shape == (64,)
    assert f0[0] == pytest.approx(4.30e9, rel=1e-12)
    assert f0[17] == pytest.approx(4.5975e9, rel=1e-12)
    assert f255[63] == pytest.approx(4.30e9 + 17.5e6 * 63 + 60e6, rel=1e-12)
    assert f255[40] == pytest.approx(5.021e9, rel=1e-12)


def test_known_sweep_least_overlap_is_the_narrowed_pair():
    _, _, f0, f255 = read_bands(KNOWN)
    k, worst = least_overlap(f0, f255)
    assert k == 40
    assert worst == pytest.approx(20.0, rel=1e-9)       # 3.5 MHz of a 17.5 MHz step


@pytest.mark.parametrize("narrow, wider, expect", [(5, 50, 5), (50, 5, 50)])
def test_least_overlap_picks_the_smaller_in_either_order(narrow, wider, expect):
    f0 = 4.3e9 + 20e6 * np.arange(64)
    f255 = f0 + 60e6                                    # 200% everywhere
    f255[narrow] = f0[narrow + 1] + 5e6                 # 25%
    f255[wider] = f0[wider + 1] + 6e6                   # 30%
    k, worst = least_overlap(f0, f255)
    assert (k, worst) == (expect, pytest.approx(25.0, rel=1e-9))


def test_a_pair_that_does_not_meet_reads_negative():
    f0 = 4.3e9 + 20e6 * np.arange(64)
    f255 = f0 + 60e6
    f255[12] = f0[13] - 2e6                             # a 2 MHz gap: -10%
    assert least_overlap(f0, f255) == (12, pytest.approx(-10.0, rel=1e-9))


def test_output_range_is_the_specification_s():
    assert output_range() == (4.68, 4.92)


def test_garbled_case_fails():
    with pytest.raises(MeasureError, match="line 20"):
        read_bands(CASES / "tuning_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_bands(tmp_path / "all_bands.txt")


def _variant(tmp_path, edit):
    lines = KNOWN.read_text().splitlines()
    path = tmp_path / "all_bands.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def _row(lines, band, f0, f255):
    out = list(lines)
    out[2 + band] = f"{band} {f0!r} {f255!r}"
    return out


@pytest.mark.parametrize("edit", [
    lambda ls: [],                                                  # empty
    lambda ls: ls[1:],                                              # no corner line
    lambda ls: ["# band f_fine0_hz f_fine255_hz"] + ls[2:],        # columns only
    lambda ls: ls[:2],                                              # no rows
    lambda ls: ls[:-1],                                             # band 63 missing
    lambda ls: ls[:30] + ls[31:],                                   # band 28 missing
    lambda ls: ls[:2] + [ls[3], ls[2]] + ls[4:],                    # bands 0 and 1 swapped
    lambda ls: _row(ls, 9, 4.4575e9, float("nan")),                 # not run
    lambda ls: _row(ls, 9, 4.4575, 4.5175),                         # GHz, not Hz
    lambda ls: _row(ls, 9, 4.5175e9, 4.4575e9),                     # fine columns swapped
    lambda ls: [ls[0].replace("extracted", "drawn")] + ls[1:],      # netlist not named
    lambda ls: ls[:5] + ["3 4.3e9 4.4e9 5"] + ls[6:],               # a fourth column
])
def test_garbled_variants_fail(tmp_path, edit):
    with pytest.raises(MeasureError):
        read_bands(_variant(tmp_path, edit))


def test_plot_of_the_known_sweep_is_a_small_png(tmp_path):
    out = tmp_path / "tuning.png"
    plot(KNOWN, out)
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < len(data) < 150_000
