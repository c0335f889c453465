"""Tests of ftpll.runner: every way a run can go wrong fails, and a clean run passes."""

import shutil
import stat
import textwrap

import pytest

from ftpll.runner import RunError, bad_lines, check_table, printed, run_deck


def fake_ngspice(folder, log, code=0, table=None):
    """A stand-in for ngspice: prints log, writes table (text) to out.txt, exits with code."""
    script = folder / "fake_ngspice"
    body = f"cat <<'LOG'\n{log}\nLOG\n"
    if table is not None:
        body += f"cat > out.txt <<'TAB'\n{table}\nTAB\n"
    script.write_text(f"#!/bin/sh\n{body}exit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    deck = folder / "d.sp"
    deck.write_text("* test deck\n.end\n")
    return str(script), deck


def table_text(rows, t_step=1e-9):
    lines = ["time v(a)"] + [f"{k * t_step:.6e} {0.1 * k:.6e}" for k in range(rows)]
    return "\n".join(lines)


def test_clean_run_passes(tmp_path):
    ngspice, deck = fake_ngspice(tmp_path, "Circuit: test\nNo. of Data Rows : 20", table=table_text(20))
    data, log, cpu = run_deck(deck, tables={"out.txt": 19e-9}, ngspice=ngspice)
    assert data["out.txt"]["v(a)"][-1] == pytest.approx(1.9)
    assert "Circuit" in log and cpu >= 0


@pytest.mark.parametrize("log", [
    "Error: unknown subckt: xfoo",
    "error on line 3",
    "Fatal error: out of memory",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"ta\"",
    "tran simulation(s) aborted",
    "  Aborted",
    "Instance: alogic   Message: d_cosim failed to load simulation binary /x/ft_logic_loop.so.",
])
def test_bad_log_fails(tmp_path, log):
    ngspice, deck = fake_ngspice(tmp_path, log, table=table_text(20))
    with pytest.raises(RunError):
        run_deck(deck, tables={"out.txt": None}, ngspice=ngspice)


def test_nonzero_exit_fails(tmp_path):
    ngspice, deck = fake_ngspice(tmp_path, "all fine", code=1, table=table_text(20))
    with pytest.raises(RunError, match="exited 1"):
        run_deck(deck, tables={"out.txt": None}, ngspice=ngspice)


def test_a_failed_run_reports_its_cpu(tmp_path):
    # a run that fails still took CPU, and the error carries it for the bench's count
    ngspice, deck = fake_ngspice(tmp_path, "Error: planted", table=table_text(20))
    with pytest.raises(RunError) as failed:
        run_deck(deck, tables={"out.txt": None}, ngspice=ngspice)
    assert isinstance(failed.value.cpu, float) and failed.value.cpu >= 0
    # a table that fails its check, after a clean log, as well
    ngspice, deck = fake_ngspice(tmp_path, "all fine", table=table_text(5))
    with pytest.raises(RunError, match="rows") as short:
        run_deck(deck, tables={"out.txt": None}, ngspice=ngspice)
    assert isinstance(short.value.cpu, float) and short.value.cpu >= 0
    # ngspice that does not start: nothing spent
    with pytest.raises(RunError) as missing:
        run_deck(deck, ngspice=str(tmp_path / "no_such_program"))
    assert missing.value.cpu == 0.0


def test_runs_side_by_side_are_counted_apart(tmp_path):
    # a busy run that ends while an idle one waits: each run's CPU is its own
    import threading

    def program(name, body):
        script = tmp_path / name
        script.write_text(f"#!/bin/sh\n{body}\necho done\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        deck = tmp_path / f"{name}.sp"
        deck.write_text("* test deck\n.end\n")
        return str(script), deck

    busy = program("busy", "i=0; while [ $i -lt 200000 ]; do i=$((i + 1)); done")
    idle = program("idle", "sleep 2")
    cpu = {}

    def run(name, ngspice, deck):
        cpu[name] = run_deck(deck, ngspice=ngspice)[2]

    waiting = threading.Thread(target=run, args=("idle", *idle))
    waiting.start()
    run("busy", *busy)
    waiting.join()
    assert cpu["busy"] > 0.1
    assert cpu["idle"] < 0.05


def test_missing_table_fails(tmp_path):
    ngspice, deck = fake_ngspice(tmp_path, "all fine")
    with pytest.raises(RunError, match="no such table"):
        run_deck(deck, tables={"out.txt": None}, ngspice=ngspice)


def test_stale_table_is_not_read(tmp_path):
    (tmp_path / "out.txt").write_text(table_text(20))       # left by an earlier run
    ngspice, deck = fake_ngspice(tmp_path, "all fine")
    with pytest.raises(RunError, match="no such table"):
        run_deck(deck, tables={"out.txt": None}, ngspice=ngspice)


def test_short_table_fails(tmp_path):
    # an aborted transient that still wrote what it had: ends at 9 ns of the 19 asked
    ngspice, deck = fake_ngspice(tmp_path, "all fine", table=table_text(10))
    with pytest.raises(RunError, match="short of"):
        run_deck(deck, tables={"out.txt": 19e-9}, min_rows=5, ngspice=ngspice)
    with pytest.raises(RunError, match="fewer than"):
        run_deck(deck, tables={"out.txt": None}, min_rows=16, ngspice=ngspice)


def test_garbled_table_fails(tmp_path):
    garbled = table_text(20).replace("1.000000e-01", "1.0000#0e-01")
    ngspice, deck = fake_ngspice(tmp_path, "all fine", table=garbled)
    with pytest.raises(RunError, match="not a number"):
        run_deck(deck, tables={"out.txt": None}, ngspice=ngspice)


def test_missing_program_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* t\n.end\n")
    with pytest.raises(RunError, match="could not start"):
        run_deck(deck, ngspice=str(tmp_path / "no_such_ngspice"))


def test_bad_lines_keeps_clean_lines():
    log = "Warning: no DC path to ground\nNote: Starting dynamic gmin stepping\nvout = 1.0"
    assert bad_lines(log) == []
    assert bad_lines("ok\nERROR: x\n") == ["ERROR: x"]


def test_check_table_reaches_end(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(table_text(20))
    assert check_table(path, 19e-9)["time"].size == 20
    with pytest.raises(RunError):
        check_table(path, 40e-9)


def test_printed():
    log = "vout = 0.998\nother = 3\n"
    assert printed(log, "vout") == pytest.approx(0.998)
    with pytest.raises(RunError):
        printed(log, "missing")
    with pytest.raises(RunError):
        printed("a = 1\na = 2\n", "a")
    with pytest.raises(RunError):
        printed("a = failed\n", "a")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_real_ngspice_rc(tmp_path):
    # an RC low-pass, 1 kohm and 1 nF, stepped at 0: v(out) at one time constant is 1 - 1/e
    deck = tmp_path / "rc.sp"
    deck.write_text(textwrap.dedent("""\
        * rc step
        V1 in 0 pwl(0 0 1n 1)
        R1 in out 1k
        C1 out 0 1n
        .tran 10n 5u 0 10n
        .control
        set wr_singlescale
        set wr_vecnames
        run
        wrdata rc.txt v(out)
        meas tran vtau find v(out) at=1.0005u
        .endc
        .end
        """))
    data, log, _ = run_deck(deck, tables={"rc.txt": 5e-6})
    assert printed(log, "vtau") == pytest.approx(1 - 0.36788, abs=5e-3)
    assert data["rc.txt"]["time"][-1] == pytest.approx(5e-6)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_real_failed_run_counts_its_cpu(tmp_path):
    # a transient of 20000 steps, then a line that voids the run: its CPU is in the error
    deck = tmp_path / "rc_fail.sp"
    deck.write_text(textwrap.dedent("""\
        * rc run that fails after its transient
        V1 in 0 sin(0 1 1meg)
        R1 in out 1k
        C1 out 0 1n
        .tran 1n 20u 0 1n
        .control
        run
        echo Error: planted after the transient
        .endc
        .end
        """))
    with pytest.raises(RunError, match="planted") as failed:
        run_deck(deck)
    assert failed.value.cpu > 0


def test_a_deck_that_stops_itself(tmp_path):
    # two stops set and reached: ngspice reports each as doAnalyses + "simulation interrupted";
    # the first report repeats a message that the operating point's gmin stepping left behind
    stop1 = "doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted"
    stop2 = "doAnalyses: pause requested\nsimulation interrupted"
    log = f"Circuit: test\n{stop1}\nf0 = 4.8e9\n{stop2}\nNo. of Data Rows : 20"
    ngspice, deck = fake_ngspice(tmp_path, log, table=table_text(20))
    data, _, _ = run_deck(deck, tables={"out.txt": 19e-9}, ngspice=ngspice, stops=2)
    assert data["out.txt"]["time"].size == 20
    # a deck that sets no stop, or fewer or more than it paused, fails
    for stops in (0, 1, 3):
        with pytest.raises(RunError, match="doAnalyses"):
            run_deck(deck, tables={"out.txt": 19e-9}, ngspice=ngspice, stops=stops)


def test_stops_do_not_excuse_a_failure():
    stop = "doAnalyses: pause requested\nrun simulation interrupted"
    # a run that stopped once and then failed its transient
    failed = f"{stop}\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\ntran simulation(s) aborted"
    assert bad_lines(failed, stops=1) == ["doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                                          "tran simulation(s) aborted"]
    # an analysis that failed on its own (no stop) is not a stop, even with a stop set
    aborted = "doAnalyses: Too many iterations without convergence\nop simulation(s) aborted"
    assert "op simulation(s) aborted" in bad_lines(aborted, stops=1)
    assert bad_lines("all fine", stops=1) == ["0 stops reached, 0 reported, 1 set"]
    assert bad_lines(stop, stops=1) == []
    assert bad_lines(stop) == ["doAnalyses: pause requested"]


def test_a_deck_that_may_end_at_a_stop():
    # a deck that ends at its first stop (a retry) or runs through all three: either count of
    # stops passes, any other fails, and reports and stops must still match
    stop = "doAnalyses: pause requested\nsimulation interrupted"
    assert bad_lines(stop, stops=(1, 3)) == []
    assert bad_lines("\n".join([stop] * 3), stops=(1, 3)) == []
    assert bad_lines("\n".join([stop] * 2), stops=(1, 3))[-1] == "2 stops reached, 2 reported, 1 or 3 set"
    assert bad_lines("all fine", stops=(1, 3)) == ["0 stops reached, 0 reported, 1 or 3 set"]
    assert bad_lines(f"{stop}\nsimulation interrupted", stops=(1, 2)) != []
