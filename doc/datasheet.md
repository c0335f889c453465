# Funnel-Tank datasheet

4.8 GHz forwarded-clock bang-bang digital PLL, IHP SG13G2 1.2 V CMOS. Every figure names the run
that made it and says what it is: **extracted** (ft_dco's drawn layout through `make extract`:
Magic's extraction with each device's fingers folded into one, every capacitor Magic found),
**schematic** (transistor-level SPICE of the cells in `cells/`, with junction areas from the kit's
models and estimated wire loads) or **model** (`ftpll/model.py`, the loop sampled once a reference
cycle, with parameters that the `model` bench measures at the same corner). Every deck that holds
ft_dco simulates its extraction; the other cells are schematic. Unless a table says otherwise, its
figures are from the whole `signoff run` of `.ci/run` on a clean clone of commit 257b357
(2026-12-22, this machine, 8 cores); the divider and detector block benches, which feed no row,
are from `signoff sim signoff/funnel_tank.toml BENCH --corner C` where their tables say so.
Corners: typ = tt, 1.2 V, 27 C; slow = ss, 1.14 V, 125 C, wcs R/C; fast = ff, 1.26 V, -40 C, bcs R/C.

Random jitter and phase noise are estimates (ngspice has no periodic noise analysis and its
devices are silent in transient): the DCO's from the impulse sensitivity function and `.noise` at
the cycle's bias points, the clock path's, the detector's and the output buffer's from `.noise` at
each stage's switching point over its slew, the LDOs' and the bias's from `.noise` of the whole
chip at its operating point, all through the linearised loop. A noiseless transient's phase error
is never given as random jitter.

## Loop model (bench `model`: block runs with the extracted DCO, then the model)

| Row (limit) | typ | slow | fast |
|---|---|---|---|
| lock time, worst of +-10 MHz preset error x 16 start phases, gear shifting and STEP_CAL included (<= 4 us) | 3.273 us | 3.273 | 3.273 |
| integrated jitter 10 kHz-75 MHz, reference floor -150 dBc/Hz, an estimate (<= 1.5 ps; stretch 1.0) | 0.245 ps | 0.2796 | 0.2302 |
| low-gear bandwidth, the closed loop's -3 dB point (2-5 MHz) | 3.379 MHz | 2.355 | 4.448 |
| deterministic jitter, 30 mV sine on vdd, 1-100 MHz, small-signal paths (<= 2 ps) | 1.002 ps pp | 4.398 | 0.6223 |
| reference spur (stretch, <= -45 dBc) | -107.1 dBc | -105.5 | -113.9 |
| low gear's phase margin / peaking (plan: >= 60 degrees, <= 2 dB) | 71.49 deg / 1.037 dB | 70.36 / 1.337 | 71.27 / 0.8482 |
| worst frequency error handed to TRACK over the lock sweep (plan: <= 0.1 LSB) | 0.05121 LSB | 0.08647 | 0.04591 |
| starts of the lock sweep not locked by 10 us | 0 | 0 | 0 |
| rms phase error at the detector, sigma_in (consistent with the loop) | 0.6194 ps | 0.8306 | 0.5301 |
| integrated jitter from the model's own noisy time-domain run, a cross-check (the rails and bias left out) | 0.2304 ps | 0.2684 | 0.2265 |

