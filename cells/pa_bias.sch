v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_bias: replica bias of the stack} -300 -800 0 0 0.5 0.5 {layer=8}
C {ipin.sym} -300 -500 0 0 {name=p1 lab=IREF sim_pinnumber=1}
C {opin.sym} 1200 -110 0 0 {name=p2 lab=VB sim_pinnumber=2}
C {iopin.sym} 1200 -400 0 0 {name=p3 lab=VR sim_pinnumber=3}
C {iopin.sym} -300 -600 0 1 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} -300 60 0 1 {name=p5 lab=VSS sim_pinnumber=5}
N -300 -600 550 -600 {lab=VDD}
N 550 -600 850 -600 {lab=VDD}
N -300 60 0 60 {lab=VSS}
N 0 60 250 60 {lab=VSS}
N 250 60 550 60 {lab=VSS}
N 550 60 850 60 {lab=VSS}
N -300 -500 0 -500 {lab=IREF}
N 0 -500 0 -450 {lab=IREF}
N 0 -500 480 -500 {lab=IREF}
N 480 -500 480 -380 {lab=IREF}
N 480 -380 530 -380 {lab=IREF}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=RCAS w=1u l=7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=MB w=16u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -390 0 -260 {lab=NB}
N 0 -260 0 -230 {lab=NB}
N 0 -260 -80 -260 {lab=NB}
N -80 -260 -80 -200 {lab=NB}
N -80 -200 -40 -200 {lab=NB}
N 0 -260 250 -260 {lab=NB}
N 250 -260 250 -230 {lab=NB}
N 250 -260 480 -260 {lab=NB}
N 480 -260 480 -200 {lab=NB}
N 480 -200 530 -200 {lab=NB}
N 0 -170 0 60 {lab=VSS}
N 0 -200 40 -200 {lab=VSS}
C {lab_pin.sym} 40 -200 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -260 0 0 {name=l7 sig_type=std_logic lab=NB}
C {sg13g2_pr/rppd.sym} 250 -200 0 0 {name=RB w=1u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 250 -170 250 -110 {lab=VB}
N 250 -110 250 -90 {lab=VB}
N 250 -110 1200 -110 {lab=VB}
C {sg13g2_pr/cap_cmim.sym} 250 -60 0 0 {name=CB model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
N 250 -30 250 60 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 -200 0 0 {name=MLR w=34u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 550 -170 550 60 {lab=VSS}
N 550 -200 590 -200 {lab=VSS}
C {lab_pin.sym} 590 -200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 -380 0 0 {name=MCAS w=100u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 550 -350 550 -290 {lab=CM}
N 550 -290 550 -230 {lab=CM}
C {lab_pin.sym} 550 -290 0 1 {name=l8 sig_type=std_logic lab=CM}
N 550 -380 590 -380 {lab=VSS}
C {lab_pin.sym} 590 -380 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 -530 0 1 {name=MPD w=750u l=1u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 830 -530 0 0 {name=MPS w=6750u l=1u ng=225 m=1 model=sg13_lv_pmos spiceprefix=X}
N 550 -600 550 -560 {lab=VDD}
N 850 -600 850 -560 {lab=VDD}
N 550 -500 550 -450 {lab=PG}
N 550 -450 550 -410 {lab=PG}
N 590 -530 700 -530 {lab=PG}
N 700 -530 810 -530 {lab=PG}
N 700 -530 700 -480 {lab=PG}
N 700 -480 700 -450 {lab=PG}
N 700 -450 550 -450 {lab=PG}
C {lab_pin.sym} 700 -480 0 1 {name=l9 sig_type=std_logic lab=PG}
N 550 -530 510 -530 {lab=VDD}
C {lab_pin.sym} 510 -530 0 0 {name=l4 sig_type=std_logic lab=VDD}
N 850 -530 890 -530 {lab=VDD}
C {lab_pin.sym} 890 -530 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 830 -300 0 0 {name=MHR w=300u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
N 850 -500 850 -400 {lab=VR}
N 850 -400 850 -330 {lab=VR}
N 850 -400 770 -400 {lab=VR}
N 770 -400 770 -300 {lab=VR}
N 770 -300 810 -300 {lab=VR}
N 850 -400 1200 -400 {lab=VR}
N 850 -300 890 -300 {lab=VSS}
C {lab_pin.sym} 890 -300 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 850 -270 850 -230 {lab=XR}
N 850 -230 850 -190 {lab=XR}
C {lab_pin.sym} 850 -230 0 1 {name=l10 sig_type=std_logic lab=XR}
C {sg13g2_pr/rppd.sym} 850 -160 0 0 {name=RLEVEL w=10u l=3.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 850 -130 850 60 {lab=VSS}
T {RCAS: rppd 1 x 7 um, about 1.9 kohm: lifts IREF\nabout 0.57 V above NB to bias MCAS, so the\nmirror has no zero-current state} 30 -480 0 0 0.25 0.25 {layer=4}
T {MB: M1's replica, 2 fingers of 8 um:\nM1 (700 um) idles at about 44 x IREF,\nIq about 13 mA, deep class AB for OP1dB\nat ss, 85 C} -300 -160 0 0 0.25 0.25 {layer=4}
T {RB, CB: rppd 1 x 3.2 um (0.9 kohm),\ncmim 70 x 70 um (7 pF): VB is 10 ohm\nat 2.4 GHz behind RG; 10-12 ns} 270 -80 0 0 0.25 0.25 {layer=4}
T {MLR: 2.1 x MB, three 11.3 um fingers:\nabout 0.53 mA into the pmos mirror} 610 -270 0 0 0.25 0.25 {layer=4}
T {MCAS: hv cascode, holds MLR's drain\nnear 0.3 V at any rail (lv <= 1.2 V)} 100 -370 0 0 0.25 0.25 {layer=4}
T {MPD, MPS: lv pmos at L = 1 um, ratio 9 (about 4.8 mA), wide\nfor a low dropout. At ss, -40 C, 1.62 V MPS has only\nabout 0.16 V (VG2 1.456 V), near its knee: VG2 moves\n54-75 mV between the rail's ends at ss (sign-off run\nof 2026-12-23 on 8a6ac06), 24-35 mV at tt and ff} 300 -740 0 0 0.25 0.25 {layer=4}
T {MHR: M2's replica, one of its 300 um\nunits (30 fingers of 10 um): VR follows\nVgs2 over process and temperature} 900 -350 0 0 0.25 0.25 {layer=4}
T {RLEVEL: rppd 10 x 3.3 um, about 93 ohm:\nsets the replica's source near X's idle\nwithin VG2 <= VDD - 0.19 V at 1.62 V; rppd\nfor its low TC; VR's output 110-150 ohm} 880 -210 0 0 0.25 0.25 {layer=4}
