* the stress figures, once every run of stress_measure.inc is done
let rail_excursion_v = $stress_beyond_v
let gate_over_supply = $stress_gate_v / $stress_vdd_peak
echo largest excursion beyond a rail: $stress_beyond_node
echo largest gate voltage: $stress_gate_device, over a supply peak of $stress_vdd_peak V
print rail_excursion_v gate_over_supply
