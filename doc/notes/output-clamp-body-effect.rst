NMOS output clamp clamped too late
==================================

The plan's clamp of two anti-parallel diode-connected sg13_hv NMOS across
outp and outn held the railed outputs only at about 1.15 V differential in a
preamp transient at tt, well above the 0.6 to 0.9 V that the Vce and tail
budgets assume.

Cause. The NMOS bodies sit at vss while the outputs sit near 2.4 V, so body
effect raises each diode's threshold by several hundred millivolts.

Fix. The clamp is two anti-parallel diode-connected npn13G2 (QO1, QO2), which
clamp near one Vbe and carry no body effect. The base clamp (QK1, QK2) is
built the same way. The ramp bench tracks the railed state through whole
cycles (npn_vce, npn_tail_saturated).
