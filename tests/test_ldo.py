"""Tests of the ldo bench's measurement code (benches/ldo.py)."""
import importlib.util

import os

import pytest

_spec = importlib.util.spec_from_file_location(
    "ldo_bench", os.path.join(os.path.dirname(__file__), "..", "benches", "ldo.py"))
ldo = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ldo)


def test_parse_measures_reads_meas_and_echo_lines():
    log = ("Circuit: x\nvin_a_1mhz          =  1.000000e+00\n"
           "vouta = 1.0012\nv(vref) = 4.99e-01\n")
    m = ldo.parse_measures(log, ["vin_a_1mhz", "vouta"])
    assert m["vin_a_1mhz"] == 1.0
    assert m["vouta"] == pytest.approx(1.0012)


def test_parse_measures_does_not_take_a_longer_name():
    # 'vouta' must not be read from 'vouta_b = ...'
    with pytest.raises(ldo.BenchError, match="vouta missing"):
        ldo.parse_measures("vouta_b = 2.0\n", ["vouta"])


def test_parse_measures_missing_or_garbled_fails():
    with pytest.raises(ldo.BenchError, match="missing"):
        ldo.parse_measures("vouta = 1.0\n", ["voutb"])
    with pytest.raises(ldo.BenchError, match="missing"):
        ldo.parse_measures("voutb = failed\n", ["voutb"])
    with pytest.raises(ldo.BenchError, match="different values"):
        ldo.parse_measures("voutb = 1.0\nvoutb = 0.5\n", ["voutb"])


def test_psrr_known_answer_and_direction():
    # 60 mV in, 1.9 mV out: 20 log10(31.6) = 30.0 dB; swapping the arguments flips the sign
    assert ldo.psrr_db(0.06, 0.06 / 31.6227766) == pytest.approx(30.0, abs=1e-6)
    assert ldo.psrr_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-3)
    assert ldo.psrr_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-3)


def test_psrr_rejects_zero_or_missing_ripple():
    with pytest.raises(ldo.BenchError):
        ldo.psrr_db(1.0, 0.0)
    with pytest.raises(ldo.BenchError):
        ldo.psrr_db(float("nan"), 1.0)


def test_worst_picks_the_lowest_in_both_orders():
    a = {"psrr_a_1mhz_db": 25.0, "psrr_b_1mhz_db": 18.0}
    b = {"psrr_b_1mhz_db": 18.0, "psrr_a_1mhz_db": 25.0}
    assert ldo.worst(a) == ("psrr_b_1mhz_db", 18.0)
    assert ldo.worst(b) == ("psrr_b_1mhz_db", 18.0)
    with pytest.raises(ldo.BenchError):
        ldo.worst({})


def test_pick_trim_nearest_code_and_step():
    vrefs = [0.4850 + 0.0035 * c for c in range(8)]   # code 4 gives 0.4990, code 5 0.5025
    code, v, step = ldo.pick_trim(vrefs)
    assert code == 4
    assert v == pytest.approx(0.4990)
    assert step == pytest.approx(0.0035)
    # the same values 2.5 mV lower: code 5 (0.5000 V) is nearest
    code, _, _ = ldo.pick_trim([x - 0.0025 for x in vrefs])
    assert code == 5


def test_pick_trim_rejects_reversed_short_or_flat_trim():
    with pytest.raises(ldo.BenchError, match="does not raise"):
        ldo.pick_trim([0.51 - 0.003 * c for c in range(8)])
    with pytest.raises(ldo.BenchError, match="does not raise"):
        ldo.pick_trim([0.5] * 8)
    with pytest.raises(ldo.BenchError, match="8 trim codes"):
        ldo.pick_trim([0.5, 0.503])


def test_decks_hold_the_signoff_includes_and_the_cells():
    for deck in (ldo.dc_deck, ldo.ac_deck):
        d = deck("H.spice", "N.spice", 1.14, top="/p/cells/ft_top.spice")
        assert d.startswith("*")
        # ft_top after the header and the leaf cells it uses
        assert d.index(".include H.spice") < d.index(".include N.spice") \
            < d.index(".include /p/cells/ft_top.spice")
    t = ldo.trim_deck("H.spice", "N.spice", 1.2)
    assert all(f"trimvref{c}" in t for c in range(8))


def test_main_deck_default_top_is_the_project_cell():
    assert ldo.TOP_CELL.is_absolute()
    assert ldo.TOP_CELL.parts[-2:] == ("cells", "ft_top.spice")
    assert ldo.TOP_CELL.is_file()
    assert f".include {ldo.TOP_CELL}\n" in ldo.dc_deck("H", "N", 1.2)
    assert f".include {ldo.TOP_CELL}\n" in ldo.ac_deck("H", "N", 1.2)


