"""Tests of ftpll.smallsig: ASCII raw files, supply rejection from an AC table, device noise."""

import numpy as np
import pytest

from ftpll.measure import MeasureError
from ftpll.smallsig import device_noise, psrr_db, read_raw


def raw_text(names, rows, complex_plot=False):
    head = ["Title: test", "Date: today", "Plotname: AC Analysis",
            f"Flags: {'complex' if complex_plot else 'real'}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    head.append("Values:")
    for k, row in enumerate(rows):
        cells = [f"{v.real:.6e},{v.imag:.6e}" if complex_plot else f"{v:.6e}" for v in row]
        head.append(f" {k}\t{cells[0]}")
        head += [f"\t{cell}" for cell in cells[1:]]
    return "\n".join(head) + "\n"


def test_read_complex_table_and_psrr(tmp_path):
    freq = [1e6, 1e7, 1e8]
    vdd = [1 + 0j, 1 + 0j, 1 + 0j]
    vout = [0.1j, 0.01 + 0j, 0.02 - 0.02j]           # 20 dB, 40 dB, 30.97 dB
    path = tmp_path / "ac.raw"
    path.write_text(raw_text(["frequency", "v(vdd)", "v(out)"],
                             [[complex(f), a, b] for f, a, b in zip(freq, vdd, vout)], True))
    data = read_raw(path)
    assert data["v(out)"][0] == pytest.approx(0.1j)
    f = data["frequency"]
    assert psrr_db(f, data["v(vdd)"], data["v(out)"], 1e6) == pytest.approx(20.0, abs=1e-4)
    assert psrr_db(f, data["v(vdd)"], data["v(out)"], 1e7) == pytest.approx(40.0, abs=1e-4)
    assert psrr_db(f, data["v(vdd)"], data["v(out)"], 1e8) == pytest.approx(
        -20 * np.log10(abs(0.02 - 0.02j)), abs=1e-4)
    # swapped columns give the gain, not the rejection
    assert psrr_db(f, data["v(out)"], data["v(vdd)"], 1e6) == pytest.approx(-20.0, abs=1e-4)
    # between points: log-frequency interpolation of the dB values
    assert psrr_db(f, data["v(vdd)"], data["v(out)"], 10 ** 6.5) == pytest.approx(30.0, abs=1e-4)


def test_psrr_refuses_bad_tables():
    with pytest.raises(MeasureError, match="outside"):
        psrr_db([1e6, 1e7], [1, 1], [0.1, 0.1], 1e8)
    with pytest.raises(MeasureError, match="zero"):
        psrr_db([1e6, 1e7], [1, 1], [0.0, 0.1], 1e6)
    with pytest.raises(MeasureError):
        psrr_db([1e7, 1e6], [1, 1], [0.1, 0.1], 1e6)
    with pytest.raises(MeasureError):
        psrr_db([1e6, 1e7], [1], [0.1, 0.1], 1e6)


def test_read_raw_sums_repeated_names_and_fails_on_garble(tmp_path):
    path = tmp_path / "n.raw"
    names = ["frequency", "onoise_spectrum", "onoise_n.x1.m", "onoise_n.x1.m_flicker",
             "onoise_n.x1.m_flicker", "onoise_n.x1.m_idid", "onoise_r1", "onoise_r1_thermal"]
    rows = [[1e3, 7.0, 6.0, 1.0, 2.0, 3.0, 1.0, 1.0], [1e6, 4.0, 3.0, 0.0, 0.0, 3.0, 1.0, 1.0]]
    path.write_text(raw_text(names, rows))
    data = read_raw(path)
    assert data["onoise_n.x1.m_flicker"] == pytest.approx([3.0, 0.0])
    noise = device_noise(data)
    assert set(noise) == {"n.x1.m", "r1"}
    total, flicker = noise["n.x1.m"]
    assert total == pytest.approx([6.0, 3.0]) and flicker == pytest.approx([3.0, 0.0])
    assert noise["r1"][1] == pytest.approx([0.0, 0.0])
    text = path.read_text()
    (tmp_path / "short.raw").write_text(text[: len(text) - 40])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "short.raw")
    (tmp_path / "bad.raw").write_text(text.replace("7.000000e+00", "seven"))
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "bad.raw")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "missing.raw")


def test_device_noise_needs_contributions():
    with pytest.raises(MeasureError, match="contributions"):
        device_noise({"frequency": np.array([1.0]), "onoise_spectrum": np.array([1.0])})
    with pytest.raises(MeasureError, match="ambiguous"):
        device_noise({"onoise_ra": np.array([1.0]), "onoise_ra_b": np.array([1.0]),
                      "onoise_ra_b_thermal": np.array([1.0])})
    with pytest.raises(MeasureError, match="flicker above"):
        device_noise({"onoise_m1": np.array([1.0]), "onoise_m1_flicker": np.array([2.0])})
