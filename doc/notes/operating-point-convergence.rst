Operating points that did not converge
======================================

After the mirrors and the input pair were resized, the operating point of
the benches that share benches/preamp_bias.inc (cmloop, noise, pair,
biasloop, preamp_noise) failed at some corners and crossings with "Transient
op failed, timestep too small": the noise bench at slow_cold and 125 C, the
pair bench at one crossing, and without noopiter the cmloop bench at most
corners.

Cause. In the decision phase the C2 plates sit between open switches and
have no DC path, and in the reset phase the servo that sets cmfb closes a loop
of very high gain through 1e11 H. Gmin stepping and the pseudo-transient start
then stalled.

Attempts, each on the failing runs' own decks:

1. rshunt of 1e12 ohm, then 1e10 ohm on every node: the noise and pair
   cases converged, the reset-phase state of cmloop at fast_hot did not.
2. Servo gain 10 instead of 100, run twice from the level found: cmloop
   converged but left 4.5 mV of error in one op, and other corners still
   failed. Withdrawn.
3. rshunt of 1e9 ohm with noopiter: every bench converged at every corner
   and crossing, at vcm 0.7 and 1.4 V. It draws 3.6 nA at most, and from
   1 kHz its 1 Gohm is above the impedance of the two C1 on cmfb. The noise
   estimate at slow_cold and 125 C read 10.6068 uV with 1e12 ohm and 10.6153
   uV with 1e9 ohm. Kept.
4. Once the transient benches took gmin 1e-11 (design note "Transient runs
   stopped on a timestep too small"), the op of cmloop and biasloop failed
   at tt again, and the cmloop op at the crossing ff, 125 C, 3.6 V with the
   passives slow. benches/preamp_bias.inc sets gmin back to ngspice's 1e-12
   for its decks; with it every op converged at the three corners and the
   six crossings.
5. With the pin cascode (design note "The bias pin's capacitance in the bias
   loop"), the op failed at tt in biasloop and cmloop and in 4 of 18 pair
   runs at 8 and 12 uA. A nodeset on the pin, vcg and bdrv near their levels
   mended those runs, but once the start-up kick and the plate capacitors
   were in, 3 to 9 of 36 runs of cmloop, biasloop, pair and noise (three
   corners, vcm 0.7, 1.05 and 1.4 V) stopped again on a singular matrix at
   xpre.r0b, whichever nodeset or stepping option was tried (more iterations,
   200 gmin and source steps, no noopiter, a transient op with the supply
   ramped).
6. The same 36 runs with the sparse solver in place of KLU all converged,
   and so did the rows' own runs (pair at 8 and 12 uA, noise at 125 C).
   benches/preamp_bias.inc selects it for its decks, and every configuration
   now runs on it (design note "The trip bench took too long on the
   extracted core").
