#!/usr/bin/env python3
"""model bench: the block runs that give the loop model its parameters, then the model's figures.

A command bench (signoff sets SIGNOFF_CORNER, _VDD, _VREG, _HEADER, _NETLIST, _DIR): every run is
made here, at the corner of the environment, through ftpll.runner.run_deck; benches share no
results. Each deck takes its blocks from cells/ft_top.spice, cut down to the blocks the run needs
(`top_part`), so the runs follow ft_top as built; the rails and bias currents of the blocks left
out come from bench sources through the impedances the other benches use, and the tank keeps the
input load of the blocks left out as estimated capacitors and loss.

Runs (trapezoidal rule throughout):
  dco      the DCO with its coil and the next stages' load: probes pick the preset band (the one
           nearest 4.8 GHz at fine 128) and the tail code for a 0.50 V swing; then, at most T/200
           a step (DR11), one run each at fine 0 and 255 (kfine), band + 1 (band step), tail + 1
           (tail step), vdco + 25 mV (pushing) and 50 uA into the tail node (the frequency per
           ampere there, which weighs the tail's slow noise in the phase-noise estimate);
  isf      20 differential charge kicks of 5 fC at spread phases of the cycle, against the same
           run without them (T/100; T/200 gave the same ISF at typ): the impulse sensitivity
           function; then `.noise` of the DCO with the tank's nodes held at 12 bias points of the
           cycle (each device's differential noise current near the carrier and at the offsets,
           and the tail node's signed transfer): the DCO's phase noise, an estimate;
  pstep    DCO, divider chain and ft_top's P-window gates at T/50 (the loop bench's step; the
           same runs at T/200 agreed within 0.3% at typ): a run with a pp request for one
           reference cycle and a pn request the next, placed as the logic places them, against
           the same deck with none. The tank's edges give each request's phase shift (its window
           and the runt of the ripple decode) and the kick of each request change; the divider's
           edges give the same plus the divider's extra delay while a request is pending. The run
           without requests gives the delay from the divider's release to its first edge, and
           steps vclk 10 mV at its end (divider path delay per volt);
  bbpd     ft_refrx and ft_bbpd with ft_top's div_clk driver, fed from a kit inverter standing
           for the last divider stage: the reference and driver delays at vclk and vclk +
           10 mV, then eight skews: the detector's balance point and, from the decision times,
           its regeneration time constant and metastability window;
  buffer   ft_buf on a tank-like sine into 200 fF, vclk stepped 10 mV against the same run
           without the step: output delay per volt of vclk;
  psrr     ft_top whole at its operating point, supply at vdd - 60 mV (the 30 mV sine's dip with
           margin), AC: rejection of LDO A (vdco) and LDO B (vclk) at 1, 10 and 100 MHz.

The parameters go to ftpll/model.py as one dict (also written to params.json in the run folder)
and the bench prints the model's lock_us, jitter_ps, bw_mhz, dj_pp_ps and spur_dbc, and every block
figure it measured. Prints only "name = number" lines; exits non-zero when a run, a measurement or
the model fails (a figure that can't be made is never printed).
Hand run from the project's root: python3 benches/model.py [typ|slow|fast] (after make spice).
"""

import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll.bbpd import alternate, flip, regeneration, window  # noqa: E402
from ftpll.edgeshift import edge_shifts, level, step  # noqa: E402
from ftpll.measure import MeasureError, amplitude, crossings, frequency  # noqa: E402
from ftpll.pnoise import (Isf, corner_hz, dphi_psd, isf_samples, jitter_rms, kick_phases,  # noqa: E402
                          ssb_dbc)
from ftpll.runner import RunError, printed, run_deck  # noqa: E402
from ftpll.smallsig import device_noise, psrr_db, read_raw  # noqa: E402

F_REF = 150e6
T_REF = 1 / F_REF
N_DIV = 32
F_OUT = N_DIV * F_REF
T_OUT = 1 / F_OUT
SWING = 0.50                   # programmed swing target, differential peak (V)
CELLS = ["ft_coil", "ft_dco", "ft_peakdet", "ft_div_cml", "ft_c2c", "ft_div_tspc", "ft_refrx",
         "ft_bbpd", "ft_buf", "ft_bias", "ft_ldo"]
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


def top_part(name, keep=None, drop=(), expose=()):
    """ft_top cut down to a subcircuit `name`, with ft_top's ports plus the inner nets `expose`.

    keep: cells whose instances stay (None: all but those in drop). Plain R/C/L elements stay
    when each of their nodes other than vss reaches a kept instance or an exposed net (a wire
    load with a node left hanging goes with the block it loaded).
    """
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
            if (keep is not None and cell not in keep) or cell in drop:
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

    def head(self, title):
        return [f"* {title}", f".include {self.header}", f".include {self.netlist}"]

    def run(self, group, name, lines, tables=None):
        """Run one deck (the lines, .end added); returns ({table: data}, log). CPU counted by group."""
        path = self.dir / f"{name}.sp"
        path.write_text("\n".join(lines + [".end"]) + "\n")
        try:
            data, log, cpu = run_deck(path, cwd=self.dir, tables=tables, env=self.env)
        except RunError as error:
            raise BenchError(f"run {name}: {error}") from None
        self.cpu[group] = self.cpu.get(group, 0.0) + cpu
        return data, log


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


