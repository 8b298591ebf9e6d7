# Runs outside CI

## Ripple edge sweep (design review R8, S1, T5)

ripple_sweep_coarse.csv was written by `python3 -m sorrel_trip.ripple_sweep`
(the first half of `make ripple-sweep`), with the ripple delay at 0 to 4.5 ns
in 0.5 ns steps. Its decks are the trip runs of the clean-clone `.ci/run` of
commit 921bb75, whose offset search started at decision 6, each with the
offset search moved to decision 10 as in the trip bench since commit 761c62f;
they were rerun from a copy. The samples are the largest-offset and the
largest-shift one at each corner, chosen by the script's own rule among the
runs that gave figures (tt sample 8 gave none in that run) and passed by
`--samples`: tt 1 and 13, slow_cold 1 and 9, fast_hot 12 and 13. Each line
holds the ten ripple searches in mV, five with the ripple rising and five
falling, each search 40 uV in resolution.

All 60 runs gave figures. At every corner and on both samples the worst
shift came with the ripple delay at 0 ns or at 4 to 4.5 ns, which put an edge
of one search from 1 ns before the clock edge to the clock edge itself, and
it stood 0.08 mV (two search steps) above the shift at the bench's 0.5 ns:

| Corner, sample | shift at 0.5 ns (mV) | worst shift (mV) | at ripple delay (ns) |
|---|---|---|---|
| tt 1 | 0.28 | 0.36 | 0, 4, 4.5 |
| tt 13 | 0.20 | 0.28 | 0, 3.5, 4, 4.5 |
| slow_cold 1 | 0.20 | 0.28 | 0, 4, 4.5 |
| slow_cold 9 | 0.20 | 0.28 | 4, 4.5 |
| fast_hot 12 | 0.36 | 0.44 | 0, 3.5, 4, 4.5 |
| fast_hot 13 | 0.28 | 0.36 | 0, 3.5, 4, 4.5 |

The worst, 0.44 mV, is within the 2 mV limit and the 0.5 mV stretch. It
differed from the bench's position then (0.5 ns) by more than the search's
40 uV, so the trip bench now puts its ripple at 4.5 ns, where search 2 meets
an edge 0.5 ns before its clock edge. That position gave the worst shift on
every one of the six samples above.

ripple_sweep_window.csv was written by the second half of
`make ripple-sweep`, with the ripple delay from 3.6 to 4.9 ns and from 0 to
1.9 ns in 0.1 ns steps. Search 2 then meets an edge from 1.4 ns before its
clock edge (2 ns before eq opens) to 0.1 ns before it, and search 0 one from
the clock edge to 1.9 ns after it, when the outputs are valid. Its decks are
the trip runs of `signoff sim signoff/sorrel_trip.toml trip` at the three
corners on commit 04ea5bc with reltol 3e-4 and the ripple at 4.5 ns, as
committed next. The script picked the largest-offset and the largest-shift
sample of that run at each corner: tt 1 and 13, slow_cold 1 and 9, fast_hot 2
and 13.

Of the 204 runs, 202 gave figures. fast_hot sample 2 at 0.3 ns and at 1.9 ns
stopped on numerical failures at reltol 3e-4 (a NaN in the npn's
self-heating, then a singular matrix at 0.3 ns, and a timestep too small in
the output-clamp npn at 1.9 ns). Rerun from the same decks at reltol 1e-4,
they gave 0.36 and 0.28 mV, which the CSV does not hold.

| Corner, sample | offset (mV) | shift at 4.5 ns (mV) | worst shift (mV) | ripple delays at the worst (ns) | least shift (mV) |
|---|---|---|---|---|---|
| tt 1 | 0.15 | 0.36 | 0.36 | 3.8 to 4.9 and 0 | 0.12 |
| tt 13 | 3.69 | 0.28 | 0.28 | 3.6 to 4.9, 0 and 0.1 | 0.12 |
| slow_cold 1 | -0.35 | 0.28 | 0.28 | 3.6 to 4.9 and 0 to 0.2 | 0.04 |
| slow_cold 9 | 2.87 | 0.20 | 0.20 | 3.6 to 4.9 and 0 to 0.5 | 0.12 |
| fast_hot 2 | 2.89 | 0.44 | 0.44 | 3.9 to 4.7 | 0.20 |
| fast_hot 13 | 5.57 | 0.36 | 0.36 | 3.6 to 4.9, 0 and 0.1 | 0.20 |

