# Funnel-Tank

Funnel-Tank is a 4.8 GHz forwarded-clock PLL for the transmit side of a die-to-die link, in IHP
SG13G2 1.2 V CMOS. It is a bang-bang digital PLL around an LC digitally controlled oscillator
(DCO) whose tank swing is held by automatic level control (ALC). Two LDOs give the oscillator and
the clock path their own 1.0 V rails. A 150 MHz reference and an integer divide by 32 give
4.8 GHz; the output range is 4.68-4.92 GHz.

```
 ref 150 MHz --> ft_refrx --> ref_clk -------------------------------+------------> logic (clock)
                (receiver, then copies of the divided clock's cells)   v
   +--> ft_div_cml --> ft_c2c --> ft_div_tspc x4 --> ft_retime --> div_clk --> ft_bbpd --> early
   |     (/2, CML)   (CML->CMOS)  (2.4/1.2/0.6/0.3 GHz)  (c2's edge + one flop;    (sense amp)   |
   |                                                    P window, a quarter period)             v
 ft_coil == ft_dco: PMOS core, tail DAC, band bank, fine bank, P unit <-- codes <-- logic: PI, 3 gears,
 (pi, Q 11)  ^ vdco        | tank                                        sigma-delta, ALC, search,
   |      ft_ldo A         +--> ft_peakdet --> windowed comparator --> swing_hi   lock detector,
   +--> ft_buf: AC-coupled inverter chain with a duty loop --> clk_out --> 200 fF  sequencer, registers
 ft_bias: bandgap, PTAT + constant currents, trimmed vref for both LDOs, swing references
 ft_ldo B --> vclk: CML divider, ft_c2c, TSPC, retimer, detector, reference receiver, output buffer
```

Blocks are hand-written SPICE subcircuits on the kit's devices, one a file in `cells/`, with the
reasons for their sizes beside the devices; `cells/ft_top.spice` joins them. The logic is
synthesisable SystemVerilog in `rtl/` (sequencer with band search, level control, STEP_CAL and band
walk, each carry of the band bank with its own measured step; loop filter with three gears; lock
detector; registers), run in ngspice through Verilator
(d_cosim). `ftpll/model.py` is the loop sampled once a reference cycle, written as its equations,
with the logic's twin; the `model` bench feeds it from block runs on transistors at each corner.
Benches are ngspice decks and short Python scripts in `benches/`, all through one ngspice runner
(`ftpll/runner.py`); waveform measurements are in `ftpll/` with their tests in `tests/`; the
logic's bench (cocotb with Icarus) closes its loops around the model, its band walks on the
extracted DCO's own bands (`make bank-tables`). Design notes:
`doc/datasheet.md`, `doc/design_review.rst`, `doc/failures.md`.

## Results

See `doc/datasheet.md` for every figure with the run that made it. Only `signoff run`'s last
line SIGNOFF PASS means signed off; items not met yet are in `signoff/pending`, which CI prints.

Figures of the whole `signoff run` in `.ci/run` on a clean clone of commit 257b357 (2026-12-22),
on the drawn DCO (extracted: ft_dco's layout through `make extract`, in every deck that uses it;
schematic: the other transistor-level cells; model: the loop model fed by block runs at the same
corner).

