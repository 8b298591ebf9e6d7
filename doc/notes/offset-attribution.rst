Offset above the hand sum: the latch's share
============================================

Design review T17 found the measured offset sigma (1.52 mV at tt then, 1.43 mV
now on the extracted core) above a hand sum of about 1.1 mV, in which the
strongArm was put at 0.1 to 0.2 mV referred to the input.

`make offset-attribution` ran the trip bench at tt on the schematic with one
device group's mismatch on and every other device's off, over seeds 1 to 20
(doc/runs/offset_attribution.md, commit 79d203e):

=====================  =========  =======================
group                  sigma      hand sum
=====================  =========  =======================
pair (M1, M2)          1.18 mV    1.0 mV
loads (RL1A to RL2B)   0.51 mV    0.27 mV
npn (Q1, Q2)           0.52 mV    0.30 mV
latch (strongArm)      0.77 mV    0.1 to 0.2 mV
every other device     0.04 mV
in quadrature          1.59 mV    1.1 mV
every device at once   1.59 mV
=====================  =========  =======================

The groups add in quadrature to the sigma with every device's mismatch on.
Each sigma comes from 18 or 19 samples, so it carries about 17 % of
statistical error, and the seeds do not give the same draws from group to
group (the kit draws for a seed in instance order, and the devices without
mismatch change that order), so the offsets of one sample do not add across
the groups. Only the sigmas compare.

Cause. The strongArm is the gap: about four times its hand figure. The likely
reason is that a latch referred through the preamp's settled gain comes out
too small, since the latch fires about 0.5 ns after eq releases the outputs,
when the second stage has built only part of that gain. The loads and the npn
pair also come out near twice their hand figures (1.9 and 1.7 times), beyond
the statistical error, and this note does not explain those two. The
preamp's gain at the moment lat rises was not measured here. The model's
parameter runs (the preamp's gain and pole, and the strongArm alone) will
give it.

Fix. None is needed for the limit: 1.43 mV against 3 mV on the extracted core
in CI. Should the margin ever be needed, the first lever is the strongArm's
input pair (1 um by 0.45 um), kept small for its kickback (design review T2).

Seven of the 120 runs stopped on a timestep too small in the output-clamp npn
(xqo2) of the schematic preamp, one or two a group, and are left out of the
sigmas and listed with the table. The extracted preamp at reltol 3e-4 gave
figures in all 60 trip runs that the ripple window sweep started from, and in
202 of that sweep's 204 runs (doc/runs/README.md).
