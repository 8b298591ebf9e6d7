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
                 |  SC CMFB: C1 senses pre_p, pre_n; C2 refreshed (ref), charged (smp) |   |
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

RESULTS_TABLE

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
| xschem/src/ | listings from which xschem/typeout.py types out clkgen, strongarm and srlatch |
| spice/ | sorrel_trip.spice, the hand-written top cell |
| benches/ | one ngspice deck for each bench |
| signoff/ | sorrel_trip.toml, the copy of the locked limits, pending |
| tests/ | pytest tests, tests/cases/, tests/faults/ |
| doc/ | design review table, design notes |

The top cell is hand-written. The preamp schematic was written directly as an
xschem file, some of its instances by one-off edit scripts that are not kept.
The clkgen, strongarm and srlatch schematics are typed out from their listings
by xschem/typeout.py, whose tests check that the committed schematics are
current.
