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
some 0.3 us. Runs of the powerup bench at tt on the schematic, each with one
change:

1. A start-up follower (MSU) from vdd into bdrv, its gate st pulled up by a
   long pmos and down by an nmos on nbias: 24 mV, but the pull-up left st at
   0.8 V in steady state and a standing current into bdrv, and vcas
   overshot to 3.05 V, so the npn Vce reached 1.34 V. Withdrawn.
2. The same with a weaker pull-up: st rose only after the mirrors had
   started on their own, 63 to 72 mV. Withdrawn.
3. st lifted by the supply ramp through a 100 fF capacitor (CSU) and pulled
   down by MST, an nmos of MB0's size on nbias, so that the follower stops
   as nbias nears its level and no current remains: 25.6 mV, npn Vce
   0.83 V, vcas 2.54 V as before. Kept.

With the pin cascode's gate on one Vgs (MV1) instead of two, the pin sits
0.17 to 0.29 V above bdrv and at 1.40 to 1.92 V over the corners and 8 to
12 uA, so a source on vdd keeps more than 1 V of headroom. The operating
point of the loop benches needed a nodeset at the pin, vcg and bdrv to start
its gmin steps (design note "Operating points that did not converge").