def pwl_steps(vdd, points, edge=50e-12):
    """PWL text of a logic level that takes the values of points [(time, bit), ...] in turn with
    50 ps edges (time of the first point 0)."""
    out, last = [], None
    for when, bit in points:
        value = vdd * bit
        if last is None:
            out.append(f"0 {value:.4g}")
        elif value != last:
            out += [f"{when:.6e} {last:.4g}", f"{when + edge:.6e} {value:.4g}"]
        last = value
    return " ".join(out)


def codes(band, fine, tail):
    return {**bits("band", band, 6), **bits("fine", fine, 8), **bits("tail", tail, 5)}


# Estimated input load on each tank node of the tank's users that a DCO deck leaves out:
# the divider's AC-coupled input (about 20 fF, as the dco bench), the output buffer's (12.5 fF
# with 4.6 kohm of loss at 4.8 GHz, ft_buf's header) and the level detector's (about 6 fF,
# ft_peakdet's header).
TANK_LOADS = {"div": ["Cldiva ta 0 20f", "Cldivb tb 0 20f"],
              "buf": ["Clbufa ta 0 12.5f", "Clbufb tb 0 12.5f", "Rlbufa ta 0 4.6k", "Rlbufb tb 0 4.6k"],
              "pkd": ["Clpkda ta 0 6f", "Clpkdb tb 0 6f"]}


def rails(bench, vdco=None, vclk=None):
    """Bench stand-ins for what ft_bias and the two LDOs give the blocks kept: vdco and vclk from
    vreg (or the PWL text given) through 1 ohm, iref_dco sunk (20 kohm to a -1.57 V source: 100 uA, as the dco bench),
    iref_div and iref_buf sourced from vdd (50 uA into their diodes, as the div and buffer
    benches), the swing references at 1.06 and 0.94 of the target through 10 kohm."""
    vdco = f"{bench.vreg:.6g}" if vdco is None else vdco
    vclk = f"{bench.vreg:.6g}" if vclk is None else vclk
    return [f"Vdd vdd 0 {bench.vdd:.6g}",
            f"Vrega vra 0 {vdco}", "Rrega vra vdco 1",
            f"Vregb vrb 0 {vclk}", "Rregb vrb vclk 1",
            "Vnref nref 0 -1.57", "Rnref iref_dco nref 20k",
            f"Ridiv vdd iref_div {(bench.vdd - 0.7) / 50e-6:.6g}",
            "Ribuf vdd iref_buf 10k",
            f"Vswh swh 0 {1.06 * SWING:.6g}", "Rswh swh vsw_hi 10k",
            f"Vswl swl 0 {0.94 * SWING:.6g}", "Rswl swl vsw_lo 10k"]


RAIL_NETS = ["vdco", "vclk", "iref_dco", "iref_div", "iref_buf", "vsw_hi", "vsw_lo"]


def tran(tmax, tstop, table, vectors):
    return [f".tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}", ".control", "set wr_singlescale",
            "set wr_vecnames", "run", f"wrdata {table} " + " ".join(vectors), ".endc"]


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

