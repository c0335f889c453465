#!/usr/bin/env python3
"""Folds the extracted DCO's MOS fingers back into one multi-finger device each.

The netlist that the dco_core and funnel_tank configurations simulate for ft_dco (their
`extracted` key): Magic's extraction of the drawn block (`signoff extract`), with
- the fingers of one model, length and terminals (drain and source either way round) written as
  one device with their summed width and ng = their count, as the schematic writes it. Magic
  writes every finger as a device of its own: some 2,200 transistors against the schematic's 130,
  which run a transient about 30 times slower and, per finger, add the model's fringe each time;
- junction areas and perimeters left to the kit's model, which sizes a multi-finger device's end
  and shared strips as the kit's PCell draws them (0.34 um and 0.38 um; the model computes them
  only where as is not given). Magic gives each finger both its strips, so every shared strip
  counts twice, and where a device's drain is its source (the fine bank's and the P unit's MOS
  capacitors) it gives one finger the node's whole Metal1 area and perimeter as its source
  junction: on ta and tb 186 um2 and 790 um, against some 35 um2 of diffusion drawn there (the
  kit's Magic extraction rules define no resistance class for diffusion). The fine bank's
  contact heads make its strips 0.44 um high where the model takes the finger's 0.2 um width:
  about 15 um2 a side more diffusion than the model sees, left to it;
- every capacitor, resistor and other element as Magic wrote it: the wiring capacitance is
  Magic's whole.

Usage: python3 layout/fold_fingers.py IN.spice OUT.spice (make extract)
"""

import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("as", "ad", "ps", "pd")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FoldError(ValueError):
    """A line that can't be read as the extraction writes it."""


def number(text):
    """A SPICE number with its scale suffix (1.5u, 0.38p, 2meg, 1e-15)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?", text.strip().lower())
    if not m:
        raise FoldError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def join_lines(text):
    """SPICE lines with their '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def fold(text):
    """The netlist with parallel MOS fingers folded; returns (text, fingers in, devices out)."""
    groups, order, fingers = {}, [], 0
    for index, line in enumerate(join_lines(text), 1):
        tokens = line.split()
        if not (len(tokens) >= 6 and tokens[0][:1].upper() == "X" and tokens[5] in MOS):
            order.append(line)
            continue
        params = {}
        for token in tokens[6:]:
            if "=" not in token:
                raise FoldError(f"line {index}: a MOS parameter without '=': {token!r}")
            key, value = token.split("=", 1)
            params[key.lower()] = value
        if "w" not in params or "l" not in params:
            raise FoldError(f"line {index}: a MOS without w or l: {line!r}")
        if number(params.get("m", "1")) != 1:
            raise FoldError(f"line {index}: a MOS with m other than 1 is not folded: {line!r}")
        d, g, s, b = tokens[1:5]
        d, s = sorted((d, s))          # a finger is symmetric: drain and source either way round
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION + ("w", "l", "ng", "m")))
        key = (tokens[5], d, g, s, b, round(number(params["l"]) * 1e12), rest)
        if key not in groups:
            groups[key] = {"name": tokens[0], "l": params["l"], "w": 0.0, "ng": 0}
            order.append(key)
        groups[key]["w"] += number(params["w"])
        groups[key]["ng"] += int(round(number(params.get("ng", "1"))))
        fingers += 1
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        model, d, g, s, b, _, rest = item
        group = groups[item]
        extra = "".join(f" {k}={v}" for k, v in rest)
        out.append(f"{group['name']} {d} {g} {s} {b} {model} w={group['w'] * 1e6:.6g}u l={group['l']} "
                   f"ng={group['ng']}{extra}")
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/fold_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        text = f.read()
    if not re.search(r"^\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
        print(f"fold_fingers: no subcircuit in {argv[1]}", file=sys.stderr)
        return 1
    try:
        folded, fingers, devices = fold(text)
    except FoldError as error:
        print(f"fold_fingers: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(folded)
    print(f"fold_fingers: {fingers} MOS fingers folded into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
