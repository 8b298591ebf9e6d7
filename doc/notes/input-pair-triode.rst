Input pair out of saturation at 0.7 V input, fast corners
=========================================================

Design review T16 found the PMOS input pair out of saturation at vcm 0.7 V at
the fast corners while the input was large. The pair bench (benches/pair.sp)
now prints, at the decision-phase operating point with equal inputs (the trip
point without mismatch), each input device's source-drain voltage less PSP's
vdss of a replica at the same gate-source voltage.

With the pair at 80 um by 0.5 um the margin read -63 mV at fast_hot and vcm
0.7 V (Vsd 0.125 V against vdss 0.188 V), and -4 mV at the crossing ff, -40 C,
3.6 V, in `signoff sim` of the pair bench over the three corners and six
crossings. The mirror change of "npn tail short of saturation by its output
conductance" had raised V0, and with it the bases, by some 50 mV.

Cause. The bases sit at Vbe + V0 and the pair's source at vcm + Vsg. At ff,
125 C Vsg is small while V0 is at its largest (rppd high), and W/L 160 put the
pair near weak inversion, where Vsg is smallest.

Fix. The pair is 40 um by 1 um (W/L 40, the same 40 um2 of gate, so the same
Vth sigma), which raises Vsg more than vdss. The margin reads 77 mV at
fast_hot and vcm 0.7 V, the smallest over the corners and crossings, and is a
row of the project's own (pair_saturated, at least 0 mV at vcm 0.7 and 1.4 V).
