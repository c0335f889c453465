"""Figures of a closed-loop run: phase error a reference cycle, settling, hold and power, and the
logic's codes and states a cycle."""

import numpy as np

from .measure import MeasureError, crossings, mean_power, peak_to_peak, phase_errors, settle_cycles

SETTLE_BOUND = 5e-12     # |phase error| within 5 ps: locked (rows lock_*)
HOLD_CYCLES = 10         # the last 10 reference cycles: hold and power


def loop_phase(data, t_release, t_ref, cycles):
    """Phase errors (s) at the reference edges from the first one after t_release, cycles + 1 of
    them at most: t(div_clk rising) - t(ref_clk rising), each at half the measured vclk rail."""
    t = data["time"]
    level = 0.5 * float(np.median(data["v(xtop.vclk)"]))
    if not 0.3 < level < 0.7:
        raise MeasureError(f"vclk's median is {2 * level:.3f} V: the clock rail is not up")
    ref = crossings(t, data["v(ref_clk)"], level, "rise", t_release, None)
    div = crossings(t, data["v(div_clk)"], level, "rise", t_release - t_ref / 2, None)
    ref = ref[: cycles + 1]
    if ref.size < cycles:
        raise MeasureError(f"{ref.size} reference edges after the release, {cycles} asked")
    return ref, phase_errors(ref, div)


def loop_figures(data, t_release, t_ref, cycles, vdd=None):
    """settle_cycles, hold_pp_ps, power_mw, start_phase_ps and peak_phase_ps of a closed-loop run.

    settle_cycles counts reference cycles from the first edge after the release (cycle 0) until
    |phase error| stays within 5 ps; hold_pp_ps is the peak-to-peak error over the last 10
    cycles; power_mw is the mean of vdd x the supply current over those cycles.
    """
    ref, errors = loop_phase(data, t_release, t_ref, cycles)
    if errors.size < HOLD_CYCLES + 1:
        raise MeasureError(f"{errors.size} cycles: too few for a {HOLD_CYCLES}-cycle hold")
    if vdd is None:
        vdd = float(np.median(data["v(vdd)"])) if "v(vdd)" in data else None
    if vdd is None:
        raise MeasureError("no supply voltage for the power")
    # ngspice's current through a source runs from + to - inside it: drawn current is negative
    power = mean_power(data["time"], -data["i(vsup)"], vdd, ref[-HOLD_CYCLES - 1], ref[-1])
    return {
        "settle_cycles": settle_cycles(errors, SETTLE_BOUND),
        "hold_pp_ps": 1e12 * peak_to_peak(errors[-HOLD_CYCLES:]),
        "power_mw": 1e3 * power,
        "start_phase_ps": 1e12 * errors[0],
        "peak_phase_ps": 1e12 * float(errors[np.argmax(np.abs(errors))]),
    }


FINE_BITS = tuple(f"v(f{k})" for k in range(7, -1, -1))
TAIL_BITS = tuple(f"v(t{k})" for k in range(4, -1, -1))
STATE_BITS = ("v(s3)", "v(s2)", "v(s1)", "v(s0)")
GEAR_BITS = ("v(g1)", "v(g0)")
READ_DELAY = 2e-9        # the logic's outputs move 1 ns after its clock edge (d_cosim), 40 ps edges


