* ft_div_cml: CML divide-by-2, first stage of the feedback divider (DCO 4.8 GHz -> 2.4 GHz).
*
* Two resistor-loaded CML latches in a ring (A tracks while ckp is high, B while ckn is high;
* B feeds A inverted). The tank (0 V DC, +-0.25 V a side) is AC-coupled by kit MIM caps onto
* the gates of the clock transistors, which are biased through kit rhigh resistors from a diode
* carrying ibias. The clock transistors are tail-less (sources at vss): each is its own current
* source at the mirrored bias, and the tank swing steers the current between the track and hold
* pairs. This saves one device of headroom on vclk (0.95 V at slow).
*
* Ports: ckp ckn  tank sides (AC-coupled inside)
*        rst      1 (vclk logic) holds q low; released, the ring restarts from that state on the
*                 next ckp rising edge (within one input period of the release). Tied low in
*                 ft_top: the divider's reset holds the TSPC stages and the retimer only
*        q qb     outputs of latch A (CML levels below vclk), into ft_c2c
*        ibias    50 uA sourced into the block (from ft_bias), into the bias diode
*        vclk vss clock-path rail (LDO B, 1.0 V) and ground
*
* Budget: 2.4 mA from vclk; divide to >= 6.2 GHz at slow, 4.5-5.3 GHz at every corner; load on
* the tank <= 20 fF a side.
.subckt ft_div_cml ckp ckn rst q qb ibias vclk vss

* ---- input coupling and clock bias ----
* 7 x 7 um MIM (75 fF, the model's smallest): with the two 6 um clock gates behind it the tank
* sees ~18 fF a side and the gates get ~80% of the tank swing (+-0.2 V).
XCp ckp gp cap_cmim w=7u l=7u
XCn ckn gn cap_cmim w=7u l=7u
* rhigh 0.5 x 5 um (~16 kOhm): corner of the coupling high-pass (16 kOhm x ~95 fF) ~100 MHz,
* far below 4.5 GHz; at 4.8 GHz it is 10x the gate node's reactance, a small loss on the tank.
XRbp ibias gp vss rhigh w=0.5u l=5u b=0
XRbn ibias gn vss rhigh w=0.5u l=5u b=0
* bias diode: one 1 um finger at 50 uA sets the clock gates ~0.25 V above threshold (0.71 V at
* typ), tracking process and temperature; with +-0.2 V of clock on top, each clock transistor
* swings from nearly off (0.5 V) to a hard switch (0.9 V), so the current is fully steered.
XMb ibias ibias vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* 10 x 10 um MIM (150 fF): keeps the tank's common-mode (second harmonic) off the bias node.
XCb ibias vss cap_cmim w=10u l=10u

* ---- latch A: track on gp (ckp), hold on gn (ckn); output q (qb its complement) ----
* rppd 1 x 6.5 um (~1.75 kOhm): ~0.28 mA steered gives ~0.49 V single-ended swing at typ
* (0.38 V at slow, 0.57 V at fast) for ft_c2c, and at the balanced point (0.14 mA a side,
* gm/I ~ 9/V) a latch gain gm*R ~ 2.2, so the ring leaves its symmetric state; RC ~ 35 ps.
* With 1 x 5.5 um the gain at slow fell short: below 3.7 GHz the ring settled symmetric.
XRA1 vclk q vss rppd w=1u l=6.5u b=0
XRA2 vclk qb vss rppd w=1u l=6.5u b=0
* data pair 4 um: with only ~0.75 V between the output level and vss for two devices, 2 um
* pairs starve (balanced gain ~1, the ring settled symmetric and never divided); 4 um carries
* 0.15 mA a side at ~0.65 V of gate-source and leaves ~0.1 V for the clock switch.
XMA1 qb dap sa vss sg13_lv_nmos w=4u l=0.13u ng=4
XMA2 q dan sa vss sg13_lv_nmos w=4u l=0.13u ng=4
* latch pair 4 um, like the data pair: regeneration gain gm*R ~ 2 in the hold half period.
XMA3 qb q ha vss sg13_lv_nmos w=4u l=0.13u ng=4
XMA4 q qb ha vss sg13_lv_nmos w=4u l=0.13u ng=4
* clock transistors 6 x 1 um (6x the bias diode): a ~250 Ohm switch at 0.9 V of gate; 6 um
* keeps the input at ~18 fF a side (two such gates behind the 75 fF coupling cap).
XMA5 sa gp vss vss sg13_lv_nmos w=6u l=0.13u ng=6
XMA6 ha gn vss vss sg13_lv_nmos w=6u l=0.13u ng=6

* ---- latch B: track on gn (ckn), hold on gp (ckp); input from A, output fed back inverted ----
XRB1 vclk dap vss rppd w=1u l=6.5u b=0
XRB2 vclk dan vss rppd w=1u l=6.5u b=0
* same sizes as latch A (symmetric load on both clock sides). B's data pair is wired inverting
* (q high pulls dap low), and A follows dap: that inversion makes the ring divide by 2.
XMB1 dap q sb vss sg13_lv_nmos w=4u l=0.13u ng=4
XMB2 dan qb sb vss sg13_lv_nmos w=4u l=0.13u ng=4
XMB3 dap dan hb vss sg13_lv_nmos w=4u l=0.13u ng=4
XMB4 dan dap hb vss sg13_lv_nmos w=4u l=0.13u ng=4
XMB5 sb gn vss vss sg13_lv_nmos w=6u l=0.13u ng=6
XMB6 hb gp vss vss sg13_lv_nmos w=6u l=0.13u ng=6

* ---- reset: pulls q low in latch A and dap low in latch B ----
* A ring of two latches has no static state that both track phases accept, so each latch gets
* its own pull-down, each stronger than the other latch's track phase: A's track then sees
* dap < dan (q stays low), B's track sees q < qb and pulls dan only to the CML low, above dap.
* Released, q rises on the first ckp rising edge after release (whichever phase it fell in).
* 2 um at Vgs = 1.0 V (~0.5 mA in triode) pulls its node below 0.3 V against the 1.75 kOhm load
* and the other latch's data pair; a 1 um device left the ring dividing under reset.
XMR1 q rst vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMR2 dap rst vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* dummies with their gates at vss on qb and dan: equal drain capacitance on both sides.
XMR3 qb vss vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMR4 dan vss vss vss sg13_lv_nmos w=2u l=0.13u ng=2

.ends ft_div_cml
