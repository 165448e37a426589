# ---------------------------------------------------------------------------
# config.mk
# OpenROAD flow settings of the converter
# ---------------------------------------------------------------------------

# This file's folder, taken before the flow includes anything else
CRUSTEP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CRUSTEP_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME     = crustep_spi
export DESIGN_NICKNAME = crustep_spi
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(CRUSTEP_FLOW)/../rtl/crustep_spi.sv
export SDC_FILE        = $(CRUSTEP_FLOW)/constraint.sdc

# Corners
# The stock flow repairs a single corner unless it is given both. The slow
# library is the cold one, which is slower than ss_100C_1v60 on this design.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CRUSTEP_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CRUSTEP_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 10.12 10.88 49.68 49.52
export IO_CONSTRAINTS = $(CRUSTEP_FLOW)/pins.tcl

# Hold is repaired with 0.1 ns to spare, because the flow's own slack can
# differ from that of the final extraction by tens of ps.
export HOLD_SLACK_MARGIN = 0.1

# Fixed seed of the router
export OR_SEED = 17
