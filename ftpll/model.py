"""Funnel-Tank's loop model: the loop sampled once a reference cycle, written as its equations.

Sign of the phase error everywhere: phi = t(div_clk rising) - t(ref_clk rising) at the detector's
inputs. phi > 0: the divider is late, the DCO slow. The detector gives early = 1 when
phi < bbpd_offset_s (the divider's edge came first: lower the frequency); the logic takes
e = early ? -1 : +1, and a positive e raises the fine code, the frequency, and lowers phi.

Parameters: one dict, SI units, measured by the block runs at one corner (bench `model`). Every
function here raises ModelError on a key it needs and does not find; nothing is guessed.

  f_ref               reference frequency (Hz)
  n_div               feedback division
  kfine_hz            DCO frequency per fine LSB at the preset band (signed; > 0: higher code, higher f)
  band_step_hz        DCO frequency per band LSB near the preset band (signed)
  tail_step_hz        DCO frequency per tail DAC step at the trimmed code (signed)
  kpush_hz_per_v      DCO frequency per volt of vdco (signed)
  p_step_pos_s        shift of the divider edge after one pp pulse (signed, > 0: edge later; about -0.09 ps)
  p_step_neg_s        the same after one pn pulse (about +0.09 ps)
  bbpd_offset_s       detector balance point: the phi at which early is 1 half the time
  bbpd_window_s       input spread over which the detector's decision is undecided (0: none)
  latency_cycles      rising edges from the detector's decision to the code move (1 + PIPE)
  code_delay_s        from a reference edge to the codes' arrival at the DCO (the logic's clock to
                      output and the drivers; d_cosim's 1 ns in the transistor deck)
  dco_pn              DCO phase noise at f_out: {"offset_hz": [...], "dbc_hz": [...]}, from the
                      impulse sensitivity function and .noise (an estimate)
  ref_floor_dbc_hz    reference phase noise floor at f_ref (white, the specification's -150)
  clk_path_jitter_s   rms white jitter that the divider, retimer, receiver and detector add at the
                      detector's inputs (from .noise; an estimate)
  div_release_phase_s phi of the divider's first edge after its reset, against the reference edge
                      that follows the one on which div_rst falls, at f = n_div f_ref, for the DCO
                      phase that gives the earliest edge
  div_release_span_s  how far that phase spreads over the DCO's phase at the release (one period of
                      the clock that resamples the release)
  tdiv_s_per_v        retimed divider edge delay per volt of vclk (signed)
  tref_s_per_v        received reference delay per volt of vclk (signed)
  tbuf_s_per_v        output buffer delay per volt of vclk (signed)
  psrr_a_db           LDO A (vdco): {"1e6": dB, "1e7": dB, "1e8": dB}, > 0: attenuation
  psrr_b_db           LDO B (vclk): the same
  dco_ripple_hz       DCO frequency ripple at f_ref from the code drivers and logic on vdco (peak)

The plant (class Plant) is the analog side: DCO, divider with its reset, detector, reference, level
detector. Another program (the logic bench, around the RTL) can step it one reference cycle at a
time:

    plant = Plant(params, f_dco=..., band=b, fine=f, tail=t, phi0=20e-12, rng=None)
    plant.early, plant.swing_hi          # the decisions at reference edge 0
    for each rising edge k of ref_clk:
        codes = the logic's outputs after edge k (band, fine, tail, pp, pn, win, dco_en, div_rst)
        drive early and swing_hi as the plant holds them now (the logic captures them on the
        falling edge k + 1/2: the decisions made at edge k)
        cycle = plant.step(**codes)      # advances to edge k + 1; cycle.early, cycle.swing_hi
                                         # are the decisions at edge k + 1

Cycle (step's result): early, swing_hi (decided at the next reference edge), phi (the phase error
there, seconds; nan while the divider is held in reset), t_ref (that edge's time),
div_edges (the divider's rising edges in the step, seconds). Between steps the program may call
Plant.slip(n) (the divider gains n whole cycles: n edges more or fewer), set Plant.f_ref (a
reference frequency jump from the next cycle) and Plant.drift_hz_per_s (a temperature ramp of the
DCO's frequency). Noise (reference floor, the DCO's noise as white FM at 1 MHz offset, the clock
path's jitter, the detector's undecided window) is on when an rng (numpy Generator, seeded by the
caller) is given, and off without one (the undecided window then resolves by the sign alone).

The logic's twin (class Logic) follows rtl/ cycle for cycle: ft_pi (falling-edge capture of early,
saturating integrator in 2^-FRAC LSB, first-order sigma-delta, KP/KI per gear, P-unit requests in
low gear, optional pipeline stage), ft_alc (windowed level control), ft_seq (ACQUIRE with the
divider reset, SETTLE, STEP_CAL, TRACK with band walk and the ALC step), and the lock detector.
Register values are REGISTERS (the RTL's parameter defaults; tests/test_model.py holds them to rtl/).
"""

