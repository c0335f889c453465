# Design failures

Each failure met while building Funnel-Tank, with its cause and its fix. Runs are schematic
unless they say otherwise.

## Logic (rtl/)

- **vlnggen named its output `.so`.** With .sv sources, `ngspice vlnggen` names the shared
  object after the first argument ending in `.v`, and exits 0 when Verilator or g++ fails. Fix:
  a link `NAME.v` to the wrapper, and `logic.mk` tests that the .so exists.
- **A check deck wrote stray files.** In ngspice's control language `>` inside `let` is a
  redirect. Fix: `gt`/`lt`.
- **Directed-test race.** The edge counter and the stimulus tasks woke on the same clock edge, so
  checks landed one edge late. Fix: the counter moved into the model's block; tasks wait 0.1 ns
  after the edge.
- **Saturation went untested.** Removing the integrator's saturation was at first not caught.
  Fix: a test at both ends of the integrator.
- **Renamed builds stopped on a lint warning** (DECLFILENAME). Fix: `-Wno-DECLFILENAME` on the
  vlnggen call only.
- **HOLD could not step codes.** Presets loaded only in RESET, and the DCO is off in RESET, so an
  open-loop sweep of codes needed the reset held with the oscillator stopped. Fix: in HOLD, band
  and fine follow their presets on every edge (the integrator with them).
- **Icarus read a comparison in a port connection as X.** `.load(state == ST_RESET)` on ft_alc's
  port gave X in Icarus 13 (a package constant in a port expression), so the tail never loaded its
  preset (directed test); Verilator was right. Fix: named wires for every such expression.
- **The search ended a band low.** The binary search kept a bit while the count was at most the
  target, so it found the band below the target: up to one band step and one count off (23 MHz),
  and an acquisition from there did not settle (logic bench, withheld-clock case). Fix: the
  threshold is the target plus half a band step (2 counts): the nearest band, within half a band
  and a count.
- **A slip vanished in the bench's divider.** The bench drew each divider edge as a 1 ns pulse;
  the extra edge of a slipped cycle lies 0.2 ns after the regular one, the pulses merged and the
  count did not move. Fix: 50 ps pulses.
- **The first gains did not acquire from the divider's reset.** KP_HIGH 8 and 1/4 LSB a cycle for
  10 cycles suit the transistor loop bench's 20 ps start; from a release 0.2-0.6 ns off and up to
  14 MHz off the phase was still 300 ps off at SETTLE's end and STEP_CAL measured a moving loop
  (logic bench, cold start; the bench then wrote other gains through the bus). Fix: the reset
  values come from the loop model's lock sweep (KP_HIGH 28, 1 LSB a cycle for 130 cycles); the
  loop bench's near-lock start has its own build (`make verilate-loop`).
- **The high gear rang after a late release.** With 1.5 LSB a cycle for 90 cycles, a first
  divider edge 0.4 ns off the reference edge overshot to -330 ps and was still 6 MHz off when
  SETTLE began; STEP_CAL then measured garbage and lock never came (model, lock sweep, 12 of 144
  starts with the first edge 0.3-0.72 ns late at typ). Fix: 1 LSB a cycle for 130 cycles: a
  first edge within +-0.35 ns of the reference edge locks.
- **STEP_CAL measured a moving loop, and the hand-over to low gear ran away.** Each trial started
  from the running integrator, which rides the medium gear's limit cycle (+-3 KI_MED), and TRACK
  began from it: the low gear's P step holds only about 0.1 LSB of frequency error, and the phase
  walked off until loss (model). Fix: STEP_CAL averages the integrator once (A0) and loads every
  trial and the return from it; every spell of medium gear in TRACK ends by loading its own
  average; SETTLE going straight on to TRACK (from HOLD) loads the average of its last 2^W cycles.
- **The near-lock start drifted out in low gear.** On the HOLD path SETTLE handed over to TRACK
  with the running integrator up to 0.5 LSB off, and the low gear's 1/128 LSB a cycle needed about
  64 cycles to take it up: the phase left 5 ps at the end of the 46-cycle run (model, fine gain
  0.86). Fix: SETTLE's own average at the shift (above), with an average of 16 cycles.
- **A window that began at TRACK's entry never counted.** The lock detector took a window's
  all-TRACK flag from the state at the edge where it began, one cycle before TRACK: lock waited a
  whole window (0.43 us) longer (model). Fix: TRACK counted over the window's own edges, and the
  windows start again on TRACK's first cycle, so that lock comes two windows after TRACK's entry
  whatever the gear timers.
- **A 200 kHz step in TRACK ran 136 equal signs.** With KI_LOW at 1/128 LSB the low gear's
  integral needs about 100 cycles to take a 0.8 LSB step (runs of 60 at 1/64 and a loss rule of
  96 before); a loss run sized for that would leave a real runaway unseen for over a
  microsecond. Fix: a run of 48 equal signs starts a spell of medium gear that takes the step up;
  loss only when the run outlasts the spell's 32 cycles of medium gear (logic bench: the step
  gives a run of 56 and one spell; a slip and a 3% reference jump give loss within 29 cycles).
- **The lock balance did not fit its field.** The lock sweep chose a balance of 32 of 64 (BAL2
  16); the register field holds 4 bits, so the RTL read 0 and never locked in TRACK (logic bench,
  the twin case: first difference at the lock). Fix: BAL2 15 (30 of 64), and the model refuses a
  register outside its field.
