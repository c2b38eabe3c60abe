* pa_core: the drawn core's two stacked devices
* Hand-written level above the xschem leaves (netlist/pa_cs_lv.spice, netlist/pa_cg_hv.spice).
* G, X, D and VG2 are ports so that the stress probes survive extraction. Both leaves are drawn,
* so their wiring comes from the extraction and no wire loads stand here.
* Ports: G VB X D VG2 VR VSS VSSC
.subckt pa_core G VB X D VG2 VR VSS VSSC
XCS G VB X VSS pa_cs_lv
XCG X D VG2 VR VSS VSSC pa_cg_hv
.ends pa_core
