The trip bench took too long on the extracted core
==================================================

With the extracted preamp the trip bench took 245 to 270 CPU seconds a run,
and its 60 runs alone some 4.3 CPU hours, against a CI budget near 2 hours for
every bench.

Cause. Device evaluation takes 83 % of the time (ngspice's rusage: 167 of 201
s in matrix loads), and the extraction has one PSP instance a finger: 148 MOS
in the preamp against 54 multi-finger ones in the schematic. The schematic
run took 110 s. Time points gather within 3 ns of each clock edge (some 290
of the 330 a cycle), so a larger maximum step saves nothing (248 against 255 s
with 2 ns).

Attempts on sample 1 at tt, each against offset 1.23 mV and shift 0.11 mV:

1. KLU: 232 s, the same figures. Kept for every bench but the .noise decks,
   which run on ngspice's sparse solver only.
2. trtol 14: 160 s, offset 1.25 mV. reltol 1e-3: 118 s, offset 1.25 mV, but
   over four samples one stopped on a timestep too small in an npn. Neither
   was kept.
3. Shorter searches (design review R4, T14): the offset search from 5.12 mV
   in 10 steps, and each ripple search from 0.32 mV in 4 steps (40 uV
   resolution, +-0.6 mV range, above the 0.5 mV stretch limit), with 3
   settling cycles around the ripple's switching: 71 cycles instead of 112.
   A shift beyond the range voids the run, so the shorter range can fail a
   row unmeasured but never pass it unseen. The offset search first started
   at decision 3: in the full `signoff run` that followed, the search after
   the ripple disagreed with it by more than 20 uV in 12 of the 60 runs,
   which were voided. From decision 6, the clean-clone `.ci/run` of commit
   921bb75 voided 1 of 60 (tt sample 8: 0.01 mV against -0.035 mV after the
   ripple); its own deck from decision 10 or 14 found -0.03 mV, within the
   search's 10 uV of the -0.035 mV after. It starts at decision 10. The runs
   of that `.ci/run` took 128 CPU seconds each on average.

The ramp bench went from 100 decisions to 50 (0.82 mV apart, 26 of them beyond
10 mV) for the same reason.

4. reltol 3e-4 (all configurations). On trip samples 1 and 2 at tt, with the
   other runs of the machine beside them: offsets 0.15 and 1.65 mV at 1e-4,
   3e-4 and 3e-5, and 0.13 and 1.63 mV at 1e-3; 76 s at 3e-4 against 107 to
   130 s at 1e-4, 158 s at 3e-5 and 51 s at 1e-3. The ripple searches differ
   by up to two 40 uV steps in single searches between any two tolerances,
   3e-5 against 1e-4 included. The powerup run at tt took 345 s against 664 s,
   with the common-mode error 26.3 mV at both. The 60 trip runs of
   `signoff sim ... trip` (eight at a time) then took 80 CPU minutes, with
   offset sigmas 1.43, 1.24 and 1.88 mV against 1.43, 1.25 and 1.88 mV in
   the clean-clone `.ci/run` of commit 761c62f at 1e-4. Kept. The maximum
   step of 2 ns in place of 1 ns saved nothing again (106 against 107 s).

The schematic preamp does not take reltol 3e-4. In the first offset
attribution run at 3e-4 (schematic, tt, the pair group's mismatch alone), 5
of 20 trip runs stopped on a timestep too small in the output-clamp npn
(xqo2), and 2 more voided on a cycle in which dp and dn both stopped near
1.56 V, with the strongArm's own mismatch off. At 1e-4 the four of them that
were rerun (samples 1, 10, 15 and 17) gave figures. The attribution
configurations therefore stay at 1e-4, and attribution/all.toml runs every
device's mismatch at the same tolerance on the same schematic netlists. At
1e-4, 7 of the 120 attribution runs still stopped in xqo2 (design note
"Offset above the hand sum: the latch's share"). The extracted preamp in CI
runs at 3e-4.

5. The sparse solver again, once the pin cascode, the start-up kick and the
   rated clkgen were in. Trip sample 2 at tt on the schematic took 63 CPU s
   against 170 s under KLU, with the same offset (-1.47 mV) and shift
   (0.02 mV), and sample 1, which under KLU stopped at 875 ns on a timestep
   too small in the output-clamp npn, ran through in 53 s. So did a delay
   run at fast_hot that had stopped the same way. Every configuration now
   runs on the sparse solver.
6. With the rated cells, the mirrored preamp layout and the stress
   measurement, a trip run on the extracted preamp took 205 to 265 CPU s at
   tt (sample 1, the machine shared with other runs), against some 128 s in
   the last clean-clone CI. On that sample's deck KLU took 249 s and sparse
   264 s, and the largest step at 1 ns instead of 0.2 ns saved 11 %; the
   figures were the same in every case. Ripple searches of five steps, to
   20 uV, had made each run 81 cycles; they went back to four (71 cycles).
