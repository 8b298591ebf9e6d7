# Crossings

The crossings of the third design review (section 5), run once outside CI by
`make crossings` on the revision that introduced this folder, with the
extracted preamp: ramp and delay at vcm 0.7 and 1.4 V (transient.*), powerup
(powerup.*), and cmloop, biasloop and pair at vcm 0.7 and 1.4 V (loops.*).
The .md and .csv files are signoff's own table and figures for each run,
copied by that target; signoff marks them "schematic" because clkgen,
strongarm and srlatch have no layout.

| Crossing | process, supply, temperature | rppd, cap, HBT |
|---|---|---|
| ss_cold_rppd_high | ss, 3.0 V, -40 C | high (wcs), wcs, wcs |
| ff_hot_low_supply | ff, 3.0 V, 125 C | high (wcs), bcs, bcs |
| slow_cold_passives_fast | ss, 3.0 V, -40 C | high (wcs), bcs, bcs |
| fast_hot_passives_slow | ff, 3.6 V, 125 C | low (bcs), wcs, wcs |
| ss_hot_low_supply | ss, 3.0 V, 125 C | low (bcs), wcs, wcs |
| ff_cold_high_supply | ff, 3.6 V, -40 C | high (wcs), bcs, bcs |

Worst of each row at each crossing, over both input common modes where they
ran, read from the .csv files:

| Row (limit) | ss_cold_rppd_high | ff_hot_low_supply | slow_cold_passives_fast | fast_hot_passives_slow | ss_hot_low_supply | ff_cold_high_supply |
|---|---|---|---|---|---|---|
| delay, ns (at most 8) | 2.05 | 2.27 | 2.04 | 1.97 | 2.82 | 1.42 |
| wrong ramp decisions (0) | 0 | 0 | 0 | 0 | 0 | 0 |
| npn Vce on the ramp, V (at most 1.5) | 0.913 | 0.983 | 0.911 | 0.898 | 0.824 | 1.033 |
| tail margin, mV (at least 0) | 205 | 217 | 205 | 147 | 92 | 288 |
| clock gap, ns (at least 0.1) | 0.200 | 0.219 | 0.200 | 0.188 | 0.278 | 0.134 |
| hysteresis, mV (at most 0.2) | 0.08 | 0.06 | 0.06 | 0.04 | 0.10 | 0.04 |
| output common mode, mV (at most 50) | 35.4 | 23.1 | 30.3 | 29.7 | 31.6 | 30.1 |
| npn Vce through power-up, V (at most 1.5) | 0.888 | 0.909 | 0.889 | 0.822 | 0.746 | 1.011 |
| npn reverse Vbe, V (at most 0.8) | 0.272 | 0.114 | 0.279 | 0.115 | 0.145 | 0.256 |
| CM loop phase margin, deg (at least 45) | 72.5 | 73.8 | 72.1 | 75.4 | 72.9 | 75.5 |
| bias loop phase margin, deg (at least 45) | 55.9 | 63.6 | 55.0 | 70.5 | 73.8 | 49.5 |
| input pair margin, mV (at least 0) | 301 | 115 | 310 | 180 | 341 | 116 |

Every row is met at every crossing. Two runs of the first pass gave no
figure and were run again after their fixes: the ramp at ss_cold_rppd_high
and vcm 1.4 V stopped on a timestep too small (design note "Transient runs
stopped on a timestep too small"), and the cmloop operating point at
fast_hot_passives_slow did not converge (design note "Operating points that
did not converge"). The files here are from the runs after those fixes. The
trip and noise benches were not run at the crossings.
