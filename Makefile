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

.PHONY: all netlists stimulus typical stress crossings layout layout-table merged test tcltest signoff

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS := benches/function_stimulus.spice benches/settling_stimulus.spice

all: netlists cosim layout merged typical

netlists: $(NETS)

include rtl/cosim.mk
include flow/flow.mk
include model/model.mk
include doc/doc.mk

# xschem leaves
# Parallel xschem runs exit 1 with no netlist when HOME has no .xschem, so the
# folder is made first and the undo buffer kept in memory.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o $(@D) -N $(@F) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no .subckt for $*" >&2; rm -f $@; exit 1; }

# Schematic of the whole core for its own sign-off, cells included
$(BUILD)/rf_core/rf_core.spice: spice/rf_core.spice $(NETS)
	@mkdir -p $(@D)
	cat spice/rf_core.spice $(filter-out %/driver.spice,$(NETS)) >$@

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
DRAWN   := cell_6db cell_3db cell_1p5db cell_0p75db
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

layout: $(DRAWN:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/rf_core.gds $(BUILD)/rf_core/rf_core.spice \
        $(BUILD)/layout/driver.gds

$(BUILD)/layout/%.gds: layout/%.tcl layout/island.tcl layout/switched_t.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< </dev/null >$(@D)/$*.log 2>&1 \
	    || { tail -20 $(@D)/$*.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

$(BUILD)/layout/rf_core.gds: $(DRAWN:%=$(BUILD)/layout/%.gds) spice/rf_core.spice

# Sizes of the drawn cells for the README's layout table
layout-table: layout netlists
	$${PYTHON_EXE:-python3} scripts/layout_table.py

# Extracted cells, and rf_core drawn whole, with the fingers of each switch
# merged and Magic's island junction capacitors dropped. signoff simulates
# these in place of Magic's one device a finger.
merged: $(DRAWN:%=$(BUILD)/merged/%.spice) $(BUILD)/merged/rf_core.spice

define extract_merge
	@mkdir -p $(@D)
	signoff extract layout/extract.toml $(basename $(@F)) >$(basename $@).log 2>&1 \
	    || { cat $(basename $@).log >&2; exit 1; }
	tclsh scripts/merge_fingers.tcl $(BUILD)/extracted/$(@F) $@
endef

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice scripts/merge_fingers.tcl layout/extract.toml
	$(extract_merge)

$(BUILD)/merged/rf_core.spice: $(BUILD)/layout/rf_core.gds $(BUILD)/rf_core/rf_core.spice scripts/merge_fingers.tcl layout/extract.toml
	$(extract_merge)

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
typical: netlists cosim merged
	signoff sim signoff/crustep.toml sparam --corner tt

# Off-switch stress at +10 dBm, outside the locked rows. Its probes inside
# the cells resolve on the extracted cells too, because the merged
# extraction keeps the schematic's net names.
stress: netlists cosim merged
	@for corner in tt ff_hot; do \
	    signoff sim signoff/crustep.toml stress --corner $$corner || exit 1; \
	    cat build/signoff/crustep.sim.stress/spec/stress/$$corner/post.log; \
	done

# Partial resistance extraction of the drawn cells with Magic's extresist,
# outside CI. The metal resistor bodies are left out, so the figures are
# those of the metal that no netlist carries.
.PHONY: partial-rc
partial-rc: layout
	tclsh scripts/partial_rc.tcl build/layout build/partial_rc cell_6db cell_3db cell_1p5db cell_0p75db

# Shortest bench of each block at the crossing corners, outside CI. Each
# run takes every corner of benches/crossings.toml, the locked ones too, and
# its figures are kept in build/crossings. A missed row does not stop the
# other benches, but the target still fails.
crossings: netlists cosim merged
	@mkdir -p $(BUILD)/crossings
	@set -o pipefail; status=0; for bench in sparam idle settling; do \
	    signoff sim benches/crossings.toml $$bench --samples 0 \
	        | tee $(BUILD)/crossings/$$bench.txt || status=1; \
	done; exit $$status

test: tcltest signoff

tcltest: layout
	tclsh tests/all.tcl
	@for bench in function settling; do \
	    tclsh scripts/spi_stimulus.tcl $$bench | cmp -s - benches/$${bench}_stimulus.spice \
	    || { echo "benches/$${bench}_stimulus.spice is stale: run make stimulus" >&2; exit 1; }; \
	done

signoff: netlists cosim layout merged
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
