# ==============================================================================
# config.mk    OpenROAD flow settings of orodic_ctrl
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = orodic_ctrl
export DESIGN_NICKNAME    = orodic_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(ROOT_DIR)/rtl/orodic_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The tree's own repair is skipped, so that the SDC is read again with the
# clocks propagated before setup and hold are repaired (post_cts.tcl).
export HOLD_SLACK_MARGIN      = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export ORODIC_SDC             = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Hooks
# ------------------------------------------------------------------------------
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/padding.tcl
export POST_CTS_TCL                     = $(FLOW_DIR)/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/padding.tcl
export POST_FINAL_REPORT_TCL            = $(FLOW_DIR)/report.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
export NUM_CORES = 2
export OR_SEED   = 42
