v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_match_in: input match} -420 -320 0 0 0.45 0.45 {}
C {ipin.sym} -420 0 0 0 {name=p1 lab=RFIN sim_pinnumber=1}
C {sg13g2_pr/cap_cmim.sym} -270 0 3 0 {name=CB model=cap_cmim w=65u l=65u m=1 spiceprefix=X}
N -420 0 -300 0 {lab=RFIN}
N -240 0 -150 0 {lab=N1}
C {lab_pin.sym} -200 0 0 0 {name=l1 lab=N1}
C {sg13g2_pr/cap_cmim.sym} -150 70 0 0 {name=CS model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
N -150 0 -150 40 {lab=N1}
N -150 0 -60 0 {lab=N1}
C {cells/coil_q10.sym} -30 0 3 0 {name=L1 l=5.0n spiceprefix=X}
N 0 0 90 0 {lab=N2}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=N2}
C {sg13g2_pr/rppd.sym} 120 0 3 0 {name=RS w=20u l=2.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 150 0 280 0 {lab=G}
C {opin.sym} 280 0 0 0 {name=p2 lab=G sim_pinnumber=2}
C {iopin.sym} -420 180 0 0 {name=p3 lab=VSS sim_pinnumber=3}
N -150 100 -150 180 {lab=VSS}
N -150 180 -420 180 {lab=VSS}
T {CB: cmim 65 um x 65 um, 6.3 pF:
DC block, 10 ohm at 2.4 GHz, in the match} -400 -230 0 0 0.25 0.25 {layer=4}
T {CS: cmim 15 um x 15 um, 0.34 pF:
shunt C of the L-match; S11 <= -11 dB
at 2.4-2.5 GHz over the corners} -400 240 0 0 0.25 0.25 {layer=4}
T {L1: coil_q10, 5.0 nH: series coil,
resonates C(G) (1.15 pF) at 2.4 GHz} -120 -230 0 0 0.25 0.25 {layer=4}
T {RS: rppd 20 um x 2.3 um, 33 ohm: series
gate loss for Rollett K with the bonds as
drawn (K >= 1.128 at the nine corner points,
extracted, sign-off run of 2026-12-23 on
8a6ac06); 33 ohm and not 37 for OP1dB at
ss, 85 C; rppd, not rsil, since rsil drops
30 % at ff, -40 C where K needs it and grows
35 % at ss, 85 C where S21 does not}} 120 80 0 0 0.25 0.25 {layer=4}
