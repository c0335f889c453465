* ft_dco: 4.8 GHz LC digitally controlled oscillator core (without its coil).
* PMOS cross-coupled pair on a centre-tapped tank (ft_coil outside, ct to vss: the tank sits at
* 0 V DC and swings about +-0.25 V a side). PMOS tail from vdco: a fixed 0.5 mA branch plus a
* 5-bit binary DAC (0.5 to 4 mA), mirrored from a PMOS reference diode that takes iref; the mirror
* gate is low-passed by an RC referred to vdco so the tail's flicker stays out of the tank (the
* technique of the cited VCO with automatic level control). Band bank: 6-bit binary MIM capacitors
* with differential NMOS switches. Fine bank: 8-bit binary switched MOS capacitors. P unit: one
* fine-LSB unit a side for pp (raises f while high) and one for pn (lowers f while high).
* Every code bit enters through a kit standard cell on vdco. Higher band/fine code = higher f.
* Ports: ta tb band5..band0 fine7..fine0 pp pn tail4..tail0 en iref vdco vss
*   codes: 0/1.2 V logic; en = 0 steers the whole tail into vss (DCO stopped); iref: 100 uA sunk by ft_bias.
* Budget: core <= 3 mW at typ, supply pushing <= 10 MHz/V, band LSB about 20 MHz, range
*   >= 4.35-5.30 GHz at typ, fine LSB 200-250 kHz, fine range >= 50 MHz.
* Measured, bench dco in the whole signoff run (schematic, trap, max step 0.9 ps, 20 + 20 fF of
*   next-stage load a side), after the tail DAC became current-steered and the band-switch bias
*   10 kohm:
*   typ (tt, 27 C, vdco 1.00 V): 4.303-5.432 GHz over all codes, least band overlap 228% of a
*   step, band step 18.8 MHz and fine LSB 252.6 kHz at band 32, swing error after trim 5.9%
*   worst (bands 0, 32, 63), pushing 8.0 MHz/V, 196 kHz per tail step, trimmed tail code 18 at
*   band 32, 3.91 mW from vdco (the steered DAC draws its full current whatever the code).
*   slow (ss, 125 C, vdco 0.95 V, wcs): 4.143-5.276 GHz, overlap 184%, band step 16.1 MHz, fine
*   LSB 216.8 kHz, swing error 2.8%, pushing -4.7 MHz/V, 219 kHz per tail step, code 24, 3.56 mW;
*   band 0 needs tail code 31 (the top) for its swing (earlier run: 0.484 V).
*   fast (ff, -40 C, vdco 1.05 V, bcs): 4.473-5.588 GHz, overlap 282%, band step 18.9 MHz, fine
*   LSB 295.2 kHz, swing error 5.6%, pushing -1.2 MHz/V, -1013 kHz per tail step, code 15,
*   4.36 mW. pp/pn (P unit) not yet measured on its own.
.subckt ft_dco ta tb band5 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 pp pn tail4 tail3 tail2 tail1 tail0 en iref vdco vss

*** Cross-coupled pair. 160 um gives gm of about 14 mS a device at 2.5 mA, twice the 2/Rp = 7 mS
*** that the loaded tank (Rp about 280 ohm differential) needs; minimum length keeps its
*** capacitance small. Bulks on the common source: no body effect, and the pair's
*** junctions do not see vdco (supply pushing).
XMca ta tb cs cs sg13_lv_pmos w=160u l=0.13u ng=32
XMcb tb ta cs cs sg13_lv_pmos w=160u l=0.13u ng=32

