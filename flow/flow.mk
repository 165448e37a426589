# ---------------------------------------------------------------------------
# flow.mk
# Logic bench and OpenROAD flow of the converter
# ---------------------------------------------------------------------------

LOGIC_RUN := build/logic
FLOW_RUN  := build/flow

.PHONY: logic flow

logic:
	tclsh rtl/tb_logic.tcl $(LOGIC_RUN)

flow:
	tclsh flow/run.tcl $(FLOW_RUN)