import math
from dataclasses import dataclass, field

import numpy as np


class ModelError(ValueError):
    """A parameter is missing or cannot be used; or a figure cannot be computed."""


def need(params, *keys):
    """The values of keys in params, in order; ModelError names every key that is missing."""
    missing = [key for key in keys if key not in params or params[key] is None]
    if missing:
        raise ModelError(f"loop model: parameter(s) missing: {', '.join(missing)}")
    return [params[key] for key in keys]


# ---- the logic's registers: names and defaults as in rtl/ (tests hold them equal) ----
# Gains: KP in fine LSB; KI in 2^-FRAC fine LSB a cycle. Timers in reference cycles.
REGISTERS = {
    "FRAC": 6,            # integrator fraction bits
    "KP_HIGH": 8,         # high gear (ACQUIRE) proportional step, LSB
    "KP_MED": 3,          # medium gear (SETTLE, STEP_CAL, after a walk) proportional step, LSB
    "KI_HIGH": 16,        # high gear integral step
    "KI_MED": 16,         # medium gear integral step
    "KI_LOW": 1,          # low gear (TRACK) integral step; the proportional path is the P unit
    "PIPE": 0,            # one more register stage on fine, pp, pn
    "T_ACQ": 10,          # high gear cycles after the divider's release
    "T_SETTLE": 24,       # medium gear cycles
    "ALC_PERIOD": 8,      # level control: cycles a measurement
    "D_RST": 2,           # cycles that ACQUIRE holds the divider in reset
    "D_REL": 2,           # cycles after the release before the gear engages (no edge seen yet)
    "W_CAL": 16,          # STEP_CAL: cycles over which the integrator is averaged
    "T_CAL": 32,          # STEP_CAL: cycles of settling after each step
    "BAND_STEP_NOM": 74 * 64,   # STEP_CAL: band step subtracted from acc with the trial step
    "TAIL_STEP_NOM": 50,        # STEP_CAL: tail step subtracted from acc with the trial step
    "T_WALK": 32,         # medium gear cycles after a band walk or an ALC step in TRACK
    "WALK_HI": 217,       # band walk when int(acc) is above this ...
    "WALK_LO": 38,        # ... or below this (85% of the fine range)
    "LOCK_BAL": 16,       # lock: |#early - #late| in a 64-cycle window at most this
    "LOCK_INT": 2,        # lock: int(acc) within this of its value a window earlier
    "LOSS_RUN": 32,       # loss: a run of this many equal decisions
}
LOCK_WINDOW = 64          # cycles a lock-detector window
FINE_MAX = 255
BAND_MAX = 63
TAIL_MAX = 31

# gears as ft_pkg encodes them
GEAR_OFF, GEAR_HIGH, GEAR_MED, GEAR_LOW = 0, 1, 2, 3


def registers(**changes):
    """REGISTERS with some values changed; an unknown name is an error."""
    unknown = set(changes) - set(REGISTERS)
    if unknown:
        raise ModelError(f"unknown register(s): {sorted(unknown)}")
    regs = dict(REGISTERS)
    regs.update(changes)
    return regs


# ---- noise levels from the parameters ----

def pn_at(dco_pn, offset_hz):
    """The DCO's phase noise (dBc/Hz) at offset_hz, interpolated in log frequency; inside the
    curve's range only."""
    try:
        f = np.asarray(dco_pn["offset_hz"], float)
        l = np.asarray(dco_pn["dbc_hz"], float)
    except (KeyError, TypeError):
        raise ModelError("dco_pn needs offset_hz and dbc_hz lists") from None
    if f.size < 2 or f.size != l.size or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(l)):
        raise ModelError("dco_pn: offsets must rise, with one finite level each")
    offset_hz = np.asarray(offset_hz, float)
    if np.any(offset_hz < f[0] * (1 - 1e-9)) or np.any(offset_hz > f[-1] * (1 + 1e-9)):
        raise ModelError(f"dco_pn covers {f[0]:.3g}-{f[-1]:.3g} Hz, not the offsets asked")
    return np.interp(np.log10(offset_hz), np.log10(f), l)


def ref_jitter_s(params):
    """rms jitter of one reference edge from a white floor L (dBc/Hz) over +-f_ref/2:
    sigma = sqrt(L f_ref) / (2 pi f_ref)."""
    f_ref, floor = need(params, "f_ref", "ref_floor_dbc_hz")
    return math.sqrt(10 ** (floor / 10) / f_ref) / (2 * math.pi)


