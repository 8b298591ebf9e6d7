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
C {devices/ipin.sym} -400 -680 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 -650 0 0 {name=p6 lab=dp}
C {devices/opin.sym} -400 -620 0 0 {name=p7 lab=dn}
T {typed out by xschem/typeout.py from xschem/src/strongarm.txt} -400 -900 0 0 0.3 0.3 {}
T {tail and input pair} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {fires the latch, 4 um for a fast first discharge} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=xp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {input pair, 1 um, its channel charge is the kickback onto the preamp} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l9 lab=xn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vss}
T {regenerative pair} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 370 0 1 {name=l13 lab=dp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=dn}
C {devices/lab_pin.sym} 20 430 0 1 {name=l15 lab=xp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 720 370 0 1 {name=l17 lab=dn}
C {devices/lab_pin.sym} 680 400 0 0 {name=l18 lab=dp}
C {devices/lab_pin.sym} 720 430 0 1 {name=l19 lab=xn}
C {devices/lab_pin.sym} 720 400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=M5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l21 lab=dp}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l22 lab=dn}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l24 lab=vdd}
T {pulls the losing side back to vdd} 1480 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l25 lab=dn}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l26 lab=dp}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l28 lab=vdd}
T {precharge} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MR1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 830 0 1 {name=l29 lab=dp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 20 770 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l32 lab=vdd}
T {dp, dn and the inner nodes high in reset} 80 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=MR2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 720 830 0 1 {name=l33 lab=dn}
C {devices/lab_pin.sym} 680 800 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 720 770 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 720 800 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=MR3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l37 lab=xp}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l40 lab=vdd}
T {inner precharge keeps the kickback symmetric} 1480 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=MR4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l41 lab=xn}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l44 lab=vdd}
T {wire loads} 0 1080 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1200 0 0 {name=cw_dp m=1 value=1.5f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l45 lab=dp}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l46 lab=vss}
C {devices/capa.sym} 700 1200 0 0 {name=cw_dn m=1 value=1.5f}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l47 lab=dn}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l48 lab=vss}
C {devices/capa.sym} 1400 1200 0 0 {name=cw_xp m=1 value=1f}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l49 lab=xp}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l50 lab=vss}
C {devices/capa.sym} 2100 1200 0 0 {name=cw_xn m=1 value=1f}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l51 lab=xn}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l52 lab=vss}
C {devices/capa.sym} 2800 1200 0 0 {name=cw_tail m=1 value=1f}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=l53 lab=tail}
C {devices/lab_pin.sym} 2800 1230 0 0 {name=l54 lab=vss}
