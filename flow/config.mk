# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of lrc_cal on sky130hd
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPO_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = lrc_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(REPO_DIR)/rtl/lrc_search.sv $(REPO_DIR)/rtl/lrc_cal.sv
export SDC_FILE           = $(FLOW_DIR)/lrc_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Timing repair
# The tree's own repair is skipped and run from post_cts.tcl instead, after the
# SDC is read again with the clock propagated. SDC_FILE is erased before that
# stage, so the path goes under a name of its own. Hold is repaired 0.1 ns past
# zero because the flow times estimated wires and the final timing reads the
# extraction.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export LRC_SDC                = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1

# Run
export NUM_CORES = 2
export OR_SEED   = 42
