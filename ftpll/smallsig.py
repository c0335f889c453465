"""Small-signal tables from ngspice: ASCII raw files, supply rejection, device noise.

Reads ngspice's ASCII raw files, takes a supply rejection from an AC table, and groups the device
noise of a `.noise` run by device.

Every function raises MeasureError on a file or table that is missing, garbled or too short.
"""

import math
import re
from pathlib import Path

import numpy as np

from .measure import MeasureError


def read_raw(path):
    """Read an ngspice ASCII raw file (`set filetype=ascii`, `write`) holding one plot.

    Returns {name: array}, complex for a complex plot; a name that appears twice (ngspice writes
    two flicker generators of one device under one name) is kept once, as the sum of its columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    head = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            var_line = number
            break
        if ":" in line:
            key, value = line.split(":", 1)
            head[key.strip().lower()] = value.strip()
    else:
        raise MeasureError(f"{path}: no 'Variables:' line; not an ASCII raw file")
    try:
        count = int(head["no. variables"])
        points = int(head["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable and point counts") from None
    complex_plot = "complex" in head.get("flags", "").lower()
    names = []
    for line in lines[var_line + 1: var_line + 1 + count]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
    try:
        values_at = lines.index("Values:", var_line)
    except ValueError:
        raise MeasureError(f"{path}: no 'Values:' section") from None
    words = " ".join(lines[values_at + 1:]).split()
    width = count + 1                      # each point: its index, then one value a variable
    if points < 1 or len(words) != points * width:
        raise MeasureError(f"{path}: {len(words)} words of values for {points} points of {count} variables")
    table = np.empty((points, count), complex if complex_plot else float)
    try:
        for point in range(points):
            row = words[point * width + 1: (point + 1) * width]
            if complex_plot:
                table[point] = [complex(*map(float, word.split(","))) for word in row]
            else:
                table[point] = [float(word) for word in row]
    except (ValueError, TypeError):
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")
    data = {}
    for column, name in enumerate(names):
        data[name] = data[name] + table[:, column] if name in data else table[:, column]
    return data


def psrr_db(freq, supply, output, at):
    """Supply rejection 20 log10(|supply ripple| / |output ripple|) in dB at the frequency `at`,
    from an AC table (complex or magnitude columns), interpolated on a log frequency scale."""
    freq = np.real(np.asarray(freq)).astype(float)
    ratio_in = np.abs(np.asarray(supply))
    ratio_out = np.abs(np.asarray(output))
    if freq.ndim != 1 or freq.size < 1 or ratio_in.shape != freq.shape or ratio_out.shape != freq.shape:
        raise MeasureError("PSRR: frequency, supply and output columns differ in length")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("PSRR: frequencies must be positive and increasing")
    if np.any(ratio_in <= 0) or np.any(ratio_out <= 0):
        raise MeasureError("PSRR: a ripple magnitude is zero")
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"PSRR at {at:.4g} Hz: outside the table {freq[0]:.4g} .. {freq[-1]:.4g} Hz")
    db = 20 * np.log10(ratio_in / ratio_out)
    return float(np.interp(math.log(at), np.log(freq), db))


_FLICKER = ("flicker", "1overf")


def device_noise(data):
    """A `.noise` run's spectral plot (set sqrnoise; read_raw) grouped by device.

    ngspice names each device's total 'onoise_<device>' and each of its generators
    'onoise_<device>_<generator>'. Returns {device: (total, flicker)} as arrays over the sweep
    (output units^2/Hz); flicker sums the device's 1/f generators, so total - flicker is the rest.
    """
    names = [name[len("onoise_"):] for name in data if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise MeasureError("no device contributions in the noise plot (was pts_per_summary given?)")
    known = set(names)
    owners = {name: _owner(name, known) for name in names}
    devices = {name: [data["onoise_" + name], 0.0] for name in names if owners[name] is None}
    for name, owner in owners.items():
        if owner is None:
            continue
        if owner not in devices:
            raise MeasureError(f"noise contributor {name}: its device {owner} is itself read as a "
                               "generator; device names that extend one another by '_' are ambiguous")
        if name[len(owner) + 1:] in _FLICKER:
            devices[owner][1] = devices[owner][1] + data["onoise_" + name]
    result = {}
    for device, (total, flicker) in devices.items():
        total = np.real(np.asarray(total, complex)).astype(float)
        flicker = np.broadcast_to(np.real(np.asarray(flicker, complex)).astype(float), total.shape)
        if np.any(total < 0) or np.any(flicker < 0) or np.any(flicker > total * (1 + 1e-6) + 1e-60):
            raise MeasureError(f"noise of {device}: negative, or flicker above the device's total")
        result[device] = (total, np.array(flicker))
    return result


def _owner(name, known):
    """The device whose generator `name` is (the longest known name that it extends by '_...'),
    or None when `name` is itself a device total."""
    best = None
    for cut in [m.start() for m in re.finditer("_", name)]:
        if name[:cut] in known:
            best = name[:cut]
    return best
