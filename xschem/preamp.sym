v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -200 120 -200 {}
L 4 120 -200 120 200 {}
L 4 120 200 -120 200 {}
L 4 -120 200 -120 -200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
B 5 -142.5 -162.5 -137.5 -157.5 {name=inp dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=inn dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=ibias dir=inout}
B 5 137.5 -162.5 142.5 -157.5 {name=outp dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=outn dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=pgate dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=cmfb dir=out}
B 5 137.5 37.5 142.5 42.5 {name=vset dir=out}
B 5 -142.5 -2.5 -137.5 2.5 {name=eq dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=eq_b dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=ref dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=ref_b dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=smp dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=smp_b dir=in}
L 7 0 -220 0 -200 {}
L 7 0 200 0 220 {}
L 7 -140 -160 -120 -160 {}
L 7 -140 -120 -120 -120 {}
L 7 -140 -80 -120 -80 {}
L 7 120 -160 140 -160 {}
L 7 120 -120 140 -120 {}
L 7 120 -40 140 -40 {}
L 7 120 0 140 0 {}
L 7 120 40 140 40 {}
L 7 -140 0 -120 0 {}
L 7 -140 20 -120 20 {}
L 7 -140 60 -120 60 {}
L 7 -140 80 -120 80 {}
L 7 -140 120 -120 120 {}
L 7 -140 140 -120 140 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 130 -220 0 0 0.2 0.2 {}
T {vdd} 5 -195 0 0 0.2 0.2 {}
T {vss} 5 175 0 0 0.2 0.2 {}
T {inp} -115 -170 0 0 0.2 0.2 {}
T {inn} -115 -130 0 0 0.2 0.2 {}
T {ibias} -115 -90 0 0 0.2 0.2 {}
T {outp} 115 -170 0 1 0.2 0.2 {}
T {outn} 115 -130 0 1 0.2 0.2 {}
T {pgate} 115 -50 0 1 0.2 0.2 {}
T {cmfb} 115 -10 0 1 0.2 0.2 {}
T {vset} 115 30 0 1 0.2 0.2 {}
T {eq} -115 -10 0 0 0.2 0.2 {}
T {eq_b} -115 10 0 0 0.2 0.2 {}
T {ref} -115 50 0 0 0.2 0.2 {}
T {ref_b} -115 70 0 0 0.2 0.2 {}
T {smp} -115 110 0 0 0.2 0.2 {}
T {smp_b} -115 130 0 0 0.2 0.2 {}
