#!/usr/bin/env python3
"""div bench: the feedback divider and its retimer on transistors, at one corner (command bench).

Runs benches/div.sp (the circuit) four times through ftpll.runner.run_deck, one ngspice at a
time: 4.8 GHz at vclk, vclk - 10 mV and vclk + 10 mV, and 6.2 GHz at vclk. Trapezoidal rule,
maximum step 4 ps (T/52 at 4.8 GHz); div_rst released at 2 ns (8 ns at 6.2 GHz); each run long
enough for two div_clk edges and the P window after the first.

Prints ("name = number"):
  fdiv48_mhz, fdiv62_mhz   div_clk's frequency, from its rising edges after the release; every
                           period must be 32 input periods (at 4.8 GHz the bench fails if not; at
                           6.2 GHz a failed division prints div_clk's edges per second instead,
                           0 when none came)
  tdiv_ps                  the retimed edge's delay: tank's rising zero crossing to div_clk at
                           vclk/2, along the edges that caused it (tank -> CML /2 -> ft_c2c ->
                           first TSPC stage -> set node and driver); tcml_ps, tc2c_ps, tq1_ps,
                           tout_ps are its parts
  tdly_ps_per_mv           change of tdiv with vclk (+10 mV run minus -10 mV run, over 20 mV),
                           with its sign: negative = the edge comes earlier as vclk rises
  first_edge_c2            which c2 rising edge, counting the first one the first TSPC stage takes
                           after the release as 1, launches the first div_clk edge (the same in
                           all three 4.8 GHz runs, or the bench fails)
  c2_before_start          c2 edges after the release that the first stage let pass before it
                           took one (0 or 1: the release is asynchronous to c2), worst of the runs
  <flop>_hold_pct, <flop>_setup_pct   worst over the three 4.8 GHz runs of each resampling flop's
                           data transitions against its clock, % of its clock period. The data is
                           the flop's own input gate (z: q4 on qb3; y: q3 & Z and w: q3 & not Z on
                           cky; m: q2 & Y on cks, q2 read as not z2), so a masked input's change
                           (Z while q3 is low, Y while q2 is low) is not a data change;
                           hold_min_pct, setup_min_pct the worst of all
  sel_settle_ps            least time from a change of the select M to the next rise of q1 (the
                           gate's enable settles before its clock); sel_after_ps least time from
                           q1's fall to a change of M
  pwin_ns, pwin_spread_ps, pwin_runts   P window at pwin: mean width of its pulses, widest
                           minus narrowest, pulses under half a quarter period (runts)
  pp_ns                    the same width at the P-unit gate's output (pp, its request held high)
  pwin_start_ns            pwin's rise after div_clk's rise
  pwin_per_period          P windows that start within one div_clk period (one, by design)
  pdiv_mw                  power from vclk at 4.8 GHz over one div_clk period (divider, retimer
                           and their loads)
  div_cpu_s                CPU seconds of the four runs
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll.measure import MeasureError, crossings, mean_power  # noqa: E402
from ftpll.retime import (count_before, divided_frequency, gate_margins, logic_edges,  # noqa: E402
                          sampling_margins, sensitivity, trace_back, window_figures)
from ftpll.runner import RunError, run_deck  # noqa: E402

DECK = ROOT / "benches" / "div.sp"
RELEASE = 2e-9             # div_rst's release at 4.8 GHz
RELEASE62 = 8e-9           # and at 6.2 GHz
STEP = 4e-12               # 2 ps gave the same delays within 0.1 ps and margins within 0.1%
DV = 0.010
N_DIV = 32
QUARTER = 1 / 150e6 / 4    # the P window's nominal width
FLOPS = {                  # flop: (clock node, data nodes, the flop's data as their function)
    "z": ("v(qb3)", ["v(q4)"], lambda x: x[0]),
    "y": ("v(xrt.cky)", ["v(q3)", "v(xrt.z)"], lambda x: x[0] and x[1]),
    "w": ("v(xrt.cky)", ["v(q3)", "v(xrt.z)"], lambda x: x[0] and not x[1]),
    "m": ("v(xrt.cks)", ["v(z2)", "v(xrt.yq)"], lambda x: not x[0] and not x[1]),
}


def run(folder, name, fin, dv, trel, tstop, header, netlist):
    """One run of the deck in its own folder; returns the table and the CPU seconds."""
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    deck = where / "div_run.sp"
    deck.write_text("\n".join([
        f"* div bench: {name}",
        f".include {header}",
        f".include {netlist}",
        ".options method=trap",
        f".param fin={fin:.6e} dv={dv:.4f} trel={trel:.4e}",
        f".tran 1p {tstop:.6e} 0 {STEP:.3e}",
        DECK.read_text(),
    ]))
    tables, _, cpu = run_deck(deck, cwd=where, tables={"div.txt": tstop})
    return tables["div.txt"], cpu


def edges(data, node, level, kind="rise", after=0.0):
    return crossings(data["time"], data[node], level, kind, after)


def division(data, fin, level, release):
    """div_clk's frequency (Hz) from its rising edges after the release; uneven periods fail."""
    rises = edges(data, "v(div_clk)", level, "rise", release)
    return divided_frequency(rises, fin, N_DIV), rises


