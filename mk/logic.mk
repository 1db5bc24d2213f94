# ============================================================================
# logic.mk   Logic testbench and reset test by hand
# ============================================================================

.PHONY: logic

# The reset test also runs on the gate netlist
logic: ctrl
	tclsh benches/logic.tcl
