SR latch load gave the comparator memory
========================================

The first trip bench at tt ended every ripple search at -1.29 mV before the
ripple inversion and at +1.29 mV after it, for all five phases, and a copy of
the run with the ripple removed gave the same figures. The comparator was
repeating its previous decision: after a run of high decisions it still said
high at 1.27 mV below the trip point.

Cause. The strongArm outputs drove the NAND gates of the SR latch directly.
The input capacitance of a NAND input depends on the state of its other
input, because the series NMOS source floats or sits at ground, so dp and dn
were loaded unequally according to the last decision. A transient at tt with
0 mV after ten decisions at +5 mV showed dp - dn already at +43 uV 0.5 ns
after lat rose, whatever the present input.

Fix. Two inverters now buffer each of dp and dn ahead of the latch, so the
strongArm sees one inverter a side whatever the latch holds. The same
transient then decided -0.5 mV correctly after +5 mV, and the trip bench at
tt gives a shift of 0.01 mV (`signoff sim signoff/sorrel_trip.toml trip
--corner tt --samples 0`).