def codes_at(data, names, times, high):
    """The code on the bit nodes names (MSB first) at each of times, reading each bit against
    high / 2 (high: the bits' logic-high level). A bit caught between 20% and 80% of high (an
    edge in progress, or a node that is not a logic level) is an error, never a guess."""
    t = data["time"]
    times = np.asarray(times, float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("code read outside the run")
    codes = np.zeros(times.size, int)
    for name in names:
        if name not in data:
            raise MeasureError(f"no {name} in the run's table")
        level = np.interp(times, t, data[name]) / high
        if np.any((level > 0.2) & (level < 0.8)):
            raise MeasureError(f"{name} is between logic levels at a read")
        codes = 2 * codes + (level >= 0.5)
    return codes


def cycle_records(data, t_release, t_ref, cycles, vdd):
    """The closed loop a reference cycle: edges (s, at the detector), phase_s, early (the
    detector's decision on each edge, as the logic captures it on the next falling edge of
    ref_clk), and fine, tail, state, gear, pp, pn, lock as the logic drives them after each edge
    (READ_DELAY later). vdd: the logic's output level. Lists, cycles + 1 entries at most."""
    ref, errors = loop_phase(data, t_release, t_ref, cycles)
    t = data["time"]
    vclk = float(np.median(data["v(xtop.vclk)"]))
    falls = crossings(t, data["v(ref_clk)"], 0.5 * vclk, "fall", ref[0], None)
    capture = []
    for edge in ref:
        later = falls[falls > edge]
        if later.size == 0 or later[0] - edge > t_ref:
            raise MeasureError(f"no falling edge of ref_clk within a period after {edge:.6g} s")
        capture.append(later[0])
    after = ref + READ_DELAY
    records = {"edges": ref, "phase_s": errors,
               "early": codes_at(data, ("v(early)",), capture, vclk),
               "fine": codes_at(data, FINE_BITS, after, vdd), "tail": codes_at(data, TAIL_BITS, after, vdd),
               "state": codes_at(data, STATE_BITS, after, vdd), "gear": codes_at(data, GEAR_BITS, after, vdd),
               "pp": codes_at(data, ("v(ppreq)",), after, vdd), "pn": codes_at(data, ("v(pnreq)",), after, vdd),
               "lock": codes_at(data, ("v(lock)",), after, vdd)}
    return {key: [float(x) if key in ("edges", "phase_s") else int(x) for x in value]
            for key, value in records.items()}


ST_TRACK = 4             # ft_pkg's state code for TRACK
GEAR_LOW = 3             # ft_pkg's low gear: the P unit and KI_LOW; a spell of medium gear in
                         # TRACK (band walk, tail step) moves the fine code itself and is left out


def track_decisions(records, first=0):
    """The detector's decisions in TRACK's low gear as the logic takes them. records: cycle_records'
    lists; early[k] is the bit captured after edge k, which the logic uses on edge k + 1 in the
    state and gear that edge k left (state[k], gear[k]). The cycles taken are k >= first (the
    settling run: its settle_cycles) with state TRACK and low gear; a run of equal decisions
    ends at a cycle left out. A bang-bang loop in lock toggles about the detector's balance
    point, so a long run of one decision is a drift or a frequency error that the P step can't
    hold.
    Returns cycles (decisions taken), run_max (the longest run of equal decisions), early and
    late (how many of each: 1 is early, the divider first), opening (the first run: the low gear
    slewing from where the gear before it left the phase to the balance point, at one P step a
    cycle) and run_after (the longest run after it, 0 when the decision never changes: once at
    the balance point a loop in lock toggles, and a long run there is a drift). Missing, ragged or non-binary
    records fail, and so does a run with no such cycle."""
    try:
        early, state, gear = ([int(x) if float(x) == int(x) else None for x in records[key]]
                              for key in ("early", "state", "gear"))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"the run's cycle records: {error!r}") from None
    if not early or len(state) != len(early) or len(gear) != len(early):
        raise MeasureError("the run's cycle records are empty or of unequal lengths")
    if any(x not in (0, 1) for x in early) or any(x is None or not 0 <= x <= 15 for x in state) \
            or any(x is None or not 0 <= x <= 3 for x in gear):
        raise MeasureError("a decision, state or gear in the cycle records is not a logic code")
    if isinstance(first, bool) or int(first) != first or first < 0:
        raise MeasureError(f"first cycle {first!r}")
    taken = [k for k in range(int(first), len(early)) if state[k] == ST_TRACK and gear[k] == GEAR_LOW]
    if not taken:
        raise MeasureError(f"no decision in TRACK's low gear from cycle {first} of {len(early)}")
    runs, run = [], 1
    for previous, k in zip(taken, taken[1:]):
        if k == previous + 1 and early[k] == early[previous]:
            run += 1
        else:
            runs.append(run)
            run = 1
    runs.append(run)
    ones = sum(early[k] for k in taken)
    return {"cycles": len(taken), "run_max": max(runs), "early": ones, "late": len(taken) - ones,
            "opening": runs[0], "run_after": max(runs[1:], default=0),
            "first": taken[0], "last": taken[-1]}
