# Funnel-Tank datasheet

4.8 GHz forwarded-clock bang-bang digital PLL, IHP SG13G2 1.2 V CMOS. Every figure names the run
that made it and says what it is: **schematic** (transistor-level SPICE of the cells in `cells/`,
with junction areas from the kit's models and estimated wire loads; nothing is drawn or extracted
yet) or **model** (`ftpll/model.py`, the loop sampled once a reference cycle, with parameters that
the `model` bench measures on the schematic at the same corner). Unless a table says otherwise,
figures are from the whole `signoff run` of `.ci/run` on a clean clone of commit 7d071b8 (2026-12-21). Corners: typ = tt, 1.2 V, 27 C; slow = ss, 1.14 V, 125 C, wcs R/C;
fast = ff, 1.26 V, -40 C, bcs R/C.

Random jitter and phase noise are estimates (ngspice has no periodic noise analysis and its
devices are silent in transient): the DCO's from the impulse sensitivity function and `.noise` at
the cycle's bias points, the clock path's from `.noise` at each stage's switching point over its
slew, through the linearised loop. A noiseless transient's phase error is never given as random
jitter.

## Loop model (bench `model`: block runs on the schematic, then the model)

| Row (limit) | typ | slow | fast |
|---|---|---|---|
| lock time, worst of +-10 MHz preset error x 16 start phases, search and STEP_CAL included (<= 4 us) | 3.05 us | 6.04 | 6.89 |
| integrated jitter 10 kHz-75 MHz, reference floor -150 dBc/Hz, an estimate (<= 1.5 ps; stretch 1.0) | 0.235 ps | 0.281 | 0.214 |
| low-gear bandwidth (2-5 MHz) | 2.75 MHz | 2.24 | 3.41 |
| deterministic jitter, 30 mV sine on vdd, 1-100 MHz, small-signal paths (<= 2 ps) | 1.87 ps pp | 2.96 | 0.88 |
| reference spur (stretch, <= -45 dBc) | -92.1 dBc | -90.7 | -114.3 |

Misses: lock time at slow and fast, and dj_supply at slow (`signoff/pending` gives the causes
and the attempts). dj_supply here sums every path on vclk and vdco with its measured
sensitivity and the LDOs' small-signal PSRR; the LDO-with-DCO transient deck that replaces the
small-signal figures is later work.

Block figures that feed the model (schematic, the same runs):

| Figure | typ | slow | fast |
|---|---|---|---|
| preset band / tail code found by the bench's probes | 33 / 13 | 42 / 16 | 23 / 12 |
| fine LSB at the preset band | 252.6 kHz | 235.4 | 269.6 |
| band step at the preset band | 14.78 MHz | 17.45 | 9.08 |
| frequency per tail step | 311 kHz | 807 | -599 |
| supply pushing (vdco) | 11.43 MHz/V | -1.90 | -7.45 |
| P step per request, pp / pn (divider edge; half-LSB P unit, quarter window) | -0.0436 / 0.0322 ps | -0.0443 / 0.0308 | -0.0474 / 0.0483 |
| P window width at the P unit, pp / pn | 1.660 / 1.626 ns | 1.649 / 1.639 | 1.661 / 1.651 |
| retimed divider edge per mV of vclk | -1.057 ps/mV | -1.645 | -0.731 |
| received reference per mV of vclk | -1.040 ps/mV | -1.570 | -0.666 |
| detector inputs apart per mV of vclk (S_clk) | -0.017 ps/mV | -0.075 | -0.064 |
| output buffer per mV of vclk | -0.188 ps/mV | -0.176 | -0.159 |
| receiver delay | 457 ps | 633 | 332 |
| detector balance point (t_div - t_ref) | 1.32 ps | 2.90 | 1.71 |
| detector regeneration time constant | 90 ps | 125 | 51 |
| detector decision time for 1 ps | 0.45 ns | 0.68 | 0.29 |
| first divider edge after the release, after the next reference edge / spread | 568 / 417 ps | 705 / 417 | 468 / 417 |
| code delay, reference edge to the DCO's fine bank | 1.049 ns | 1.055 | 1.045 |
| clock path jitter, divided + reference paths (estimate) | 345 fs rms | 572 | 217 |
| DCO phase noise at 1 MHz (estimate) | -114.1 dBc/Hz | -112.6 | -114.9 |
| of which pair / coil / tail at 1 MHz (estimate) | -117.1 / -120.2 / -119.9 dBc/Hz | -115.7 / -118.9 / -118.2 | -118.0 / -121.3 / -120.4 |
| PSRR LDO A at 1 / 10 / 100 MHz (small-signal, vdd - 60 mV) | 23.2 / 21.3 / 30.6 dB | 13.6 / 13.9 / 29.7 | 27.5 / 24.0 / 28.5 |
| PSRR LDO B at 1 / 10 / 100 MHz | 23.3 / 21.6 / 30.1 dB | 13.9 / 13.8 / 29.4 | 27.6 / 24.3 / 28.0 |
| DCO ripple at f_ref from the code drivers through LDO A | 11.3 Hz | 1.3 | 12.3 |
| CPU of the block runs | 8.4 min | 8.4 | 9.4 |

