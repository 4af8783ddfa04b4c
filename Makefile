PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/pegrise.toml
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all build netlists march sim test clean

all: march

build: netlists sequencer

netlists: $(NETLISTS)

# xschem can exit 1 without a netlist when HOME has no .xschem
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# a macro run takes about 4 GB in ngspice, so the runs side by side are limited by memory
# as well as by cores
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemTotal/ {n = int($$2 / 4800000); if (n > cores) n = cores; if (n < 1) n = 1; print n}' /proc/meminfo)

test: build
	python3 -m pytest -q tests
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

march: build
	signoff sim $(CONFIG) march --corner $(CORNER)

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# retention current at two gmin values, written to doc/gmin_record.rst; outside CI
.PHONY: gmin-record

gmin-record: build
	python3 scripts/gmin_record.py

# sequencer gate netlist
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: sequencer

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/sequencer_synth.tcl scripts/gate_spice.py
	@mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) yosys -q -l $(@D)/yosys.log -c scripts/sequencer_synth.tcl
	python3 scripts/gate_spice.py $(@D)/sequencer.json $(CELL_LIBRARY) $@ --top sequencer
