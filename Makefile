PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/pegrise.toml
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlists/%.spice)

.PHONY: all build netlists layout extraction states stimulus march sim test clean strike-pairs crossings

all: march

build: netlists sequencer layout extraction states stimulus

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

# stored patterns of the macro decks, as initial conditions of every storage node
STATES := build/states/checkerboard.spice build/states/complement.spice \
  build/states/checkerboard_retained.spice build/states/complement_retained.spice

states: $(STATES)

build/states/%_retained.spice: scripts/cell_states.py
	python3 scripts/cell_states.py $* $@ --high '{retention_start}' --by-bank

build/states/%.spice: scripts/cell_states.py
	python3 scripts/cell_states.py $* $@

# address, WE and D of the march
stimulus: build/stimulus/march.spice

build/stimulus/march.spice: scripts/march_stimulus.py
	python3 scripts/march_stimulus.py $@

# drawn element
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/element.gds

build/layout/element.gds: layout/element.tcl
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/element.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/element.log 2>&1 < /dev/null || { tail -20 $(@D)/element.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@; see $(@D)/element.log"; exit 1; }

# The macro's benches simulate the extracted element with its small couplings grounded, which
# halves their run time (see the bench notes); the element's own configuration keeps them all.
ELEMENT_MACRO := build/extracted/element_macro.spice

extraction: $(ELEMENT_MACRO)

$(ELEMENT_MACRO): build/layout/element.gds build/netlists/dice_group.spice spice/element.spice spice/dice_cell.spice scripts/reduce_extraction.py
	signoff extract signoff/element.toml element
	python3 scripts/reduce_extraction.py build/extracted/element.spice $@

# records outside CI
strike-pairs: build
	signoff extract signoff/element.toml element
	python3 scripts/strike_pairs.py build/extracted/element.spice --node 'xc{cell}_{node}' \
	  --source "the extracted element" --out doc/strike_pairs.rst

crossings: build
	python3 scripts/crossings.py -j $(JOBS)

# retention current at two gmin values, written to doc/gmin_record.rst; outside CI
.PHONY: gmin-record

gmin-record: build
	python3 scripts/gmin_record.py

# settled array rail by the balance and by the free rail at the five corners, written to
# doc/balance_record.rst; outside CI, two runs at a time because each takes about 4 GB
.PHONY: balance-record

balance-record: build
	python3 scripts/balance_record.py -j 2

# first loss of the stepped array rail at every corner in both patterns, written to
# doc/retention_limit.rst; outside CI, SAMPLES=3 adds the fixed-seed mismatch samples
.PHONY: retention-limit

retention-limit: build
	python3 scripts/retention_limit.py -j 2 $(if $(SAMPLES),--samples $(SAMPLES))

# sizing of the sleep header's bank switches, trickles and clamps, with the periphery segment's leakage against
# its length, written to doc/header_sizing.rst; outside CI
.PHONY: header-sizing

header-sizing: build
	python3 scripts/header_sizing.py -j 1

# datasheet plots from bench runs, one at a time because the wakeup run takes about 4 GB; outside CI
.PHONY: plots

plots: build
	python3 scripts/plots.py

# sequencer gate netlist
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: sequencer

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/sequencer_synth.tcl scripts/gate_spice.py
	@mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) yosys -q -l $(@D)/yosys.log -c scripts/sequencer_synth.tcl
	python3 scripts/gate_spice.py $(@D)/sequencer.json $(CELL_LIBRARY) $@ --top sequencer

# picture of the drawn element
PYTHON_EXE ?= python3
ELEMENT_GDS := build/layout/element.gds

.PHONY: layout-png

layout-png: $(ELEMENT_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(ELEMENT_GDS) doc/element_layout.png

# the model's committed parameters, from the model bench at tt
.PHONY: model-params

model-params: build
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/model
	cp build/model/spec/model/tt/pegrise_params.svh model/pegrise_params.svh

# sense amplifier offset over mismatch samples, written to doc/sense_offset.rst; outside CI
.PHONY: sense-offset

sense-offset: build
	python3 scripts/sense_offset.py -j $(JOBS)

# setup and hold of A, WE, D and PD on the slice at ss and ff, written to doc/setup_hold.rst; outside CI
.PHONY: setup-hold

setup-hold: build
	python3 scripts/setup_hold.py -j $(JOBS)

# standby current, VDDP, periphery nets, wake-up and peak current of the periphery rail's options in
# power-down, written to doc/periphery_rail.rst; outside CI
.PHONY: periphery-rail

periphery-rail: build
	python3 scripts/periphery_rail.py -j 4

# wake-up with bank 1 off at every corner, written to doc/wakeup_one_bank.rst; outside CI, which runs
# ss and ff
.PHONY: wakeup-one-bank

wakeup-one-bank: build
	python3 scripts/wakeup_one_bank.py -j 3

# supply current, VDDP and stored nodes in power-down with the inputs toggling at 50 MHz, at ff,
# written to doc/misuse_record.rst; outside CI
.PHONY: misuse-record

misuse-record: build
	python3 scripts/misuse_record.py -j 2

# whole-macro standby current at every corner with RET = 11 and RET = 01, written to
# doc/standby_record.rst; outside CI
.PHONY: standby-record

standby-record: build
	python3 scripts/standby_record.py -j 2