def dco_jitter_per_cycle_s(params):
    """rms time error the DCO accumulates over one reference period, as white FM fitted to its
    phase noise at 1 MHz: L(f) = f0^2 sigma^2 f_ref / f^2."""
    f_ref, n_div, dco_pn = need(params, "f_ref", "n_div", "dco_pn")
    f0, f1 = n_div * f_ref, 1e6
    return (f1 / f0) * math.sqrt(10 ** (pn_at(dco_pn, f1) / 10) / f_ref)


# ---- the plant ----

@dataclass
class Swing:
    """Tank swing against tail code and band (current-limited core): the tail DAC gives
    I = I0 + code x LSB, and the swing is I x Rp, Rp changing by rel_per_band a band code.
    The level detector compares it with 1.06 x target (win = 1) or 0.94 x target (win = 0)."""
    target_v: float
    tail_trim: int          # tail code at which the swing equals the target at band_trim
    band_trim: int
    i0_lsb: float           # the DAC's fixed branch in LSBs (ft_dco: 0.5 mA / 0.1125 mA)
    rel_per_band: float     # relative swing change per band code

    def volts(self, band, tail):
        current = (self.i0_lsb + tail) / (self.i0_lsb + self.tail_trim)
        return self.target_v * current * (1 + self.rel_per_band * (band - self.band_trim))


@dataclass
class Ripple:
    """A sine on the clock rail (vclk) and on the DCO rail (vdco): amplitudes in V, phases in rad."""
    f_hz: float
    vclk_v: float = 0.0
    vdco_v: float = 0.0
    clk_phase: float = 0.0
    dco_phase: float = 0.0

    def vclk(self, t):
        return self.vclk_v * np.sin(2 * np.pi * self.f_hz * t + self.clk_phase)


@dataclass
class Cycle:
    """One step of the plant: decisions and phase at the next reference edge, divider edges."""
    early: int
    swing_hi: int
    phi: float
    t_ref: float
    div_edges: list = field(default_factory=list)


