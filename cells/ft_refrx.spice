* ft_refrx: reference receiver, built from copies of the divided clock's cells, on vclk.
*
* The detector compares ref_clk with div_clk, so a change of vclk must move both alike. The
* divided clock's last cells are ft_c2c, the first TSPC stage (ft_div_tspc) and the retimer's
* set node, keeper and driver (ft_retime); the reference passes through copies of the same:
*   front end   the 0..vdd reference (150 MHz, 50 ohm source) AC-coupled through a capacitive
*               divider onto rp, which rests at rn, a bias at the CML divider's common mode;
*               rp and rn drive two copies of ft_c2c (in ft_top, their input's high-pass set
*               ten times lower than the divider's for 150 MHz), whose outputs return as ra, rb
*   A, B        two copies of the first TSPC stage, one cell, A clocked by ra, B by rb: A takes
*               its own qb (it divides by two), B takes A's q, so their q outputs rise on
*               alternate reference edges, each through the transistors and loads of the
*               divider's first stage
*   SA, SB      selects, latches open while the reference is low: SA is high through the period
*               in which A's q rises (as the retimer's M is through the q1 period it lets through)
*   set node    two stacks like the retimer's, a keeper and the same driver into ref_clk; the
*               node is released while the reference is low
* Each ref_clk edge thus comes from a converter's edge through one TSPC stage's rising q path, a
* stack and the driver, as div_clk's edge comes from c2's. Each copy's clock carries what c2
* carries (c2 has the small extras as dummies in ft_retime). Sizes here are those of the
* originals; keep them equal.
*
* Ports: ref       external reference (0..vdd, 50 ohm source)
*        rp rn     to the reference's two ft_c2c: rp swings about +-0.48 V around rn
*        ra rb     their outputs
*        ref_clk   to the detector, the level detector's clock and the logic's clock
*        vclk vss  clock-path rail (LDO B, 1.0 V) and ground
* Always on: the logic's clock comes through here, so nothing from the logic enables it.
* Start-up: rp settles with ~15 ns (160 kohm x 95 fF); a bench or the loop lets the reference
* run first, or holds it at vdd/2 until its first edge.

* ---- ft_div_tspc's transistors as a D flop: q = d on ck's rising edge ----
* A and B are both this cell, so that their rising q edges are alike: a toggle copy for A (z fed
* back to its first stage) took the Miller charge of its own first stage on z as z fell, and
* its q rose later than the D flop's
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

* ---- select: q = not d while ck is low (a clocked inverter), held while ck is high ----
* 1 um PMOS, 0.5 um NMOS: it has half a reference period to settle; its output, the stack's
* bottom gate (~5 fF), holds its charge through the 3.3 ns high phase
.subckt ft_refrx_sel ck ckb d q vclk vss
XMp1 n1 d vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XMp2 q ck n1 vclk sg13_lv_pmos w=1u l=0.13u ng=1
XMn2 q ckb n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMn1 n2 d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ft_refrx_sel

* ---- q1's loads in the divider other than its set stack, as switching copies ----
* On the edge that times div_clk the second TSPC stage evaluates (q2 falls: its y discharges) and
* the retimer's select-clock inverter (0.75/1.5 um) switches: their Miller charge slows q1's edge.
* Plain gate capacitance here left the copies' q edges, their set node's fall and so ref_clk's
* edge faster than the divider's, and the detector's balance point moved with the difference.
* S: the second stage's transistors (ft_div_tspc's sizes, as ft_refrx_df), d held low so that y
* discharges on every q edge; i: the select-clock inverter, into the select flop's clock gates
* (3 + 2 um PMOS, 4 + 1.5 um NMOS, ft_retime_sel) as dummies; and q1's ~20 um route
.subckt ft_refrx_qload q vclk vss
XS q vss sq sqb vclk vss ft_refrx_df
XNi qi q vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XPi qi q vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XLp vclk qi vclk vclk sg13_lv_pmos w=5u l=0.13u ng=2
XLn vss qi vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2
Cw q vss 4f
.ends ft_refrx_qload

.subckt ft_refrx ref rp rn ra rb ref_clk vclk vss

