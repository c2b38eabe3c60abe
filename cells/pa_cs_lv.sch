v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_cs_lv: lv common source} -420 -320 0 0 0.45 0.45 {}
C {ipin.sym} -420 0 0 0 {name=p1 lab=G sim_pinnumber=1}
C {ipin.sym} -420 200 0 0 {name=p2 lab=VB sim_pinnumber=2}
C {opin.sym} 1720 -160 0 0 {name=p3 lab=X sim_pinnumber=3}
C {iopin.sym} 1720 160 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1A w=70u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -160 {lab=X}
N 20 30 20 160 {lab=VSS}
N -20 0 -50 0 {lab=G}
C {lab_pin.sym} -50 0 0 0 {name=l1 lab=G}
N 20 0 50 0 {lab=VSS}
C {lab_pin.sym} 50 0 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M1B w=70u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -30 180 -160 {lab=X}
N 180 30 180 160 {lab=VSS}
N 140 0 110 0 {lab=G}
C {lab_pin.sym} 110 0 0 0 {name=l3 lab=G}
N 180 0 210 0 {lab=VSS}
C {lab_pin.sym} 210 0 0 1 {name=l4 lab=VSS}
N 20 -160 180 -160 {lab=X}
N 20 160 180 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1C w=70u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -30 340 -160 {lab=X}
N 340 30 340 160 {lab=VSS}
N 300 0 270 0 {lab=G}
C {lab_pin.sym} 270 0 0 0 {name=l5 lab=G}
N 340 0 370 0 {lab=VSS}
C {lab_pin.sym} 370 0 0 1 {name=l6 lab=VSS}
N 180 -160 340 -160 {lab=X}
N 180 160 340 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M1D w=70u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -30 500 -160 {lab=X}
N 500 30 500 160 {lab=VSS}
N 460 0 430 0 {lab=G}
C {lab_pin.sym} 430 0 0 0 {name=l7 lab=G}
N 500 0 530 0 {lab=VSS}
C {lab_pin.sym} 530 0 0 1 {name=l8 lab=VSS}
N 340 -160 500 -160 {lab=X}
N 340 160 500 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M1E w=70u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 660 -30 660 -160 {lab=X}
N 660 30 660 160 {lab=VSS}
N 620 0 590 0 {lab=G}
C {lab_pin.sym} 590 0 0 0 {name=l9 lab=G}
N 660 0 690 0 {lab=VSS}
C {lab_pin.sym} 690 0 0 1 {name=l10 lab=VSS}
N 500 -160 660 -160 {lab=X}
N 500 160 660 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1F w=70u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -30 820 -160 {lab=X}
N 820 30 820 160 {lab=VSS}
N 780 0 750 0 {lab=G}
C {lab_pin.sym} 750 0 0 0 {name=l11 lab=G}
N 820 0 850 0 {lab=VSS}
C {lab_pin.sym} 850 0 0 1 {name=l12 lab=VSS}
N 660 -160 820 -160 {lab=X}
N 660 160 820 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M1G w=70u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 -30 980 -160 {lab=X}
N 980 30 980 160 {lab=VSS}
N 940 0 910 0 {lab=G}
C {lab_pin.sym} 910 0 0 0 {name=l13 lab=G}
N 980 0 1010 0 {lab=VSS}
C {lab_pin.sym} 1010 0 0 1 {name=l14 lab=VSS}
N 820 -160 980 -160 {lab=X}
N 820 160 980 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=M1H w=70u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1140 -30 1140 -160 {lab=X}
N 1140 30 1140 160 {lab=VSS}
N 1100 0 1070 0 {lab=G}
C {lab_pin.sym} 1070 0 0 0 {name=l15 lab=G}
N 1140 0 1170 0 {lab=VSS}
C {lab_pin.sym} 1170 0 0 1 {name=l16 lab=VSS}
N 980 -160 1140 -160 {lab=X}
N 980 160 1140 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M1I w=70u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -30 1300 -160 {lab=X}
N 1300 30 1300 160 {lab=VSS}
N 1260 0 1230 0 {lab=G}
C {lab_pin.sym} 1230 0 0 0 {name=l17 lab=G}
N 1300 0 1330 0 {lab=VSS}
C {lab_pin.sym} 1330 0 0 1 {name=l18 lab=VSS}
N 1140 -160 1300 -160 {lab=X}
N 1140 160 1300 160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M1J w=70u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1460 -30 1460 -160 {lab=X}
N 1460 30 1460 160 {lab=VSS}
N 1420 0 1390 0 {lab=G}
C {lab_pin.sym} 1390 0 0 0 {name=l19 lab=G}
N 1460 0 1490 0 {lab=VSS}
C {lab_pin.sym} 1490 0 0 1 {name=l20 lab=VSS}
N 1300 -160 1460 -160 {lab=X}
N 1300 160 1460 160 {lab=VSS}
N 1460 -160 1720 -160 {lab=X}
N 1460 160 1720 160 {lab=VSS}
N -420 0 -200 0 {lab=G}
C {lab_pin.sym} -200 0 0 1 {name=l21 lab=G}
C {sg13g2_pr/rppd.sym} -200 80 0 0 {name=RG w=5u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -200 0 -200 50 {lab=G}
N -200 110 -200 200 {lab=VB}
N -200 200 -420 200 {lab=VB}
T {M1A-M1J: ten units of 7 fingers x 10 um = 70 um,
L 0.13 um, 700 um in all: one unit under each M2
unit so X stays local; 10 um is the top of the lv
card's finger range; 700 um idles 13-15 mA at VB
0.55-0.6 V and needs only 0.43-0.46 V of gate at
the 1.98 V P1dB, so G stays below 1.2 V 3 dB past it;
more units cost gain (each adds the model's
per-device overlap C: 35 units, -1 dB of S21)} 0 -330 0 0 0.25 0.25 {layer=4}
T {RG: rppd 5 um x 3.6 um, 201 ohm (tt):
with M1's gate about 245 ohm parallel at G (ss, 85 C);
RG x C(G) about 1.3 ns with the input DC block} -400 260 0 0 0.25 0.25 {layer=4}