The lock time counts from the preset band code (the bias wait after power-up, the trims and the
band search come before it). The low gear's proportional path is the P unit (about 0.08 ps a
request) and its integral 1/256 LSB a cycle (the integrator's fraction is 8 bits), so the P path
sets the crossover: the plan's 0.11-0.14 ps step gave 6.28 / 4.29 / 8.17 MHz of -3 dB bandwidth
(a 0.40 um unit, model bench on 2026-12-22), over the row at typ and fast, because the plan's
sqrt(2/pi) (dt_p / sigma_in) f_ref / 2 pi is the open loop's crossover, about 1.55 times below the
closed loop's -3 dB point (doc/failures.md, Low gear at the redrawn P unit). TRACK starts from the
average of SETTLE's last 48 and STEP_CAL's first 16 cycles. dj_supply sums every path on vclk and
vdco with its measured sensitivity and the LDOs' small-signal PSRR; the LDO-with-DCO transient deck
that replaces the small-signal figures is later work.

Each source's share of the integrated jitter (an estimate, ps rms, 10 kHz-75 MHz; the same runs):

| Source | typ | slow | fast |
|---|---|---|---|
| reference (-150 dBc/Hz floor) | 0.1085 | 0.09139 | 0.1233 |
| DCO (impulse sensitivity function and .noise) | 0.08248 | 0.1085 | 0.06316 |
| bang-bang dither | 0.1236 | 0.1396 | 0.1201 |
| sigma-delta | 0.09126 | 0.08352 | 0.09925 |
| clock path (divided and reference paths) | 0.09185 | 0.1276 | 0.06547 |
| detector's own noise (also in sigma_in) | 0.05257 | 0.07652 | 0.03658 |
| output buffer (outside the loop) | 0.02957 | 0.04233 | 0.022 |
| LDO A (vdco, through the pushing) | 0.002867 | 0.05093 | 0.004349 |
| LDO B (vclk, into the buffer and the detector's inputs) | 0.07097 | 0.05906 | 0.05824 |
| bias (ft_bias into the tail mirror) | 0.02675 | 0.03954 | 9.151e-05 |

ft_bias's vref reaches both the vdco term and the tail-gate term, so it is counted twice there
(small, on the high side); the rails' and the bias's frequency noise is not folded into sigma_in.

Block figures that feed the model (the same runs; the DCO extracted, the other blocks schematic):

| Figure | typ | slow | fast |
|---|---|---|---|
| preset band / tail code found by the bench's probes | 34 / 14 | 44 / 17 | 23 / 12 |
| fine LSB at the preset band | 255 kHz | 237 | 273.6 |
| band step at the preset band (its lowest bit) | 17.96 MHz | 16.17 | 17.13 |
| frequency per tail step | 514 kHz | 739.1 | -13.21 |
| supply pushing (vdco) | -1.501 MHz/V | -18.24 | -3.115 |
| P step per request, pp / pn (divider edge; differential 0.25 um P unit, quarter window) | -0.07938 / 0.07735 ps | -0.07479 / 0.07241 | -0.08622 / 0.0853 |
| P window width at the P unit, pp / pn | 1.665 / 1.634 ns | 1.651 / 1.636 | 1.662 / 1.653 |
| retimed divider edge per mV of vclk | -1.065 ps/mV | -1.663 | -0.7403 |
| received reference per mV of vclk | -1.061 ps/mV | -1.597 | -0.687 |
| detector inputs apart per mV of vclk (S_clk) | -0.004471 ps/mV | -0.06564 | -0.05331 |
| output buffer per mV of vclk | -0.1877 ps/mV | -0.176 | -0.1583 |
| receiver delay | 467.8 ps | 650.3 | 337.7 |
| detector balance point (t_div - t_ref; plan +-1 ps) +- the sweep's half step | -0.3276 +- 0.2496 ps | -0.7427 +- 0.2579 | 0.0575 +- 0.2481 |
| detector regeneration time constant | 81.69 ps | 117.5 | 50.31 |
| detector decision time for 1 ps | 0.4513 ns | 0.6769 | 0.2943 |
| CPU of the block runs / the whole bench | 5.059 / 5.43 min | 5.116 / 5.518 | 9.738 / 10.09 |

The balance point is matched by loads, not trimmed: the logic's clock tree starts at a kit buf_8
on ref_clk in ft_top, with its twin on div_clk, and the receiver's copies of the divider's first
stage carry copies of q1's switching loads; the rest at slow is ft_retime's select still rising as
q1 rises (doc/failures.md).

![phase noise by source, typ](phase_noise_typ.png)

(`make pn-plot`: `benches/plot_pn.py` from a `signoff sim` run of the model bench at typ; the
curves are estimates, as above.)

## Closed loop (bench `loop`, every analog block on transistors with the DCO extracted, logic in Verilator)

The loop bench is the specification's two runs a corner. The **in-lock run** has every analog
block on transistors (ft_top, ft_dco from its extraction) and the logic through d_cosim: HOLD for
thirteen cycles, in which the deck's own stops find the fine preset and its fraction (pre_fine and
pre_frac, to a sixteenth of an LSB) and step the reference so that the divider is 5 ps late at the
release, then twelve closed-loop cycles (one of high gear, one of medium, both without integral
gain so that TRACK starts from the preset, and ten of TRACK with the P unit). It shows the
count and the sign of the correction, and gives the hold, the power and the plant. The **settling
run** has the receiver, the detector and the logic as in the chip and a behavioural DCO and
dividers fitted to the in-lock run (LSB, code delay, frequency, P step, window, div_clk's edge);
it starts 20 ps late and runs 40 cycles. The model's agreement is with the settling run, from the
same start.

| Figure | typ | slow | fast |
|---|---|---|---|
| reference cycles until the phase error stays within +-5 ps (<= 30; settling run) | 7 | 30 | 9 |
| phase error pp over the last 10 cycles (<= 6 ps; in-lock run, noiseless) | 1.044 ps | 1.432 | 2.316 |
| power from the 1.2 V supply (<= 35 mW; in-lock run) | 10.46 mW | 9.337 | 11.79 |
| model against the settling run: settling (<= 20%) | 0 % | no value (no zero crossing) | 0 |
| model against the settling run: overshoot (<= 20%) | 6.366 % | no value | 0.6454 |
| in-lock run's TRACK: decisions, longest run of equal ones, its opening run, early / late | 11, 7, 1, 8 / 3 | 11, 7, 7, 4 / 7 | 11, 9, 2, 9 / 2 |
| settling run's TRACK once within 5 ps: the same | 11, 11, 11, 11 / 0 | 11, 8, 8, 8 / 3 | 11, 11, 11, 0 / 11 |
| in-lock run: start error by the deck's count / by the closed loop's own fit | 0.1365 / -0.2098 LSB | 0.125 / 0.3124 | 0.1481 / 0.6974 |
| in-lock run: P step on the tank (taken: 1) | -0.06765 ps (1) | -0.08324 (1) | -0.06447 (1) |
| in-lock run: fine LSB as fitted / code delay | 214.7 kHz / 1.522 ns | 215.7 / 1.696 | 293.3 / 1.454 |
| presets band / fine + fraction (sixteenths) / tail | 35 / 116 + 1 / 13 | 45 / 140 + 9 / 17 | 23 / 98 + 8 / 9 |
| CPU: in-lock run / settling run / bench | 8.42 / 1.07 / 9.49 min | 10.15 / 1.02 / 11.17 | 10.82 / 1.09 / 11.91 |

TRACK does not yet toggle about the balance point in these noiseless runs (signoff/pending:
track_toggle). In the in-lock run the deck's count puts TRACK's start within 0.15 LSB, but the
closed loop's own fit finds the DCO up to 0.7 LSB off the count at the same code (largest at fast,
cause not found), more than the 0.08 ps P step holds (about 0.2 LSB); its phase then slews at a few
hundredths of a ps a cycle with one decision. Eighteen TRACK cycles (the whole CI run of commit
fe6e80e) still showed runs of 9-13 equal decisions, and moved the typ agreement (doc/failures.md).
In the settling run TRACK opens with the slew from where SETTLE's 8-cycle average left the phase;
at slow it reaches the balance point after eight cycles and toggles. That run's behavioural divider
edge puts the detector's balance point at about +4.1 ps at slow (the decisions flip between 3.9 and
4.5 ps), against -0.6 ps in the in-lock run on transistors and -0.74 ps in the model bench's
detector runs: its medium gear swings between 2.8 and 5.8 ps, past the 5 ps bound from zero, so
slow settles only once TRACK starts, at cycle 30, on the row's bound, and without crossing zero,
so the agreement has no overshoot to compare there (pending). The settling run fed by the block
runs, its divider edge from the chip's cells, is the next work.

