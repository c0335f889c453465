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
                      after the one on which div_rst falls, at f = n_div f_ref, for the DCO phase
                      that gives the earliest edge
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

    plant = Plant(params, f_dco=4.8e9, band=32, fine=128, tail=16, phi0=20e-12, rng=None)
    plant.early, plant.swing_hi          # the decisions at reference edge 0
    for each rising edge k of ref_clk:
        codes = the logic's outputs after edge k (band, fine, tail, pp, pn, win, dco_en, div_rst)
        drive early and swing_hi as the plant holds them now (the logic captures them on the
        falling edge k + 1/2: the decisions made at edge k)
        cycle = plant.step(**codes)      # advances to edge k + 1; cycle.early, cycle.swing_hi
                                         # are the decisions at edge k + 1

  f_dco       the DCO's frequency at (band, fine, tail); code steps move it from there
  phi0        the running divider's phase error at edge 0, or None: the divider is held in reset
              until a step with div_rst = 0 releases it; its first edge then lands as
              div_release_phase_s and _span_s say, release_fraction (0..1) picking the DCO's phase
  rng         a numpy Generator seeded by the caller: noise on (reference floor, the DCO's noise as
              white FM fitted at 1 MHz offset, the clock path's jitter, the detector's undecided
              window drawn 50/50); None: noiseless, the window resolved by the sign alone
  swing       a Swing (tank swing against tail and band, for the level detector) or None: the swing
              stays inside the detector's window (swing_hi = 1 against the low reference, 0 against
              the high one)
  ripple      a Ripple (a sine on vclk and vdco) or None
  dco_en = 0  stops the DCO: no divider edges, swing 0

Cycle (step's result): early, swing_hi (decided at the next reference edge), phi (the phase error
there, seconds; nan while the divider is held in reset), t_ref (that edge's time), div_edges (the
divider's rising edges in the step, seconds). Between steps the program may call Plant.slip(n) (the
divider gains n whole cycles: n edges more or fewer, the same phase), set Plant.f_ref (a reference
frequency jump from the next cycle) and Plant.drift_hz_per_s (a temperature ramp of the DCO's
frequency, from time 0).

The logic's twin (class Logic) follows the logic cycle for cycle (its docstring lists what it
does, where it goes beyond the RTL as built and why); run() closes the loop between a plant and a
logic, simulate() builds both from one start. Register values are REGISTERS (held to rtl/'s
defaults by tests/test_model.py).

Figures, each a function of the parameter dict (and optionally the registers): lock_us (the
sequence from the preset band, worst over +-10 MHz and 16 start phases), jitter_ps and bw_mhz (the
linearised low-gear loop, an estimate; phase_noise_estimate gives the noise by source and
plot_phase_noise draws it), dj_pp_ps (a 30 mV sine on the supply, 1-100 MHz; dj_sweep per
frequency), spur_dbc (the reference spur).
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


# the parameters each figure rests on (each figure checks them all before it runs)
PLANT_KEYS = ("f_ref", "n_div", "kfine_hz", "band_step_hz", "tail_step_hz", "p_step_pos_s",
              "p_step_neg_s", "bbpd_offset_s", "bbpd_window_s", "code_delay_s", "latency_cycles")
NOISE_KEYS = ("ref_floor_dbc_hz", "dco_pn", "clk_path_jitter_s")
LOCK_KEYS = PLANT_KEYS + NOISE_KEYS + ("div_release_phase_s", "div_release_span_s")
JITTER_KEYS = ("f_ref", "n_div", "kfine_hz", "p_step_pos_s", "p_step_neg_s", "code_delay_s",
               "latency_cycles") + NOISE_KEYS
DJ_KEYS = PLANT_KEYS + NOISE_KEYS + ("tdiv_s_per_v", "tref_s_per_v", "tbuf_s_per_v",
                                     "kpush_hz_per_v", "psrr_a_db", "psrr_b_db")
SPUR_KEYS = ("f_ref", "n_div", "kfine_hz", "p_step_pos_s", "p_step_neg_s", "dco_ripple_hz")


