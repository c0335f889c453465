"""The logic bench's cases: ft_logic (RTL, Icarus) in a closed loop around the loop model's plant.

Each reference cycle the bench reads the logic's outputs after the rising edge, drives the
plant's decisions at that edge (early, swing_hi; the logic captures them on the falling edge),
steps ftpll.model.Plant with the codes, and renders the divider's rising edges of the coming
cycle on div_clk (tb_logic.sv). Noise is on (reference floor, DCO, clock path) from a seeded
generator per case, so every run is the same.

The plant's DCO is a straight line in the codes, F = fc + (band - 32) band_step + (fine - 128)
kfine + (tail - 16) tail_step, with the steps of one corner (typ or fast, from the dco bench's
figures in the datasheet), and its tank swing follows the tail current. The band-walk cases across
the bank's carries take the extracted DCO's own bands instead (tests/cases/dco_bands_CORNER.txt:
every band at fine 0 and 255, from the dco bench's sweep of every band), so that each walk meets
the bank's step across its carry: F = F_table(band, fine) + (tail - 16) tail_step. The plant is made when
the logic first enables the DCO (and again after each restart), with the divider held in reset
until then, as the silicon's divider has no edges before its oscillator runs.

One case (twin_cycle_for_cycle) runs the loop model's twin of the logic (ftpll.model.Logic) in
its own loop beside the RTL's, from the same reset, plant parameters and seed, and fails on the
first cycle where their codes differ: the model's lock figures rest on that twin.

Registers: every case runs on the reset values (the product's, ft_pkg), as the silicon starts.
A case writes a register only as the documented set-up of a test mode: CTRL's search bypass
(band from the pre_band strap) for the cases that start from a known band; restart for a new
start-up.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import RisingEdge, Timer

from ftpll import model
from ftpll.measure import MeasureError
from ftpll.model import Plant, Swing

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from plot_tuning import output_range, read_bands  # noqa: E402  (the band sweep's reader)

T_FS = 6_666_666                 # the bench's reference period in fs (tb_logic.sv)
LEAD_FS = 100_000                # the bench acts 0.1 ns after each rising edge


def package_constants(path=ROOT / "rtl" / "ft_pkg.sv"):
    """State codes, register addresses and defaults as ft_pkg defines them (one place)."""
    text = path.read_text()
    found = {}
    for name, value in re.findall(r"localparam\s+(?:logic\s*\[\d+:0\]|int)\s+(\w+)\s*=\s*([^;]+);", text):
        value = value.strip().replace("_", "")
        m = re.fullmatch(r"\d*'([dhb])([0-9a-fA-F]+)", value)
        if m:
            found[name] = int(m.group(2), {"d": 10, "h": 16, "b": 2}[m.group(1)])
        elif re.fullmatch(r"\d+", value):
            found[name] = int(value)
    needed = ["ST_RESET", "ST_HOLD", "ST_ACQUIRE", "ST_SETTLE", "ST_TRACK", "ST_BIAS_WAIT", "ST_ALC_MID",
              "ST_SEARCH", "ST_ALC_BAND", "ST_STEP_CAL", "ST_CAL_FAIL", "A_CTRL", "A_KP", "A_KI_HIGH", "A_T_ACQ", "A_T_SET",
              "A_STATUS", "A_SBAND", "A_STAIL", "DEF_CTRL", "CAUSE_ABOVE", "CAUSE_BELOW",
              "CAUSE_TAIL_TOP", "CAUSE_TAIL_BOT", "CAUSE_NONE", "GEAR_LOW", "GEAR_HIGH", "WALK_HI", "WALK_LO", "T_BIAS_UNIT",
              "T_LEARN"]
    missing = [n for n in needed if n not in found]
    if missing:
        raise RuntimeError(f"ft_pkg.sv: no value read for {missing}")
    return found


K = package_constants()
# BIAS_WAIT at the reset values (CTRL[7:6] selects T_BIAS_UNIT << select cycles): every case from
# reset first waits this long with the DCO off, and its cycle limits count it
T_BW = K["T_BIAS_UNIT"] << (K["DEF_CTRL"] >> 6)
STATE_NAMES = {K[n]: n[3:] for n in K if n.startswith("ST_")}

# ---- plant parameters: the dco bench's typ and fast figures (datasheet), the detector's offset
# (bbpd bench, typ), the P unit's step for each sign as the model bench measures it at typ and at fast
# on the extracted DCO, noise levels of the plan (reference floor -150 dBc/Hz, clock path 0.15 ps rms) and an
# estimate of the DCO's phase noise (-110 dBc/Hz at 1 MHz). code_delay: the logic's clock to
# output and the code drivers (silicon, not d_cosim's 1 ns); the divider's first edge after its
# release lands between -0.07 and +0.35 ns of the next reference edge (one 2.4 GHz period of
# resampling, at the late end of the +-0.35 ns that the register values tolerate).
PARAMS_TYP = dict(
    f_ref=150e6, n_div=32, kfine_hz=252.6e3, band_step_hz=18.8e6, tail_step_hz=196e3,
    kpush_hz_per_v=8.0e6, p_step_pos_s=-0.0794e-12, p_step_neg_s=0.0774e-12, bbpd_offset_s=0.89e-12,
    bbpd_window_s=0.0, latency_cycles=1, code_delay_s=0.2e-9,
    dco_pn={"offset_hz": [1e4, 1e6, 1e8], "dbc_hz": [-50.0, -110.0, -150.0]},
    ref_floor_dbc_hz=-150.0, clk_path_jitter_s=0.15e-12,
    div_release_phase_s=-0.07e-9, div_release_span_s=1 / 2.4e9)
PARAMS_FAST = dict(PARAMS_TYP, kfine_hz=295.2e3, band_step_hz=18.9e6, tail_step_hz=-1013e3,
                   p_step_pos_s=-0.0862e-12, p_step_neg_s=0.0853e-12)

I0_LSB = 0.5e-3 / 0.1125e-3      # ft_dco's tail DAC: fixed branch over LSB

# The extracted DCO's bands at each corner, for the walks across the bank's carries: the tail step,
# the P unit's steps and the detector's balance point are the model bench's figures on the extracted
# DCO at the same corner (datasheet); the bands and the fine gain are the table's.
BANK_PARAMS = {
    "typ": dict(PARAMS_TYP, tail_step_hz=514e3, p_step_pos_s=-0.07938e-12, p_step_neg_s=0.07735e-12,
                bbpd_offset_s=-0.33e-12),
    "slow": dict(PARAMS_TYP, tail_step_hz=739.1e3, p_step_pos_s=-0.07479e-12, p_step_neg_s=0.07241e-12,
                 bbpd_offset_s=-0.74e-12),
    "fast": dict(PARAMS_TYP, tail_step_hz=-13.21e3, p_step_pos_s=-0.08622e-12, p_step_neg_s=0.0853e-12,
                 bbpd_offset_s=0.06e-12),
}

def bank_table(corner, path=None):
    """{"fine0": [64], "fine255": [64]} (Hz) from tests/cases/dco_bands_CORNER.txt, the dco bench's
    sweep of every band on the extracted DCO at that corner, read as the tuning plot reads it
    (read_bands); MeasureError unless the file is such a sweep, of that corner, extracted."""
    path = Path(path) if path is not None else ROOT / "tests" / "cases" / f"dco_bands_{corner}.txt"
    got, netlist, f0, f255 = read_bands(path)
    if (got, netlist) != (corner, "extracted"):
        raise MeasureError(f"{path}: a sweep of the {netlist} ft_dco at {got}, not the extracted one at {corner}")
    return {"fine0": [float(f) for f in f0], "fine255": [float(f) for f in f255]}


def carries_in_range(table, walk_hi, walk_lo, out_range=None):
    """The carries (lower band b of b -> b + 1, carry length >= 1) that a loop locked in the output
    range (Hz; the specification's, from the limits file, unless given) crosses: the walk up leaves
    band b at fine walk_hi, or the walk down leaves b + 1 at fine walk_lo, inside the range."""
    lo, hi = out_range if out_range is not None else (1e9 * f for f in output_range())
    return [b for b in range(63) if model.carry_len(b) >= 1 and
            (lo <= model.table_hz(table, b, walk_hi) <= hi or lo <= model.table_hz(table, b + 1, walk_lo) <= hi)]


def peak_abs(values):
    """Largest |value| over the finite values (nan while the divider is held); ValueError if none."""
    v = np.asarray(values, float)
    v = v[np.isfinite(v)]
    if v.size == 0:
        raise ValueError("no finite phase in the span")
    return float(np.max(np.abs(v)))


def peak_to_peak(values):
    """Largest minus smallest of the finite values; ValueError if none."""
    v = np.asarray(values, float)
    v = v[np.isfinite(v)]
    if v.size == 0:
        raise ValueError("no finite phase in the span")
    return float(np.max(v) - np.min(v))


def longest_run(bits):
    """Length of the longest run of equal values (0 for none)."""
    best, run, last = 0, 0, None
    for b in bits:
        run = run + 1 if b == last else 1
        last = b
        best = max(best, run)
    return best


def f_target(params):
    return params["n_div"] * params["f_ref"]


class Checks:
    """Collects a case's checks; a failed one is logged and the case fails at its end."""

    def __init__(self, log):
        self.log, self.failed = log, []

    def __call__(self, ok, what):
        if ok:
            self.log.info("ok: %s", what)
        else:
            self.log.error("FAILED: %s", what)
            self.failed.append(what)

    def done(self):
        assert not self.failed, "; ".join(self.failed)


class Loop:
    """The logic and the plant, one reference cycle a call to cycle()."""

    def __init__(self, dut, params, *, fc, seed, tail_trim=16, rel_per_band=-0.004):
        self.dut, self.p = dut, dict(params)
        # DCO frequency at band 32, fine 128, tail 16; with a band table, an offset added to it
        self.fc = fc
        self.rng = np.random.default_rng(seed)
        self.swing = Swing(target_v=0.5, tail_trim=tail_trim, band_trim=32, i0_lsb=I0_LSB,
                           rel_per_band=rel_per_band)
        self.plant = None
        self.k = 0                                      # cycles run
        self.bank = 0
        self.writes = []                                # pending register writes
        self.read_addr = K["A_STATUS"]
        self.log = dut._log
        self.hist = {n: [] for n in ("state", "band", "fine", "tail", "gear", "lock", "phi", "acc",
                                     "rdata", "div_rst", "dco_en", "early")}
        self.dco_was = 0
        self.drift = 0.0
        self.slip_at = {}                               # cycle -> divider cycles gained

    def f_of(self, band, fine, tail):
        p = self.p
        if "band_table_hz" in p:
            return self.fc + model.table_hz(p["band_table_hz"], band, fine) + (tail - 16) * p["tail_step_hz"]
        return (self.fc + (band - 32) * p["band_step_hz"] + (fine - 128) * p["kfine_hz"]
                + (tail - 16) * p["tail_step_hz"])

    async def reset(self, *, hold=0, pre=(32, 128, 16), frac=0, ctrl=None):
        """rst_n low for four cycles with the clock running, then released; a CTRL write (a test
        mode's set-up) queued for the first cycle. frac: the pre_frac strap (sixteenths of an LSB)."""
        d = self.dut
        d.hold.value, d.pre_band.value, d.pre_fine.value, d.pre_tail.value = hold, *pre
        d.pre_frac.value = frac
        d.rst_n.value = 0
        d.reg_we.value = 0
        d.es.value = 0
        if not int(d.ref_run.value):
            d.ref_run.value = 1
        await RisingEdge(d.ref_clk)
        for _ in range(3):
            await RisingEdge(d.ref_clk)
        await Timer(1, "ns")
        d.rst_n.value = 1
        for _ in range(3):                      # the logic's reset synchroniser lets go
            await RisingEdge(d.ref_clk)
        await Timer(LEAD_FS, "fs")
        self.plant, self.dco_was = None, 0
        self.writes = [(K["A_CTRL"], ctrl)] if ctrl is not None else []

    def write(self, addr, data):
        self.writes.append((addr, data))

    def _outs(self):
        o = int(self.dut.outs.value)
        field = lambda lo, n: (o >> lo) & ((1 << n) - 1)   # noqa: E731
        return dict(band=field(41, 6), fine=field(33, 8), pp=field(32, 1), pn=field(31, 1),
                    tail=field(26, 5), win=field(25, 1), dco_en=field(24, 1), div_rst=field(23, 1),
                    state=field(19, 4), gear=field(17, 2), lock=field(16, 1), rdata=field(8, 8),
                    acc=field(0, 8))

    async def cycle(self):
        """One reference cycle, from 0.1 ns after rising edge k to the same point after k + 1."""
        d = self.dut
        o = self._outs()
        # a new DCO start: the plant is made here, its divider held until ACQUIRE or released now
        if o["dco_en"] and not self.dco_was:
            b, f, t = o["band"], o["fine"], o["tail"]
            self.plant = Plant(self.p, f_dco=self.f_of(b, f, t), band=b, fine=f, tail=t, phi0=None,
                               rng=self.rng, swing=self.swing)
            self.plant.drift_hz_per_s = 0.0
        self.dco_was = o["dco_en"]
        for name in self.hist:
            if name == "phi":
                self.hist[name].append(self.plant.phi if self.plant is not None else math.nan)
            elif name == "early":
                self.hist[name].append(self.plant.early if self.plant is not None else 0)
            else:
                self.hist[name].append(o[name])
        # register bus: one write a cycle, else the read address
        if self.writes:
            a, v = self.writes.pop(0)
            d.reg_addr.value, d.reg_wdata.value, d.reg_we.value = a, v, 1
        else:
            d.reg_addr.value, d.reg_we.value = self.read_addr, 0
        # the decisions at this edge, and the plant's cycle with the codes after it
        dn, d0, d1 = 0, 0, 0
        if self.plant is None:
            d.es.value = 0
        else:
            pl = self.plant
            d.es.value = (pl.early << 1) | pl.swing_hi
            if self.k in self.slip_at:
                pl.slip(self.slip_at[self.k])
            t_k = pl.t_ref
            cyc = pl.step(o["band"], o["fine"], o["tail"], o["pp"], o["pn"], o["win"], o["dco_en"],
                          o["div_rst"])
            scale = T_FS / (cyc.t_ref - t_k)            # fs of the bench a second of the plant
            fs = [round((t - t_k) * scale) - LEAD_FS for t in cyc.div_edges]
            if len(fs) > 2 or any(x <= 0 for x in fs):
                raise RuntimeError(f"cycle {self.k}: divider edges {fs} fs cannot be drawn")
            dn = len(fs)
            d0, d1 = (fs + [0, 0])[:2]
        d.div.value = (self.bank << 66) | (dn << 64) | (d1 << 32) | d0
        self.bank ^= 1
        self.k += 1
        await Timer(T_FS, "fs")

    async def run(self, n, until=None):
        """Up to n cycles; stops early when until(self) is true after a cycle. Returns the
        cycles run."""
        for i in range(n):
            await self.cycle()
            if until is not None and until(self):
                return i + 1
        return n

    # -- reading the history --
    def now(self, name):
        return self.hist[name][-1]

    def first(self, name, value, since=0):
        """First cycle index >= since at which hist[name] == value (-1 if none)."""
        h = self.hist[name]
        for i in range(since, len(h)):
            if h[i] == value:
                return i
        return -1

    def states_seen(self, since=0):
        seen = []
        for s in self.hist["state"][since:]:
            if not seen or seen[-1] != s:
                seen.append(s)
        return [STATE_NAMES.get(s, str(s)) for s in seen]

    def phi_pp(self, a, b):
        return peak_to_peak(self.hist["phi"][a:b])

    def phi_max(self, a, b):
        return peak_abs(self.hist["phi"][a:b])

    async def read_reg(self, addr):
        """The register's value, read over one cycle (the plant keeps running)."""
        self.read_addr = addr
        await self.cycle()
        await self.cycle()
        value = self.hist["rdata"][-1]
        self.read_addr = K["A_STATUS"]
        return value

    async def to_lock(self, n):
        return await self.run(n, until=lambda lp: lp.now("lock") == 1)

    def set_drift(self, hz_per_s):
        """A linear drift of the DCO's frequency from now (the plant's drift term is rate times
        its absolute time: the offset it would add at once is taken back from f_dco)."""
        pl = self.plant
        t_now = pl.t_ref + pl.t_code
        pl.f_dco -= (hz_per_s - pl.drift_hz_per_s) * t_now
        pl.drift_hz_per_s = hz_per_s


def centred(params, band, share):
    """fc (the DCO at band 32, fine 128, tail 16) such that the target lies `share` of a band
    step above band `band`'s centre (fine 128)."""
    return f_target(params) - (band - 32 + share) * params["band_step_hz"]


async def lock_from_cold(lp, checks, what, n=T_BW + 12000):
    """Reset, start-up to lock; returns the cycle of the last ACQUIRE entry and of lock."""
    await lp.reset()
    await lp.to_lock(n)
    st = lp.hist["state"]
    acq = max((i for i in range(1, len(st)) if st[i] == K["ST_ACQUIRE"] and st[i - 1] != K["ST_ACQUIRE"]),
              default=-1)
    lk = lp.first("lock", 1)
    checks(lk > 0, f"{what}: lock (states {' '.join(lp.states_seen())})")
    return acq, lk


def report(lp, name, **figures):
    """Log the case's figures and leave its trace, a row a cycle, in build/logic/cocotb/NAME.csv."""
    lp.log.info("figures %s: %s", name, ", ".join(f"{k} = {v}" for k, v in figures.items()))
    names = ["state", "band", "fine", "tail", "gear", "lock", "acc", "div_rst", "dco_en", "early"]
    rows = ["cycle,phi_ps," + ",".join(names)]
    for i in range(len(lp.hist["state"])):
        phi = lp.hist["phi"][i]
        rows.append(f"{i},{phi * 1e12:.3f}," + ",".join(str(lp.hist[n][i]) for n in names))
    out = ROOT / "build" / "logic" / "cocotb" / f"{name}.csv"
    out.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------------------------
@cocotb.test()
async def cold_start_lock(dut):
    """Cold start: BIAS_WAIT, ALC_MID, search, ALC_BAND, ACQUIRE, SETTLE, STEP_CAL, TRACK, lock;
    the target 0.2 band steps above band 41's centre (band 42 is 3.2 counts high: the search's
    threshold of 2 counts, with a count's own +-1, can't keep it)."""
    ch = Checks(dut._log)
    lp = Loop(dut, PARAMS_TYP, fc=centred(PARAMS_TYP, 41, 0.2), seed=1)
    acq, lk = await lock_from_cold(lp, ch, "cold start")
    order = ["BIAS_WAIT", "ALC_MID", "SEARCH", "ALC_BAND", "ACQUIRE", "SETTLE", "STEP_CAL", "TRACK"]
    ch(lp.states_seen() == order, f"state order {lp.states_seen()}")
    ch(lp.now("band") == 41, f"band {lp.now('band')}, expected 41")
    ch(80 <= lp.now("acc") <= 176, f"integrator {lp.now('acc')} in the fine range's middle")
    sband = await lp.read_reg(K["A_SBAND"])
    stail = await lp.read_reg(K["A_STAIL"])
    stail = stail - 256 if stail > 127 else stail
    true_b = PARAMS_TYP["band_step_hz"] / PARAMS_TYP["kfine_hz"]
    true_t = 16 * PARAMS_TYP["tail_step_hz"] / PARAMS_TYP["kfine_hz"]
    ch(abs(sband - true_b) <= 2, f"measured band step {sband} LSB, plant {true_b:.1f}")
    ch(abs(stail - true_t) <= 6, f"measured tail step {stail}/16 LSB, plant {true_t:.1f}")
    await lp.run(300)
    pp = lp.phi_pp(len(lp.hist["phi"]) - 200, len(lp.hist["phi"]))
    ch(pp < 12e-12, f"phase pp over 200 cycles in lock {pp * 1e12:.2f} ps")
    ch(lp.now("lock") == 1 and lp.now("state") == K["ST_TRACK"], "still locked")
    report(lp, "cold_start_lock", lock_us_from_acquire=f"{(lk - acq) / 150:.2f}",
           lock_us_from_reset=f"{lk / 150:.2f}", sband_lsb=sband, stail_16th=stail,
           phase_pp_ps=f"{pp * 1e12:.2f}")
    ch.done()


@cocotb.test()
async def cal_fail_out_of_bands(dut):
    """Target above every band (band 63 at fine 128 is 40 MHz low): CAL_FAIL, cause 'above'."""
    ch = Checks(dut._log)
    lp = Loop(dut, PARAMS_TYP, fc=f_target(PARAMS_TYP) - 40e6 - 31 * PARAMS_TYP["band_step_hz"], seed=2)
    await lp.reset()
    await lp.run(T_BW + 9500, until=lambda l: l.now("state") == K["ST_CAL_FAIL"])
    status = await lp.read_reg(K["A_STATUS"])
    ch(lp.now("state") == K["ST_CAL_FAIL"], f"state {STATE_NAMES.get(lp.now('state'))}")
    ch(status >> 5 == K["CAUSE_ABOVE"] and status & 15 == K["ST_CAL_FAIL"],
       f"STATUS {status:02x}: cause {status >> 5}, expected {K['CAUSE_ABOVE']}")
    ch(lp.now("band") == 63, f"band {lp.now('band')}")
    report(lp, "cal_fail_out_of_bands", status=f"{status:02x}", cycles=lp.k)
    ch.done()


@cocotb.test()
async def cal_fail_tail_rail(dut):
    """Swing short of its window even at tail code 31 (a tank that needs code 40): CAL_FAIL
    during the trim at mid band, cause 'tail at the top'."""
    ch = Checks(dut._log)
    lp = Loop(dut, PARAMS_TYP, fc=centred(PARAMS_TYP, 32, 0.0), seed=3, tail_trim=40)
    await lp.reset()
    await lp.run(T_BW + 2000, until=lambda l: l.now("state") == K["ST_CAL_FAIL"])
    status = await lp.read_reg(K["A_STATUS"])
    ch(lp.now("state") == K["ST_CAL_FAIL"], f"state {STATE_NAMES.get(lp.now('state'))}")
    ch(status >> 5 == K["CAUSE_TAIL_TOP"], f"STATUS {status:02x}: cause {status >> 5}, expected {K['CAUSE_TAIL_TOP']}")
    ch(lp.now("tail") == 31, f"tail {lp.now('tail')}")
    ch("SEARCH" not in lp.states_seen(), f"no search after the failed trim: {lp.states_seen()}")
    report(lp, "cal_fail_tail_rail", status=f"{status:02x}", cycles=lp.k)
    ch.done()


@cocotb.test()
async def ref_clock_withheld(dut):
    """rst_n released with ref_clk withheld (the receiver's bias and LDO B not up): the logic
    waits in reset with the DCO off and starts, to lock, when the clock starts."""
    ch = Checks(dut._log)
    lp = Loop(dut, PARAMS_TYP, fc=centred(PARAMS_TYP, 25, -0.2), seed=4)
    d = dut
    d.ref_run.value = 0
    d.rst_n.value = 0
    await Timer(20, "ns")
    d.rst_n.value = 1
    await Timer(2, "us")
    o = lp._outs()
    ch(o["dco_en"] == 0 and o["state"] == K["ST_RESET"] and o["div_rst"] == 0,
       f"clock withheld: dco_en {o['dco_en']} state {o['state']}")
    d.ref_run.value = 1
    await RisingEdge(d.ref_clk)
    await Timer(LEAD_FS, "fs")
    await lp.to_lock(T_BW + 12000)
    ch(lp.first("lock", 1) > 0, f"lock after the clock starts (states {' '.join(lp.states_seen())})")
    ch(lp.now("band") == 25, f"band {lp.now('band')}, expected 25")
    report(lp, "ref_clock_withheld", lock_us_after_clock=f"{lp.first('lock', 1) / 150:.2f}")
    ch.done()


async def count_error(dut, n, share, seed):
    """Each of the search's counts one edge off (n = +1 or -1), with the target `share` band
    steps from band 30's centre. +1 with the target 0.1 above: a count one high can reject band 30
    and end the search a band low, where the settled integrator lies in the outer quarter and the
    check steps the band back. -1 with the target 0.2 below: a count one low keeps band 30 where
    an exact count could reject it. Either way the loop must lock in band 30."""
    ch = Checks(dut._log)
    lp = Loop(dut, PARAMS_TYP, fc=centred(PARAMS_TYP, 30, share), seed=seed)
    await lp.reset()
    # a slip in the middle of every count (the counts start 18 cycles after each band change)
    await lp.run(T_BW + 400, until=lambda l: l.now("state") == K["ST_SEARCH"])
    s0 = lp.k
    for j in range(7):
        lp.slip_at[s0 + 2 + j * 1042 + 500] = n
    await lp.run(8000, until=lambda l: l.now("state") == K["ST_ALC_BAND"])
    found = lp.now("band")
    await lp.to_lock(4000)
    ch(lp.first("lock", 1) > 0, f"count {n:+d}: lock (states {' '.join(lp.states_seen())})")
    ch(lp.now("band") == 30, f"count {n:+d}: search gave band {found}, locked in band {lp.now('band')}, expected 30")
    ch(64 <= lp.now("acc") <= 191, f"count {n:+d}: integrator {lp.now('acc')} in the middle half")
    report(lp, f"count_error_{'plus' if n > 0 else 'minus'}", search_band=found, final_band=lp.now("band"),
           acquisitions=lp.states_seen().count("ACQUIRE"))
    return ch


@cocotb.test()
async def count_error_plus(dut):
    """+1 count error in every count of the search."""
    (await count_error(dut, +1, 0.1, 5)).done()


@cocotb.test()
async def count_error_minus(dut):
    """-1 count error in every count of the search."""
    (await count_error(dut, -1, -0.2, 6)).done()


@cocotb.test()
async def settled_check_reacquires(dut):
    """The DCO runs one band step fast while the search counts (a tank that moved between the
    search and the acquisition): the search ends a band low, the settled integrator lies in the
    outer quarter, and the check steps the band up and re-acquires; lock in the right band."""
    ch = Checks(dut._log)
    lp = Loop(dut, PARAMS_TYP, fc=centred(PARAMS_TYP, 34, 0.1), seed=13)
    await lp.reset()
    await lp.run(T_BW + 400, until=lambda l: l.plant is not None)
    lp.plant.f_dco += PARAMS_TYP["band_step_hz"]
    await lp.run(8000, until=lambda l: l.now("state") == K["ST_ALC_BAND"])
    found = lp.now("band")
    lp.plant.f_dco -= PARAMS_TYP["band_step_hz"]
    await lp.to_lock(4000)
    ch(found == 33, f"search gave band {found}, expected 33 (one low)")
    ch(lp.states_seen().count("ACQUIRE") == 2, f"one re-acquisition: {' '.join(lp.states_seen())}")
    ch(lp.now("lock") == 1 and lp.now("band") == 34, f"lock in band {lp.now('band')}, expected 34")
    ch(64 <= lp.now("acc") <= 191, f"integrator {lp.now('acc')} in the middle half")
    report(lp, "settled_check", search_band=found, final_band=lp.now("band"))
    ch.done()


async def preset_lock(dut, params, *, band, share, seed, tail_trim=16):
    """Start-up with the search bypassed (CTRL[0], band from the pre_band strap): ALC_BAND,
    ACQUIRE, SETTLE, STEP_CAL, TRACK, to lock."""
    lp = Loop(dut, params, fc=centred(params, band, share), seed=seed, tail_trim=tail_trim)
    await lp.reset(pre=(band, 128, 16), ctrl=K["DEF_CTRL"] | 1)
    await lp.to_lock(T_BW + 3000)
    return lp


@cocotb.test()
async def step_200k_no_false_loss(dut):
    """A 200 kHz step of the DCO in TRACK: no loss of lock. The low gear's integral would take
    about 100 cycles to follow it; the run of equal signs that it causes starts a spell of medium
    gear, which takes the step up and ends the run before it outlasts the spell."""
    ch = Checks(dut._log)
    lp = await preset_lock(dut, PARAMS_TYP, band=36, share=0.2, seed=7)
    ch(lp.now("lock") == 1, f"locked before the step (states {' '.join(lp.states_seen())})")
    await lp.run(200)
    k0 = lp.k
    lp.plant.f_dco += 200e3
    await lp.run(1500)
    ch(min(lp.hist["lock"][k0:]) == 1 and lp.states_seen(k0) == ["TRACK"],
       f"lock held through the step: states {lp.states_seen(k0)}")
    peak = lp.phi_max(k0, lp.k)
    run = longest_run(lp.hist["early"][k0:])
    spells = sum(1 for a, b in zip(lp.hist["gear"][k0:], lp.hist["gear"][k0 + 1:])
                 if a == K["GEAR_LOW"] and b != K["GEAR_LOW"])
    ch(spells >= 1, f"the run started a spell of medium gear ({spells}; longest run {run})")
    report(lp, "step_200k", peak_phase_ps=f"{peak * 1e12:.2f}", longest_run=run, spells=spells)
    ch.done()


@cocotb.test()
async def ref_jump_3pct(dut):
    """The reference 3% higher in TRACK: loss (the divider slips), a new search, lock at the new
    frequency."""
    ch = Checks(dut._log)
    lp = await preset_lock(dut, PARAMS_TYP, band=30, share=0.0, seed=8)
    ch(lp.now("lock") == 1, "locked before the jump")
    await lp.run(100)
    k0 = lp.k
    lp.plant.f_ref *= 1.03
    await lp.run(400, until=lambda l: l.now("state") == K["ST_SEARCH"])
    k_loss = lp.k
    ch(lp.now("state") == K["ST_SEARCH"], f"search after the jump (states {lp.states_seen(k0)})")
    await lp.run(12000, until=lambda l: l.now("lock") == 1)
    expect = 30 + 0.03 * f_target(PARAMS_TYP) / PARAMS_TYP["band_step_hz"]
    ch(lp.now("lock") == 1, f"lock again (states {' '.join(lp.states_seen(k0))})")
    ch(abs(lp.now("band") - expect) <= 1.5, f"new band {lp.now('band')}, about {expect:.1f}")
    report(lp, "ref_jump_3pct", cycles_to_loss=k_loss - k0, relock_us=f"{(lp.k - k_loss) / 150:.1f}",
           new_band=lp.now("band"))
    ch.done()


@cocotb.test()
async def cycle_slip(dut):
    """One cycle slip of the divider in TRACK: loss at the window's end and a new search, then
    lock again."""
    ch = Checks(dut._log)
    lp = await preset_lock(dut, PARAMS_TYP, band=33, share=-0.1, seed=9)
    ch(lp.now("lock") == 1, "locked before the slip")
    await lp.run(100)
    k0 = lp.k
    lp.slip_at[k0 + 5] = 1
    await lp.run(200, until=lambda l: l.now("state") == K["ST_SEARCH"])
    ch(lp.now("state") == K["ST_SEARCH"] and lp.k - k0 <= 5 + 64 + 3,
       f"search {lp.k - k0} cycles after a slip (within one window): states {lp.states_seen(k0)}")
    await lp.run(12000, until=lambda l: l.now("lock") == 1)
    ch(lp.now("lock") == 1 and lp.now("band") == 33, f"lock again in band {lp.now('band')}")
    report(lp, "cycle_slip", cycles_to_loss=lp.first("state", K["ST_SEARCH"], k0) - k0)
    ch.done()


@cocotb.test()
async def alc_step_track_fast(dut):
    """Fast corner's steps (tail step -1013 kHz, 3.4 LSB the other way from the nominal): the
    swing falls 10% in TRACK, level control steps the tail up, and the integrator takes the step
    that STEP_CAL measured in the same cycle; lock holds."""
    ch = Checks(dut._log)
    lp = await preset_lock(dut, PARAMS_FAST, band=35, share=0.1, seed=10)
    ch(lp.now("lock") == 1, f"locked before the step (states {' '.join(lp.states_seen())})")
    await lp.run(200)
    k0, t0 = lp.k, lp.now("tail")
    lp.swing.tail_trim += 2.5
    await lp.run(1200)
    t1 = max(lp.hist["tail"][k0:])
    ch(t1 >= t0 + 1, f"tail stepped {t0} -> {t1}")
    ch(min(lp.hist["lock"][k0:]) == 1 and lp.states_seen(k0) == ["TRACK"],
       f"lock held through the tail steps: states {lp.states_seen(k0)}")
    peak = lp.phi_max(k0, lp.k)
    ch(peak < 30e-12, f"peak phase error {peak * 1e12:.1f} ps after the tail steps")
    report(lp, "alc_step_track_fast", tail_from=t0, tail_to=t1, peak_phase_ps=f"{peak * 1e12:.2f}")
    ch.done()


@cocotb.test()
async def band_walk_track_fast(dut):
    """Fast corner's steps (band step 18.9 MHz = 64 LSB against the nominal 74): the DCO drifts
    down 0.15 MHz/us in TRACK until the integrator passes 217; the band walks up with the measured
    step taken off the integrator in the same cycle; lock holds. The target starts
    0.85 band steps above the band's centre (fine code about 182) to keep the run short."""
    ch = Checks(dut._log)
    lp = await preset_lock(dut, PARAMS_FAST, band=35, share=0.85, seed=11)
    ch(lp.now("lock") == 1, f"locked before the drift (states {' '.join(lp.states_seen())})")
    await lp.run(100)
    k0, b0 = lp.k, lp.now("band")
    lp.set_drift(-0.15e6 / 1e-6)
    await lp.run(15000, until=lambda l: l.now("band") != b0)
    kw = lp.k
    lp.set_drift(0.0)
    await lp.run(1000)
    ch(lp.now("band") == b0 + 1, f"band {b0} -> {lp.now('band')}")
    ch(min(lp.hist["lock"][k0:]) == 1 and lp.states_seen(k0) == ["TRACK"],
       f"lock held through the walk: states {lp.states_seen(k0)}")
    peak = lp.phi_max(kw - 10, lp.k)
    ch(peak < 30e-12, f"peak phase error {peak * 1e12:.1f} ps after the walk")
    report(lp, "band_walk_track_fast", walk_after_us=f"{(kw - k0) / 150:.1f}", peak_phase_ps=f"{peak * 1e12:.2f}")
    ch.done()


@cocotb.test()
async def drift_ramp_temperature(dut):
    """A -40 to 125 C ramp of the tank (-60 ppm/K: -47.5 MHz, two and a half band steps), pressed
    into 600 us: 0.08 MHz/us, about half the low gear's slew (0.15 MHz/us at typ with 1/256 LSB a
    cycle); band walks hold lock throughout, the low gear between them."""
    ch = Checks(dut._log)
    lp = await preset_lock(dut, PARAMS_TYP, band=28, share=-0.1, seed=12)
    ch(lp.now("lock") == 1, f"locked at -40 C (states {' '.join(lp.states_seen())})")
    k0, b0 = lp.k, lp.now("band")
    span = -60e-6 * 165 * f_target(PARAMS_TYP)
    lp.set_drift(span / 600e-6)
    await lp.run(90000)
    lp.set_drift(0.0)
    await lp.run(500)
    walks = lp.now("band") - b0
    ch(walks >= 2, f"band {b0} -> {lp.now('band')}: {walks} walks")
    ch(min(lp.hist["lock"][k0:]) == 1 and lp.states_seen(k0) == ["TRACK"],
       f"lock held through the ramp: states {lp.states_seen(k0)}")
    peak = lp.phi_max(k0, lp.k)
    ch(peak < 30e-12, f"peak phase error {peak * 1e12:.1f} ps over the ramp")
    gears = lp.hist["gear"][k0:]
    low = sum(1 for g in gears if g == K["GEAR_LOW"]) / len(gears)
    ch(low > 0.8, f"low gear {100 * low:.0f}% of the ramp (spells of medium gear the rest)")
    report(lp, "drift_ramp", walks=walks, peak_phase_ps=f"{peak * 1e12:.2f}", low_gear_pct=f"{100 * low:.1f}")
    ch.done()


# ------------------------------------------------------------------------------------------------
TWIN_FIELDS = ("band", "fine", "tail", "pp", "pn", "win", "dco_en", "div_rst", "gear", "state", "lock")


def twin_of(lp, params, seed, logic):
    """The model's closed loop beside the RTL's: the logic's twin on a plant with the RTL loop's
    parameters, seed, tank and swing, so that the two see the same tank from the same start."""
    rng = np.random.default_rng(seed)
    swing = Swing(**vars(lp.swing))
    return model.ClosedLoop(
        logic, make_plant=lambda o: Plant(params, f_dco=lp.f_of(o.band, o.fine, o.tail), band=o.band,
                                          fine=o.fine, tail=o.tail, phi0=None, rng=rng, swing=swing))


@cocotb.test()
async def twin_cycle_for_cycle(dut):
    """The RTL and the loop model's twin of it (ftpll.model.Logic) side by side from reset, each
    closing its own loop around its own plant (the same parameters, seed and start): cold start
    through the trim, the search, ACQUIRE, SETTLE, STEP_CAL and TRACK to lock, then a drift of
    the tank at three times the low gear's slew (1 MHz/us), taken up by spells of medium gear that
    runs of equal signs start, until the band walks, and the spell after the walk. Their codes (band, fine, tail,
    pp, pn, win, dco_en, div_rst, gear, state, lock) are compared after every rising edge; the
    first difference fails the case. This keeps the model's lock time the RTL's."""
    ch = Checks(dut._log)
    params, seed, share, drift = PARAMS_TYP, 21, 0.2, -1e6 / 1e-6
    lp = Loop(dut, params, fc=centred(params, 38, share), seed=seed)
    twin = twin_of(lp, params, seed, model.Logic(model.REGISTERS, band=32, fine=128, tail=16, start="RESET"))
    codes = {v: k for k, v in model.STATES.items()}
    first_diff = []

    def compare():
        rtl = lp._outs()
        mine = twin.step()
        theirs = dict(vars(mine), state=model.STATES[mine.state])
        wrong = [f"{n} rtl {rtl[n]} model {theirs[n]}" for n in TWIN_FIELDS if rtl[n] != theirs[n]]
        if wrong and not first_diff:
            first_diff.append(f"cycle {lp.k} ({codes.get(rtl['state'], rtl['state'])}): " + ", ".join(wrong))
        return not wrong

    async def both(n, until=None):
        for _ in range(n):
            same = compare()
            await lp.cycle()
            if not same or (until is not None and until()):
                return

    await lp.reset()
    await both(T_BW + 12000, until=lambda: lp.now("lock") == 1)
    ch(not first_diff, "model and RTL equal to lock: " + (first_diff[0] if first_diff else "all cycles"))
    locked = lp.first("lock", 1)
    ch(locked > 0, f"lock (states {' '.join(lp.states_seen())})")
    ch(lp.states_seen()[:8] == ["BIAS_WAIT", "ALC_MID", "SEARCH", "ALC_BAND", "ACQUIRE", "SETTLE",
                                "STEP_CAL", "TRACK"], f"state order {lp.states_seen()}")
    if not first_diff and locked > 0:
        k0, b0 = lp.k, lp.now("band")
        for plant in (lp.plant, twin.plant):           # the same drift on both tanks
            t_now = plant.t_ref + plant.t_code
            plant.f_dco -= drift * t_now
            plant.drift_hz_per_s = drift
        await both(4000, until=lambda: lp.now("band") != b0)
        ch(lp.now("band") == b0 + 1, f"band walked {b0} -> {lp.now('band')}")
        await both(200)
        ch(not first_diff, "model and RTL equal through the walk: " + (first_diff[0] if first_diff else "all cycles"))
    report(lp, "twin_cycle_for_cycle", cycles_compared=lp.k, lock_cycle=locked,
           first_difference=first_diff[0] if first_diff else "none")
    ch.done()


@cocotb.test()
async def twin_odd_band_late_release(dut):
    """The side-by-side comparison from reset to lock on the paths the first case leaves out:
    fast's steps, the target 0.2 band steps above band 23's centre (an odd band: STEP_CAL's trial
    flips bit 0 down to 22), and the divider's first edge after its release 0.6-1.0 ns late (as
    the release runs found it with d_cosim's clock to output), so that ACQUIRE's pull-in runs some
    thirty cycles before the integrator is put back. Every cycle's codes compared; the first
    difference fails the case."""
    ch = Checks(dut._log)
    params, seed, band = dict(PARAMS_FAST, div_release_phase_s=0.6e-9), 23, 23
    lp = Loop(dut, params, fc=centred(params, band, 0.2), seed=seed)
    twin = twin_of(lp, params, seed, model.Logic(model.REGISTERS, band=32, fine=128, tail=16, start="RESET"))
    first_diff = []
    await lp.reset()
    for _ in range(T_BW + 12000):
        rtl = lp._outs()
        mine = twin.step()
        theirs = dict(vars(mine), state=model.STATES[mine.state])
        wrong = [f"{n} rtl {rtl[n]} model {theirs[n]}" for n in TWIN_FIELDS if rtl[n] != theirs[n]]
        await lp.cycle()
        if wrong:
            first_diff.append(f"cycle {lp.k}: " + ", ".join(wrong))
            break
        if lp.now("lock") == 1:
            break
    ch(not first_diff, "model and RTL equal to lock: " + (first_diff[0] if first_diff else "all cycles"))
    cal = [b for b, s in zip(lp.hist["band"], lp.hist["state"]) if s == K["ST_STEP_CAL"]]
    ch(sorted(set(cal)) == [band - 1, band], f"STEP_CAL's bands {sorted(set(cal))}, expected {band - 1} and {band}")
    ch(lp.now("lock") == 1, f"lock (states {' '.join(lp.states_seen())})")
    report(lp, "twin_odd_band_late_release", cycles_compared=lp.k, lock_cycle=lp.first("lock", 1),
           first_difference=first_diff[0] if first_diff else "none")
    ch.done()


@cocotb.test()
async def twin_hold_path(dut):
    """The same side-by-side comparison on the HOLD path that the transistor loop bench uses: reset
    with hold strapped and the presets of a band whose fine code 150 and a fraction of 9/16 hold
    the target (pre_frac, as the in-lock run's presets), 20 cycles of HOLD, hold released:
    ACQUIRE without a divider reset, SETTLE, TRACK from SETTLE's own average, to lock; every
    cycle's codes compared, the first difference a failure."""
    ch = Checks(dut._log)
    params, seed, pre, frac = PARAMS_TYP, 22, (36, 150, 16), 9
    fc = centred(params, pre[0], (pre[1] + frac / 16 - 128) * params["kfine_hz"] / params["band_step_hz"])
    lp = Loop(dut, params, fc=fc, seed=seed)
    twin = twin_of(lp, params, seed, model.Logic(model.REGISTERS, band=pre[0], fine=pre[1], tail=pre[2],
                                                 frac=frac, start="RESET", hold=1))
    first_diff = []

    async def step():
        rtl = lp._outs()
        mine = twin.step()
        theirs = dict(vars(mine), state=model.STATES[mine.state])
        wrong = [f"{n} rtl {rtl[n]} model {theirs[n]}" for n in TWIN_FIELDS if rtl[n] != theirs[n]]
        if wrong and not first_diff:
            first_diff.append(f"cycle {lp.k}: " + ", ".join(wrong))
        await lp.cycle()

    await lp.reset(hold=1, pre=pre, frac=frac)
    for _ in range(20):
        await step()
    dut.hold.value = 0                  # the RTL takes it at the next edge but one, the twin then
    await step()
    twin.logic.hold = 0
    for _ in range(600):
        await step()
        if first_diff or lp.now("lock") == 1:
            break
    ch(not first_diff, "model and RTL equal on the HOLD path: " + (first_diff[0] if first_diff else "all cycles"))
    ch(lp.now("lock") == 1 and lp.states_seen() == ["HOLD", "ACQUIRE", "SETTLE", "TRACK"],
       f"lock from HOLD (states {' '.join(lp.states_seen())})")
    report(lp, "twin_hold_path", cycles_compared=lp.k, lock_cycle=lp.first("lock", 1),
           first_difference=first_diff[0] if first_diff else "none")
    ch.done()


# ------------------------------------------------------------------------------------------------
# Band walks across the bank's carries, on the extracted DCO's own bands. After lock the tank
# drifts (temperature) until the integrator passes WALK_HI (or WALK_LO) and the band walks; the
# drift then stops and the loop must hold lock in TRACK. A walk across a carry moves the
# integrator by the step of that carry, which the bank gives as the difference of several
# capacitors and their switches, not the lowest bit's step.
# CTRL for these: the reset value with the search bypassed (band from pre_band) and the shortest
# bias wait (a supply that was up before reset), 0x1D.
CTRL_BANK = (K["DEF_CTRL"] & 0x3F) | 1
HOLD_CYCLES = 1200               # cycles in lock after a walk (the spell and some windows after)
# Peak phase error after a walk: the first across a carry, whose step is a guess until its spell
# has measured it, and one across a measured carry (as the linear plant's walk cases).
FIRST_MAX, MEASURED_MAX = 150e-12, 30e-12


def bank_params(corner, band, fine):
    """The corner's plant on its band table, with the reference set so that the target (32 f_ref)
    lies at (band, fine) of the table."""
    table = bank_table(corner)
    f = model.table_hz(table, band, fine)
    lo, hi = table["fine0"], table["fine255"]
    params = dict(BANK_PARAMS[corner], band_table_hz=table, f_ref=f / 32,
                  kfine_hz=(hi[band] - lo[band]) / 255, band_step_hz=lo[band + 1] - lo[band])
    return params


async def walk_once(lp, rate_hz_per_s, limit):
    """Drift the tank at rate until the band changes (at most limit cycles), then stop the drift
    and hold HOLD_CYCLES. Returns (band before, band after, walk cycle)."""
    b0 = lp.now("band")
    lp.set_drift(rate_hz_per_s)
    await lp.run(limit, until=lambda l: l.now("band") != b0)
    kw = lp.k
    lp.set_drift(0.0)
    await lp.run(HOLD_CYCLES)
    return b0, lp.hist["band"][kw - 1], kw


def judge_walk(lp, ch, what, k0, b0, b1, expect, kw, peak_max):
    """Lock and TRACK held from k0, the band stepped as expected, the peak phase error from just
    before the walk; returns the peak (ps)."""
    ch(b1 == expect, f"{what}: band {b0} -> {b1}, expected {expect}")
    ch(min(lp.hist["lock"][k0:]) == 1 and lp.states_seen(k0) == ["TRACK"],
       f"{what}: lock held through the walk (states {' '.join(lp.states_seen(k0))})")
    peak = lp.phi_max(kw - 10, lp.k)
    ch(peak < peak_max, f"{what}: peak phase error {peak * 1e12:.1f} ps after the walk (< {peak_max * 1e12:.0f})")
    return peak * 1e12


async def carry_walks(dut, corner, b, seed, rate=-2e6 / 1e-6):
    """Carry b -> b + 1 at the corner: a walk up from band b across it (the first since lock), then
    back down across it (its step measured by the first); and from a new lock in band b + 1, the
    first walk down across it. The target sits at fine 150 of band b (or 106 of b + 1)."""
    ch = Checks(dut._log)
    figs = {}
    # up: lock in b, the tank drifting down (the fine code rises past WALK_HI)
    params = bank_params(corner, b, 150)
    lp = Loop(dut, params, fc=0.0, seed=seed)
    await lp.reset(pre=(b, 128, 16), ctrl=CTRL_BANK)
    await lp.to_lock(T_BW + 3000)
    ch(lp.now("lock") == 1 and lp.now("band") == b, f"{corner} {b}: lock in band {lp.now('band')} "
       f"(states {' '.join(lp.states_seen())})")
    if lp.now("lock") == 1:
        await lp.run(100)
        k0 = lp.k
        b0, b1, kw = await walk_once(lp, rate, 20000)
        figs["up_ps"] = judge_walk(lp, ch, f"{corner} {b} -> {b + 1} first", k0, b0, b1, b + 1, kw, FIRST_MAX)
        if lp.now("state") == K["ST_TRACK"] and lp.now("band") == b + 1:   # (else nothing to walk back)
            k0 = lp.k
            b0, b1, kw = await walk_once(lp, -rate, 30000)
            figs["back_ps"] = judge_walk(lp, ch, f"{corner} {b + 1} -> {b} measured", k0, b0, b1, b, kw, MEASURED_MAX)
        else:
            ch(False, f"{corner} {b + 1} -> {b} measured: not run, the loop left band {b + 1} or TRACK")
        report(lp, f"carry_{corner}_{b}_up", **{k: f"{v:.1f}" for k, v in figs.items()})
    # down: lock in b + 1, the tank drifting up
    params = bank_params(corner, b + 1, 106)
    lp = Loop(dut, params, fc=0.0, seed=seed + 1)
    await lp.reset(pre=(b + 1, 128, 16), ctrl=CTRL_BANK)
    await lp.to_lock(T_BW + 3000)
    ch(lp.now("lock") == 1 and lp.now("band") == b + 1, f"{corner} {b + 1}: lock in band {lp.now('band')}")
    if lp.now("lock") == 1:
        await lp.run(100)
        k0 = lp.k
        b0, b1, kw = await walk_once(lp, -rate, 20000)
        figs["down_ps"] = judge_walk(lp, ch, f"{corner} {b + 1} -> {b} first", k0, b0, b1, b, kw, FIRST_MAX)
        report(lp, f"carry_{corner}_{b}_down", down_ps=f"{figs['down_ps']:.1f}")
    return ch, figs


async def carries_at(dut, corner, seed):
    """Every carry that the output range walks across at the corner (carries_in_range)."""
    ch_all = Checks(dut._log)
    table = bank_table(corner)
    found = carries_in_range(table, K["WALK_HI"], K["WALK_LO"])
    ch_all(len(found) >= 3, f"{corner}: carries in the output range {found}")
    figures = {}
    for i, b in enumerate(found):
        ch, figs = await carry_walks(dut, corner, b, seed + 10 * i)
        ch_all.failed += ch.failed
        figures[f"c{b}"] = "/".join(f"{figs.get(k, math.nan):.1f}" for k in ("up_ps", "back_ps", "down_ps"))
    dut._log.info("figures band_walk_carries_%s (peak ps, first up / measured back / first down): %s",
                  corner, ", ".join(f"{k} = {v}" for k, v in figures.items()))
    ch_all.done()


@cocotb.test()
async def band_walk_carry_31_32_typ(dut):
    """The extracted DCO at typ, locked in band 31 with the target at fine 150 (4.757 GHz), the tank
    drifting down at 2 MHz/us, and from a new lock at 0.1 MHz/us: the first walk up across the
    carry into bit 5, whose step the table gives well short of the lowest bit's, holds lock."""
    ch = Checks(dut._log)
    figs = {}
    for rate, seed in ((-2e6 / 1e-6, 31), (-0.1e6 / 1e-6, 32)):
        params = bank_params("typ", 31, 150)
        lp = Loop(dut, params, fc=0.0, seed=seed)
        await lp.reset(pre=(31, 128, 16), ctrl=CTRL_BANK)
        await lp.to_lock(T_BW + 3000)
        ch(lp.now("lock") == 1 and lp.now("band") == 31, f"lock in band {lp.now('band')}")
        if lp.now("lock") != 1:
            continue
        await lp.run(100)
        k0 = lp.k
        b0, b1, kw = await walk_once(lp, rate, 40000)
        tag = f"{-rate * 1e-12:.1f} MHz/us"
        figs[tag] = judge_walk(lp, ch, f"31 -> 32 at {tag}", k0, b0, b1, 32, kw, FIRST_MAX)
        report(lp, f"band_walk_carry_31_32_{seed}", peak_phase_ps=f"{figs[tag]:.1f}")
    ch.done()


@cocotb.test()
async def band_walk_carries_typ(dut):
    """Every carry of the output range at typ, each way (carry_walks)."""
    await carries_at(dut, "typ", 100)


@cocotb.test()
async def band_walk_carries_slow(dut):
    """Every carry of the output range at slow, each way (carry_walks)."""
    await carries_at(dut, "slow", 200)


@cocotb.test()
async def band_walk_carries_fast(dut):
    """Every carry of the output range at fast, each way (carry_walks)."""
    await carries_at(dut, "fast", 300)



@cocotb.test()
async def twin_carry_walk(dut):
    """The side-by-side comparison through walks across a carry, on the extracted DCO's bands at
    typ: from reset with the search bypassed (band 31) to lock, the tank drifting down at 2 MHz/us
    until the band walks to 32 (the first walk across the carry into bit 5: its spell opens in high
    gear and measures the step) and on through its spell, then up until it walks back (the
    measured step). Every cycle's codes compared; the first difference fails the case."""
    ch = Checks(dut._log)
    params, seed = bank_params("typ", 31, 150), 41
    lp = Loop(dut, params, fc=0.0, seed=seed)
    regs = model.registers(CTRL=CTRL_BANK)
    twin = twin_of(lp, params, seed, model.Logic(regs, band=31, fine=128, tail=16, start="RESET"))
    first_diff = []

    async def both(n, until=None):
        for _ in range(n):
            rtl = lp._outs()
            mine = twin.step()
            theirs = dict(vars(mine), state=model.STATES[mine.state])
            wrong = [f"{f} rtl {rtl[f]} model {theirs[f]}" for f in TWIN_FIELDS if rtl[f] != theirs[f]]
            await lp.cycle()
            if wrong and not first_diff:
                first_diff.append(f"cycle {lp.k}: " + ", ".join(wrong))
            if first_diff or (until is not None and until()):
                return

    def drift(rate):
        for plant in (lp.plant, twin.plant):
            t_now = plant.t_ref + plant.t_code
            plant.f_dco -= (rate - plant.drift_hz_per_s) * t_now
            plant.drift_hz_per_s = rate

    await lp.reset(pre=(31, 128, 16), ctrl=CTRL_BANK)
    await both(T_BW + 3000, until=lambda: lp.now("lock") == 1)
    ch(lp.now("lock") == 1 and lp.now("band") == 31, f"lock in band {lp.now('band')} (states {' '.join(lp.states_seen())})")
    walks = []
    for rate, to in ((-2e6 / 1e-6, 32), (2e6 / 1e-6, 31)):
        if first_diff or lp.now("lock") != 1:
            break
        b0 = lp.now("band")
        drift(rate)
        await both(30000, until=lambda: lp.now("band") != b0)
        drift(0.0)
        walks.append(lp.now("band"))
        gears = []
        for _ in range(HOLD_CYCLES):
            await both(1)
            gears.append(lp.now("gear"))
            if first_diff:
                break
        ch(lp.now("band") == to, f"walk {b0} -> {lp.now('band')}, expected {to}")
        high = sum(g == K["GEAR_HIGH"] for g in gears)
        ch(high == (K["T_LEARN"] - 1 if to == 32 else 0),
           f"walk to {to}: {high} cycles of high gear after the walk's own")
    ch(not first_diff, "model and RTL equal through the walks: " + (first_diff[0] if first_diff else "all cycles"))
    report(lp, "twin_carry_walk", cycles_compared=lp.k, walks=walks,
           first_difference=first_diff[0] if first_diff else "none")
    ch.done()
