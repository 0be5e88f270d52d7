# ==============================================================================
# config.mk            stock flow settings for the calibration logic
# ==============================================================================

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIBS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = kotep_cal
export DESIGN_NICKNAME    = kotep_cal
export PLATFORM           = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is no longer set when POST_CTS_TCL runs, so the constraints are
# passed on under a name of their own.
export KOTEP_SDC          = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# The kit's full-adder cells ripple at about 0.75 ns a bit at the slow corner,
# so the adders are left to ABC.

export ADDER_MAP_FILE     :=

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit has no view at 125 C or 1.71 V. The slow view is taken at 1.60 V and
# the fast one at 1.95 V, which lie outside the supply range on both sides.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------------------
# Timing repair after the clock tree
# ------------------------------------------------------------------------------

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/corners.tcl
