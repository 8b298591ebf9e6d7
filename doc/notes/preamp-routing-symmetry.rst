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

The layout was then brought to a schematic with a start-up circuit (CSU,
MSU, MST), a single cascode gate diode MV1 and the plate capacitors MCX1 to
MCX4 on C2. The capacitors were placed at the ends of the CMFB switch row,
mirrored about x = 178 um. Extracted, y2a then had 1.75 fF to vdd against
1.32 fF for y2b. Magic takes coupling up to 8 um from a wire, and the two
ends did not see the same surroundings: the loads stood 3 um left of MCX2,
while the vdd well ended 0.6 um right of MCX4. The vdd track of the top
channel also ended at x = 186 um, so the capacitor leads of x2a, y2a and outp
crossed it and those of x2b, y2b and outn did not. The loads were moved more
than 8 um from MCX2, the well was carried on 7 um past MCX4, and the vdd track
was carried on to x = 210 um. The bias spines of vcg, bdrv, nbr and vdd, which
the loads had come to lie under (0.08 fF more from outp to vcg than from
outn), were moved left of the loads. The cell grew from 233.5 um to 242.5 um
wide. Each half's capacitance of 1 fF or more to every third net now agrees
with its mirror within 3.3 %. The largest difference, b1 to e2 against b2 to
e2 (2.96 and 2.87 fF), was there before. With nominal devices the delay bench
reads a trip point (mean of both approaches) of 0 to 0.01 mV and a
hysteresis of 0.02 mV at tt and up to 0.06 mV at slow_cold.

The start-up was then redrawn for the pmos kick (MSK, RSK, CSK, MSTP) and
MCV was added on vcas. The kick takes the place of MST, MSU and CSU right of
MB0 in the nmos row, with MBS and MBH moved 8 um to the right, MSK and MSTP in
a small vdd well of their own, and RSK as twelve rppd segments of 16.2 um,
because the row is too low for RZ's 24.3 um ones. MCV, 17 um wide for its
16 um gate, ends the npn row's nmos on the right, where vcas already had its
track, and the cell grew to 246 um wide. Nothing new lies within 8 um of a
pair net: nk and stb have no capacitance to any of them, and each pair
capacitance of 1 fF or more reads as before to 0.01 fF. The delay bench reads
the same trip point and hysteresis as before.

The mirrored routing then missed cm_powerup on the extraction, with 87, 96
and 93 mV at tt, slow_cold and fast_hot. Each gate riser of the CMFB switches
and their dummies ran up beside the signal risers of its own and the next
device, so each output had 5.2 fF to ref against 2.0 fF to ref_b, and each
C2 plate 4.3 fF to ref and to smp against 1.9 fF to ref_b and to smp_b. The
two phases of a pair switch in opposite directions at nearly the same
instant, so only the difference is left on the node at every edge. Every
switch of the row and of the equalizer now has its gate contacted below its
active, and the six phases run on tracks at the top of c2, under the row.
Each of outp, outn, the plates, cmfb, vset and vbrep then has under 0.2 fF to
any phase and the same to both phases of a pair within 0.07 fF. At tt the
error at cycle 100 reads 2.0 mV in reset and 3.1 mV at lat.

What then sets cm_powerup is the second start, whose cmfb is held at vdd until
10 ns before cycle 1: the loop removes about a third of the error in each
cycle, and cycle 10 is the first that is measured. Removing groups of
capacitors from the extracted netlist at slow_cold showed which of them slow
the loop. The leads of C1 and C2 had run at a 0.6 um pitch in the order x2a,
y2a, outp, cmfb, which gave outp 9.0 fF to y2a and 9.3 fF to cmfb, both in
parallel with C1 in refresh, and the vss shields beside the plate tracks in c3
gave x2a 17 fF to vss. The leads now run in the order outp, x2a, y2a, cmfb
(outp 0.5 fF to y2a and 2.4 fF to cmfb), and the plate tracks and cmfb stand
one slot from their shields (x2a 9.2 fF to vss). cm_powerup reads 33.4, 44.8
and 33.3 mV at tt, slow_cold and fast_hot. The same start with the schematic
reads 32.0, 40.2 and 34.6 mV over cycles 10 to 12, and with every capacitor of
the extraction removed 36.0 mV at slow_cold. Most of what remains at slow_cold
is the capacitance of pgate to vdd (21.5 fF), of the plates and cmfb to the
supplies, and of the bias lines, each worth 1 to 2.5 mV in those runs. The
outputs have 58.7 fF against 82.7 fF before, b1 and b2 29.6 fF as before, and
the delay bench reads a trip point of 0.01 to 0.04 mV and a hysteresis of 0.02
to 0.04 mV.
