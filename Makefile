# FLEST build and sign-off
CELLS := bitcell precharge colmux write_driver sense_amp out_latch in_latch \
         inv inv4 inv8 nand2 nand2_wide nor2 nor2_wide wl_driver tap_select
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# a macro run holds about 2.5 GB
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemAvailable/ {jobs = int($$2 / 3000000); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs}' /proc/meminfo)
HOME ?= /tmp

.PHONY: all netlists macro test unit signoff pending clean

all: macro

netlists: $(NETLISTS) spice/array.sp spice/column_array.sp benches/macro_stimulus.sp benches/energy_stimulus.sp

# xschem comments out the top cell's .subckt lines; ngspice needs them.
build/xschem/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $*.sch
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@

spice/array.sp spice/column_array.sp: spice/array.py
	python3 spice/array.py

benches/macro_stimulus.sp benches/energy_stimulus.sp: tools/stimulus.py
	python3 tools/stimulus.py

macro: netlists
	signoff sim signoff/flest.toml macro --corner typ

unit: netlists
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/flest.toml -j $(JOBS)

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
