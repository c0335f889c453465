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
  band_step_hz        DCO frequency per band code at the preset band, for the band's lowest bit
                      (the step of STEP_CAL's trial; signed, per code up); without band_table_hz
                      the plant applies it to every band move, though the bank's steps across a
                      carry differ from it
  band_table_hz       optional: the DCO's frequency at every band code, fine 0 and fine 255, at
                      the trimmed tail ({"fine0": [64 values], "fine255": [64 values]}, Hz; the
                      dco bench's sweep of every band): with it the plant's band and fine moves
                      follow the table, fine linear between its ends, so a walk meets the bank's
                      own step across each carry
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
  clk_path_jitter_s   rms white jitter that the divider, retimer and receiver add at the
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
  p_window_s          the P window's width at the P-unit gates (s), as the P-step run measured it
  bbpd_jitter_s       rms white jitter of the detector's own devices (StrongARM pair and front ends)
                      as a timing error at its inputs (from .noise; an estimate)
  buf_jitter_psd      the output buffer's time-error density at clk_out, outside the loop:
                      {"offset_hz": [...], "s2_hz": [...]} (one-sided s^2/Hz; from .noise)
  vdco_noise          vdco's noise from LDO A and ft_bias: {"offset_hz": [...], "v2_hz": [...]}
  vclk_noise          vclk's noise from LDO B and ft_bias, the same form
  bias_vgs_noise      the DCO's tail mirror gate-source voltage noise from ft_bias's iref_dco
  kvgs_hz_per_v       DCO frequency per volt of that gate-source voltage (signed)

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

The logic's twin (class Logic) is rtl/ft_logic cycle for cycle, from reset through the search to
TRACK (the logic bench's twin cases run it beside the RTL and fail on the first differing code);
ClosedLoop steps a plant and the twin together, run() closes the loop for a number of cycles and
simulate() builds both from one start. Register values are REGISTERS (held to rtl/'s reset values
and field widths by tests/test_model.py); registers_as_built() gives a build's.

Figures, each a function of the parameter dict (and optionally the registers): lock_us (the
sequence from the preset band, worst over +-10 MHz and 16 start phases), jitter_ps and bw_mhz (the
linearised low-gear loop, an estimate; phase_noise_estimate gives the noise by source and
plot_phase_noise draws it), jitter_td_ps (the integrated jitter of the loop's own noisy run in
TRACK, an estimate that needs no linearisation: jitter_ps where the low gear has the sign of
positive feedback, a cross-check of it elsewhere), dj_pp_ps (a 30 mV sine on the supply,
1-100 MHz; dj_sweep per frequency), spur_dbc (the reference spur).
"""

import json
import math
import re
from dataclasses import dataclass, field

import numpy as np


class ModelError(ValueError):
    """A parameter is missing or cannot be used; or a figure cannot be computed."""


class WrongSign(ModelError):
    """The measured fine gain or P steps have the sign of positive feedback: the low gear's
    linearised loop does not exist, nor its figures (bandwidth, margins, the jitter estimate).
    What such a loop does is for the time-domain figures to say (lock_us, jitter_td_ps, which
    jitter_ps then gives, dj_pp_ps)."""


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
# the jitter's sources beyond those the plant draws (the linearised loop's alone)
RAIL_KEYS = ("bbpd_jitter_s", "buf_jitter_psd", "vdco_noise", "vclk_noise", "bias_vgs_noise",
             "kpush_hz_per_v", "kvgs_hz_per_v", "tdiv_s_per_v", "tref_s_per_v", "tbuf_s_per_v")
JITTER_KEYS = ("f_ref", "n_div", "kfine_hz", "p_step_pos_s", "p_step_neg_s", "code_delay_s",
               "latency_cycles") + NOISE_KEYS + RAIL_KEYS
DJ_KEYS = PLANT_KEYS + NOISE_KEYS + ("tdiv_s_per_v", "tref_s_per_v", "tbuf_s_per_v",
                                     "kpush_hz_per_v", "psrr_a_db", "psrr_b_db")
SPUR_KEYS = ("f_ref", "n_div", "p_step_pos_s", "p_step_neg_s", "p_window_s", "dco_ripple_hz")


# ---- the logic's registers: names, units and defaults as in rtl/ (tests hold them equal) ----
# Reset values from the lock sweep (lock_sweep over +-10 MHz, 16 start phases, fine gain
# 0.75-1.25 of typ, band step 64-75 LSB): a strong high gear pulls in the release's phase spread
# and the frequency error, a medium gear weak enough that the low gear takes over from its
# settled averages, and a low-gear integral small enough for a 2-5 MHz bandwidth.
REGISTERS = {
    "CTRL": 0x9C,         # BIAS_WAIT 8192 cycles (select 2); band walk, level control in TRACK, relock on
    "FRAC": 8,            # integrator fraction bits: KI_LOW = 1 is 1/256 LSB a cycle
    "PIPE": 0,            # one more register stage on the codes
    "KP_HIGH": 28,        # high gear (ACQUIRE), fine LSB: pulls in +-200 ps of release phase
    "KP_MED": 3,          # medium gear (SETTLE, STEP_CAL, spells in TRACK): 1 ps a cycle
    "KI_HIGH": 255,       # 255/256 LSB a cycle (the field's top): +-10 MHz (40-53 LSB) in about 50 cycles
    "KI_MED": 48,         # 3/16 LSB a cycle: KP_MED / KI_MED well above 2 (the loop delay) damps it
    "KI_LOW": 1,          # low gear (TRACK): its proportional path is the P unit
    "D_RST": 2,           # cycles of divider reset in ACQUIRE
    "T_ACQ": 160,         # cycles of high gear: the pull-in of a release 0.5-1.1 ns late, then
                          # the preset's frequency error
    "T_SET": 120,         # cycles of medium gear in SETTLE (at least 3 x 2^W_LOG2: A0's window)
    "T_WALK": 128,        # cycles of medium gear in a spell of TRACK, before its average
    "T_CAL8": 2,          # STEP_CAL's settling after each trial step, units of 8 cycles
    "W_LOG2": 4,          # STEP_CAL's and the spells' averages over 2^W_LOG2 cycles
    "BSTEP": 69,          # nominal band step, fine LSB: between fast's 64 and typ's 74.4
    "TSTEP": 12,          # nominal tail step, 1/16 fine LSB (signed): typ's 0.78 LSB
    "BAL2": 14,           # lock: |#early - #late| <= 28 in a window (a residual of 0.09 LSB at the P step)
    "RUN8": 3,            # a run of 24 equal decisions starts a spell; loss if it outlasts it
    "LOCKINT": 2,         # lock: int(acc) steady within this many LSB a window
    "SLIP": 0,            # lock and loss: divider edges 64 +- SLIP a window
    "ALC_PERIOD": 8,      # level control: cycles a measurement
}
LOCK_WINDOW = 64          # cycles a lock-detector window
WALK_HI, WALK_LO = 217, 38      # band walk beyond 85% of the fine range
T_LEARN = 64              # cycles of high gear opening a walk's spell across an unmeasured carry
QUART_HI, QUART_LO = 191, 64    # SETTLE: a settled integer part in the outer quarter steps the band
FINE_MID = 128            # fine code during the search and at each acquisition start
T_BIAS_UNIT = 2048        # BIAS_WAIT lasts T_BIAS_UNIT << CTRL[7:6] cycles (13.7-109 us)
T_BS = 16                 # cycles for the DCO to start or a band to settle before a trim or count
MAXRQ = 2                 # re-acquisitions at most after SETTLE's settled-integrator check
NREF = 1024               # reference cycles of a frequency count (1024 edges at 32 f_ref)
HALF = 2                  # search: a count above 1024 + HALF clears the bit (nearest band)
C_OOB = 5                 # search: counts past the end band that the fine bank can't reach
CNT_MOD = 1 << 12         # the divider counter's range (12 bits)
FINE_MAX = 255
BAND_MAX = 63
TAIL_MAX = 31

# gears and states as ft_pkg encodes them
GEAR_OFF, GEAR_HIGH, GEAR_MED, GEAR_LOW = 0, 1, 2, 3
STATES = {"RESET": 0, "HOLD": 1, "ACQUIRE": 2, "SETTLE": 3, "TRACK": 4, "BIAS_WAIT": 5,
          "ALC_MID": 6, "SEARCH": 7, "ALC_BAND": 8, "STEP_CAL": 9, "CAL_FAIL": 10}


# the register fields' widths in ft_regs (bits; TSTEP is signed): a value that does not fit is
# truncated there, so the twin refuses it
FIELD_BITS = {"CTRL": 8, "KP_HIGH": 5, "KP_MED": 3, "KI_HIGH": 8, "KI_MED": 8, "KI_LOW": 3,
              "D_RST": 3, "SLIP": 2, "T_ACQ": 8, "T_SET": 8, "T_WALK": 8, "T_CAL8": 4, "W_LOG2": 3,
              "BSTEP": 8, "TSTEP": 8, "BAL2": 4, "RUN8": 4, "LOCKINT": 2}


def registers(**changes):
    """REGISTERS with some values changed; an unknown name is an error."""
    unknown = set(changes) - set(REGISTERS)
    if unknown:
        raise ModelError(f"unknown register(s): {sorted(unknown)}")
    regs = dict(REGISTERS)
    regs.update(changes)
    return regs


def check_fields(regs):
    """Every register's value fits its field in ft_regs (ModelError names those that do not)."""
    wrong = []
    for name, bits in FIELD_BITS.items():
        value = regs[name]
        lo, hi = (-(1 << (bits - 1)), (1 << (bits - 1)) - 1) if name == "TSTEP" else (0, (1 << bits) - 1)
        if not (isinstance(value, int) and lo <= value <= hi):
            wrong.append(f"{name} = {value!r} (field {lo}..{hi})")
    if wrong:
        raise ModelError("registers outside their fields: " + ", ".join(wrong))


def registers_as_built(gparams):
    """The registers of a logic build: REGISTERS (the reset values, ft_pkg's) with the build's
    -GNAME=value flags (logic.mk's LOGIC_GPARAMS, kept in build/logic/NAME.gparams) applied; the
    wrapper's parameters carry the registers' names. A flag that names no register, a value that
    is not an integer, or text that is not a flag is an error."""
    regs = dict(REGISTERS)
    for word in str(gparams).split():
        found = re.fullmatch(r"-G(\w+)=(-?\d+|\d*'[bdh][0-9a-fA-F_]+)", word)
        if not found:
            raise ModelError(f"build flags: {word!r} is not -GNAME=integer")
        name, value = found.groups()
        if name not in regs:
            raise ModelError(f"build flags: -G{name} names no register")
        if "'" in value:
            digits = value.split("'")[1]
            value = int(digits[1:].replace("_", ""), {"b": 2, "d": 10, "h": 16}[digits[0]])
        regs[name] = int(value)
    check_fields(regs)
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
                   (with band_table_hz, F(band, fine) - F(band0, fine0) for the first two terms)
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
        self.table = params.get("band_table_hz")
        if self.table is not None:
            lo, hi = (np.asarray(self.table.get(k, ()), float) for k in ("fine0", "fine255"))
            if lo.shape != (64,) or hi.shape != (64,) or not np.all(np.isfinite(lo) & np.isfinite(hi)):
                raise ModelError("band_table_hz needs 64 finite frequencies at fine 0 and at fine 255")
            if not np.all(hi > lo):
                raise ModelError("band_table_hz: every band must rise from fine 0 to fine 255")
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
            # edges before the first step (which starts when the codes arrive) are not its own;
            # those after the falling edge before reference edge 0 are counted there (unreported)
            self.m_last = math.floor((self.f_dco * self.t_code - self.theta0) / self.n_div)
            self.unreported = sum(1 for m in range(self.m_last - 2, self.m_last + 1)
                                  if (self.theta0 + m * self.n_div) / self.f_dco > self.t_ref - 0.5 / self.f_ref)
        if phi0 is None:
            self.unreported = 0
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
        return self.phase_at(t, self.theta, self.t, self.freq)

    def phase_at(self, t, theta, t_step, freq):
        """theta at t of a step that started at t_step with phase theta and frequency freq (t >=
        t_step): the present step's, or arrays of steps read after a run (dj_run)."""
        theta = theta + freq * (t - t_step)
        if self.ripple is not None and self.ripple.vdco_v:
            w = 2 * np.pi * self.ripple.f_hz
            a = self.kpush * self.ripple.vdco_v / w
            theta -= a * (np.cos(w * t + self.ripple.dco_phase) - np.cos(w * t_step + self.ripple.dco_phase))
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
        self.freq = self.f_dco + self.drift_hz_per_s * t0
        if self.table is not None:              # the bank's own steps, each band's fine gain
            self.freq += table_hz(self.table, band, fine) - table_hz(self.table, self.band0, self.fine0)
        else:
            self.freq += (fine - self.fine0) * self.kfine
            if band != self.band0:              # (a step whose size the parameters lack raises)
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


def table_hz(table, band, fine):
    """A band_table_hz's frequency at (band, fine): linear in fine between the band's ends."""
    lo, hi = table["fine0"][band], table["fine255"][band]
    return float(lo + (hi - lo) * fine / 255.0)


def carry_len(b):
    """The carry length of the band step from b to b + 1: the ones below b's lowest zero, at most
    5 (31 to 32: 5; 0 is bit 0 alone), as ft_seq's carry_len."""
    n = 0
    while n < 5 and (b >> n) & 1:
        n += 1
    return n


def _clamp(value, lo, hi):
    return lo if value < lo else hi if value > hi else value


class Logic:
    """The logic's twin: rtl/ft_logic (without its register bus), one rising edge of ref_clk a call
    to edge(). Every register takes its next value from the present values and the inputs, as the
    RTL's flops do; the blocks below are ft_seq, ft_alc, ft_pi with ft_sd1, ft_freqcnt,
    ft_bandsearch and ft_lockdet, each written as its equations (the RTL's comments give the
    reasons). The register block holds regs (REGISTERS: the reset values).

    Inputs of edge(): early_f and swing_f as captured on the falling edge before it (the
    decisions made at the rising edge before), and count, the divider's rising edges from the
    start up to that falling edge (the logic's counter samples there).

    ft_pi:  e = early ? -1 : +1;  acc <= sat(acc + e KI[gear] + adj), or a value set whole;
            fine <= clamp(int(acc') + carry + e KP[gear], 0, 255); low gear: KP = 0 and
            pp/pn = e > 0 / e < 0.  ft_sd1: carry = (r + frac(acc')) >> FRAC, r <= its remainder.
    ft_seq: RESET -> BIAS_WAIT -> ALC_MID -> SEARCH -> ALC_BAND -> ACQUIRE (div_rst D_RST cycles,
            gear off one more, T_ACQ of high gear; the first run of equal decisions after the
            release ends with acc <= its value before high gear) -> SETTLE (T_SET of medium gear; a settled
            integer part in the outer quarter steps the band and re-acquires, twice at most) ->
            STEP_CAL -> TRACK; CAL_FAIL when a trim or the search runs out of codes; HOLD (strap)
            released into ACQUIRE (high gear at once, no divider reset) -> SETTLE -> TRACK.
    STEP_CAL (medium gear): A0 = the integrator averaged over 4 x 2^W_LOG2 cycles (SETTLE's last
            3 x 2^W_LOG2 and STEP_CAL's first 2^W_LOG2); the band's bit 0
            flipped (+ 1 from even, - 1 from odd) with acc <= A0 -+ BSTEP; T_CAL cycles; A1;
            S_band = A0 - A1 as a step up (kept if 0..2 BSTEP);
            band back and tail + 1 (- 1 at 31) with acc <= A0 - TSTEP; T_CAL cycles; A1; S_tail;
            tail back with acc <= A0; TRACK.
    TRACK:  past WALK_HI (below WALK_LO) the band steps up (down) with acc - S (+ S) in the same
            cycle, S the step of the bits it changes: S_band for bit 0 alone, else S_carry[c] for
            the carry's length c (carry_len of the lower band), measured by the first walk across
            such a carry since the search and until then S_band; a level-control tail step moves
            acc by -+S_tail the same way; a run of 8 RUN8 equal decisions does nothing at once.
            Each starts T_WALK + 2^W_LOG2 cycles of medium gear whose last 2^W_LOG2 are averaged
            and loaded into acc at its end (and refresh the walk's S after a walk); a walk across
            an unmeasured carry opens with T_LEARN cycles of high gear before them.
    Lock detector: 64-cycle windows from three cycles after the divider's release, again from
            TRACK's first cycle; good when |#early - #late| <= 2 BAL2, int(acc) moved <= LOCKINT
            since the last window's end, the divider count moved 64 +- SLIP, and TRACK at each of
            its edges; lock after two good windows in a row. Loss, in TRACK: a run of equal
            decisions past 8 RUN8 + T_WALK, int(acc) at 0 or 255, or a window's slip; ignored
            through the window of an event (gear shift other than a run's spell, tail step, band
            walk) and the two windows after it. Loss returns to SEARCH (relock on).
    Presets: RESET and HOLD load acc with fine and frac (pre_fine, and pre_frac: the fraction's top
            four bits, the rest zero whatever FRAC) and show fine; the carry works on the fraction
            from the release.
    start: "RESET" (the whole start-up from reset, straps pre_band/fine/frac/tail and hold), "ACQUIRE"
    (preset codes after the search and the trim: ACQUIRE's first cycle), "HOLD" (the transistor
    deck's open-loop start, hold released before the first edge), "TRACK" (locked: supply and
    spur runs; the windows start at the first edge).
    """

    def __init__(self, regs, *, band, fine, tail, frac=0, start="ACQUIRE", hold=0, s_band=None,
                 s_tail=None):
        self.r = r = dict(regs)
        missing = set(REGISTERS) - set(r)
        if missing:
            raise ModelError(f"registers missing: {sorted(missing)}")
        check_fields(r)
        if start not in ("RESET", "ACQUIRE", "HOLD", "TRACK"):
            raise ModelError(f"start {start!r}: RESET, ACQUIRE, HOLD or TRACK")
        self.frac = f = r["FRAC"]
        self.one = 1 << f
        self.acc_max = (1 << (8 + f)) - 1
        self.w = 1 << r["W_LOG2"]
        self.t_cal = 8 * r["T_CAL8"]
        self.d_eff = max(r["D_RST"], 1)
        self.nom_b = r["BSTEP"] << f
        self.nom_t = r["TSTEP"] * (1 << f) // 16          # exact: TSTEP << (FRAC - 4)
        ctrl = r["CTRL"]
        self.search_byp, self.cal_byp, self.walk_en = ctrl & 1, (ctrl >> 1) & 1, (ctrl >> 2) & 1
        self.alc_trk_en, self.relock_en = (ctrl >> 3) & 1, (ctrl >> 4) & 1
        self.t_bias = T_BIAS_UNIT << (ctrl >> 6)
        if not 0 <= frac <= 15 or f < 4:
            raise ModelError(f"pre_frac {frac}: four bits (0..15) of a fraction of FRAC >= 4 bits")
        self.pre_band, self.pre_fine, self.pre_frac, self.pre_tail = band, fine, frac, tail
        self.hold = hold
        # ft_seq
        self.state, self.tm = {"RESET": "RESET", "ACQUIRE": "ACQUIRE", "HOLD": "HOLD",
                               "TRACK": "TRACK"}[start], 0
        self.from_hold = int(start in ("HOLD", "TRACK"))
        self.rq, self.asum, self.a0, self.dir_b, self.dir_t = 0, 0, 0, 0, 0
        self.pull, self.e_pull = 0, 0
        self.sp_n, self.sp_ref, self.run_sp, self.sp_c = 0, 0, 0, 0
        self.scar, self.scar_ok = [0] * 6, [0] * 6        # S_carry[c] and measured, c = 1..5
        self.trk_first = int(start == "TRACK")
        self.dco_en = int(start != "RESET")
        self.div_rst = int(start == "ACQUIRE")
        self.bs_start = 0
        self.sband = self.nom_b if s_band is None else s_band
        self.stail = self.nom_t if s_tail is None else s_tail
        self.cause = 0
        self.band = band
        # ft_alc: a start after the trims finds it done
        self.alc_cnt, self.win, self.below_lo = 0, 0, 0
        self.alc_done = int(start in ("ACQUIRE", "TRACK"))
        self.fail_top = self.fail_bot = 0
        self.tail = tail
        # ft_pi and ft_sd1, and the pipeline stage
        self.acc, self.res, self.fine_q, self.pp_q, self.pn_q = (fine << f) + (frac << (f - 4)), 0, fine, 0, 0
        self.fine_p, self.pp_p, self.pn_p, self.band_p, self.tail_p = fine, 0, 0, band, tail
        # ft_freqcnt (counts modulo CNT_MOD; a divider that already runs gave an edge a cycle,
        # the count at the falling edge before the first one being 0) and ft_bandsearch
        self.g1, self.g2 = (CNT_MOD - 1, CNT_MOD - 2) if start in ("HOLD", "TRACK") else (0, 0)
        self.fc_busy, self.fc_done, self.fc_t, self.fc_base, self.fc_count = 0, 0, 0, 0, 0
        self.bs_s, self.bs_bitn, self.bs_t, self.bs_last = "IDLE", 5, 0, 0
        self.bs_band, self.oob_lo, self.oob_hi, self.bs_done, self.cnt_start = 32, 0, 0, 0, 0
        # ft_lockdet
        self.pend, self.ld_on, self.wcnt, self.ld_base, self.acc_prev = 0, 0, 0, 0, 0
        self.n_early, self.all_track, self.good_n, self.ign = 0, 0, 0, 0
        self.run_n, self.e_last, self.lock, self.loss, self.run_hit = 0, 0, 0, 0, 0
        self.loss_reason, self.lost = "", False
        self.gear_q = self.gear()

    # -- decoded from the state registers --
    def gear(self):
        """The gear of the present state (ft_seq decodes it from the state register)."""
        s = self.state
        if s == "ACQUIRE":
            return GEAR_HIGH if self.from_hold or self.tm > self.d_eff else GEAR_OFF
        if s in ("SETTLE", "STEP_CAL"):
            return GEAR_MED
        if s == "TRACK":
            if not self.sp_n:
                return GEAR_LOW
            learning = self.sp_ref and self.sp_c and not self.scar_ok[self.sp_c]   # an unmeasured carry's
            return GEAR_HIGH if learning and self.sp_n > self.r["T_WALK"] + self.w else GEAR_MED
        return GEAR_OFF

    def _modes(self):
        """ft_seq's level-control mode and restart, integrator load, lock-detector run/restart."""
        s, tm = self.state, self.tm
        mode, restart, load, load_fine, ld_run, ld_restart = "OFF", 0, 0, FINE_MID, 0, 0
        if s in ("RESET", "HOLD"):
            load, load_fine = 1, self.pre_fine
            mode = "TRIM" if s == "HOLD" else "OFF"
        elif s == "BIAS_WAIT":
            load = 1
        elif s in ("ALC_MID", "ALC_BAND"):
            load = 1
            if tm < T_BS:
                restart = 1
            else:
                mode = "TRIM"
        elif s == "SEARCH":
            load, mode = 1, "FREEZE"
        elif s == "ACQUIRE":
            mode, ld_run = "TRIM", 1 if self.from_hold else int(not self.div_rst)
            ld_restart = int(tm == 0) if self.from_hold else int(tm == self.d_eff)
        elif s in ("SETTLE", "STEP_CAL"):
            mode, ld_run = "FREEZE", 1
        elif s == "TRACK":
            ld_run = 1
            mode = "FREEZE" if self.sp_n or not self.alc_trk_en else "TRACK"
        elif s == "CAL_FAIL":
            mode = "FREEZE"
        return mode, restart, load, load_fine, ld_run, ld_restart

    def edge(self, early_f, swing_f, count=0):
        """One rising edge: early_f and swing_f as captured on the falling edge before it, count
        the divider's rising edges up to that falling edge."""
        r, f, w, t_cal = self.r, self.frac, self.w, self.t_cal
        s, tm, band, tail = self.state, self.tm, self.band, self.tail
        acc, acc_int = self.acc, self.acc >> f
        e = -1 if early_f else 1
        gear = self.gear()
        mode, alc_restart, load, load_fine, ld_run, ld_restart = self._modes()
        dcnt = self.g2

        # -- ft_bandsearch's settled-integrator decode, and the freqcnt/search outputs (registers) --
        qstep = 1 if acc_int > QUART_HI else -1 if acc_int < QUART_LO else 0

        # -- ft_seq: STEP_CAL's schedule and the averages --
        c_a0, c_b, c_t = w - 1, 2 * w + t_cal - 1, 3 * w + 2 * t_cal - 1
        # STEP_CAL's A0, which TRACK starts from, averages 4 x 2^W_LOG2 cycles
        asum_all = self.asum + acc
        long_avg = s == "STEP_CAL" and tm == c_a0
        avg = asum_all >> (r["W_LOG2"] + (2 if long_avg else 0))

        def measured(down):
            return (avg - self.a0) if down else (self.a0 - avg)

        force_up = force_dn = 0
        if s == "STEP_CAL" and tm == c_b:
            force_up, force_dn = int(tail != TAIL_MAX), int(tail == TAIL_MAX)
        elif s == "STEP_CAL" and tm == c_t:
            force_up, force_dn = int(self.dir_t), int(not self.dir_t)

        # -- ft_alc (combinational) --
        period = r["ALC_PERIOD"]
        meas_on = (mode == "TRIM" and not self.alc_done) or mode == "TRACK"
        last = meas_on and self.alc_cnt == period - 1
        up_req = (last and self.below_lo and not swing_f) or force_up
        dn_req = (last and not self.below_lo and swing_f) or force_dn
        step_up = int(up_req and not dn_req and tail != TAIL_MAX)
        step_dn = int(dn_req and not up_req and tail != 0)
        tail_stepped = step_up or step_dn

        # -- ft_seq: band walk, and the integrator's moves --
        in_track, free = s == "TRACK", s == "TRACK" and self.sp_n == 0
        walk_up = free and self.walk_en and not tail_stepped and acc_int > WALK_HI and band != BAND_MAX
        walk_dn = free and self.walk_en and not tail_stepped and acc_int < WALK_LO and band != 0
        walk = walk_up or walk_dn
        wc = carry_len(band - 1 if walk_dn else band)
        wknown = wc == 0 or self.scar_ok[wc]
        wstep = self.scar[wc] if wc and self.scar_ok[wc] else self.sband
        sp_end = in_track and self.sp_n == 1
        settle_end = s == "SETTLE" and tm + 1 >= r["T_SET"]
        adj, set_val = 0, None
        requalify = (settle_end and not self.from_hold and qstep != 0 and self.rq != MAXRQ
                     and not (qstep > 0 and band == BAND_MAX) and not (qstep < 0 and band == 0))
        to_track = settle_end and (self.from_hold or (self.cal_byp and not requalify))
        pull_end = s == "ACQUIRE" and self.pull and early_f != self.e_pull
        if pull_end:                                  # the pull-in's integral excess taken back
            set_val = self.a0
        elif requalify:
            adj = -self.nom_b if qstep > 0 else self.nom_b
        elif to_track and r["T_SET"] >= w:            # straight to TRACK: SETTLE's own average
            set_val = avg
        elif s == "STEP_CAL":
            if tm == c_a0:
                set_val = avg + self.nom_b if band & 1 else avg - self.nom_b
            elif tm == c_b:
                set_val = self.a0 + self.nom_t if tail == TAIL_MAX else self.a0 - self.nom_t
            elif tm == c_t:
                set_val = self.a0
        elif in_track:
            if sp_end:
                set_val = avg
            elif self.sp_n == 0 and tail_stepped:
                adj = -self.stail if step_up else self.stail
            elif walk_up:
                adj = -wstep
            elif walk_dn:
                adj = wstep

        # -- ft_pi and ft_sd1 --
        kp, ki = {GEAR_HIGH: (r["KP_HIGH"], r["KI_HIGH"]), GEAR_MED: (r["KP_MED"], r["KI_MED"]),
                  GEAR_LOW: (0, r["KI_LOW"])}.get(gear, (0, 0))
        pi_on = gear != GEAR_OFF
        if set_val is not None:
            acc_next = _clamp(set_val, 0, self.acc_max)
        else:
            acc_next = _clamp(acc + (e * ki if pi_on else 0) + adj, 0, self.acc_max)
        frac_next = acc_next & (self.one - 1)
        carry = (self.res + frac_next) >> f
        fine_d = _clamp((acc_next >> f) + carry + e * kp, 0, FINE_MAX)

        # -- ft_lockdet (combinational) --
        event = (gear != self.gear_q and not self.run_sp) or tail_stepped or walk
        w_end = self.ld_on and self.wcnt == LOCK_WINDOW - 1
        diff = (dcnt - self.ld_base - LOCK_WINDOW) % CNT_MOD
        diff = diff - CNT_MOD if diff >= CNT_MOD // 2 else diff
        n_e = self.n_early + early_f
        steady = abs(acc_int - self.acc_prev) <= r["LOCKINT"]
        slip_ok = abs(diff) <= r["SLIP"]
        good = (abs(2 * n_e - LOCK_WINDOW) <= 2 * r["BAL2"] and steady and slip_ok
                and self.all_track and in_track)
        run_len = 8 * r["RUN8"]
        run_now = min(self.run_n + 1, 255) if early_f == self.e_last else 1
        run_long = self.ld_on and run_len != 0 and run_now >= run_len + r["T_WALK"]
        rail = self.ld_on and acc_int in (0, FINE_MAX)
        slip = w_end and not slip_ok
        loss_now = in_track and self.ign == 0 and not event and (run_long or rail or slip)

        # ================= the edge: every register's next value =================
        # -- ft_freqcnt --
        fc = (self.fc_busy, self.fc_done, self.fc_t, self.fc_base, self.fc_count)
        fc_done = 0
        if not self.fc_busy:
            if self.cnt_start:
                fc = (1, 0, NREF - 1, dcnt, self.fc_count)
            else:
                fc = (0, 0) + fc[2:]
        elif self.fc_t == 0:
            fc = (0, 1, 0, self.fc_base, (dcnt - self.fc_base) % CNT_MOD)
        else:
            fc = (1, 0, self.fc_t - 1, self.fc_base, self.fc_count)
        # -- ft_bandsearch --
        bs = dict(s=self.bs_s, bitn=self.bs_bitn, t=self.bs_t, last=self.bs_last, band=self.bs_band,
                  oob_lo=self.oob_lo, oob_hi=self.oob_hi, done=0, cnt_start=0)
        if self.bs_s == "IDLE":
            if self.bs_start:
                bs.update(s="WAIT", bitn=5, last=0, band=32, oob_lo=0, oob_hi=0, t=T_BS - 1)
        elif self.bs_s == "WAIT":
            if self.bs_t == 0:
                bs.update(s="COUNT", cnt_start=1)
            else:
                bs["t"] = self.bs_t - 1
        elif self.bs_s == "COUNT" and self.fc_done:
            count_v = self.fc_count
            if self.bs_last:
                bs.update(s="IDLE", done=1,
                          oob_hi=int(self.bs_band == BAND_MAX and count_v < NREF - C_OOB),
                          oob_lo=int(self.bs_band == 0 and count_v > NREF + C_OOB))
            else:
                nxt = self.bs_band
                if count_v > NREF + HALF:
                    nxt &= ~(1 << self.bs_bitn)
                if self.bs_bitn != 0:
                    nxt |= 1 << (self.bs_bitn - 1)
                bs.update(band=nxt, s="WAIT", t=T_BS - 1)
                if self.bs_bitn == 0:
                    bs["last"] = 1
                else:
                    bs["bitn"] = self.bs_bitn - 1

        # -- ft_seq --
        ns = dict(state=s, tm=tm + 1, from_hold=self.from_hold, rq=self.rq, asum=self.asum,
                  a0=self.a0, dir_b=self.dir_b, dir_t=self.dir_t, pull=self.pull,
                  e_pull=self.e_pull, sp_n=self.sp_n, sp_c=self.sp_c,
                  scar=self.scar, scar_ok=self.scar_ok,
                  sp_ref=self.sp_ref, run_sp=self.run_sp, trk_first=0, dco_en=self.dco_en,
                  div_rst=self.div_rst, bs_start=0, sband=self.sband, stail=self.stail,
                  cause=self.cause)
        new_band = band
        lost = False
        if s == "RESET":
            ns.update(tm=0, sband=self.nom_b, stail=self.nom_t, scar_ok=[0] * 6)
            if self.hold:
                ns.update(state="HOLD", dco_en=1)
            else:
                ns["state"] = "BIAS_WAIT"
        elif s == "HOLD":
            ns.update(tm=0, sband=self.nom_b, stail=self.nom_t, scar_ok=[0] * 6)
            if not self.hold:
                ns.update(state="ACQUIRE", from_hold=1)
        elif s == "BIAS_WAIT":
            ns.update(sband=self.nom_b, stail=self.nom_t, scar_ok=[0] * 6)
            if tm + 1 >= self.t_bias:
                ns.update(state="ALC_BAND" if self.search_byp else "ALC_MID", tm=0, dco_en=1, rq=0)
                new_band = self.pre_band if self.search_byp else 32
        elif s in ("ALC_MID", "ALC_BAND"):
            if tm >= T_BS:
                ns["tm"] = tm
                if self.fail_top or self.fail_bot:
                    ns.update(state="CAL_FAIL", cause=3 if self.fail_top else 4)
                elif self.alc_done:
                    ns["tm"] = 0
                    if s == "ALC_MID":
                        ns.update(state="SEARCH", bs_start=1)
                    else:
                        ns.update(state="ACQUIRE", from_hold=0, div_rst=1)
        elif s == "SEARCH":
            ns.update(sband=self.nom_b, stail=self.nom_t, scar_ok=[0] * 6, rq=0, tm=0)
            new_band = self.bs_band
            if self.bs_done:
                if self.oob_lo:
                    ns.update(state="CAL_FAIL", cause=1)
                elif self.oob_hi:
                    ns.update(state="CAL_FAIL", cause=2)
                else:
                    ns["state"] = "ALC_BAND"
        elif s == "ACQUIRE":
            if not self.from_hold and tm == self.d_eff - 1:
                ns["div_rst"] = 0                                  # the release edge
            if not self.from_hold and tm == self.d_eff + 1:        # high gear's first edge
                ns.update(a0=acc, e_pull=early_f, pull=1)
            elif pull_end:
                ns["pull"] = 0
            if (tm + 1 >= r["T_ACQ"]) if self.from_hold else (tm >= self.d_eff + r["T_ACQ"]):
                ns.update(state="SETTLE", tm=0, pull=0)
        elif s == "SETTLE":
            # the last 2^W cycles for TRACK straight on; the last 3 x 2^W for STEP_CAL, whose
            # first 2^W complete A0's window
            go_cal = not self.from_hold and not self.cal_byp
            if tm + (3 * w if go_cal else w) >= r["T_SET"]:
                ns["asum"] = asum_all
            if settle_end:
                ns.update(tm=0, asum=0)
                if to_track:
                    ns.update(state="TRACK", trk_first=1)
                elif requalify:
                    ns.update(state="ACQUIRE", div_rst=1, rq=self.rq + 1)
                    new_band = band + qstep
                else:
                    ns.update(state="STEP_CAL", asum=asum_all)
        elif s == "STEP_CAL":
            if tm < w or w + t_cal <= tm < 2 * w + t_cal or tm >= 2 * w + 2 * t_cal:
                ns["asum"] = asum_all
            if tm == c_a0:                            # the trial flips the band's lowest bit
                ns.update(a0=avg, asum=0, dir_b=band & 1)
                new_band = band ^ 1
            elif tm == c_b:
                ns.update(asum=0, dir_t=int(tail == TAIL_MAX))
                s_meas = measured(self.dir_b)
                if 0 < s_meas < 2 * self.nom_b:
                    ns["sband"] = s_meas
                new_band = band ^ 1
            elif tm == c_t:
                ns.update(asum=0, stail=measured(self.dir_t), state="TRACK", trk_first=1, tm=0)
        elif s == "TRACK":
            ns["tm"] = 0
            if (self.fail_top or self.fail_bot or (acc_int > WALK_HI and band == BAND_MAX)
                    or (acc_int < WALK_LO and band == 0)) and self.cause == 0:
                ns["cause"] = 6 if (self.fail_top or self.fail_bot) else 5
            if self.loss and self.relock_en:
                ns.update(state="SEARCH", sp_n=0, sp_ref=0, run_sp=0, asum=0, bs_start=1)
                lost = True
            elif self.sp_n == 0:
                if tail_stepped or walk or self.run_hit:
                    learn = int(not tail_stepped and walk and not wknown)
                    ns.update(sp_n=r["T_WALK"] + w + (T_LEARN if learn else 0),
                              sp_ref=int(not tail_stepped and walk), sp_c=wc,
                              run_sp=int(not tail_stepped and not walk), dir_b=int(walk_dn),
                              a0=acc, asum=0)
            else:
                ns["sp_n"] = self.sp_n - 1
                if self.sp_n <= w:
                    ns["asum"] = asum_all
                if self.sp_n == 1:
                    ns.update(asum=0, sp_ref=0, run_sp=0)
                    s_meas = measured(self.dir_b)
                    if self.sp_ref and 0 < s_meas < 2 * self.nom_b:
                        if self.sp_c == 0:
                            ns["sband"] = s_meas
                        else:
                            scar, ok = list(self.scar), list(self.scar_ok)
                            scar[self.sp_c], ok[self.sp_c] = s_meas, 1
                            ns.update(scar=scar, scar_ok=ok)
        elif s == "CAL_FAIL":
            ns["tm"] = 0
        if walk:                                      # the band walks whatever else happens
            new_band = band + 1 if walk_up else band - 1

        # -- ft_alc --
        alc = dict(cnt=self.alc_cnt, win=self.win, below_lo=self.below_lo, done=self.alc_done,
                   fail_top=self.fail_top, fail_bot=self.fail_bot)
        if alc_restart:
            alc.update(cnt=0, win=0, done=0, fail_top=0, fail_bot=0)
        else:
            if up_req and not dn_req and tail == TAIL_MAX:
                alc["fail_top"] = 1
            if dn_req and not up_req and tail == 0:
                alc["fail_bot"] = 1
            if not meas_on:
                alc.update(cnt=0, win=0)
            else:
                alc["cnt"] = 0 if last else self.alc_cnt + 1
                alc["win"] = int(self.alc_cnt in (period - 4, period - 3))
                if self.alc_cnt == period - 3:
                    alc["below_lo"] = int(not swing_f)
                if last and mode == "TRIM" and not up_req and not dn_req:
                    alc["done"] = 1
        new_tail = self.pre_tail if s == "RESET" else tail + 1 if step_up else tail - 1 if step_dn else tail

        # -- ft_pi, ft_sd1, and the pipeline stage --
        if load:
            # RESET and HOLD load pre_frac as the fraction's top four bits; the other loads none
            new_acc = (load_fine << f) + (self.pre_frac << (f - 4) if s in ("RESET", "HOLD") else 0)
            new_fine, new_res = load_fine, 0
        else:
            new_acc = acc_next if (pi_on or adj or set_val is not None) else acc
            new_fine = fine_d if pi_on else acc_next >> f
            new_res = (self.res + frac_next) & (self.one - 1) if pi_on else self.res
        new_pp = int(gear == GEAR_LOW and not early_f and not load)
        new_pn = int(gear == GEAR_LOW and early_f and not load)
        pipe = (load_fine if load else self.fine_q, self.pp_q, self.pn_q, band, tail)

        # -- ft_lockdet --
        ld = dict(pend=self.pend, on=self.ld_on, wcnt=self.wcnt, base=self.ld_base,
                  acc_prev=self.acc_prev, n_early=self.n_early, all_track=self.all_track,
                  good_n=self.good_n, ign=self.ign, run_n=self.run_n, e_last=self.e_last,
                  lock=self.lock, loss=self.loss, run_hit=self.run_hit)
        if not ld_run:
            ld.update(pend=0, on=0, good_n=0, ign=0, run_n=0, lock=0, loss=0, run_hit=0)
        else:
            ld.update(loss=int(loss_now),
                      run_hit=int(self.ld_on and in_track and run_len != 0 and run_now == run_len),
                      pend=((self.pend << 1) | ld_restart) & 7, e_last=early_f,
                      run_n=0 if (event or not self.ld_on) else run_now)
            if (self.pend >> 2) & 1 or self.trk_first:
                ld.update(on=1, wcnt=0, base=dcnt, acc_prev=acc_int, n_early=0, all_track=1, good_n=0)
            elif self.ld_on:
                if w_end:
                    ld.update(wcnt=0, base=dcnt, acc_prev=acc_int, n_early=0, all_track=1,
                              good_n=min(self.good_n + 1, 2) if good else 0)
                    if good and self.good_n != 0 and in_track:
                        ld["lock"] = 1
                else:
                    ld.update(wcnt=self.wcnt + 1, n_early=n_e, all_track=int(self.all_track and in_track))
            if event:
                ld["ign"] = 3
            elif w_end and self.ign:
                ld["ign"] = self.ign - 1
            if not in_track or loss_now:
                ld["lock"] = 0
        if loss_now and not self.loss_reason:
            self.loss_reason = "run" if run_long else "rail" if rail else "slip"

        # -- commit --
        (self.fc_busy, self.fc_done, self.fc_t, self.fc_base, self.fc_count) = fc
        self.g2, self.g1 = self.g1, count % CNT_MOD
        (self.bs_s, self.bs_bitn, self.bs_t, self.bs_last, self.bs_band, self.oob_lo, self.oob_hi,
         self.bs_done, self.cnt_start) = (bs[k] for k in ("s", "bitn", "t", "last", "band", "oob_lo",
                                                          "oob_hi", "done", "cnt_start"))
        for key, value in ns.items():
            setattr(self, key, value)
        self.band = self.pre_band if s in ("RESET", "HOLD") else new_band
        (self.alc_cnt, self.win, self.below_lo, self.alc_done, self.fail_top, self.fail_bot) = (
            alc[k] for k in ("cnt", "win", "below_lo", "done", "fail_top", "fail_bot"))
        self.tail = new_tail
        self.acc, self.fine_q, self.res, self.pp_q, self.pn_q = new_acc, new_fine, new_res, new_pp, new_pn
        self.fine_p, self.pp_p, self.pn_p, self.band_p, self.tail_p = pipe
        (self.pend, self.ld_on, self.wcnt, self.ld_base, self.acc_prev, self.n_early, self.all_track,
         self.good_n, self.ign, self.run_n, self.e_last, self.lock, self.loss, self.run_hit) = (
            ld[k] for k in ("pend", "on", "wcnt", "base", "acc_prev", "n_early", "all_track",
                            "good_n", "ign", "run_n", "e_last", "lock", "loss", "run_hit"))
        self.gear_q = gear
        self.lost = self.lost or lost
        return self.outputs()

    def outputs(self):
        """The outputs as the logic drives them now (after the last edge)."""
        if self.r["PIPE"]:
            fine, pp, pn, band, tail = self.fine_p, self.pp_p, self.pn_p, self.band_p, self.tail_p
        else:
            fine, pp, pn, band, tail = self.fine_q, self.pp_q, self.pn_q, self.band, self.tail
        return Outputs(band, fine, tail, pp, pn, self.win, self.dco_en, self.div_rst, self.state,
                       self.gear(), self.lock, self.acc)


# ---- the closed loop: plant and logic, cycle by cycle ----

@dataclass
class Trace:
    """A closed-loop run, one entry a reference edge k: phi at edge k (s, nan before the divider
    runs), the decision made there, and the logic's outputs after edge k."""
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


class ClosedLoop:
    """A plant and the logic's twin, one rising edge of ref_clk a call to step(). At rising edge k
    the logic takes the decisions captured on the falling edge before (made at edge k - 1) and
    the divider's count up to that falling edge; the plant runs the cycle with the logic's new
    codes and decides at edge k + 1. The falling edge lies halfway between two reference edges.
    make_plant(outputs), if given, makes the plant when the logic first enables the DCO (and
    again after a restart): before that there is no oscillator, no decision and no divider edge."""

    def __init__(self, logic, plant=None, *, make_plant=None):
        self.logic, self.plant, self.make_plant = logic, plant, make_plant
        self.early_f = self.swing_f = 0
        self.count = 0             # divider edges up to the last falling edge
        self.late = 0 if plant is None else plant.unreported   # edges since, not yet counted
        self.dco_was = plant is not None
        self.k = 0
        self.edges = 0             # divider edges of the last step

    def step(self):
        """Rising edge k and the cycle after it; returns the logic's outputs after edge k."""
        out = self.logic.edge(self.early_f, self.swing_f, self.count)
        if self.make_plant is not None and out.dco_en and not self.dco_was:
            self.plant, self.late = self.make_plant(out), 0
        self.dco_was = bool(out.dco_en)
        plant = self.plant
        if plant is None:
            self.early_f = self.swing_f = 0
        else:
            self.early_f, self.swing_f = plant.early, plant.swing_hi         # falling edge k + 1/2
            t_k = plant.t_ref
            cycle = plant.step(out.band, out.fine, out.tail, out.pp, out.pn, out.win, out.dco_en,
                               out.div_rst)
            t_fall = 0.5 * (t_k + cycle.t_ref)
            before = sum(1 for t in cycle.div_edges if t < t_fall)
            self.count += self.late + before
            self.late = len(cycle.div_edges) - before
            self.edges = len(cycle.div_edges)
        self.k += 1
        return out


def run(plant, logic, cycles, *, stop_at_lock=False, each_cycle=None, make_plant=None):
    """Close the loop for up to `cycles` reference edges (ClosedLoop). Stops when a loss of lock
    sends the logic from TRACK to the search or, if asked, at lock. each_cycle(k, plant,
    outputs) is called after each step."""
    rows = {name: [] for name in ("phi", "early", "fine", "band", "tail", "gear", "acc")}
    states = []
    loop = ClosedLoop(logic, plant, make_plant=make_plant)
    lock_cycle = -1
    for k in range(cycles):
        phi = loop.plant.phi if loop.plant is not None else math.nan
        early = loop.plant.early if loop.plant is not None else 0
        out = loop.step()
        for name, value in (("phi", phi), ("early", early), ("fine", out.fine), ("band", out.band),
                            ("tail", out.tail), ("gear", out.gear), ("acc", out.acc)):
            rows[name].append(value)
        states.append(out.state)
        if each_cycle is not None:
            each_cycle(k, loop.plant, out)
        if out.lock and lock_cycle < 0:
            lock_cycle = k
            if stop_at_lock:
                break
        if logic.lost:
            break
    return Trace(**{name: np.asarray(values, float) for name, values in rows.items()}, state=states,
                 lock_cycle=lock_cycle, loss=logic.loss_reason, plant=loop.plant, logic=logic)


def simulate(params, regs, *, cycles, f_dco, band, fine, tail, start="ACQUIRE", phi0=None,
             rng=None, swing=None, ripple=None, release_fraction=0.0, stop_at_lock=False,
             s_band=None, s_tail=None, each_cycle=None):
    """Plant and logic from one start, for up to `cycles` reference edges. f_dco is the DCO's
    frequency at the codes (band, fine, tail); phi0 the phase error at edge 0 when the divider
    runs (start HOLD or TRACK); ACQUIRE starts with it in reset."""
    check_latency(params, regs)
    if start not in ("ACQUIRE", "HOLD", "TRACK"):
        raise ModelError(f"simulate starts from ACQUIRE, HOLD or TRACK, not {start!r}")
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
        raise WrongSign(f"kfine_hz = {kfine:.4g}: a higher code must raise the frequency")
    if not dp > 0:
        raise WrongSign(f"P steps {p_pos:.3g} / {p_neg:.3g} s: pp must move the divider edge earlier than pn")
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


def loop_margins(loop):
    """Gain crossover (Hz), phase margin (degrees) and closed-loop peaking (dB) of a linearised
    loop. The crossover is the lowest frequency at which |G| falls through 1 (interpolated in log f
    and log |G|); G's phase there is unwrapped from 1 kHz, where the loop is the double
    integrator's -180 degrees (-90 with no integral path); the margin is 180 degrees plus that
    phase. The peaking is the largest |H| over 1 kHz .. f_ref/2. ModelError for an unstable closed
    loop or a |G| that does not cross 1 in that span."""
    f = np.geomspace(1e3, loop.f_ref / 2, 20000)
    g = loop.gain(f)
    mag = np.abs(g)
    if not np.all(np.isfinite(mag)):
        raise ModelError("the loop gain is not finite")
    if not loop.stable():
        raise ModelError("the linearised loop is unstable: no phase margin")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("|G| does not fall through 1 between 1 kHz and f_ref/2")
    phase = np.unwrap(np.angle(g))
    phase -= 2 * np.pi * round((phase[0] + np.pi) / (2 * np.pi))   # in (-2 pi, 0] at 1 kHz
    i = below[0]
    y0, y1 = math.log(mag[i - 1]), math.log(mag[i])
    share = y0 / (y0 - y1)
    f_c = math.exp(math.log(f[i - 1]) + share * (math.log(f[i]) - math.log(f[i - 1])))
    at_c = phase[i - 1] + share * (phase[i] - phase[i - 1])
    return {"f_c_hz": f_c, "pm_deg": 180 + math.degrees(at_c),
            "peaking_db": 20 * math.log10(float(np.max(np.abs(loop.h(f)))))}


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


def density_at(params, key, unit, f):
    """A density table's value at offsets f (log-log between its points; inside its range only)."""
    table = need(params, key)[0]
    try:
        x = np.asarray(table["offset_hz"], float)
        y = np.asarray(table[unit], float)
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{key} needs offset_hz and {unit} lists of numbers") from None
    if x.ndim != 1 or x.size < 2 or x.shape != y.shape or np.any(np.diff(x) <= 0) or x[0] <= 0:
        raise ModelError(f"{key}: offsets must rise from above 0, with one density each")
    if not (np.all(np.isfinite(y)) and np.all(y > 0)):
        raise ModelError(f"{key}: a density is not finite or not above 0")
    f = np.asarray(f, float)
    if np.any(f < x[0] * (1 - 1e-9)) or np.any(f > x[-1] * (1 + 1e-9)):
        raise ModelError(f"{key} covers {x[0]:.3g}-{x[-1]:.3g} Hz, not the offsets asked")
    return 10 ** np.interp(np.log10(f), np.log10(x), np.log10(y))


def _fm_sx(params, f, key, k_hz_per_v):
    """The DCO's time-error PSD (s^2/Hz) from a noise voltage (table key) that moves its frequency
    by k_hz_per_v: S_f = k^2 S_v, S_phi = S_f / f^2, S_x = S_phi / (2 pi f0)^2."""
    f_ref, n_div = need(params, "f_ref", "n_div")
    return k_hz_per_v ** 2 * density_at(params, key, "v2_hz", f) / (f ** 2 * (2 * np.pi * n_div * f_ref) ** 2)


RAIL_SOURCES = ("detector", "output buffer", "LDO A (vdco)", "LDO B (vclk)", "bias (tail)")


def _rail_sources(params, loop, f, output=True):
    """The sources on the rails and the bias, and the detector's own noise: {name: PSD at the
    output (output) or at the detector's input}, one-sided s^2/Hz. vdco's noise (LDO A, ft_bias's vref through
    it) times the DCO's pushing, and ft_bias's noise on the tail mirror's gate times the frequency
    per volt there, act as the DCO's own noise (unfolded: both fall as 1/f^2 and more). vclk's
    (LDO B) moves the detector's inputs apart by s_clk = tdiv - tref a volt, which the loop
    follows, and clk_out by tbuf outside it: (tbuf - H s_clk) v. The buffer's own noise is outside
    the loop; the detector's is a white timing error at its inputs, as the clock path's."""
    f_ref, kpush, kvgs, sigma_bb = need(params, "f_ref", "kpush_hz_per_v", "kvgs_hz_per_v", "bbpd_jitter_s")
    tdiv, tref, tbuf = need(params, "tdiv_s_per_v", "tref_s_per_v", "tbuf_s_per_v")
    h, e2 = loop.h(f), np.abs(loop.e(f)) ** 2
    white = 2 / f_ref
    s_vclk = density_at(params, "vclk_noise", "v2_hz", f)
    s_clk = tdiv - tref
    ldo_a = _fm_sx(params, f, "vdco_noise", kpush)
    bias = _fm_sx(params, f, "bias_vgs_noise", kvgs)
    if not output:
        return {"detector": e2 * sigma_bb ** 2 * white, "LDO A (vdco)": e2 * ldo_a,
                "LDO B (vclk)": e2 * s_clk ** 2 * s_vclk, "bias (tail)": e2 * bias}
    return {
        "detector": np.abs(h) ** 2 * sigma_bb ** 2 * white,
        "output buffer": density_at(params, "buf_jitter_psd", "s2_hz", f),
        "LDO A (vdco)": e2 * ldo_a,
        "LDO B (vclk)": np.abs(tbuf - h * s_clk) ** 2 * s_vclk,
        "bias (tail)": e2 * bias,
    }


JITTER_BAND = (10e3, 75e6)


def noise_sources(params, regs, loop, f):
    """One-sided time-error PSDs (s^2/Hz) at the output by source, for the loop `loop`."""
    f_ref = need(params, "f_ref")[0]
    sigma_ref, sigma_path = ref_jitter_s(params), need(params, "clk_path_jitter_s")[0]
    h2, e2 = np.abs(loop.h(f)) ** 2, np.abs(loop.e(f)) ** 2
    hold = np.abs((1 - loop.d) + loop.d / loop.z(f)) ** 2
    white = 2 / f_ref                             # a white sequence of unit variance, one-sided
    sources = {
        "reference": h2 * sigma_ref ** 2 * white,
        "clock path": h2 * sigma_path ** 2 * white,
        "bang-bang": h2 / loop.k_bb ** 2 * (1 - 2 / np.pi) * white,
        "sigma-delta": e2 * hold * loop.a ** 2 / 12 * white,
        "DCO": e2 * _dco_sx(params, f),
    }
    sources.update(_rail_sources(params, loop, f))
    return sources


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
    s = s + sum(_rail_sources(params, loop, f, output=False).values())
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
    """Integrated output jitter, 10 kHz - 75 MHz (rms ps), an estimate. Where the low gear has a
    linearised loop: from that loop (K_bb from a consistent sigma_in), the reference floor, the
    DCO's phase noise estimate, the clock path's jitter, the detector's own noise, the bang-bang
    detector's quantisation, the sigma-delta's, the output buffer's noise, the two LDOs' and the
    bias's (each from .noise). Where it has none (a fine gain or P steps of the sign of positive
    feedback, WrongSign): the time-domain figure of the loop's own run, jitter_td_ps (without
    the rails' and the bias's noise, which the plant does not draw)."""
    try:
        return phase_noise_estimate(params, regs)["jitter_estimate_ps"]["total"]
    except WrongSign:
        return jitter_td_ps(params, regs)


def wrong_sign(params, regs=None):
    """Why the low gear has no linearised loop (WrongSign's text), or "" when it has one."""
    regs = REGISTERS if regs is None else regs
    try:
        linear_loop(params, regs, 1.0)
    except WrongSign as error:
        return str(error)
    return ""


def bw_mhz(params, regs=None):
    """The low gear's -3 dB bandwidth (MHz) of the same linearised loop (an estimate)."""
    regs = REGISTERS if regs is None else regs
    return bandwidth_hz(consistent_loop(params, regs)[0]) / 1e6


def pm_deg(params, regs=None):
    """The low gear's phase margin (degrees) at its gain crossover: the linearised loop at the
    consistent sigma_in, the loop's latency (1 + PIPE) and code delay as the RTL and the drivers
    have them (an estimate)."""
    regs = REGISTERS if regs is None else regs
    return loop_margins(consistent_loop(params, regs)[0])["pm_deg"]


def peaking_db(params, regs=None):
    """The low gear's closed-loop peaking (dB, max |H|) of the same linearised loop (an estimate)."""
    regs = REGISTERS if regs is None else regs
    return loop_margins(consistent_loop(params, regs)[0])["peaking_db"]


# ---- the integrated jitter from the loop's own time-domain run ----

TD_SETTLE = 4096          # reference cycles in TRACK before the record (27 us: the low gear settled)
TD_RECORD = 65536         # reference cycles recorded (437 us): bins of 1.5 kHz, 10 kHz at the 7th
TD_POINTS = 4             # output samples a reference cycle: the band's top at a quarter of Nyquist
TD_BINS_BELOW = 4         # the band's bottom at least this many bins up (the window's main lobe)


def band_jitter_s(x, fs, band=JITTER_BAND):
    """rms (s) of a time-error record x, sampled uniformly at fs, over the band (f_lo, f_hi):

        x_d[n] = x[n] - (c0 + c1 n)                  least-squares line removed (the mean and
                                                     a frequency offset, below the band)
        w[n]   = sin^2(pi n / N)                     Hann window, n = 0 .. N-1
        X[k]   = sum_n w[n] x_d[n] exp(-2 pi j k n / N)
        S[k]   = 2 |X[k]|^2 / (fs sum_n w[n]^2)      one-sided PSD (s^2/Hz) at f_k = k fs / N
        sigma^2 = sum over f_lo <= f_k <= f_hi of S[k] fs / N

    A sine of amplitude A inside the band gives A / sqrt(2); white noise of variance s^2 gives
    s sqrt(2 (f_hi - f_lo) / fs). The record must be finite, one-dimensional, reach f_hi below
    fs/2 and f_lo at least TD_BINS_BELOW bins up (else ModelError)."""
    x = np.asarray(x, float)
    f_lo, f_hi = band
    if x.ndim != 1 or x.size < 16 or not np.all(np.isfinite(x)):
        raise ModelError("band jitter: the record is not a finite 1-D series of 16 samples or more")
    if not (math.isfinite(fs) and fs > 0 and 0 < f_lo < f_hi):
        raise ModelError(f"band jitter: sample rate {fs!r} or band {band!r} cannot be used")
    n = x.size
    if f_hi > fs / 2:
        raise ModelError(f"band jitter: {f_hi:.3g} Hz is beyond half the sample rate {fs:.3g} Hz")
    if f_lo < TD_BINS_BELOW * fs / n:
        raise ModelError(f"band jitter: a record of {n / fs:.3g} s is too short for {f_lo:.3g} Hz")
    k = np.arange(n)
    x_d = x - np.polyval(np.polyfit(k, x, 1), k)
    w = np.sin(np.pi * k / n) ** 2
    spectrum = np.fft.rfft(w * x_d)
    s = 2 * np.abs(spectrum) ** 2 / (fs * np.sum(w ** 2))
    f = np.arange(spectrum.size) * fs / n
    inside = (f >= f_lo) & (f <= f_hi)
    return math.sqrt(float(np.sum(s[inside])) * fs / n)


def td_record(params, regs=None, *, seed=1, settle=TD_SETTLE, record=TD_RECORD, points=TD_POINTS):
    """The output's time error from the loop's own run: the plant and the logic's twin from TRACK
    at the detector's balance point (DCO at n_div f_ref, the preset codes), noise on from a numpy
    Generator seeded by seed, settle cycles and then record cycles read. Each step read gives the
    DCO's phase at its start theta (after the P step and the DCO's noise) and its frequency f;
    between samples the phase is the plant's, theta + f (t - t0), and the time error at points
    instants of each step (t0 + j T / points) is

        x(t) = t - theta(t) / (n_div f_ref)          (> 0: the output late)

    The detector's own noise joins the clock path's as one white timing error at its inputs, as
    in the linearised loop. Returns (x, fs = points f_ref). ModelError when the lock detector
    sends the logic out of TRACK: a loop that loses lock has no jitter figure."""
    regs = REGISTERS if regs is None else regs
    need(params, *PLANT_KEYS, *NOISE_KEYS, "bbpd_jitter_s")
    f_ref, n_div, offset, path, detector = need(params, "f_ref", "n_div", "bbpd_offset_s",
                                                "clk_path_jitter_s", "bbpd_jitter_s")
    run_params = dict(params, clk_path_jitter_s=math.hypot(path, detector))
    steps = []

    def sample(k, plant, out):
        if k >= settle:
            steps.append((plant.t, plant.t_ref + plant.t_code, plant.theta, plant.freq))

    cycles = settle + record
    trace = simulate(run_params, regs, cycles=cycles, f_dco=n_div * f_ref, **PRESET, start="TRACK",
                     phi0=offset, rng=np.random.default_rng(seed), each_cycle=sample)
    if trace.loss or len(trace.phi) < cycles or any(state != "TRACK" for state in trace.state):
        raise ModelError(f"the time-domain run left TRACK ({trace.loss or 'state'}) after "
                         f"{len(trace.phi)} cycles: no jitter figure for a loop that loses lock")
    t0, t1, theta, freq = (np.array(column) for column in zip(*steps))
    t = np.linspace(t0, t1, points, endpoint=False, axis=1)
    x = t - (theta[:, None] + freq[:, None] * (t - t0[:, None])) / (n_div * f_ref)
    return x.ravel(), points * f_ref


def jitter_td_ps(params, regs=None, *, seed=1, settle=TD_SETTLE, record=TD_RECORD):
    """Integrated output jitter, 10 kHz - 75 MHz (rms ps), from the loop's own time-domain run
    (model; an estimate, its noise from .noise and the impulse sensitivity function): the time
    error of td_record integrated over the band by band_jitter_s, and the output buffer's noise
    (outside the loop) added in power,

        jitter^2 = sigma_run^2 + integral over the band of S_buf(f) df.

    The run draws the reference floor, the DCO's noise (white FM fitted at 1 MHz), the clock
    path's and the detector's jitter, and holds the bang-bang detector's quantisation, the
    sigma-delta's and any limit cycle as the loop makes them; the LDOs' and the bias's noise are
    the linearised estimate's alone. It needs no linearisation: for a loop of either sign it
    says what the loop does, and for a healthy one it checks jitter_ps's linearised figure."""
    x, fs = td_record(params, regs, seed=seed, settle=settle, record=record)
    sigma = band_jitter_s(x, fs)
    f = np.geomspace(*JITTER_BAND, 600)
    buffer = _integrate(f, density_at(params, "buf_jitter_psd", "s2_hz", f))
    return 1e12 * math.sqrt(sigma ** 2 + buffer)


# ---- lock time: the sequence from the preset band, over frequency error and start phase ----

LOCK_ERRORS_HZ = tuple(np.linspace(-10e6, 10e6, 9))
LOCK_PHASES = 16
LOCK_HORIZON = 1500                    # reference cycles (10 us): a run not locked by then fails
PRESET = {"band": 32, "fine": 128, "tail": 16}


def handover_error_lsb(plant, out, frac):
    """The frequency error that the integrator holds after an edge (the logic's outputs out), in
    fine LSB: the DCO at (band, acc / 2^frac, tail), the sigma-delta's mean, against n_div f_ref
    (> 0: fast)."""
    code = out.acc / (1 << frac)
    f = plant.f_dco + (code - plant.fine0) * plant.kfine
    if out.band != plant.band0:
        f += (out.band - plant.band0) * plant.band_step
    if out.tail != plant.tail0:
        f += (out.tail - plant.tail0) * plant.tail_step
    return (f - plant.f_nom) / plant.kfine


_SWEEPS = {}                           # the last lock sweep, by its inputs


def lock_starts(params, regs=None, *, seed=1, errors_hz=LOCK_ERRORS_HZ, phases=LOCK_PHASES,
                horizon=LOCK_HORIZON):
    """Each start of the lock sweep: the DCO off by err at the preset codes (the band search and
    level control done), ACQUIRE with the divider reset, released at phase (j + 1/2)/phases of
    div_release_span_s, SETTLE, STEP_CAL, TRACK, until the lock detector asserts lock. Noise on,
    from numpy Generators seeded by (seed, i, j). Returns {(err, j): (lock time in s or inf,
    hand-over error)}: the hand-over error is handover_error_lsb at TRACK's first edge (nan when
    the start never reaches TRACK)."""
    regs = REGISTERS if regs is None else regs
    need(params, *LOCK_KEYS)
    f_ref, n_div = need(params, "f_ref", "n_div")
    # lock_us, lock_misses and handover_lsb read the same sweep: it is made once for its inputs
    key = json.dumps([params, regs, seed, list(errors_hz), phases, horizon], sort_keys=True,
                     default=lambda o: o.tolist() if hasattr(o, "tolist") else repr(o))
    if key in _SWEEPS:
        return dict(_SWEEPS[key])
    starts = {}
    for i, err in enumerate(errors_hz):
        for j in range(phases):
            rng = np.random.default_rng([seed, i, j])
            handover = []

            def at_track(k, plant, out):
                if out.state == "TRACK" and not handover:
                    handover.append(handover_error_lsb(plant, out, regs["FRAC"]))

            trace = simulate(params, regs, cycles=horizon, f_dco=n_div * f_ref + err, **PRESET,
                             start="ACQUIRE", rng=rng, release_fraction=(j + 0.5) / phases,
                             stop_at_lock=True, each_cycle=at_track)
            starts[(err, j)] = (trace.lock_cycle / f_ref if trace.lock_cycle >= 0 else math.inf,
                                handover[0] if handover else math.nan)
    _SWEEPS.clear()
    _SWEEPS[key] = starts
    return dict(starts)


def lock_sweep(params, regs=None, *, seed=1, errors_hz=LOCK_ERRORS_HZ, phases=LOCK_PHASES,
               horizon=LOCK_HORIZON):
    """Lock time (s) of each start of lock_starts: {(err, j): seconds or inf}."""
    starts = lock_starts(params, regs, seed=seed, errors_hz=errors_hz, phases=phases, horizon=horizon)
    return {key: t for key, (t, _) in starts.items()}


def lock_us(params, regs=None, *, seed=1, errors_hz=LOCK_ERRORS_HZ, phases=LOCK_PHASES):
    """Worst lock time (us) over +-10 MHz of preset error and 16 start phases (model). A start
    that does not lock within the sweep's horizon (LOCK_HORIZON cycles, 10 us), or loses lock on
    the way, counts as the horizon: the figure then says "not locked by 10 us", a lower bound
    (lock_misses counts those starts)."""
    f_ref = need(params, "f_ref")[0]
    times = lock_sweep(params, regs, seed=seed, errors_hz=errors_hz, phases=phases).values()
    return 1e6 * max(min(t, LOCK_HORIZON / f_ref) for t in times)


def lock_misses(params, regs=None, *, seed=1):
    """Starts of the lock sweep that do not lock within its horizon (model)."""
    return sum(1 for t in lock_sweep(params, regs, seed=seed).values() if not math.isfinite(t))


def worst_handover(errors):
    """The largest |hand-over error| (LSB) of a sweep's starts; ModelError when there is none or
    a start has none (it never reached TRACK) or it is not a number."""
    values = np.asarray(list(errors), float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("hand-over: a start without a finite hand-over error (never in TRACK?)")
    return float(np.max(np.abs(values)))


def handover_lsb(params, regs=None, *, seed=1):
    """Worst frequency error (fine LSB) that STEP_CAL hands over to TRACK, over the lock sweep's
    starts (model): the integrator's frequency at TRACK's first edge against n_div f_ref."""
    return worst_handover(e for _, e in lock_starts(params, regs, seed=seed).values())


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
    steps = []              # each step read: its start and end, the DCO's phase and frequency

    def sample(k, plant, out):
        if k >= settle:
            steps.append((plant.t, plant.t_ref + plant.t_code, plant.theta, plant.freq))

    rng = np.random.default_rng(seed)
    trace = simulate(params, regs, cycles=cycles, f_dco=n_div * f_ref, **PRESET, start="TRACK",
                     phi0=offset, rng=rng, ripple=ripple, each_cycle=sample)
    if trace.loss or len(trace.phi) < cycles:
        return math.inf
    # the DCO's time error (Plant.dco_time_error) at DJ_POINTS instants of every step read
    t0, t1, theta, freq = (np.array(column) for column in zip(*steps))
    t = np.linspace(t0, t1, DJ_POINTS, endpoint=False, axis=1)
    plant = trace.plant
    x = t - plant.phase_at(t, theta[:, None], t0[:, None], freq[:, None]) / plant.f_nom + tbuf * ripple.vclk(t)
    t, x = t.ravel(), x.ravel()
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
    window's width is the measured p_window_s (the P unit is half a fine LSB: its step says
    nothing of its width). The fine code's own moves are held a whole reference period and have
    no component at f_ref. Their phases are not known, so the two are added."""
    f_ref, n_div, p_pos, p_neg, window, ripple = need(params, *SPUR_KEYS)
    f0 = n_div * f_ref
    if not 0 < window < 1 / f_ref:
        raise ModelError(f"the P window {window:.3g} s does not fit a reference period")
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
        # the detector's own, the buffer's, the rails' and the bias's noise dashed
        style = "--" if name in RAIL_SOURCES else "-"
        ax.semilogx(pn["offset_hz"], level, style, lw=2.2 if name == "total" else 1.3,
                    color="k" if name == "total" else None, label=f"{name}: {pn['jitter_estimate_ps'][name]:.3f} ps")
    ax.set_xlim(*JITTER_BAND)
    top = max(float(np.max(level)) for level in pn["dbc_hz"].values())
    ax.set_ylim(top - 80, top + 5)
    ax.set_xlabel("offset from 4.8 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Output phase noise by source, rms jitter 10 kHz-75 MHz; bandwidth "
                 f"{pn['bw_hz'] / 1e6:.2f} MHz", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6.5, loc="lower left", ncol=2)
    fig.text(0.01, 0.01, f"loop model estimate from .noise and the ISF (linearised low gear, sigma_in "
             f"{pn['sigma_in_ps']:.2f} ps)\nparameters: {source}", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    return pn
