Latch nodes beyond the rails
============================

A copy of the trip bench that saved every node of the strongArm and the SR
latch, with nominal devices, the extracted preamp and the 100 mV ripple on a
3.6 V supply, found the winning strongArm output 0.29 V above the
instantaneous vdd at fast_hot and 0.30 V at ff, -40 C, 3.6 V, once in every
cycle (3.94 V on the gates of the cross-coupled pair and of the SR latch's
input inverters). The stack nodes ns and nr of the SR latch's NAND gates sat
0.25 and 0.33 V below vss. Moving every gate to the lengths rated for 3.6 V
(0.6 um nmos, 0.5 um pmos) at the same W/L raised the overshoot to 0.32 V at
fast_hot.

Causes
------

Three mechanisms were found in a bench of the strongArm, the SR latch and
clkgen alone, by slowing one edge at a time.

1. When lat falls, the losing output and its inner node recharge from near
   0 V in about 0.1 ns. The channel of the cross-coupled nmos whose gate is
   the winning output rises with them and its charge lands on that output,
   which only its precharge pmos holds once the rising loser has turned off
   the cross-coupled pmos. This was 0.27 V of the 0.30 V.
2. When lat rises, its edge of about 25 V/ns couples through the gates of
   the precharge pmos into dp and dn (0.10 V) and into xp and xn (0.2 V)
   while those pmos still conduct. An RC of 200 ps on their gates alone
   removed it, with the tail still driven by lat, at an unchanged delay.
3. A NAND's stack node floats once both series nmos are off. The gate that
   falls last pumps it below vss, and the junction holds it there until the
   latch flips back.

Fix
---

1. The cross-coupled pmos M5 and M6 are 4 um wide, so they hold the winner
   for longer while the loser recovers, and the precharge pmos are of minimum
   width, so the loser recovers more slowly.
2. The precharge gates see lat through RP (rppd, 0.5 um by 10 um, 5.3 kOhm)
   and their own capacitance. The tail MT still switches on lat's edge. At
   4 um, rather than the 5.4 um of a plain scaling, it injects less channel
   charge into the tail when it turns off.
3. MNS3 and MNR3 tie each stack node to vss while the upper nmos of its
   stack is off. Their gates are the inverted latch inputs (dpb, dnb), which
   are high exactly when the upper gates (dpd, dnd) are low.

The same bench copy then gave, in volts:

========== ============ ============ ===================
Corner     above vdd    below vss    gate voltage - vdd
========== ============ ============ ===================
fast_hot   0.12 (dp)    0.25 (tail)  0.12
ff, -40 C  0.14 (dp)    0.25 (tail)  0.14
tt         0.12 (dp)    0.25 (tail)  0.12
slow_cold  0.11 (dp)    0.28 (tail)  0.11
========== ============ ============ ===================

What remains above vdd is the rest of mechanism 1. The tail is the drain of
MT and no gate's node. It is pulled below vss by MT's channel charge when
lat falls, before the slowed precharge turns on.

Attempts not kept
-----------------

The trip deck at fast_hot was rerun on each candidate with one wire load
changed by up to 20 % to vary the step sequence, because the runs that fail
do so at random instants, always while the latch resolves a near-zero input.

- A pmos equalizer between dp and dn on the precharge gate removed
  mechanism 1 (0.03 V), but five of eight runs stopped with a timestep too
  small at the preamp's output-clamp npn (design note "Transient runs stopped
  on a timestep too small").
- An input pair of 1.4 um (1.9 times the old area) stopped in two of four
  runs in the same way, and 1.2 um in one of five. At 1 um none of eight
  stopped. The wider pair also raised the common-mode kickback 1.7 times.
- A 3 um tail lowered the tail's undershoot by 0.02 V, but a delay run at tt
  then held dp and dn balanced near 1.8 V to the end of the cycle, and so did
  two trip runs of earlier versions with a 3 um tail. One of those decks
  resolved normally with the step limited to 20 ps, so the balanced state is
  an artefact of Gear steps of up to 1 ns across the slow regeneration of a
  weaker latch. The rated lengths raise the regeneration time constant from
  about 60 to 110 ps at fast_hot.

Held decisions in the searches
------------------------------

With the rated lengths the strongArm regenerates about 1.8 times slower. In
the trip bench at fast_hot on the schematic preamp, sample 2 stopped at
cycle 24 with dp and dn held near 2.1 V through the whole decision phase,
its input within microvolts of the trip point. The same deck with the
transient's largest step at 0.2 ns instead of 1 ns decided and gave its
figures (81 CPU s against 64 s). A circuit without noise can only hold that
balance in a simulation, so the trip and delay benches now step at 0.2 ns at
most.

The strongArm's tail in the overload
------------------------------------

The stress measurement of the powerup bench, whose last four decisions
overload the inputs, found the strongArm's tail 0.455 V below vss at tt and
slow_cold on the schematic: with one input device cut off, the tail floats
once MT turns off, and MT's channel charge pushes it down. 24 fF of MIM from
the tail to vss (CT) held it to 0.25 V at tt and 0.22 V at slow_cold, with the
output common-mode error at 28 and 35 mV.
