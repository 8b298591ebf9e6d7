Mirror output resistance set the output common mode
===================================================

The first preamp cut settled its outputs 58 mV from vset in a transient of
the preamp alone at tt with ideal phase pulses (a design run outside CI, not
kept).

Cause. The CMFB matches the PMOS loads to vbrep, a replica load sunk by a
copy of the tail current. The tail and the replica sink sat at different
drain voltages, and with the first cut's shorter mirrors channel-length
modulation made their currents differ.

Fix. Every NMOS mirror is L = 4 um, and the replica sink MBR is cascoded by
MBC, whose gate (vrg) is set by a copy of R_B so that MBR's drain sits at the
tail's. The error fell to about 15 mV in the same run.
