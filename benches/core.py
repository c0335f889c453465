#!/usr/bin/env python3
"""core bench: the drawn DCO core's range on its extracted layout (configuration dco_core).

ft_dco from $SIGNOFF_NETLIST (the extracted layout), with the coil's pi model (ft_coil) and the
level detector (ft_peakdet) from the configuration's spice.include, every unit as the dco bench
builds it (benches/dco.py: vdco at the corner's vreg through 1 ohm, iref sunk by a bench
stand-in for ft_bias, the divider's and buffer's input load of 20 fF a side each, codes through
100 ohm). Two decks:
  1. predict (T/25, 2 ns): the highest band at fine 255 and the lowest at fine 0, at the dco
     bench's first tail codes: the swing of each gives the tail code for the 0.50 V target, as
     the logic's preset would start it (level control trims from there).
  2. ends (T/200): both at those codes, frequency from the zero crossings in 0.45-0.95 ns (as the
     dco bench reads the range's ends), the swing over 0.45-1.45 ns.
Prints fmax_ghz (the row core_range_high), fmin_ghz, the codes and swings, and core_cpu_min.
Hand run from the project's root: python3 benches/core.py [typ|slow|fast] (after make spice and
make extract, which writes build/extracted/ft_dco_folded.spice, the netlist signoff simulates).
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import dco  # noqa: E402
from dco import (BANDS, EDGE_WINDOW, FINES, FIRST_CODE, STEP_A, STEP_F, T_PREDICT, TARGET,  # noqa: E402
                 BenchError, Unit, diff, diff_peak, start_code, tank_frequency)
from ftpll.measure import MeasureError  # noqa: E402

ENDS = ((BANDS - 1, FINES - 1), (0, 0))    # the range's top and bottom: band, fine
SWING_WINDOW = (EDGE_WINDOW[0], EDGE_WINDOW[0] + 1.0e-9)   # four cycles or more at 4 GHz


def hand_netlist(bench, corner):
    """A hand run simulates the extracted ft_dco with the schematic coil and level detector, in a
    folder of its own."""
    extracted = ROOT / "build/extracted/ft_dco_folded.spice"
    if not extracted.is_file():
        raise BenchError(f"missing {extracted}: run make extract")
    bench.dir = ROOT / f"build/core/run_{corner}"
    bench.dir.mkdir(parents=True, exist_ok=True)
    bench.netlist = str(bench.dir / "cells.spice")
    Path(bench.netlist).write_text(f".include {extracted}\n" + "".join(
        f".include {ROOT}/cells/{c}.spice\n" for c in ("ft_coil", "ft_peakdet")))


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    corner = args[0] if args else "typ"
    bench = dco.Bench(corner)
    if "SIGNOFF_HEADER" not in os.environ:
        hand_netlist(bench, corner)
    first = [FIRST_CODE[63], FIRST_CODE[0]]
    runs = bench.run([Unit(b, c, fine=f) for (b, f), c in zip(ENDS, first)], T_PREDICT, STEP_A)
    window = (T_PREDICT - 1e-9, T_PREDICT)
    swing0 = [diff_peak(runs[k]["time"], diff(runs[k]), *window) for k in range(len(ENDS))]
    codes = [start_code(c, s, TARGET) for c, s in zip(first, swing0)]
    runs = bench.run([Unit(b, c, fine=f) for (b, f), c in zip(ENDS, codes)], SWING_WINDOW[1], STEP_F)
    f_top, f_bottom = (tank_frequency(runs[k]["time"], diff(runs[k]), *EDGE_WINDOW) for k in range(len(ENDS)))
    if not f_bottom < f_top:
        raise BenchError(f"the highest band at fine 255 ({f_top:.6g} Hz) is not above the lowest at fine 0 "
                         f"({f_bottom:.6g} Hz)")
    swing = [diff_peak(runs[k]["time"], diff(runs[k]), *SWING_WINDOW) for k in range(len(ENDS))]
    figures = {"fmax_ghz": f_top / 1e9, "fmin_ghz": f_bottom / 1e9, "tail_code_b63": codes[0],
               "tail_code_b0": codes[1], "swing_b63_v": swing[0], "swing_b0_v": swing[1],
               "transients": bench.count, "core_cpu_min": bench.cpu / 60}
    (bench.dir / "notes.txt").write_text("\n".join(bench.notes) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, KeyError) as error:
        print(f"core bench: {error}", file=sys.stderr)
        sys.exit(1)
