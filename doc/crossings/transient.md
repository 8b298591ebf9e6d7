| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock-to-valid delay at 5 mV overdrive, input stepped at the start of the reset phase | at most 8 | 2.8216 | ns | ss_hot_low_supply vcm=0.7 | 1.4199 | 2.8216 | met on the schematic |
| wrong decisions on the -20 to +20 mV ramp where the magnitude exceeds 10 mV, typical corner | at most 0 | 0 |  | ss_cold_rppd_high vcm=0.7 | 0 | 0 | met on the schematic |
| wrong decisions on the -20 to +20 mV ramp where the magnitude exceeds 10 mV | at most 0 | 0 |  | ss_cold_rppd_high vcm=0.7 | 0 | 0 | met on the schematic |
| largest npn collector-emitter voltage during the ramp | at most 1.5 | 1.033 | V | ff_cold_high_supply vcm=1.4 | 0.81728 | 1.033 | met on the schematic |
| npn tail drain-source voltage above its saturation voltage during the ramp | at least 0 | 92.47 | mV | ss_hot_low_supply vcm=1.4 | 92.47 | 291.72 | met on the schematic |
| smallest gap between the clock generator's phase edges, in the delay bench | at least 0.1 | 0.134 | ns | ff_cold_high_supply vcm=0.7 | 0.134 | 0.2782 | met on the schematic |
| trip-point difference after opposite decisions, a small step either side of the trip point | at most 0.2 | 0.1 | mV | ss_hot_low_supply vcm=0.7 | 0.02 | 0.1 | met on the schematic |
