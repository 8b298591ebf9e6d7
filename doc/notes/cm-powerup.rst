Output common mode after power-up misses its limit
==================================================

cm_powerup is the worst of \|Vcm - vset\| over cycles 10 to 100 of both
starts, sampled 1 ns before each rising clock edge, 0.05 ns before lat rises
and through the strongArm's integration (lat rising until dp + dn falls below
1.5 vdd). It missed in the first three attempts and is met since the fourth.
The attempts, each a powerup run at tt unless named:

1. First cut: 287 mV. The tail mirrors slewed for 19 cycles after the supply
   ramp (see "Bias mirrors slewed for 19 cycles after power-up") and the
   equalizer injected charge when eq opened (see "Equalizer charge moved the
   common mode before the latch fired").
2. Gate follower on the mirrors, C2 at three times C1, equalizer at half
   width with dummies: 184 mV at tt, 152 mV at slow_cold and 179 mV at
   fast_hot in the first full `signoff run`. The hold start is the worst:
   its cycle 10 stands 147 mV from vset in the reset phase. From cycle 30 on
   both starts repeat a three-cycle pattern that reaches 38 mV in the reset
   phase, 41 mV before lat rises and 89 mV during the integration.
3. Kickback neutralization: a copy of each strongArm input device with its
   source and drain on the strongArm clock, which returns the channel charge
   that the input device draws when lat rises. It over-corrected, with a
   +38 mV spike while lat was rising and 112 mV at worst, and was withdrawn.

4. The second design review's repairs (T1, T2, T3, T6): the bias loop
   compensated (RZ, CZ); vset from a 20 kohm divider with 2 pF and vbrep from
   a load replica at 40 uA with 2 pF, so that the sample phase no longer
   drags them; 100 fF from each preamp output to vdd against the strongArm's
   kickback; PMOS-only ref and smp switches with half-size dummies; 2 uA
   bleeds under the cascodes. With the preamp drawn and extracted, 41 mV at
   tt (`signoff sim signoff/sorrel_trip.toml` of the powerup bench at tt).
5. After the mirrors went to L = 1 um and the input pair to 40 um by 1 um
   (design notes "npn tail short of saturation by its output conductance"
   and "Input pair out of saturation at 0.7 V input, fast corners"):
   26.3 mV at tt, 40.1 mV at slow_cold and 34.5 mV at fast_hot in the
   clean-clone `.ci/run` of the README, and 23 to 35 mV at the six crossings
   (doc/crossings/).

What follows was read before attempt 4. The second stage was not equalized
in the reset phase at this input: with +-5 mV in, outp and outn stay 100 to 140 mV apart through
the equalizer, and the common mode that the loop holds depends on which side
carried the current. When lat rose the strongArm pulled both preamp outputs
down by about 80 mV for some 0.2 ns. The cmfb node is dominated by about
0.6 pF of load-gate capacitance against 0.2 pF of C1, so the loop corrected
both only over several cycles.
