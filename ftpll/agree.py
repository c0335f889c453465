"""Model against transistors: the loop model run from the transistor loop's own start and registers.

The loop bench records its closed-loop run (loop.json); agreement() runs the model's plant and
the logic's twin from the same start with the same registers and compares the settling and the
overshoot after the phase step (rows agree_settle and agree_peak; the start error, which both
share by construction, is not the peak).

The record's keys that agreement() reads, all required (a missing or garbled one raises
AgreeError; other keys are ignored):

  t_ref         the reference period (s)
  n_div         the feedback division
  phase_s       phi = t(div_clk rising) - t(ref_clk rising) at the detector's inputs (s), one a
                reference edge from the release of hold: cycle 0 is the first edge after it, on
                which the logic leaves HOLD for ACQUIRE
  early         the detector's decision on each of those edges (0/1, as the logic captures it on
                the falling edge that follows)
  fine          the fine code that drives the DCO during each cycle (after the logic's outputs
                have settled, before the next edge)
  gear          the logic's gear after each edge (0 off, 1 high, 2 medium, 3 low)
  pp, pn        the P unit's requests during each cycle (0/1)
  presets       band, tail and fine_release: the codes at the release (fine_release is the
                integrator's start)
  dco           lsb_hz: the fine LSB that the bench took for its presets (nominal): the run's own
                comes from the fit below and must lie within a factor of two of it
  start         df_hz: the DCO's frequency minus n_div / t_ref at fine_release before the release,
                as the bench measured it (reported beside the run's own figure, see below)
  logic         the registers as built for the run, by the names of the logic's wrapper, which are
                the loop model's REGISTERS names (model.registers_as_built of the build's -G
                flags gives them all); at least FRAC, PIPE, KP_HIGH, KP_MED, KI_HIGH, KI_MED,
                KI_LOW, T_ACQ, T_SET and W_LOG2. For the loop bench's near-lock start these are
                build/logic/ft_logic_loop.so's (logic.mk's LOGIC_LOOP_GPARAMS).

What the model takes from the run itself (a noiseless run, as the transistor run is), each a
measurement of the deck's plant and never of the figures compared:
  - the detector's balance point: the threshold that best separates the recorded decisions by
    the recorded phases (the deck's own offset, with its real input edges);
  - the start phase: phase_s[1] less the phase that the DCO gains over cycle 0 at the release's
    code and the fitted frequency (below): the phase that the loop sees once the receiver's delay
    has recovered from the bench's reference step, over the first cycle (it moved the first
    increment by 2 ps at typ);
  - the latency in codes: the edges from a decision to the fine code's move, which must be the
    RTL's 1 + PIPE (the logic captures early on ref_clk's falling edge and moves the codes on the
    next rising edge);
  - the fine LSB, the code's effective delay within the cycle and the DCO's frequency at the
    presets. Over cycle k the phase moves by c - a ((1 - d) F[k] + d F[k-1]), a being one fine
    LSB held a cycle and F[k] the code after edge k: c - a F[k] + a d (F[k] - F[k-1]) is linear
    in c, a and a d, and a least-squares fit over the cycles before the first P request gives
    them. a gives the LSB at the run's own band and codes; d t_ref is the logic's clock to output
    in the d_cosim deck (about 1.05 ns after ref_clk's rising edge), the code drivers, and the
    divided path from the DCO to div_clk; c gives the DCO's frequency error at fine_release;
  - the P unit's step: the record's plant.p_pos_s when it has one (the settling run's behavioural
    P unit, measured on the in-lock run's tank: a P step of about 0.1 ps is below the receiver's
    0.2 ps edge-to-edge alternation, which a fit over ten cycles cannot separate from it);
    otherwise, over each cycle with a P request the phase moves by the code's share (a
    and d from that fit), by the DCO's frequency then, and by -p (pp) or +p (pn); a least-squares
    fit over those cycles gives p (and the frequency, when the requests take both signs; the one
    fitted before them, when they keep one), which must have the sign of a unit that raises the
    frequency on pp. The P unit acts only in TRACK, after the settling and the overshoot compared here.

Figures: settle_err_pct = |model settle / transistor settle - 1| x 100, settling being the cycles
until |phi| stays within 5 ps; peak_err_pct the same for the overshoot, the largest error of
opposite sign to the start after the first zero crossing (the start error both runs share is
not a peak). A run that never crosses zero has no overshoot: the comparison fails (AgreeError),
it never reads 0%.
"""

