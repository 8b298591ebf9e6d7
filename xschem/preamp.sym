v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -240 120 -240 {}
L 4 120 -240 120 240 {}
L 4 120 240 -120 240 {}
L 4 -120 240 -120 -240 {}
B 5 -2.5 -262.5 2.5 -257.5 {name=vdd dir=inout}
L 7 0 -260 0 -240 {}
T {vdd} 5 -270 0 0 0.2 0.2 {}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
L 7 0 260 0 240 {}
T {vss} 5 250 0 0 0.2 0.2 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=inp dir=in}
L 7 -140 -200 -120 -200 {}
T {inp} -115 -210 0 0 0.2 0.2 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=inn dir=in}
L 7 -140 -160 -120 -160 {}
T {inn} -115 -170 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=ibias dir=in}
L 7 -140 -120 -120 -120 {}
T {ibias} -115 -130 0 0 0.2 0.2 {}
B 5 137.5 -202.5 142.5 -197.5 {name=outp dir=out}
L 7 140 -200 120 -200 {}
T {outp} 115 -210 0 1 0.2 0.2 {}
B 5 137.5 -162.5 142.5 -157.5 {name=outn dir=out}
L 7 140 -160 120 -160 {}
T {outn} 115 -170 0 1 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=pgate dir=in}
L 7 -140 -80 -120 -80 {}
T {pgate} -115 -90 0 0 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=cmfb dir=out}
L 7 140 -120 120 -120 {}
T {cmfb} 115 -130 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=vset dir=out}
L 7 140 -80 120 -80 {}
T {vset} 115 -90 0 1 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=eq dir=in}
L 7 -140 -40 -120 -40 {}
T {eq} -115 -50 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=eq_b dir=in}
L 7 -140 0 -120 0 {}
T {eq_b} -115 -10 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ref dir=in}
L 7 -140 40 -120 40 {}
T {ref} -115 30 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=ref_b dir=in}
L 7 -140 80 -120 80 {}
T {ref_b} -115 70 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=smp dir=in}
L 7 -140 120 -120 120 {}
T {smp} -115 110 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=smp_b dir=in}
L 7 -140 160 -120 160 {}
T {smp_b} -115 150 0 0 0.2 0.2 {}
B 5 -142.5 197.5 -137.5 202.5 {name=bgate dir=in}
L 7 -140 200 -120 200 {}
T {bgate} -115 190 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=bdrv dir=out}
L 7 140 -40 120 -40 {}
T {bdrv} 115 -50 0 1 0.2 0.2 {}
