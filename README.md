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

The clock is low for the reset phase and high for the decision phase. At the
rising edge clkgen opens ref, then eq, and raises lat about 0.5 ns later, so the
second stage integrates the first stage's output before the latch fires. At the
falling edge lat falls, eq closes, smp opens and ref closes, in that order.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V, with the supply ramp that doc/datasheet.md gives |
| inp, inn | input | differential input, common mode 0.7 to 1.4 V |
| clk | input | 25 MHz clock, low for reset, high for decision |
| ibias | input | 10 uA, within 8 to 12 uA, sunk into the pin from a source on vdd |
| outp, outn | output | decision, outp high when inp is above inn, held for a full period |

## Results

The worst figure of each row of signoff/sorrel_trip.toml over the corners, the
input common modes, ibias where a row names it and the 20 fixed-seed samples,
and the two rows of signoff/ss_hot_low_supply.toml (the crossing ss, 3.0 V,
125 C, last two lines), from the clean-clone `.ci/run` of commit d6af33e on 8
cores, with the preamp simulated from its extracted layout (capacitance only)
and clkgen, the strongArm and the SR latch from their schematics.
doc/datasheet.md has the timing, the model and the error budget.

| Row | Limit | Worst over the corners | Where | Status |
|---|---|---|---|---|
| offset sigma, 20 samples at tt | at most 3 mV | 1.101 mV | tt | met |
| clock-to-valid delay, 5 mV | at most 8 ns | 2.8286 ns | fast_hot vcm=0.7 | met |
| trip shift under 100 mV ripple | at most 2 mV | 0.12 mV, 59 runs | tt, fast_hot | not measured: 1 run gave no figure |
| trip shift, stretch | at most 0.5 mV | 0.12 mV, 59 runs | tt, fast_hot | not measured: 1 run gave no figure (stretch) |
| output common mode, cycles 10 to 100 | at most 50 mV | 43.215 mV | slow_cold | met |
| input noise, .noise estimate at 125 C | at most 300 uV | 11.141 uV | fast_hot temp=125 | met |
| supply power, tt | at most 2 mW | 1.5267 mW | tt | met |
| model delay against transistors | at most 20 % | 1.273 % | slow_cold | met |
| wrong ramp decisions, tt | at most 0 | 0 | tt | met |
| wrong ramp decisions | at most 0 | 0 | tt vcm=0.7 | met |
| npn Vce on the ramp | at most 1.5 V | 1.0805 V | slow_cold vcm=1.4 | met |
| npn tail above saturation, ramp | at least 0 mV | 184.94 mV | fast_hot vcm=1.4 | met |
| CM loop phase margin | at least 45 deg | 71.897 deg | slow_cold | met |
| bias loop phase margin, pin 0 to 1 pF | at least 45 deg | 54.747 deg | tt | met |
| reverse Vbe of the input npn, power-up | at most 0.8 V | 0.41352 V | tt | met |
| npn Vce through power-up | at most 1.5 V | 1.0359 V | slow_cold | met |
| clkgen phase gap | at least 0.1 ns | 0.3035 ns | tt vcm=0.7 | met |
| hysteresis | at most 0.2 mV | 0.04 mV | slow_cold vcm=0.7 | met |
| input pair saturation | at least 0 mV | 152.01 mV | fast_hot vcm=0.7 | met |
| input pair saturation, ibias 8 and 12 uA | at least 0 mV | 118.56 mV | fast_hot ibias_ua=12 vcm=0.7 | met |
| npn tail saturation, ibias 8 and 12 uA | at least 0 mV | 162.86 mV | fast_hot ibias_ua=8 vcm=1.4 | met |
| node beyond a rail, power-up | at most 0.3 V | 0.25107 V | tt | met |
| node beyond a rail, ripple | at most 0.3 V | 0.207 V, 59 runs | tt | not measured: 1 run gave no figure |
| gate voltage over supply peak, power-up | at most 1 | 1.0517 | slow_cold | missed |
| gate voltage over supply peak, ripple | at most 1 | 1.046, 59 runs | fast_hot | not measured: 1 run gave no figure |
| nominal trip point, extracted preamp | at most 0.1 mV | 0.04 mV | fast_hot vcm=0.7 | met |
| npn Vce on the ramp, kit rating | at most 1.4 V | 1.0805 V | slow_cold vcm=1.4 | met |
| npn Vce through power-up, kit rating | at most 1.4 V | 1.0359 V | slow_cold | met |
| output common mode, full-scale and small inputs, ibias 8 to 12 uA | at most 50 mV | 41.686 mV | slow_cold ibias_ua=10 vcm=1.4 | met |
| npn Vce, full-scale and small inputs, ibias 8 to 12 uA | at most 1.5 V | 1.3595 V | tt ibias_ua=12 vcm=1.4 | met |
| output common mode, full-scale and small inputs, ibias 8 to 12 uA | at most 50 mV | 38.929 mV | ss_hot_low_supply ibias_ua=8 vcm=1.4 | met |
| npn Vce, full-scale and small inputs, ibias 8 to 12 uA | at most 1.5 V | 1.2776 V | ss_hot_low_supply ibias_ua=12 vcm=1.4 | met |