- **The weakest low gear missed its first windows.** With the eighth-period P window at 0.75 of
  typ fine gain (0.033 ps a pulse, about the DCO's own wander a cycle) a settled loop still walks
  a picosecond or two, and windows of 40-48 equal signs failed a balance of 24 of 64: lock came
  up to four windows late (model, lock sweep). Fix: balance 30 of 64; about 1% of such starts
  still lock a window or two late.
- **A directed bench left the loop running with a held sign.** While pi_tb tested ft_sd1 alone,
  the logic beside it kept tracking with early held at 0: a run of 48 started a spell that the
  test's reference model did not have. Fix: early alternates in the background during that test.
- **The transistor run's start and timing were not the model's.** The loop record gave the DCO
  0.39 LSB slow at the release, while the run's own phase increments put it 0.3 LSB fast, and the
  codes reach the divided edge 2.3 ns after the reference edge (d_cosim's 1.05 ns, the drivers
  and the divided path), not 1 ns: model and transistors differed by 27% in settling. Fix:
  agree.py fits the code's delay and the frequency at the presets from the run's phase increments
  before the first P request (0% and 5% on the first loop's typ record).
- **The bias wait ended long before the rails were up.** BIAS_WAIT lasted 64 << select reference
  cycles (1.7 us at reset, 3.4 us at most), but after a 2 us supply ramp vref, ft_bias's 324 kohm
  filter loaded by both LDOs' 300 kohm / 5 pF reference filters, rises with a time constant of
  several microseconds and vdco and vclk follow it: within 1% of their final values only about
  36 us after the ramp starts at slow (powerup hand run of ft_top). Level control and the band
  search started on rising rails. Fix: BIAS_WAIT lasts 2048 << select cycles, 13.7 / 27.3 / 54.6 /
  109 us, 54.6 us at reset.

- **A band walk across a carry lost lock.** TRACK's walk took the lowest band bit's step off the
  integrator whatever bits it changed, but the binary bank's step across a carry is the difference
  of several capacitors and their switches: on the extracted DCO's bands (the dco bench's sweep of
  every band; the ratios are in the datasheet's logic section) up to 40 fine LSB off it. The
  spell's medium gear slewed the rest for some 200 cycles, the phase ran to 3.3 ns and lock was
  lost (logic bench, walks from 31 to 32 at typ and every carry of the range). The bench had not
  seen it because its plant had one band step for every band. Fix: a step for each carry length,
  measured by the first walk across it, whose spell opens with 64 cycles of high gear from the
  lowest bit's step as its guess; the next walk across it takes the measured step. A first version
  read the empty carry register (0) as the guess, and the high gear then slewed a whole band step:
  300-700 ps at slow and two losses (logic bench hand run), mended by the guess. A walk's refresh
  also overwrote the lowest bit's step with a carry's; it now goes to the step the walk used.

## CML-to-CMOS converter and output buffer

- **Self-biased inverters alone as the converter.** At vclk 1.0 V the inverter's trip point
  (about 0.5 V) is near Vth: about 6 uA, a gain of 2 at 100 MHz and below 1 at 2.4 GHz. Fix: a
  differential pair with a mirror load in front, the self-biased inverter after it.
- **Cross-coupled inverters between the two input paths** held their state against the drive and
  the output stuck. Fix: removed.
- **Stacked diode bias on ibias** put the ibias node at 1.08 V: the bench's resistor from vdd gave
  11 uA. Fix: one diode plus 4.2 kohm, the node at about 0.77 V.
- **6 um mirror in ft_c2c** reached only 0.11-0.63 V at 4.8 GHz. Fix: 10 um (0.14-0.77 V at typ);
  still short at slow for 4.8 GHz, enough at 3.1 GHz.
- **Output taper at 4.8 GHz.** With PMOS twice the NMOS and fan-out about 2.5, each stage skewed
  the duty by 4-5% alternating in sign and the pulse died by the third stage at typ: the kit's lv
  inverter's fan-out-1 delay (37 ps at typ, 1.0 V) is a third of the half period. Changing the
  ratio and fan-out did not cure it. Fix: the second cut of ft_buf (below).
- **Feedback resistor around three taper inverters** made clk_out run at a quarter of the input
  while a plain duty reading looked right (about 52%). Fix: removed; the bench checks clk_out's
  period and fails on a wrong one.

## Bias and LDO

- **Bandgap stuck at ff/-40 C** in its degenerate state (vref 0.155 V): both transistors off,
  where the equal R2 branches balance the amplifier at any current. Fix: the a-side mirror 10%
  larger, which makes that state unstable.
- **LDO unstable at first** (-2 degrees of phase margin): the amplifier's output pole sat near
  the output pole. Fix: an Rz-Cz lag network on the amplifier output and less high-frequency gain.
- **Supply ripple on the shared vref** through the LDO input pairs' gate capacitance cost about
  4 dB of PSRR. Fix: a 300 kohm / 5 pF filter inside each LDO.
- **Swing-reference buffer oscillated** between 0.3 and 1.05 V in a transient although its DC
  operating point looked right: the 2 uA second stage put the Miller right-half-plane zero near
  unity gain. Fix: 1.9 pF Miller capacitor with a 60 kohm nulling resistor.
- **A bigger or longer pass device did not raise PSRR** (3000-4000 um at 0.2-0.25 um): it lowered
  the gate pole and cost about 40 degrees of phase margin. Kept 2000/0.13 um. PSRR at 1-10 MHz is
  still below the 30 dB of DR1 (listed in signoff/pending).

## Reference receiver and bang-bang detector

- **Detector reference at vclk/2.** The StrongARM's reference transistor had about 0.1 V of
  overdrive, integration took over 150 ps, and early stuck at 1 with div_clk 150 ps late. Fix:
  reference at 0.6 x vclk.
- **Unequal loads on the clock and data gates.** The kit's gates take about 70 ps each at 1.0 V,
  so unequal loads gave 10-15 ps of skew. Fix: the data path copies the clock path cell for cell,
  with a replica of the clock's gate load.
- **StrongARM aperture.** It samples 50-60 ps after its clock edge: offsets of -45 to -62 ps. One
  inverter in the data path tracked badly over corners (typ -12, slow -23 ps). Fix: a
  non-inverting pair with the tail sized so its delay matches the aperture; typ and slow centred,
  fast still +6 ps (fixed by the second cut, below).
- **Hysteresis.** The SR latch's NAND input load depended on its state, so each decision leaned
  to the last one. Buffers between the StrongARM and the latch and a larger reference decoupling
  capacitor removed most of it; about 1 ps remained (fixed by the second cut, below).
- **Receiver start-up.** The self-biased receiver takes about 30 ns to settle from 0 V. The
  bench holds ref at vdd/2 until 1 ns before its first edge.

## Divider chain

- **CML pairs too small.** With 2 um pairs and 840 ohm loads the ring sat at its balanced point
  and never divided: three devices stacked on 1.0 V starved the pairs (gain about 1). Fix: 4 um
  pairs and larger rppd loads.
- **Clock bias too high.** At 0.8 V the clock gates swung 0.6-1.0 V, never turned off and did not
  steer the current. Fix: a 1 um diode, 0.71 V, so the gates swing 0.5-0.9 V.
- **Reset too weak.** One 1 um pull-down on q let the ring keep dividing under reset. Fix: 2 um
  pull-downs on q (latch A) and on latch B's output, each stronger than the other latch's track
  phase.
- **Too little gain at slow.** With 1.5 kohm loads the ring collapsed below 3.7 GHz at slow, and
  the 0.28 V swing made ft_c2c miss edges into the first TSPC at 6.2 GHz. Fix: 1.75 kohm loads
  (3.0-8.5 GHz at slow, 0.38 V swing), and ft_c2c's output inverter doubled to 8/4 um.
- **TSPC runt pulses.** The precharged node rose one stage later than it fell; at 3.6 GHz slow q's
  low phase shrank to 80 ps runts and the next stage stopped. Fix: larger stack and precharge
  devices and a 2/2 um output inverter (works to 3.6 GHz at slow).
- **Bench values across runs.** A vector from the first transient is not visible in the next, so
  the supply-sensitivity line failed. Fix: the value is carried in a `set` variable, and every
  measure starts at -1 with an edge-order check, so a failed measure is never reused.

## DCO and level detector

- **Pair too small.** A 24 um pair did not start the oscillator (gm 8 mS against about 7 mS
  needed with margin). Fix: 160 um.
- **Tail drain switches too narrow.** At 1.2 um a finger they dropped 120 mV and ate the tail's
  headroom. Fix: 2 um a finger.
- **Band LSBs off their weights.** The step did not follow Cs^2/(Cs+Cp) (0.69 LSB, then 1.8 LSB,
  for bit 0). Fix: Cp measured and interpolated (197 fF for bit 0); the MSB carry is now 0.75 LSB.
- **Detector hold not tracking.** 1 um followers on a 150 fF hold at 4 uA had not settled in 2 ns
  (a slope of 0.26). Fix: 4 um followers, 12 uA on 100 fF: settles in about 4 ns.
- **Coupling attenuated.** The 1 Mohm gate-bias resistors' own capacitance cut the coupled swing
  to 0.87. Fix: 200 kohm.
- **Uneven comparator kickback.** The reference input (a few fF behind a transmission gate)
  jumped 30 mV against 10 mV on the hold; the detector read 10% low and the trim ran the swing
  high. Fix: 100 fF MIM on the reference input.
- **Slow comparator at ss/125 C/0.95 V** (about 1.1 ns for 20 mV). The decision is read where the
  logic samples it, on clk's falling edge; a double-tail comparator is the likely fix (open).
- **Reference dividers loaded the swing references.** The replica dividers (1 Mohm a leg) drew
  about 0.5 uA from ft_bias's resistor string and pulled vsw_hi/lo about 4% high (ldo bench).
  Fix: 5 Mohm legs (0.4%), and the detector enabled with its rail so that these slow dividers are
  settled before the first level-control decision.
- **No tail current to spare at the lowest band at slow.** The steered 0.5-4 mA DAC needed its
  top code for band 0 at slow, and a linear 5-bit DAC cannot serve both ends: band 0 at slow
  needs about 2.4 times the current of band 63 at fast (ideal-source runs: 3.98 against 1.65 mA),
  while one code step must stay under about 8% where the current is least. Wider band switches
  would help little (twice the width: 9% less current, 4% off the top frequency). Fix: a
  two-segment DAC, 1.2-6.3 mA, steps of at most 1/12; the dummies below make the current follow
  the code, so the DCO also draws less (hand runs, then the dco bench).
- **Drain-switched tail branches kicked the mirror gate.** Without steering, a branch turned off
  in its drain leaves its device in triode with a full channel: the whole scale moved vbf by about
  40 mV (hand run, DAC alone). Dummies of equal gate area (a quarter of the width at four times
  the length) still left -6 mV at enable; 1.4 times the area (a third of the width at 1.1 um)
  balances channel and overlap charge: under 3 mV at every corner, under 1 mV a code step.
- **Detector decision moved with the tank's phase.** The hold droops about 7 mV between peaks;
  the comparator sampled that ripple wherever clk's edge fell (+-1.5% of the swing). Fix: an RC
  filter to the comparator. A first filter of 6.8 kohm into 50 fF settled its kickback unlike the
  reference side (transmission gate into 100 fF): the comparator called a hold 2 mV below the
  reference high. Fix: 2.4 kohm into 100 fF, the reference side's own values.
- **Level-control window wider than its references and off centre.** With the replicas' gates at
  (vdco + vsw)/2 the window of swing was 90.3-105.8% of the target at typ (the dco bench's new
  edge measurement): the hold moves 0.35 V per volt of swing, a replica 0.41 per volt of vsw, and
  with the 3% offset budget the ALC could leave a 12.7% error. Fix: replica gates at
  0.615 vdco + 0.385 vsw, rectifier gates at the same share of vdco, replica width 2.75 um:
  93.6-105.8% at typ, 93.3-106.4% at slow.
- **Band model for the overlap (bench).** A model with 1/f^2 affine in the band bits, fitted on
  single-bit bands, was off by up to 4 MHz at slow (the small bits' steps shrink by about 16%
  from the bottom of the range to the top) and named the wrong pair. Fix: the pairs of least
  overlap found by full sweeps at the three corners are run directly.
- **Frequency differences read too early (bench).** The step for one tail code read 198 kHz over
  0.6-1.35 ns and 251 kHz after 4 ns (hand run, typ). Fix: the tail step and pushing are read over
  1.1-2.2 ns (224 kHz).
- **The level detector remembered its start.** The bench started the tank with a coil current
  held until t = 0, whose drop on the coil's series resistance (about 22 mV a side) charged the
  detector's coupling capacitors unevenly; the 200 kohm gate resistors (16 ns) evened the two gates
  out over some 50 ns, and the hold read at the decision (5 ns) was off its settled level by up to
  about 1 mV, 0.6% of the swing (hand runs, typ). Starting the hold from an initial condition then
  showed a second memory: the 1.3 Mohm vb divider, with both coupling capacitors on vb (about
  60 ns), kept the charge that the followers' gates take while the hold moves, so that the hold
  at one swing differed by 1-2.5 mV with the way it got there. Fix: 40 kohm gate resistors and a
  48 + 82 kohm vb divider (a start is forgotten within about 10 ns); the bench's decision decks
  start the tank with a 20 ps charge pulse and the hold between the replicas' holds.
- **Swing at the window's edges over 10% at fast.** With the detector settled, the bands' windows
  at fast spanned 95.2-107.4% of the target: 10.4% with the comparator's 3% offset budget (dco
  bench, 3.17 um replicas). The bands' windows sit up to 1.3% apart (band 0 lowest: the hold droops
  longer between the peaks of a longer period) and the corners move them by about 1.3% (fast
  highest). A narrower window did not help: k = 0.33 with vb's share raised to match moved the
  comparator's common mode, its offset went to about +2 mV at fast and the windows to 97.5-108.4%
  (typ) and 99.8-110.9% (fast); k = 0.33 with vb kept (a third leg) needed 4.8 um replicas, which
  track the rectifier less well (2.3% between corners; operating-point runs on the measured
  holds). Fix: k = 0.37 with the replicas re-centred at 3.11 um, the corners balanced:
  94.4-106.8% at fast, 93.3-105.2% at slow (9.8% and 9.7% with the budget). Thin: a replica biased
  at the rectifier's peak current density, or less droop, is the next step.
- **Swing at the window's edges over 10% at three of the four crossings (found, not fixed).**
  With the 3% offset budget (dco bench, hand runs): ss at -40 C 12.0% (window 91.0-103.0%), ff at
  125 C and 0.95 V 10.5% (95.4-107.5%), tt with the slow passives 10.0% (93.0-104.1%); tt with
  the fast passives 9.8%. The middle of the window moves with temperature (ss: 97.0% cold against
  99.2% hot), process (ff about 1.5% above ss) and the MIM corner (the coupling ratio: 98.5% with
  the slow passives), while the width grows where the rectifier's gain falls (hot). Cause: the
  replicas are DC followers at 12 uA, the rectifier a peak detector whose hold is set by brief
  conduction at the peaks; their Vgs track only partly. Next step: a replica at the rectifier's
  own conduction (a replica peak detector on a known swing, or the replica's current density set
  to match), and less droop, rather than a narrower window (the tail DAC's 8.3% step sets its
  floor).