DCO_TMAX = T_OUT / 200          # DR11: DCO frequencies at no more than T/200 a step
DCO_KEEP = {"ft_coil", "ft_dco"}
BAND_GUESS_HZ = 18e6            # band step used only to pick the preset band from the probe
I_CS = 50e-6                    # bench current into the tail node for the tail-current check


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
    corrected; T/100, as they only pick codes), tail code from that probe's swing; then at the
    preset, each run from its own operating point: fine 0 and 255, band + 1, tail + 1, vdco +
    25 mV, and 50 uA into the tail node. Separate runs, since
    a tail step that switches several branches collapsed the swing for about 5 ns at fast, and a
    band or vdco change moves the band switches' bias over tens of ns. The DCO's frequency
    settles about 3 ns after its start; each is taken over 3.2-4.2 ns (five periods)."""
    band, probes = 32, {}
    for k in range(3):               # band 32, the band its frequency points to, one correction
        probes[band] = dco_run(bench, f"dco_probe{k + 1}", band, 128, 16, 3.4e-9, T_OUT / 100)
        step = round((F_OUT - f_of(probes[band], 2.2e-9, 3.4e-9)) / BAND_GUESS_HZ)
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

    base = dco_run(bench, "dco_base", band, 0, tail, tstop, DCO_TMAX)
    f_a = f_of(base, *window)
    fig["dco_swing_v"] = amplitude(base["time"], tank_diff(base), *window)
    fig["kfine_hz"] = (f_at("dco_fine", band, 255, tail) - f_a) / 255
    fig["dco_f_preset_ghz"] = (f_a + 128 * fig["kfine_hz"]) / 1e9
    fig["band_step_hz"] = f_at("dco_band", band + 1, 0, tail) - f_a
    other = tail + 1 if tail < 31 else tail - 1
    fig["tail_step_hz"] = (f_at("dco_tail", band, 0, other) - f_a) * (other - tail)
    fig["kpush_hz_per_v"] = (f_at("dco_push", band, 0, tail, vdco=f"{bench.vreg + 0.025:.6g}") - f_a) / 0.025
    # a steady current into the tail node: the frequency per ampere there, which weighs the slow
    # noise of the tail and its bias in the phase-noise estimate
    inject = [f"Ics 0 xtop.xdco.cs dc {I_CS:.6g}"]
    fig["dco_hz_per_a_cs"] = (f_at("dco_cs", band, 0, tail, extra=inject) - f_a) / I_CS
    return band, tail


# ---------------------------------------------------------------- P step, divider delay

P_TMAX = T_OUT / 50             # the loop bench's step; the same runs at T/200 agreed within 0.3%
P_DROP = {"ft_bias", "ft_ldo", "ft_buf", "ft_peakdet", "ft_bbpd", "sg13g2_tiehi", "sg13g2_tielo"}
P_RELEASE = 0.6e-9              # divider reset released (the tank swings by then)
P_REQ_DELAY = 1.0e-9            # a request changes this long after a divider edge (the logic's delay)
P_VSTEP = 20.0e-9               # vclk + 10 mV here in every P deck; the run with requests ends before
P_BASE_END = P_VSTEP + 2.5e-9 + T_REF + 0.3e-9   # a divider edge 2.5 ns or more after the step
D_MIN, D_MAX = 0.35e-9, 1.4e-9  # bounds of the delay from a tank edge to the divider edge it makes


def pstep_lines(bench, name, band, tail, tstop, *, requests=None, resets=((0, 1), (P_RELEASE, 0))):
    """DCO, divider chain and the P-window gates as ft_top joins them (the receiver too, in case
    a retiming stage takes ref_clk), codes from logic levels. requests: (start, middle, end): pp
    requested from start to middle, pn from middle to end, as the logic makes them (one reference
    cycle each, about 1 ns after a divider edge, so each holds one whole window and the runt that
    the ripple decode leaves at the next divider edge). resets: div_rst's [(time, bit), ...]."""
    sub, ports = top_part("ft_p_part", drop=P_DROP, expose=RAIL_NETS)
    levels = {**codes(band, 128, tail), "dco_en": 1, "win": 0,
              "div_rst": pwl_steps(bench.vdd, resets), "ppreq": 0, "pnreq": 0}
    if requests is not None:
        start, middle, end = requests
        levels["ppreq"] = pwl_steps(bench.vdd, [(0, 0), (start, 1), (middle, 0)])
        levels["pnreq"] = pwl_steps(bench.vdd, [(0, 0), (middle, 1), (end, 0)])
    # vclk steps 10 mV up at P_VSTEP in every deck, so that the decks keep the same breakpoints
    # and time steps until the run with requests ends
    vclk = (f"pwl(0 {bench.vreg:.6g} {P_VSTEP:.6e} {bench.vreg:.6g} "
            f"{P_VSTEP + 0.2e-9:.6e} {bench.vreg + 0.01:.6g})")
    lines = bench.head(f"model bench: P step run {name}") + [sub, ".options method=trap"]
    lines += rails(bench, vclk=vclk) + logic_sources(bench.vdd, levels)
    lines += TANK_LOADS["buf"] + TANK_LOADS["pkd"]
    lines += [f"Vref refs 0 pulse(0 {bench.vdd:.4g} 2n 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
              "Rref refs ref 50"]
    lines += ["Ist ta tb sin(0 3m 4.8e9 0 4e9)", top_instance("ft_p_part", ports, RAIL_NETS)]
    lines += loose_ends(ports, set(levels) | {"ta", "tb", "vdd", "ref"})
    lines += tran(P_TMAX, tstop, f"{name}.txt",
                  ["v(ta)", "v(tb)", "v(div_clk)", "v(vclk)", "v(div_rst)", "v(xtop.pp)", "v(xtop.pn)"])
    return lines


def pulses(data, node, level):
    """(start, end) of each pulse of a gate output above level."""
    t = data["time"]
    rises = crossings(t, data[node], level, "rise")
    falls = crossings(t, data[node], level, "fall")
    return [(r, falls[falls > r][0]) for r in rises if np.any(falls > r)]


