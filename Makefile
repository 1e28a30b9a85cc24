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

.PHONY: build sim trim model mismatch crossings test tcltest logic-test commands-test layout flow datasheet clean

# BUILD

build: $(NETLISTS) build/logic/lna_trim.spice build/logic/lna_trim_cosim.vvp benches/trim_clock.inc benches/trim_windows.inc benches/tone_window.inc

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

# The trim bench runs the RTL in Icarus through d_cosim.
build/logic/lna_trim_cosim.vvp: rtl/lna_trim_cosim.sv rtl/lna_trim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s lna_trim_cosim -o $@ $^

# The stepped clock of the system bench, the decision windows of the trim and system
# benches and the system bench's tone window are generated and committed.
benches/trim_clock.inc: scripts/clock.tcl
	tclsh $< clock $@

benches/trim_windows.inc: scripts/clock.tcl
	tclsh $< windows $@

benches/tone_window.inc: scripts/clock.tcl
	tclsh $< windows $@ -piece 40e-12 -length 30e-9 -first 3.77e-6 -count 1 -name tone_window

# ONE CORNER
# CORNER picks the locked corner of that process (ss goes to ss_cold below 27 C),
# and VDD and TEMP move it.

SIGNOFF_CORNER = $(if $(filter tt,$(CORNER)),tt,$(if $(filter ff,$(CORNER)),ff_hot,$(if $(filter ss,$(CORNER)),$(if $(TEMP),$(if $(shell [ $(TEMP) -lt 27 ] && echo cold),ss_cold,ss_hot),ss_cold),$(CORNER))))
# Each setting takes its own --at, because a comma inside one makes a sweep.
AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

sim: build
	signoff sim signoff/lna.toml ac noise wakeup --corner $(SIGNOFF_CORNER) $(AT) -j 3 --out build/signoff/sim

# One search at tt on typical devices, at the reference given. The trim rows are set for
# 100 uA, so signoff's verdict is kept in the log, and only the search's own outcome
# (TRIM_DONE high, TRIM_FAIL low) decides the exit status.
trim: build
	@rm -rf build/signoff/trim
	@mkdir -p build/signoff
	@echo "signoff sim signoff/lna.toml trim --corner tt --samples 0 --at iref=$(IREF) (log in build/signoff/trim.log)"
	@signoff sim signoff/lna.toml trim --corner tt --samples 0 --at iref=$(IREF) --out build/signoff/trim > build/signoff/trim.log 2>&1 || true
	@records=$$(ls build/signoff/trim/spec/trim/*/trim.txt 2>/dev/null); \
	if [ $$(echo $$records | wc -w) -ne 1 ]; then \
	    tail -5 build/signoff/trim.log; echo "make trim: the search left no record"; exit 1; \
	fi; \
	tclsh scripts/trim.tcl $$records -outcome 1

# MODEL
# Fits the model from its block runs at one corner, runs it in Icarus and checks it
# against the transistors. The fitted parameters and the figures are printed from the
# bench's own record, and signoff's verdict on the model rows decides the exit status.
model: build
	@rm -rf build/signoff/model
	@mkdir -p build/signoff
	@echo "signoff sim signoff/lna.toml model --corner $(SIGNOFF_CORNER) $(AT) -j 1 (log in build/signoff/model.log)"
	@signoff sim signoff/lna.toml model --corner $(SIGNOFF_CORNER) $(AT) -j 1 --out build/signoff/model > build/signoff/model.log 2>&1; \
	status=$$?; \
	records=$$(ls build/signoff/model/spec/model/*/command.log 2>/dev/null); \
	if [ $$(echo $$records | wc -w) -ne 1 ]; then \
	    tail -5 build/signoff/model.log; echo "make model: the model bench left no record"; exit 1; \
	fi; \
	grep -E '^(parameter|transistors) ' $$records; \
	grep -E '^(gain_error_db|gain_error_800_db|gain_error_1000_db|iip3_dbm|p1db_dbm) = ' $$records; \
	grep '^row ' build/signoff/model.log; \
	if [ $$status -ne 0 ] || grep -q '^row .*\(not measured\|missed\)' build/signoff/model.log \
	    || [ $$(grep -cE '^(gain_error_db|gain_error_800_db|gain_error_1000_db|iip3_dbm|p1db_dbm) = ' $$records) -ne 5 ]; then \
	    echo "make model: the model bench failed (see $$records)"; exit 1; \
	fi

