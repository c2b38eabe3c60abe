v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_cs_lv: lv common-source input M1 with its rppd gate feed RG
ports: G VB X VSS} -560 -420 0 0 0.45 0.45 {}
T {M1: 25 fingers x 10 um = 250 um, L min: deep
class AB, Iq about 4.3 mA at VB about 0.54 V
(tt); narrower than 600 um for K at the same
gain, so RG can stay high (doc/failures.md F7)} 170 -130 0 0 0.25 0.25 {layer=4}
T {RG: rppd 2 um x 11.2 um, about 1.5 kohm: gate
feed from VB; its load on G holds Rollett K > 1
(doc/failures.md F2, F7); RG x C(G) about 9 ns
with the input DC block (budget 10 ns)} 170 130 0 0 0.25 0.25 {layer=4}
C {ipin.sym} -540 -300 0 0 {name=p1 lab=G sim_pinnumber=1}
C {ipin.sym} -540 -270 0 0 {name=p2 lab=VB sim_pinnumber=2}
C {opin.sym} -560 -240 0 0 {name=p3 lab=X sim_pinnumber=3}
C {iopin.sym} -560 -210 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M1 w=250u l=0.13u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -110 20 -140 {lab=X}
C {lab_pin.sym} 20 -140 0 1 {name=l1 lab=X}
N 20 -50 20 -20 {lab=VSS}
C {lab_pin.sym} 20 -20 0 1 {name=l2 lab=VSS}
N -20 -80 -60 -80 {lab=G}
C {lab_pin.sym} -60 -80 0 0 {name=l3 lab=G}
N 20 -80 90 -80 {lab=VSS}
C {lab_pin.sym} 90 -80 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=RG w=2u l=11.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 0 150 0 120 {lab=VB}
C {lab_pin.sym} 0 120 0 1 {name=l5 lab=VB}
N 0 210 0 240 {lab=G}
C {lab_pin.sym} 0 240 0 1 {name=l6 lab=G}
