Clock generator nodes beyond the rails
======================================

A copy of the trip bench that saved every clkgen node, with nominal devices,
the extracted preamp and the 100 mV ripple on a 3.6 V supply, found lx, the
node between the lat gate's series pmos, at 3.91 V at fast_hot and 4.03 V at
ff, -40 C, 3.6 V, and smpd and refd 0.24 and 0.40 V below vss, once in every
cycle. Every device was then at 0.45 um (nmos) and 0.4 um (pmos), which the
process specification does not rate to 3.6 V; all now have 0.6 and 0.5 um.

Causes and fixes.

1. lx. In the reset phase the rail-side pmos (gate eqd) turned off after
   the output-side one (gate ckb), so lx floated at vdd, MPL1's channel
   charge lifted it, and it stayed there while the ripple pulled vdd down.
   The stack is reordered so that ckb, which turns off first, sits at vdd,
   as in the ref, smp and eq gates.
2. smpd and refd. At the rising edge rx falls with ref through the
   conducting MPR2, whose channel charge lands on smpd, held low only by a
   0.5 um nmos; refd gets the same through MPS2. The holding nmos (MNS4,
   MNR4) went to 1.4 um and the series pmos to 3 um.

After both, the largest excursion is 0.110 to 0.125 V at the four corners
and the largest gate voltage 0.12 V over the instantaneous vdd (trip copy,
nominal devices). lx reads 3.76 V at fast_hot, smpd -0.11 V, refd -0.07 V.

Attempts that failed.

1. Reordering the lat stack with its widths only scaled moved the kick from
   lx into eqd, to -0.24 V at fast_hot. It needed a smaller MPL1, a stiffer
   MND2 and a slower fall of latn (MNL2 at 0.7 um).
2. eqd stiffened further (MND2 2.8 um, MPD2 2.5 um): its falling edge kicked
   latn to -0.16 V. MND2 at 2 um and a larger latx inverter settled it.
3. eq_b moves 0.15 V beyond the rails (as before the change), mostly through
   the preamp's equalizer devices. A slower eq fall (MNE1 1 um) and a
   stiffer eq_b inverter (3 and 2 um) brought it to 0.09 V.

The remaining 0.1 V are ordinary Miller kicks at clock edges, which the
longer gates make larger: ckb alone, driven by the bench's 0.2 ns clock
edge, reaches 0.095 V above vdd, and the bench's clock itself stands 50 mV
above vdd at each low of the ripple. So the stress rows on the largest gate
voltage read 1.03 to 1.06 times the supply's peak, and are listed as unmet.
