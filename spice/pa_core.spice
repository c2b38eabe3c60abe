* pa_core: the drawn core
* Hand-written level above the xschem leaves (netlist/pa_cs_lv.spice, netlist/pa_cg_hv.spice,
* netlist/pa_bias.spice), drawn whole by layout/core.tcl (thawstack-pa architecture, Blocks and ports).
* G, X, D, VG2, VB and VR are ports so that the probes survive extraction. VSS is the core ground
* at M1's sources; VSSC is CG's return, its own net, met to VSS outside through the drawn strap's L.
* VDD is the chip's rail VDDI. EN and LP are the mode pins (architecture, Modes). The leaves' wiring comes from the extraction: no wire loads here.
.subckt pa_core G VB X D VG2 VR VSS VSSC IREF VDD EN LP
XCS G VB X VSS pa_cs_lv
XCG X D VG2 VR VSS VSSC pa_cg_hv
XBIAS IREF VB VR VDD VSS EN LP pa_bias
.ends pa_core