class Plant:
    """DCO, divider (with its reset), reference, detector and level detector, one reference cycle
    a step. Time: reference edge k at t_ref[k]; the codes that the logic drives after edge k reach
    the DCO at t_ref[k] + code_delay_s, and each step runs from there to the same point after
    edge k + 1. The DCO's phase theta (cycles) is integrated exactly over each step:

        f(t)     = f_dco + (band - band0) band_step + (fine - fine0) kfine + (tail - tail0) tail_step
                   + kpush vdco(t) + drift
        theta    jumps by -p_step f at the start of a step with pp (p_step_pos) or pn (p_step_neg):
                 the P unit's quarter-period window lands on the next divider edge
        divider  rising edge where theta - theta0 = m n_div (m = 1, 2, ...), high for half a period
        early    = 1 when the divider is high at t_ref + bbpd_offset (phi < offset): phi counts the
                 detector's inputs, with the divider's and receiver's delay per volt of vclk.
    """

    def __init__(self, params, *, f_dco, band, fine, tail, phi0=None, rng=None, swing=None,
                 ripple=None, release_fraction=0.0):
        (self.f_ref, self.n_div, self.kfine, self.band_step, self.tail_step, self.p_pos, self.p_neg,
         self.offset, self.window, self.t_code) = need(
            params, "f_ref", "n_div", "kfine_hz", "band_step_hz", "tail_step_hz", "p_step_pos_s",
            "p_step_neg_s", "bbpd_offset_s", "bbpd_window_s", "code_delay_s")
        self.params = params
        self.f_nom = self.n_div * self.f_ref
        self.f_dco, self.band0, self.fine0, self.tail0 = float(f_dco), band, fine, tail
        self.rng = rng
        self.swing = swing
        self.ripple = ripple
        if ripple is not None:
            self.kpush, self.tdiv, self.tref = need(params, "kpush_hz_per_v", "tdiv_s_per_v", "tref_s_per_v")
        self.drift_hz_per_s = 0.0
        self.release_fraction = release_fraction
        if rng is not None:
            self.sigma_ref = ref_jitter_s(params)
            self.sigma_dco = dco_jitter_per_cycle_s(params)
            self.sigma_path = need(params, "clk_path_jitter_s")[0]
        self.t_ref = self._ref_noise(0.0)
        self.t_ideal = 0.0                     # the noiseless reference edge
        self.theta = 0.0                       # DCO phase at self.t (cycles)
        self.t = self.t_ref                    # the plant's time
        self.freq = self.f_dco                 # DCO frequency in the present step
        self.dco_on = True
        self.theta_at_ref = 0.0
        if phi0 is None:                       # the divider starts held in reset
            self.div_on, self.theta0, self.m_last = False, 0.0, 0
        else:                                  # running, its nearest edge phi0 after reference edge 0
            self.div_on, self.theta0 = True, self.f_dco * phi0 - self.n_div
            self.m_last = math.floor((self.theta - self.theta0) / self.n_div)
        self.t_start = None                    # a pending divider release (count origin)
        self.div_rst_last = phi0 is None
        self.slips = 0
        self.early, self.swing_hi = self._decide(band, tail, 0)
        self.phi = self._phase_now()

    # -- pieces of the step --
    def _ref_noise(self, t):
        return t + (self.rng.normal(0.0, self.sigma_ref) if self.rng is not None else 0.0)

    def _theta(self, t):
        """theta at t within the present step (t >= self.t)."""
        theta = self.theta + self.freq * (t - self.t)
        if self.ripple is not None and self.ripple.vdco_v:
            w = 2 * np.pi * self.ripple.f_hz
            a = self.kpush * self.ripple.vdco_v / w
            theta -= a * (np.cos(w * t + self.ripple.dco_phase) - np.cos(w * self.t + self.ripple.dco_phase))
        return theta

    def _time_of(self, target, t_lo, t_hi):
        """The time in [t_lo, t_hi] at which theta reaches target (theta rises monotonically)."""
        t = t_lo + (target - self._theta(t_lo)) / self.freq
        if self.ripple is not None and self.ripple.vdco_v:
            w = 2 * np.pi * self.ripple.f_hz
            for _ in range(4):
                rate = self.freq + self.kpush * self.ripple.vdco_v * math.sin(w * t + self.ripple.dco_phase)
                t -= (self._theta(t) - target) / rate
        return min(max(t, t_lo), t_hi)

    def _vclk(self, t):
        return float(self.ripple.vclk(t)) if self.ripple is not None else 0.0

    def _phase_now(self):
        """phi at the latest reference edge: the time from it to the nearest divider edge
        (extrapolated at the present frequency; before the first edge after a release, the time
        to that edge); nan while the divider is held in reset."""
        if not self.div_on or not self.dco_on:
            return math.nan
        count = (self.theta_at_ref - self.theta0) / self.n_div
        if count < 0.5:
            return math.nan if count < 0 else (1 - count) * self.n_div / self.freq
        nearest = round(count)
        phi = (nearest - count) * self.n_div / self.freq
        if self.ripple is not None:
            phi += (self.tdiv - self.tref) * self._vclk(self.t_ref)
        return phi

    def _decide(self, band, tail, win):
        """The detector's and the level detector's decisions at the latest reference edge."""
        phi = self._phase_now()
        if not math.isfinite(phi):
            early = 0                           # div_clk held low: the reference came first
        else:
            d = phi - self.offset
            if self.rng is not None:
                d += self.rng.normal(0.0, self.sigma_path)
            if abs(d) < self.window / 2 and self.rng is not None:
                early = int(self.rng.random() < 0.5)
            else:
                early = int(d < 0)
        if not self.dco_on:
            swing_hi = 0
        elif self.swing is None:                # level control trimmed: the swing inside the window
            swing_hi = int(win == 0)
        else:
            level = self.swing.target_v * (1.06 if win else 0.94)
            swing_hi = int(self.swing.volts(band, tail) > level)
        return early, swing_hi

    # -- the step --
    def step(self, band, fine, tail, pp=0, pn=0, win=0, dco_en=1, div_rst=0):
        """Advance one reference cycle with the codes that the logic drives after the latest
        reference edge. Returns a Cycle with the decisions at the next edge."""
        t0 = self.t_ref + self.t_code
        self.theta = self._theta(t0) if self.dco_on else self.theta
        self.t = t0
        self.dco_on = bool(dco_en)
        self.freq = (self.f_dco + (band - self.band0) * self.band_step + (fine - self.fine0) * self.kfine
                     + (tail - self.tail0) * self.tail_step + self.drift_hz_per_s * t0)
        if not self.dco_on:
            self.freq = 0.0
        elif self.freq <= 0:
            raise ModelError(f"DCO frequency {self.freq:.4g} Hz: codes far outside the model's range")
        if self.dco_on:
            if pp:
                self.theta -= self.p_pos * self.freq
            if pn:
                self.theta -= self.p_neg * self.freq
            if self.rng is not None:
                self.theta += self.freq * self.rng.normal(0.0, self.sigma_dco)
        # the divider's reset and release (the count restarts release_fraction of the span later)
        if div_rst:
            self.div_on, self.t_start = False, None
        elif self.div_rst_last:
            phase, span = need(self.params, "div_release_phase_s", "div_release_span_s")
            self.t_start = self.t_ideal + phase + self.release_fraction * span
            if self.t_start < t0:
                raise ModelError("divider release before the codes arrive: div_release_phase_s too small")
        self.div_rst_last = bool(div_rst)
        # the next reference edge
        self.t_ideal += 1.0 / self.f_ref
        t_next = self._ref_noise(self.t_ideal)
        t1 = t_next + self.t_code
        if self.dco_on and self.t_start is not None and self.t_start <= t1:
            self.theta0, self.m_last = self._theta(self.t_start), 0
            self.div_on, self.t_start = True, None
        edges = []
        if self.dco_on and self.div_on:
            m_hi = math.floor((self._theta(t1) - self.theta0) / self.n_div)
            for m in range(self.m_last + 1, m_hi + 1):
                t_edge = self._time_of(self.theta0 + m * self.n_div, t0, t1)
                if self.ripple is not None:
                    t_edge += self.tdiv * self._vclk(t_edge)
                edges.append(t_edge)
            self.m_last = max(self.m_last, m_hi)
        self.t_ref = t_next
        self.theta_at_ref = self._theta(t_next) if self.dco_on else self.theta
        self.early, self.swing_hi = self._decide(band, tail, win)
        self.phi = self._phase_now()
        return Cycle(self.early, self.swing_hi, self.phi, self.t_ref, edges)

    def slip(self, n=1):
        """The divider gains n whole cycles (n < 0: loses): n more (fewer) edges, the same phase."""
        self.theta0 -= n * self.n_div
        self.slips += n

    def dco_time_error(self, t):
        """The DCO's time error at t in the present step against an ideal clock at n_div f_ref
        that started with it (> 0: late)."""
        return t - self._theta(t) / self.f_nom


