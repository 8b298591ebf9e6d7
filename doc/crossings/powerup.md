| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output common mode from its set point, cycles 10 to 100 after power-up (CMFB start-up) | at most 50 | 35.41 | mV | ss_cold_rppd_high | 23.053 | 35.41 | met on the schematic |
| largest reverse base-emitter voltage of the input npn through power-up, both starts and the overload | at most 0.8 | 0.27858 | V | slow_cold_passives_fast | 0.11357 | 0.27858 | met on the schematic |
| largest npn collector-emitter voltage through power-up, both starts and the overload | at most 1.5 | 1.0112 | V | ff_cold_high_supply | 0.74601 | 1.0112 | met on the schematic |
