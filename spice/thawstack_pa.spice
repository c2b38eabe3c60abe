* thawstack_pa: the whole amplifier. Hand-written top level.
* Ports: RFIN RFOUT VDD VSS IREF; param lscale scales L_gnd and L_c (design review R4).
* Internal nets probed by the benches: g x d vg2 vb vr vssi (core ground, core side of L_gnd), vssc.
* coil_q10 (spice/coil_q10.spice) is a cell of the configuration, supplied with the leaves.
.include spice/pa_core.spice
.subckt thawstack_pa RFIN RFOUT VDD VSS IREF lscale=1
XMI RFIN G VSS pa_match_in
XCORE G VB X D VG2 VDD VR VSSI VSSC pa_core
XBIAS IREF VB VR VDD VSSI pa_bias
XMO D RFOUT VDD VSS pa_match_out
* L_gnd: the core's ground return (bond wires and package), 0.2 nH, kept after extraction
LGND VSSI VSS {0.2n*lscale}
* L_c: the VG2 cap's return to bench ground, 0.2 nH, kept after extraction
LC VSSC VSS {0.2n*lscale}
.ends thawstack_pa
