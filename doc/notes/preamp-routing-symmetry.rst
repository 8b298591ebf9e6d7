Offset and hysteresis from the preamp's routing
===============================================

With nominal devices the extracted preamp gave the comparator a systematic
offset. Redrawn for the schematic of commit ab86505 with its routing kept, it
put the trip point of the delay bench at 0.60 mV at tt, against 0.04 mV on the
schematic. The channels gave the two halves of each pair different
neighbours, for example 10.7 fF from b1 to c2 against 0.49 fF from b2 to c1,
15.4 fF from outn to nq against 0.45 fF from outp, and 7.3 fF from outp to
y2a against 0.28 fF from outn to y2b.

Cause. Averaging every capacitor of a pair net with its mirror in the
extracted netlist moved the trip point to -0.04 mV. Averaging only those
between the outputs and the six clock phases moved it to 0.12 mV, so the
clock feedthrough into the outputs carried most of the offset.

Fix. The halves of each pair are mirror images, and their tracks lie side by
side between vss shields with the same extent (README, Layout). The trip
point at tt then read -0.04 mV, but the hysteresis rose from 0.08 mV to 0.14
and 0.16 mV, and to 0.18 and 0.20 mV (the limit is 0.2 mV) once a dummy npn
beside each device of the npn pair had lengthened the b tracks. Each of b1
and b2 then had 45.6 fF, 32.5 fF of it to the other. The b nodes hold the
previous decision with the time constant of R_L and that capacitance. In the
netlist, the b capacitance to vss or between b1 and b2 scaled to 30 % gave
0.12 and 0.10 mV, while the same for c1 and c2 changed nothing.

The npn row was moved up under its channel, so that its risers are about
5 um long instead of 40 um, the loads were placed beside the base clamps, and
the tracks of b and of the outputs were given an empty slot on either side.
b1 and b2 now have 19.9 fF each (9.7 fF between them) and the outputs 66 fF
(13.8 fF). At tt the trip point reads -0.04 mV and the hysteresis 0.04 mV, and
each half's capacitance to every other net agrees with its mirror within
0.11 fF.
