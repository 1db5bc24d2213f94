# ============================================================================
# config.mk   ORFS design settings for welstep_ctrl
# ============================================================================

# Paths count from this file, so the flow can run from any folder
WELSTEP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WELSTEP_ROOT := $(abspath $(WELSTEP_FLOW)/..)

# ----------------------------------------------------------------- design ---
export DESIGN_NAME        = welstep_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(WELSTEP_ROOT)/rtl/welstep_ctrl.sv
export SDC_FILE           = $(WELSTEP_FLOW)/welstep_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 1

# The platform reads the period from the SDC with sed, which fails on a
# variable, so it is given here in ps
export ABC_CLOCK_PERIOD_IN_PS = 2000000

# ---------------------------------------------------------------- corners ---
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# -------------------------------------------------------------- floorplan ---
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(WELSTEP_FLOW)/make_tracks.tcl

# ------------------------------------------------------------- clock tree ---
# The Liberty fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired in POST_CTS_TCL once the SDC has been read again with
# the tree built. ORFS unsets SDC_FILE in this stage, so the path is passed
# as WELSTEP_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WELSTEP_FLOW)/post_cts.tcl
export WELSTEP_SDC            = $(SDC_FILE)

# ---------------------------------------------------------------- routing ---
export FASTROUTE_TCL = $(WELSTEP_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------- report ---
export POST_FINAL_REPORT_TCL = $(WELSTEP_FLOW)/corners.tcl