- **Comparator undecided at ss, -40 C, 0.95 V (found, not fixed).** A 1 mV input is still open at
  clk's fall (3.3 ns); 2 mV decide after 2 ns. The logic's falling-edge flop gives such a decision
  half a period to resolve, and a call within 1 mV of an edge is harmless to level control, but
  the comparator's regeneration is slow with 0.95 V on a PMOS pair near its threshold when cold.
  The bench now reads an open decision in the window deck as no bound (the bracket widens: 1.1%
  tolerance there).
- **Supply pushing at ff, 125 C, 0.95 V: -36.9 MHz/V (found, not fixed).** The tail's 0.26 um
  devices change their current with vdco (channel-length modulation), and at ff and hot the
  frequency moves -1.95 MHz per tail code (amplitude to frequency through the MOS capacitances),
  against -0.9 MHz at fast and +0.24 MHz at typ; at ss, -40 C it is +14.0 MHz/V (+2.1 MHz a code).
  A longer tail device (or a cascode) would cut the first factor; the DAC's charge-balanced
  dummies would need their gate area matched again.
- **dco bench over its CPU budget.** With every frequency deck at T/200 it took 7.6-8.2 CPU-minutes
  a corner, against 7 on this machine. Fix: T/200 only for the range's ends; the pushing and
  tail-step deck at T/100 and the band-edge decks, read as differences, at T/50 (T/50 against
  T/100 at typ: overlap 241.45% against 241.58%, fine LSB 250.75 against 251.24 kHz): 4.6-5.0
  CPU-minutes a corner, seven transients.

## Output buffer, second cut

- **Inverters biased at their own trip point** lost swing at every stage (0.46 to 0.06 V pp over
  four stages at typ): at 1.0 V the trip point is near Vth and both devices sit in weak inversion.
  Fix: NMOS and PMOS gates AC-coupled apart, NMOS biased at the ibias diode's voltage, PMOS held
  at the stage's own average output: about 50 uA per um of NMOS, swing held.
- **CML input pair and pre-driver** gave 0.2 V a side at 1.4 mW, too little to drive a CMOS
  stage. Dropped: at 4.8 GHz the AC-coupled chain needs no CML stage.
- **Duty loop on the last PMOS gate** needed about 0.26 V, below the OTA's output range. Fix: the
  loop drives the last NMOS gate (0.65-0.70 V).
- **Duty loop rang at 60 MHz at slow** (the last stage's gain from gate DC to output average is
  4.7 at slow against 1.9 at typ). Fix: 2.6 kohm gate feed and 1.2 pF at the OTA output.
- **Duty read before the loop settled.** Fix: faster averaging filter and 50 ns of settling in the
  bench.
- **Duty read 1-1.8% high with a vclk/2 reference** (edge shapes, OTA gain about 25). Fix:
  reference at 0.488 x vclk.

## Closed loop

- **The whole chip's operating point.** With extra gmin and source steps (itl1 500, 40 steps) the
  operating point of the full deck failed or landed on the bias block's zero-current state;
  ngspice's default homotopy found the right one. Fix: default options in the loop deck.
- **Sweep segments out of step with the logic.** Preset codes changed every 5 ns while the logic
  takes them at reference edges (6.7 ns) plus 1 ns: the measured band edges were scrambled (fine
  255 below fine 0). Fix: one code a reference cycle, changed half a period before the edge, and
  measured from edge + 1.8 ns.
- **Supply rail of the first run.** The first closed-loop run spent 45% of its time in a 130-
  element ft_bias. Fix: ft_bias rebuilt with 40 elements and the same function (4x faster alone).
- **Band switches settled too slowly.** The off nodes of the band bank were pulled to vdco through
  100 kohm; with about 0.85 pF on the MSB's node a band step settled in about 80 ns, and the DCO
  was still drifting 0.1 MHz/ns when the closed loop was released (loop bench, typ). Fix: 10 kohm
  (about 9 ns; the off node's Q stays near 80).
- **The tail filter recovered for microseconds after every tail switch.** The tail branches were
  switched in their drains, so en (and every tail code step) moved the tail devices in and out of
  saturation and their gate charge kicked the 0.4 MHz gate filter: after en the gate recovered
  with about 0.4 us, the swing drifted 10% and the frequency about 1 MHz over 200 ns (hand run),
  and the closed loop spent its medium gear chasing that drift (loop bench, typ: the code sat 3
  LSB high and the gear shift to TRACK left a 1.1 ps a cycle drift). Fix: current steering, each
  branch into the common source or into vss, so the tail devices stay in saturation; the gate
  now moves under 1 mV and the frequency 0.03 LSB a cycle after en. Cost: the tail DAC's full
  current (about 4 mA) flows whatever the code.
- **Second cut of the detector.** Slewed edges that fell to 0 V turned the input pair off before
  the latch decided: a dead zone of over 4 ps that looked like hysteresis; replaced by a race of
  the two rising edges on the StrongARM's inputs, the tail switched on by ref_clk two gate delays
  earlier. A double-tail second stage stalled for over 300 ps on 1.0 V (threshold about 0.5 V);
  the kit NAND latch with buffers took 300 ps; a custom latch with small writers flips in about
  40 ps. PMOS writers gated straight from the StrongARM gave -0.77 ps of hysteresis (their gate
  capacitance depended on the latch state); gated through inverters, 0.01 ps. A separate
  two-inverter clock chain for the tail fired after the input edges at slow (decision 1.16 ns,
  offset 2.07 ps); the tail is now driven by ref_clk itself.
- **Offset set by the input edges.** The detector's balance point moves about 0.4 ps per ps of
  difference between its two input edges; the last TSPC's q edge (about 100 ps against ref_clk's
  35 ps) would put the loop about 40 ps off. Fix: div_clk is driven by a copy of ft_refrx's
  output stage with a copy of ref_clk's load (ft_top).
- **Wire loads counted twice.** ft_top carried estimates for ref_clk's and early's routes that
  ft_refrx and ft_bbpd already hold. Fix: removed from ft_top.
- **No operating point at slow and fast.** ngspice's gmin and source stepping failed on the whole
  chip at ss/125 C and ff/-40 C (typ converged). Fix: 1 Gohm from every node to ground
  (`rshunt`) in the loop deck; the highest-impedance nodes (the level detector's 5 Mohm replica
  dividers) move by about 0.25%.
- **The ldo bench could not see ft_top's own kit cells.** signoff puts in a bench's netlist only
  the kit cells that the listed leaf cells use; ft_top's tie cells and P-window gates were
  missing. Fix: the kit's standard-cell netlist in the configuration's `[spice] include`.
- **1 Gohm shunts biased the LDO bench.** `rshunt=1e9` moved vdco by 5 mV (0.5%) and vref by
  2 mV at typ. The ldo bench uses 10 Gohm (within 0.5 mV); the loop deck keeps 1 Gohm, which it
  needs at slow, where its figures (phase, lock) do not rest on a few mV of vdco.
- **No shunt value served every corner.** In the ldo bench's whole-chip deck, 10 Gohm failed to
  converge at fast, 100 Gohm at slow, and 1 Gohm pulled vref 6% low at fast (LDO outputs at
  0.92 V). Fix: the bench tries 100, 10 and 3 Gohm in turn and prints the one used
  (rshunt_gohm). The loop deck's 1 Gohm leaves vclk at 0.992-0.995 V at every corner (loop
  bench), so it stays.
- **P window runt and short window (found, not fixed).** The P window is decoded from the ripple
  divider's 300 and 150 MHz stages with kit AND gates. In the loop bench's typ run each window
  pulse lasts 1.37 ns instead of the 1.67 ns quarter period, and a 0.23 ns runt follows at the
  next divider edge, because q3 rises before qb4 falls. The P step per pulse is therefore about
  18% short plus a small extra pulse of the same sign. Fix still to make: decode from a retimed
  or glitch-free pair of phases, and measure the step per pulse on transistors (p_step).
- **Check runs repeated the loop's own prefix.** The presets were confirmed by up to five separate
  check runs, each a copy of the closed loop's HOLD prefix, and the band by up to three band-edge
  runs: about half of the loop bench's CPU. Fix: one band-edge run that moves to the band nearest
  the target after its first cycles, then the loop deck stops its own transient twice in HOLD
  (ngspice's stop and resume) and sets the fine preset and the reference's phase step from what
  it measured so far.
- **Tail code ten above its trim at slow.** Taking the swing as proportional to the tail current
  gave code 31 at slow, where level control settles at 21: the swing at code 16 was read as 0.11 V
  while the oscillation still grew (0.29 V once grown, still code 31 by that rule), and level
  control then stepped the tail down during the closed loop: no lock in 45 cycles (loop bench,
  slow). Causes: the swing grows only with the current above about 1 mA, the start kick came before
  the tail current reached the pair (the oscillation died down for some ns and grew late at slow),
  and the band moves the swing by several percent. Fix: the swing model with that threshold, the
  kick 2 ns after dco_en, the swing read at the band nearest the target, and a check of the swing at
  the loop's first stop (more than 7% off: the tail is picked again and the loop run again).
- **A stop reported a failure that had not happened.** The loop deck's first stop logged
  "doAnalyses: Too many iterations without convergence": ngspice prints there the last message
  that the operating point's gmin stepping left behind (the waveforms match a run without the
  stop to interpolation). Fix: the runner counts a stop by its "simulation interrupted" line and
  passes exactly the stops that the deck sets; an "aborted" line still fails the run.
- **Printed values lost digits in the deck's own arithmetic.** `$&vector` expands to six
  significant digits: 1 ps at 400 ns for the reference's edges. Fix: `alter` takes the vector
  itself.
