#!/usr/bin/env python3
"""model bench: the block runs that give the loop model its parameters, then the model's figures.

A command bench (signoff sets SIGNOFF_CORNER, _VDD, _VREG, _HEADER, _NETLIST, _DIR): every run is
made here, at the corner of the environment, through ftpll.runner.run_deck; benches share no
results. Each deck takes its blocks from cells/ft_top.spice, cut down to the blocks the run needs
(`top_part`), so the runs follow ft_top as built; the rails and bias currents of the blocks left
out come from bench sources through the impedances the other benches use, and the tank keeps the
input load of the blocks left out as estimated capacitors and loss. The runs go in two chains that
share no result, made side by side (JOBS): dco, isf, noise, pstep, the divided clock's path noise
and buffer; release, bbpd, the reference's and the detector's noise, drivers, psrr and rails.

Runs (trapezoidal rule throughout):
  dco      the DCO with its coil and the next stages' load: probes pick the preset band (the one
           nearest 4.8 GHz at fine 128) and the tail code for a 0.50 V swing; then one run each
           at fine 0 and 255 (kfine), the band's bit 0 flipped (band step, as STEP_CAL's trial),
           tail + 1 (tail step), vdco + 25 mV (pushing), 50 uA into the tail node (the
           frequency per ampere there, which weighs the tail's slow noise in the phase-noise
           estimate) and iref_dco 5 uA higher (the frequency per volt of the tail mirror's
           gate-source voltage, which weighs ft_bias's noise there). T/50 a step: the model takes
           differences of frequencies, which T/200 (DR11) changes by 0.4% (fine step, typ);
  isf      16 differential charge kicks of 5 fC at spread phases of the cycle, against the same
           run without them (T/50): the impulse sensitivity
           function; then `.noise` of the DCO with the tank's nodes held at 12 bias points of the
           cycle (each device's differential noise current near the carrier and at the offsets,
           and the tail node's signed transfer): the DCO's phase noise, an estimate;
  pstep    DCO, CML /2, ft_c2c, the TSPC stages, ft_retime (its window pwin) and ft_top's P-unit
           gates into ft_dco at T/50 (the loop bench's step): a run with a pp request around the
           first window after the release and a pn request around the next, one reference cycle
           each as the logic makes them, against the same deck with none (which pauses where its
           first window opens and ends where the requests' run ends). The tank's edges give
           each window's phase shift and the kick of each request change. Both decks step vclk
           10 mV between the first two divider edges: the run without requests gives the retimed
           edge's delay from the tank per volt of vclk, and its every node (p_base.raw);
  release  the TSPC stages and ft_retime (div_clk loaded by the detector) on c2 from a 2.4 GHz
           source; div_rst released as the logic releases it: the least delay from the release to
           the first div_clk edge over c2's phase (bisection on the threshold of a c2 edge, each
           of its runs read on the first TSPC stage's rise, a c2 period after its release), and
           with the logic's delay, the first edge's phase against the next reference edge;
  bbpd     ft_refrx with its two ft_c2c and ft_bbpd, loaded as in ft_top: the reference's delay
           at vclk and vclk + 10 mV (its every node in bb_cal.raw); then with the divided clock
           through the TSPC stages and ft_retime's driver, released as in the release runs, nine
           skews: the detector's balance point and, from the decision times, its regeneration
           time constant and metastability window;
  noise    the clock path's random jitter, an estimate: at each stage's mid-swing instant of one
           divider edge (p_base.raw) and one reference edge (bb_cal.raw), every node held there,
           `.noise` gives the noise current of the devices on the stage's node and the operating
           point its charging current (ftpll/pathnoise.py); the same for the detector's own
           stages (its input pair's drains in the race and the front ends before them) in the
           sweep's last cycle (bb_sweep.raw);
  buffer   ft_buf on a tank-like sine into 200 fF, vclk stepped 10 mV against the same run
           without the step: output delay per volt of vclk; and the buffer's random jitter at
           clk_out, an estimate: its six stages as the clock path's (buf_base.raw), `.noise` from
           10 kHz to 1 GHz, so that the stages' flicker counts beside their white floor;
  drivers  the DCO stopped, its coil, the level detector and the P-unit gates on vdco from ft_top's
           LDO A: each fine bit's kit driver delay (the code delay adds the logic's clock to
           output as the loop deck models it), and the ripple at f_ref that the drivers and the
           level detector leave on vdco in the pattern of lock; with the pushing, the DCO's
           frequency ripple at f_ref;
  psrr     ft_top whole at its operating point (found by source stepping, ft_bias's own operating
           point as its seed), supply at vdd - 60 mV (the 30 mV sine's dip with margin), AC:
           rejection of LDO A (vdco) and LDO B (vclk) at 1, 10 and 100 MHz;
  rails    the same deck at the corner's supply, `.noise` from 10 Hz to 100 MHz: vdco's noise
           from LDO A and ft_bias (its vref), vclk's from LDO B and ft_bias, and the DCO's tail
           mirror gate-source voltage from ft_bias alone (its iref_dco), an estimate (the other
           blocks at their operating point as the rails' DC loads).

The parameters go to ftpll/model.py as one dict (also written to params.json in the run folder)
and the bench prints the model's lock_us (with lock_misses, the starts not locked by 10 us, and
handover_lsb, the worst frequency error handed to TRACK), jitter_ps, jitter_td_ps (the integrated
jitter of the loop's own noisy run in TRACK: the cross-check of jitter_ps's linearised estimate),
bw_mhz, pm_deg, peaking_db, dj_pp_ps and spur_dbc, each source's share of jitter_ps
(jitter_ref_ps ... jitter_bias_ps) and the loop's sigma_in_ps, every block figure it measured, and
its CPU: each run family's (cpu_dco_s ...; failed attempts counted), the model's (cpu_model_s) and the whole bench's (cpu_bench_min). Prints
only "name = number" lines; exits non-zero when a run, a measurement or the model fails (a figure
that can't be made is never printed). A loop measured with the sign of positive feedback has no
linearised figures: run_model says so and prints what the loop does (lock_us, dj_pp_ps, and
jitter_ps from its time-domain run, jitter_td_ps).
Hand run from the project's root: python3 benches/model.py [typ|slow|fast] (after make spice).
"""

import json
import math
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll import opseed  # noqa: E402
from ftpll.bbpd import alternate, flip, regeneration, window  # noqa: E402
from ftpll.edgeshift import edge_shifts, level, step  # noqa: E402
from ftpll.measure import MeasureError, amplitude, crossings, frequency  # noqa: E402
from ftpll.pathnoise import (at, edge_psd, node_voltages, path_jitter, ramp,  # noqa: E402
                             read_binary_raw, stage_jitter)
from ftpll.pnoise import (Isf, corner_hz, dphi_psd, isf_samples, jitter_rms, kick_phases,  # noqa: E402
                          ssb_dbc)
from ftpll.release import divider_edge, narrow, release_delay, release_edges  # noqa: E402
from ftpll.runner import RunError, printed, run_deck  # noqa: E402
from ftpll.smallsig import device_noise, psrr_db, read_raw  # noqa: E402
from ftpll.supply import driver_delays, tone  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
N_DIV = 32
F_OUT = N_DIV * F_REF
T_OUT = 1 / F_OUT
SWING = 0.50                   # programmed swing target, differential peak (V)
CELLS = ["ft_coil", "ft_dco", "ft_peakdet", "ft_div_cml", "ft_c2c", "ft_div_tspc", "ft_retime",
         "ft_refrx", "ft_bbpd", "ft_buf", "ft_bias", "ft_ldo"]
HAND_VREG = {"typ": 1.00, "slow": 0.95, "fast": 1.05}
HAND_VDD = {"typ": 1.2, "slow": 1.14, "fast": 1.26}


class BenchError(RuntimeError):
    """A run or a figure of this bench that failed."""


# ---------------------------------------------------------------- ft_top, cut down

def _logical(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _element(line):
    """(kind, nodes, cell) of a netlist element: X instances give their cell, two-terminal
    elements (R, C, L) their two nodes and no cell."""
    words = line.split("$")[0].split()
    kind = words[0][0].lower()
    if kind == "x":
        names = [w for w in words[1:] if "=" not in w]
        return kind, names[:-1], names[-1].lower()
    return kind, words[1:3], None


def top_part(name, keep=None, drop=(), expose=(), drop_inst=()):
    """ft_top cut down to a subcircuit `name`, with ft_top's ports plus the inner nets `expose`.

    keep: cells whose instances stay (None: all but those in drop); drop_inst: instance names
    that go whatever their cell (the divider's converter, say, where a bench drives c2). Plain
    R/C/L elements stay when each of their nodes other than vss reaches a kept instance or an
    exposed net (a wire load with a node left hanging goes with the block it loaded).
    """
    gone = {name_.lower() for name_ in drop_inst}
    lines = _logical((ROOT / "cells" / "ft_top.spice").read_text())
    try:
        start = next(k for k, l in enumerate(lines) if l.lower().startswith(".subckt ft_top "))
        end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    except StopIteration:
        raise BenchError("cells/ft_top.spice holds no ft_top subcircuit") from None
    ports = lines[start].split()[2:]
    kept, wires, reached = [], [], set(expose)
    for line in lines[start + 1:end]:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        kind, nodes, cell = _element(text)
        if kind == "x":
            if (keep is not None and cell not in keep) or cell in drop or text.split()[0].lower() in gone:
                continue
            kept.append(text)
            reached.update(nodes)
        elif kind in "rcl":
            wires.append((text, nodes))
        else:
            raise BenchError(f"ft_top: element {text.split()[0]} of a kind this bench can't place")
    for text, nodes in wires:
        if all(node in reached or node == "vss" for node in nodes):
            kept.append(text)
    body = [f".subckt {name} " + " ".join(ports + list(expose))] + kept + [f".ends {name}"]
    return "\n".join(body) + "\n", ports


def top_instance(name, ports, expose):
    """The instance line of a cut-down ft_top: every port on the top-level net of its name."""
    nets = ["0" if p == "vss" else p for p in ports] + list(expose)
    return f"Xtop {' '.join(nets)} {name}"


# ---------------------------------------------------------------- environment and runs

class Bench:
    def __init__(self):
        env = os.environ
        self.env = dict(env)
        if "SIGNOFF_HEADER" in env:
            self.corner = env.get("SIGNOFF_CORNER", "?")
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = Path(env.get("SIGNOFF_DIR", "."))
            self.vdd = float(env["SIGNOFF_VDD"])
            self.vreg = float(env["SIGNOFF_VREG"])
        else:
            self.corner = sys.argv[1] if len(sys.argv) > 1 else "typ"
            if self.corner not in HAND_VREG:
                raise BenchError(f"unknown corner {self.corner}")
            self.header = str(ROOT / f"build/spice/{self.corner}.spice")
            if not Path(self.header).is_file():
                raise BenchError(f"{self.header} missing: run make spice first")
            self.dir = ROOT / f"build/model/run_{self.corner}"
            self.dir.mkdir(parents=True, exist_ok=True)
            self.netlist = str(self.dir / "cells.spice")
            Path(self.netlist).write_text("".join(f".include {ROOT}/cells/{c}.spice\n" for c in CELLS))
            self.vdd = HAND_VDD[self.corner]
            self.vreg = HAND_VREG[self.corner]
            self.env["SPICE_USERINIT_DIR"] = str(ROOT / "build/spice")
        self.dir.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.runs = {}                 # CPU seconds of each run, also in cpu_runs.json
        self.lock = threading.Lock()
        self.decks = {}                # a run's deck times that a later deck on its circuit needs

    def head(self, title):
        return [f"* {title}", f".include {self.header}", f".include {self.netlist}"]

    def run(self, group, name, lines, tables=None, stops=0):
        """Run one deck (the lines, .end added); returns ({table: data}, log). CPU counted by group.
        stops: the pauses the deck sets (ftpll.runner.run_deck)."""
        path = self.dir / f"{name}.sp"
        path.write_text("\n".join(lines + [".end"]) + "\n")
        try:
            data, log, cpu = run_deck(path, cwd=self.dir, tables=tables, env=self.env, stops=stops)
        except RunError as error:
            self.count(group, name, error.cpu)     # a failed attempt's CPU is spent all the same
            raise BenchError(f"run {name}: {error}") from None
        self.count(group, name, cpu)
        return data, log

    def count(self, group, name, cpu):
        with self.lock:                 # the two chains of runs count side by side
            self.cpu[group] = self.cpu.get(group, 0.0) + cpu
            self.runs[name] = round(self.runs.get(name, 0.0) + cpu, 2)
            (self.dir / "cpu_runs.json").write_text(json.dumps(self.runs, indent=1))


def bits(prefix, value, width):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}


def logic_sources(vdd, levels):
    """Logic inputs of ft_top from the logic's levels (0 / vdd) through 1 kohm: levels is
    {net: bit} or {net: pwl points text}."""
    lines = []
    for net, level_ in levels.items():
        if isinstance(level_, str):
            lines.append(f"V{net} {net}_s 0 pwl({level_})")
        else:
            lines.append(f"V{net} {net}_s 0 {vdd * level_:.4g}")
        lines.append(f"R{net} {net}_s {net} 1k")
    return lines


def pwl_text(vdd, steps, edge=40e-12, centred=True):
    """PWL text of a logic level that takes the values of steps [(time, bit), ...] in turn (time
    of the first 0), its ramps edge long: centred on the step times, or starting at them."""
    lead = edge / 2 if centred else 0.0
    out, last = [], None
    for when, bit in steps:
        value = vdd * bit
        if last is None:
            out.append(f"0 {value:.4g}")
        elif value != last:
            out += [f"{when - lead:.6e} {last:.4g}", f"{when - lead + edge:.6e} {value:.4g}"]
        last = value
    return " ".join(out)