def pstep_runs(bench, band, tail, fig):
    """P step per request for both signs, the divider's delay while a request is pending, and
    the divider path's delay per volt of vclk."""
    base = bench.run("pstep", "p_base", pstep_lines(bench, "p_base", band, tail, P_BASE_END),
                     {"p_base.txt": P_BASE_END})[0]["p_base.txt"]
    first = crossings(base["time"], base["v(div_clk)"], 0.5 * bench.vreg, "rise", P_RELEASE)
    if first.size < 4:
        raise BenchError(f"{first.size} divider edges in the run without requests, four or more expected")
    start, middle, end = (first[0] + k * T_REF + P_REQ_DELAY for k in range(3))
    p_end = end + 1.2e-9
    if p_end > P_VSTEP:
        raise BenchError(f"the first divider edge came {first[0] * 1e9:.2f} ns into the run: "
                         "too late for the requests before the vclk step")
    both = bench.run("pstep", "p_both", pstep_lines(bench, "p_both", band, tail, p_end,
                                                    requests=(start, middle, end)),
                     {"p_both.txt": p_end})[0]["p_both.txt"]
    half = 0.5 * bench.vreg
    pp = pulses(both, "v(xtop.pp)", half)
    pn = pulses(both, "v(xtop.pn)", half)
    if not pp or not pn:
        raise BenchError(f"the P gates gave {len(pp)} pp and {len(pn)} pn pulses, one window each needed")
    widths = {"pp": max(e - s for s, e in pp), "pn": max(e - s for s, e in pn)}
    for sign, width in widths.items():
        if width < 0.25 * T_REF * 0.5:
            raise BenchError(f"{sign}: widest window pulse {width * 1e9:.2f} ns, no whole window in its request")
    fig["p_window_ns"] = widths["pp"] * 1e9
    fig["p_pulses_per_request"] = len(pp)
    # tank: the phase every event left, from the edges of both runs. Events: the pulses of each
    # gate (its window and the runt of the ripple decode) and the request changes themselves
    # (a change of ppreq or pnreq kicks the tank through the gates and the P unit's drivers)
    times, shift = edge_shifts(tank_edges(base), tank_edges(both), 20e-12)
    settle = 0.5e-9                  # the swing recovers from each pulse within about 0.5 ns
    quiet = [(start - 0.8e-9, start - 0.02e-9),
             (start + settle, pp[0][0] - 0.02e-9), (pp[-1][1] + settle, middle - 0.02e-9),
             (middle + settle, pn[0][0] - 0.02e-9), (pn[-1][1] + settle, end - 0.02e-9),
             (end + settle, p_end - 0.02e-9)]
    if level(times, shift, *quiet[0])[0] != 0.0:
        raise BenchError("the two P-step decks differ before the first request")
    fig["p_step_pos_s"], noise_pos = step(times, shift, quiet[1], quiet[2])
    fig["p_step_neg_s"], noise_neg = step(times, shift, quiet[3], quiet[4])
    kicks = [step(times, shift, quiet[k], quiet[k + 1]) for k in (0, 2, 4)]
    fig["p_req_edge_s"] = float(np.mean([k[0] for k in kicks]))
    fig["p_step_noise_s"] = max([noise_pos, noise_neg] + [k[1] for k in kicks])
    # divider: each edge's shift against the tank's shift over the span in which the edge's own
    # tank edge lies; the difference is the divider's extra delay with a request pending
    level_v = 0.5 * float(np.median(base["v(vclk)"]))
    div_base = crossings(base["time"], base["v(div_clk)"], level_v, "rise")
    div_both = crossings(both["time"], both["v(div_clk)"], level_v, "rise")
    d_times, d_shift = edge_shifts(div_base, div_both, 20e-12)
    extra = []
    for t_edge, s_edge in zip(d_times, d_shift):
        span = (t_edge - D_MAX, t_edge - D_MIN)
        if span[0] < pp[0][0] or t_edge > p_end:
            continue
        tank_level, spread = level(times, shift, *span, min_edges=3)
        if spread < 5e-15:            # the tank's shift is steady over the span: the edge is judged
            extra.append(s_edge - tank_level)
    if not extra:
        raise BenchError("no divider edge with a steady tank shift before it: no divider check")
    fig["tdiv_req_s"] = float(np.mean(extra))
    # divider path per volt of vclk: the delay from the tank to the divider edge, after the step
    # against before it (tank periods counted over the same 32 cycles)
    rises = crossings(base["time"], tank_diff(base), 0.0, "rise")
    after = div_base[div_base > P_VSTEP + 2.5e-9]
    before_ = div_base[(div_base < P_VSTEP) & (div_base > P_VSTEP - T_REF)]
    if after.size < 1 or before_.size < 1:
        raise BenchError("the run without requests has no divider edge on both sides of the vclk step")
    e0, e1 = before_[-1], after[0]
    cycles = round((e1 - e0) / T_REF) * N_DIV
    j = int(np.searchsorted(rises, e0 - 1.0e-9))
    tank_span = rises[j + cycles] - rises[j]
    t = base["time"]
    v0 = float(np.mean(base["v(vclk)"][(t > e0 - 2e-9) & (t < P_VSTEP)]))
    v1 = float(np.mean(base["v(vclk)"][(t > e1 - 2e-9) & (t < e1)]))
    fig["tdiv_s_per_v"] = ((e1 - e0) - tank_span) / (v1 - v0)
    # the divider's first edge after a reset held from the start (as ACQUIRE holds it for two
    # reference cycles): from div_rst falling through half of vclk to the first div_clk edge, at
    # this run's tank phase. A reset held only 1.2 ns gave a first edge about 1.4 ns sooner at
    # slow (ft_c2c's coupled bias recovers from a long reset), so the delay is taken here.
    rel = crossings(t, base["v(div_rst)"], 0.5 * bench.vreg, "fall")
    if rel.size != 1:
        raise BenchError(f"div_rst fell {rel.size} times in the run without requests, once expected")
    fig["div_release_delay_s"] = first[0] - rel[0]


