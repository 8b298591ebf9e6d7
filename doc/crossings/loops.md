| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the common-mode feedback loop, worse of its two switch states | at least 45 | 72.055 | deg | slow_cold_passives_fast vcm=0.7 | 72.055 | 75.56 | met on the schematic |
| phase margin of the bias mirrors' gate follower loop, worst over its unity-gain crossings | at least 45 | 49.492 | deg | ff_cold_high_supply vcm=0.7 | 49.492 | 73.925 | met on the schematic |
| input pmos source-drain voltage above its saturation voltage at the trip point, decision phase (design review T16) | at least 0 | 114.69 | mV | ff_hot_low_supply vcm=0.7 | 114.69 | 1044.9 | met on the schematic |