![phase noise by source, typ](phase_noise_typ.png)

(`make pn-plot`: `benches/plot_pn.py` from a `signoff sim` run of the model bench at typ; the
curves are estimates, as above.)

## Closed loop (bench `loop`, schematic, every analog block on transistors, logic in Verilator)


The loop bench runs in one transient a corner: HOLD with the deck's own stops (the band, tail and
fine presets found at the loop's own time step), then ACQUIRE, SETTLE and TRACK for 40 cycles from
a 20 ps phase error. With ft_retime and the receiver's copies the chip has 622 transistors, and
the run takes 38 (typ), 42 (slow) and 54 (fast) CPU-minutes on this machine under load (hand runs
and `signoff sim`; 64-75 CPU-s per 10 ns): past the bench's 40 minutes on CI's machine, which is up
to half as fast. In the whole run of 7d071b8 here, typ finished in 36.7 CPU-minutes (14 cycles,
3.41 ps pp, 10.35 mW; the model's agreement gave no value: its fitted code delay came out at 1.55
cycles), fast ran past its minutes and slow found no operating point; the rows not met at every
corner stand in `signoff/pending`.
The specification's two-run form (a settling run with behavioural oscillator and dividers fitted
at the corner, and ten reference cycles on transistors started in lock) is being built.

Last completed runs (schematic; `signoff sim` at typ, hand runs of the same bench at fast, on
the cells before the P unit was halved):

| Figure | typ | fast |
|---|---|---|
| reference cycles until the phase error stays within 5 ps (<= 30) | 13 | 6 |
| phase error pp over the last 10 cycles (<= 6 ps; noiseless) | 1.02 ps | 0.45 |
| power from the 1.2 V supply (<= 35 mW) | 10.38 mW | 11.85 |
| model against transistors: settling / overshoot (<= 20%) | 30.8% / 19.6% | 0% / 6.2% |
| presets band / fine / tail | 33 / 138 / 13 | 23 / 68 / 10 |

At slow the last run lost lock after level control stepped the tail across the DAC's segment
joint (15 to 16) at cycle 8; the bench now refuses such a step, and slow has not been rerun. The
power includes both LDOs, the bias block, the DCO, dividers, retimer, detector, receiver and the
output buffer into 200 fF; not the logic (its power belongs to the flow, not built yet).

![lock transient](lock_typ.png)

