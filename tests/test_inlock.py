"""The in-lock run's measurements: the divider's count, the correction's sign and the plant fit."""

import numpy as np
import pytest

from ftpll import inlock
from ftpll.inlock import correction_sign, count_check, dco_counts, p_step_tank, plant_fit
from ftpll.measure import MeasureError

T_REF = 1 / 150e6
N_DIV = 32
F_OUT = N_DIV / T_REF


def test_dco_counts_sine():
    t = np.linspace(0, 3 * T_REF, 60001)
    vd = np.sin(2 * np.pi * F_OUT * t + 0.3)
    edges = np.array([0.1, 1.1, 2.1]) * T_REF
    assert dco_counts(t, vd, edges) == [32, 32]
    # a DCO at 33 f_ref shows 33
    assert dco_counts(t, np.sin(2 * np.pi * 33 / T_REF * t), edges) == [33, 33]


def test_dco_counts_garbled():
    with pytest.raises(MeasureError):
        dco_counts([0, 1], [0, 1], [0.5])
    with pytest.raises(MeasureError):
        dco_counts([0, 1, 2], [0, 1], [0.1, 0.5])
    with pytest.raises(MeasureError):
        dco_counts([0, 1, 2], [-1, 1, -1], [0.1, 5.0])


def test_count_check():
    ref = np.arange(10) * T_REF
    div = ref + 2e-12
    good = count_check(ref, div, [32] * 9, N_DIV)
    assert good["in_lock_count_ok"] == 1 and good["in_lock_div_edges"] == 10
    # a missing divider edge, an extra one, or 31 DCO cycles in one gap: not the right count
    assert count_check(ref, np.delete(div, 4), [32] * 9, N_DIV)["in_lock_count_ok"] == 0
    assert count_check(ref, np.sort(np.append(div, div[3] + T_REF / 3)), [32] * 9, N_DIV)["in_lock_count_ok"] == 0
    bad = count_check(ref, div, [32] * 4 + [31] + [32] * 4, N_DIV)
    assert bad["in_lock_count_ok"] == 0 and bad["in_lock_dco_min"] == 31 and bad["in_lock_dco_max"] == 32
    # a divider at half the rate
    assert count_check(ref, div[::2], [64] * 4, N_DIV)["in_lock_count_ok"] == 0
    with pytest.raises(MeasureError):
        count_check(ref[:1], div, [32], N_DIV)


def lock_records(early):
    """Cycle records as the lock build makes them (gear after each edge): HOLD's preset at cycle 0,
    high gear (KP 10) moving the code on edge 1, medium (KP 3) on edge 2, then low gear with the P
    unit and the sigma-delta's carry."""
    gear = [1, 2] + [3] * (len(early) - 2)
    fine, pp, pn = [130], [0], [0]
    for k in range(len(early) - 1):
        e = -1 if early[k] else 1
        kp = {1: 10, 2: 3, 3: 0}[gear[k]]
        fine.append(130 + kp * e + (k % 2 if gear[k] == 3 else 0))
        pp.append(int(gear[k] == 3 and e > 0))
        pn.append(int(gear[k] == 3 and e < 0))
    return {"early": early, "fine": fine, "gear": gear, "pp": pp, "pn": pn}


def test_correction_sign_right_and_swapped():
    early = [1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1]
    right = correction_sign(lock_records(early))
    assert right["in_lock_sign_ok"] == 1 and right["fine_moves"] == 1 and right["p_requests"] == 9
    # a move across the change of gear swaps the proportional term: never counted
    across = lock_records(early)
    across["fine"][2] = across["fine"][1] - 7
    assert correction_sign(across)["sign_errors"] == 0
    # the logic's sign swapped: the fine moves and the requests go the other way
    swapped = lock_records(early)
    swapped["fine"] = [260 - f for f in swapped["fine"]]
    swapped["pp"], swapped["pn"] = swapped["pn"], swapped["pp"]
    result = correction_sign(swapped)
    assert result["in_lock_sign_ok"] == 0 and result["sign_errors"] == 10
    # one wrong request alone fails it
    one = lock_records(early)
    one["pp"][6], one["pn"][6] = one["pn"][6], one["pp"][6]
    assert correction_sign(one)["sign_errors"] == 1


def test_correction_sign_needs_both_kinds():
    records = lock_records([1, 0, 0, 1, 0, 1])
    records["gear"] = [3, 3, 3, 3, 3, 3]
    assert correction_sign(records)["in_lock_sign_ok"] == 0     # no fine move seen
    with pytest.raises(MeasureError):
        correction_sign({"early": [1, 0], "fine": [1]})
    with pytest.raises(MeasureError):
        correction_sign({**records, "fine": records["fine"][:-1]})


