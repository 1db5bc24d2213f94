# ============================================================================
# logic.mk   Logic, reset and chip testbenches by hand
# ============================================================================

.PHONY: logic

# The reset and chip testbenches also run on the gate netlist
logic: ctrl
	tclsh benches/logic.tcl
