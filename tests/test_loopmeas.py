"""Known answers for the closed-loop figures: a divider clock with a chosen phase error a cycle."""

import numpy as np
import pytest

from ftpll.loopmeas import loop_figures
from ftpll.measure import MeasureError

T = 1 / 150e6


def clocks(errors, current=-10e-3, vclk=1.0, dt=2e-12):
    """ref_clk rising at k*T + T/4, div_clk rising errors[k] later; 50 ps edges."""
    n = len(errors)
    t = np.arange(0, (n + 1) * T, dt)
    ref_rise = np.arange(n) * T + T / 4
    div_rise = ref_rise + np.asarray(errors)

    def square(rises):
        v = np.zeros_like(t)
        for r in rises:
            v += np.clip((t - r) / 50e-12, 0, 1) - np.clip((t - r - T / 2) / 50e-12, 0, 1)
        return vclk * v

    return {"time": t, "v(ref_clk)": square(ref_rise), "v(div_clk)": square(div_rise),
            "v(xtop.vclk)": np.full_like(t, vclk), "i(vsup)": np.full_like(t, current)}


def test_settle_hold_and_power_known():
    # 20 ps decaying by 2 ps a cycle to 0, then a +-1 ps limit cycle
    errors = [20e-12 - 2e-12 * k for k in range(10)] + [(-1) ** k * 1e-12 for k in range(40)]
    fig = loop_figures(clocks(errors), 0.0, T, 45, vdd=1.2)
    # |error| > 5 ps up to cycle 7 (6 ps), within from cycle 8 (4 ps)
    assert fig["settle_cycles"] == 8
    assert fig["hold_pp_ps"] == pytest.approx(2.0, abs=0.05)
    assert fig["power_mw"] == pytest.approx(12.0, rel=0.01)
    assert fig["start_phase_ps"] == pytest.approx(20.0, abs=0.05)
    assert fig["peak_phase_ps"] == pytest.approx(20.0, abs=0.05)


def test_sign_of_phase_error_follows_the_divider():
    errors = [-15e-12] * 3 + [0.0] * 20
    fig = loop_figures(clocks(errors), 0.0, T, 20, vdd=1.2)
    assert fig["start_phase_ps"] == pytest.approx(-15.0, abs=0.05)
    assert fig["settle_cycles"] == 3


def test_a_missing_divider_edge_fails():
    data = clocks([0.0] * 30)
    t = data["time"]
    data["v(div_clk)"][(t > 10 * T) & (t < 11.5 * T)] = 0.0
    with pytest.raises(MeasureError):
        loop_figures(data, 0.0, T, 25, vdd=1.2)


def test_a_dead_clock_rail_fails():
    data = clocks([0.0] * 30)
    data["v(xtop.vclk)"][:] = 0.05
    with pytest.raises(MeasureError):
        loop_figures(data, 0.0, T, 25, vdd=1.2)


def test_too_short_a_run_fails():
    with pytest.raises(MeasureError):
        loop_figures(clocks([0.0] * 12), 0.0, T, 45, vdd=1.2)


# ---- the logic's codes and states a cycle ----

from ftpll.loopmeas import codes_at, cycle_records  # noqa: E402


def bits(t, changes, width, vdd=1.2, edge=40e-12):
    """Bit waveforms (MSB first) of a code that takes the values changes = [(t0, code), ...]."""
    waves = []
    for bit in range(width - 1, -1, -1):
        v = np.zeros_like(t)
        last = 0
        for start, code in changes:
            level = (code >> bit) & 1
            v += (level - last) * np.clip((t - start) / edge, 0, 1)
            last = level
        waves.append(vdd * v)
    return waves


def test_codes_at_reads_msb_first():
    t = np.arange(0, 10e-9, 10e-12)
    names = ("v(b2)", "v(b1)", "v(b0)")
    data = {"time": t, **dict(zip(names, bits(t, [(0, 0b011), (5e-9, 0b101)], 3)))}
    assert list(codes_at(data, names, [1e-9, 6e-9], 1.2)) == [0b011, 0b101]
    # the same waveforms read LSB first give the reversed code: the order matters
    assert list(codes_at(data, names[::-1], [1e-9], 1.2)) == [0b110]


