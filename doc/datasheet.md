# Funnel-Tank datasheet (first loop)

4.8 GHz forwarded-clock bang-bang digital PLL, IHP SG13G2 1.2 V CMOS. Every figure below names
the run that made it and says what it is: **schematic** (transistor-level SPICE of the cells in
`cells/`, with junction areas from the kit's models and estimated wire loads; nothing is drawn or
extracted yet) or **model** (none yet: the loop model is not built). Runs are `signoff sim
signoff/funnel_tank.toml BENCH --corner C` or the same benches inside `signoff run` unless they
say "hand run" (a scratch deck with the same cells, outside signoff). Corners: typ = tt, 1.2 V,
27 C; slow = ss, 1.14 V, 125 C, wcs R/C; fast = ff, 1.26 V, -40 C, bcs R/C.

Random jitter and phase noise are not given: ngspice's transient runs are noiseless, and the
estimate from .noise and the impulse sensitivity function belongs to the loop model (pending).

## Closed loop (bench `loop`, schematic, every analog block on transistors, logic in Verilator)

Whole `signoff run` (loop bench at every corner):

| Figure | typ | slow | fast |
|---|---|---|---|
| reference cycles until |phase error| stays within 5 ps (row limit 30) | 18 | 17 | 15 |
| phase error pp over the last 10 cycles (limit 6 ps; noiseless run) | 0.50 ps | 0.38 | 0.62 |
| power from the 1.2 V supply, last 10 cycles (limit 35 mW) | 10.65 mW | 9.02 | 12.51 |
| start phase error at the release | 19.2 ps | 20.2 | 19.9 |
| presets found in the deck: band / fine / tail | 33 / 138 / 18 | 43 / 69 / 21 | 23 / 68 / 15 |
| CPU: all runs / closed-loop run (minutes) | 23.6 / 12.7 | 21.6 / 10.4 | 22.2 / 11.5 |

The power includes both LDOs, the bias block, the DCO (its current-steered tail DAC draws its full
current whatever the code), the dividers, detector, receiver and the output buffer into 200 fF;
not the logic (its power belongs to the flow, not built yet).

The loop bench finds its preset codes in its own deck at its own time step (trapezoidal rule,
50 steps a DCO cycle): two or three open-loop runs in HOLD (band edges at fine 0 and 255, a tail
code scaled from the measured swing), a check run that measures the frequency error and the
divider's phase at the release, then the closed loop from a 20 ps phase error for 50 reference
cycles: ACQUIRE (high gear, 10 cycles), SETTLE (medium gear, 24 cycles), TRACK (low gear, P unit).

![lock transient](lock_typ.png)

## Blocks

| Block | Figure | typ | slow | fast | Run |
|---|---|---|---|---|---|
| DCO (ft_dco + ft_coil + ft_peakdet) | lowest frequency, all codes | 4.303 GHz | 4.143 | 4.473 | dco bench, schematic (whole signoff run) |
| | highest frequency, all codes | 5.432 GHz | 5.276 | 5.588 | same |
| | least band overlap / band step | 228% | 184% | 282% | same |
| | swing error after trim (bands 0, 32, 63) | 5.94% | 2.81% | 5.57% | same |
| | fine LSB at band 32 | 252.6 kHz | 216.8 | 295.2 | same |
| | band step at band 32 | 18.8 MHz | 16.1 | 18.9 | same |
| | supply pushing | 8.0 MHz/V | -4.7 | -1.2 | same |
| | frequency per tail step | 196 kHz | 219 | -1013 | same |
| | DCO power from vdco, band 32 trimmed (steered tail: full DAC current) | 3.91 mW | 3.56 | 4.36 | same |
| Coil (ft_coil) | L, Q at 4.8 GHz | 1.011 nH, 10.99 | | | hand AC run |
| Output buffer (ft_buf) | duty, mean +- 3 sigma of 16 mismatch samples | 49.84-51.29% | 49.79-51.73% | 49.30-50.59% | buffer bench, schematic, 16 samples (whole signoff run) |
| | power from vclk | 2.88-3.06 mW | 2.13-2.38 | 3.46-3.62 | same |
| | clk_out swing | 1.00 V | 0.69-0.77 V | 1.09 V | same |
| | delay per mV of vclk | -0.15 ps/mV | -0.12 | -0.13 | same |
| LDO (ft_ldo, A and B) + ft_bias, real loads (ft_top at its operating point) | LDO A output (row ldo_out) | 1.0001 V | 0.9988 | 0.9998 | ldo bench, schematic (signoff sim, each corner) |
| | LDO B output | 1.0003 V | 1.0000 | 0.9999 | same |
| | PSRR worst of A and B at 1, 10, 100 MHz, at vdd - 60 mV, small-signal | 21.1 dB | 13.4 | 24.0 | same |
| | PSRR A at 1 / 10 / 100 MHz | 23.2 / 21.1 / 30.2 dB | 13.5 / 13.4 / 29.2 | 27.6 / 24.0 / 28.1 | same |
| | vref trimmed (code) | 0.49998 V (4) | 0.50007 (4) | 0.49935 (4) | same, ft_bias alone |
| | swing references at code 4, loaded by the level detector | 0.534 / 0.474 V | 0.534 / 0.474 | 0.534 / 0.473 | same |
| | bias power | 0.163 mW | 0.138 | 0.192 | same |
| Divider chain (CML /2, ft_c2c, 4 TSPC) | 4.8 GHz in, output | 150.00 MHz | 150.00 | 150.00 | div bench, schematic |
| | 6.2 GHz in, output | 193.75 MHz | 193.86 | 193.75 | same |
| | delay, input to div_clk | 848 ps | 1154 | 624 | same |
| | delay per mV of vclk | -1.94 ps/mV | -2.84 | -1.26 | same |
| | power from vclk | 1.26 mW | 0.95 | 1.62 | same |
| Detector and receiver | offset, worse of rising and falling skew sweeps | +0.89 ps | +1.34 | +0.67 | bbpd bench, schematic (div_clk driven with ref_clk's edge) |
| | hysteresis | -0.07 ps | -0.04 | -0.01 | same |
| | decision time for +-1 ps | 0.67 ns | 0.99 | 0.45 | same |
| | receiver delay, per mV of vclk | 95 ps, 0.145 ps/mV | 128, 0.212 | 74, 0.099 | same |
| | ref_clk edge (20-80%) | 34.5 ps | 48.6 | 25.2 | same |
| | power, receiver and detector | 0.049 mW | 0.044 | 0.056 | same |
| Logic | outputs unknown after reset | 0 | | | logic bench (Icarus) |

## Not met, not built, not run

Everything open is in `signoff/pending`, which CI prints; the main items: the loop model and its
rows (lock time, jitter, bandwidth, supply-induced jitter, model agreement), the full start-up
logic (band search, lock detection, band walk, register block), the logic's flow, the drawn DCO,
the planted faults, the LDO's PSRR (below the plan's 30 dB), the divider's supply sensitivity.