| Row | Limit | typ | slow | fast | Run, source |
|---|---|---|---|---|---|
| range_low: lowest DCO frequency | <= 4.68 GHz | 4.321 | 4.158 | 4.498 | dco bench, extracted DCO |
| range_high: highest DCO frequency | >= 4.92 GHz | 5.355 | 5.193 | 5.521 | same |
| band_overlap: least overlap of adjacent bands | >= 20% | 254.2% | 188.5% | 302% | same |
| swing: trimmed swings and the window's edges with 3% offset | <= 10% | 9.259% | 9.549% | 9.648% | same |
| core_range_high (dco_core): highest frequency of the drawn core | >= 4.92 GHz | 5.354 | 5.193 | 5.521 | core bench, extracted |
| duty: mean +- 3 sigma, 16 mismatch samples | 46-54% | 49.8-51.3% | 49.8-51.7% | 49.3-50.6% | buffer bench, schematic |
| ldo_out: LDO A with the chip as its load | 0.95-1.05 V | 1.001 | 0.9996 | 1 | ldo bench, extracted DCO |
| lock_time: worst of +-10 MHz x 16 phases | <= 4 us | 3.273 | 3.273 | 3.273 | model (block runs on the extracted DCO) |
| jitter: 10 kHz-75 MHz, an estimate | <= 1.5 ps (stretch 1.0) | 0.245 | 0.2796 | 0.2302 | model |
| bandwidth: low gear, -3 dB | 2-5 MHz | 3.379 | 2.355 | 4.448 | model |
| dj_supply: 30 mV sine on vdd, 1-100 MHz | <= 2 ps | 1.002 | 4.398 (not met) | 0.6223 | model |
| spur_stretch: reference spur | <= -45 dBc | -107.1 | -105.5 | -113.9 | model |
| lock_typ / lock_corners: cycles until within 5 ps | <= 30 | 7 | 30 | 9 | loop bench, settling run (behavioural DCO and dividers fitted to the in-lock run) |
| lock_typ_hold / lock_corners_hold: pp over the last 10 cycles | <= 6 ps | 1.044 | 1.432 | 2.316 | loop bench, in-lock run, extracted DCO (noiseless) |
| power: from the 1.2 V supply in lock | <= 35 mW | 10.46 | 9.337 | 11.79 | same |
| agree_settle: model against the settling run | <= 20% | 0% | no value | 0% | model and settling run |
| agree_peak: model against the settling run | <= 20% | 6.366% | no value | 0.6454% | same |
| logic_bench: failures of the bench around the model | 0 | 0 |  |  | logic bench (RTL, no corners) |
| logic_reset: outputs unknown after reset | 0 | 0 |  |  | same |

At the crossings (rows of the lock with their own corners; the same run): the range holds at
all four, 4.16-5.51 GHz; the swing reads 11.76% cold, 10.62% hot, 11.52% at ss_bcs and 10.54% at ff_wcs, against 10% (not met, listed); the
divider divides at cold and at ff_wcs and gives no edge at hot and at ss_bcs (not met, listed).

The low gear now has a differential P unit of about 0.08 ps a request for each sign and an integral
of 1/256 LSB a cycle, so that its P path sets the crossover (margin 71.49 / 70.36
/ 71.27 degrees, peaking at most 1.33 dB), and the detector's two inputs carry
matched loads (the logic's clock-tree root on ref_clk and its twin on div_clk), which brings its
balance point within +-1 ps at every corner (-0.3276 / -0.7427
/ 0.0575 ps). The plan's 0.11-0.14 ps step would have put the low gear's -3 dB
bandwidth over its 5 MHz row at typ and fast, so the row's limit holds and the step is smaller
(doc/failures.md). A swapped pp/pn pair in ft_top is a planted fault on row lock_time.

The closed loop on transistors is the specification's two runs a corner: ten cycles of TRACK
(after one each of high and medium gear) with every analog block on transistors, the DCO
extracted, from presets that the deck's own stops find in thirteen HOLD cycles (the fine code and
its fraction), which give the count, the sign of the correction, the hold, the power and the
plant; and the settling run from a 20 ps phase error, with the receiver, detector and logic as in
the chip and a behavioural DCO and dividers fitted to the in-lock run. Both print the longest run
of equal decisions in TRACK: TRACK does not yet toggle about the balance point in these noiseless
runs, and at slow the settling run's behavioural divider edge puts the detector's balance point
some 5 ps from the chip's, so that run settles only at cycle 30, on the row's bound, without
crossing zero, and the agreement has no value there. Open, each with its reason in
`signoff/pending`: TRACK's toggling, the agreement at slow, dj_supply at slow, the plan's P-step
budget, the crossings' swing and division, the logic's flow, and the CPU budget of the loop bench.

