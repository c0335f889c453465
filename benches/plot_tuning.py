#!/usr/bin/env python3
"""Draws the DCO's tuning curves; `make tuning-plot` generates doc/tuning_typ.png with it.

Input: the all_bands.txt that the dco bench's hand run with --all-bands writes (every band at
fine 0 and at fine 255, frequencies in Hz, its first line naming the corner and the ft_dco
netlist simulated; make tuning-plot runs it at typ with --extracted). Drawn: frequency against
band code, each band's fine range as a bar between its fine-0 and fine-255 lines, the
specification's output range shaded (range_low and range_high of the locked limits), and the
adjacent pair of least overlap marked.
Usage: python3 benches/plot_tuning.py ALL_BANDS.txt OUT.png
"""

import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from dco import BANDS, FINES, pair_overlaps  # noqa: E402
from ftpll.measure import MeasureError  # noqa: E402

LIMITS = ROOT / "signoff/funnel_tank.limits.toml"
MAX_BYTES = 150_000     # a small picture: the repository keeps it
F_SANE = (1e9, 1e11)    # Hz: a column written in GHz, or a garbled exponent, falls outside
HEADER = re.compile(r"#\s*corner\s+(\S+)\s+ft_dco\s+(extracted|schematic)\s*")
COLUMNS = "# band f_fine0_hz f_fine255_hz"


def read_bands(path):
    """(corner, netlist, f_fine0, f_fine255) from a bench's all_bands.txt (or a copy of it with
    comment lines before its header): every band 0..63 once, in order, each at fine 0 below fine
    255 (Hz). Anything else is a MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing {path}: run the dco bench with --all-bands")
    lines = path.read_text().splitlines()
    while lines and lines[0].startswith("#") and not HEADER.fullmatch(lines[0]):
        lines = lines[1:]              # a note before the sweep's own header (a copy's generator)
    head = HEADER.fullmatch(lines[0]) if lines else None
    if head is None or len(lines) < 2 or lines[1].split() != COLUMNS.split():
        raise MeasureError(f"{path}: not a dco bench band sweep (its first lines name the corner, the "
                           f"ft_dco netlist and the columns '{COLUMNS[2:]}')")
    rows = []
    for n, line in enumerate(lines[2:], start=3):
        fields = line.split()
        try:
            values = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path} line {n}: not numbers: {line!r}") from None
        if len(values) != 3 or not all(np.isfinite(values)):
            raise MeasureError(f"{path} line {n}: wants band, f at fine 0, f at fine {FINES - 1}: {line!r}")
        rows.append(values)
    table = np.array(rows, float).reshape(-1, 3)
    if table.shape[0] != BANDS or not np.array_equal(table[:, 0], np.arange(BANDS)):
        raise MeasureError(f"{path}: wants bands 0..{BANDS - 1} once each in order, "
                           f"got {table[:, 0].astype(int).tolist()}")
    f0, f255 = table[:, 1], table[:, 2]
    if np.any(table[:, 1:] <= F_SANE[0]) or np.any(table[:, 1:] >= F_SANE[1]):
        raise MeasureError(f"{path}: frequencies outside {F_SANE[0]:.0e}..{F_SANE[1]:.0e} Hz: not in Hz")
    low = np.nonzero(f255 <= f0)[0]
    if low.size:
        raise MeasureError(f"{path}: band {low[0]} at fine {FINES - 1} is not above fine 0 "
                           "(columns swapped, or the fine bank does not tune)")
    return head.group(1), head.group(2), f0, f255


def least_overlap(f0, f255):
    """(k, overlap %) of the adjacent pair (k, k+1) that overlaps least, as the bench reads it."""
    overlaps = pair_overlaps(f0, f255)
    k = int(np.argmin(overlaps))
    return k, float(overlaps[k])


def output_range():
    """The specification's output range (GHz): range_low's max and range_high's min."""
    specs = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    try:
        return float(specs["range_low"]["max"]), float(specs["range_high"]["min"])
    except KeyError as missing:
        raise MeasureError(f"{LIMITS}: no {missing} for the output range") from None


def plot(path, out):
    corner, netlist, f0, f255 = read_bands(path)
    k, worst = least_overlap(f0, f255)
    low, high = output_range()
    bands = np.arange(BANDS)
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    ax.axhspan(low, high, color="0.88", lw=0, label=f"output range {low:.2f}-{high:.2f} GHz")
    ax.vlines(bands, f0 / 1e9, f255 / 1e9, color="C0", lw=2.2, alpha=0.45,
              label=f"fine range of a band (0..{FINES - 1})")
    ax.plot(bands, f0 / 1e9, "-", color="C0", lw=0.9, label="fine 0")
    ax.plot(bands, f255 / 1e9, "-", color="C3", lw=0.9, label=f"fine {FINES - 1}")
    ax.plot([k, k + 1], [f255[k] / 1e9, f0[k + 1] / 1e9], "o", ms=4, mfc="none", color="k",
            label=f"least overlap: bands {k}/{k + 1}, {worst:.0f}% of the step")
    ax.set_xlim(-1, BANDS)
    ax.set_xlabel("band code")
    ax.set_ylabel("DCO frequency (GHz)")
    ax.grid(color="0.8", lw=0.5)
    ax.legend(loc="upper left", fontsize=7.5)
    ax.set_title(f"ft_dco tuning curves, {corner}, {netlist}: {f0.min() / 1e9:.3f}-{f255.max() / 1e9:.3f} GHz",
                 fontsize=9.5)
    fig.text(0.01, 0.01, f"dco bench hand run, every band at fine 0 and {FINES - 1} (--all-bands); "
             "drawn by benches/plot_tuning.py (make tuning-plot)", fontsize=6.5)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=90)
    plt.close(fig)
    size = Path(out).stat().st_size
    if size > MAX_BYTES:
        raise MeasureError(f"{out}: {size} bytes, over {MAX_BYTES}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        plot(sys.argv[1], sys.argv[2])
    except (MeasureError, OSError) as error:
        sys.exit(f"plot_tuning: {error}")
