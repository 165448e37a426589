# ---------------------------------------------------------------------------
# model.mk
# Verilog-A model and its fine sweep
# ---------------------------------------------------------------------------
# Included by the Makefile. The model bench compiles its own copy of the
# model into each run folder, so that a planted fault's copy of the project
# is simulated with its own source.

MODEL_CONFIG  ?= signoff/crustep.toml
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
MODEL_OSDI    := build/model/crustep.osdi
MODEL_RUNS     = build/signoff/$(basename $(notdir $(MODEL_CONFIG))).sim.model/spec/model

.PHONY: model sweep

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/crustep.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log >&2; exit 1; }

# Outside CI. Each corner's model bench runs first, and its parameters are
# copied at once, because the next signoff sim empties the run folder.
sweep: $(MODEL_OSDI)
	@mkdir -p build/sweep
	@for corner in $(MODEL_CORNERS); do \
	    echo "signoff sim $(MODEL_CONFIG) model --corner $$corner"; \
	    signoff sim $(MODEL_CONFIG) model --corner $$corner >build/sweep/$$corner.log 2>&1 \
	        || { tail -20 build/sweep/$$corner.log >&2; exit 1; }; \
	    mkdir -p build/sweep/$$corner; \
	    cp $(MODEL_RUNS)/$$corner/model_parameters.spice $(MODEL_RUNS)/$$corner/command.log \
	        build/sweep/$$corner/ || exit 1; \
	done
	tclsh model/sweep.tcl $(MODEL_OSDI) build/sweep $(MODEL_CORNERS)