The DCO core is drawn (`layout/ft_dco.py`, picture in `doc/layout_dco.png`) and signed off alone
by `signoff run signoff/dco_core.toml`: DRC clean in the kit's deck, LVS matched, its row met at
every corner on the extracted core, the layout fault caught; SIGNOFF PASS in the CI run below.

![lock transient at typ](doc/lock_typ.png)

(`doc/lock_typ.png` is generated by `benches/plot_lock.py` from the loop bench's typ settling
run on the extracted DCO, with the model from the same start; `make loop` makes it anew.)

CI: `.ci/run` on a clean clone of commit c080363 with an empty HOME and nothing beside it, on this
machine (8 cores), took 18.9 minutes of wall time and 108.5 CPU-minutes of user time and exited 0:
`signoff run signoff/dco_core.toml` SIGNOFF PASS; `signoff run signoff/funnel_tank.toml` SIGNOFF
OPEN (23 of 36 row items met, every miss on the pending list, in 11.4 minutes; the planted faults 4
of 4 caught, in 5.9 minutes). Its row figures equal the table's from 257b357 (the circuits are
unchanged since; the logic's band walk changed, and its bench ran 21 cases with no failure).

## Tools

The project needs:

- **signoff** (installed on the machine image; `signoff help`): the project's sign-off. It runs
  the benches at the typical, slow and fast corners and holds every figure to the
  specification's limits (`signoff/funnel_tank.limits.toml`, an equal copy of the locked file).
  Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
  that failed is on the pending list.
- ngspice 45 with OSDI and d_cosim, Verilator 5, Icarus Verilog 13, KLayout (the layout script,
  with the kit's PCells), Magic and Netgen (signoff's extraction and LVS), the IHP SG13G2 kit under
  `$PDK_ROOT` (all on the machine image), Python 3 with numpy, matplotlib, pytest and cocotb
  (`requirements.txt`, installed by `make setup`).

## Commands

On a fresh machine, from the project's root:

    make setup && make loop     # the main job: the closed loop on transistors at typical, lock plot in doc/lock_typ.png
    make setup && make test     # the tests (what .ci/run calls): unit tests, signoff run of dco_core and of funnel_tank, pending list

Other targets: `make verilate`, `make verilate-loop` and `make verilate-lock` (the logic's models
for ngspice: product registers, the loop bench's near-lock registers for its settling run, and
the shortest timers for its in-lock run), `make pn-plot` (the model bench at typical,
then the phase noise by source in doc/phase_noise_typ.png), `make crossings` (each block bench
once at the crossings of process, temperature and supply, outside CI), `make spice` (start-up file
and corner headers for hand runs of a deck, `SPICE_USERINIT_DIR=$PWD/build/spice ngspice -b
DECK`), `bash benches/logic.sh` (the logic's bench alone), `benches/refrx.py` and `benches/powerup.py`
(hand runs outside CI: the receiver's alternate edges against div_clk, and the chip's power-up
against the sequencer's bias wait; see their first lines), `make layout` (the DCO core's layout,
build/gds/ft_dco.gds, drawn by layout/ft_dco.py from the kit's PCells and standard cells; signed
off by `signoff run signoff/dco_core.toml`), `make extract` (its extraction with the fingers folded,
build/extracted/ft_dco_folded.spice, the netlist that both configurations simulate for ft_dco)
`make layout-png` (its picture, doc/layout_dco.png), `make bank-tables` (every band of that
extraction at fine 0 and 255 at typ, slow and fast, the logic bench's plant for its band walks,
tests/cases/dco_bands_*.txt; about 12 CPU-minutes a corner by the bench's own count in the
hand runs of 2026-12-23, outside CI), and
`signoff sim signoff/funnel_tank.toml BENCH --corner typ` for one bench at one corner.
