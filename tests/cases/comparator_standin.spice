* behavioural stand-in for the whole comparator, for the bench tests
* The trip point is offset + coupling_up * (vdd - nominal) above nominal and coupling_down * (vdd - nominal)
* below it, sampled at the clock's 50 % point. It drifts by drift each microsecond, and moves by
* hysteresis / 2 towards the previous decision's side, so that it favours a repeat of that decision.
* The decision appears clk_to_out after the edge. outp rises in rise_time and falls in fall_time, outn in
* rise_time_n and fall_time_n. In cycle miss neither dp nor dn falls and the outputs hold.
* The clkgen phases follow the schedule of the benches (tfirst, tclk), eq opens lat_gap before lat rises
* (before ref with eq_lead) and closes eq_gap after lat falls. lat_stuck keeps lat low.
* The preamp outputs sit cm_error from vset, plus spike for 0.08 ns from spike_at after each rising edge,
* or only in cycle spike_cycle, and only in the first or second power-up start (spike_start 1 or 2).
* Their difference is vceo plus pre_coupling times the supply's departure from vdd.

.subckt sorrel_trip vdd vss inp inn clk ibias outp outn
+ offset=0 coupling_up=0 coupling_down=0 drift=0 hysteresis=0 swap=0 miss=0 clk_load=1f
+ clk_to_out=2.5n rise_time=0.2n rise_time_n=0.2n fall_time=0.2n fall_time_n=0.2n
+ eq_lead=0 lat_gap=0.5n eq_gap=0.4n lat_stuck=0 supply_current=0
+ cm_error=0 spike=0 spike_at=5n spike_cycle=0 spike_start=0
+ tail_vds=0.4 vce1=0.9 vce2=0.8 vceb=0.1 vcek1=-0.5 vcek2=-0.5 vceo=0.1 vcer=0.8 pre_coupling=0

rbias ibias vss 50k
iload vdd vss {supply_current}
cclk clk vss {clk_load}

* decision
btrip above vss v = v(inp, inn) - {offset} - {drift} * time / 1u - {hysteresis} * (0.5 - v(held, vss) / {vdd})
+ - (v(vdd, vss) > {vdd} ? {coupling_up} : {coupling_down}) * (v(vdd, vss) - {vdd}) > 0 ? 1 : 0
vmissed missed vss pulse(0 1 {miss > 0 ? tfirst + (miss - 1) * tclk - 5n : 1} 0.1n 0.1n 30n 2)
bclock clock_shifted vss v = v(clk, vss) - 0.5 * {vdd} + 0.5 - 10 * v(missed, vss)
asample [above clock_shifted] [above_digital clock_digital] standin_adc
aflop above_digital clock_digital null null decision decision_n standin_flop
adrive_p [decision] [held] standin_dac_p
adrive_n [decision_n] [held_n] standin_dac_n
boutp outp vss v = {swap} > 0.5 ? v(held_n, vss) : v(held, vss)
boutn outn vss v = {swap} > 0.5 ? v(held, vss) : v(held_n, vss)

* strongArm outputs: the side that wins falls from 1 ns after the edge, both rise again in reset.
* A switch holds the decision from the clock edge, because the XSPICE flops stay unknown in a second
* transient of the same deck, as the power-up bench runs.
strack above picked vss clk standin_track
cpicked picked vss 1p
vfire fire vss pulse(0 {lat_stuck > 0.5 ? 0 : 1} {tfirst - tclk + 1n} 0.2n 0.2n 18.8n {tclk})
bdp dp vss v = {vdd} * (1 - v(fire, vss) * v(picked, vss) * (1 - v(missed, vss)))
bdn dn vss v = {vdd} * (1 - v(fire, vss) * (1 - v(picked, vss)) * (1 - v(missed, vss)))

* clkgen phases at their 50 % points: rise ref 0.025, eq 0.925 - lat_gap (-0.075 with eq_lead), smp 0.625,
* lat 0.925 ns; fall lat 20.075, eq eq_gap later, smp 0.4 ns after eq, ref 0.4 ns after smp
vref ref vss pulse({vdd} 0 {tfirst - tclk} 0.05n 0.05n {20.8n + eq_gap} {tclk})
veq eq vss pulse({vdd} 0 {tfirst - tclk + (eq_lead > 0.5 ? -0.1n : 0.9n - lat_gap)} 0.05n 0.05n
+ {20n + eq_gap - (eq_lead > 0.5 ? -0.1n : 0.9n - lat_gap)} {tclk})
vsmp smp vss pulse(0 {vdd} {tfirst - tclk + 0.6n} 0.05n 0.05n {19.8n + eq_gap} {tclk})
vlat lat vss pulse(0 {lat_stuck > 0.5 ? 0 : vdd} {tfirst - tclk + 0.9n} 0.05n 0.05n {19.15n - 0.05n} {tclk})

* preamp nodes that the ramp and power-up benches probe: six npn Vce, the tail at tail_vds, the mirror
* gate at 0.65 V
xpreamp vss preamp_nodes tail_vds={tail_vds} vce1={vce1} vce2={vce2} vceb={vceb} vcek1={vcek1} vcek2={vcek2}
+ vcer={vcer}

* preamp outputs and strongArm nodes, for the power-up bench
vvset vset vss {vdd - 0.95}
ccmfb cmfb vss 1p
vspike spike_pulse vss pulse(0 {spike} {tfirst + (spike_cycle > 0 ? spike_cycle - 1 : -1) * tclk + spike_at}
+ 0.01n 0.01n 0.08n {spike_cycle > 0 ? 1 : tclk})
bspiked spiked vss v = v(spike_pulse, vss)
+ * ({spike_start} < 0.5 ? 1 : ({spike_start} > 1.5) == (v(cmfb, vss) > {0.5 * vdd}))
bpre_p pre_p vss v = v(vset, vss) + {cm_error} + v(spiked, vss) + {vceo / 2} + {pre_coupling / 2} * (v(vdd, vss) - {vdd})
bpre_n pre_n vss v = v(vset, vss) + {cm_error} + v(spiked, vss) - {vceo / 2} - {pre_coupling / 2} * (v(vdd, vss) - {vdd})

.model standin_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model standin_flop d_dff(clk_delay={clk_to_out} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model standin_track sw(vt={-0.5 * vdd} vh=1m ron=1 roff=1e12)
.model standin_dac_p dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise={rise_time} t_fall={fall_time})
.model standin_dac_n dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise={rise_time_n} t_fall={fall_time_n})
.ends sorrel_trip

.subckt preamp_nodes vss tail_vds=0.4 vce1=0.9 vce2=0.8 vceb=0.1 vcek1=-0.5 vcek2=-0.5 vcer=0.8
ve2 e2 vss {tail_vds}
vc1 c1 vss {tail_vds + vce1}
vc2 c2 vss {tail_vds + vce2}
vb1 b1 vss 1.2
vb2 b2 vss {1.2 - vceb}
vrl2 rl2 vss {1.2 + vcek1}
vrl1 rl1 vss {1.2 - vceb + vcek2}
vnq nq vss {vcer}
vnbias nbias vss 0.65
vvcas vcas vss 1.6
.ends preamp_nodes
