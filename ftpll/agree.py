"""Model against transistors: the loop model run from the transistor loop's own start and gains.

The loop bench records its closed-loop run (loop.json); agreement() runs the model from the same
start and compares the settling and the overshoot after the phase step (rows agree_settle and
agree_peak, R4-5). The record's keys, all required (a missing or garbled one raises AgreeError):

  phase_errors_s  phi = t(div_clk rising) - t(ref_clk rising) at the detector's inputs, one a
                  reference edge from the first edge after the release of hold (cycle 0)
  early           the detector's decision at each of those edges (0/1, read before the logic
                  captures it)
  gear            the logic's gear after each of those edges (0 off, 1 high, 2 medium, 3 low)
  presets         {"band", "fine", "tail"}: the codes the run started from
  fine_lsb_hz     the fine LSB measured in the same deck, at the preset band
  freq_error_hz   the DCO's frequency minus n_div f_ref at the presets, before the release
  registers       the logic's registers as built for the run, by the model's names: at least
                  FRAC, PIPE, KP_HIGH, KP_MED, KI_HIGH, KI_MED, KI_LOW, T_ACQ, T_SET
  f_ref, n_div    the reference frequency and the division
  code_delay_s    from a reference edge to the codes at the DCO in that deck (logic and drivers)

What the model takes from the run itself: the detector's balance point is the threshold that
best separates the recorded decisions by the recorded phases (the deck's own offset, with its
real input edges); the start phase is phase_errors_s[0]. The P unit's step is one fine LSB held
for a quarter reference period: it acts only in TRACK, after the settling and the overshoot
compared here. The run is noiseless, as the transistor run is.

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
REQUIRED = ("phase_errors_s", "early", "gear", "presets", "fine_lsb_hz", "freq_error_hz",
            "registers", "f_ref", "n_div", "code_delay_s")
REQUIRED_REGISTERS = ("FRAC", "PIPE", "KP_HIGH", "KP_MED", "KI_HIGH", "KI_MED", "KI_LOW",
                      "T_ACQ", "T_SET")
MISFIT_SHARE = 0.1     # decisions the balance point may leave unexplained (edges within its noise)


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
        raise AgreeError(f"loop record: {key} has {values.size} entries, phase_errors_s {size}")
    return values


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


def model_params(record, offset):
    """The model's parameters for the transistor deck: its own fine LSB, timing and offset."""
    f_ref, n_div, lsb, delay = (float(record[key]) for key in ("f_ref", "n_div", "fine_lsb_hz", "code_delay_s"))
    p_step = lsb / (4 * f_ref) / (n_div * f_ref)      # one fine LSB for a quarter period
    return {"f_ref": f_ref, "n_div": int(n_div), "kfine_hz": lsb,
            "band_step_hz": math.nan, "tail_step_hz": math.nan,   # no band or tail step in the run
            "p_step_pos_s": -p_step, "p_step_neg_s": p_step, "bbpd_offset_s": offset,
            "bbpd_window_s": 0.0, "latency_cycles": 1 + int(record["registers"]["PIPE"]),
            "code_delay_s": delay}


def check_record(record):
    if not isinstance(record, dict):
        raise AgreeError("the loop record must be a JSON object")
    missing = [key for key in REQUIRED if key not in record]
    if missing:
        raise AgreeError(f"loop record: missing {', '.join(missing)}")
    regs = record["registers"]
    if not isinstance(regs, dict) or any(name not in regs for name in REQUIRED_REGISTERS):
        raise AgreeError(f"loop record: registers must give {', '.join(REQUIRED_REGISTERS)}")
    presets = record["presets"]
    if not isinstance(presets, dict) or any(name not in presets for name in ("band", "fine", "tail")):
        raise AgreeError("loop record: presets must give band, fine and tail")
    for key in ("fine_lsb_hz", "f_ref", "n_div", "code_delay_s", "freq_error_hz"):
        try:
            value = float(record[key])
        except (TypeError, ValueError):
            raise AgreeError(f"loop record: {key} is not a number") from None
        if not math.isfinite(value) or (key != "freq_error_hz" and not value > 0):
            raise AgreeError(f"loop record: {key} = {record[key]!r}")


def model_run(record, offset):
    """The model's phase errors (s) and gears from the record's start, as many cycles."""
    errors = _series(record, "phase_errors_s")
    params = model_params(record, offset)
    regs = dict(model.REGISTERS)
    regs.update({name: int(value) for name, value in record["registers"].items() if name in regs})
    presets = record["presets"]
    f_dco = params["n_div"] * params["f_ref"] + float(record["freq_error_hz"])
    try:
        trace = model.simulate(params, regs, cycles=errors.size, f_dco=f_dco, band=int(presets["band"]),
                               fine=int(presets["fine"]), tail=int(presets["tail"]), start="HOLD",
                               phi0=float(errors[0]))
    except model.ModelError as error:
        raise AgreeError(f"the model could not run the record's start: {error}") from None
    if trace.phi.size != errors.size:
        raise AgreeError(f"the model stopped after {trace.phi.size} of {errors.size} cycles ({trace.loss})")
    return trace.phi, trace.gear


def agreement(record):
    """settle_err_pct and peak_err_pct of the model against the recorded transistor run, with
    what they rest on. Raises AgreeError when the record can't be compared."""
    check_record(record)
    errors = _series(record, "phase_errors_s")
    early = _series(record, "early", errors.size)
    gear = _series(record, "gear", errors.size)
    offset = balance_point(errors, early)
    phi, model_gear = model_run(record, offset)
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
        "model_phase_errors_s": phi,
    }
