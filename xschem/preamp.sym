v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -220 120 -220 {}
L 4 120 -220 120 220 {}
L 4 120 220 -120 220 {}
L 4 -120 220 -120 -220 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
L 7 0 -240 0 -220 {}
T {vdd} 5 -250 0 0 0.2 0.2 {}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
L 7 0 240 0 220 {}
T {vss} 5 230 0 0 0.2 0.2 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=inp dir=in}
L 7 -140 -180 -120 -180 {}
T {inp} -115 -190 0 0 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=inn dir=in}
L 7 -140 -140 -120 -140 {}
T {inn} -115 -150 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=ibias dir=in}
L 7 -140 -100 -120 -100 {}
T {ibias} -115 -110 0 0 0.2 0.2 {}
B 5 137.5 -182.5 142.5 -177.5 {name=outp dir=out}
L 7 140 -180 120 -180 {}
T {outp} 115 -190 0 1 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=outn dir=out}
L 7 140 -140 120 -140 {}
T {outn} 115 -150 0 1 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=pgate dir=in}
L 7 -140 -60 -120 -60 {}
T {pgate} -115 -70 0 0 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=cmfb dir=out}
L 7 140 -100 120 -100 {}
T {cmfb} 115 -110 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=vset dir=out}
L 7 140 -60 120 -60 {}
T {vset} 115 -70 0 1 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=eq dir=in}
L 7 -140 -20 -120 -20 {}
T {eq} -115 -30 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=eq_b dir=in}
L 7 -140 20 -120 20 {}
T {eq_b} -115 10 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ref dir=in}
L 7 -140 60 -120 60 {}
T {ref} -115 50 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=ref_b dir=in}
L 7 -140 100 -120 100 {}
T {ref_b} -115 90 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=smp dir=in}
L 7 -140 140 -120 140 {}
T {smp} -115 130 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=smp_b dir=in}
L 7 -140 180 -120 180 {}
T {smp_b} -115 170 0 0 0.2 0.2 {}
