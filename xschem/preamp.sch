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
C {devices/ipin.sym} -400 -680 0 0 {name=p5 lab=ibias}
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
T {typed out by xschem/typeout.py from xschem/src/preamp.txt} -400 -900 0 0 0.3 0.3 {}
T {bias mirrors} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBH l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {gate follower charges the 7 pF of mirror gates, which 10 uA alone slews in about 0.5 us} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MBS l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {follower bias, 2.5 uA} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MB0 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {unit mirror, 10 uA, L 4 um so copies at any Vds agree} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MB2 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l13 lab=pb}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
T {10 uA into the pmos bias line} 2180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPB0 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l17 lab=pb}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l20 lab=vdd}
T {pmos unit, 10 uA, long L for matching} 2880 40 0 0 0.2 0.2 {}
T {Vbe/R generator, I1 = 2 (Vbe + V0) / R_L} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPQ l=2u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.5p ad=4.75p ps=51.36u pd=25.76u}
C {devices/lab_pin.sym} 20 430 0 1 {name=l21 lab=ng}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vdd}
T {25 uA puts the Nx=1 reference at the pair's current density} 80 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MD l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 720 370 0 1 {name=l25 lab=ng}
C {devices/lab_pin.sym} 680 400 0 0 {name=l26 lab=ng}
C {devices/lab_pin.sym} 720 430 0 1 {name=l27 lab=nq}
C {devices/lab_pin.sym} 720 400 0 1 {name=l28 lab=vss}
T {matches MF, so its Vgs cancels} 780 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l29 lab=nq}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l30 lab=nq}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l32 lab=vss}
T {Vbe reference, follows the pair over HBT corners} 1480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MF l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l33 lab=pg}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l34 lab=ng}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l35 lab=nf}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l36 lab=vss}
T {follower copies Vbe onto R_B} 2180 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=RB1 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l37 lab=nf}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l38 lab=rb1}
T {R_B, three 10 kohm units matched to the two of R_L} 2880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 400 0 0 {name=RB2 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 370 0 0 {name=l39 lab=rb1}
C {devices/lab_pin.sym} 3500 430 0 0 {name=l40 lab=rb2}
C {sg13g2_pr/rppd.sym} 4200 400 0 0 {name=RB3 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 370 0 0 {name=l41 lab=rb2}
C {devices/lab_pin.sym} 4200 430 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 400 0 0 {name=MB3 l=4u w=50u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.25p ad=9.5p ps=77.12u pd=51.52u}
C {devices/lab_pin.sym} 4920 370 0 1 {name=l43 lab=pg}
C {devices/lab_pin.sym} 4880 400 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 4920 430 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 4920 400 0 1 {name=l46 lab=vss}
T {I0 = 12.5 uA, V0 = I0 R_B = 0.375 V} 4980 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 400 0 0 {name=MPG l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {devices/lab_pin.sym} 5620 430 0 1 {name=l47 lab=pg}
C {devices/lab_pin.sym} 5580 400 0 0 {name=l48 lab=pg}
C {devices/lab_pin.sym} 5620 370 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 5620 400 0 1 {name=l50 lab=vdd}
T {sums Vbe/R_B and I0, about 36 uA} 5680 440 0 0 0.2 0.2 {}
T {first stage} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPT1 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {devices/lab_pin.sym} 20 830 0 1 {name=l51 lab=cs1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l52 lab=pg}
C {devices/lab_pin.sym} 20 770 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l54 lab=vdd}
T {tail I1 = 3 x MPG, about 100 uA} 80 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {devices/lab_pin.sym} 720 830 0 1 {name=l55 lab=b1}
C {devices/lab_pin.sym} 680 800 0 0 {name=l56 lab=inp}
C {devices/lab_pin.sym} 720 770 0 1 {name=l57 lab=cs1}
C {devices/lab_pin.sym} 720 800 0 1 {name=l58 lab=cs1}
T {40 um2 for 0.7 mV of Vth sigma, W/L 160 for gain, well on source} 780 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=18.2p ad=15.2p ps=103.6u pd=83.04u}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l59 lab=b2}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l60 lab=inn}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l61 lab=cs1}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l62 lab=cs1}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RL1A w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l63 lab=b1}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l64 lab=rl1}
T {R_L 20 kohm, bases at Vbe + 0.3 V} 2180 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 800 0 0 {name=RL1B w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 770 0 0 {name=l65 lab=rl1}
C {devices/lab_pin.sym} 2800 830 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 3500 800 0 0 {name=RL2A w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 770 0 0 {name=l67 lab=b2}
C {devices/lab_pin.sym} 3500 830 0 0 {name=l68 lab=rl2}
C {sg13g2_pr/rppd.sym} 4200 800 0 0 {name=RL2B w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 770 0 0 {name=l69 lab=rl2}
C {devices/lab_pin.sym} 4200 830 0 0 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4900 800 0 0 {name=QK1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4920 770 0 1 {name=l71 lab=b1}
C {devices/lab_pin.sym} 4880 800 0 0 {name=l72 lab=b1}
C {devices/lab_pin.sym} 4920 830 0 1 {name=l73 lab=b2}
C {devices/lab_pin.sym} 4920 800 0 1 {name=l74 lab=vss}
T {base clamp, one Vbe, so no npn of the pair sees reverse Vbe} 4980 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5600 800 0 0 {name=QK2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5620 770 0 1 {name=l75 lab=b2}
C {devices/lab_pin.sym} 5580 800 0 0 {name=l76 lab=b2}
C {devices/lab_pin.sym} 5620 830 0 1 {name=l77 lab=b1}
C {devices/lab_pin.sym} 5620 800 0 1 {name=l78 lab=vss}
T {second stage} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=ML1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l80 lab=pgate}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l82 lab=vdd}
T {50 uA load, W/L 20 for gm, so the CM error stays small} 80 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1200 0 0 {name=ML2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l83 lab=outn}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l84 lab=pgate}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MC1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l87 lab=outp}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l88 lab=vcas}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l89 lab=c1}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l90 lab=vss}
T {cascode holds npn Vce near 0.8 V} 1480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MC2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l91 lab=outn}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l92 lab=vcas}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l93 lab=c2}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 1200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l95 lab=c1}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l96 lab=b1}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l97 lab=e2}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l98 lab=vss}
T {Nx=2 at 50 uA, density of QR} 2880 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 1200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l99 lab=c2}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l100 lab=b2}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l101 lab=e2}
C {devices/lab_pin.sym} 3520 1200 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1200 0 0 {name=MT l=4u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=82p ad=76p ps=448.2u pd=407.6u}
C {devices/lab_pin.sym} 4220 1170 0 1 {name=l103 lab=e2}
C {devices/lab_pin.sym} 4180 1200 0 0 {name=l104 lab=nbias}
C {devices/lab_pin.sym} 4220 1230 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 4220 1200 0 1 {name=l106 lab=vss}
T {tail I2 = 100 uA, W/L 100 and L 4 um: 95 % of its current by 0.17 V at ss -40 C} 4280 1240 0 0 0.2 0.2 {}
T {output clamp and equalizer} 0 1480 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=QO1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l107 lab=outp}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l108 lab=outp}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l109 lab=outn}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l110 lab=vss}
T {railed swing clamp, one Vbe: 0.6 to 0.9 V, off below 0.3 V} 80 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 1600 0 0 {name=QO2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l111 lab=outn}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l112 lab=outn}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l113 lab=outp}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1600 0 0 {name=MEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l115 lab=outp}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l116 lab=eq}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l117 lab=outn}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l118 lab=vss}
T {equalizer, pmos carries it at the 2.3 V output level} 1480 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=MEP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l119 lab=outn}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l120 lab=eq_b}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l121 lab=outp}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1600 0 0 {name=MED1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=l123 lab=outp}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l124 lab=eq}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=l125 lab=outp}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=l126 lab=vdd}
T {half-size dummies take back the channel charge that MEN and MEP release when eq opens} 2880 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1600 0 0 {name=MED2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3520 1630 0 1 {name=l127 lab=outn}
C {devices/lab_pin.sym} 3480 1600 0 0 {name=l128 lab=eq}
C {devices/lab_pin.sym} 3520 1570 0 1 {name=l129 lab=outn}
C {devices/lab_pin.sym} 3520 1600 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1600 0 0 {name=MED3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4220 1570 0 1 {name=l131 lab=outp}
C {devices/lab_pin.sym} 4180 1600 0 0 {name=l132 lab=eq_b}
C {devices/lab_pin.sym} 4220 1630 0 1 {name=l133 lab=outp}
C {devices/lab_pin.sym} 4220 1600 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1600 0 0 {name=MED4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4920 1570 0 1 {name=l135 lab=outn}
C {devices/lab_pin.sym} 4880 1600 0 0 {name=l136 lab=eq_b}
C {devices/lab_pin.sym} 4920 1630 0 1 {name=l137 lab=outn}
C {devices/lab_pin.sym} 4920 1600 0 1 {name=l138 lab=vss}
T {cascode, set-point and replica bias} 0 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MPC l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l139 lab=vcas}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l140 lab=pb}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2000 0 0 {name=MCR l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l143 lab=vcas}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l144 lab=vcas}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l145 lab=ncr}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l146 lab=vss}
T {cascode replica, a fifth of the current at the same density} 780 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 2000 0 0 {name=RCR w=0.5u l=213.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l147 lab=ncr}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l148 lab=vss}
T {110 kohm: collectors 1.1 V up, tracks V0 over rppd spread} 1480 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2000 0 0 {name=MVS l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 2120 2030 0 1 {name=l149 lab=va}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l150 lab=va}
C {devices/lab_pin.sym} 2120 1970 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2120 2000 0 1 {name=l152 lab=vdd}
T {pmos diode, vset tracks the loads' Vsg} 2180 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 2000 0 0 {name=RS1 w=0.5u l=272.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 1970 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2800 2030 0 0 {name=l154 lab=vset}
T {140k over 60k, vset = vdd - 0.7 Vsg} 2880 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 2000 0 0 {name=RS2 w=0.5u l=116.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 1970 0 0 {name=l155 lab=vset}
C {devices/lab_pin.sym} 3500 2030 0 0 {name=l156 lab=va}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 2000 0 0 {name=MSS l=4u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {devices/lab_pin.sym} 4220 1970 0 1 {name=l157 lab=va}
C {devices/lab_pin.sym} 4180 2000 0 0 {name=l158 lab=nbias}
C {devices/lab_pin.sym} 4220 2030 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 4220 2000 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4900 2000 0 0 {name=CVS model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 1970 0 0 {name=l161 lab=vset}
C {devices/lab_pin.sym} 4900 2030 0 0 {name=l162 lab=vdd}
T {holds vset against C2's charge and rides on vdd} 4980 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 2000 0 0 {name=MLR l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 5620 2030 0 1 {name=l163 lab=vbrep}
C {devices/lab_pin.sym} 5580 2000 0 0 {name=l164 lab=vbrep}
C {devices/lab_pin.sym} 5620 1970 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 5620 2000 0 1 {name=l166 lab=vdd}
T {load replica at 1/5, 10 uA} 5680 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 2000 0 0 {name=MBR l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 6320 1970 0 1 {name=l167 lab=nbr}
C {devices/lab_pin.sym} 6280 2000 0 0 {name=l168 lab=nbias}
C {devices/lab_pin.sym} 6320 2030 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 6320 2000 0 1 {name=l170 lab=vss}
T {a tenth of the tail, so loads carry I2 / 2} 6380 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 2000 0 0 {name=CBR model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7000 1970 0 0 {name=l171 lab=vbrep}
C {devices/lab_pin.sym} 7000 2030 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 2000 0 0 {name=MBC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 7720 1970 0 1 {name=l173 lab=vbrep}
C {devices/lab_pin.sym} 7680 2000 0 0 {name=l174 lab=vrg}
C {devices/lab_pin.sym} 7720 2030 0 1 {name=l175 lab=nbr}
C {devices/lab_pin.sym} 7720 2000 0 1 {name=l176 lab=vss}
T {cascode puts MBR at the tail's Vds, so both see the same channel-length modulation} 7780 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 2000 0 0 {name=MPR l=2u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.25p ad=2.375p ps=26.36u pd=13.26u}
C {devices/lab_pin.sym} 8420 2030 0 1 {name=l177 lab=vrg}
C {devices/lab_pin.sym} 8380 2000 0 0 {name=l178 lab=pb}
C {devices/lab_pin.sym} 8420 1970 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 8420 2000 0 1 {name=l180 lab=vdd}
T {12.5 uA like I0, matches MBC, gate a Vgs above V0} 8480 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9100 2000 0 0 {name=MRG l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 9120 1970 0 1 {name=l181 lab=vrg}
C {devices/lab_pin.sym} 9080 2000 0 0 {name=l182 lab=vrg}
C {devices/lab_pin.sym} 9120 2030 0 1 {name=l183 lab=nr0}
C {devices/lab_pin.sym} 9120 2000 0 1 {name=l184 lab=vss}
C {sg13g2_pr/rppd.sym} 9800 2000 0 0 {name=R0A w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 9800 1970 0 0 {name=l185 lab=nr0}
C {devices/lab_pin.sym} 9800 2030 0 0 {name=l186 lab=r0a}
T {copy of R_B, drops V0 like the tail's Vds} 9880 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 10500 2000 0 0 {name=R0B w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 10500 1970 0 0 {name=l187 lab=r0a}
C {devices/lab_pin.sym} 10500 2030 0 0 {name=l188 lab=r0b}
C {sg13g2_pr/rppd.sym} 11200 2000 0 0 {name=R0C w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 11200 1970 0 0 {name=l189 lab=r0b}
C {devices/lab_pin.sym} 11200 2030 0 0 {name=l190 lab=vss}
T {dynamic switched-capacitor CMFB} 0 2280 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C1A model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l191 lab=outp}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l192 lab=cmfb}
T {C1 sense, 100 fF each} 80 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2400 0 0 {name=C1B model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2370 0 0 {name=l193 lab=outn}
C {devices/lab_pin.sym} 700 2430 0 0 {name=l194 lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 1400 2400 0 0 {name=C2A model=cap_cmim w=14.2u l=14.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l195 lab=x2a}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l196 lab=y2a}
T {C2 = 3 C1, since 0.8 pF of load gates on cmfb slows the charge sharing} 1480 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=C2B model=cap_cmim w=14.2u l=14.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l197 lab=x2b}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l198 lab=y2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2400 0 0 {name=MNRA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l199 lab=x2a}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l200 lab=ref}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l201 lab=outp}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l202 lab=vss}
T {refresh closes C2 across C1 in reset} 2880 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 2400 0 0 {name=MPRA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3520 2430 0 1 {name=l203 lab=outp}
C {devices/lab_pin.sym} 3480 2400 0 0 {name=l204 lab=ref_b}
C {devices/lab_pin.sym} 3520 2370 0 1 {name=l205 lab=x2a}
C {devices/lab_pin.sym} 3520 2400 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 2400 0 0 {name=MNRB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4220 2370 0 1 {name=l207 lab=y2a}
C {devices/lab_pin.sym} 4180 2400 0 0 {name=l208 lab=ref}
C {devices/lab_pin.sym} 4220 2430 0 1 {name=l209 lab=cmfb}
C {devices/lab_pin.sym} 4220 2400 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 2400 0 0 {name=MPRB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4920 2430 0 1 {name=l211 lab=cmfb}
C {devices/lab_pin.sym} 4880 2400 0 0 {name=l212 lab=ref_b}
C {devices/lab_pin.sym} 4920 2370 0 1 {name=l213 lab=y2a}
C {devices/lab_pin.sym} 4920 2400 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 2400 0 0 {name=MNRC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 5620 2370 0 1 {name=l215 lab=x2b}
C {devices/lab_pin.sym} 5580 2400 0 0 {name=l216 lab=ref}
C {devices/lab_pin.sym} 5620 2430 0 1 {name=l217 lab=outn}
C {devices/lab_pin.sym} 5620 2400 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 2400 0 0 {name=MPRC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 6320 2430 0 1 {name=l219 lab=outn}
C {devices/lab_pin.sym} 6280 2400 0 0 {name=l220 lab=ref_b}
C {devices/lab_pin.sym} 6320 2370 0 1 {name=l221 lab=x2b}
C {devices/lab_pin.sym} 6320 2400 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 2400 0 0 {name=MNRD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 7020 2370 0 1 {name=l223 lab=y2b}
C {devices/lab_pin.sym} 6980 2400 0 0 {name=l224 lab=ref}
C {devices/lab_pin.sym} 7020 2430 0 1 {name=l225 lab=cmfb}
C {devices/lab_pin.sym} 7020 2400 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 2400 0 0 {name=MPRD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 7720 2430 0 1 {name=l227 lab=cmfb}
C {devices/lab_pin.sym} 7680 2400 0 0 {name=l228 lab=ref_b}
C {devices/lab_pin.sym} 7720 2370 0 1 {name=l229 lab=y2b}
C {devices/lab_pin.sym} 7720 2400 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 2400 0 0 {name=MNSA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 8420 2370 0 1 {name=l231 lab=x2a}
C {devices/lab_pin.sym} 8380 2400 0 0 {name=l232 lab=smp}
C {devices/lab_pin.sym} 8420 2430 0 1 {name=l233 lab=vset}
C {devices/lab_pin.sym} 8420 2400 0 1 {name=l234 lab=vss}
T {sample charges C2 to vset - vbrep} 8480 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9100 2400 0 0 {name=MPSA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 9120 2430 0 1 {name=l235 lab=vset}
C {devices/lab_pin.sym} 9080 2400 0 0 {name=l236 lab=smp_b}
C {devices/lab_pin.sym} 9120 2370 0 1 {name=l237 lab=x2a}
C {devices/lab_pin.sym} 9120 2400 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 2400 0 0 {name=MNSB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 9820 2370 0 1 {name=l239 lab=y2a}
C {devices/lab_pin.sym} 9780 2400 0 0 {name=l240 lab=smp}
C {devices/lab_pin.sym} 9820 2430 0 1 {name=l241 lab=vbrep}
C {devices/lab_pin.sym} 9820 2400 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 10500 2400 0 0 {name=MPSB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 10520 2430 0 1 {name=l243 lab=vbrep}
C {devices/lab_pin.sym} 10480 2400 0 0 {name=l244 lab=smp_b}
C {devices/lab_pin.sym} 10520 2370 0 1 {name=l245 lab=y2a}
C {devices/lab_pin.sym} 10520 2400 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 2400 0 0 {name=MNSC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 11220 2370 0 1 {name=l247 lab=x2b}
C {devices/lab_pin.sym} 11180 2400 0 0 {name=l248 lab=smp}
C {devices/lab_pin.sym} 11220 2430 0 1 {name=l249 lab=vset}
C {devices/lab_pin.sym} 11220 2400 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 11900 2400 0 0 {name=MPSC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 11920 2430 0 1 {name=l251 lab=vset}
C {devices/lab_pin.sym} 11880 2400 0 0 {name=l252 lab=smp_b}
C {devices/lab_pin.sym} 11920 2370 0 1 {name=l253 lab=x2b}
C {devices/lab_pin.sym} 11920 2400 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 12600 2400 0 0 {name=MNSD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 12620 2370 0 1 {name=l255 lab=y2b}
C {devices/lab_pin.sym} 12580 2400 0 0 {name=l256 lab=smp}
C {devices/lab_pin.sym} 12620 2430 0 1 {name=l257 lab=vbrep}
C {devices/lab_pin.sym} 12620 2400 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 13300 2400 0 0 {name=MPSD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 13320 2430 0 1 {name=l259 lab=vbrep}
C {devices/lab_pin.sym} 13280 2400 0 0 {name=l260 lab=smp_b}
C {devices/lab_pin.sym} 13320 2370 0 1 {name=l261 lab=y2b}
C {devices/lab_pin.sym} 13320 2400 0 1 {name=l262 lab=vdd}
T {wire loads, 1 fF a net and 0.1 fF a um of route} 0 2680 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2800 0 0 {name=cw_outp m=1 value=5f}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l263 lab=outp}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l264 lab=vss}
C {devices/capa.sym} 700 2800 0 0 {name=cw_outn m=1 value=5f}
C {devices/lab_pin.sym} 700 2770 0 0 {name=l265 lab=outn}
C {devices/lab_pin.sym} 700 2830 0 0 {name=l266 lab=vss}
C {devices/capa.sym} 1400 2800 0 0 {name=cw_b1 m=1 value=3f}
C {devices/lab_pin.sym} 1400 2770 0 0 {name=l267 lab=b1}
C {devices/lab_pin.sym} 1400 2830 0 0 {name=l268 lab=vss}
C {devices/capa.sym} 2100 2800 0 0 {name=cw_b2 m=1 value=3f}
C {devices/lab_pin.sym} 2100 2770 0 0 {name=l269 lab=b2}
C {devices/lab_pin.sym} 2100 2830 0 0 {name=l270 lab=vss}
C {devices/capa.sym} 2800 2800 0 0 {name=cw_cs1 m=1 value=3f}
C {devices/lab_pin.sym} 2800 2770 0 0 {name=l271 lab=cs1}
C {devices/lab_pin.sym} 2800 2830 0 0 {name=l272 lab=vss}
C {devices/capa.sym} 3500 2800 0 0 {name=cw_e2 m=1 value=3f}
C {devices/lab_pin.sym} 3500 2770 0 0 {name=l273 lab=e2}
C {devices/lab_pin.sym} 3500 2830 0 0 {name=l274 lab=vss}
C {devices/capa.sym} 4200 2800 0 0 {name=cw_c1 m=1 value=2f}
C {devices/lab_pin.sym} 4200 2770 0 0 {name=l275 lab=c1}
C {devices/lab_pin.sym} 4200 2830 0 0 {name=l276 lab=vss}
C {devices/capa.sym} 4900 2800 0 0 {name=cw_c2 m=1 value=2f}
C {devices/lab_pin.sym} 4900 2770 0 0 {name=l277 lab=c2}
C {devices/lab_pin.sym} 4900 2830 0 0 {name=l278 lab=vss}
C {devices/capa.sym} 5600 2800 0 0 {name=cw_cmfb m=1 value=4f}
C {devices/lab_pin.sym} 5600 2770 0 0 {name=l279 lab=cmfb}
C {devices/lab_pin.sym} 5600 2830 0 0 {name=l280 lab=vss}
C {devices/capa.sym} 6300 2800 0 0 {name=cw_pgate m=1 value=4f}
C {devices/lab_pin.sym} 6300 2770 0 0 {name=l281 lab=pgate}
C {devices/lab_pin.sym} 6300 2830 0 0 {name=l282 lab=vss}
C {devices/capa.sym} 7000 2800 0 0 {name=cw_vcas m=1 value=4f}
C {devices/lab_pin.sym} 7000 2770 0 0 {name=l283 lab=vcas}
C {devices/lab_pin.sym} 7000 2830 0 0 {name=l284 lab=vss}
C {devices/capa.sym} 7700 2800 0 0 {name=cw_pg m=1 value=3f}
C {devices/lab_pin.sym} 7700 2770 0 0 {name=l285 lab=pg}
C {devices/lab_pin.sym} 7700 2830 0 0 {name=l286 lab=vss}
C {devices/capa.sym} 8400 2800 0 0 {name=cw_ng m=1 value=2f}
C {devices/lab_pin.sym} 8400 2770 0 0 {name=l287 lab=ng}
C {devices/lab_pin.sym} 8400 2830 0 0 {name=l288 lab=vss}
C {devices/capa.sym} 9100 2800 0 0 {name=cw_nf m=1 value=2f}
C {devices/lab_pin.sym} 9100 2770 0 0 {name=l289 lab=nf}
C {devices/lab_pin.sym} 9100 2830 0 0 {name=l290 lab=vss}
C {devices/capa.sym} 9800 2800 0 0 {name=cw_nq m=1 value=2f}
C {devices/lab_pin.sym} 9800 2770 0 0 {name=l291 lab=nq}
C {devices/lab_pin.sym} 9800 2830 0 0 {name=l292 lab=vss}
C {devices/capa.sym} 10500 2800 0 0 {name=cw_pb m=1 value=3f}
C {devices/lab_pin.sym} 10500 2770 0 0 {name=l293 lab=pb}
C {devices/lab_pin.sym} 10500 2830 0 0 {name=l294 lab=vss}
C {devices/capa.sym} 11200 2800 0 0 {name=cw_ibias m=1 value=5f}
C {devices/lab_pin.sym} 11200 2770 0 0 {name=l295 lab=ibias}
C {devices/lab_pin.sym} 11200 2830 0 0 {name=l296 lab=vss}
C {devices/capa.sym} 11900 2800 0 0 {name=cw_vset m=1 value=5f}
C {devices/lab_pin.sym} 11900 2770 0 0 {name=l297 lab=vset}
C {devices/lab_pin.sym} 11900 2830 0 0 {name=l298 lab=vss}
C {devices/capa.sym} 12600 2800 0 0 {name=cw_vbrep m=1 value=3f}
C {devices/lab_pin.sym} 12600 2770 0 0 {name=l299 lab=vbrep}
C {devices/lab_pin.sym} 12600 2830 0 0 {name=l300 lab=vss}
C {devices/capa.sym} 13300 2800 0 0 {name=cw_x2a m=1 value=2f}
C {devices/lab_pin.sym} 13300 2770 0 0 {name=l301 lab=x2a}
C {devices/lab_pin.sym} 13300 2830 0 0 {name=l302 lab=vss}
C {devices/capa.sym} 14000 2800 0 0 {name=cw_y2a m=1 value=2f}
C {devices/lab_pin.sym} 14000 2770 0 0 {name=l303 lab=y2a}
C {devices/lab_pin.sym} 14000 2830 0 0 {name=l304 lab=vss}
C {devices/capa.sym} 14700 2800 0 0 {name=cw_x2b m=1 value=2f}
C {devices/lab_pin.sym} 14700 2770 0 0 {name=l305 lab=x2b}
C {devices/lab_pin.sym} 14700 2830 0 0 {name=l306 lab=vss}
C {devices/capa.sym} 15400 2800 0 0 {name=cw_y2b m=1 value=2f}
C {devices/lab_pin.sym} 15400 2770 0 0 {name=l307 lab=y2b}
C {devices/lab_pin.sym} 15400 2830 0 0 {name=l308 lab=vss}
C {devices/capa.sym} 16100 2800 0 0 {name=cw_nbias m=1 value=10f}
C {devices/lab_pin.sym} 16100 2770 0 0 {name=l309 lab=nbias}
C {devices/lab_pin.sym} 16100 2830 0 0 {name=l310 lab=vss}
