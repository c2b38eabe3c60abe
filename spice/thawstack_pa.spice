* thawstack_pa: the whole amplifier. Hand-written top level.
* Ports: RFIN RFOUT VDD VSS IREF; param lscale scales L_gnd and L_c (design review R4).
* Internal nets probed by the benches: g x d vg2 vb vr vssi (core ground, core side of L_gnd), vssc.
* coil_q10 (spice/coil_q10.spice) is a cell of the configuration, supplied with the leaves.
* The matches sit on chip beside the core and return to the on-chip ground VSSI, as the core does;
* only L_gnd joins it to the bench ground VSS.
.include spice/pa_core.spice
.subckt thawstack_pa RFIN RFOUT VDD VSS IREF lscale=1
XMI RFIN G VSSI pa_match_in
XCORE G VB X D VG2 VR VSSI VSSC pa_core
XBIAS IREF VB VR VDD VSSI pa_bias
XMO D RFOUT VDD VSSI pa_match_out
* L_gnd: the core's ground return (bond wires and package), 0.2 nH, kept after extraction
LGND VSSI VSS {0.2n*lscale}
* L_c: the on-chip strap from the VG2 cap's return to the core ground, 0.05 nH, kept after extraction
LC VSSC VSSI {0.05n*lscale}
.ends thawstack_pa
