#!/usr/bin/env python3
"""Reference receiver's edges: the alternation of ref_clk's periods and its edge against div_clk's.

ft_refrx passes the reference's rising edges through two copies of the first TSPC stage in turn
(A on even edges, B on odd ones), so any difference between the two paths shows as periods of
ref_clk that alternate long and short: a pattern at half the reference rate on the detector's
input. One run of the model bench's detector deck (benches/model.py, bbpd_lines with the divided
clock): ft_refrx with its two ft_c2c, ft_bbpd, the TSPC stages and ft_retime as ft_top joins
them, c2 from a 2.4 GHz source, the reference a 0..vdd pulse through 50 ohm with 50 ps edges,
vclk from an ideal source through 1 ohm at the corner's regulated level (the LDO left out).

Prints ("name = number"), over the edges after the first SETTLE (the converters' AC coupling):
  refclk_alt_ps        mean of ref_clk's periods ending on a B edge minus those ending on an A
                       edge (positive: B's edges late by half of it)
  ra_alt_ps, rb_alt_ps the same for the two converters' outputs (A's and B's clocks)
  a_delay_ps, b_delay_ps   ra's rising edge to ref_clk's on A's edges, rb's to ref_clk's on B's
  a_q_ps, b_q_ps       ra to qa and rb to qb on their rising edges
  a_other_qfall_ps, b_other_qfall_ps   on A's edges ra to qb's fall, on B's rb to qa's fall
  a_set_ps, b_set_ps   qa's rise to the set node's fall on A's edges, qb's to it on B's
  refclk_edge_a_ps, refclk_edge_b_ps, divclk_edge_ps   20-80% rise times (of vclk)
  refclk_minus_divclk_ps   mean ref_clk edge minus the div_clk edge nearest (at vclk/2)
  cpu_s
Hand run from the project's root, after make spice:
    python3 benches/refrx.py [typ|slow|fast] [SHIFT_PS]
SHIFT_PS moves the reference's edges, to bring ref_clk near div_clk as in lock (4800, 4757 and
4830 put it within 4 ps of div_clk at typ, slow and fast). Both clocks carry ft_top's loads, the
logic's clock root on ref_clk and its twin on div_clk among them.

With `start` in place of SHIFT_PS: the receiver from rest (the divided clock left out), the
reference as the loop bench starts it: mid-rail, three edges at 300 MHz, each high a quarter of
the reference period, then 150 MHz from the fourth. Prints start_passed_<n> = 1 or 0 for each
reference edge n (1 = a ref_clk edge within 1.2 ns after it, twice slow's delay), and the count
of ref_clk's edges; the logic's reset synchroniser needs the second and third, its HOLD the
fourth.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model as mb  # noqa: E402
from ftpll.measure import MeasureError, alternation, crossings, last_edge_before  # noqa: E402
from ftpll.retime import rise_time  # noqa: E402

EDGES = 18                      # reference edges in the run
SETTLE = 6                      # edges left out while rp's bias and the converters settle
# the converters' outputs (nets of ft_top) and the two copies' q (inside ft_refrx)
NODES = {"ra": "xtop.ra", "rb": "xtop.rb", "qa": "xtop.xrx.qa", "qb": "xtop.xrx.qb", "ddr": "xtop.xrx.ddr"}


START_EDGES = (1.0e-9, 1.0e-9 + mb.T_REF / 2, 1.0e-9 + mb.T_REF)   # as the loop bench
START_150 = 1.0e-9 + 1.5 * mb.T_REF


def start_run(bench):
    """The receiver from rest on the loop bench's start-up edges; prints which edges it passed."""
    rises = [(t, mb.T_REF / 4) for t in START_EDGES] + [(START_150 + k * mb.T_REF, mb.T_REF / 2) for k in range(2)]
    tstop = rises[-1][0] + mb.BB_TAIL
    lines = mb.bbpd_lines(bench, "start", [r for r, _ in rises], tstop)
    low, ref = bench.vdd / 2, [f"0 {bench.vdd / 2:.4g}"]
    for rise, width in rises:
        ref += [f"{rise:.6e} {low:.4g}", f"{rise + 50e-12:.6e} {bench.vdd:.4g}",
                f"{rise + width:.6e} {bench.vdd:.4g}", f"{rise + width + 50e-12:.6e} 0"]
        low = 0.0
    source = [k for k, line in enumerate(lines) if line.startswith("Vref refs 0 pwl(")]
    if len(source) != 1:
        raise mb.BenchError("the detector deck's reference source was not found")
    lines[source[0]] = f"Vref refs 0 pwl({' '.join(ref)})"
    data = bench.run("refrx", "start", lines, {"start.txt": tstop})[0]["start.txt"]
    t = data["time"]
    out = crossings(t, data["v(ref_clk)"], 0.5 * float(np.median(data["v(vclk)"])), "rise")
    for n, (rise, _) in enumerate(rises):
        print(f"start_passed_{n + 1} = {int(np.any((out > rise) & (out < rise + mb.BB_TAIL)))}")
    print(f"start_refclk_edges = {out.size}")
    print(f"cpu_s = {sum(bench.cpu.values()):.6g}")


