* ft_buf: tank-driven output buffer on vclk: a chain of six AC-coupled split-gate inverters from
*   ta to clk_out (200 fF), with a duty loop that holds clk_out's mean at vclk/2.
*   Why split gates: at 1.0 V an lv inverter held at its own trip point (~0.5 V) has both devices
*   at Vth, in weak inversion (5 uA/um); such a chain loses swing at every stage at 4.8 GHz (a
*   self-biased chain fell from the tank's 0.46 V pp to 0.06 V pp in four stages at typ). Here each
*   device has its own coupling MIM: the NMOS gate rests at vbn (~0.70 V, an ibias diode), so every
*   stage carries a standing ~50 uA per um of NMOS, and the PMOS gate rests at its stage's mean
*   output through a resistor, so the PMOS carries the same current and the output's mean sits
*   where the two balance. Every stage's input is re-centred by its MIMs, so no stage passes on a
*   DC error. The last stage's NMOS gate rests instead at the duty loop's output vo: an OTA
*   compares clk_out's mean (two RC sections) with 0.488 x vclk (rppd divider) and moves vo until
*   they match, which takes out the chain's threshold mismatch and the corner's N/P skew. The
*   reference sits 1.2% below vclk/2: with vclk/2 itself, the edges' shapes and the OTA's finite
*   gain put the duty at vclk/2 1.0-1.8% above 50% (hand runs, one sample a corner).
* Ports: ta tb (tank, 0 V DC, +-0.25 V a side; 12.5 fF and 4.6 kohm a side at 4.8 GHz, equal on
*   both by a twin of stages 1 and 2 on tb), clk_out (CMOS into 200 fF), ibias
*   (50 uA sourced into the block by ft_bias into a 1 um NMOS diode; the node sits at 0.71 V at
*   typ and slow, 0.69 V at fast), vclk (1.0 V clock rail, LDO B), vss. Nothing is drawn from vdd.
* Budget: duty 50 +- 2% nominal, 46-54% as mean +- 3 sigma over 16 mismatch samples at every
*   corner; about 3.6 mW from vclk at typ.
.subckt ft_buf ta tb clk_out ibias vclk vss
* ---- bias ----
* diode for ibias: 1 um at 50 uA puts vbn ~0.2 V above the trip point, the split-gate boost
* (at slow: a 2 um diode with a 3 um vbp diode gave 0.39 V pp at clk_out, 1 um with 1 um 0.80 V
* pp, 0.8 um with 0.8 um only 0.83 V pp for 7% more power at typ)
XMbd ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u
* vbn filter: 5 kohm rppd and 216 fF MIM, pole ~140 MHz: the 4.8 GHz that the gate bias
* resistors return is 7-16 mV pp at vbn and 2-5 mV pp at ibias
XRvb ibias vbn vss rppd w=0.5u l=10u b=0
XCvb vbn vss cap_cmim w=12u l=12u
* PMOS bias of the last stage: a 1 um NMOS at vbn sinks 50 uA from a 2 um PMOS diode, so vbp
* sits 0.64-0.66 V below vclk (a 1 um diode gave 0.08 V pp more swing at slow for 0.1 mW more
* at typ; 3 um, 0.07 V pp less)
XMvn vbp vbn vss vss sg13_lv_nmos w=1u l=0.13u
XMvp vbp vbp vclk vclk sg13_lv_pmos w=2u l=0.13u ng=2
* 216 fF from vbp to vclk: the last PMOS's Vsg follows vclk's ripple and its gate's 4.8 GHz
XCvp vbp vclk cap_cmim w=12u l=12u
* ---- stage 1 on ta, and its twin on tb ----
* coupling MIMs at the kit's least side, 7 um (73 fF), many times the 2/4 um gates: 92% of the
* tank's swing reaches gn1 (0.44 of 0.48 V pp at typ)
XCn1 ta gn1 cap_cmim w=7u l=7u
XCp1 ta gp1 cap_cmim w=7u l=7u
* gate bias resistors: 21 kohm rppd, high-pass ~100 MHz with 73 fF; long so that the tank sees
* little loss through them
XRn1 gn1 vbn vss rppd w=0.5u l=40u b=0
XRp1 gp1 d1 vss rppd w=0.5u l=40u b=0
* 2/4 um: ~12.5 fF on the tank with its MIMs (20 fF allowed); d1 swings 0.49-0.67 V pp
XMn1 d1 gn1 vss vss sg13_lv_nmos w=2u l=0.13u
XMp1 d1 gp1 vclk vclk sg13_lv_pmos w=4u l=0.13u ng=2
* twin of stage 1 on tb, loaded by a twin of stage 2 (its output d2d open), so both tank sides
* see one load: Miller on stage 1 depends on what it drives (without it: 9.8 fF on ta, 12.9 on tb)
XCn1d tb gn1d cap_cmim w=7u l=7u
XCp1d tb gp1d cap_cmim w=7u l=7u
XRn1d gn1d vbn vss rppd w=0.5u l=40u b=0
XRp1d gp1d d1d vss rppd w=0.5u l=40u b=0
XMn1d d1d gn1d vss vss sg13_lv_nmos w=2u l=0.13u
XMp1d d1d gp1d vclk vclk sg13_lv_pmos w=4u l=0.13u ng=2
XCn2d d1d gn2d cap_cmim w=7u l=7u
XCp2d d1d gp2d cap_cmim w=7.2u l=7.2u
XRn2d gn2d vbn vss rppd w=0.5u l=20u b=0
XRp2d gp2d d2d vss rppd w=0.5u l=20u b=0
XMn2d d2d gn2d vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMp2d d2d gp2d vclk vclk sg13_lv_pmos w=6u l=0.13u ng=3
* ---- stages 2-5: each ~1.6x the last (a test chain of split-gate stages at fan-out 1.5 held
* 0.63-0.72 V pp at slow; plain self-biased stages at fan-out 2 fell to 0.04 V pp) ----
* coupling MIMs ~8x the gate they feed (about 1.6 fF per um of gate width), 7 um least side;
* gate bias resistors 10.5 kohm (20 um) or 5.3 kohm (10 um) for the larger MIMs: high-pass
* corners 50-300 MHz, 16x or more below 4.8 GHz, time constants 3 ns or less
XCn2 d1 gn2 cap_cmim w=7u l=7u
XCp2 d1 gp2 cap_cmim w=7.2u l=7.2u
XRn2 gn2 vbn vss rppd w=0.5u l=20u b=0
XRp2 gp2 d2 vss rppd w=0.5u l=20u b=0
XMn2 d2 gn2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMp2 d2 gp2 vclk vclk sg13_lv_pmos w=6u l=0.13u ng=3
XCn3 d2 gn3 cap_cmim w=7u l=7u
XCp3 d2 gp3 cap_cmim w=9.2u l=9.2u
XRn3 gn3 vbn vss rppd w=0.5u l=20u b=0
XRp3 gp3 d3 vss rppd w=0.5u l=20u b=0
XMn3 d3 gn3 vss vss sg13_lv_nmos w=5u l=0.13u ng=5
XMp3 d3 gp3 vclk vclk sg13_lv_pmos w=10u l=0.13u ng=5
XCn4 d3 gn4 cap_cmim w=8.3u l=8.3u
XCp4 d3 gp4 cap_cmim w=11.7u l=11.7u
XRn4 gn4 vbn vss rppd w=0.5u l=10u b=0
XRp4 gp4 d4 vss rppd w=0.5u l=10u b=0
XMn4 d4 gn4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XMp4 d4 gp4 vclk vclk sg13_lv_pmos w=16u l=0.13u ng=8
XCn5 d4 gn5 cap_cmim w=10.5u l=10.5u
XCp5 d4 gp5 cap_cmim w=14.9u l=14.9u
XRn5 gn5 vbn vss rppd w=0.5u l=10u b=0
XRp5 gp5 d5 vss rppd w=0.5u l=10u b=0
XMn5 d5 gn5 vss vss sg13_lv_nmos w=13u l=0.13u ng=13
XMp5 d5 gp5 vclk vclk sg13_lv_pmos w=26u l=0.13u ng=13
* ---- stage 6, the driver: 22/44 um into 200 fF plus ~50 fF of its own drains ----
* (28/56 with a 16/32 stage 5 gave 0.07 V pp more at slow for 0.26 mW more at typ, at a weaker
* boost; a stronger boost bought more swing for each mW)
XCn6 d5 gn6 cap_cmim w=13.7u l=13.7u
XCp6 d5 gp6 cap_cmim w=19.4u l=19.4u
* NMOS gate from the duty loop through 2.6 kohm: with 282 fF its pole is ~220 MHz, well above
* the loop's crossover (10.5 kohm put it at 54 MHz and the loop rang at ~60 MHz at slow)
XRn6 gn6 vo vss rppd w=0.5u l=5u b=0
XRp6 gp6 vbp vss rppd w=0.5u l=10u b=0
XMn6 clk_out gn6 vss vss sg13_lv_nmos w=22u l=0.13u ng=11
XMp6 clk_out gp6 vclk vclk sg13_lv_pmos w=44u l=0.13u ng=22
* ---- duty loop ----
* clk_out's mean: two 10.5 kohm RC sections (73 fF MIM, then the OTA's gate), poles ~200 and
* ~300 MHz; ripple at the OTA's input 2-4 mV pp
XRl1 clk_out va1 vss rppd w=0.5u l=20u b=0
XCl1 va1 vss cap_cmim w=7u l=7u
XRl2 va1 va vss rppd w=0.5u l=20u b=0
* reference 0.488 x vclk: 21 kohm rppd legs (24 uA), 0.5x42 and 0.5x40 um, 0.34% mismatch
* each; equal MIMs to vclk and to vss keep the ratio at every frequency
XRr1 vclk vr vss rppd w=0.5u l=42u b=0
XRr2 vr vss vss rppd w=0.5u l=40u b=0
XCr1 vr vss cap_cmim w=7u l=7u
XCr2 vr vclk cap_cmim w=7u l=7u
* OTA: NMOS pair 8/2 um and PMOS mirror 4/1 um for ~2 mV of input offset (sigma, from the kit's
* mismatch figures: 0.2% of duty); resistor tail 21 kohm (~8 uA: no headroom for a current
* source with the inputs at 0.47 V at slow).
* vo rises when clk_out's mean is above the reference: the last NMOS pulls harder, duty falls
XMo1 x1 va so vss sg13_lv_nmos w=8u l=2u ng=4
XMo2 vo vr so vss sg13_lv_nmos w=8u l=2u ng=4
XRot so vss vss rppd w=0.5u l=40u b=0
XMo3 x1 x1 vclk vclk sg13_lv_pmos w=4u l=1u ng=2
XMo4 vo x1 vclk vclk sg13_lv_pmos w=4u l=1u ng=2
* loop's dominant pole: 1.2 pF MIM at vo. The last stage's gain from gn6's DC to clk_out's mean
* is highest at slow, where its swing is least (1.9 at typ and 4.7 at slow on an earlier cut),
* so the loop is fastest at slow: it settles in ~30 ns there and ~35 ns at fast (2.4 pF: still
* drifting at 54 ns at fast; 0.6 pF: overshoot at slow). The OTA's finite gain (~25) leaves clk_out's mean 5-9 mV
* above the reference; the reference's 1.2% offset takes that in
XCo vo vss cap_cmim w=28u l=28u
.ends ft_buf