def test_codes_at_refuses_a_read_on_an_edge_or_a_missing_bit():
    t = np.arange(0, 10e-9, 10e-12)
    names = ("v(b1)", "v(b0)")
    data = {"time": t, **dict(zip(names, bits(t, [(0, 1), (5e-9, 2)], 2, edge=200e-12)))}
    with pytest.raises(MeasureError, match="between logic levels"):
        codes_at(data, names, [5.1e-9], 1.2)
    with pytest.raises(MeasureError, match="no v\\(b9\\)"):
        codes_at(data, ("v(b9)",), [1e-9], 1.2)
    with pytest.raises(MeasureError, match="outside"):
        codes_at(data, names, [11e-9], 1.2)


def test_cycle_records_follow_the_logic_a_cycle():
    errors = [20e-12, 15e-12, -5e-12, 3e-12, 0.0, 1e-12]
    data = clocks(errors)
    t = data["time"]
    ref = np.arange(len(errors)) * T + T / 4
    # the logic's outputs move 1 ns after each edge: fine 100 + k, state 2 then 3 from edge 3
    data.update(zip(FINE, bits(t, [(0, 99)] + [(r + 1e-9, 100 + k) for k, r in enumerate(ref)], 8)))
    data.update(zip(TAILS, bits(t, [(0, 18)], 5)))
    data.update(zip(("v(s3)", "v(s2)", "v(s1)", "v(s0)"), bits(t, [(0, 1), (ref[0] + 1e-9, 2), (ref[3] + 1e-9, 9)], 4)))
    data.update(zip(("v(g1)", "v(g0)"), bits(t, [(0, 0), (ref[0] + 1e-9, 1), (ref[3] + 1e-9, 2)], 2)))
    data["v(ppreq)"], data["v(pnreq)"] = np.zeros_like(t), np.zeros_like(t)
    data["v(lock)"] = 1.2 * np.clip((t - ref[4] - 1e-9) / 40e-12, 0, 1)     # lock from edge 4
    # early is high (divider first) after the edges 1 and 4 only, until the next edge
    early = np.zeros_like(t)
    for k in (1, 4):
        early[(t > ref[k] + 0.5e-9) & (t < ref[k] + T - 0.5e-9)] = 1.0
    data["v(early)"] = early
    rec = cycle_records(data, 0.0, T, len(errors) - 1, 1.2)
    assert rec["phase_s"] == pytest.approx(errors, abs=0.05e-12)
    assert rec["fine"] == [100 + k for k in range(len(errors))]
    assert rec["state"] == [2, 2, 2, 9, 9, 9]          # four state bits: 9 needs s3
    assert rec["lock"] == [0, 0, 0, 0, 1, 1]
    assert rec["gear"] == [1, 1, 1, 2, 2, 2]
    assert rec["tail"] == [18] * len(errors)
    assert rec["early"] == [0, 1, 0, 0, 1, 0]
    assert rec["edges"] == pytest.approx(list(ref + 25e-12), abs=0.1e-12)   # mid-rail of a 50 ps edge


FINE = tuple(f"v(f{k})" for k in range(7, -1, -1))
TAILS = tuple(f"v(t{k})" for k in range(4, -1, -1))


# ---- the detector's decisions in TRACK: longest run of equal decisions and their balance ----

from ftpll.loopmeas import track_decisions  # noqa: E402

TRACK, LOW, MED = 4, 3, 2


def records(early, state=None, gear=None):
    n = len(early)
    return {"early": list(early), "state": list(state or [TRACK] * n), "gear": list(gear or [LOW] * n)}


def test_a_known_pattern():
    rec = records([1, 1, 0, 1, 0, 0, 0, 1, 1, 0])
    got = track_decisions(rec)
    assert (got["cycles"], got["run_max"], got["early"], got["late"]) == (10, 3, 5, 5)


def test_a_toggling_loop_has_runs_of_one():
    got = track_decisions(records([k % 2 for k in range(10)]))
    assert (got["run_max"], got["early"], got["late"]) == (1, 5, 5)


def test_a_drift_is_one_run():
    got = track_decisions(records([1] * 10))
    assert (got["run_max"], got["early"], got["late"]) == (10, 10, 0)
    got = track_decisions(records([0] * 10))
    assert (got["run_max"], got["early"], got["late"]) == (10, 0, 10)


def test_the_longest_run_in_either_order():
    # 3 early then 5 late, 5 late then 3 early, 5 early then 3 late: the longest is 5 every time
    for pattern, early in (([1] * 3 + [0] * 5, 3), ([0] * 5 + [1] * 3, 3), ([1] * 5 + [0] * 3, 5)):
        got = track_decisions(records(pattern))
        assert (got["run_max"], got["early"], got["late"]) == (5, early, 8 - early)


