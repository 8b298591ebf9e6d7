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

The worst, 0.44 mV, is within the 2 mV limit and the 0.5 mV stretch. Since it
differs from the bench's position by more than the search's 40 uV, CI must
search there too; that is not built yet and is listed in signoff/pending
(ripple_window).

The 0.1 ns steps through the latch window (the second half of the target)
have not been run; they are listed in signoff/pending (ripple_window).