The worst edge therefore lies from about 1.2 ns before a rising clock edge to
the clock edge, and the bench's 4.5 ns sits inside that span on every sample,
with no position in 0.1 ns steps above it by even one search step. The
worst shift over the window is 0.44 mV, at fast_hot.

## Model records

delay_vs_overdrive.csv and offset_distribution.txt were written by
`make model-records` on the tree of commit ed0b4cd. The target runs the model
bench at the three corners, with its own delay bench at vcm 1.05 V, and then
reruns each corner's delay deck with the 5 mV step changed to 1 mV and to
20 mV (`python3 -m sorrel_trip.delay_points`). Every run gave figures. The
rows marked model come from each corner's parameters.json through
`python3 -m sorrel_trip.model delay-curve`, and the rows marked extracted are
the transistor delays with the preamp extracted.

| Corner | 1 mV, model / extracted (ns) | 5 mV | 20 mV |
|---|---|---|---|
| tt | 1.971 / 1.968 | 1.877 / 1.903 | 1.839 / 1.881 |
| slow_cold | 2.108 / 2.102 | 2.014 / 2.051 | 1.995 / 2.039 |
| fast_hot | 2.042 / 2.040 | 1.938 / 1.959 | 1.872 / 1.919 |

The model's curve is flat above about 10 mV because it holds the latch input
at the largest input of the latch run (320 mV), and below 20 mV of latch
input (about 0.6 mV of overdrive) it extrapolates the latch run's log law.

offset_distribution.txt holds 1000 draws of the sum of the offset
attribution's five groups (offset_attribution.md, schematic, tt), seed 1.
Their sigma is 1.56 mV against 1.59 mV in quadrature, 0.135 % of the draws
lie below -4.29 mV and 0.135 % above 4.23 mV, and no draw lies beyond 5 mV.

## Power-up record

powerup_cm_tt.csv was written by `make powerup-record` on the run folder of
`signoff sim signoff/sorrel_trip.toml powerup --corner tt` on the tree of
commit aad4c4a (reltol 3e-4), whose circuits and powerup bench are those of
commit 79d203e. It gave cm_error_mv 26.32, as CI's run of 79d203e did. The target reruns that deck with lines added that write
each start's output common mode less vset 1 ns before every rising clock edge
of cycles 1 to 100. The rerun took 342 s of analysis time. At cycle 10 the
two starts stand at -2.5 and -9.4 mV, and from about cycle 20 on they
alternate between about 0 and 2.5 mV with the input's sign.

## Plots

doc/delay_vs_overdrive.png, doc/ripple_shift.png and doc/powerup_cm.png were
drawn by `make plots` (python3 -m sorrel_trip.plots, matplotlib 3.11.2) from
delay_vs_overdrive.csv, the two ripple sweeps and powerup_cm_tt.csv.

## Ramp with ibias 20 % off (design review U2)

ramp_ibias.md and ramp_ibias.csv were written by `make ibias-ramp` on the
tree of commit f844fa5, with the preamp extracted: the ramp bench at tt,
slow_cold and fast_hot, with ibias at 8 and 12 uA and vcm at 0.7 and 1.4 V.
Every one of the 12 runs decided every input beyond 10 mV correctly. The npn
tail stayed 158.8 mV or more above its saturation voltage (fast_hot, 8 uA,
vcm 1.4 V). The largest npn Vce was 1.369 V (fast_hot, 12 uA, vcm 1.4 V),
within the kit's BVceo of 1.4 V and against 1.135 V at 10 uA in the same
corner: vcas, from the pmos mirrors, follows ibias, and the cascodes lift
the collectors with it. The crossings were not rerun with this design.
