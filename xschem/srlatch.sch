v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1180 -710 -80 -710 {lab=vdd}
N -1180 -380 -80 -380 {lab=vss}
N 60 -710 380 -710 {lab=vdd}
N 60 -380 380 -380 {lab=vss}
C {devices/lab_pin.sym} -1180 -710 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -1180 -380 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 60 -710 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 60 -380 0 0 {name=l4 lab=vss}
C {devices/ipin.sym} -1180 -560 0 0 {name=p5 lab=dp}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -620 0 0 {name=MPD1 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -500 0 0 {name=MND1 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N -1020 -620 -1020 -500 {lab=}
N -980 -590 -980 -530 {lab=}
N -980 -620 -980 -650 {lab=vdd}
N -980 -650 -980 -710 {lab=vdd}
N -980 -500 -980 -470 {lab=vss}
N -980 -470 -980 -380 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 -620 0 0 {name=MPD2 l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} -780 -500 0 0 {name=MND2 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
N -800 -620 -800 -500 {lab=}
N -760 -590 -760 -530 {lab=}
N -760 -620 -760 -650 {lab=vdd}
N -760 -650 -760 -710 {lab=vdd}
N -760 -500 -760 -470 {lab=vss}
N -760 -470 -760 -380 {lab=vss}
N -1180 -560 -1020 -560 {lab=dp}
N -980 -560 -830 -560 {lab=dpb}
N -830 -560 -800 -560 {lab=dpb}
C {devices/lab_pin.sym} -830 -560 0 0 {name=l6 lab=dpb}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -640 0 0 {name=MPS1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -640 0 1 {name=MPS2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 -540 0 0 {name=MNS1 l=0.6u w=2.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.714p ad=0.714p ps=4.88u pd=4.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 -450 0 1 {name=MNS2 l=0.6u w=2.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.714p ad=0.714p ps=4.88u pd=4.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 -450 0 0 {name=MNS3 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N -420 -640 -420 -670 {lab=vdd}
N -420 -670 -420 -710 {lab=vdd}
N -180 -640 -180 -670 {lab=vdd}
N -180 -670 -180 -710 {lab=vdd}
N -420 -610 -420 -590 {lab=q}
N -420 -590 -300 -590 {lab=q}
N -300 -590 -180 -590 {lab=q}
N -180 -590 -180 -610 {lab=q}
N -300 -590 -300 -570 {lab=q}
N -300 -510 -300 -495 {lab=ns}
N -300 -495 -300 -480 {lab=ns}
N -300 -495 -520 -495 {lab=ns}
N -520 -495 -520 -480 {lab=ns}
N -300 -450 -300 -420 {lab=vss}
N -300 -420 -300 -380 {lab=vss}
N -520 -450 -520 -420 {lab=vss}
N -520 -420 -520 -380 {lab=vss}
N -300 -540 -200 -540 {lab=vss}
C {devices/lab_pin.sym} -200 -540 0 1 {name=l7 lab=vss}
N -460 -640 -460 -540 {lab=dpd}
N -460 -540 -340 -540 {lab=dpd}
N -760 -560 -460 -560 {lab=dpd}
N -140 -640 -100 -640 {lab=qb}
N -100 -640 -100 -450 {lab=qb}
N -100 -450 -260 -450 {lab=qb}
N -560 -450 -600 -450 {lab=dpb}
C {devices/lab_pin.sym} -600 -450 0 0 {name=l8 lab=dpb}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -620 0 0 {name=MPB1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -500 0 0 {name=MNB1 l=0.6u w=1.05u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.357p ad=0.357p ps=2.78u pd=2.78u}
N 100 -620 100 -500 {lab=}
N 140 -590 140 -530 {lab=}
N 140 -620 140 -650 {lab=vdd}
N 140 -650 140 -710 {lab=vdd}
N 140 -500 140 -470 {lab=vss}
N 140 -470 140 -380 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -620 0 0 {name=MPB2 l=0.5u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.55p ad=2.55p ps=15.68u pd=15.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -500 0 0 {name=MNB2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 300 -620 300 -500 {lab=}
N 340 -590 340 -530 {lab=}
N 340 -620 340 -650 {lab=vdd}
N 340 -650 340 -710 {lab=vdd}
N 340 -500 340 -470 {lab=vss}
N 340 -470 340 -380 {lab=vss}
N -180 -590 100 -590 {lab=q}
N 140 -560 260 -560 {lab=qx}
N 260 -560 300 -560 {lab=qx}
C {devices/lab_pin.sym} 260 -560 0 0 {name=l9 lab=qx}
C {devices/lab_pin.sym} -460 -540 0 0 {name=l10 lab=dpd}
C {devices/lab_pin.sym} -520 -495 0 0 {name=l11 lab=ns}
N 340 -560 460 -560 {lab=outp}
C {devices/opin.sym} 460 -560 0 0 {name=p12 lab=outp}
N -1180 -190 -80 -190 {lab=vdd}
N -1180 140 -80 140 {lab=vss}
N 60 -190 380 -190 {lab=vdd}
N 60 140 380 140 {lab=vss}
C {devices/lab_pin.sym} -1180 -190 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -1180 140 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 60 -190 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 60 140 0 0 {name=l16 lab=vss}
C {devices/ipin.sym} -1180 -40 0 0 {name=p17 lab=dn}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -100 0 0 {name=MPD3 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 20 0 0 {name=MND3 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N -1020 -100 -1020 20 {lab=}
N -980 -70 -980 -10 {lab=}
N -980 -100 -980 -130 {lab=vdd}
N -980 -130 -980 -190 {lab=vdd}
N -980 20 -980 50 {lab=vss}
N -980 50 -980 140 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 -100 0 0 {name=MPD4 l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} -780 20 0 0 {name=MND4 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
N -800 -100 -800 20 {lab=}
N -760 -70 -760 -10 {lab=}
N -760 -100 -760 -130 {lab=vdd}
N -760 -130 -760 -190 {lab=vdd}
N -760 20 -760 50 {lab=vss}
N -760 50 -760 140 {lab=vss}
N -1180 -40 -1020 -40 {lab=dn}
N -980 -40 -830 -40 {lab=dnb}
N -830 -40 -800 -40 {lab=dnb}
C {devices/lab_pin.sym} -830 -40 0 0 {name=l18 lab=dnb}
C {sg13g2_pr/sg13_hv_pmos.sym} -440 -120 0 0 {name=MPR1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -120 0 1 {name=MPR2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 -20 0 0 {name=MNR1 l=0.6u w=2.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.714p ad=0.714p ps=4.88u pd=4.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 70 0 1 {name=MNR2 l=0.6u w=2.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.714p ad=0.714p ps=4.88u pd=4.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} -540 70 0 0 {name=MNR3 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N -420 -120 -420 -150 {lab=vdd}
N -420 -150 -420 -190 {lab=vdd}
N -180 -120 -180 -150 {lab=vdd}
N -180 -150 -180 -190 {lab=vdd}
N -420 -90 -420 -70 {lab=qb}
N -420 -70 -300 -70 {lab=qb}
N -300 -70 -180 -70 {lab=qb}
N -180 -70 -180 -90 {lab=qb}
N -300 -70 -300 -50 {lab=qb}
N -300 10 -300 25 {lab=nr}
N -300 25 -300 40 {lab=nr}
N -300 25 -520 25 {lab=nr}
N -520 25 -520 40 {lab=nr}
N -300 70 -300 100 {lab=vss}
N -300 100 -300 140 {lab=vss}
N -520 70 -520 100 {lab=vss}
N -520 100 -520 140 {lab=vss}
N -300 -20 -200 -20 {lab=vss}
C {devices/lab_pin.sym} -200 -20 0 1 {name=l19 lab=vss}
N -460 -120 -460 -20 {lab=dnd}
N -460 -20 -340 -20 {lab=dnd}
N -760 -40 -460 -40 {lab=dnd}
N -140 -120 -100 -120 {lab=q}
N -100 -120 -100 70 {lab=q}
N -100 70 -260 70 {lab=q}
N -560 70 -600 70 {lab=dnb}
C {devices/lab_pin.sym} -600 70 0 0 {name=l20 lab=dnb}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -100 0 0 {name=MPB3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 20 0 0 {name=MNB3 l=0.6u w=1.05u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.357p ad=0.357p ps=2.78u pd=2.78u}
N 100 -100 100 20 {lab=}
N 140 -70 140 -10 {lab=}
N 140 -100 140 -130 {lab=vdd}
N 140 -130 140 -190 {lab=vdd}
N 140 20 140 50 {lab=vss}
N 140 50 140 140 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -100 0 0 {name=MPB4 l=0.5u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.55p ad=2.55p ps=15.68u pd=15.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 20 0 0 {name=MNB4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N 300 -100 300 20 {lab=}
N 340 -70 340 -10 {lab=}
N 340 -100 340 -130 {lab=vdd}
N 340 -130 340 -190 {lab=vdd}
N 340 20 340 50 {lab=vss}
N 340 50 340 140 {lab=vss}
N -180 -70 100 -70 {lab=qb}
N 140 -40 260 -40 {lab=qbx}
N 260 -40 300 -40 {lab=qbx}
C {devices/lab_pin.sym} 260 -40 0 0 {name=l21 lab=qbx}
C {devices/lab_pin.sym} -460 -20 0 0 {name=l22 lab=dnd}
C {devices/lab_pin.sym} -520 25 0 0 {name=l23 lab=nr}
N 340 -40 460 -40 {lab=outn}
C {devices/opin.sym} 460 -40 0 0 {name=p24 lab=outn}
N -30 -590 -30 0 {lab=q}
N -30 0 -100 0 {lab=q}
N 10 -70 10 -520 {lab=qb}
N 10 -520 -100 -520 {lab=qb}
C {devices/lab_pin.sym} -30 0 0 1 {name=l25 lab=q}
C {devices/lab_pin.sym} 10 -520 0 1 {name=l26 lab=qb}
C {devices/iopin.sym} -1180 -900 0 1 {name=p27 lab=vdd}
C {devices/iopin.sym} -1180 -860 0 1 {name=p28 lab=vss}
N -1180 -900 -1140 -900 {lab=vdd}
N -1180 -860 -1140 -860 {lab=vss}
C {devices/lab_pin.sym} -1140 -900 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -1140 -860 0 1 {name=l30 lab=vss}
T {MPD1-MND4: two inverters buffer dp and dn, so the strongarm sees
one inverter a side whatever the latch holds (a nand input's
capacitance follows the other input); first 1.2u/0.6u, second
1.6u/0.8u. L 0.5 um pmos and 0.6 um nmos: rated gates for 3.6 V} -1140 -800 0 0 0.25 0.25 {}
T {MPS, MNS and MPR, MNR: dp low sets q, so outp goes high.
Series nmos 2.1u/0.6u at twice the inverter width, pmos 2u/0.5u} -380 -800 0 0 0.25 0.25 {}
T {MPB1, MNB1 2u/1.05u: first stage loads q and qb equally
MPB2, MNB2 7.5u/4u: drives 50 fF in well under 0.5 ns} 140 -800 0 0 0.25 0.25 {}
T {MNS3, MNR3 0.6u/0.6u: hold the stack node (ns, nr) at vss while the
upper nmos is off; left floating it was pumped 0.35 V below vss
when q or qb fell, and stayed there while the latch held} -900 -300 0 0 0.25 0.25 {}
T {wire loads} -1140 240 0 0 0.3 0.3 {}
C {devices/capa.sym} -1120 330 0 0 {name=cw_dpb m=1 value=1f}
C {devices/lab_pin.sym} -1120 300 0 0 {name=l31 lab=dpb}
C {devices/lab_pin.sym} -1120 360 0 0 {name=l32 lab=vss}
C {devices/capa.sym} -1030 330 0 0 {name=cw_dnb m=1 value=1f}
C {devices/lab_pin.sym} -1030 300 0 0 {name=l33 lab=dnb}
C {devices/lab_pin.sym} -1030 360 0 0 {name=l34 lab=vss}
C {devices/capa.sym} -940 330 0 0 {name=cw_dpd m=1 value=1f}
C {devices/lab_pin.sym} -940 300 0 0 {name=l35 lab=dpd}
C {devices/lab_pin.sym} -940 360 0 0 {name=l36 lab=vss}
C {devices/capa.sym} -850 330 0 0 {name=cw_dnd m=1 value=1f}
C {devices/lab_pin.sym} -850 300 0 0 {name=l37 lab=dnd}
C {devices/lab_pin.sym} -850 360 0 0 {name=l38 lab=vss}
C {devices/capa.sym} -760 330 0 0 {name=cw_q m=1 value=1.5f}
C {devices/lab_pin.sym} -760 300 0 0 {name=l39 lab=q}
C {devices/lab_pin.sym} -760 360 0 0 {name=l40 lab=vss}
C {devices/capa.sym} -670 330 0 0 {name=cw_qb m=1 value=1.5f}
C {devices/lab_pin.sym} -670 300 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} -670 360 0 0 {name=l42 lab=vss}
C {devices/capa.sym} -580 330 0 0 {name=cw_qx m=1 value=1f}
C {devices/lab_pin.sym} -580 300 0 0 {name=l43 lab=qx}
C {devices/lab_pin.sym} -580 360 0 0 {name=l44 lab=vss}
C {devices/capa.sym} -490 330 0 0 {name=cw_qbx m=1 value=1f}
C {devices/lab_pin.sym} -490 300 0 0 {name=l45 lab=qbx}
C {devices/lab_pin.sym} -490 360 0 0 {name=l46 lab=vss}
C {devices/capa.sym} -400 330 0 0 {name=cw_outp m=1 value=3f}
C {devices/lab_pin.sym} -400 300 0 0 {name=l47 lab=outp}
C {devices/lab_pin.sym} -400 360 0 0 {name=l48 lab=vss}
C {devices/capa.sym} -310 330 0 0 {name=cw_outn m=1 value=3f}
C {devices/lab_pin.sym} -310 300 0 0 {name=l49 lab=outn}
C {devices/lab_pin.sym} -310 360 0 0 {name=l50 lab=vss}
