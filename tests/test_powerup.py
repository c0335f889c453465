"""The power-up hand deck: what it drives and saves, and its refusals."""

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("powerup_bench",
                                              Path(__file__).parent.parent / "benches" / "powerup.py")
powerup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerup)


def test_deck_ramps_the_supply_and_holds_the_logic_inputs_low():
    deck = powerup.deck("/h/typ.spice", 1.14, "gear", 20e-9)
    assert "Vsup sup 0 pwl(0 0 2e-06 1.14)" in deck
    assert ".options method=gear" in deck and "tran 10n 6e-05 0 2e-08" in deck
    for name in powerup.INPUTS:
        assert f"R{name} {name} 0 1k" in deck
    assert "dco_en" in powerup.INPUTS and "div_rst" in powerup.INPUTS
    saved = [line for line in deck.splitlines() if line.startswith("wrdata")][0]
    assert all(f"v({node})" in saved for node in powerup.NODES)


def test_main_refuses_an_unknown_corner_and_a_bad_step(monkeypatch, tmp_path):
    assert powerup.main(["powerup.py", "nokit"]) == 2
    assert powerup.main(["powerup.py"]) == 2
    monkeypatch.setattr(powerup, "ROOT", tmp_path)              # no header there
    assert powerup.main(["powerup.py", "typ", str(tmp_path / "out")]) == 2
    (tmp_path / "build" / "spice").mkdir(parents=True)
    (tmp_path / "build" / "spice" / "typ.spice").write_text("* header\n")
    monkeypatch.setenv("POWERUP_MAXSTEP", "fifty")
    assert powerup.main(["powerup.py", "typ", str(tmp_path / "out")]) == 2