(`benches/plot_lock.py` from the loop bench's typ run above, with the model from the same start.)

## Blocks (schematic)

### DCO: ft_dco + ft_coil + ft_peakdet (bench `dco`)

| Figure | typ | slow | fast |
|---|---|---|---|
| lowest frequency, all codes (range_low: <= 4.68 GHz) | 4.311 GHz | 4.153 | 4.481 |
| highest frequency, all codes (range_high: >= 4.92 GHz) | 5.434 GHz | 5.278 | 5.589 |
| least band overlap (>= 20%) | 241.4 % | 180.0 | 289.4 |
| swing error: trimmed swings and the window's edges with 3% comparator offset (<= 10%) | 9.51 % | 9.70 | 9.81 |
| level-control window's edges, % of target | 93.5 / 105.3 | 93.3 / 105.2 | 94.4 / 106.8 |
| trimmed tail code, bands 0 / 32 / 63 | 18 / 13 / 5 | 21 / 17 / 8 | 15 / 10 / 4 |
| tail current to spare at band 0 (>= 20%) | 42.7 % | 33.1 | 49.8 |
| fine LSB at band 32 | 250.8 kHz | 210.8 | 291.9 |
| band step at band 32 | 18.04 MHz | 15.25 | 18.56 |
| supply pushing | 4.19 MHz/V | -7.06 | -4.98 |
| frequency per tail step | 237 kHz | 664 | -913 |
| DCO power from vdco, band 32 trimmed | 2.92 mW | 3.04 | 3.02 |
| transients / CPU (min) | 7 | 7 | 7 |
| CPU | 4.5 min | 4.3 | 4.4 |

### Divider chain and retimer: ft_div_cml, ft_c2c, 4 x ft_div_tspc, ft_retime (bench `div`)

(`signoff sim` of the div bench at each corner on the same cells, 2026-12-21.)

| Figure | typ | slow | fast |
|---|---|---|---|
| 4.8 GHz in, div_clk | 150.00 MHz | 150.01 | 150.00 |
| 6.2 GHz in, div_clk (0: not divided) | 193.76 MHz | 0.00 | 193.75 |
| delay, tank to div_clk | 505 ps | 671 | 382 |
| retimed edge per mV of vclk | -1.067 ps/mV | -1.633 | -0.736 |
| least flop margin, hold / setup, % of its clock period (>= 30%) | 48.1 / 37.7 | 47.7 / 34.2 | 48.9 / 40.9 |
| P window width (a quarter period: 1.667 ns) | 1.682 ns | 1.682 | 1.679 |
| P window runts | 0 | 0 | 0 |
| power from vclk | 1.46 mW | 1.12 | 1.85 |
| CPU | 191 s | 184 | 192 |

### Detector and reference receiver: ft_bbpd, ft_refrx (bench `bbpd`)

(`signoff sim` of the bbpd bench at each corner on the same cells, 2026-12-21.)

| Figure | typ | slow | fast |
|---|---|---|---|
| detector offset, worse of the two skew sweeps | 0.14 ps | -0.10 | -0.10 |
| hysteresis | 0.00 ps | -0.01 | 0.00 |
| decision time for +-1 ps | 0.69 ns | 0.98 | 0.44 |
| retimed divider edge per mV of vclk | -1.071 ps/mV | -1.645 | -0.738 |
| received reference per mV of vclk | -1.059 ps/mV | -1.595 | -0.678 |
| S_clk, the two apart per mV | -0.012 ps/mV | -0.049 | -0.060 |
| receiver delay | 440 ps | 611 | 321 |
| power, receiver / detector | 0.617 / 0.023 mW | 0.445 / 0.020 | 0.860 / 0.026 |
| CPU | 202 s | 202 | 205 |

### LDO A and B with ft_bias, real loads: ft_top at its operating point (bench `ldo`)

| Figure | typ | slow | fast |
|---|---|---|---|
| LDO A output (ldo_out: 0.95-1.05 V) | 1.0006 V | no value | 0.9998 |
| LDO B output | 0.9999 V | no value | 0.9993 |
| PSRR A at 1 / 10 / 100 MHz (vdd - 60 mV, small-signal) | 23.2 / 21.3 / 30.6 dB | no value / no value / no value | 27.5 / 24.0 / 28.5 |
| PSRR B at 1 / 10 / 100 MHz | 23.3 / 21.6 / 30.1 dB | no value / no value / no value | 27.6 / 24.3 / 28.1 |
| vref trimmed (code) | 0.5 / 4 V | no value / no value | 0.4993 / 4 |
| vref trim step | 3.41 mV | no value | 2.72 |
| swing references at code 4, loaded by the level detector | 0.534 / 0.474 V | no value / no value | 0.534 / 0.473 |
| bias power | 0.163 mW | no value | 0.192 |
| current from the 1.2 V supply, whole chip at DC | 8.30 mA | no value | 9.60 |
| shunt used for the whole chip's operating point | 100 Gohm | no value | 10 |
| CPU | 72 s | no value | 110 |

slow: no value. The bench's whole-chip operating point did not converge within its 20 minutes
(100, 10 and 3 Gohm shunts; listed in `signoff/pending`, ldo_out); LDO A's output at slow is
1.0001 V in a hand run of the same deck with the operating point alone (see the pending row).

### Output buffer: ft_buf (bench `buffer`, 16 mismatch samples a corner)

| Figure | typ | slow | fast |
|---|---|---|---|
| duty into 200 fF, mean +- 3 sigma of the 16 samples (duty: 46-54%) | 49.86-51.27% | 49.82-51.70% | 49.32-50.57% |
| duty sigma | 0.23% | 0.31% | 0.21% |
| power from vclk, least-greatest of the samples | 2.88-3.06 mW | 2.13-2.38 mW | 3.46-3.62 mW |
| clk_out swing, least-greatest | 1.00-1.01 V | 0.69-0.77 V | 1.08-1.10 V |
| delay per mV of vclk, mean | -0.145 ps/mV | -0.116 ps/mV | -0.128 ps/mV |

### Logic (bench `logic`, RTL; no corner bears on it)

| Figure | Value |
|---|---|
| outputs unknown after reset (Icarus reset test) | 0 |
| failures of the directed tests and the closed-loop cases around the model | 0 |
| closed-loop cases (cocotb, Icarus, seeded) | 15 |
| CPU | 64 s |

The cases: cold start to lock; calibration that can't succeed (target above every band, and the
tail at its rail), ending in CAL_FAIL with the status register's cause; ref_clk withheld until the
bias, LDO B and receiver are up; +-1 count error in the search; a settled integrator outside the
middle half that re-acquires; a 200 kHz step in TRACK with no false loss; a 3% reference jump and a
cycle slip that give loss and a new search; an ALC step and a band walk in TRACK with the fast
corner's steps; a -40 to 125 C drift ramp held by band walk; the model's twin of the logic
compared cycle for cycle with the RTL (loop and HOLD paths).

