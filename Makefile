CELLS := preamp clkgen strongarm srlatch
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout layout-png test pytest signoff crossings ibias-ramp offset-attribution ripple-sweep powerup-record plots model-records clean

all: netlist layout
	signoff sim signoff/sorrel_trip.toml ramp --corner tt
	@grep -h '^decision' build/signoff/sorrel_trip.sim.ramp/spec/ramp/tt/run.log

netlist: $(NETLISTS) build/stress/stress_measure.inc

# the stress measurement that the powerup and trip benches include: every node and MOS gate of the comparator
build/stress/stress_measure.inc: $(NETLISTS) spice/sorrel_trip.spice sorrel_trip/stress.py
	python3 -m sorrel_trip.stress spice/sorrel_trip.spice $(NETLISTS) --out build/stress

# the preamp's symbol is typed out from its listing, and its schematic placed from it by the drafting script;
# both are committed, so make must keep them
.PRECIOUS: xschem/%.sym xschem/preamp.sch
xschem/%.sym: xschem/src/%.txt xschem/typeout.py
	python3 xschem/typeout.py $<

xschem/preamp.sch: xschem/src/preamp.txt xschem/draft/preamp.py xschem/draft/sheet.py xschem/typeout.py
	python3 xschem/draft/preamp.py $@

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit and for nets it had to name
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; exit 1; }
	@! grep -Eq '(^| )net[0-9]+( |$$)' $@ || { echo "$@: unconnected pins (netN)"; exit 1; }

# preamp layout: device cells from the kit's PCells, then placed and wired by one Magic script
layout: build/layout/preamp.gds