- **Wrapped phase paired the wrong divider edge.** The divider's phase at the last stop, wrapped
  to half a period, paired a divider edge more than half a period early with the next reference
  edge; the predicted start was off by one cycle's drift (1 ps at 3 LSB). Fix: the edge nearest
  the release edge by whole divider periods (found by the stand-in deck test).
- **The DCO drifts for some 50 ns after its start.** At typ, band 32, the frequency rises about
  10 MHz with a time constant near 12 ns after the oscillation builds up (hand runs: the same with
  the output buffer, level detector, detector or dividers removed). The loop bench's HOLD prefix
  (10 cycles) waits for it; a faster-settling DCO would shorten every loop run.
- **The last cycle's decision fell past the run's end.** With the reference stepped later, the
  falling edge on which the logic captures the last cycle's decision came after the run's end
  (loop bench, typ: the record could not be read). Fix: the run ends a whole period after the
  last reference edge.
- **The logic started three cycles late behind the new receiver.** With ft_refrx built from
  copies of the divided clock's cells, the reference's first edge from rest goes by, and the two
  0.75 ns reset pulses did not pass either (receiver alone and whole chip, all corners): the logic
  took its synchroniser's edges from the 150 MHz reference, entered HOLD three cycles late and the
  DCO started at cycle 3, so the band-edge run measured a tank that had not started (9.0 GHz of
  noise at fast, 4.06 GHz at slow) and chose band 0 or 63 (loop bench, slow and fast). Fix: three
  edges at 300 MHz before HOLD (the receiver passes all but the first, at every corner; 600 MHz
  it does not follow), HOLD_EDGE at 11 ns; the bench checks that the logic leaves RESET for HOLD
  on that edge and fails otherwise.
- **No operating point at typ with 1 Gohm shunts.** With ft_retime and the receiver's copies in,
  gmin and source stepping failed at typ (the bandgap's bipolar received NaN); 10 Gohm converged
  there, 3 Gohm did not, and 1 Gohm still converges at slow and fast (hand runs of the deck's
  operating point). Fix: the loop bench tries 1, 10 and 3 Gohm in turn, as the ldo bench does,
  and prints the one used; a failed attempt costs its operating point only.
- **The tail's swing model was the old DAC's.** ft_dco's tail DAC became two segments (1.2 mA +
  0.1 mA a code, then 2.8 mA + 0.233 mA a code); the bench still mapped codes as 0.5 mA + 0.1125
  mA a code. Fix: tail_current follows the DAC.
- **The swing moved with the band, and a 7% check sent every corner round again.** At slow,
  code 15 gave 0.386 V at band 32 (4.60 GHz) and code 18 0.590 V at band 43 (4.80 GHz): about
  f^5.5 across the bands at a fixed tail, more than the current's share; at typ the swing rose from
  0.533 V at the first stop to 0.547-0.556 V at the third (band 33-34), past 7%. Slow ran three
  times and failed; typ ran twice (loop bench, first one-run form). Fix: the first stop scales the
  swing to 4.8 GHz by f^5.5 before it judges the tail, and the third stop's tolerance is level
  control's own: 3% (its window less the comparator's offset) plus one tail step's change of
  swing at that code, so that level control steps once at most, inside HOLD.
