v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_bias: replica bias of the stack, with the EN and LP switches} -300 -1100 0 0 0.5 0.5 {layer=8}
C {ipin.sym} -300 -1000 0 0 {name=p1 lab=IREF sim_pinnumber=1}
N -300 -1000 -240 -1000 {lab=IREF}
C {lab_pin.sym} -240 -1000 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {opin.sym} -300 -940 0 0 {name=p2 lab=VB sim_pinnumber=2}
N -300 -940 -240 -940 {lab=VB}
C {lab_pin.sym} -240 -940 0 1 {name=l2 sig_type=std_logic lab=VB}
C {iopin.sym} -300 -880 0 0 {name=p3 lab=VR sim_pinnumber=3}
N -300 -880 -240 -880 {lab=VR}
C {lab_pin.sym} -240 -880 0 1 {name=l3 sig_type=std_logic lab=VR}
C {iopin.sym} -300 -820 0 0 {name=p4 lab=VDD sim_pinnumber=4}
N -300 -820 -240 -820 {lab=VDD}
C {lab_pin.sym} -240 -820 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -760 0 0 {name=p5 lab=VSS sim_pinnumber=5}
N -300 -760 -240 -760 {lab=VSS}
C {lab_pin.sym} -240 -760 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -700 0 0 {name=p6 lab=EN sim_pinnumber=6}
N -300 -700 -240 -700 {lab=EN}
C {lab_pin.sym} -240 -700 0 1 {name=l6 sig_type=std_logic lab=EN}
C {ipin.sym} -300 -640 0 0 {name=p7 lab=LP sim_pinnumber=7}
N -300 -640 -240 -640 {lab=LP}
C {lab_pin.sym} -240 -640 0 1 {name=l7 sig_type=std_logic lab=LP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -900 0 0 {name=MENBAR_P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -870 0 1 {name=l8 sig_type=std_logic lab=ENBAR}
C {lab_pin.sym} -20 -900 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -930 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -900 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {EN inverter, thick oxide:\nEN swings to the rail} 60 -950 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -640 0 0 {name=MENBAR_N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l12 sig_type=std_logic lab=ENBAR}
C {lab_pin.sym} -20 -640 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -610 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -640 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {ENBAR drives the off switches} 60 -690 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=MLPBAR_P w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l16 sig_type=std_logic lab=LPBAR}
C {lab_pin.sym} -20 -380 0 0 {name=l17 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 -410 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -380 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {LP inverter, thick oxide} 60 -430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MLPBAR_N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l20 sig_type=std_logic lab=LPBAR}
C {lab_pin.sym} -20 -120 0 0 {name=l21 sig_type=std_logic lab=LP}
C {lab_pin.sym} 20 -90 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {LPBAR low in LP: MSWITCH_R on} 60 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MCLAMP w=100u l=0.45u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l24 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 140 0 0 {name=l25 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 110 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 140 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {EN low: IREF's pin clamped to VDD (a few mV\nabove it with 100 uA still applied): the\nreference's own source then sits at the rail\nand an ideal one returns its current to the rail} 60 90 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPASS w=100u l=0.45u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l28 sig_type=std_logic lab=IR}
C {lab_pin.sym} -20 400 0 0 {name=l29 sig_type=std_logic lab=ENBAR}
C {lab_pin.sym} 20 370 0 1 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 400 0 1 {name=l31 sig_type=std_logic lab=IREF}
T {EN low: opens the reference path; well on\nIREF} 60 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=RCAS w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 1 {name=l32 sig_type=std_logic lab=IR}
C {lab_pin.sym} 0 690 0 1 {name=l33 sig_type=std_logic lab=NB}
T {RCAS: about 5.5 kohm, lifts IR about 0.55 V\nabove NB on IREF's 100 uA to bias MCAS} 60 610 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -900 0 0 {name=MB w=6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -930 0 1 {name=l34 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 -900 0 0 {name=l35 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 -870 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -900 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {MB: M1's replica, one 6 um finger: M1 (700 um)\nidles at about 130 x IREF, Iq about 13 mA at tt} 480 -950 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -640 0 0 {name=MSWITCH_B w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -670 0 1 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 -640 0 0 {name=l39 sig_type=std_logic lab=LP}
C {lab_pin.sym} 440 -610 0 1 {name=l40 sig_type=std_logic lab=NB_LOW}
C {lab_pin.sym} 440 -640 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {LP high: switches MB_LOW in} 480 -690 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -380 0 0 {name=MB_LOW w=12u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -410 0 1 {name=l42 sig_type=std_logic lab=NB_LOW}
C {lab_pin.sym} 400 -380 0 0 {name=l43 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 -350 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -380 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {MB_LOW: LP's extra replica width, MB + MB_LOW\n= 18 um: M1 idles at about 5.1 mA at tt; S21\n6.8 dB at ss, 85 C; at 8 um it idled at 15 mW} 480 -430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 420 -120 0 0 {name=RB w=1u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -150 0 1 {name=l46 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 -90 0 1 {name=l47 sig_type=std_logic lab=VB}
T {RB, CB: 0.9 kohm, 7 pF: VB is 10 ohm at\n2.4 GHz behind RG; 7-12 ns} 480 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 420 140 0 0 {name=CB model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l48 sig_type=std_logic lab=VB}
C {lab_pin.sym} 420 170 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 400 0 0 {name=MOFF_VB w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l50 sig_type=std_logic lab=VB}
C {lab_pin.sym} 400 400 0 0 {name=l51 sig_type=std_logic lab=ENBAR}
C {lab_pin.sym} 440 430 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 400 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {EN low: VB to VSS, sized with CB\nso that VB falls with VG2} 480 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MLR w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l54 sig_type=std_logic lab=CM}
C {lab_pin.sym} 400 660 0 0 {name=l55 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 690 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 660 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {MLR: 1.3 x MB, about 0.12 mA into the pmos\nmirror at full power; a third of it in LP} 480 610 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -900 0 0 {name=MCAS w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -930 0 1 {name=l58 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 -900 0 0 {name=l59 sig_type=std_logic lab=IR}
C {lab_pin.sym} 860 -870 0 1 {name=l60 sig_type=std_logic lab=CM}
C {lab_pin.sym} 860 -900 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {MCAS: hv cascode, holds CM low at any rail\n(lv <= 1.2 V); gate on IR, so EN low turns it off} 900 -950 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -640 0 0 {name=MPD w=120u l=0.5u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -610 0 1 {name=l62 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 -640 0 0 {name=l63 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 -670 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -640 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {MPD: the pmos mirror's diode, hv (rated with\nIREF absent and EN low, design review R27);\n1 uA/um, so its copies saturate by about 0.1 V} 900 -690 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -380 0 0 {name=MOFF_PG w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -350 0 1 {name=l66 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 -380 0 0 {name=l67 sig_type=std_logic lab=EN}
C {lab_pin.sym} 860 -410 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -380 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {EN low: the mirror's gate to VDD, every feed off} 900 -430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -120 0 0 {name=MPS w=720u l=0.5u ng=72 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -90 0 1 {name=l70 sig_type=std_logic lab=VR}
C {lab_pin.sym} 820 -120 0 0 {name=l71 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 -150 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -120 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {MPS: 6 x MPD, the follower's current, about 0.7 mA\nat full power; with MPS_LOW about 0.5 mA in LP;\nsets gm of MFOL and so tau(VG2)} 900 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 140 0 0 {name=MPSR w=80u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l74 sig_type=std_logic lab=REF}
C {lab_pin.sym} 820 140 0 0 {name=l75 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 110 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 140 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {MPSR: 0.67 x MPD, the replica's feed, about 0.1 mA} 900 90 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 400 0 0 {name=MPSR_LOW w=160u l=0.5u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l78 sig_type=std_logic lab=RL}
C {lab_pin.sym} 820 400 0 0 {name=l79 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 370 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 400 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {MPSR_LOW: 2 x MPSR, switched in by LP, keeps\nthe replica's feed while MLR's current drops 3 x} 900 350 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 660 0 0 {name=MSWITCH_R w=20u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l82 sig_type=std_logic lab=REF}
C {lab_pin.sym} 820 660 0 0 {name=l83 sig_type=std_logic lab=LPBAR}
C {lab_pin.sym} 860 630 0 1 {name=l84 sig_type=std_logic lab=RL}
C {lab_pin.sym} 860 660 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {LP high: MPSR_LOW into REF} 900 610 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 920 0 0 {name=MPS_LOW w=720u l=0.5u ng=72 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 950 0 1 {name=l106 sig_type=std_logic lab=VL}
C {lab_pin.sym} 820 920 0 0 {name=l107 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 890 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 920 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {MPS_LOW: equal to MPS, switched in by LP: MFOL's\nfeed falls to about 0.7 x, not 0.35 x, so tau(VG2)\nin LP stays under 15 ns and the LP sweeps hold half as long} 900 870 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1180 0 0 {name=MSWITCH_S w=80u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1210 0 1 {name=l110 sig_type=std_logic lab=VR}
C {lab_pin.sym} 820 1180 0 0 {name=l111 sig_type=std_logic lab=LPBAR}
C {lab_pin.sym} 860 1150 0 1 {name=l112 sig_type=std_logic lab=VL}
C {lab_pin.sym} 860 1180 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {LP high: MPS_LOW into VR (0.25 mA, a few mV of drop)} 900 1130 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -900 0 0 {name=MHR w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -930 0 1 {name=l86 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1240 -900 0 0 {name=l87 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1280 -870 0 1 {name=l88 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1280 -900 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {MHR: M2's replica, two of its 10 um fingers at\nabout M2's idle current density: REF follows\nVgs2 over process and temperature} 1320 -950 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1260 -640 0 0 {name=RLEVEL w=1u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -670 0 1 {name=l90 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1260 -610 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {RLEVEL: about 9.4 kohm: X's level, about 0.55 V\non the replica's 0.08 mA; VG2 about 1.4 V at tt,\n1.5 V at ss, -40 C (MPS 0.12 V under the 1.62 V rail;\nthe follower holds VG2 with MPS in or out of\nsaturation); OP1dB 10.51 dBm at ss, 85 C} 1320 -690 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -380 0 0 {name=MPR w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -350 0 1 {name=l92 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1240 -380 0 0 {name=l93 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1280 -410 0 1 {name=l94 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1280 -380 0 1 {name=l95 sig_type=std_logic lab=REF}
T {MPR: MFOL's replica at its density (1 uA/um):\nG0 sits one pmos Vgs under REF; own well on REF} 1320 -430 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 1260 -120 0 0 {name=RSINK w=1u l=180u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -150 0 1 {name=l96 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1260 -90 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {RSINK: rppd, about 47 kohm, MPR's 20 uA: small\nbeside the replica's share, so a mirror error\nreaches X about one for one, not amplified} 1320 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 140 0 0 {name=MFOL w=800u l=0.5u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 140 0 0 {name=l99 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1280 110 0 1 {name=l100 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1280 140 0 1 {name=l101 sig_type=std_logic lab=VR}
T {MFOL: source follower that sinks MPS's current and\nholds VR at REF: VG2's source resistance is its\n1/gm, 110-180 ohm, so tau(VG2) <= 12 ns with CG at\nfull power on 0.7 mA, where a resistor level shift\nneeds X x CG / I, about 50 ns at that current;\nweak inversion, so gm depends on its current only;\nown well on VR} 1320 80 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=MOFF_VR w=40u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l102 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1240 400 0 0 {name=l103 sig_type=std_logic lab=ENBAR}
C {lab_pin.sym} 1280 430 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {EN low: VR to VSS; VG2 falls with VB\n(order of fall and rise: see below)} 1320 350 0 0 0.2 0.2 {layer=4}
T {Order on EN (design review R32). Falling: MPASS opens and MB with MOFF_VB discharges CB,
while MOFF_PG stops every feed and MOFF_VR pulls VR and CG down through R1, so VB and VG2
fall together. VB well ahead would lift M1's abs(Vgd) (X to VG2 - Vth2 under a swinging
gate); VG2 well ahead would lift M2's abs(Vgd) while D still swings. Rising: VB leads on its
filter and VG2 follows as MPS slews CG (about 10 mV/ns at full power): M1 conducts first with
M2 still off, so X stays low and D does not swing until VG2 has risen. Off: every switch that
EN or LP drives is thick oxide; no lv device keeps a rail across it. LP scales only M1's bias
and MPS's current: the replica's feed stays, so VG2 moves by MFOL's Vgs alone.} 0 900 0 0 0.25 0.25 {layer=4}