That run ended SIGNOFF PASS on preamp, ff_cold_high_supply and
ss_hot_low_supply, and SIGNOFF OPEN on sorrel_trip, with exactly the rows of
signoff/pending failing. Every run gave figures but one: the trip point of
trip fast_hot sample 3 moved 35 uV between the searches before and after the
ripple, over the bench's 20 uV, which voids that run and leaves ripple_shift
and the stress rows under the ripple unmeasured (the other 59 runs give a
largest shift of 0.12 mV). The largest gate voltage through power-up is unmet,
with its attempts. No run stopped on a timestep too small: the configurations
take gmin 1e-9 and the delay deck 2e-9 (design note "Transient runs stopped on
a timestep too small"). Both circuit faults were caught. The bench runs took
447.2 CPU minutes by ngspice's own count and the whole `.ci/run` 56 min 31 s
of wall time, above the budget of 170 CPU minutes and 30 minutes (ci_time in
signoff/pending); it has not been run on 2 cores.

The six crossings (`make crossings`), the ripple-edge sweeps (`make
ripple-sweep`) and the offset attribution (`make offset-attribution`) were
run with the design before the rated lengths and the pin cascode, and have
not been rerun; their records in doc/crossings/ and doc/runs/ name those
runs. The ramp at 8 and 12 uA of ibias (doc/runs/README.md) was run before
the tapped base clamps and the cascode bias from Vbe / R_B.

## Use

Two commands run everything from the project's root:

```
make          # netlists the cells, draws the preamp and runs the whole comparator at tt (the ramp)
make test     # pytest, then signoff run on every configuration in signoff/
```

Outside CI, each writing its figures into doc/:

```
make ibias-ramp           # the ramp at 8 and 12 uA of ibias, every corner, vcm 0.7 and 1.4 V
make crossings            # the six crossings, ramp and delay at vcm 0.7 and 1.4 V, powerup, cmloop, biasloop, pair
make ripple-sweep         # the trip bench with the ripple edge moved, on the worst samples of a signoff run
make offset-attribution   # the offset sigma of each device group alone, on the schematic at tt
make model-records        # the model bench at every corner, delay 0.1 to 100 mV, 1000 offset draws
make powerup-record       # the output common mode of every power-up cycle at tt, from a signoff run
make plots                # the datasheet's plots from doc/runs (needs matplotlib 3.11.2)
make layout-png           # doc/preamp_layout.png from the drawn preamp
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
| xschem/src/ | the preamp's listing of devices, sizes and sizing reasons, which its schematic, symbol and layout are made from |
| xschem/draft/ | the drafting scripts that placed the schematics of the preamp, clkgen, strongarm and srlatch |
| spice/ | sorrel_trip.spice, the hand-written top cell |
| layout/ | preamp.tcl, the Magic script that draws the preamp; devices.py, which draws its kit PCells; plot.py |
| benches/ | one ngspice deck for each bench; model.py, the model bench's command, and its block decks model_*.sp |
| signoff/ | sorrel_trip.toml, preamp.toml (the drawn preamp alone), ff_cold_high_supply.toml and ss_hot_low_supply.toml (crossings), the copy of the locked limits, pending |
| crossings/, attribution/ | configurations for the runs outside CI |
| sorrel_trip/ | model.py (the behavioural model), extract.py (its parameters from block runs), rules.py (LU.b and wide-metal spacing on the GDS), attribution.py, ripple_sweep.py, delay_points.py, plots.py, rerun.py (one ngspice run in a folder of its own) |
| tests/ | pytest tests, tests/cases/ (behavioural stand-ins and written inputs), tests/faults/ (planted faults) |
| doc/ | datasheet, design review table, design notes, the plots, crossings/ and runs/ (figures of the runs outside CI) |

## Layout

layout/preamp.tcl draws the preamp in Magic by explicit coordinates: kit
PCells drawn one at a time by KLayout (layout/devices.py) and npn13G2 from the
kit's GDS, in three rows with metal3 risers to metal4 tracks and metal5
spines. The PMOS input pair is ABBA in its own well on cs1 between dummies,
and the pin's cascode MPK has an n-well of its own on ibias. The npn pair is
ABBA with a dummy npn beside each device, and the npn row lies just under its
channel, so that its risers are short. The rppd loads and R_B are
common-centroid between dummies, with b1 and b2 on the loads' top ends and the
other ends joined below the row. Each load is three units in series, and
its tap (rl1, rl2) rises on the outer side of b1 or b2 to the other side's
base clamp. C1, C2, COP and CON sit inside a ring of
dummy capacitors, and a substrate tie ring surrounds the cell. The start-up
kick lies in the nmos row beside MB0: RSK as twelve rppd segments, MSK and
MSTP in a vdd well of their own, and CSK, so that nk and stb have tracks in
that row's channel only. The vcas filter MCV ends the npn row's nmos on the
right, past MSS. `make layout` writes build/layout/preamp.gds, which is not
committed; doc/preamp_layout.png is its plot.

The halves of each differential pair (b1 and b2, c1 and c2, outp and outn, x2a
and x2b, y2a and y2b) are mirror images. The clamps, the cascodes with their
bleeds, the loads ML1 and ML2 and the equalizer's nmos are mirrored about axes
of their own. The CMFB switches, their dummies, MEP and the capacitor array
are mirrored about x = 178 um, with MEP on the axis and MDR7 drawn in two
halves. The plate capacitors MCX1 to MCX4 end the switch row, MCX1 and MCX2
on the left and their mirror images MCX3 and MCX4 on the right, in the same
vdd well. In each channel a pair's two tracks lie side by side between vss
shield tracks and have the same extent, and the risers and spines of either
half reach the farther of the two tracks, so that both halves meet the same
neighbours. The tracks of b and of the outputs are one slot from their
neighbours, because their capacitance sets the comparator's hysteresis (design
note "Offset and hysteresis from the preamp's routing"). Magic's extraction
takes coupling up to 8 um from a wire, so the loads stand more than 8 um left
of MCX2, the vdd well runs on 7 um past MCX4, and the vdd track of the top
channel is carried on past the capacitor leads on the right. The spines of
vcg, bdrv, nbr and vdd pass left of the loads, over neither output.

The clock phases ref, ref_b, smp, smp_b, eq and eq_b never run beside a signal
wire. Every switch of the CMFB row and every equalizer device has its gate
contacted below its active, and the six phases run on tracks at the top of
the middle channel, under the pmos row, which the signal risers leave upwards.
Each of outp, outn, the C2 plates, cmfb, vset and vbrep then has under 0.2 fF
to any phase, and the same to a phase and to its complement within 0.07 fF,
so the charge that the opposite edges of the two put on it cancels (design
note "Offset and hysteresis from the preamp's routing"). In the top channel
the C2 plate tracks and cmfb stand one slot from their vss shields. The leads
of C1 and C2 run in the order outp, x2a, y2a, cmfb from the outside, with outp
and cmfb 1 um from their neighbours, because capacitance from outp to y2a or
to cmfb adds to C1 and slows the common-mode loop at start-up.

signoff/preamp.toml holds the preamp to DRC and LVS, its noise row and LU.b
and the wide-metal spacing rules, which sorrel_trip/rules.py measures on the
GDS, and plants a layout fault (tests/faults/tie_strip_missing.patch). The
nmos row and the lower part of the npn row have room to spare; the cell has
not been compacted.

pytest runs every bench deck on behavioural stand-ins of the comparator and of
the preamp's common-mode loop (tests/cases/), whose offset, ripple coupling,
delay, common-mode error, loop gain, noise and supply current are known, and
checks each printed figure against that answer, including a swapped output,
clock edges out of order and a loop of the wrong sign.

The top cell is hand-written. The preamp, the clock generator, the strongArm
and the SR latch are drawn schematics, with each device's sizing reason beside
it. The scripts in xschem/draft/ placed them: strongarm.py and srlatch.py write
those two sheets as committed, and clkgen.py writes clkgen's but for the labels
on its wires, which xschem added once. preamp.py places the preamp's devices
by group from its listing and wires each group's nets, labelling a pin where a
wire would touch another net. xschem/typeout.py types out the preamp's symbol
from the same listing. Tests check that the committed sheet and symbol are
current and that xschem's netlist carries every listed device on its listed
nets; other tests check the drawn cells' ports, rated lengths and junction
areas.