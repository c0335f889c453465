#!/usr/bin/env python3
"""Runs the logic bench's closed-loop cases (cases.py) on ft_logic in Icarus through cocotb.

Builds tb_logic.sv with the RTL into build/logic/cocotb, runs every case in one simulation, and
prints one line a case (`case NAME pass` or `case NAME FAIL`), then `cocotb_cases = N` and
`cocotb_failures = N`. Exits non-zero when the build or the simulation fails, or when the results
file is missing or names no case.
"""

import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ["ft_pkg", "ft_regs", "ft_sd1", "ft_pi", "ft_alc", "ft_freqcnt", "ft_bandsearch", "ft_lockdet",
       "ft_seq", "ft_logic"]


def main():
    build = ROOT / "build" / "logic" / "cocotb"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in RTL] + [HERE / "tb_logic.sv"],
                 hdl_toplevel="tb_logic", build_dir=build, always=True, timescale=("1ns", "1fs"),
                 log_file=build / "build.log")
    results = build / "results.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module="cases", hdl_toplevel="tb_logic", build_dir=build, seed=1,
                extra_env={"PYTHONPATH": f"{HERE}:{ROOT}"}, results_xml=str(results),
                log_file=build / "cases.log")
    if not results.is_file():
        sys.exit("logic bench: cocotb wrote no results")
    cases = ET.parse(results).getroot().iter("testcase")
    n, failed = 0, 0
    for case in cases:
        n += 1
        bad = case.find("failure") is not None or case.find("error") is not None
        failed += bad
        print(f"case {case.get('name')} {'FAIL' if bad else 'pass'}")
    if n == 0:
        sys.exit("logic bench: the results name no case")
    print(f"cocotb_cases = {n}")
    print(f"cocotb_failures = {failed}")


if __name__ == "__main__":
    main()