def pwl_steps(vdd, points):
    """A logic level whose 50 ps ramps start at the step times."""
    return pwl_text(vdd, points, edge=50e-12, centred=False)


def codes(band, fine, tail):
    return {**bits("band", band, 6), **bits("fine", fine, 8), **bits("tail", tail, 5)}


# Estimated input load on each tank node of the tank's users that a DCO deck leaves out:
# the divider's AC-coupled input (about 20 fF, as the dco bench), the output buffer's (12.5 fF
# with 4.6 kohm of loss at 4.8 GHz, ft_buf's header) and the level detector's (about 6 fF,
# ft_peakdet's header).
TANK_LOADS = {"div": ["Cldiva ta 0 20f", "Cldivb tb 0 20f"],
              "buf": ["Clbufa ta 0 12.5f", "Clbufb tb 0 12.5f", "Rlbufa ta 0 4.6k", "Rlbufb tb 0 4.6k"],
              "pkd": ["Clpkda ta 0 6f", "Clpkdb tb 0 6f"]}


def rails(bench, vdco=None, vclk=None, ldo_a=False):
    """Bench stand-ins for what ft_bias and the two LDOs give the blocks kept: vdco and vclk from
    vreg (or the PWL text given) through 1 ohm (ldo_a: vdco from ft_top's LDO A, kept in the
    deck, on vref = vreg / 2 from a source through 10 kohm, as ft_bias gives it), iref_dco sunk (20 kohm to a -1.57 V source: 100 uA, as the dco bench),
    iref_div and iref_buf sourced from vdd (50 uA into their diodes, as the div and buffer
    benches), the swing references at 1.06 and 0.94 of the target through 10 kohm."""
    vdco = f"{bench.vreg:.6g}" if vdco is None else vdco
    vclk = f"{bench.vreg:.6g}" if vclk is None else vclk
    reg_a = ([f"Vvref vrefs 0 {bench.vreg / 2:.6g}", "Rvref vrefs vref 10k"] if ldo_a
             else [f"Vrega vra 0 {vdco}", "Rrega vra vdco 1"])
    return [f"Vdd vdd 0 {bench.vdd:.6g}", *reg_a,
            f"Vregb vrb 0 {vclk}", "Rregb vrb vclk 1",
            "Vnref nref 0 -1.57", "Rnref iref_dco nref 20k",
            f"Ridiv vdd iref_div {(bench.vdd - 0.7) / 50e-6:.6g}",
            "Ribuf vdd iref_buf 10k",
            f"Vswh swh 0 {1.06 * SWING:.6g}", "Rswh swh vsw_hi 10k",
            f"Vswl swl 0 {0.94 * SWING:.6g}", "Rswl swl vsw_lo 10k"]


RAIL_NETS = ["vdco", "vclk", "iref_dco", "iref_div", "iref_buf", "vsw_hi", "vsw_lo"]


def tran(tmax, tstop, table, vectors, raw=None, until=None):
    """The transient and its table; raw: also every node of the run, as a binary raw file.
    until = (node, level, after): the run ends `after` past the node's first rise through level
    (a pause there, then a stop; tstop if it never rises): two stops, or none."""
    keep = [f"write {raw}"] if raw else []
    run = ["run"]
    if until is not None:
        node, level_, after = until
        run = [f"stop when v({node}) > {level_:.6g}", "run", "delete all",
               f"let t_end = vecmax(time) + {after:.4e}", "stop when time > $&t_end", "resume"]
    return [f".tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}", ".control", "set wr_singlescale",
            "set wr_vecnames", *run, f"wrdata {table} " + " ".join(vectors), *keep, ".endc"]


def tank_diff(data):
    return data["v(ta)"] - data["v(tb)"]


def tank_edges(data):
    """Rising and falling zero crossings of the tank's differential voltage, in time order."""
    d = tank_diff(data)
    t = data["time"]
    return np.sort(np.concatenate([crossings(t, d, 0.0, "rise"), crossings(t, d, 0.0, "fall")]))


def loose_ends(ports, used):
    """1 Gohm to ground on each ft_top port that the deck neither drives nor loads, so that no
    node is left without a DC path."""
    loose = [p for p in ports if p not in used and p != "vss"]
    return [f"Rnc{k} {p} 0 1e9" for k, p in enumerate(loose)]


# ---------------------------------------------------------------- DCO: steps and pushing

# The model takes differences of DCO frequencies (fine, band and tail steps, pushing): at T/50 a
# step the trapezoidal rule's shift, -(w h)^2 / 12 = -1316 ppm, is common to both runs of each and
# cancels in the difference (checked against T/200 on the fine step at typ); absolute frequencies
# (the preset) are corrected by the same factor.
DCO_TMAX = T_OUT / 50
TRAP = 1 + (2 * math.pi / 50) ** 2 / 12
DCO_KEEP = {"ft_coil", "ft_dco"}
BAND_GUESS_HZ = 18e6            # band step used only to pick the preset band from the probe
I_CS = 50e-6                    # bench current into the tail node for the tail-current check
I_REF_STEP = 5e-6               # iref_dco's step (5% of its 100 uA): a tail step of about 5%
VGS_VECTORS = ("v(ta)", "v(tb)", "v(xtop.xdco.vbf)", "v(vdco)")


def dco_lines(bench, name, band, fine, tail, tstop, tmax, *, fine_to=None, t_step=None,
              vdco=None, extra=(), vectors=("v(ta)", "v(tb)")):
    """A DCO transient: ft_top cut to the DCO and its coil, the tank loaded by estimates of the
    other users' inputs, codes from logic levels, started by a decaying current burst near
    4.8 GHz (silicon starts from noise; the burst brings the swing up in about 1 ns)."""
    sub, ports = top_part("ft_dco_part", keep=DCO_KEEP, expose=RAIL_NETS)
    levels = {**codes(band, fine, tail), "dco_en": 1, "div_rst": 1, "ppreq": 0, "pnreq": 0, "win": 0}
    if fine_to is not None:
        for k in range(8):
            levels[f"fine{k}"] = pwl_steps(bench.vdd, [(0, (fine >> k) & 1), (t_step, (fine_to >> k) & 1)])
    lines = bench.head(f"model bench: DCO run {name}") + [sub, ".options method=trap"]
    lines += rails(bench, vdco=vdco) + logic_sources(bench.vdd, levels)
    lines += TANK_LOADS["div"] + TANK_LOADS["buf"] + TANK_LOADS["pkd"]
    lines += ["Ist ta tb sin(0 3m 4.8e9 0 4e9)", *extra, top_instance("ft_dco_part", ports, RAIL_NETS)]
    lines += loose_ends(ports, set(levels) | {"ta", "tb", "vdd"})
    lines += tran(tmax, tstop, f"{name}.txt", vectors)
    return lines


def dco_run(bench, name, *args, **kwargs):
    tstop = args[3]
    data, _ = bench.run("dco", name, dco_lines(bench, name, *args, **kwargs), {f"{name}.txt": tstop})
    return data[f"{name}.txt"]


def f_of(data, t_from, t_to):
    return frequency(data["time"], tank_diff(data), 0.0, t_from, t_to)


def tail_for_swing(code, swing):
    """Tail code for the 0.50 V target from one run at `code` (swing proportional to the tail
    DAC's current, 0.5 mA + code x 0.1125 mA in ft_dco)."""
    if not swing > 0:
        raise BenchError(f"no swing at tail code {code}")
    return int(min(max(round((code + 4.44) * SWING / swing - 4.44), 0), 31))


def dco_runs(bench, fig):
    """Preset band from probes at fine 128 (band 32, then the band its frequency points to, once
    corrected; the trapezoidal rule's shift taken off), tail code from that probe's swing; then at the
    preset, each run from its own operating point: fine 0 and 255, the band's bit 0 flipped,
    tail + 1, vdco + 25 mV, and 50 uA into the tail node. Separate runs, since
    a tail step that switches several branches collapsed the swing for about 5 ns at fast, and a
    band or vdco change moves the band switches' bias over tens of ns. The DCO's frequency
    settles about 3 ns after its start; each is taken over 3.2-4.2 ns (five periods)."""
    band, probes = 32, {}
    for k in range(3):               # band 32, the band its frequency points to, one correction
        probes[band] = dco_run(bench, f"dco_probe{k + 1}", band, 128, 16, 3.4e-9, DCO_TMAX)
        step = round((F_OUT - TRAP * f_of(probes[band], 2.2e-9, 3.4e-9)) / BAND_GUESS_HZ)
        nearer = int(min(max(band + step, 0), 62))
        if step == 0 or nearer in probes or k == 2:
            break
        band = nearer
    probe = probes[band]
    tail = tail_for_swing(16, amplitude(probe["time"], tank_diff(probe), 2.6e-9, 3.4e-9))
    fig["dco_preset_band"] = band
    fig["dco_tail_code"] = tail
    window, tstop = (3.2e-9, 4.2e-9), 4.2e-9

    def f_at(name, band_, fine, tail_, **kwargs):
        return f_of(dco_run(bench, name, band_, fine, tail_, tstop, DCO_TMAX, **kwargs), *window)

    base = dco_run(bench, "dco_base", band, 0, tail, tstop, DCO_TMAX, vectors=VGS_VECTORS)
    f_a = f_of(base, *window)
    fig["dco_swing_v"] = amplitude(base["time"], tank_diff(base), *window)
    fig["kfine_hz"] = (f_at("dco_fine", band, 255, tail) - f_a) / 255
    fig["dco_f_preset_ghz"] = TRAP * (f_a + 128 * fig["kfine_hz"]) / 1e9
    # the band's lowest bit, as STEP_CAL's trial flips it: the bank's one step that the nominal
    # describes (a step across a carry, 23 to 24 at fast, is about half of it)
    lsb = band ^ 1
    fig["band_step_hz"] = (f_at("dco_band", lsb, 0, tail) - f_a) / (lsb - band)
    other = tail + 1 if tail < 31 else tail - 1
    fig["tail_step_hz"] = (f_at("dco_tail", band, 0, other) - f_a) * (other - tail)
    fig["kpush_hz_per_v"] = (f_at("dco_push", band, 0, tail, vdco=f"{bench.vreg + 0.025:.6g}") - f_a) / 0.025
    # a steady current into the tail node: the frequency per ampere there, which weighs the slow
    # noise of the tail and its bias in the phase-noise estimate
    inject = [f"Ics 0 xtop.xdco.cs dc {I_CS:.6g}"]
    fig["dco_hz_per_a_cs"] = (f_at("dco_cs", band, 0, tail, extra=inject) - f_a) / I_CS
    # iref_dco I_REF_STEP more (ft_bias's output current, as its noise moves it): the frequency per
    # volt of the tail mirror's gate-source voltage, which weighs ft_bias's noise there
    more = dco_run(bench, "dco_iref", band, 0, tail, tstop, DCO_TMAX, vectors=VGS_VECTORS,
                   extra=[f"Iirx iref_dco 0 dc {I_REF_STEP:.6g}"])
    dv = tail_vgs(more, *window) - tail_vgs(base, *window)
    if not abs(dv) > 1e-4:
        raise BenchError(f"iref_dco + {I_REF_STEP * 1e6:.3g} uA moved the tail's gate by {dv * 1e3:.3g} mV only")
    fig["dco_hz_per_v_vgs"] = (f_of(more, *window) - f_a) / dv
    fig["dco_vgs_v"] = tail_vgs(base, *window)
    return band, tail


def tail_vgs(data, t_from, t_to):
    """The tail mirror's mean gate-source voltage (vbf against vdco) over t_from..t_to."""
    t = data["time"]
    span = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(span) < 2:
        raise BenchError(f"no points of the DCO run in {t_from:.3g}-{t_to:.3g} s")
    return float(np.mean(data["v(xtop.xdco.vbf)"][span] - data["v(vdco)"][span]))


# ---------------------------------------------------------------- P step, divider delay

P_TMAX = T_OUT / 50             # the loop bench's step; the same runs at T/200 agreed within 0.3%
# the P-step decks keep the DCO, the divider chain, ft_retime and ft_top's P-unit gates; the
# reference's receiver and converters, the detector and the rails' blocks go
P_DROP = {"ft_bias", "ft_ldo", "ft_buf", "ft_peakdet", "ft_bbpd", "ft_refrx", "sg13g2_tiehi",
          "sg13g2_tielo"}
P_DROP_INST = ("xcra", "xcrb", "xlck")   # the reference's two ft_c2c copies, the logic's clock root
P_RELEASE = 0.6e-9              # divider reset released (the tank swings by then)
P_REQ_LEAD = 1.25e-9            # a request starts this long before its window opens (in lock: the
                                # logic's ~1 ns after a reference edge, the window ~2.25 ns after it)
P_VSTEP = 10.6e-9               # vclk + 10 mV here in both P decks: after the first divider edge and
                                # 2.5 ns or more before the second at every corner, so the run
                                # without requests gives the retimed edge's delay on both sides
P_WIN_FIRST = 2.0e-9            # the first P window used opens after this (the tank swings by then)
P_TAIL = 1.2e-9                 # the P-step run goes on this long after the second request ends
# from the first window's opening to the P-step run's end: both requests and the tail
P_SPAN = 2 * T_REF - P_REQ_LEAD + P_TAIL
# the run without requests stops P_SPAN after the first window opens (which also covers the
# second divider edge); at most, for a window that opens one reference period after P_WIN_FIRST
# (the window's phase to the divider is the retimer's, not the bench's), it runs this long
P_BASE_END = P_WIN_FIRST + T_REF + P_SPAN


