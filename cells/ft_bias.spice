* ft_bias: bias block of Funnel-Tank (IHP SG13G2, 1.2 V).
* A current-mode (Banba) bandgap on two npn13G2 diodes makes a PTAT current dVbe/R1 plus a
* CTAT current Vbe/R2 that add to a temperature-flat core current I (5 uA a mirror unit of four
* 2 um fingers). vref = I x R3 = 0.50 V. The 3-bit trim (trim2..0, code 4 nominal) sits under
* Q2's emitter: binary rppd sections in series with R1, each shorted by one NMOS whose gate is
* the trim bit itself, so a higher code shortens R1, raises the PTAT current and so vref (about
* 0.7 % a step at 27 C). The same mirror gives the blocks' bias currents and the swing
* references: PMOS legs of 6 + 1/2/4 quarter-units (1.25 uA each) into one rppd string, the
* coded legs through NMOS switches driven by sw2..0 directly, so vsw_hi = 1.06 Vt at the top
* and vsw_lo = 0.94 Vt at a tap, Vt = 0.30 + 0.05 x sw_code. Ladder and vref are both I x rppd
* from one mirror, so the window follows vref and its trim.
* The block is at DC in the loop: 40 elements (no kit cells, no buffer, no tap multiplexers).
*
* Ports: en vref trim2 trim1 trim0 iref_dco iref_div iref_buf vsw_hi vsw_lo sw2 sw1 sw0 vdd vss
*   en            1 = on (0/1.2 V logic level); 0 turns every branch off (power-down); en also
*                 supplies the start-up pull-up (0.2-0.55 uA drawn from the driving logic output)
*   vref          0.50 V reference for both LDOs (RC-filtered, no DC load allowed)
*   trim2..0      vref trim code, logic levels 0/1.2 V (gates only)
*   iref_dco      100 uA SUNK from the DCO's PMOS reference diode (node near vdco - 0.5 V)
*   iref_div      50 uA SOURCED from vdd into the divider's NMOS diode (0.45-0.8 V)
*   iref_buf      50 uA SOURCED from vdd into the buffer's NMOS diode (near 0.77 V)
*   vsw_hi/lo     window references, high-impedance loads only (gates): each is a node of a
*                 current-fed rppd string, 42.4 kohm at vsw_hi and 37.6 kohm at vsw_lo to vss,
*                 so a DC load current moves it (0.1 uA into vsw_lo raises both by 3.8 mV)
*   sw2..0        swing target code, logic levels 0/1.2 V (gates only)
*   vdd vss       1.2 V +-5 % supply (regulates down to 1.08 V)
* Budget about 0.2 mW from vdd.
.subckt ft_bias en vref trim2 trim1 trim0 iref_dco iref_div iref_buf vsw_hi vsw_lo sw2 sw1 sw0 vdd vss

* ---- bandgap core: PMOS mirror units of 5 uA (4 fingers 2u/4u); L = 4 um keeps the copies' current
* within about 0.2 %/100 mV of drain voltage, so the ladder legs match the vref leg over 0.3-0.7 V ----
XPa a pg vdd vdd sg13_lv_pmos w=8.8u l=4u ng=4  $ 10 % more than a unit: the extra current into a makes the all-resistor state (diodes off) unstable, so the core always starts into its diode-on point (kept from the ff/-40 C start-up fix)
XPb b pg vdd vdd sg13_lv_pmos w=8u l=4u ng=4    $ unit
XQ1 a a vss vss npn13G2 Nx=1                    $ Vbe diode, one emitter
XR2a a vss vss rppd w=0.5u l=430u b=0           $ CTAT current Vbe/R2 (218 kohm): R2/R1 near 7.8 cancels the PTAT slope
XR1 b e vss rppd w=0.5u l=53u b=0               $ PTAT resistor, 27.1 kohm; with the trim sections in at code 4 (1.8 kohm) R1 totals 28.9 kohm
XQ2 e e x1 vss npn13G2 Nx=8                     $ eight emitters: dVbe = Ut ln 8 (54 mV at 27 C); emitter on the trim string
XR2b b vss vss rppd w=0.5u l=430u b=0           $ matches R2a

* ---- vref trim: binary sections under Q2's emitter (nodes within 8 mV of vss, so plain NMOS shorts) ----
XRx1 x1 x2 vss rppd w=0.5u l=0.9u b=0           $ 0.60 kohm, about 2 % of R1: 0.7 % of vref a step (the PTAT part is about 40 % of I)
XRx2 x2 x4 vss rppd w=0.5u l=2.14u b=0          $ 1.23 kohm: two steps
XRx4 x4 vss vss rppd w=0.5u l=4.6u b=0          $ 2.48 kohm: four steps
XT0 x1 trim0 x2 vss sg13_lv_nmos w=10u l=0.13u  $ shorts one step when trim0 = 1; 10 um keeps its on-resistance a small part of the 0.6 kohm step
XT1 x2 trim1 x4 vss sg13_lv_nmos w=5u l=0.13u   $ half the width for twice the step: Ron stays the same fraction of its section, so the steps stay binary
XT2 x4 trim2 vss vss sg13_lv_nmos w=2.5u l=0.13u $ a quarter width for four steps

