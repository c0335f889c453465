* ft_coil: differential 1.0 nH centre-tapped tank coil, Q 11 at 4.8 GHz (pi model).
* The kit has no inductor model, so the coil is the only block of plain L/R/C elements, by the
* specification; it is never drawn. The centre tap ct is tied to vss in use (tank at 0 V DC).
* Ports: ta tb ct
* Budget: L = 1.0 nH differential (two 0.5 nH halves), Q = 11 at 4.8 GHz (series loss plus
*   substrate loss), substrate capacitance a few tens of fF a side.
.subckt ft_coil ta tb ct
* Series loss of each half: Q = w*L/R; 1.35 ohm a half with the substrate branch below gives 11.0
L1 ta n1 0.5n
R1 n1 ct 1.35
L2 ct n2 0.5n
R2 n2 tb 1.35
* Substrate: oxide capacitance under each half (25 fF) to the grounded substrate through its
* spreading resistance (50 ohm); tied to ct, which is vss in use
C1 ta s1 25f
R3 s1 ct 50
C2 tb s2 25f
R4 s2 ct 50
.ends ft_coil
