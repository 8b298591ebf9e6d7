v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
T {vdd} 5 -90 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 80 0 60 {}
T {vss} 5 70 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=dp dir=in}
L 7 -140 -20 -120 -20 {}
T {dp} -115 -30 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=dn dir=in}
L 7 -140 20 -120 20 {}
T {dn} -115 10 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
L 7 140 -20 120 -20 {}
T {outp} 115 -30 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
L 7 140 20 120 20 {}
T {outn} 115 10 0 1 0.2 0.2 {}
