# ============================================================================
# cosim.mk   Gate-level welstep_ctrl for Icarus and d_cosim
# ============================================================================

BUILD ?= build

KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COSIM_CELLS := $(BUILD)/ctrl/sg13g2_functional.v
COSIM_GATES := $(BUILD)/ctrl/welstep_ctrl.v $(COSIM_CELLS) $(KIT_VERILOG)/sg13g2_udp.v

# ngspice lowers the case of the path that d_cosim opens, so these names
# stay in lower case
ctrl: $(BUILD)/ctrl/welstep_logic.vvp $(BUILD)/ctrl/welstep_gates_tb.vvp

# ---------------------------------------------------------- cell models ---
$(COSIM_CELLS): $(KIT_VERILOG)/sg13g2_stdcell.v scripts/functional_cells.tcl
	@mkdir -p $(@D)
	tclsh scripts/functional_cells.tcl $< $@

# ----------------------------------------------------------- co-simulation ---
# The wrapper comes first, so the netlist takes its timescale
$(BUILD)/ctrl/welstep_logic.vvp: rtl/welstep_logic.sv $(COSIM_GATES)
	iverilog -g2012 -Wno-timescale -s welstep_logic -o $@ $^

# ------------------------------------------------------- gate-level bench ---
$(BUILD)/ctrl/welstep_gates_tb.vvp: tests/ctrl/welstep_ctrl_tb.sv $(COSIM_GATES)
	iverilog -g2012 -Wno-timescale -s welstep_ctrl_tb -o $@ $^
