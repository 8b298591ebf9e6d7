# sorrel-trip

sorrel-trip is a clocked precision comparator, hard IP for a power-management
chip on IHP SG13G2. It samples a switching converter's control and fault
signals and decides within 8 ns at 5 mV overdrive, from a 3.0 to 3.6 V supply,
from -40 to 125 C, with a 25 MHz clock and input common mode from 0.7 to 1.4 V.

A two-stage fully differential preamplifier drives a strongArm latch, and an SR
latch holds the decision for a full clock period. The first stage is a PMOS
pair on rppd loads. The second is an emitter-coupled npn13G2 pair with NMOS
cascodes under PMOS current-source loads, whose gates are driven by a dynamic
switched-capacitor common-mode feedback (SC CMFB) on cap_cmim, refreshed in the
reset phase. It matches the load current to the tail current and sets the
common mode that the latch sees.

```
                 +--------------------------- preamp ----------------------------+
 inp --1k------->| PMOS pair -> rppd loads -> npn pair -> NMOS cascodes -> pre_p  |--> strongarm --> srlatch --> outp
 inn --1k------->|  I1 = 2 (Vbe + V0) / R_L    tail from ibias   PMOS loads  pre_n |      ^  dp, dn   (buffered
                 |  output clamp, base clamp, vset = vdd - 0.95 V                  |      |            NAND latch) --> outn
                 |  SC CMFB: C1 senses outputs; C2 refreshed (ref), charged (smp)  |      |
                 +------------------------------------^----------------------------+      |
 clk ---------------------------> clkgen: ref, smp, eq and complements, lat -------------+
 ibias (10 uA into the pin)
```

The clock is low for the reset phase and high for the decision phase. At the
rising edge clkgen opens ref, then eq, and raises lat about 0.5 ns later, so the
second stage integrates the first stage's output before the latch fires. At the
falling edge lat falls, eq closes, smp opens and ref closes, in that order.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | differential input, common mode 0.7 to 1.4 V |
| clk | input | 25 MHz clock, low for reset, high for decision |
| ibias | input | 10 uA sunk into the pin |
| outp, outn | output | decision, outp high when inp is above inn, held for a full period |

## Results

Every figure below is from the schematic (no layout is extracted yet) and was
made by `signoff run signoff/sorrel_trip.toml`, the run that `.ci/run` makes,
on this revision. Each corner's figure is the worst over its input common
modes (0.7 and 1.4 V where the row names them) and, for the mismatch rows,
over its 20 fixed-seed samples. signoff also writes the table to
build/signoff/sorrel_trip/spec/table.md.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| offset, one sigma of 20 samples | at most 3 mV | 1.52 mV | | | met |
| clock-to-valid delay at 5 mV | at most 8 ns | 1.61 ns | 1.74 ns | 1.66 ns | met |
| trip shift under 100 mV, 20 MHz ripple | at most 2 mV | 0.09 mV | 0.05 mV | 0.17 mV | met |
| the same, stretch | at most 0.5 mV | 0.09 mV | 0.05 mV | 0.17 mV | met (stretch) |
| output common mode, cycles 10 to 100 | at most 50 mV | 184 mV | 152 mV | 179 mV | pending |
| input noise, .noise estimate at 125 C | at most 300 uV | 11.7 uV | 11.4 uV | 12.1 uV | met |
| supply power, 3.3 V, 25 MHz | at most 2 mW | 1.28 mW | | | met |
| model delay against transistors | within 20 % | | | | pending, not built |
| wrong ramp decisions, typical | 0 | 0 | | | met |
| wrong ramp decisions | 0 | 0 | 0 | 0 | met |
| largest npn Vce | at most 1.5 V | 1.17 V | 1.18 V | 1.06 V | met |
| npn tail Vds above Vdsat | at least 0 mV | 186 mV | 131 mV | 265 mV | met |
| CM loop phase margin | at least 45 deg | 73.4 deg | 74.2 deg | 73.8 deg | met |

The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, rppd low,
cap and HBT slow) and fast_hot (ff, 3.6 V, 125 C, rppd high, cap and HBT
fast). The noise row runs every corner at 125 C. The input noise follows the
specification's definition (output noise from 10 kHz to 1 GHz over the gain
at 10 kHz) and is an estimate from .noise, since ngspice has no periodic
noise analysis. The output common mode is sampled 1 ns before each rising
clock edge, just before lat rises and through the strongArm's integration,
and misses its limit (design note "Output common mode after power-up misses
its limit"). What is not built yet is listed in signoff/pending.

A run of the trip bench takes 1.5 to 2.4 CPU minutes. In the four
clean-clone runs of `.ci/run` made while this revision was closed, with the
same netlists and bench measurements, the bench runs took 129 to 160 CPU
minutes, about 10 of them the fault's three powerup reruns, and the whole of
CI took 19 to 23 minutes on 8 cores. The figures were the same in all four.

## Use

Two commands run everything from the project's root:

```
make          # netlists the cells and runs the whole comparator at tt (the ramp), printing its decisions
make test     # pytest, then signoff run on every configuration in signoff/
```

The project needs `signoff`, its sign-off tool, installed on the machine. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which CI
prints. `.ci/run` installs what the build and the tests use and calls
`make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | the four leaf cells and their symbols |
| xschem/src/ | listings from which xschem/typeout.py types out the four cells |
| spice/ | sorrel_trip.spice, the hand-written top cell |
| benches/ | one ngspice deck for each bench |
| signoff/ | sorrel_trip.toml, the copy of the locked limits, pending |
| tests/ | pytest tests, tests/cases/ (behavioural stand-ins), tests/faults/ (planted faults) |
| doc/ | design review table, design notes |

pytest runs every bench deck on behavioural stand-ins of the comparator and of
the preamp's common-mode loop (tests/cases/), whose offset, ripple coupling,
delay, common-mode error, loop gain, noise and supply current are known, and
checks each printed figure against that answer, including a swapped output,
clock edges out of order and a loop of the wrong sign.

The top cell is hand-written. All four leaf schematics are typed out from
their listings by xschem/typeout.py, whose tests check that the committed
schematics are current and that xschem's netlists carry every listed device.
