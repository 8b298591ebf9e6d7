v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -740 0 0 {name=p3 lab=dp}
C {devices/ipin.sym} -400 -710 0 0 {name=p4 lab=dn}
C {devices/opin.sym} -400 -680 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -650 0 0 {name=p6 lab=outn}
T {typed out by xschem/typeout.py from xschem/src/srlatch.txt} -400 -900 0 0 0.3 0.3 {}
T {input buffers} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=dpb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=dp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {the strongarm sees one inverter a side whatever the latch holds} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MND1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=dpb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=dp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPD2 l=0.4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 lab=dpd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=dpb}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MND2 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l13 lab=dpd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=dpb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPD3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l17 lab=dnb}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l18 lab=dn}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=MND3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l21 lab=dnb}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l22 lab=dn}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MPD4 l=0.4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l25 lab=dnd}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l26 lab=dnb}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 0 0 0 {name=MND4 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l29 lab=dnd}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l30 lab=dnb}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l32 lab=vss}
T {set side nand} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPS1 l=0.4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 lab=q}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=dpd}
C {devices/lab_pin.sym} 20 370 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {dp low sets q, so outp goes high} 80 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=MPS2 l=0.4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 720 430 0 1 {name=l37 lab=q}
C {devices/lab_pin.sym} 680 400 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 720 370 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 720 400 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MNS1 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l41 lab=q}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l42 lab=dpd}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l43 lab=ns}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l44 lab=vss}
T {series pair at twice the inverter width} 1480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MNS2 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l45 lab=ns}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l48 lab=vss}
T {reset side nand} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPR1 l=0.4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 20 830 0 1 {name=l49 lab=qb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l50 lab=dnd}
C {devices/lab_pin.sym} 20 770 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=MPR2 l=0.4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 720 830 0 1 {name=l53 lab=qb}
C {devices/lab_pin.sym} 680 800 0 0 {name=l54 lab=q}
C {devices/lab_pin.sym} 720 770 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 720 800 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MNR1 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l57 lab=qb}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l58 lab=dnd}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l59 lab=nr}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MNR2 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l61 lab=nr}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l64 lab=vss}
T {output buffers} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPB1 l=0.4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l65 lab=qx}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=q}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
T {first stage loads q and qb equally} 80 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MNB1 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l69 lab=qx}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=MPB2 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l74 lab=qx}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l76 lab=vdd}
T {drives 50 fF in well under 0.5 ns} 1480 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MNB2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l78 lab=qx}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=MPB3 l=0.4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.544p ad=0.544p ps=3.88u pd=3.88u}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l81 lab=qbx}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1200 0 0 {name=MNB3 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l85 lab=qbx}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3520 1200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 1200 0 0 {name=MPB4 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 4220 1230 0 1 {name=l89 lab=outn}
C {devices/lab_pin.sym} 4180 1200 0 0 {name=l90 lab=qbx}
C {devices/lab_pin.sym} 4220 1170 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 4220 1200 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1200 0 0 {name=MNB4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 4920 1170 0 1 {name=l93 lab=outn}
C {devices/lab_pin.sym} 4880 1200 0 0 {name=l94 lab=qbx}
C {devices/lab_pin.sym} 4920 1230 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 4920 1200 0 1 {name=l96 lab=vss}
T {wire loads} 0 1480 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1600 0 0 {name=cw_dpb m=1 value=1f}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l97 lab=dpb}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 700 1600 0 0 {name=cw_dnb m=1 value=1f}
C {devices/lab_pin.sym} 700 1570 0 0 {name=l99 lab=dnb}
C {devices/lab_pin.sym} 700 1630 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 1400 1600 0 0 {name=cw_dpd m=1 value=1f}
C {devices/lab_pin.sym} 1400 1570 0 0 {name=l101 lab=dpd}
C {devices/lab_pin.sym} 1400 1630 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 2100 1600 0 0 {name=cw_dnd m=1 value=1f}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=l103 lab=dnd}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 2800 1600 0 0 {name=cw_q m=1 value=1.5f}
C {devices/lab_pin.sym} 2800 1570 0 0 {name=l105 lab=q}
C {devices/lab_pin.sym} 2800 1630 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 3500 1600 0 0 {name=cw_qb m=1 value=1.5f}
C {devices/lab_pin.sym} 3500 1570 0 0 {name=l107 lab=qb}
C {devices/lab_pin.sym} 3500 1630 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 4200 1600 0 0 {name=cw_qx m=1 value=1f}
C {devices/lab_pin.sym} 4200 1570 0 0 {name=l109 lab=qx}
C {devices/lab_pin.sym} 4200 1630 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 4900 1600 0 0 {name=cw_qbx m=1 value=1f}
C {devices/lab_pin.sym} 4900 1570 0 0 {name=l111 lab=qbx}
C {devices/lab_pin.sym} 4900 1630 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 5600 1600 0 0 {name=cw_outp m=1 value=3f}
C {devices/lab_pin.sym} 5600 1570 0 0 {name=l113 lab=outp}
C {devices/lab_pin.sym} 5600 1630 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 6300 1600 0 0 {name=cw_outn m=1 value=3f}
C {devices/lab_pin.sym} 6300 1570 0 0 {name=l115 lab=outn}
C {devices/lab_pin.sym} 6300 1630 0 0 {name=l116 lab=vss}