# MISMATCH
# The trim bench's search over many samples, outside CI, JOBS ngspice runs at a
# time. MISMATCH_CORNERS and MISMATCH_SAMPLES narrow it. signoff's verdict stays in
# the log, and the summary fails on a sample past 4 %, a TRIM_FAIL, a missing sample
# or a code range whose three sigma leaves 2 to 29.
MISMATCH_CORNERS ?= tt,ss_cold,ff_hot
MISMATCH_SAMPLES ?= 100
JOBS ?= 4

mismatch: build
	@rm -rf build/mismatch
	@mkdir -p build
	signoff sim signoff/lna.toml trim --corner $(MISMATCH_CORNERS) --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch > build/mismatch.log 2>&1 || true
	tclsh scripts/mismatch.tcl build/mismatch -corners $(MISMATCH_CORNERS) -samples $(MISMATCH_SAMPLES) | tee build/mismatch/summary.txt; exit $${PIPESTATUS[0]}

# CROSSINGS
# Each block's shortest bench at the crossings of the operating range, then the
# DC code over 30 mismatch samples at every corner and crossing, JOBS ngspice
# runs at a time. Outside CI; the logs stay in build/crossings. CROSSINGS (names of
# crossings, comma-separated), CROSSINGS_BENCHES and CROSSINGS_SAMPLES narrow it.
CROSSINGS ?= all
CROSSINGS_BENCHES ?= all
CROSSINGS_SAMPLES ?= 30

crossings: build
	tclsh scripts/crossings.tcl -j $(JOBS) -crossings $(CROSSINGS) -benches $(CROSSINGS_BENCHES) -samples $(CROSSINGS_SAMPLES)

# TESTS

tcltest:
	tclsh tests/scripts/all.tcl

# The logic bench and the reset test, on the RTL and on the gates. The counts are
# judged by the logic bench's rows in signoff.
logic-test: build/logic/lna_trim.v
	tclsh scripts/logic.tcl

# Every make command that the README gives, typed as a new user would. The
# second stage reads the last sign-off run.
commands-test: build
	tclsh tests/commands/run.tcl
	tclsh tests/commands/run.tcl -after

# The sign-off runs of the configurations run side by side: the system bench's four
# corners run on alone at the end of lna's run, and the others fill the idle cores.
# On BESIDE_CORES cores or more the commands test runs beside them at a lower
# priority, because lna's run is the longest path and the commands test ends well
# within it. On fewer cores it was starved past signoff's 30-minute time-out there,
# so it runs after the sign-off runs, CORES commands at a time. The commands that
# read the sign-off run follow it. Each writes its own log, printed in turn once all
# have ended, and any failure fails the test.
CORES ?= $(shell nproc)
BESIDE_CORES ?= 8

test: build tcltest logic-test layout
	@mkdir -p build
	@pids=""; \
	if [ $(CORES) -ge $(BESIDE_CORES) ]; then \
	    nice -n 10 tclsh tests/commands/run.tcl > build/commands-test.log 2>&1 & pids="$$!"; \
	fi; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $(CORES) -lt $(BESIDE_CORES) ]; then \
	    tclsh tests/commands/run.tcl -jobs $(CORES) > build/commands-test.log 2>&1 || status=1; \
	fi; \
	tclsh tests/commands/run.tcl -after >> build/commands-test.log 2>&1 || status=1; \
	for config in $(CONFIGS); do \
	    echo "signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "commands test (build/commands-test.log):"; cat build/commands-test.log; \
	exit $$status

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
	@grep '^offset\|^route\|^gate' $(@D)/draw.log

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

# The benches take M1's gate resistance from m1_gate_ohm in spice/lna_top.spice, which
# must equal the layout script's printed estimate.
build/layout/gate.txt: build/layout/lna_core.gds spice/lna_top.spice scripts/gatecheck.tcl
	rm -f $@
	tclsh scripts/gatecheck.tcl build/layout/draw.log spice/lna_top.spice > $@.part
	@mv $@.part $@
	@cat $@

layout: build/layout/magic_drc.txt build/layout/klayout_drc.lyrdb build/layout/lvs.log build/layout/gate.txt

# DATASHEET
# Written from the last sign-off runs in build/signoff, with plots from their benches'
# output. RUN_COMMIT names the commit of those runs, and the generator refuses it
# where a tracked input's hash in the runs' reports differs.
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)

datasheet: build/layout/lna_core.gds
	PYTHON_EXE=$(PYTHON_EXE) tclsh scripts/datasheet.tcl -commit $(RUN_COMMIT)

# FLOW
# The kit's stock OpenROAD flow on lna_trim, from the RTL, into build/flow.

flow:
	tclsh scripts/flow.tcl

clean:
	rm -rf build