The correction's sign is right in every run (in_lock_sign_ok) and the count is one divider edge a
reference cycle with 32 tank cycles each. The P unit's step is read on the tank in every run
(in_lock_p_step_measured 1); the design step (0.9 fine LSB over the window) stands in only where
the tank's count gives the wrong sign. The power includes both LDOs, the bias block, the DCO,
dividers, retimer, detector, receiver, the logic's clock-root buffers and the output buffer into
200 fF; not the logic itself (its power belongs to the flow, not built yet).

![lock transient](lock_typ.png)

(`benches/plot_lock.py` from the loop bench's typ settling run, with the model from the same
start; `make loop` draws it anew.)

## Blocks

### DCO: ft_dco drawn and extracted, + ft_coil + ft_peakdet (bench `dco`)

Each cell: **extracted / schematic (ratio)**. Extracted: ft_dco's layout through `make extract`
(Magic's extraction, fingers folded, every capacitor of Magic's), the coil and the level detector
schematic; schematic: cells/ft_dco.spice as it stands (0.28 um fine unit). Both from `signoff
sim signoff/funnel_tank.toml dco --corner C` (with `--schematic` for the second) on commit
8d0fa4b, whose DCO had the earlier half-LSB P unit on one side each; the differential 0.25 um
unit since then moved the range's ends by about 1-2 MHz (the whole CI run of 257b357, extracted:
4.321 / 4.158 / 4.498 to 5.355 / 5.193 / 5.521 GHz, overlap 254 / 188 / 302 %, swing 9.26 / 9.55 /
9.65 % at typ / slow / fast), and the other figures were not rerun.

