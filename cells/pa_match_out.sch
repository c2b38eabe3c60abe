v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_match_out: drain choke from VDD, L/C match to 50 ohm, DC block
ports: D RFOUT VDD VSS} -560 -420 0 0 0.45 0.45 {}
T {LCH: drain choke from VDD, coil_q10, 2.2 nH:
3.3 ohm DC, so <= 0.1 V drop at 30 mA;
tunes out most of C(D) (about 0.5 pF)} 170 -90 0 0 0.25 0.25 {layer=4}
T {LS: series coil of the L/C match, coil_q10, 0.25 nH} 170 170 0 0 0.25 0.25 {layer=4}
T {CP: shunt C of the L/C match, cmim 27.6 um square,
about 1.15 pF: with LS and LCH presents about
40 ohm at D, the load for output power} 870 -90 0 0 0.25 0.25 {layer=4}
T {CB: DC block, cmim 57.7 um square, about 5 pF} 870 170 0 0 0.25 0.25 {layer=4}
C {ipin.sym} -540 -300 0 0 {name=p1 lab=D sim_pinnumber=1}
C {opin.sym} -560 -270 0 0 {name=p2 lab=RFOUT sim_pinnumber=2}
C {iopin.sym} -560 -240 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {iopin.sym} -560 -210 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {cells/coil_q10.sym} 0 -40 0 0 {name=LCH l=2.2n spiceprefix=X}
N 0 -70 0 -100 {lab=VDD}
C {lab_pin.sym} 0 -100 0 1 {name=l1 lab=VDD}
N 0 -10 0 20 {lab=D}
C {lab_pin.sym} 0 20 0 1 {name=l2 lab=D}
C {cells/coil_q10.sym} 0 220 0 0 {name=LS l=0.25n spiceprefix=X}
N 0 190 0 160 {lab=D}
C {lab_pin.sym} 0 160 0 1 {name=l3 lab=D}
N 0 250 0 280 {lab=N1}
C {lab_pin.sym} 0 280 0 1 {name=l4 lab=N1}
C {sg13g2_pr/cap_cmim.sym} 700 -40 0 0 {name=CP model=cap_cmim w=27.6u l=27.6u m=1 spiceprefix=X}
N 700 -70 700 -100 {lab=N1}
C {lab_pin.sym} 700 -100 0 1 {name=l5 lab=N1}
N 700 -10 700 20 {lab=VSS}
C {lab_pin.sym} 700 20 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 220 0 0 {name=CB model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
N 700 190 700 160 {lab=N1}
C {lab_pin.sym} 700 160 0 1 {name=l7 lab=N1}
N 700 250 700 280 {lab=RFOUT}
C {lab_pin.sym} 700 280 0 1 {name=l8 lab=RFOUT}
