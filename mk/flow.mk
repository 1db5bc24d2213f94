# ============================================================================
# flow.mk   Place and route of welstep_ctrl by hand
# ============================================================================

.PHONY: flow

# ------------------------------------------------------------------- flow ---
# The script works in build/flow and prints the figures of the flow rows
flow:
	tclsh scripts/flow.tcl
