* ft_bbpd: bang-bang phase detector on vclk (1.0 V, LDO B).
* A StrongARM sense amplifier clocked by ref_clk samples div_clk against vref (0.6 x vclk from a
* kit-resistor divider); an SR latch of kit NAND cells holds the decision for the whole period.
* early = 1 when div_clk rose before ref_clk (div_clk already high when ref_clk rises).
* Ports: ref_clk (from ft_refrx), div_clk (last TSPC stage, full swing on vclk), early (to the
*   logic, vclk levels; the logic captures it on ref_clk's falling edge), en (0/1.2 V from the
*   logic; 0 stops the clock and data paths and opens the vref divider), vclk, vss.
* Budget: offset <= 2 ps, decided within 1 ns for a 1 ps input, detector + receiver ~0.3 mW.
* Timing: the StrongARM decides some 20-40 ps after its clock crosses mid-rail (tail turn-on and
*   integration). The data path copies the clock path cell for cell and load for load, then adds
*   an inverter pair (XD1, XD2) whose delay equals that aperture, so the offset stays near zero
*   as the corner moves both.
* Measured (bench bbpd, benches/bbpd.sp, schematic with estimated wire loads; offset from the
*   rising sweep, 0.25 ps a cycle):
*   offset_signed_ps: typ -0.42, slow -2.38, fast +5.99 (limit 2: misses at slow and fast)
*   sign_ok 1 at typ, slow, fast; pbbpd_mw (receiver + detector, vclk): typ 0.048, slow 0.045,
*   fast 0.059
*   decide_ns at +-1 ps about the offset: slow 1.42 (over 1 ns), fast 0.64; typ: early did not
*   toggle at -1 ps (hysteresis of about 1 ps left after the latch buffers), so the run fails
.subckt ft_bbpd ref_clk div_clk early en vclk vss
* enable from the logic (0/1.2 V) rebuffered on vclk; smallest cell, it switches rarely
Xben en_b en vclk vss sg13g2_buf_1
* clock path: gate (en) then inv_8, which drives the tail and the four reset PMOS (~8 fF) with a
* sharp edge so that the aperture is short
XGc ck_n ref_clk en_b vclk vss sg13g2_nand2_2
XIc ck ck_n vclk vss sg13g2_inv_8
* data path: the same two cells as the clock path ...
XGd d_n div_clk en_b vclk vss sg13g2_nand2_2
XId d0 d_n vclk vss sg13g2_inv_8
* ... with a replica of the clock's gate load (tail 4 um NMOS, reset PMOS 4 x 0.5 um) so both
* cells see the same load and their delays match over corners
XMrn vss d0 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
XMrp vclk d0 vclk vclk sg13_lv_pmos w=2u l=0.13u ng=4
* aperture delay: inv_2 then inv_4 (fanout ~2 each, into the 4 um input gate) matched the
* StrongARM's aperture at typ and slow (swept: inv_1 pair 45 ps late, inv_4/inv_8 pair with an
* 8 um tail 16 ps late)
XD1 d1 d0 vclk vss sg13g2_inv_2
XD2 din d1 vclk vss sg13g2_inv_4
* StrongARM. Tail 4 um: with the 4 um pair it sets the aperture equal to XD1+XD2 (8 um: 16 ps
* shorter aperture; 2 um: slower than the data path by > 20 ps at slow)
XM1 tl ck vss vss sg13_lv_nmos w=4u l=0.13u ng=4
* input pair 4 um: vref at 0.6 V leaves ~0.2 V of overdrive; sigma(Vos) ~ 5 mV -> ~0.2 ps at
* the 25 mV/ps slope of din
XM2 xa din tl vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3 xb vref tl vss sg13_lv_nmos w=4u l=0.13u ng=2
* regenerative pairs: minimum useful width, small load on xa/xb and oa/ob for a fast decision
XM4 oa ob xa vss sg13_lv_nmos w=1u l=0.13u ng=1
XM5 ob oa xb vss sg13_lv_nmos w=1u l=0.13u ng=1
XM6 oa ob vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XM7 ob oa vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
* resets of outputs and inner nodes: 0.5 um restores them within the 3.3 ns low phase and the
* inner resets remove memory from one decision to the next
XM8 oa ck vclk vclk sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 ob ck vclk vclk sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 xa ck vclk vclk sg13_lv_pmos w=0.5u l=0.13u ng=1
XM11 xb ck vclk vclk sg13_lv_pmos w=0.5u l=0.13u ng=1
* vref = 0.6 x vclk: rhigh 30 um (~82 kohm) over 44 um (~120 kohm), ~5 uA; 0.6 rather than 0.5
* gives the reference transistor enough overdrive to decide quickly when din is low
XR2 vclk vref vss rhigh w=0.5u l=30u b=0
XR3 vref vrb vss rhigh w=0.5u l=44u b=0
* divider switch: 2 um (~1 kohm) is 1% of the lower leg
XMs vrb en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* vref decoupling: 20 x 20 um MIM ~ 0.6 pF holds the kickback of one decision below 1 mV, so
* vref keeps no memory of the last decisions
XC2 vref vss cap_cmim w=20u l=20u
* output buffers: isolate the StrongARM outputs from the latch, whose input load depends on its
* state (without them the detector showed hysteresis of more than 1 ps)
XBa sa oa vclk vss sg13g2_buf_1
XBb sb ob vclk vss sg13g2_buf_1
* SR latch (active-low set/reset): both inputs high during reset, so early holds a full period
XL1 q sa qb vclk vss sg13g2_nand2_1
XL2 qb sb q vclk vss sg13g2_nand2_1
* output: inv_2 drives the logic's bridge (~10 fF) and the wire; a dummy inv_2 on q balances
* the latch
XIo early qb vclk vss sg13g2_inv_2
XIdm qdum q vclk vss sg13g2_inv_2
* wire: early to the logic, ~50 um of Metal2 at ~0.2 fF/um
Cw_early early vss 10f
.ends ft_bbpd
