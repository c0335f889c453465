* ft_retime: retimed divider edge and P window, on vclk.
*
* The divided clock's timing edge is the first TSPC stage's rising q edge (q1, a flop clocked by
* c2): one q1 pulse in eight is let through to div_clk, so div_clk's edge is c2's edge plus that
* flop, and the delays of the other three stages leave the loop. No flop clocked by c2 itself can
* take the ripple with 30% of 417 ps each side: each stage's edge comes one to three gate delays
* after its clock, and over the corners those delays spread by more than the 0.4 of a c2 period
* that 30% each side leaves. So the choice of pulse is resampled at the slower rates, each flop
* clocked where its data has long settled:
*   Z   q4 taken on q3's falling edge (qb3): an image of q4 that changes only while q3 is low
*   Y   q3 & Z on q2's falling edge, two inverters late (cky): high one q2 period in four,
*       changing only while q2 is low
*   W   q3 & not Z on the same clock: the same, two q2 periods later: the P window
*   M   q2 & Y on q1's falling edge, one inverter late (cks), read from the second stage's early
*       node z2: high through one q1 period in eight, changing only while q1 is low
* The set node dd falls when q1 rises while M is high; a keeper holds it until W resets it, so
* div_clk stays high for about a third of the reference period, long enough for the detector to
* decide. M settles while q1 is low, so the q1 edge alone times div_clk.
* The P window is W itself, a flop output buffered (no decoding glitch), one q2 period (a quarter
* of the reference period) wide, starting more than a q2 period after div_clk's edge: away from
* the logic's output changes, which follow ref_clk's rising edge.
*
* The reference reaches the detector through copies of these cells (ft_refrx: the first TSPC
* stage twice, the set node, keeper and driver), so both detector inputs move alike with vclk.
* The loads that the copies carry and this side lacks are repeated here as dummies (on c2 and
* dd), so that each copy sees the capacitance of its original.
*
* Reset (div_rst = 1): every flop is cleared and dd is held high, so div_clk is low; released
* with the dividers, the first div_clk edge comes a fixed number of c2 edges later.
*
* Ports: c2           ft_c2c output of the divider (dummy loads only here)
*        q1           first TSPC stage's q (the timing edge)
*        z2 qb2       second stage's dynamic node and inverted output
*        q3 qb3 q4    third stage's output and its inverse, fourth stage's output
*        div_rst      1 (0/1.2 V from the logic) holds the retimer
*        div_clk      retimed divided clock, to the detector
*        pwin         P window, 1 for one quarter reference period, to the P-unit gates
*        vclk vss     clock-path rail (LDO B, 1.0 V) and ground

* ---- TSPC D flop: q = a & b taken on ck's rising edge; zq is its internal complement ----
* Nine transistors as ft_div_tspc with a NAND as the first stage; rst = 1 pulls y low (q low).
.subckt ft_retime_ff ck a b q zq rst vclk vss
* stage 1, X = not (a & b) while ck is low: 1.5 um devices as ft_div_tspc's first stage
XM1a n1 a vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM1b n1 b vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM2 x ck n1 vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM3a x a n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM3b n2 b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* stages 2 and 3 and reset as ft_div_tspc
XM4 y ck vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM5 y x b2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XM6 b2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM7 zq y vclk vclk sg13_lv_pmos w=3u l=0.13u ng=1
XM8 zq ck c vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM9 c y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM10 y rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* output inverter 2/1.5 um: drives two flop inputs or a stack gate (~5 fF)
XM11 q zq vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM12 q zq vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends ft_retime_ff