* ---- front end ----
* coupling 7x7 um MIM (~75 fF) against ~16 fF of the two pairs' gates: about 0.8 of the 1.2 V
* step, +-0.48 V at rp against rn, the differential swing ft_div_cml gives its ft_c2c. With a
* divider to half that swing the copies' delays moved 0.06-0.10 ps/mV more with vclk than the
* divider's (clkpaths deck, hand runs)
XC1 ref rp cap_cmim w=7u l=7u
* rp's bias: rhigh 0.5 x 60 um (~160 kohm) from rl, a tap ~1% of vclk (~10 mV) below rn; with
* ~95 fF the corner is ~10 MHz, far below 150 MHz, so rp's swing stays centred through a half
* period. The 10 mV leave the converters, the copies and ref_clk in one state when no reference
* runs, rather than at their trip points (with rp resting at rn ngspice found no operating point
* for the whole chip at slow; 30 mV moved the copies' supply sensitivity by 0.04-0.06 ps/mV)
XRb rp rl vss rhigh w=0.5u l=60u b=0
* rn = 0.7 vclk (~0.7 V), near the CML divider's output common mode (~0.75 V), and moving with
* vclk as that does; low enough that rp's peaks stay below vdd at every corner: rppd 0.5 x 20 um
* over 0.5 x (0.7 + 45.3) um, ~34 kohm in all, ~30 uA
XR1 vclk rn vss rppd w=0.5u l=20u b=0
XR2 rn rl vss rppd w=0.5u l=0.7u b=0
XR3 rl vss vss rppd w=0.5u l=45.3u b=0
* 20x20 um MIM (~0.6 pF) holds rn against the pairs' kickback: ~4 ns with the divider's ~7 kohm
XCb rn vss cap_cmim w=20u l=20u

* ---- two copies of the first TSPC stage, on alternate reference edges, each clocked by its own
* copy of ft_c2c (ra, rb), so that each clock carries what c2 carries: one TSPC stage's clock
* input, a 0.5/1 um inverter and two 1 um PMOS gates ----
* A takes its own qb: it divides by two as the divider's first stage does
XA ra qba qa qba vclk vss ft_refrx_df
XLa qa vclk vss ft_refrx_qload
* B takes A's q through an inverter on A's qb, so that qa carries no more than q1 does
XNd qad qba vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPd qad qba vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XB rb qad qb qbb vclk vss ft_refrx_df
XLb qb vclk vss ft_refrx_qload
* B's qb and its buffered q carry what A's qb and qad carry: a first stage's input gates each
* (1.5/0.75 um as A's and B's own), as dummies
XPqd vclk qbb vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XNqd vss qbb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XPdd vclk qbd vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XNdd vss qbd vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1

* ---- selects, open while the reference is low: SA is high through the period in which A's q
* rises (it takes A's q, inverted, in the low phase before), SB likewise for B; 0.5/1 um
* inverters give each its second clock phase, and one more gives B's q without loading it ----
XNia rab ra vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPia rab ra vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XNib rbb rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPib rbb rb vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XNe qbd qbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPe qbd qbb vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XSA ra rab qad sa vclk vss ft_refrx_sel
XSB rb rbb qbd sb vclk vss ft_refrx_sel

* ---- set node: two stacks as the retimer's (the copy's q on top) ----
XNa1 ddr qa nda vss sg13_lv_nmos w=4u l=0.13u ng=2
XNa2 nda sa vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XNb1 ddr qb ndb vss sg13_lv_nmos w=4u l=0.13u ng=2
XNb2 ndb sb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* released while the reference is low, through one 1 um PMOS gated by ra, as the retimer's
* single pull-up: off before A or B rises (ra and rb rise together, a TSPC stage ahead of either
* stack), and one 1 um drain on ddr as there. rb carries the same 1 um gate as a dummy, so that the
* two converters see equal loads and A's and B's edges leave them alike (a 3 um lower device on rb
* alone made B's edges late, and ref_clk's periods alternated)
XPdr ddr ra vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XPdrd vclk rb vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
* keeper and driver as the retimer's
XNkr ddr ref_clk vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XPkr ddr ref_clk vclk vclk sg13_lv_pmos w=0.3u l=0.5u ng=1
XNor ref_clk ddr vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XPor ref_clk ddr vclk vclk sg13_lv_pmos w=12u l=0.13u ng=6
.ends ft_refrx
