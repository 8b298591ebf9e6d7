Output common mode moved when the input alternated between full scale and small values
======================================================================================

The pattern bench applies ten decisions of +-5 mV and then repeats full scale
up, +5 mV, full scale down, -5 mV, -100 mV, +5 mV, +100 mV and -5 mV, each
input set at the start of the reset phase, and holds the output common mode
to 50 mV over cycles 10 to 100 at the three instants of cm_powerup
(cm_pattern). On the extracted preamp it read 74.0 mV at fast_hot with
ibias 8 uA and vcm 0.7 V (`signoff sim signoff/sorrel_trip.toml pattern` on
commit c4aee4e), 68 mV of it 1 ns before the clock edge, with every decision
right.

Cause. The base clamp was two npn base-collector diodes from base to base
(QK1, QK2). A full-scale input steers the whole first-stage current into one
load, and the clamp held the bases 0.63 V apart about their unchanged common
mode, so the higher base rose about 0.35 V. The npn pair's common emitter e2
followed it, from 0.40 to 0.71 V at fast_hot and 8 uA on the schematic, and
fell back when the input went small. Each such step drew the charge of e2's
capacitance (the 400 um tail and the npn emitters) through the npn pair and
the cascodes, and kicked the output common mode by 100 to 250 mV. The
common-mode loop, slower at 8 uA, left 35 to 45 mV of it at the clock edge on
the schematic, of the opposite sign after a large and after a small input,
and the refresh of C2 once a cycle removed only its mean.

If the clamp diode of one base goes to a tap a fraction f up the other
base's load, the clamp current sees only that part of the load, and the
higher base stops at Vb - (2 Vb - Vd) / (1 + f) above its rest Vb, against
Vd / 2 for f = 1 (the old clamp). At rest the diode sees (1 - f) Vb, so the
lower the tap, the harder the clamp and the more current it carries at rest.

Attempts, the first two on the schematic at fast_hot, 8 uA, vcm 0.7 V, from
copies of the pattern deck that signoff wrote:

1. The tail MT at half width (200 um) to halve e2's capacitance: 153 mV
   against 56 mV before. Not kept, and not analysed further.
2. Each clamp into the midpoint of the other load (f = 1/2): e2 moved 0.07 V
   in place of 0.31 V and the error 1 ns before the clock edge fell to 9 mV
   at most. In `make signoff` on commit 8d9cf49 the 18 pattern runs gave 19.4
   to 46.7 mV, but at rest each diode sat at half a base voltage, about
   0.5 V, and at fast_hot carried enough current that the clamp npn's
   mismatch moved the offset: the trip bench's sigma at fast_hot rose from
   1.67 to 3.71 mV (14 runs with figures), at tt from 1.34 to 1.54 mV, and
   its largest ripple shift from 0.12 to 0.52 mV. On fast_hot sample 2 the
   tap alone moved the offset from -1.49 to -3.49 mV. Not kept.
3. Each load as three 6.7 kohm units with the tap a third of the way down
   (f = 2/3): the higher base rises about 0.16 V, and at rest each diode sees
   a third of a base voltage, about 0.3 V. The trip bench at fast_hot gave a
   sigma of 1.38 mV over 19 samples, but the pattern bench at the crossing
   ss, 3.0 V, 125 C with 8 uA read 50.14 mV (`signoff sim` of
   signoff/ss_hot_low_supply.toml on commit 68aab49). Not kept.
4. The tap at 0.4 of R_L from the top (f = 3/5): three units of 30.72, 23.04
   and 23.04 um, so the layout of attempt 3 keeps its joins. The higher base
   rises about 0.12 V, and at rest each diode sees 0.4 of a base voltage,
   about 0.4 V. Kept, with the cascode bias of design note "npn Vce followed
   ibias through the cascode gate".

R_B stays two 10 kohm units against R_L's three. The three units' extra
heads make R_L about 0.4 % larger than R_B, a few millivolts on the bases.

With attempt 4 the pattern bench reads, on the extracted preamp with 8 uA
in the clean-clone `.ci/run` of commit a6304f3, 46.4 mV at the crossing ss,
3.0 V, 125 C, 37.1 mV at fast_hot and 47.6 mV at slow_cold, vcm 0.7 V. The
slow_cold figure is cycle 10, the last of the +-5 mV decisions of power-up,
as it was with attempt 3, where from cycle 13 on the figure stayed within
30 mV. Over every corner, ibias and vcm that run gave 22.7 to 47.6 mV. In
the same run the model bench's delay run at tt stopped in the output-clamp
npn, a numerical stop that moves with every change to the preamp (design
note "Transient runs stopped on a timestep too small").
