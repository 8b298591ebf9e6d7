# sorrel-trip datasheet

sorrel-trip is a clocked precision comparator for IHP SG13G2, hard IP for a
power-management chip. It compares a switching converter's control and fault
signals with a reference once a clock period and holds the decision for the
whole period. It decides within 8 ns at 5 mV overdrive from a 3.0 to 3.6 V
supply, from -40 to 125 C, at 25 MHz, for input common mode from 0.7 to
1.4 V. The offset is untrimmed. An offset trim is later work.

## Block diagram

```
  source side   :  sorrel_trip
                :       +---------------------------- preamp -----------------------------+
 vp --[1k]--> inp ----->| PMOS pair -> rppd loads -> npn pair -> NMOS cascodes -> pre_p   |--> strongarm --> srlatch --> outp
 vn --[1k]--> inn ----->|  I1 = 2 (Vbe + V0) / R_L    tail from ibias   PMOS loads   pre_n  |      ^  dp, dn   (buffered
                :       |  output clamp, base clamp, vset = vdd - 0.95 V                    |      |            NAND latch) --> outn
                :       |  SC CMFB: C1 senses outputs; C2 refreshed (ref), charged (smp)    |      |
 10 uA --> ibias ------>|  pin cascode MPK, bias loop, start-up                             |      |
                :       +------------------------------------^------------------------------+      |
 clk ---------> clk ------------------> clkgen: ref, smp, eq and complements, lat ------------------+
```

The preamp's first stage is a PMOS pair on rppd loads, whose current tracks
Vbe so that the npn tail stays saturated over temperature and resistor
spread. The second stage is an emitter-coupled npn13G2 pair under NMOS
cascodes and PMOS current-source loads. A switched-capacitor common-mode
feedback on cap_cmim, refreshed in the reset phase, drives the load gates and
sets the output common mode at vset. A strongArm latch on sg13_hv decides, and
a buffered NAND SR latch holds the result. The preamp is drawn (plot below);
clkgen, strongarm and srlatch are schematics.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, ground. vdd must rise from 0 in 1 us or longer, and the first rising clk edge may come 20 ns after it settles. The output common mode then stays within 50 mV of its set point from cycle 10 to 100 with full-scale inputs from cycle 7 and ibias 8 to 12 uA, 41.7 mV at worst (pattern bench, clean-clone `.ci/run` of commit d6af33e). After a 100 ns ramp it misses that limit with 8 uA at ss and 3.0 V, at 125 C (56.3 mV) and at -40 C (57.0 mV), in `signoff sim` of the pattern bench on commit 69e0e8c |
| inp, inn | input | compared signal and reference, common mode 0.7 to 1.4 V, 0 V to vdd without damage |
| clk | input | 25 MHz, 0 V to vdd, 50 % duty, low for reset, high for decision |
| ibias | input | 10 uA, within 8 to 12 uA, sunk by the IP from a current source on vdd; the pin sits at 1.4 to 1.9 V, and the source may carry up to 1 pF |
| outp, outn | output | outp high when inp is above inn at the rising clk edge, held until the next decision, 50 fF each |

## Operation

The clock is low for the 20 ns reset phase and high for the 20 ns decision
phase. In reset the strongArm is precharged, eq shorts the second-stage
outputs, and the CMFB's C2 are connected across C1 (ref). The input may
change at the start of the reset phase. The first stage settles within it,
and eq erases the previous decision, so each decision starts from the same
state.

At the rising clk edge clkgen opens ref, then eq, and raises lat about 0.5 ns
later. Over that gap the second stage integrates the first stage's output on
top of the level it held under eq, and the strongArm then regenerates from
the difference it sees. The SR latch takes the decision and outp and outn
hold it until the next rising edge. At the falling edge lat falls, eq closes,
smp opens and ref closes, in that order. After the latch has fired the
second-stage outputs run apart until an output clamp, two npn base-collector
diodes across the outputs (QO1, QO2), holds them at 0.6 to 0.9 V
differential. A large input is held at the bases by the base clamp (QK1,
QK2), npn base-collector diodes from each base into a tap 0.4 of the way
down the other base's load. Under a full-scale input the higher base then
rises about 0.12 V rather than 0.35 V, so the npn pair's common emitter moves
a third as far when the input changes between full scale and small values,
and the output common mode stays near its set point. At rest each clamp
diode sees 0.4 of a base voltage and carries too little current to move the
offset.

The bias current enters at ibias through a common-gate pmos (MPK), so the
pin sits at 1.4 to 1.9 V over the corners and the source's capacitance, up
to 1 pF with its route, stays out of the bias loop. The first stage's
current follows Vbe alone, I1 = (10/3) Vbe / R_B with R_B equal to R_L, so
the bases of the npn pair sit at 1.67 Vbe for any ibias from 8 to 12 uA. The
cascode gate vcas takes a copy of the same current through RCR, so the npn
collectors sit near 1.8 Vbe, also independent of ibias. At
power-up a pmos (MSK) charges the bias loop through 100 kohm until the
mirrors draw current, and then turns off for good.

## Timing

