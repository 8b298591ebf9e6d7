v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -760 -580 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -760 40 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -760 -60 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -760 -200 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 760 -200 0 1 {name=p5 lab=inn}
N -760 -580 640 -580 {lab=vdd}
N -760 40 20 40 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -460 0 1 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -460 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -330 0 1 {name=M3 l=0.6u w=2.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.884p ad=0.884p ps=5.88u pd=5.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -330 0 0 {name=M4 l=0.6u w=2.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.884p ad=0.884p ps=5.88u pd=5.88u}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 -200 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -200 0 1 {name=M2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -60 0 0 {name=MT l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -460 0 0 {name=MR1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -460 0 1 {name=MR3 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -460 0 1 {name=MR2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -460 0 0 {name=MR4 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -240 -490 -240 -580 {lab=vdd}
N -240 -460 -240 -490 {lab=vdd}
N 240 -490 240 -580 {lab=vdd}
N 240 -460 240 -490 {lab=vdd}
N -440 -490 -440 -580 {lab=vdd}
N -440 -460 -440 -490 {lab=vdd}
N 440 -490 440 -580 {lab=vdd}
N 440 -460 440 -490 {lab=vdd}
N -620 -490 -620 -580 {lab=vdd}
N -620 -460 -620 -490 {lab=vdd}
N 620 -490 620 -580 {lab=vdd}
N 620 -460 620 -490 {lab=vdd}
N 0 -30 0 40 {lab=vss}
N 0 -60 0 -30 {lab=vss}
N -240 -330 -320 -330 {lab=vss}
C {devices/lab_pin.sym} -320 -330 0 0 {name=l6 lab=vss}
N 240 -330 320 -330 {lab=vss}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l7 lab=vss}
N -240 -200 -160 -200 {lab=vss}
C {devices/lab_pin.sym} -160 -200 0 1 {name=l8 lab=vss}
N 240 -200 160 -200 {lab=vss}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l9 lab=vss}
N -240 -430 -240 -360 {lab=dp}
N 240 -430 240 -360 {lab=dn}
N -200 -460 -200 -330 {lab=dn}
N 200 -460 200 -330 {lab=dp}
N -440 -410 -240 -410 {lab=dp}
N -240 -410 200 -410 {lab=dp}
N 440 -380 240 -380 {lab=dn}
N 240 -380 -200 -380 {lab=dn}
N -440 -430 -440 -410 {lab=dp}
N 440 -430 440 -380 {lab=dn}
N -240 -300 -240 -230 {lab=xp}
N 240 -300 240 -230 {lab=xn}
N -620 -430 -620 -265 {lab=xp}
N -620 -265 -240 -265 {lab=xp}
N 620 -430 620 -265 {lab=xn}
N 620 -265 240 -265 {lab=xn}
N -240 -170 -240 -130 {lab=tail}
N -240 -130 240 -130 {lab=tail}
N 240 -130 240 -170 {lab=tail}
N 0 -130 0 -90 {lab=tail}
C {devices/lab_pin.sym} -620 -265 0 0 {name=l10 lab=xp}
C {devices/lab_pin.sym} 620 -265 0 1 {name=l11 lab=xn}
C {devices/lab_pin.sym} -240 -130 0 0 {name=l12 lab=tail}
C {sg13g2_pr/cap_cmim.sym} 340 -60 0 0 {name=CT model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 240 -130 340 -130 {lab=tail}
N 340 -130 340 -90 {lab=tail}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l13 lab=vss}
N -580 -460 -480 -460 {lab=pre}
N 480 -460 580 -460 {lab=pre}
N -530 -460 -530 -520 {lab=pre}
N 530 -460 530 -520 {lab=pre}
C {devices/lab_pin.sym} -530 -520 0 0 {name=l14 lab=pre}
C {devices/lab_pin.sym} 530 -520 0 1 {name=l15 lab=pre}
C {devices/opin.sym} -540 -410 0 1 {name=p16 lab=dp}
N -440 -410 -540 -410 {lab=dp}
C {devices/opin.sym} 540 -380 0 0 {name=p17 lab=dn}
N 440 -380 540 -380 {lab=dn}
N -760 -200 -280 -200 {lab=inp}
N 760 -200 280 -200 {lab=inn}
N -760 -60 -40 -60 {lab=clk}
C {sg13g2_pr/rppd.sym} -620 -130 0 0 {name=RP w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1 value=5.3k}
N -620 -100 -620 -60 {lab=clk}
N -620 -160 -620 -180 {lab=pre}
C {devices/lab_pin.sym} -620 -180 0 0 {name=l18 lab=pre}
T {M5, M6 4u/0.5u: L 0.5 um rated for 3.6 V; wide, so the winner
stays held while the loser precharges (that recovery lifted
the winner above vdd through the cross-coupled nmos)} 60 -690 0 0 0.25 0.25 {}
T {MR1-MR4 0.3u/0.5u: dp, dn, xp, xn high in reset, the inner
pair keeps the kickback symmetric; minimum width, so lat
couples little charge into the precharged nodes} -740 -690 0 0 0.25 0.25 {}
T {M3, M4 2.6u/0.6u:
L 0.6 um rated for 3.6 V,
W/L as at 0.45 um} 360 -360 0 0 0.25 0.25 {}
T {M1, M2 1u/0.6u: input pair, L 0.6 um rated, 1.3 times
the area for a smaller latch offset; no wider, since
its channel charge is the kickback onto the preamp} 330 -185 0 0 0.25 0.25 {}
T {MT 4u/0.6u: fires the latch, W/L 6.7 for a fast
first discharge; no wider, since its channel
charge pulls the tail below vss at turn-off} 60 -100 0 0 0.25 0.25 {}
T {CT 4u x 4u (24 fF): MT's channel charge at turn-off
pushed the tail 0.45 V below vss in the powerup
bench's overload; 0.25 V with CT} 430 -90 0 0 0.2 0.2 {}
T {RP 0.5u x 10u (5.3 kOhm): lat reaches the precharge gates
slowed, so their turn-off no longer lifts dp and dn above vdd;
the tail still switches on lat's own edge} -740 -10 0 0 0.25 0.25 {}
T {wire loads} 360 60 0 0 0.3 0.3 {}
C {devices/capa.sym} 380 150 0 0 {name=cw_dp m=1 value=1.5f}
C {devices/lab_pin.sym} 380 120 0 0 {name=l19 lab=dp}
C {devices/lab_pin.sym} 380 180 0 0 {name=l20 lab=vss}
C {devices/capa.sym} 460 150 0 0 {name=cw_dn m=1 value=1.5f}
C {devices/lab_pin.sym} 460 120 0 0 {name=l21 lab=dn}
C {devices/lab_pin.sym} 460 180 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 540 150 0 0 {name=cw_xp m=1 value=1f}
C {devices/lab_pin.sym} 540 120 0 0 {name=l23 lab=xp}
C {devices/lab_pin.sym} 540 180 0 0 {name=l24 lab=vss}
C {devices/capa.sym} 620 150 0 0 {name=cw_xn m=1 value=1f}
C {devices/lab_pin.sym} 620 120 0 0 {name=l25 lab=xn}
C {devices/lab_pin.sym} 620 180 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 700 150 0 0 {name=cw_tail m=1 value=1f}
C {devices/lab_pin.sym} 700 120 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 700 180 0 0 {name=l28 lab=vss}
C {devices/capa.sym} 780 150 0 0 {name=cw_pre m=1 value=1f}
C {devices/lab_pin.sym} 780 120 0 0 {name=l29 lab=pre}
C {devices/lab_pin.sym} 780 180 0 0 {name=l30 lab=vss}
