* coil_q10: lumped model of an off-core coil, Q = 10 at 2.4 GHz.
* L in series with R = 2 pi 2.4 GHz L / 10. The only ideal parts of the amplifier
* besides L_gnd, L_c and bench sources; never drawn (thawstack-pa architecture, Blocks and ports).
.subckt coil_q10 A B l=1n
L1 A N1 {l}
R1 N1 B {2*3.14159265*2.4e9*l/10}
.ends coil_q10