# ---------------------------------------------------------------- ISF, device noise, phase noise

ISF_TMAX = T_OUT / 100          # a difference of two runs: T/100 and T/200 gave the same ISF at typ
KICKS = 20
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


def tank_side_devices():
    """ft_dco's own transistors with drain or source on the tank (ta, tb): their noise reaches
    the tank with one sign over the cycle. Every other device's slow noise reaches it through
    the tail node, whose transfer changes sign with the cycle."""
    lines = _logical((ROOT / "cells" / "ft_dco.spice").read_text())
    start = next(k for k, l in enumerate(lines) if l.lower().startswith(".subckt ft_dco "))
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
    pair, on_tank = tank_side_devices()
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

BB_TMAX = 2e-12                 # as the detector's own bench
BB_KEEP = {"ft_refrx", "ft_bbpd", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_nand2_1",
           "sg13_lv_nmos", "sg13_lv_pmos"}      # receiver, detector and the div_clk driver from q4
BB_T0 = 2e-9                    # first reference edge; ref held at vdd/2 until 1 ns before it
BB_EXPOSE = RAIL_NETS + ["q4"]
SKEWS = np.array([-3, -1.5, -0.75, -0.25, 0.25, 0.75, 1.5, 3]) * 1e-12   # phi = t_div - t_ref swept


def bbpd_lines(bench, name, div_times, cycles, vclk=None):
    """ft_refrx and ft_bbpd with ft_top's div_clk driver: the reference from a 0..vdd source
    (50 ohm, 50 ps edges), q4 from a kit inverter standing for the last divider stage's output
    (its rising edges at div_times, each high for half a reference period)."""
    sub, ports = top_part("ft_bb_part", keep=BB_KEEP, expose=BB_EXPOSE)
    tstop = BB_T0 + cycles * T_REF
    ref = [f"0 {bench.vdd / 2:.4g}", f"{BB_T0 - 1e-9:.6e} {bench.vdd / 2:.4g}", f"{BB_T0 - 0.95e-9:.6e} 0"]
    for k in range(cycles):
        t = BB_T0 + k * T_REF
        ref += [f"{t:.6e} 0", f"{t + 50e-12:.6e} {bench.vdd:.4g}",
                f"{t + T_REF / 2:.6e} {bench.vdd:.4g}", f"{t + T_REF / 2 + 50e-12:.6e} 0"]
    # the inverter's input falls when q4 should rise
    src = [f"0 {bench.vreg:.4g}"]
    for t in div_times:
        src += [f"{t - 60e-12:.6e} {bench.vreg:.4g}", f"{t - 20e-12:.6e} 0",
                f"{t + T_REF / 2 - 60e-12:.6e} 0", f"{t + T_REF / 2 - 20e-12:.6e} {bench.vreg:.4g}"]
    lines = bench.head(f"model bench: detector run {name}") + [sub, ".options method=trap"]
    lines += rails(bench, vclk=vclk)
    lines += [f"Vref refs 0 pwl({' '.join(ref)})", "Rref refs ref 50",
              f"Vdsrc dsrc 0 pwl({' '.join(src)})", "Rdsrc dsrc dsin 100",
              "Xq4 q4 dsin vclk 0 sg13g2_inv_2",
              "* ref_clk's other loads: the level detector's clock gate and the logic's clock input",
              "Xpkl pkl_y ref_clk vdco vdco 0 sg13g2_nand2_1", "Clogic ref_clk 0 10f",
              f"Vdcoen dcoen_s 0 {bench.vdd:.4g}", "Rdcoen dcoen_s dco_en 1k",
              top_instance("ft_bb_part", ports, BB_EXPOSE)]
    lines += loose_ends(ports, {"ref", "ref_clk", "div_clk", "early", "dco_en", "vdd"})
    lines += ["Cearly early 0 10f"]
    lines += tran(BB_TMAX, tstop, f"{name}.txt", ["v(ref)", "v(ref_clk)", "v(div_clk)", "v(early)", "v(vclk)"])
    return lines, tstop