import math

import numpy as np

from . import model
from .measure import MeasureError, settle_cycles

SETTLE_BOUND = 5e-12
REQUIRED = ("t_ref", "n_div", "phase_s", "early", "fine", "gear", "pp", "pn", "presets", "dco",
            "start", "logic")
REQUIRED_REGISTERS = ("FRAC", "PIPE", "KP_HIGH", "KP_MED", "KI_HIGH", "KI_MED", "KI_LOW", "T_ACQ",
                      "T_SET", "W_LOG2")
MISFIT_SHARE = 0.1     # decisions the balance point may leave unexplained (edges within its noise)
P_WINDOW = 1 / 4       # the P unit's window, in reference periods (ft_retime's quarter period)
P_UNIT = 0.9           # the P unit's frequency step, in fine LSB (ft_dco: about 0.9 LSB)
MIN_FIT_CYCLES = 6     # cycles before the first P request that the timing fit needs


class AgreeError(ValueError):
    """The record can't be compared: missing, garbled, or a run with nothing to compare."""


def _series(record, key, size=None):
    try:
        values = np.asarray(record[key], float)
    except (KeyError, TypeError, ValueError):
        raise AgreeError(f"loop record: {key} missing or not a list of numbers") from None
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise AgreeError(f"loop record: {key} must be a list of finite numbers")
    if size is not None and values.size != size:
        raise AgreeError(f"loop record: {key} has {values.size} entries, phase_s {size}")
    return values


def _number(record, *path, positive=True):
    value = record
    try:
        for key in path:
            value = value[key]
        value = float(value)
    except (KeyError, TypeError, ValueError):
        raise AgreeError(f"loop record: {'.'.join(path)} missing or not a number") from None
    if not math.isfinite(value) or (positive and not value > 0):
        raise AgreeError(f"loop record: {'.'.join(path)} = {value!r}")
    return value


def overshoot(errors):
    """The largest error of opposite sign to the start after the first zero crossing (> 0, s)."""
    errors = np.asarray(errors, float)
    if errors.size < 2 or not np.all(np.isfinite(errors)) or errors[0] == 0:
        raise AgreeError("an overshoot needs a finite run that starts off zero")
    side = np.sign(errors[0])
    crossed = np.nonzero(side * errors <= 0)[0]
    if crossed.size == 0:
        raise AgreeError("the run never crosses zero: it has no overshoot to compare")
    peak = float(np.max(-side * errors[crossed[0]:]))
    if not peak > 0:
        raise AgreeError("the run touches zero but never goes past it: no overshoot to compare")
    return peak


def balance_point(phases, early):
    """The phase threshold that best explains the decisions (early = 1 when phi is below it):
    the midpoint of the widest gap that the fewest misclassified decisions allow. Fails when
    more than MISFIT_SHARE of the decisions contradict every threshold, or a sign never occurs."""
    phases, early = np.asarray(phases, float), np.asarray(early, float)
    if not set(np.unique(early)) <= {0.0, 1.0}:
        raise AgreeError("early must hold 0 or 1")
    if early.min() == early.max():
        raise AgreeError("the decisions never change sign: no balance point")
    order = np.argsort(phases)
    p, e = phases[order], early[order]
    # threshold between p[i-1] and p[i]: misfits = early 0 below + early 1 above
    zeros_below = np.concatenate(([0], np.cumsum(e == 0)))
    ones_above = np.concatenate((np.cumsum((e == 1)[::-1])[::-1], [0]))
    misfits = zeros_below + ones_above
    best = int(np.min(misfits))
    if best > MISFIT_SHARE * p.size:
        raise AgreeError(f"{best} of {p.size} decisions contradict every threshold")
    cuts = np.nonzero(misfits == best)[0]
    edges = np.concatenate(([p[0] - 1e-12], p, [p[-1] + 1e-12]))
    gaps = [(edges[i + 1] - edges[i], 0.5 * (edges[i] + edges[i + 1])) for i in cuts]
    return max(gaps)[1]


