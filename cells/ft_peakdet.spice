* ft_peakdet: tank swing detector for the automatic level control.
* The tank sits at 0 V DC, so each tank node is AC-coupled (75 fF MIM) onto the gate of an NMOS
* source-follower rectifier biased at vb; the two followers share one hold node, which rides at
* about vb + 0.35 x (differential peak) - Vgs (coupling loss, body effect, peak conduction). Two
* replica followers, gates at vb + k x vsw_hi and vb + k x vsw_lo, sit at vb + 0.82 k x vsw - Vgs,
* so the rectifier's own drop cancels; k is chosen so that a window of vsw_hi/vsw_lo = 1.06/0.94
* of the target is about the same window of swing, and the replica's width sets where the window
* sits. A filtered copy of hold (holdf) and the reference that win selects (1: vsw_hi, 0: vsw_lo)
* go to a PMOS StrongARM clocked by clk; a NOR latch holds the decision while the StrongARM
* precharges (clk low), so swing_hi holds from its decision until the next rising edge. The logic
* samples it on clk's fall (at ss and 0.95 V a decision of a mV can take most of clk's high
* phase, or more when cold; the logic's falling-edge flop then has half a period to resolve it).
* swing_hi = 1: the tank's differential peak exceeds the selected reference (vsw_hi, vsw_lo are in
* volts of differential peak).
* Ports: ta tb vsw_hi vsw_lo win clk swing_hi en vdco vss
*   clk 0/1.0 V (ref_clk, 150 MHz); win, en 0/1.2 V logic; swing_hi 0/vdco.
* Budget: <= 20 fF on each tank node, window within +-7% of the target with its own errors (so
*   that a 3% random offset leaves it inside +-10%), en = 0 powers it down.
.subckt ft_peakdet ta tb vsw_hi vsw_lo win clk swing_hi en vdco vss

*** Enable: en buffered on vdco supplies the bias resistor and the three bias dividers, so
*** en = 0 leaves no static current; clk is gated into the StrongARM's clock by a NAND.
XIen env en vdco vss sg13g2_buf_1
XIck ckb clk en vdco vss sg13g2_nand2_1

*** Bias dividers. The replica dividers hang on vsw_hi/lo, whose source in ft_bias is a resistor
*** string of about 40 kohm: 5 Mohm on that side (rhigh, 650 squares folded five times) draws
*** about 0.05 uA from it, 2 mV or 0.4% of the reference; 1 Mohm legs pulled the references about
*** 4% high (ldo bench, vsw_err_pct).
* gh = 0.63 env + 0.37 vsw_hi (2.9 Mohm to env, 5 Mohm to vsw_hi): k = 0.37 makes each band's
* window of swing a little under the 12% of the references, wider than the tail DAC's largest
* step (1/12 of the current); the bands' windows sit apart by about a percent (the hold's droop
* between peaks grows with the period) and the corners move them. A smaller k (with the same vb)
* narrows each window but needs wider replicas, which track the rectifier less well
XRh1 env gh vss rhigh w=0.5u l=176u b=4
XRh2 gh vsw_hi vss rhigh w=0.5u l=300u b=4
XRl1 env gl vss rhigh w=0.5u l=176u b=4
XRl2 gl vsw_lo vss rhigh w=0.5u l=300u b=4
* vb = 0.63 env, the rectifier gates' DC: the same share of env as the replicas' gates, so that the
* level of vdco cancels between hold and reference. 48 + 82 kohm (7 uA): vb also carries both
* coupling capacitors, and the charge that the followers' gates take while the hold moves must
* bleed off within a few ns; at ten times the resistance (tens of ns) the hold kept a trace of
* how it got to its level
XRv1 env vb vss rhigh w=0.5u l=17.6u b=0
XRv2 vb vss vss rhigh w=0.5u l=30u b=0

*** AC coupling from the tank: 75 fF MIM (smallest) into a few fF of gate and resistor, the loss
*** taken up in k. 40 kohm to vb: a 3 ns bias time constant (50 MHz high-pass corner, far below
*** the tank), so that a start or a band change is forgotten within a few time constants; at
*** 200 kohm (16 ns) the two gates took tens of ns to even out after a start. The shorter resistor
*** also has less parasitic capacitance. Load on each tank node: about 6 fF.
XCca ta ga cap_cmim w=7u l=7u
XCcb tb gb cap_cmim w=7u l=7u
XRga ga vb vss rhigh w=0.5u l=12u b=0
XRgb gb vb vss rhigh w=0.5u l=12u b=0