The table and the plot below are those of the earlier design, before the
rated device lengths and the pin cascode (design review U1 and U3). They
come from `make model-records` on commit ed0b4cd (doc/runs/README.md): the
model bench's clock run and delay deck with the preamp extracted, and the
model's own terms, with times from clk at vdd/2 at vcm 1.05 V. The present
design decides later than the table shows. Its clock-to-valid delay at
5 mV is the delay row of the README's results, and its smallest clkgen
edge gap the clock_gap row there.

| Step | tt | slow_cold | fast_hot | View |
|---|---|---|---|---|
| eq opens | 0.61 ns | 0.66 ns | 0.62 ns | extracted (clock run) |
| lat rises | 1.10 ns | 1.20 ns | 1.11 ns | extracted (clock run) |
| latch input at 5 mV overdrive | 165 mV | 233 mV | 114 mV | model |
| strongArm regeneration at that input | 0.25 ns | 0.23 ns | 0.30 ns | model |
| SR latch and buffer | 0.52 ns | 0.58 ns | 0.52 ns | model |
| clk to valid, 5 mV | 1.88 ns | 2.01 ns | 1.94 ns | model |
| clk to valid, 5 mV | 1.90 ns | 2.05 ns | 1.96 ns | extracted |

In the same run of the earlier design, the model's delay against overdrive
beside the transistor delays at 1, 5 and 20 mV:

![Delay against overdrive](delay_vs_overdrive.png)

## Results

The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, rppd low, cap
and HBT slow) and fast_hot (ff, 3.6 V, 125 C, rppd high, cap and HBT fast).
The table below is that of the design before the rated lengths, the pin
cascode and the mirrored layout (design review U1 to U8); the README's
results table holds the worst figures of the clean-clone `.ci/run` of commit
6936b07. Figures marked extracted, and the model's agreement, were made by
`signoff run signoff/sorrel_trip.toml` in the clean-clone `.ci/run` of commit
a57bb7b, with the preamp simulated from its layout extracted with
capacitance and the other cells from their schematics. Each figure is the
worst over the input common modes that the row names (0.7 and 1.4 V) and,
for the mismatch rows, over 20 fixed-seed samples. The offset row is judged
at tt. Its sigma at slow_cold and fast_hot is that of the same run's trip
benches there, which the ripple row runs at every corner. The latch-window
noise comes from `make model-records` (doc/runs/README.md).

| Figure | Limit | tt | slow_cold | fast_hot | View |
|---|---|---|---|---|---|
| offset, one sigma of 20 samples | at most 3 mV | 1.43 mV | 1.24 mV | 1.88 mV | extracted |
| clock-to-valid delay at 5 mV | at most 8 ns | 1.90 ns | 2.05 ns | 1.97 ns | extracted |
| trip shift, 100 mV 20 MHz square ripple | at most 2 mV | 0.36 mV | 0.28 mV | 0.44 mV | extracted |
| output common mode, cycles 10 to 100 | within 50 mV | 26.3 mV | 40.0 mV | 35.2 mV | extracted |
| input noise, .noise estimate at 125 C | at most 300 uV | 10.7 uV | 10.7 uV | 10.9 uV | extracted |
| input noise, latch window, corner temperature | | 112 uV | 96 uV | 138 uV | model |
| supply power, 3.3 V, 25 MHz | at most 2 mW | 1.47 mW | | | extracted |
| model delay against transistors, 5 mV | within 20 % | 1.4 % | 1.8 % | 1.1 % | model |
| wrong ramp decisions beyond 10 mV | 0 | 0 | 0 | 0 | extracted |
| largest npn Vce on the ramp | at most 1.5 V | 0.92 V | 0.84 V | 1.05 V | extracted |
| npn tail Vds above its saturation voltage | at least 0 mV | 189 mV | 115 mV | 256 mV | extracted |
| CM loop phase margin | at least 45 deg | 73.8 deg | 72.5 deg | 75.5 deg | extracted |
| hysteresis | at most 0.2 mV | 0.06 mV | 0.06 mV | 0.04 mV | extracted |
| bias loop phase margin | at least 45 deg | 61.1 deg | 63.6 deg | 62.2 deg | extracted |
| largest npn Vce through power-up | at most 1.5 V | 0.87 V | 0.88 V | 0.97 V | extracted |
| largest reverse Vbe of the input npn | at most 0.8 V | 0.22 V | 0.27 V | 0.12 V | extracted |
| input pair Vsd above its vdss | at least 0 mV | 251 mV | 401 mV | 78 mV | extracted |

The last five rows are the project's own, from the design review
(doc/design_review.rst). `make model-records` gave the same model delay
figures. The .noise estimate divides the preamp's output noise from 10 kHz to 1 GHz by
its gain at 10 kHz, as the specification defines it. The decision-phase
output pole lies near 150 kHz, so that integral holds the noise inside the
pole and reads far below the noise that a decision sees in its window, which
the latch-window row estimates from the model. ngspice has no periodic noise
analysis, so both noise figures are estimates. The ripple searches end on a
40 uV step, so each trip shift lies within 40 uV of its figure, and a shift
below 40 uV reads 40 uV.