def code_latency(early, fine, gear, regs):
    """The edges from a decision to the fine code's move that the run shows: 1 or 2, whichever
    explains more of the proportional steps (in high and medium gear a new decision moves the
    code by about 2 KP at once). Fails when the run has no such step."""
    e = np.where(np.asarray(early) > 0, -1, 1)
    fine, gear = np.asarray(fine, float), np.asarray(gear)
    kp = {1: regs["KP_HIGH"], 2: regs["KP_MED"]}
    votes = {1: 0, 2: 0}
    for k in range(3, fine.size):
        g = int(gear[k])
        if g not in kp or gear[k - 1] != g or kp[g] < 2:
            continue
        step = fine[k] - fine[k - 1]
        if abs(step) < kp[g]:
            continue
        for lat in votes:
            if e[k - lat] != e[k - lat - 1] and np.sign(step) == e[k - lat]:
                votes[lat] += 1
    if not any(votes.values()):
        raise AgreeError("no proportional code step in the run: its latency can't be checked")
    return max(votes, key=votes.get)


def _timing_inputs(record):
    t_ref, n_div = _number(record, "t_ref"), _number(record, "n_div")
    phi = _series(record, "phase_s")
    fine = _series(record, "fine", phi.size)
    pp, pn = _series(record, "pp", phi.size), _series(record, "pn", phi.size)
    requests = pp + pn
    first_p = int(np.argmax(requests > 0)) if np.any(requests > 0) else phi.size - 1
    return t_ref, n_div, phi, fine, pp, pn, first_p


def code_timing(record):
    """(d, c, lsb): the code's effective delay as a share of the reference period, the phase the
    DCO gains a cycle at code 0 (s), and the fine LSB (Hz), from the phase increments over the
    cycles before the first P request (least squares; see the module's docstring)."""
    t_ref, n_div, phi, fine, _, _, first_p = _timing_inputs(record)
    nominal = _number(record, "dco", "lsb_hz")
    k = np.arange(1, min(first_p, phi.size - 1))
    if k.size < MIN_FIT_CYCLES:
        raise AgreeError(f"{k.size} cycles before the first P request: too few for the timing fit")
    dfine = fine[k] - fine[k - 1]
    if np.ptp(fine[k]) < 4 or not np.any(dfine != 0):
        raise AgreeError("the fine code hardly moves before the first P request: no timing fit")
    y = phi[k + 1] - phi[k]
    # the last column takes a phase that alternates edge to edge (the receiver's two copies pass
    # alternate reference edges): r (-1)^k in the phase puts -2 r (-1)^k in its increments
    alt = (-1.0) ** k
    (c, a, ad, _), *_ = np.linalg.lstsq(np.column_stack([np.ones(k.size), -fine[k], dfine, alt]), y,
                                        rcond=None)
    lsb = a * (n_div / t_ref) / t_ref
    if not 0.5 * nominal < lsb < 2 * nominal:
        raise AgreeError(f"the run's fine LSB comes out at {lsb / 1e3:.1f} kHz, the bench's is "
                         f"{nominal / 1e3:.1f} kHz: not within a factor of two")
    d = ad / a
    if not 0 <= d <= 1:
        raise AgreeError(f"the code's effective delay comes out at {d:.2f} of a cycle: not within it")
    return float(d), float(c), float(lsb)