def analyse(data, fin):
    """Every figure of one 4.8 GHz run (times in seconds)."""
    vclk = float(np.median(data["v(vclk)"][data["time"] > 1e-9]))
    half = vclk / 2
    vdd_rst = float(data["v(rst)"].max())
    release = crossings(data["time"], data["v(rst)"], vdd_rst / 2, "fall")
    if release.size != 1:
        raise MeasureError(f"div_rst falls {release.size} times, once expected")
    release = float(release[0])
    f_div, rises = division(data, fin, half, release)
    t = data["time"]
    tank = crossings(t, data["v(ckp)"] - data["v(ckn)"], 0.0, "rise")
    cml = crossings(t, data["v(d1p)"] - data["v(d1n)"], 0.0, "rise")
    c2 = edges(data, "v(c2)", half)
    q1 = edges(data, "v(q1)", half)
    chain = trace_back(rises[-1], [q1, c2, cml, tank], [0.8e-9, 0.45e-9, 0.3e-9, 0.25e-9])
    figures = {"f_div": f_div, "tdiv": chain[0] - chain[4], "tout": chain[0] - chain[1],
               "tq1": chain[1] - chain[2], "tc2c": chain[2] - chain[3], "tcml": chain[3] - chain[4]}
    # the first div_clk edge counted in c2 edges from the first one the first stage took
    first_q1 = q1[q1 > release]
    if first_q1.size == 0:
        raise MeasureError("q1 never rises after the release")
    taken = trace_back(first_q1[0], [c2], [0.45e-9])[1]
    launch = trace_back(rises[0], [q1, c2], [0.8e-9, 0.45e-9])[2]
    figures["first_edge_c2"] = count_before(c2, launch + 1e-12, taken - 1e-12)
    figures["c2_before_start"] = count_before(c2, taken, release)
    at_release = np.searchsorted(t, release)
    for flop, (clock, inputs, function) in FLOPS.items():
        clocks = edges(data, clock, half, "rise", release)
        signals = [(data[node][at_release] > half, edges(data, node, half, "rise", release),
                    edges(data, node, half, "fall", release)) for node in inputs]
        hold, setup, _ = sampling_margins(clocks, logic_edges(signals, function))
        figures[f"{flop}_hold"], figures[f"{flop}_setup"] = hold, setup
    select = np.concatenate([edges(data, "v(xrt.m)", half, "rise", release),
                             edges(data, "v(xrt.m)", half, "fall", release)])
    after, settle, _ = gate_margins(q1, edges(data, "v(q1)", half, "fall"), select)
    figures["sel_after"], figures["sel_settle"] = after, settle
    for node, name in (("v(pwin)", "pwin"), ("v(pp)", "pp")):
        width, spread, runts = window_figures(edges(data, node, half, "rise", release),
                                              edges(data, node, half, "fall", release), QUARTER)
        figures[name], figures[f"{name}_spread"], figures[f"{name}_runts"] = width, spread, runts
    wins = edges(data, "v(pwin)", half, "rise", rises[0])
    if wins.size == 0:
        raise MeasureError("no P window after the first div_clk edge")
    figures["pwin_start"] = wins[0] - rises[rises < wins[0]][-1]
    figures["pwin_per_period"] = count_before(wins, rises[1], rises[0])
    figures["pdiv"] = mean_power(t, -data["i(vvclk)"], vclk, rises[-2], rises[-1])
    return figures


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # the first div_clk edge comes about 17 c2 periods after the release, the next one period of
    # div_clk later; 0.5 ns more for its stages' spread over the corners. At 6.2 GHz the release
    # waits 8 ns: at slow, while ft_c2c's self-bias still settles from the run's start (about
    # 5 ns), its output's duty keeps the first TSPC stage from taking every 3.1 GHz edge
    tstop48 = RELEASE + 2.45 * N_DIV / 4.8e9 + 0.5e-9
    tstop62 = RELEASE62 + 2.45 * N_DIV / 6.2e9 + 0.5e-9
    cpu, runs = 0.0, {}
    for name, dv in (("low", -DV), ("mid", 0.0), ("high", DV)):
        data, used = run(folder, name, 4.8e9, dv, RELEASE, tstop48, header, netlist)
        cpu += used
        runs[name] = analyse(data, 4.8e9)
    data, used = run(folder, "f62", 6.2e9, 0.0, RELEASE62, tstop62, header, netlist)
    cpu += used
    vclk = float(np.median(data["v(vclk)"][data["time"] > 1e-9]))
    try:
        f62, _ = division(data, 6.2e9, vclk / 2, RELEASE62)
    except MeasureError as error:
        # a failed division is a figure, not a lost bench: div_clk's rising edges per second
        # after the release (0 when none came), with the reason in the log
        rises = edges(data, "v(div_clk)", vclk / 2, "rise", RELEASE62)
        f62 = rises.size / (tstop62 - RELEASE62)
        print(f"note: no division by 32 at 6.2 GHz ({error})", file=sys.stderr)

    mid = runs["mid"]
    firsts = {runs[name]["first_edge_c2"] for name in runs}
    if len(firsts) != 1:
        raise MeasureError(f"the first div_clk edge comes after {sorted(firsts)} c2 edges in the three runs")
    slope = sensitivity(runs["low"]["tdiv"], runs["high"]["tdiv"], DV, period=1 / 4.8e9)
    out = {
        "fdiv48_mhz": mid["f_div"] / 1e6,
        "fdiv62_mhz": f62 / 1e6,
        "tdiv_ps": mid["tdiv"] * 1e12,
        "tcml_ps": mid["tcml"] * 1e12,
        "tc2c_ps": mid["tc2c"] * 1e12,
        "tq1_ps": mid["tq1"] * 1e12,
        "tout_ps": mid["tout"] * 1e12,
        "tdly_ps_per_mv": slope * 1e12 / 1e3,
        "first_edge_c2": mid["first_edge_c2"],
    }
    for flop in FLOPS:
        for side in ("hold", "setup"):
            out[f"{flop}_{side}_pct"] = 100 * min(runs[name][f"{flop}_{side}"] for name in runs)
    out["hold_min_pct"] = min(out[f"{flop}_hold_pct"] for flop in FLOPS)
    out["setup_min_pct"] = min(out[f"{flop}_setup_pct"] for flop in FLOPS)
    out["sel_settle_ps"] = 1e12 * min(runs[name]["sel_settle"] for name in runs)
    out["sel_after_ps"] = 1e12 * min(runs[name]["sel_after"] for name in runs)
    out["c2_before_start"] = max(runs[name]["c2_before_start"] for name in runs)
    out["pwin_ns"] = mid["pwin"] * 1e9
    out["pwin_spread_ps"] = mid["pwin_spread"] * 1e12
    out["pwin_runts"] = max(runs[name]["pwin_runts"] for name in runs)
    out["pp_ns"] = mid["pp"] * 1e9
    out["pwin_start_ns"] = mid["pwin_start"] * 1e9
    out["pwin_per_period"] = max(runs[name]["pwin_per_period"] for name in runs)
    out["pdiv_mw"] = mid["pdiv"] * 1e3
    out["div_cpu_s"] = cpu
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RunError, KeyError) as error:
        sys.exit(f"div bench: {error}")
