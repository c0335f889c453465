"""Known answers for the agreement figures: records made from the model itself, then altered."""

import copy

import numpy as np
import pytest

from ftpll import agree, model

REGS = {"FRAC": 6, "PIPE": 0, "KP_HIGH": 8, "KP_MED": 3, "KI_HIGH": 16, "KI_MED": 16, "KI_LOW": 1,
        "T_ACQ": 10, "T_SET": 24}


def record(offset=-1.8e-12, start=20e-12, cycles=47):
    """A loop record whose 'transistor' run is the model's own from the same start."""
    rec = {"f_ref": 150e6, "n_div": 32, "fine_lsb_hz": 252.6e3, "code_delay_s": 1e-9,
           "presets": {"band": 33, "fine": 138, "tail": 18}, "freq_error_hz": 0.5 * 252.6e3,
           "registers": dict(REGS)}
    regs = dict(model.REGISTERS)
    regs.update(REGS)
    trace = model.simulate(agree.model_params(rec, offset), regs, cycles=cycles,
                           f_dco=4.8e9 + rec["freq_error_hz"], band=33, fine=138, tail=18,
                           start="HOLD", phi0=start)
    rec.update(phase_errors_s=trace.phi.tolist(), early=trace.early.tolist(), gear=trace.gear.tolist())
    return rec


def test_same_run_agrees():
    out = agree.agreement(record())
    assert out["settle_err_pct"] == 0 and out["peak_err_pct"] == 0
    assert out["balance_point_ps"] == pytest.approx(-1.8, abs=0.3)   # found from the decisions
    assert 0 < out["settle_cycles_transistor"] < 47


def test_factor_two_in_settling_caught():
    rec = record()
    settle = agree.agreement(rec)["settle_cycles_transistor"]
    errors = np.asarray(rec["phase_errors_s"])
    # the transistor run settles twice as late: its error stays at +6 ps until 2 x settle (and
    # its detector says late there, as it would)
    slow, early = errors.copy(), np.asarray(rec["early"])
    slow[settle:2 * settle] = 6e-12
    early[settle:2 * settle] = 0
    rec["phase_errors_s"], rec["early"] = slow.tolist(), early.tolist()
    out = agree.agreement(rec)
    assert out["settle_cycles_transistor"] == 2 * settle
    assert out["settle_err_pct"] == pytest.approx(50.0)


def test_factor_two_in_overshoot_caught_both_ways():
    rec = record()
    base = agree.agreement(rec)
    errors = np.asarray(rec["phase_errors_s"])
    assert base["peak_ps_transistor"] > 6                  # halved, it still tops the errors near 0
    for scale, expect in ((2.0, 50.0), (0.5, 100.0)):      # transistor peak x2: |1/2 - 1|; x1/2: |2 - 1|
        altered = copy.deepcopy(rec)
        bent = errors.copy()
        far = (np.sign(bent) != np.sign(errors[0])) & (np.abs(bent) > 3e-12)   # away from the balance point
        bent[far] *= scale
        altered["phase_errors_s"] = bent.tolist()
        out = agree.agreement(altered)
        assert out["peak_ps_transistor"] == pytest.approx(scale * base["peak_ps_transistor"])
        assert out["peak_err_pct"] == pytest.approx(expect)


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
    rec["phase_errors_s"] = [abs(e) + 1e-13 for e in rec["phase_errors_s"]]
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
    rec["registers"]["T_ACQ"] = 14                             # the model would shift later
    with pytest.raises(agree.AgreeError, match="gears"):
        agree.agreement(rec)


@pytest.mark.parametrize("key", agree.REQUIRED)
def test_missing_key_fails(key):
    rec = record()
    del rec[key]
    with pytest.raises(agree.AgreeError, match=key):
        agree.agreement(rec)


def test_garbled_record_fails():
    for change in ({"phase_errors_s": ["a", "b"]}, {"early": [0, 1]}, {"fine_lsb_hz": -1},
                   {"registers": {"KP_HIGH": 8}}, {"presets": {"band": 33}}, {"code_delay_s": "x"}):
        rec = record()
        rec.update(change)
        with pytest.raises(agree.AgreeError):
            agree.agreement(rec)
    with pytest.raises(agree.AgreeError):
        agree.agreement([1, 2, 3])
