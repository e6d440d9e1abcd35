# nesaf build and test
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout pictures ramp model test crossings clean

all: netlists layout ramp

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, and parallel runs need the in-memory undo
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; cat $@.log; rm -f $@; exit 1; }

# The drawn blocks, each a Magic script on the kit's device generators: the first preamplifier
# array, the second stage's pitch cell and the row of its copies. Sizes come from the sizing
# calculation, and the row is built from the pitch cell that its rule saves.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := nesaf_pre1_array nesaf_pre2 nesaf_pre2_array
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/nesaf_pre1_array.gds build/layout/nesaf_pre2.gds: scripts/chain_cells.py
build/layout/nesaf_pre2_array.gds: build/layout/nesaf_pre2.gds

build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@! grep -n -i 'error' build/layout/$*.log || { echo "magic reported errors, see build/layout/$*.log"; rm -f $@; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/$*.log; exit 1; }

# the layout pictures of the README, from the drawn GDS
pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/nesaf_pre1_array.gds doc/pre1_array.png --size 1600x240
	$(PYTHON_EXE) scripts/layout_png.py build/layout/nesaf_pre1_array.gds doc/pre1_slice.png --cell nesaf_pre1 --size 400x800
	$(PYTHON_EXE) scripts/layout_png.py build/layout/nesaf_pre2.gds doc/pre2_cell.png --size 360x760
	$(PYTHON_EXE) scripts/layout_png.py build/layout/nesaf_pre2_array.gds doc/pre2_row_end.png --window 20,-2,92,30 --size 1200x540

ramp: netlists
	signoff sim signoff/nesaf.toml ramp --corner tt

# the model's ramp and Nyquist sine at typical, in Icarus
model:
	python3 scripts/model_look.py --params tests/cases/model_tt.params --build build/model

# signoff starts runs in the order of the rows, the locked ones first. The whole-core transients
# (ramp, sine, tap) hold about 2.9 GiB each, the offset runs 1.1 GiB and every other run 1.2 to
# 1.7 GiB, so at most five whole-core runs may share the memory with three small ones. The main
# configuration runs six at a time: its four ramps start beside two offset samples, and its taps
# follow the last offsets, after the ramps. The transistor sine has a configuration of its own so
# that it starts with the ramps, one corner after the other, and the drawn arrays' three
# configurations run beside it one run at a time. Every log is printed once all have ended.
MAIN_CONFIG := signoff/nesaf.toml
SINE_CONFIG := signoff/nesaf_sine.toml
ARRAY_CONFIGS := $(filter-out $(MAIN_CONFIG) $(SINE_CONFIG),$(CONFIGS))
MAIN_JOBS := 6

test: netlists layout
	python3 -m pytest -q tests
	@mkdir -p build/logs
	@status=0; \
	  signoff run -j $(MAIN_JOBS) $(MAIN_CONFIG) > build/logs/$(notdir $(MAIN_CONFIG)).log 2>&1 & main=$$!; \
	  signoff run -j 1 $(SINE_CONFIG) > build/logs/$(notdir $(SINE_CONFIG)).log 2>&1 & sine=$$!; \
	  for config in $(ARRAY_CONFIGS); do \
	    signoff run -j 1 $$config > build/logs/$$(basename $$config).log 2>&1 || status=1; \
	  done; \
	  wait $$main || status=1; \
	  wait $$sine || status=1; \
	  for config in $(MAIN_CONFIG) $(SINE_CONFIG) $(ARRAY_CONFIGS); do \
	    echo "== signoff run $$config"; cat build/logs/$$(basename $$config).log; \
	  done; \
	  exit $$status

# Each block's shortest bench at the crossing corners, outside CI; one target a run, so that
# `make -j4 crossings` runs four at a time
CROSSING_CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/crossings.toml)
CROSSING_BENCHES := replica chain tap comp
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)-$(corner).txt))

crossings: $(CROSSING_RUNS)
	@cat $(CROSSING_RUNS)

build/crossings/%.txt: | netlists layout
	@mkdir -p $(@D)
	@bench=$$(echo $* | cut -d- -f1); corner=$$(echo $* | cut -d- -f2-); \
	  echo "== $$bench at $$corner" > $@.tmp; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner --out build/crossings/$* >> $@.tmp 2>&1 \
	  || { cat $@.tmp; rm -f $@.tmp; exit 1; }; mv $@.tmp $@

clean:
	rm -rf build
