#!/usr/bin/env python3
"""Runs one bench of signoff/funnel_tank.toml by hand at a corner of benches/corner_header.sh.

For corners that the limits file has no row for (the specification's crossing of passives against
transistors: ss_bcs, ff_wcs). The bench runs as signoff runs it: a command bench gets the same
environment (SIGNOFF_HEADER, _NETLIST, _DIR, _CORNER, _PROCESS, _VDD, _TEMP, _VREG, _RES, _CAP,
_HBT, _SEED), a deck bench is composed of the header, the bench's cells and the deck, and runs
through ftpll.runner.run_deck. Nothing is judged here: the figures are printed as
"name = number", and the script exits non-zero when the bench or its simulation fails.

    python3 benches/handrun.py BENCH HEADER OUT_DIR
HEADER is a file that corner_header.sh wrote (build/spice/CORNER.spice); OUT_DIR is emptied
first. SPICE_USERINIT_DIR points at the header's folder, where `make spice` puts .spiceinit.
"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ftpll.runner import RunError, run_deck  # noqa: E402

CONFIG = ROOT / "signoff" / "funnel_tank.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)", re.MULTILINE)
# what a header must say, as corner_header.sh writes it: {environment name: pattern}
HEADER_ITEMS = {
    "PROCESS": r"^\.lib \S*cornerMOSlv\.lib mos_(\w+)\s*$",
    "RES": r"^\.lib \S*cornerRES\.lib res_(\w+)\s*$",
    "CAP": r"^\.lib \S*cornerCAP\.lib cap_(\w+)\s*$",
    "HBT": r"^\.lib \S*cornerHBT\.lib hbt_(\w+)\s*$",
    "TEMP": rf"^\.temp ({NUMBER})\s*$",
    "VDD": rf"^\.param vdd=({NUMBER})\s*$",
    "VREG": rf"^\.param vreg=({NUMBER})\s*$",
}


class HandRunError(RuntimeError):
    """A hand run that can't be set up or whose bench failed."""


def corner_of(header_text):
    """{PROCESS, RES, CAP, HBT, TEMP, VDD, VREG} read from a header; each must appear once."""
    found = {}
    for name, pattern in HEADER_ITEMS.items():
        values = re.findall(pattern, header_text, re.MULTILINE)
        if len(values) != 1:
            raise HandRunError(f"header: {len(values)} lines for {name.lower()}, one expected")
        found[name] = values[0]
    return found


def figures(log_text):
    """{name: value} of every 'name = number' line printed exactly once in a log."""
    seen = {}
    for name, value in FIGURE.findall(log_text):
        seen.setdefault(name, []).append(float(value))
    return {name: values[0] for name, values in seen.items() if len(values) == 1}


def bench_of(config, name):
    """The [[bench]] entry called name, and the schematic files of its cells."""
    for bench in config.get("bench", []):
        if bench.get("name") == name:
            cells = bench.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            if not cells:
                raise HandRunError(f"bench {name} lists no cells")
            pattern = config["library"]["schematic"]
            return bench, [ROOT / pattern.format(cell=cell) for cell in cells]
    raise HandRunError(f"no bench {name} in {CONFIG.name}")


def main(argv):
    if len(argv) != 4:
        raise HandRunError("usage: handrun.py BENCH HEADER OUT_DIR")
    name, header, out = argv[1], Path(argv[2]).resolve(), Path(argv[3]).resolve()
    config = tomllib.loads(CONFIG.read_text())
    bench, files = bench_of(config, name)
    corner = corner_of(header.read_text())
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    netlist = out / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in files))
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(out), SIGNOFF_CORNER=header.stem, SIGNOFF_SEED="",
               SPICE_USERINIT_DIR=str(header.parent), PDK="ihp-sg13g2",
               **{f"SIGNOFF_{key}": value for key, value in corner.items()})
    if "command" in bench:
        done = subprocess.run(bench["command"], shell=True, cwd=ROOT, env=env)
        if done.returncode != 0:
            raise HandRunError(f"bench {name} exited {done.returncode}")
        return
    options = config.get("spice", {}).get("options", "")
    deck = out / "run.sp"
    deck.write_text("\n".join([f"* {name} by hand at {header.stem}", f".include {header}",
                               f".include {netlist}", f".options {options}" if options else "",
                               (ROOT / bench["deck"]).read_text()]))
    _, log, cpu = run_deck(deck, cwd=out, env=env)
    for key, value in figures(log).items():
        print(f"{key} = {value:.6g}")
    print(f"{name}_cpu_s = {cpu:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (HandRunError, RunError, OSError, KeyError) as error:
        sys.exit(f"handrun: {error}")
