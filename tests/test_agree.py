"""Known answers for the agreement figures: records made from the model itself, then altered."""

import copy

import numpy as np
import pytest

from ftpll import agree, model

FLAGS = "-GKP_HIGH=10 -GKI_HIGH=16 -GT_ACQ=6 -GT_SET=28"   # a near-lock build's registers
T_REF, LSB, DELAY, DF = 1 / 150e6, 259.8e3, 2.3e-9, 90e3


def record(offset=-1.5e-12, start=20e-12, cycles=46, delay=DELAY, df=DF, flags=FLAGS):
    """A loop record whose 'transistor' run is the model's own from the same start: the DCO
    df off at the presets, its codes arriving `delay` after each reference edge."""
    regs = model.registers_as_built(flags)
    params = agree.model_params(T_REF, 32, LSB, offset, delay, 1 + regs["PIPE"])
    requests = []
    trace = model.simulate(params, regs, cycles=cycles, f_dco=4.8e9 + df, band=33, fine=137, tail=18,
                           start="HOLD", phi0=start,
                           each_cycle=lambda k, plant, out: requests.append((out.pp, out.pn)))
    return {"t_ref": T_REF, "n_div": 32, "phase_s": trace.phi.tolist(), "early": trace.early.tolist(),
            "fine": trace.fine.tolist(), "gear": trace.gear.tolist(),
            "pp": [p for p, _ in requests], "pn": [n for _, n in requests],
            "presets": {"band": 33, "fine_release": 137, "tail": 18}, "dco": {"lsb_hz": LSB},
            "start": {"df_hz": -100e3}, "logic": regs}


def test_same_run_agrees_and_its_timing_is_found():
    out = agree.agreement(record())
    # the fitted timing reproduces the run to a small fraction of a per cent
    assert out["settle_err_pct"] == 0 and out["peak_err_pct"] < 0.1
    assert out["balance_point_ps"] == pytest.approx(-1.5, abs=0.3)   # found from the decisions
    assert out["code_delay_ns"] == pytest.approx(2.3, abs=0.02)       # from the phase increments
    assert out["df_run_hz"] == pytest.approx(DF, abs=3e3)
    assert out["df_record_hz"] == -100e3
    assert out["latency_cycles"] == 1
    assert 0 < out["settle_cycles_transistor"] < 30


@pytest.mark.parametrize("delay, df", [(1.05e-9, -120e3), (3.2e-9, 250e3)])
def test_timing_fit_known_answers_both_ways(delay, df):
    d, _ = agree.code_timing(record(delay=delay, df=df))
    assert d * T_REF == pytest.approx(delay, abs=0.02e-9)
    assert agree.agreement(record(delay=delay, df=df))["df_run_hz"] == pytest.approx(df, abs=3e3)


def test_factor_two_in_settling_caught():
    rec = record()
    settle = agree.agreement(rec)["settle_cycles_transistor"]
    errors = np.asarray(rec["phase_s"])
    # the transistor run settles twice as late: its error stays at +6 ps until 2 x settle (and
    # its detector says late there, as it would)
    slow, early = errors.copy(), np.asarray(rec["early"])
    slow[settle:2 * settle] = 6e-12
    early[settle:2 * settle] = 0
    rec["phase_s"], rec["early"] = slow.tolist(), early.tolist()
    out = agree.agreement(rec)
    assert out["settle_cycles_transistor"] == 2 * settle
    assert out["settle_err_pct"] == pytest.approx(50.0)


def test_factor_two_in_overshoot_caught_both_ways():
    rec = record(start=40e-12)                             # an overshoot well past 3 ps
    base = agree.agreement(rec)
    errors = np.asarray(rec["phase_s"])
    assert base["peak_ps_transistor"] > 6
    for scale, expect in ((2.0, 50.0), (0.5, 100.0)):      # transistor peak x2: |1/2 - 1|; x1/2: |2 - 1|
        altered = copy.deepcopy(rec)
        bent = errors.copy()
        far = (np.sign(bent) != np.sign(errors[0])) & (np.abs(bent) > 3e-12)   # away from the balance point
        bent[far] *= scale
        altered["phase_s"] = bent.tolist()
        out = agree.agreement(altered)
        assert out["peak_ps_transistor"] == pytest.approx(scale * base["peak_ps_transistor"])
        assert out["peak_err_pct"] == pytest.approx(expect, abs=2)


