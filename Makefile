CELLS := preamp clkgen strongarm srlatch
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout layout-png test pytest signoff clean

all: netlist layout
	signoff sim signoff/sorrel_trip.toml ramp --corner tt
	@grep -h '^decision' build/signoff/sorrel_trip.sim.ramp/spec/ramp/tt/run.log

netlist: $(NETLISTS)

# schematics and symbols are typed out from the listings, and committed, so make must keep them
.PRECIOUS: xschem/%.sch xschem/%.sym
xschem/%.sch xschem/%.sym: xschem/src/%.txt xschem/typeout.py
	python3 xschem/typeout.py $<

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit and for nets it had to name
build/xschem/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; exit 1; }
	@! grep -Eq '(^| )net[0-9]+( |$$)' $@ || { echo "$@: unconnected pins (netN)"; exit 1; }

# preamp layout: device cells from the kit's PCells, then placed and wired by one Magic script
layout: build/layout/preamp.gds

build/layout/devices/done: layout/devices.py layout/preamp.tcl xschem/src/preamp.txt
	@mkdir -p build/layout/devices
	$(KLAYOUT_ENV) klayout -zz -r layout/devices.py > build/layout/devices.log 2>&1 || { cat build/layout/devices.log; exit 1; }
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

signoff: netlist layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