| Figure | typ | slow | fast |
|---|---|---|---|
| lowest frequency, all codes (range_low: <= 4.68 GHz) | 4.322 / 4.272 GHz (1.012) | 4.159 / 4.119 (1.010) | 4.498 / 4.437 (1.014) |
| highest frequency, all codes (range_high: >= 4.92 GHz) | 5.356 / 5.392 GHz (0.993) | 5.194 / 5.238 (0.992) | 5.522 / 5.545 (0.996) |
| least band overlap (>= 20%) | 254 / 373 % | 190 / 286 | 302 / 437 |
| swing error: trimmed swings and the window's edges with 3% comparator offset (<= 10%) | 9.25 / 9.45 % | 9.55 / 9.79 | 9.68 / 9.45 |
| fine LSB at band 32 | 250.9 / 335.0 kHz (0.749) | 211.2 / 281.1 (0.751) | 295.4 / 392.0 (0.753) |
| band step at band 32 | 17.43 / 17.49 MHz (0.997) | 14.56 / 14.75 (0.987) | 18.24 / 18.09 (1.008) |
| supply pushing, band 32 | 2.98 / -1.01 MHz/V | -9.89 / -16.63 | -0.62 / -3.98 |
| DCO power from vdco, band 32 trimmed | 2.920 / 3.003 mW (0.972) | 3.041 / 3.225 (0.943) | 3.020 / 3.018 (1.001) |
| DCO phase noise at 1 MHz, preset band (model bench; an estimate) | -113.6 / -114.3 dBc/Hz | -112.9 / -113.3 | -115.3 / -115.2 |
| tail current to spare at band 0 (>= 20%) | 42.6 / 42.7 % | 33.0 / 33.1 | 49.7 / 49.8 |
| trimmed tail code, bands 0 / 32 / 63 (extracted) | 18 / 13 / 6 | 21 / 17 / 8 | 15 / 10 / 4 |
| CPU (extracted) | 4.1 min | 3.8 | 3.9 |

The drawn tank keeps its range: its wiring adds some 110 fF a side (Magic, ta and tb), and the
post-layout device model (pre_layout=0) leaves out the fringe and overlap that the schematic's
devices carry, so the range's ends move by about 1%. The fine bank's step is a quarter smaller
drawn than in the schematic; its unit was widened from 0.2 to 0.28 um so that the drawn LSB is the
200-250 kHz the loop was designed with (doc/failures.md). The phase noise's schematic figures
are from the model bench with `--schematic` on the same commit.

![tuning curves, typ, extracted](tuning_typ.png)

(`make tuning-plot`: the dco bench's hand run at typ with `--all-bands --extracted`, every band at
fine 0 and 255 on the extracted DCO, drawn by benches/plot_tuning.py; 21 CPU-minutes, outside CI.
Its least overlap of all 63 pairs is 253.4 % at bands 18/19, 0.3 % below the bench's three
measured pairs; 4.3215-5.3559 GHz over all codes.)