# the kit's PCell library writes each preprocessed module to the temporary folder under a fixed name and
# removes it, so two builds side by side (signoff's fault copies) get a folder each; it exits 0 on a
# failed import, so the cells are counted
build/layout/devices/done: layout/devices.py layout/preamp.tcl xschem/src/preamp.txt
	@mkdir -p build/layout/devices build/layout/tmp
	@rm -f build/layout/devices/*.gds
	TMPDIR=$(CURDIR)/build/layout/tmp $(KLAYOUT_ENV) klayout -zz -r layout/devices.py > build/layout/devices.log 2>&1 || { cat build/layout/devices.log; exit 1; }
	@ls build/layout/devices/*.gds > /dev/null 2>&1 || { tail -20 build/layout/devices.log; exit 1; }
	@touch $@

# Magic goes on after an error in the script, so the GDS is removed first and must come back
build/layout/preamp.gds: layout/preamp.tcl build/layout/devices/done
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/preamp.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { grep -i -A8 error build/layout/magic.log; exit 1; }

layout-png: build/layout/preamp.gds
	$(KLAYOUT_ENV) klayout -zz -r layout/plot.py

test: pytest signoff

pytest: netlist layout
	python3 -m pytest -q tests

# the configurations side by side, each with its own log, printed whole and then with its verdict
signoff: netlist layout
	@mkdir -p build/signoff && rm -f build/signoff/*.status
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff/$$name.log; \
	  test "$$(cat build/signoff/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "verdict of $$config: $$(tail -n 1 build/signoff/$$name.log) (exit $$(cat build/signoff/$$name.status 2>/dev/null))"; \
	done; \
	exit $$status

# outside CI: the crossings of process, supply, temperature and passives (design review section 5), each
# run's figures and table kept in doc/crossings/
CROSSINGS := ss_cold_rppd_high,ff_hot_low_supply,slow_cold_passives_fast,fast_hot_passives_slow,ss_hot_low_supply,ff_cold_high_supply
crossings: netlist layout
	@status=0; \
	signoff sim crossings/crossings.toml ramp delay --corner $(CROSSINGS) --at vcm=0.7,1.4 -j 8 --out build/crossings/transient || status=1; \
	signoff sim crossings/crossings.toml powerup --corner $(CROSSINGS) -j 8 --out build/crossings/powerup || status=1; \
	signoff sim crossings/crossings.toml cmloop biasloop pair --corner $(CROSSINGS) --at vcm=0.7,1.4 -j 8 --out build/crossings/loops || status=1; \
	mkdir -p doc/crossings; \
	for run in transient powerup loops; do \
	  cp build/crossings/$$run/spec/table.md doc/crossings/$$run.md; \
	  cp build/crossings/$$run/spec/values.csv doc/crossings/$$run.csv; \
	done; \
	exit $$status

# outside CI: the ramp with ibias 20 % off its nominal 10 uA, at every corner and vcm 0.7 and 1.4 V (design
# review U2), its table and figures kept in doc/runs/
ibias-ramp: netlist layout
	signoff sim signoff/sorrel_trip.toml ramp --corner tt,slow_cold,fast_hot --at ibias_ua=8,12 --at vcm=0.7,1.4 -j 8 --out build/ibias_ramp
	@mkdir -p doc/runs
	cp build/ibias_ramp/spec/table.md doc/runs/ramp_ibias.md
	cp build/ibias_ramp/spec/values.csv doc/runs/ramp_ibias.csv

# outside CI: the offset of each device group with every other group's mismatch off, on the schematic at
# tt over the 20 samples, beside the same run with all of it on (design review T17)
ATTRIBUTION := pair loads npn latch rest
offset-attribution: netlist
	python3 -m sorrel_trip.attribution netlists build/attribution
	@for group in $(ATTRIBUTION) all; do \
	  signoff sim attribution/$$group.toml trip --corner tt --samples 20 --schematic -j 8 --out build/attribution/runs/$$group || exit 1; \
	done
	@mkdir -p doc/runs
	{ echo "Offset sigma by device group at tt over 20 samples, schematic, written by make offset-attribution"; echo; \
	  python3 -m sorrel_trip.attribution table $(ATTRIBUTION:%=build/attribution/runs/%) --whole build/attribution/runs/all; } > doc/runs/offset_attribution.md

# outside CI, on a signoff run's trip folders (TRIP_RUN, by default those of `make signoff`): the trip
# bench's own decks rerun with the ripple edge moved, on the largest-offset and largest-shift samples
# (design review R8, S1, T5): 0.5 ns steps over the 5 ns that cover every edge position at each corner,
# and 0.1 ns steps from 2 ns before eq opens (0.6 ns after the clock edge) until the outputs are valid
# (1.9 ns), at every corner
RIPPLE_COARSE := 0,0.5,1,1.5,2,2.5,3,3.5,4,4.5
RIPPLE_WINDOW := 3.6,3.7,3.8,3.9,4,4.1,4.2,4.3,4.4,4.5,4.6,4.7,4.8,4.9,0,0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9,1,1.1,1.2,1.3,1.4,1.5,1.6,1.7,1.8,1.9
TRIP_RUN ?= build/signoff/sorrel_trip
ripple-sweep:
	python3 -m sorrel_trip.ripple_sweep $(TRIP_RUN) build/ripple_sweep/coarse --delays $(RIPPLE_COARSE) -j 8
	python3 -m sorrel_trip.ripple_sweep $(TRIP_RUN) build/ripple_sweep/window --delays $(RIPPLE_WINDOW) -j 8
	@mkdir -p doc/runs
	cp build/ripple_sweep/coarse/ripple_sweep.csv doc/runs/ripple_sweep_coarse.csv
	cp build/ripple_sweep/window/ripple_sweep.csv doc/runs/ripple_sweep_window.csv

# outside CI, on a signoff run folder (POWERUP_RUN, by default that of `make signoff`): the tt power-up deck
# rerun with each start's output common mode minus vset written 1 ns before every rising clock edge
POWERUP_RUN ?= build/signoff/sorrel_trip
powerup-record:
	python3 -m sorrel_trip.plots powerup-record $(POWERUP_RUN) build/plots/powerup_record doc/runs/powerup_cm_tt.csv

# outside CI: the datasheet's plots from doc/runs
MATPLOTLIB_PIN := matplotlib==3.11.2
plots:
	@python3 -c 'import matplotlib' 2>/dev/null || { echo "plots: matplotlib is missing, install it with python3 -m pip install $(MATPLOTLIB_PIN)"; exit 1; }
	python3 -m sorrel_trip.plots doc

# outside CI: the model bench at every corner, the model's delay from 0.1 to 100 mV beside each corner's
# transistor point at 5 mV and its delay deck rerun at 1 and 20 mV, and 1000 offset draws from the
# attribution's groups
MODEL_CORNERS := tt slow_cold fast_hot
model-records: netlist layout
	signoff sim signoff/sorrel_trip.toml model --corner tt,slow_cold,fast_hot -j 3 --out build/model_records
	python3 -m sorrel_trip.delay_points build/model_records build/model_records/points --overdrives 1,20 -j 3 > build/model_records/points.csv
	@mkdir -p doc/runs
	python3 -m sorrel_trip.model delay-curve $(MODEL_CORNERS:%=build/model_records/spec/model/%/parameters.json) > build/model_records/curve.csv
	{ cat build/model_records/curve.csv; tail -n +2 build/model_records/points.csv; } > doc/runs/delay_vs_overdrive.csv
	python3 -m sorrel_trip.model offset-draws doc/runs/offset_attribution.md --draws 1000 --seed 1 > doc/runs/offset_distribution.txt

clean:
	rm -rf build