def p_step(record, d, c, lsb):
    """p: the divider edge's shift for one P pulse (s; a pp pulse moves it p earlier, a pn pulse p
    later), from the cycles with a P request, given the code's timing and LSB and the DCO's
    frequency before them (see the module's docstring). In TRACK every cycle carries one request:
    with requests of both signs the DCO's frequency over those cycles is fitted with p, and only
    the difference of the two directions can be told, so the unit is taken as symmetric; with
    requests of one sign only (the loop holding a frequency error with the P unit), the frequency
    is the one fitted before the first request."""
    t_ref, n_div, phi, fine, pp, pn, first_p = _timing_inputs(record)
    a = t_ref * lsb / (n_div / t_ref)
    k = np.arange(max(first_p, 1), phi.size - 1)
    if k.size < MIN_FIT_CYCLES:
        raise AgreeError(f"{k.size} cycles with P requests: too few for the P step fit")
    y = phi[k + 1] - phi[k] + a * ((1 - d) * fine[k] + d * fine[k - 1])
    u = pn[k] - pp[k]
    if np.all(u == u[0]):
        p = float(np.mean(y - c) / u[0])
    else:
        (_, p), *_ = np.linalg.lstsq(np.column_stack([np.ones(k.size), u]), y, rcond=None)
    if not p > 0:
        raise AgreeError(f"P step {p * 1e12:+.3f} ps: a pp pulse must move the divider's edge earlier "
                         "and a pn pulse later")
    return float(p)


def measured_p_step(record):
    """The P step that the record's plant states (plant.p_pos_s: a pp pulse's shift, measured on the
    tank by the loop bench's in-lock run and taken by its settling run's behavioural P unit), as p
    (s, positive: pp earlier); None when the record has none. A step of the wrong sign fails."""
    plant = record.get("plant")
    if not isinstance(plant, dict) or "p_pos_s" not in plant:
        return None
    try:
        p = -float(plant["p_pos_s"])
    except (TypeError, ValueError):
        raise AgreeError(f"the record's plant.p_pos_s is {plant['p_pos_s']!r}, not a number") from None
    if not p > 0 or not math.isfinite(p):
        raise AgreeError(f"plant.p_pos_s {-p * 1e12:+.3f} ps: a pp pulse must move the divider's edge earlier")
    return p


def model_params(t_ref, n_div, lsb, offset, code_delay, latency, p_pos=None, p_neg=None):
    """The model's parameters for the transistor deck: its own fine LSB, timing, offset and P
    steps (by default P_UNIT fine LSB held for P_WINDOW, in both directions)."""
    f_ref = 1 / t_ref
    p_step = P_UNIT * lsb * P_WINDOW * t_ref / (n_div * f_ref)
    return {"f_ref": f_ref, "n_div": int(n_div), "kfine_hz": lsb,
            "band_step_hz": math.nan, "tail_step_hz": math.nan,   # no band or tail step in the run
            "p_step_pos_s": -p_step if p_pos is None else p_pos,
            "p_step_neg_s": p_step if p_neg is None else p_neg, "bbpd_offset_s": offset,
            "bbpd_window_s": 0.0, "latency_cycles": latency, "code_delay_s": code_delay}


def record_registers(record):
    """The registers of the run: REGISTERS with the record's logic values by name."""
    logic = record.get("logic") if isinstance(record, dict) else None
    if not isinstance(logic, dict) or any(name not in logic for name in REQUIRED_REGISTERS):
        raise AgreeError(f"loop record: logic must give {', '.join(REQUIRED_REGISTERS)}")
    regs = dict(model.REGISTERS)
    try:
        regs.update({name: int(value) for name, value in logic.items() if name in regs})
        model.check_fields(regs)
    except (TypeError, ValueError) as error:
        raise AgreeError(f"loop record: logic: {error}") from None
    return regs


def check_record(record):
    if not isinstance(record, dict):
        raise AgreeError("the loop record must be a JSON object")
    missing = [key for key in REQUIRED if key not in record]
    if missing:
        raise AgreeError(f"loop record: missing {', '.join(missing)}")
    presets = record["presets"]
    if not isinstance(presets, dict) or any(name not in presets for name in ("band", "fine_release", "tail")):
        raise AgreeError("loop record: presets must give band, fine_release and tail")
    for path in (("t_ref",), ("n_div",), ("dco", "lsb_hz")):
        _number(record, *path)
    _number(record, "start", "df_hz", positive=False)
    return record_registers(record)


