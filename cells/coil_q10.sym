v {xschem version=3.4.7 file_version=1.2
* coil_q10: lumped off-core coil, L in series with R = 2 pi 2.4 GHz L / 10 (Q = 10).
* The model is the subcircuit coil_q10 A B in spice/coil_q10.spice, included by
* spice/thawstack_pa.spice; this symbol only writes the instance line and pulls in
* no schematic (type primitive). Never drawn in layout.
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist coil_q10 l=@l"
template="name=L1
l=1n
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=A dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=B dir=inout}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {coil_q10} 15 -16.25 0 0 0.2 0.2 {}
T {l=@l} 15 -3.75 0 0 0.2 0.2 {layer=13}
T {A} -5 -27.5 0 1 0.15 0.15 {layer=7}
T {B} -5 18.75 0 1 0.15 0.15 {layer=7}
