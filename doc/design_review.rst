Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case
and fixed in the plan (R1 to R9). A second review of the plan read the
specification and the plan again and raised two cases (S1, S2), which were
then simulated. The last column names the test or run that covers each case
and whether it has run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - fast_hot at 0.7 V input: a fixed first-stage current puts the bases
       above the point where the PMOS pair leaves saturation, so the first
       stage loses its gain.
     - serious
     - I1 = 2 (Vbe + V0) / R_L from a Vbe/R generator fed by ibias, with R_B
       matched to R_L, so the bases track Vbe.
     - function, delay and npn_tail_saturated at fast_hot and vcm 0.7 V, run
       in CI. The crossing ff, 125 C, 3.0 V has not been run.
   * - R2
     - slow_cold with HBT wcs: Vbe rises and the tail loses its margin.
     - serious
     - the reference npn tracks the HBT corner, and the tail is a wide, long
       device (400 um by 4 um).
     - npn_tail_saturated at slow_cold, run in CI. The 95 % Vdsat of the tail
       reads 0.14 to 0.16 V there, so the 0.12 V sizing target is not held,
       while the margin to the tail's lowest drain voltage stays 131 mV.
   * - R3
     - every decision phase: after the latch fires the outputs run apart,
       saturate a cascode and npn, and pull the tail out of saturation.
     - serious
     - an output clamp across outp and outn (two anti-parallel
       diode-connected npn), vset = vdd - 0.95 V.
     - ramp (vce_max_v, tail_margin_mv) through whole cycles at vcm 0.7 and
       1.4 V at every corner, run in CI.
   * - R4
     - CI time: a trip search with one transient a step needs 210 to 390
       CPU minutes.
     - serious
     - one transient a run, with a successive-approximation search in the
       bench and the ripple phases interleaved.
     - the CPU time of each bench run, printed by .ci/run.
   * - R5
     - cmloop and noise: below the inductor's resonance with C1 the coupling
       inverts and the phase margin reads near 0 deg.
     - serious
     - 1e11 H, sweep from 1 kHz, phase margin at the highest unity-gain
       crossing.
     - cm_loop_stability at every corner, run in CI.
   * - R6
     - cmloop and noise operating point: the outputs move 40 to 400 times any
       error in the DC level on cmfb.
     - serious
     - the bench sets the level so that the output common mode is within
       10 mV of vset, and voids its run when an output is more than 50 mV
       from vset.
     - cmloop and noise at every corner, run in CI. The level is set by a
       bench servo inside one operating point, because a bisection with one
       op a step failed to converge.
   * - R7
     - powerup with cmfb precharged to vdd: the node cannot sit above the
       rising supply during the ramp.
     - moderate
     - a bench switch holds cmfb at vdd through the ramp and releases it
       before cycle 1.
     - powerup's second start at every corner, run in CI.
   * - R8
     - trip: with the ripple's phase free, no ripple edge may land in the
       latch's window.
     - serious
     - the ripple starts with a rising edge, and after its inversion a
       falling edge, 0.5 ns after a rising clock edge.
     - trip at every corner, run in CI. The sweep of the ripple delay in
       0.5 ns steps on the largest-offset sample has not been run.
   * - R9
     - power-up with unknown latch states, clock-edge order at the corners,
       switch charge injection: only a first pass was made.
     - open
     - none in the plan. The equalizer got half-size dummy switches after
       its charge injection moved the common mode by 55 mV.
     - powerup at every corner, run in CI. The delay bench voids its run
       when clkgen's edges come out of order.
   * - S1
     - trip: only ripple edges 0.5 ns after the clock edge are applied, so a
       worse position inside the latch's window can ship.
     - serious
     - search at several ripple delays, from 2 ns before eq opens until the
       latch has decided, in both polarities.
     - not built yet, listed in signoff/pending (ripple_window). The trip
       bench takes the ripple delay as a parameter. One run at tt over the
       20 samples with the edge at 1.0 and 1.6 ns, made before the search
       inputs were set at full precision, gave at most 0.07 mV against
       0.05 mV at 0.5 ns in the same revision, and one sample at 1.0 ns
       stopped on a timestep too small in an output-clamp npn.
   * - S2
     - powerup: the common mode is read 1 ns before the clock edge, before
       ref and eq open and the latch kicks the outputs.
     - serious
     - powerup also samples just before lat rises and the worst over the
       latch's integration, cycles 10 to 100.
     - powerup at every corner, run in CI. The case held: at tt, once the
       loop has settled, the samples during the integration stand up to
       89 mV from vset while those 1 ns before the clock edge stay within
       38 mV. cm_powerup is not met and is listed in signoff/pending.