@pytest.mark.parametrize("deck", ["dc_deck", "ac_deck"])
def test_main_deck_instantiates_ft_top_with_the_real_loads(deck):
    d = getattr(ldo, deck)("H.spice", "N.spice", 1.2)
    assert ("Xtop ref clk_out ref_clk div_clk early swing_hi win b5 b4 b3 b2 b1 b0 "
            "f7 f6 f5 f4 f3 f2 f1 f0\n+ ppreq pnreq t4 t3 t2 t1 t0 dco_en div_rst ta tb vdd 0 "
            "ft_top\n") in d
    # no stand-in loads, no separate LDO or bias instances: the blocks are inside ft_top
    assert "ft_ldo" not in d and "ft_bias" not in d and "Iref" not in d
    assert "rshunt=" in d and ".options method=trap" in d
    assert "XCload clk_out 0 cap_cmim w=11.5u l=11.5u" in d
    assert "Vref refs 0 0\nRref refs ref 50" in d
    assert "Rpkg sup sl 0.1\nLpkg sl vdd 1n" in d


@pytest.mark.parametrize("deck, level_hi", [("dc_deck", "1.2"), ("ac_deck", "1.14")])
def test_main_deck_codes_band32_fine128_tail18(deck, level_hi):
    # logic levels at the deck's own supply: the AC deck runs at vdd minus 60 mV
    d = getattr(ldo, deck)("H.spice", "N.spice", 1.2)
    high = {"b5", "f7", "t4", "t1", "dco_en"}
    for name in ["b5", "b4", "b3", "b2", "b1", "b0", "f7", "f6", "f5", "f4", "f3", "f2", "f1",
                 "f0", "t4", "t3", "t2", "t1", "t0", "ppreq", "pnreq", "win", "dco_en",
                 "div_rst"]:
        level = level_hi if name in high else "0"
        assert f"V{name} {name}_s 0 {level}\nR{name} {name}_s {name} 1k" in d, name


def test_dc_deck_steps_the_supply_down_to_the_ac_level_and_writes_the_nodes():
    d = ldo.dc_deck("H.spice", "N.spice", 1.14)
    assert "Vsup sup 0 dc 1.14 ac 1" in d
    assert "dc Vsup 1.14 1.08 -0.01\n" in d          # 7 points, 1.14 down to 1.08 V
    assert ldo.ac_supply(1.14) == (1.08, 7) and ldo.ac_supply(1.26) == (1.2, 7)
    # figures at vdd are the sweep's first point; the state handed on is its last
    assert "let vouta = v(xtop.vdco)[0]" in d and "let voutb = v(xtop.vclk)[0]" in d
    assert "let vrefv = v(xtop.vref)[0]" in d
    assert "let isup = -i(Vsup)[0]*1e3" in d        # supply current drawn counted positive
    assert "let vsend = v(sup)[6]" in d and "let vaend = v(xtop.vdco)[6]" in d
    assert "let vbend = v(xtop.vclk)[6]" in d and "let vrend = v(xtop.vref)[6]" in d
    assert d.index("dc Vsup") < d.index("echo vouta") < d.index(f"wrnodev {ldo.NODESETS}")
    assert "ac dec" not in d and "\nop\n" not in d


def test_ac_deck_starts_from_the_nodesets_and_measures_both_rails():
    d = ldo.ac_deck("H.spice", "N.spice", 1.2, nodeset="ns.inc")
    assert "Vsup sup 0 dc 1.14 ac 1" in d              # the corner's vdd minus 60 mV
    assert ".include ns.inc\n.control\nop\n" in d
    assert "let vaop = v(xtop.vdco)" in d and "let vbop = v(xtop.vclk)" in d
    assert "let vrop = v(xtop.vref)" in d
    for f, tag in ldo.FREQS:
        assert f"meas ac vin_{tag} find vm(vdd) at={f:g}" in d
        assert f"meas ac vout_a_{tag} find vm(xtop.vdco) at={f:g}" in d
        assert f"meas ac vout_b_{tag} find vm(xtop.vclk) at={f:g}" in d
    assert d.index("echo vouta_op") < d.index("ac dec")
    assert "alter" not in d and "wrnodev" not in d


