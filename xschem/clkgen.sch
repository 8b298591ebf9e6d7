v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -40 -160 0 {lab=vdd}
N -160 0 -160 560 {lab=vdd}
N -160 560 -160 1120 {lab=vdd}
N -160 1120 -160 1680 {lab=vdd}
N 3200 400 3200 960 {lab=vss}
N 3200 960 3200 1520 {lab=vss}
N 3200 1520 3200 2080 {lab=vss}
N 3200 2080 3200 2220 {lab=vss}
N 120 0 120 110 {lab=vdd}
N 120 170 120 220 {lab=ckb}
N 120 220 120 270 {lab=ckb}
N 120 330 120 400 {lab=vss}
N 80 140 80 220 {lab=clk}
N 80 220 80 300 {lab=clk}
N 120 140 140 140 {lab=vdd}
N 140 0 140 140 {lab=vdd}
N 120 300 140 300 {lab=vss}
N 140 300 140 400 {lab=vss}
N -60 220 80 220 {lab=clk}
N 580 0 580 110 {lab=vdd}
N 580 170 580 220 {lab=ck}
N 580 220 580 270 {lab=ck}
N 580 330 580 400 {lab=vss}
N 540 140 540 220 {lab=ckb}
N 540 220 540 300 {lab=ckb}
N 580 140 600 140 {lab=vdd}
N 600 0 600 140 {lab=vdd}
N 580 300 600 300 {lab=vss}
N 600 300 600 400 {lab=vss}
N 120 220 440 220 {lab=ckb}
N 440 220 540 220 {lab=ckb}
N 440 220 440 360 {lab=ckb}
N 1180 0 1180 30 {lab=vdd}
N 1180 90 1180 110 {lab=rx}
N 1180 110 1180 130 {lab=rx}
N 1180 190 1180 220 {lab=ref}
N 1180 220 1180 270 {lab=ref}
N 1180 220 1580 220 {lab=ref}
N 1580 220 1580 270 {lab=ref}
N 1180 330 1180 400 {lab=vss}
N 1580 330 1580 400 {lab=vss}
N 1180 60 1200 60 {lab=vdd}
N 1200 0 1200 60 {lab=vdd}
N 1180 160 1200 160 {lab=vdd}
N 1200 60 1200 160 {lab=vdd}
N 1180 300 1200 300 {lab=vss}
N 1200 300 1200 400 {lab=vss}
N 1580 300 1600 300 {lab=vss}
N 1600 300 1600 400 {lab=vss}
N 1100 60 1140 60 {lab=ck}
N 1100 60 1100 220 {lab=ck}
N 1100 220 1100 300 {lab=ck}
N 1100 300 1140 300 {lab=ck}
N 1120 160 1140 160 {lab=smpd}
N 1120 160 1120 250 {lab=smpd}
N 1120 250 1520 250 {lab=smpd}
N 1520 250 1520 300 {lab=smpd}
N 1520 300 1540 300 {lab=smpd}
N 580 220 920 220 {lab=ck}
N 920 220 1000 220 {lab=ck}
N 1000 220 1100 220 {lab=ck}
N 920 220 920 360 {lab=ck}
N 1000 220 1000 230 {lab=ck}
N 1000 290 1000 400 {lab=vss}
N 1060 160 1120 160 {lab=smpd}
N 1240 400 1240 420 {lab=vss}
N 1240 480 1280 480 {lab=rx}
N 2220 0 2220 110 {lab=vdd}
N 2220 170 2220 220 {lab=ref_b}
N 2220 220 2220 270 {lab=ref_b}
N 2220 330 2220 400 {lab=vss}
N 2180 140 2180 220 {lab=ref}
N 2180 220 2180 300 {lab=ref}
N 2220 140 2240 140 {lab=vdd}
N 2240 0 2240 140 {lab=vdd}
N 2220 300 2240 300 {lab=vss}
N 2240 300 2240 400 {lab=vss}
N 1580 220 1960 220 {lab=ref}
N 1960 220 2180 220 {lab=ref}
N 1960 220 1960 280 {lab=ref}
N 2700 0 2700 110 {lab=vdd}
N 2700 170 2700 220 {lab=refd}
N 2700 220 2700 270 {lab=refd}
N 2700 330 2700 400 {lab=vss}
N 2660 140 2660 220 {lab=ref_b}
N 2660 220 2660 300 {lab=ref_b}
N 2700 140 2720 140 {lab=vdd}
N 2720 0 2720 140 {lab=vdd}
N 2700 300 2720 300 {lab=vss}
N 2720 300 2720 400 {lab=vss}
N 2220 220 2560 220 {lab=ref_b}
N 2560 220 2660 220 {lab=ref_b}
N 2560 220 2560 280 {lab=ref_b}
N 2700 220 3000 220 {lab=refd}
N 3000 220 3080 220 {lab=refd}
N 3000 220 3000 230 {lab=refd}
N 3000 290 3000 400 {lab=vss}
N 1180 560 1180 590 {lab=vdd}
N 1180 650 1180 670 {lab=sx}
N 1180 670 1180 690 {lab=sx}
N 1180 750 1180 780 {lab=smp}
N 1180 780 1180 830 {lab=smp}
N 1180 780 1580 780 {lab=smp}
N 1580 780 1580 830 {lab=smp}
N 1180 890 1180 960 {lab=vss}
N 1580 890 1580 960 {lab=vss}
N 1180 620 1200 620 {lab=vdd}
N 1200 560 1200 620 {lab=vdd}
N 1180 720 1200 720 {lab=vdd}
N 1200 620 1200 720 {lab=vdd}
N 1180 860 1200 860 {lab=vss}
N 1200 860 1200 960 {lab=vss}
N 1580 860 1600 860 {lab=vss}
N 1600 860 1600 960 {lab=vss}
N 1100 620 1140 620 {lab=eq}
N 1100 620 1100 860 {lab=eq}
N 1100 860 1140 860 {lab=eq}
N 1120 720 1140 720 {lab=refd}
N 1120 720 1120 810 {lab=refd}
N 1120 810 1520 810 {lab=refd}
N 1520 810 1520 860 {lab=refd}
N 1520 860 1540 860 {lab=refd}
N 1040 620 1100 620 {lab=eq}
N 1060 720 1120 720 {lab=refd}
N 1240 960 1240 980 {lab=vss}
N 1240 1040 1280 1040 {lab=sx}
N 2220 560 2220 670 {lab=vdd}
N 2220 730 2220 780 {lab=smp_b}
N 2220 780 2220 830 {lab=smp_b}
N 2220 890 2220 960 {lab=vss}
N 2180 700 2180 780 {lab=smp}
N 2180 780 2180 860 {lab=smp}
N 2220 700 2240 700 {lab=vdd}
N 2240 560 2240 700 {lab=vdd}
N 2220 860 2240 860 {lab=vss}
N 2240 860 2240 960 {lab=vss}
N 1580 780 1960 780 {lab=smp}
N 1960 780 2180 780 {lab=smp}
N 1960 780 1960 840 {lab=smp}
N 2700 560 2700 670 {lab=vdd}
N 2700 730 2700 780 {lab=smpd}
N 2700 780 2700 830 {lab=smpd}
N 2700 890 2700 960 {lab=vss}
N 2660 700 2660 780 {lab=smp_b}
N 2660 780 2660 860 {lab=smp_b}
N 2700 700 2720 700 {lab=vdd}
N 2720 560 2720 700 {lab=vdd}
N 2700 860 2720 860 {lab=vss}
N 2720 860 2720 960 {lab=vss}
N 2220 780 2560 780 {lab=smp_b}
N 2560 780 2660 780 {lab=smp_b}
N 2560 780 2560 840 {lab=smp_b}
N 2700 780 3000 780 {lab=smpd}
N 3000 780 3080 780 {lab=smpd}
N 3000 780 3000 790 {lab=smpd}
N 3000 850 3000 960 {lab=vss}
N 120 1120 120 1230 {lab=vdd}
N 120 1290 120 1340 {lab=ck1}
N 120 1340 120 1390 {lab=ck1}
N 120 1450 120 1520 {lab=vss}
N 80 1260 80 1340 {lab=ck}
N 80 1340 80 1420 {lab=ck}
N 120 1260 140 1260 {lab=vdd}
N 140 1120 140 1260 {lab=vdd}
N 120 1420 140 1420 {lab=vss}
N 140 1420 140 1520 {lab=vss}
N -60 1340 80 1340 {lab=ck}
N 580 1120 580 1230 {lab=vdd}
N 580 1290 580 1340 {lab=ckd}
N 580 1340 580 1390 {lab=ckd}
N 580 1450 580 1520 {lab=vss}
N 540 1260 540 1340 {lab=ck1}
N 540 1340 540 1420 {lab=ck1}
N 580 1260 600 1260 {lab=vdd}
N 600 1120 600 1260 {lab=vdd}
N 580 1420 600 1420 {lab=vss}
N 600 1420 600 1520 {lab=vss}
N 120 1340 440 1340 {lab=ck1}
N 440 1340 540 1340 {lab=ck1}
N 1180 1120 1180 1150 {lab=vdd}
N 1180 1210 1180 1230 {lab=ex}
N 1180 1230 1180 1250 {lab=ex}
N 1180 1310 1180 1340 {lab=eq}
N 1180 1340 1180 1390 {lab=eq}
N 1180 1340 1580 1340 {lab=eq}
N 1580 1340 1580 1390 {lab=eq}
N 1180 1450 1180 1520 {lab=vss}
N 1580 1450 1580 1520 {lab=vss}
N 1180 1180 1200 1180 {lab=vdd}
N 1200 1120 1200 1180 {lab=vdd}
N 1180 1280 1200 1280 {lab=vdd}
N 1200 1180 1200 1280 {lab=vdd}
N 1180 1420 1200 1420 {lab=vss}
N 1200 1420 1200 1520 {lab=vss}
N 1580 1420 1600 1420 {lab=vss}
N 1600 1420 1600 1520 {lab=vss}
N 1100 1180 1140 1180 {lab=ckd}
N 1100 1180 1100 1340 {lab=ckd}
N 1100 1340 1100 1420 {lab=ckd}
N 1100 1420 1140 1420 {lab=ckd}
N 1120 1280 1140 1280 {lab=lat}
N 1120 1280 1120 1370 {lab=lat}
N 1120 1370 1520 1370 {lab=lat}
N 1520 1370 1520 1420 {lab=lat}
N 1520 1420 1540 1420 {lab=lat}
N 580 1340 920 1340 {lab=ckd}
N 920 1340 1000 1340 {lab=ckd}
N 1000 1340 1100 1340 {lab=ckd}
N 1000 1340 1000 1350 {lab=ckd}
N 1000 1410 1000 1520 {lab=vss}
N 1060 1280 1120 1280 {lab=lat}
N 1240 1520 1240 1540 {lab=vss}
N 1240 1600 1280 1600 {lab=ex}
N 2220 1120 2220 1230 {lab=vdd}
N 2220 1290 2220 1340 {lab=eq_b}
N 2220 1340 2220 1390 {lab=eq_b}
N 2220 1450 2220 1520 {lab=vss}
N 2180 1260 2180 1340 {lab=eq}
N 2180 1340 2180 1420 {lab=eq}
N 2220 1260 2240 1260 {lab=vdd}
N 2240 1120 2240 1260 {lab=vdd}
N 2220 1420 2240 1420 {lab=vss}
N 2240 1420 2240 1520 {lab=vss}
N 1580 1340 1960 1340 {lab=eq}
N 1960 1340 2180 1340 {lab=eq}
N 1960 1340 1960 1400 {lab=eq}
N 2220 1340 2400 1340 {lab=eq_b}
N 120 1680 120 1790 {lab=vdd}
N 120 1850 120 1900 {lab=eqx}
N 120 1900 120 1950 {lab=eqx}
N 120 2010 120 2080 {lab=vss}
N 80 1820 80 1900 {lab=eq}
N 80 1900 80 1980 {lab=eq}
N 120 1820 140 1820 {lab=vdd}
N 140 1680 140 1820 {lab=vdd}
N 120 1980 140 1980 {lab=vss}
N 140 1980 140 2080 {lab=vss}
N -60 1900 80 1900 {lab=eq}
N 580 1680 580 1790 {lab=vdd}
N 580 1850 580 1900 {lab=eqd}
N 580 1900 580 1950 {lab=eqd}
N 580 2010 580 2080 {lab=vss}
N 540 1820 540 1900 {lab=eqx}
N 540 1900 540 1980 {lab=eqx}
N 580 1820 600 1820 {lab=vdd}
N 600 1680 600 1820 {lab=vdd}
N 580 1980 600 1980 {lab=vss}
N 600 1980 600 2080 {lab=vss}
N 120 1900 440 1900 {lab=eqx}
N 440 1900 540 1900 {lab=eqx}
N 1180 1680 1180 1710 {lab=vdd}
N 1180 1770 1180 1790 {lab=lx}
N 1180 1790 1180 1810 {lab=lx}
N 1180 1870 1180 1900 {lab=latn}
N 1180 1900 1180 1950 {lab=latn}
N 1180 1900 1580 1900 {lab=latn}
N 1580 1900 1580 1950 {lab=latn}
N 1180 2010 1180 2080 {lab=vss}
N 1580 2010 1580 2080 {lab=vss}
N 1180 1740 1200 1740 {lab=vdd}
N 1200 1680 1200 1740 {lab=vdd}
N 1180 1840 1200 1840 {lab=vdd}
N 1200 1740 1200 1840 {lab=vdd}
N 1180 1980 1200 1980 {lab=vss}
N 1200 1980 1200 2080 {lab=vss}
N 1580 1980 1600 1980 {lab=vss}
N 1600 1980 1600 2080 {lab=vss}
N 1100 1740 1140 1740 {lab=ckb}
N 1100 1740 1100 1980 {lab=ckb}
N 1100 1980 1140 1980 {lab=ckb}
N 1120 1840 1140 1840 {lab=eqd}
N 1120 1840 1120 1900 {lab=eqd}
N 1120 1900 1120 1930 {lab=eqd}
N 1120 1930 1520 1930 {lab=eqd}
N 1520 1930 1520 1980 {lab=eqd}
N 1520 1980 1540 1980 {lab=eqd}
N 1040 1740 1100 1740 {lab=ckb}
N 580 1900 920 1900 {lab=eqd}
N 920 1900 1000 1900 {lab=eqd}
N 1000 1900 1120 1900 {lab=eqd}
N 1000 1900 1000 1910 {lab=eqd}
N 1000 1970 1000 2080 {lab=vss}
N 1240 2080 1240 2100 {lab=vss}
N 1240 2160 1280 2160 {lab=lx}
N 2220 1680 2220 1790 {lab=vdd}
N 2220 1850 2220 1900 {lab=latx}
N 2220 1900 2220 1950 {lab=latx}
N 2220 2010 2220 2080 {lab=vss}
N 2180 1820 2180 1900 {lab=latn}
N 2180 1900 2180 1980 {lab=latn}
N 2220 1820 2240 1820 {lab=vdd}
N 2240 1680 2240 1820 {lab=vdd}
N 2220 1980 2240 1980 {lab=vss}
N 2240 1980 2240 2080 {lab=vss}
N 1580 1900 1960 1900 {lab=latn}
N 1960 1900 2180 1900 {lab=latn}
N 1960 1900 1960 1910 {lab=latn}
N 1960 1970 1960 2080 {lab=vss}
N 2700 1680 2700 1790 {lab=vdd}
N 2700 1850 2700 1900 {lab=lat}
N 2700 1900 2700 1950 {lab=lat}
N 2700 2010 2700 2080 {lab=vss}
N 2660 1820 2660 1900 {lab=latx}
N 2660 1900 2660 1980 {lab=latx}
N 2700 1820 2720 1820 {lab=vdd}
N 2720 1680 2720 1820 {lab=vdd}
N 2700 1980 2720 1980 {lab=vss}
N 2720 1980 2720 2080 {lab=vss}
N 2220 1900 2560 1900 {lab=latx}
N 2560 1900 2660 1900 {lab=latx}
N 2560 1900 2560 1910 {lab=latx}
N 2560 1970 2560 2080 {lab=vss}
N 2700 1900 3080 1900 {lab=lat}
N -160 0 120 0 {lab=vdd}
N 120 0 140 0 {lab=vdd}
N 140 0 580 0 {lab=vdd}
N 580 0 600 0 {lab=vdd}
N 600 0 1180 0 {lab=vdd}
N 1180 0 1200 0 {lab=vdd}
N 1200 0 2220 0 {lab=vdd}
N 2220 0 2240 0 {lab=vdd}
N 2240 0 2700 0 {lab=vdd}
N 2700 0 2720 0 {lab=vdd}
N 120 400 140 400 {lab=vss}
N 140 400 580 400 {lab=vss}
N 580 400 600 400 {lab=vss}
N 600 400 1000 400 {lab=vss}
N 1000 400 1180 400 {lab=vss}
N 1180 400 1200 400 {lab=vss}
N 1200 400 1240 400 {lab=vss}
N 1240 400 1580 400 {lab=vss}
N 1580 400 1600 400 {lab=vss}
N 1600 400 2220 400 {lab=vss}
N 2220 400 2240 400 {lab=vss}
N 2240 400 2700 400 {lab=vss}
N 2700 400 2720 400 {lab=vss}
N 2720 400 3000 400 {lab=vss}
N 3000 400 3200 400 {lab=vss}
N -160 560 1180 560 {lab=vdd}
N 1180 560 1200 560 {lab=vdd}
N 1200 560 2220 560 {lab=vdd}
N 2220 560 2240 560 {lab=vdd}
N 2240 560 2700 560 {lab=vdd}
N 2700 560 2720 560 {lab=vdd}
N 1180 960 1200 960 {lab=vss}
N 1200 960 1240 960 {lab=vss}
N 1240 960 1580 960 {lab=vss}
N 1580 960 1600 960 {lab=vss}
N 1600 960 2220 960 {lab=vss}
N 2220 960 2240 960 {lab=vss}
N 2240 960 2700 960 {lab=vss}
N 2700 960 2720 960 {lab=vss}
N 2720 960 3000 960 {lab=vss}
N 3000 960 3200 960 {lab=vss}
N -160 1120 120 1120 {lab=vdd}
N 120 1120 140 1120 {lab=vdd}
N 140 1120 580 1120 {lab=vdd}
N 580 1120 600 1120 {lab=vdd}
N 600 1120 1180 1120 {lab=vdd}
N 1180 1120 1200 1120 {lab=vdd}
N 1200 1120 2220 1120 {lab=vdd}
N 2220 1120 2240 1120 {lab=vdd}
N 120 1520 140 1520 {lab=vss}
N 140 1520 580 1520 {lab=vss}
N 580 1520 600 1520 {lab=vss}
N 600 1520 1000 1520 {lab=vss}
N 1000 1520 1180 1520 {lab=vss}
N 1180 1520 1200 1520 {lab=vss}
N 1200 1520 1240 1520 {lab=vss}
N 1240 1520 1580 1520 {lab=vss}
N 1580 1520 1600 1520 {lab=vss}
N 1600 1520 2220 1520 {lab=vss}
N 2220 1520 2240 1520 {lab=vss}
N 2240 1520 3200 1520 {lab=vss}
N -160 1680 120 1680 {lab=vdd}
N 120 1680 140 1680 {lab=vdd}
N 140 1680 580 1680 {lab=vdd}
N 580 1680 600 1680 {lab=vdd}
N 600 1680 1180 1680 {lab=vdd}
N 1180 1680 1200 1680 {lab=vdd}
N 1200 1680 2220 1680 {lab=vdd}
N 2220 1680 2240 1680 {lab=vdd}
N 2240 1680 2700 1680 {lab=vdd}
N 2700 1680 2720 1680 {lab=vdd}
N 120 2080 140 2080 {lab=vss}
N 140 2080 580 2080 {lab=vss}
N 580 2080 600 2080 {lab=vss}
N 600 2080 1000 2080 {lab=vss}
N 1000 2080 1180 2080 {lab=vss}
N 1180 2080 1200 2080 {lab=vss}
N 1200 2080 1240 2080 {lab=vss}
N 1240 2080 1580 2080 {lab=vss}
N 1580 2080 1600 2080 {lab=vss}
N 1600 2080 1960 2080 {lab=vss}
N 1960 2080 2220 2080 {lab=vss}
N 2220 2080 2240 2080 {lab=vss}
N 2240 2080 2560 2080 {lab=vss}
N 2560 2080 2700 2080 {lab=vss}
N 2700 2080 2720 2080 {lab=vss}
N 2720 2080 3200 2080 {lab=vss}
C {devices/iopin.sym} -160 -40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 3200 2220 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -60 220 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 3080 1900 0 0 {name=p35 lab=lat}
C {devices/opin.sym} 1960 1400 0 0 {name=p25 lab=eq}
C {devices/opin.sym} 2400 1340 0 0 {name=p26 lab=eq_b}
C {devices/opin.sym} 1960 280 0 0 {name=p9 lab=ref}
C {devices/opin.sym} 2560 280 0 0 {name=p10 lab=ref_b}
C {devices/opin.sym} 1960 840 0 0 {name=p16 lab=smp}
C {devices/opin.sym} 2560 840 0 0 {name=p17 lab=smp_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 140 0 0 {name=MPI0 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MNI0 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 140 0 0 {name=MPI1 l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 300 0 0 {name=MNI1 l=0.6u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {devices/lab_pin.sym} 440 360 0 1 {name=l4 lab=ckb}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 60 0 0 {name=MPR1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 160 0 0 {name=MPR2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 300 0 0 {name=MNR1 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 300 0 0 {name=MNR2 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_pin.sym} 920 360 0 1 {name=l5 lab=ck}
C {devices/capa.sym} 1000 260 0 0 {name=cw_ck m=1 value=2f}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l6 lab=smpd}
C {devices/lab_wire.sym} 1180 110 0 0 {name=l7 lab=rx}
C {devices/capa.sym} 1240 450 2 0 {name=cw_rx m=1 value=0.5f}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l8 lab=rx}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 140 0 0 {name=MPR3 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=MNR3 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 140 0 0 {name=MPR4 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 300 0 0 {name=MNR4 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_pin.sym} 3080 220 0 1 {name=l11 lab=refd}
C {devices/capa.sym} 3000 260 0 0 {name=cw_refd m=1 value=1f}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 620 0 0 {name=MPS1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 720 0 0 {name=MPS2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 860 0 0 {name=MNS1 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 860 0 0 {name=MNS2 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_pin.sym} 1040 620 0 0 {name=l12 lab=eq}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l13 lab=refd}
C {devices/lab_wire.sym} 1180 670 0 0 {name=l14 lab=sx}
C {devices/capa.sym} 1240 1010 2 0 {name=cw_sx m=1 value=0.5f}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=l15 lab=sx}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 700 0 0 {name=MPS3 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 860 0 0 {name=MNS3 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 700 0 0 {name=MPS4 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 860 0 0 {name=MNS4 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_pin.sym} 3080 780 0 1 {name=l18 lab=smpd}
C {devices/capa.sym} 3000 820 0 0 {name=cw_smpd m=1 value=1f}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1260 0 0 {name=MPI2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1420 0 0 {name=MNI2 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -60 1340 0 0 {name=l19 lab=ck}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1260 0 0 {name=MPI3 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1420 0 0 {name=MNI3 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_wire.sym} 440 1340 0 0 {name=l20 lab=ck1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1180 0 0 {name=MPE1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1280 0 0 {name=MPE2 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1420 0 0 {name=MNE1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1420 0 0 {name=MNE2 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_wire.sym} 920 1340 0 0 {name=l21 lab=ckd}
C {devices/capa.sym} 1000 1380 0 0 {name=cw_ckd m=1 value=1f}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l22 lab=lat}
C {devices/lab_wire.sym} 1180 1230 0 0 {name=l23 lab=ex}
C {devices/capa.sym} 1240 1570 2 0 {name=cw_ex m=1 value=0.5f}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l24 lab=ex}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1260 0 0 {name=MPE3 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1420 0 0 {name=MNE3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1820 0 0 {name=MPD1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1980 0 0 {name=MND1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -60 1900 0 0 {name=l27 lab=eq}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1820 0 0 {name=MPD2 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1980 0 0 {name=MND2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_wire.sym} 440 1900 0 0 {name=l28 lab=eqx}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1740 0 0 {name=MPL2 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 1840 0 0 {name=MPL1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 1980 0 0 {name=MNL2 l=0.6u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1980 0 0 {name=MNL1 l=0.6u w=1.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {devices/lab_pin.sym} 1040 1740 0 0 {name=l29 lab=ckb}
C {devices/lab_wire.sym} 920 1900 0 0 {name=l30 lab=eqd}
C {devices/capa.sym} 1000 1940 0 0 {name=cw_eqd m=1 value=1f}
C {devices/lab_wire.sym} 1180 1790 0 0 {name=l31 lab=lx}
C {devices/capa.sym} 1240 2130 2 0 {name=cw_lx m=1 value=0.5f}
C {devices/lab_pin.sym} 1280 2160 0 1 {name=l32 lab=lx}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1820 0 0 {name=MPL3 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1980 0 0 {name=MNL3 l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_wire.sym} 1960 1900 0 0 {name=l33 lab=latn}
C {devices/capa.sym} 1960 1940 0 0 {name=cw_latn m=1 value=1f}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 1820 0 0 {name=MPL4 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 1980 0 0 {name=MNL4 l=0.6u w=5.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.836p ad=1.836p ps=11.48u pd=11.48u}
C {devices/capa.sym} 2560 1940 0 0 {name=cw_latx m=1 value=1f}
C {devices/lab_wire.sym} 2560 1900 0 0 {name=l34 lab=latx}
T {every nmos has L = 0.6 um and every pmos L = 0.5 um, the rated gate for 3.6 V (process specification, sections 2.4 and 2.5); sizes are W/L in um} -160 2210 0 0 0.3 0.3 {}
T {series pmos: the input that turns off first sits at the rail, so the node between them never floats at vdd} -160 2255 0 0 0.3 0.3 {}
T {clock buffer} 20 -60 0 0 0.35 0.35 {}
T {MPI0 2.5/0.5} 160 108 0 0 0.3 0.3 {}
T {only load on the 50 ohm source} 160 136 0 0 0.22 0.22 {}
T {MNI0 1.4/0.6} 160 268 0 0 0.3 0.3 {}
T {only load on the 50 ohm source} 160 296 0 0 0.22 0.22 {}
T {MPI1 3.5/0.5} 620 108 0 0 0.3 0.3 {}
T {drives the ref gate and ck1} 620 136 0 0 0.22 0.22 {}
T {MNI1 1.8/0.6} 620 268 0 0 0.3 0.3 {}
T {drives the ref gate and ck1} 620 296 0 0 0.22 0.22 {}
T {ref, low while ck is high or smp is closed} 1000 -60 0 0 0.35 0.35 {}
T {MPR1 3/0.5} 1220 28 0 0 0.3 0.3 {}
T {ck is first off, rx never floats} 1220 56 0 0 0.22 0.22 {}
T {MPR2 3/0.5} 1220 128 0 0 0.3 0.3 {}
T {series pmos, ref closes last} 1220 156 0 0 0.22 0.22 {}
T {MNR1 1.4/0.6} 1220 268 0 0 0.3 0.3 {}
T {opens ref at the rising edge} 1220 296 0 0 0.22 0.22 {}
T {MNR2 1.4/0.6} 1620 268 0 0 0.3 0.3 {}
T {ref waits for smpd} 1620 296 0 0 0.22 0.22 {}
T {MPR3 2.5/0.5} 2260 108 0 0 0.3 0.3 {}
T {drives the refresh switches} 2260 136 0 0 0.22 0.22 {}
T {MNR3 1.4/0.6} 2260 268 0 0 0.3 0.3 {}
T {drives the refresh switches} 2260 296 0 0 0.22 0.22 {}
T {MPR4 1.5/0.5} 2740 108 0 0 0.3 0.3 {}
T {refd, the copy of ref for smp} 2740 136 0 0 0.22 0.22 {}
T {MNR4 1.4/0.6} 2740 268 0 0 0.3 0.3 {}
T {holds refd as sx falls} 2740 296 0 0 0.22 0.22 {}
T {smp, high only once eq and ref are open} 1000 500 0 0 0.35 0.35 {}
T {MPS1 3/0.5} 1220 588 0 0 0.3 0.3 {}
T {eq is first off, sx never floats} 1220 616 0 0 0.22 0.22 {}
T {MPS2 3/0.5} 1220 688 0 0 0.3 0.3 {}
T {series pmos} 1220 716 0 0 0.22 0.22 {}
T {MNS1 1.4/0.6} 1220 828 0 0 0.3 0.3 {}
T {opens smp as eq closes} 1220 856 0 0 0.22 0.22 {}
T {MNS2 1.4/0.6} 1620 828 0 0 0.3 0.3 {}
T {smp waits for refd} 1620 856 0 0 0.22 0.22 {}
T {MPS3 2.5/0.5} 2260 668 0 0 0.3 0.3 {}
T {drives the sample switches} 2260 696 0 0 0.22 0.22 {}
T {MNS3 1.4/0.6} 2260 828 0 0 0.3 0.3 {}
T {drives the sample switches} 2260 856 0 0 0.22 0.22 {}
T {MPS4 1.5/0.5} 2740 668 0 0 0.3 0.3 {}
T {ref waits for this copy} 2740 696 0 0 0.22 0.22 {}
T {MNS4 1.4/0.6} 2740 828 0 0 0.3 0.3 {}
T {holds smpd as rx falls} 2740 856 0 0 0.22 0.22 {}
T {MPI2 1/0.5} 160 1228 0 0 0.3 0.3 {}
T {small, so eq opens after ref} 160 1256 0 0 0.22 0.22 {}
T {MNI2 0.6/0.6} 160 1388 0 0 0.3 0.3 {}
T {small, so eq opens after ref} 160 1416 0 0 0.22 0.22 {}
T {MPI3 2.5/0.5} 620 1228 0 0 0.3 0.3 {}
T {drives the eq gate} 620 1256 0 0 0.22 0.22 {}
T {MNI3 1.4/0.6} 620 1388 0 0 0.3 0.3 {}
T {drives the eq gate} 620 1416 0 0 0.22 0.22 {}
T {clock buffer, delayed copy for eq} 20 1060 0 0 0.35 0.35 {}
T {eq, open while ck is high or lat is high} 1000 1060 0 0 0.35 0.35 {}
T {MPE1 3/0.5} 1220 1148 0 0 0.3 0.3 {}
T {ckd is first off, ex never floats} 1220 1176 0 0 0.22 0.22 {}
T {MPE2 3/0.5} 1220 1248 0 0 0.3 0.3 {}
T {lat must fall before eq closes} 1220 1276 0 0 0.22 0.22 {}
T {MNE1 1/0.6} 1220 1388 0 0 0.3 0.3 {}
T {slow fall, small kick on eq_b} 1220 1416 0 0 0.22 0.22 {}
T {MNE2 1.4/0.6} 1620 1388 0 0 0.3 0.3 {}
T {lat holds eq open} 1620 1416 0 0 0.22 0.22 {}
T {MPE3 3/0.5} 2260 1228 0 0 0.3 0.3 {}
T {stiff eq_b against the preamp} 2260 1256 0 0 0.22 0.22 {}
T {MNE3 2/0.6} 2260 1388 0 0 0.3 0.3 {}
T {stiff eq_b against the preamp} 2260 1416 0 0 0.22 0.22 {}
T {eq delayed} 20 1620 0 0 0.35 0.35 {}
T {MPD1 4/0.5} 160 1788 0 0 0.3 0.3 {}
T {pmos-heavy, eqx rises early} 160 1816 0 0 0.22 0.22 {}
T {MND1 1/0.6} 160 1948 0 0 0.3 0.3 {}
T {pmos-heavy, eqx rises early} 160 1976 0 0 0.22 0.22 {}
T {MPD2 2.5/0.5} 620 1788 0 0 0.3 0.3 {}
T {eqd, eq to lat 0.5 ns} 620 1816 0 0 0.22 0.22 {}
T {MND2 2/0.6} 620 1948 0 0 0.3 0.3 {}
T {holds eqd as lx falls} 620 1976 0 0 0.22 0.22 {}
T {lat, rises a set gap after eq opens} 1000 1620 0 0 0.35 0.35 {}
T {MPL2 5/0.5} 1220 1708 0 0 0.3 0.3 {}
T {ckb is first off, lx never floats} 1220 1736 0 0 0.22 0.22 {}
T {MPL1 3/0.5} 1220 1808 0 0 0.3 0.3 {}
T {small, little kick into eqd} 1220 1836 0 0 0.22 0.22 {}
T {MNL2 0.7/0.6} 1220 1948 0 0 0.3 0.3 {}
T {slow latn fall, small kick} 1220 1976 0 0 0.22 0.22 {}
T {MNL1 1.4/0.6} 1620 1948 0 0 0.3 0.3 {}
T {latn falls as eq opens} 1620 1976 0 0 0.22 0.22 {}
T {MPL3 5/0.5} 2260 1788 0 0 0.3 0.3 {}
T {latn load damps eqd's kick} 2260 1816 0 0 0.22 0.22 {}
T {MNL3 3/0.6} 2260 1948 0 0 0.3 0.3 {}
T {latn load damps eqd's kick} 2260 1976 0 0 0.22 0.22 {}
T {MPL4 10/0.5} 2740 1788 0 0 0.3 0.3 {}
T {strongArm tail and precharge gates} 2740 1816 0 0 0.22 0.22 {}
T {MNL4 5.4/0.6} 2740 1948 0 0 0.3 0.3 {}
T {strongArm tail and precharge gates} 2740 1976 0 0 0.22 0.22 {}
