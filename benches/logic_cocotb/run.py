#!/usr/bin/env python3
"""Runs the logic bench's closed-loop cases (cases.py) on ft_logic in Icarus through cocotb.

Builds tb_logic.sv with the RTL into build/logic/cocotb, runs every case in one simulation (or,
for a hand run, the cases whose names match the regular expression given as the argument), and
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
                test_filter=sys.argv[1] if len(sys.argv) > 1 else None,
                extra_env={"PYTHONPATH": f"{HERE}:{ROOT}"}, results_xml=str(results),
                log_file=build / "cases.log")
    try:
        cases = read_results(results)
    except ValueError as error:
        sys.exit(f"logic bench: {error}")
    for name, ok in cases:
        print(f"case {name} {'pass' if ok else 'FAIL'}")
    print(f"cocotb_cases = {len(cases)}")
    print(f"cocotb_failures = {sum(not ok for _, ok in cases)}")


def read_results(path):
    """[(case name, passed)] from cocotb's xUnit results file; ValueError when the file is
    missing, can't be parsed, or names no case. A case with a failure or an error failed."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no results file {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise ValueError(f"{path}: {error}") from None
    cases = [(case.get("name"), case.find("failure") is None and case.find("error") is None)
             for case in root.iter("testcase")]
    if not cases or any(not name for name, _ in cases):
        raise ValueError(f"{path}: no case, or a case without a name")
    return cases


if __name__ == "__main__":
    main()
