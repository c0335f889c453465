* ft_refrx: reference receiver, built from copies of the divided clock's cells, on vclk.
*
* The detector compares ref_clk with div_clk, so a change of vclk must move both alike. The
* divided clock's last cells are ft_c2c, the first TSPC stage (ft_div_tspc) and the retimer's
* set node, keeper and driver (ft_retime); the reference passes through copies of the same:
*   front end   the 0..vdd reference (150 MHz, 50 ohm source) AC-coupled through a capacitive
*               divider onto rp, which rests at rn, a bias at the CML divider's common mode;
*               rp and rn drive the reference's own ft_c2c (in ft_top, its input's high-pass set
*               ten times lower than the divider's for 150 MHz), whose output returns as rc
*   A, B        two copies of the first TSPC stage clocked by rc: A divides by two, B takes A's
*               q, so their q outputs rise on alternate rc edges, each through the transistors
*               and loads of the divider's first stage
*   SA, SB      selects taken on rc's falling edge: SA is high through the rc period in which A's
*               q rises (as the retimer's M is through the q1 period it lets through)
*   set node    two stacks like the retimer's, a keeper and the same driver into ref_clk; the
*               node is released while rc is low
* Each ref_clk edge thus comes from rc's edge through one TSPC stage's rising q path, a stack and
* the driver, as div_clk's edge comes from c2's. The retimer carries these copies' extra loads
* as dummies. Sizes here are those of the originals; keep them equal.
*
* Ports: ref       external reference (0..vdd, 50 ohm source)
*        rp rn     to the reference's ft_c2c: rp swings about +-0.25 V around rn
*        rc        that ft_c2c's output
*        ref_clk   to the detector, the level detector's clock and the logic's clock
*        vclk vss  clock-path rail (LDO B, 1.0 V) and ground
* Always on: the logic's clock comes through here, so nothing from the logic enables it.
* Start-up: rp settles with ~30 ns (160 kohm x 180 fF); a bench or the loop lets the reference
* run first, or holds it at vdd/2 until its first edge.

* ---- copy of ft_div_tspc (toggle) ----
.subckt ft_refrx_tg ck q qb vclk vss
XM1 a z vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM2 x ck a vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM3 x z vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XM4 y ck vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM5 y x b vss sg13_lv_nmos w=2u l=0.13u ng=1
XM6 b ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM7 z y vclk vclk sg13_lv_pmos w=3u l=0.13u ng=1
XM8 z ck c vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM9 c y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* the reset device, its gate at vss: the same capacitance on y
XM10 y vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM11 q z vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM12 q z vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM13 qb q vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM14 qb q vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
.ends ft_refrx_tg

* ---- ft_div_tspc's transistors as a D flop: q = d on ck's rising edge ----
.subckt ft_refrx_df ck d q qb vclk vss
XM1 a d vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM2 x ck a vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM3 x d vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XM4 y ck vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM5 y x b vss sg13_lv_nmos w=2u l=0.13u ng=1
XM6 b ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM7 z y vclk vclk sg13_lv_pmos w=3u l=0.13u ng=1
XM8 z ck c vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM9 c y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* the toggle's own first-stage gates on z, here as dummies
XM1d vclk z vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM3d vss z vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XM10 y vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM11 q z vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM12 q z vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM13 qb q vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM14 qb q vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
.ends ft_refrx_df

* ---- select: q = d on ck's rising edge, the retimer's TSPC flop with its second input high ----
.subckt ft_refrx_sel ck d q vclk vss
XM1a n1 d vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM1b n1 vclk vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM2 x ck n1 vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM3a x d n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3b n2 vclk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM4 y ck vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM5 y x b2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XM6 b2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM7 zq y vclk vclk sg13_lv_pmos w=3u l=0.13u ng=1
XM8 zq ck c vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM9 c y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM11 q zq vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM12 q zq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends ft_refrx_sel

* ---- q1's loads in the divider other than its set stack ----
* the second TSPC stage's clock gates (1.5 + 2 um PMOS, 2 + 1.5 um NMOS), the retimer's
* select-clock inverter 0.75/1.5 um and behind it the select flop's clock gates (3 + 2 um PMOS,
* 4 + 1.5 um NMOS), and q1's ~20 um route to the retimer
.subckt ft_refrx_qload q vclk vss
XL1 vclk q vclk vclk sg13_lv_pmos w=3.5u l=0.13u ng=1
XL2 vss q vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1
XLn ck q vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XLp ck q vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XL3 vclk ck vclk vclk sg13_lv_pmos w=5u l=0.13u ng=2
XL4 vss ck vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2
Cw q vss 4f
.ends ft_refrx_qload

.subckt ft_refrx ref rp rn rc ref_clk vclk vss

* ---- front end ----
* coupling 7x7 um MIM (~75 fF) into 8x8 um (~96 fF) to vss plus ~8 fF of pair gate: about 0.42 of
* the 1.2 V step, +-0.25 V at rp, the swing ft_div_cml gives its ft_c2c a side
XC1 ref rp cap_cmim w=7u l=7u
XC2 rp vss cap_cmim w=8u l=8u
* rp's bias from rn: rhigh 0.5 x 60 um (~160 kohm); with ~180 fF the corner is ~5 MHz, far below
* 150 MHz, so rp's swing stays centred on rn through a half period
XRb rp rn vss rhigh w=0.5u l=60u b=0
* rn = 0.75 vclk (~0.75 V), the CML divider's output common mode (vclk minus half its 0.49 V
* swing), moving with vclk as that common mode does: rppd 0.5 x 20 um over 0.5 x 60 um,
* ~41 kohm in all, ~24 uA
XR1 vclk rn vss rppd w=0.5u l=20u b=0
XR2 rn vss vss rppd w=0.5u l=60u b=0
* 20x20 um MIM (~0.6 pF) holds rn against the pair's kickback: ~4 ns with the divider's ~8 kohm
XCb rn vss cap_cmim w=20u l=20u

* ---- two copies of the first TSPC stage, on alternate rc edges ----
XA rc qa qba vclk vss ft_refrx_tg
XB rc qa qb qbb vclk vss ft_refrx_df
XLa qa vclk vss ft_refrx_qload
XLb qb vclk vss ft_refrx_qload
* qb's copy of B's first-stage input on qa
XLb1 vclk qb vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XLb2 vss qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1

* ---- selects on rc's falling edge (rcb rising): 0.5/1 um inverter, it drives two flop clocks ----
XNi rcb rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPi rcb rc vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XSA rcb qba sa vclk vss ft_refrx_sel
XSB rcb qbb sb vclk vss ft_refrx_sel

* ---- set node: two stacks as the retimer's (4 um each, the copy's q on top) ----
XNa1 ddr qa nda vss sg13_lv_nmos w=4u l=0.13u ng=2
XNa2 nda sa vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XNb1 ddr qb ndb vss sg13_lv_nmos w=4u l=0.13u ng=2
XNb2 ndb sb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* released while rc is low: off before A or B rises, as the retimer's pull-up is at its set
XPdr ddr rc vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
* keeper and driver as the retimer's
XNkr ddr ref_clk vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XPkr ddr ref_clk vclk vclk sg13_lv_pmos w=0.3u l=0.5u ng=1
XNor ref_clk ddr vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XPor ref_clk ddr vclk vclk sg13_lv_pmos w=12u l=0.13u ng=6
.ends ft_refrx
