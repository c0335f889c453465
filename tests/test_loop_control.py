"""The loop deck's own stops, run by ngspice on a stand-in circuit with known answers: a sine for
the tank at a chosen frequency, pulses for ref_clk and div_clk at a chosen phase, the bench's
reference and fine-preset sources. The stand-in's frequency does not follow the code, so each
correction is the full error over the LSB."""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from ftpll.measure import crossings
from ftpll.runner import check_table, printed, run_deck

spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

T = loop.T_REF
VDD = 1.2
LSB = 250e3
FINE_PREFIX = 150
SAVED = "v(refs) " + " ".join(f"v(pf{b}s)" for b in range(8))
T_END = loop.edge(loop.PREFIX + 2)


def stand_in(folder, f_dco, phase, swing=0.5):
    """Deck: the tank at f_dco, ref_clk 95 ps after each reference edge, the divider's edges
    phase after ref_clk's at edge PREFIX-1 and 32/f_dco apart; vclk 1.0 V inside xtop."""
    t_div = loop.edge(loop.PREFIX - 1) + 95e-12 + phase
    period = loop.N_DIV / f_dco
    t_div -= period * np.floor((t_div - 1e-9) / period)        # its first edge, early in the run
    corners = loop.reference_corners(VDD, T_END)
    lines = ["* stand-in for the loop deck's stops",
             f"Vta ta 0 sin(0 {swing / 2} {f_dco:.9e})", f"Vtb tb 0 sin(0 {-swing / 2} {f_dco:.9e})",
             ".subckt rail gnd", "Vc vclk gnd 1.0", "Rc vclk gnd 1k", ".ends rail", "xtop 0 rail",
             f"Vref ref_clk 0 pulse(0 1 {loop.HOLD_EDGE + 95e-12:.9e} 30p 30p {T / 2 - 30e-12:.9e} {T:.9e})",
             f"Vdiv div_clk 0 pulse(0 1 {t_div:.9e} 30p 30p {period / 2 - 30e-12:.9e} {period:.9e})",
             f"Vrf refs 0 pwl({' '.join(f'{t:.9e} {v:g}' for t, v in corners)})", "Rrf refs 0 1k",
             *loop.pwl_code("pf", 8, [(0, FINE_PREFIX)], VDD),
             *(f"Rl{b} pf{b} 0 1k" for b in range(8)),
             f".tran 1p {T_END:.9e} 0 {loop.TMAX:.9e}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             *loop.loop_control(VDD, FINE_PREFIX, LSB, corners, "out.txt", SAVED),
             ".endc", ".end"]
    deck = folder / "stand_in.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def fine_code(data, t):
    index = np.searchsorted(data["time"], t)
    return sum((data[f"v(pf{b}s)"][index] > VDD / 2) << (7 - b) for b in range(8))


