"""Known answers for the agreement figures: records made from the model itself, then altered."""

import copy

import numpy as np
import pytest

from ftpll import agree, model

FLAGS = "-GKP_HIGH=10 -GKI_HIGH=32 -GT_ACQ=6 -GT_SET=28"   # a near-lock build's registers
T_REF, LSB, DELAY, DF = 1 / 150e6, 259.8e3, 2.3e-9, 90e3


def record(offset=-1.5e-12, start=20e-12, cycles=46, delay=DELAY, df=DF, flags=FLAGS, p_step=None):
    """A loop record whose 'transistor' run is the model's own from the same start: the DCO
    df off at the presets, its codes arriving `delay` after each reference edge, its P unit
    moving the divider's edge by p_step (default agree.P_UNIT LSB for agree.P_WINDOW)."""
    regs = model.registers_as_built(flags)
    p = (None, None) if p_step is None else (-p_step, p_step)
    params = agree.model_params(T_REF, 32, LSB, offset, delay, 1 + regs["PIPE"], *p)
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
    assert out["settle_err_pct"] == 0 and out["peak_err_pct"] < 0.2
    assert out["balance_point_ps"] == pytest.approx(-1.5, abs=0.3)   # found from the decisions
    assert out["code_delay_ns"] == pytest.approx(2.3, abs=0.02)       # from the phase increments
    assert out["df_run_hz"] == pytest.approx(DF, abs=3e3)
    assert out["df_record_hz"] == -100e3
    assert out["latency_cycles"] == 1
    assert 0 < out["settle_cycles_transistor"] < 30


@pytest.mark.parametrize("delay, df", [(1.05e-9, -120e3), (3.2e-9, 250e3)])
def test_timing_fit_known_answers_both_ways(delay, df):
    d, _, lsb = agree.code_timing(record(delay=delay, df=df))
    assert d * T_REF == pytest.approx(delay, abs=0.02e-9)
    assert lsb == pytest.approx(LSB, rel=0.005)
    assert agree.agreement(record(delay=delay, df=df))["df_run_hz"] == pytest.approx(df, abs=3e3)


@pytest.mark.parametrize("nominal", [0.8 * LSB, 1.25 * LSB])
def test_the_runs_own_lsb_not_the_benchs(nominal):
    # the bench's nominal LSB 20% off either way: the fit finds the run's, and the run agrees
    rec = record()
    rec["dco"]["lsb_hz"] = nominal
    out = agree.agreement(rec)
    assert out["lsb_run_hz"] == pytest.approx(LSB, rel=0.005)
    assert out["settle_err_pct"] == 0 and out["peak_err_pct"] < 0.2
    rec["dco"]["lsb_hz"] = 2.5 * LSB                           # more than a factor of two off
    with pytest.raises(agree.AgreeError, match="factor of two"):
        agree.agreement(rec)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_p_step_known_answers(scale):
    # a run whose P unit moves the edge by half or twice one LSB over a quarter period
    nominal = LSB * T_REF / 4 / 4.8e9
    rec = record(p_step=scale * nominal)
    out = agree.agreement(rec)
    assert out["p_step_ps"] == pytest.approx(1e12 * scale * nominal, rel=0.03)


def test_start_phase_after_the_first_cycle():
    # a receiver that recovers 2 ps from the reference's step over the first cycle: every phase
    # after edge 0 is 2 ps lower; the model starts from the phase the loop saw and agrees
    rec = record()
    base = agree.agreement(rec)
    assert base["start_phase_ps"] == pytest.approx(20.0, abs=0.05)
    phases = np.asarray(rec["phase_s"])
    phases[1:] -= 2e-12
    rec["phase_s"] = phases.tolist()
    out = agree.agreement(rec)
    assert out["start_phase_ps"] == pytest.approx(18.0, abs=0.05)
    assert out["peak_err_pct"] < 1 and out["settle_err_pct"] == 0


def test_p_step_of_the_wrong_sign_fails():
    rec = record(p_step=-LSB * T_REF / 4 / 4.8e9)             # pp lowers the frequency
    with pytest.raises(agree.AgreeError, match="P step"):
        agree.agreement(rec)
    rec = record()
    rec["pp"], rec["pn"] = [0] * len(rec["pp"]), [0] * len(rec["pn"])   # no P request at all
    with pytest.raises(agree.AgreeError):
        agree.agreement(rec)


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
    # the model's LSB and timing are fitted to the altered run too, so its settling moves from
    # the unaltered one's, but not to the altered run's; the figure is the ratio of the two, and
    # past the row's 20%
    assert out["settle_cycles_model"] < 2 * settle - 2
    assert out["settle_err_pct"] == pytest.approx(100 * abs(out["settle_cycles_model"] / (2 * settle) - 1))
    assert out["settle_err_pct"] > 20


def test_factor_two_in_overshoot_caught_both_ways():
    # an overshoot well past 3 ps, all of it before TRACK (whose P step the run's own fit takes)
    rec = record(start=40e-12, cycles=60, flags=FLAGS + " -GT_SET=42")
    base = agree.agreement(rec)
    errors = np.asarray(rec["phase_s"])
    assert base["peak_ps_transistor"] > 6
    for scale in (2.0, 0.5):                               # the transistor's peak twice or half the model's
        altered = copy.deepcopy(rec)
        bent = errors.copy()
        far = (np.sign(bent) != np.sign(errors[0])) & (np.abs(bent) > 3e-12)   # away from the balance point
        far &= np.asarray(rec["gear"]) != 3                 # before TRACK (the P step's own fit)
        bent[far] *= scale
        altered["phase_s"] = bent.tolist()
        out = agree.agreement(altered)
        assert out["peak_ps_transistor"] == pytest.approx(scale * base["peak_ps_transistor"])
        # the model's inputs are fitted to the altered run as well, so its peak moves too; the
        # figure is still the ratio of the two peaks, and past the row's 20%
        assert out["peak_err_pct"] == pytest.approx(100 * abs(out["peak_ps_model"] / out["peak_ps_transistor"] - 1))
        assert out["peak_err_pct"] > 30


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
    assert (regs["KP_HIGH"], regs["KI_HIGH"], regs["T_ACQ"], regs["T_SET"]) == (10, 32, 6, 28)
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


def test_measured_p_step_from_the_plant():
    from ftpll.agree import AgreeError, measured_p_step
    assert measured_p_step({}) is None
    assert measured_p_step({"plant": {"lsb_hz": 1}}) is None
    assert measured_p_step({"plant": {"p_pos_s": -0.02e-12}}) == pytest.approx(0.02e-12)
    with pytest.raises(AgreeError):
        measured_p_step({"plant": {"p_pos_s": 0.02e-12}})     # pp moving the edge later
    with pytest.raises(AgreeError):
        measured_p_step({"plant": {"p_pos_s": "x"}})


@pytest.mark.parametrize("r", [1.5e-12, -2.5e-12])
def test_timing_fit_takes_an_alternating_phase_out(r):
    # the receiver's two copies: every other reference edge r later; the fit's delay and LSB
    # stay those of the run without it
    plain = agree.code_timing(record(delay=1.05e-9, df=-120e3))
    rec = record(delay=1.05e-9, df=-120e3)
    rec["phase_s"] = [phi + r * (-1) ** k for k, phi in enumerate(rec["phase_s"])]
    d, c, lsb = agree.code_timing(rec)
    assert d == pytest.approx(plain[0], abs=0.01)
    assert lsb == pytest.approx(plain[2], rel=0.005)
    assert c == pytest.approx(plain[1], abs=0.05e-12)
