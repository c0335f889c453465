* ft_ldo: PMOS-pass low-dropout regulator of Funnel-Tank (IHP SG13G2, 1.2 V).
* vout = 2 x vref = 1.00 V from vin = vdd (1.08-1.26 V). Two instances in the IP: A feeds the DCO
* (vdco, up to 4 mA), B feeds the clock path (vclk, about 6 mA).
* Loop: PMOS-input error amplifier (resistor tail from vin, NMOS mirror, so its output o1 is
* referred to vss) -> NMOS common source XM5 -> PMOS diode XM6 -> pass device XMP (XM6 and XMP
* form a 1:50 mirror). The gate g hangs from vin through the diode, so at high frequency it rides
* on vin and the pass device's Vsg stays quiet. The output capacitor sets the loop's dominant pole;
* the lag network Rz-Cz on o1 lowers the amplifier's gain above 30 kHz so the gate pole stays
* beyond the unity-gain frequency (output-capacitor compensation).
* Ports: vin vref en vout vss
*   vin   supply (vdd)          vref  0.50 V from ft_bias (gate input, no DC current)
*   en    1 = on (0/1.2 V logic level); 0 pulls the pass gate to vin and stops the amplifier
*   vout  regulated 1.00 V      vss   ground
* Budget: quiescent about 0.1 mW at 6 mA load (driver current is 1/50 of the load);
* pass device drops under 50 mV at 8 mA at ss/125 C with its gate at vss (so that the supply
* ripple at slow does not reach dropout).
* Output decoupling inside the cell: 1.5 nF of NMOS capacitors, 120 000 um2 of thin-oxide gate
* (0.12 mm2), plus the blocks' own decoupling.
.subckt ft_ldo vin vref en vout vss

* ---- enable, buffered on vin by kit cells ----
Xie1 enb en vin vss sg13g2_inv_1      $ enb = not en
Xie2 enh enb vin vss sg13g2_inv_1     $ enh = en

* ---- pass device and its gate driver ----
XMP vout g vin vin sg13_lv_pmos w=2000u l=0.13u ng=200  $ pass: 25 mA at 80 mV with g at 0 (ss, 125 C), so 8 mA drops about 26 mV; 10 um fingers
XM6 g g vin vin sg13_lv_pmos w=40u l=0.13u ng=4         $ diode, 1:50 of the pass device: 120 uA at 6 mA keeps the gate pole near 50 MHz
XM5 g o1 vss vss sg13_lv_nmos w=20u l=0.3u ng=2         $ common source that sinks the diode current; gm near that of XM6
XMoff g enh vin vin sg13_lv_pmos w=1u l=0.13u           $ en = 0: gate to vin, pass off

* ---- error amplifier: PMOS pair at vref = 0.5 V, resistor tail from vin ----
XM1 d1 vrefi s vin sg13_lv_pmos w=20u l=0.5u ng=2       $ input on the filtered vref; weak inversion (3 uA) for gm/I
XM2 o1 fb s vin sg13_lv_pmos w=20u l=0.5u ng=2          $ input on the feedback tap
XM3 d1 d1 vss vss sg13_lv_nmos w=2u l=0.5u              $ mirror load, diode
XM4 o1 d1 vss vss sg13_lv_nmos w=2u l=0.5u              $ mirror load, output: o1 referred to vss
XRt vin s vss rppd w=0.5u l=40u b=0                     $ 21 kohm tail: 6-10 uA from the 0.13-0.2 V left above the pair (no room for a current source at 1.08 V)
XMpd o1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u         $ en = 0: o1 to vss, XM5 off
XRz o1 z vss rppd w=0.5u l=120u b=0                     $ lag network: 62 kohm sets the amplifier's high-frequency gain
XCz z vss cap_cmim w=41u l=41u                          $ 2.5 pF: lag pole about 30 kHz, zero 1 MHz

* ---- local vref filter: the pair's gate capacitance to its tail (which rides on vin) would
* otherwise put supply ripple onto the shared vref
XRv vref vrefi vss rhigh w=0.5u l=100u b=0              $ 300 kohm (no DC current)
XCv vrefi vss cap_cmim w=58u l=58u                      $ 5 pF: ripple kicked back by the pair's 0.15 pF is divided by 30; 0.1 MHz pole

* ---- feedback divider: vout/2 ----
XRf1 vout fb vss rppd w=0.5u l=96u b=0                  $ 50 kohm
XRf2 fb vss vss rppd w=0.5u l=96u b=0                   $ 50 kohm: 10 uA through the divider

* ---- output decoupling ----
XMC vss vout vss vss sg13_lv_nmos w=30000u l=4u ng=3000 $ 1.5 nF NMOS capacitor (12.4 fF/um2); L = 4 um keeps its channel resistance low to 1 GHz
.ends ft_ldo
