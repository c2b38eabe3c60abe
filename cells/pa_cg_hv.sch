v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_cg_hv: hv common gate} -420 -420 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2A w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 20 -120 {lab=D}
N 20 30 20 120 {lab=X}
N -20 0 -50 0 {lab=VG2}
C {lab_pin.sym} -50 0 0 0 {name=l1 lab=VG2}
N 20 0 50 0 {lab=VSS}
C {lab_pin.sym} 50 0 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=M2B w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 -30 180 -120 {lab=D}
N 180 30 180 120 {lab=X}
N 140 0 110 0 {lab=VG2}
C {lab_pin.sym} 110 0 0 0 {name=l3 lab=VG2}
N 180 0 210 0 {lab=VSS}
C {lab_pin.sym} 210 0 0 1 {name=l4 lab=VSS}
N 20 -120 180 -120 {lab=D}
N 20 120 180 120 {lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2C w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 340 -30 340 -120 {lab=D}
N 340 30 340 120 {lab=X}
N 300 0 270 0 {lab=VG2}
C {lab_pin.sym} 270 0 0 0 {name=l5 lab=VG2}
N 340 0 370 0 {lab=VSS}
C {lab_pin.sym} 370 0 0 1 {name=l6 lab=VSS}
N 180 -120 340 -120 {lab=D}
N 180 120 340 120 {lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 0 0 0 {name=M2D w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 500 -30 500 -120 {lab=D}
N 500 30 500 120 {lab=X}
N 460 0 430 0 {lab=VG2}
C {lab_pin.sym} 430 0 0 0 {name=l7 lab=VG2}
N 500 0 530 0 {lab=VSS}
C {lab_pin.sym} 530 0 0 1 {name=l8 lab=VSS}
N 340 -120 500 -120 {lab=D}
N 340 120 500 120 {lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=M2E w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 660 -30 660 -120 {lab=D}
N 660 30 660 120 {lab=X}
N 620 0 590 0 {lab=VG2}
C {lab_pin.sym} 590 0 0 0 {name=l9 lab=VG2}
N 660 0 690 0 {lab=VSS}
C {lab_pin.sym} 690 0 0 1 {name=l10 lab=VSS}
N 500 -120 660 -120 {lab=D}
N 500 120 660 120 {lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2F w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 820 -30 820 -120 {lab=D}
N 820 30 820 120 {lab=X}
N 780 0 750 0 {lab=VG2}
C {lab_pin.sym} 750 0 0 0 {name=l11 lab=VG2}
N 820 0 850 0 {lab=VSS}
C {lab_pin.sym} 850 0 0 1 {name=l12 lab=VSS}
N 660 -120 820 -120 {lab=D}
N 660 120 820 120 {lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M2G w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 -30 980 -120 {lab=D}
N 980 30 980 120 {lab=X}
N 940 0 910 0 {lab=VG2}
C {lab_pin.sym} 910 0 0 0 {name=l13 lab=VG2}
N 980 0 1010 0 {lab=VSS}
C {lab_pin.sym} 1010 0 0 1 {name=l14 lab=VSS}
N 820 -120 980 -120 {lab=D}
N 820 120 980 120 {lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=M2H w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1140 -30 1140 -120 {lab=D}
N 1140 30 1140 120 {lab=X}
N 1100 0 1070 0 {lab=VG2}
C {lab_pin.sym} 1070 0 0 0 {name=l15 lab=VG2}
N 1140 0 1170 0 {lab=VSS}
C {lab_pin.sym} 1170 0 0 1 {name=l16 lab=VSS}
N 980 -120 1140 -120 {lab=D}
N 980 120 1140 120 {lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M2I w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1300 -30 1300 -120 {lab=D}
N 1300 30 1300 120 {lab=X}
N 1260 0 1230 0 {lab=VG2}
C {lab_pin.sym} 1230 0 0 0 {name=l17 lab=VG2}
N 1300 0 1330 0 {lab=VSS}
C {lab_pin.sym} 1330 0 0 1 {name=l18 lab=VSS}
N 1140 -120 1300 -120 {lab=D}
N 1140 120 1300 120 {lab=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M2J w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1460 -30 1460 -120 {lab=D}
N 1460 30 1460 120 {lab=X}
N 1420 0 1390 0 {lab=VG2}
C {lab_pin.sym} 1390 0 0 0 {name=l19 lab=VG2}
N 1460 0 1490 0 {lab=VSS}
C {lab_pin.sym} 1490 0 0 1 {name=l20 lab=VSS}
N 1300 -120 1460 -120 {lab=D}
N 1300 120 1460 120 {lab=X}
C {opin.sym} 1620 -120 0 0 {name=p2 lab=D sim_pinnumber=2}
N 1460 -120 1620 -120 {lab=D}
C {ipin.sym} -420 120 0 0 {name=p1 lab=X sim_pinnumber=1}
N -420 120 20 120 {lab=X}
C {ipin.sym} -420 300 0 0 {name=p4 lab=VR sim_pinnumber=4}
C {sg13g2_pr/rsil.sym} 0 360 0 0 {name=R1 w=4u l=4u model=rsil body=VSS spiceprefix=X b=0 m=1}
N -420 300 0 300 {lab=VR}
N 0 300 0 330 {lab=VR}
N 0 390 0 450 {lab=VG2}
C {iopin.sym} -420 450 0 0 {name=p3 lab=VG2 sim_pinnumber=3}
N -420 450 0 450 {lab=VG2}
C {sg13g2_pr/rppd.sym} 200 510 0 0 {name=R2 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 450 200 450 {lab=VG2}
N 200 450 200 480 {lab=VG2}
C {iopin.sym} -420 640 0 0 {name=p5 lab=VSS sim_pinnumber=5}
N 200 540 200 640 {lab=VSS}
N 200 640 -420 640 {lab=VSS}
C {sg13g2_pr/rppd.sym} 400 510 0 0 {name=RD w=40u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=2}
N 200 450 400 450 {lab=VG2}
N 400 450 400 480 {lab=VG2}
C {sg13g2_pr/cap_cmim.sym} 400 620 0 0 {name=CG model=cap_cmim w=70u l=70u m=10 spiceprefix=X}
N 400 540 400 590 {lab=CGTOP}
C {lab_pin.sym} 400 560 0 0 {name=l21 lab=CGTOP}
N 400 650 400 720 {lab=VSSC}
N 400 720 800 720 {lab=VSSC}
C {iopin.sym} 800 720 0 0 {name=p6 lab=VSSC sim_pinnumber=6}
T {M2A-M2J: ten instances of 30 fingers x 10 um = 300 um,
L 0.45 um, 3 mm in all: each instance carries the model's
fixed 35 ohm gate resistance, 3.5 ohm for the ten, and with
RD that is the damping the VG2 loop needs at 3.6 GHz;
ten, not more: with RD sized for K, 15 or 30 units gave
0.25 dB more OP1dB at ss, 85 C, but M1 split as many
ways loses it in gain (12 units: -0.3 dB of S21);
10 um is the top of the hv card's finger range (0.3-10 um),
where the substrate resistance 0.002/w is 200 ohm per
instance; 300 um gives 80 mA at ss, 85 C, VG2 1.45 V} 40 -330 0 0 0.25 0.25 {layer=4}
T {R1: rsil 4 um x 4 um, 9 ohm: upper leg from VR;
small, so VG2 keeps VR's Vgs2 tracking and
tau(VG2) stays about 12 ns with CG (budget 15 ns)} -400 200 0 0 0.25 0.25 {layer=4}
T {R2: rppd 1 um x 154 um, 40 kohm: lower leg, VG2
about 0.9998 VR; high, so it takes 35 uA of the
bias's follower current (2 kohm of rsil took
0.7 mA, more than the 1 mA low-power budget
leaves), and rppd, so it drifts little} 120 800 0 0 0.25 0.25 {layer=4}
T {CG: 10 x cmim 70 um x 70 um, 74 pF:
15 x Cgs2 (4.7 pF at X grounded, tt);
returns to VSSC only} 700 560 0 0 0.25 0.25 {layer=4}
T {RD: two rppd 40 um x 0.5 um in parallel, 2.5 ohm, in series with all
of CG: damps the VG2 loop with the drawn return strap and the bonds;
K >= 1.15 at every corner point (extracted, lscale 1); every ohm of it
costs about 0.2 dB of OP1dB at ss, 85 C (5.9 ohm: 9.50 dBm), so the
loop's K with lscale 2 stays short (doc/attempts/rollett-k-lscale2-*);
two bars, not one: one 80 um bar shorted VG2 to VSS in the drawn core;
rppd, not rsil: its drift is small, so it is no larger
at ss, 85 C (rsil +35 %) than it must be at ff, -40 C (-30 %)} 700 400 0 0 0.25 0.25 {layer=4}
