"""The bias block's own operating point, as .nodeset lines that seed the whole chip's.

At slow the whole chip's operating point (ft_top: bias, both LDOs, DCO, dividers, receiver,
detector, buffer) failed every gmin and source stepping from ngspice's zero start, its temperature
limiter meeting NaN on the way (ft_bias's npn pair has self-heating nodes); with ft_bias's internal
nodes seeded by hand it converged (loop bench and hand runs, slow). ft_bias alone converges at
once; its internal node voltages, given to the whole chip as .nodeset (a first guess that ngspice
lets go once it has converged with it), start the bias core in its working state. The seed moves
no figure: the operating point found is the circuit's own.
"""

import re

from .measure import MeasureError

# ft_bias's current outputs into the diodes that take them in the IP (the DCO's PMOS reference
# diode at vdco, the divider's and buffer's NMOS diodes); trim and swing codes at 4, as ft_top
# ties them
LOADS = ["Vdco vdco 0 1.0",
         "XPd idco idco vdco vdco sg13_lv_pmos w=20u l=0.5u ng=2",
         "XNdiv idiv idiv 0 0 sg13_lv_nmos w=10u l=0.5u ng=2",
         "XNbuf ibuf ibuf 0 0 sg13_lv_nmos w=10u l=0.5u ng=2"]

_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def bias_deck(header, netlist, vdd):
    """ft_bias alone on vdd, its operating point printed node by node."""
    return "\n".join([
        f"* ft_bias alone at vdd = {vdd} V: the operating point that seeds the whole chip's",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        *LOADS,
        "XB vdd vref vdd 0 0 idco idiv ibuf vhi vlo vdd 0 0 vdd 0 ft_bias",
        ".control", "op", "print all", ".endc", ".end", ""])


def nodesets(log_text, instance="xtop.xbias"):
    """The .nodeset line for the whole chip from the seed deck's printed operating point: every
    node inside ft_bias (XB's, renamed under `instance`) but the resistors' thermal nodes. Fails
    when the print holds no ft_bias node or no vref, or gives a value that is not a finite number."""
    found, vref = [], None
    for line in log_text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not (name.startswith("xb.") or name == "vref"):
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"seed: {name} = {value} is not a number") from None
        if number != number or abs(number) == float("inf"):
            raise MeasureError(f"seed: {name} = {value} is not finite")
        if name == "vref":
            vref = number
        elif not name.endswith(".dt"):
            found.append(f"v({instance}.{name[3:]})={number:.6g}")
    if not found:
        raise MeasureError("seed: no node of ft_bias in the print")
    if vref is None:
        raise MeasureError("seed: vref missing from the print")
    return ".nodeset " + " ".join(found)
