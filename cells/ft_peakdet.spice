* ft_peakdet: tank swing detector for the automatic level control.
* The tank sits at 0 V DC, so each tank node is AC-coupled (75 fF MIM) onto the gate of an NMOS
* source-follower rectifier biased at vdco/2; the two followers share one hold node, which rides
* at vdco/2 + (differential peak)/2 - Vgs. Two replica followers, biased at (vdco + vsw_hi)/2 and
* (vdco + vsw_lo)/2, sit at vdco/2 + vsw/2 - Vgs, so the rectifier's own drop cancels; the
* replica is narrower than the rectifier so that at the same bias current it shows the same
* Vgs as a rectifier conducting only near the peaks. win selects the replica (1: vsw_hi,
* 0: vsw_lo) at the comparator's reference input through a transmission gate. A PMOS StrongARM
* clocked by clk compares hold with reference; a NOR latch holds the decision while the
* StrongARM precharges (clk low), so swing_hi holds from its decision until the next rising
* edge. The decision comes within 1 ns of clk rising at typ and fast (clean 0/1 reads there),
* but takes about 1.1 ns for 20 mV at ss, 125 C, 0.95 V (slow regeneration, both latch pairs
* near threshold); the logic samples it on clk's fall. swing_hi = 1: the tank's differential
* peak exceeds the selected reference (vsw_hi, vsw_lo are in volts of differential peak).
* Ports: ta tb vsw_hi vsw_lo win clk swing_hi en vdco vss
*   clk 0/1.0 V (ref_clk, 150 MHz); win, en 0/1.2 V logic; swing_hi 0/vdco.
* Budget: <= 20 fF on each tank node, offset <= 3% of the target, en = 0 powers it down.
* Measured (schematic, typ, in the dco bench circuit, holds averaged after 5 ns): the swing
*   the detector reads against the true differential peak: +0.1% at band 32 (0.498 V),
*   -1.4% at band 0, -1.7% at band 63; decisions at 1 ns after clk agree with it. Trimmed swing
*   error over bands 0, 32, 63 (bench dco, typ): 4.7% worst (0.524 V at band 63).
.subckt ft_peakdet ta tb vsw_hi vsw_lo win clk swing_hi en vdco vss

*** Enable: en buffered on vdco supplies the bias resistor and the three bias dividers, so
*** en = 0 leaves no static current; clk is gated into the StrongARM's clock by a NAND.
XIen env en vdco vss sg13g2_buf_1
XIck ckb clk en vdco vss sg13g2_nand2_1

*** Bias dividers. vb: 1 Mohm a leg (rhigh, 650 squares), 0.5 uA. The replica dividers hang on
*** vsw_hi/lo, whose source in ft_bias is a resistor string of about 40 kohm: 5 Mohm a leg (rhigh,
*** 650 squares folded five times) draws 0.05 uA from it, 2 mV or 0.4% of the reference; 1 Mohm
*** legs pulled the references about 4% high (ldo bench, vsw_err_pct).
* vb = env/2, the rectifier gates' DC
XRv1 env vb vss rhigh w=0.5u l=300u b=0
XRv2 vb vss vss rhigh w=0.5u l=300u b=0
* gh = (env + vsw_hi)/2, gl = (env + vsw_lo)/2
XRh1 env gh vss rhigh w=0.5u l=300u b=4
XRh2 gh vsw_hi vss rhigh w=0.5u l=300u b=4
XRl1 env gl vss rhigh w=0.5u l=300u b=4
XRl2 gl vsw_lo vss rhigh w=0.5u l=300u b=4

*** AC coupling from the tank: 75 fF MIM (smallest) into about 6 fF of gate and resistor: 7% loss
*** of swing, taken up in the replica's size; 200 kohm to vb (short, for little parasitic
*** capacitance) gives a 10 MHz high-pass corner. Load on each tank node: about 6 fF.
XCca ta ga cap_cmim w=7u l=7u
XCcb tb gb cap_cmim w=7u l=7u
XRga ga vb vss rhigh w=0.5u l=60u b=0
XRgb gb vb vss rhigh w=0.5u l=60u b=0

*** Rectifier: two followers on one hold node; 4 um wide: strong enough to charge the hold
*** within a few cycles at the peaks, small enough that the gate load stays a few fF.
XMra vdco ga hold vss sg13_lv_nmos w=4u l=0.13u ng=2
XMrb vdco gb hold vss sg13_lv_nmos w=4u l=0.13u ng=2
* Hold: 100 fF MIM; 12 uA droops it about 12 mV between the two peaks of a cycle and lets
* it follow a falling swing at 0.12 V/ns
XCh hold vss cap_cmim w=8.2u l=8.2u
XMbh hold nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1

*** Replicas: same bias current and hold capacitor; width set so that the hold and the replica
*** agree when the swing equals the reference (measured at typ).
XMrh vdco gh holdh vss sg13_lv_nmos w=1.4u l=0.13u ng=1
XChh holdh vss cap_cmim w=8.2u l=8.2u
XMbhh holdh nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMrl vdco gl holdl vss sg13_lv_nmos w=1.4u l=0.13u ng=1
XChl holdl vss cap_cmim w=8.2u l=8.2u
XMbhl holdl nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1

*** Bias: 45 kohm rhigh from env into an NMOS diode, about 12 uA; mirrored 1:1 (2 um / 0.5 um:
*** long enough to match, short enough to stay saturated with the hold near 0.2 V).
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

*** PMOS StrongARM (inputs near 0.35 V suit a PMOS pair). Evaluates while clk is high (ckb low).
* tail: 4 um, about 100 uA peak during the decision
XMt nt ckb vdco vdco sg13_lv_pmos w=4u l=0.13u ng=2
* input pair: 2 um / 0.13 um, small for little kickback onto the 100 fF holds
XM1 x1 hold nt vdco sg13_lv_pmos w=2u l=0.13u ng=1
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
