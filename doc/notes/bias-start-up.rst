Bias mirrors slewed for 19 cycles after power-up
================================================

The powerup bench at tt read a common-mode error of 161 mV in the reset phase
of cycle 10, falling by about 0.7 a cycle and below 10 mV only at cycle 19.
The CMFB was not the cause: the error fell at the same rate with C2 at C1 and
at three times C1.

Cause. The ibias pin alone charged the gates of every NMOS mirror, about
7 pF in all (the tail MT at 400 um by 4 um has 4.5 pF of gate in an AC run of
the device alone at tt), so the 10 uA from the bench set the start-up time of
the tail current, and with it the load balance.

Fix. An NMOS follower (MBH) from the diode's drain now drives the mirror
gates (nbias), biased by MBS at 2.5 uA. The first start then reads 9 mV at
cycle 10 in the reset phase.
