* ft_bbpd: bang-bang phase detector on vclk: a StrongARM edge race and a holding latch.
* The StrongARM sense amplifier is used as a clocked arbiter between the two clock edges, and a
* static latch holds the decision. early = 1 when div_clk rose before ref_clk.
* Ports: ref_clk (ft_refrx), div_clk (ft_retime), early (to the logic, vclk levels; the logic
*   captures it on ref_clk's falling edge), en (0/1.2 V from the logic; 0 holds both edges off
*   the input pair, so no decision is made and early keeps its last value), vclk, vss.
* Budget: offset <= 2 ps, decided within 1 ns for a 1 ps input, detector + receiver ~0.3 mW.
* How the offset is kept small at every corner: both clocks pass through identical gates into the
*   two gates of the input pair (rp from ref_clk, dp from div_clk, ~25 mV/ps edges). ref_clk
*   itself switches the tail on, two gate delays before rp or dp can rise, and the pair then
*   compares the two rising edges: the side whose edge came first discharges its internal node
*   first and wins. No delay is matched against a sampling aperture, so the corner does not
*   move the balance point; only a difference between the two input edges does.
* Input load: ref_clk and div_clk each see the same gates (the NAND, the tail and the four reset
*   gates, or their replica: ~8 um of gate, ~11 fF).
* Edge mismatch: the balance point moves with any difference between the two ports' edges,
*   about 0.4 ps per ps of 20-80% difference (scratch runs at typ of the same front end with a
*   separate clock chain). Both ports are therefore driven by copies of the same driver into the
*   same load (ft_retime, ft_refrx, ft_top); a TSPC stage's own q edge, about three times slower
*   than ref_clk's, moved the balance point by some 40 ps.
* No memory: the StrongARM resets every node while ref_clk is low, and the latch is written
*   through inverters, so its state never loads the StrongARM's outputs (PMOS writers gated
*   straight from those outputs made each decision lean 0.8 ps away from the previous one).
.subckt ft_bbpd ref_clk div_clk early en vclk vss
* enable from the logic (0/1.2 V) rebuffered on vclk; smallest cell, it switches rarely
Xben en_b en vclk vss sg13g2_buf_1

* ---- input stage, identical for both clocks ----
* NAND with en: 1.5 um NMOS in series against 1.7 um PMOS puts the trip point at vclk/2 (0.49 V
* typ, 0.47 slow, 0.52 fast, DC sweep), where the port skew is measured; small, so the port load
* stays low and the output is fast against the input edge
XNr1 r_n ref_clk nr vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XNr2 nr en_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XPr1 r_n ref_clk vclk vclk sg13_lv_pmos w=1.7u l=0.13u ng=1
XPr2 r_n en_b vclk vclk sg13_lv_pmos w=0.5u l=0.13u ng=1
XNd1 d_n div_clk nd vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XNd2 nd en_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XPd1 d_n div_clk vclk vclk sg13_lv_pmos w=1.7u l=0.13u ng=1
XPd2 d_n en_b vclk vclk sg13_lv_pmos w=0.5u l=0.13u ng=1
* edge drivers 1.5/3 um: drive the 4 um pair gate (~6 fF) with a ~25 mV/ps rising edge
XNr5 rp r_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XPr5 rp r_n vclk vclk sg13_lv_pmos w=3u l=0.13u ng=2
XNd5 dp d_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XPd5 dp d_n vclk vclk sg13_lv_pmos w=3u l=0.13u ng=2

* ---- tail and resets switched by ref_clk itself, a replica load on div_clk ----
* the tail is on as soon as ref_clk crosses its threshold, two gate delays before rp can rise,
* so the pair always sees the race with its tail on (a separate two-inverter clock chain came
* after rp at slow and lost the race)
XMrn vss div_clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMrp vclk div_clk vclk vclk sg13_lv_pmos w=2u l=0.13u ng=4

* ---- StrongARM arbiter ----
* tail 3 um: on before the race; strong enough that the pair, not the tail, sets the race
XM1 tl ref_clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* input pair 4 um: ~25 mV/ps edges give ~25 mV of difference per ps of skew on the gates;
* sigma(Vos) ~5 mV (Pelgrom estimate, not simulated) is ~0.2 ps
XM2 xa dp tl vss sg13_lv_nmos w=4u l=0.13u ng=2
XM3 xb rp tl vss sg13_lv_nmos w=4u l=0.13u ng=2
* cross-coupled pairs 2 um: on vclk the latch resolves near its trip point, where both devices
* sit near their 0.5 V threshold (tau ~70 ps at typ); wider did not help (self-loading)
XM4 oa ob xa vss sg13_lv_nmos w=2u l=0.13u ng=1
XM5 ob oa xb vss sg13_lv_nmos w=2u l=0.13u ng=1
XM6 oa ob vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XM7 ob oa vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
* resets of outputs and inner nodes: 0.5 um restores them within the 3.3 ns low phase, so no
* charge is left over from the last decision
XM8 oa ref_clk vclk vclk sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 ob ref_clk vclk vclk sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 xa ref_clk vclk vclk sg13_lv_pmos w=0.5u l=0.13u ng=1
XM11 xb ref_clk vclk vclk sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---- back end: inverters, latch, output ----
* 2/1 um inverters: trip point below mid-rail, so a StrongARM output hanging near 0.5 V while it
* resolves writes nothing; their loads never reach oa/ob
XNia sa oa vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XPia sa oa vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XNib sb ob vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XPib sb ob vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
* second inverters 1/1 um give the active-low signals for the PMOS writers
XNsa saa sa vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPsa saa sa vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XNsb sbb sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPsb sbb sb vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
* writers: 3 um NMOS pull one side low and 2 um PMOS pull the other high, both against the 1 um
* latch inverters, so the latch flips in ~40 ps (a kit-cell NAND latch took ~300 ps at typ)
XWa qb sa vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XWb q sb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XUa q saa vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
XUb qb sbb vclk vclk sg13_lv_pmos w=2u l=0.13u ng=1
* latch: 1 um inverters hold the decision for the whole period
XNq q qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPq q qb vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
XNqb qb q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XPqb qb q vclk vclk sg13_lv_pmos w=1u l=0.13u ng=1
* output inverter 1.5/3 um drives the wire and the logic's bridge (~20 fF); an equal dummy on q
* keeps the latch's two nodes equally loaded
XNo early qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XPo early qb vclk vclk sg13_lv_pmos w=3u l=0.13u ng=2
XNod qd q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XPod qd q vclk vclk sg13_lv_pmos w=3u l=0.13u ng=2
* wire: early to the logic, ~50 um of Metal2 at ~0.2 fF/um
Cw_early early vss 10f
.ends ft_bbpd
