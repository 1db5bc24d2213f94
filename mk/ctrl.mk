# ============================================================================
# ctrl.mk   Synthesis, conversion and tests of welstep_ctrl
# ============================================================================

BUILD ?= build

CTRL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# yosys does not keep the RTL port order, so the subckt order is given here
CTRL_PORTS := clk rst_n test start load \
              code7 code6 code5 code4 code3 code2 code1 code0 range comp \
              d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange \
              le sdo done atb_en

.PHONY: ctrl ctrl-test

# ---------------------------------------------------------------- netlist ---
ctrl: $(BUILD)/ctrl/welstep_ctrl.v $(BUILD)/ctrl/welstep_ctrl.spice

$(BUILD)/ctrl/welstep_ctrl.v: rtl/welstep_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(@D)
	BUILD=$(BUILD) TMPDIR=/tmp yosys -q -l $(BUILD)/ctrl/synth.log -c scripts/synth_ctrl.tcl

$(BUILD)/ctrl/welstep_ctrl.spice: $(BUILD)/ctrl/welstep_ctrl.v scripts/ctrl_spice.tcl $(CTRL_CELLS)
	BUILD=$(BUILD) CTRL_PORTS="$(CTRL_PORTS)" yosys -q -l $(BUILD)/ctrl/spice.log -c scripts/ctrl_spice.tcl
	grep -q '^\.subckt welstep_ctrl ' $@

# ------------------------------------------------------------------ tests ---
ctrl-test: $(BUILD)/ctrl/welstep_ctrl_tb.vvp
	tclsh tests/ctrl_spice.test
	vvp -n $<

$(BUILD)/ctrl/welstep_ctrl_tb.vvp: rtl/welstep_ctrl.sv tests/ctrl/welstep_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^
