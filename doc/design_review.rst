Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case
and fixed in the plan (R1 to R9). A second review of the plan read the
specification and the plan again and raised two cases (S1, S2), which were
then simulated. A third review read the cells and benches at their tt
operating point, with hand analysis, one .ac and crossing runs made outside
the project, and raised T1 to T18. A fourth review read the cells, the
benches, the layout script and the datasheet of that landing, ran short
benches of its own on the extracted preamp, and raised U1 to U8. V1 to V3
are faults found later in the landed design. The last
column names the test or run that covers each case and whether it has run;
"CI" figures are from the clean-clone `.ci/run` named in the README, on the
extracted preamp.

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
       in CI; pair_saturated (T16) at every corner. The crossing ff, 125 C,
       3.0 V was run once with the others (doc/crossings/).
   * - R2
     - slow_cold with HBT wcs: Vbe rises and the tail loses its margin.
     - serious
     - the reference npn tracks the HBT corner, and the tail is a wide device,
       400 um by 1 um since its saturation is judged by output conductance
       (T10).
     - npn_tail_saturated at every corner, run in CI (116 mV at worst, at slow_cold).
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
     - the CPU time of each bench run, printed by .ci/run: 137 CPU minutes
       in all and 77 for the 60 trip runs (71 cycles each, reltol 3e-4) in
       the clean-clone `.ci/run` of commit 79d203e.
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
       falling edge, 4.5 ns after a rising clock edge, so that one search
       meets an edge 0.5 ns before its clock edge.
     - trip at every corner, run in CI. The ripple delay was swept once by
       `make ripple-sweep` (T5).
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
     - `make ripple-sweep` (T5), run in 0.5 ns steps over every edge
       position and in 0.1 ns steps through the latch's window: see T5.
   * - S2
     - powerup: the common mode is read 1 ns before the clock edge, before
       ref and eq open and the latch kicks the outputs.
     - serious
     - powerup also samples just before lat rises and the worst over the
       latch's integration, cycles 10 to 100.
     - powerup at every corner, run in CI. The case held: at tt, once the
       loop has settled, the samples during the integration stand up to
       89 mV from vset while those 1 ns before the clock edge stay within
       38 mV. cm_powerup is met since the fourth attempt of the design note
       "Output common mode after power-up misses its limit" (26 to 40 mV over the three corners).
   * - T1
     - cm_powerup: vset and vbrep are soft. Each sample phase switches
       2 C2 onto them, which at 25 MHz acts like 66 kohm, so a cycle removes
       about a third of the error and the hold start is still 147 mV off at
       cycle 10.
     - serious
     - vset from a 20 kohm divider with 2 pF of cap_cmim to vdd, vbrep from a
       load replica at 40 uA with 2 pF (design note "Output common mode after
       power-up misses its limit", attempt 4).
     - cm_powerup at every corner, both starts, run in CI (26 to 40 mV over the three corners).
   * - T2
     - cm_powerup: the strongArm input pair draws 9 to 10 fC a side when lat
       rises onto about 130 fF at each preamp output, a common-mode dip of
       70 to 80 mV.
     - serious
     - 100 fF of cap_cmim from each preamp output to vdd (COP, CON).
       Kickback neutralization was not used (it over-corrected once).
     - cm_powerup, sampled through the strongArm's integration, and delay at
       5 mV overdrive, at every corner, run in CI.
   * - T3
     - the bias mirrors' gate follower (ibias, MBH, nbias, MB0) is a loop
       with about 2 deg of phase margin, peaking at 20.7 MHz.
     - serious
     - 50 kohm (RZ) and 1 pF (CZ) from ibias to vss: a dominant pole at
       ibias and a zero on the follower's pole.
     - biasloop, a loop-gain bench held by the project's own row
       bias_loop_stability (at least 45 deg, worst over every unity-gain
       crossing), at every corner, run in CI (61.1 deg at worst). At the six
       crossings it read 49.5 deg at worst, at ff, -40 C, 3.6 V
       (doc/crossings/).
   * - T4
     - npn_vce at ff, -40 C, 3.6 V, vcm 1.4 V: the off-side npn and its
       cascode stop conducting and the collector floats to 1.517 V.
     - serious
     - 2 uA bleeds (MK1, MK2) under each cascode keep it conducting.
     - signoff/ff_cold_high_supply.toml, a configuration of the project's
       own that CI runs with ramp and powerup at that crossing (npn_vce 1.03 V).
   * - T5
     - trip: one edge position a polarity is searched in CI; the R8 sweep
       has not run.
     - moderate
     - `make ripple-sweep` reruns the trip bench's own decks from a signoff
       run with the ripple delay moved, on the largest-offset and
       largest-shift samples.
     - run once in 0.5 ns steps and once in 0.1 ns steps from 2 ns before eq
       opens until the outputs are valid, at every corner (doc/runs/README.md).
       The worst edge lies from about 1.2 ns before the clock edge to the
       clock edge, 0.08 mV above the bench's old 0.5 ns position, so the trip
       bench in CI now puts its ripple at 4.5 ns, which met the worst shift of
       every sample swept (0.44 mV at worst, fast_hot).
   * - T6
     - cm_powerup: the NMOS half of each ref and smp transmission gate is off
       near the cmfb level, so its PMOS channel charge lands on cmfb
       unbalanced.
     - moderate
     - PMOS-only ref and smp switches with half-size dummies on the
       complementary phase at every side that no stiff source drives.
     - cm_powerup at every corner, run in CI.
   * - T7
     - the clamp npn see a reverse Vbe equal to their partner's forward Vbe,
       0.88 to 0.92 V at -40 C, against BVebo of 1.0 V.
     - moderate
     - the clamps (QO1, QO2, QK1, QK2) conduct on their base-collector
       junction, emitter on base, so no npn is reverse-biased across its
       emitter.
     - powerup prints the largest reverse Vbe of the input npn through both
       starts and the overload, held by the project's own row
       npn_vbe_reverse (at most 0.8 V) at every corner, run in CI (0.27 V at worst).
   * - T8
     - a missed decision reads as a repeat of the previous one.
     - moderate
     - trip, ramp, delay and power void their run unless one of dp and dn
       falls after lat rises in every cycle; power also unless its decisions
       alternate. delay prints the hysteresis (a small step either side of
       the trip point after several opposite decisions).
     - pytest cases with a missed decision and a lat that never rises;
       hysteresis held by the project's own row (at most 0.2 mV) at every
       corner, run in CI (0.06 mV at worst). It is measured by the delay bench.
   * - T9
     - delay times the rising output only, 0.08 ns early at tt.
     - moderate
     - valid is the latest of the four output crossings; the search voids at
       the edge of its range and prints the trip point that it found.
     - delay at every corner, run in CI; pytest cases with a swapped output
       and a late falling edge in both orders.
   * - T10
     - the tail's Vdsat is taken at 95 % of its current at 1 V, where its
       output conductance is ten times the saturated value.
     - moderate
     - the ramp bench takes the saturation voltage where a replica's output
       conductance stays within twice its mean from 0.9 to 1 V, and prints
       the tail's lowest drain voltage. By that measure the tail missed, and
       every mirror on nbias went to L = 1 um (design note "npn tail short of
       saturation by its output conductance").
     - npn_tail_saturated at every corner, run in CI (116 mV at worst, at slow_cold).
   * - T11
     - noise and cmloop pin the output common mode to vset; cmloop holds lat
       low in both states and reads the phase at the last unity crossing.
     - moderate
     - both run at vset and 50 mV either side and take the worse; cmloop adds
       a state with lat high and the latch decided, takes the worst of every
       unity crossing and prints the gain margin.
     - cmloop and noise at every corner, run in CI; pytest cases with the
       worse state in either order and an operating point off vset.
   * - T12
     - the planted fault swaps vset and vbrep on the sample switches, which
       moves the loop's target and leaves its sign alone, against its name.
     - moderate
     - renamed cmfb_references_swapped, with first lines that say what it
       does.
     - the fault in signoff/sorrel_trip.toml, judged on cm_powerup in CI
       (in the full `signoff run` made before commit 98cc9f3 it read 211 to
       565 mV under the fault against 26 to 40 mV without).
   * - T13
     - the stand-in tests miss several worst picks in both orders and
       must-fail cases for delay, power, powerup, noise and the ripple
       search's range edge.
     - moderate
     - pytest cases for each, in tests/test_benches.py.
     - pytest in CI.
   * - T14
     - trip and delay search while the common-mode loop still settles.
     - moderate
     - trip repeats the no-ripple search after the ripple searches and voids
       the run if the two differ by more than 20 uV; its offset search starts
       at decision 6, since from decision 3 it went wrong in 12 of 60 runs,
       which the repeat caught.
     - trip at every corner over 20 samples, run in CI; pytest cases with a
       drifting trip point in both directions.
   * - T15
     - the delay bench voids its run only when two clock-generator edges
       cross.
     - moderate
     - delay prints the smallest gap between the phase edges.
     - the project's own row clock_gap (at least 0.1 ns) at every corner,
       run in CI (0.184 ns at worst).
   * - T16
     - the PMOS input pair leaves saturation at vcm 0.7 V at the fast
       corners.
     - moderate
     - the pair went from 80 um by 0.5 um to 40 um by 1 um (design note
       "Input pair out of saturation at 0.7 V input, fast corners").
     - the pair bench and the project's own row pair_saturated (at least
       0 mV at vcm 0.7 and 1.4 V) at every corner, run in CI (78 mV at worst, at fast_hot and vcm 0.7 V);
       at the crossings 115 mV at worst (doc/crossings/).
   * - T17
     - a hand sum of the offset (about 1.1 mV) falls short of the 1.52 mV
       measured.
     - moderate
     - `make offset-attribution` runs the trip bench with one device group's
       mismatch at a time, on the schematic at tt over the 20 samples.
     - run once at tt over 20 seeds (doc/runs/offset_attribution.md, design
       note "Offset above the hand sum: the latch's share"): pair 1.18,
       loads 0.51, npn 0.52, latch 0.77, the rest 0.04 mV, 1.59 mV in
       quadrature against 1.59 mV with every device's mismatch on.
   * - T18
     - npn Vce is tracked only on the ramp.
     - moderate
     - powerup tracks every npn Vce and vcas through both starts and the
       overload.
     - the project's own row npn_vce_powerup (at most 1.5 V) at every corner,
       run in CI (0.97 V at worst).
   * - U1
     - bias loop: every bench fed ibias from an ideal current source. With
       capacitance at the pin the margin fell to 35.8 deg at tt and 17.9 deg
       at ff, -40 C, 3.6 V (0.5 pF), from a pole of the pin's capacitance and
       RZ.
     - serious
     - a common-gate pmos (MPK) between the pin and the loop node bdrv, its
       gate filtered; a start-up kick for the charge that the pin's 1 pF then
       needs (design note "The bias pin's capacitance in the bias loop").
       Every bench feeds ibias from 10 uA with 20 Mohm to vdd and 1 pF to
       vss.
     - bias_loop_stability, worst over 0 to 1 pF on the pin in the biasloop
       bench, at every corner in CI (55.0 deg at worst, at tt); pytest cases with the worst pin
       capacitance last and in the middle of the sweep.
   * - U2
     - the input pair's saturation followed the bias current: at fast_hot,
       vcm 0.7 V, +78 mV at 10 uA and -22 mV at 12 uA, since V0 = I0 R_B.
     - serious
     - V0 from Vbe alone: I0 removed, R_B equal to R_L, and the tail mirror
       at 10/3 of MPG, so the bases sit at 1.67 Vbe whatever ibias. The
       datasheet gives ibias as 8 to 12 uA.
     - pair_saturated_bias and tail_saturated_bias at 8 and 12 uA, vcm 0.7
       and 1.4 V, every corner, in CI (120 mV and 160 mV at worst, at fast_hot). The ramp ran once at 8 and 12 uA at every corner and vcm outside CI, with every decision right (doc/runs/README.md); the crossings were not rerun.
   * - U3
     - device stress: 0.45 and 0.4 um devices switching rail to rail at
       3.6 V; dp and dn 0.27 V above the supply's peak, clkgen's lx 0.37 V,
       smpd and refd 0.24 V below vss; the C2 plates above vdd after
       power-up.
     - serious
     - every device of clkgen, the strongArm, the SR latch and the preamp's
       switches at 0.6 um (nmos) and 0.5 um (pmos) or more; lx no longer
       floats, smpd and refd are held by stiffer nmos, the strongArm's cross-coupled pmos widened, its precharge gates slowed and its tail given 24 fF, the SR latch's stack nodes tied low (design notes "Clock generator nodes beyond the rails" and "Latch nodes beyond the rails"), and each
       C2 plate has 20 fF to vss (design note "C2 plates kicked above vdd").
     - the stress measurement of every node and MOS gate (sorrel_trip/
       stress.py, typed out from the cells' netlists) in the powerup and trip
       benches: rail_excursion_powerup, rail_excursion_ripple,
       gate_voltage_powerup and gate_voltage_ripple at every corner, in CI
       (the clean-clone run of commit d7d8ff2: 0.25 V through power-up and 0.21 V under the ripple in the 59 trip runs that gave figures; the largest gate voltage reads 1.04 to 1.05 times the supply's peak and is listed as unmet in signoff/pending); pytest cases with known excursions in either order, one
       during the supply ramp, and a node missing from the circuit.
   * - U4
     - the drawn preamp's routing gave the halves of each pair different
       neighbours: the nominal trip point read 0.89 mV at tt on the
       extraction against 0.01 mV on the schematic.
     - serious
     - every pair's halves mirrored, their tracks side by side between vss
       shields with equal extents (design note "Offset and hysteresis from
       the preamp's routing").
     - trip_nominal (the delay bench's trip point with nominal devices, at
       most 0.1 mV) at every corner and vcm 0.7 and 1.4 V, in CI (the clean-clone run of commit d7d8ff2: 0.04 mV at worst; the mean offset of the 20 samples at tt is +0.42 mV, against +1.16 mV before).
   * - U5
     - the datasheet named an nmos output clamp, drew the 1 kohm source
       resistors inside the IP, left the nominal offset out of the error
       budget and gave the .noise figure without its bandwidth; the design
       held npn Vce to 1.5 V where the kit's BVceo is 1.4 V.
     - moderate
     - the datasheet mended; npn_vce_rated and npn_vce_powerup_rated (at
       most 1.4 V) beside the locked 1.5 V rows.
     - the rows at every corner in CI (1.14 V on the ramp and 1.04 V through power-up, at worst) and in the crossing
       ff_cold_high_supply.
   * - U6
     - the ripple searches ended on a 40 uV step, so no search read below
       40 uV.
     - moderate
     - the datasheet states the 40 uV resolution. A fifth step, to 20 uV,
       was built and run, but its 10 more cycles a run do not fit the CPU
       budget of the trip bench (design note "The trip bench took too long on
       the extracted core"), so the searches keep four.
     - trip in CI; the pytest cases hold the shift to 40 uV.
   * - U7
     - the schematics were grids of devices joined by labels.
     - moderate
     - the preamp, clkgen, the strongArm and the SR latch drawn as
       schematics, with wires and each size's reason beside the device.
     - rendered and read (the preamp as a plot of its wires and device
       outlines, not in xschem); pytest checks their ports, rated lengths,
       junction areas and the preamp's nets against its listing.
   * - U8
     - the README no longer opened with its results.
     - moderate
     - a short table after the block diagram.
     - README, from the clean-clone `.ci/run` it names.
   * - V1
     - full-scale inputs moved e2 0.3 V, kicking the output common mode
       74 mV from vset at fast_hot, 8 uA.
     - serious
     - each base clamp into a tap 0.4 down the other load.
     - cm_pattern at every corner, 8 to 12 uA, and the crossing
       ss_hot_low_supply, in CI.
   * - V2
     - vcas followed ibias: npn Vce 1.62 V at fast_hot, 12 uA, after full
       scale.
     - moderate
     - vcas from the Vbe / R_B current.
     - npn_vce_pattern at every corner, 8 to 12 uA, in CI.
   * - V3
     - after a 100 ns ramp with 8 uA from vdd, output common mode 56 mV
       from vset at ss, 3.0 V.
     - moderate
     - the datasheet asks for a 1 us ramp.
     - cm_pattern after 1 us, in CI.