def bb_edges(data):
    half = 0.5 * float(np.median(data["v(vclk)"]))
    t = data["time"]
    return (crossings(t, data["v(ref_clk)"], half, "rise"), crossings(t, data["v(div_clk)"], half, "rise"),
            half)


def bb_run(bench, name, div_times, cycles, vclk=None):
    lines, tstop = bbpd_lines(bench, name, div_times, cycles, vclk)
    return bench.run("bbpd", name, lines, {f"{name}.txt": tstop})[0][f"{name}.txt"]


def bb_delays(data, div_times):
    """Mean delay from the reference source's edge (the middle of its 50 ps ramp) to ref_clk, and
    from q4's source edge to div_clk, over the cycles after the first."""
    ref_clk, div_clk, _ = bb_edges(data)
    d_ref, d_div = [], []
    for k in range(1, len(div_times)):
        edge = BB_T0 + k * T_REF + 25e-12
        d_ref.append(ref_clk[ref_clk > edge][0] - edge)
        d_div.append(div_clk[div_clk > div_times[k]][0] - div_times[k])
    if not d_ref:
        raise BenchError("detector calibration: no cycle after the first")
    return float(np.mean(d_ref)), float(np.mean(d_div))


def bb_sweep(bench, name, phis, lead):
    """One run, one skew a cycle after a settling cycle; returns [(phi, early, decision time)],
    phi measured at the detector's ports, early read where the logic captures it (ref_clk's
    falling edge), the decision time from ref_clk's rising edge to early's change (None when
    early kept its level)."""
    cycles = len(phis) + 1
    targets = [BB_T0 + lead] + [BB_T0 + (k + 1) * T_REF + lead + p for k, p in enumerate(phis)]
    data = bb_run(bench, name, targets, cycles + 1)
    ref_clk, div_clk, half = bb_edges(data)
    t, early = data["time"], data["v(early)"]
    out = []
    for k in range(1, cycles):
        r = ref_clk[(ref_clk > BB_T0 + k * T_REF - 0.5 * T_REF) & (ref_clk < BB_T0 + k * T_REF + 0.5 * T_REF)]
        if r.size != 1:
            raise BenchError(f"{name}: cycle {k} has {r.size} ref_clk edges")
        d = div_clk[np.abs(div_clk - r[0]) < 0.25 * T_REF]
        if d.size != 1:
            raise BenchError(f"{name}: cycle {k} has {d.size} div_clk edges near ref_clk")
        v = float(np.interp(r[0] + T_REF / 2, t, early))
        if half * 0.6 < v < half * 1.4:
            raise BenchError(f"{name}: early undecided ({v:.3f} V) at the capture edge of cycle {k}")
        bit = int(v > half)
        moves = crossings(t, early, half, "rise" if bit else "fall", r[0], r[0] + T_REF / 2)
        out.append((float(d[0] - r[0]), bit, float(moves[0] - r[0]) if moves.size else None))
    return out


def bbpd_runs(bench, fig):
    """Receiver and driver delays and their change with vclk; the detector's balance point, its
    regeneration time constant and metastability window."""
    nominal = [BB_T0 + k * T_REF for k in range(2)]
    cal = bb_run(bench, "bb_cal", nominal, 2)
    d_ref, d_div = bb_delays(cal, nominal)
    up = bb_run(bench, "bb_cal_up", nominal, 2, vclk=f"{bench.vreg + 0.01:.6g}")
    d_ref_up, d_div_up = bb_delays(up, nominal)
    dv = float(np.median(up["v(vclk)"])) - float(np.median(cal["v(vclk)"]))
    fig["tref_s_per_v"] = (d_ref_up - d_ref) / dv
    fig["tdrv_s_per_v"] = (d_div_up - d_div) / dv
    fig["trx_s"] = d_ref
    lead = d_ref + 25e-12 - d_div  # q4's source edge this long after the reference edge: phi = 0
    sweep = bb_sweep(bench, "bb_sweep", alternate(SKEWS), lead)
    low, high = flip([(phi, bit) for phi, bit, _ in sweep])
    fig["bbpd_offset_s"] = 0.5 * (low + high)
    fig["bbpd_offset_res_s"] = 0.5 * (high - low)
    # regeneration: the decision times of the cycles in which early moved
    offset, tau, decide = regeneration([(phi, d) for phi, _, d in sweep if d is not None], low, high)
    fig["bbpd_offset_fit_s"] = offset
    fig["bbpd_tau_s"] = tau
    fig["bbpd_decide_1ps_s"] = decide
    # the skew whose decision would come at the capture edge (ref_clk's fall, half a period
    # later): an extrapolation along the regeneration law, far below what a transient resolves
    fig["bbpd_window_s"] = window(tau, decide, T_REF / 2)