*** Rectifier: two followers on one hold node; 4 um wide: strong enough to charge the hold
*** within a few cycles at the peaks, small enough that the gate load stays a few fF.
XMra vdco ga hold vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrb vdco gb hold vss sg13_lv_nmos w=4u l=0.13u ng=2
* Hold: 100 fF MIM; 12 uA droops it about 7 mV between the two peaks of a cycle and lets it
* follow a falling swing at 0.12 V/ns
XCh hold vss cap_cmim w=8.2u l=8.2u
XMbh hold nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* Ripple filter: that droop is a 2f ripple of about 7 mV pp on hold, which the comparator would
* sample at whatever tank phase clk's edge finds (+-1.5% of the swing; hand run). 2.4 kohm (rppd,
* 9 squares) into 100 fF passes hold's mean, the level the replicas are matched to, with about
* 0.5 mV pp left. The same resistance and capacitance as the reference side (transmission gate
* of about 2.5 kohm into 100 fF), so that the StrongARM's kickback settles alike on both inputs
XRhf hold holdf vss rppd w=0.5u l=4.5u b=0
XChf holdf vss cap_cmim w=8.2u l=8.2u

*** Replicas: same bias current and hold capacitor; the width puts the middle of the bands' windows
*** at the target, between the corners (dco bench, typ, slow and fast).
XMrh vdco gh holdh vss sg13_lv_nmos w=3.11u l=0.13u ng=1
XChh holdh vss cap_cmim w=8.2u l=8.2u
XMbhh holdh nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMrl vdco gl holdl vss sg13_lv_nmos w=3.11u l=0.13u ng=1
XChl holdl vss cap_cmim w=8.2u l=8.2u
XMbhl holdl nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1

*** Bias: 45 kohm rhigh from env into an NMOS diode, about 12 uA; mirrored 1:1 (2 um / 0.5 um:
*** long enough to match, short enough to stay saturated with the hold near 0.3 V).
XRb env nb vss rhigh w=0.5u l=13u b=0
XMb nb nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1

*** Reference select: transmission gates (NMOS 1 um + PMOS 2 um) from the replica holds.
XIw1 wb win vdco vss sg13g2_inv_1
XIw2 wv wb vdco vss sg13g2_inv_1
XMth1 holdh wv ref vss sg13_lv_nmos w=1u l=0.13u ng=1
XMth2 holdh wb ref vdco sg13_lv_pmos w=2u l=0.13u ng=1
XMtl1 holdl wb ref vss sg13_lv_nmos w=1u l=0.13u ng=1
XMtl2 holdl wv ref vdco sg13_lv_pmos w=2u l=0.13u ng=1
* the reference input gets the same 100 fF as the hold input, so the StrongARM's clock kickback
* moves both inputs alike (without it the ref input, a few fF behind the gate, jumps ~30 mV)
XCr ref vss cap_cmim w=8.2u l=8.2u

*** PMOS StrongARM (inputs near 0.3 V suit a PMOS pair). Evaluates while clk is high (ckb low).
* tail: 4 um, about 100 uA peak during the decision
XMt nt ckb vdco vdco sg13_lv_pmos w=4u l=0.13u ng=2
* input pair: 2 um / 0.13 um, small for little kickback onto the 100 fF holds
XM1 x1 holdf nt vdco sg13_lv_pmos w=2u l=0.13u ng=1
XM2 x2 ref nt vdco sg13_lv_pmos w=2u l=0.13u ng=1
* regenerative pairs (PMOS on the x nodes, NMOS to vss), minimum-size for speed
XM3 on op x1 vdco sg13_lv_pmos w=2u l=0.13u ng=1
XM4 op on x2 vdco sg13_lv_pmos w=2u l=0.13u ng=1
XM5 on op vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM6 op on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* precharge switches: outputs and x nodes to vss while clk is low
XM7 on ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM8 op ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM9 x1 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM10 x2 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

*** Latch: NOR pair set by op (hold above the reference), reset by on; holds through precharge
XIs1 swing_hi on qb vdco vss sg13g2_nor2_1
XIs2 qb op swing_hi vdco vss sg13g2_nor2_1
.ends ft_peakdet
