SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR := /tmp
export TERM ?= xterm

CELLS := lna_core lna_feed lna_casc lna_degen lna_tank lna_ref lna_dac lna_comp lna_wake
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
VDD ?=
TEMP ?=
IREF ?= 100u

.PHONY: build sim trim crossings test tcltest logic-test layout model datasheet clean

# BUILD

build: $(NETLISTS) build/logic/lna_trim.spice benches/trim_clock.inc

# xschem wants a folder under HOME, and runs started together need the undo
# buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see $(@D)/$*.log)"; exit 1; }

build/logic/lna_trim.v: rtl/lna_trim.sv scripts/synth_trim.tcl
	@mkdir -p $(@D)
	yosys -c scripts/synth_trim.tcl > build/logic/synth.log

build/logic/lna_trim.spice: build/logic/lna_trim.v scripts/trim_spice.tcl
	tclsh scripts/trim_spice.tcl $< $@

# The clock of the trim and system benches is generated and committed.
benches/trim_clock.inc: scripts/clock.tcl
	tclsh $< $@

# ONE CORNER
# CORNER picks the locked corner of that process (ss goes to ss_cold below 27 C),
# and VDD and TEMP move it.

SIGNOFF_CORNER = $(if $(filter tt,$(CORNER)),tt,$(if $(filter ff,$(CORNER)),ff_hot,$(if $(filter ss,$(CORNER)),$(if $(TEMP),$(if $(shell [ $(TEMP) -lt 27 ] && echo cold),ss_cold,ss_hot),ss_cold),$(CORNER))))
comma := ,
space := $(subst ,, )
AT = $(subst $(space),$(comma),$(strip $(if $(VDD),vdd=$(VDD)) $(if $(TEMP),temp=$(TEMP))))

sim: build
	for bench in ac noise wakeup; do \
	    signoff sim signoff/lna.toml $$bench --corner $(SIGNOFF_CORNER) $(if $(AT),--at $(AT)) --out build/signoff/sim-$$bench || exit 1; \
	done

trim: build
	signoff sim signoff/lna.toml dac_sweep --corner tt --at iref=$(IREF) --out build/signoff/trim-sweep
	signoff sim signoff/lna.toml trim --corner tt --at iref=$(IREF) --out build/signoff/trim

# CROSSINGS
# Each block's shortest bench at the crossings of the operating range, then the
# DC code over 30 mismatch samples at every corner and crossing, three ngspice
# runs at a time. Outside CI; the logs stay in build/crossings.

crossings: build
	tclsh scripts/crossings.tcl

# TESTS

tcltest:
	tclsh tests/scripts/all.tcl

logic-test: build/logic/lna_trim.v
	tclsh tests/logic/run.tcl rtl
	tclsh tests/logic/run.tcl gate

test: build tcltest logic-test
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# NOT BUILT YET

layout model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