# ---------------------------------------------------------------- output buffer

BUF_TMAX = 2e-12
BUF_STEP, BUF_END = 12e-9, 20e-9


def buffer_lines(bench, name, step_mv):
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
    lines += tran(BUF_TMAX, BUF_END, f"{name}.txt", ["v(clk_out)", "v(vclk)"])
    return lines


def buffer_runs(bench, fig):
    """Output delay per volt of vclk: clk_out's edges with vclk stepped 10 mV against the same
    deck without the step (the duty loop's own settling is common to both and drops out)."""
    runs = {}
    for name, mv in (("buf_base", 0.0), ("buf_step", 10.0)):
        runs[name] = bench.run("buffer", name, buffer_lines(bench, name, mv),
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


# ---------------------------------------------------------------- LDO rejection

RSHUNTS = (1e11, 1e10, 3e9)     # the weakest shunt with which the whole chip's operating point converges


def psrr_lines(bench, rshunt):
    """ft_top whole (every block on transistors, both LDOs on their real loads) on the supply
    through the package (0.1 ohm, 1 nH), logic inputs from the logic's levels through 1 kohm
    (band 32, fine 128, tail 18, no request, DCO enabled, dividers running), ref static at
    vdd/2 (the receiver is self-biased), clk_out into 200 fF. AC at vdd - 60 mV."""
    levels = {**codes(32, 128, 18), "dco_en": 1, "div_rst": 0, "ppreq": 0, "pnreq": 0, "win": 0}
    vdd = round(bench.vdd - 0.06, 4)
    _, ports = top_part("unused", keep=set())
    lines = bench.head("model bench: LDO rejection, ft_top whole") + [f".include {ROOT / 'cells' / 'ft_top.spice'}"]
    lines += [f"* rshunt: {rshunt:g} ohm from each node to ground, the weakest that converges here",
              f".options method=trap rshunt={rshunt:g}",
              f"Vsup sup 0 dc {vdd} ac 1", "Rpkg sup sl 0.1", "Lpkg sl vdd 1n"]
    lines += logic_sources(bench.vdd, levels)
    lines += [f"Vref refs 0 {bench.vdd / 2:.4g}", "Rref refs ref 50", "Xcl clk_out 0 cap_cmim w=11.5u l=11.5u",
              top_instance("ft_top", ports, [])]
    lines += [".control", "set filetype=ascii", "ac dec 1 1e6 1e8",
              "write psrr.raw v(vdd) v(xtop.vdco) v(xtop.vclk)", ".endc"]
    return lines


def psrr_runs(bench, fig):
    for rshunt in RSHUNTS:
        try:
            bench.run("psrr", "psrr", psrr_lines(bench, rshunt))
            break
        except BenchError:
            if rshunt == RSHUNTS[-1]:
                raise
    data = read_raw(bench.dir / "psrr.raw")
    f = np.real(data["frequency"])
    fig["psrr_rshunt_gohm"] = rshunt / 1e9
    for tag, node in (("a", "v(xtop.vdco)"), ("b", "v(xtop.vclk)")):
        for freq in (1e6, 1e7, 1e8):
            fig[f"psrr_{tag}_{int(freq / 1e6)}mhz_db"] = psrr_db(f, data["v(vdd)"], data[node], freq)


# ---------------------------------------------------------------- the model

MODEL_FIGURES = ("lock_us", "jitter_ps", "bw_mhz", "dj_pp_ps", "spur_dbc")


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
        "p_req_edge_s": fig["p_req_edge_s"], "tdiv_req_s": fig["tdiv_req_s"],
        "div_release_delay_s": fig["div_release_delay_s"],
        "bbpd_offset_s": fig["bbpd_offset_s"], "bbpd_window_s": fig["bbpd_window_s"],
        "latency_cycles": latency_cycles(),
        "dco_pn": {"offset_hz": [float(f) for f in offsets], "dbc_hz": [float(d) for d in dbc]},
        "ref_floor_dbc_hz": -150.0,
        "tdiv_s_per_v": fig["tdiv_s_per_v"], "tref_s_per_v": fig["tref_s_per_v"],
        "tbuf_s_per_v": fig["tbuf_s_per_v"],
        "psrr_a_db": {k: fig[f"psrr_a_{m}mhz_db"] for k, m in (("1e6", 1), ("1e7", 10), ("1e8", 100))},
        "psrr_b_db": {k: fig[f"psrr_b_{m}mhz_db"] for k, m in (("1e6", 1), ("1e7", 10), ("1e8", 100))},
    }


