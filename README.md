# Funnel-Tank

Funnel-Tank is a 4.8 GHz forwarded-clock PLL for the transmit side of a die-to-die link, in IHP
SG13G2 1.2 V CMOS. It is a bang-bang digital PLL around an LC digitally controlled oscillator
(DCO) whose tank swing is held by automatic level control (ALC). Two LDOs give the oscillator and
the clock path their own 1.0 V rails. A 150 MHz reference and an integer divide by 32 give
4.8 GHz; the output range is 4.68-4.92 GHz.

```
 ref 150 MHz --> ft_refrx --> ref_clk ------------------------+--------------> logic (clock)
                                                               v
   +--> ft_div_cml --> ft_c2c --> ft_div_tspc x4 --> div_clk --> ft_bbpd --> early --> logic:
   |     (/2, CML)   (CML->CMOS)  (2.4/1.2/0.6/0.3 GHz)         (sense amp)       PI + 3 gears,
   |                                 300/150 MHz phases --> P window gate <-- pp/pn  sigma-delta,
 ft_coil == ft_dco: PMOS core, tail DAC, band bank, fine bank, P unit <-- codes <-- ALC, sequencer
 (pi, Q 11)  ^ vdco        | tank                                       swing_hi
   |      ft_ldo A         +--> ft_peakdet --> windowed comparator --------+
   +--> ft_buf: AC-coupled inverter chain with a duty loop --> clk_out --> 200 fF
 ft_bias: bandgap, PTAT + constant currents, trimmed vref for both LDOs, swing references
 ft_ldo B --> vclk: CML divider, ft_c2c, TSPC, detector, reference receiver, output buffer
```

Blocks are hand-written SPICE subcircuits on the kit's devices, one a file in `cells/`, with the
reasons for their sizes beside the devices; `cells/ft_top.spice` joins them. The logic is
synthesisable SystemVerilog in `rtl/`, run in ngspice through Verilator (d_cosim). Benches are
ngspice decks and short Python scripts in `benches/`; shared waveform measurements are in
`ftpll/` with their tests in `tests/`. Design notes: `doc/datasheet.md`, `doc/design_review.rst`,
`doc/failures.md`.

## Results

See `doc/datasheet.md` for every figure with the run that made it. Only `signoff run`'s last
line SIGNOFF PASS means signed off; items not met yet are in `signoff/pending`, which CI prints.

Figures of the last whole `signoff run` (all three corners; schematic: transistor-level cells
with junction areas and estimated wire loads, nothing drawn yet). Rows not met or not built are
in `signoff/pending`.

| Row | Limit | typ | slow | fast | Run, source |
|---|---|---|---|---|---|
| lock_typ, lock_corners: cycles to stay within 5 ps from a 20 ps start | <= 30 | 18 | 17 | 15 | loop bench, schematic (logic in Verilator) |
| lock_typ_hold, lock_corners_hold: phase pp, last 10 cycles | <= 6 ps | 0.50 | 0.38 | 0.62 | same (a noiseless run: not random jitter) |
| power from the 1.2 V supply in lock, LDOs and buffer into 200 fF | <= 35 mW | 10.65 | 9.02 | 12.51 | same (the logic's power is not included) |
| range_low: lowest DCO frequency | <= 4.68 GHz | 4.303 | 4.143 | 4.473 | dco bench, schematic |
| range_high: highest DCO frequency | >= 4.92 GHz | 5.432 | 5.276 | 5.588 | same |
| band_overlap: least overlap of adjacent bands | >= 20% | 228% | 184% | 282% | same |
| swing: error after level-control trim (bands 0, 32, 63) | <= 10% | 5.94% | 2.81% | 5.57% | same |
| duty: mean +- 3 sigma, 16 mismatch samples | 46-54% | 49.8-51.3% | 49.8-51.7% | 49.3-50.6% | buffer bench, schematic |
| ldo_out: LDO A with the DCO and its neighbours as load | 0.95-1.05 V | 1.000 | 0.999 | 1.000 | ldo bench, schematic |
| logic_reset: outputs unknown after reset | 0 | 0 | | | logic bench, Icarus (RTL) |
| lock_time, jitter, bandwidth, dj_supply, agree_settle, agree_peak | | not built | | | the loop model is not built yet |
| logic_bench, logic_setup/hold_slow/fast, logic_routed | | not built | | | logic bench around the model and the OpenROAD flow not built yet |

![lock transient at typ](doc/lock_typ.png)

CPU time: the loop bench takes 23.6 CPU-minutes at typ in that run (21.6 slow, 22.2 fast), of
which the closed-loop run is 12.7 (about 19 CPU-seconds for 10 ns of simulated time); hand runs
of the same bench on an idle machine took 19.1 (typ) and 18.3 (slow). The plan's budget is 20 a
corner: over it when the machine is shared (listed in `signoff/pending`). The whole CI took
about 30 minutes of wall time on 8 cores.

## Tools

The project needs:

- **signoff** (installed on the machine image; `signoff help`): the project's sign-off. It runs
  the benches at the typical, slow and fast corners and holds every figure to the
  specification's limits (`signoff/funnel_tank.limits.toml`, an equal copy of the locked file).
  Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed is on the pending list.
- ngspice 45 with OSDI and d_cosim, Verilator 5, Icarus Verilog 13, the IHP SG13G2 kit under
  `$PDK_ROOT` (all on the machine image), Python 3 with numpy, matplotlib and pytest
  (`requirements.txt`).

## Commands

On a fresh machine, from the project's root:

    make setup && make loop     # the main job: the closed loop on transistors at typical, lock plot in doc/lock_typ.png
    make setup && make test     # the tests (what .ci/run calls): unit tests, signoff run, pending list

Other targets: `make verilate` (the logic's model for ngspice), `make spice` (start-up file and
corner headers for hand runs of a deck, `SPICE_USERINIT_DIR=$PWD/build/spice ngspice -b DECK`),
`make -f logic.mk logic-test` (the logic's reset and directed tests), and
`signoff sim signoff/funnel_tank.toml BENCH --corner typ` for one bench at one corner.
