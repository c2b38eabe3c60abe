v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_match_in: DC block and one-coil L-match, RFIN to M1 gate G
ports: RFIN G VSS} -560 -420 0 0 0.45 0.45 {}
T {CB: DC block, 2 x cmim 41 um x 41 um, about 5 pF
(13 ohm at 2.4 GHz, part of the match)} 170 -90 0 0 0.25 0.25 {layer=4}
T {L1: series coil of the L-match, coil_q10, 11.65 nH:
cancels M1's gate capacitance and lifts
Re Z(G) to 50 ohm with CS} 170 170 0 0 0.25 0.25 {layer=4}
C {ipin.sym} -540 -300 0 0 {name=p1 lab=RFIN sim_pinnumber=1}
C {opin.sym} -560 -270 0 0 {name=p2 lab=G sim_pinnumber=2}
C {iopin.sym} -560 -240 0 0 {name=p3 lab=VSS sim_pinnumber=3}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=CB model=cap_cmim w=41u l=41u m=2 spiceprefix=X}
N 0 -70 0 -100 {lab=RFIN}
C {lab_pin.sym} 0 -100 0 1 {name=l1 lab=RFIN}
N 0 -10 0 20 {lab=N1}
C {lab_pin.sym} 0 20 0 1 {name=l2 lab=N1}
C {cells/coil_q10.sym} 0 220 0 0 {name=L1 l=11.65n spiceprefix=X}
N 0 190 0 160 {lab=N1}
C {lab_pin.sym} 0 160 0 1 {name=l3 lab=N1}
N 0 250 0 280 {lab=G}
C {lab_pin.sym} 0 280 0 1 {name=l4 lab=G}
C {sg13g2_pr/cap_cmim.sym} 300 -40 0 0 {name=CS model=cap_cmim w=15.4u l=15.4u m=1 spiceprefix=X}
N 300 -70 300 -100 {lab=N1}
C {lab_pin.sym} 300 -100 0 1 {name=l5 lab=N1}
N 300 -10 300 20 {lab=VSS}
C {lab_pin.sym} 300 20 0 1 {name=l6 lab=VSS}
T {CS: shunt C of the L-match at the 50 ohm side,
cmim 15.4 um square, about 0.37 pF, from the
match synthesis on Z(G) = 23.3 - j153 ohm} 470 -90 0 0 0.25 0.25 {layer=4}
