#!/usr/bin/env python3
"""bbpd bench: the detector's two inputs through their real paths, and the detector itself.

At one corner (command bench), one ngspice at a time through ftpll.runner.run_deck:
  benches/clkpaths.sp at vclk - 10 mV and vclk + 10 mV: the divided path (tank-like source,
      ft_div_cml, ft_c2c, four ft_div_tspc, ft_retime) and the reference path (ft_refrx and its
      ft_c2c) into ft_bbpd, loaded as in ft_top; trapezoidal rule, maximum step 4 ps.
  benches/bbpd.sp: the detector between two equal driven edges (offset, hysteresis, sign,
      decision time; see that deck).
Prints ("name = number"):
  tdiv_ps_per_mv    change of the divided path's delay (tank's zero crossing to div_clk at
                    vclk/2, first div_clk edge after the release) with vclk, signed: negative =
                    the edge comes earlier as vclk rises
  trx_ps_per_mv     the same for the reference path (ref at vdd/2 to ref_clk, second edge)
  s_clk_ps_per_mv   tdiv_ps_per_mv - trx_ps_per_mv: how far the detector's inputs move apart per
                    mV of vclk (positive: div_clk falls behind ref_clk as vclk rises)
  trx_ps            the reference path's delay, mean of the two runs
  path_refclk_edge_ps, path_divclk_edge_ps   20-80% rise of ref_clk and div_clk at the detector
  prx_mw            power of the reference path (ft_refrx and its ft_c2c), mean of the two runs
  offset_ps, offset_rise_ps, offset_fall_ps, hyst_ps, decide_ns, sign_ok, refclk_edge_ps,
  divclk_edge_ps, pbbpd_mw   from benches/bbpd.sp
  bbpd_cpu_s        CPU seconds of the three runs
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll.measure import MeasureError, crossings, mean_power  # noqa: E402
from ftpll.retime import rise_time, sensitivity  # noqa: E402
from ftpll.runner import RunError, printed, run_deck  # noqa: E402

PATHS = ROOT / "benches" / "clkpaths.sp"
DETECTOR = ROOT / "benches" / "bbpd.sp"
DV = 0.010
T_TANK = 1 / 4.8e9
REF_EDGE = 7e-9 + 6.666667e-9     # the reference source's second rising edge
TSTOP = 15.5e-9
DETECTOR_FIGURES = ["offset_ps", "offset_rise_ps", "offset_fall_ps", "hyst_ps", "decide_ns", "sign_ok",
                    "refclk_edge_ps", "divclk_edge_ps", "pbbpd_mw"]


def compose(path, title, lines, body):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([title, *lines, body]))
    return path


def paths_figures(data):
    """Edge times and figures of one clkpaths run."""
    t = data["time"]
    vclk = float(np.median(data["v(vclk)"][t > 1e-9]))
    vdd = float(data["v(ref)"].max())
    div = crossings(t, data["v(div_clk)"], vclk / 2, "rise", 2.1e-9)
    if div.size == 0:
        raise MeasureError("no div_clk edge after the release")
    ref_in = crossings(t, data["v(ref)"], vdd / 2, "rise", REF_EDGE - 0.2e-9)
    if ref_in.size == 0:
        raise MeasureError("the reference's measured edge is missing")
    ref_out = crossings(t, data["v(ref_clk)"], vclk / 2, "rise", ref_in[0])
    if ref_out.size == 0:
        raise MeasureError("no ref_clk edge after the reference's measured edge")
    return {
        "div": div[0],
        "trx": ref_out[0] - ref_in[0],
        "div_edge": rise_time(t, data["v(div_clk)"], 0.2 * vclk, 0.8 * vclk, div[0] - 0.2e-9),
        "ref_edge": rise_time(t, data["v(ref_clk)"], 0.2 * vclk, 0.8 * vclk, ref_out[0] - 0.2e-9),
        "prx": mean_power(t, -data["i(vvclkr)"], vclk, REF_EDGE - 6.666667e-9, REF_EDGE),
    }


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cpu, runs = 0.0, {}
    for name, dv in (("low", -DV), ("high", DV)):
        deck = compose(folder / f"paths_{name}" / "paths_run.sp", f"* clkpaths: vclk {dv * 1e3:+.0f} mV",
                       # 10 Gohm from every node to ground: without it ngspice finds no operating
                       # point for the two reference converters, idle at their trip points
                       [f".include {header}", f".include {netlist}", ".options method=trap rshunt=1e10",
                        f".param dv={dv:.4f}", f".tran 1p {TSTOP:.4e} 0 4e-12"], PATHS.read_text())
        tables, _, used = run_deck(deck, tables={"paths.txt": TSTOP})
        cpu += used
        runs[name] = paths_figures(tables["paths.txt"])
    deck = compose(folder / "detector" / "bbpd_run.sp", "* bbpd: the detector between equal edges",
                   [f".include {header}", f".include {netlist}"], DETECTOR.read_text())
    _, log, used = run_deck(deck)
    cpu += used

    low, high = runs["low"], runs["high"]
    s_div = sensitivity(low["div"], high["div"], DV, period=T_TANK)
    s_ref = sensitivity(low["trx"], high["trx"], DV)
    out = {
        "tdiv_ps_per_mv": s_div * 1e9,
        "trx_ps_per_mv": s_ref * 1e9,
        "s_clk_ps_per_mv": (s_div - s_ref) * 1e9,
        "trx_ps": 0.5 * (low["trx"] + high["trx"]) * 1e12,
        "path_refclk_edge_ps": low["ref_edge"] * 1e12,
        "path_divclk_edge_ps": low["div_edge"] * 1e12,
        "prx_mw": 0.5 * (low["prx"] + high["prx"]) * 1e3,
    }
    for name in DETECTOR_FIGURES:
        out[name] = printed(log, name)
    out["bbpd_cpu_s"] = cpu
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RunError, KeyError) as error:
        sys.exit(f"bbpd bench: {error}")
