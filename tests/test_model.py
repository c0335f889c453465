"""Known answers for the loop model: closed forms, hand-worked limit cycles, the RTL's timing."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from ftpll import model as m

ROOT = Path(__file__).resolve().parent.parent
DT = 0.1e-12                     # P step of the made-up loops below


def typ():
    """First-loop typ figures where measured (datasheet), made-up values for the rest (test
    inputs only: they give the figures something to compute)."""
    return {
        "f_ref": 150e6, "n_div": 32, "kfine_hz": 252.6e3, "band_step_hz": 18.8e6,
        "tail_step_hz": 196e3, "kpush_hz_per_v": 8.0e6, "p_step_pos_s": -0.044e-12,
        "p_step_neg_s": 0.044e-12, "bbpd_offset_s": 0.89e-12, "bbpd_window_s": 0.05e-12,
        "latency_cycles": 1, "code_delay_s": 1.0e-9,
        "dco_pn": {"offset_hz": [1e4, 1e5, 1e6, 1e7, 1e8], "dbc_hz": [-55, -85, -112, -132, -148]},
        "ref_floor_dbc_hz": -150, "clk_path_jitter_s": 0.05e-12,
        "div_release_phase_s": -0.2e-9, "div_release_span_s": 0.417e-9,
        "tdiv_s_per_v": -0.1e-9, "tref_s_per_v": 0.145e-9, "tbuf_s_per_v": -0.15e-9,
        "psrr_a_db": {"1e6": 23.2, "1e7": 21.1, "1e8": 30.2},
        "psrr_b_db": {"1e6": 23.2, "1e7": 21.1, "1e8": 30.2}, "dco_ripple_hz": 10e3,
        "p_window_s": 1.66e-9,
        "bbpd_jitter_s": 0.1e-12, "kvgs_hz_per_v": -70e6,
        "buf_jitter_psd": {"offset_hz": [1e4, 1e6, 1e8], "s2_hz": [4e-33, 5e-35, 7e-36]},
        "vdco_noise": {"offset_hz": [10, 1e4, 1e6, 1e8], "v2_hz": [2e-9, 2e-12, 5e-15, 1e-17]},
        "vclk_noise": {"offset_hz": [10, 1e4, 1e6, 1e8], "v2_hz": [2e-9, 2e-12, 5e-15, 1e-17]},
        "bias_vgs_noise": {"offset_hz": [10, 1e4, 1e6, 1e8], "v2_hz": [6e-11, 6e-14, 1e-16, 1e-19]},
    }


def redrawn():
    """typ() with the differential P unit's steps as the model bench measured them at typ on the
    extracted DCO, -0.0794 / +0.0774 ps (the lock detector's balance is set for them)."""
    params = typ()
    params.update(p_step_pos_s=-0.0794e-12, p_step_neg_s=0.0774e-12)
    return params


def p_only(latency=1, offset=0.0):
    """A loop whose low gear is the P unit alone (+-DT a cycle): no integral, no noise."""
    params = typ()
    params.update(p_step_pos_s=-DT, p_step_neg_s=DT, bbpd_offset_s=offset, bbpd_window_s=0.0,
                  latency_cycles=latency)
    return params, m.registers(KI_LOW=0, PIPE=latency - 1)


# ---- the linear loop's bandwidth against its closed form ----

def closed_form_bw(g, latency, f_ref):
    """-3 dB of H = g z^-(L+1) / (1 - z^-1 + g z^-(L+1)), by hand:
    L = 0: |z - 1 + g|^2 = 2 g^2  ->  cos w = (1 + (1-g)^2 - 2 g^2) / (2 (1-g));
    L = 1: |z^2 - z + g|^2 = 2 g^2  ->  4 g c^2 - 2 (1+g) c + (2 - 2g - g^2) = 0, c = cos w."""
    if latency == 0:
        c = (1 + (1 - g) ** 2 - 2 * g ** 2) / (2 * (1 - g))
    else:
        c = (2 * (1 + g) - math.sqrt(4 * (1 + g) ** 2 - 16 * g * (2 - 2 * g - g ** 2))) / (8 * g)
    return math.acos(c) * f_ref / (2 * math.pi)


@pytest.mark.parametrize("latency", [0, 1])
@pytest.mark.parametrize("g", [0.05, 0.15])
def test_bandwidth_closed_form(latency, g):
    dp = 0.1e-12
    loop = m.LinearLoop(f_ref=150e6, f0=4.8e9, a=0.35e-12, dp=dp, ki=0.0, d=0.0,
                        latency=latency, k_bb=g / dp)
    assert m.bandwidth_hz(loop) == pytest.approx(closed_form_bw(g, latency, 150e6), rel=2e-3)


def test_bandwidth_from_parameters():
    # the P steps' half difference is the loop's step: g = K_bb (p_neg - p_pos) / 2
    params, regs = p_only(latency=1)
    loop = m.linear_loop(params, regs, k_bb=0.15 / DT)
    assert loop.dp == pytest.approx(DT)
    assert loop.a == pytest.approx(252.6e3 / (150e6 * 4.8e9))
    assert m.bandwidth_hz(loop) == pytest.approx(closed_form_bw(0.15, 1, 150e6), rel=2e-3)


def test_consistent_sigma_in():
    params = typ()
    regs = m.registers(FRAC=7)
    loop, sigma = m.consistent_loop(params, regs)
    again, _ = m._sigma_in(params, regs, sigma)
    assert again == pytest.approx(sigma, rel=1e-6)
    assert loop.k_bb == pytest.approx(math.sqrt(2 / math.pi) / sigma)
    # the reference floor alone puts sqrt(L f_ref) / (2 pi f_ref) = 0.41 ps at the detector
    assert m.ref_jitter_s(params) == pytest.approx(0.4109e-12, rel=1e-3)
    assert sigma > m.ref_jitter_s(params)


def test_phase_noise_known_levels():
    params = typ()
    pn = m.phase_noise_estimate(params, m.registers(FRAC=7))
    # in band the reference reaches the output at its floor + 20 log N; far out the DCO is free
    assert pn["dbc_hz"]["reference"][0] == pytest.approx(-150 + 20 * math.log10(32), abs=0.2)
    assert pn["dbc_hz"]["DCO"][-1] == pytest.approx(float(m.pn_at(params["dco_pn"], 75e6)), abs=0.5)
    total = math.sqrt(sum(v ** 2 for k, v in pn["jitter_estimate_ps"].items() if k != "total"))
    assert pn["jitter_estimate_ps"]["total"] == pytest.approx(total, rel=1e-6)


def flat(level, lo=10.0, hi=1e8):
    return {"offset_hz": [lo, hi], "v2_hz": [level, level]}


def test_rail_and_buffer_sources_known_levels():
    params = typ()
    params.update(vdco_noise=flat(1e-14), vclk_noise=flat(1e-14), bias_vgs_noise=flat(1e-16),
                  tdiv_s_per_v=-0.1e-9, tref_s_per_v=-0.1e-9)     # s_clk = 0: vclk reaches the buffer alone
    # the DCO's curve from 10 Hz (as the bench's): sigma_in is taken from there, the buffer's
    # table (from 10 kHz, outside the loop) is not needed below the jitter band
    params["dco_pn"] = {"offset_hz": [10, 1e4, 1e5, 1e6, 1e7, 1e8], "dbc_hz": [15, -55, -85, -112, -132, -148]}
    regs = m.registers(FRAC=7)
    loop, _ = m.consistent_loop(params, regs)
    f = np.array([1e4, 1e6, 7.5e7])
    src = m.noise_sources(params, regs, loop, f)
    e2 = np.abs(loop.e(f)) ** 2
    f0 = 32 * 150e6
    # vdco: white 1e-14 V^2/Hz at 8 MHz/V is S_f = 0.64 Hz^2/Hz, S_x = S_f / (f (2 pi f0))^2, through E
    assert np.allclose(src["LDO A (vdco)"], e2 * 8e6 ** 2 * 1e-14 / (f * 2 * np.pi * f0) ** 2, rtol=1e-9)
    assert np.allclose(src["bias (tail)"], e2 * 70e6 ** 2 * 1e-16 / (f * 2 * np.pi * f0) ** 2, rtol=1e-9)
    # far outside the bandwidth the loop leaves the DCO's noise alone
    assert src["LDO A (vdco)"][-1] == pytest.approx(8e6 ** 2 * 1e-14 / (7.5e7 * 2 * np.pi * f0) ** 2, rel=0.05)
    # vclk, with the detector's inputs moving together: the buffer's delay alone, 0.15 ps/mV
    assert np.allclose(src["LDO B (vclk)"], (0.15e-9) ** 2 * 1e-14, rtol=1e-9)
    # the buffer's table, log-log between its points, outside the loop
    assert src["output buffer"][1] == pytest.approx(5e-35, rel=1e-9)
    assert src["output buffer"][0] == pytest.approx(4e-33, rel=1e-9)
    # vclk moving the divider's path alone: the loop follows inside its band, (tbuf - H s_clk)
    params.update(tdiv_s_per_v=-0.15e-9, tref_s_per_v=0.0)         # s_clk = tbuf: the two cancel in band
    loop, _ = m.consistent_loop(params, regs)
    src = m.noise_sources(params, regs, loop, f)
    h = loop.h(f)
    assert np.allclose(src["LDO B (vclk)"], np.abs(-0.15e-9 + h * 0.15e-9) ** 2 * 1e-14, rtol=1e-9)
    assert src["LDO B (vclk)"][0] < 0.01 * (0.15e-9) ** 2 * 1e-14


def test_detector_noise_is_at_the_detectors_input():
    params = typ()
    regs = m.registers(FRAC=7)
    params["bbpd_jitter_s"] = params["clk_path_jitter_s"] = 0.2e-12
    pn = m.phase_noise_estimate(params, regs)
    # the same white timing error at the detector's input as the clock path's: the same share
    assert pn["jitter_estimate_ps"]["detector"] == pytest.approx(pn["jitter_estimate_ps"]["clock path"], rel=1e-9)
    # and it widens sigma_in, lowering K_bb: sigma_in with it, against the clock path taking both
    params_both = dict(params, bbpd_jitter_s=1e-30, clk_path_jitter_s=math.hypot(0.2e-12, 0.2e-12))
    assert m.consistent_loop(params, regs)[1] == pytest.approx(m.consistent_loop(params_both, regs)[1], rel=1e-3)
    quiet = dict(params, bbpd_jitter_s=1e-30)
    assert m.consistent_loop(params, regs)[1] > 1.02 * m.consistent_loop(quiet, regs)[1]
    assert m.bw_mhz(params, regs) < m.bw_mhz(quiet, regs)


def test_noise_tables_refuse_garble():
    for key, unit in (("vdco_noise", "v2_hz"), ("buf_jitter_psd", "s2_hz"), ("bias_vgs_noise", "v2_hz")):
        good = typ()[key]
        bad_tables = [
            {"offset_hz": good["offset_hz"][::-1], unit: good[unit][::-1]},     # offsets falling
            {"offset_hz": good["offset_hz"], unit: good[unit][:-1]},            # a density short
            {"offset_hz": good["offset_hz"], "dbc_hz": good[unit]},             # the wrong unit
            {"offset_hz": good["offset_hz"], unit: [-d for d in good[unit]]},   # negative
            {"offset_hz": [1e5, 1e8], unit: [1e-15, 1e-17]},                    # not down to 10 kHz
            "1e-15",
        ]
        for bad in bad_tables:
            params = typ()
            params[key] = bad
            with pytest.raises(m.ModelError, match=key):
                m.jitter_ps(params, m.registers(FRAC=7))


def test_phase_noise_plot(tmp_path):
    path = tmp_path / "pn.png"
    m.plot_phase_noise(typ(), path, source="test figures")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and 5e3 < len(data) < 150e3
    with pytest.raises(m.ModelError):
        params = typ()
        del params["dco_pn"]
        m.plot_phase_noise(params, tmp_path / "no.png", source="test figures")
    assert not (tmp_path / "no.png").exists()


def test_pn_interpolation():
    curve = {"offset_hz": [1e4, 1e6], "dbc_hz": [-60, -120]}
    assert float(m.pn_at(curve, 1e5)) == pytest.approx(-90)
    with pytest.raises(m.ModelError):
        m.pn_at(curve, 2e6)
    with pytest.raises(m.ModelError):
        m.pn_at({"offset_hz": [1e6, 1e4], "dbc_hz": [-120, -60]}, 1e5)


# ---- the noiseless bang-bang limit cycle, by hand ----
# x[n+1] = x[n] - DT sign(x[n-L]) (a decision at edge n moves the code at edge n+L and the phase
# at edge n+L+1). From 0 < x0 < DT after L+1 decisions of one sign, latency 1 gives
# x0, x0+DT, x0, x0-DT, x0-2DT, x0-DT, x0 ...: period 6, peak-to-peak 3 DT; latency 2 gives
# period 10, peak-to-peak 5 DT. In general 2(2L+1) cycles and (2L+1) DT.

@pytest.mark.parametrize("latency, period, pp", [(1, 6, 3), (2, 10, 5)])
def test_limit_cycle(latency, period, pp):
    params, regs = p_only(latency)
    trace = m.simulate(params, regs, cycles=200, f_dco=4.8e9, band=32, fine=128, tail=16,
                       start="TRACK", phi0=0.3 * DT)
    x = trace.phi[100:]
    assert np.ptp(x) == pytest.approx(pp * DT, rel=1e-3)
    found = next(p for p in range(1, 30) if np.allclose(x[p:], x[:-p], atol=1e-3 * DT))
    assert found == period


# ---- latency as ft_pi.sv has it ----

class ScriptedPlant:
    """A plant whose detector decides 0 up to edge `flip` and 1 from there, its divider one edge
    a cycle just after each reference edge; it records the codes it is given after each edge."""

    def __init__(self, flip):
        self.flip, self.k = flip, 0
        self.early, self.swing_hi, self.phi, self.t_ref, self.unreported = 0, 0, 0.0, 0.0, 0
        self.fine = []

    def step(self, band, fine, tail, pp=0, pn=0, win=0, dco_en=1, div_rst=0):
        self.fine.append(fine)
        self.k += 1
        self.early = int(self.k >= self.flip)
        self.t_ref = self.k / 150e6
        return m.Cycle(self.early, 0, 0.0, self.t_ref, [self.t_ref + 0.1e-9])


@pytest.mark.parametrize("pipe", [0, 1])
def test_decision_moves_fine_on_the_next_edge(pipe):
    # high gear from HOLD: fine = int(acc) + e KP, so the decision shows at once in the code
    regs = m.registers(PIPE=pipe, KI_HIGH=0, T_ACQ=100)
    plant = ScriptedPlant(flip=6)
    m.run(plant, m.Logic(regs, band=32, fine=128, tail=16, start="HOLD"), 12)
    fine = plant.fine                    # codes after edges 0 .. 11
    late, early = 128 + regs["KP_HIGH"], 128 - regs["KP_HIGH"]
    moved = 6 + 1 + pipe                 # decision at edge 6, captured at 6.5, code at edge 7 (8)
    assert fine[moved - 1] == late and fine[moved] == early


# ---- a sign swap runs away ----

def test_fine_sign_swap_runs_away():
    params = typ()
    regs = m.REGISTERS
    good = m.simulate(params, regs, cycles=80, f_dco=4.8e9, band=32, fine=128, tail=16,
                      start="HOLD", phi0=5e-12)
    assert np.nanmax(np.abs(good.phi)) < 25e-12
    params["kfine_hz"] = -params["kfine_hz"]
    bad = m.simulate(params, regs, cycles=80, f_dco=4.8e9, band=32, fine=128, tail=16,
                     start="HOLD", phi0=5e-12)
    assert np.nanmax(np.abs(bad.phi)) > 100e-12
    with pytest.raises(m.ModelError):
        m.linear_loop(params, regs, k_bb=1e12)


class InvertedDetector:
    """The plant with its detector's sign swapped (a test harness around the product's plant)."""

    def __init__(self, plant):
        self.plant = plant

    @property
    def early(self):
        return 1 - self.plant.early

    def __getattr__(self, name):
        return getattr(self.plant, name)

    def step(self, *args, **kwargs):
        cycle = self.plant.step(*args, **kwargs)
        cycle.early = 1 - cycle.early
        return cycle


def test_detector_sign_swap_runs_away():
    params = typ()
    plant = m.Plant(params, f_dco=4.8e9, band=32, fine=128, tail=16, phi0=5e-12)
    logic = m.Logic(m.REGISTERS, band=32, fine=128, tail=16, start="HOLD")
    trace = m.run(InvertedDetector(plant), logic, 80)
    assert np.nanmax(np.abs(trace.phi)) > 100e-12
    params["p_step_pos_s"], params["p_step_neg_s"] = 0.044e-12, -0.044e-12
    with pytest.raises(m.ModelError):
        m.linear_loop(params, m.REGISTERS, k_bb=1e12)


# ---- the sigma-delta's mean ----

@pytest.mark.parametrize("frac_bits", [6, 7])
@pytest.mark.parametrize("share", [0, 1, 23, -1])
def test_sigma_delta_mean(frac_bits, share):
    one = 1 << frac_bits
    frac = share % one                   # -1: the largest fraction
    regs = m.registers(KI_LOW=0, FRAC=frac_bits)
    logic = m.Logic(regs, band=32, fine=100, tail=16, start="TRACK")
    logic.acc = 100 * one + frac         # low gear, no integral step: acc holds
    fine = []
    for k in range(one * 3):             # the swing inside the level detector's window
        fine.append(logic.edge(k % 2, int(logic.win == 0), count=k).fine)
    assert np.mean(fine) == pytest.approx(100 + frac / one, abs=1e-12)
    assert set(fine) <= {100, 101}


# ---- the plant's API ----

def test_divider_release_phase():
    params = typ()
    params.update(bbpd_window_s=0.0, div_release_phase_s=0.3e-9, div_release_span_s=0.4e-9)
    for fraction, expect in ((0.0, 0.3e-9), (0.5, 0.5e-9)):
        plant = m.Plant(params, f_dco=4.8e9, band=32, fine=128, tail=16, release_fraction=fraction)
        plant.step(32, 128, 16, div_rst=1)                        # edge 0: held
        cycle = plant.step(32, 128, 16)                           # edge 1: released
        edges = cycle.div_edges + plant.step(32, 128, 16).div_edges
        assert edges[0] - 2 / 150e6 == pytest.approx(expect, abs=1e-15)


def test_slip_reference_jump_and_decision():
    params = typ()
    params["bbpd_window_s"] = 0.0
    plant = m.Plant(params, f_dco=4.8e9, band=32, fine=128, tail=16, phi0=2e-12)
    assert plant.early == 0 and plant.phi == pytest.approx(2e-12)        # late: early = 0
    plant = m.Plant(params, f_dco=4.8e9, band=32, fine=128, tail=16, phi0=0.5e-12)
    assert plant.early == 1                                              # below the 0.89 ps offset
    counts = [len(plant.step(32, 128, 16).div_edges) for _ in range(4)]
    plant.slip(1)
    counts.append(len(plant.step(32, 128, 16).div_edges))
    plant.slip(-1)
    counts.append(len(plant.step(32, 128, 16).div_edges))
    assert counts == [1, 1, 1, 1, 2, 0]
    plant.f_ref = 150e6 * 1.03
    t0 = plant.t_ref
    assert plant.step(32, 128, 16).t_ref - t0 == pytest.approx(1 / (150e6 * 1.03))


def bank_table():
    """A made-up bank: bands 17.5 MHz apart with 250 kHz a fine LSB, but the carry into bit 5
    (31 -> 32) only 7 MHz."""
    lo = [4.3e9 + 17.5e6 * b - (10.5e6 if b >= 32 else 0.0) for b in range(64)]
    return {"fine0": lo, "fine255": [f + 255 * 250e3 for f in lo]}


def test_band_table_gives_each_carry_its_own_step():
    params = dict(typ(), band_table_hz=bank_table())
    plant = m.Plant(params, f_dco=4.8e9, band=31, fine=150, tail=16, phi0=0.0)
    plant.step(31, 150, 16)
    assert plant.freq == pytest.approx(4.8e9, abs=1.0)
    plant.step(31, 151, 16)                               # fine follows the band's own gain
    assert plant.freq - 4.8e9 == pytest.approx(250e3, rel=1e-9)
    plant.step(32, 150, 16)                               # the carry: 7 MHz, not 17.5
    assert plant.freq - 4.8e9 == pytest.approx(7.0e6, rel=1e-9)
    plant.step(30, 150, 16)                               # bit 0 alone, down
    assert plant.freq - 4.8e9 == pytest.approx(-17.5e6, rel=1e-9)
    plain = m.Plant(typ(), f_dco=4.8e9, band=31, fine=150, tail=16, phi0=0.0)
    plain.step(32, 150, 16)                               # without the table: band_step_hz
    assert plain.freq - 4.8e9 == pytest.approx(18.8e6, rel=1e-9)


@pytest.mark.parametrize("garble", ["short", "nan", "falling"])
def test_band_table_refuses_garble(garble):
    table = bank_table()
    if garble == "short":
        table["fine0"] = table["fine0"][:63]
    elif garble == "nan":
        table["fine255"][5] = math.nan
    else:
        table["fine255"][7] = table["fine0"][7] - 1.0
    with pytest.raises(m.ModelError):
        m.Plant(dict(typ(), band_table_hz=table), f_dco=4.8e9, band=31, fine=150, tail=16)


def test_lock_detector_locks_a_steady_loop_and_a_slip_loses_it():
    params = typ()
    plant = m.Plant(params, f_dco=4.8e9, band=32, fine=128, tail=16, phi0=0.89e-12,
                    rng=np.random.default_rng(3))
    logic = m.Logic(m.REGISTERS, band=32, fine=128, tail=16, start="TRACK")

    def slip_once(k, plant, out):
        if k == 150:
            plant.slip(1)

    trace = m.run(plant, logic, 400, each_cycle=slip_once)
    assert trace.lock_cycle == 2 * 64                  # windows from the first edge in TRACK
    assert trace.loss == "slip" and logic.state == "SEARCH"
    assert len(trace.phi) == 3 * 64 + 2                # loss at the end of the window with the
                                                       # slip, the search one edge later


# ---- supply and spur figures with hand answers ----

def test_spur_known():
    params = typ()
    # ripple alone: beta = 10 kHz / 150 MHz, sidebands beta/2
    assert m.spur_dbc(params) == pytest.approx(20 * math.log10(10e3 / 150e6 / 2), abs=0.01)
    # P steps -0.05 / +0.03 ps in a 1.66 ns window: mean deviation 0.01 ps x f0 / window
    params.update(dco_ripple_hz=0.0, p_step_pos_s=-0.05e-12, p_step_neg_s=0.03e-12)
    f0, window = 4.8e9, 1.66e-9
    dev = 0.01e-12 * f0 / window
    beta = 2 * dev / math.pi * math.sin(math.pi * window * 150e6) / 150e6
    assert m.spur_dbc(params) == pytest.approx(20 * math.log10(beta / 2), abs=0.01)
    # a window half as wide: the same mean phase step, so a nearly equal fundamental (sinc)
    narrow = dict(params, p_window_s=0.83e-9)
    beta_n = 2 * (dev * 2) / math.pi * math.sin(math.pi * 0.83e-9 * 150e6) / 150e6
    assert m.spur_dbc(narrow) == pytest.approx(20 * math.log10(beta_n / 2), abs=0.01)
    assert m.spur_dbc(narrow) > m.spur_dbc(params)
    with pytest.raises(m.ModelError):
        m.spur_dbc(dict(params, p_window_s=7e-9))


def test_dj_known_paths():
    params = typ()
    params.update(tdiv_s_per_v=0.145e-9)                  # detector inputs matched: S_clk = 0
    regs = m.registers(FRAC=7)
    # the buffer alone, outside the loop: 2 |tbuf| v
    pp = m.dj_run(params, regs, m.Ripple(20e6, vclk_v=2e-3), read=1500)
    assert pp == pytest.approx(2 * 0.15e-9 * 2e-3, rel=0.1)
    # the DCO far above the bandwidth: free-running 2 kpush v / (2 pi f f0)
    pp = m.dj_run(params, regs, m.Ripple(50e6, vdco_v=2e-3), with_buffer=False, read=1500)
    assert pp == pytest.approx(2 * 8e6 * 2e-3 / (2 * math.pi * 50e6 * 4.8e9), rel=0.15)
    # the clock path far inside the bandwidth: the output follows -S_clk vclk
    params.update(tdiv_s_per_v=-0.5e-9, tref_s_per_v=0.0, tbuf_s_per_v=0.0)
    pp = m.dj_run(params, regs, m.Ripple(0.2e6, vclk_v=1e-3), read=1500)
    assert pp == pytest.approx(2 * 0.5e-9 * 1e-3, rel=0.15)


def test_dj_reading_after_the_run_is_the_plants():
    # dj_run reads the DCO's time error after the run from each step's start, phase and
    # frequency: the same numbers as the plant's own reading during the run, a ripple on vdco
    # (the phase's cosine term) included
    params, regs = typ(), m.registers(FRAC=7)
    ripple = m.Ripple(7e6, vclk_v=1e-3, vdco_v=3e-3, dco_phase=0.4)
    during, steps = [], []

    def sample(k, plant, out):
        t = np.linspace(plant.t, plant.t_ref + plant.t_code, m.DJ_POINTS, endpoint=False)
        during.append(plant.dco_time_error(t))
        steps.append((plant.t, plant.t_ref + plant.t_code, plant.theta, plant.freq))

    trace = m.simulate(params, regs, cycles=200, f_dco=4.8e9, **m.PRESET, start="TRACK", phi0=0.0,
                       rng=np.random.default_rng(3), ripple=ripple, each_cycle=sample)
    t0, t1, theta, freq = (np.array(column) for column in zip(*steps))
    t = np.linspace(t0, t1, m.DJ_POINTS, endpoint=False, axis=1)
    after = t - trace.plant.phase_at(t, theta[:, None], t0[:, None], freq[:, None]) / trace.plant.f_nom
    assert np.array_equal(after, np.array(during))
    # a step's phase by hand: 100 ps at 4.8 GHz from phase 2, less the ripple's integral
    w, a = 2 * math.pi * 7e6, params["kpush_hz_per_v"] * 3e-3 / (2 * math.pi * 7e6)
    t1 = 1e-6 + 100e-12
    by_hand = 2 + 4.8e9 * 100e-12 - a * (math.cos(w * t1 + 0.4) - math.cos(w * 1e-6 + 0.4))
    assert trace.plant.phase_at(t1, 2.0, 1e-6, 4.8e9) == pytest.approx(by_hand, rel=1e-9)


def test_psrr_interpolation():
    table = {"1e6": 20.0, "1e8": 40.0}
    assert m.psrr_db(table, 1e7) == pytest.approx(30.0)
    with pytest.raises(m.ModelError):
        m.psrr_db(table, 2e8)
    with pytest.raises(m.ModelError):
        m.psrr_db({"a": 1}, 1e7)


# ---- a missing parameter fails ----

@pytest.mark.parametrize("figure, keys", [
    (m.lock_us, m.LOCK_KEYS), (m.jitter_ps, m.JITTER_KEYS), (m.bw_mhz, m.JITTER_KEYS),
    (m.dj_pp_ps, m.DJ_KEYS), (m.spur_dbc, m.SPUR_KEYS)])
def test_missing_parameter_fails(figure, keys):
    for key in keys:
        params = typ()
        del params[key]
        with pytest.raises(m.ModelError, match=key):
            figure(params)
    params = typ()
    params[keys[0]] = None
    with pytest.raises(m.ModelError):
        figure(params)


def test_latency_must_be_the_logics():
    params = typ()
    params["latency_cycles"] = 2
    with pytest.raises(m.ModelError, match="PIPE"):
        m.simulate(params, m.REGISTERS, cycles=5, f_dco=4.8e9, band=32, fine=128, tail=16,
                   start="HOLD", phi0=0.0)


# ---- the model's registers are the RTL's defaults ----

DECLARATION = re.compile(r"\b(?:parameter|localparam)\s+(?:int|integer|bit|logic\s*(?:\[[^\]]*\])?)"
                         r"\s+(\w+)\s*=\s*([0-9]+'[sS]?[bdhBDH][0-9a-fA-F_]+|-?[0-9]+)\s*[;,)]")
CONSTANTS = {"WALK_HI": m.WALK_HI, "WALK_LO": m.WALK_LO, "QUART_HI": m.QUART_HI,
             "QUART_LO": m.QUART_LO, "WIN": m.LOCK_WINDOW, "FINE_MID": m.FINE_MID,
             "T_BS": m.T_BS, "MAXRQ": m.MAXRQ, "NREF": m.NREF, "HALF": m.HALF, "C_OOB": m.C_OOB,
             "T_BIAS_UNIT": m.T_BIAS_UNIT, "T_LEARN": m.T_LEARN,
             **{f"ST_{name}": code for name, code in m.STATES.items()}}


def verilog_int(text):
    if "'" in text:
        width, value = text.split("'")
        value = value.lstrip("sS")
        return int(value[1:].replace("_", ""), {"b": 2, "d": 10, "h": 16}[value[0].lower()])
    return int(text)


def rtl_defaults(folder):
    """{name: set of values} of every integer parameter or localparam in folder/*.sv; a
    DEF_NAME localparam (the register block's reset values) counts as NAME."""
    found = {}
    for path in sorted(Path(folder).glob("*.sv")):
        text = re.sub(r"//[^\n]*", "", path.read_text())
        for name, value in DECLARATION.findall(text):
            name = name[4:] if name.startswith("DEF_") else name
            found.setdefault(name, set()).add(verilog_int(value))
    return found


def test_verilog_literals():
    assert [verilog_int(t) for t in ("12", "1'b0", "8'd74", "4'hA", "-3")] == [12, 0, 74, 10, -3]
    text = "localparam int DEF_KP_HIGH = 8; // x\nparameter bit PIPE = 1'b0,\n"
    assert {n: verilog_int(v) for n, v in DECLARATION.findall(text)} == {"DEF_KP_HIGH": 8, "PIPE": 0}


def test_registers_are_the_rtl_defaults():
    found = rtl_defaults(ROOT / "rtl")
    wrong = []
    for name, value in list(m.REGISTERS.items()) + list(CONSTANTS.items()):
        values = found.get(name)
        if values != {value}:
            wrong.append(f"{name}: model {value}, rtl {sorted(values) if values else 'not declared'}")
    assert not wrong, "model and rtl/ differ: " + "; ".join(wrong)


@pytest.mark.parametrize("select, cycles", [(0, 2048), (2, 8192), (3, 16384)])
def test_bias_wait_lasts_what_the_select_says(select, cycles):
    # from reset: one edge in RESET, then BIAS_WAIT for T_BIAS_UNIT << CTRL[7:6] edges with the
    # DCO off, then level control at band 32 with the DCO on (the register map: 13.7-109 us)
    regs = m.registers(CTRL=(m.REGISTERS["CTRL"] & 0x3F) | (select << 6))
    logic = m.Logic(regs, band=20, fine=128, tail=16, start="RESET")
    states = [logic.edge(0, 0).state for _ in range(cycles + 3)]
    waited = [k for k, st in enumerate(states) if st == "BIAS_WAIT"]
    assert len(waited) == cycles and waited == list(range(waited[0], waited[0] + cycles))
    assert states[waited[-1] + 1] == "ALC_MID" and logic.dco_en == 1
    assert m.Logic(m.REGISTERS, band=20, fine=128, tail=16).t_bias == 8192       # the reset value


# ---- the registers lock the sequence from the preset band ----

def hard_start(params, kf, err, fraction, seed):
    """The model from ACQUIRE at the preset band, fine gain (and the band and P steps with it)
    scaled by kf, the DCO err off, the divider released at `fraction` of its spread; to lock."""
    for key in ("kfine_hz", "band_step_hz", "p_step_pos_s", "p_step_neg_s"):
        params[key] *= kf
    return m.simulate(params, m.REGISTERS, cycles=m.LOCK_HORIZON, f_dco=4.8e9 + err, **m.PRESET,
                      start="ACQUIRE", rng=np.random.default_rng(seed), release_fraction=fraction,
                      stop_at_lock=True)


@pytest.mark.parametrize("kf, err, fraction", [(0.75, -10e6, 0.03), (1.0, 10e6, 0.97), (1.25, -10e6, 0.5)])
def test_registers_lock_a_hard_start(kf, err, fraction):
    # the release phase spread's ends, the frequency error's ends, fine gain 0.75-1.25 of typ
    # (the band step with it: STEP_CAL's nominal band step holds to about +-8% in fine LSB)
    trace = hard_start(redrawn(), kf, err, fraction, seed=1)
    assert 0 < trace.lock_cycle / 150e6 < 3.5e-6
    assert trace.state[-1] == "TRACK"


def test_lock_sweep_reports_each_start():
    params = redrawn()
    times = m.lock_sweep(params, errors_hz=(-10e6, 10e6), phases=2)
    assert sorted(times) == [(-10e6, 0), (-10e6, 1), (10e6, 0), (10e6, 1)]
    assert all(2e-6 < t < 4e-6 for t in times.values())
    # a loop that can't lock reads inf, never a number
    params["kfine_hz"] = -params["kfine_hz"]
    assert m.lock_sweep(params, errors_hz=(0.0,), phases=1, horizon=600) == {(0.0, 0): math.inf}


# ---- the register fields and the builds' flags ----

def test_registers_fit_the_rtl_fields():
    text = re.sub(r"//[^\n]*", "", (ROOT / "rtl" / "ft_regs.sv").read_text())
    widths = {name: int(bits) for bits, name in re.findall(r"(\d+)'\(R_(\w+)\)", text)
              if name not in ("TRIM", "SWING")}               # ft_bias's trims: not the loop's
    assert widths == {name: bits for name, bits in m.FIELD_BITS.items() if name != "CTRL"}
    m.check_fields(m.REGISTERS)
    for name, value in (("BAL2", 16), ("KP_HIGH", 32), ("TSTEP", 128), ("TSTEP", -129), ("KI_LOW", -1)):
        with pytest.raises(m.ModelError, match=name):
            m.check_fields(m.registers(**{name: value}))
    assert m.check_fields(m.registers(TSTEP=-128)) is None


def test_wrapper_parameters_are_the_registers():
    text = re.sub(r"//[^\n]*", "", (ROOT / "rtl" / "ft_logic_ng.sv").read_text())
    names = set(re.findall(r"\bparameter\s+(?:int|bit|logic\s*\[[^\]]*\])\s+(\w+)\s*=", text))
    assert names == set(m.REGISTERS)


def test_registers_as_built_from_flags():
    regs = m.registers_as_built("-GKP_HIGH=10 -GKI_HIGH=16\n-GT_ACQ=6 -GPIPE=1'b1 -GCTRL=8'h9D")
    assert (regs["KP_HIGH"], regs["KI_HIGH"], regs["T_ACQ"], regs["PIPE"], regs["CTRL"]) == (10, 16, 6, 1, 0x9D)
    assert regs["KP_MED"] == m.REGISTERS["KP_MED"] and m.registers_as_built("") == m.REGISTERS
    for bad in ("-GNOPE=3", "-GKP_HIGH=x", "KP_HIGH=3", "-GKP_HIGH=40"):
        with pytest.raises(m.ModelError):
            m.registers_as_built(bad)


# ---- a run of equal signs in TRACK: a spell of medium gear, loss only if it outlasts it ----

def feed(logic, signs, count):
    """Edges with the given decisions from divider count `count` on, one divider edge a cycle;
    the gears and states after each, and the count reached."""
    out = []
    for bit in signs:
        o = logic.edge(bit, int(logic.win == 0), count=count)
        out.append((o.gear, o.state))
        count += 1
    return out, count


@pytest.mark.parametrize("outlast", [False, True])
def test_run_starts_a_spell_and_a_longer_run_is_a_loss(outlast):
    run = 8 * m.REGISTERS["RUN8"]
    extra = m.REGISTERS["T_WALK"] + 8 if outlast else 0
    spell_len = m.REGISTERS["T_WALK"] + (1 << m.REGISTERS["W_LOG2"])
    logic = m.Logic(m.REGISTERS, band=32, fine=128, tail=16, start="TRACK")
    _, count = feed(logic, [(k + 1) % 2 for k in range(200)], 0)   # settled: signs alternate
    out, _ = feed(logic, [1] * (run + extra) + [k % 2 for k in range(spell_len + 60)], count)
    gears = [g for g, _ in out]
    # the run reaches its length at edge run - 1; run_hit is registered there and the spell
    # starts on the next edge
    assert gears[run - 1] == m.GEAR_LOW and gears[run] == m.GEAR_MED
    if not outlast:                                        # the run ends inside the spell
        spell = m.REGISTERS["T_WALK"] + (1 << m.REGISTERS["W_LOG2"])
        assert gears[run + spell - 1] == m.GEAR_MED and gears[run + spell] == m.GEAR_LOW
        assert all(s == "TRACK" for _, s in out) and not logic.loss_reason
    else:                                                  # it outlasts the spell's medium gear
        assert logic.loss_reason == "run" and logic.state == "SEARCH"
        first = next(i for i, (_, s) in enumerate(out) if s == "SEARCH")
        assert first == run + m.REGISTERS["T_WALK"]


@pytest.mark.parametrize("band, carry", [(0, 0), (1, 1), (30, 0), (31, 5), (39, 3), (47, 4), (62, 0)])
def test_carry_len_counts_the_ones_below_the_lowest_zero(band, carry):
    assert m.carry_len(band) == carry


def test_walk_across_a_carry_learns_its_step():
    regs = m.REGISTERS
    f, w, one = regs["FRAC"], 1 << regs["W_LOG2"], 1 << regs["FRAC"]
    spell = regs["T_WALK"] + w
    logic = m.Logic(regs, band=31, fine=230, tail=16, start="TRACK")
    logic.sband = 70 * one                                 # the lowest bit's step (STEP_CAL's)
    out, count = feed(logic, [k % 2 for k in range(m.T_LEARN + spell + 20)], 0)
    # first walk across the carry into bit 5: the lowest bit's step is the guess, and the spell
    # opens with T_LEARN cycles of high gear
    assert logic.band == 32
    assert [g for g, _ in out[:m.T_LEARN + spell + 1]] == (
        [m.GEAR_HIGH] * m.T_LEARN + [m.GEAR_MED] * spell + [m.GEAR_LOW])
    # the alternating signs leave the integrator where the walk put it: the step measured is the
    # guess, kept for carry length 5, and the lowest bit's is untouched
    assert logic.scar_ok[5] == 1 and abs(logic.scar[5] - 70 * one) <= regs["KI_HIGH"]
    assert logic.sband == 70 * one and not any(logic.scar_ok[c] for c in (1, 2, 3, 4))
    # the next walk across it (down from 32) takes the measured step, and its spell is medium
    # gear at once (the walk's own edge still in low gear: KI_LOW)
    logic.scar[5] = 44 * one
    logic.acc = 30 * one
    before = logic.acc
    o = logic.edge(0, 0, count)
    assert logic.band == 31 and o.gear == m.GEAR_MED and logic.acc - before == 44 * one + regs["KI_LOW"]
    # a walk of bit 0 alone (30 to 31: carry length 0) takes the lowest bit's step
    logic = m.Logic(regs, band=30, fine=230, tail=16, start="TRACK")
    before = logic.acc
    o = logic.edge(0, 0, 0)
    assert logic.band == 31 and o.gear == m.GEAR_MED and before - logic.acc == logic.sband - regs["KI_LOW"]


# ---- ACQUIRE's pull-in after a release, and STEP_CAL's trial on the band's lowest bit ----

def test_pull_in_ends_with_the_integrator_put_back():
    regs = m.REGISTERS
    first_high = max(regs["D_RST"], 1) + 1                 # edges of divider reset and gear off
    logic = m.Logic(regs, band=32, fine=128, tail=16, start="ACQUIRE")
    out, count = feed(logic, [0] * (first_high + 20), 0)   # 21 late decisions: the ramp
    assert out[first_high][0] == m.GEAR_HIGH and logic.acc >= (128 << regs["FRAC"]) + 20 * regs["KI_HIGH"]
    o = logic.edge(1, 0, count)                            # the first early one: the crossing
    assert logic.acc == 128 << regs["FRAC"] and o.fine == 128 - regs["KP_HIGH"]
    _, count = feed(logic, [0] * 12, count + 1)            # once only: a second crossing keeps it
    o = logic.edge(1, 0, count)
    assert logic.state == "ACQUIRE" and logic.acc == (128 << regs["FRAC"]) + 11 * regs["KI_HIGH"]
    # from HOLD the divider runs on: no pull-in, the same decisions leave the ramp
    logic = m.Logic(regs, band=32, fine=128, tail=16, start="HOLD")
    out, count = feed(logic, [0] * 21, 0)                 # HOLD's edge, then 20 of high gear
    assert out[0][0] == m.GEAR_HIGH
    logic.edge(1, 0, count)
    assert logic.acc == (128 << regs["FRAC"]) + 19 * regs["KI_HIGH"]


@pytest.mark.parametrize("band, trial", [(32, 33), (33, 32), (0, 1), (63, 62)])
def test_step_cal_flips_the_lowest_band_bit(band, trial):
    logic = m.Logic(m.REGISTERS, band=band, fine=128, tail=16, start="ACQUIRE")
    seen, count = [], 0
    while logic.state != "TRACK" and count < 2000:
        o = logic.edge(count % 2, 0, count)
        if o.state == "STEP_CAL":
            seen.append(o.band)
        count += 1
    assert logic.state == "TRACK" and set(seen) == {band, trial}
    assert seen[0] == band and seen[-1] == band


@pytest.mark.parametrize("phase, kf, err, fraction", [(0.7e-9, 0.93, 10e6, 0.97), (0.9e-9, 0.93, 10e6, 0.5),
                                                      (0.9e-9, 1.0, 10e6, 0.97), (0.9e-9, 1.0, -10e6, 0.97)])
def test_registers_lock_a_late_release(phase, kf, err, fraction):
    # the first divider edge 0.7-1.3 ns after the reference edge (as the release runs found it at
    # slow), fine gain down to slow's: the pull-in ends with the integrator put back, and the loop
    # locks within the specification's 4 us (without it, the first three rang for 5.6 us or more)
    trace = hard_start(dict(typ(), div_release_phase_s=phase), kf, err, fraction, seed=2)
    assert 0 < trace.lock_cycle / 150e6 < 4e-6


# ---- the low gear's phase margin and peaking against closed forms ----
# The P path alone (KI = 0), latency L: G = g z^-(L+1) / (1 - z^-1). |1 - e^-jw| = 2 sin(w/2), so
# |G| = 1 at w_c = 2 asin(g/2), and arg G = -(L+1) w - (pi/2 - w/2): PM = 90 deg - (L + 1/2) w_c.
# |z^2 - z + g|^2 = 4 g c^2 - 2 (1+g) c + 1 + (1-g)^2 (c = cos w) is least at c = (1+g)/(4g):
# for L = 1 and g = 0.5, 1/8, so max |H| = 0.5 / sqrt(1/8) = sqrt(2), 3.01 dB; for L = 0,
# |z - 1 + g| is least at w = 0: no peaking.

def p_loop(g, latency, ki=1e-9):
    """The P path's loop at g = K_bb dp, with a vanishing integral (a loop with none keeps a pole
    at z = 1, which stable() counts as unstable)."""
    dp = 0.1e-12
    return m.LinearLoop(f_ref=150e6, f0=4.8e9, a=0.35e-12, dp=dp, ki=ki, d=0.0, latency=latency,
                        k_bb=g / dp)


@pytest.mark.parametrize("latency", [0, 1])
@pytest.mark.parametrize("g", [0.2, 0.5])
def test_margins_closed_form(latency, g):
    w_c = 2 * math.asin(g / 2)
    got = m.loop_margins(p_loop(g, latency))
    assert got["f_c_hz"] == pytest.approx(w_c * 150e6 / (2 * math.pi), rel=2e-3)
    assert got["pm_deg"] == pytest.approx(90 - math.degrees((latency + 0.5) * w_c), abs=0.1)


def test_peaking_closed_form():
    assert m.loop_margins(p_loop(0.5, 1))["peaking_db"] == pytest.approx(20 * math.log10(math.sqrt(2)), abs=0.01)
    assert m.loop_margins(p_loop(0.5, 0))["peaking_db"] == pytest.approx(0.0, abs=0.01)
    # one more cycle of latency costs margin and adds peaking: the figures follow the latency
    one, two = m.loop_margins(p_loop(0.4, 1)), m.loop_margins(p_loop(0.4, 2))
    assert two["pm_deg"] < one["pm_deg"] - 10 and two["peaking_db"] > one["peaking_db"] + 1


def test_integral_path_costs_margin():
    # the integral's zero below the crossover takes phase: the more integral, the less margin
    ki = [1e-9, 0.01, 0.04]
    pm = [m.loop_margins(p_loop(0.15, 1, ki=k))["pm_deg"] for k in ki]
    assert pm[0] > pm[1] > pm[2]
    assert m.loop_margins(p_loop(0.15, 1, ki=0.04))["peaking_db"] > m.loop_margins(p_loop(0.15, 1, ki=0.01))["peaking_db"]


def test_margins_of_a_broken_loop_fail():
    with pytest.raises(m.ModelError, match="unstable"):
        m.loop_margins(p_loop(3.0, 1))                    # past its stability limit
    with pytest.raises(m.ModelError):
        m.loop_margins(p_loop(float("nan"), 1))


def test_pm_and_peaking_from_parameters():
    params = redrawn()
    pm, peak = m.pm_deg(params), m.peaking_db(params)
    loop, _ = m.consistent_loop(params)
    assert pm == pytest.approx(m.loop_margins(loop)["pm_deg"]) and 60 < pm < 80
    assert 0 < peak < 2
    # the first loop's P step (0.044 ps) with its integral (1/128 LSB a cycle) leaves the
    # crossover to the integral path; with the redrawn step, 1/128 leaves it nearer than 1/256
    first = m.registers(FRAC=7, KI_HIGH=128, KI_MED=24)
    assert m.pm_deg(typ(), first) < pm - 10 and m.peaking_db(typ(), first) > peak + 1
    assert m.pm_deg(params, first) < pm - 5 and m.peaking_db(params, first) > peak + 0.5


# ---- the hand-over error and the worst of a sweep ----

def test_handover_error_known_answer():
    params = typ()
    kfine = params["kfine_hz"]
    plant = m.Plant(params, f_dco=4.8e9 + 0.3 * kfine, band=32, fine=128, tail=16, phi0=0.0)
    out = m.Outputs(band=32, fine=128, tail=16, pp=0, pn=0, win=0, dco_en=1, div_rst=0,
                    state="TRACK", gear=m.GEAR_LOW, lock=0, acc=128 << 7)
    assert m.handover_error_lsb(plant, out, 7) == pytest.approx(0.3)           # fast: > 0
    out.acc = (128 << 7) - 64                                                    # half an LSB less
    assert m.handover_error_lsb(plant, out, 7) == pytest.approx(-0.2)
    out.acc, out.band = 128 << 7, 33                                             # a band up
    assert m.handover_error_lsb(plant, out, 7) == pytest.approx(0.3 + params["band_step_hz"] / kfine)


def test_worst_handover_picks_the_largest_magnitude():
    assert m.worst_handover([0.05, -0.2, 0.1]) == pytest.approx(0.2)
    assert m.worst_handover([0.1, -0.2, 0.05][::-1]) == pytest.approx(0.2)
    assert m.worst_handover([0.2, -0.05]) == pytest.approx(0.2)
    assert m.worst_handover([-0.05, 0.2]) == pytest.approx(0.2)
    for garbled in ([], [0.1, math.nan], [math.inf]):
        with pytest.raises(m.ModelError):
            m.worst_handover(garbled)
    with pytest.raises((m.ModelError, ValueError)):
        m.worst_handover(["x"])


def test_handover_of_the_lock_sweep():
    params = redrawn()
    starts = m.lock_starts(params, errors_hz=(-10e6, 10e6), phases=2)
    errors = [e for _, e in starts.values()]
    assert len(errors) == 4 and all(math.isfinite(e) for e in errors)
    # the 64-cycle A0 hands TRACK well within 0.1 LSB; not exactly 0 (noise, limit cycle)
    assert 0 < max(abs(e) for e in errors) < 0.1


def test_longer_a0_hands_over_closer():
    # the same starts with A0 over SETTLE's last 48 and STEP_CAL's first 16 cycles, against
    # STEP_CAL's first 16 alone (W_LOG2 2 makes 4 x 4 = 16 cycles)
    params = redrawn()
    kw = dict(errors_hz=(-10e6, 0.0, 10e6), phases=4)
    long = m.worst_handover(e for _, e in m.lock_starts(params, **kw).values())
    short = m.worst_handover(e for _, e in m.lock_starts(params, m.registers(W_LOG2=2), **kw).values())
    assert long < 0.7 * short


# ---- a loop of the wrong sign: what it does, and no linearised figures ----

def swapped(params):
    params["p_step_pos_s"], params["p_step_neg_s"] = -params["p_step_pos_s"], -params["p_step_neg_s"]
    return params


def test_wrong_sign_has_no_linear_figures():
    params = swapped(redrawn())
    for figure in (m.bw_mhz, m.pm_deg, m.peaking_db, m.phase_noise_estimate):
        with pytest.raises(m.WrongSign):
            figure(params)
    params = redrawn()
    params["kfine_hz"] = -params["kfine_hz"]
    with pytest.raises(m.WrongSign):
        m.bw_mhz(params)


def test_balance_for_the_redrawn_step_locks_in_two_windows():
    # a settled low gear balances its residual frequency error at a mean decision of residual / P
    # step: with the redrawn step, the balance of the half-LSB unit's time (20 of 64) turns some
    # starts' first windows of TRACK away and lock comes a window later; 28 of 64 takes them all
    # in the first two
    kw = dict(errors_hz=(-10e6, 0.0, 10e6), phases=4)
    good = m.lock_us(redrawn(), **kw)
    old = m.lock_us(redrawn(), m.registers(BAL2=10), **kw)
    assert good < 3.5 and old > 3.5 and old - good == pytest.approx(64 / 150, rel=0.01)


def test_lock_us_reads_the_horizon_when_a_start_never_locks():
    params = redrawn()
    params["kfine_hz"] = -params["kfine_hz"]              # runs away: never locks
    assert m.lock_us(params, errors_hz=(0.0,), phases=1) == pytest.approx(1e6 * m.LOCK_HORIZON / 150e6)
    assert m.lock_us(params, errors_hz=(0.0,), phases=1) > 4


@pytest.mark.parametrize("frac", [0, 5, 12])
def test_pre_frac_loads_the_fractions_top_four_bits(frac):
    # HOLD: the integrator holds pre_fine + pre_frac/16, the fine code pre_fine; released into
    # ACQUIRE, SETTLE and TRACK without integral gain and with decisions that alternate, the
    # integrator stays there and the sigma-delta's carries make up the fraction, frac of every 16
    regs = dict(m.REGISTERS, KI_HIGH=0, KI_MED=0, KI_LOW=0, T_ACQ=1, T_SET=1)
    one = 1 << regs["FRAC"]
    logic = m.Logic(regs, band=32, fine=100, tail=16, frac=frac, start="HOLD", hold=1)
    for _ in range(3):
        out = logic.edge(0, 1 - logic.win)           # the swing inside the level window
        assert (out.acc, out.fine, out.state) == (100 * one + frac * one // 16, 100, "HOLD")
    logic.hold = 0
    fines = []
    for k in range(4 + 64):
        out = logic.edge(k % 2, 1 - logic.win)
        if out.state == "TRACK":
            fines.append(out.fine)
    assert out.acc == 100 * one + frac * one // 16
    assert sum(f - 100 for f in fines[-64:]) == 4 * frac       # carries: frac in each 16 cycles


def test_pre_frac_out_of_range_fails():
    with pytest.raises(m.ModelError):
        m.Logic(m.REGISTERS, band=32, fine=100, tail=16, frac=16, start="HOLD")
    with pytest.raises(m.ModelError):
        m.Logic(m.REGISTERS, band=32, fine=100, tail=16, frac=-1, start="HOLD")


# ---- the integrated jitter of the loop's own time-domain run ----

FS = 600e6                       # four samples a reference cycle, as the model's run reads them
N_REC = 4 * 65536


def sine(amplitude, f, phase=0.3):
    return amplitude * np.sin(2 * np.pi * f * np.arange(N_REC) / FS + phase)


@pytest.mark.parametrize("f", [1e6, 1.234567e6, 30e6, 74e6])
def test_band_jitter_of_a_sine_inside_the_band(f):
    assert m.band_jitter_s(sine(1e-12, f), FS) == pytest.approx(1e-12 / math.sqrt(2), rel=1e-3)
    # twice the amplitude, twice the figure (and a mean and a ramp are not jitter)
    ramp = 5e-12 + 1e-18 * np.arange(N_REC)
    assert m.band_jitter_s(sine(2e-12, f) + ramp, FS) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("f", [300.0, 2e3, 80e6, 150e6, 250e6])
def test_band_jitter_leaves_out_a_sine_outside_the_band(f):
    assert m.band_jitter_s(sine(1e-12, f), FS) < 0.005e-12
    inside = m.band_jitter_s(sine(1e-12, f) + sine(0.5e-12, 3e6), FS)
    assert inside == pytest.approx(0.5e-12 / math.sqrt(2), rel=0.01)


def test_band_jitter_of_white_noise():
    # variance s^2 at fs: one-sided density 2 s^2 / fs, over 10 kHz - 75 MHz
    x = 1e-12 * np.random.default_rng(5).normal(size=N_REC)
    expect = 1e-12 * math.sqrt(2 * (75e6 - 10e3) / FS)
    assert m.band_jitter_s(x, FS) == pytest.approx(expect, rel=0.02)
    # the same noise read at half the rate spreads over half the band: its figure is sqrt(2) higher
    assert m.band_jitter_s(x[: N_REC // 2], FS / 2) == pytest.approx(expect * math.sqrt(2), rel=0.02)


@pytest.mark.parametrize("x, fs", [
    (np.array([]), FS),                                  # empty
    (np.full(N_REC, np.nan), FS),                        # garbled
    (np.where(np.arange(N_REC) == 7, np.inf, 0.0), FS),
    (np.zeros((2, N_REC // 2)), FS),                     # not a series
    (np.zeros(16384), FS),                               # too short for 10 kHz
    (np.zeros(N_REC), 100e6),                            # 75 MHz beyond Nyquist
    (np.zeros(N_REC), -FS),
    (np.zeros(N_REC), math.nan),
])
def test_band_jitter_refuses_what_it_cannot_read(x, fs):
    with pytest.raises(m.ModelError):
        m.band_jitter_s(x, fs)


def test_time_domain_jitter_checks_the_linearised_estimate():
    # the healthy loop: the run holds every source but the rails and the bias, which the
    # linearised estimate adds; the two agree well within a factor 1.5
    params = redrawn()
    linear, run = m.jitter_ps(params), m.jitter_td_ps(params)
    assert 1 / 1.5 < run / linear < 1.5
    assert 0.1 < run < 0.5


def test_wrong_sign_jitter_is_the_time_domain_figure():
    # the P steps of the sign of positive feedback: no linearised loop; the loop locks on its
    # integral path and limit-cycles, several times the healthy loop's jitter
    params = swapped(redrawn())
    assert m.wrong_sign(params) and not m.wrong_sign(redrawn())
    with pytest.raises(m.WrongSign):
        m.phase_noise_estimate(params)
    figure = m.jitter_ps(params)
    assert figure == pytest.approx(m.jitter_td_ps(params), rel=1e-12)
    assert figure > 4 * m.jitter_td_ps(redrawn())
    # a wrong step half again as large (0.12 ps) leaves the row's 1.5 ps
    stronger = redrawn()
    stronger.update(p_step_pos_s=0.12e-12, p_step_neg_s=-0.12e-12)
    assert m.jitter_ps(stronger) > 1.5


def test_time_domain_jitter_of_a_loop_that_loses_lock_fails():
    params = redrawn()
    params["kfine_hz"] = -params["kfine_hz"]              # runs away: the lock detector leaves TRACK
    with pytest.raises(m.ModelError, match="left TRACK"):
        m.jitter_td_ps(params)
    params = redrawn()
    del params["bbpd_jitter_s"]
    with pytest.raises(m.ModelError, match="bbpd_jitter_s"):
        m.jitter_td_ps(params)


def test_lock_sweep_made_once_for_its_inputs_and_anew_for_others(monkeypatch):
    params = redrawn()
    calls = []
    real = m.simulate
    monkeypatch.setattr(m, "simulate", lambda *a, **k: calls.append(1) or real(*a, **k))
    m._SWEEPS.clear()
    first = m.lock_starts(params, errors_hz=(0.0,), phases=2)
    again = m.lock_starts(dict(params), errors_hz=(0.0,), phases=2)
    assert again == first and len(calls) == 2                  # the second call ran nothing
    other = m.lock_starts(dict(params, kfine_hz=params["kfine_hz"] * 0.9), errors_hz=(0.0,), phases=2)
    assert len(calls) == 4 and set(other) == set(first)        # another fine gain: run anew
    again[(0.0, 0)] = None                                     # a caller's change stays its own
    assert m.lock_starts(params, errors_hz=(0.0,), phases=2)[(0.0, 0)] is not None
