* pa_core: the drawn core's two stacked devices
* Hand-written level above the xschem leaves (netlist/pa_cs_lv.spice, netlist/pa_cg_hv.spice).
* G, X, D and VG2 are ports so that the stress probes survive extraction.
* Ports: G VB X D VG2 VR VSS VSSC
.subckt pa_core G VB X D VG2 VR VSS VSSC
XCS G VB X VSS pa_cs_lv
XCG X D VG2 VR VSS VSSC pa_cg_hv

* Wire loads: estimated routing capacitance of the undrawn core (remove when drawn).
* G: gate strap along the 700 um M1 (70 fingers) and the rppd feed, about 40 fF.
* X: strap from M1's drain to the ten M2 sources, about 40 fF.
* D: drain strap over the ten 300 um M2 instances to the pad side, about 120 fF.
* VG2: gate strap of the ten M2 instances to the cap_cmim bank, about 50 fF.
CWG G VSS 40f
CWX X VSS 40f
CWD D VSS 120f
CWV VG2 VSS 50f
.ends pa_core
