"""The loop bench's presets: band and fine choice, tail, and the reference's phase step."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from ftpll.measure import MeasureError

spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).parent.parent / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

F = 4.8e9


def test_start_codes_keep_a_band_that_holds_the_target():
    # 30 LSB slow at fine 128: fine 158, inside 15-85% (38-217)
    assert loop.start_codes(32, 128, F - 30 * loop.LSB_NOM) == (32, 158)
    assert loop.start_codes(32, 128, F + 30 * loop.LSB_NOM) == (32, 98)
    assert loop.start_codes(32, 128, F) == (32, 128)


def test_start_codes_move_by_the_band_step_both_ways():
    # 100 LSB slow (25 MHz) at fine 150: position 250, past 217; (250 - 127.5) x 0.25 / 18 = 1.7
    # -> two bands up, fine 250 - 2 x 72 = 106
    assert loop.start_codes(32, 150, F - 25e6) == (34, 106)
    # the same the other way: 100 LSB fast at fine 100: position 0 -> (0 - 127.5) / 72 = -1.77
    assert loop.start_codes(32, 100, F + 25e6) == (30, 144)
    # a measured band step of 16 MHz (64 LSB) instead of the nominal 18
    assert loop.start_codes(32, 150, F - 25e6, band_step=16e6) == (34, 122)


def test_start_codes_stay_in_the_code_range():
    assert loop.start_codes(60, 128, 4.0e9) == (63, 255)
    assert loop.start_codes(3, 128, 5.6e9) == (0, 0)


def test_tail_current_is_ft_dcos_two_segment_dac():
    assert loop.tail_current(0) == pytest.approx(1.2e-3)
    assert loop.tail_current(15) == pytest.approx(2.7e-3)
    assert loop.tail_current(16) == pytest.approx(2.8e-3)
    assert loop.tail_current(31) == pytest.approx(6.3e-3)


def test_tail_for_swing_scales_the_current_above_the_pairs_threshold():
    assert loop.I_ON == pytest.approx(1.0e-3)
    # code 16 (2.8 mA, 1.8 above I_ON) at the slow corner's 0.405 V: 1.8 x 0.5 / 0.405 + 1 =
    # 3.22 mA -> code 17.8 -> 18 (a current proportional to the swing, with no threshold, would
    # give 3.46 mA -> 19)
    assert loop.tail_for_swing(16, 0.405, 0.50) == 18
    # the fast corner's 0.676 V at code 16: 2.33 mA -> code 11 (2.3 mA)
    assert loop.tail_for_swing(16, 0.676, 0.50) == 11
    assert loop.tail_for_swing(16, 0.50, 0.50) == 16
    # 10% low and 10% high at code 15 (2.7 mA): 2.89 mA -> 16 (2.8; 17 is 3.03) and 2.545 -> 13 (2.5)
    assert loop.tail_for_swing(15, 0.45, 0.50) == 16
    assert loop.tail_for_swing(15, 0.55, 0.50) == 13
    # half the target: 1.0 + 2 x 1.7 = 4.4 mA -> code 23 (4.43); a quarter: past the scale -> 31
    assert loop.tail_for_swing(15, 0.25, 0.50) == 23
    assert loop.tail_for_swing(15, 0.125, 0.50) == 31
    with pytest.raises(MeasureError):
        loop.tail_for_swing(20, 0.0, 0.50)


def test_reference_corners_and_the_step_mask():
    corners = loop.reference_corners(1.2, loop.edge(12))
    times = [t for t, _ in corners]
    assert times == sorted(times)
    assert corners[0] == (0.0, 0.6)                      # mid-rail until the first edge
    rises = [t for (t, v), (_, before) in zip(corners[1:], corners[:-1]) if v == 1.2 and before != 1.2]
    # 300 MHz before HOLD, the third of those edges one 150 MHz period before HOLD_EDGE
    assert rises[:4] == pytest.approx([loop.PRE_EDGES[0] + 50e-12, loop.PRE_EDGES[0] + loop.T_REF / 2 + 50e-12,
                                       loop.PRE_EDGES[0] + loop.T_REF + 50e-12, loop.HOLD_EDGE + 50e-12])
    assert loop.HOLD_EDGE - loop.PRE_EDGES[-1] == pytest.approx(loop.T_REF / 2)
    assert rises[4] - rises[3] == pytest.approx(loop.T_REF)
    mask = loop.step_mask(corners, 10)
    for (t, _), m in zip(corners, mask):
        if t < loop.edge(9) + loop.T_REF / 2 - 1e-13:
            assert m == 0.0
        elif t < loop.edge(10) - 1e-13:
            assert m == 0.5                              # the last falling edge before the release
        else:
            assert m == 1.0
    assert mask.count(0.5) == 2                          # both corners of that falling edge
