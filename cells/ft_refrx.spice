* ft_refrx: reference receiver. Takes the external 150 MHz reference (0..vdd square wave from a
* 50 ohm source, 50 ps edges), AC-couples it onto a self-biased inverter on vclk and buffers it
* into ref_clk, a full-swing vclk clock in phase with ref (rising ref -> rising ref_clk).
* Ports: ref (external reference), ref_clk (to ft_bbpd, the peak detector's comparator clock and
*   the logic's clock), vclk (1.0 V, LDO B), vss.
* Budget: detector and receiver together about 0.3 mW; ref_clk 20-80% edge <= 40 ps at typ.
* Load: ft_bbpd (a NAND and an inverter input, ~10 fF) + peak detector clock (~10 fF) + logic
*   clock (~10 fF) + the wire below (Cw_refclk, 30 fF): about 60 fF.
* Input: 150 fF MIM in series with ~12 fF of gate; the self-bias settles in ~30 ns from a cold
*   start (tau = 200 kohm x 150 fF), so a bench or the loop must let the reference run first.
* Measured: bench bbpd (benches/bbpd.sp, hand runs through build/spice/<corner>.spice, schematic
*   with estimated wire loads, with ft_bbpd as its load):
*                         typ     slow    fast
*   trx_ps               95.0   127.7    73.5   (ref at vdd/2 to ref_clk at vclk/2)
*   refclk_edge_ps       34.5    48.6    25.2   (20-80%; target <= 40 at typ)
*   trx_ps_per_mv        0.145   0.212   0.099  (delay falls as vclk rises)
*   power: with ft_bbpd 0.049 / 0.044 / 0.056 mW on vclk (the receiver alone ~0.026 mW at typ,
*   scratch run)
.subckt ft_refrx ref ref_clk vclk vss
* AC coupling: 10x10 um MIM ~150 fF against ~12 fF of inverter gate keeps ~92% of the 1.2 V step
XC1 ref rin cap_cmim w=10u l=10u
* self-bias: rhigh 0.5 x 74 um ~ 200 kohm from the inverter's output to its input; with the 150 fF
* the bias tracks the trip point with tau ~ 30 ns >> the 3.3 ns half period (about 0.1 V droop)
XR1 rin a1 vss rhigh w=0.5u l=74u b=0
* first inverter 3/6 um: P twice N puts the trip point near vclk/2; it sees a +-0.55 V swing,
* so it conducts only during the edges. Sized for fanout 4 into the output stage (1/2 um gave
* a 64 ps ref_clk edge, 2/4 um 41 ps).
XMn1 a1 rin vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMp1 a1 rin vclk vclk sg13_lv_pmos w=6u l=0.13u ng=2
* output inverter 12/24 um: drives the ~60 fF ref_clk net with a ~34 ps 20-80% edge at typ
XMn2 ref_clk a1 vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XMp2 ref_clk a1 vclk vclk sg13_lv_pmos w=24u l=0.13u ng=12
* wire: ref_clk routed to detector, peak detector and logic, ~150 um of Metal2 at ~0.2 fF/um
Cw_refclk ref_clk vss 30f
.ends ft_refrx