* ---- core amplifier: NMOS pair at Vbe (0.55-0.77 V), PMOS mirror load, output on the gate line pg.
* pg carries several pF of mirror gates: that is the loop's dominant pole (loop gain 22-27 dB,
* unity gain 0.3-0.9 MHz, phase margin 91-94 deg over the corners, hand loop-gain runs) ----
XNt t1 nd vss vss sg13_lv_nmos w=2u l=2u ng=2   $ tail, half a unit (2.5 uA) from the sink mirror's diode line nd
XN1 d1 b t1 vss sg13_lv_nmos w=4u l=1u          $ input on b (PTAT side): the negative feedback path
XN2 pg a t1 vss sg13_lv_nmos w=4u l=1u          $ input on a
XP1 d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u        $ mirror load, diode
XP2 pg d1 vdd vdd sg13_lv_pmos w=2u l=1u        $ mirror load, output

* ---- start-up and enable: while a is low, su is high and XS3 pulls pg down; it lets go once a carries
* a Vbe. XS1 takes its pull-up from en, so en = 0 also disarms the kick, and XPoff holds every
* mirror off ----
XS1 su vss en vdd sg13_lv_pmos w=0.3u l=30u     $ weak pull-up from en (0.2-0.55 uA): no kick, no current when en = 0
XS2 su a vss vss sg13_lv_nmos w=1u l=1u         $ senses a: on once a is at a diode voltage, then holds su within 20 mV of vss (XS3 off)
XS3 pg su vss vss sg13_lv_nmos w=0.5u l=1u      $ kick: pulls the mirror gates down from the zero-current state
XPoff pg en vdd vdd sg13_lv_pmos w=1u l=0.13u   $ en = 0: mirror gates to vdd, every branch off (under 35 nA left at 125 C)

* ---- vref: R3 carries one unit, then an RC filter ----
XPr r pg vdd vdd sg13_lv_pmos w=8u l=4u ng=4    $ unit: output branch into R3
XR3 r vss vss rppd w=0.5u l=196.43u b=0         $ 99.9 kohm: vref = 0.500 V at code 4 at typical
XRf r vref vss rhigh w=0.5u l=100u b=0          $ 324 kohm filter resistor (no DC current flows, so its TC does not matter)
XCf vref vss cap_cmim w=30u l=30u               $ 1.35 pF: 0.36 MHz filter pole keeps core noise and vdd ripple off vref

* ---- bias currents ----
XPdiv iref_div pg vdd vdd sg13_lv_pmos w=80u l=4u ng=40  $ 10 units: 50 uA sourced; L = 4 um holds it within 1.3 % from 0.4 to 0.8 V (slow)
XPbuf iref_buf pg vdd vdd sg13_lv_pmos w=80u l=4u ng=40  $ 10 units: 50 uA sourced
XPdc nd pg vdd vdd sg13_lv_pmos w=8u l=4u ng=4           $ 1 unit: 5 uA into the sink's diode
XNdd nd nd vss vss sg13_lv_nmos w=4u l=2u ng=4           $ NMOS diode of the sink mirror and the amplifier's tail, four 1u fingers
XNdc iref_dco nd vss vss sg13_lv_nmos w=80u l=2u ng=80   $ x20 of the diode: 100 uA sunk

* ---- swing references: Vt = 0.05 V x (6 + sw_code) = (6 + code) quarter-units of 1.25 uA into 42.4 kohm.
* PMOS legs (not an NMOS DAC) because the kit's NMOS copies move 1.2-4 % per 100 mV of drain at 1 uA ----
XL6 vsw_hi pg vdd vdd sg13_lv_pmos w=12u l=4u ng=6  $ six quarter-units: Vt = 0.30 V at code 0
XL1 m1 pg vdd vdd sg13_lv_pmos w=2u l=4u ng=1       $ one quarter-unit: +0.05 V of Vt for sw0
XL2 m2 pg vdd vdd sg13_lv_pmos w=4u l=4u ng=2       $ two: +0.10 V for sw1
XL4 m4 pg vdd vdd sg13_lv_pmos w=8u l=4u ng=4       $ four: +0.20 V for sw2
XW1 m1 sw0 vsw_hi vss sg13_lv_nmos w=20u l=0.13u    $ passes its leg when sw0 = 1; 20 um keeps it out of saturation with vsw_hi at 0.69 V and the gate at 1.14 V (slow)
XW2 m2 sw1 vsw_hi vss sg13_lv_nmos w=20u l=0.13u    $ passes its leg when sw1 = 1
XW4 m4 sw2 vsw_hi vss sg13_lv_nmos w=20u l=0.13u    $ passes its leg when sw2 = 1
XRa vsw_hi vsw_lo vss rppd w=1u l=18.42u b=0        $ 4.80 kohm: the top 0.12/1.06 of the string
XRb vsw_lo vss vss rppd w=1u l=146.01u b=0          $ 37.6 kohm: vsw_lo = 0.94/1.06 of vsw_hi
.ends ft_bias
