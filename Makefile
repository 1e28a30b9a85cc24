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

.PHONY: build sim trim test tcltest logic-test layout model datasheet clean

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

# TESTS

tcltest:
	tclsh tests/scripts/all.tcl

logic-test: build/logic/lna_trim.v
	tclsh tests/logic/run.tcl rtl
	tclsh tests/logic/run.tcl gate

test: build tcltest logic-test layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# LAYOUT
# The core is drawn by layout/lna_core.tcl, then checked with Magic's full rules
# and the kit's KLayout deck, matched by netgen against the xschem netlist, and
# extracted for capacitance. Every step stops the build on an error.

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
KLAYOUT_DRC = $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
NETGEN_SETUP = $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

build/layout/lna_core.gds: layout/lna_core.tcl layout/routes.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/lna_core.tcl < /dev/null > $(@D)/draw.log 2>&1
	@grep -q '^LAYOUT WRITTEN' $(@D)/draw.log && test -s $@ || { echo "the layout script stopped (see $(@D)/draw.log)"; exit 1; }
	@grep '^offset\|^route' $(@D)/draw.log

build/layout/lna_core_flat.gds: build/layout/lna_core.gds layout/flatten.py
	$(PYTHON_EXE) layout/flatten.py $< $@

build/layout/magic_drc.txt: build/layout/lna_core_flat.gds layout/drc.tcl
	rm -f $@
	$(MAGIC) layout/drc.tcl < /dev/null > $(@D)/magic_drc.log 2>&1
	@grep -q '^DRC FINISHED' $(@D)/magic_drc.log && grep -q '^magic drc drc(full): ' $(@D)/magic_drc.log && test -f $@ || { echo "Magic's full DRC did not finish (see $(@D)/magic_drc.log)"; exit 1; }
	@grep '^magic drc' $(@D)/magic_drc.log
	@test ! -s $@ || { echo "Magic's full rules find errors, listed in $@.failed"; mv $@ $@.failed; exit 1; }

build/layout/klayout_drc.lyrdb: build/layout/lna_core.gds
	rm -f $@
	klayout -b -r $(KLAYOUT_DRC) -rd input=$(abspath $<) -rd report=$(abspath $@) -rd top_cell=lna_core \
	    -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > $(@D)/klayout_drc.log 2>&1
	@grep -q '^release 20' $(@D)/klayout_drc.log && grep -q '<top-cell>lna_core</top-cell>' $@ || { echo "the KLayout deck did not finish (see $(@D)/klayout_drc.log)"; rm -f $@; exit 1; }
	@count=$$(grep -c '<item>' $@); echo "klayout drc sky130A_mr: $$count errors"; test $$count -eq 0 || { mv $@ $@.failed; exit 1; }

build/layout/lna_core.pex.spice: build/layout/lna_core_flat.gds layout/extract.tcl
	rm -f $@ build/layout/lna_core.lvs.spice
	$(MAGIC) layout/extract.tcl < /dev/null > $(@D)/extract.log 2>&1
	@grep -q '^EXTRACTION FINISHED' $(@D)/extract.log && test -s $@ || { echo "Magic's extraction did not finish (see $(@D)/extract.log)"; exit 1; }

# Magic names a 5.73 um wide high-resistance poly by its fixed-width model,
# which has no w, and the schematic names the general one with its width. The
# row-end dummies, every terminal on VSS, are dropped as the sign-off does.
build/layout/lvs.log: build/layout/lna_core.pex.spice build/xschem/lna_core.spice
	sed -e 's/ sky130_fd_pr__res_high_po_5p73 l=/ sky130_fd_pr__res_high_po w=5.73 l=/' \
	    -e '/^X[^ ]* VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 /d' build/layout/lna_core.lvs.spice > build/layout/lna_core.netgen.spice
	rm -f $@
	netgen -batch lvs "build/layout/lna_core.netgen.spice lna_core" "build/xschem/lna_core.spice lna_core" $(NETGEN_SETUP) $@.part > build/layout/netgen.log 2>&1
	@grep -q 'Circuits match uniquely' $@.part && ! grep -q 'failed pin matching\|do not match\|Property errors' $@.part || { echo "netgen finds the layout and the schematic unlike (see $@.part)"; exit 1; }
	mv $@.part $@
	@echo "netgen lvs: circuits match uniquely"

layout: build/layout/magic_drc.txt build/layout/klayout_drc.lyrdb build/layout/lvs.log

# NOT BUILT YET

model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
