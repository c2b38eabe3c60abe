* pa_core: the drawn core's two stacked devices (pa_cs_lv + pa_cg_hv).
* Hand-written level above the xschem leaves (netlist/pa_cs_lv.spice, netlist/pa_cg_hv.spice).
* G, X, D and VG2 are ports so that the stress probes survive extraction.
* Ports: G VB X D VG2 VDD VR VSS VSSC
.subckt pa_core G VB X D VG2 VDD VR VSS VSSC
XCS G VB X VSS pa_cs_lv
XCG X D VG2 VDD VR VSS VSSC pa_cg_hv
* Wire loads: estimated routing capacitance of the undrawn core (remove when drawn).
* G: rppd feed and gate strap of the 250 um M1, about 20 fF.
* X: a short strap between M1's drain and M2's source, about 30 fF.
* D: the 1.2 mm M2's drain strap on wide metal up to the pad side, about 80 fF.
* VG2: M2 gate strap to the cap_cmim, about 30 fF.
CWG G VSS 20f
CWX X VSS 30f
CWD D VSS 80f
CWV VG2 VSS 30f
.ends pa_core
