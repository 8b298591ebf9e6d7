v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 7 0 -180 0 -160 {}
T {vdd} 5 -190 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 7 0 180 0 160 {}
T {vss} 5 170 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=clk dir=in}
L 7 -140 -120 -120 -120 {}
T {clk} -115 -130 0 0 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=lat dir=out}
L 7 140 -120 120 -120 {}
T {lat} 115 -130 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=eq dir=out}
L 7 140 -80 120 -80 {}
T {eq} 115 -90 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=eq_b dir=out}
L 7 140 -40 120 -40 {}
T {eq_b} 115 -50 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=ref dir=out}
L 7 140 0 120 0 {}
T {ref} 115 -10 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=ref_b dir=out}
L 7 140 40 120 40 {}
T {ref_b} 115 30 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=smp dir=out}
L 7 140 80 120 80 {}
T {smp} 115 70 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=smp_b dir=out}
L 7 140 120 120 120 {}
T {smp_b} 115 110 0 1 0.2 0.2 {}