@pytest.mark.parametrize("df_lsb, phase", [(7.0, 300e-12), (-12.0, -2.9e-9), (3.0, 3.1e-9)])
def test_stops_set_the_fine_code_and_the_reference_step(tmp_path, df_lsb, phase):
    f_dco = loop.F_OUT + df_lsb * LSB
    _, log, _ = run_deck(stand_in(tmp_path, f_dco, phase), stops=2)
    data = check_table(tmp_path / "out.txt", T_END)
    assert printed(log, "retry") == 0
    assert printed(log, "swing_prefix") == pytest.approx(0.5, rel=2e-3)
    assert printed(log, "f_prefix") == pytest.approx(f_dco, rel=1e-5)        # a tenth of an LSB
    check = FINE_PREFIX - round(df_lsb)
    assert printed(log, "fine_check") == check
    assert printed(log, "fine_release") == check - round(df_lsb)
    # the divider's edge nearest the release edge (one reference period after edge PREFIX-1),
    # and the step that makes it 20 ps late
    period = loop.N_DIV / f_dco
    following = phase + period * round((T - phase) / period) - T
    assert printed(log, "phase_next") == pytest.approx(following, abs=0.05e-12)
    step = (following - loop.PHASE0 + T / 2) % T - T / 2
    assert printed(log, "ref_step") == pytest.approx(step, abs=0.05e-12)
    # the presets in the sources: checked code after the first stop, release code after the second
    assert fine_code(data, loop.edge(loop.PREFIX - 2)) == check
    assert fine_code(data, T_END - 1e-9) == check - round(df_lsb)
    # the reference: unchanged up to the release cycle, the last falling edge moved by half the
    # step, every later rising edge by all of it
    t, v = data["time"], data["v(refs)"]
    rises = crossings(t, v, VDD / 2, "rise", loop.edge(3), None)
    falls = crossings(t, v, VDD / 2, "fall", loop.edge(3), None)
    assert rises[:loop.PREFIX - 3] == pytest.approx([loop.edge(n) + 25e-12 for n in range(3, loop.PREFIX)], abs=0.1e-12)
    assert rises[loop.PREFIX - 3] == pytest.approx(loop.edge(loop.PREFIX) + 25e-12 + step, abs=0.1e-12)
    last_fall = falls[loop.PREFIX - 4]
    assert last_fall == pytest.approx(loop.edge(loop.PREFIX - 1) + T / 2 + 25e-12 + step / 2, abs=0.1e-12)


@pytest.mark.parametrize("df_lsb, swing, check", [(-140, 0.5, 255), (0, 0.46, FINE_PREFIX), (0, 0.54, FINE_PREFIX),
                                                  (120, 0.5, 30)])
def test_a_band_or_tail_that_misses_ends_the_run_at_the_second_stop(tmp_path, df_lsb, swing, check):
    # -140 LSB: the fine code would need 290, past the range; +120: code 30, below 15% (38);
    # swing 8% low or high: outside 7%
    f_dco = loop.F_OUT + df_lsb * LSB
    _, log, _ = run_deck(stand_in(tmp_path, f_dco, 100e-12, swing), stops=2)
    assert printed(log, "retry") == 1
    assert printed(log, "fine_check") == check
    assert printed(log, "swing_prefix") == pytest.approx(swing, rel=2e-3)
    data = check_table(tmp_path / "out.txt", loop.edge(loop.PREFIX - 1) + 0.2 * T)
    assert data["time"][-1] < loop.edge(loop.PREFIX)
    assert fine_code(data, data["time"][-1]) == FINE_PREFIX      # presets untouched


@pytest.mark.parametrize("f_start, band", [(4.80e9, 32), (4.59e9, 44), (4.95e9, 24), (4.2e9, 63), (5.5e9, 0)])
def test_edges_stop_moves_to_the_band_nearest_the_target(tmp_path, f_start, band):
    # a higher band runs faster: 210 MHz low is 11.7 nominal band steps up -> 44
    t_end = loop.edge(4)
    lines = ["* stand-in for the edges deck's stop",
             f"Vta ta 0 sin(0 0.25 {f_start:.9e})", f"Vtb tb 0 sin(0 -0.25 {f_start:.9e})",
             *loop.pwl_code("pb", 6, [(0, loop.BAND0)], VDD), *(f"Rb{b} pb{b} 0 1k" for b in range(6)),
             f".tran 1p {t_end:.9e} 0 {loop.TMAX:.9e}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             *loop.edges_control(VDD, "out.txt", " ".join(f"v(pb{b}s)" for b in range(6))),
             ".endc", ".end"]
    deck = tmp_path / "edges_in.sp"
    deck.write_text("\n".join(lines) + "\n")
    _, log, _ = run_deck(deck, tables={"out.txt": t_end}, stops=1)
    assert printed(log, "f_start") == pytest.approx(f_start, rel=1e-5)
    assert printed(log, "band_next") == band
    data = check_table(tmp_path / "out.txt", t_end)
    index = np.searchsorted(data["time"], [loop.edge(1), t_end - 1e-10])
    codes = [sum((data[f"v(pb{b}s)"][i] > VDD / 2) << (5 - b) for b in range(6)) for i in index]
    assert codes == [loop.BAND0, band]