def test_nodesets_from_wrnodev_lines():
    text = ("* Intermediate Transient Solution\n* Circuit: * deck\n"
            "* Recorded at simulation time: 1.08\n"
            ".ic v(sup) = 1.08\n.ic v(xtop.vdco) = 0.991899\n.ic v(xtop.xbias.su) = 2.81698e-03\n"
            ".ic v(xtop.x1.n) = -1.5e-06\n")
    assert ldo.nodesets(text) == (".nodeset v(sup)=1.08\n.nodeset v(xtop.vdco)=0.991899\n"
                                  ".nodeset v(xtop.xbias.su)=2.81698e-03\n"
                                  ".nodeset v(xtop.x1.n)=-1.5e-06\n")


def test_nodesets_refuses_an_empty_or_garbled_file():
    with pytest.raises(ldo.BenchError, match="no node voltages"):
        ldo.nodesets("* Intermediate Transient Solution\n\n")
    with pytest.raises(ldo.BenchError, match="not understood"):
        ldo.nodesets(".ic v(a) = 1.0\n.ic v(b) = \n")
    with pytest.raises(ldo.BenchError, match="not understood"):
        ldo.nodesets(".ic v(a) = nan\n")
    with pytest.raises(ldo.BenchError, match="not understood"):
        ldo.nodesets(".ic i(vsup) = 1e-3\n")


def test_same_state_within_a_millivolt_either_way():
    dc = {"a": 0.9919, "b": 0.9911, "ref": 0.4975}
    assert ldo.same_state(dc, {"a": 0.9925, "b": 0.9905, "ref": 0.4975})
    # the zero-current state, or one rail 2 mV off, in either argument order
    low = {"a": 0.0, "b": 0.0, "ref": 0.0}
    assert not ldo.same_state(dc, low) and not ldo.same_state(low, dc)
    off = {"a": 0.9919, "b": 0.9931, "ref": 0.4975}
    assert not ldo.same_state(dc, off) and not ldo.same_state(off, dc)


def test_same_state_fails_on_unusable_input():
    dc = {"a": 0.9919, "b": 0.9911, "ref": 0.4975}
    with pytest.raises(ldo.BenchError):
        ldo.same_state(dc, {"a": float("nan"), "b": 0.99, "ref": 0.5})
    with pytest.raises(KeyError):
        ldo.same_state(dc, {"a": 0.99, "b": 0.99})


def _ideal_levels(scale_hi=1.0, scale_lo=1.0):
    his = [1.06 * (0.30 + 0.05 * c) * scale_hi for c in range(8)]
    los = [0.94 * (0.30 + 0.05 * c) * scale_lo for c in range(8)]
    return his, los


def test_swing_target_known_values():
    assert ldo.swing_target(0) == pytest.approx(0.30)
    assert ldo.swing_target(4) == pytest.approx(0.50)
    assert ldo.swing_target(7) == pytest.approx(0.65)
    with pytest.raises(ldo.BenchError):
        ldo.swing_target(8)


def test_vsw_worst_exact_levels_give_zero():
    his, los = _ideal_levels()
    _, err = ldo.vsw_worst(his, los)
    assert err == pytest.approx(0.0, abs=1e-9)


def test_vsw_worst_known_answer_and_sign():
    his, los = _ideal_levels()
    his[4] = 0.530 * 1.01          # vsw_hi 1 % high at code 4
    los[2] = 0.94 * 0.40 * 0.995   # vsw_lo 0.5 % low at code 2
    assert ldo.vsw_worst(his, los) == ("hi4", pytest.approx(1.0, abs=1e-9))
    his, los = _ideal_levels()
    los[7] = 0.94 * 0.65 * 0.98    # 2 % low: the sign is kept
    his[0] = 1.06 * 0.30 * 1.015
    assert ldo.vsw_worst(his, los) == ("lo7", pytest.approx(-2.0, abs=1e-9))


def test_vsw_worst_catches_swapped_outputs_and_factor_two():
    his, los = _ideal_levels()
    label, err = ldo.vsw_worst(los, his)           # hi and lo swapped: 11 % off
    assert abs(err) > 10.0
    label, err = ldo.vsw_worst([2 * v for v in his], los)
    assert label.startswith("hi") and err == pytest.approx(100.0, abs=1e-6)


def test_vsw_worst_picks_the_largest_in_both_orders():
    his, los = _ideal_levels()
    his[1] *= 1.003
    los[6] *= 0.996
    assert ldo.vsw_worst(his, los) == ("lo6", pytest.approx(-0.4, abs=1e-9))
    his, los = _ideal_levels()
    his[1] *= 0.996
    los[6] *= 1.003
    assert ldo.vsw_worst(his, los) == ("hi1", pytest.approx(-0.4, abs=1e-9))


