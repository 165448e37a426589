# ---------------------------------------------------------------------------
# Makefile
# Build, typical results and tests of crustep
# ---------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

BUILD  := build
CELLS  := cell_6db cell_3db cell_1p5db cell_0p75db driver
NETS   := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists stimulus typical stress test tcltest signoff

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := benches/function_stimulus.spice benches/settling_stimulus.spice

all: netlists cosim typical

netlists: $(NETS)

include rtl/cosim.mk

# xschem leaves
# Parallel xschem runs exit 1 with no netlist when HOME has no .xschem, so the
# folder is made first and the undo buffer kept in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o $(@D) -N $(@F) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no .subckt for $*" >&2; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Bus stimulus
# ---------------------------------------------------------------------------
# Generated files, committed beside their generator.
stimulus: $(STIMULUS)

benches/%_stimulus.spice: scripts/spi_stimulus.tcl
	tclsh $< $* >$@

# ---------------------------------------------------------------------------
# Results and tests
# ---------------------------------------------------------------------------
typical: netlists cosim
	signoff sim signoff/crustep.toml sparam --corner tt

# Off-switch stress at +10 dBm, outside the locked rows
stress: netlists
	@for corner in tt ff_hot; do \
	    signoff sim signoff/crustep.toml stress --corner $$corner || exit 1; \
	    cat build/signoff/crustep.sim.stress/spec/stress/$$corner/post.log; \
	done

test: tcltest signoff

tcltest:
	tclsh tests/all.tcl
	@for bench in function settling; do \
	    tclsh scripts/spi_stimulus.tcl $$bench | cmp -s - benches/$${bench}_stimulus.spice \
	    || { echo "benches/$${bench}_stimulus.spice is stale: run make stimulus" >&2; exit 1; }; \
	done

signoff: netlists cosim
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
