* ft_c2c: CML-to-CMOS converter on vclk.
*   A differential pair with a PMOS current-mirror load turns the CML pair (inp, inn) into one
*   single-ended swing at y; y is AC-coupled (MIM) into an inverter held at its own trip point by a
*   feedback resistor, so neither the pair's offset nor the mirror's output level moves the
*   threshold; a second inverter drives out. out is high while inp > inn.
* Two instances: the divider's (2.4 GHz from ft_div_cml) and the reference's (150 MHz from
*   ft_refrx, with lf = 74u). They are the same cell so that their delays move alike with vclk:
*   the detector's two inputs then drift together (ft_retime, ft_refrx).
* Ports: inp inn (CML, common mode 0.7-0.9 V, >= 0.15 V peak a side), out (CMOS, 0..vclk),
*   vclk (1.0 V clock rail, LDO B), vss.
* Budget: >= 3.1 GHz at slow; 0.5 mW at typ.
* Input load: 6 um NMOS gate a side (~8 fF). Delay sensitivity is negative: a higher vclk
*   speeds the inverters more than it slows the mirror.
.subckt ft_c2c inp inn out vclk vss lf=7.4u
* input pair: 6 um for a low Vgs so the tail resistor keeps ~0.1 V across it at 0.8 V common mode
XM1 x inp s vss sg13_lv_nmos w=6u l=0.13u ng=6
XM2 y inn s vss sg13_lv_nmos w=6u l=0.13u ng=6
* tail: ~210 ohm rppd, ~0.4 mA at typ (no bias port on this cell; set by the input common mode)
XRt s vss vss rppd w=2u l=1.6u b=0
* mirror load: 10 um PMOS (6 um left y at 0.11-0.63 V at 4.8 GHz), diode on the inp side,
* so y rises while inp > inn
XM3 x x vclk vclk sg13_lv_pmos w=10u l=0.13u ng=10
XM4 y x vclk vclk sg13_lv_pmos w=10u l=0.13u ng=10
* AC coupling: 7x7 um MIM (~75 fF) against ~10 fF of inverter gate, ~12% loss
XC1 y g cap_cmim w=7u l=7u
* self-biased inverter: PMOS twice the NMOS for a mid-rail trip point; 6/3 um so that g's
* 0.65 V swing at slow still pulls a rail to rail at 3.5 GHz
XM5 a g vclk vclk sg13_lv_pmos w=6u l=0.13u ng=6
XM6 a g vss vss sg13_lv_nmos w=3u l=0.13u ng=3
* feedback: rhigh 0.5 um by lf: 7.4 um (~20 kohm) in the divider, a high-pass corner near 100 MHz
* with the 75 fF, so the self-bias recovers within ~2 ns when the divider is released (74 um, as
* the reference's copy has it, took 7 ns); 74 um (~200 kohm, ~10 MHz) in the reference's copy,
* so that the inverter's input holds its level through a 3.3 ns half period as it does at 2.4 GHz
* (with 20 kohm it drifted back to the trip point between the reference's edges, and the copy's
* delay moved twice as much with vclk as the divider's)
XRf g a vss rhigh w=0.5u l={lf} b=0
* output inverter: 8/4 um, drives a TSPC clock input and its copies in ft_retime (~20 fF); 4/2 um
* missed edges into the first TSPC at slow and 6.2 GHz (div bench, hand runs)
XM7 out a vclk vclk sg13_lv_pmos w=8u l=0.13u ng=4
XM8 out a vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends ft_c2c
