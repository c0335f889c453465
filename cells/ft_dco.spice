* ft_dco: 4.8 GHz LC digitally controlled oscillator core (without its coil).
* PMOS cross-coupled pair on a centre-tapped tank (ft_coil outside, ct to vss: the tank sits at
* 0 V DC and swings about +-0.25 V a side). PMOS tail DAC from vdco, 1.2 to 6.3 mA in two segments
* of 16 codes, mirrored from a PMOS reference diode that takes iref; the mirror gate is low-passed
* by an RC referred to vdco so the tail's flicker stays out of the tank (the technique of the cited
* VCO with automatic level control). Band bank: 6-bit binary MIM capacitors with differential
* NMOS switches. Fine bank: 8-bit binary switched MOS capacitors. P unit: a differential switched
* MOS capacitor for pp (raises f while high) and one for pn (lowers f while high).
* Every code bit enters through a kit standard cell on vdco. Higher band/fine/tail code = higher
* f / higher f / more current.
* Ports: ta tb band5..band0 fine7..fine0 pp pn tail4..tail0 en iref vdco vss
*   codes: 0/1.2 V logic; en = 0 turns every tail branch off (DCO stopped; the branches' dummies
*   then draw about 0.5 mA); iref: 100 uA sunk by ft_bias.
* Budget: core <= 3 mW at typ, supply pushing <= 10 MHz/V, band LSB about 20 MHz, range
*   >= 4.35-5.30 GHz at typ, fine LSB 200-250 kHz, fine range >= 50 MHz; at the lowest band at
*   slow the trimmed tail current at most 80% of the DAC's full current.
.subckt ft_dco ta tb band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 pp pn tail4 tail3 tail2 tail1 tail0 en iref vdco vss

*** Cross-coupled pair. 160 um gives gm of about 14 mS a device at 2.5 mA, twice the 2/Rp = 7 mS
*** that the loaded tank (Rp about 280 ohm differential) needs; minimum length keeps its
*** capacitance small. Bulks on the common source: no body effect, and the pair's
*** junctions do not see vdco (supply pushing).
XMca ta tb cs cs sg13_lv_pmos w=160u l=0.13u ng=32
XMcb tb ta cs cs sg13_lv_pmos w=160u l=0.13u ng=32

