#!/usr/bin/env python3
"""Draws the output's phase noise by source from the model bench's parameters (a model estimate).

Usage: python3 benches/plot_pn.py RUN_FOLDER OUT.png, RUN_FOLDER holding the params.json that
benches/model.py wrote at one corner. The plot is the loop model's own (ftpll.model).
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def main(folder, out):
    params = json.loads((Path(folder) / "params.json").read_text())
    from ftpll.model import plot_phase_noise
    corner = Path(folder).resolve().name
    plot_phase_noise(params, out, source=f"model bench, {corner}; drawn by benches/plot_pn.py")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pn.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
