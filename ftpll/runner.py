"""One way for every bench to run ngspice: a run whose results can't be trusted raises RunError.

A run fails on a non-zero exit, on an error, fatal or abort line in its log, on "timestep too
small", and on a table that is missing, garbled, too short or that stops before the time the
deck asked for. A deck that pauses its own transient (ngspice's `stop`, then `resume`) logs two
lines at each stop: "doAnalyses: ..." and "... simulation interrupted". The first reads "pause
requested", unless an earlier failure that ngspice recovered from (an operating point found by
gmin stepping) left its message behind, which ngspice prints there instead. The caller says how
many stops the deck sets (or, for a deck that may end at one of its stops, each count that it may
reach); the run passes only with exactly such a count of both lines, and never with an "aborted"
line, which marks a real failure. There is no limit in seconds: benches are bounded by their count of runs, and
signoff holds each bench to its minutes.
"""

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasureError, read_wrdata

# Log lines that void a run, matched case-blind at the start of a line or anywhere as given.
_BAD_START = ("error", "fatal", "abort")
# a code model that could not load its library (d_cosim's Verilator build) says so in a message
# line and the run goes on without it: that is a failed run
_BAD_ANYWHERE = ("failed to load", "timestep too small", "simulation(s) aborted", "simulation aborted",
                 "doanalyses:")
_STOPPED = "simulation interrupted"          # ngspice's line for an analysis paused by `stop`


class RunError(RuntimeError):
    """An ngspice run whose figures can't be used. cpu: the CPU seconds the run took before it
    failed (0 when ngspice did not start), so that a bench counts its failed attempts too."""

    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def bad_lines(log_text, stops=0):
    """The lines of an ngspice log that void its run (empty when the log is clean).

    stops: how many times the deck pauses its own transient, or a collection of the counts that
    a deck ending at one of its stops may reach. Its "doAnalyses:" reports are clean when there
    are exactly such a count of them and as many "simulation interrupted" lines.
    """
    allowed = {stops} if isinstance(stops, int) else set(stops)
    bad, reports, stopped = [], [], 0
    for line in log_text.splitlines():
        low = line.strip().lower()
        if low.endswith(_STOPPED):
            stopped += 1
        elif low.startswith("doanalyses:") and not any(word in low for word in _BAD_ANYWHERE[:-1]):
            reports.append(line.strip())      # a stop's report, or a failure of its own
        elif low.startswith(_BAD_START) or any(word in low for word in _BAD_ANYWHERE):
            bad.append(line.strip())
    if len(reports) != stopped or stopped not in allowed:
        bad += reports
        if allowed != {0}:
            bad.append(f"{stopped} stops reached, {len(reports)} reported, "
                       f"{' or '.join(str(n) for n in sorted(allowed))} set")
    return bad


def check_table(path, t_end=None, min_rows=16, tolerance=1e-3):
    """Read a wrdata table and make sure it is whole: at least min_rows rows and, given t_end,
    a scale column that reaches t_end (within tolerance of it, relative). Returns the table."""
    try:
        table = read_wrdata(path)
    except MeasureError as error:
        raise RunError(str(error)) from None
    scale = next(iter(table.values()))
    if scale.size < min_rows:
        raise RunError(f"{path}: {scale.size} rows, fewer than the {min_rows} a whole run gives")
    if t_end is not None and scale[-1] < t_end * (1 - tolerance):
        raise RunError(f"{path}: ends at {scale[-1]:.6g}, short of the run's end {t_end:.6g}")
    return table


def run_deck(deck, cwd=None, tables=None, min_rows=16, env=None, ngspice="ngspice", stops=0):
    """Run `ngspice -b deck` in cwd (default: the deck's folder), log beside the deck as NAME.log.

    tables: {path: t_end or None} of wrdata tables the deck writes; each is read and checked
    (paths relative to cwd). stops: the number of times the deck pauses its own transient (or the
    counts it may reach, see bad_lines).
    Returns (tables as {path: data}, log text, CPU seconds of the run); a RunError carries the
    CPU seconds of the failed run.
    """
    deck = Path(deck).resolve()
    cwd = Path(cwd) if cwd is not None else deck.parent
    log_path = deck.with_suffix(".log")
    for path in (tables or {}):          # a table left from an earlier run must not pass for this one's
        stale = cwd / path
        if stale.is_file():
            stale.unlink()
    with open(log_path, "w") as log:
        try:
            done = subprocess.Popen([ngspice, "-b", str(deck)], cwd=cwd, stdout=log,
                                    stderr=subprocess.STDOUT, env=env if env is not None else dict(os.environ))
        except OSError as error:
            raise RunError(f"could not start {ngspice}: {error}") from None
        # this run's own CPU, from its exit: runs made side by side are counted apart
        _, status, usage = os.wait4(done.pid, 0)
        done.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    bad = bad_lines(text, stops)
    if done.returncode != 0:
        raise RunError(f"{deck.name}: ngspice exited {done.returncode}; {bad[:2]}; see {log_path}", cpu)
    if bad:
        raise RunError(f"{deck.name}: {bad[:3]}; see {log_path}", cpu)
    data = {}
    for path, t_end in (tables or {}).items():
        try:
            data[path] = check_table(cwd / path, t_end, min_rows)
        except RunError as error:
            raise RunError(str(error), cpu) from None
    return data, text, cpu


def printed(log_text, name):
    """The number that a deck printed as `name = number` (print, echo or meas), exactly once."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(log_text)
    if len(found) != 1:
        raise RunError(f"'{name} = ...' printed {len(found)} times, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise RunError(f"'{name} = {found[0]}' is not a number") from None
