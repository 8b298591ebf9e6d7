* behavioural stand-in for the trip bench
* The trip point is offset + supply_coupling * (v(vdd) - vdd), sampled at the rising
* clock edge, and swap = 1 exchanges outp and outn.

.subckt sorrel_trip vdd vss inp inn clk ibias outp outn offset=0 supply_coupling=0 swap=0

rbias ibias vss 50k

* decision
btrip above vss v = v(inp, inn) - {offset} - {supply_coupling} * (v(vdd, vss) - {vdd}) > 0 ? 1 : 0
bclock clock_shifted vss v = v(clk, vss) - 0.5 * {vdd} + 0.5
asample [above clock_shifted] [above_digital clock_digital] standin_adc
aflop above_digital clock_digital null null decision decision_n standin_flop
adrive [decision decision_n] [held held_n] standin_dac

* outputs
boutp outp vss v = {swap} > 0.5 ? v(held_n, vss) : v(held, vss)
boutn outn vss v = {swap} > 0.5 ? v(held, vss) : v(held_n, vss)

.model standin_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model standin_flop d_dff(clk_delay=3n rise_delay=1p fall_delay=1p ic=0)
.model standin_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=0.2n t_fall=0.2n)
.ends sorrel_trip
