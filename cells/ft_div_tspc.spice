* ft_div_tspc: true-single-phase-clock divide-by-2 with reset, on vclk.
*
* Nine-transistor TSPC flip-flop on the rising edge of ck (stage 1: p-latch, X = not z while ck
* is low; stage 2: precharged y = not X on ck high; stage 3: z = not y on ck high), its output
* z fed back as its own input, so z toggles on every rising ck edge. Two static inverters
* buffer the dynamic node: q = not z (drives the next stage), qb = not q.
* Reset: rst = 1 pulls y low, which forces z high, so q is held low; released, the first rising
* ck edge that follows a low ck phase (which precharges y) takes q high.
*
* Ports: ck       CMOS clock (from ft_c2c or the previous stage's q)
*        q qb     divided outputs, full-swing CMOS on vclk
*        z        the dynamic node itself (q's complement one gate before qb): the retimer's
*                 select flop reads the second stage here, one inverter earlier than q
*        rst      1 (0/1.0 V, vclk logic) holds q low
*        vclk vss clock-path rail (LDO B, 1.0 V) and ground
*
* Budget: four in a row, 0.7 mW together at typ; the first at 2.4 GHz, >= 3.1 GHz at slow.
* The first stage's rising q edge is the retimed divider's timing edge (ft_retime): the
* reference path repeats this stage's transistors, so its sizes and q's loads are kept there too.
.subckt ft_div_tspc ck q qb z rst vclk vss

* ---- stage 1: X = not z while ck is low ----
* PMOS 1.5 um, two in series: charges X (~4 fF) within the ck-low half period at slow.
XM1 a z vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM2 x ck a vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
* NMOS 0.75 um: a single device, as fast as the PMOS stack; light load on z.
XM3 x z vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1

* ---- stage 2: y precharged high while ck is low, y = not X on ck high ----
* precharge PMOS 2 um: recharges y (~6 fF) within the ck-low half period at 3.6 GHz, slow.
XM4 y ck vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
* NMOS stack 2 um each: y's discharge starts z's rise, the slower of z's two edges.
XM5 y x b vss sg13_lv_nmos w=2u l=0.13u ng=1
XM6 b ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* ---- stage 3: z = not y on ck high, held while ck is low ----
* PMOS 3 um: pulls z up quickly once y falls (the critical path of the toggle).
XM7 z y vclk vclk sg13_lv_pmos w=3u l=0.13u ng=1
* NMOS stack 1.5 um each: z's fall is one stage shorter than its rise, so no wider is needed.
XM8 z ck c vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XM9 c y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* ---- reset ----
* 2 um NMOS on y against the 2 um precharge PMOS (half its strength): y stays below ~0.3 V,
* so M7 holds z high and M9 is off.
XM10 y rst vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* ---- output inverters ----
* q drives the next stage's clock (2 um + 1.5 um PMOS, 2 um + 1.5 um NMOS of gates, ~9 fF).
* z rises one stage later than it falls, so q's low phase is the shorter one; NMOS 2 um as wide
* as the PMOS (about twice as strong) makes q fall early and rise late, widening that phase:
* with 3 / 1.5 um the next stage got 80 ps runts at 3.6 GHz (slow) and stopped; 2 / 2 um
* divides to 3.6 GHz at slow.
XM11 q z vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM12 q z vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* qb, one inverter behind q: 1.5 / 0.75 um, enough for the retimer's flop clocks it drives.
XM13 qb q vclk vclk sg13_lv_pmos w=1.5u l=0.13u ng=1
XM14 qb q vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
.ends ft_div_tspc