The trip shift against the ripple edge's time, from the edge sweeps in
doc/runs/README.md (extracted, largest-offset and largest-shift samples):

![Trip shift against ripple edge time](ripple_shift.png)

The output common mode through power-up at tt, both starts of the powerup
bench, 1 ns before each rising clk edge (doc/runs/README.md). The cm_powerup
figure is the worst of that instant, the instant lat rises and the latch's
integration in each cycle, so it reads higher than the plot (26.3 mV at tt):

![Output common mode through power-up](powerup_cm.png)

## Model

`sorrel_trip/model.py` predicts the delay against overdrive, the offset, the
noise and the supply coupling. Its parameters come from the model bench
(`benches/model.py`), which CI runs at every corner with the same netlists as
every other bench: the preamp's .ac and .noise loaded by the strongArm, a
whole-comparator run with equal inputs for clkgen's delays and a supply step
at seven times, and the strongArm with the SR latch and its 50 fF loads,
driven from a held differential input through the preamp's output impedance.

The preamp output that the latch sees at overdrive v is
v (A_eq e^(-t/tau_p) + A_0 (1 - e^(-t/tau_p))), where A_eq is the gain with eq
closed, A_0 and tau_p the decision-phase gain and output pole, and t the gap
from eq opening to lat. The strongArm takes t_fixed + tau ln(vdd/2 / dv)
from lat to outputs vdd/2 apart, fitted to inputs of 20 to 320 mV of both
signs. The delay adds clkgen's lat delay and the SR latch's.

The parameters below are those of the earlier design, from the model bench
in `make model-records` on commit ed0b4cd, the run of the Timing table. The
present design's model delay is held against its transistors by the row
model_delay, whose worst figure is in the README's results.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| A_0, decision phase | 32100 | 43800 | 20200 |
| output pole | 154 kHz | 132 kHz | 186 kHz |
| A_eq, reset phase | 17.6 | 27.0 | 11.1 |
| strongArm tau | 58.3 ps | 58.6 ps | 64.6 ps |
| strongArm t_fixed | 117 ps | 124 ps | 125 ps |

The latch-window noise passes the preamp's input noise spectrum (its output
noise over the dominant-pole gain, so the first stage's roll-off stays in)
through the decision's own response: a point sample of the equalised output
plus the integral over the gap and the strongArm's fixed delay. The offset is
the attribution's device groups in quadrature (design note "Offset above the
hand sum: the latch's share"). The supply coupling is the preamp output at
lat that a 100 mV supply step adds, over the gain at lat. In the run of
commit ed0b4cd its worst was 0.19 mV at tt, for a step 2.1 ns before lat,
from the extracted layout's asymmetry alone, since the model bench runs
without mismatch.

## Error budget

The budget sets each error against the 5 mV overdrive: the offset as the
magnitude of its mean plus 3 sigma (99.73 %), the noise at 3 sigma, and the
ripple shift at the trip bench's edge time. The figures come from the
clean-clone `.ci/run` of commit d7d8ff2: the trip runs that gave figures (20
at tt and slow_cold, 19 at fast_hot, where the trip point of sample 3 moved
between the searches, which voids its run) and the model bench's
latch-window noise.

| Error | tt | slow_cold | fast_hot | View |
|---|---|---|---|---|
| offset, mean | +0.42 mV | +0.31 mV | +0.79 mV | extracted |
| offset, sigma | 1.10 mV | 1.04 mV | 1.57 mV | extracted |
| offset, magnitude of the mean plus 3 sigma | 3.73 mV | 3.43 mV | 5.50 mV | extracted |
| noise, 3 sigma, latch window | 0.41 mV | 0.34 mV | 0.56 mV | model |
| ripple shift, trip bench | 0.12 mV | 0.04 mV | 0.12 mV | extracted |
| left of 5 mV, errors added | 0.75 mV | 1.19 mV | -1.18 mV | |

The nominal trip point is within 0.04 mV at every corner (trip_nominal), so
the means above come from the mismatch draws that gave figures, with the same
seeds at every corner. At tt 0.75 mV and at slow_cold 1.19 mV of the overdrive
is left, and at fast_hot the errors exceed it by 1.18 mV, mostly through the
sigma of the untrimmed offset. The offset trim is what closes the budget at
every corner. The ripple shifts were not swept over the edge time with this
design; the sweep of the earlier design (doc/runs/README.md) found the bench's
edge time the worst.

## Layout

![Drawn preamp](preamp_layout.png)

The preamp is drawn by layout/preamp.tcl in Magic: the PMOS pair and the npn
pair as common-centroid quads with dummies, the rppd loads interdigitated
with R_B, C1 and C2 mirrored inside a ring of dummy capacitors, the plate
capacitors of C2 at the ends of the CMFB switch row, the start-up kick in the
nmos row with its pmos in a small vdd well, and a substrate tie ring. signoff
holds it to DRC and LVS, and sorrel_trip/rules.py measures LU.b and the
wide-metal spacing rules on the GDS.