# Block figures printed, in print units: (name, key in fig, scale)
PRINTED = [
    ("dco_preset_band", "dco_preset_band", 1), ("dco_tail_code", "dco_tail_code", 1),
    ("dco_f_preset_ghz", "dco_f_preset_ghz", 1), ("dco_swing_v", "dco_swing_v", 1),
    ("kfine_khz", "kfine_hz", 1e-3), ("band_step_mhz", "band_step_hz", 1e-6),
    ("tail_step_khz", "tail_step_hz", 1e-3), ("kpush_mhz_per_v", "kpush_hz_per_v", 1e-6),
    ("dco_mhz_per_ma_cs", "dco_hz_per_a_cs", 1e-9), ("dco_mhz_per_ma_cs_isf", "dco_hz_per_a_cs_isf", 1e-9),
    ("p_step_pos_ps", "p_step_pos_s", 1e12), ("p_step_neg_ps", "p_step_neg_s", 1e12),
    ("p_step_noise_ps", "p_step_noise_s", 1e12), ("p_req_edge_ps", "p_req_edge_s", 1e12),
    ("p_window_ns", "p_window_ns", 1), ("p_pulses_per_request", "p_pulses_per_request", 1),
    ("tdiv_req_ps", "tdiv_req_s", 1e12),
    ("div_release_delay_ns", "div_release_delay_s", 1e9),
    ("tdiv_ps_per_mv", "tdiv_s_per_v", 1e9), ("tref_ps_per_mv", "tref_s_per_v", 1e9),
    ("s_clk_ps_per_mv", "s_clk_s_per_v", 1e9), ("tdrv_ps_per_mv", "tdrv_s_per_v", 1e9),
    ("tbuf_ps_per_mv", "tbuf_s_per_v", 1e9), ("trx_ps", "trx_s", 1e12),
    ("bbpd_offset_ps", "bbpd_offset_s", 1e12), ("bbpd_offset_res_ps", "bbpd_offset_res_s", 1e12),
    ("bbpd_tau_ps", "bbpd_tau_s", 1e12), ("bbpd_decide_1ps_ns", "bbpd_decide_1ps_s", 1e9),
    ("bbpd_window_s", "bbpd_window_s", 1),
    ("isf_rms_per_pc", "isf_rms_per_c", 1e-12), ("isf_dc_per_pc", "isf_dc_per_c", 1e-12),
    ("isf_fit_residual_pct", "isf_fit_residual_pct", 1),
    ("dco_pn_est_100khz_dbc", "dco_pn_100khz_dbc", 1), ("dco_pn_est_1mhz_dbc", "dco_pn_1mhz_dbc", 1),
    ("dco_pn_est_1mhz_pair_dbc", "dco_pn_1mhz_pair_dbc", 1), ("dco_pn_est_1mhz_coil_dbc", "dco_pn_1mhz_coil_dbc", 1),
    ("dco_pn_est_1mhz_tail_dbc", "dco_pn_1mhz_tail_dbc", 1), ("dco_pn_est_corner_khz", "dco_pn_corner_hz", 1e-3),
    ("dco_free_jitter_est_ps", "dco_jitter_10k_75m_s", 1e12),
    *[(f"psrr_{t}_{m}mhz_db", f"psrr_{t}_{m}mhz_db", 1) for t in "ab" for m in (1, 10, 100)],
    ("psrr_rshunt_gohm", "psrr_rshunt_gohm", 1),
]


def run_model(params):
    """The model's figures; fails (ModelError, ImportError or a missing function) as a bench
    failure, never a number made up here."""
    try:
        from ftpll import model
    except ImportError as error:
        raise BenchError(f"the loop model can't be loaded: {error}") from None
    missing = [name for name in MODEL_FIGURES if not callable(getattr(model, name, None))]
    if missing:
        raise BenchError(f"the loop model has no function for {', '.join(missing)}")
    out = {}
    for name in MODEL_FIGURES:
        try:
            out[name] = float(getattr(model, name)(params))
        except Exception as error:       # the model's own failures (ModelError and the like)
            raise BenchError(f"the loop model failed on {name}: {error}") from None
        if not math.isfinite(out[name]):
            raise BenchError(f"the loop model gave {out[name]} for {name}")
    return out


def main():
    bench = Bench()
    fig = {}
    failure = None
    try:
        band, tail = dco_runs(bench, fig)
        period = 1 / (fig["dco_f_preset_ghz"] * 1e9)
        isf, base = isf_runs(bench, band, tail, period, fig)
        offsets, dbc = phase_noise_runs(bench, band, tail, isf, base, fig["dco_hz_per_a_cs"], fig)
        pstep_runs(bench, band, tail, fig)
        bbpd_runs(bench, fig)
        fig["s_clk_s_per_v"] = fig["tdiv_s_per_v"] - fig["tref_s_per_v"]
        buffer_runs(bench, fig)
        psrr_runs(bench, fig)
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
        try:
            for name, value in run_model(params).items():
                print(f"{name} = {value:.6g}")
        except BenchError as error:
            failure = f"model bench: {error}"
    if failure is not None:
        print(failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
