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