def model_run(record, regs, offset, code_delay, df, lsb, p_pos, p_neg, phi0):
    """The model's phase errors (s) and gears from the record's start, as many cycles."""
    errors = _series(record, "phase_s")
    t_ref, n_div = _number(record, "t_ref"), _number(record, "n_div")
    params = model_params(t_ref, n_div, lsb, offset, code_delay, 1 + regs["PIPE"], p_pos, p_neg)
    presets = record["presets"]
    try:
        trace = model.simulate(params, regs, cycles=errors.size, f_dco=n_div / t_ref + df,
                               band=int(presets["band"]), fine=int(presets["fine_release"]),
                               tail=int(presets["tail"]), start="HOLD", phi0=phi0)
    except model.ModelError as error:
        raise AgreeError(f"the model could not run the record's start: {error}") from None
    if trace.phi.size != errors.size:
        raise AgreeError(f"the model stopped after {trace.phi.size} of {errors.size} cycles ({trace.loss})")
    return trace.phi, trace.gear


def agreement(record):
    """settle_err_pct and peak_err_pct of the model against the recorded transistor run, with
    what they rest on. Raises AgreeError when the record can't be compared."""
    regs = check_record(record)
    errors = _series(record, "phase_s")
    early = _series(record, "early", errors.size)
    gear = _series(record, "gear", errors.size)
    fine = _series(record, "fine", errors.size)
    latency = code_latency(early, fine, gear, regs)
    if latency != 1 + regs["PIPE"]:
        raise AgreeError(f"the run's codes move {latency} edges after a decision, the RTL's "
                         f"(PIPE = {regs['PIPE']}) {1 + regs['PIPE']}")
    offset = balance_point(errors, early)
    d, c, lsb = code_timing(record)
    p = measured_p_step(record)
    if p is None:
        p = p_step(record, d, c, lsb)
    p_pos, p_neg = -p, p
    t_ref, n_div = _number(record, "t_ref"), _number(record, "n_div")
    f0 = n_div / t_ref
    a = t_ref * lsb / f0
    df = -(c - a * float(record["presets"]["fine_release"])) * f0 / t_ref
    # the start: the phase that the DCO, at its fitted frequency and the release's code, carries
    # into the phase measured at edge 1 (the receiver's delay recovers from the reference's step
    # over the first cycle, which the model does not hold)
    phi0 = float(errors[1] - (c - a * fine[0]))
    phi, model_gear = model_run(record, regs, offset, d * t_ref, df, lsb, p_pos, p_neg, phi0)
    # the gears on the same cycles (the record may read them one edge later): timers and latency agree
    if not any(np.array_equal(model_gear[shift:], gear[:gear.size - shift]) for shift in (0, 1)):
        first = int(np.argmax(model_gear != gear))
        raise AgreeError(f"the model's gears differ from the run's from cycle {first}: "
                         f"timers or registers differ from the deck's")
    try:
        settle_t = settle_cycles(errors, SETTLE_BOUND)
        settle_m = settle_cycles(phi, SETTLE_BOUND)
    except MeasureError as error:
        raise AgreeError(str(error)) from None
    if settle_t == 0:
        raise AgreeError("the transistor run starts within 5 ps: no settling to compare")
    peak_t, peak_m = overshoot(errors), overshoot(phi)
    return {
        "settle_err_pct": 100 * abs(settle_m / settle_t - 1),
        "peak_err_pct": 100 * abs(peak_m / peak_t - 1),
        "settle_cycles_model": settle_m,
        "settle_cycles_transistor": settle_t,
        "peak_ps_model": 1e12 * peak_m,
        "peak_ps_transistor": 1e12 * peak_t,
        "balance_point_ps": 1e12 * offset,
        "latency_cycles": latency,
        "code_delay_ns": 1e9 * d * t_ref,
        "lsb_run_hz": lsb,
        "p_step_ps": 1e12 * p,
        "df_run_hz": df,
        "df_record_hz": _number(record, "start", "df_hz", positive=False),
        "start_phase_ps": 1e12 * phi0,
        "model_phase_errors_s": phi,
    }