def synthetic_run(lsb=260e3, df=120e3, d=0.18, p=-0.09e-12, early=(1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1)):
    """Phase errors from the fit's own equation, with the lock build's code moves; p: the step
    of one pp request (negative: the divider earlier)."""
    records = lock_records(list(early))
    a = lsb * T_REF / F_OUT
    x = np.array(records["fine"], float) - records["fine"][0]
    ps = np.array(records["pp"]) - np.array(records["pn"])
    phi = [20e-12, 18e-12]
    for k in range(1, len(early) - 1):
        phi.append(phi[-1] - T_REF * df / F_OUT - a * ((1 - d) * x[k] + d * x[k - 1]) + p * ps[k])
    records["phase_s"] = phi
    return records


def test_plant_fit_known_answer():
    fit = plant_fit(synthetic_run(), T_REF, N_DIV, 250e3, -0.09e-12)
    assert fit["lsb_hz"] == pytest.approx(260e3, rel=1e-6)
    assert fit["df_hz"] == pytest.approx(120e3, rel=1e-6)
    assert fit["code_delay_s"] == pytest.approx(0.18 * T_REF, rel=1e-6)
    # the receiver's alternate edges: a term of its own
    alt = synthetic_run()
    alt["phase_s"] = [v + (0.15e-12 if k % 2 else 0.0) for k, v in enumerate(alt["phase_s"])]
    fit = plant_fit(alt, T_REF, N_DIV, 250e3, -0.09e-12)
    assert fit["lsb_hz"] == pytest.approx(260e3, rel=1e-6)
    assert abs(fit["alternation_s"]) == pytest.approx(0.15e-12, rel=1e-6)
    # a slower DCO, requests of one sign
    fit = plant_fit(synthetic_run(df=-300e3, early=[0] + [1] * 11), T_REF, N_DIV, 250e3, -0.09e-12)
    assert fit["df_hz"] == pytest.approx(-300e3, rel=1e-6)
    # the P step taken with the wrong sign shows in the frequency, not silently
    wrong = plant_fit(synthetic_run(early=[0] + [1] * 11), T_REF, N_DIV, 250e3, +0.09e-12)
    assert abs(wrong["df_hz"] - 120e3) > 50e3


def test_plant_fit_factor_of_two_and_garbled():
    with pytest.raises(MeasureError):
        plant_fit(synthetic_run(lsb=600e3), T_REF, N_DIV, 250e3, -0.09e-12)
    with pytest.raises(MeasureError):
        plant_fit(synthetic_run(lsb=-260e3), T_REF, N_DIV, 250e3, -0.09e-12)
    noisy = synthetic_run()
    noisy["phase_s"][5] += 3e-12
    with pytest.raises(MeasureError):
        plant_fit(noisy, T_REF, N_DIV, 250e3, -0.09e-12)
    with pytest.raises(MeasureError):
        plant_fit({**synthetic_run(), "phase_s": [1e-12] * 3}, T_REF, N_DIV, 250e3, -0.09e-12)
    with pytest.raises(MeasureError):
        plant_fit({"phase_s": [0.0] * 12}, T_REF, N_DIV, 250e3, -0.09e-12)
    still = synthetic_run()
    still["fine"] = [130] * len(still["fine"])
    with pytest.raises(MeasureError):
        plant_fit(still, T_REF, N_DIV, 250e3, -0.09e-12)


def tank(kp, signs, width=1.68e-9, start=2.3e-9, f=F_OUT + 50e3, own=300e3):
    """A tank at f whose frequency rises by kp x sign while a window is open in each cycle, and by
    own in every window whatever the request (the window's place in the cycle)."""
    t = np.arange(0, len(signs) * T_REF, 2e-12)
    cycle = np.minimum((t // T_REF).astype(int), len(signs) - 1)
    inside = ((t % T_REF) >= start) & ((t % T_REF) < start + width)
    freq = f + (kp * np.array(signs)[cycle] + own) * inside
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))])
    pwin = np.where(inside, 1.0, 0.0)
    cycles = [(n * T_REF, (n + 1) * T_REF, sign) for n, sign in enumerate(signs)]
    return t, np.sin(phase + 0.4), pwin, cycles


