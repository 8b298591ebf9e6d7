npn tail short of saturation by its output conductance
======================================================

Design review T10 asked for the tail's saturation to be judged by output
conductance. The ramp bench now takes the tail's saturation voltage as the
drain voltage above which a replica's output conductance stays within twice
its mean from 0.9 to 1 V. By that measure the tail (400 um by 4 um) missed
npn_tail_saturated: -43 mV at tt on the extracted core (its lowest drain
voltage 0.367 V against 0.41 V), in `signoff sim signoff/sorrel_trip.toml
ramp --corner tt` with the extracted preamp.

Cause. A long device at 100 uA keeps a soft knee: DC sweeps of the kit's
hv nmos alone at 100 uA put the point where gds is twice its value at 1 V at
0.405 to 0.435 V for 400 um by 4 um over tt, ss -40 C, ff 125 C, ss 125 C and
ff -40 C. The tail's drain sits at V0 = I0 R_B, 0.31 V at slow_cold (rppd
low) to 0.53 V at fast_hot (rppd high).

Attempts, each with the same DC sweeps and the ramp and biasloop benches on
the schematic at the three corners:

1. 800 um by 2 um, every mirror on nbias at half L and twice W: knee 0.265
   to 0.31 V. It adds 63 fingers, each an instance in the extracted netlist,
   to a bench time already over budget, and was not kept.
2. Every mirror on nbias at L = 1 um with the same W and fingers (W/L four
   times): knee 0.185 to 0.27 V, the tail's drain at 0.31 to 0.53 V. Kept.
   The copies at about 2 V of drain (MB2, MB3, MSS) carry some 20 % more than
   the diode, which raises V0 by about 50 mV; MBR is cascoded to the tail's
   drain voltage (see "Mirror output resistance set the output common mode"),
   so the common-mode replica is not moved.

The ramp bench's replica follows the tail (400 um by 1 um). Halving the ramp
to 50 decisions moved the measured knee by 10 mV against a DC sweep of the
same device; the cause was the replica's gate step 1 ns before the sweep, whose
settling fell into the first 5 mV slice. The gate is now set 20 ns before the
sweep, a second replica sweeps from 1 V down so that the mean of the two holds
no drain-capacitance current, and the reference conductance is the mean from
0.9 to 1 V.
