# ==============================================================================
# Makefile  RADEL build, tests and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS    := sample_switch cdac comparator bias
LAYOUTS  := bias comparator cdac sample_switch
CORNER   ?= tt
PYTHON_EXE ?= python3

.PHONY: all netlists logic layout plots curves test conversion model agreement logic_bench flow signoff crossings couplings clean

all: netlists logic layout

# ------------------------------------------------------------------------------
# Leaf cells: xschem to SPICE subcircuits
# ------------------------------------------------------------------------------

netlists: $(CELLS:%=build/cells/%.spice)

# xschem comments out the top subcircuit, so it is restored here for plain ngspice use
build/cells/%.spice: cells/%.sch
	@mkdir -p build/netlist build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s build/netlist/$*.spice
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.spice > $@

# ------------------------------------------------------------------------------
# SAR logic: Icarus image for d_cosim, gate-level SPICE from Yosys
# ------------------------------------------------------------------------------

logic: build/sar_logic.vvp build/sar_logic.spice

build/sar_logic.vvp: rtl/sar_logic.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/sar_logic.spice: rtl/sar_logic.sv flow/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -c flow/synth.tcl

# ------------------------------------------------------------------------------
# Drawn blocks: Magic scripts to GDS, and the plots in doc/
# ------------------------------------------------------------------------------

layout: $(LAYOUTS:%=build/layout/%.gds) build/layout/radel_core.gds

# The analog core places the blocks' GDS and writes its LEF beside its own
build/layout/radel_core.gds: $(LAYOUTS:%=build/layout/%.gds)
build/layout/radel_core.lef: build/layout/radel_core.gds

# Magic reports a script error and carries on, so the old GDS goes first and
# a missing one fails the rule.
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep '^layout:' build/layout/$*.log
	@test -s $@ || { tail -20 build/layout/$*.log; false; }

FLOW_GDS := build/flow/results/ihp-sg13g2/sar_logic/base/6_final.gds

plots: $(LAYOUTS:%=doc/layout_%.png) doc/layout_radel_core.png doc/layout_sar_logic.png curves

# Datasheet curves from the model, agreement and comparator figures of the
# last whole sign-off run
SIGNOFF_RUN ?= build/signoff/radel

curves: scripts/plots.py
	/usr/bin/python3 scripts/plots.py $(SIGNOFF_RUN) doc

# The routed sequencer is drawn smaller, because its fill cells make a large PNG
doc/layout_sar_logic.png: layout/png.py
	test -s $(FLOW_GDS) || tclsh flow/flow.tcl
	$(PYTHON_EXE) layout/png.py $(FLOW_GDS) $@ 700

doc/layout_%.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# Top-plate couplings of the extracted core, for doc/layout.rst
couplings: netlists layout
	signoff extract signoff/radel_core.toml radel_core
	tclsh scripts/couplings.tcl build/extracted/radel_core.spice

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test: all
	tclsh tests/all.tcl

# signoff sim prints nothing while ngspice runs, so each long run is framed
# by a start and an end line
RUN = @run() { echo "run: $$* starts at $$(date +%T)"; \
	signoff sim signoff/radel.toml "$$@"; status=$$?; \
	echo "run: $$* ends at $$(date +%T) with status $$status"; return $$status; }; run

conversion: all
	$(RUN) sine --corner $(CORNER)

# The model at one corner, about 3 minutes: the quick look at a conversion
model: all
	$(RUN) model --corner $(CORNER) --samples 0

agreement: all
	$(RUN) agreement --corner $(CORNER)

logic_bench: all
	tclsh model/logic.tcl

flow: all
	tclsh flow/flow.tcl

signoff: all
	signoff run signoff/radel.toml

# Block benches, and the slow staircase at ss_cold with 1.32 V, at the range
# crossings that the locked corners leave out
CROSSING_BENCHES := comparator_delay comparator_noise comparator_settling_fast comparator_settling_slow bias_startup sample_switch sample_switch_leaf cdac tail_delay

# Every run goes ahead after a miss, so the whole sweep is recorded, and the
# target fails at the end if any run did.
crossings: all
	status=0; \
	echo "run: crossings/passives.toml starts at $$(date +%T)"; \
	signoff run crossings/passives.toml || status=1; \
	echo "run: crossings/passives.toml ends at $$(date +%T)"; \
	for bench in $(CROSSING_BENCHES); do \
	    for crossing in "ss_cold 1.32" "ff_hot 1.08"; do \
	        set -- $$crossing; \
	        echo "run: $$bench at $$1 with $$2 V starts at $$(date +%T)"; \
	        signoff sim signoff/radel.toml $$bench --corner $$1 --samples 0 --at vdd=$$2 --at vddd=$$2 || status=1; \
	        echo "run: $$bench at $$1 with $$2 V ends at $$(date +%T)"; \
	    done; \
	done; \
	echo "run: staircase_slow at ss_cold with 1.32 V starts at $$(date +%T)"; \
	signoff sim signoff/radel.toml staircase_slow --corner ss_cold --samples 0 --at vdd=1.32 --at vddd=1.32 || status=1; \
	echo "run: staircase_slow at ss_cold with 1.32 V ends at $$(date +%T)"; \
	exit $$status

clean:
	rm -rf build