# ---- the logic's twin ----

@dataclass
class Outputs:
    """The logic's outputs after a rising edge, and what the model reads of its state."""
    band: int
    fine: int
    tail: int
    pp: int
    pn: int
    win: int
    dco_en: int
    div_rst: int
    state: str         # after the edge
    gear: int          # of the state after the edge (the RTL decodes it from the state register)
    lock: int
    acc: int           # integrator, 2^-FRAC LSB


class Logic:
    """The logic's twin, one rising edge of ref_clk a call to edge().

    early and swing_hi are captured on the falling edge (DR9): edge() takes the values captured
    on the falling edge before it, that is the decisions made at the rising edge before. Every
    register takes its next value from the present values, as the RTL's flops do.

    ft_pi: e = early ? -1 : +1;  acc <= sat(acc + e KI[gear] - adjust)  (8.FRAC bits);
           fine <= clamp(int(acc') + carry + e KP[gear], 0, 255);  low gear: KP = 0, pp/pn = e > 0 / e < 0;
           adjust: a band or tail step's measured (or nominal) size, in the same cycle as the step.
    ft_sd1: carry = (r + frac(acc')) >> FRAC, r <= (r + frac(acc')) mod 2^FRAC.
    ft_seq: ACQUIRE (div_rst held D_RST cycles, then D_REL cycles before the first decision on a
           divider edge, then high gear T_ACQ) -> SETTLE (medium, T_SETTLE) -> STEP_CAL (medium) ->
           TRACK (low; band walk and ALC step each followed by T_WALK cycles of medium gear).
    STEP_CAL: average acc over W_CAL cycles (A0); band + 1 and acc -= BAND_STEP_NOM; T_CAL cycles;
           average (A1); S_band = A0 - A1; band back and acc += S_band; the same with the tail.
    Lock detector: 64-cycle windows from the divider's release; a window is good when
           |#early - #late| <= LOCK_BAL, int(acc) moved <= LOCK_INT since the last window's end,
           divider edges - 64 within +-1, and the whole window is in TRACK; lock after two good
           windows in a row. Loss in TRACK: LOSS_RUN equal decisions, fine at a rail, or a window's
           edge count off by more than 1; ignored through the window of an ALC step, gear shift
           or band walk and the two windows after it. Loss leaves TRACK for the band search
           (state SEARCH, where the twin stops).
    start: "ACQUIRE" (from the preset codes after the search, with the divider reset), "HOLD"
    (the transistor deck's open-loop start: hold released before the first edge, no divider
    reset), "TRACK" (locked: for the supply and spur runs; s_band and s_tail as given).
    """

    def __init__(self, regs, *, band, fine, tail, start="ACQUIRE", s_band=None, s_tail=None):
        self.r = dict(regs)
        r = self.r
        self.frac = r["FRAC"]
        self.one = 1 << self.frac
        self.acc_max = (1 << (8 + self.frac)) - 1
        if r["W_CAL"] & (r["W_CAL"] - 1) or r["W_CAL"] < 1:
            raise ModelError("W_CAL must be a power of two (the average is a shift)")
        if start not in ("ACQUIRE", "HOLD", "TRACK"):
            raise ModelError(f"start {start!r}: ACQUIRE, HOLD or TRACK")
        self.state, self.cnt = start, 0
        self.no_reset = start != "ACQUIRE"         # HOLD -> ACQUIRE keeps the dividers running
        self.acc, self.res = fine * self.one, 0
        self.fine_q, self.pp_q, self.pn_q = fine, 0, 0
        self.pipe = [fine, 0, 0]
        self.band, self.tail = band, tail
        self.dco_en = 1
        self.div_rst = 0
        # level control (ft_alc)
        self.alc_cnt, self.win, self.below_lo, self.alc_done, self.alc_fail = 0, 0, 0, 0, 0
        # STEP_CAL and walk
        self.cal_sum, self.cal_a0 = 0, 0
        self.s_band = r["BAND_STEP_NOM"] if s_band is None else s_band
        self.s_tail = r["TAIL_STEP_NOM"] if s_tail is None else s_tail
        self.spell, self.walk_dir, self.walk_ref, self.walk_sum = 0, 0, 0, 0
        # lock detector
        self.released = start in ("HOLD", "TRACK")
        self.wcnt, self.n_early, self.n_edges = 0, 0, 0
        self.acc_prev = self.acc >> self.frac
        self.good_prev, self.all_track = False, start == "TRACK"
        self.run_val, self.run_len = -1, 0
        self.ignore = 3 if start == "TRACK" else 0
        self.lock = 0
        self.loss_reason = ""

    # the gear of the present state (combinational in the RTL)
    def gear(self):
        r = self.r
        if self.state == "ACQUIRE":
            return GEAR_HIGH if self.no_reset or self.cnt > r["D_RST"] + r["D_REL"] else GEAR_OFF
        if self.state in ("SETTLE", "STEP_CAL"):
            return GEAR_MED
        if self.state == "TRACK":
            return GEAR_MED if self.spell > 0 else GEAR_LOW
        return GEAR_OFF

    def alc_mode(self):
        if self.state in ("HOLD", "ACQUIRE"):
            return "TRIM"
        if self.state == "TRACK":
            return "TRACK"
        return "FREEZE"

    def edge(self, early_f, swing_f, div_edges=0):
        """One rising edge: early_f and swing_f as captured on the falling edge before it,
        div_edges the divider's rising edges over the cycle that ends here."""
        r, one = self.r, self.one
        state, cnt = self.state, self.cnt
        gear = self.gear()
        e = -1 if early_f else 1
        new_state, new_cnt = state, cnt + 1
        band, tail = self.band, self.tail
        adjust = 0                                  # subtracted from acc with a step this cycle
        event = False                               # ALC step, band walk or gear shift (lock detector)

        # -- sequencer --
        if state == "HOLD":                         # hold released before this edge
            new_state, new_cnt = "ACQUIRE", 0
        elif state == "ACQUIRE":
            n_off = 0 if self.no_reset else r["D_RST"] + r["D_REL"] + 1
            if cnt == n_off + r["T_ACQ"] - 1:
                new_state, new_cnt = "SETTLE", 0
        elif state == "SETTLE":
            if cnt == r["T_SETTLE"] - 1:
                new_state, new_cnt = "STEP_CAL", 0
        elif state == "STEP_CAL":
            w, t = r["W_CAL"], r["T_CAL"]
            part, j = divmod(cnt, 2 * w + t)
            if j < w or j >= w + t:
                self.cal_sum += self.acc
            if j == w - 1:                          # A0 done: trial step
                self.cal_a0, self.cal_sum = self.cal_sum, 0
                if part == 0:
                    self.cal_dir = 1 if band < BAND_MAX else -1
                    band += self.cal_dir
                    adjust += self.cal_dir * r["BAND_STEP_NOM"]
                else:
                    self.cal_dir = 1 if tail < TAIL_MAX else -1
                    tail += self.cal_dir
                    adjust += self.cal_dir * r["TAIL_STEP_NOM"]
            elif j == 2 * w + t - 1:                # A1 done: step back by the measured step
                s = (self.cal_a0 - self.cal_sum) // w
                self.cal_sum = 0
                if part == 0:
                    band -= self.cal_dir
                    self.s_band = self.cal_dir * s
                else:
                    tail -= self.cal_dir
                    self.s_tail = self.cal_dir * s
                adjust -= s
                if part == 1:
                    new_state, new_cnt = "TRACK", 0
        elif state == "TRACK":
            new_cnt = 0

        # -- level control (ft_alc) --
        mode = self.alc_mode()
        meas_on = (mode == "TRIM" and not self.alc_done) or mode == "TRACK"
        period = r["ALC_PERIOD"]
        last = meas_on and self.alc_cnt == period - 1
        up_req = last and self.below_lo and not swing_f
        dn_req = last and not self.below_lo and swing_f
        step_up = up_req and tail < TAIL_MAX
        step_dn = dn_req and tail > 0
        if (up_req and tail == TAIL_MAX) or (dn_req and tail == 0):
            self.alc_fail = 1
        if not meas_on:
            self.alc_cnt, self.win = 0, 0
        else:
            if self.alc_cnt == period - 3:
                self.below_lo = int(not swing_f)
            if last and mode == "TRIM" and not up_req and not dn_req:
                self.alc_done = 1
            self.win = int(self.alc_cnt in (period - 4, period - 3))
            self.alc_cnt = 0 if last else self.alc_cnt + 1
        if step_up or step_dn:
            step = 1 if step_up else -1
            tail += step
            if state == "TRACK":                    # the measured tail step leaves acc in the same cycle
                adjust += step * self.s_tail
                self.spell, self.walk_dir = r["T_WALK"], 0
                event = True

        # -- band walk in TRACK, and the medium-gear spell after it --
        if state == "TRACK":
            if self.spell > 0:
                if self.walk_dir and self.spell <= r["W_CAL"]:
                    self.walk_sum += self.acc
                self.spell -= 1
                if self.spell == 0 and self.walk_dir:  # refresh the band step from the settled acc
                    settled = self.walk_sum // r["W_CAL"]
                    self.s_band = self.walk_dir * (self.walk_ref - settled)
                    self.walk_dir = 0
            elif not event:
                level = self.acc >> self.frac
                step = 1 if level > r["WALK_HI"] and band < BAND_MAX else (
                    -1 if level < r["WALK_LO"] and band > 0 else 0)
                if step:
                    band += step
                    adjust += step * self.s_band
                    self.spell, self.walk_dir, self.walk_ref, self.walk_sum = r["T_WALK"], step, self.acc, 0
                    event = True

        # -- PI filter (ft_pi) and sigma-delta (ft_sd1) --
        load = state == "HOLD"
        kp, ki = {GEAR_HIGH: (r["KP_HIGH"], r["KI_HIGH"]), GEAR_MED: (r["KP_MED"], r["KI_MED"]),
                  GEAR_LOW: (0, r["KI_LOW"])}.get(gear, (0, 0))
        pi_on = gear != GEAR_OFF
        acc_next = min(max(self.acc + e * ki - adjust, 0), self.acc_max)
        frac_next = acc_next & (one - 1)
        carry = (self.res + frac_next) >> self.frac
        if load:
            fine_d = self.fine_q
            self.res = 0
        elif pi_on:
            fine_d = min(max((acc_next >> self.frac) + carry + e * kp, 0), FINE_MAX)
            self.res = (self.res + frac_next) & (one - 1)
        else:
            fine_d = self.acc >> self.frac
            acc_next = self.acc - adjust if adjust else self.acc
        pp_d = int(gear == GEAR_LOW and not early_f and not load)
        pn_d = int(gear == GEAR_LOW and early_f and not load)
        out_fine, out_pp, out_pn = (self.pipe if r["PIPE"] else (fine_d, pp_d, pn_d))
        self.pipe = [fine_d, pp_d, pn_d]
        self.acc, self.fine_q, self.pp_q, self.pn_q = acc_next, fine_d, pp_d, pn_d
        self.band, self.tail = band, tail

        # -- divider reset --
        # (held after edges 0 .. D_RST - 1 of ACQUIRE, released on edge D_RST)
        self.div_rst = int(state == "ACQUIRE" and not self.no_reset and cnt < r["D_RST"])
        if state == "ACQUIRE" and not self.no_reset and cnt == r["D_RST"]:
            self.released, self.wcnt = True, 0

        # -- lock detector --
        self.state, self.cnt = new_state, new_cnt
        gear_after = self.gear()
        if new_state == "TRACK" and gear_after != gear:
            event = True
        if event:
            self.ignore = 3
        if self.released:
            self._lock_detector(early_f, div_edges, state, out_fine)
        return Outputs(self.band, out_fine, self.tail, out_pp, out_pn, self.win, self.dco_en,
                       self.div_rst, self.state, self.gear(), self.lock, self.acc)

    def _lock_detector(self, early_f, div_edges, state, fine):
        r = self.r
        self.n_early += early_f
        self.n_edges += div_edges
        self.all_track = self.all_track and state == "TRACK" if self.wcnt else state == "TRACK"
        if early_f == self.run_val:
            self.run_len += 1
        else:
            self.run_val, self.run_len = early_f, 1
        loss = ""
        if self.wcnt == LOCK_WINDOW - 1:
            balance = abs(2 * self.n_early - LOCK_WINDOW)
            level = self.acc >> self.frac
            steady = abs(level - self.acc_prev) <= r["LOCK_INT"]
            no_slip = abs(self.n_edges - LOCK_WINDOW) <= 1
            good = balance <= r["LOCK_BAL"] and steady and no_slip and self.all_track
            if good and self.good_prev and self.state == "TRACK":
                self.lock = 1
            if not no_slip:
                loss = "slip"
            self.good_prev = good
            self.acc_prev = level
            self.wcnt, self.n_early, self.n_edges = 0, 0, 0
            if self.ignore:
                self.ignore -= 1
        else:
            self.wcnt += 1
        if not loss and self.run_len >= r["LOSS_RUN"]:
            loss = "run"
        if not loss and fine in (0, FINE_MAX):
            loss = "rail"
        if loss and state == "TRACK" and self.state == "TRACK" and not self.ignore:
            self.state, self.lock, self.loss_reason = "SEARCH", 0, loss


