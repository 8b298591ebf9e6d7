npn Vce followed ibias through the cascode gate
===============================================

npn_vce_pattern holds the largest npn collector-emitter voltage of the
pattern bench (design note "Output common mode moved when the input
alternated between full scale and small values") to 1.5 V at ibias 8, 10
and 12 uA. On the extracted preamp it read 1.624 V at fast_hot, 12 uA,
vcm 1.4 V (`signoff sim signoff/sorrel_trip.toml pattern` on commit
c4aee4e), for 1 to 2 ns each time the input stepped from full scale to
5 mV.

Cause. vcas was MCR's Vgs plus the current of MPC through RCR, and MPC
copied the bias line pb, so vcas followed ibias: about 2.50 V at 10 uA and
2.83 V at 12 uA at fast_hot. The off side's collector, whose cascode carries
only its 2 uA bleed, stood about a threshold below vcas, near 1.9 V. When a
full-scale input was released, e2 fell from about 0.7 V to below its rest
before the first stage settled. At vcm 1.4 V both bases also dip as the
first stage's tail recharges the input pair's common source, and its wells,
by 0.7 V, which took e2 to 0.14 V on the schematic.

Fix. MPC copies the Vbe / R_B current of the first stage's generator from
pg, so RCR's drop is a resistor ratio times Vbe and no longer moves with
ibias. The attempts, with the tapped base clamp in place:

1. MPC at 5 um, RCR's drop about 1.5 Vbe: in `make signoff` on commit
   8d9cf49 the 18 pattern runs gave 1.00 to 1.17 V (1.128 V at fast_hot,
   12 uA, vcm 1.4 V) and the ramp 0.87 V at most. At fast_hot the
   collectors sat at 0.84 to 0.90 V with +-5 mV inputs, against 0.95 to
   1.05 V before, near the npn's saturation, and the trip point of fast_hot
   sample 2 moved 25 uV between the searches before and after the ripple,
   which voids a run. Not kept.
2. MPC at 6 um, about 1.8 Vbe: the same sample held its trip point within
   5 uV, as it did at 7 um and with the old bias from pb, and the 20
   fast_hot samples gave figures but for one that stopped in the
   output-clamp npn. Kept. In the clean-clone `.ci/run` of commit a6304f3
   the pattern bench gave 1.15 to 1.35 V over every corner, ibias and vcm
   (1.27 V at the crossing ss, 3.0 V, 125 C), the ramp 1.08 V and power-up
   1.04 V at most.