def test_vsw_worst_rejects_missing_or_garbled_levels():
    his, los = _ideal_levels()
    with pytest.raises(ldo.BenchError, match="8 swing codes"):
        ldo.vsw_worst(his[:7], los)
    with pytest.raises(ldo.BenchError, match="not a positive number"):
        ldo.vsw_worst(his[:3] + [float("nan")] + his[4:], los)
    with pytest.raises(ldo.BenchError, match="not a positive number"):
        ldo.vsw_worst(his, los[:5] + [0.0] + los[6:])
    with pytest.raises(ldo.BenchError, match="not a positive number"):
        ldo.vsw_worst(his, los[:5] + ["0.56"] + los[6:])


def test_vsw_deck_sweeps_every_swing_code_at_the_trim_code():
    for loaded in (True, False):
        d = ldo.vsw_deck("H.spice", "N.spice", 1.2, 5, loaded)
        assert d.startswith("*")
        assert ".include H.spice" in d and ".include N.spice" in d
        assert all(f"vswhi{c}" in d and f"vswlo{c}" in d for c in range(8))
        assert "Vt0 t0a 0 1.2\n" in d and "Vt1 t1a 0 0\n" in d and "Vt2 t2a 0 1.2\n" in d
        assert "ft_ldo" not in d


def test_vsw_deck_detector_load_only_when_asked():
    loaded = ldo.vsw_deck("H.spice", "N.spice", 1.2, 4, True)
    open_ = ldo.vsw_deck("H.spice", "N.spice", 1.2, 4, False)
    assert loaded.count("rhigh w=") == 4 and "gh vhi" in loaded and "gl vlo" in loaded
    assert "rhigh" not in open_


def test_trim_deck_senses_the_bias_currents_and_power():
    d = ldo.trim_deck("H.spice", "N.spice", 1.2)
    for c in range(8):
        for name in ("idco", "idiv", "ibuf", "pbias"):
            assert f"echo {name}{c} = $&" in d
    assert "let id4 = -i(Vmdco)" in d      # sunk current counted positive
    assert "let iv4 = i(Vmdiv)" in d and "let ib4 = i(Vmbuf)" in d
    assert "let pb4 = 1.2*(-i(Vdd))*1e3" in d
    assert "Vmdco idco idcod 0" in d and "XPd idcod idcod vdco vdco" in d


def test_op_failure_is_told_from_other_failures():
    # what the runner quotes when the whole chip's operating point fails (ldo bench, slow, 100 Gohm)
    failed = ("ngspice run ldo_dc: ldo_dc.sp: ['Error: Transient op failed, timestep too small', "
              "'Error: The operating point could not be simulated successfully.']")
    assert ldo.OP_FAILED.search(failed)
    for other in ("ngspice run ldo_dc: ldo_dc.sp: ngspice exited 1; ['Error: unknown subckt: ft_top']",
                  "ngspice run ldo_dc: out.txt: ends at 1e-09, short of the run's end 2e-09"):
        assert not ldo.OP_FAILED.search(other)


def test_run_goes_through_the_runner_and_fails_loudly(tmp_path, monkeypatch):
    from ftpll import runner
    calls = []

    def fake_run_deck(deck, cwd=None, **kw):
        calls.append((deck, cwd))
        raise runner.RunError("d.sp: ['Error: no such model']")

    monkeypatch.setattr(ldo, "run_deck", fake_run_deck)
    with pytest.raises(ldo.BenchError, match="no such model"):
        ldo.run("* deck\n.end\n", "ldo_trim", str(tmp_path))
    assert calls and calls[0][0].name == "ldo_trim.sp" and (tmp_path / "ldo_trim.sp").is_file()


def test_op_agrees_within_one_percent_of_the_bias_alone():
    assert ldo.op_agrees(0.5003, 0.4993)
    assert ldo.op_agrees(0.4993, 0.5003)


def test_op_agrees_refuses_the_false_state_either_way():
    # the false state seen at fast: vref 6.4% below ft_bias's own
    assert not ldo.op_agrees(0.4673, 0.4993)
    assert not ldo.op_agrees(0.4993, 0.4673)
    assert not ldo.op_agrees(0.5100, 0.4993)


def test_op_agrees_fails_on_unusable_input():
    with pytest.raises(ldo.BenchError):
        ldo.op_agrees(float("nan"), 0.5)
    with pytest.raises(ldo.BenchError):
        ldo.op_agrees(0.5, 0.0)