def test_p_step_tank_known_answer():
    t, vd, pwin, cycles = tank(2e6, [0, 1, -1, -1, -1, 0])
    fit = p_step_tank(t, vd, pwin, 0.5, cycles)
    assert fit["base_hz"] == pytest.approx(300e3, rel=0.1)
    assert fit["kp_hz"] == pytest.approx(2e6, rel=0.05)
    assert fit["window_s"] == pytest.approx(1.68e-9, abs=4e-12)
    assert fit["p_pos_s"] == pytest.approx(-2e6 * 1.68e-9 / (F_OUT + 50e3), rel=0.05)
    # a unit that lowers the frequency on pp shows a negative kp; a request's sign swapped too
    assert p_step_tank(*tank(-2e6, [0, -1, -1])[:3], 0.5, tank(-2e6, [0, -1, -1])[3])["kp_hz"] < -1.8e6
    t, vd, pwin, cycles = tank(2e6, [0, 1, -1])
    assert p_step_tank(t, vd, pwin, 0.5, [(a, b, -s) for a, b, s in cycles])["kp_hz"] < -1.8e6
    # requests of one sign alone: the window's own part does not pass for the P step
    t, vd, pwin, cycles = tank(0.0, [0, -1, -1, -1])
    assert abs(p_step_tank(t, vd, pwin, 0.5, cycles)["kp_hz"]) < 0.1e6


def test_p_step_tank_garbled():
    t, vd, pwin, cycles = tank(2e6, [0, 1, -1])
    with pytest.raises(MeasureError):
        p_step_tank(t, vd, np.zeros_like(pwin), 0.5, cycles)     # no window
    with pytest.raises(MeasureError):
        p_step_tank(t, vd, pwin, 0.5, cycles[1:])                # no cycle without a request
    with pytest.raises(MeasureError):
        p_step_tank(t, vd, pwin, 0.5, [(0, T_REF, 2)])          # a sign that is no request
    with pytest.raises(MeasureError):
        p_step_tank(t[:-5], vd, pwin, 0.5, cycles)
    with pytest.raises(MeasureError):
        p_step_tank(t, vd, pwin, 0.5, [])


def test_rise_time():
    from ftpll.inlock import rise_time
    t = np.arange(0, 20e-9, 1e-12)
    phase = (t % T_REF) / 50e-12                 # 50 ps ramps 0..1 V from each period's start
    v = np.clip(phase, 0, 1) * ((t % T_REF) < T_REF / 3)
    assert rise_time(t, v, 1.0) == pytest.approx(30e-12, abs=1e-13)
    slow = np.clip((t % T_REF) / 100e-12, 0, 1) * ((t % T_REF) < T_REF / 3)
    assert rise_time(t, slow, 1.0) == pytest.approx(60e-12, abs=1e-13)
    with pytest.raises(MeasureError):
        rise_time(t, np.zeros_like(t), 1.0)
    with pytest.raises(MeasureError):
        rise_time(t, v, 1.0, t_from=0, t_to=5e-9)   # one edge alone


def test_window_start():
    from ftpll.inlock import window_start
    div = np.arange(5) * T_REF + 0.4e-9
    assert window_start(div, div[:4] + 2.25e-9, T_REF) == pytest.approx(2.25e-9 / T_REF)
    assert window_start(div, div[:4] + 0.8 * T_REF, T_REF) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        window_start(div, [0.1e-9], T_REF)              # a window before any divider edge
    with pytest.raises(MeasureError):
        window_start([], [1e-9], T_REF)


def test_p_step_of_the_right_sign_is_taken_as_measured():
    tank = {"kp_hz": 80e3, "window_s": 1.6e-9, "p_pos_s": -80e3 * 1.6e-9 / 4.8e9,
            "p_neg_s": 80e3 * 1.6e-9 / 4.8e9, "base_hz": 1e3}
    out, measured = inlock.usable_p_step(tank, 220e3, 4.8e9)
    assert measured == 1 and out == tank


@pytest.mark.parametrize("kp", [-58e3, 0.0])
def test_p_step_of_the_wrong_sign_gives_the_units_design_step(kp):
    tank = {"kp_hz": kp, "window_s": 1.6e-9, "p_pos_s": -kp * 1.6e-9 / 4.8e9,
            "p_neg_s": kp * 1.6e-9 / 4.8e9, "base_hz": 1e3}
    out, measured = inlock.usable_p_step(tank, 220e3, 4.8e9)
    assert measured == 0
    assert out["kp_hz"] == pytest.approx(198e3)                       # 0.9 of a 220 kHz LSB
    assert out["p_pos_s"] == pytest.approx(-198e3 * 1.6e-9 / 4.8e9)   # pp: the edge earlier
    assert out["p_neg_s"] == pytest.approx(198e3 * 1.6e-9 / 4.8e9)
    assert out["window_s"] == 1.6e-9


@pytest.mark.parametrize("bad", [{"kp_hz": float("nan"), "window_s": 1.6e-9},
                                 {"kp_hz": 50e3, "window_s": 0.0}, {"window_s": 1.6e-9}])
def test_p_step_unusable_fails(bad):
    with pytest.raises(MeasureError):
        inlock.usable_p_step(bad, 220e3, 4.8e9)