def test_only_track_low_gear_from_first_counts():
    # a long run of early in SETTLE (state 3, medium gear) and before `first` is left out; a spell
    # of medium gear inside TRACK breaks a run and its decisions are not counted
    early = [1] * 8 + [0, 1, 1, 0, 0, 0, 0, 1, 0]
    state = [3] * 6 + [TRACK] * 11
    gear = [MED] * 6 + [LOW] * 6 + [MED] + [LOW] * 4
    got = track_decisions(records(early, state, gear))
    # cycles 6..11 and 13..16: 1 1 0 1 1 0 | 0 0 1 0 -> run 2 (cycles 13-14 after the spell)
    assert (got["cycles"], got["run_max"], got["early"], got["late"]) == (10, 2, 5, 5)
    assert (got["first"], got["last"]) == (6, 16)
    # without the spell the late decisions of cycles 11-14 are one run of four
    got = track_decisions(records(early, state, [MED] * 6 + [LOW] * 11))
    assert got["run_max"] == 4
    got = track_decisions(records(early, state, gear), first=9)
    assert (got["cycles"], got["run_max"], got["early"], got["late"]) == (7, 2, 3, 4)


def test_missing_or_garbled_records_fail():
    good = records([1, 0, 1, 0])
    for key in ("early", "state", "gear"):
        broken = dict(good)
        del broken[key]
        with pytest.raises(MeasureError):
            track_decisions(broken)
    for key, value in (("early", [1, 0, 2, 0]), ("early", [1, 0, 0.5, 0]), ("early", [1, None, 1, 0]),
                       ("early", [1, 0, 1]), ("state", ["TRACK"] * 4), ("gear", [LOW, LOW, 7, LOW]),
                       ("early", [])):
        with pytest.raises(MeasureError):
            track_decisions({**good, key: value})
    with pytest.raises(MeasureError, match="no decision"):
        track_decisions(records([1, 0, 1, 0], state=[3] * 4))
    with pytest.raises(MeasureError, match="no decision"):
        track_decisions(good, first=4)
    with pytest.raises(MeasureError):
        track_decisions(good, first=-1)


def test_decisions_read_from_waveforms():
    # the same path as the bench: the captured early bit on ref_clk's fall after each edge, the
    # state and gear 1 ns after it; TRACK (low gear) from edge 2, decisions early late late late
    # early late ... on edges 2..8
    errors = [5e-12, 2e-12, -1e-12, 1e-12, 1e-12, 1e-12, -1e-12, 1e-12, 0.0]
    data = clocks(errors)
    t = data["time"]
    ref = np.arange(len(errors)) * T + T / 4
    data.update(zip(FINE, bits(t, [(0, 100)], 8)))
    data.update(zip(TAILS, bits(t, [(0, 18)], 5)))
    data.update(zip(("v(s3)", "v(s2)", "v(s1)", "v(s0)"),
                    bits(t, [(0, 2), (ref[1] + 1e-9, 3), (ref[2] + 1e-9, TRACK)], 4)))
    data.update(zip(("v(g1)", "v(g0)"), bits(t, [(0, 1), (ref[1] + 1e-9, MED), (ref[2] + 1e-9, LOW)], 2)))
    for name in ("v(ppreq)", "v(pnreq)", "v(lock)"):
        data[name] = np.zeros_like(t)
    # the detector decides early (1) when the divider leads, some 0.5 ns after the edge
    early = np.zeros_like(t)
    for k, err in enumerate(errors):
        if err < 0:
            early[(t > ref[k] + 0.5e-9) & (t < ref[k] + T - 0.5e-9)] = 1.0
    data["v(early)"] = early
    rec = cycle_records(data, 0.0, T, len(errors) - 1, 1.2)
    assert rec["early"] == [0, 0, 1, 0, 0, 0, 1, 0, 0]
    got = track_decisions(rec)
    assert (got["cycles"], got["run_max"], got["early"], got["late"]) == (7, 3, 2, 5)


def test_track_opening_run_and_the_runs_after_it():
    # a slew of six equal decisions, then toggling with one pair: opening 6, after it 2
    got = track_decisions(records([1] * 6 + [0, 1, 0, 0, 1, 0]))
    assert (got["opening"], got["run_after"], got["run_max"]) == (6, 2, 6)
    # the other order: toggling first, then a drift of five
    got = track_decisions(records([0, 1, 0, 1, 1, 1, 1, 1]))
    assert (got["opening"], got["run_after"], got["run_max"]) == (1, 5, 5)
    # a decision that never changes: no run after the opening one
    got = track_decisions(records([0] * 7))
    assert (got["opening"], got["run_after"]) == (7, 0)
