# Funnel-Tank datasheet

4.8 GHz forwarded-clock bang-bang digital PLL, IHP SG13G2 1.2 V CMOS. Every figure names the run
that made it and says what it is: **schematic** (transistor-level SPICE of the cells in `cells/`,
with junction areas from the kit's models and estimated wire loads; nothing is drawn or extracted
yet) or **model** (`ftpll/model.py`, the loop sampled once a reference cycle, with parameters that
the `model` bench measures on the schematic at the same corner). Unless a table says otherwise,
figures are from the whole `signoff run` of `.ci/run` on a clean clone of commit a058cdd
(2026-12-21). Corners: typ = tt, 1.2 V, 27 C; slow = ss, 1.14 V, 125 C, wcs R/C; fast = ff,
1.26 V, -40 C, bcs R/C.

Random jitter and phase noise are estimates (ngspice has no periodic noise analysis and its
devices are silent in transient): the DCO's from the impulse sensitivity function and `.noise` at
the cycle's bias points, the clock path's from `.noise` at each stage's switching point over its
slew, through the linearised loop. A noiseless transient's phase error is never given as random
jitter.

## Loop model (bench `model`: block runs on the schematic, then the model)

| Row (limit) | typ | slow | fast |
|---|---|---|---|
| lock time, worst of +-10 MHz preset error x 16 start phases, search and STEP_CAL included (<= 4 us) | 3.05 us | 3.05 | 3.05 |
| integrated jitter 10 kHz-75 MHz, reference floor -150 dBc/Hz, an estimate (<= 1.5 ps; stretch 1.0) | 0.234 ps | 0.280 | 0.214 |
| low-gear bandwidth (2-5 MHz) | 2.76 MHz | 2.25 | 3.41 |
| deterministic jitter, 30 mV sine on vdd, 1-100 MHz, small-signal paths (<= 2 ps) | 1.97 ps pp | 2.83 | 0.87 |
| reference spur (stretch, <= -45 dBc) | -92.1 dBc | -90.7 | -114.3 |

The lock time counts from the preset band code (the bias wait after power-up comes before it).
The band trial of STEP_CAL flips the band's lowest bit, so the band step it measures is that of
the bit the walk crosses. dj_supply here sums every path on vclk and vdco with its measured
sensitivity and the LDOs' small-signal PSRR; the LDO-with-DCO transient deck that replaces the
small-signal figures is later work.

Block figures that feed the model (schematic, the same runs):