def pstep_lines(bench, name, band, tail, *, requests=None, resets=((0, 1), (P_RELEASE, 0))):
    """DCO, divider chain, ft_retime and the P-unit gates as ft_top joins them, codes from logic
    levels (no analysis line). requests: (start, middle, end): pp requested from start to middle,
    pn from middle to end, as the logic makes them (one reference cycle each, about 1 ns after a
    divider edge; ft_retime's window opens once in each). resets: div_rst's [(time, bit), ...]."""
    sub, ports = top_part("ft_p_part", drop=P_DROP, expose=RAIL_NETS, drop_inst=P_DROP_INST)
    levels = {**codes(band, 128, tail), "dco_en": 1, "win": 0,
              "div_rst": pwl_steps(bench.vdd, resets), "ppreq": 0, "pnreq": 0}
    if requests is not None:
        start, middle, end = requests
        levels["ppreq"] = pwl_steps(bench.vdd, [(0, 0), (start, 1), (middle, 0)])
        levels["pnreq"] = pwl_steps(bench.vdd, [(0, 0), (middle, 1), (end, 0)])
    # vclk steps 10 mV up at P_VSTEP in both decks (the tank does not see vclk: the difference
    # between the decks is the requests' alone)
    vclk = (f"pwl(0 {bench.vreg:.6g} {P_VSTEP:.6e} {bench.vreg:.6g} "
            f"{P_VSTEP + 0.2e-9:.6e} {bench.vreg + 0.01:.6g})")
    lines = bench.head(f"model bench: P step run {name}") + [sub, ".options method=trap"]
    lines += rails(bench, vclk=vclk) + logic_sources(bench.vdd, levels)
    lines += TANK_LOADS["buf"] + TANK_LOADS["pkd"]
    lines += ["Ist ta tb sin(0 3m 4.8e9 0 4e9)", top_instance("ft_p_part", ports, RAIL_NETS)]
    lines += loose_ends(ports, set(levels) | {"ta", "tb", "vdd"})
    return lines


P_VECTORS = ["v(ta)", "v(tb)", "v(div_clk)", "v(vclk)", "v(div_rst)", "v(xtop.pp)", "v(xtop.pn)",
             "v(xtop.pwin)"]


def pulses(data, node, level):
    """(start, end) of each pulse of a gate output above level."""
    t = data["time"]
    rises = crossings(t, data[node], level, "rise")
    falls = crossings(t, data[node], level, "fall")
    return [(r, falls[falls > r][0]) for r in rises if np.any(falls > r)]


def request_windows(data, half, start, middle, end):
    """The P unit's windows in the pp request (start to middle) and the pn request (middle to
    end): the pulses of either P-unit input that open within each. ft_top wires the pp request's
    gate to pp; a crossed pair shows as steps of the wrong sign, not as no window."""
    gated = [w for node in ("v(xtop.pp)", "v(xtop.pn)") for w in pulses(data, node, half)]
    pp = sorted(w for w in gated if start < w[0] < middle)
    pn = sorted(w for w in gated if middle < w[0] < end)
    if not pp or not pn:
        raise BenchError(f"the P gates gave {len(pp)} pulses in the pp request and {len(pn)} in the pn request")
    return pp, pn


def pstep_runs(bench, band, tail, fig):
    """P step per request for both signs (one window each, on transistors), and the retimed
    divider edge's delay per volt of vclk. The run without requests writes its every node to
    p_base.raw (for the clock path's noise)."""
    half = 0.5 * bench.vreg
    lines = pstep_lines(bench, "p_base", band, tail)
    # the deck pauses where the first window after P_WIN_FIRST opens (pwin rising) and runs on
    # P_SPAN from there, pausing on pwin alone: a condition on time adds a breakpoint that the
    # deck with requests lacks, and the two runs would part before the first request. A pause at
    # a run's first point changes its first steps, so the deck with requests makes this deck's
    # first pause too. A window that never opens: the run ends at P_BASE_END.
    low, high = f"stop when v(xtop.pwin) < {half:.6g}", f"stop when v(xtop.pwin) > {half:.6g}"
    lines += [f".tran {P_TMAX:.4e} {P_BASE_END:.6e} 0 {P_TMAX:.4e}", ".control", "set wr_singlescale",
              "set wr_vecnames", high, "run", "delete all", "let t_win = vecmax(time)",
              f"while t_win lt {P_WIN_FIRST:.4e}",            # high from the start, or a window before
              low, "resume", "delete all", high, "resume", "delete all", "let t_win = vecmax(time)", "end",
              f"let t_end = t_win + {P_SPAN:.6e}", "stop when time > $&t_end", "resume",
              f"wrdata p_base.txt {' '.join(P_VECTORS)}", "write p_base.raw", ".endc"]
    # stops: one at each pwin edge up to the first window after P_WIN_FIRST, one at the end
    base = bench.run("pstep", "p_base", lines, {"p_base.txt": None}, stops=range(16))[0]["p_base.txt"]
    t = base["time"]
    # the first window once the tank swings (2 ns; its request starts 1.25 ns before)
    windows = [w for w in pulses(base, "v(xtop.pwin)", half) if w[0] > P_WIN_FIRST]
    if not windows:
        raise BenchError("no P window in the run without requests")
    start = windows[0][0] - P_REQ_LEAD
    middle, end = start + T_REF, start + 2 * T_REF
    p_end = end + P_TAIL
    if t[-1] < p_end * (1 - 1e-6):
        raise BenchError(f"the first P window opened at {windows[0][0] * 1e9:.2f} ns and the run without "
                         f"requests ended at {t[-1] * 1e9:.2f} ns: too soon for both requests")
    lines = pstep_lines(bench, "p_both", band, tail, requests=(start, middle, end))
    # p_base's first pause, where pwin first goes high (after the first request starts, unless
    # pwin starts high, which pauses both runs at their first point)
    lines += [f".tran {P_TMAX:.4e} {p_end:.6e} 0 {P_TMAX:.4e}", ".control", "set wr_singlescale",
              "set wr_vecnames", high, "run", "delete all", "resume",
              f"wrdata p_both.txt {' '.join(P_VECTORS)}", ".endc"]
    both = bench.run("pstep", "p_both", lines, {"p_both.txt": p_end}, stops=(0, 1))[0]["p_both.txt"]
    pp, pn = request_windows(both, half, start, middle, end)
    fig["p_window_pp_ns"] = sum(e - b for b, e in pp) * 1e9     # the gate's time on per request
    fig["p_window_pn_ns"] = sum(e - b for b, e in pn) * 1e9
    fig["p_pulses_per_request"] = max(len(pp), len(pn))          # one, by design
    # the tank's phase after each request's windows against the run without requests; the
    # request changes themselves (the gates' inputs) kick it too, away from the windows
    times, shift = edge_shifts(tank_edges(base), tank_edges(both), 20e-12)
    settle, least = 0.5e-9, 0.3e-9   # the swing recovers from a window within about 0.5 ns
    if level(times, shift, start - 0.8e-9, start - 0.02e-9)[0] != 0.0:
        raise BenchError("the two P-step decks differ before the first request")
    kick, noise_kick = step(times, shift, (start - 0.8e-9, start - 0.02e-9),
                            (start + settle, pp[0][0] - 0.02e-9))

    def request_step(request, windows_, change, following):
        """The shift across one request's windows: the level after its last window against the
        level between the request's own change and its first window. When the last window ends
        too near the request's end for a quiet stretch, the level after it is read past the
        request change, less the kick that the first request's start measured."""
        before = (request + settle, windows_[0][0] - 0.02e-9)
        after = windows_[-1][1] + settle
        if change - 0.02e-9 - after >= least:
            return step(times, shift, before, (after, change - 0.02e-9)), 0.0
        return step(times, shift, before, (after, following - 0.02e-9)), kick

    (pos, noise_pos), k_pos = request_step(start, pp, middle, pn[0][0])
    (neg, noise_neg), k_neg = request_step(middle, pn, end, p_end)
    fig["p_step_pos_s"], fig["p_step_neg_s"] = pos - k_pos, neg - k_neg
    fig["p_req_edge_s"] = kick
    fig["p_step_noise_s"] = max(noise_pos, noise_neg, noise_kick)
    # divider path per volt of vclk: the delay from the tank to the retimed divider edge after the
    # step against before it (tank periods counted over the same 32 cycles), both edges through
    # one threshold, half of vclk after the step
    div_base = crossings(t, base["v(div_clk)"], 0.5 * float(np.median(base["v(vclk)"][t > P_VSTEP + 0.2e-9])),
                         "rise")
    rises = crossings(t, tank_diff(base), 0.0, "rise")
    before_ = div_base[div_base < P_VSTEP]
    after = div_base[div_base > P_VSTEP + 2.5e-9]
    if before_.size < 1 or after.size < 1:
        raise BenchError(f"divider edges at {np.round(div_base * 1e9, 2)} ns: none on one side of the "
                         f"vclk step at {P_VSTEP * 1e9:.1f} ns (2.5 ns after it)")
    e0, e1 = before_[-1], after[0]
    if t[-1] < e1 + 0.2e-9:
        raise BenchError("the run without requests ended within 0.2 ns of the divider edge after the vclk step")
    cycles = round((e1 - e0) / T_REF) * N_DIV
    j = int(np.searchsorted(rises, e0 - 1.0e-9))
    tank_span = rises[j + cycles] - rises[j]
    v0 = float(np.mean(base["v(vclk)"][(t > e0 - 2e-9) & (t < P_VSTEP)]))
    v1 = float(np.mean(base["v(vclk)"][(t > e1 - 2e-9) & (t < e1)]))
    fig["tdiv_s_per_v"] = ((e1 - e0) - tank_span) / (v1 - v0)
    fig["tdiv_edge_s"] = float(e1)


# ---------------------------------------------------------------- the divider's release

RT_TMAX = 4e-12                 # as the div bench (2 ps gave the same delays within 0.1 ps)
T_C2 = 2 * T_OUT                # c2's period: the first TSPC stage's clock resamples the release
RT_SPAN = 7.6e-9                # the whole release run's length after its release
RT_STAGE_SPAN = 2 * T_C2 + 0.2e-9   # a bisection run's: the first stage rises on the first or
                                # second c2 edge after the release, 0.1 ns or less after it
RT_FIRST = 1.0e-9               # earliest release (the divider held some two c2 periods); the
                                # detector's sweep releases the divider here too
RT_STEPS = 3                    # bisection steps: a T_C2 / 8 = 52 ps bracket (+-26 ps)
# div_clk's and pwin's loads as in ft_top: the detector, the dummy gate and clock root, the P gates
RT_KEEP = {"ft_div_tspc", "ft_retime", "ft_bbpd", "sg13g2_and2_1", "sg13g2_nand2_1", "sg13g2_buf_8"}
RT_STAGE = "xtop.q1"            # the first TSPC stage's output
RT_AFTER = 0.1e-9               # a release run ends this long after the edge it is read on
# the logic's clock to output as the loop deck models it (benches/loop.py): the adc_bridge's 5 ps
# on ref_clk, d_cosim's 1 ns, and half of the dac_bridge's 40 ps edge to its outputs' mid level
LOGIC_DELAY = 5e-12 + 1e-9 + 20e-12


def c2_source(bench, start=0.0):
    """c2 as ft_c2c gives it, from a square wave at 2.4 GHz (30 ps edges, through 100 ohm) and a
    kit inverter of about ft_c2c's output stage, on vclk."""
    half = T_C2 / 2 - 30e-12
    return [f"Vc2 c2s 0 pulse(0 {bench.vreg:.6g} {start:.6e} 30p 30p {half:.6e} {T_C2:.6e})",
            "Rc2 c2s c2i 100", "Xc2 c2 c2i vclk 0 sg13g2_inv_4"]


def release_lines(bench, name, release, tstop, detector=True, until="div_clk"):
    """ft_top's TSPC stages, ft_retime and its loads (the P gates, div_clk's route, dummy and the
    detector) on c2 from a source; div_rst from the logic's level (40 ps edges) falls at
    `release`. detector = False leaves the detector out (the release's threshold is the first
    TSPC stage's; the detector's load moves only the edge's last picoseconds). The run ends
    RT_AFTER past until's first rise (held low until the release), or at tstop."""
    keep = RT_KEEP if detector else RT_KEEP - {"ft_bbpd"}
    sub, ports = top_part("ft_rt_part", keep=keep, expose=RAIL_NETS + ["c2"])
    levels = {"div_rst": pwl_text(bench.vdd, [(0, 1), (release, 0)]), "ppreq": 0, "pnreq": 0}
    lines = bench.head(f"model bench: divider release {name}") + [sub, ".options method=trap"]
    lines += rails(bench) + logic_sources(bench.vdd, levels) + c2_source(bench)
    lines += [top_instance("ft_rt_part", ports, RAIL_NETS + ["c2"])]
    lines += loose_ends(ports, set(levels) | {"div_clk", "vdd"}) + ["Cearly early 0 10f"]
    lines += tran(RT_TMAX, tstop, f"{name}.txt", ["v(div_clk)", f"v({RT_STAGE})", "v(div_rst)", "v(c2)", "v(vclk)"],
                  until=(until, 0.5 * bench.vreg, RT_AFTER))
    return lines


def release_run(bench, name, release, detector=True, whole=True):
    """A release at `release` (div_rst through vdd/2): the first rise of the first stage after it
    and, whole, the first div_clk edge. A whole run ends just after that edge, or RT_SPAN after
    the release (the first edge comes some 6.2-6.6 ns after it at typ); a run for the first stage
    alone, just after its rise, or RT_STAGE_SPAN after the release. Returns (release, first
    stage's rise, first div_clk edge or None)."""
    tstop = release + (RT_SPAN if whole else RT_STAGE_SPAN)
    lines = release_lines(bench, name, release, tstop, detector, "div_clk" if whole else RT_STAGE)
    data = bench.run("release", name, lines, {f"{name}.txt": None}, stops=(0, 2))[0][f"{name}.txt"]
    try:
        return release_edges(data["time"], data["v(div_rst)"], data[f"v({RT_STAGE})"], 0.5 * bench.vdd,
                             0.5 * bench.vreg, data["v(div_clk)"] if whole else None)
    except MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


