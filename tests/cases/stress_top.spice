* stand-in top cell for the stress measurement: one core cell between the ports
.subckt sorrel_trip vdd vss inp inn clk ibias outp outn
xcore vdd vss inp inn mid outp outn core
cw_mid mid vss 1f
.ends sorrel_trip
