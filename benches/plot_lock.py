#!/usr/bin/env python3
"""Plots the loop bench's settling run: phase error at the detector (and the loop model's from
the same start, when the run was compared) and the fine code, a reference cycle each.
Usage: plot_lock.py RUN_FOLDER OUT.png (the folder holds loop.json, as the loop bench leaves it)."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STATES = {2: "ACQUIRE", 3: "SETTLE", 4: "TRACK"}


def main(folder, out):
    meta = json.loads((Path(folder) / "loop.json").read_text())
    errors = np.array(meta["phase_s"])
    codes, states = meta["fine"], meta["state"]
    if not len(codes) == len(states) == errors.size:
        sys.exit(f"{folder}/loop.json: {errors.size} phases, {len(codes)} codes, {len(states)} states")
    cycles = np.arange(errors.size)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(cycles, 1e12 * errors, "o-", ms=3, label="settling run")
    model = meta.get("agreement", {}).get("model_phase_s")
    if model is not None and len(model) == errors.size:
        top.plot(cycles, 1e12 * np.array(model), "-", color="C1", lw=1, label="model, same start")
    top.axhspan(-5, 5, color="0.9", label="+-5 ps")
    top.set_ylabel("phase error (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(f"Settling run, {meta['corner']}: settle {meta['figures']['settle_cycles']:.0f} cycles, "
                  f"last 10 cycles {meta['figures']['settle_hold_pp_ps']:.2f} ps pp", fontsize=9)
    bottom.step(cycles, codes, where="post")
    for k in range(1, len(states)):
        if states[k] != states[k - 1] and states[k] in STATES:
            for axis in (top, bottom):
                axis.axvline(k - 0.5, color="0.5", lw=0.8, ls="--")
            top.text(k, top.get_ylim()[1], STATES[states[k]], fontsize=7, va="top")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle after release (150 MHz)")
    fig.text(0.01, 0.01, "loop bench, settling run: behavioural DCO and dividers fitted to the in-lock run, "
             "receiver and detector schematic", fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