*** Tail DAC. Every tail finger (2 um / 0.26 um, twice minimum length for flicker) copies the
*** reference diode, which takes the 100 uA iref in 9 fingers: 11.1 uA a finger at about 0.2 V of
*** overdrive, so the tail keeps about 0.1 V of saturation margin under the pair's common source
*** at slow (vdco 0.95 V).
XMr iref iref vdco vdco sg13_lv_pmos w=18u l=0.26u ng=9
* Gate filter referred to vdco: about 100 kohm (rhigh, 67 squares) into 1.35 pF of MIM plus the
* tail gates (about 5 pF): corner near 0.25 MHz, below the 1 MHz offset where the noise counts
XRf iref vbf vss rhigh w=0.5u l=31u b=0
XCf vbf vdco cap_cmim w=30u l=30u
* Two segments, so that one code step is at most 1/12 of the current anywhere on the scale (the
* level-control window is 12% wide) while the scale spans 1.2 to 6.3 mA (5.3:1): the lowest band
* at slow needs about 2.4 times the current of the highest band at fast, and iref itself moves with
* the corner. Lower half (tail4 = 0): 1.2 mA + code x 0.1 mA (0.1 mA = 9 fingers). Upper half
* (tail4 = 1): a 1.6 mA base and a copy of bits 0-3 a third larger join in, so code 16 is one step
* above code 15 and each step is 0.233 mA: 1.2 mA at code 0, 2.7 at 15, 2.8 at 16, 6.3 at 31.
* Branch switching without disturbing vbf: a branch that turns off in its drain leaves its tail
* device in triode with a full channel, and the change of its gate charge kicks the filter (the
* whole scale moved vbf by about 40 mV; hand run). So each branch has a dummy on vbf that conducts
* into vss exactly while the branch is off, and whose gate charge makes up for the branch's: a
* third of the width at 1.1 um (1.4 times the gate area, which balances channel and overlap
* charge: enabling the DCO moves vbf by under 3 mV at every corner, a code step by under 1 mV;
* hand runs). An off branch draws a twelfth of its current. Main switch into the pair's common
* source cs: the tail device's fingers at minimum length (about 70 mV drop).
* The gating cells are kit cells on vdco (code drivers on the DCO rail).
XIen ten en vdco vss sg13g2_inv_1
XIenb enb ten vdco vss sg13g2_inv_1
* fixed 1.2 mA, on with en
XMtf ntf vbf vdco vdco sg13_lv_pmos w=216u l=0.26u ng=108
XMsf cs ten ntf vdco sg13_lv_pmos w=216u l=0.13u ng=108
XMuf nuf vbf vdco vdco sg13_lv_pmos w=72u l=1.1u ng=36
XMdf vss enb nuf vdco sg13_lv_pmos w=54u l=0.13u ng=14
* upper-half enable tail4 & en (dkh), and its 1.6 mA base
XIh tkh tail4 en vdco vss sg13g2_nand2_1
XIhd dkh tkh vdco vss sg13g2_inv_1
* upper-half base: 144 fingers
XMtfh ntfh vbf vdco vdco sg13_lv_pmos w=288u l=0.26u ng=144
XMsfh cs tkh ntfh vdco sg13_lv_pmos w=288u l=0.13u ng=144
XMufh nufh vbf vdco vdco sg13_lv_pmos w=96u l=1.1u ng=48
XMdfh vss dkh nufh vdco sg13_lv_pmos w=72u l=0.13u ng=18
* bit 0: 9 fingers, and 12 more in the upper half
XIt0 tk0 tail0 en vdco vss sg13g2_nand2_1
XId0 dk0 tk0 vdco vss sg13g2_inv_1
XMt0 nt0 vbf vdco vdco sg13_lv_pmos w=18u l=0.26u ng=9
XMs0 cs tk0 nt0 vdco sg13_lv_pmos w=18u l=0.13u ng=9
XMu0 nu0 vbf vdco vdco sg13_lv_pmos w=6u l=1.1u ng=3
XMd0 vss dk0 nu0 vdco sg13_lv_pmos w=4.5u l=0.13u ng=2
XIht0 tkh0 tail0 dkh vdco vss sg13g2_nand2_1
XIhd0 dkh0 tkh0 vdco vss sg13g2_inv_1
XMth0 nth0 vbf vdco vdco sg13_lv_pmos w=24u l=0.26u ng=12
XMsh0 cs tkh0 nth0 vdco sg13_lv_pmos w=24u l=0.13u ng=12
XMuh0 nuh0 vbf vdco vdco sg13_lv_pmos w=8u l=1.1u ng=4
XMdh0 vss dkh0 nuh0 vdco sg13_lv_pmos w=6u l=0.13u ng=2
* bit 1: 18 fingers, and 24 more in the upper half
XIt1 tk1 tail1 en vdco vss sg13g2_nand2_1
XId1 dk1 tk1 vdco vss sg13g2_inv_1
XMt1 nt1 vbf vdco vdco sg13_lv_pmos w=36u l=0.26u ng=18
XMs1 cs tk1 nt1 vdco sg13_lv_pmos w=36u l=0.13u ng=18
XMu1 nu1 vbf vdco vdco sg13_lv_pmos w=12u l=1.1u ng=6
XMd1 vss dk1 nu1 vdco sg13_lv_pmos w=9u l=0.13u ng=3
XIht1 tkh1 tail1 dkh vdco vss sg13g2_nand2_1
XIhd1 dkh1 tkh1 vdco vss sg13g2_inv_1
XMth1 nth1 vbf vdco vdco sg13_lv_pmos w=48u l=0.26u ng=24
XMsh1 cs tkh1 nth1 vdco sg13_lv_pmos w=48u l=0.13u ng=24
XMuh1 nuh1 vbf vdco vdco sg13_lv_pmos w=16u l=1.1u ng=8
XMdh1 vss dkh1 nuh1 vdco sg13_lv_pmos w=12u l=0.13u ng=3
* bit 2: 36 fingers, and 48 more in the upper half
XIt2 tk2 tail2 en vdco vss sg13g2_nand2_1
XId2 dk2 tk2 vdco vss sg13g2_inv_1
XMt2 nt2 vbf vdco vdco sg13_lv_pmos w=72u l=0.26u ng=36
XMs2 cs tk2 nt2 vdco sg13_lv_pmos w=72u l=0.13u ng=36
XMu2 nu2 vbf vdco vdco sg13_lv_pmos w=24u l=1.1u ng=12
XMd2 vss dk2 nu2 vdco sg13_lv_pmos w=18u l=0.13u ng=5
XIht2 tkh2 tail2 dkh vdco vss sg13g2_nand2_1
XIhd2 dkh2 tkh2 vdco vss sg13g2_inv_1
XMth2 nth2 vbf vdco vdco sg13_lv_pmos w=96u l=0.26u ng=48
XMsh2 cs tkh2 nth2 vdco sg13_lv_pmos w=96u l=0.13u ng=48
XMuh2 nuh2 vbf vdco vdco sg13_lv_pmos w=32u l=1.1u ng=16
XMdh2 vss dkh2 nuh2 vdco sg13_lv_pmos w=24u l=0.13u ng=6
* bit 3: 72 fingers, and 96 more in the upper half
XIt3 tk3 tail3 en vdco vss sg13g2_nand2_1
XId3 dk3 tk3 vdco vss sg13g2_inv_1
XMt3 nt3 vbf vdco vdco sg13_lv_pmos w=144u l=0.26u ng=72
XMs3 cs tk3 nt3 vdco sg13_lv_pmos w=144u l=0.13u ng=72
XMu3 nu3 vbf vdco vdco sg13_lv_pmos w=48u l=1.1u ng=24
XMd3 vss dk3 nu3 vdco sg13_lv_pmos w=36u l=0.13u ng=9
XIht3 tkh3 tail3 dkh vdco vss sg13g2_nand2_1
XIhd3 dkh3 tkh3 vdco vss sg13g2_inv_1
XMth3 nth3 vbf vdco vdco sg13_lv_pmos w=192u l=0.26u ng=96
XMsh3 cs tkh3 nth3 vdco sg13_lv_pmos w=192u l=0.13u ng=96
XMuh3 nuh3 vbf vdco vdco sg13_lv_pmos w=64u l=1.1u ng=32
XMdh3 vss dkh3 nuh3 vdco sg13_lv_pmos w=48u l=0.13u ng=12

