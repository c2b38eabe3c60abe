v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_cg_hv: hv common gate M2, rsil divider VDD-VG2-VR, VG2 cap_cmim to VSSC,
R-C damping branch on VG2
ports: X D VG2 VDD VR VSS VSSC (VSS: M2 bulk and rsil bodies; VSSC: VG2 cap and damping return)} -560 -420 0 0 0.45 0.45 {}
T {M2: 22 fingers x 54.5 um = 1.2 mm, L = 0.45 um:
narrow, so that the X-node capacitance keeps the
cascode's current gain in band (2-4 mm lost 1-5 dB
of S21, doc/failures.md F4); 22 fingers put the
kit model's substrate resistance (0.002 ng/w ohm)
at about 37 ohm} 170 -90 0 0 0.25 0.25 {layer=4}
T {R1: rsil 2 um x 40 um, about 144 ohm: upper leg
of the VG2 divider; VG2 about 1.71 V at tt;
VG2 source resistance about 110 ohm, so
tau(VG2) about 7 ns with CG (budget 15 ns)} 170 170 0 0 0.25 0.25 {layer=4}
T {R2: rsil 2 um x 10 um, about 39 ohm: lower leg,
VG2 - VR offset into the replica stack (pa_bias)} 170 390 0 0 0.25 0.25 {layer=4}
T {CG: 9 x cmim 70 um x 70 um, about 66 pF: VG2's
AC ground, >= 10 x Cgs2 (about 2 pF for 1.2 mm);
returns to VSSC only} 870 -90 0 0 0.25 0.25 {layer=4}
T {RD: rsil 2 um x 2 um, about 11 ohm: series R
of the R-C damping branch on VG2 (first cut)} 870 170 0 0 0.25 0.25 {layer=4}
T {CD: cmim 20 um x 20 um, about 0.6 pF: C of the
damping branch, returns to VSSC (first cut)} 870 390 0 0 0.25 0.25 {layer=4}
C {ipin.sym} -540 -300 0 0 {name=p1 lab=X sim_pinnumber=1}
C {opin.sym} -560 -270 0 0 {name=p2 lab=D sim_pinnumber=2}
C {iopin.sym} -560 -240 0 0 {name=p3 lab=VG2 sim_pinnumber=3}
C {iopin.sym} -560 -210 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} -560 -180 0 0 {name=p5 lab=VR sim_pinnumber=5}
C {iopin.sym} -560 -150 0 0 {name=p6 lab=VSS sim_pinnumber=6}
C {iopin.sym} -560 -120 0 0 {name=p7 lab=VSSC sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=M2 w=1200u l=0.45u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -70 20 -100 {lab=D}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=D}
N 20 -10 20 20 {lab=X}
C {lab_pin.sym} 20 20 0 1 {name=l2 lab=X}
N -20 -40 -60 -40 {lab=VG2}
C {lab_pin.sym} -60 -40 0 0 {name=l3 lab=VG2}
N 20 -40 90 -40 {lab=VSS}
C {lab_pin.sym} 90 -40 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 220 0 0 {name=R1 w=2u l=40u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 190 0 160 {lab=VDD}
C {lab_pin.sym} 0 160 0 1 {name=l5 lab=VDD}
N 0 250 0 280 {lab=VG2}
C {lab_pin.sym} 0 280 0 1 {name=l6 lab=VG2}
C {sg13g2_pr/rsil.sym} 0 440 0 0 {name=R2 w=2u l=10u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 410 0 380 {lab=VG2}
C {lab_pin.sym} 0 380 0 1 {name=l7 lab=VG2}
N 0 470 0 500 {lab=VR}
C {lab_pin.sym} 0 500 0 1 {name=l8 lab=VR}
C {sg13g2_pr/cap_cmim.sym} 700 -40 0 0 {name=CG model=cap_cmim w=70u l=70u m=9 spiceprefix=X}
N 700 -70 700 -100 {lab=VG2}
C {lab_pin.sym} 700 -100 0 1 {name=l9 lab=VG2}
N 700 -10 700 20 {lab=VSSC}
C {lab_pin.sym} 700 20 0 1 {name=l10 lab=VSSC}
C {sg13g2_pr/rsil.sym} 700 220 0 0 {name=RD w=2u l=2u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 700 190 700 160 {lab=VG2}
C {lab_pin.sym} 700 160 0 1 {name=l11 lab=VG2}
N 700 250 700 280 {lab=VD1}
C {lab_pin.sym} 700 280 0 1 {name=l12 lab=VD1}
C {sg13g2_pr/cap_cmim.sym} 700 440 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 700 410 700 380 {lab=VD1}
C {lab_pin.sym} 700 380 0 1 {name=l13 lab=VD1}
N 700 470 700 500 {lab=VSSC}
C {lab_pin.sym} 700 500 0 1 {name=l14 lab=VSSC}
