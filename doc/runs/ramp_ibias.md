| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| wrong decisions on the -20 to +20 mV ramp where the magnitude exceeds 10 mV, typical corner | at most 0 | 0 |  | tt ibias_ua=8.0 vcm=0.7 | 0 | 0 | met on the schematic |
| wrong decisions on the -20 to +20 mV ramp where the magnitude exceeds 10 mV | at most 0 | 0 |  | tt ibias_ua=8.0 vcm=0.7 | 0 | 0 | met on the schematic |
| largest npn collector-emitter voltage during the ramp | at most 1.5 | 1.3686 | V | fast_hot ibias_ua=12.0 vcm=1.4 | 0.75493 | 1.3686 | met on the schematic |
| npn tail drain-source voltage above its saturation voltage during the ramp | at least 0 | 158.8 | mV | fast_hot ibias_ua=8.0 vcm=1.4 | 158.8 | 291.92 | met on the schematic |
| largest npn collector-emitter voltage during the ramp, against the kit's BVceo of 1.4 V (design review U5) | at most 1.4 | 1.3686 | V | fast_hot ibias_ua=12.0 vcm=1.4 | 0.75493 | 1.3686 | met on the schematic |
