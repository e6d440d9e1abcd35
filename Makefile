# nesaf build and test
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout ramp test crossings clean

all: netlists layout ramp

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, and parallel runs need the in-memory undo
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; cat $@.log; rm -f $@; exit 1; }

# the first preamplifier array, drawn by the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/nesaf_pre1_array.gds

build/layout/nesaf_pre1_array.gds: layout/nesaf_pre1_array.tcl scripts/chain_cells.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/nesaf_pre1_array.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -n -i 'error' build/layout/magic.log || { echo "magic reported errors, see build/layout/magic.log"; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

ramp: netlists
	signoff sim signoff/nesaf.toml ramp --corner tt

test: netlists layout
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# Each block's shortest bench at the crossing corners, one run at a time; outside CI
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/crossings.toml)
CROSSING_BENCHES := replica chain tap comp

crossings: netlists
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	    > build/crossings/$$bench-$$corner.txt 2>&1; cat build/crossings/$$bench-$$corner.txt; \
	done; done

clean:
	rm -rf build
