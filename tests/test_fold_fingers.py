"""Tests of layout/fold_fingers.py: fingers fold by model, length and terminals, nothing else moves."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "fold_fingers", Path(__file__).resolve().parent.parent / "layout" / "fold_fingers.py")
ff = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ff)

NET = """* ft_x, extracted by Magic
.subckt ft_x a b c vdd vss
X0 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.95p pd=5.38u as=186n ps=0.79m w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos w=5u l=0.26u pre_layout=0
X4 a h b vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
X5 c g b vdd sg13_lv_pmos w=1u
+ l=0.13u ng=2 pre_layout=0
X6 a vss cap_cmim l=7u w=7u
C0 a b 1.5e-15
.ends ft_x
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_fold_with_summed_width_and_count():
    text, fingers, count = ff.fold(NET)
    dev = devices(text)
    assert fingers == 6 and count == 4
    # X0, X1 (drain and source the other way round) and X2: 12 um in 3 fingers
    assert dev["X0"][1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert "w=12u" in dev["X0"] and "ng=3" in dev["X0"] and "l=0.13u" in dev["X0"]
    assert "X1" not in dev and "X2" not in dev


def test_other_length_gate_or_model_stays_apart():
    dev = devices(ff.fold(NET)[0])
    assert "w=5u" in dev["X3"] and "l=0.26u" in dev["X3"] and "ng=1" in dev["X3"]
    assert dev["X4"][2] == "h" and "w=5u" in dev["X4"]
    assert dev["X5"][5] == "sg13_lv_pmos" and "w=1u" in dev["X5"] and "ng=2" in dev["X5"]


def test_junctions_are_left_to_the_model_and_other_lines_kept():
    text = ff.fold(NET)[0]
    assert not any(k in text for k in (" as=", " ad=", " ps=", " pd="))
    assert "pre_layout=0" in devices(text)["X0"]
    assert "X6 a vss cap_cmim l=7u w=7u" in text and "C0 a b 1.5e-15" in text
    assert text.splitlines()[1].startswith(".subckt ft_x") and text.rstrip().endswith(".ends ft_x")


def test_numbers_with_suffixes():
    assert ff.number("0.95p") == pytest.approx(0.95e-12)
    assert ff.number("2meg") == pytest.approx(2e6)
    assert ff.number("1e-15") == pytest.approx(1e-15)
    with pytest.raises(ff.FoldError):
        ff.number("5uu")


@pytest.mark.parametrize("bad", ["X9 a g b vss sg13_lv_nmos l=0.13u", "X9 a g b vss sg13_lv_nmos w=5u l=0.13u m=2",
                                 "X9 a g b vss sg13_lv_nmos w=5u l=0.13u junk", "X9 a g b vss sg13_lv_nmos w=5x l=1u"])
def test_garbled_device_fails(bad):
    with pytest.raises(ff.FoldError):
        ff.fold(NET.replace("X6 a vss", bad + "\nX6 a vss"))


def test_main_fails_on_a_missing_or_empty_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        ff.main(["fold", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert ff.main(["fold", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "in.spice").write_text(NET)
    assert ff.main(["fold", str(tmp_path / "in.spice"), str(tmp_path / "out.spice")]) == 0
    assert "ng=3" in (tmp_path / "out.spice").read_text()
