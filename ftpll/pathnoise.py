"""Random jitter of a clock path from its devices' noise at the switching instants (an estimate).

Each stage's output node is taken at the instant a transient finds it halfway through its edge.
Every node of the deck is then held at its value of that instant, and `.noise` gives the noise
current that the devices on the node inject into its holding source, with the operating point's
current through that source: the current that was charging the node. Noise integrated over the
time the node takes to reach mid-swing moves the crossing by

    sigma_t^2 = (S_i / 2) dt / I^2        (S_i one-sided, A^2/Hz, white; dt the ramp to mid-swing)

and the stages of a path add in power. Holding every other node counts only the devices that
drive the node (a stack's lower device is held at its transient source voltage): an estimate, as
is the white-noise window itself.

Over offsets f from a carrier whose edges come f_edge times a second, the white part of S_i is new
at every edge (a white sequence, folded into 0 .. f_edge/2) and its slow part (flicker, S_i(f)
above the white floor S_w) moves every edge alike:

    S_t(f) = S_w dt / (I^2 f_edge) + (S_i(f) - S_w) (dt / I)^2      (one-sided, s^2/Hz)

whose white part, over 0 .. f_edge/2, gives back sigma_t^2 (edge_psd).

read_binary_raw reads ngspice's binary raw file (a transient's every node, `write` without
`set filetype=ascii`). Every function raises MeasureError on input it can't use.
"""

import math
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossings


def read_binary_raw(path):
    """{name: array} of a real (transient) plot in ngspice's binary raw format; names lower-case
    as written, e.g. 'time', 'v(xtop.q1)', 'i(vdd)'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: no 'Binary:' section; not a binary raw file")
    head = blob[:mark].decode(errors="replace").splitlines()
    fields, names, in_vars = {}, [], False
    for line in head:
        if in_vars:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            in_vars = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable and point counts") from None
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path}: a complex plot; a transient is real")
    if count != len(names) or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed for {count}, {points} points")
    body = blob[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of values for {points} points of {count} variables")
    table = np.frombuffer(body, "<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale '{names[0]}' goes backwards")
    return {name: table[:, k].copy() for k, name in enumerate(names)}


def node_voltages(data):
    """The nodes of a transient's plot that a deck can hold: {node: array}, without the scale,
    branch currents, the devices' own internal nodes (names with '#') and the inner nodes of the
    kit's model subcircuits (a numeric last name: a MIM capacitor's node behind its 55 mohm
    series resistor, whose noise between two held nodes would be that of a short)."""
    out = {}
    for name, values in data.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            node = name[2:-1]
            if node.rsplit(".", 1)[-1].isdigit():
                continue
            out[node] = values
    if not out:
        raise MeasureError("the plot holds no node voltage")
    return out


def at(t, values, when):
    """A waveform's value at `when` (linear between points, inside the run only)."""
    t = np.asarray(t, float)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run {t[0]:.4g} .. {t[-1]:.4g} s")
    return float(np.interp(when, t, values))


def ramp(t, v, low, high, edge, before):
    """The last `edge` ('rise' or 'fall') of v through its mid level (low + high) / 2 at or before
    `before`, and the time v took from 10% of its swing (from the level it left) to that mid
    crossing. Returns (t_mid, dt)."""
    if not high > low:
        raise MeasureError(f"swing {low:.4g} .. {high:.4g}: high must lie above low")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r}: 'rise' or 'fall'")
    mid = 0.5 * (low + high)
    start = low + 0.1 * (high - low) if edge == "rise" else high - 0.1 * (high - low)
    mids = crossings(t, v, mid, edge, None, before)
    if mids.size == 0:
        raise MeasureError(f"no {edge} through {mid:.4g} V before {before:.4g} s")
    t_mid = mids[-1]
    starts = crossings(t, v, start, edge, None, t_mid)
    if starts.size == 0:
        raise MeasureError(f"the {edge} at {t_mid:.4g} s has no start at 10% of its swing in the run")
    dt = t_mid - starts[-1]
    if not dt > 0:
        raise MeasureError(f"the {edge} at {t_mid:.4g} s: no time from 10% to mid-swing")
    return float(t_mid), float(dt)


def stage_jitter(s_i, current, dt):
    """rms crossing-time error (s) of a node charged by `current` (A, either sign) for dt (s)
    with white noise current of one-sided density s_i (A^2/Hz)."""
    if not (s_i >= 0 and math.isfinite(s_i)):
        raise MeasureError(f"noise density {s_i!r}: must be finite and not negative")
    if not (dt > 0 and math.isfinite(dt)):
        raise MeasureError(f"ramp time {dt!r}: must be finite and positive")
    if not (abs(current) > 0 and math.isfinite(current)):
        raise MeasureError(f"charging current {current!r}: a node that no current moves has no edge")
    return math.sqrt(s_i * dt / 2) / abs(current)


def edge_psd(f, s_i, s_white, current, dt, f_edge):
    """One-sided time-error density (s^2/Hz) at offsets f (below f_edge / 2) of a node's crossing
    made f_edge times a second, charged by `current` (A, either sign) for dt (s), with noise
    current s_i at f (one-sided A^2/Hz) over a white floor s_white (where s_i lies below the
    floor, no slow part)."""
    f = np.asarray(f, float)
    s_i = np.asarray(s_i, float)
    if f.ndim != 1 or f.size < 1 or s_i.shape != f.shape:
        raise MeasureError("edge noise: offsets and noise densities must be two lists of one length")
    if not (np.all(np.isfinite(s_i)) and np.all(s_i >= 0)):
        raise MeasureError("edge noise: a noise density is negative or not finite")
    if not (f_edge > 0 and math.isfinite(f_edge)):
        raise MeasureError(f"edge rate {f_edge!r}: must be finite and positive")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or f[-1] >= f_edge / 2:
        raise MeasureError(f"edge noise: offsets must rise, above 0 and below f_edge/2 = {f_edge / 2:.4g} Hz")
    sigma = stage_jitter(s_white, current, dt)           # checks the floor, the current and dt
    slow = np.maximum(s_i - s_white, 0.0)
    return 2 * sigma ** 2 / f_edge + slow * (dt / current) ** 2


def path_jitter(sigmas):
    """rms sum of independent stages' jitter."""
    values = np.asarray(list(sigmas), float)
    if values.size == 0 or np.any(~np.isfinite(values)) or np.any(values < 0):
        raise MeasureError("a path's jitter needs one or more finite, non-negative stage figures")
    return float(np.sqrt(np.sum(values ** 2)))