def release_runs(bench, fig):
    """The divider's first edge after its release, as the logic releases it (div_rst falls
    LOGIC_DELAY after a reference edge): against the next reference edge, for the release phase
    that gives the earliest edge, and its spread over c2's phase. c2 is periodic and the held
    divider static, so a release one c2 period later gives its first edge one period later: the
    releases at RT_FIRST and a period after bracket one threshold (the latest release that a c2
    edge still takes), and bisection narrows it, each run read on the first stage's rise (the c2
    edge that took its release: the same as the whole run's, or the next)."""
    r_lo, s_lo, l_lo = release_run(bench, "rt_lo", RT_FIRST)
    fig["rt_first_edge_s"] = l_lo         # the detector's sweep takes its divider edges from here
    lag = fig["rt_release_lag_s"] = r_lo - RT_FIRST   # div_rst's node behind its source's ramp
    bracket = (r_lo, s_lo, r_lo + T_C2, s_lo + T_C2)
    for k in range(RT_STEPS):
        mid = 0.5 * (bracket[0] + bracket[2])
        r_mid, s_mid, _ = release_run(bench, f"rt_b{k}", mid - lag, detector=False, whole=False)
        bracket = narrow(bracket, r_mid, s_mid, T_C2)
    # the bisection's runs leave the detector out: its load delays div_clk's edge by a few ps, so
    # the bracket's first edges are taken from the run with it (rt_lo: the same c2 edge or the next)
    lo, s_low, hi, _ = bracket
    first = divider_edge(s_lo, l_lo, s_low, T_C2)
    least, span, resolution = release_delay((lo, first, hi, first + T_C2), T_C2)
    fig["div_release_delay_s"] = least
    fig["div_release_res_s"] = resolution
    fig["div_release_span_s"] = span
    fig["div_release_phase_s"] = LOGIC_DELAY + least - T_REF


# ---------------------------------------------------------------- ISF, device noise, phase noise

ISF_TMAX = T_OUT / 50           # a difference of two runs: T/50 and T/100 gave the same ISF at typ
KICKS = 16
KICK_Q = 5e-15                  # 1% of the tank's charge swing: small, and 50 times the runs' noise
KICK_W = 8e-12                  # triangle, four time steps
KICK_T0 = 2.6e-9                # the swing is within 1% of its final value by then
BIAS_POINTS = 12
PN_OFFSETS = "dec 4 10 1e8"     # offsets of the phase-noise table (down to 10 Hz for the 1/f^3 corner)
K_BOLTZ = 1.380649e-23


def kick_times(period):
    """Kick times: two periods and 1.15/KICKS of a period apart, so that the kicks walk once
    over the cycle with margin for a frequency some 5% off the one assumed."""
    return KICK_T0 + np.arange(KICKS) * period * (2 + 1.15 / KICKS)


def isf_runs(bench, band, tail, period, fig):
    """The ISF from kicks; returns (Isf, base run table)."""
    kicks = kick_times(period)
    tstop = kicks[-1] + 2.5 * period + 0.3e-9
    peak = 2 * KICK_Q / KICK_W
    tables = {}
    for name, amp in (("isf_base", 0.0), ("isf_kick", peak)):
        points = ["0 0"]
        for t in kicks:
            points += [f"{t:.6e} 0", f"{t + KICK_W / 2:.6e} {amp:.6g}", f"{t + KICK_W:.6e} 0"]
        # a differential charge: into ta, out of tb (the same breakpoints in both runs)
        extra = [f"Ikick tb ta pwl({' '.join(points)})"]
        lines = dco_lines(bench, name, band, 128, tail, tstop, ISF_TMAX, extra=extra)
        tables[name] = bench.run("isf", name, lines, {f"{name}.txt": tstop})[0][f"{name}.txt"]
    base, kick = tables["isf_base"], tables["isf_kick"]
    times, shift = edge_shifts(tank_edges(base), tank_edges(kick), 0.2 * period)
    rises = crossings(base["time"], tank_diff(base), 0.0, "rise")
    centres = kicks + KICK_W / 2
    ends = np.append(kicks[1:], times[-1] + 1e-12)
    steps, spread = [], []
    for k, t in enumerate(kicks):
        # the shift just before this kick, against the shift just before the next one
        d, s = step(times, shift, (t - 0.3e-9, t - 0.01e-9), (ends[k] - 0.3e-9, ends[k] - 0.01e-9), min_edges=2)
        steps.append(d)
        spread.append(s)
    theta = kick_phases(rises, centres)
    h = isf_samples(steps, float(np.median(np.diff(rises))), KICK_Q)
    isf = Isf(theta, h, harmonics=5)
    fig["isf_rms_per_c"] = isf.rms
    fig["isf_dc_per_c"] = isf.dc
    fig["isf_fit_residual_pct"] = 100 * isf.residual / isf.rms
    fig["isf_kick_spread_s"] = float(np.max(spread))
    return isf, base


def bias_points(base, period):
    """ta and tb at BIAS_POINTS phases evenly over one late cycle of the run without kicks, and
    those phases (0 at the rising zero crossing of ta - tb)."""
    t = base["time"]
    rises = crossings(t, tank_diff(base), 0.0, "rise")
    start, end = rises[-3], rises[-2]
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    when = start + (end - start) * phases / (2 * math.pi)
    return phases, np.interp(when, t, base["v(ta)"]), np.interp(when, t, base["v(tb)"])


