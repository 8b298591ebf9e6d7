* behavioural stand-in with the nodes of stress_top.spice and stress_core.spice, their waveforms set by
* parameters: hot rises above vdd by hot_over at hot_at, cold falls below vss by cold_under at cold_at,
* outp follows vdd and the rest sit at fixed levels
.subckt sorrel_trip vdd vss inp inn clk ibias outp outn hot_over=0.2 hot_at=300n cold_under=0.1 cold_at=500n
xcore vdd vss inp inn mid outp outn core hot_over={hot_over} hot_at={hot_at} cold_under={cold_under} cold_at={cold_at}
rmid mid vss 1k
.ends sorrel_trip

.subckt core vdd vss inp inn mid outp outn hot_over=0.2 hot_at=300n cold_under=0.1 cold_at=500n
bhot hot vss v = v(vdd, vss) + hot_over * exp(-((time - hot_at) / 2n) ** 2)
bcold cold vss v = 1 - (1 + cold_under) * exp(-((time - cold_at) / 2n) ** 2)
rbetween hot between 1k
rbetween2 between cold 1k
bout outp vss v = v(vdd, vss)
rout outn vss 1k
.ends core
