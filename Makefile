CELLS := preamp clkgen strongarm srlatch
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test pytest signoff clean

all: netlist
	signoff sim signoff/sorrel_trip.toml ramp --corner tt
	@grep -h '^decision' build/signoff/sorrel_trip.sim.ramp/spec/ramp/tt/run.log

netlist: $(NETLISTS)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit and for nets it had to name
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; exit 1; }
	@! grep -Eq '(^| )net[0-9]+( |$$)' $@ || { echo "$@: unconnected pins (netN)"; exit 1; }

test: pytest signoff

pytest: netlist
	python3 -m pytest -q tests

signoff: netlist
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