def netlist_lines(path, seen=None):
    """The lines of a netlist with its .include files read in place (the cells that signoff gives:
    in its runs one file, in hand runs a file of .include lines)."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    out = []
    for line in _logical(path.read_text()):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            out += netlist_lines(Path(path.parent, words[1].strip("'\"")), seen)
        else:
            out.append(line)
    return out


def tank_side_devices(netlist):
    """ft_dco's own transistors with drain or source on the tank (ta, tb), read from the netlist
    the runs simulate (schematic, or the extracted layout with its own device names): their noise
    reaches the tank with one sign over the cycle. Every other device's slow noise reaches it
    through the tail node, whose transfer changes sign with the cycle."""
    lines = netlist_lines(netlist)
    start = next((k for k, l in enumerate(lines) if l.lower().startswith(".subckt ft_dco ")), None)
    if start is None:
        raise BenchError(f"no subcircuit ft_dco in {netlist}")
    pair, on_tank = set(), set()
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if not words or words[0][0].lower() != "x" or not any(w.startswith("sg13_lv_") for w in words):
            continue
        name = words[0].lower()
        d, g, s = words[1:4]
        if d in ("ta", "tb") or s in ("ta", "tb"):
            on_tank.add(name)
            if g in ("ta", "tb"):
                pair.add(name)
    if not pair:
        raise BenchError("no cross-coupled pair found in ft_dco (drain and gate on ta/tb)")
    return pair, on_tank


def noise_lines(bench, band, tail, f0, ta, tb):
    """`.noise` of the DCO and its coil with the tank's nodes held at each bias point: each
    device's contribution to the differential current into the two held nodes (read as a
    voltage across 1 ohm of current-controlled source, which adds no noise), near the carrier
    and at the offsets; and the signed transfer of a current into the tail node to it."""
    sub, ports = top_part("ft_dco_part", keep=DCO_KEEP, expose=RAIL_NETS)
    levels = {**codes(band, 128, tail), "dco_en": 1, "div_rst": 1, "ppreq": 0, "pnreq": 0, "win": 0}
    lines = bench.head("model bench: DCO noise at the cycle's bias points") + [sub]
    lines += rails(bench) + logic_sources(bench.vdd, levels)
    lines += TANK_LOADS["div"] + TANK_LOADS["buf"] + TANK_LOADS["pkd"]
    lines += [f"Vfa ta 0 dc {ta[0]:.6g} ac 1", f"Vfb tb 0 dc {tb[0]:.6g}",
              "Hia nia 0 Vfa 1", "Hid nid nia Vfb -1", "Ics 0 xtop.xdco.cs dc 0",
              top_instance("ft_dco_part", ports, RAIL_NETS)]
    lines += loose_ends(ports, set(levels) | {"ta", "tb", "vdd"})
    lines += [".control", "set sqrnoise", "set filetype=ascii"]
    for j, (a, b) in enumerate(zip(ta, tb)):
        lines += [f"alter Vfa dc = {a:.6g}", f"alter Vfb dc = {b:.6g}",
                  f"noise v(nid) Vfa lin 1 {f0:.6e} {f0:.6e} 1", f"write nz_hf{j}.raw",
                  f"noise v(nid) Vfa {PN_OFFSETS} 1", "setplot previous", f"write nz_lf{j}.raw",
                  "tf v(nid) Ics", "let zcs = transfer_function", f"echo zcs{j} = $&zcs"]
    lines += [".endc"]
    return lines


def dco_device(name):
    """(part, instance) of a noise contributor: part 'dco', 'coil', 'load' or None (bench)."""
    parts = name.split(".")
    if "xdco" in parts:
        return "dco", parts[parts.index("xdco") + 1]
    if "xcoil" in parts:
        return "coil", parts[-1]
    if name.startswith(("rlbuf", "rldiv", "rlpkd")):
        return "load", name
    return None, None


def phase_noise_runs(bench, band, tail, isf, base, k_cs, fig):
    """The DCO's phase noise, an estimate from the ISF and the devices' noise at the bias points.
    Returns the offsets and L(f) in dBc/Hz."""
    period = float(np.median(np.diff(crossings(base["time"], tank_diff(base), 0.0, "rise"))))
    f0 = 1 / period
    phases, ta, tb = bias_points(base, period)
    _, log = bench.run("noise", "dco_noise", noise_lines(bench, band, tail, f0, ta, tb))
    z = np.array([printed(log, f"zcs{j}") for j in range(BIAS_POINTS)])
    pair, on_tank = tank_side_devices(bench.netlist)
    h = isf(phases)
    hf, lf, offsets = {}, {}, None
    for j in range(BIAS_POINTS):
        high = device_noise(read_raw(bench.dir / f"nz_hf{j}.raw"))
        low_raw = read_raw(bench.dir / f"nz_lf{j}.raw")
        low = device_noise(low_raw)
        if offsets is None:
            offsets = np.real(low_raw["frequency"])
        for name, (total, _) in high.items():
            hf.setdefault(name, np.zeros(BIAS_POINTS))[j] = total[0]
        for name, (total, _) in low.items():
            lf.setdefault(name, np.zeros((BIAS_POINTS, offsets.size)))[j] = total
    groups = {"pair": np.zeros(offsets.size), "coil and loads": np.zeros(offsets.size),
              "tail, bias and banks": np.zeros(offsets.size)}
    white = np.zeros(offsets.size)
    per_device = {}
    for name in hf:
        part, inst = dco_device(name)
        if part is None:
            continue
        if part in ("coil", "load"):
            # white and stationary; held nodes would count a coil's low-frequency current that
            # in the oscillator circulates through the coil without charging the tank
            low, signs, group = np.repeat(hf[name][:, None], offsets.size, axis=1), np.ones(BIAS_POINTS), "coil and loads"
        elif inst in on_tank:
            low, signs = lf[name], np.ones(BIAS_POINTS)
            group = "pair" if inst in pair else "tail, bias and banks"
        else:
            # slow noise that reaches the tank through the tail node moves the frequency through
            # the bias (the swing and the capacitances at the tail node), which a charge kick on
            # the tank does not show: it is weighted by the measured frequency per ampere into
            # that node, its current there read back through the node's transfer
            strong = np.abs(z) > 0.5
            at_cs = np.mean(lf[name][strong] / z[strong, None] ** 2, axis=0)
            signs = np.where(z >= 0, 1.0, -1.0)
            s = (2 * math.pi * k_cs) ** 2 * at_cs + dphi_psd(h, signs, np.zeros_like(lf[name]), hf[name])
            groups["tail, bias and banks"] += s
            per_device[name] = s
            white += dphi_psd(h, signs, np.repeat(hf[name][:, None], offsets.size, axis=1), hf[name])
            continue
        s = dphi_psd(h, signs, low, hf[name])
        groups[group] += s
        per_device[name] = s
        white += dphi_psd(h, signs, np.repeat(hf[name][:, None], offsets.size, axis=1), hf[name])
    total = sum(groups.values())
    dbc = ssb_dbc(offsets, total)
    fig["dco_pn_1mhz_dbc"] = float(np.interp(6.0, np.log10(offsets), dbc))
    fig["dco_pn_100khz_dbc"] = float(np.interp(5.0, np.log10(offsets), dbc))
    for group, s in groups.items():
        key = {"pair": "pair", "coil and loads": "coil", "tail, bias and banks": "tail"}[group]
        fig[f"dco_pn_1mhz_{key}_dbc"] = float(np.interp(6.0, np.log10(offsets), ssb_dbc(offsets, s)))
    excess = np.maximum(total - white, total * 1e-12)
    fig["dco_pn_corner_hz"] = corner_hz(offsets, ssb_dbc(offsets, white), ssb_dbc(offsets, excess))
    fig["dco_jitter_10k_75m_s"] = jitter_rms(offsets, dbc, 1e4, 7.5e7, f0)
    # the frequency per ampere into the tail node that the kicks' ISF alone predicts, against the
    # one measured in the DCO run and used above
    fig["dco_hz_per_a_cs_isf"] = float(np.mean(h / 2 * z)) / (2 * math.pi)
    top = sorted(per_device, key=lambda n: -np.interp(6.0, np.log10(offsets), per_device[n]))[:5]
    (bench.dir / "dco_noise.json").write_text(json.dumps(
        {"offset_hz": list(offsets), "dbc_hz": list(dbc),
         "groups_dbc_hz": {g: list(ssb_dbc(offsets, s)) for g, s in groups.items()},
         "top_devices_at_1mhz": top}, indent=1))
    return offsets, dbc



# ---------------------------------------------------------------- detector and receiver

BB_TMAX = 4e-12                 # the detector's sweep: 4 ps at most (the edges take shorter steps)
BB_CAL_TMAX = 8e-12             # the receiver's delays alone
# receiver, its converters, detector, and both inputs' loads: the level detector's clock gate's
# dummy and the logic's clock root with its twin
BB_KEEP = {"ft_refrx", "ft_c2c", "ft_bbpd", "sg13g2_nand2_1", "sg13g2_buf_8"}
BB_DIVIDER = {"ft_div_tspc", "ft_retime", "sg13g2_and2_1"}      # and the divided clock's cells
BB_DROP_INST = ("xcc",)         # the divider's converter: c2 comes from a source here
BB_T0 = 2e-9                    # first reference edge; ref held at vdd/2 until 1 ns before it
BB_EXPOSE = RAIL_NETS + ["c2"]
BB_TAIL = 1.2e-9                # a run ends this long after its last reference edge (twice slow's delay)
BB_CAPTURE_MARGIN = 0.2e-9      # the sweep ends this long after its last capture edge
# phi = t_div - t_ref swept, each cycle's decision time read inside the StrongARM: wide enough
# for a balance point a few ps off, and 0.5 ps apart where the bracket falls, so that it tells a
# balance point within +-1 ps. The edges are placed from runs of the divider alone and the
# receiver alone and land 1-2 ps later than placed (bbpd_skew_miss_ps; the release run's vclk
# carries no receiver current through its 1 ohm), so the dense part is placed below zero; the
# measured skews are used
SKEWS = np.array([-3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0, 1.0, 3.0]) * 1e-12


def bbpd_lines(bench, name, ref_times, tstop, *, vclk=None, divider=False, raw=None):
    """ft_refrx (with its two ft_c2c) and ft_bbpd with the divided clock through ft_top's TSPC
    stages and ft_retime, c2 from a 2.4 GHz source (the tank, CML /2 and ft_c2c left out: the
    detector sees div_clk's edge as ft_retime's driver makes it). The reference from a 0..vdd
    source (50 ohm, 50 ps edges), its rising edges' middles at ref_times, held at vdd/2 until 1 ns
    before the first. divider: with the divided clock, div_rst released at RT_FIRST as in the
    release runs (else the receiver alone: div_clk static)."""
    keep, expose = (BB_KEEP | BB_DIVIDER, BB_EXPOSE) if divider else (BB_KEEP, RAIL_NETS)
    sub, ports = top_part("ft_bb_part", keep=keep, expose=expose, drop_inst=BB_DROP_INST)
    ref = [f"0 {bench.vdd / 2:.4g}", f"{ref_times[0] - 1e-9:.6e} {bench.vdd / 2:.4g}",
           f"{ref_times[0] - 0.95e-9:.6e} 0"]
    for t in ref_times:
        ref += [f"{t - 25e-12:.6e} 0", f"{t + 25e-12:.6e} {bench.vdd:.4g}",
                f"{t + T_REF / 2 - 25e-12:.6e} {bench.vdd:.4g}", f"{t + T_REF / 2 + 25e-12:.6e} 0"]
    resets = [(0, 1), (RT_FIRST, 0)] if divider else [(0, 1)]
    levels = {"div_rst": pwl_text(bench.vdd, resets), "ppreq": 0, "pnreq": 0}
    lines = bench.head(f"model bench: detector run {name}") + [sub, ".options method=trap"]
    lines += rails(bench, vclk=vclk) + logic_sources(bench.vdd, levels)
    lines += c2_source(bench) if divider else []
    lines += [f"Vref refs 0 pwl({' '.join(ref)})", "Rref refs ref 50",
              "* ref_clk's load in ft_peakdet, left out here: the level detector's clock gate",
              "Xpkl pkl_y ref_clk vdco vdco 0 sg13g2_nand2_1",
              top_instance("ft_bb_part", ports, expose)]
    lines += loose_ends(ports, set(levels) | {"ref", "ref_clk", "div_clk", "early", "vdd"})
    lines += ["Cearly early 0 10f"]
    inner = ["v(xtop.xpd.oa)", "v(xtop.xpd.ob)"] if divider else []
    lines += tran(BB_TMAX if divider else BB_CAL_TMAX, tstop, f"{name}.txt",
                  ["v(ref)", "v(ref_clk)", "v(div_clk)", "v(early)", "v(vclk)", *inner], raw=raw)
    return lines


def bb_run(bench, name, ref_times, tstop, **kwargs):
    lines = bbpd_lines(bench, name, ref_times, tstop, **kwargs)
    return bench.run("bbpd", name, lines, {f"{name}.txt": tstop})[0][f"{name}.txt"]


def bb_edges(data):
    half = 0.5 * float(np.median(data["v(vclk)"]))
    t = data["time"]
    return (crossings(t, data["v(ref_clk)"], half, "rise"), crossings(t, data["v(div_clk)"], half, "rise"),
            half)


def ref_delays(data, ref_times):
    """Delay from each reference source edge after the first (the middle of its ramp) to the
    ref_clk edge it makes. The receiver's AC-coupled converters settle over tens of ns after the
    reference starts, so each edge keeps its own delay."""
    ref_clk = bb_edges(data)[0]
    delays = []
    for edge in ref_times[1:]:
        later = ref_clk[ref_clk > edge]
        if later.size == 0 or later[0] - edge > 0.5 * T_REF:
            raise BenchError(f"no ref_clk edge within half a period of the reference edge at {edge:.4g} s")
        delays.append(float(later[0] - edge))
    if not delays:
        raise BenchError("receiver delay: no reference edge after the first")
    return delays


def bb_sweep(bench, name, phis, t_div0, trx):
    """One run, one skew a cycle after a settling cycle, the reference's history as in the
    calibration run (trx: the delay of each of its edges after the first); returns [(phi, early,
    decision time)], phi measured at the detector's ports, early read where the logic captures it
    (ref_clk's falling edge), the decision time from ref_clk's rising edge to the StrongARM's
    outputs parting by half of vclk."""
    cycles = len(phis) + 1
    delays = [trx[0]] + list(trx)
    ref_times = [t_div0 + k * T_REF - delays[k] - ([0.0] + list(phis))[k] for k in range(cycles)]
    # the run ends once the last cycle's decision has been captured (half a period after its
    # ref_clk edge)
    tstop = ref_times[-1] + delays[-1] + T_REF / 2 + BB_CAPTURE_MARGIN
    data = bb_run(bench, name, ref_times, tstop, divider=True, raw=f"{name}.raw")   # for its noise
    bench.decks[name] = (ref_times, tstop)
    ref_clk, div_clk, half = bb_edges(data)
    t, early = data["time"], data["v(early)"]
    out = []
    for k in range(1, cycles):
        centre = ref_times[k] + delays[k]
        r = ref_clk[np.abs(ref_clk - centre) < 0.25 * T_REF]
        if r.size != 1:
            raise BenchError(f"{name}: cycle {k} has {r.size} ref_clk edges")
        d = div_clk[np.abs(div_clk - r[0]) < 0.25 * T_REF]
        if d.size != 1:
            raise BenchError(f"{name}: cycle {k} has {d.size} div_clk edges near ref_clk")
        v = float(np.interp(r[0] + T_REF / 2, t, early))
        if half * 0.6 < v < half * 1.4:
            raise BenchError(f"{name}: early undecided ({v:.3f} V) at the capture edge of cycle {k}")
        bit = int(v > half)
        split = np.abs(data["v(xtop.xpd.oa)"] - data["v(xtop.xpd.ob)"])
        parted = crossings(t, split, half, "rise", r[0], r[0] + T_REF / 2)
        if parted.size == 0:
            raise BenchError(f"{name}: the detector did not decide within half a period in cycle {k}")
        out.append((float(d[0] - r[0]), bit, float(parted[0] - r[0])))
    return out


def bbpd_runs(bench, fig):
    """Receiver delay and its change with vclk (the receiver alone, div_clk static): a run of as
    many reference edges as the sweep, its every node in bb_cal.raw for the receiver's noise, and
    a run of two edges at vclk + 10 mV against its second edge (the same history). Then the
    detector's balance point, regeneration time constant and metastability window, the divider
    released as in the release runs, whose first edge places the reference's edges."""
    cycles = len(SKEWS) + 1
    ref_times = [BB_T0 + k * T_REF for k in range(cycles)]
    cal = bb_run(bench, "bb_cal", ref_times, ref_times[-1] + BB_TAIL, raw="bb_cal.raw")
    trx = ref_delays(cal, ref_times)
    up = bb_run(bench, "bb_cal_up", ref_times[:2], ref_times[1] + BB_TAIL, vclk=f"{bench.vreg + 0.01:.6g}")
    dv = float(np.median(up["v(vclk)"])) - float(np.median(cal["v(vclk)"]))
    fig["tref_s_per_v"] = (ref_delays(up, ref_times[:2])[0] - trx[0]) / dv
    fig["trx_s"] = trx[-1]
    fig["trx_drift_s"] = trx[-1] - trx[0]
    sweep = bb_sweep(bench, "bb_sweep", alternate(SKEWS), fig["rt_first_edge_s"], trx)
    fig["bbpd_skew_miss_s"] = max(abs(phi - want) for (phi, _, _), want in zip(sweep, alternate(SKEWS)))
    low, high = flip([(phi, bit) for phi, bit, _ in sweep])
    fig["bbpd_offset_s"] = 0.5 * (low + high)
    fig["bbpd_offset_res_s"] = 0.5 * (high - low)
    # regeneration: every cycle's decision time
    offset, tau, decide = regeneration([(phi, d) for phi, _, d in sweep], low, high)
    fig["bbpd_offset_fit_s"] = offset
    fig["bbpd_tau_s"] = tau
    fig["bbpd_decide_1ps_s"] = decide
    # the skew whose decision would come at the capture edge (ref_clk's fall, half a period
    # later): an extrapolation along the regeneration law, far below what a transient resolves
    fig["bbpd_window_s"] = window(tau, decide, T_REF / 2)


# ---------------------------------------------------------------- output buffer

BUF_TMAX = 4e-12                # the delay per volt at 2 ps a step agreed within 0.4% (every corner)
BUF_STEP, BUF_END = 7e-9, 12e-9


def buffer_lines(bench, name, step_mv, raw=None):
    """ft_buf as ft_top joins it, on a tank-like sine (+-0.25 V a side through 165 ohm, half the
    tank's parallel resistance) into 200 fF of MIM; vclk steps by step_mv at BUF_STEP."""
    sub, ports = top_part("ft_buf_part", keep={"ft_buf"}, expose=RAIL_NETS)
    v0, v1 = bench.vreg, bench.vreg + step_mv * 1e-3
    vclk = f"pwl(0 {v0:.6g} {BUF_STEP:.6e} {v0:.6g} {BUF_STEP + 0.2e-9:.6e} {v1:.6g})"
    lines = bench.head(f"model bench: output buffer run {name}") + [sub, ".options method=trap"]
    lines += rails(bench, vclk=vclk)
    lines += [f"Vsa sa 0 sin(0 0.25 {F_OUT:.6g} 0 0 0)", f"Vsb sb 0 sin(0 0.25 {F_OUT:.6g} 0 0 180)",
              "Rsa sa ta 165", "Rsb sb tb 165", "Xcl clk_out 0 cap_cmim w=11.5u l=11.5u",
              top_instance("ft_buf_part", ports, RAIL_NETS)]
    lines += loose_ends(ports, {"ta", "tb", "clk_out", "vdd"})
    lines += tran(BUF_TMAX, BUF_END, f"{name}.txt", ["v(clk_out)", "v(vclk)"], raw=raw)
    return lines


def buffer_runs(bench, fig):
    """Output delay per volt of vclk: clk_out's edges with vclk stepped 10 mV against the same
    deck without the step (the duty loop's own settling is common to both and drops out)."""
    runs = {}
    for name, mv in (("buf_base", 0.0), ("buf_step", 10.0)):
        raw = "buf_base.raw" if mv == 0 else None       # for the buffer's noise
        runs[name] = bench.run("buffer", name, buffer_lines(bench, name, mv, raw),
                               {f"{name}.txt": BUF_END})[0][f"{name}.txt"]
    base, moved = runs["buf_base"], runs["buf_step"]
    half = 0.5 * bench.vreg
    times, shift = edge_shifts(crossings(base["time"], base["v(clk_out)"], half, "rise"),
                               crossings(moved["time"], moved["v(clk_out)"], half, "rise"), 50e-12)
    before = level(times, shift, BUF_STEP - 2e-9, BUF_STEP)[0]
    if before != 0.0:
        raise BenchError("the two buffer decks differ before the vclk step")
    after, _ = level(times, shift, BUF_STEP + 1.5e-9, BUF_END - 0.1e-9)
    t = moved["time"]
    dv = (float(np.mean(moved["v(vclk)"][t > BUF_STEP + 1.5e-9]))
          - float(np.mean(base["v(vclk)"][t > BUF_STEP + 1.5e-9])))
    fig["tbuf_s_per_v"] = after / dv


# clk_out's rising edge, last stage first: the six inverters from the tank's sine
BUF_CHAIN = ["xtop.xbuf.d5", "xtop.xbuf.d4", "xtop.xbuf.d3", "xtop.xbuf.d2", "xtop.xbuf.d1"]
BUF_NZ_SWEEP = "dec 4 1e4 1e9"  # the stages' noise from the jitter band's bottom to the white floor
BUF_NZ_OFFSETS = 21             # the sweep's points up to 1e9 Hz: 1e4 .. 1e9 at four a decade


def buffer_noise(bench, fig):
    """The output buffer's random jitter at clk_out (outside the loop), an estimate: its stages
    from the tank's sine to clk_out at the last clk_out rise of the run without the vclk step,
    every node held at each stage's mid-swing instant, `.noise` from 10 kHz to 1 GHz of the
    current into the stage's node; each stage's slow (flicker) noise moves every edge alike,
    its white floor (1 GHz) is new at each edge (ftpll.pathnoise.edge_psd). Returns the
    time-error density at clk_out (offsets, s^2/Hz one-sided)."""
    data = read_binary_raw(bench.dir / "buf_base.raw")
    half = 0.5 * bench.vreg
    rises = crossings(data["time"], data["v(clk_out)"], half, "rise")
    if rises.size < 2:
        raise BenchError("output buffer noise: clk_out has no rising edges in the run without the step")
    end = float(rises[-1]) + 5e-12
    cut = data["time"] <= end
    data = {k: v[cut] for k, v in data.items()}
    stages = path_stages(data, "clk_out", BUF_CHAIN, end)
    circuit = buffer_lines(bench, "buf_base", 0.0)
    _, log = bench.run("bufnoise", "nz_buf", noise_deck(bench, "nz_buf", circuit, data, stages,
                                                       sweep=BUF_NZ_SWEEP))
    total, sigmas, offsets = None, [], None
    for j, (stage, _, dt) in enumerate(stages):
        spectrum = read_raw(bench.dir / f"nz_buf_{j}.raw")
        f = np.real(spectrum["frequency"])
        s_i = np.real(spectrum["onoise_spectrum"])
        if f.size != BUF_NZ_OFFSETS:
            raise BenchError(f"output buffer noise: stage {stage} has {f.size} noise points, {BUF_NZ_OFFSETS} expected")
        current = printed(log, f"i{j}a")
        sigmas.append(stage_jitter(float(s_i[-1]), current, dt))
        keep = f < 1.5e8                                 # the jitter band and a point past it
        psd = edge_psd(f[keep], s_i[keep], float(s_i[-1]), current, dt, F_OUT)
        offsets = f[keep]
        total = psd if total is None else total + psd
    fig["buf_edge_jitter_s"] = path_jitter(sigmas)       # each edge's white part
    fig["buf_stage_max_s"] = max(sigmas)
    return offsets, total


# ---------------------------------------------------------------- the detector's own noise

BBPD_SIDES = (("xtop.xpd.xa", "xtop.xpd.dp", "xtop.xpd.d_n"),   # div_clk's side: pair drain, gate, NAND
              ("xtop.xpd.xb", "xtop.xpd.rp", "xtop.xpd.r_n"))   # ref_clk's side


def bbpd_stages(data, r0):
    """The detector's own stages in the cycle whose ref_clk edge is at r0, each side: the input
    pair's drain falling in the race (the last fall before 0.4 of a period after r0: the pair's
    nodes are held low until ref_clk's reset), its gate's rising edge and the NAND before it.
    Returns [(node, t_mid, dt)]."""
    t = data["time"]
    before = r0 + 0.4 * T_REF
    stages = []
    for drain, gate, nand in BBPD_SIDES:
        try:
            v = data[f"v({drain})"]
        except KeyError:
            raise BenchError(f"detector noise: node {drain} is not in the run") from None
        span = (t > r0 - 0.5e-9) & (t <= before)
        try:
            stages.append((drain, *ramp(t, v, float(np.min(v[span])), float(np.max(v[span])), "fall", before)))
        except (MeasureError, ValueError) as error:
            raise BenchError(f"detector noise: {drain} has no race in the cycle at {r0:.4g} s ({error})") from None
        if stages[-1][1] < r0:
            raise BenchError(f"detector noise: {drain} fell before ref_clk rose at {r0:.4g} s")
        stages += path_stages(data, gate, [nand], stages[-1][1] + 0.3e-9)
    return stages


def bbpd_noise(bench, fig, deck):
    """The detector's own random jitter at its inputs, an estimate: the StrongARM's input pair
    and the two front ends (NAND and edge driver) in the detector's last sweep cycle, every node
    held at each stage's mid-swing instant, `.noise` of the current into the stage's node (white,
    as the clock path's). Both sides' stages add in power: the race compares their timing. The
    regenerating latch behind the pair is left out (its noise is divided by the pair's gain)."""
    ref_times, tstop = deck
    data = read_binary_raw(bench.dir / "bb_sweep.raw")
    ref_clk, _, _ = bb_edges(data)
    if ref_clk.size < 2:
        raise BenchError("detector noise: no ref_clk edges in the sweep")
    stages = bbpd_stages(data, float(ref_clk[-1]))
    circuit = bbpd_lines(bench, "bb_sweep", ref_times, tstop, divider=True)
    sigmas, fig["bbpd_jitter_s"] = path_noise(bench, "nz_bbpd", circuit, data, stages, group="bbpdnoise")
    fig["bbpd_pair_jitter_s"] = path_jitter(sigmas[0:1] + sigmas[3:4])
    fig["bbpd_stage_max_s"] = max(sigmas)


# ---------------------------------------------------------------- LDO rejection and output impedance

RSHUNTS = (1e11, 1e10, 3e9)     # the weakest shunt with which the whole chip's operating point converges


def chip_lines(bench, title, vdd, rshunt, seed):
    """ft_top whole (every block on transistors, both LDOs on their real loads) on the supply
    (vdd, with ac 1) through the package (0.1 ohm, 1 nH), logic inputs from the logic's levels
    through 1 kohm (band 32, fine 128, tail 18, no request, DCO enabled, dividers running), ref
    static at vdd/2 (the receiver is self-biased), clk_out into 200 fF; no analysis line. seed:
    the .nodeset line of ft_bias's own operating point."""
    levels = {**codes(32, 128, 18), "dco_en": 1, "div_rst": 0, "ppreq": 0, "pnreq": 0, "win": 0}
    _, ports = top_part("unused", keep=set())
    lines = bench.head(title) + [f".include {ROOT / 'cells' / 'ft_top.spice'}"]
    # gmin stepping fails on the whole chip where source stepping finds its point (at slow it
    # took minutes to fail): it is left out. ft_bias's own operating point seeds the bias core
    # (ftpll/opseed.py).
    lines += [f"* rshunt: {rshunt:g} ohm from each node to ground, the weakest that converges here",
              f".options method=trap gminsteps=0 rshunt={rshunt:g}", seed,
              f"Vsup sup 0 dc {vdd} ac 1", "Rpkg sup sl 0.1", "Lpkg sl vdd 1n"]
    lines += logic_sources(bench.vdd, levels)
    lines += [f"Vref refs 0 {bench.vdd / 2:.4g}", "Rref refs ref 50", "Xcl clk_out 0 cap_cmim w=11.5u l=11.5u",
              top_instance("ft_top", ports, [])]
    return lines


def psrr_lines(bench, rshunt, seed):
    """The whole chip (chip_lines) at vdd - 60 mV, AC: the supply's rejection at 1, 10 and
    100 MHz."""
    lines = chip_lines(bench, "model bench: LDO rejection, ft_top whole", round(bench.vdd - 0.06, 4), rshunt, seed)
    lines += [".control", "set filetype=ascii", "ac dec 1 1e6 1e8",
              "write psrr.raw v(vdd) v(xtop.vdco) v(xtop.vclk)", ".endc"]
    return lines


def chip_run(bench, group, name, make_lines, seed):
    """A whole-chip deck, each shunt of RSHUNTS in turn until its operating point converges;
    returns the shunt."""
    for rshunt in RSHUNTS:
        try:
            bench.run(group, name, make_lines(bench, rshunt, seed))
            return rshunt
        except BenchError:
            if rshunt == RSHUNTS[-1]:
                raise
    raise BenchError("no shunt to try")


def psrr_runs(bench, fig):
    """The LDOs' rejection; returns ft_bias's seed for the other whole-chip deck."""
    deck = opseed.bias_deck(bench.header, bench.netlist, bench.vdd).splitlines()
    _, log = bench.run("psrr", "bias_seed", [line for line in deck if line.strip().lower() != ".end"])
    try:
        seed = opseed.nodesets(log)
    except MeasureError as error:
        raise BenchError(f"ft_bias's seed: {error}") from None
    rshunt = chip_run(bench, "psrr", "psrr", psrr_lines, seed)
    data = read_raw(bench.dir / "psrr.raw")
    f = np.real(data["frequency"])
    fig["psrr_rshunt_gohm"] = rshunt / 1e9
    for tag, node in (("a", "v(xtop.vdco)"), ("b", "v(xtop.vclk)")):
        for freq in (1e6, 1e7, 1e8):
            fig[f"psrr_{tag}_{int(freq / 1e6)}mhz_db"] = psrr_db(f, data["v(vdd)"], data[node], freq)
    return seed


# ---------------------------------------------------------------- rail and bias noise (estimate)

RAIL_OFFSETS = "dec 4 10 1e8"   # as the DCO's phase-noise table
# what each noise output counts: the LDO that makes the rail and ft_bias, whose vref feeds it; and
# the tail mirror's gate-source voltage, from ft_bias's iref_dco alone (its own diode and filter
# are the DCO's devices, in the DCO's estimate; vdco's part of it is in the pushing)
RAIL_NOISE = {"vdco": ("v(xtop.vdco)", ("xldoa", "xbias")),
              "vclk": ("v(xtop.vclk)", ("xldob", "xbias")),
              "vgs": ("v(xtop.xdco.vbf, xtop.vdco)", ("xbias",))}


def rail_noise_lines(bench, rshunt, seed):
    """The whole chip (chip_lines) at the corner's supply, `.noise` of vdco, vclk and the DCO's
    tail gate-source voltage (vbf against vdco) over the offsets, every device's share kept."""
    lines = chip_lines(bench, "model bench: rail and bias noise, ft_top whole", bench.vdd, rshunt, seed)
    lines += [".control", "set sqrnoise", "set filetype=ascii"]
    for name, (out, _) in RAIL_NOISE.items():
        lines += [f"noise {out} Vsup {RAIL_OFFSETS} 1", "setplot previous", f"write rn_{name}.raw"]
    return lines + [".endc"]


def block_of(device):
    """The ft_top instance (xldoa, xbias, ...) that a noise contributor of the whole chip is in,
    or None (a bench element)."""
    parts = device.split(".")
    return parts[parts.index("xtop") + 1] if "xtop" in parts[:-1] else None


def rail_noise_runs(bench, fig, seed):
    """Noise densities (V^2/Hz, one-sided) of vdco and vclk from their LDO and ft_bias, and of the
    tail mirror's gate-source voltage from ft_bias's iref_dco, with the devices at the whole
    chip's operating point (the DCO, dividers and buffer as DC loads): an estimate from `.noise`.
    Returns {name: (offsets, density)}."""
    rshunt = chip_run(bench, "railnoise", "rail_noise", rail_noise_lines, seed)
    fig["rail_noise_rshunt_gohm"] = rshunt / 1e9
    out = {}
    for name, (_, blocks) in RAIL_NOISE.items():
        data = read_raw(bench.dir / f"rn_{name}.raw")
        f = np.real(data["frequency"])
        devices = device_noise(data)
        mine = [total for device, (total, _) in devices.items() if block_of(device) in blocks]
        if not mine:
            raise BenchError(f"rail noise {name}: no contributor in {', '.join(blocks)}")
        density = np.sum(mine, axis=0)
        out[name] = (f, density)
        fig[f"{name}_noise_1mhz_nv"] = 1e9 * math.sqrt(float(np.interp(6.0, np.log10(f), density)))
    return out


def ripple_figures(fig):
    """The DCO's frequency ripple at f_ref (peak): the ripple that the drivers and the level
    detector leave on vdco through LDO A (drivers run), times the pushing (dco runs)."""
    fig["dco_ripple_hz"] = abs(fig["kpush_hz_per_v"]) * fig["vdco_ripple_fref_v"]


# ---------------------------------------------------------------- code drivers on vdco

DRV_TMAX = 20e-12               # the drivers' edges take their own shorter steps; at 10 ps the
                                # delays agreed within 0.8% and the ripple within 0.5% (every corner)
DRV_BITS = (0.5e-9, 1.5e-9)     # every fine bit up, then down (the kit drivers' delays)
DRV_T0 = 2.5e-9                 # first reference edge of the pattern of lock
DRV_PWIN = 2.25e-9              # pwin opens this long after a reference edge (ft_retime, in lock)
DRV_CYCLES = 3                  # the pattern's first cycle settles, its whole period after is read
# ref_clk, from a bench inverter here, carries the level detector and the logic's clock root
DRV_KEEP = {"ft_coil", "ft_dco", "ft_peakdet", "sg13g2_and2_1", "ft_ldo", "sg13g2_buf_8"}


def drivers_lines(bench, name):
    """The DCO stopped (dco_en = 0: the core draws nothing, the tank rests at 0 V), its coil, the
    level detector and ft_top's P-unit gates, vdco from ft_top's LDO A (at light load: at f_ref
    its 1.5 nF output capacitance sets its impedance, not the pass device's current). The
    codes as the loop deck's logic drives them (0..vdd, 40 ps edges). First all eight fine bits
    up, then down (the kit drivers' delays); then, from DRV_T0, the pattern of lock that repeats
    every two reference cycles, each change LOGIC_DELAY after a reference edge: a pp window and
    the sigma-delta's LSB up, then a pn window and the LSB down; the level detector clocked by
    ref_clk every cycle."""
    sub, ports = top_part("ft_drv_part", keep=DRV_KEEP, expose=RAIL_NETS + ["pwin", "vref"],
                          drop_inst=("xldob", "xlckd"))
    edges = [DRV_T0 + k * T_REF for k in range(DRV_CYCLES)]
    when = [e + LOGIC_DELAY for e in edges]
    levels = {**codes(32, 0, 16), "dco_en": 0, "div_rst": 1, "win": 0}
    for bit in range(8):
        steps = [(0, 0), (DRV_BITS[0], 1), (DRV_BITS[1], 0)]
        if bit == 0:
            steps += [(w, (k + 1) % 2) for k, w in enumerate(when)]
        levels[f"fine{bit}"] = pwl_text(bench.vdd, steps)
    levels["ppreq"] = pwl_text(bench.vdd, [(0, 0)] + [(w, (k + 1) % 2) for k, w in enumerate(when)])
    levels["pnreq"] = pwl_text(bench.vdd, [(0, 0)] + [(w, k % 2) for k, w in enumerate(when)])
    # pwin as ft_retime's buffer gives it: a quarter period, from a source through a kit inverter
    win = [f"0 {bench.vreg:.6g}"]
    for e in edges:
        a, b = e + DRV_PWIN, e + DRV_PWIN + T_REF / 4
        win += [f"{a - 20e-12:.6e} {bench.vreg:.6g}", f"{a + 20e-12:.6e} 0",
                f"{b - 20e-12:.6e} 0", f"{b + 20e-12:.6e} {bench.vreg:.6g}"]
    ref = ["0 0"]
    for e in edges:
        ref += [f"{e - 20e-12:.6e} 0", f"{e + 20e-12:.6e} {bench.vreg:.6g}",
                f"{e + T_REF / 2 - 20e-12:.6e} {bench.vreg:.6g}", f"{e + T_REF / 2 + 20e-12:.6e} 0"]
    lines = bench.head(f"model bench: code drivers {name}") + [sub, ".options method=trap"]
    lines += rails(bench, ldo_a=True) + logic_sources(bench.vdd, levels)
    lines += [f"Vpw pws 0 pwl({' '.join(win)})", "Rpw pws pwi 100", "Xpw pwin pwi vclk 0 sg13g2_inv_2",
              f"Vrc rcs 0 pwl({' '.join(ref)})", "Rrc rcs rci 100", "Xrcb rcb rci vclk 0 sg13g2_inv_2",
              "Xrc ref_clk rcb vclk 0 sg13g2_inv_4",
              top_instance("ft_drv_part", ports, RAIL_NETS + ["pwin", "vref"])]
    lines += loose_ends(ports, set(levels) | {"ta", "tb", "ref_clk", "swing_hi", "vdd"})
    vectors = ["v(vdco)"] + [f"v(fine{b})" for b in range(8)]
    vectors += [f"v(xtop.xdco.f{b}g)" for b in range(8)]
    tstop = edges[-1] + T_REF
    return lines + tran(DRV_TMAX, tstop, f"{name}.txt", vectors), tstop, edges


def drivers_runs(bench, fig):
    """The code delay (the logic's clock to output as the loop deck models it, plus the kit
    drivers on vdco: each fine bit's input at vdd/2 to its gate node at vdco/2, both edges) and
    the ripple at f_ref that the drivers and the level detector leave on vdco in lock."""
    lines, tstop, edges = drivers_lines(bench, "drv")
    data = bench.run("drivers", "drv", lines, {"drv.txt": tstop})[0]["drv.txt"]
    t = data["time"]
    vdco = float(np.median(data["v(vdco)"]))
    delays = {}
    for bit in range(8):
        found = []
        for e_in, e_out in (("rise", "fall"), ("fall", "rise")):
            found += driver_delays(t, data[f"v(fine{bit})"], data[f"v(xtop.xdco.f{bit}g)"], 0.5 * bench.vdd,
                                   0.5 * vdco, e_in, e_out, 0.0, DRV_T0)
        if len(found) != 2:
            raise BenchError(f"fine bit {bit}: {len(found)} driver edges before the pattern, two expected")
        delays[bit] = float(np.mean(found))
    # the loop's fine code moves by its LSB (the sigma-delta) every cycle: its driver times it
    fig["code_driver_lsb_s"] = delays[0]
    fig["code_driver_max_s"] = max(delays.values())
    fig["code_delay_s"] = LOGIC_DELAY + delays[0]
    # the pattern repeats every two cycles: f_ref's component over the last two
    fig["vdco_ripple_fref_v"] = tone(t, data["v(vdco)"], F_REF, edges[1], 2, detrend=True)
    fig["vdco_drv_v"] = vdco


# ---------------------------------------------------------------- clock path noise (estimate)

NZ_F = 1e9                      # the devices' white noise, read well above their flicker corner


def path_stages(data, end_node, chain, before):
    """The stages of one rising edge of a clock path's end node (its last before `before`),
    walking back through chain (nodes, or (a, b) pairs read as a - b; last stage first): each
    stage's crossing is its last mid-swing crossing, either way, before the next stage's, its
    swing the extremes of the 1.5 ns before that. Returns [(stage, t_mid, dt)], end node first."""
    t = data["time"]
    stages, when = [], before
    for k, stage in enumerate([end_node] + list(chain)):
        pair = isinstance(stage, tuple)
        try:
            v = data[f"v({stage[0]})"] - data[f"v({stage[1]})"] if pair else data[f"v({stage})"]
        except KeyError as error:
            raise BenchError(f"clock path: node {error} is not in the run") from None
        window = (t > when - 1.5e-9) & (t <= when)
        low, high = float(np.min(v[window])), float(np.max(v[window]))
        best = None
        for edge in (("rise",) if k == 0 else ("rise", "fall")):
            try:
                found = ramp(t, v, low, high, edge, when)
            except MeasureError:
                continue
            if best is None or found[0] > best[0]:
                best = found
        if best is None or when - best[0] > 1.0e-9:
            raise BenchError(f"clock path: no crossing of {stage} within 1 ns before {when:.4g} s")
        stages.append((stage, best[0], best[1]))
        when = best[0]
    return stages


def noise_deck(bench, name, circuit, data, stages, sweep=None):
    """The run's circuit with every node held (voltage sources) at its value of each stage's
    instant in turn; the holding sources of each stage's nodes read its noise current (1 ohm
    current-controlled sources) and its charging current (the operating point). sweep: the
    noise analysis's frequencies (NZ_F alone unless given)."""
    nodes = node_voltages(data)
    driven = set()
    for line in circuit:
        words = line.split()
        if words and words[0][0].lower() == "v" and len(words) > 2:
            driven.update(w.lower() for w in words[1:3])
    # the coil's inner nodes stay free: its inductors are shorts at DC, and two held ends would
    # make a loop of sources
    held = sorted(n for n in nodes if n not in driven and n != "0" and ".xcoil." not in n)
    index = {n: k for k, n in enumerate(held)}
    targets = sorted({n for stage, _, _ in stages for n in (stage if isinstance(stage, tuple) else (stage,))})
    for n in targets:
        if n not in index:
            raise BenchError(f"clock path noise: node {n} is not in the run")
    end = next((k for k, l in enumerate(circuit) if l.lower().startswith(".tran")), len(circuit))
    lines = [l for l in circuit[1:end] if not l.lower().startswith(".options")]
    lines += [".options method=trap", "Vnzin nzin 0 dc 0 ac 1", "Rnzin nzin 0 1k"]
    lines += [f"Vh{k} {n} 0 dc 0" for k, n in enumerate(held)]
    lines += [f"Hn{index[n]} hn{index[n]} 0 Vh{index[n]} 1" for n in targets]
    lines += [".control", "set sqrnoise", "set filetype=ascii"]
    t = data["time"]
    for j, (stage, when, _) in enumerate(stages):
        for n in held:
            lines.append(f"alter Vh{index[n]} dc = {at(t, nodes[n], when):.9g}")
        pair = stage if isinstance(stage, tuple) else (stage,)
        out = ", ".join(f"hn{index[n]}" for n in pair)
        lines += ["op"] + [f"let ih = i(vh{index[n]})" for n in pair[:1]] + [f"echo i{j}a = $&ih"]
        if len(pair) == 2:
            lines += [f"let ih = i(vh{index[pair[1]]})", f"echo i{j}b = $&ih"]
        if sweep is None:
            lines += [f"noise v({out}) Vnzin lin 1 {NZ_F:.3e} {NZ_F:.3e} 1", f"write {name}_{j}.raw"]
        else:                           # the spectrum alone (the plot before the integrated one)
            lines += [f"noise v({out}) Vnzin {sweep}", "setplot previous", f"write {name}_{j}.raw"]
    lines += [".endc"]
    return [f"* model bench: clock path noise {name}"] + lines


def path_noise(bench, name, circuit, data, stages, group="pathnoise"):
    """rms jitter (s) of each stage and of the path: an estimate."""
    _, log = bench.run(group, name, noise_deck(bench, name, circuit, data, stages))
    sigmas = []
    for j, (stage, _, dt) in enumerate(stages):
        spectrum = read_raw(bench.dir / f"{name}_{j}.raw")
        s_i = float(np.real(spectrum["onoise_spectrum"])[0])
        current = printed(log, f"i{j}a")
        if isinstance(stage, tuple):
            current -= printed(log, f"i{j}b")
        sigmas.append(stage_jitter(s_i, current, dt))
    return sigmas, path_jitter(sigmas)


# the rising edge of div_clk, last stage first: the retimer's set node, the first TSPC stage's q1
# and its dynamic node z1, ft_c2c's output, inverter and input pair, the CML /2's outputs
DIV_CHAIN = ["xtop.xrt.dd", "xtop.q1", "xtop.z1", "xtop.c2", "xtop.xcc.a",
             ("xtop.xcc.y", "xtop.xcc.x"), ("xtop.d1p", "xtop.d1n")]


def ref_chain(data):
    """The rising edge of ref_clk, last stage first, through the copy (A or B) whose q rose last:
    the set node, the copy's q and dynamic node, its converter's output, inverter and pair."""
    t = data["time"]
    last = {}
    for copy in "ab":
        q = data[f"v(xtop.xrx.q{copy})"]
        rises = crossings(t, q, 0.5 * float(np.max(q)), "rise")
        last[copy] = float(rises[-1]) if rises.size else -1.0
    copy = max(last, key=last.get)
    conv = {"a": "xtop.xcra", "b": "xtop.xcrb"}[copy]
    return ["xtop.xrx.ddr", f"xtop.xrx.q{copy}", f"xtop.xrx.x{copy}.z", f"xtop.r{copy}", f"{conv}.a",
            (f"{conv}.y", f"{conv}.x")]


def div_path_noise(bench, fig, band, tail):
    """The divided clock's random jitter at the detector's input, an estimate: its stages from the
    tank to div_clk at the divider edge after the vclk step in the P-step deck's run without
    requests. The CML /2's and converters' resistors count where they load a stage's node."""
    data = read_binary_raw(bench.dir / "p_base.raw")
    cut = data["time"] <= fig["tdiv_edge_s"] + 0.2e-9
    data = {k: v[cut] for k, v in data.items()}
    stages = path_stages(data, "div_clk", DIV_CHAIN, fig["tdiv_edge_s"] + 0.2e-9)
    circuit = pstep_lines(bench, "p_base", band, tail)
    sigmas, fig["div_path_jitter_s"] = path_noise(bench, "nz_div", circuit, data, stages)
    fig["div_path_stage_max_s"] = max(sigmas)


def ref_path_noise(bench, fig):
    """The received reference's random jitter at the detector's input, an estimate: its stages
    from ref to ref_clk at the second edge of the detector's first run. The detector's own noise
    and the receiver's AC-coupled input (rp, rn, g) are left out."""
    data = read_binary_raw(bench.dir / "bb_cal.raw")
    ref_times = [BB_T0 + k * T_REF for k in range(len(SKEWS) + 1)]
    end = ref_times[-1] + BB_TAIL
    stages = path_stages(data, "ref_clk", ref_chain(data), end)
    circuit = bbpd_lines(bench, "bb_cal", ref_times, end)
    sigmas, fig["ref_path_jitter_s"] = path_noise(bench, "nz_ref", circuit, data, stages)
    fig["ref_path_stage_max_s"] = max(sigmas)


# ---------------------------------------------------------------- the model

MODEL_FIGURES = ("lock_us", "lock_misses", "handover_lsb", "jitter_ps", "jitter_td_ps", "bw_mhz",
                 "pm_deg", "peaking_db", "dj_pp_ps", "spur_dbc")
# each source's share of the jitter estimate (ftpll.model.phase_noise_estimate's names)
JITTER_SHARES = {"reference": "jitter_ref_ps", "clock path": "jitter_clkpath_ps",
                 "detector": "jitter_bbpd_ps", "bang-bang": "jitter_bb_ps", "sigma-delta": "jitter_sd_ps",
                 "DCO": "jitter_dco_ps", "output buffer": "jitter_buf_ps", "LDO A (vdco)": "jitter_ldo_a_ps",
                 "LDO B (vclk)": "jitter_ldo_b_ps", "bias (tail)": "jitter_bias_ps"}


def latency_cycles():
    """Rising edges from the detector's decision to the code's move: 1, plus PIPE (rtl/ft_pi.sv)."""
    text = (ROOT / "rtl" / "ft_pi.sv").read_text()
    found = re.findall(r"parameter\s+bit\s+PIPE\s*=\s*1'b([01])", text)
    if len(found) != 1:
        raise BenchError("rtl/ft_pi.sv: no single 'parameter bit PIPE = 1'bN'")
    return 1 + int(found[0])


def parameters(fig, offsets, dbc):
    """The model's parameter dict (SI units), as the contract between the block runs and
    ftpll/model.py names them."""
    return {
        "f_ref": F_REF, "n_div": N_DIV,
        "kfine_hz": fig["kfine_hz"], "band_step_hz": fig["band_step_hz"],
        "tail_step_hz": fig["tail_step_hz"], "kpush_hz_per_v": fig["kpush_hz_per_v"],
        "p_step_pos_s": fig["p_step_pos_s"], "p_step_neg_s": fig["p_step_neg_s"],
        "bbpd_offset_s": fig["bbpd_offset_s"], "bbpd_window_s": fig["bbpd_window_s"],
        "latency_cycles": latency_cycles(), "code_delay_s": fig["code_delay_s"],
        "dco_pn": {"offset_hz": [float(f) for f in offsets], "dbc_hz": [float(d) for d in dbc]},
        "ref_floor_dbc_hz": -150.0,
        "clk_path_jitter_s": fig["clk_path_jitter_s"],
        "div_release_phase_s": fig["div_release_phase_s"], "div_release_span_s": fig["div_release_span_s"],
        "tdiv_s_per_v": fig["tdiv_s_per_v"], "tref_s_per_v": fig["tref_s_per_v"],
        "tbuf_s_per_v": fig["tbuf_s_per_v"],
        "psrr_a_db": {k: fig[f"psrr_a_{m}mhz_db"] for k, m in (("1e6", 1), ("1e7", 10), ("1e8", 100))},
        "psrr_b_db": {k: fig[f"psrr_b_{m}mhz_db"] for k, m in (("1e6", 1), ("1e7", 10), ("1e8", 100))},
        "dco_ripple_hz": fig["dco_ripple_hz"],
        "p_window_s": 0.5e-9 * (fig["p_window_pp_ns"] + fig["p_window_pn_ns"]),
        "bbpd_jitter_s": fig["bbpd_jitter_s"],
        "buf_jitter_psd": table(*fig["buf_psd"], "s2_hz"),
        "vdco_noise": table(*fig["rail_noise"]["vdco"], "v2_hz"),
        "vclk_noise": table(*fig["rail_noise"]["vclk"], "v2_hz"),
        "bias_vgs_noise": table(*fig["rail_noise"]["vgs"], "v2_hz"),
        "kvgs_hz_per_v": fig["dco_hz_per_v_vgs"],
    }


def table(offsets, density, unit):
    """A density table as the model takes it: {"offset_hz": [...], unit: [...]}."""
    return {"offset_hz": [float(f) for f in offsets], unit: [float(d) for d in density]}


# Block figures printed, in print units: (name, key in fig, scale)
PRINTED = [
    ("dco_preset_band", "dco_preset_band", 1), ("dco_tail_code", "dco_tail_code", 1),
    ("dco_f_preset_ghz", "dco_f_preset_ghz", 1), ("dco_swing_v", "dco_swing_v", 1),
    ("kfine_khz", "kfine_hz", 1e-3), ("band_step_mhz", "band_step_hz", 1e-6),
    ("tail_step_khz", "tail_step_hz", 1e-3), ("kpush_mhz_per_v", "kpush_hz_per_v", 1e-6),
    ("dco_mhz_per_ma_cs", "dco_hz_per_a_cs", 1e-9), ("dco_mhz_per_ma_cs_isf", "dco_hz_per_a_cs_isf", 1e-9),
    ("p_step_pos_ps", "p_step_pos_s", 1e12), ("p_step_neg_ps", "p_step_neg_s", 1e12),
    ("p_step_noise_ps", "p_step_noise_s", 1e12), ("p_req_edge_ps", "p_req_edge_s", 1e12),
    ("p_window_pp_ns", "p_window_pp_ns", 1), ("p_window_pn_ns", "p_window_pn_ns", 1),
    ("p_pulses_per_request", "p_pulses_per_request", 1),
    ("tdiv_ps_per_mv", "tdiv_s_per_v", 1e9), ("tref_ps_per_mv", "tref_s_per_v", 1e9),
    ("s_clk_ps_per_mv", "s_clk_s_per_v", 1e9), ("tbuf_ps_per_mv", "tbuf_s_per_v", 1e9),
    ("trx_ps", "trx_s", 1e12),
    ("bbpd_offset_ps", "bbpd_offset_s", 1e12), ("bbpd_offset_res_ps", "bbpd_offset_res_s", 1e12),
    ("bbpd_skew_miss_ps", "bbpd_skew_miss_s", 1e12),
    ("bbpd_tau_ps", "bbpd_tau_s", 1e12), ("bbpd_decide_1ps_ns", "bbpd_decide_1ps_s", 1e9),
    ("bbpd_window_s", "bbpd_window_s", 1),
    ("div_release_delay_ns", "div_release_delay_s", 1e9), ("div_release_res_ps", "div_release_res_s", 1e12),
    ("div_release_phase_ps", "div_release_phase_s", 1e12), ("div_release_span_ps", "div_release_span_s", 1e12),
    ("code_driver_lsb_ps", "code_driver_lsb_s", 1e12), ("code_driver_max_ps", "code_driver_max_s", 1e12),
    ("code_delay_ns", "code_delay_s", 1e9),
    ("vdco_drv_v", "vdco_drv_v", 1), ("vdco_ripple_fref_uv", "vdco_ripple_fref_v", 1e6),
    ("dco_ripple_hz", "dco_ripple_hz", 1),
    ("div_path_jitter_est_fs", "div_path_jitter_s", 1e15), ("ref_path_jitter_est_fs", "ref_path_jitter_s", 1e15),
    ("clk_path_jitter_est_fs", "clk_path_jitter_s", 1e15),
    ("isf_rms_per_pc", "isf_rms_per_c", 1e-12), ("isf_dc_per_pc", "isf_dc_per_c", 1e-12),
    ("isf_fit_residual_pct", "isf_fit_residual_pct", 1),
    ("dco_pn_est_100khz_dbc", "dco_pn_100khz_dbc", 1), ("dco_pn_est_1mhz_dbc", "dco_pn_1mhz_dbc", 1),
    ("dco_pn_est_1mhz_pair_dbc", "dco_pn_1mhz_pair_dbc", 1), ("dco_pn_est_1mhz_coil_dbc", "dco_pn_1mhz_coil_dbc", 1),
    ("dco_pn_est_1mhz_tail_dbc", "dco_pn_1mhz_tail_dbc", 1), ("dco_pn_est_corner_khz", "dco_pn_corner_hz", 1e-3),
    ("dco_free_jitter_est_ps", "dco_jitter_10k_75m_s", 1e12),
    *[(f"psrr_{t}_{m}mhz_db", f"psrr_{t}_{m}mhz_db", 1) for t in "ab" for m in (1, 10, 100)],
    ("psrr_rshunt_gohm", "psrr_rshunt_gohm", 1),
    ("dco_mhz_per_v_vgs", "dco_hz_per_v_vgs", 1e-6), ("dco_vgs_v", "dco_vgs_v", 1),
    ("buf_edge_jitter_est_fs", "buf_edge_jitter_s", 1e15), ("buf_stage_max_est_fs", "buf_stage_max_s", 1e15),
    ("bbpd_jitter_est_fs", "bbpd_jitter_s", 1e15), ("bbpd_pair_jitter_est_fs", "bbpd_pair_jitter_s", 1e15),
    ("vdco_noise_est_1mhz_nv", "vdco_noise_1mhz_nv", 1), ("vclk_noise_est_1mhz_nv", "vclk_noise_1mhz_nv", 1),
    ("vgs_bias_noise_est_1mhz_nv", "vgs_noise_1mhz_nv", 1),
    ("rail_noise_rshunt_gohm", "rail_noise_rshunt_gohm", 1),
]


def run_model(params):
    """The model's figures, each printed as it is made when finite; fails (ModelError,
    ImportError, a missing function, a figure that is not finite) as a bench failure after the
    others are printed, never with a number made up here. A fine gain or P step measured with the
    sign of positive feedback (model.WrongSign) is a result, not a failure: that loop has no
    linearised bandwidth, margin or jitter estimate, so those figures are not printed (their rows
    fail for want of a value) and the sign is said on stderr; the time-domain figures (lock_us,
    jitter_td_ps, dj_pp_ps) say what the loop does, and jitter_ps is then the time-domain figure
    (said on stderr). Otherwise jitter_ps is the linearised estimate and jitter_td_ps, from the
    loop's own noisy run, its cross-check."""
    try:
        from ftpll import model
    except ImportError as error:
        raise BenchError(f"the loop model can't be loaded: {error}") from None
    missing = [name for name in MODEL_FIGURES if not callable(getattr(model, name, None))]
    if missing:
        raise BenchError(f"the loop model has no function for {', '.join(missing)}")
    failed = []
    for name in MODEL_FIGURES:
        try:
            why = model.wrong_sign(params) if name == "jitter_ps" else ""
            if why:
                print(f"model bench: jitter_ps is the time-domain figure (jitter_td_ps): the low gear "
                      f"has no linearised loop: {why}", file=sys.stderr)
            value = float(getattr(model, name)(params))
        except model.WrongSign as error:
            print(f"model bench: no {name}: {error}", file=sys.stderr)
            continue
        except Exception as error:       # the model's own failures (ModelError and the like)
            failed.append(f"{name}: {error}")
            continue
        if math.isfinite(value):
            print(f"{name} = {value:.6g}", flush=True)
        else:
            failed.append(f"{name} = {value} (lock_us: a start that does not lock within 10 us)")
    try:
        shares(model.phase_noise_estimate(params))
    except model.WrongSign as error:
        print(f"model bench: no jitter shares: {error}", file=sys.stderr)
    except Exception as error:           # the model's own failures, or a source without its name
        failed.append(f"the jitter's shares: {error}")
    if failed:
        raise BenchError("the loop model failed on " + "; ".join(failed))


def shares(pn):
    """Print each source's share of the jitter estimate, both LDOs' together, and sigma_in."""
    got = pn["jitter_estimate_ps"]
    names = set(got) - {"total"}
    if names != set(JITTER_SHARES):
        raise BenchError(f"the model's jitter sources {sorted(names)} are not the bench's {sorted(JITTER_SHARES)}")
    for source, name in JITTER_SHARES.items():
        print(f"{name} = {got[source]:.6g}", flush=True)
    print(f"jitter_ldo_ps = {math.hypot(got['LDO A (vdco)'], got['LDO B (vclk)']):.6g}")
    print(f"sigma_in_ps = {pn['sigma_in_ps']:.6g}", flush=True)


# The block runs in two chains with no result in common, made side by side (JOBS at a time, each
# ngspice run on one thread): the oscillator's (DCO, ISF and noise, P step, divided clock's noise,
# buffer) and the clock path's (release, detector, reference's noise, drivers, PSRR).
JOBS = 2


def dco_chain(bench, fig):
    """The DCO's runs and those that take its preset codes; returns its phase noise (offsets,
    dBc/Hz)."""
    band, tail = dco_runs(bench, fig)
    period = 1 / (fig["dco_f_preset_ghz"] * 1e9)
    isf, base = isf_runs(bench, band, tail, period, fig)
    offsets, dbc = phase_noise_runs(bench, band, tail, isf, base, fig["dco_hz_per_a_cs"], fig)
    pstep_runs(bench, band, tail, fig)
    div_path_noise(bench, fig, band, tail)
    buffer_runs(bench, fig)
    fig["buf_psd"] = buffer_noise(bench, fig)
    return offsets, dbc


def clock_chain(bench, fig):
    """The divider's release, the detector and receiver (and their noise), the code drivers, the
    LDOs' PSRR and the rails' and bias's noise."""
    release_runs(bench, fig)
    bbpd_runs(bench, fig)
    ref_path_noise(bench, fig)
    bbpd_noise(bench, fig, bench.decks["bb_sweep"])
    drivers_runs(bench, fig)
    seed = psrr_runs(bench, fig)
    fig["rail_noise"] = rail_noise_runs(bench, fig, seed)


def main():
    bench = Bench()
    fig = {}
    failure = None
    try:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            chains = [pool.submit(dco_chain, bench, fig), pool.submit(clock_chain, bench, fig)]
            wait(chains)
        offsets, dbc = chains[0].result()
        chains[1].result()
        fig["s_clk_s_per_v"] = fig["tdiv_s_per_v"] - fig["tref_s_per_v"]
        # the clock path's random jitter at the detector's inputs: both paths added in power
        fig["clk_path_jitter_s"] = math.hypot(fig["div_path_jitter_s"], fig["ref_path_jitter_s"])
        ripple_figures(fig)
        params = parameters(fig, offsets, dbc)
        (bench.dir / "params.json").write_text(json.dumps(params, indent=1))
    except (BenchError, MeasureError, OSError, KeyError) as error:
        failure = f"model bench, block runs: {error}"
    for name, key, scale in PRINTED:
        if key in fig:
            print(f"{name} = {fig[key] * scale:.6g}")
    for group, cpu in bench.cpu.items():
        print(f"cpu_{group}_s = {cpu:.4g}")
    print(f"cpu_runs_min = {sum(bench.cpu.values()) / 60:.4g}")
    if failure is None:
        begin = time.process_time()
        try:
            run_model(params)
        except BenchError as error:
            failure = f"model bench: {error}"
        print(f"cpu_model_s = {time.process_time() - begin:.4g}")
    # the whole bench: this process (the measurements and the model) and every ngspice run
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_bench_min = {sum(u.ru_utime + u.ru_stime for u in used) / 60:.4g}")
    if failure is not None:
        print(failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