* ---- select flop: m = (not an) & (not bn) taken on ck's rising edge, from the dynamic node ----
* Read straight from stage 3 (no output inverter) to save a gate: M must be settled before q1
* rises, and at slow its budget is the tightest of the retimer. rst = 1 holds y high (rstb low)
* and pulls m low, whatever ck does (q1 is static under reset, so ck stays high).
.subckt ft_retime_sel ck an bn m rst rstb vclk vss
* stage 1, X = NOR(an, bn) while ck is low: 3 um PMOS (three in series) so that X has risen when
* ck does; 0.75 um NMOS pull X down at once
XM1a n1 an vclk vclk sg13_lv_pmos w=3u l=0.13u ng=2
XM1b n0 bn n1 vclk sg13_lv_pmos w=3u l=0.13u ng=2
XM2 x ck n0 vclk sg13_lv_pmos w=3u l=0.13u ng=2
XM3a x an vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XM3b x bn vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
* stage 2: 4 um stack to pull y down fast after ck rises (the first half of M's rise)
XM4 y ck vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM5 y x b2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XM6 b2 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* stage 3: 6 um PMOS lifts m (the set stack's 4 um gate and wiring, ~7 fF) in the second half
XM7 m y vclk vclk sg13_lv_pmos w=6u l=0.13u ng=3
XM8 m ck c vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM9 c y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* reset: y held high (M7 off), m pulled low
XM10 m rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM10b y rstb vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
.ends ft_retime_sel


.subckt ft_retime c2 q1 z2 qb2 q3 qb3 q4 div_rst div_clk pwin vclk vss
* reset for the select flop's PMOS: 0.5/1 um, it switches only with div_rst
XNrb rstb div_rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPrb rstb div_rst vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1

* ---- Z: q4 on q3's falling edge; q4 changes ~0.1-0.4 ns after q3 rises, 1.67 ns earlier ----
XZ qb3 q4 vclk z zq div_rst vclk vss ft_retime_ff

* ---- cky: q2's falling edge two inverters late (0.5/1 then 1/2 um, about 0.1 ns at typ), so
* that q3's edges (0.1-0.35 ns after q2 rises) sit near the middle of this flop's period ----
XNc1 cy1 qb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPc1 cy1 qb2 vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XNc2 cky cy1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPc2 cky cy1 vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1

* ---- Y and W: q3 & Z and q3 & not Z; Z changes only while q3 is low, so neither sees it ----
XY cky q3 z y yq div_rst vclk vss ft_retime_ff
XW cky q3 zq w wq div_rst vclk vss ft_retime_ff
* pwin buffer into the two P-unit gates and ~100 um of route to the DCO (~25 fF): 1/2 um, then
* 3 um NMOS against 2.5 um PMOS. W's q falls one stage later than it rises and the kit AND gate
* shortens the pulse again; with this skew the gate's output (pp, pn: what the P unit sees)
* comes out one quarter period wide at every corner (a 2/4 um second stage left it wide)
XNw1 wb w vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPw1 wb w vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XNw2 pwin wb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XPw2 pwin wb vclk vclk sg13_lv_pmos w=2.5u l=0.13u ng=1

* ---- cks: q1's falling edge one inverter late (0.75/1.5 um into the select flop's ~10 fF) ----
* The select must be taken 0.3 of a q1 period after z2's later edge (about one TSPC stage after
* q1 rises) and still settle before q1 rises again: one inverter sized for ~0.1 ns at slow puts
* the clock between the two (three inverters made M settle after q1 had risen, at slow).
XNs cks q1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XPs cks q1 vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1

* ---- M: q2 & Y, read from z2 (one gate earlier than q2) and from Y's complement yq ----
XM cks z2 yq m div_rst rstb vclk vss ft_retime_sel

* ---- set node: q1 on top (the late input, next to dd), M below; 4 um each pulls dd (the
* driver's 18 um of gate, ~25 fF) down in well under 0.1 ns at typ ----
XNd1 dd q1 nd vss sg13_lv_nmos w=4u l=0.13u ng=2
XNd2 nd m vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* dummy stack: the reference's copy of this node carries two stacks
XNd3 dd vss nd2 vss sg13_lv_nmos w=4u l=0.13u ng=2
XNd4 nd2 vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* reset: dd pulled up while W or div_rst is high (rn = NOR(W, div_rst), small: it acts once
* a period, ~2 ns after the set)
XNr1 rn w vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XNr2 rn div_rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XPr1 rn w nr vclk sg13_lv_pmos w=1u l=0.13u ng=1
XPr2 nr div_rst vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XPd dd rn vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
* keeper: 0.3/0.5 um each way, weak against the 4 um stack and the 1 um pull-up
XNk dd div_clk vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XPk dd div_clk vclk vclk sg13_lv_pmos w=0.3u l=0.5u ng=1
* driver 6/12 um: the detector's port, the level detector's and the logic's clock inputs as
* dummies (ft_top) and ~150 um of route (~70 fF)
XNo div_clk dd vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XPo div_clk dd vclk vclk sg13_lv_pmos w=12u l=0.13u ng=6

* ---- dummies: what the reference's converter outputs carry beyond a TSPC clock (ft_refrx): a
* 0.5/1 um inverter's gates, a select's 1 um clock PMOS and a 1 um pull-up PMOS ----
XLc1 vss c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XLc2 vclk c2 vclk vclk sg13_lv_pmos w=3u l=0.13u ng=2

.ends ft_retime
