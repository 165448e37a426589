# ---------------------------------------------------------------------------
# doc.mk
# Extended compression runs and datasheet plots
# ---------------------------------------------------------------------------
# Included by the Makefile, which sets BUILD and the netlists and merged
# targets. Neither target runs in CI.

DOC_CONFIG          ?= signoff/crustep.toml
DOC_NAME            := $(basename $(notdir $(DOC_CONFIG)))
COMPRESSION_CORNERS := tt ff_hot
PLOT_CORNERS        := tt ss_cold ss_hot ff_hot
PLOTS               := doc/attenuation.png doc/errors.png doc/match.png \
                       doc/compression.png doc/model_sweep.png doc/rf_core.png

.PHONY: compression plots

# ---------------------------------------------------------------------------
# Compression up to the devices' rating
# ---------------------------------------------------------------------------
# Every corner runs the extended bench on the extracted cells, about five
# minutes each, and keeps its figures in build/compression.
compression: netlists merged
	@mkdir -p $(BUILD)/compression
	@for corner in $(COMPRESSION_CORNERS); do \
	    run=$(BUILD)/signoff/$(DOC_NAME).sim.compression_extended/spec/compression_extended/$$corner; \
	    signoff sim $(DOC_CONFIG) compression_extended --corner $$corner || exit 1; \
	    grep -q '^rating_power_0000_dbm\|^state 0000: no switch passes' $$run/post.log \
	        || { echo "compression: no figures in $$run/post.log" >&2; exit 1; }; \
	    cp $$run/post.log $(BUILD)/compression/$$corner.txt || exit 1; \
	    cp $$run/compression_steps.csv $(BUILD)/compression/$$corner.csv || exit 1; \
	done

# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
# The S-parameter plots take each corner's sixteen Touchstone files from a
# fresh run on the extracted cells. The compression plot needs make
# compression, and the sweep plot the model's sweep.
plots: $(PLOTS)

$(BUILD)/plots/sparam/%/state_15.s2p: netlists merged
	@mkdir -p $(@D)
	signoff sim $(DOC_CONFIG) sparam --corner $* --samples 0
	cp $(BUILD)/signoff/$(DOC_NAME).sim.sparam/spec/sparam/$*/state_*.s2p $(@D)/

SPARAM_RUNS := $(PLOT_CORNERS:%=$(BUILD)/plots/sparam/%/state_15.s2p)

doc/attenuation.png doc/errors.png doc/match.png &: $(SPARAM_RUNS) scripts/datasheet_plots.py
	python3 scripts/datasheet_plots.py sparam $(BUILD)/plots/sparam doc

doc/compression.png: $(COMPRESSION_CORNERS:%=$(BUILD)/compression/%.csv) scripts/datasheet_plots.py
	python3 scripts/datasheet_plots.py compression $(BUILD)/compression $@

doc/model_sweep.png: $(BUILD)/sweep/rms_vs_temp.csv scripts/datasheet_plots.py
	python3 scripts/datasheet_plots.py sweep $< $@

doc/rf_core.png: $(BUILD)/layout/rf_core.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

$(BUILD)/compression/%.csv:
	@echo "$@ is missing: run make compression first" >&2; exit 1

$(BUILD)/sweep/rms_vs_temp.csv:
	@echo "$@ is missing: run make sweep first" >&2; exit 1