### Drawn DCO core (configuration `dco_core`, kind analog)

ft_dco drawn by `layout/ft_dco.py` (`make layout`) from the kit's PCells and standard cells:
115.7 x 227.6 um (26,328 um^2). Tank at the bottom with the coil's ports ta and tb on TopMetal2
at the bottom edge (a vss label between them where the centre tap lands), the band and fine banks
mirrored about the tank's axis, the cross-coupled pair common-centroid (A B B A) in its own N-well
on cs, the tail DAC's rows with their dummies above it, the gate filter beside the pair, the code
drivers at the edges. `signoff run signoff/dco_core.toml` in the whole `.ci/run` on a clean clone of
commit fe6e80e (2026-12-22, this machine): DRC clean in the kit's deck (antenna rules not run), LVS
matched, the extraction written, the layout fault caught (LVS), SIGNOFF PASS. Its row, on the
extracted core with the coil's pi model and the level detector (bench `core`):

| Figure | typ | slow | fast |
|---|---|---|---|
| highest frequency, band 63 at fine 255 (core_range_high: >= 4.92 GHz; extracted) | 5.354 GHz | 5.193 | 5.521 |
| lowest frequency, band 0 at fine 0 (extracted) | 4.321 GHz | 4.158 | 4.498 |
| CPU | 0.28 min | 0.29 | 0.30 |

The P unit is differential: for each sign one 0.25 um finger on ta and one on tb, switched
together (pp's gate high at rest, pn's low), so that the gates' charge kicks are common mode and
the tank is symmetric at rest; each sign's pair is drawn in the fine bank's column with its own
Metal4 line, and the ends of the block did not move.

The simulated netlist is Magic's with each device's fingers folded into one (layout/fold_fingers.py
gives the reasons): Magic writes every finger as a device (2,191 of them), which ran the core
bench thirty times slower, and gives a device whose drain is its source (the fine bank, the P
unit) its node's Metal1 as junction area; the folded netlist leaves junctions to the kit's model
and keeps every capacitor Magic found. The fine bank's contact heads, wider than its 0.28 um
fingers, are left to the model's strips (about 15 um^2 a side of diffusion not counted).

![drawn DCO core](layout_dco.png)

(`make layout-png`, layout/plot_layout.py.)

### Divider chain and retimer: ft_div_cml, ft_c2c, 4 x ft_div_tspc, ft_retime (bench `div`)

(`signoff sim` of the div bench at each corner, 2026-12-21, before the detector's inputs were given
matched loads (ft_top's clock-tree root and its twin, the receiver copies' switching loads); not
rerun since.)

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

