* sorrel_trip top cell
.subckt sorrel_trip vdd vss inp inn clk ibias outp outn
xpreamp vdd vss inp inn ibias pre_p pre_n cmfb cmfb vset eq eq_b ref ref_b smp smp_b bloop bloop preamp
xclkgen vdd vss clk lat eq eq_b ref ref_b smp smp_b clkgen
xlatch vdd vss pre_p pre_n lat dp dn strongarm
xsr vdd vss dp dn outp outn srlatch

* wire loads between cells
cw_pre_p pre_p vss 3f
cw_pre_n pre_n vss 3f
cw_lat lat vss 4f
cw_eq eq vss 6f
cw_eq_b eq_b vss 6f
cw_ref ref vss 6f
cw_ref_b ref_b vss 6f
cw_smp smp vss 6f
cw_smp_b smp_b vss 6f
cw_dp dp vss 2f
cw_dn dn vss 2f
cw_cmfb cmfb vss 2f
.ends sorrel_trip