## CPU time

CPU minutes of each bench a corner, from the benches' own figures in the run above (this machine,
8 cores shared by the whole run):

| Bench | typ | slow | fast |
|---|---|---|---|
| dco | 4.5 | 4.3 | 4.4 |
| model | 8.4 | 8.4 | 9.4 |
| div | 3.2 | 3.1 | 3.2 |
| bbpd | 3.4 | 3.4 | 3.4 |
| ldo | 1.2 | no value | 1.8 |
| logic (no corners) | 1.1 | | |
| loop (one-run form, last runs: `signoff sim` and hand runs under load) | 38.1 | 42.0 | 54.4 |

CI time: `.ci/run` on a clean clone of 7d071b8 with an empty HOME took 60 minutes of wall time and
164 CPU-minutes on 8 cores (shared with other runs), against the budget of 30 minutes and 200 CPU-
minutes: over on wall time, because the loop bench runs 37 CPU-minutes at typ and to its 40-minute
limit at fast (loop_cpu in `signoff/pending`). It ended SIGNOFF FAIL (exit 2): the planted fault
p_window_phase was not counted as caught, since on the patched copy the model bench stopped at slow
(the complement window opened later than the P-step run's fixed length allowed) while bandwidth left
its row at typ (6.19 MHz) and fast (8.64 MHz). The P-step run's length now follows from the
reference period; that fix has not been through a whole run. The CPU of each bench is in the
datasheet.


## Crossings (block benches once each, outside CI; schematic)

Hand runs of each block's bench at the crossings that the ranges allow: **cold** ss, -40 C,
vdd 1.14 V, vreg 0.95 V, slow's passives (wcs); **hot** ff, 125 C, vdd 1.14 V, vreg 0.95 V, fast's
passives (bcs); **ss_bcs** ss, 125 C, 1.14 V, 0.95 V with the fast passives; **ff_wcs** ff,
-40 C, 1.26 V, 1.05 V with the slow passives (bipolar devices with the transistors). Runs:
div and buffer at cold and hot, `signoff sim signoff/funnel_tank.toml BENCH --corner slow --at
temp=-40` and `--corner fast --at temp=125 --at vdd=1.14 --at vreg=0.95`; all others hand runs
through benches/handrun.py (each bench as signoff runs it, with a header from
benches/corner_header.sh). `make crossings` reruns all of them as hand runs; at cold the bbpd
bench gave the same figures both ways. The buffer's figures are its nominal sample unless they
say 16 samples. Where the bbpd bench stopped (no div_clk), its detector deck (benches/bbpd.sp)
was run alone by hand at that crossing ("detector alone"). **Bold**: a miss.

| Block | Figure | Row or budget | cold | hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| Divider chain (div bench) | 4.8 GHz in, div_clk | divides by 32 | 150.01 MHz | **no division** (CML /2 settles symmetric) | **no division** (same) | 150.00 MHz |
| | 6.2 GHz in, div_clk | divides at slow (architecture: ft_div_cml, ft_c2c) | **no division** (first TSPC stage: 5.0 GHz divides, 5.4 GHz does not; hand runs of the chain) | not reached | not reached | 193.75 MHz |
| | delay, tank to div_clk / per mV of vclk | | 753 ps / -2.47 ps/mV | | | 400 ps / -0.75 ps/mV |
| | least flop margin, hold / setup (of the clock period) | >= 30% (ft_retime) | 46.5% / 31.9% | | | 48.9% / 40.9% |
| | P window at the P-unit gate (a quarter period: 1.667 ns) | +-1.5% | 1.650 ns | | | 1.661 ns |
| | c2 edges let pass after the release before the first stage starts | 0 or 1 (div bench) | **2** | | | 0 |
| | power from vclk | | 1.03 mW | | | 1.74 mW |
| | CPU | | 197 s | stopped (not recorded) | 48 s, stopped | 208 s |
| Detector and receiver (bbpd bench) | sign (+-20 ps) | right | right | right (detector alone) | right (detector alone) | right |
| | offset, worse of the two sweeps / hysteresis | offset <= 2 ps | +0.42 / 0.27 ps | -0.14 / 0.00 ps (detector alone) | -0.11 / -0.01 ps (detector alone) | -0.10 / 0.00 ps |
| | decision time for +-1 ps | <= 1 ns | **2.03 ns** | 0.51 ns (detector alone) | 0.98 ns (detector alone) | 0.44 ns |
| | detector inputs apart per mV of vclk (S_clk) / receiver delay | \|S_clk\| v_clk <= 0.4 ps | -0.080 ps/mV / 668 ps | **bench stopped: no div_clk** | **bench stopped: no div_clk** | -0.078 ps/mV / 324 ps |
| | CPU | | 222 s | 56 s, stopped; detector alone 75 s | 55 s, stopped; detector alone 89 s | 211 s |
| Output buffer (buffer bench) | duty into 200 fF | 46-54% (row duty) | 51.09%; 16 samples, mean +-3 sigma: 50.23-51.90% | 49.93% | 50.82% | 50.04% |
| | clk_out swing / power from vclk | | 0.83 V / 2.24 mW | 0.95 V / 2.85 mW | 0.76 V / 2.20 mW | 1.09 V / 3.74 mW |
| | delay per mV of vclk | | -0.161 ps/mV | -0.122 ps/mV | -0.091 ps/mV | -0.141 ps/mV |
| | CPU | | 35 s (16 samples: 9.0 min) | 35 s | 32 s | 24 s |
| LDO A and B with ft_bias (ldo bench) | LDO A output, vref at code 4 | 0.95-1.05 V (row ldo_out) | **no operating point** (below) | 0.993 V | 0.997 V | 1.002 V |
| | LDO B output | | no figure | 0.990 V | 0.996 V | 1.001 V |
| | PSRR, worst of A and B at 1, 10, 100 MHz | >= 30 dB at 1-10 MHz (architecture: Rails) | no figure | **13.5 dB** | **13.3 dB** | **23.8 dB** |
| | vref at code 4 / trimmed (code) | 0.50 V +-1% after trim | 0.5034 / 0.5006 V (3), ft_bias alone | 0.4950 / 0.4993 V (5) | 0.4984 / 0.4984 V (4) | 0.5001 / 0.5001 V (4) |
| | divider bias current (iref_div) | | 46.3 uA, ft_bias alone | 54.6 uA | 54.4 uA | 46.1 uA |
| | swing references, worst error | | not reached | +3.1% | +3.0% | +1.9% |
| | CPU | | 42 CPU-min for three shunts, failed (signoff sim: stopped at the bench's 20 minutes) | 37 s | 64 s | 74 s |

Misses, said plainly:
- At hot and at ss_bcs the CML /2 does not divide the 4.8 GHz tank: the loop cannot lock there.
  Its latch gain falls below one at 125 C, 0.95 V with the fast resistors; wider latch pairs
  divided there but lost the 6.2 GHz division at slow (doc/failures.md). Open.
- At cold the first TSPC stage stops between 5.0 and 5.4 GHz at the tank: the output range
  (4.68-4.92 GHz) divides, 6.2 GHz does not, and the DCO's highest bands (5.28 GHz at slow)
  may count low in a band search. It also lets two c2 edges pass after the divider's release
  (0 or 1 at the corners), so the first div_clk edge comes one c2 period (0.42 ns) later. Open.
- At cold the detector decides in 2.03 ns for 1 ps, against the 1 ns budget; the logic reads it
  on ref_clk's falling edge, 3.33 ns after the rising edge. Open.
- At cold the ldo bench gives no figure: ngspice finds no operating point for the whole chip
  (ft_top) with any of the bench's three shunts (100, 10 and 3 Gohm): gmin and source stepping
  fail, and each transient operating point runs about 15 CPU-minutes and fails, naming ft_bias's
  npn Q1; ft_bias alone converges there. Whether the chip has a state at cold that the
  simulator can't reach or no good state at all is not known. Open.
- The LDOs' PSRR is 13-24 dB at the crossings against the plan's 30 dB (as at the corners).
- Fixed: at cold ft_refrx's set node could not be released and ref_clk stayed high (no reference
  clock at all); fixed in the cell, and the bbpd bench passes at typ, slow, fast and cold.


## Hand runs of single blocks (schematic, outside signoff; corner headers from `make spice`)

- **Coil (ft_coil)**, AC run of the differential impedance (element values need no corner):
  L = 1.011 nH and Q = 10.99 at 4.8 GHz; Q = 9.88 at 4.3 GHz and 12.1 at 5.3 GHz (series loss,
  Q about proportional to f).
- **Bias (ft_bias)**, start-up on vdd ramps of 1 us, 100 us and 1 ms at typ, slow, fast and at
  ss -40 C 1.08 V, ff 125 C 1.14 V, ff -40 C 1.08 V, ss 125 C 1.08 V: vref settles in each
  (untrimmed 0.4950-0.5003 V there). Loop gain at the core's gate node (Middlebrook, voltage and
  current injection), typ / slow / fast: 24.6 / 21.6 / 27.2 dB, unity gain 0.59 / 0.35 / 0.89 MHz,
  phase margin 92 / 94 / 91 deg. en = 0: 0.8 / 33 / 0.6 nA from vdd. vdd stepped down 50 mV: vref
  -1.0 mV (typ). Compliance at slow: iref_buf -1.3% from 0.4 to 0.8 V; iref_dco +3.3% per 100 mV
  of its node. With the level detector's earlier 1 + 1 Mohm input dividers as the load of the
  swing references, code 4 read +3.7 / +3.9% high at typ (worst +10.7% at code 0); the references
  take gate loads only. Not run: mismatch, noise.
- **LDO (ft_ldo)**, loop gain with the feedback broken by a 0 V injection, typ / slow / fast at 3
  and 6 mA: phase margin 53-93 deg, unity gain 6-21 MHz. The plan's 30 dB PSRR at 1-10 MHz is not
  met: near dropout the pass device's gds (34 mS at slow) sets it.
- **Buffer (ft_buf)**, AC run at the operating point, typ, 4.8 GHz: 12.5 fF of tank load on ta and
  12.6 fF on tb. With vclk/2 itself as the duty loop's reference, the edges' shapes and the OTA's
  finite gain put the duty 1.0-1.8% above 50% (one sample a corner); the reference sits 1.2% below
  vclk/2. No mismatch sample at any corner lost an edge (the bench checks clk_out's period).


## Not met, not built, not run

Everything open is in `signoff/pending`, which CI prints, each with its figure and reason: the
closed loop on transistors past its minutes (the two-run form is being built), lock time at slow
and fast and supply-induced jitter at slow (model), the ldo bench's operating point at
slow, the divider at 6.2 GHz at slow and at the hot crossing, the LDOs' PSRR, the logic's flow, the drawn DCO, the
LDO-with-DCO deck under ripple, and two of the four planted faults.