def test_overshoot_is_not_the_start_error():
    # start 20 ps, crosses at index 3, largest opposite error -4 ps: the peak is 4, not 20
    assert agree.overshoot([20e-12, 12e-12, 3e-12, -2e-12, -4e-12, -1e-12, 1e-12]) == pytest.approx(4e-12)
    # from a negative start the overshoot is positive-going; values in either order
    assert agree.overshoot([-20e-12, -5e-12, 3e-12, 7e-12, 2e-12]) == pytest.approx(7e-12)
    assert agree.overshoot([-20e-12, -5e-12, 7e-12, 3e-12, 2e-12]) == pytest.approx(7e-12)
    # errors of the start's sign after the crossing do not count
    assert agree.overshoot([20e-12, -3e-12, 15e-12, -1e-12]) == pytest.approx(3e-12)


def test_run_that_never_crosses_fails():
    with pytest.raises(agree.AgreeError, match="never crosses"):
        agree.overshoot([20e-12, 10e-12, 5e-12, 2e-12, 1e-12])
    with pytest.raises(agree.AgreeError):
        agree.overshoot([20e-12, 5e-12, 0.0, 1e-12])          # touches zero, never past it
    rec = record()
    rec["phase_s"] = [abs(e) + 1e-13 for e in rec["phase_s"]]
    with pytest.raises(agree.AgreeError):
        agree.agreement(rec)


def test_balance_point_from_decisions():
    phases = np.array([-3, -1, -0.5, 0.2, 1.0, 2.5]) * 1e-12
    early = (phases < 0.1e-12).astype(int)
    assert agree.balance_point(phases, early) == pytest.approx(-0.15e-12)
    assert agree.balance_point(phases[::-1], early[::-1]) == pytest.approx(-0.15e-12)
    with pytest.raises(agree.AgreeError):
        agree.balance_point(phases, np.ones(6))                # one sign only
    with pytest.raises(agree.AgreeError, match="contradict"):
        agree.balance_point(phases, 1 - early)                 # decisions against their phases


def test_gear_timing_must_match():
    rec = record()
    rec["logic"]["T_ACQ"] = 10                                 # the model would shift later
    with pytest.raises(agree.AgreeError, match="gears"):
        agree.agreement(rec)


def test_latency_must_be_the_rtls():
    rec = record()
    assert agree.code_latency(rec["early"], rec["fine"], rec["gear"], rec["logic"]) == 1
    rec["logic"]["PIPE"] = 1                                   # the build says one stage more
    with pytest.raises(agree.AgreeError, match="edges after a decision"):
        agree.agreement(rec)
    late = record(flags=FLAGS + " -GPIPE=1")                   # a run whose codes do move later
    assert agree.code_latency(late["early"], late["fine"], late["gear"], late["logic"]) == 2


def test_registers_come_from_the_record():
    rec = record()
    regs = agree.record_registers(rec)
    assert (regs["KP_HIGH"], regs["KI_HIGH"], regs["T_ACQ"], regs["T_SET"]) == (10, 16, 6, 28)
    assert regs["KP_MED"] == model.REGISTERS["KP_MED"]
    rec["logic"]["KP_HIGH"] = 40                               # wider than its field
    with pytest.raises(agree.AgreeError):
        agree.agreement(rec)


@pytest.mark.parametrize("key", agree.REQUIRED)
def test_missing_key_fails(key):
    rec = record()
    del rec[key]
    with pytest.raises(agree.AgreeError, match=key):
        agree.agreement(rec)


def test_garbled_record_fails():
    for change in ({"phase_s": ["a", "b"]}, {"early": [0, 1]}, {"dco": {"lsb_hz": -1}},
                   {"logic": {"KP_HIGH": 8}}, {"presets": {"band": 33}}, {"t_ref": "x"},
                   {"start": {}}, {"fine": [137] * 46}):
        rec = record()
        rec.update(change)
        with pytest.raises(agree.AgreeError):
            agree.agreement(rec)
    with pytest.raises(agree.AgreeError):
        agree.agreement([1, 2, 3])
