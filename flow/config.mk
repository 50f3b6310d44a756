# ------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the test-access register
# ------------------------------------------------------------------------------

export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
export ACCESS_DIR  := $(PROJECT_DIR)/flow

export DESIGN_NAME = test_access
export PLATFORM    = sky130hd

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/test_access.sv
export SDC_FILE           = $(ACCESS_DIR)/test_access.sdc

# SDC_FILE is gone by the time the hook runs, so the hook reads this one.
export ACCESS_SDC_FILE    = $(ACCESS_DIR)/test_access.sdc

export ABC_CLOCK_PERIOD_IN_PS = 20000

# ------------------------------------------------------------------------------
# Corners, repaired together
# ------------------------------------------------------------------------------

LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

export PRE_DETAIL_PLACE_TCL = $(ACCESS_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(ACCESS_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ACCESS_DIR)/tie_padding.tcl

# ------------------------------------------------------------------------------
# Clock tree and route
# ------------------------------------------------------------------------------

# Port budgets count from the built tree, so timing is repaired in the hook
# once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ACCESS_DIR)/post_cts.tcl

export OR_SEED   = 42
export NUM_CORES = 2
