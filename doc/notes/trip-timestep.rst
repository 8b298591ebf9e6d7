Transient runs stopped on a timestep too small
==============================================

Two transient runs stopped with "Timestep too small ... trouble with
xdut.xpreamp.xqo1", the output-clamp npn, and gave no figure:

- the trip run of fast_hot sample 6 at 1.44 us, in the full
  `signoff run signoff/sorrel_trip.toml` of this revision (the second design
  review had seen the same stop once at tt with the ripple edge at 1.0 ns);
- the ramp at the crossing ss, -40 C, 3.0 V (rppd high), vcm 1.4 V, at 52 ns
  during the supply ramp, in `make crossings` with 1e12 ohm from every node
  to ground.

Each stops at the same instant when its own deck is run alone.

Cause. Not traced further than the instance: the output-clamp npn, with base
and emitter on one preamp output and collector on the other, whose VBIC
equations did not converge at any step size at that instant. The stop comes
and goes with small changes of the matrix: the ramp case ran through without
the 1e12 ohm shunts that the trip case had needed.

Attempts, each on both runs' own decks:

1. rshunt 1e9 ohm: the trip case passed with its offset moved by 20 uV
   (4.35 against 4.33 mV). Not kept.
2. rshunt 1e12 ohm: the trip case passed (offset 4.33 mV, shift 0.28 mV),
   the ramp case stopped.
3. gmin 1e-11 (ten times ngspice's default): both passed, the trip case
   with offset 4.33 mV and shift 0.28 mV, the ramp case with 0 wrong
   decisions and a tail margin of 204.6 mV (204.7 mV without the option).
   Kept for every bench.
4. With the rated clkgen, the pin cascode and the start-up kick, the stop
   came back in about one run in eight on the schematic preamp: ramp at tt
   and vcm 0.7 and 1.4 V, trip at tt sample 1, powerup and delay at
   fast_hot, each in the output-clamp npn (xqo2) between 120 and 880 ns,
   where ngspice reported a NaN from the VBIC's temperature limiting. The
   sparse solver carried the ramp, trip and powerup cases through (design
   note "The trip bench took too long on the extracted core"). The model
   bench's delay run at tt still stopped at 282 ns; on its own deck gmin
   1e-10 (51.6 CPU s), reltol 1e-4 (75.8 s) and trapezoidal integration
   (42.1 s) each ran through with the same delay to 5 ps and trip point.
   gmin 1e-10 is kept for every configuration. It adds 0.1 nA a volt across
   each junction, some 0.5 nA onto cmfb's 1 pF, which moves it by 9 uV in a
   20 ns phase.
5. In the clean-clone `.ci/run` of commit 6936b07, on the extracted preamp
   with sparse, gear, reltol 3e-4 and gmin 1e-10, 4 of the 60 trip runs still
   stopped in xqo2 (tt sample 18 at 2.04 us, slow_cold samples 16 and 20,
   fast_hot sample 6). On the schematic, single decks had run through with
   trapezoidal integration or reltol 1e-4, but neither was tried on these
   runs. offset_sigma, ripple_shift and the stress rows under the ripple are
   listed in signoff/pending meanwhile.
6. With the tapped base clamps, in the clean-clone `.ci/run` of commit
   a6304f3, the same stop in xqo2 ended 4 of the 60 trip runs (tt sample 2 and
   slow_cold sample 11 at 1.04 us, fast_hot samples 4 and 10) and the model
   bench's delay run at tt at 1.68 us, which left model_delay without a figure
   at tt. Which runs stop moved with every change to the preamp: with the tap
   a third down (commit 68aab49, `signoff sim` of the trip and model benches),
   the trip runs at tt and slow_cold and the model bench all ran through and
   fast_hot sample 5 stopped. The model bench's delay deck of that CI, rerun
   alone, stopped at the same step, and ran through with gmin 1e-9, reltol
   1e-4 or trapezoidal integration (2.550, 2.550 and 2.557 ns). No option was
   changed then for the whole configuration, since that needed a full run to
   show that no other run stops instead.
7. Options over the whole configuration, on the tapped-clamp design of
   commit a268118, each in a full `make signoff` or on the six decks that
   had stopped:

   - gmin 1e-9, full run: the four trip runs and the model bench's delay run
     that had stopped ran through (trip tt sample 1 read 1.69 mV with 1e-10
     and 1e-9), but the delay bench's run at fast_hot, vcm 1.4 V stopped at
     962 ns in xqo2.
   - gmin 2e-9: the six stopping decks, that one included, ran through alone;
     in the full run the trip run of fast_hot sample 11 (1.16 us) and the
     model bench's clock run at fast_hot (1.12 us) stopped. The run was ended
     there.
   - on the six decks, itl4 30 and pivrel 1e-2, each with gmin 1e-9, left the
     delay run at fast_hot, vcm 1.4 V stopping, and trapezoidal integration
     with gmin 1e-9 the trip run of fast_hot sample 10.

   On the model bench's clock deck at fast_hot, switching the npn self-heating
   off (instance parameter selft=0 on a copy of the extracted netlist) moved
   the stop at the same instant to the next npn that kept it: from xqo2 to
   xqk2 with the output clamps off, to xq2 with all four clamps off; with
   every active npn off the run went through and the NaN message was gone. The
   dummies made no difference. Diode-connected output clamps (base-emitter
   junction) still stopped in xqo2 on the trip run of fast_hot sample 4 (gmin
   1e-10). The stops whose instant was read fall 2.0 to 2.2 ns after a rising
   clock edge, while the latch regenerates. So the NaN reaches whichever npn
   has a thermal node at that step; where it starts was not traced. ngspice's
   temperature limiting, as its source reads, zeroes a NaN only the first time
   it meets one.

   Kept: gmin 1e-9 in every configuration, and 2e-9 in the delay deck alone,
   which the delay bench and the model bench's delay run use; with it the six
   delay runs and the model bench at the three corners ran through (`signoff
   sim` of delay and model), with the delay at tt within 1 ps of the runs at
   1e-10. Self-heating stays on: the extracted netlist has no selft, and
   switching it off in the input pair would hide a real effect. Which runs
   stop moves with any change to the circuit or the options, so each such
   change needs a full run.

   The trip point of trip fast_hot sample 3 moves 35 uV between the
   searches before and after the ripple with gmin 1e-9, 45 uV with 1e-10
   and 45 uV with self-heating off in every npn, over the bench's 20 uV,
   which voids that run. It is not a numerical stop and was not traced
   further.