- **The closed loop on transistors became 1.5 times dearer a time step.** ft_retime, the
  receiver's copies and the two-segment tail DAC took the chip from 434 to 622 transistors; the
  first 24 ns of the deck took 167 CPU-s against the earlier chip's 111 on the same loaded
  machine, and the bench as it stood (a band-edge run and 55 cycles of loop run, 435 ns) came to
  about 50 CPU-minutes a corner there. Fix (in part): one run a corner (the band-edge run folded
  into the loop run's first stops), SETTLE 24 cycles instead of 28 with the hand-over averaging
  its last 8 cycles (TRACK at cycle 30, 40 cycles of closed loop instead of 45), 10 Gohm shunts
  tried first (1 Gohm's failed operating point cost every typ run a minute). Still over the
  bench's budget (datasheet).
- **The second stop read the band's switches still moving.** At fast the first stop moved the
  band eight down (32 to 24, three bits), and 1.5 ns later the DCO ran at 5.317 GHz, 490 MHz
  above the band's settled frequency: the second stop read that as a band step out of range,
  went to band 0, fine 0, and the run went round three times (loop bench, fast). Measured a
  cycle later it still ran 180 MHz above (5.002 GHz): the bank's off nodes settle with about 8 ns,
  and eight bands take some 40 ns to come within a band. Fix: a band more than two steps away
  ends the run at the first stop, and the next run starts at that band (the band settles with the
  rest of the chip before the DCO starts); the second stop measures a cycle after a move of one
  or two bands.
- **At fast the swing hardly follows the tail.** 0.676 V at 2.8 mA and 0.618 V at 2.5 mA (band
  32), so the swing model (current above I_ON) put code 12 within 9% and the swing then grew some
  6% between the first and third stops: 15% high there, a third run at code 10 passed at +6%
  (loop bench, fast: all three runs that RETRIES allowed). Fix, in part: four runs at most; a
  swing model with the fast corner's saturation is still to make.
- **A tail step across the DAC's segments moved the DCO 3.7 MHz before the release (open at
  slow).** At slow the swing at code 15 read 5.8% low at the third stop, inside the tolerance of
  one step, and level control stepped 15 to 16 at cycle 8: the step across the segments moves
  every branch (bits 0-3 off, the upper base on), the frequency fell 3.7 MHz at the fourth stop
  and rose again through the closed loop, so the release code (fine 91, 14 codes up for the
  measured fall) left the divider 13.4 ps late instead of 20 and the bench failed its start
  check (loop bench, slow, final run). Its table shows worse: the DCO kept rising some 3.5 MHz
  above what the codes asked, the integrator (high gear, then 0.19 LSB a cycle) did not follow,
  and the phase ran off 5 ps a cycle to -196 ps at cycle 40: no lock. Fix in the bench: no step across the joint within
  the swing's tolerance (the run goes round again instead). Not rerun for lack of time. The
  DCO's tail filter (0.6 us) recovering from a joint step is the DCO's to look at.
- **SETTLE of 18 cycles was too short at slow.** The slow corner's run overshot to -6.9 ps and
  was still recovering in medium gear when TRACK began at cycle 24; with the proportional term
  holding the frequency through SETTLE, the integrator's average stood 1.5 LSB high, and the low
  gear slewed the phase 0.5 ps a cycle to -4.8 ps by cycle 34 (loop bench, slow; the P unit's
  0.05 ps a cycle can't hold that). The same run started 2 LSB off in frequency, beyond the
  +-1 LSB the timers had been chosen for. Fix: SETTLE 24 cycles, chosen with the loop model over
  +-2.5 LSB at the release.
- **A coarser time step was tried and not taken.** At 35 steps a DCO cycle the typ run took 25%
  fewer time points but only about 10% less CPU (more Newton iterations a step), and its presets
  came out a band apart (the trapezoidal rule's frequency shift differs by 6.6 MHz): overshoot
  -4.4 ps against -6.8 ps at 50 steps, so settling 5 cycles against 13 (the overshoot on either
  side of the 5 ps bound), hold 1.24 against 1.20 ps, power 10.49 against 10.38 mW (loop bench,
  typ, 33 cycles of each). Not a clean comparison for so small a gain: 50 steps kept.
- **The last cycle's capture fell past the run's end again.** With the reference stepped 2.5 ns
  later, ft_refrx's falling edge, which comes up to 1.5 ns after the reference's, fell after a run
  that ended 1.05 periods after the last edge (loop bench, typ). Fix: the run ends 1.4 periods
  after it.
- **The model started from a phase the loop never saw.** At typ the transistor run's phase fell
  2 ps over cycle 0 at a code on which the DCO ran on frequency: the receiver's delay recovering
  from the bench's reference step (2.9 ns at typ, 0.3 ps of such a fall at slow with a 0.8 ns
  step). The model from phase_s[0] peaked 35% below the run. Fix: the model starts from the
  phase at edge 1 less the DCO's own gain over cycle 0 (fitted frequency, release code): peak
  within 1% at typ and slow (loop bench records).
- **The model's fine LSB and P step were not the run's.** The record carried the bench's nominal
  250 kHz (the run's own fit: 227 kHz at slow, 241-261 kHz at typ) and a P step of one LSB over
  an eighth of a period (ft_retime's window is a quarter). Fix: agree.py fits the LSB with the
  code's delay and frequency from the phase increments before TRACK, and the P step from TRACK's
  (0.05 ps at slow, 0.04-0.09 ps at typ; with requests of one sign only the frequency is the one
  fitted before).
- **One decision at the balance point parted model and transistors (open).** In the typ run the
  phase crossed zero at -0.42 ps on cycle 6, 0.17 ps above the detector's balance point
  (-0.59 ps); the model, 0.32 ps ahead there, fell below it, decided the other way and
  overshot to -5.46 ps against the run's -6.79 ps: back within 5 ps after 9 cycles against 13
  (settle 31% apart, peak 19.6%). The model's plant fits the run's phase increments within
  0.1-0.35 ps a cycle, alternating in sign edge by edge (the receiver's two TSPC copies take
  alternate reference edges), and those residuals add up to the 0.32 ps by cycle 6 (loop bench,
  typ, final run). Not mended: the model has no alternate-edge term.
- **The DCO runs off the frequency measured in HOLD once the loop is closed.** The frequency
  that the phase increments give at the release code differs from the one stop D measured in
  HOLD (with the nominal LSB) by 0.5 LSB at typ and 2 LSB at slow (loop bench records), more than
  the preset arithmetic explains; the code drivers' switching on vdco in the closed loop is one
  candidate, not yet checked. The model takes the run's own.


## Retimed divider and matched detector inputs

- **No flop on c2 can resample the ripple with 30% of its period each side.** The first TSPC
  stage's q1 edges come 0.10-0.26 ns after c2 over the corners and both edges (div bench chain,
  hand runs), a spread of 0.16 ns, and any flop adds its own delay; 30% setup and hold leave
  0.4 x 417 ps = 167 ps for all of it. Fix: no 2.4 GHz resampling flop. div_clk is q1's rising
  edge (a flop on c2) let through a set stack by a select resampled at the q1 rate, where the
  window is 333 ps and the select only has to settle while q1 is low.
- **Kit AND gates at 1.0 V** took about 100 ps and the select's setup fell below 30% at slow.
  Fix: the AND folded into the TSPC flops' first stage; the select reads the second stage's
  dynamic node z2, one inverter before q2.
- **Select taken three inverters after q1 fell** settled only after q1 had risen again at slow,
  so M, not q1, timed the set. Fix: one inverter (cks), sized between the select's setup and its
  settling before q1 rises.
- **Select held high through reset.** Under div_rst q1 is static, so the select's clock never
  moved and its stage 1 kept its power-up value. Fix: reset holds y high and m low directly.
- **P window 3-4% wide.** A TSPC flop's q falls one stage later than it rises. Fix: the window's
  buffer is skewed the other way; at the P-unit gate's output the window is a quarter period
  within 1.5% (div bench, typ, slow and fast).
- **ft_c2c restarting with the dividers.** Reset with div_rst, the CML /2 held the converter's
  input at a rail; released, its AC-coupled self-bias took nanoseconds to recentre, c2's first
  pulses were short and the first TSPC stage took the first one or not as vclk moved by 10 mV.
  Fix: div_rst holds the TSPC stages and the retimer only; the CML /2 and ft_c2c keep running.
- **Reference converter's self-bias at 150 MHz.** With ft_c2c's 20 kohm feedback (corner near
  100 MHz) the inverter's input drifted back to its trip point between the reference's edges,
  and the copy's delay moved 2.4 times as much with vclk as the divider's converter. Fix: the
  feedback's length is a parameter, 200 kohm in the reference's copies.
- **Static copy of the TSPC stage.** A NAND-like copy of the first stage's rising path (a stack
  and a weak pull-up) moved 0.24 ps/mV more with vclk than the TSPC stage at slow. Fix: true
  copies of the stage, two of them (A toggles, B takes A's q) so that one rises on every
  reference edge.
- **Stacks on the wrong edge.** With a stack per copy gated only by the reference, the copy
  whose q was still high fired at the next reference edge, so ref_clk followed the converter,
  not the TSPC copy. Fix: selects, as the retimer's M, open while the reference is low.
- **Dummies on c2 stopped the divider at 6.2 GHz (slow).** One converter driving both copies
  needed 10 fF of dummy gates on c2 to match; c2's slower edge left the first TSPC stage's q1 a
  95 ps low phase and the second stage stopped. Without the dummies the detector's inputs moved
  0.10-0.14 ps/mV apart. Fix: each copy has its own converter, so c2 carries only small dummies.
- **Half-swing reference drive.** A capacitive divider to +-0.25 V at the converters' input made
  the copies 0.06-0.10 ps/mV more sensitive to vclk than the divider. Fix: the full +-0.48 V
  (the CML /2's differential swing), rn at 0.7 vclk so that rp's peaks stay below vdd.
- **No operating point** for the clock-path deck with two idle converters at their trip points.
  Fix: 10 Gohm from every node to ground in that deck (bbpd bench).
- **Receiver's sign.** The old bbpd bench printed the receiver's delay change with vclk as a
  magnitude (0.145 ps/mV at typ); its delay falls as vclk rises. The benches now print every
  sensitivity with its sign.

## Loop model's block runs (model bench) on the retimed divider

- **P unit of a whole fine LSB.** With ft_retime's whole quarter-period window, one fine unit a
  side gave the low gear about 5.7 MHz of bandwidth at typ (model), above the 2-5 MHz row. Fix:
  one unit on one side for each of pp and pn (half the capacitance step); the P step per pulse
  is now -0.044 ps (pp) and +0.032 ps (pn) at typ (model bench, transistors).
- **P-step requests placed after the first divider edge.** The retimed divider's first edge
  comes about 7.7 ns after the release (ft_c2c and the first TSPC stage start with the tank), so
  the two requests ran into the deck's vclk step. Fix: the requests surround the first two P
  windows (pwin runs from about 3 ns), and both decks step vclk between the first two divider
  edges, which gives the retimed edge's delay per volt from the run without requests.
- **The receiver's delay drifts after the reference starts.** Its converters' AC-coupled
  self-bias settles over tens of ns: from the second to the fifth reference edge the delay grew
  8.6 ps at typ, so a sweep placed with one edge's delay missed its skews by up to 7.5 ps and
  early never changed. Fix: the calibration run has the sweep's history (as many edges, the same
  start) and each sweep edge is placed with its own edge's delay.
- **Sweep too narrow and decision times only where early moved.** The detector's balance point
  at its ports with ft_retime's and ft_refrx's drivers lies near +3 ps at typ, and the sweep's
  edges land about 1 ps later than the calibration predicts (the divided clock running beside
  the receiver); +-0.5 and +-1.5 ps never bracketed it, and the decision time was read only in
  the 2 of 4 cycles where early changed. Fix: skews of +-1 and +-3 ps, and the decision time
  read every cycle where the StrongARM's outputs part by half of vclk.
- **Decks timed at typ.** The P windows open 2.3 ns (fast) to 6.0 ns (slow) into the P-step run
  and the divider's first edges come 6.9 to 10.2 ns in; the receiver's delay is 0.61 ns at slow.
  A window threshold, a run length and a vclk step placed from typ's timing left fast without a
  usable first window and with its second divider edge 2.4 ns after the step, and slow's last
  ref_clk edge past the calibration run's end. Fix: the first window after 2 ns, the P runs
  20.5 ns long, the vclk step at 10.6 ns (after every corner's first edge and 2.5 ns before its
  second), 1.2 ns after the last reference edge.
- **Release bisection off centre.** div_rst's node crosses vdd/2 25 ps after its source's ramp
  (the logic level through 1 kohm into the TSPC resets), so each bisection run landed 25 ps past
  the bracket's middle. Fix: the lag measured in the first run is taken off the next releases.
- **MIM capacitor noise in the held-node noise runs.** Holding every node of a snapshot also
  held cap_cmim's inner node behind its 55 mohm series resistor: its thermal noise between two
  ideal sources (3e-19 A^2/Hz) made the converter's pair stage 10 ps of jitter. Fix: the kit
  model subcircuits' inner nodes are left free.
- **Two operating points of the whole chip.** An AC run for LDO A's output impedance after the
  PSRR run repeated the whole chip's operating point (40 s). Fix: the ripple at f_ref is measured
  in the drivers' run with LDO A itself supplying vdco.
- **Planted P-window fault inside the bandwidth row at typ.** With the window buffer fed from q3
  the gates open twice a request and the P step per request grows about 2.5 times, but the low
  gear's bandwidth (consistent detector gain) moves only from 2.75 to 4.64 MHz at typ, and to
  5.18 MHz at fast (model bench, hand runs on a patched copy): caught at one corner, by a few
  percent. Fed from M (the select) or from the reset's complement, the model bench's P-step run
  found no usable window and stopped. Fix: the fault is now the window flop's complement output
  (wq for w), a polarity slip: 6.20 MHz at typ and 8.64 MHz at fast (model bench, signoff sim on
  a patched copy).
- **Lock time with the half-LSB P unit and the measured release.** The model's lock sweep
  failed at typ: the first divider edge lands 0.57-0.98 ns after the reference edge (release
  runs), beyond what 130 cycles of high gear ring out, and in TRACK the half-size P step holds
  only about 0.1 LSB of frequency error, so a 32-cycle spell of medium gear left several LSB and
  the loop relaxed between spells (+-70 ps, never locked: 5 of 144 starts; 28 over 4 us). Fix:
  register reset values T_ACQ 160, T_WALK 128, RUN8 3 (a spell after 24 equal decisions, long
  enough to settle): worst 3.05 us at typ (model).
  Still open at slow and fast (model, 6.0 and 6.9 us): STEP_CAL's band trial steps the band by
  one code from the preset, and the binary bank's step there is uneven (34 LSB at fast's band 23
  across a carry, 74 at slow's band 42) against the nominal 69, so the trial leaves 150-360 ps
  of phase for the medium spells in TRACK; register retunes (nominal step, medium gain, settling
  times) brought the worst to 4.7 us at both but broke the logic's directed and agreement tests
  and were not taken.
  Two causes in the logic, one at each corner (lock sweep on the block runs' parameters of
  each corner): at fast the band trial crossed the carry from 23 to 24, where the bank's step is
  34 LSB, so with the nominal 69 loaded the medium gear had 35 LSB to slew in the trial (0.19 LSB
  a cycle) and TRACK began 330 ps off; at slow the first divider edge lands 0.70-1.12 ns late,
  high gear's integral ramps through the pull-in of that phase (38 LSB for the worst start), and
  that excess rang on through ACQUIRE and SETTLE (+-530 ps, 320 ps at STEP_CAL). The release
  itself can't be moved by the logic: it falls on a reference edge plus the clock to output, and
  the divider takes some 6.2 ns to its first edge. Fix: the band trial flips the band's lowest bit
  only (23 to 22 at fast: 64.4 LSB; 74.5 at typ and 74.1 at slow, hand runs of the dco decks), and
  the model bench's band step is that bit's; after a release, the end of high gear's first run of
  equal decisions (the phase has crossed) puts the integrator back where high gear started, so only
  the preset's frequency error is left, taken from a phase near zero. Worst lock 3.91 us at slow,
  3.05 at typ and fast (model bench, signoff sim at each corner); over four more noise seeds the
  worst is 3.91 at slow and 3.05 at fast (hand sweeps on the same parameters). The slow figure is
  one window late: the low gear's wander at slow's P step puts 49 of 64 decisions one way in
  TRACK's second window, past the balance of 30, with the phase within 4 ps.
- **The whole chip's PSRR operating point failed unseen at slow.** From ngspice's zero start with
  100 Gohm shunts, gmin stepping ran about 3.3 CPU-minutes at slow and failed; the bench went on
  with 10 Gohm, and the failed attempt's CPU was missing from the bench's printed figure (8.3
  CPU-minutes in all against 4.6 printed, signoff sim). Fix: ft_bias's own operating point seeds
  the deck, gmin stepping is left out (source stepping found the point at every corner, in 9-15
  CPU-s), and a failed run's CPU is counted. At fast, where gmin stepping had converged, source
  stepping lands on other static states of the divider's, retimer's and detector's flops: LDO B's
  PSRR moves 0.3-0.8% at 10-100 MHz, and dj_supply there from 0.87 to 0.93 ps (its worst
  frequency, 2.4 MHz, moves that much with a 0.07 dB change of the PSRR).
- **A pause on time moved the P step.** The P-step run without requests now ends where the
  requests' run ends, which needs a pause where its first window opens. `stop when time > 2n`
  adds a breakpoint at 2 ns that the deck with requests lacked: at fast, whose first request
  starts at 1.1 ns, the pp step moved 8% and its noise grew four times (hand runs). A pause at a
  run's first point also changes its first steps. Fix: the pauses are on pwin alone, and the deck
  with requests pauses where the other first does (at their first point when pwin starts high,
  as under the planted P-window fault): the P steps came out the same to six digits. The divider
  edges' threshold, half of vclk's median over the run, moved with the run's length; it is half
  of vclk after the step (tdiv within 0.01%).
- **Coarser steps in the DCO's decks save nothing.** At 25 steps a DCO cycle the ISF runs took
  46% fewer points and the same CPU (more Newton iterations a step), and the P-step pair gave a
  pn step 56% larger with thirty times the noise (hand runs, typ). The detector's sweep at 8 and
  20 ps instead of 4 moved its skews by up to 1 ps and its balance point from 1.33 to 2.87 ps at
  8 ps: at typ one skew lies 0.04 ps from the fitted balance point, so the bracket's middle jumps
  by a skew with any numerical change. The 50 steps a cycle and the sweep's 4 ps stay.

## Loop bench in two runs (in-lock run on transistors, settling run with behavioural DCO)

- **The whole chip through a settling is too long for CI.** With ft_retime and the receiver's
  copies the one-run form took 38 CPU-minutes at typ on this machine under load (64 CPU-s per
  10 ns), past the bench's 40 minutes on CI's slower machine. Fix: the specification's two runs:
  twelve closed-loop cycles on transistors from the presets (the last ten in TRACK), and the
  settling run with behavioural DCO and dividers fitted to it.
- **No release from HOLD into TRACK.** The RTL has none, so the in-lock run needs a build of its
  own: the near-lock gains with the shortest timers (T_ACQ 1, T_SET 1), HOLD releasing into one
  cycle each of high and medium gear. Released at the divider's balance point, the high gear's
  10-LSB move left TRACK starting at -5.5 ps with every decision of one sign (in-lock run, typ,
  first cut). Fix: released 5 ps late, so that the two cycles' moves bring TRACK's start near
  the balance point.
- **Settling deck crawled.** The phase integrator (a B-source current into 1 pF with 1e15 ohm to
  ground) sat at 1e14 V in the operating point (the logic's codes are 0 before its reset), and
  80 ns took 10 CPU-minutes. Fix: .ic on the integrator, its current gated by dco_en, the code
  part of the frequency in MHz.
- **The settling run's detector balance 5 ps off.** The behavioural set node with a 15 ps tanh
  edge gave div_clk a 32 ps 20-80% edge through the retimer's driver, against 46.5 ps on
  transistors (ref_clk 45 ps both); the loop settled about +5.3 ps (settling run, typ, first
  cut), as the detector's 0.4 ps a ps of edge difference says. Fix: the edge constant fitted by
  the deck's own stops in HOLD (secant, three steps) to the in-lock run's 20-80% time, checked
  within 1.5 ps before the release.
- **P step from the phase record.** The in-lock run's requests kept one sign, so the P step and
  the frequency error were one column of the fit: it came out +0.34 ps for pp (the wrong sign);
  and the phase steps alternate by about 0.2 ps edge to edge (the receiver's two copies), more
  than the 0.09 ps step. Fix: the P step measured on the tank (its period inside the window
  against right after it, less the same difference in cycles without a request, which the
  window's place in the cycle gives by itself: 430 kHz at typ).
- **A gear change counted as a wrong correction.** The sign check first counted the fine code's
  move from high to medium gear (the proportional term swapped: -7 LSB after early = 0). Fix:
  moves are counted within one gear, or from HOLD.
- **The settling run's DCO at HOLD's frequency.** With the DCO at stop D's tank count
  (-49 kHz at typ) the settling run's overshoot was 0.87 ps against the model's 1.17 (peak 34%
  apart); the closed loop saw +84 kHz at the same code (the fit's constant), as the failure
  above on the one-run form found (0.5-2 LSB). Fix: the behavioural DCO at the closed loop's
  frequency (peak 16% apart, settling run and model, typ, old ft_dco).
- **A logic library that did not load passed.** d_cosim reported that it could not load the
  Verilator build in a message line and the run went on with the logic's outputs at 0: nothing
  failed until the measurements found no divider edges. Fix: the runner fails on "failed to load".
- **Time step.** The trapezoidal rule at T/30 in place of T/50 cut the in-lock run from 71 to
  59 CPU-s per 10 ns (typ, under load), with hold 1.52 against 1.60 ps pp and the same power
  (10.43 mW) and count (old ft_dco, releases 5 and 0 ps apart).
- **No operating point at slow with KLU.** With the level detector's 40 kohm bias (merged from
  the dco work) the whole chip's operating point failed at slow with KLU at every shunt (10, 1
  and 3 Gohm: dynamic and true gmin stepping and source stepping all failed), after 5.6
  CPU-minutes of tries (loop bench, slow). ngspice's default solver converged at 10 Gohm with
  dynamic gmin stepping (hand run of the same deck). Fix: the default solver is the second
  attempt, and a retry starts from the attempt that worked.
- **The in-lock run's start phase.** Stop D's arithmetic put the divider 2.65 ps late at typ and
  6.51 ps at fast against the 5 ps asked (loop bench), outside the settling run's 1.5 ps
  tolerance that the first cut applied to it. The in-lock run needs only to start near lock.
  Fix: 4 ps about its release phase, and the start printed (in_lock_start_phase_ps).
- **Retries at slow and fast.** From band 32, fine 128, tail 13 the fast corner took two retries
  (band 25 and then the swing 12% high at band 23) and the slow one one (the swing scaled to
  4.8 GHz 13% low at band 43): 26.5 CPU-minutes at fast under load. Fix: each corner's first
  codes (band, fine, tail) from its runs: typ 34/104/13, slow 43/118/16, fast 23/86/10; the
  stops and retries stay for a corner that moves.
- **No agreement with the half-size P unit.** The agreement's P-step fit over the settling run's
  TRACK cycles gave -0.112 ps (the wrong sign) at typ: the half-size unit's step, 0.018 ps on the
  in-lock run's tank, lies far below the receiver's 0.2 ps edge-to-edge alternation, which the
  settling run keeps (its receiver is on transistors). The rows agree_settle and agree_peak gave
  no value (loop bench, typ). Fix: the agreement takes the P step that the record's plant states
  (the behavioural unit's, measured on the tank) where it has one: settle 0%, peak 5.9% apart
  (the same typ run's loop.json, evaluated again).
- **The in-lock fit at slow.** The fit of the phase steps to the code's moves left 0.31 ps rms at
  slow, past its 0.3 ps bound, and the bench stopped (loop bench, slow): the receiver's two copies
  alternate by a few tenths of a ps edge to edge, more at slow. Fix: a term of its own,
  r (-1)^k, in the fit (fit_alt_ps).
- **Open: the in-lock run at slow drifts.** At slow (band 43, tail 16, just past the tail DAC's
  segment joint) the closed loop saw the DCO 740 kHz (2.8 LSB) fast at the release's code where
  stop D's tank count in HOLD said 96 kHz; with one cycle each of high and medium gear the
  integrator kept the preset, and TRACK's P unit (0.02-0.04 ps a request) and 1/128 LSB a cycle
  could not hold it: -1.2 ps a cycle, hold 11.4 ps pp, and the settling run fitted to it took 38
  cycles (bench code by hand on the slow bench run's in-lock table). Not mended: the release's
  code would have to carry the closed loop's offset from HOLD, or the lock build a SETTLE long
  enough for its average (more cycles on transistors).
  Cause found: level control stepped the tail 16 -> 17 in HOLD at cycle 8, and the DCO kept moving
  for a cycle after it (its rail and swing settling): at the same fine code the divider's period
  said 4.7989 GHz over cycle 8-9 and 4.8003 GHz over cycle 9-10, and stop D counted the first
  (slow run's table, divider periods). Fast met the same in TRACK (tail 10 -> 9 at cycle 20, a
  1.1 ps move in the hold). Fix: each corner's first tail is the one level control settles on
  (slow 17, fast 9), so that no step falls in the stops' cycles or the hold.
- **No operating point at slow with the new start tail.** At tail 17 every attempt failed (KLU and
  the default solver at 10 Gohm, KLU at 1 Gohm; ngspice's temperature limiter met NaN on the way):
  at slow the whole chip's operating point is on the edge of what stepping finds, and a digital
  input's value tips it. Hand runs of the same deck's operating point: with ft_bias's internal
  nodes given as .nodeset it converged in 19-40 CPU-s, by gmin stepping or ngspice's transient
  operating point; without, never. Fix: ft_bias alone runs first (0.5 s) and its node voltages
  seed the whole chip's operating point (ftpll/opseed.py).
- **The in-lock run's CPU.** 16-20 CPU-minutes a corner under load with ten HOLD cycles and four
  stops (loop bench, typ and fast), against the half of the bench's 40 minutes that CI's slower
  machine leaves. Cut: the band never moves inside a run (a band move ends the run at the first
  stop, as a far one did), so stop B no longer waits for the band bank to settle and stop C goes.
- **Released too early, counted over part of a cycle.** With the release at cycle 7 and the last
  count over cycle 5-6, the in-lock run started at -0.98 ps against 5 +- 4 (loop bench, typ): the
  DCO's start-up still moved it (4.3 MHz between cycles 1-2 and 2-3 at one code, about 0.5 MHz
  after cycle 4), and the stops counted 25 tank cycles, 5.2 of the 6.67 ns, while the code drivers
  and dividers pull the tank within each reference cycle (4.8011 GHz by the count, 4.8021 GHz by
  the divider's period at the same code). Fix: the counts run over one divider period (32 tank
  cycles from 1.2 ns after the edge), stop B's over cycle 4-5 and D's over cycle 7-8, a cycle
  after B's code: release at cycle 9. With B over 3-4 and D over 6-7 (release at 8) the slow
  corner released 2.4 LSB off, the supply current still rising into cycle 6-7, and held 10.9 ps
  pp (loop bench, slow).
- **The release's phase one copy off.** With the release at cycle 9, stop D's arithmetic from
  ref_clk's edge at cycle 8 left the in-lock run starting at -0.64 ps (typ) and -0.50 ps (slow)
  against 5 +- 4 (loop bench): ref_clk's edges alternate between the receiver's two copies (2.8
  and 3.4 ps pp in those runs), and cycle 8's came through the other copy than the release
  edge's. Fix: the arithmetic from cycle 7's edge, two periods before the release.
- **The P step below the tank's resolution.** With the receiver's copies matched, one in-lock
  run at typ measured the half-LSB P unit's step on the tank at -58 kHz (+0.020 ps: the wrong
  sign; 52-103 kHz in earlier runs), and the settling run and the agreement took it: no agreement
  (loop bench, typ). The count over the 1.4 ns window resolves some tens of kHz, the order of the
  step itself. Fix: where the tank's step has the wrong sign, the unit's design step (half a fine
  LSB over the measured window, 111 kHz at typ; the model bench's P-step run gives 126 kHz) is
  taken, and the bench prints which (in_lock_p_step_measured).
- **The agreement's code delay outside the cycle.** The settling run's phase increments carry the
  receiver's alternate-edge term (2.8 ps pp at typ in one run), and agree.py's timing fit, which
  had no term for it, put the code's delay at 1.43 cycles: no agreement (loop bench, typ). Fix:
  a term r (-1)^k in that fit, as the in-lock fit has.

## Crossings

Each block bench once at the crossings (cold: ss, -40 C, 1.14 V, vreg 0.95 V; hot: ff, 125 C,
1.14 V, vreg 0.95 V; ss and ff against the other end's passives), `make crossings`.

- **Reference receiver stuck high at cold.** ft_refrx's set node was released through two 1 um
  PMOS in series; at ss, -40 C, 0.95 V they lost to the 0.3/0.5 um keeper NMOS: the node rose
  to about 0.4 V in the reference's low phase, ref_clk stayed high and the bbpd bench found no
  ref_clk edge. Fix: the lower PMOS 3 um, so that the pair pulls up nearly as the retimer's
  single 1 um device does; the upper one stays 1 um, so the set node carries the retimer's
  capacitance.
- **CML divider settled symmetric at hot and at ss with fast passives (open).** At ff, 125 C,
  0.95 V and at ss, 125 C, 0.95 V with the fast resistors the /2 ring did not divide 4.8 GHz (div
  bench: no div_clk edge; 6.2 GHz still divided, and so did 4.8 GHz with 35 uA of bias in place
  of 50): in the hold half period the 4 um latch pair's gain fell below one (less gm/I at
  125 C, less load resistance). 6 um latch pairs divided 3.5-7 GHz there (hand runs), but at
  slow q1's low phase lost 12 ps and 6.2 GHz no longer divided (div bench); 5 um failed at
  4.2 GHz at ss with fast passives. Reverted to 4 um; a bias that holds gm*R over the passives
  and temperature (current set against a replica of the load) is the likely fix.
- **First TSPC stage at cold (open).** At ss, -40 C, 0.95 V the first stage divides c2 at
  2.5 GHz (5.0 GHz at the tank) but not at 2.7 GHz: y's discharge and z's rise do not finish in
  c2's high phase, z stops near 0.7 V and the stage takes every second or third edge (6.2 GHz:
  no division by 32). Wider stage-1 PMOS (3 and 4 um), a 4 um stage-2 stack and a 4 um stage-3
  PMOS did not move it (hand runs). At slow, 6.2 GHz divides with little to spare: q1's low
  phase is about 210 ps, and about 10 ps less stopped the second stage (hand runs).
- **Detector slow at cold (open).** At ss, -40 C, 0.95 V the StrongARM decides in 2.03 ns for
  1 ps (0.98 ns at slow); the logic reads it on ref_clk's falling edge, 3.33 ns after it rises.
- **No operating point for the whole chip at cold (open).** The ldo bench's ft_top deck at ss,
  -40 C, 1.14 V: gmin and source stepping fail and the transient operating point fails at each
  of the three shunts (about 15 CPU-minutes each), naming ft_bias's npn Q1; ft_bias alone
  converges (vref 0.5034 V at code 4). signoff sim stopped the bench at its 20 minutes.
- **A false operating point at fast, and none at slow, in the ldo bench.** With ft_retime and the
  receiver's copies in, the whole chip's operating point with 100 Gohm shunts came out at fast
  with vref 0.467 V against ft_bias's own 0.499 V (LDO outputs 0.915 V: row ldo_out missed), while
  10 Gohm gave 0.499 V; at slow neither 100 nor 10 Gohm converged with the reference input at
  mid-supply, and the attempts ran the bench past its minutes (whole signoff run and hand runs of
  its deck). Fix: the reference input held low (the receiver is AC-coupled, so its bias does not
  move; 100 Gohm then converges at slow in 34 CPU-s), and a shunt's operating point is taken only
  when the whole chip's vref agrees with ft_bias alone within 1% (vref drives only gates).
- **The ldo bench's AC run found no operating point at slow.** The whole chip's operating point at
  the corner's vdd converged (LDO A 1.0001 V, vref 0.5000 V), but the AC analysis that followed,
  at vdd minus 60 mV, computes its own operating point from a cold start: at 1.08 V, ss, 125 C
  gmin and source stepping failed there and the transient start ran on with the oscillator
  enabled (hand runs of the bench's deck: op alone at 1.14 V converges in 34 CPU-s, op alone at
  1.08 V fails). The state exists: stepping the supply down from 1.14 V in a DC sweep reaches
  1.08 V smoothly (vref 0.4975 V, LDO A 0.9919 V, B 0.9911 V) and on to 1.04 V. Not a second
  state of the circuit but the solver's cold start. Fix: the bench's DC run sweeps the supply
  from vdd to vdd minus 60 mV, writes every node's voltage at the last point, and the AC deck
  starts its operating point from them (.nodeset, a bench aid only); the bench fails unless the
  AC run's vdco, vclk and vref are the sweep's within 1 mV, and still takes a shunt only when
  the whole chip's vref agrees with ft_bias alone.
- **The false operating point at fast explained.** Run alone with 100 Gohm shunts at fast, the
  whole chip's operating point fails gmin and source stepping and ngspice's transient start
  "finishes" with vref 0.4673 V while R3's top (node r) is at 0.4917 V and each LDO's filtered
  vref at 0.4562 V: a DC current through rhigh resistors that carry none, so the chain of vref
  filters (324 kohm with ft_bias's 1.35 pF, then each LDO's 300 kohm and 5 pF) was still charging
  when the transient start stopped. Not a second state of the circuit. In the bench's DC sweep at
  fast the first point converged by source stepping with no transient start (vref 0.4993 V,
  ldo bench, signoff sim), and the bench still refuses a vref that disagrees with ft_bias alone.
- **The planted P-window fault not counted as caught.** On the patched copy (window buffer on the
  window flop's complement) bandwidth left its row at typ (6.19 MHz) and fast (8.64 MHz), but at
  slow the model bench stopped: the complement window is high from the release, so the first
  window opening after 2 ns came at 7.68 ns, and the P-step run's fixed 20.5 ns could not hold
  both requests; a row with a corner that gives no value is an error, not a failure, so the fault
  was not caught (whole signoff run of 7d071b8). Fix: the P-step run's length follows from the
  reference period, so that any window phase within one period fits (a window's phase to the
  divider is the retimer's, not the bench's).

## Reference receiver's alternate edges

- **ref_clk's periods alternated.** The edges that came through copy B were late against copy
  A's: in the loop bench's in-lock and settling runs successive ref_clk periods differed by about
  +-3.5 ps at slow, +-2.1 ps at fast and +-0.3 ps at typ, a pattern at half the reference rate on
  the detector's input, which the hold and settling rows carried (slow: the settled phase
  alternated 3.0/6.6 ps). The receiver edge bench (benches/refrx.py, schematic, ideal vclk) gave
  a period difference of 5.6 ps at typ, 7.4 at slow and 4.0 at fast. Cause: the set node's
  lower pull-up, made 3 um on rb to beat the keeper at cold, loaded B's converter with 2 um more
  PMOS gate than A's: rb rose about 2 ps later than ra at typ, and its slower slope lengthened B's
  clock-to-q. Fix: one 1 um pull-up gated by ra, as the retimer's single device, and a 1 um dummy
  gate on rb, so that ra, rb and c2 carry equal loads.
- **The toggle copy rose later than the D-flop copy.** With the converters' loads equal, B's
  edges still came early (period difference -0.45 ps at typ, -0.85 ps at slow, same bench): A was
  a toggle, whose z drives its own first stage; as z fell, the first stage's PMOS drain rose from
  a low floating level and its Miller charge slowed z, while B's z carries the same gates as
  dummies with their drains at the rails (A's clock-to-q 0.2-0.4 ps longer). Fix: A is the same
  D-flop cell as B, taking its own qb; B's qb and its buffered q carry dummies of the first-stage
  gates that A's qb and qad drive. Giving each copy's z the toggle's Miller charge instead, by
  the same two devices as an inverter with its output open, added 5-7 ps of clock-to-q (typ,
  slow), far more than the toggle's own 0.2-0.4 ps: the dummies stay.

## DCO core's layout

- **A driver's substrate tie sat in its neighbour's N-well.** The fine bank's drivers, stacked at
  the right edge one to a line, were 4.5 um apart, and the P unit's buffer 3.9 um above the one
  below: its tie lay in that cell's N-well (NW.c, NW.f, pSD rules), and the extraction joined vdco
  to vss through it (LVS). Fix: cells at least 4.6 um apart (a cell and the next one's tie need
  4.56 um).
- **Magic counted Metal1 as diffusion.** On a device whose source and drain are one node (the fine
  bank and the P unit), Magic gives that node's whole Metal1 area and perimeter to one device's
  source: 232 um^2 of junction on ta and on tb, against some 63 um^2 drawn. Fix: a via on every
  contact pad and the node on Metal2 from there: 93 um^2 (the pads' own Metal1 still counts); the
  simulated netlist now leaves junctions to the kit's model (make extract).
- **The fine bank's TopMetal2 strip beside the bus.** A 2.3 um strip 3.2 um from the 25 um bus,
  side by side for 100 um, broke TM2.bR (5 um beside a line wider than 2.5 um over 50 um). Fix: one
  bus over the capacitor column and the fine bank, 29.7 um wide (30 um is the widest TopMetal2
  without slits).
- **Magic's netlist ran thirty times slower.** It writes every finger as a device (2,191
  transistors for the schematic's 130 multi-finger devices): the core bench's two transients took
  6 minutes against 12 s on the schematic, which the loop bench's whole chip could not afford, and
  it missed range_high at slow (4.89 GHz) with the model's fringe counted once a finger and the
  Metal1 junctions above. Fix: `make extract` folds the fingers of one model, length and terminals
  into one device with ng fingers and leaves junctions to the kit's model (layout/fold_fingers.py),
  keeping all of Magic's capacitors; the two configurations simulate that netlist (`extracted`).
- **The drawn fine bank stepped a quarter less.** Extracted and folded, the first drawn 0.2 um unit
  gave a fine LSB of 185 kHz at typ and 155 at slow against the schematic's 251 and 211 (dco
  bench). The P unit is one fine unit, so the P step would have fallen as much, where the low
  gear's bandwidth at slow stood at 2.25 MHz against its 2 MHz floor (model, schematic).
  Likely cause: the post-layout device model drops its own overlap estimate, which the extraction
  does not replace inside the device (not isolated). Fix: the unit at 0.28 um: 251 / 211 / 295 kHz
  at typ / slow / fast, extracted.

- **The drawn DCO at slow was released 7 LSB off.** On the extracted DCO at slow the loop bench's
  in-lock run held 19.3 ps pp and its settling run took 41 cycles: at one fine code the tank's
  frequency still rose some 2.4 MHz from cycle 4 to cycle 13 after the start (in-lock run, read
  a reference cycle at a time), so stop D's count in cycles 7-8 set a release code that was 1.5
  MHz fast by the time the loop closed. Fix: thirteen HOLD cycles (stop D in cycles 11-12), slow's
  LSB for stop D's last step from the extracted run's fit (224 kHz; 207 left it 1.1 LSB low), and
  the start codes where the extracted DCO locks: hold 0.46 ps, 28 cycles. Left open: that run
  settles from above without crossing zero, so the model's agreement has nothing to compare at
  slow (signoff/pending). The drift's cause in the circuit was not isolated.
- **The chip's operating point at slow took the third shunt.** With the extracted DCO the ldo
  bench's whole chip at slow found no operating point with 100 or 10 Gohm shunts and converged
  with 3 Gohm: 609 CPU-s against 45 on the schematic DCO. The bench's minutes went from 20 to 30
  so that it stays within half of them; seeding it from ft_bias's own operating point, as the loop
  and model benches do, is the likely fix, not tried.

## Low gear at the redrawn P unit

- **A P step of 0.11-0.14 ps put the low gear's bandwidth over its row.** The half-LSB unit
  (0.028-0.049 ps a request, model bench) left the crossover to the integral path (34-49 degrees,
  5.5 dB), so the unit was redrawn differential at about 1.4 fine LSB: 0.40 um a side gave
  -0.126 / 0.125, -0.116 / 0.115 and -0.135 / 0.134 ps (pp / pn at typ, slow, fast; model bench
  on the extracted DCO). The model's -3 dB bandwidth was then 6.28 / 4.29 / 8.17 MHz against
  2-5: the plan's sqrt(2/pi) (dt_p / sigma_in) f_ref / 2 pi is the open loop's crossover, and
  with some 68 degrees of margin and a cycle of latency the closed loop's -3 dB point lies about
  1.55 times above it; sigma_in is also lowest at fast (0.53 ps), where the step is largest.
  No step of 0.11-0.14 ps meets the row at fast. Fix: 0.25 um a side, about 0.08 ps a request
  (-0.079 / 0.077, -0.075 / 0.072, -0.086 / 0.085 ps), and the low gear's integral halved
  (next item). The plan's step range is a budget the row shows wrong; the row is the limit.
- **At 0.08 ps and 1/128 LSB a cycle the peaking at slow was 2.3 dB.** The integral path's zero
  sat too near the smaller step's crossover (margin 59 degrees at slow, model's linearised loop
  on the three corners' block runs). Fix: the integrator's fraction from 7 to 8 bits, KI_LOW 1 =
  1/256 LSB a cycle, KI_HIGH 255 and KI_MED 48 to keep their LSB a cycle: margin 70-71 degrees,
  peaking 0.85-1.34 dB, bandwidth 2.35-4.45 MHz (model bench, whole CI run of 257b357). The band and
  tail step registers and their sums widen with FRAC (16 bits would have wrapped on a band step of
  128 LSB at FRAC 8).
- **The pn unit's step came out about 2% under pp's** at equal widths: ft_top's AND gate makes
  pn's gated pulse about 2% shorter at every corner. At 0.25 um the two stay within 3%, far inside
  the 20% they may differ; the kit's 10 nm finger grid under 0.3 um leaves no finer trim.
- **SETTLE handed TRACK up to 0.3 LSB.** The medium gear's 16-cycle average of its limit cycle
  left 0.1-0.3 LSB, more than the low gear can hold. Averaging the fine code with its
  proportional term was worse (0.8 LSB). Fix: A0, the average TRACK starts from, over SETTLE's last
  48 cycles and STEP_CAL's first 16 (four times the window at no added time), SETTLE 120 cycles so
  that the window opens after the slowest starts have settled (at 110 one start in 144 handed over
  0.106 LSB at slow): worst hand-over 0.051 / 0.086 / 0.046 LSB (model bench, whole CI run of
  257b357).
- **The lock balance let a swapped P unit through, then blocked the right one.** With pp and pn
  crossed the model's low gear still locks on its integral path in a limit cycle some 9 ps peak
  to peak, and the balance of 30 of 64 passed it; at 20 of 64, set for the 0.125 ps step, the
  0.08 ps step left 2-5 of 144 starts a window late (worst 3.70 us). A settled low gear with a
  residual error r balances at a mean decision r / dt_p, so the balance must grow as the step
  shrinks. Fix: 28 of 64 (BAL2 14), every start locked within two windows (3.27 us at every
  corner, model bench); the swapped unit is caught on a row of its own (section Planted faults).
- **The detector's balance point was +1.3 / +3.0 / +1.7 ps.** ft_top had no load for the logic's
  clock input while the model bench hung 10 fF on ref_clk alone, and the receiver's copies of the
  divider's q1 carried plain gate load where q1 drives switching gates (the second stage and the
  retimer's clock inverter). Fix: the logic's clock-tree root (a kit buf_8 and its trunk) on
  ref_clk with its twin on div_clk, and transistor copies of q1's switching loads in the receiver:
  -0.33 / -0.74 / +0.06 ps (model bench, whole CI run of 257b357, the root buffers on vclk). An 8 um select device in ft_retime took slow to about
  -0.2 ps but cut the select's settling margin before q1 at the cold crossing from 52 to 10 ps;
  it was put back.
- **The clock-tree root on vdd lost the whole chip's operating point at slow.** The balance's
  buf_8 root and its twin first sat on vdd, as the 1.2 V logic they clock, with vclk-level inputs:
  the ldo bench found no operating point at slow with any of its three shunts (whole CI run on a
  clean clone of fe6e80e, and a signoff sim of the ldo bench at slow). Fix: both on vclk, as the
  clock they take; the shift to 1.2 V belongs to the logic's input.
- **Twenty in-lock cycles moved the typ agreement.** Eighteen TRACK cycles in the in-lock run
  (for TRACK to reach the balance point) changed the plant that the settling run is fitted to, and
  agree_peak at typ read 31.6% (whole CI run of fe6e80e) against 1.7% with ten. Put back to ten
  TRACK cycles; the fit from the block runs is the next work.
- **The model bench's detector sweep read where its edges landed.** Its edges arrive 1.2-1.9 ps
  later than placed (vclk differs by about 0.5 mV between the release run and the sweep at slow),
  and with skews at +-1 and +-3 ps the bracket was wider than the +-1 ps the balance must meet.
  Fix: nine skews, 0.5 ps apart where the bracket falls, and the placement's miss printed.
- **The jitter estimate's buffer table had no value below 10 kHz.** sigma_in's integral asked the
  output buffer's noise for offsets down to the DCO table's 10 Hz and failed. Fix: the table's
  range is the model's integration range, with a test whose DCO curve starts at 10 Hz.

## Planted faults

- **The LDO fault left slow without an operating point.** The second circuit fault drew the LDO's
  lower feedback resistor at half its length: the loop asked for 1.5 V and both LDOs sat in
  dropout. typ and fast missed ldo_out (1.19 and 1.25 V), but at slow the patched chip's
  operating point was not found with any shunt, and a run with no value is not a caught fault
  (whole CI run: faults FAIL). The slip moved to the upper resistor (72 um for 96 um), which keeps
  the LDOs regulating, at 0.877 V at slow and typ; but at fast the patched chip's DC operating
  point ran for over 10 CPU-minutes without an answer (ldo bench on a patched copy; the unpatched
  chip needs three rounds of stepping there too). Fix: the circuit fault is in a block whose bench
  finds its operating point at once: the DCO's band bank, bit 4's capacitors drawn at bit 5's
  size (dco bench, band_overlap).

- **The band-bank fault stopped biting once the DCO was drawn.** It patched cells/ft_dco.spice,
  but every deck now simulates the DCO's extraction, which must match that schematic: a patched
  copy has a schematic that its extraction no longer matches, and the run gives no value. Drawn at
  bit 5's size in the layout script too, bit 4's larger plates overlapped the rows beside them
  (LVS: plates shorted). Fix: the circuit fault moved to the level detector, which stays a
  schematic: its replica followers at the rectifier's 4 um (dco bench on a patched copy: swing
  18.1 / 18.7 / 19.4 % at typ / slow / fast against 10).
