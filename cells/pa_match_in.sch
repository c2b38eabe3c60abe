v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_match_in: input match} -420 -320 0 0 0.45 0.45 {}
C {ipin.sym} -420 0 0 0 {name=p1 lab=RFIN sim_pinnumber=1}
C {sg13g2_pr/cap_cmim.sym} -270 0 3 0 {name=CB model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
N -420 0 -300 0 {lab=RFIN}
N -240 0 -150 0 {lab=N1}
C {lab_pin.sym} -200 0 0 0 {name=l1 lab=N1}
C {sg13g2_pr/cap_cmim.sym} -150 70 0 0 {name=CS model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
N -150 0 -150 40 {lab=N1}
N -150 0 -60 0 {lab=N1}
C {cells/coil_q10.sym} -30 0 3 0 {name=L1 l=5.0n spiceprefix=X}
N 0 0 90 0 {lab=N2}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=N2}
C {sg13g2_pr/rsil.sym} 120 0 3 0 {name=RS w=4u l=16u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 150 0 280 0 {lab=G}
C {opin.sym} 280 0 0 0 {name=p2 lab=G sim_pinnumber=2}
C {iopin.sym} -420 180 0 0 {name=p3 lab=VSS sim_pinnumber=3}
N -150 100 -150 180 {lab=VSS}
N -150 180 -420 180 {lab=VSS}
T {CB: cmim 60 um x 60 um, 5.4 pF:
DC block, 12 ohm at 2.4 GHz, in the match} -400 -230 0 0 0.25 0.25 {layer=4}
T {CS: cmim 16 um x 16 um, 0.40 pF:
shunt C of the L-match; S11 <= -16 dB
at 2.4-2.5 GHz over the corners} -400 240 0 0 0.25 0.25 {layer=4}
T {L1: coil_q10, 5.0 nH: series coil,
resonates C(G) (1.1 pF) at 2.4 GHz} -120 -230 0 0 0.25 0.25 {layer=4}
T {RS: rsil 4 um x 16 um, 30 ohm: series
gate damping; its loss at 3 GHz holds
Rollett K >= 1 at ff, -40 C with L_gnd
doubled on the extracted core} 120 80 0 0 0.25 0.25 {layer=4}