(`signoff sim` of the bbpd bench at each corner, 2026-12-21, before the detector's inputs were given
matched loads; not rerun since: the balance point on the present cells is the model bench's, in the
loop model's block figures above.)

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

### LDO A and B with ft_bias, real loads: ft_top at its operating point, DCO extracted (bench `ldo`)

(The two output rows, the shunt and the CPU are from the whole CI run of 257b357, with the logic's
clock-root buffers on vclk; the other rows from `signoff sim` of the ldo bench on commit 8d0fa4b,
2026-12-21, before those buffers and the P unit's redraw, not rerun since.)

| Figure | typ | slow | fast |
|---|---|---|---|
| LDO A output (ldo_out: 0.95-1.05 V) | 1.0006 V | 0.9996 | 1.0002 |
| LDO B output | 0.9999 V | 0.9989 | 0.9995 |
| PSRR A at 1 / 10 / 100 MHz (vdd - 60 mV, small-signal) | 23.2 / 21.3 / 30.6 dB | 13.8 / 14.1 / 29.8 | 27.6 / 24.0 / 28.5 |
| PSRR B at 1 / 10 / 100 MHz | 23.4 / 21.6 / 30.2 dB | 14.1 / 14.1 / 29.5 | 27.6 / 24.3 / 28.2 |
| vref trimmed (code) | 0.5000 / 4 V | 0.5001 / 4 | 0.4994 / 4 |
| vref trim step | 3.41 mV | 4.33 | 2.72 |
| swing references at code 4, loaded by the level detector | 0.534 / 0.474 V | 0.534 / 0.474 | 0.534 / 0.473 |
| bias power | 0.163 mW | 0.138 | 0.192 |
| current from the 1.2 V supply, whole chip at DC | 8.31 mA | 7.29 | 9.68 |
| shunt used for the whole chip's operating point | 100 Gohm | 10 | 100 |
| CPU | 42 s | 243 | 123 |

At slow the whole chip's operating point takes the second shunt of the bench's list (10 Gohm in
the run of 257b357; the third, 3 Gohm, on 8d0fa4b), which makes most of that corner's CPU.

### Output buffer: ft_buf (bench `buffer`, 16 mismatch samples a corner)

| Figure | typ | slow | fast |
|---|---|---|---|
| duty into 200 fF, mean +- 3 sigma of the 16 samples (duty: 46-54%; whole CI run of 301ec1e) | 49.84-51.29% | 49.79-51.73% | 49.30-50.59% |
| duty sigma (whole run of a058cdd) | 0.23% | 0.31% | 0.21% |
| power from vclk, least-greatest of the samples | 2.88-3.06 mW | 2.13-2.38 mW | 3.46-3.62 mW |
| clk_out swing, least-greatest | 1.00-1.01 V | 0.69-0.77 V | 1.08-1.10 V |
| delay per mV of vclk, mean | -0.145 ps/mV | -0.116 ps/mV | -0.128 ps/mV |

### Logic (bench `logic`, RTL; no corner bears on it)

Figures of `signoff sim signoff/funnel_tank.toml logic --corner typ` on commit a332749.

| Figure | Value |
|---|---|
| outputs unknown after reset (Icarus reset test) | 0 |
| failures of the directed tests and the closed-loop cases around the model (the same run) | 0 |
| closed-loop cases (cocotb, Icarus, seeded) | 21 |
| CPU | 78 s |

The cases: cold start to lock; calibration that can't succeed (target above every band, and the
tail at its rail), ending in CAL_FAIL with the status register's cause; ref_clk withheld until the
bias, LDO B and receiver are up; +-1 count error in the search; a settled integrator outside the
middle half that re-acquires; a 200 kHz step in TRACK with no false loss; a 3% reference jump and a
cycle slip that give loss and a new search; an ALC step and a band walk in TRACK with the fast
corner's steps; a -40 to 125 C drift ramp over 600 us (the low gear holds more than 80% of it, the
rest in band walks and their spells); band walks across every carry of the band bank that the
output range uses, on the extracted DCO's own bands at typ, slow and fast; the model's twin of the
logic compared cycle for cycle with the RTL (loop and HOLD paths, the HOLD path with a fraction
preset, and walks across the carry from band 31 to 32 on the typ bands), the plant's P step at the
measured steps of the 0.25 um unit.

Band walks across the bank's carries (the same run; model plant on the extracted DCO's bands,
every band at fine 0 and 255 from the dco bench's sweep of every band, tests/cases/dco_bands_*.txt;
noise on). A walk moves the integrator by the step of the bits it changes: the lowest bit's from
STEP_CAL, or the step kept for the carry's length, which the first walk across such a carry
measures in a spell that opens with 64 cycles of high gear from the lowest bit's step as its guess.
Each carry is crossed up and back from a lock below it, and down from a lock above it; the tank
drifts at 2 MHz/us until the walk and then stops. Peak phase error from just before the walk to
1200 cycles after it; lock held in TRACK through every walk.

| Figure | typ | slow | fast |
|---|---|---|---|
| carries that the output range walks across (lower band) | 9 (25-41) | 8 (37-51) | 11 (11-31) |
| carry's step over the lowest bit's at fine 128 | 0.53-0.84 | 1.01-1.36 | 0.37-0.73 |
| first walk across a carry, up and down: peak phase error | 22.8-37.5 ps | 16.7-26.2 | 26.1-84.2 |
| walk across a measured carry: peak phase error | 3.4-4.2 ps | 3.2-4.4 | 2.9-15.1 |
| walks that lost lock | 0 of 27 | 0 of 24 | 0 of 33 |