*** Tail mirror. Unit finger 2 um / 0.26 um (twice minimum length, for flicker) carries 12.5 uA at
*** about 0.2 V overdrive; the reference diode is 8 fingers for the 100 uA iref.
XMr iref iref vdco vdco sg13_lv_pmos w=16u l=0.26u ng=8
* Gate filter referred to vdco: about 100 kohm (rhigh, 67 squares) with 1.35 pF MIM plus the tail
* gates (about 2.5 pF): corner near 0.4 MHz, below the 1 MHz offset where the noise counts
XRf iref vbf vss rhigh w=0.5u l=31u b=0
XCf vbf vdco cap_cmim w=30u l=30u
* Current steering: every branch conducts all the time, into the pair's common source cs when on
* and into vss when off, so the tail devices never leave saturation and their gate charge does not
* move when en or a code bit switches. With plain drain switches the en step kicked vbf and the
* 0.4 MHz filter took about 0.4 us to recover: the swing drifted 10% and the frequency about
* 1 MHz over the first 200 ns (hand run), which the closed loop then had to chase. The off path
* is a PMOS into vss whose source settles near the pair's common source (about 0.5 V), so the
* tail device's Vds is nearly the same either way. The price: with en = 0 the tail current still
* flows, into vss (the DCO is off only during start-up).
* Fixed 0.5 mA: 40 fingers; its steering pair 2 um a finger (about 70 mV drop)
XMt0 nt0 vbf vdco vdco sg13_lv_pmos w=80u l=0.26u ng=40
XMs0 cs ten nt0 vdco sg13_lv_pmos w=80u l=0.13u ng=40
XMd0 vss enb nt0 vdco sg13_lv_pmos w=80u l=0.13u ng=40
XIen ten en vdco vss sg13g2_inv_1
XIenb enb ten vdco vss sg13g2_inv_1
* DAC LSB: 9 fingers = 112.5 uA, so code 31 gives 0.5 + 31 x 0.1125 = 3.99 mA. Each branch is
* steered by tk (to cs when low) and dk = not tk (to vss when low); 2 um a finger as above.
XMt1 nt1 vbf vdco vdco sg13_lv_pmos w=18u l=0.26u ng=9
XMs1 cs tk0 nt1 vdco sg13_lv_pmos w=18u l=0.13u ng=9
XMd1 vss dk0 nt1 vdco sg13_lv_pmos w=18u l=0.13u ng=9
XIt0 tk0 tail0 en vdco vss sg13g2_nand2_1
XId0 dk0 tk0 vdco vss sg13g2_inv_1
XMt2 nt2 vbf vdco vdco sg13_lv_pmos w=36u l=0.26u ng=18
XMs2 cs tk1 nt2 vdco sg13_lv_pmos w=36u l=0.13u ng=18
XMd2 vss dk1 nt2 vdco sg13_lv_pmos w=36u l=0.13u ng=18
XIt1 tk1 tail1 en vdco vss sg13g2_nand2_1
XId1 dk1 tk1 vdco vss sg13g2_inv_1
XMt3 nt3 vbf vdco vdco sg13_lv_pmos w=72u l=0.26u ng=36
XMs3 cs tk2 nt3 vdco sg13_lv_pmos w=72u l=0.13u ng=36
XMd3 vss dk2 nt3 vdco sg13_lv_pmos w=72u l=0.13u ng=36
XIt2 tk2 tail2 en vdco vss sg13g2_nand2_1
XId2 dk2 tk2 vdco vss sg13g2_inv_1
XMt4 nt4 vbf vdco vdco sg13_lv_pmos w=144u l=0.26u ng=72
XMs4 cs tk3 nt4 vdco sg13_lv_pmos w=144u l=0.13u ng=72
XMd4 vss dk3 nt4 vdco sg13_lv_pmos w=144u l=0.13u ng=72
XIt3 tk3 tail3 en vdco vss sg13g2_nand2_1
XId3 dk3 tk3 vdco vss sg13g2_inv_1
XMt5 nt5 vbf vdco vdco sg13_lv_pmos w=288u l=0.26u ng=144
XMs5 cs tk4 nt5 vdco sg13_lv_pmos w=288u l=0.13u ng=144
XMd5 vss dk4 nt5 vdco sg13_lv_pmos w=288u l=0.13u ng=144
XIt4 tk4 tail4 en vdco vss sg13g2_nand2_1
XId4 dk4 tk4 vdco vss sg13g2_inv_1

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

*** Fine bank. Unit: NMOS 0.2 um / 0.15 um with source and drain on the tank node and the gate
*** driven by an inverter on vdco. Gate at vdco: channel inverted, about 0.2 fF more than with the
*** gate at 0 V (the kit's smallest practical switched step; 252.6 kHz measured at typ). Bit = 1 drives the
*** gate low: less capacitance, higher frequency. Bit k is 2^k unit fingers a side.
XIf7 f7g fine7 vdco vss sg13g2_inv_1
XMf7a ta f7g ta vss sg13_lv_nmos w=25.6u l=0.15u ng=128
XMf7b tb f7g tb vss sg13_lv_nmos w=25.6u l=0.15u ng=128
XIf6 f6g fine6 vdco vss sg13g2_inv_1
XMf6a ta f6g ta vss sg13_lv_nmos w=12.8u l=0.15u ng=64
XMf6b tb f6g tb vss sg13_lv_nmos w=12.8u l=0.15u ng=64
XIf5 f5g fine5 vdco vss sg13g2_inv_1
XMf5a ta f5g ta vss sg13_lv_nmos w=6.4u l=0.15u ng=32
XMf5b tb f5g tb vss sg13_lv_nmos w=6.4u l=0.15u ng=32
XIf4 f4g fine4 vdco vss sg13g2_inv_1
XMf4a ta f4g ta vss sg13_lv_nmos w=3.2u l=0.15u ng=16
XMf4b tb f4g tb vss sg13_lv_nmos w=3.2u l=0.15u ng=16
XIf3 f3g fine3 vdco vss sg13g2_inv_1
XMf3a ta f3g ta vss sg13_lv_nmos w=1.6u l=0.15u ng=8
XMf3b tb f3g tb vss sg13_lv_nmos w=1.6u l=0.15u ng=8
XIf2 f2g fine2 vdco vss sg13g2_inv_1
XMf2a ta f2g ta vss sg13_lv_nmos w=0.8u l=0.15u ng=4
XMf2b tb f2g tb vss sg13_lv_nmos w=0.8u l=0.15u ng=4
XIf1 f1g fine1 vdco vss sg13g2_inv_1
XMf1a ta f1g ta vss sg13_lv_nmos w=0.4u l=0.15u ng=2
XMf1b tb f1g tb vss sg13_lv_nmos w=0.4u l=0.15u ng=2
XIf0 f0g fine0 vdco vss sg13g2_inv_1
XMf0a ta f0g ta vss sg13_lv_nmos w=0.2u l=0.15u ng=1
XMf0b tb f0g tb vss sg13_lv_nmos w=0.2u l=0.15u ng=1

*** P unit: one fine unit a side each. pp: gate high at rest, pulled low while pp = 1 (less
*** capacitance, f up one LSB). pn: gate low at rest, driven high while pn = 1 (f down one LSB).
XIpp ppg pp vdco vss sg13g2_inv_1
XMppa ta ppg ta vss sg13_lv_nmos w=0.2u l=0.15u ng=1
XMppb tb ppg tb vss sg13_lv_nmos w=0.2u l=0.15u ng=1
XIpn png pn vdco vss sg13g2_buf_1
XMpna ta png ta vss sg13_lv_nmos w=0.2u l=0.15u ng=1
XMpnb tb png tb vss sg13_lv_nmos w=0.2u l=0.15u ng=1
.ends ft_dco
