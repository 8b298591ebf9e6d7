v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
T {vdd} 5 -110 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 100 0 80 {}
T {vss} 5 90 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inp dir=in}
L 7 -140 -40 -120 -40 {}
T {inp} -115 -50 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=inn dir=in}
L 7 -140 0 -120 0 {}
T {inn} -115 -10 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=clk dir=in}
L 7 -140 40 -120 40 {}
T {clk} -115 30 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=dp dir=out}
L 7 140 -40 120 -40 {}
T {dp} 115 -50 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=dn dir=out}
L 7 140 0 120 0 {}
T {dn} 115 -10 0 1 0.2 0.2 {}
