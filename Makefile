# FLEST build and sign-off
CELLS := bitcell precharge colmux write_driver sense_amp out_latch in_latch \
         inv inv4 inv8 nand2 nand2_wide nand2_tap nor2 nor2_group wl_driver tap_select
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# a macro run holds about 2.0 GB at its peak; 2.2 GB a job leaves room for the rest
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ {jobs = int($$2 / 2200000); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs}' /proc/meminfo)
HOME ?= /tmp

.PHONY: all netlists macro energy crossings picture yield plots bist flow test unit signoff pending clean

all: macro

STIMULI := benches/macro_stimulus.sp benches/energy_stimulus.sp benches/model_read_stimulus.sp benches/share_stimulus.sp

netlists: $(NETLISTS) spice/array.sp spice/column_array.sp $(STIMULI)

# xschem comments out the top cell's .subckt lines; ngspice needs them.
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@

spice/array.sp spice/column_array.sp &: spice/array.py
	python3 spice/array.py

$(STIMULI) &: tools/stimulus.py
	python3 tools/stimulus.py

macro: netlists layout
	python3 tools/main_run.py

# the post's log holds the read energy by group and the largest nets
energy: netlists layout
	signoff sim signoff/flest.toml energy --corner typ --out build/energy
	cat build/energy/spec/energy/typ/post.log

# the model's read yield from 1.35 to 1.95 V at the slow corners, into doc/
yield: netlists layout
	python3 model/yield_sweep.py -j $(JOBS)

# the datasheet's plots, from a fresh column run and the last sign-off run
plots: netlists layout
	python3 tools/plots.py

# the March C- controller's benches in Icarus, and its stock flow
bist:
	sh rtl/bist.sh

flow:
	sh flow/run.sh

# the layout's picture in doc/
picture: layout
	klayout -zz -r layout/snapshot.py

# once outside CI: the crossings of the range that no locked corner covers
crossings: netlists layout
	for bench in column write gap race macro; do for crossing in fast_cold fast_hot_low; do \
	    python3 tools/crossings.py $$bench $$crossing || exit 1; done; done

unit: netlists
	python3 -m pytest -q tests

# The slice's configuration runs on one core beside the macro's, whose last
# minutes run its faults one core each.
signoff: netlists layout
	status=0; \
	signoff run signoff/slice.toml -j 1 > build/slice_signoff.log 2>&1 & slice=$$!; \
	signoff run signoff/flest.toml -j $(JOBS) || status=$$?; \
	wait $$slice || status=$$?; \
	cat build/slice_signoff.log; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SLICE_CELLS := precharge colmux write_driver sense_amp out_latch inv inv4

.PHONY: layout

layout: build/layout/sense_slice.gds build/layout/sense_slice.spice

# Magic exits 0 on an error in the script, so the rule checks that it wrote the layout.
build/layout/sense_slice.gds: layout/sense_slice.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -rcfile $(MAGICRC) -dnull -noconsole $(CURDIR)/layout/sense_slice.tcl </dev/null
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

# The layout replaces the wire loads, so LVS reads the netlist without its capacitors.
build/layout/sense_slice.spice: spice/sense_slice.sp $(SLICE_CELLS:%=build/xschem/%.spice)
	@mkdir -p build/layout
	sed '/^[cC]/d' $^ > $@

clean:
	rm -rf build
