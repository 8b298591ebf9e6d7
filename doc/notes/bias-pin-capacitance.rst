The bias pin's capacitance in the bias loop
===========================================

The bias loop (MBH, nbias, MB0, RZ, CZ) had the ibias pin for its
high-impedance node, and every bench fed the pin from an ideal current
source. With capacitance at the pin its phase margin fell to 35.8 deg at tt
and 17.9 deg at ff, -40 C, 3.6 V with 0.5 pF, because the pin's capacitance
and RZ made a pole near 16 MHz at 0.2 pF.

Fix, first part. The pin now feeds the loop through a common-gate pmos (MPK)
whose gate vcg sits a fixed Vgs above vss, so the loop node bdrv no longer
moves the pin. Every bench feeds the pin from 10 uA with 20 Mohm to vdd and
1 pF to vss. The biasloop bench sweeps the pin's capacitance from 0 to 1 pF
and prints the worst.

The first cut drew vcg from a two-diode stack fed from pb. The sweep at tt
then read 75 deg at 0 pF and 52 deg at 1 pF: pb follows nbias, so vcg and the
pin followed it too, and the pin's capacitance closed a second path round the
loop. About 2 pF on vcg (MCG) filters that path, and the sweep reads 64 to
69 deg at every corner and at 8 and 12 uA.

Fix, second part. The powerup bench at tt on the schematic then read an
output common-mode error of 45 mV, against 19.5 mV for the last design with
an ideal source. The per-cycle record showed the cause: the large first
excursion of the outputs came at cycle 7 instead of cycle 2, because the
10 uA alone had to charge the pin's 1 pF and CZ before the mirrors started,
some 0.3 us. A start-up kick now charges bdrv, and the pin through MPK,
whose gate is still low. Runs of the powerup bench on the schematic, each
with one change (common-mode error, largest npn Vce):

1. An nmos follower (MSU) from vdd into bdrv, its gate pulled up by a long
   pmos and down by an nmos on nbias: 24 mV at tt, but the pull-up left a
   standing current into bdrv, vcas overshot to 3.05 V and Vce reached
   1.34 V. Withdrawn.
2. The same with a weaker pull-up: the kick fired only after the mirrors had
   started on their own, 63 to 72 mV at tt. Withdrawn.
3. The follower's gate lifted by the supply ramp through 100 fF: 25.6 mV at
   tt, but 72.6 mV at slow_cold, where the follower's threshold with its
   body effect left it weak, and Vce 1.59 V at fast_hot. Withdrawn.
4. A pmos kick (MSK) through 100 kohm (RSK), its gate held low through the
   ramp by a capacitor (CSK) and pulled to vdd by MSTP once the mirrors draw
   current on pb: 24 to 34 mV at the three corners, but vcas reached 3.2 to
   3.5 V and Vce 1.34 to 1.59 V. The bias loop still overshot (nbias 80 mV
   above its level, pb 250 mV below), and the pmos mirrors with it; a wider
   MSTP, which ends the kick sooner, changed nothing.
5. Attempt 4 with 0.7 pF on vcas (MCV): 26, 34 and 28 mV at tt, slow_cold
   and fast_hot, Vce 0.82, 0.89 and 1.04 V, vcas no higher than it settles.
   Kept. 0.4 pF left Vce at 1.40 V at fast_hot, and 1 pF with the follower
   of attempt 3 slowed vcas so much that slow_cold read 72 mV.

The pmos kick draws no current once stb is at vdd. With the pin cascode's
gate on one Vgs (MV1) instead of two, the pin sits 0.17 to 0.29 V above bdrv
and at 1.40 to 1.92 V over the corners and 8 to 12 uA, so a source on vdd
keeps more than 1 V of headroom. The operating point of the loop benches
needed a nodeset at the pin, vcg and bdrv to start its gmin steps (design
note "Operating points that did not converge").
