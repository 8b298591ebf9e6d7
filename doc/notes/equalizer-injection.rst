Equalizer charge moved the common mode before the latch fired
=============================================================

With the sampling of the powerup bench extended to the instant before lat
rises, the common mode at tt stood 55 mV further from vset than at the
reset-phase sample 1 ns before the clock edge, in every cycle once settled.

Cause. The equalizer PMOS (4 um) carries the reset current at the 2.3 to
2.5 V output level with about 1.6 V of overdrive, and its channel charge went
into outp and outn when eq opened, about 6 fC a side on some 150 fF.

Fix. MEP is now 2 um and MEN 1 um, with half-size dummies (MED1 to MED4) on
each output driven by the opposite phase. The same sample then stands 12 mV
from the reset-phase one.