*** Fixed tank capacitance: brings the mid code to 4.8 GHz with the 1.0 nH coil
XCxa ta vss cap_cmim w=24.2u l=24.2u
XCxb tb vss cap_cmim w=24.2u l=24.2u

*** Band bank. Each bit: MIM Cs a side into nodes a/b, one NMOS switch between a and b (a
*** differential switch sees half the series resistance of two grounded ones). Bit = 0: switch on,
*** Cs in the tank. Bit = 1: switch off, a/b pulled to vdco through 10 kohm rhigh so the switch
*** junctions stay reverse-biased while the nodes swing. 10 kohm against the off node's 0.85 pF
*** (bit 5) settles a band step in about 9 ns; 100 kohm took about 80 ns, so the frequency was
*** still moving 0.1 MHz/ns when the loop was released (loop bench). At 4.8 GHz it loads the
*** off node's junction capacitance with a Q near 80, above the on-state Q of 35. Switch width 0.44 um per fF of Cs gives
*** an on-state Q near 35. Bits 1 and 0 are below the smallest MIM (7 um, 75 fF): a MIM Cp to vss
*** at a/b sets the off-state capacitance so that the step is Cs^2/(Cs+Cp).
* bit 5: 19.7 x 19.7 um, 585 fF
XIb5n b5n band5 vdco vss sg13g2_inv_1
XIb5p b5p b5n vdco vss sg13g2_inv_1
XCb5a ta b5a cap_cmim w=19.7u l=19.7u
XCb5b tb b5b cap_cmim w=19.7u l=19.7u
XMb5 b5a b5n b5b vss sg13_lv_nmos w=260u l=0.13u ng=52
XRb5a b5a b5p vss rhigh w=0.5u l=3.4u b=0
XRb5b b5b b5p vss rhigh w=0.5u l=3.4u b=0
* bit 4: 13.97 x 13.97 um, 295 fF
XIb4n b4n band4 vdco vss sg13g2_inv_1
XIb4p b4p b4n vdco vss sg13g2_inv_1
XCb4a ta b4a cap_cmim w=13.97u l=13.97u
XCb4b tb b4b cap_cmim w=13.97u l=13.97u
XMb4 b4a b4n b4b vss sg13_lv_nmos w=130u l=0.13u ng=26
XRb4a b4a b4p vss rhigh w=0.5u l=3.4u b=0
XRb4b b4b b4p vss rhigh w=0.5u l=3.4u b=0
* bit 3: 9.86 x 9.86 um, 147 fF
XIb3n b3n band3 vdco vss sg13g2_inv_1
XIb3p b3p b3n vdco vss sg13g2_inv_1
XCb3a ta b3a cap_cmim w=9.86u l=9.86u
XCb3b tb b3b cap_cmim w=9.86u l=9.86u
XMb3 b3a b3n b3b vss sg13_lv_nmos w=65u l=0.13u ng=13
XRb3a b3a b3p vss rhigh w=0.5u l=3.4u b=0
XRb3b b3b b3p vss rhigh w=0.5u l=3.4u b=0
* bit 2: 7 x 7 um, 75 fF (smallest MIM)
XIb2n b2n band2 vdco vss sg13g2_inv_1
XIb2p b2p b2n vdco vss sg13g2_inv_1
XCb2a ta b2a cap_cmim w=7u l=7u
XCb2b tb b2b cap_cmim w=7u l=7u
XMb2 b2a b2n b2b vss sg13_lv_nmos w=32u l=0.13u ng=8
XRb2a b2a b2p vss rhigh w=0.5u l=3.4u b=0
XRb2b b2b b2p vss rhigh w=0.5u l=3.4u b=0
* bit 1: 75 fF with Cp 94 fF (7.85 x 7.85 um) a side: step about 30 fF
XIb1n b1n band1 vdco vss sg13g2_inv_1
XIb1p b1p b1n vdco vss sg13g2_inv_1
XCb1a ta b1a cap_cmim w=7u l=7u
XCb1b tb b1b cap_cmim w=7u l=7u
XCb1c b1a vss cap_cmim w=7.85u l=7.85u
XCb1d b1b vss cap_cmim w=7.85u l=7.85u
XMb1 b1a b1n b1b vss sg13_lv_nmos w=16u l=0.13u ng=4
XRb1a b1a b1p vss rhigh w=0.5u l=3.4u b=0
XRb1b b1b b1p vss rhigh w=0.5u l=3.4u b=0
* bit 0: 75 fF with Cp 197 fF (11.4 x 11.4 um) a side: step about 15 fF (set by the measured steps)
XIb0n b0n band0 vdco vss sg13g2_inv_1
XIb0p b0p b0n vdco vss sg13g2_inv_1
XCb0a ta b0a cap_cmim w=7u l=7u
XCb0b tb b0b cap_cmim w=7u l=7u
XCb0c b0a vss cap_cmim w=11.4u l=11.4u
XCb0d b0b vss cap_cmim w=11.4u l=11.4u
XMb0 b0a b0n b0b vss sg13_lv_nmos w=8u l=0.13u ng=2
XRb0a b0a b0p vss rhigh w=0.5u l=3.4u b=0
XRb0b b0b b0p vss rhigh w=0.5u l=3.4u b=0