# ---- the logic's registers: names, units and defaults as in rtl/ (tests hold them equal) ----
# Values from the lock sweep (lock_sweep over +-10 MHz, 16 start phases, fine gain 0.75-1.25 of
# typ, band step 64-74.4 LSB, three seeds): a strong high gear pulls in the release's phase spread
# and the frequency error, a medium gear weak enough that the low gear can take over from its
# averages, and a low-gear integral small enough for a 2-5 MHz bandwidth.
REGISTERS = {
    "FRAC": 7,            # integrator fraction bits: KI_LOW = 1 is 1/128 LSB a cycle
    "PIPE": 0,            # one more register stage on fine, pp, pn
    "KP_HIGH": 28,        # high gear (ACQUIRE), fine LSB: pulls in +-200 ps of release phase
    "KP_MED": 3,          # medium gear (SETTLE, STEP_CAL, spells in TRACK): 1 ps a cycle
    "KI_HIGH": 192,       # 1.5 LSB a cycle: +-10 MHz (40-53 LSB) in about 30 cycles
    "KI_MED": 24,         # 3/16 LSB a cycle: KP_MED / KI_MED well above 2 (the loop delay) damps it
    "KI_LOW": 1,          # low gear (TRACK): its proportional path is the P unit
    "D_RST": 2,           # cycles of divider reset in ACQUIRE
    "T_ACQ": 90,          # cycles of high gear
    "T_SET": 87,          # cycles of medium gear in SETTLE; TRACK then starts on a lock window
    "T_WALK": 32,         # cycles of medium gear after a band walk or tail step in TRACK
    "T_CAL8": 2,          # STEP_CAL's settling after each trial step, units of 8 cycles
    "W_LOG2": 4,          # STEP_CAL's and the spells' averages over 2^W_LOG2 cycles
    "BSTEP": 69,          # nominal band step, fine LSB: between fast's 64 and typ's 74.4
    "TSTEP": 12,          # nominal tail step, 1/16 fine LSB (signed): typ's 0.78 LSB
    "BAL2": 12,           # lock: |#early - #late| <= 24 in a window (the entry transient fits)
    "RUN8": 12,           # loss: a run of 96 equal decisions
    "LOCKINT": 2,         # lock: int(acc) steady within this many LSB a window
    "SLIP": 0,            # lock and loss: divider edges 64 +- SLIP a window
    "ALC_PERIOD": 8,      # level control: cycles a measurement
}
LOCK_WINDOW = 64          # cycles a lock-detector window
WALK_HI, WALK_LO = 217, 38      # band walk beyond 85% of the fine range
QUART_HI, QUART_LO = 191, 64    # SETTLE: a settled integer part in the outer quarter steps the band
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
            # edges before the first step (which starts when the codes arrive) are not its own
            self.m_last = math.floor((self.f_dco * self.t_code - self.theta0) / self.n_div)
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
        self.freq = self.f_dco + (fine - self.fine0) * self.kfine + self.drift_hz_per_s * t0
        if band != self.band0:                  # (a step whose size the parameters lack raises)
            self.freq += (band - self.band0) * self.band_step
        if tail != self.tail0:
            self.freq += (tail - self.tail0) * self.tail_step
        if not self.dco_on:
            self.freq = 0.0
        elif not self.freq > 0:
            raise ModelError(f"DCO frequency {self.freq:.4g} Hz at band {band}, fine {fine}, tail {tail}")
        if self.dco_on:
            if pp:
                self.theta -= self.p_pos * self.freq
            if pn:
                self.theta -= self.p_neg * self.freq
            if self.rng is not None:
                self.theta += self.freq * self.rng.normal(0.0, self.sigma_dco)
        # the divider's reset and release: the divider's clock resamples the release
        # release_fraction of div_release_span_s after the codes arrive, and counts n_first DCO
        # cycles to its first edge (at n_div f_ref that edge lands div_release_phase_s after the
        # next reference edge, at release_fraction 0)
        if div_rst:
            self.div_on, self.t_start = False, None
        elif self.div_rst_last:
            phase, span = need(self.params, "div_release_phase_s", "div_release_span_s")
            self.t_start = t0 + self.release_fraction * span
            self.n_first = self.f_nom * (1 / self.f_ref + phase - self.t_code)
            if self.n_first <= 0:
                raise ModelError("div_release_phase_s puts the first divider edge before the release")
        self.div_rst_last = bool(div_rst)
        # the next reference edge
        self.t_ideal += 1.0 / self.f_ref
        t_next = self._ref_noise(self.t_ideal)
        t1 = t_next + self.t_code
        if self.dco_on and self.t_start is not None and self.t_start <= t1:
            self.theta0, self.m_last = self._theta(self.t_start) + self.n_first - self.n_div, 0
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
    on the falling edge before it, the decisions made at the rising edge before. Every register
    takes its next value from the present values, as the RTL's flops do.

    ft_pi:  e = early ? -1 : +1;  acc <= sat(acc + e KI[gear] + adj)  (8.FRAC bits, 0 .. 255.x);
            fine <= clamp(int(acc') + carry + e KP[gear], 0, 255); low gear: KP = 0, pp/pn = e > 0 / e < 0;
            an integrator load (acc <= a value) replaces the sum in the cycle it happens.
    ft_sd1: carry = (r + frac(acc')) >> FRAC;  r <= (r + frac(acc')) mod 2^FRAC.
    ft_seq: ACQUIRE: div_rst held D_RST cycles, released on a reference edge, one cycle for the
            first divided edge, then T_ACQ cycles of high gear -> SETTLE: T_SET of medium gear (a
            settled integer part beyond QUART_LO/HI steps the band and re-acquires, twice at most)
            -> STEP_CAL -> TRACK (low gear). From HOLD: ACQUIRE (high gear at once, no divider
            reset) -> SETTLE -> TRACK.
    STEP_CAL (medium gear): A0 = the integrator averaged over 2^W_LOG2 cycles; band + 1 (- 1 at 63)
            with acc <= A0 - BSTEP; T_CAL cycles; A1; S_band = A0 - A1; band back and tail + 1
            (- 1 at 31) with acc <= A0 - TSTEP; T_CAL cycles; A1; S_tail = A0 - A1; tail back
            with acc <= A0, and TRACK. (Each step starts from A0, the settled integrator, rather
            than from the running acc: in medium gear the running acc rides a limit cycle of a
            few KI_MED, far more than the low gear's P step can hold at the shift.)
    TRACK:  past WALK_HI (below WALK_LO) the band steps up (down) with acc - S_band (+ S_band) in
            the same cycle; a level-control tail step moves acc by -+S_tail the same way. Each is
            followed by T_WALK cycles of medium gear and 2^W_LOG2 more whose average loads acc at
            the shift back to low gear (and refreshes S_band after a walk).
    Lock detector: 64-cycle windows from three cycles after the divider's release; a window is
            good when |#early - #late| <= 2 BAL2, int(acc) moved <= LOCKINT since the last
            window's end, divider edges 64 +- SLIP, and the state TRACK throughout; lock after two
            good windows in a row. Loss, in TRACK: RUN8 x 8 equal decisions, int(acc) at 0 or 255,
            or a window's slip; ignored through the window of an event (gear shift, tail step,
            band walk) and the two windows after it. Loss leaves TRACK for the band search (state SEARCH: the twin stops).
    start: "ACQUIRE" (preset codes after the search and the trim), "HOLD" (the transistor deck's
    open-loop start, hold released before the first edge), "TRACK" (locked: supply and spur runs).
    Not twinned: the states before ACQUIRE (bias wait, level-control trims, band search) and
    CAL_FAIL; the band search is where a loss of lock ends the twin's run.
    Beyond the RTL as first built, and why (the lock sweep needs them): STEP_CAL measures A0
    once and starts every trial and step back from it (3 averages and 2 waits, not 4 and 4);
    the spells in TRACK end on their average; a lock window counts TRACK over its own 64 edges.
    """

    def __init__(self, regs, *, band, fine, tail, start="ACQUIRE", s_band=None, s_tail=None):
        self.r = r = dict(regs)
        missing = set(REGISTERS) - set(r)
        if missing:
            raise ModelError(f"registers missing: {sorted(missing)}")
        self.frac = r["FRAC"]
        self.one = 1 << self.frac
        self.acc_max = (1 << (8 + self.frac)) - 1
        self.w = 1 << r["W_LOG2"]
        self.t_cal = 8 * r["T_CAL8"]
        self.d_rst = max(r["D_RST"], 1)
        if start not in ("ACQUIRE", "HOLD", "TRACK"):
            raise ModelError(f"start {start!r}: ACQUIRE, HOLD or TRACK")
        self.state, self.tm = start, 0
        self.from_hold = start != "ACQUIRE"
        self.requires = 0
        self.acc, self.res = fine * self.one, 0
        self.fine_q, self.pipe = fine, [fine, 0, 0]
        self.band, self.tail = band, tail
        self.dco_en, self.div_rst = 1, int(start == "ACQUIRE")
        # level control (ft_alc)
        self.alc_cnt, self.win, self.below_lo, self.alc_done = 0, 0, 0, 0
        # STEP_CAL and the spells in TRACK
        self.asum, self.a0 = 0, 0
        self.band_dir = self.tail_dir = 1
        self.s_band = r["BSTEP"] * self.one if s_band is None else s_band
        self.s_tail = (r["TSTEP"] * self.one) // 16 if s_tail is None else s_tail
        self.spell, self.spell_avg, self.walk_dir, self.walk_ref = 0, 0, 0, 0
        # lock detector
        self.ld_pend = 3 if start != "ACQUIRE" else -1   # cycles to the first window
        self.ld_on = False
        self.wcnt = self.n_early = self.n_edges = 0
        self.acc_prev, self.all_track, self.good_n = 0, False, 0
        self.run_val, self.run_len, self.ignore = -1, 0, 0
        self.lock, self.loss_reason = 0, ""
        self.gear_q = self.gear()

    def gear(self):
        """The gear of the present state (the RTL decodes it from the state register)."""
        if self.state == "ACQUIRE":
            return GEAR_HIGH if self.from_hold or self.tm > self.d_rst else GEAR_OFF
        if self.state in ("SETTLE", "STEP_CAL"):
            return GEAR_MED
        if self.state == "TRACK":
            return GEAR_MED if self.spell else GEAR_LOW
        return GEAR_OFF

    def edge(self, early_f, swing_f, div_edges=0):
        """One rising edge: early_f and swing_f as captured on the falling edge before it,
        div_edges the divider's rising edges over the cycle that ends here."""
        r, one, w = self.r, self.one, self.w
        state, tm = self.state, self.tm
        gear = self.gear()
        e = -1 if early_f else 1
        new_state, new_tm = state, tm + 1
        band, tail = self.band, self.tail
        adj, acc_set = 0, None                      # integrator move, or load, with a step
        walked = False
        acc_int = self.acc >> self.frac

        # -- sequencer (ft_seq) --
        if state == "HOLD":                         # hold released before this edge
            new_state, new_tm = "ACQUIRE", 0
        elif state == "ACQUIRE":
            if not self.from_hold and tm == self.d_rst - 1:
                self.div_rst = 0                    # the release edge
                self.ld_pend = 3
            if (tm + 1 >= r["T_ACQ"]) if self.from_hold else (tm >= self.d_rst + r["T_ACQ"]):
                new_state, new_tm = "SETTLE", 0
        elif state == "SETTLE":
            if tm + 1 >= r["T_SET"]:
                new_tm = 0
                step = (1 if acc_int > QUART_HI and band < BAND_MAX else
                        -1 if acc_int < QUART_LO and band > 0 else 0)
                if self.from_hold:
                    new_state = "TRACK"
                elif step and self.requires < 2:    # outer quarter: step the band, re-acquire
                    band += step
                    adj -= step * r["BSTEP"] * one
                    new_state, self.div_rst, self.ld_on, self.ld_pend = "ACQUIRE", 1, False, -1
                    self.requires += 1
                else:
                    new_state, self.asum = "STEP_CAL", 0
        elif state == "STEP_CAL":
            t = self.t_cal
            if tm < w or w + t <= tm < 2 * w + t or tm >= 2 * w + 2 * t:
                self.asum += self.acc
            if tm == w - 1:                                 # A0: band trial
                self.a0, self.asum = self.asum // w, 0
                self.band_dir = 1 if band < BAND_MAX else -1
                band += self.band_dir
                acc_set = self.a0 - self.band_dir * r["BSTEP"] * one
            elif tm == 2 * w + t - 1:                       # band measured; back; tail trial
                self.s_band = self.band_dir * (self.a0 - self.asum // w)
                self.asum = 0
                band -= self.band_dir
                self.tail_dir = 1 if tail < TAIL_MAX else -1
                tail += self.tail_dir
                acc_set = self.a0 - self.tail_dir * (r["TSTEP"] * one) // 16
            elif tm == 3 * w + 2 * t - 1:                   # tail measured; back; TRACK
                self.s_tail = self.tail_dir * (self.a0 - self.asum // w)
                self.asum = 0
                tail -= self.tail_dir
                acc_set = self.a0
                new_state, new_tm = "TRACK", 0
        elif state == "TRACK":
            new_tm = 0

        # -- level control (ft_alc) --
        mode = ("TRIM" if state in ("HOLD", "ACQUIRE") else
                "TRACK" if state == "TRACK" and not self.spell else "FREEZE")
        meas_on = (mode == "TRIM" and not self.alc_done) or mode == "TRACK"
        period = r["ALC_PERIOD"]
        last = meas_on and self.alc_cnt == period - 1
        up_req = last and self.below_lo and not swing_f
        dn_req = last and not self.below_lo and swing_f
        step_up, step_dn = up_req and tail < TAIL_MAX, dn_req and tail > 0
        if not meas_on:
            self.alc_cnt, self.win = 0, 0
        else:
            if self.alc_cnt == period - 3:
                self.below_lo = int(not swing_f)
            if last and mode == "TRIM" and not up_req and not dn_req:
                self.alc_done = 1
            self.win = int(self.alc_cnt in (period - 4, period - 3))
            self.alc_cnt = 0 if last else self.alc_cnt + 1
        tail_step = 1 if step_up else -1 if step_dn else 0
        tail += tail_step

        # -- TRACK: tail step, band walk, and the medium-gear spell after either --
        if state == "TRACK":
            if self.spell:
                self.spell -= 1
                if self.spell < w:                          # the spell's averaging part
                    self.asum += self.acc
                if self.spell == 0:
                    settled = self.asum // w
                    if self.walk_dir:                       # refresh the band step
                        self.s_band = self.walk_dir * (self.walk_ref - settled)
                    acc_set, self.walk_dir, self.asum = settled, 0, 0
            elif tail_step:
                adj -= tail_step * self.s_tail
                self.spell, self.walk_dir, self.asum = r["T_WALK"] + w, 0, 0
            else:
                step = (1 if acc_int > WALK_HI and band < BAND_MAX else
                        -1 if acc_int < WALK_LO and band > 0 else 0)
                if step:
                    band += step
                    adj -= step * self.s_band
                    self.spell, self.walk_dir, self.walk_ref, self.asum = r["T_WALK"] + w, step, self.acc, 0
                    walked = True

        # -- PI filter (ft_pi) and sigma-delta (ft_sd1) --
        load = state == "HOLD"
        kp, ki = {GEAR_HIGH: (r["KP_HIGH"], r["KI_HIGH"]), GEAR_MED: (r["KP_MED"], r["KI_MED"]),
                  GEAR_LOW: (0, r["KI_LOW"])}.get(gear, (0, 0))
        pi_on = gear != GEAR_OFF
        acc_next = self.acc + e * ki + adj if acc_set is None else acc_set
        acc_next = min(max(acc_next, 0), self.acc_max)
        frac_next = acc_next & (one - 1)
        carry = (self.res + frac_next) >> self.frac
        if load:
            fine_d, acc_next, self.res = self.fine_q, self.acc, 0
        elif pi_on:
            fine_d = min(max((acc_next >> self.frac) + carry + e * kp, 0), FINE_MAX)
            self.res = (self.res + frac_next) & (one - 1)
        else:
            fine_d = acc_next >> self.frac
        pp_d = int(gear == GEAR_LOW and not early_f and not load)
        pn_d = int(gear == GEAR_LOW and early_f and not load)
        out_fine, out_pp, out_pn = self.pipe if r["PIPE"] else (fine_d, pp_d, pn_d)
        self.pipe = [fine_d, pp_d, pn_d]
        self.acc, self.fine_q = acc_next, fine_d
        self.band, self.tail = band, tail
        self.state, self.tm = new_state, new_tm

        # -- lock detector (ft_lockdet) --
        event = gear != self.gear_q or tail_step != 0 or walked
        self.gear_q = gear
        self._lock_detector(early_f, div_edges, state == "TRACK", event)
        return Outputs(self.band, out_fine, self.tail, out_pp, out_pn, self.win, self.dco_en,
                       self.div_rst, self.state, self.gear(), self.lock, self.acc)

    def _lock_detector(self, early_f, div_edges, track, event):
        r = self.r
        if self.ld_pend > 0:
            self.ld_pend -= 1
            if self.ld_pend == 0:
                self.ld_on, self.wcnt, self.n_early, self.n_edges = True, 0, 0, 0
                self.acc_prev, self.all_track, self.good_n = self.acc >> self.frac, True, 0
                self.run_val, self.run_len = early_f, 1
            return
        if not self.ld_on:
            return
        self.n_early += early_f
        self.n_edges += div_edges
        self.all_track = self.all_track and track
        if event:
            self.run_val, self.run_len = early_f, 0
        elif early_f == self.run_val:
            self.run_len += 1
        else:
            self.run_val, self.run_len = early_f, 1
        level = self.acc >> self.frac
        ignored = self.ignore > 0 or event
        if event:                                   # the event's window and two more
            self.ignore = 3
        loss = ""
        if self.run_len >= 8 * r["RUN8"]:
            loss = "run"
        elif level in (0, FINE_MAX):
            loss = "rail"
        if self.wcnt == LOCK_WINDOW - 1:
            balance = abs(2 * self.n_early - LOCK_WINDOW)
            steady = abs(level - self.acc_prev) <= r["LOCKINT"]
            no_slip = abs(self.n_edges - LOCK_WINDOW) <= r["SLIP"]
            good = balance <= 2 * r["BAL2"] and steady and no_slip and self.all_track and track
            if good and self.good_n and track:
                self.lock = 1
            self.good_n = self.good_n + 1 if good else 0
            if not no_slip and not loss:
                loss = "slip"
            self.wcnt, self.n_early, self.n_edges = 0, 0, 0
            self.acc_prev, self.all_track = level, True     # the next window's own edges decide
            if self.ignore and not event:
                self.ignore -= 1
        else:
            self.wcnt += 1
        if loss and track and self.state == "TRACK" and not ignored:
            self.state, self.lock, self.loss_reason = "SEARCH", 0, loss
        if not track:
            self.lock = 0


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


def run(plant, logic, cycles, *, stop_at_lock=False, each_cycle=None):
    """Close the loop for up to `cycles` reference edges: at rising edge k the logic takes the
    decisions captured on the falling edge before (made at edge k - 1), the plant runs the cycle
    with the logic's new codes and decides at edge k + 1. Stops at the band search (loss of lock)
    or, if asked, at lock. each_cycle(k, plant, outputs) is called after each step."""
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


def simulate(params, regs, *, cycles, f_dco, band, fine, tail, start="ACQUIRE", phi0=None,
             rng=None, swing=None, ripple=None, release_fraction=0.0, stop_at_lock=False,
             s_band=None, s_tail=None, each_cycle=None):
    """Plant and logic from one start, for up to `cycles` reference edges. f_dco is the DCO's
    frequency at the codes (band, fine, tail); phi0 the phase error at edge 0 when the divider
    runs (start HOLD or TRACK); ACQUIRE starts with it in reset."""
    check_latency(params, regs)
    if start != "ACQUIRE" and phi0 is None:
        raise ModelError(f"start {start} needs the divider's phase phi0")
    plant = Plant(params, f_dco=f_dco, band=band, fine=fine, tail=tail,
                  phi0=None if start == "ACQUIRE" else phi0, rng=rng, swing=swing, ripple=ripple,
                  release_fraction=release_fraction)
    logic = Logic(regs, band=band, fine=fine, tail=tail, start=start, s_band=s_band, s_tail=s_tail)
    return run(plant, logic, cycles, stop_at_lock=stop_at_lock, each_cycle=each_cycle)


# ---- the linearised low-gear loop (TRACK) ----
#
# Time errors in seconds at reference edges. The DCO's time error x moves each cycle by the code
# in force (a fine LSB held a cycle moves it by a = T kfine / f0) and by the P step (+-dp):
#     x[k+1] - x[k] = -a ((1 - d) F[k] + d F[k-1]) - dp u[k] + noise,  u[k] = e[k - L]
#     F[k] = acc[k] + sd[k],  acc[k] = acc[k-1] + KI' u[k]   (KI' = KI_LOW / 2^FRAC)
# with d = code_delay / T (the part of a cycle the new code misses) and L the latency. The
# detector is linearised (Bussgang): e = K_bb phi + q, K_bb = sqrt(2/pi) / sigma_in, q white with
# variance 1 - 2/pi, sigma_in the rms phase error at the detector. So x = -D e with
#     D(z) = z^-(L+1) / (1 - z^-1) [dp + a KI' ((1 - d) + d z^-1) / (1 - z^-1)],
# open loop G = K_bb D, closed loop H = G / (1 + G) (reference and clock path to the output),
# E = 1 / (1 + G) (DCO and sigma-delta to the output).

@dataclass
class LinearLoop:
    f_ref: float
    f0: float
    a: float            # s a cycle for one fine LSB
    dp: float           # P step a pulse, s (> 0 for a correcting loop)
    ki: float           # integral step, LSB a cycle
    d: float            # code delay / T
    latency: int
    k_bb: float

    def z(self, f):
        return np.exp(2j * np.pi * np.asarray(f, float) / self.f_ref)

    def d_of(self, f):
        w = 1 / self.z(f)
        return w ** (self.latency + 1) / (1 - w) * (self.dp + self.a * self.ki * ((1 - self.d) + self.d * w) / (1 - w))

    def gain(self, f):
        return self.k_bb * self.d_of(f)

    def h(self, f):
        g = self.gain(f)
        return g / (1 + g)

    def e(self, f):
        return 1 / (1 + self.gain(f))

    def stable(self):
        """All closed-loop poles inside the unit circle: the roots of
        (z - 1)^2 z^(L+1) + K_bb [dp (z - 1) z + a KI' ((1 - d) z + d)] = 0."""
        poly = np.polymul(np.polymul([1, -1], [1, -1]), [1] + [0] * (self.latency + 1))
        tail = np.polyadd(self.k_bb * self.dp * np.array([1, -1, 0]),
                          self.k_bb * self.a * self.ki * np.array([1 - self.d, self.d]))
        poly = np.polyadd(poly, tail)
        return bool(np.max(np.abs(np.roots(poly))) < 1)


def linear_loop(params, regs, k_bb):
    """The low gear's linearised loop at detector gain k_bb (1/s)."""
    f_ref, n_div, kfine, p_pos, p_neg, t_code = need(
        params, "f_ref", "n_div", "kfine_hz", "p_step_pos_s", "p_step_neg_s", "code_delay_s")
    check_latency(params, regs)
    dp = (p_neg - p_pos) / 2
    if not kfine > 0:
        raise ModelError(f"kfine_hz = {kfine:.4g}: a higher code must raise the frequency")
    if not dp > 0:
        raise ModelError(f"P steps {p_pos:.3g} / {p_neg:.3g} s: pp must move the divider edge earlier than pn")
    f0 = n_div * f_ref
    return LinearLoop(f_ref, f0, kfine / (f_ref * f0), dp, regs["KI_LOW"] / 2 ** regs["FRAC"],
                      t_code * f_ref, 1 + regs["PIPE"], k_bb)


def bandwidth_hz(loop):
    """The lowest frequency at which |H| falls below 1/sqrt(2) (after any peaking)."""
    f = np.geomspace(1e3, loop.f_ref / 2, 4000)
    mag = np.abs(loop.h(f))
    below = np.nonzero(mag < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("no -3 dB point of the closed loop between 1 kHz and f_ref/2")
    i = below[0]                                  # interpolate in log f between i-1 and i
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    y0, y1 = mag[i - 1] - 1 / math.sqrt(2), mag[i] - 1 / math.sqrt(2)
    return math.exp(x0 + (x1 - x0) * y0 / (y0 - y1))


def _integrate(f, s):
    return float(np.trapezoid(s, f)) if hasattr(np, "trapezoid") else float(np.trapz(s, f))


def _dco_sx(params, f):
    """The free-running DCO's time-error PSD (one-sided, s^2/Hz) at offsets f."""
    f_ref, n_div, dco_pn = need(params, "f_ref", "n_div", "dco_pn")
    return 2 * 10 ** (pn_at(dco_pn, f) / 10) / (2 * np.pi * n_div * f_ref) ** 2


def _dco_sx_folded(params, f):
    """The DCO's time-error PSD as the reference edges sample it: every alias f + m f_ref that the
    curve covers, folded into 0 .. f_ref/2 (nothing beyond the curve's last offset)."""
    f_ref, dco_pn = need(params, "f_ref", "dco_pn")
    lo, hi = float(dco_pn["offset_hz"][0]), float(dco_pn["offset_hz"][-1])
    total = np.zeros_like(f)
    for m in range(-int(hi // f_ref) - 1, int(hi // f_ref) + 2):
        g = np.abs(f + m * f_ref)
        inside = (g >= lo) & (g <= hi)
        if np.any(inside):
            total[inside] += _dco_sx(params, g[inside])
    return total


JITTER_BAND = (10e3, 75e6)


def noise_sources(params, regs, loop, f):
    """One-sided time-error PSDs (s^2/Hz) at the output by source, for the loop `loop`."""
    f_ref = need(params, "f_ref")[0]
    sigma_ref, sigma_path = ref_jitter_s(params), need(params, "clk_path_jitter_s")[0]
    h2, e2 = np.abs(loop.h(f)) ** 2, np.abs(loop.e(f)) ** 2
    hold = np.abs((1 - loop.d) + loop.d / loop.z(f)) ** 2
    white = 2 / f_ref                             # a white sequence of unit variance, one-sided
    return {
        "reference": h2 * sigma_ref ** 2 * white,
        "clock path": h2 * sigma_path ** 2 * white,
        "bang-bang": h2 / loop.k_bb ** 2 * (1 - 2 / np.pi) * white,
        "sigma-delta": e2 * hold * loop.a ** 2 / 12 * white,
        "DCO": e2 * _dco_sx(params, f),
    }


def _sigma_in(params, regs, sigma):
    """The rms phase error at the detector that a detector gain sqrt(2/pi)/sigma gives."""
    loop = linear_loop(params, regs, math.sqrt(2 / math.pi) / sigma)
    if not loop.stable():
        return math.inf, loop
    f_ref = params["f_ref"]
    lo = float(params["dco_pn"]["offset_hz"][0])
    f = np.geomspace(lo, f_ref / 2, 3000)
    sigma_ref, sigma_path = ref_jitter_s(params), need(params, "clk_path_jitter_s")[0]
    white = 2 / f_ref
    e2, hk2 = np.abs(loop.e(f)) ** 2, np.abs(loop.h(f) / loop.k_bb) ** 2
    hold = np.abs((1 - loop.d) + loop.d / loop.z(f)) ** 2
    s = (e2 * ((sigma_ref ** 2 + sigma_path ** 2) * white + hold * loop.a ** 2 / 12 * white
               + _dco_sx_folded(params, f)) + hk2 * (1 - 2 / np.pi) * white)
    return math.sqrt(_integrate(f, s)), loop


def consistent_loop(params, regs=None):
    """The low gear's linearised loop with K_bb = sqrt(2/pi)/sigma_in and sigma_in the rms phase
    error that loop leaves at the detector: the largest fixed point, by bisection in log sigma."""
    regs = REGISTERS if regs is None else regs
    need(params, *JITTER_KEYS)
    hi = 100e-12
    if not _sigma_in(params, regs, hi)[0] < hi:
        raise ModelError("sigma_in above 100 ps: the linearised loop does not apply")
    lo = hi
    while True:
        lo /= 1.5
        if lo < 1e-16:
            raise ModelError("no consistent sigma_in above 0.1 fs")
        if not _sigma_in(params, regs, lo)[0] < lo:
            break
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if _sigma_in(params, regs, mid)[0] < mid:
            hi = mid
        else:
            lo = mid
    sigma, loop = _sigma_in(params, regs, hi)
    return loop, hi


def phase_noise_estimate(params, regs=None):
    """The output's phase noise by source over the jitter band (an estimate: the linearised
    loop, the DCO's curve from the impulse sensitivity function and .noise, the reference floor).
    Returns offset_hz, dbc_hz {source: array, "total": array}, jitter_estimate_ps {source: rms},
    and the loop's sigma_in_ps, k_bb, bw_hz and its noiseless limit cycle's peak-to-peak
    (limit_cycle_ps: the linearisation holds while sigma_in is well above it)."""
    regs = REGISTERS if regs is None else regs
    loop, sigma_in = consistent_loop(params, regs)
    f = np.geomspace(*JITTER_BAND, 600)
    sources = noise_sources(params, regs, loop, f)
    sources["total"] = sum(sources.values())
    scale = (2 * np.pi * loop.f0) ** 2 / 2          # time-error PSD -> L(f) at f_out
    return {
        "offset_hz": f,
        "dbc_hz": {name: 10 * np.log10(s * scale) for name, s in sources.items()},
        "jitter_estimate_ps": {name: 1e12 * math.sqrt(_integrate(f, s)) for name, s in sources.items()},
        "sigma_in_ps": 1e12 * sigma_in,
        "k_bb": loop.k_bb,
        "bw_hz": bandwidth_hz(loop),
        "limit_cycle_ps": 1e12 * (2 * loop.latency + 1) * loop.dp,
    }


def jitter_ps(params, regs=None):
    """Integrated output jitter, 10 kHz - 75 MHz (rms ps): an estimate from the linearised loop
    (K_bb from a consistent sigma_in), the reference floor, the DCO's phase noise estimate, the
    clock path's jitter, the bang-bang detector's quantisation and the sigma-delta's."""
    return phase_noise_estimate(params, regs)["jitter_estimate_ps"]["total"]


def bw_mhz(params, regs=None):
    """The low gear's -3 dB bandwidth (MHz) of the same linearised loop (an estimate)."""
    regs = REGISTERS if regs is None else regs
    return bandwidth_hz(consistent_loop(params, regs)[0]) / 1e6


# ---- lock time: the sequence from the preset band, over frequency error and start phase ----

LOCK_ERRORS_HZ = tuple(np.linspace(-10e6, 10e6, 9))
LOCK_PHASES = 16
LOCK_HORIZON = 1500                    # reference cycles (10 us): a run not locked by then fails
PRESET = {"band": 32, "fine": 128, "tail": 16}


def lock_sweep(params, regs=None, *, seed=1, errors_hz=LOCK_ERRORS_HZ, phases=LOCK_PHASES,
               horizon=LOCK_HORIZON):
    """Lock time (s) of each start: the DCO off by err at the preset codes (the band search and
    level control done), ACQUIRE with the divider reset, released at phase (j + 1/2)/phases of
    div_release_span_s, SETTLE, STEP_CAL, TRACK, until the lock detector asserts lock. Noise on,
    from numpy Generators seeded by (seed, i, j). Returns {(err, j): seconds or inf}."""
    regs = REGISTERS if regs is None else regs
    need(params, *LOCK_KEYS)
    f_ref, n_div = need(params, "f_ref", "n_div")
    times = {}
    for i, err in enumerate(errors_hz):
        for j in range(phases):
            rng = np.random.default_rng([seed, i, j])
            trace = simulate(params, regs, cycles=horizon, f_dco=n_div * f_ref + err, **PRESET,
                             start="ACQUIRE", rng=rng, release_fraction=(j + 0.5) / phases,
                             stop_at_lock=True)
            times[(err, j)] = trace.lock_cycle / f_ref if trace.lock_cycle >= 0 else math.inf
    return times


def lock_us(params, regs=None, *, seed=1):
    """Worst lock time (us) over +-10 MHz of preset error and 16 start phases (model); inf when a
    start does not lock within 10 us or loses lock on the way."""
    return 1e6 * max(lock_sweep(params, regs, seed=seed).values())


# ---- deterministic jitter from a sine on the 1.2 V supply ----

DJ_RIPPLE_V = 0.030                        # the specification's sine on vdd, amplitude
DJ_FREQS = tuple(np.geomspace(1e6, 100e6, 17))
DJ_SETTLE = 300                            # cycles before the output is read
DJ_READ = 3000                             # cycles read, at least (noise averages out)
DJ_POINTS = 8                              # output samples a reference cycle
DJ_HARMONICS = 3                           # harmonics of the sine fitted to the output


def psrr_db(table, f_hz):
    """An LDO's PSRR (dB, > 0: attenuation) at f_hz, linear in log frequency between the
    measured points {"1e6": dB, ...}; only inside their range."""
    try:
        points = sorted((float(f), float(db)) for f, db in table.items())
    except (AttributeError, TypeError, ValueError):
        raise ModelError("a PSRR table is {frequency in Hz as text: dB}") from None
    f = np.array([p[0] for p in points])
    db = np.array([p[1] for p in points])
    if f.size < 2 or not np.all(np.isfinite(db)):
        raise ModelError("a PSRR table needs two or more finite points")
    if not f[0] * (1 - 1e-9) <= f_hz <= f[-1] * (1 + 1e-9):
        raise ModelError(f"PSRR measured over {f[0]:.3g}-{f[-1]:.3g} Hz, not at {f_hz:.3g} Hz")
    return float(np.interp(math.log10(f_hz), np.log10(f), db))


def dj_run(params, regs, ripple, *, seed=1, with_buffer=True, settle=DJ_SETTLE, read=DJ_READ):
    """Peak-to-peak (s) of the output's deterministic time error under one ripple (Ripple): the
    loop locked in TRACK, noise on, the output (DCO time error plus the output buffer's delay
    tbuf x vclk when with_buffer) sampled DJ_POINTS times a cycle, and its part at the ripple's
    frequency and harmonics fitted by least squares (a line for the wander). inf when the lock
    detector leaves TRACK: under that ripple the loop loses lock."""
    f_ref, n_div, offset = need(params, "f_ref", "n_div", "bbpd_offset_s")
    tbuf = need(params, "tbuf_s_per_v")[0] if with_buffer else 0.0
    cycles = settle + max(read, int(math.ceil(4 * f_ref / ripple.f_hz)))
    times, errors = [], []

    def sample(k, plant, out):
        if k >= settle:
            t = np.linspace(plant.t, plant.t_ref + plant.t_code, DJ_POINTS, endpoint=False)
            times.append(t)
            errors.append(plant.dco_time_error(t) + tbuf * ripple.vclk(t))

    rng = np.random.default_rng(seed)
    trace = simulate(params, regs, cycles=cycles, f_dco=n_div * f_ref, **PRESET, start="TRACK",
                     phi0=offset, rng=rng, ripple=ripple, each_cycle=sample)
    if trace.loss or len(trace.phi) < cycles:
        return math.inf
    t, x = np.concatenate(times), np.concatenate(errors)
    w = 2 * np.pi * ripple.f_hz
    columns = [np.ones_like(t), t - t.mean()]
    for h in range(1, DJ_HARMONICS + 1):
        columns += [np.cos(h * w * t), np.sin(h * w * t)]
    coef = np.linalg.lstsq(np.array(columns).T, x, rcond=None)[0]
    grid = np.linspace(0, 1 / ripple.f_hz, 400, endpoint=False)
    wave = sum(coef[2 * h] * np.cos(h * w * grid) + coef[2 * h + 1] * np.sin(h * w * grid)
               for h in range(1, DJ_HARMONICS + 1))
    return float(wave.max() - wave.min())


def dj_sweep(params, regs=None, *, seed=1, freqs=DJ_FREQS):
    """Deterministic jitter (s, peak-to-peak) at each ripple frequency: 30 mV on vdd reaches vclk
    through LDO B's PSRR and vdco through LDO A's. On vclk: the detector's inputs move apart by
    (tdiv - tref) x vclk, which the loop follows within its bandwidth (with the low gear's slew
    limit), and the output buffer's delay moves by tbuf x vclk outside the loop. On vdco: the DCO
    moves by kpush x vdco, which the loop suppresses within its bandwidth. The LDOs' ripple phases
    are not measured, so the two rails' peak-to-peak values are added: a bound.
    Returns {f: (total, vclk part, vdco part)}."""
    regs = REGISTERS if regs is None else regs
    need(params, *DJ_KEYS)
    result = {}
    for i, f in enumerate(freqs):
        vclk = DJ_RIPPLE_V * 10 ** (-psrr_db(params["psrr_b_db"], f) / 20)
        vdco = DJ_RIPPLE_V * 10 ** (-psrr_db(params["psrr_a_db"], f) / 20)
        on_clk = dj_run(params, regs, Ripple(f, vclk_v=vclk), seed=seed + 2 * i)
        on_dco = dj_run(params, regs, Ripple(f, vdco_v=vdco), seed=seed + 2 * i + 1, with_buffer=False)
        result[f] = (on_clk + on_dco, on_clk, on_dco)
    return result


def dj_pp_ps(params, regs=None, *, seed=1):
    """Worst deterministic jitter (ps peak-to-peak) over the 1-100 MHz sweep of a 30 mV sine on
    the supply (model); inf when the loop loses lock under the ripple."""
    return 1e12 * max(total for total, _, _ in dj_sweep(params, regs, seed=seed).values())


# ---- the reference spur ----

def spur_dbc(params):
    """The reference spur (dBc, model): the DCO's frequency modulation at f_ref, as sidebands
    beta/2 of a modulation index beta = (its f_ref component) / f_ref. Sources: the P unit (one
    fine unit switched for its window each cycle, pp or pn; in lock they come equally often, so
    what repeats every cycle is their mean, nonzero when the two steps differ in size) and the
    measured ripple at f_ref from the code drivers and logic on vdco (dco_ripple_hz, peak). The
    window's width follows from the step: |p_step| f0 / kfine. The fine code's own moves are
    held a whole reference period and have no component at f_ref. Their phases are not known,
    so the two are added."""
    f_ref, n_div, kfine, p_pos, p_neg, ripple = need(params, *SPUR_KEYS)
    f0 = n_div * f_ref
    window = (abs(p_pos) + abs(p_neg)) / 2 * f0 / abs(kfine)
    if not 0 < window < 1 / f_ref:
        raise ModelError(f"the P window {window:.3g} s from the P steps does not fit a reference period")
    mean_dev = -(p_pos + p_neg) / 2 * f0 / window          # Hz during the window, pp and pn alike
    fundamental = 2 * abs(mean_dev) / np.pi * math.sin(np.pi * window * f_ref)
    beta = fundamental / f_ref + abs(ripple) / f_ref
    return 20 * math.log10(beta / 2) if beta > 0 else -math.inf


# ---- phase noise plot ----

def plot_phase_noise(params, path, *, source, regs=None):
    """Write the output's phase noise by source (model estimate) to a small PNG at path; source
    names the run whose parameters it uses (for the caption)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    pn = phase_noise_estimate(params, regs)
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for name, level in pn["dbc_hz"].items():
        ax.semilogx(pn["offset_hz"], level, lw=2.2 if name == "total" else 1.3,
                    color="k" if name == "total" else None, label=f"{name}: {pn['jitter_estimate_ps'][name]:.3f} ps")
    ax.set_xlim(*JITTER_BAND)
    top = max(float(np.max(level)) for level in pn["dbc_hz"].values())
    ax.set_ylim(top - 80, top + 5)
    ax.set_xlabel("offset from 4.8 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Output phase noise by source, rms jitter 10 kHz-75 MHz; bandwidth "
                 f"{pn['bw_hz'] / 1e6:.2f} MHz", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.text(0.01, 0.01, f"loop model estimate (linearised low gear, sigma_in {pn['sigma_in_ps']:.2f} ps); "
             f"parameters: {source}", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    return pn
