v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_match_out: output match} -420 -420 0 0 0.45 0.45 {}
C {ipin.sym} -420 0 0 0 {name=p1 lab=D sim_pinnumber=1}
C {iopin.sym} -420 -200 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {cells/coil_q10.sym} -250 -90 0 0 {name=LCH l=2.7n spiceprefix=X}
N -420 0 -250 0 {lab=D}
N -250 -60 -250 0 {lab=D}
N -420 -200 -250 -200 {lab=VDD}
N -250 -200 -250 -120 {lab=VDD}
N -250 0 -130 0 {lab=D}
C {sg13g2_pr/cap_cmim.sym} -100 0 3 0 {name=CB model=cap_cmim w=46u l=46u m=1 spiceprefix=X}
N -70 0 50 0 {lab=RFOUT}
C {cells/coil_q10.sym} 50 70 0 0 {name=LP l=11.6n spiceprefix=X}
N 50 0 50 40 {lab=RFOUT}
N 50 0 250 0 {lab=RFOUT}
C {opin.sym} 250 0 0 0 {name=p2 lab=RFOUT sim_pinnumber=2}
C {iopin.sym} -420 200 0 0 {name=p4 lab=VSS sim_pinnumber=4}
N 50 100 50 200 {lab=VSS}
N -420 200 50 200 {lab=VSS}
C {sg13g2_pr/rsil.sym} 450 -110 0 0 {name=RDEC w=20u l=1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N -250 -200 450 -200 {lab=VDD}
N 450 -200 450 -140 {lab=VDD}
N 450 -80 450 -30 {lab=VDEC}
C {lab_pin.sym} 450 -50 0 0 {name=l1 lab=VDEC}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=CDEC model=cap_cmim w=70u l=70u m=25 spiceprefix=X}
N 450 30 450 200 {lab=VSS}
N 50 200 450 200 {lab=VSS}
T {LCH: coil_q10, 2.7 nH: drain choke; with CB
and LP it sets 40 ohm at D and tunes out
M2's 1.4 pF (ss, 1.62 V, 85 C): 0.6 dB more
S21 than 35 ohm for 0.2 dB of OP1dB; no
shunt C at D} -400 -360 0 0 0.25 0.25 {layer=4}
T {CB: cmim 46 um x 46 um, 3.2 pF:
DC block and series C of the match} -300 60 0 0 0.25 0.25 {layer=4}
T {LP: coil_q10, 11.6 nH: shunt L of
the high-pass match; with the small CB
it cuts the gain below the band, where
the bonds' feedback made K < 1} 90 100 0 0 0.25 0.25 {layer=4}
T {RDEC, CDEC: rail decoupling from VDD to the
on-chip ground, rsil 20 um x 1 um (0.8 ohm) in
series with 25 x cmim 70 um x 70 um (184 pF):
damps L_gnd, which with M2's drain and gate
capacitance otherwise makes K < 0 at 3-8 GHz;
184 pF keeps the L_gnd tank below 0.8 GHz at lscale 2} 520 -190 0 0 0.25 0.25 {layer=4}
