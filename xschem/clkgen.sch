v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -740 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -710 0 0 {name=p4 lab=lat}
C {devices/opin.sym} -400 -680 0 0 {name=p5 lab=eq}
C {devices/opin.sym} -400 -650 0 0 {name=p6 lab=eq_b}
C {devices/opin.sym} -400 -620 0 0 {name=p7 lab=ref}
C {devices/opin.sym} -400 -590 0 0 {name=p8 lab=ref_b}
C {devices/opin.sym} -400 -560 0 0 {name=p9 lab=smp}
C {devices/opin.sym} -400 -530 0 0 {name=p10 lab=smp_b}
T {typed out by xschem/typeout.py from xschem/src/clkgen.txt} -400 -900 0 0 0.3 0.3 {}
T {clock buffer} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {the only load on the 50 ohm clock source} 80 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MNI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPI1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l9 lab=ck}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l13 lab=ck}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPI2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l17 lab=ck1}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l18 lab=ck}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l20 lab=vdd}
T {two stages so eq opens after ref} 2880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=MNI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l21 lab=ck1}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MPI3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l25 lab=ckd}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l26 lab=ck1}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 0 0 0 {name=MNI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l29 lab=ckd}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l30 lab=ck1}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l32 lab=vss}
T {ref, low while ck is high or smp is closed} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPR1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 430 0 1 {name=l33 lab=rx}
C {devices/lab_pin.sym} -20 400 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 20 370 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
T {series pmos at twice width} 80 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 400 0 0 {name=MPR2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 720 430 0 1 {name=l37 lab=ref}
C {devices/lab_pin.sym} 680 400 0 0 {name=l38 lab=smpd}
C {devices/lab_pin.sym} 720 370 0 1 {name=l39 lab=rx}
C {devices/lab_pin.sym} 720 400 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 400 0 0 {name=MNR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l41 lab=ref}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l42 lab=ck}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MNR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l45 lab=ref}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l46 lab=smpd}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=MPR3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l49 lab=ref_b}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l50 lab=ref}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 400 0 0 {name=MNR3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l53 lab=ref_b}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l54 lab=ref}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 3520 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 400 0 0 {name=MPR4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4220 430 0 1 {name=l57 lab=refd}
C {devices/lab_pin.sym} 4180 400 0 0 {name=l58 lab=ref_b}
C {devices/lab_pin.sym} 4220 370 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 4220 400 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 400 0 0 {name=MNR4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4920 370 0 1 {name=l61 lab=refd}
C {devices/lab_pin.sym} 4880 400 0 0 {name=l62 lab=ref_b}
C {devices/lab_pin.sym} 4920 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 4920 400 0 1 {name=l64 lab=vss}
T {smp, high only once eq and ref are open} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPS1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 830 0 1 {name=l65 lab=sx}
C {devices/lab_pin.sym} -20 800 0 0 {name=l66 lab=eq}
C {devices/lab_pin.sym} 20 770 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=MPS2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 720 830 0 1 {name=l69 lab=smp}
C {devices/lab_pin.sym} 680 800 0 0 {name=l70 lab=refd}
C {devices/lab_pin.sym} 720 770 0 1 {name=l71 lab=sx}
C {devices/lab_pin.sym} 720 800 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 800 0 0 {name=MNS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l73 lab=smp}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l74 lab=eq}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MNS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l77 lab=smp}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l78 lab=refd}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=MPS3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l81 lab=smp_b}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l82 lab=smp}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 800 0 0 {name=MNS3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3520 770 0 1 {name=l85 lab=smp_b}
C {devices/lab_pin.sym} 3480 800 0 0 {name=l86 lab=smp}
C {devices/lab_pin.sym} 3520 830 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3520 800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 800 0 0 {name=MPS4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4220 830 0 1 {name=l89 lab=smpd}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l90 lab=smp_b}
C {devices/lab_pin.sym} 4220 770 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 4220 800 0 1 {name=l92 lab=vdd}
T {ref waits for this copy, so smp is open first} 4280 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 800 0 0 {name=MNS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 4920 770 0 1 {name=l93 lab=smpd}
C {devices/lab_pin.sym} 4880 800 0 0 {name=l94 lab=smp_b}
C {devices/lab_pin.sym} 4920 830 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 4920 800 0 1 {name=l96 lab=vss}
T {eq, open while ck is high or lat is high} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPE1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l97 lab=ex}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=ckd}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1200 0 0 {name=MPE2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l101 lab=eq}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l102 lab=lat}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l103 lab=ex}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l104 lab=vdd}
T {lat must fall before eq closes} 780 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MNE1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l105 lab=eq}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l106 lab=ckd}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MNE2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l109 lab=eq}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l110 lab=lat}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=MPE3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l113 lab=eq_b}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l114 lab=eq}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1200 0 0 {name=MNE3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l117 lab=eq_b}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l118 lab=eq}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3520 1200 0 1 {name=l120 lab=vss}
T {lat, rises a set gap after eq opens} 0 1480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPD1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l121 lab=eqx}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l122 lab=eq}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l124 lab=vdd}
T {two-stage delay sets the 0.3 to 0.5 ns gap} 80 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1600 0 0 {name=MND1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l125 lab=eqx}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l126 lab=eq}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1600 0 0 {name=MPD2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l129 lab=eqd}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l130 lab=eqx}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=MND2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l133 lab=eqd}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l134 lab=eqx}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1600 0 0 {name=MPL1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=l137 lab=lx}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l138 lab=eqd}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1600 0 0 {name=MPL2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 3520 1630 0 1 {name=l141 lab=latn}
C {devices/lab_pin.sym} 3480 1600 0 0 {name=l142 lab=ckb}
C {devices/lab_pin.sym} 3520 1570 0 1 {name=l143 lab=lx}
C {devices/lab_pin.sym} 3520 1600 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 1600 0 0 {name=MNL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4220 1570 0 1 {name=l145 lab=latn}
C {devices/lab_pin.sym} 4180 1600 0 0 {name=l146 lab=eqd}
C {devices/lab_pin.sym} 4220 1630 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 4220 1600 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1600 0 0 {name=MNL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 4920 1570 0 1 {name=l149 lab=latn}
C {devices/lab_pin.sym} 4880 1600 0 0 {name=l150 lab=ckb}
C {devices/lab_pin.sym} 4920 1630 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 4920 1600 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 1600 0 0 {name=MPL3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 5620 1630 0 1 {name=l153 lab=latx}
C {devices/lab_pin.sym} 5580 1600 0 0 {name=l154 lab=latn}
C {devices/lab_pin.sym} 5620 1570 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 5620 1600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 1600 0 0 {name=MNL3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 6320 1570 0 1 {name=l157 lab=latx}
C {devices/lab_pin.sym} 6280 1600 0 0 {name=l158 lab=latn}
C {devices/lab_pin.sym} 6320 1630 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 6320 1600 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 1600 0 0 {name=MPL4 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 7020 1630 0 1 {name=l161 lab=lat}
C {devices/lab_pin.sym} 6980 1600 0 0 {name=l162 lab=latx}
C {devices/lab_pin.sym} 7020 1570 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 7020 1600 0 1 {name=l164 lab=vdd}
T {drives the strongarm tail and precharge gates} 7080 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7700 1600 0 0 {name=MNL4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 7720 1570 0 1 {name=l165 lab=lat}
C {devices/lab_pin.sym} 7680 1600 0 0 {name=l166 lab=latx}
C {devices/lab_pin.sym} 7720 1630 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 7720 1600 0 1 {name=l168 lab=vss}
T {wire loads} 0 1880 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2000 0 0 {name=cw_ck m=1 value=2f}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l169 lab=ck}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l170 lab=vss}
C {devices/capa.sym} 700 2000 0 0 {name=cw_ckd m=1 value=1f}
C {devices/lab_pin.sym} 700 1970 0 0 {name=l171 lab=ckd}
C {devices/lab_pin.sym} 700 2030 0 0 {name=l172 lab=vss}
C {devices/capa.sym} 1400 2000 0 0 {name=cw_rx m=1 value=0.5f}
C {devices/lab_pin.sym} 1400 1970 0 0 {name=l173 lab=rx}
C {devices/lab_pin.sym} 1400 2030 0 0 {name=l174 lab=vss}
C {devices/capa.sym} 2100 2000 0 0 {name=cw_sx m=1 value=0.5f}
C {devices/lab_pin.sym} 2100 1970 0 0 {name=l175 lab=sx}
C {devices/lab_pin.sym} 2100 2030 0 0 {name=l176 lab=vss}
C {devices/capa.sym} 2800 2000 0 0 {name=cw_ex m=1 value=0.5f}
C {devices/lab_pin.sym} 2800 1970 0 0 {name=l177 lab=ex}
C {devices/lab_pin.sym} 2800 2030 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 3500 2000 0 0 {name=cw_lx m=1 value=0.5f}
C {devices/lab_pin.sym} 3500 1970 0 0 {name=l179 lab=lx}
C {devices/lab_pin.sym} 3500 2030 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 4200 2000 0 0 {name=cw_refd m=1 value=1f}
C {devices/lab_pin.sym} 4200 1970 0 0 {name=l181 lab=refd}
C {devices/lab_pin.sym} 4200 2030 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 4900 2000 0 0 {name=cw_smpd m=1 value=1f}
C {devices/lab_pin.sym} 4900 1970 0 0 {name=l183 lab=smpd}
C {devices/lab_pin.sym} 4900 2030 0 0 {name=l184 lab=vss}
C {devices/capa.sym} 5600 2000 0 0 {name=cw_eqd m=1 value=1f}
C {devices/lab_pin.sym} 5600 1970 0 0 {name=l185 lab=eqd}
C {devices/lab_pin.sym} 5600 2030 0 0 {name=l186 lab=vss}
C {devices/capa.sym} 6300 2000 0 0 {name=cw_latn m=1 value=1f}
C {devices/lab_pin.sym} 6300 1970 0 0 {name=l187 lab=latn}
C {devices/lab_pin.sym} 6300 2030 0 0 {name=l188 lab=vss}
C {devices/capa.sym} 7000 2000 0 0 {name=cw_latx m=1 value=1f}
C {devices/lab_pin.sym} 7000 1970 0 0 {name=l189 lab=latx}
C {devices/lab_pin.sym} 7000 2030 0 0 {name=l190 lab=vss}
