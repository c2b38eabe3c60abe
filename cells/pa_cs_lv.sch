v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_cs_lv: lv common source} -420 -320 0 0 0.45 0.45 {}
C {ipin.sym} -420 0 0 0 {name=p1 lab=G sim_pinnumber=1}
C {ipin.sym} -420 200 0 0 {name=p2 lab=VB sim_pinnumber=2}
C {opin.sym} 200 -160 0 0 {name=p3 lab=X sim_pinnumber=3}
C {iopin.sym} 200 160 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=700u l=0.13u ng=70 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -30 20 -160 {lab=X}
N 20 -160 200 -160 {lab=X}
N 20 30 20 160 {lab=VSS}
N 20 160 80 160 {lab=VSS}
N 80 160 200 160 {lab=VSS}
N 20 0 80 0 {lab=VSS}
N 80 0 80 160 {lab=VSS}
N -420 0 -200 0 {lab=G}
N -200 0 -20 0 {lab=G}
C {sg13g2_pr/rppd.sym} -200 80 0 0 {name=RG w=5u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -200 0 -200 50 {lab=G}
N -200 110 -200 200 {lab=VB}
N -200 200 -420 200 {lab=VB}
T {M1: 70 fingers x 10 um = 700 um, L 0.13 um:
10 um is the top of the lv card's finger range;
idle 11-13 mA at VB 0.55-0.6 V; wide so the gate
needs only 0.43-0.46 V at the 1.98 V P1dB and
G stays below 1.2 V 3 dB past it} 110 -110 0 0 0.25 0.25 {layer=4}
T {RG: rppd 5 um x 3.6 um, 201 ohm (tt):
with M1's gate 290 ohm parallel at G (tt);
RG x C(G) about 1.3 ns with the input DC block} -400 260 0 0 0.25 0.25 {layer=4}
