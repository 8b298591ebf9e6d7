v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -740 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -710 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -680 0 0 {name=p5 lab=ibias}
C {devices/opin.sym} -400 -650 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -400 -620 0 0 {name=p7 lab=outn}
C {devices/ipin.sym} -400 -590 0 0 {name=p8 lab=pgate}
C {devices/opin.sym} -400 -560 0 0 {name=p9 lab=cmfb}
C {devices/opin.sym} -400 -530 0 0 {name=p10 lab=vset}
C {devices/ipin.sym} -400 -500 0 0 {name=p11 lab=eq}
C {devices/ipin.sym} -400 -470 0 0 {name=p12 lab=eq_b}
C {devices/ipin.sym} -400 -440 0 0 {name=p13 lab=ref}
C {devices/ipin.sym} -400 -410 0 0 {name=p14 lab=ref_b}
C {devices/ipin.sym} -400 -380 0 0 {name=p15 lab=smp}
C {devices/ipin.sym} -400 -350 0 0 {name=p16 lab=smp_b}
T {bias mirrors} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.1u pd=41.5u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit mirror, 10 uA, L 4 um so copies at any Vds agree} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB2 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.1u pd=41.5u}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=pb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {10 uA into the pmos bias line} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPB0 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.4u pd=10.8u}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=pb}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {pmos unit, 10 uA, long L for matching} 60 440 0 0 0.2 0.2 {}
T {Vbe/R generator: I1 = 2 (Vbe + V0) / R_L} 600 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPQ l=2u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.5p ad=4.75p ps=51.4u pd=25.8u}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=ng}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
T {25 uA puts the Nx=1 reference at the pair's current density} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MD l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.4u pd=10.8u}
C {devices/lab_pin.sym} 620 170 0 1 {name=l17 lab=ng}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 lab=ng}
C {devices/lab_pin.sym} 620 230 0 1 {name=l19 lab=nq}
C {devices/lab_pin.sym} 620 200 0 1 {name=l20 lab=vss}
T {matches MF, so its Vgs cancels} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l21 lab=nq}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 lab=nq}
C {devices/lab_pin.sym} 620 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l24 lab=vss}
T {Vbe reference, follows the pair over HBT corners} 660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MF l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.4u pd=10.8u}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l25 lab=pg}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=ng}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l27 lab=nf}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l28 lab=vss}
T {follower copies Vbe onto R_B} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RB1 w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l29 lab=nf}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l30 lab=rb1}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RB2 w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l31 lab=rb1}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l32 lab=rb2}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RB3 w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l33 lab=rb2}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l34 lab=vss}
T {R_B, three 10 kohm units matched to the two of R_L} 1040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MB3 l=4u w=50u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.2p ad=9.5p ps=77.1u pd=51.5u}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l35 lab=pg}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l36 lab=nbias}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l38 lab=vss}
T {I0 = 12.5 uA, V0 = I0 R_B = 0.375 V} 1460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPG l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.4u pd=20.8u}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l40 lab=pg}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l41 lab=pg}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l42 lab=vdd}
T {sums Vbe/R_B and I0, about 36 uA} 1460 40 0 0 0.2 0.2 {}
T {first stage} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPT1 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=82.9u pd=62.3u}
C {devices/lab_pin.sym} 20 770 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l44 lab=pg}
C {devices/lab_pin.sym} 20 830 0 1 {name=l45 lab=cs1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l46 lab=vdd}
T {tail I1 = 3 x MPG, about 100 uA} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18.2p ad=15.2p ps=104u pd=83.0u}
C {devices/lab_pin.sym} 20 970 0 1 {name=l47 lab=cs1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l48 lab=inp}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l49 lab=b1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l50 lab=cs1}
T {40 um2 for 0.7 mV of Vth sigma, W/L 160 for gain, well on source} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18.2p ad=15.2p ps=104u pd=83.0u}
C {devices/lab_pin.sym} 420 970 0 1 {name=l51 lab=cs1}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l52 lab=inn}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l53 lab=b2}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l54 lab=cs1}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RL1A w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l55 lab=b1}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l56 lab=rl1}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RL1B w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l57 lab=rl1}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l58 lab=vss}
T {R_L 20 kohm, bases at Vbe + 0.3 V} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=RL2A w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l59 lab=b2}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l60 lab=rl2}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RL2B w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l61 lab=rl2}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=QK1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 970 0 1 {name=l63 lab=b1}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l64 lab=b1}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l65 lab=b2}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QK2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l67 lab=b2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l68 lab=b2}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l69 lab=b1}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l70 lab=vss}
T {base clamp, one Vbe, so no npn sees reverse Vbe} 860 1100 0 0 0.2 0.2 {}
T {second stage} 1400 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=ML1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.1u pd=41.5u}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l72 lab=pgate}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l74 lab=vdd}
T {50 uA load, W/L 20 for gm, so the CM error stays small} 1460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 800 0 0 {name=ML2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.1u pd=41.5u}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l76 lab=pgate}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l77 lab=outn}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=MC1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.4u pd=10.8u}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l80 lab=vcas}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l81 lab=c1}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l82 lab=vss}
T {cascode holds npn Vce near 0.8 V} 1460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=MC2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.4u pd=10.8u}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l83 lab=outn}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l84 lab=vcas}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l85 lab=c2}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l87 lab=c1}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l88 lab=b1}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l89 lab=e2}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l90 lab=vss}
T {Nx=2 at 50 uA, density of QR} 1460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l91 lab=c2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l92 lab=b2}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l93 lab=e2}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1400 0 0 {name=MT l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=82p ad=76p ps=448u pd=408u}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l95 lab=e2}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l96 lab=nbias}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l98 lab=vss}
T {tail I2 = 100 uA, W/L 100 and L 4 um: 95 % of its current by 0.17 V at ss -40 C} 1660 1440 0 0 0.2 0.2 {}
T {output clamp and equalizer} 2200 680 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 2200 800 0 0 {name=QO1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 770 0 1 {name=l99 lab=outp}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l100 lab=outp}
C {devices/lab_pin.sym} 2220 830 0 1 {name=l101 lab=outn}
C {devices/lab_pin.sym} 2220 800 0 1 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 800 0 0 {name=QO2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l103 lab=outn}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l104 lab=outn}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l106 lab=vss}
T {railed swing clamp, one Vbe: 0.6 to 0.9 V, off below 0.3 V} 2260 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1000 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l107 lab=outp}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l108 lab=eq}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l109 lab=outn}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1000 0 0 {name=MEP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l111 lab=outp}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l112 lab=eq_b}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l113 lab=outn}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l114 lab=vdd}
T {equalizer, pmos carries it at the 2.3 V output level} 2260 1060 0 0 0.2 0.2 {}
T {half-size dummies take back the channel charge that MEN and MEP release when eq opens} 2860 1060 0 0 0.2 0.2 {}
T {cascode, set-point and replica bias} 0 1600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MPC l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.4u pd=10.8u}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l116 lab=pb}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l117 lab=vcas}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1900 0 0 {name=MCR l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l119 lab=vcas}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l120 lab=vcas}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l121 lab=ncr}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l122 lab=vss}
T {cascode replica, a fifth of the current at the same density} 60 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RCR w=0.5e-6 l=213.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l123 lab=ncr}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l124 lab=vss}
T {110 kohm: collectors 1.1 V up, tracks V0 over rppd spread} 40 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1700 0 0 {name=MVS l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 620 1670 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l126 lab=va}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l127 lab=va}
C {devices/lab_pin.sym} 620 1700 0 1 {name=l128 lab=vdd}
T {pmos diode, vset tracks the loads' Vsg} 660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1700 0 0 {name=RS1 w=0.5e-6 l=272.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l130 lab=vset}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RS2 w=0.5e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1770 0 0 {name=l131 lab=vset}
C {devices/lab_pin.sym} 1000 1830 0 0 {name=l132 lab=va}
T {140k over 60k, vset = vdd - 0.7 Vsg} 1040 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1900 0 0 {name=MSS l=4u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=82.9u pd=62.3u}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l133 lab=va}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l134 lab=nbias}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1800 0 0 {name=CVS model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1770 0 0 {name=l137 lab=vset}
C {devices/lab_pin.sym} 1300 1830 0 0 {name=l138 lab=vdd}
T {holds vset against C2's charge and rides on vdd} 1340 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1700 0 0 {name=MLR l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {devices/lab_pin.sym} 1820 1670 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l140 lab=vbrep}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l141 lab=vbrep}
C {devices/lab_pin.sym} 1820 1700 0 1 {name=l142 lab=vdd}
T {load replica at 1/5, 10 uA} 1860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2100 0 0 {name=MBR l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.1u pd=41.5u}
C {devices/lab_pin.sym} 1820 2070 0 1 {name=l143 lab=nbr}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l144 lab=nbias}
C {devices/lab_pin.sym} 1820 2130 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1820 2100 0 1 {name=l146 lab=vss}
T {a tenth of the tail, so loads carry I2 / 2} 1860 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1800 0 0 {name=CBR model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1770 0 0 {name=l147 lab=vbrep}
C {devices/lab_pin.sym} 2200 1830 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1900 0 0 {name=MBC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1820 1870 0 1 {name=l267 lab=vbrep}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l268 lab=vrg}
C {devices/lab_pin.sym} 1820 1930 0 1 {name=l269 lab=nbr}
C {devices/lab_pin.sym} 1820 1900 0 1 {name=l270 lab=vss}
T {cascode puts MBR at the tail's Vds, so both see the same channel-length modulation} 1860 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1700 0 0 {name=MPR l=2u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.25p ad=2.38p ps=26.4u pd=13.3u}
C {devices/lab_pin.sym} 2620 1670 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 2580 1700 0 0 {name=l272 lab=pb}
C {devices/lab_pin.sym} 2620 1730 0 1 {name=l273 lab=vrg}
C {devices/lab_pin.sym} 2620 1700 0 1 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1900 0 0 {name=MRG l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2620 1870 0 1 {name=l275 lab=vrg}
C {devices/lab_pin.sym} 2580 1900 0 0 {name=l276 lab=vrg}
C {devices/lab_pin.sym} 2620 1930 0 1 {name=l277 lab=nr0}
C {devices/lab_pin.sym} 2620 1900 0 1 {name=l278 lab=vss}
T {12.5 uA like I0, matches MBC, gate a Vgs above V0} 2660 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 1900 0 0 {name=R0A w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2900 1870 0 0 {name=l279 lab=nr0}
C {devices/lab_pin.sym} 2900 1930 0 0 {name=l280 lab=r0a}
C {sg13g2_pr/rppd.sym} 2900 2000 0 0 {name=R0B w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2900 1970 0 0 {name=l281 lab=r0a}
C {devices/lab_pin.sym} 2900 2030 0 0 {name=l282 lab=r0b}
C {sg13g2_pr/rppd.sym} 2900 2100 0 0 {name=R0C w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2900 2070 0 0 {name=l283 lab=r0b}
C {devices/lab_pin.sym} 2900 2130 0 0 {name=l284 lab=vss}
T {copy of R_B, drops V0 like the tail's Vds} 2940 2000 0 0 0.2 0.2 {}
T {dynamic switched-capacitor CMFB} 0 2300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C1A model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l149 lab=outp}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l150 lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 200 2400 0 0 {name=C1B model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l151 lab=outn}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l152 lab=cmfb}
T {C1 sense, 100 fF each} 40 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=C2A model=cap_cmim w=14.2e-6 l=14.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l153 lab=x2a}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l154 lab=y2a}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=C2B model=cap_cmim w=14.2e-6 l=14.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l155 lab=x2b}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l156 lab=y2b}
T {C2 = 3 C1, since 0.8 pF of load gates on cmfb slows the charge sharing} 440 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MNRA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l157 lab=x2a}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l158 lab=ref}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l159 lab=outp}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=MPRA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l161 lab=x2a}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l162 lab=ref_b}
C {devices/lab_pin.sym} 20 2930 0 1 {name=l163 lab=outp}
C {devices/lab_pin.sym} 20 2900 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2700 0 0 {name=MNRB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 320 2670 0 1 {name=l165 lab=y2a}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l166 lab=ref}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l167 lab=cmfb}
C {devices/lab_pin.sym} 320 2700 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2900 0 0 {name=MPRB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 320 2870 0 1 {name=l169 lab=y2a}
C {devices/lab_pin.sym} 280 2900 0 0 {name=l170 lab=ref_b}
C {devices/lab_pin.sym} 320 2930 0 1 {name=l171 lab=cmfb}
C {devices/lab_pin.sym} 320 2900 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2700 0 0 {name=MNRC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l173 lab=x2b}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l174 lab=ref}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l175 lab=outn}
C {devices/lab_pin.sym} 620 2700 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2900 0 0 {name=MPRC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 620 2870 0 1 {name=l177 lab=x2b}
C {devices/lab_pin.sym} 580 2900 0 0 {name=l178 lab=ref_b}
C {devices/lab_pin.sym} 620 2930 0 1 {name=l179 lab=outn}
C {devices/lab_pin.sym} 620 2900 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2700 0 0 {name=MNRD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 920 2670 0 1 {name=l181 lab=y2b}
C {devices/lab_pin.sym} 880 2700 0 0 {name=l182 lab=ref}
C {devices/lab_pin.sym} 920 2730 0 1 {name=l183 lab=cmfb}
C {devices/lab_pin.sym} 920 2700 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2900 0 0 {name=MPRD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 920 2870 0 1 {name=l185 lab=y2b}
C {devices/lab_pin.sym} 880 2900 0 0 {name=l186 lab=ref_b}
C {devices/lab_pin.sym} 920 2930 0 1 {name=l187 lab=cmfb}
C {devices/lab_pin.sym} 920 2900 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2700 0 0 {name=MNSA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l189 lab=x2a}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l190 lab=smp}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l191 lab=vset}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2900 0 0 {name=MPSA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1220 2870 0 1 {name=l193 lab=x2a}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=l194 lab=smp_b}
C {devices/lab_pin.sym} 1220 2930 0 1 {name=l195 lab=vset}
C {devices/lab_pin.sym} 1220 2900 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2700 0 0 {name=MNSB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1520 2670 0 1 {name=l197 lab=y2a}
C {devices/lab_pin.sym} 1480 2700 0 0 {name=l198 lab=smp}
C {devices/lab_pin.sym} 1520 2730 0 1 {name=l199 lab=vbrep}
C {devices/lab_pin.sym} 1520 2700 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2900 0 0 {name=MPSB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1520 2870 0 1 {name=l201 lab=y2a}
C {devices/lab_pin.sym} 1480 2900 0 0 {name=l202 lab=smp_b}
C {devices/lab_pin.sym} 1520 2930 0 1 {name=l203 lab=vbrep}
C {devices/lab_pin.sym} 1520 2900 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2700 0 0 {name=MNSC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l205 lab=x2b}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l206 lab=smp}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l207 lab=vset}
C {devices/lab_pin.sym} 1820 2700 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2900 0 0 {name=MPSC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1820 2870 0 1 {name=l209 lab=x2b}
C {devices/lab_pin.sym} 1780 2900 0 0 {name=l210 lab=smp_b}
C {devices/lab_pin.sym} 1820 2930 0 1 {name=l211 lab=vset}
C {devices/lab_pin.sym} 1820 2900 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2700 0 0 {name=MNSD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 2670 0 1 {name=l213 lab=y2b}
C {devices/lab_pin.sym} 2080 2700 0 0 {name=l214 lab=smp}
C {devices/lab_pin.sym} 2120 2730 0 1 {name=l215 lab=vbrep}
C {devices/lab_pin.sym} 2120 2700 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2900 0 0 {name=MPSD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 2870 0 1 {name=l217 lab=y2b}
C {devices/lab_pin.sym} 2080 2900 0 0 {name=l218 lab=smp_b}
C {devices/lab_pin.sym} 2120 2930 0 1 {name=l219 lab=vbrep}
C {devices/lab_pin.sym} 2120 2900 0 1 {name=l220 lab=vdd}
T {switches: refresh closes C2 across C1 in reset, sample charges it to vset - vbrep} 0 2580 0 0 0.2 0.2 {}
T {minimum switches, pmos conducts at the 2.3 V level and nmos offsets its charge} 0 3000 0 0 0.2 0.2 {}
T {estimated wire loads, 1 fF a net and 0.1 fF a um of route} 0 3100 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 3200 0 0 {name=cw_outp m=1 value=5f}
C {devices/lab_pin.sym} 0 3170 0 0 {name=l221 lab=outp}
C {devices/lab_pin.sym} 0 3230 0 0 {name=l222 lab=vss}
C {devices/capa.sym} 100 3200 0 0 {name=cw_outn m=1 value=5f}
C {devices/lab_pin.sym} 100 3170 0 0 {name=l223 lab=outn}
C {devices/lab_pin.sym} 100 3230 0 0 {name=l224 lab=vss}
C {devices/capa.sym} 200 3200 0 0 {name=cw_b1 m=1 value=3f}
C {devices/lab_pin.sym} 200 3170 0 0 {name=l225 lab=b1}
C {devices/lab_pin.sym} 200 3230 0 0 {name=l226 lab=vss}
C {devices/capa.sym} 300 3200 0 0 {name=cw_b2 m=1 value=3f}
C {devices/lab_pin.sym} 300 3170 0 0 {name=l227 lab=b2}
C {devices/lab_pin.sym} 300 3230 0 0 {name=l228 lab=vss}
C {devices/capa.sym} 400 3200 0 0 {name=cw_cs1 m=1 value=3f}
C {devices/lab_pin.sym} 400 3170 0 0 {name=l229 lab=cs1}
C {devices/lab_pin.sym} 400 3230 0 0 {name=l230 lab=vss}
C {devices/capa.sym} 500 3200 0 0 {name=cw_e2 m=1 value=3f}
C {devices/lab_pin.sym} 500 3170 0 0 {name=l231 lab=e2}
C {devices/lab_pin.sym} 500 3230 0 0 {name=l232 lab=vss}
C {devices/capa.sym} 600 3200 0 0 {name=cw_c1 m=1 value=2f}
C {devices/lab_pin.sym} 600 3170 0 0 {name=l233 lab=c1}
C {devices/lab_pin.sym} 600 3230 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 700 3200 0 0 {name=cw_c2 m=1 value=2f}
C {devices/lab_pin.sym} 700 3170 0 0 {name=l235 lab=c2}
C {devices/lab_pin.sym} 700 3230 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 800 3200 0 0 {name=cw_cmfb m=1 value=4f}
C {devices/lab_pin.sym} 800 3170 0 0 {name=l237 lab=cmfb}
C {devices/lab_pin.sym} 800 3230 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 900 3200 0 0 {name=cw_pgate m=1 value=4f}
C {devices/lab_pin.sym} 900 3170 0 0 {name=l239 lab=pgate}
C {devices/lab_pin.sym} 900 3230 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 1000 3200 0 0 {name=cw_vcas m=1 value=4f}
C {devices/lab_pin.sym} 1000 3170 0 0 {name=l241 lab=vcas}
C {devices/lab_pin.sym} 1000 3230 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 1100 3200 0 0 {name=cw_pg m=1 value=3f}
C {devices/lab_pin.sym} 1100 3170 0 0 {name=l243 lab=pg}
C {devices/lab_pin.sym} 1100 3230 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 1200 3200 0 0 {name=cw_ng m=1 value=2f}
C {devices/lab_pin.sym} 1200 3170 0 0 {name=l245 lab=ng}
C {devices/lab_pin.sym} 1200 3230 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 1300 3200 0 0 {name=cw_nf m=1 value=2f}
C {devices/lab_pin.sym} 1300 3170 0 0 {name=l247 lab=nf}
C {devices/lab_pin.sym} 1300 3230 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 1400 3200 0 0 {name=cw_nq m=1 value=2f}
C {devices/lab_pin.sym} 1400 3170 0 0 {name=l249 lab=nq}
C {devices/lab_pin.sym} 1400 3230 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 1500 3200 0 0 {name=cw_pb m=1 value=3f}
C {devices/lab_pin.sym} 1500 3170 0 0 {name=l251 lab=pb}
C {devices/lab_pin.sym} 1500 3230 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 1600 3200 0 0 {name=cw_ibias m=1 value=5f}
C {devices/lab_pin.sym} 1600 3170 0 0 {name=l253 lab=ibias}
C {devices/lab_pin.sym} 1600 3230 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 1700 3200 0 0 {name=cw_vset m=1 value=5f}
C {devices/lab_pin.sym} 1700 3170 0 0 {name=l255 lab=vset}
C {devices/lab_pin.sym} 1700 3230 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 1800 3200 0 0 {name=cw_vbrep m=1 value=3f}
C {devices/lab_pin.sym} 1800 3170 0 0 {name=l257 lab=vbrep}
C {devices/lab_pin.sym} 1800 3230 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 1900 3200 0 0 {name=cw_x2a m=1 value=2f}
C {devices/lab_pin.sym} 1900 3170 0 0 {name=l259 lab=x2a}
C {devices/lab_pin.sym} 1900 3230 0 0 {name=l260 lab=vss}
C {devices/capa.sym} 2000 3200 0 0 {name=cw_y2a m=1 value=2f}
C {devices/lab_pin.sym} 2000 3170 0 0 {name=l261 lab=y2a}
C {devices/lab_pin.sym} 2000 3230 0 0 {name=l262 lab=vss}
C {devices/capa.sym} 2100 3200 0 0 {name=cw_x2b m=1 value=2f}
C {devices/lab_pin.sym} 2100 3170 0 0 {name=l263 lab=x2b}
C {devices/lab_pin.sym} 2100 3230 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 2200 3200 0 0 {name=cw_y2b m=1 value=2f}
C {devices/lab_pin.sym} 2200 3170 0 0 {name=l265 lab=y2b}
C {devices/lab_pin.sym} 2200 3230 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1000 0 0 {name=MED1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l901 lab=outp}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l902 lab=eq}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l903 lab=outp}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l904 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 1000 0 0 {name=MED2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3120 970 0 1 {name=l905 lab=outn}
C {devices/lab_pin.sym} 3080 1000 0 0 {name=l906 lab=eq}
C {devices/lab_pin.sym} 3120 1030 0 1 {name=l907 lab=outn}
C {devices/lab_pin.sym} 3120 1000 0 1 {name=l908 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 1000 0 0 {name=MED3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 3420 970 0 1 {name=l909 lab=outp}
C {devices/lab_pin.sym} 3380 1000 0 0 {name=l910 lab=eq_b}
C {devices/lab_pin.sym} 3420 1030 0 1 {name=l911 lab=outp}
C {devices/lab_pin.sym} 3420 1000 0 1 {name=l912 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1000 0 0 {name=MED4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 3720 970 0 1 {name=l913 lab=outn}
C {devices/lab_pin.sym} 3680 1000 0 0 {name=l914 lab=eq_b}
C {devices/lab_pin.sym} 3720 1030 0 1 {name=l915 lab=outn}
C {devices/lab_pin.sym} 3720 1000 0 1 {name=l916 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 0 0 0 {name=MBH l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} -780 -30 0 1 {name=l951 lab=vdd}
C {devices/lab_pin.sym} -820 0 0 0 {name=l952 lab=ibias}
C {devices/lab_pin.sym} -780 30 0 1 {name=l953 lab=nbias}
C {devices/lab_pin.sym} -780 0 0 1 {name=l954 lab=vss}
T {gate follower charges the 7 pF of mirror gates, which 10 uA alone slews in about 0.5 us} -740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 200 0 0 {name=MBS l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} -780 170 0 1 {name=l955 lab=nbias}
C {devices/lab_pin.sym} -820 200 0 0 {name=l956 lab=nbias}
C {devices/lab_pin.sym} -780 230 0 1 {name=l957 lab=vss}
C {devices/lab_pin.sym} -780 200 0 1 {name=l958 lab=vss}
T {follower bias, 2.5 uA} -740 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 3200 0 0 {name=cw_nbias m=1 value=10f}
C {devices/lab_pin.sym} 2300 3170 0 0 {name=l959 lab=nbias}
C {devices/lab_pin.sym} 2300 3230 0 0 {name=l960 lab=vss}
