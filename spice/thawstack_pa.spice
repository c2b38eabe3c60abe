* thawstack_pa: the whole amplifier. Hand-written top level.
* Ports: RFIN RFOUT VDD VSS IREF EN LP (EN and LP straight to the core, no bond model); param lscale scales L_gnd, L_vdd and the drawn straps' inductance
* (design review R4, R25). Internal nets probed by the benches: g x d vg2 vb vr vssi (core ground at
* M1's sources, core side of the core ground strap), vssc.
* pa_core (the drawn core: pa_cs_lv, pa_cg_hv, pa_bias) and coil_q10 are cells of the configuration.
* The matches sit on chip beside the core and return to the core ground VSSI, as the core does.
.include spice/pa_core_straps.spice
.subckt thawstack_pa RFIN RFOUT VDD VSS IREF EN LP lscale=1
XMI RFIN G VSSI pa_match_in
XCORE G VB X D VG2 VR VSSI VSSC IREF VDDI EN LP pa_core
XMO DO RFOUT VDDI VSSI pa_match_out
* D strap, M2's drains to the choke's pin (drawn geometry, spice/pa_core_straps.spice)
LD D DO {l_drain*lscale}
* CG's return strap to the core ground (drawn geometry)
LC VSSC VSSI {l_cg_return*lscale}
* Core ground strap, M1's sources to where the ground bonds land (drawn geometry)
LCG VSSI VSSB {l_core_ground*lscale}
* L_gnd: ground bonds and package, 0.2 nH (the surroundings, not a lever)
LGND VSSB VSS {0.2n*lscale}
* L_vdd: one supply bond and the package, 0.5 nH (the surroundings, not a lever)
LVDD VDD VDDI {0.5n*lscale}
.ends thawstack_pa