*** Fine bank. Unit: NMOS 0.28 um / 0.15 um with source and drain on the tank node and the gate
*** driven by an inverter on vdco. Gate at vdco: channel inverted, more capacitance than with the
*** gate at 0 V. A 0.2 um unit, drawn and extracted, stepped about a quarter less than in the
*** schematic (dco bench, typ and slow): the post-layout device model (pre_layout=0) drops its own
*** overlap and fringe estimate, which the extraction does not put back inside the device (the
*** likely cause; not isolated). 0.28 um brings the drawn bank's LSB back to the 200-250 kHz that
*** the loop's gains assume. Bit = 1 drives the gate low: less capacitance, higher frequency.
*** Bit k is 2^k unit fingers a side.
XIf7 f7g fine7 vdco vss sg13g2_inv_1
XMf7a ta f7g ta vss sg13_lv_nmos w=35.84u l=0.15u ng=128
XMf7b tb f7g tb vss sg13_lv_nmos w=35.84u l=0.15u ng=128
XIf6 f6g fine6 vdco vss sg13g2_inv_1
XMf6a ta f6g ta vss sg13_lv_nmos w=17.92u l=0.15u ng=64
XMf6b tb f6g tb vss sg13_lv_nmos w=17.92u l=0.15u ng=64
XIf5 f5g fine5 vdco vss sg13g2_inv_1
XMf5a ta f5g ta vss sg13_lv_nmos w=8.96u l=0.15u ng=32
XMf5b tb f5g tb vss sg13_lv_nmos w=8.96u l=0.15u ng=32
XIf4 f4g fine4 vdco vss sg13g2_inv_1
XMf4a ta f4g ta vss sg13_lv_nmos w=4.48u l=0.15u ng=16
XMf4b tb f4g tb vss sg13_lv_nmos w=4.48u l=0.15u ng=16
XIf3 f3g fine3 vdco vss sg13g2_inv_1
XMf3a ta f3g ta vss sg13_lv_nmos w=2.24u l=0.15u ng=8
XMf3b tb f3g tb vss sg13_lv_nmos w=2.24u l=0.15u ng=8
XIf2 f2g fine2 vdco vss sg13g2_inv_1
XMf2a ta f2g ta vss sg13_lv_nmos w=1.12u l=0.15u ng=4
XMf2b tb f2g tb vss sg13_lv_nmos w=1.12u l=0.15u ng=4
XIf1 f1g fine1 vdco vss sg13g2_inv_1
XMf1a ta f1g ta vss sg13_lv_nmos w=0.56u l=0.15u ng=2
XMf1b tb f1g tb vss sg13_lv_nmos w=0.56u l=0.15u ng=2
XIf0 f0g fine0 vdco vss sg13g2_inv_1
XMf0a ta f0g ta vss sg13_lv_nmos w=0.28u l=0.15u ng=1
XMf0b tb f0g tb vss sg13_lv_nmos w=0.28u l=0.15u ng=1

