* behavioural stand-in for the whole comparator, for the bench tests
* The trip point is offset + coupling_up * (vdd - nominal) above nominal and coupling_down * (vdd - nominal)
* below it, sampled at the clock's 50 % point. The decision appears clk_to_out after the edge.
* outp rises in rise_time and outn in rise_time_n, so the two delays differ.
* The clkgen phases follow the schedule of the benches (tfirst, tclk); eq_lead opens eq before ref.
* The preamp outputs sit cm_error from vset, plus spike for 0.08 ns from spike_at after each rising edge.

.subckt sorrel_trip vdd vss inp inn clk ibias outp outn
+ offset=0 coupling_up=0 coupling_down=0 swap=0 clk_to_out=2.5n rise_time=0.2n rise_time_n=0.2n
+ eq_lead=0 supply_current=0 cm_error=0 spike=0 spike_at=5n tail_vds=0.4

rbias ibias vss 50k
iload vdd vss {supply_current}

* decision
btrip above vss v = v(inp, inn) - {offset}
+ - (v(vdd, vss) > {vdd} ? {coupling_up} : {coupling_down}) * (v(vdd, vss) - {vdd}) > 0 ? 1 : 0
bclock clock_shifted vss v = v(clk, vss) - 0.5 * {vdd} + 0.5
asample [above clock_shifted] [above_digital clock_digital] standin_adc
aflop above_digital clock_digital null null decision decision_n standin_flop
adrive_p [decision] [held] standin_dac_p
adrive_n [decision_n] [held_n] standin_dac_n
boutp outp vss v = {swap} > 0.5 ? v(held_n, vss) : v(held, vss)
boutn outn vss v = {swap} > 0.5 ? v(held, vss) : v(held_n, vss)

* clkgen phases: rise ref 0.2, eq 0.4 (0.1 with eq_lead), smp 0.6, lat 0.9 ns; fall lat, eq, smp, ref
vref ref vss pulse({vdd} 0 {tfirst - tclk + 0.2n} 0.05n 0.05n {20.4n - 0.05n} {tclk})
veq eq vss pulse({vdd} 0 {tfirst - tclk + (eq_lead > 0.5 ? 0.1n : 0.4n)} 0.05n 0.05n {(eq_lead > 0.5 ? 20.1n : 19.8n) - 0.05n} {tclk})
vsmp smp vss pulse(0 {vdd} {tfirst - tclk + 0.6n} 0.05n 0.05n {19.8n - 0.05n} {tclk})
vlat lat vss pulse(0 {vdd} {tfirst - tclk + 0.9n} 0.05n 0.05n {19.15n - 0.05n} {tclk})

* preamp nodes that the ramp bench probes: Vce 0.9 V on Q1, the tail at tail_vds, the mirror gate at 0.75 V
xpreamp vss preamp_nodes tail_vds={tail_vds}

* preamp outputs and strongArm nodes, for the power-up bench
vvset vset vss {vdd - 0.95}
ccmfb cmfb vss 1p
vspike spiked vss pulse(0 {spike} {tfirst - tclk + spike_at} 0.01n 0.01n 0.08n {tclk})
bpre_p pre_p vss v = v(vset, vss) + {cm_error} + v(spiked, vss) + 0.05
bpre_n pre_n vss v = v(vset, vss) + {cm_error} + v(spiked, vss) - 0.05
vdp dp vss pulse({vdd} 0 {tfirst - tclk + 1n} 0.2n 0.2n {18.8n} {tclk})
vdn dn vss {vdd}

.model standin_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model standin_flop d_dff(clk_delay={clk_to_out} set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model standin_dac_p dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise={rise_time} t_fall=0.2n)
.model standin_dac_n dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise={rise_time_n} t_fall=0.2n)
.ends sorrel_trip

.subckt preamp_nodes vss tail_vds=0.4
ve2 e2 vss {tail_vds}
vc1 c1 vss {tail_vds + 0.9}
vc2 c2 vss {tail_vds + 0.8}
vb1 b1 vss 1.2
vb2 b2 vss 1.1
vnq nq vss 0.8
vnbias nbias vss 0.75
.ends preamp_nodes