| Figure | typ | slow | fast |
|---|---|---|---|
| preset band / tail code found by the bench's probes | 33 / 13 | 42 / 16 | 23 / 12 |
| fine LSB at the preset band | 252.6 kHz | 235.4 | 269.6 |
| band step at the preset band (its lowest bit) | 18.81 MHz | 17.45 | 17.36 |
| frequency per tail step | 311 kHz | 807 | -599 |
| supply pushing (vdco) | 11.43 MHz/V | -1.90 | -7.45 |
| P step per request, pp / pn (divider edge; half-LSB P unit, quarter window) | -0.0436 / 0.0322 ps | -0.0443 / 0.0308 | -0.0474 / 0.0483 |
| P window width at the P unit, pp / pn | 1.660 / 1.626 ns | 1.649 / 1.639 | 1.661 / 1.651 |
| retimed divider edge per mV of vclk | -1.058 ps/mV | -1.647 | -0.731 |
| received reference per mV of vclk | -1.036 ps/mV | -1.562 | -0.667 |
| detector inputs apart per mV of vclk (S_clk) | -0.021 ps/mV | -0.084 | -0.064 |
| output buffer per mV of vclk | -0.188 ps/mV | -0.176 | -0.159 |
| receiver delay | 452 ps | 627 | 328 |
| detector balance point (t_div - t_ref) | 1.33 ps | 2.95 | 1.73 |
| detector regeneration time constant | 93 ps | 125 | 51 |
| detector decision time for 1 ps | 0.46 ns | 0.68 | 0.29 |
| first divider edge after the release, after the next reference edge / spread | 568 / 417 ps | 705 / 417 | 468 / 417 |
| code delay, reference edge to the DCO's fine bank | 1.049 ns | 1.055 | 1.045 |
| clock path jitter, divided + reference paths (estimate) | 344 fs rms | 570 | 216 |
| DCO phase noise at 1 MHz (estimate) | -114.1 dBc/Hz | -112.6 | -114.9 |
| of which pair / coil / tail at 1 MHz (estimate) | -117.1 / -120.2 / -119.9 dBc/Hz | -115.7 / -118.9 / -118.2 | -118.0 / -121.3 / -120.4 |
| PSRR LDO A at 1 / 10 / 100 MHz (small-signal, vdd - 60 mV) | 23.2 / 21.3 / 30.6 dB | 13.6 / 14.0 / 29.7 | 27.5 / 24.0 / 28.6 |
| PSRR LDO B at 1 / 10 / 100 MHz | 23.3 / 21.6 / 30.1 dB | 13.9 / 13.9 / 29.3 | 27.6 / 24.3 / 28.2 |
| DCO ripple at f_ref from the code drivers through LDO A | 11.3 Hz | 1.3 | 12.3 |
| CPU of the block runs (in the run above; after the bench's CPU cut, see CPU time) | 9.3 min | 9.0 | 9.2 |

![phase noise by source, typ](phase_noise_typ.png)

(`make pn-plot`: `benches/plot_pn.py` from a `signoff sim` run of the model bench at typ; the
curves are estimates, as above.)

## Closed loop (bench `loop`, schematic, every analog block on transistors, logic in Verilator)

The loop bench is the specification's two runs a corner. The **in-lock run** has every analog
block on transistors (ft_top: 622 devices) and the logic through d_cosim: HOLD for nine cycles, in
which the deck's own stops find the fine preset and step the reference so that the divider is
5 ps late at the release, then twelve closed-loop cycles (one of high gear, one of medium, ten of
TRACK with the P unit). It shows the count and the sign of the correction, and gives the hold,
the power and the plant. The **settling run** has the receiver, the detector and the logic as
above and a behavioural DCO and dividers fitted to the in-lock run (LSB, code delay, frequency,
P step, window, div_clk's edge); it starts 20 ps late and runs 40 cycles. The model's agreement
is with the settling run, from the same start.

| Figure | typ | slow | fast |
|---|---|---|---|
| reference cycles until the phase error stays within +-5 ps (<= 30; settling run) | 6 | 26 | 11 |
| phase error pp over the last 10 cycles (<= 6 ps; in-lock run, noiseless) | 1.11 ps | 4.20 | 3.92 |
| power from the 1.2 V supply (<= 35 mW; in-lock run) | 10.43 mW | 9.34 | 11.76 |
| model against the settling run: settling (<= 20%) | 0.0 % | 0.0 | 0.0 |
| model against the settling run: overshoot (<= 20%) | 2.5 % | 9.8 | 0.8 |
| settling run: overshoot / model's | 1.93 / 1.98 ps | 1.66 / 1.50 | 7.35 / 7.29 |
| in-lock run: divider edges / reference cycles, tank cycles a divider period | 13 / 13, 32-32 | 13 / 13, 32-32 | 13 / 13, 32-32 |
| in-lock run: start phase / start error in LSB | 3.03 / -0.47 ps | 3.11 / 0.41 | 6.03 / 0.46 |
| in-lock run: fine LSB (kHz) / code delay (ns) / P step (ps) as fitted | 230.1 / 1.622 / -0.03852 | 208.6 / 1.707 / -0.006802 | 294.6 / 1.661 / -0.01691 |
| presets band / fine / tail | 34 / 103 / 13 | 43 / 106 / 17 | 23 / 86 / 9 |
| CPU: in-lock run / settling run | 14.3 / 1.7 min | 11.3 / 1.5 | 16.9 / 1.6 |

The correction's sign is right in every run (in_lock_sign_errors 0) and the count is one divider
edge a reference cycle with 32 tank cycles each. Where the tank's count gave the half-LSB P
unit's step with the wrong sign (it resolves some tens of kHz over the 1.4 ns window), the unit's
design step, half a fine LSB, is taken (in_lock_p_step_measured 0; typ in this run). The power
includes both LDOs, the bias block, the DCO, dividers, retimer, detector, receiver and the output
buffer into 200 fF; not the logic (its power belongs to the flow, not built yet).

![lock transient](lock_typ.png)

(`benches/plot_lock.py` from the loop bench's typ settling run, with the model from the same
start; `make loop` draws it anew.)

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
| CPU | 4.7 min | 4.5 | 4.7 |

### Divider chain and retimer: ft_div_cml, ft_c2c, 4 x ft_div_tspc, ft_retime (bench `div`)

(`signoff sim` of the div bench at each corner on the same cells, 2026-12-21.)

| Figure | typ | slow | fast |
|---|---|---|---|
| 4.8 GHz in, div_clk | 150.00 MHz | 150.01 | 150.00 |
| 6.2 GHz in, div_clk | 193.76 MHz | 0.00 | 193.75 |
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
| received reference per mV of vclk | -1.054 ps/mV | -1.588 | -0.674 |
| S_clk, the two apart per mV | -0.017 ps/mV | -0.056 | -0.063 |
| receiver delay | 439 ps | 608 | 320 |
| power, receiver / detector | 0.617 / 0.023 mW | 0.445 / 0.020 | 0.860 / 0.026 |
| CPU | 174 s | 192 | 162 |

### LDO A and B with ft_bias, real loads: ft_top at its operating point (bench `ldo`)

| Figure | typ | slow | fast |
|---|---|---|---|
| LDO A output (ldo_out: 0.95-1.05 V) | 1.0006 V | 1.0001 | 1.0002 |
| LDO B output | 0.9999 V | 0.9993 | 0.9995 |
| PSRR A at 1 / 10 / 100 MHz (vdd - 60 mV, small-signal) | 23.2 / 21.3 / 30.6 dB | 13.6 / 13.9 / 29.7 | 27.5 / 24.0 / 28.6 |
| PSRR B at 1 / 10 / 100 MHz | 23.4 / 21.6 / 30.2 dB | 13.8 / 13.8 / 29.3 | 27.6 / 24.3 / 28.2 |
| vref trimmed (code) | 0.5 / 4 V | 0.5001 / 4 | 0.4993 / 4 |
| vref trim step | 3.41 mV | 4.33 | 2.72 |
| swing references at code 4, loaded by the level detector | 0.534 / 0.474 V | 0.534 / 0.474 | 0.534 / 0.473 |
| bias power | 0.163 mW | 0.138 | 0.192 |
| current from the 1.2 V supply, whole chip at DC | 8.31 mA | 7.32 | 9.75 |
| shunt used for the whole chip's operating point | 100 Gohm | 100 | 100 |
| CPU | 247 s | 45 | 133 |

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
| closed-loop cases (cocotb, Icarus, seeded) | 16 |
| CPU | 94 s |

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
| dco | 4.7 | 4.5 | 4.7 |
| model | 9.3 | 9.0 | 9.2 |
| div | 3.2 | 3.1 | 3.2 |
| bbpd | 2.9 | 3.2 | 2.7 |
| ldo | 4.1 | 0.7 | 2.2 |
| logic (no corners) | 1.6 | | |
| loop (in-lock run + settling run) | 16.1 | 12.8 | 18.4 |

The model bench after its CPU cut (branch cpu-model: the PSRR operating point by source stepping
from ft_bias's seed, shorter release, P-step and sweep runs where their figures are read, the
drivers' and buffer's runs at twice the step, its two chains of runs side by side), signoff sim one
corner at a time on this machine with other work running (load 4.5-9 on 8 cores; the bench's
cpu_bench_min, all of its runs and the model):

| model bench | typ | slow | fast |
|---|---|---|---|
| CPU, two runs of each corner (min) | 4.81 / 4.40 | 4.66 / 5.41 | 5.95 / 5.40 |
| the same at the machine's speed of the unchanged bench's runs beside (min) | 3.80 / 3.85 | 3.82 / 4.18 | 5.13 / 4.94 |
| unchanged bench and cut bench side by side, one run at a time each (min) | 5.31 / 4.24 | 10.48 / 5.13 | 6.52 / 5.80 |
| wall time, the two chains side by side (min) | 2.8 / 2.7 | 2.9 / 3.3 | 3.3 / 3.1 |
| of which the model's own sweeps (CPU-s) | 12.5 / 12.8 | 15.1 / 12.8 | 13.5 / 13.6 |

The second row scales each run by the CPU that the decks kept unchanged (DCO, ISF, noise, the
P-step run with requests, the receiver, the release's whole run, the path noise) took against
their CPU in the unchanged bench's first runs of the day: the machine slowed by 10-30% as other
work came and went. At slow the unchanged bench's first PSRR attempt (100 Gohm) ran 3.3
CPU-minutes and failed, uncounted in its printed CPU; fast has no such attempt and gains least.

CI time: `.ci/run` on a clean clone of a058cdd with an empty HOME took 51 minutes of wall time and
190 CPU-minutes on 8 cores (a few other runs going for part of it), against the budget of 30 minutes
and 200 CPU-minutes: the spec group took 24 minutes and the planted faults 26 more (listed in
`signoff/pending`, ci_time). It ended SIGNOFF FAIL (exit 2): every failing row was on the pending
list (spec OPEN, 18 of 24 rows met), but the planted LDO fault of that commit (the lower feedback
resistor at half length) left the slow corner's patched chip without an operating point, so that
fault counted as not caught (faults 2 of 3). Moved to the upper resistor it was caught at slow and
typ, but at fast the patched chip's operating point ran on for over 10 CPU-minutes. The second
circuit fault is now in the DCO's band bank (bit 4's capacitors at bit 5's size, row band_overlap):
the dco bench on a patched copy misses band_overlap at every corner (-81.8 / -85.1 / -77.8 % at typ
/ slow / fast, signoff sim), and the faults group alone was started on the commit with it. No whole
`.ci/run` has been made on that commit.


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
  clock at all); fixed in the cell, and the bbpd bench passes at typ, slow, fast and cold. The
  receiver has changed since (both copies one D-flop cell, a single 1 um pull-up on ra with a
  dummy on rb): the bbpd bench at cold, run by hand once more, finds ref_clk, with S_clk -0.093
  ps/mV; the cold figures in the table are from before that change.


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
- **Reference receiver (ft_refrx)**, `benches/refrx.py` (ft_refrx with its two ft_c2c and its
  ft_top loads on an ideal vclk at the corner's level through 1 ohm, about 20 reference cycles),
  typ / slow / fast: even minus odd ref_clk periods -0.11 / -0.15 / -0.05 ps (+5.56 / +7.38 /
  +3.99 ps before the two copies were made one D-flop cell with equal converter loads); ref_clk's
  20-80% rise 50.1 / 70.2 / 36.1 ps against div_clk's 46.5 / 66.8 / 34.0 ps; 290-350 CPU-s a run.
  The receiver still lets the first edge from rest go by and passes the next ones (7-10 CPU-s a
  corner).
- **Power-up of ft_top**, `benches/powerup.py` (supply ramped from 0 V in 2 us through 0.1 ohm and
  1 nH, logic inputs low through 1 kohm, reference held low; gear), from the ramp's start to
  within 1% of the final value, slow / typ / fast: vref 34.0 / 29.5 / 23.3 us, each LDO's
  filtered reference 36.0 / 31.4 / 24.8 us, vdco 35.8 / 31.3 / 24.7 us, vclk 35.8 / 31.2 / 24.7
  us; 65 / 1249 / 951 CPU-s. The sequencer's bias wait is 8192 reference cycles (54.6 us) at
  reset. With trap, or gear at 20-100 ns steps at typ and fast, the run stopped with "timestep too
  small" on ft_bias's npn Q2 at 3.5-6.8 us (once at 33 us); gear at 1 ns ran through. No CI bench
  covers a power-up.
- **The whole chip's operating point at slow** (the loop deck with `op` alone, KLU, 10 Gohm
  shunts): from ngspice's zero start every gmin and source stepping failed; with ft_bias's
  internal nodes given as .nodeset it converged in 19-40 CPU-s. The loop bench seeds it from
  ft_bias alone (ftpll/opseed.py); the ldo bench steps its supply down in a DC sweep and starts its
  AC run from that state.


## Not met, not built, not run

Everything open is in `signoff/pending`, which CI prints, each with its figure and reason:
supply-induced jitter at slow (model; the LDO-with-DCO deck under ripple is later work), the
logic's flow, the drawn DCO and the layout's planted fault, the LDOs' PSRR and the misses at the
crossings (hand runs), the logic's clock load on ref_clk, the loop bench's and the model bench's
CPU against their budgets, and the later quadrature output.

