#!/usr/bin/env python3
"""powerup: ft_top from a dead supply, for the sequencer's bias wait (a hand run, outside CI).

The supply ramps from 0 V to the corner's vdd in 2 us through the package (0.1 ohm, 1 nH); every
logic input sits at 0 V through 1 kohm as the logic holds them in reset and BIAS_WAIT (dco_en 0,
div_rst 0, codes 0); the reference input is held low through 50 ohm (the receiver is AC-coupled
and self-biased, so its bias current is drawn either way, and a running reference would cost the
run most of its time steps). The run prints, for ft_bias's vref, each LDO's filtered reference and
vdco and vclk, the time from the start of the ramp after which the node stays within 1% of its
final value (the mean of the run's last microsecond), as

    settle_NODE_us = N

    python3 benches/powerup.py CORNER [OUT_DIR]      (CORNER: typ, slow, fast or a crossing)

POWERUP_METHOD=gear in the environment integrates with Gear's method instead of trap, and
POWERUP_MAXSTEP sets the largest time step (s); both are printed with the figures. With trap,
and with Gear's method at steps of 20-100 ns at typ and fast, runs stopped with "timestep too
small", named on ft_bias's npn Q2, about when the clock path on the rising vclk starts to switch
(the cause is not shown); Gear's method carried slow through at 50 ns and typ and fast at 1 ns.
Such a stopped run gives no figure.

The header comes from benches/corner_header.sh (`make spice` writes build/spice/CORNER.spice and
the .spiceinit beside it). Exits non-zero when the run or a measurement fails: a node that has not
settled by the run's end is a failure, never a number.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll.measure import MeasureError, settle_time  # noqa: E402
from ftpll.runner import RunError, run_deck  # noqa: E402

RAMP_S = 2e-6          # supply ramp from 0 V
STOP_S = 60e-6         # run length: the slow corner's rails settle well inside it, and flat at its end
HOLD_S = 1e-6          # the final value is the mean over the run's last microsecond
TOL = 0.01             # settled: within 1% of the final value
MAXSTEP_S = 50e-9      # largest time step (POWERUP_MAXSTEP overrides it, in seconds)
CELLS = ["ft_coil", "ft_dco", "ft_peakdet", "ft_div_cml", "ft_c2c", "ft_div_tspc", "ft_retime",
         "ft_refrx", "ft_bbpd", "ft_buf", "ft_bias", "ft_ldo", "ft_top"]
INPUTS = ["win", "b5", "b4", "b3", "b2", "b1", "b0", "f7", "f6", "f5", "f4", "f3", "f2", "f1", "f0",
          "ppreq", "pnreq", "t4", "t3", "t2", "t1", "t0", "dco_en", "div_rst"]
# node in the deck: name printed
NODES = {"xtop.vref": "vref", "xtop.xldoa.vrefi": "vrefi_a", "xtop.xldob.vrefi": "vrefi_b",
         "xtop.vdco": "vdco", "xtop.vclk": "vclk"}
TABLE = "powerup.txt"
CORNER_VDD = {"typ": 1.2, "slow": 1.14, "fast": 1.26, "cold": 1.14, "hot": 1.14,
              "ss_bcs": 1.14, "ff_wcs": 1.26}


def deck(header, vdd, method="trap", maxstep=MAXSTEP_S):
    """The power-up deck: ft_top on a supply ramped from 0 V, logic inputs low."""
    lines = [f"* powerup: ft_top from 0 V, supply ramp {RAMP_S * 1e6:g} us to {vdd} V, logic in reset",
             f".include {header}"]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    lines += [f".options method={method}",
              f"Vsup sup 0 pwl(0 0 {RAMP_S:g} {vdd})",
              "* package and bench source: 0.1 ohm and 1 nH to the die's vdd",
              "Rpkg sup sl 0.1", "Lpkg sl vdd 1n",
              "* logic inputs as the logic holds them in reset and BIAS_WAIT: 0 V through 1 kohm"]
    lines += [f"R{name} {name} 0 1k" for name in INPUTS]
    lines += ["* reference input held low through 50 ohm", "Rref ref 0 50",
              "* the forwarded clock's pad load: 200 fF of MIM",
              "XCload clk_out 0 cap_cmim w=11.5u l=11.5u",
              "Xtop ref clk_out ref_clk div_clk early swing_hi win b5 b4 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0",
              "+ ppreq pnreq t4 t3 t2 t1 t0 dco_en div_rst ta tb vdd 0 ft_top",
              ".control",
              f"tran 10n {STOP_S:g} 0 {maxstep:g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {TABLE} " + " ".join(f"v({node})" for node in NODES),
              ".endc", ".end", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in CORNER_VDD:
        print(__doc__, file=sys.stderr)
        return 2
    corner = argv[1]
    out = Path(argv[2]) if len(argv) == 3 else ROOT / "build" / "powerup" / corner
    header = ROOT / "build" / "spice" / f"{corner}.spice"
    if not header.is_file():
        print(f"powerup: {header} missing (make spice, or benches/corner_header.sh {corner})",
              file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    method = os.environ.get("POWERUP_METHOD", "trap")
    try:
        maxstep = float(os.environ.get("POWERUP_MAXSTEP", MAXSTEP_S))
    except ValueError:
        print("powerup: POWERUP_MAXSTEP is not a number", file=sys.stderr)
        return 2
    path = out / "powerup.sp"
    path.write_text(deck(header, CORNER_VDD[corner], method, maxstep))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(header.parent), PDK="ihp-sg13g2")
    try:
        tables, _, cpu = run_deck(path, cwd=out, tables={TABLE: STOP_S}, env=env)
        data = tables[TABLE]
        t = data["time"]
        print(f"corner = {corner}  method = {method}  maxstep = {maxstep:g} s", file=sys.stderr)
        for node, name in NODES.items():
            v = data[f"v({node})"]
            ts, final = settle_time(t, v, TOL, HOLD_S)
            print(f"settle_{name}_us = {ts * 1e6:.2f}")
            print(f"final_{name} = {final:.4f}")
        print(f"powerup_cpu_s = {cpu:.1f}")
    except (RunError, MeasureError, KeyError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
