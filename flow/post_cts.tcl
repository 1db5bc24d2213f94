# ============================================================================
# post_cts.tcl   Timing repair on the built clock tree
# ============================================================================

set ::clock_tree_built 1
source $::env(WELSTEP_SDC)

# The loads that the SDC sets again are timed only after a new estimate
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
