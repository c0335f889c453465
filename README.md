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
   +--> ft_buf: CML stage --> ft_c2c --> inverters --> clk_out --> 200 fF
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

RESULTS_TABLE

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
