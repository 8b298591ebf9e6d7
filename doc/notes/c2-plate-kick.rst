C2 plates kicked above vdd
==========================

The stress measurement in the powerup bench found the C2 plates (x2a, y2a,
x2b, y2b) 0.42 to 0.50 V above vdd at tt, 1.1 ns after the first falling
clock edge, and 0.52 V at worst with the start-up kick in place. The gates of
the switch dummies then saw 3.8 V.

Cause. Between smp opening and ref closing both switches of a C2 are open,
and C2 floats. Its common-mode capacitance is only the plates' parasitics,
some 10 to 15 fF, so the gate edges of the four switches and dummies on each
plate, which do not cancel while smp and smp_b are skewed, moved both plates
together by half a volt.

Fix. A 20 fF MOS capacitor from each plate to vss (MCX1 to MCX4). In the
powerup bench at tt on the schematic the plates no longer hold the worst
excursion, and the output common-mode error read 28.6 mV. 50 fF a plate read
36.7 mV in the second start, since those capacitors share charge between the
outputs and vset each cycle, and was not kept.