From 31 to 32 at typ (4.757 GHz, the carry 43 fine LSB against the lowest bit's 71) the first walk
peaks at 28.0 ps with the tank drifting at 2 MHz/us and 29.1 ps at 0.1 MHz/us.

Registers at reset (rtl/ft_pkg.sv): the integrator's fraction 8 bits; KP_HIGH 28 and KP_MED 3
fine LSB; KI_HIGH 255 (0.996 LSB a cycle), KI_MED 48 (3/16), KI_LOW 1 (1/256: the low gear's
integral); SETTLE 120 cycles, whose last 48 cycles with STEP_CAL's first 16 give the average that
TRACK starts from; lock when the signs balance within 28 of 64 with the integrator steady. The
presets are pre_band, pre_fine, pre_frac (the integrator's top four fraction bits) and pre_tail.

## CPU time

CPU minutes of each bench a corner, from the benches' own figures in the whole CI run of commit
257b357 (this machine, 8 cores shared by the whole run; the DCO extracted):

| Bench | typ | slow | fast |
|---|---|---|---|
| dco | 2.5 | 2.6 | 2.6 |
| dco at the crossings: cold / hot / ss_bcs / ff_wcs | 6.1 / 2.5 / 3.4 / 3.1 | | |
| core (dco_core) | 0.38 | 0.37 | 0.37 |
| model (block runs in two chains side by side) | 5.5 | 5.5 | 10.1 |
| ldo | 0.7 | 4.0 | 2.1 |
| div at the crossings: cold / ff_wcs (hot and ss_bcs stop: no division) | 1.2 / 1.4 | | |
| logic (no corners) | 0.8 | | |
| loop (in-lock run + settling run) | 9.5 | 11.2 | 11.9 |

The model bench's rail-noise run (the whole chip's `.noise` for the LDOs' and the bias's noise)
took 289 CPU-seconds at fast against 18-23 at typ and slow, most of that corner's 10.1 minutes
(within half of the bench's 30). The loop bench's in-lock run is 25 whole-chip cycles (13 of HOLD
for the drawn DCO's presets, 12 closed); it stays over its 10 CPU-minute budget at slow and fast
(signoff/pending, loop_cpu).

The DCO core's own configuration, `signoff run signoff/dco_core.toml` (DRC, LVS, extraction, its
row at three corners, the layout fault), is part of the same CI run.

CI: `.ci/run` on a clean clone of commit 257b357 with an empty HOME took 25.6 minutes of wall time
and 143 CPU-minutes of user time on 8 cores (budget 30 minutes and 170 CPU-minutes) and exited 0:
dco_core SIGNOFF PASS (drc, lvs, pex, its row, the layout fault); funnel_tank SIGNOFF OPEN, its
spec group 16 minutes (every miss on `signoff/pending`) and its planted faults 7.4 minutes (4 of 4
caught: the band walk's sign, the P window's phase, the level detector's replica width, the P
unit's pp and pn crossed in ft_top). Its figures are the tables' above.

The same on a clean clone of commit c080363 (the band walk by each carry's own step; the circuits
unchanged), with nothing beside it, took 18.9 minutes of wall time and 108.5 CPU-minutes and
exited 0: dco_core SIGNOFF PASS; funnel_tank SIGNOFF OPEN, 23 of 36 row items met with the same
row figures as 257b357's run, its spec group 11.4 minutes and its planted faults 5.9 minutes (4 of
4 caught); the logic bench's 21 cases took 81 CPU-seconds there. Only the row figures and the
logic bench's were compared with the tables; the block tables above are from 257b357's run.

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
supply-induced jitter at slow (model; the LDO-with-DCO deck under ripple is later work); the
closed loop's settling and the model's agreement at slow, where the settling run's behavioural
divider edge puts the detector's balance point some 5 ps from the chip's; TRACK's toggling in the
noiseless transistor runs; the plan's 0.11-0.14 ps P step, not built because of the bandwidth row;
the crossings' swing and division (rows of the lock); the logic's flow; the LDOs' PSRR and the
other misses at the crossings (hand runs); the loop bench's CPU against its budget; and the later
quadrature output. The crossings' hand runs other than the dco and div benches were made on the
schematic DCO and were not repeated on the extracted one.