# ---- the closed loop: plant and logic, cycle by cycle ----

@dataclass
class Trace:
    """A closed-loop run, one entry a reference edge k: phi at edge k (s), the decision made
    there, and the logic's outputs after edge k."""
    phi: np.ndarray
    early: np.ndarray
    fine: np.ndarray
    band: np.ndarray
    tail: np.ndarray
    gear: np.ndarray
    acc: np.ndarray
    state: list
    lock_cycle: int            # first edge after which lock is 1 (-1: never)
    loss: str                  # why the lock detector left TRACK ("" if it did not)
    plant: "Plant"
    logic: "Logic"


def check_latency(params, regs):
    """latency_cycles (from the parameters) must be the logic's: 1 + PIPE."""
    latency = need(params, "latency_cycles")[0]
    if latency != 1 + regs["PIPE"]:
        raise ModelError(f"latency_cycles = {latency} but the logic's PIPE = {regs['PIPE']} gives "
                         f"{1 + regs['PIPE']}")


def simulate(params, regs, *, cycles, f_dco, band, fine, tail, start="ACQUIRE", phi0=None,
             rng=None, swing=None, ripple=None, release_fraction=0.0, stop_at_lock=False,
             s_band=None, s_tail=None, each_cycle=None):
    """Run plant and logic for up to `cycles` reference edges. f_dco is the DCO's frequency at
    the codes (band, fine, tail); phi0 the phase error at edge 0 when the divider runs (start
    HOLD or TRACK); ACQUIRE starts with it in reset. each_cycle(k, plant, outputs) is called after
    each step (for figures that read the plant within the cycle)."""
    check_latency(params, regs)
    if start != "ACQUIRE" and phi0 is None:
        raise ModelError(f"start {start} needs the divider's phase phi0")
    plant = Plant(params, f_dco=f_dco, band=band, fine=fine, tail=tail,
                  phi0=None if start == "ACQUIRE" else phi0, rng=rng, swing=swing, ripple=ripple,
                  release_fraction=release_fraction)
    logic = Logic(regs, band=band, fine=fine, tail=tail, start=start, s_band=s_band, s_tail=s_tail)
    rows = {name: [] for name in ("phi", "early", "fine", "band", "tail", "gear", "acc")}
    states = []
    early_f, swing_f, edges = plant.early, plant.swing_hi, 0
    lock_cycle = -1
    for k in range(cycles):
        out = logic.edge(early_f, swing_f, edges)             # rising edge k
        for name, value in (("phi", plant.phi), ("early", plant.early), ("fine", out.fine),
                            ("band", out.band), ("tail", out.tail), ("gear", out.gear), ("acc", out.acc)):
            rows[name].append(value)
        states.append(out.state)
        early_f, swing_f = plant.early, plant.swing_hi        # falling edge k + 1/2
        cycle = plant.step(out.band, out.fine, out.tail, out.pp, out.pn, out.win, out.dco_en, out.div_rst)
        edges = len(cycle.div_edges)
        if each_cycle is not None:
            each_cycle(k, plant, out)
        if out.lock and lock_cycle < 0:
            lock_cycle = k
            if stop_at_lock:
                break
        if logic.state == "SEARCH":
            break
    return Trace(**{name: np.asarray(values, float) for name, values in rows.items()}, state=states,
                 lock_cycle=lock_cycle, loss=logic.loss_reason, plant=plant, logic=logic)