def main():
    if len(sys.argv) > 2 and sys.argv[2] == "start":
        bench = mb.Bench()
        bench.dir = ROOT / f"build/refrx/{bench.corner}"
        bench.dir.mkdir(parents=True, exist_ok=True)
        return start_run(bench)
    numbers = sys.argv[2:]
    shift = float(numbers[0]) * 1e-12 if numbers else 0.0
    bench = mb.Bench()
    bench.dir = ROOT / f"build/refrx/{bench.corner}"
    bench.dir.mkdir(parents=True, exist_ok=True)
    ref_times = [mb.BB_T0 + shift + k * mb.T_REF for k in range(EDGES)]
    tstop = ref_times[-1] + mb.BB_TAIL
    lines = mb.bbpd_lines(bench, "refrx", ref_times, tstop, divider=True)
    inner = " ".join(f"v({n})" for n in NODES.values())
    lines = [line + " " + inner if line.startswith("wrdata ") else line for line in lines]
    tables, _ = bench.run("refrx", "refrx", lines, {"refrx.txt": tstop})
    data = tables["refrx.txt"]
    t = data["time"]
    vclk = float(np.median(data["v(vclk)"]))
    half = vclk / 2
    start = ref_times[SETTLE] - 0.2e-9
    ref_clk = crossings(t, data["v(ref_clk)"], half, "rise", start)
    div_clk = crossings(t, data["v(div_clk)"], half, "rise", start)
    if ref_clk.size < EDGES - SETTLE - 1:
        raise MeasureError(f"{ref_clk.size} ref_clk edges after the settling edges, {EDGES - SETTLE} expected")
    edge = {n: crossings(t, data[f"v({node})"], half, "rise", start - 1e-9) for n, node in NODES.items()}
    # which copy made each edge: its q is the one high when ref_clk crosses
    qa, qb = data[f"v({NODES['qa']})"], data[f"v({NODES['qb']})"]
    kinds = [int(np.interp(e, t, qb) > np.interp(e, t, qa))
             for e in ref_clk]
    if any(a == b for a, b in zip(kinds, kinds[1:])):
        raise MeasureError(f"ref_clk's edges do not alternate between A and B: {kinds}")
    within = 0.5 * mb.T_REF
    falls = {n: crossings(t, data[f"v({NODES[n]})"], half, "fall", start - 1e-9) for n in ("qa", "qb", "ddr")}
    a_delay, b_delay, a_q, b_q, rise = [], [], [], [], {0: [], 1: []}
    q_fall, set_fall = {0: [], 1: []}, {0: [], 1: []}
    for e, kind in zip(ref_clk, kinds):
        clock, q = ("ra", "qa") if kind == 0 else ("rb", "qb")
        t_q = last_edge_before(edge[q], e, within)
        t_ck = last_edge_before(edge[clock], t_q, within)
        (a_delay if kind == 0 else b_delay).append(e - t_ck)
        (a_q if kind == 0 else b_q).append(t_q - t_ck)
        rise[kind].append(rise_time(t, data["v(ref_clk)"], 0.2 * vclk, 0.8 * vclk, e - 0.2e-9))
        # the other copy's q, falling on the same edge, and the set node's fall
        other = "qb" if kind == 0 else "qa"
        q_fall[kind].append(last_edge_before(falls[other], e, within) - t_ck)
        set_fall[kind].append(last_edge_before(falls["ddr"], e, within) - t_q)
    div_rise = [rise_time(t, data["v(div_clk)"], 0.2 * vclk, 0.8 * vclk, d - 0.2e-9) for d in div_clk]
    if not div_rise:
        raise MeasureError("no div_clk edge after the settling edges")
    offsets = []
    for e in ref_clk:
        nearest = div_clk[np.argmin(np.abs(div_clk - e))]
        offsets.append(e - nearest)
    # the converters' edges, each taken as the last before its ref_clk edge
    ra = [last_edge_before(edge["ra"], e, within) for e in ref_clk]
    rb = [last_edge_before(edge["rb"], e, within) for e in ref_clk]
    first = 1 - kinds[0]          # alternation's even kind is B (kind 1)
    out = {
        "refclk_alt_ps": alternation(ref_clk, first) * 1e12,
        "ra_alt_ps": alternation(ra, first) * 1e12,
        "rb_alt_ps": alternation(rb, first) * 1e12,
        "a_delay_ps": np.mean(a_delay) * 1e12,
        "b_delay_ps": np.mean(b_delay) * 1e12,
        "a_q_ps": np.mean(a_q) * 1e12,
        "b_q_ps": np.mean(b_q) * 1e12,
        "a_other_qfall_ps": np.mean(q_fall[0]) * 1e12,
        "b_other_qfall_ps": np.mean(q_fall[1]) * 1e12,
        "a_set_ps": np.mean(set_fall[0]) * 1e12,
        "b_set_ps": np.mean(set_fall[1]) * 1e12,
        "refclk_edge_a_ps": np.mean(rise[0]) * 1e12,
        "refclk_edge_b_ps": np.mean(rise[1]) * 1e12,
        "divclk_edge_ps": np.mean(div_rise) * 1e12,
        "refclk_minus_divclk_ps": np.mean(offsets) * 1e12,
        "cpu_s": sum(bench.cpu.values()),
    }
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (mb.BenchError, MeasureError, KeyError) as error:
        sys.exit(f"refrx bench: {error}")
