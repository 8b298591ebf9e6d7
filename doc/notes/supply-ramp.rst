Output common mode missed its row after a 100 ns supply ramp
=============================================================

The datasheet allowed any input from the first decision and a bias source on
vdd, and gave no supply ramp. The pattern bench was changed to that use in
commit 69e0e8c: +-20 mV in cycles 1 to 6, then from cycle 7 the repeated
sequence inp 0.7 V and inn 1.4 V, +5 mV, inp 1.4 V and inn 0.7 V, -5 mV,
-100 mV, +5 mV, +100 mV and -5 mV, with ibias from a source on vdd that
needs 0.3 V across it and gives nothing while vdd is below the pin. With the
powerup bench's 100 ns ramp and the first rising clk edge 20 ns after it,
`signoff sim signoff/ss_hot_low_supply.toml pattern --at ibias_ua=8` on that
commit read 56.06 mV at vcm 0.7 V and 56.27 mV at vcm 1.4 V at the crossing
ss, 3.0 V, 125 C, against 50 mV (cm_pattern), with every decision right.

The earlier bench had passed because it held +-5 mV for the first ten
cycles, so no large input arrived while the loop settled, and because its
ideal source drove ibias into the pin while vdd was still 0, which started
the bias network early.

Cause. The bias network starts only once the supply has risen above the pin.
A copy of that run's deck at vcm 0.7 V, printing the output common mode
1 ns before each of the first 20 rising edges, shows the pin reaching 1 V at
105 ns, 15 ns before the first edge. The switched-capacitor loop then starts
0.3 to 1.6 V below vset in cycles 1 to 4 and is still 88 mV below it before
the edge of cycle 9. The -100 mV input of cycle 11 kicks the common mode
further down, to 54.6 mV before its edge and 56.1 mV during the latch's
integration. Cycles 13 to 20 stay within 37 mV before their edges. The
same copy with a 1 us ramp has the pin at 1 V at 404 ns, with vdd at
1.21 V, and reads 45 mV before the edge of cycle 9 and 38 mV before that of
cycle 11.

Fix. No requirement fixes the ramp, so the datasheet now asks for vdd to
rise from 0 in 1 us or longer, and the pattern bench runs that ramp. There
is no change to the circuit. The runs behind the choice, all on the tree of
commit 69e0e8c with the preamp extracted and the first edge 20 ns after the
ramp:

=============================  ==========  ================================
Ramp                           ibias       cm_pattern
=============================  ==========  ================================
100 ns, ss_hot_low_supply      8 uA        56.06 and 56.27 mV (missed)
100 ns, tt                     8 uA        36.27 and 35.53 mV
100 ns, slow_cold              8 uA        54.91 and 57.05 mV (missed)
100 ns, fast_hot               8 uA        44.21 and 44.16 mV
300 ns, ss_hot_low_supply      8 uA        40.12 and 40.28 mV
500 ns, ss_hot_low_supply      8 uA        38.88 and 39.10 mV
1 us, ss_hot_low_supply        8 to 12 uA  28.30 to 38.93 mV
1 us, tt, slow_cold, fast_hot  8 to 12 uA  22.73 to 41.69 mV
10 us, ss_hot_low_supply       8 uA        38.77 mV (vcm 0.7 V only)
10 us, slow_cold               8 uA        35.96 mV (vcm 0.7 V only)
=============================  ==========  ================================

Each is `signoff sim` of the pattern bench, the ramp set by `--at tramp`
where it was not the deck's own 100 ns, at vcm 0.7 and 1.4 V unless named. The worst at 1 us is slow_cold with 10 uA at vcm 1.4 V,
and the largest npn Vce over those 24 runs is 1.36 V. The 300 and 500 ns
ramps were run at the crossing with 8 uA alone, so the datasheet gives 1 us.
