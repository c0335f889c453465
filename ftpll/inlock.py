"""The in-lock run on transistors: the divider's count, the correction's sign, and the DCO's gains
that the settling run's behavioural oscillator takes from it."""

import numpy as np

from .agree import P_UNIT as P_UNIT_LSB   # ft_dco's P unit, in fine LSB while its window is open
from .measure import MeasureError, crossings

GEAR_HIGH, GEAR_MED, GEAR_LOW = 1, 2, 3
LSB_FACTOR = 2.0         # the fitted fine LSB must lie within a factor of two of the nominal one
FIT_RMS_MAX = 0.3e-12    # a fit that leaves more than this unexplained (rms) is not a fit


def dco_counts(t, vd, div_edges):
    """DCO cycles between consecutive divider edges: rising zero crossings of the tank's
    differential voltage vd in [edge_i, edge_i+1). A run too short for two edges is an error."""
    t, vd, div_edges = np.asarray(t, float), np.asarray(vd, float), np.asarray(div_edges, float)
    if div_edges.size < 2:
        raise MeasureError(f"{div_edges.size} divider edges: no cycle to count")
    if t.size != vd.size or t.size < 2:
        raise MeasureError("the tank's table is empty or ragged")
    rises = np.nonzero((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    times = t[rises] + (0 - vd[rises]) / (vd[rises + 1] - vd[rises]) * (t[rises + 1] - t[rises])
    if div_edges[0] < t[0] or div_edges[-1] > t[-1]:
        raise MeasureError("a divider edge outside the tank's table")
    return [int(np.count_nonzero((times >= a) & (times < b))) for a, b in zip(div_edges, div_edges[1:])]


def count_check(ref_edges, div_edges, counts, n_div):
    """The right count: one divider edge in every reference period (from the first reference
    edge to the last) and n_div DCO cycles between consecutive divider edges.
    Returns the figures in_lock_ref_cycles, in_lock_div_edges, in_lock_dco_min, in_lock_dco_max
    and in_lock_count_ok (1 or 0)."""
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if ref_edges.size < 2 or not counts:
        raise MeasureError("no reference cycle or no DCO count to check")
    period = float(np.median(np.diff(ref_edges)))
    start, end = ref_edges[0] - period / 2, ref_edges[-1] + period / 2
    inside = div_edges[(div_edges >= start) & (div_edges < end)]
    per_period = [int(np.count_nonzero(np.abs(inside - r) < period / 2)) for r in ref_edges]
    ok = inside.size == ref_edges.size and all(n == 1 for n in per_period) and \
        all(c == n_div for c in counts)
    return {"in_lock_ref_cycles": int(ref_edges.size), "in_lock_div_edges": int(inside.size),
            "in_lock_dco_min": int(min(counts)), "in_lock_dco_max": int(max(counts)),
            "in_lock_count_ok": int(ok)}


def correction_sign(records):
    """The logic's correction has the right sign. records: cycle_records' lists (early, fine, gear,
    pp, pn, a cycle from the release; gear[k] is the gear after edge k); a decision on edge k
    moves the codes on edge k + 1, in the gear that edge k left:
      - a proportional move of the fine code in high or medium gear (|step| >= 2: the sigma-delta's
        carry moves it by 1 either way) goes down after early = 1 and up after early = 0; a move
        counts when the code before it came from the same gear or from the integrator alone
        (HOLD, before cycle 0), not across a change of gear, which swaps the proportional term;
      - in low gear pn follows early = 1 and pp early = 0, never both.
    Returns fine_moves, p_requests, sign_errors and in_lock_sign_ok (1 when at least one fine move
    and one P request were seen and none went the wrong way)."""
    try:
        early, fine, gear = (list(map(int, records[k])) for k in ("early", "fine", "gear"))
        pp, pn = list(map(int, records["pp"])), list(map(int, records["pn"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"the run's cycle records: {error}") from None
    size = len(early)
    if size < 2 or any(len(x) != size for x in (fine, gear, pp, pn)):
        raise MeasureError("the run's cycle records are short or of unequal lengths")
    moves = requests = errors = 0
    for k in range(size - 1):
        want = -1 if early[k] else 1
        step = fine[k + 1] - fine[k]
        before = gear[k - 1] if k > 0 else 0
        if gear[k] in (GEAR_HIGH, GEAR_MED) and before in (0, gear[k]) and abs(step) >= 2:
            moves += 1
            errors += int(np.sign(step) != want)
        if gear[k] == GEAR_LOW:
            requests += 1
            errors += int((pp[k + 1], pn[k + 1]) != ((0, 1) if early[k] else (1, 0)))
    return {"fine_moves": moves, "p_requests": requests, "sign_errors": errors,
            "in_lock_sign_ok": int(moves > 0 and requests > 0 and errors == 0)}


def _period(zeros, a, b):
    """The mean period of the crossings in [a, b]: the slope of a straight line through them."""
    inside = zeros[(zeros >= a) & (zeros <= b)]
    if inside.size < 4:
        raise MeasureError(f"{inside.size} DCO cycles in a span from {a:.6g} s")
    return float(np.polyfit(np.arange(inside.size), inside, 1)[0])


def p_step_tank(t, vd, pwin, level, cycles, guard=0.15e-9):
    """The P unit's frequency step from the tank itself. In each reference cycle (t_from, t_to,
    sign; sign +1 for a pp request, -1 for pn, 0 for none) the DCO's frequency inside the P window
    (pwin above level, less guard at each end) less its frequency over the same length right after
    the window, with the same codes: df_k. The cycles without a request give the part of df_k that
    the window's place in the cycle brings by itself (the divider's and the logic's activity); the
    P unit's step is the mean of sign (df_k - that part) over the cycles with one: kp_hz (positive
    for a unit that raises the frequency on pp). window_s: the mean window; p_pos_s = -kp window / f
    and p_neg_s = +kp window / f, the divider edge's shift for one request."""
    t, vd, pwin = (np.asarray(x, float) for x in (t, vd, pwin))
    if not (t.size == vd.size == pwin.size) or t.size < 2 or not cycles:
        raise MeasureError("the tank's or the window's table is empty or ragged")
    rises = np.nonzero((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    zeros = t[rises] - vd[rises] / (vd[rises + 1] - vd[rises]) * (t[rises + 1] - t[rises])
    up = np.nonzero((pwin[:-1] < level) & (pwin[1:] >= level))[0]
    down = np.nonzero((pwin[:-1] >= level) & (pwin[1:] < level))[0]
    t_up, t_down = t[up + 1], t[down + 1]
    base, signed, widths = [], [], []
    for t_from, t_to, sign in cycles:
        if sign not in (-1, 0, 1):
            raise MeasureError(f"a P request's sign {sign}")
        opens = t_up[(t_up >= t_from) & (t_up < t_to)]
        if opens.size != 1:
            raise MeasureError(f"{opens.size} P windows in the cycle from {t_from:.6g} s")
        closes = t_down[t_down > opens[0]]
        if closes.size == 0 or closes[0] > t_to:
            raise MeasureError(f"the P window from {opens[0]:.6g} s does not close in its cycle")
        width = closes[0] - opens[0]
        inside = _period(zeros, opens[0] + guard, closes[0] - guard)
        after = _period(zeros, closes[0] + guard, closes[0] + width - guard)
        step = 1 / inside - 1 / after
        (signed.append((sign, step)) if sign else base.append(step))
        widths.append(width)
    if not base or not signed:
        raise MeasureError(f"{len(base)} cycles without a P request and {len(signed)} with one: "
                           "both are needed")
    kp = float(np.mean([sign * (step - np.mean(base)) for sign, step in signed]))
    window = float(np.mean(widths))
    f_dco = 1 / float(np.median(np.diff(zeros)))
    return {"kp_hz": kp, "window_s": window, "p_pos_s": -kp * window / f_dco, "p_neg_s": kp * window / f_dco,
            "base_hz": float(np.mean(base))}


def plant_fit(records, t_ref, n_div, lsb_nom, p_pos_s):
    """The fine code's gain and timing as the closed loop saw them (a noiseless run). Over cycle k
    the phase error moves by c - a ((1 - d) x[k] + d x[k-1]) + p (pp[k] - pn[k]), x being the fine
    code less the first one, a the phase that one LSB held a cycle gains, d the code's delay
    within the cycle, p = p_pos_s the P unit's step (measured on the tank, p_step_tank), plus
    r (-1)^k: the receiver's two copies take alternate reference edges, and their delays differ by
    a few tenths of a ps. A least-squares fit over cycles 1.. (cycle 0 carries the receiver's
    recovery from the bench's reference step) gives c, a, a d and r. Returns lsb_hz (a f_out / t_ref), df_hz (the frequency
    error that the loop saw at the first code, the receiver's drift included), code_delay_s
    (d t_ref), alternation_s (r) and fit_rms_s. Fails when the code never moves, the LSB lies outside a factor of two
    of lsb_nom, or the fit leaves more than FIT_RMS_MAX unexplained."""
    try:
        phi = np.asarray(records["phase_s"], float)
        fine = np.asarray(records["fine"], float)
        p_sign = np.asarray(records["pp"], float) - np.asarray(records["pn"], float)
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"the run's cycle records: {error}") from None
    if not (phi.size == fine.size == p_sign.size) or phi.size < 6 or not np.all(np.isfinite(phi)):
        raise MeasureError("the run's cycle records are short, ragged or not finite")
    f_out = n_div / t_ref
    x = fine - fine[0]
    k = np.arange(1, phi.size - 1)
    rows = np.column_stack([np.ones(k.size), -x[k], x[k] - x[k - 1], (-1.0) ** k])
    if np.ptp(x[:-1]) < 2 or np.linalg.matrix_rank(rows) < 4:
        raise MeasureError("the fine code never moved: no fit")
    dphi = phi[k + 1] - phi[k] - p_pos_s * p_sign[k]
    (c, a, ad, r), *_ = np.linalg.lstsq(rows, dphi, rcond=None)
    rms = float(np.sqrt(np.mean((rows @ np.array([c, a, ad, r]) - dphi) ** 2)))
    lsb = a * f_out / t_ref
    if not lsb_nom / LSB_FACTOR <= lsb <= lsb_nom * LSB_FACTOR:
        raise MeasureError(f"fitted fine LSB {lsb / 1e3:.1f} kHz, nominal {lsb_nom / 1e3:.1f} kHz")
    if rms > FIT_RMS_MAX:
        raise MeasureError(f"the plant fit leaves {rms * 1e12:.2f} ps rms unexplained")
    return {"lsb_hz": float(lsb), "df_hz": float(-c * f_out / t_ref), "code_delay_s": float(ad / a * t_ref),
            "alternation_s": float(r), "fit_rms_s": rms}


def rise_time(t, v, high, t_from=None, t_to=None):
    """Median 20-80% rise time (s) of the rising edges of v (a 0..high clock) from t_from to t_to;
    each 20% crossing is paired with the first 80% crossing after it, within 0.5 ns."""
    low_x = crossings(t, v, 0.2 * high, "rise", t_from, t_to)
    high_x = crossings(t, v, 0.8 * high, "rise", t_from, t_to)
    times = []
    for start in low_x:
        after = high_x[high_x > start]
        if after.size and after[0] - start < 0.5e-9:
            times.append(after[0] - start)
    if len(times) < 2:
        raise MeasureError(f"{len(times)} whole rising edges between 20% and 80% of {high:.3f} V")
    return float(np.median(times))


def window_start(div_edges, opens, t_ref):
    """Where the P window opens in the divider's period: the median of (window's rising edge -
    the divider edge before it) / t_ref over the cycles. Fails when a window has no divider edge
    within a period before it."""
    div_edges, opens = np.asarray(div_edges, float), np.asarray(opens, float)
    if div_edges.size == 0 or opens.size == 0:
        raise MeasureError("no divider edge or no P window")
    shares = []
    for t_open in opens:
        before = div_edges[div_edges < t_open]
        if before.size == 0 or t_open - before[-1] > t_ref:
            raise MeasureError(f"no divider edge within a period before the P window at {t_open:.6g} s")
        shares.append((t_open - before[-1]) / t_ref)
    return float(np.median(shares))



def usable_p_step(p_unit, lsb_hz, f_dco):
    """The P step that the settling run and the model take: p_step_tank's own when it has the
    sign of the unit (a pp request raises the frequency), else the unit's design step (P_UNIT_LSB
    fine LSB over the measured window). The tank's count resolves some tens of kHz over a 1.4 ns
    window, and one in-lock run at typ with the earlier half-LSB unit came out at -58 kHz (loop
    bench). Returns (the step as p_step_tank gives it, 1 when measured or 0 when the
    design's). A step that is not a finite number fails."""
    kp = p_unit.get("kp_hz")
    window = p_unit.get("window_s")
    if kp is None or window is None or not np.isfinite(kp) or not np.isfinite(window) or window <= 0:
        raise MeasureError(f"the P step's measurement is not usable: kp {kp}, window {window}")
    if kp > 0:
        return dict(p_unit), 1
    kp = P_UNIT_LSB * lsb_hz
    out = dict(p_unit)
    out.update({"kp_hz": kp, "p_pos_s": -kp * window / f_dco, "p_neg_s": kp * window / f_dco})
    return out, 0