*** P unit. A request moves the phase by (df_P / f) x window, with ft_retime's window a quarter
*** reference period. The low gear's bandwidth goes as that step over the detector's rms input
*** jitter, which is lowest at fast, while the step is largest there: the step that keeps the
*** closed loop's -3 dB bandwidth under 5 MHz at fast and over 2 MHz at slow is about 0.08 ps,
*** a little under one fine LSB for the window. Differential, as the fine bank: each sign
*** switches one device on ta and one on tb together, so the gate edges' charge kicks are common
*** mode and the tank is symmetric at rest. One 0.25 um finger a side (the extracted step is not
*** proportional to width: a fixed overlap and fringe part stays); pn's gated pulse is about 2%
*** shorter than pp's, well inside the 20% that the two signs may differ, and 0.25 um is on the
*** kit's 10 nm grid for fingers under 0.3 um.
*** pp: gate high at rest, pulled low while pp = 1 (less capacitance, f up).
XIpp ppg pp vdco vss sg13g2_inv_1
XMppa ta ppg ta vss sg13_lv_nmos w=0.25u l=0.15u ng=1
XMppb tb ppg tb vss sg13_lv_nmos w=0.25u l=0.15u ng=1
*** pn: gate low at rest, driven high while pn = 1 (more capacitance, f down).
XIpn png pn vdco vss sg13g2_buf_1
XMpna ta png ta vss sg13_lv_nmos w=0.25u l=0.15u ng=1
XMpnb tb png tb vss sg13_lv_nmos w=0.25u l=0.15u ng=1
.ends ft_dco
