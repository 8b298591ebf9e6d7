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
C {devices/ipin.sym} -400 -320 0 0 {name=p17 lab=bgate}
C {devices/opin.sym} -400 -290 0 0 {name=p18 lab=bdrv}
T {typed out by xschem/typeout.py from xschem/src/preamp.txt} -400 -900 0 0 0.3 0.3 {}
T {bias mirrors, the follower's gate bgate joined to bdrv at the top so that a bench can break the loop} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPK l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=bdrv}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vcg}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=ibias}
T {common gate keeps the pin's capacitance out of the loop, well on the pin so the pin stays low} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPV l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {devices/lab_pin.sym} 720 30 0 1 {name=l5 lab=vcg}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=pb}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
T {2.5 uA into the cascode's gate diode} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MV1 l=3u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=vcg}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=vcg}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {one Vgs in strong inversion, some 0.6 V under bdrv, keeps MPK saturated with the pin 0.15 to 0.25 V above bdrv} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MCG l=10u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=vcg}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
T {about 2 pF: vcg follows pb, and through the pin capacitance it closed a second path round the loop (75 to 52 deg)} 2180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MSK l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l17 lab=nk}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l18 lab=stb}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l20 lab=vdd}
T {start-up kick into bdrv while stb is low: the pin's 1 pF and CZ took 0.3 us of the 10 uA alone, and the outputs settled five cycles late} 2880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 0 0 0 {name=RSK w=0.5u l=194.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l21 lab=nk}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l22 lab=bdrv}
T {100 kohm sets the kick at 14 to 24 uA over the corners, where a follower's current spread fivefold} 3580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 0 0 0 {name=CSK model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l23 lab=stb}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l24 lab=vss}
T {holds stb low through the supply ramp} 4280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 0 0 0 {name=MSTP l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l25 lab=stb}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l26 lab=pb}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l28 lab=vdd}
T {ends the kick once the mirrors draw current on pb, then holds stb at vdd with no static current} 4980 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 0 0 0 {name=MBH l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l30 lab=bgate}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l31 lab=nbias}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l32 lab=vss}
T {gate follower charges the 7 pF of mirror gates, which 10 uA alone slews in about 0.5 us} 5680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 0 0 0 {name=MBS l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 6320 -30 0 1 {name=l33 lab=nbias}
C {devices/lab_pin.sym} 6280 0 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 6320 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 6320 0 0 1 {name=l36 lab=vss}
T {follower bias, 2.5 uA} 6380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 0 0 0 {name=MB0 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 7020 -30 0 1 {name=l37 lab=bdrv}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 7020 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 7020 0 0 1 {name=l40 lab=vss}
T {unit mirror, 10 uA; W/L 40 near weak inversion, so the tail saturates low (L 4 um left it short of saturation); copies near 2 V carry about a fifth more, as simulated} 7080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7700 0 0 0 {name=RZ w=0.5u l=97.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 7700 -30 0 0 {name=l41 lab=bdrv}
C {devices/lab_pin.sym} 7700 30 0 0 {name=l42 lab=nz}
T {50 kohm zero over CZ cancels the follower's pole, about 70 deg at tt} 7780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8400 0 0 0 {name=CZ model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 8400 -30 0 0 {name=l43 lab=nz}
C {devices/lab_pin.sym} 8400 30 0 0 {name=l44 lab=vss}
T {1 pF, the loop's dominant pole at bdrv} 8480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9100 0 0 0 {name=MB2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 9120 -30 0 1 {name=l45 lab=pb}
C {devices/lab_pin.sym} 9080 0 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 9120 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 9120 0 0 1 {name=l48 lab=vss}
T {10 uA into the pmos bias line} 9180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9800 0 0 0 {name=MPB0 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 9820 30 0 1 {name=l49 lab=pb}
C {devices/lab_pin.sym} 9780 0 0 0 {name=l50 lab=pb}
C {devices/lab_pin.sym} 9820 -30 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 9820 0 0 1 {name=l52 lab=vdd}
T {pmos unit, 10 uA, long L for matching} 9880 40 0 0 0.2 0.2 {}
T {Vbe/R generator, I1 = 2 (Vbe + V0) / R_L} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPQ l=2u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.5p ad=4.75p ps=51.36u pd=25.76u}
C {devices/lab_pin.sym} 20 430 0 1 {name=l53 lab=ng}
C {devices/lab_pin.sym} -20 400 0 0 {name=l54 lab=pb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l56 lab=vdd}
T {25 uA puts the Nx=1 reference at the pair's current density} 80 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=MD l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 720 370 0 1 {name=l57 lab=ng}
C {devices/lab_pin.sym} 680 400 0 0 {name=l58 lab=ng}
C {devices/lab_pin.sym} 720 430 0 1 {name=l59 lab=nq}
C {devices/lab_pin.sym} 720 400 0 1 {name=l60 lab=vss}
T {matches MF, so its Vgs cancels} 780 440 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l61 lab=nq}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l62 lab=nq}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l64 lab=vss}
T {Vbe reference, follows the pair over HBT corners} 1480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MF l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l65 lab=pg}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l66 lab=ng}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l67 lab=nf}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l68 lab=vss}
T {follower copies Vbe onto R_B} 2180 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=RB1 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l69 lab=nf}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l70 lab=rb1}
T {R_B = R_L, two 10 kohm units against R_L's three (their extra heads add under 0.4 %), so V0 follows Vbe and not ibias} 2880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 400 0 0 {name=RB2 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 370 0 0 {name=l71 lab=rb1}
C {devices/lab_pin.sym} 3500 430 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 400 0 0 {name=MPG l=2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.12p ad=3.42p ps=37.36u pd=18.76u}
C {devices/lab_pin.sym} 4220 430 0 1 {name=l73 lab=pg}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l74 lab=pg}
C {devices/lab_pin.sym} 4220 370 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 4220 400 0 1 {name=l76 lab=vdd}
T {Vbe / R_B, about 36 uA at tt; MPT1 at 10/3 of it puts the bases at 1.67 Vbe, V0 = 0.67 Vbe} 4280 440 0 0 0.2 0.2 {}
T {first stage} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPT1 l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {devices/lab_pin.sym} 20 830 0 1 {name=l77 lab=cs1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l78 lab=pg}
C {devices/lab_pin.sym} 20 770 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l80 lab=vdd}
T {tail I1 = 10/3 x MPG, about 120 uA} 80 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 720 830 0 1 {name=l81 lab=b1}
C {devices/lab_pin.sym} 680 800 0 0 {name=l82 lab=inp}
C {devices/lab_pin.sym} 720 770 0 1 {name=l83 lab=cs1}
C {devices/lab_pin.sym} 720 800 0 1 {name=l84 lab=cs1}
T {40 um2 for 0.7 mV of Vth sigma, well on source; W/L 40 keeps Vsg high enough to stay saturated at vcm 0.7 V, ff 125 C (W/L 160 did not)} 780 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l85 lab=b2}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l86 lab=inn}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l87 lab=cs1}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l88 lab=cs1}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RL1A w=1u l=30.72u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 770 0 0 {name=l89 lab=b1}
C {devices/lab_pin.sym} 2100 830 0 0 {name=l90 lab=rl1}
T {R_L 20 kohm in three units, bases at 1.67 Vbe; the tap rl1 0.4 of R_L down feeds the other side's clamp} 2180 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 800 0 0 {name=RL1B w=1u l=23.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 770 0 0 {name=l91 lab=rl1}
C {devices/lab_pin.sym} 2800 830 0 0 {name=l92 lab=rl1x}
C {sg13g2_pr/rppd.sym} 3500 800 0 0 {name=RL1C w=1u l=23.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 770 0 0 {name=l93 lab=rl1x}
C {devices/lab_pin.sym} 3500 830 0 0 {name=l94 lab=vss}
C {sg13g2_pr/rppd.sym} 4200 800 0 0 {name=RL2A w=1u l=30.72u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 770 0 0 {name=l95 lab=b2}
C {devices/lab_pin.sym} 4200 830 0 0 {name=l96 lab=rl2}
C {sg13g2_pr/rppd.sym} 4900 800 0 0 {name=RL2B w=1u l=23.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4900 770 0 0 {name=l97 lab=rl2}
C {devices/lab_pin.sym} 4900 830 0 0 {name=l98 lab=rl2x}
C {sg13g2_pr/rppd.sym} 5600 800 0 0 {name=RL2C w=1u l=23.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 5600 770 0 0 {name=l99 lab=rl2x}
C {devices/lab_pin.sym} 5600 830 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 6300 800 0 0 {name=QK1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 6320 770 0 1 {name=l101 lab=rl2}
C {devices/lab_pin.sym} 6280 800 0 0 {name=l102 lab=b1}
C {devices/lab_pin.sym} 6320 830 0 1 {name=l103 lab=b1}
C {devices/lab_pin.sym} 6320 800 0 1 {name=l104 lab=vss}
T {base clamp on the base-collector junction into the other load's tap: a full-scale input lifts the high base about 0.12 V, not 0.35 V; at rest it sees 0.4 of a base, 0.4 V, and carries too little to move the offset (at half a base it did); no npn sees reverse Vbe} 6380 840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 7000 800 0 0 {name=QK2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 7020 770 0 1 {name=l105 lab=rl1}
C {devices/lab_pin.sym} 6980 800 0 0 {name=l106 lab=b2}
C {devices/lab_pin.sym} 7020 830 0 1 {name=l107 lab=b2}
C {devices/lab_pin.sym} 7020 800 0 1 {name=l108 lab=vss}
T {second stage} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=ML1 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l110 lab=pgate}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l112 lab=vdd}
T {50 uA load, W/L 20 for gm, so the CM error stays small} 80 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1200 0 0 {name=ML2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l113 lab=outn}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l114 lab=pgate}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MC1 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l117 lab=outp}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l118 lab=vcas}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l119 lab=c1}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l120 lab=vss}
T {cascode holds npn Vce near 0.8 V; L 0.6 um, rated gate} 1480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MC2 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l121 lab=outn}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l122 lab=vcas}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l123 lab=c2}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 1200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l125 lab=c1}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l126 lab=b1}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l127 lab=e2}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l128 lab=vss}
T {Nx=2 at 50 uA, density of QR} 2880 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 1200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l129 lab=c2}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l130 lab=b2}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l131 lab=e2}
C {devices/lab_pin.sym} 3520 1200 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1200 0 0 {name=MK1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 4220 1170 0 1 {name=l133 lab=c1}
C {devices/lab_pin.sym} 4180 1200 0 0 {name=l134 lab=nbias}
C {devices/lab_pin.sym} 4220 1230 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 4220 1200 0 1 {name=l136 lab=vss}
T {2 uA bleed keeps a cut-off side's cascode conducting, so its collector stays held} 4280 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1200 0 0 {name=MK2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 4920 1170 0 1 {name=l137 lab=c2}
C {devices/lab_pin.sym} 4880 1200 0 0 {name=l138 lab=nbias}
C {devices/lab_pin.sym} 4920 1230 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 4920 1200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 1200 0 0 {name=MT l=1u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=82p ad=76p ps=448.2u pd=407.6u}
C {devices/lab_pin.sym} 5620 1170 0 1 {name=l141 lab=e2}
C {devices/lab_pin.sym} 5580 1200 0 0 {name=l142 lab=nbias}
C {devices/lab_pin.sym} 5620 1230 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 5620 1200 0 1 {name=l144 lab=vss}
T {tail I2 = 100 uA; W/L 400: its gds is within twice its value at 1 V above 0.19 to 0.27 V over corners, with e2 at 0.31 V or more} 5680 1240 0 0 0.2 0.2 {}
T {output clamp and equalizer} 0 1480 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=QO1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l145 lab=outn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l146 lab=outp}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l147 lab=outp}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l148 lab=vss}
T {railed swing clamp, base-collector diodes as at the bases, off below 0.3 V} 80 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 1600 0 0 {name=QO2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l149 lab=outp}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l150 lab=outn}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l151 lab=outn}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1600 0 0 {name=COP model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l153 lab=outp}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l154 lab=vdd}
T {100 fF a side takes the strongarm's kickback} 1480 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=CON model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=l155 lab=outn}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1600 0 0 {name=MEN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=l157 lab=outp}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l158 lab=eq}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=l159 lab=outn}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=l160 lab=vss}
T {equalizer, pmos carries it at the 2.3 V output level; switches at 0.6 and 0.5 um, rated gates} 2880 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1600 0 0 {name=MEP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 3520 1630 0 1 {name=l161 lab=outn}
C {devices/lab_pin.sym} 3480 1600 0 0 {name=l162 lab=eq_b}
C {devices/lab_pin.sym} 3520 1570 0 1 {name=l163 lab=outp}
C {devices/lab_pin.sym} 3520 1600 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1600 0 0 {name=MED1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4220 1630 0 1 {name=l165 lab=outp}
C {devices/lab_pin.sym} 4180 1600 0 0 {name=l166 lab=eq}
C {devices/lab_pin.sym} 4220 1570 0 1 {name=l167 lab=outp}
C {devices/lab_pin.sym} 4220 1600 0 1 {name=l168 lab=vdd}
T {half-size dummies take back the channel charge that MEN and MEP release when eq opens} 4280 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 1600 0 0 {name=MED2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4920 1630 0 1 {name=l169 lab=outn}
C {devices/lab_pin.sym} 4880 1600 0 0 {name=l170 lab=eq}
C {devices/lab_pin.sym} 4920 1570 0 1 {name=l171 lab=outn}
C {devices/lab_pin.sym} 4920 1600 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 1600 0 0 {name=MED3 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 5620 1570 0 1 {name=l173 lab=outp}
C {devices/lab_pin.sym} 5580 1600 0 0 {name=l174 lab=eq_b}
C {devices/lab_pin.sym} 5620 1630 0 1 {name=l175 lab=outp}
C {devices/lab_pin.sym} 5620 1600 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 1600 0 0 {name=MED4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 6320 1570 0 1 {name=l177 lab=outn}
C {devices/lab_pin.sym} 6280 1600 0 0 {name=l178 lab=eq_b}
C {devices/lab_pin.sym} 6320 1630 0 1 {name=l179 lab=outn}
C {devices/lab_pin.sym} 6320 1600 0 1 {name=l180 lab=vss}
T {cascode, set-point and replica bias} 0 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MPC l=2u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l181 lab=vcas}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l182 lab=pg}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l184 lab=vdd}
T {copies Vbe / R_B, about 12 uA at tt, so the collectors do not follow ibias; at 5 um the npn neared saturation at fast_hot and the trip point drifted} 80 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2000 0 0 {name=MCR l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 720 1970 0 1 {name=l185 lab=vcas}
C {devices/lab_pin.sym} 680 2000 0 0 {name=l186 lab=vcas}
C {devices/lab_pin.sym} 720 2030 0 1 {name=l187 lab=ncr}
C {devices/lab_pin.sym} 720 2000 0 1 {name=l188 lab=vss}
T {cascode replica, a fifth of the current at the same density} 780 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2000 0 0 {name=MCV l=16u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l190 lab=vcas}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l192 lab=vss}
T {0.7 pF: the mirrors' start-up dip on pb lifted vcas to 3.5 V and the npn Vce to 1.6 V at fast_hot} 1480 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2000 0 0 {name=RCR w=0.5u l=213.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 1970 0 0 {name=l193 lab=ncr}
C {devices/lab_pin.sym} 2100 2030 0 0 {name=l194 lab=vss}
T {110 kohm puts the collectors near 1.8 Vbe, a ratio to R_B, so rppd spread cancels} 2180 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2000 0 0 {name=MVS l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 2820 2030 0 1 {name=l195 lab=va}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=l196 lab=va}
C {devices/lab_pin.sym} 2820 1970 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2820 2000 0 1 {name=l198 lab=vdd}
T {pmos diode, vset tracks the loads' Vsg} 2880 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 2000 0 0 {name=RS1 w=0.5u l=108.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3500 1970 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 3500 2030 0 0 {name=l200 lab=vset}
T {56k over 24k, vset = vdd - 0.7 Vsg, 20 kohm so C2 hardly drags it} 3580 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 2000 0 0 {name=RS2 w=0.5u l=46.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4200 1970 0 0 {name=l201 lab=vset}
C {devices/lab_pin.sym} 4200 2030 0 0 {name=l202 lab=va}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 2000 0 0 {name=MSS l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=25.8p ad=22.8p ps=145.2u pd=124.6u}
C {devices/lab_pin.sym} 4920 1970 0 1 {name=l203 lab=va}
C {devices/lab_pin.sym} 4880 2000 0 0 {name=l204 lab=nbias}
C {devices/lab_pin.sym} 4920 2030 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 4920 2000 0 1 {name=l206 lab=vss}
T {30 uA, 17 of them in the divider} 4980 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 2000 0 0 {name=CVS model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 5600 1970 0 0 {name=l207 lab=vset}
C {devices/lab_pin.sym} 5600 2030 0 0 {name=l208 lab=vdd}
T {2 pF against the 0.6 pF of C2, and rides on vdd} 5680 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 2000 0 0 {name=MLR l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {devices/lab_pin.sym} 6320 2030 0 1 {name=l209 lab=vbrep}
C {devices/lab_pin.sym} 6280 2000 0 0 {name=l210 lab=vbrep}
C {devices/lab_pin.sym} 6320 1970 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 6320 2000 0 1 {name=l212 lab=vdd}
T {load replica at 4/5, 40 uA, so C2 hardly drags vbrep} 6380 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 2000 0 0 {name=MBR l=1u w=166.4u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=34.74p ad=31.62p ps=193.9u pd=172.5u}
C {devices/lab_pin.sym} 7020 1970 0 1 {name=l213 lab=nbr}
C {devices/lab_pin.sym} 6980 2000 0 0 {name=l214 lab=nbias}
C {devices/lab_pin.sym} 7020 2030 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 7020 2000 0 1 {name=l216 lab=vss}
T {0.4 of the tail and the two bleeds, as the loads carry} 7080 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7700 2000 0 0 {name=CBR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 7700 1970 0 0 {name=l217 lab=vbrep}
C {devices/lab_pin.sym} 7700 2030 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 2000 0 0 {name=MBC l=1u w=6.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.176p ad=1.216p ps=14.16u pd=7.16u}
C {devices/lab_pin.sym} 8420 1970 0 1 {name=l219 lab=vbrep}
C {devices/lab_pin.sym} 8380 2000 0 0 {name=l220 lab=vrg}
C {devices/lab_pin.sym} 8420 2030 0 1 {name=l221 lab=nbr}
C {devices/lab_pin.sym} 8420 2000 0 1 {name=l222 lab=vss}
T {cascode puts MBR at the tail's Vds, so both see the same channel-length modulation} 8480 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9100 2000 0 0 {name=MPR l=2u w=12.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.25p ad=2.375p ps=26.36u pd=13.26u}
C {devices/lab_pin.sym} 9120 2030 0 1 {name=l223 lab=vrg}
C {devices/lab_pin.sym} 9080 2000 0 0 {name=l224 lab=pb}
C {devices/lab_pin.sym} 9120 1970 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 9120 2000 0 1 {name=l226 lab=vdd}
T {12.5 uA like I0, matches MBC, gate a Vgs above V0} 9180 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 2000 0 0 {name=MRG l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 9820 1970 0 1 {name=l227 lab=vrg}
C {devices/lab_pin.sym} 9780 2000 0 0 {name=l228 lab=vrg}
C {devices/lab_pin.sym} 9820 2030 0 1 {name=l229 lab=nr0}
C {devices/lab_pin.sym} 9820 2000 0 1 {name=l230 lab=vss}
C {sg13g2_pr/rppd.sym} 10500 2000 0 0 {name=R0A w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 10500 1970 0 0 {name=l231 lab=nr0}
C {devices/lab_pin.sym} 10500 2030 0 0 {name=l232 lab=r0a}
T {copy of R_B, drops V0 like the tail's Vds} 10580 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 11200 2000 0 0 {name=R0B w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 11200 1970 0 0 {name=l233 lab=r0a}
C {devices/lab_pin.sym} 11200 2030 0 0 {name=l234 lab=r0b}
C {sg13g2_pr/rppd.sym} 11900 2000 0 0 {name=R0C w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 11900 1970 0 0 {name=l235 lab=r0b}
C {devices/lab_pin.sym} 11900 2030 0 0 {name=l236 lab=vss}
T {dynamic switched-capacitor CMFB} 0 2280 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C1A model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l237 lab=outp}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l238 lab=cmfb}
T {C1 sense, 100 fF each} 80 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2400 0 0 {name=C1B model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2370 0 0 {name=l239 lab=outn}
C {devices/lab_pin.sym} 700 2430 0 0 {name=l240 lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 1400 2400 0 0 {name=C2A model=cap_cmim w=14.2u l=14.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l241 lab=x2a}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l242 lab=y2a}
T {C2 = 3 C1, since 0.8 pF of load gates on cmfb slows the charge sharing} 1480 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=C2B model=cap_cmim w=14.2u l=14.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l243 lab=x2b}
C {devices/lab_pin.sym} 2100 2430 0 0 {name=l244 lab=y2b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2400 0 0 {name=MCX1 l=2.2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2820 2430 0 1 {name=l245 lab=x2a}
C {devices/lab_pin.sym} 2780 2400 0 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 2820 2370 0 1 {name=l247 lab=x2a}
C {devices/lab_pin.sym} 2820 2400 0 1 {name=l248 lab=vdd}
T {20 fF a plate to vss, its channel held on by the plate's 2 to 3 V: with ref and smp both open C2 floats, and the switch edges kicked its plates 0.5 V above vdd} 2880 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 2400 0 0 {name=MCX2 l=2.2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 3520 2430 0 1 {name=l249 lab=y2a}
C {devices/lab_pin.sym} 3480 2400 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 3520 2370 0 1 {name=l251 lab=y2a}
C {devices/lab_pin.sym} 3520 2400 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 2400 0 0 {name=MCX3 l=2.2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 4220 2430 0 1 {name=l253 lab=x2b}
C {devices/lab_pin.sym} 4180 2400 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 4220 2370 0 1 {name=l255 lab=x2b}
C {devices/lab_pin.sym} 4220 2400 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 2400 0 0 {name=MCX4 l=2.2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 4920 2430 0 1 {name=l257 lab=y2b}
C {devices/lab_pin.sym} 4880 2400 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 4920 2370 0 1 {name=l259 lab=y2b}
C {devices/lab_pin.sym} 4920 2400 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 2400 0 0 {name=MPRA l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 5620 2430 0 1 {name=l261 lab=outp}
C {devices/lab_pin.sym} 5580 2400 0 0 {name=l262 lab=ref_b}
C {devices/lab_pin.sym} 5620 2370 0 1 {name=l263 lab=x2a}
C {devices/lab_pin.sym} 5620 2400 0 1 {name=l264 lab=vdd}
T {refresh closes C2 across C1 in reset, pmos alone since an nmos is off at this level} 5680 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 2400 0 0 {name=MPRB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 6320 2430 0 1 {name=l265 lab=cmfb}
C {devices/lab_pin.sym} 6280 2400 0 0 {name=l266 lab=ref_b}
C {devices/lab_pin.sym} 6320 2370 0 1 {name=l267 lab=y2a}
C {devices/lab_pin.sym} 6320 2400 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 2400 0 0 {name=MPRC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 7020 2430 0 1 {name=l269 lab=outn}
C {devices/lab_pin.sym} 6980 2400 0 0 {name=l270 lab=ref_b}
C {devices/lab_pin.sym} 7020 2370 0 1 {name=l271 lab=x2b}
C {devices/lab_pin.sym} 7020 2400 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 2400 0 0 {name=MPRD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 7720 2430 0 1 {name=l273 lab=cmfb}
C {devices/lab_pin.sym} 7680 2400 0 0 {name=l274 lab=ref_b}
C {devices/lab_pin.sym} 7720 2370 0 1 {name=l275 lab=y2b}
C {devices/lab_pin.sym} 7720 2400 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 2400 0 0 {name=MPSA l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 8420 2430 0 1 {name=l277 lab=vset}
C {devices/lab_pin.sym} 8380 2400 0 0 {name=l278 lab=smp_b}
C {devices/lab_pin.sym} 8420 2370 0 1 {name=l279 lab=x2a}
C {devices/lab_pin.sym} 8420 2400 0 1 {name=l280 lab=vdd}
T {sample charges C2 to vset - vbrep} 8480 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9100 2400 0 0 {name=MPSB l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 9120 2430 0 1 {name=l281 lab=vbrep}
C {devices/lab_pin.sym} 9080 2400 0 0 {name=l282 lab=smp_b}
C {devices/lab_pin.sym} 9120 2370 0 1 {name=l283 lab=y2a}
C {devices/lab_pin.sym} 9120 2400 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 9800 2400 0 0 {name=MPSC l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 9820 2430 0 1 {name=l285 lab=vset}
C {devices/lab_pin.sym} 9780 2400 0 0 {name=l286 lab=smp_b}
C {devices/lab_pin.sym} 9820 2370 0 1 {name=l287 lab=x2b}
C {devices/lab_pin.sym} 9820 2400 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 10500 2400 0 0 {name=MPSD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 10520 2430 0 1 {name=l289 lab=vbrep}
C {devices/lab_pin.sym} 10480 2400 0 0 {name=l290 lab=smp_b}
C {devices/lab_pin.sym} 10520 2370 0 1 {name=l291 lab=y2b}
C {devices/lab_pin.sym} 10520 2400 0 1 {name=l292 lab=vdd}
T {switch dummies, half size on the complementary phase, so each switch's channel charge is taken back} 0 2680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MDR1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l293 lab=outp}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l294 lab=ref}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l295 lab=outp}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l296 lab=vdd}
T {one at every side of a switch that a stiff source does not drive} 80 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2800 0 0 {name=MDR2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 720 2830 0 1 {name=l297 lab=x2a}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l298 lab=ref}
C {devices/lab_pin.sym} 720 2770 0 1 {name=l299 lab=x2a}
C {devices/lab_pin.sym} 720 2800 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2800 0 0 {name=MDR3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l301 lab=y2a}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l302 lab=ref}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l303 lab=y2a}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2800 0 0 {name=MDR4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 2830 0 1 {name=l305 lab=outn}
C {devices/lab_pin.sym} 2080 2800 0 0 {name=l306 lab=ref}
C {devices/lab_pin.sym} 2120 2770 0 1 {name=l307 lab=outn}
C {devices/lab_pin.sym} 2120 2800 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2800 0 0 {name=MDR5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2820 2830 0 1 {name=l309 lab=x2b}
C {devices/lab_pin.sym} 2780 2800 0 0 {name=l310 lab=ref}
C {devices/lab_pin.sym} 2820 2770 0 1 {name=l311 lab=x2b}
C {devices/lab_pin.sym} 2820 2800 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 2800 0 0 {name=MDR6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 3520 2830 0 1 {name=l313 lab=y2b}
C {devices/lab_pin.sym} 3480 2800 0 0 {name=l314 lab=ref}
C {devices/lab_pin.sym} 3520 2770 0 1 {name=l315 lab=y2b}
C {devices/lab_pin.sym} 3520 2800 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 2800 0 0 {name=MDR7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4220 2830 0 1 {name=l317 lab=cmfb}
C {devices/lab_pin.sym} 4180 2800 0 0 {name=l318 lab=ref}
C {devices/lab_pin.sym} 4220 2770 0 1 {name=l319 lab=cmfb}
C {devices/lab_pin.sym} 4220 2800 0 1 {name=l320 lab=vdd}
T {two switches meet at cmfb} 4280 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 2800 0 0 {name=MDS1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4920 2830 0 1 {name=l321 lab=x2a}
C {devices/lab_pin.sym} 4880 2800 0 0 {name=l322 lab=smp}
C {devices/lab_pin.sym} 4920 2770 0 1 {name=l323 lab=x2a}
C {devices/lab_pin.sym} 4920 2800 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 2800 0 0 {name=MDS2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 5620 2830 0 1 {name=l325 lab=y2a}
C {devices/lab_pin.sym} 5580 2800 0 0 {name=l326 lab=smp}
C {devices/lab_pin.sym} 5620 2770 0 1 {name=l327 lab=y2a}
C {devices/lab_pin.sym} 5620 2800 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 2800 0 0 {name=MDS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 6320 2830 0 1 {name=l329 lab=x2b}
C {devices/lab_pin.sym} 6280 2800 0 0 {name=l330 lab=smp}
C {devices/lab_pin.sym} 6320 2770 0 1 {name=l331 lab=x2b}
C {devices/lab_pin.sym} 6320 2800 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 2800 0 0 {name=MDS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 7020 2830 0 1 {name=l333 lab=y2b}
C {devices/lab_pin.sym} 6980 2800 0 0 {name=l334 lab=smp}
C {devices/lab_pin.sym} 7020 2770 0 1 {name=l335 lab=y2b}
C {devices/lab_pin.sym} 7020 2800 0 1 {name=l336 lab=vdd}
