# ============================================================================
# config.mk    OpenROAD flow settings for trim_fsm on sky130hd
# ============================================================================

FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HD_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME   = trim_fsm
export PLATFORM      = sky130hd
export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/trim_fsm.sv
export SDC_FILE      = $(FLOW_SOURCES)/trim_fsm.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Kit corners nearest the ends of the macro's range (1.62 to 1.98 V, -20 to
# 85 C). The kit has no fast view above 1.95 V.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export NUM_CORES        = 2
export OR_SEED          = 1

# The flow's make lvs is left out. As installed it stops while KLayout reads
# the platform's cell CDL (a pin count mismatch in one of the kit's cells).
