v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_bias: M1 replica (VB) and hv-over-lv replica stack (VR)
ports: IREF VB VR VDD VSS} -560 -420 0 0 0.45 0.45 {}
T {MB: M1 replica, 2 of M1's 10 um fingers: N = 12.5,
Iq = N x IREF (300 uA) = 3.75 mA by ratio (4.3 mA
measured with M1's drain at X), deep class AB} 170 -90 0 0 0.25 0.25 {layer=4}
T {RB: rppd 1 um x 8 um, about 2.1 kohm: with CB
filters the mirror's noise from VB; RB x CB
about 12 ns, the slowest bias time constant} 170 170 0 0 0.25 0.25 {layer=4}
T {CB: cmim 60 um x 60 um, about 5.4 pF: VB's AC
ground behind RG} 170 390 0 0 0.25 0.25 {layer=4}
T {MHR: replica stack: one 100 um hv finger at L = 0.45 um,
hv diode at VR over the lv diode at XR; sinks
the divider current (1 to 3 mA) so that VG2
follows Vgs2 over process and temperature} 870 -90 0 0 0.25 0.25 {layer=4}
T {MLR: replica stack: lv diode, 2 x 5 um, sets XR,
the X level the replica aims at (0.6 to 0.7 V)} 870 170 0 0 0.25 0.25 {layer=4}
C {ipin.sym} -540 -300 0 0 {name=p1 lab=IREF sim_pinnumber=1}
C {opin.sym} -560 -270 0 0 {name=p2 lab=VB sim_pinnumber=2}
C {iopin.sym} -560 -240 0 0 {name=p3 lab=VR sim_pinnumber=3}
C {iopin.sym} -560 -210 0 0 {name=p4 lab=VDD sim_pinnumber=4}
C {iopin.sym} -560 -180 0 0 {name=p5 lab=VSS sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MB w=20u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -70 20 -100 {lab=IREF}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=IREF}
N 20 -10 20 20 {lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l2 lab=VSS}
N -20 -40 -60 -40 {lab=IREF}
C {lab_pin.sym} -60 -40 0 0 {name=l3 lab=IREF}
N 20 -40 90 -40 {lab=VSS}
C {lab_pin.sym} 90 -40 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RB w=1u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 190 0 160 {lab=IREF}
C {lab_pin.sym} 0 160 0 1 {name=l5 lab=IREF}
N 0 250 0 280 {lab=VB}
C {lab_pin.sym} 0 280 0 1 {name=l6 lab=VB}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CB model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
N 0 410 0 380 {lab=VB}
C {lab_pin.sym} 0 380 0 1 {name=l7 lab=VB}
N 0 470 0 500 {lab=VSS}
C {lab_pin.sym} 0 500 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=MHR w=100u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 -70 720 -100 {lab=VR}
C {lab_pin.sym} 720 -100 0 1 {name=l9 lab=VR}
N 720 -10 720 20 {lab=XR}
C {lab_pin.sym} 720 20 0 1 {name=l10 lab=XR}
N 680 -40 640 -40 {lab=VR}
C {lab_pin.sym} 640 -40 0 0 {name=l11 lab=VR}
N 720 -40 790 -40 {lab=VSS}
C {lab_pin.sym} 790 -40 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MLR w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 190 720 160 {lab=XR}
C {lab_pin.sym} 720 160 0 1 {name=l13 lab=XR}
N 720 250 720 280 {lab=VSS}
C {lab_pin.sym} 720 280 0 1 {name=l14 lab=VSS}
N 680 220 640 220 {lab=XR}
C {lab_pin.sym} 640 220 0 0 {name=l15 lab=XR}
N 720 220 790 220 {lab=VSS}
C {lab_pin.sym} 790 220 0 1 {name=l16 lab=VSS}
