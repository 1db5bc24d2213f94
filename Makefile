# ============================================================================
# Makefile   Welstep netlists, logic, tests and sign-off
# ============================================================================

PDK_ROOT ?= /opt/pdk
BUILD    := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := welstep_unit welstep_shift welstep_mode welstep_detect welstep_ref welstep_driver welstep_testpath welstep_comp
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
SYMBOLS  := $(wildcard xschem/*.sym)
CONFIG   := signoff/welstep.toml
ARRAY    := signoff/welstep_array.toml

export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlists sim blocks noise timing check test signoff pending clean
.DELETE_ON_ERROR:

all: netlists ctrl

# -------------------------------------------------------------- netlists ---
# xschem can exit 0 without writing a netlist, so each one is checked.
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch $(SYMBOLS) | $(HOME)/.xschem
	mkdir -p $(@D)
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o ../$(@D) $*.sch
	grep -q '^\.subckt $* ' $@

$(HOME)/.xschem:
	mkdir -p $@

include mk/ctrl.mk
include mk/cosim.mk
include mk/logic.mk
include mk/layout.mk
include mk/sweeps.mk
include mk/flow.mk
include mk/plots.mk

# ------------------------------------------------------------- simulation ---
sim: all
	signoff sim $(CONFIG) function --corner tt

# Block benches at one corner, outside sign-off: make blocks CORNER=slow
CORNER ?= tt
blocks: netlists
	for deck in benches/blocks/*.spice; do \
	    tclsh scripts/run_block.tcl $$deck $(CORNER) || exit 1; \
	done

# Output current noise at tt, outside sign-off. The resistor deck shows
# first that the kit's rppd makes noise in .noise.
noise: netlists
	tclsh scripts/run_block.tcl benches/noise/rppd_noise.spice tt
	tclsh scripts/run_block.tcl benches/noise/core_noise.spice tt

# Hold of CODE and RANGE after LOAD falls, on the whole circuit with
# welstep_ctrl on the kit's cells, at the sign-off corners, outside sign-off
timing: all
	for corner in tt slow fast; do \
	    tclsh scripts/run_block.tcl benches/timing/load_hold.spice $$corner || exit 1; \
	done

# ------------------------------------------------------------------ tests ---
test: all $(BUILD)/ctrl/welstep_ctrl_tb.vvp
	tclsh tests/all.tcl

# On eight cores or more the drawn array's configuration runs beside the
# whole circuit's, on four cores at the lowest priority, so that it takes
# the cores that the long whole-circuit runs leave idle. On fewer cores the
# whole circuit's runs would starve it past signoff's time-outs, so the two
# configurations run one after the other on every core. The array's report
# follows once both are done.
CORES := $(shell nproc)

signoff: all
	if [ $(CORES) -ge 8 ]; then \
	    nice -n 19 signoff run -j 4 $(ARRAY) > $(BUILD)/signoff_array.log 2>&1 & drawn=$$!; \
	    signoff run $(CONFIG); whole=$$?; \
	    wait $$drawn; array=$$?; \
	else \
	    signoff run -j $(CORES) $(CONFIG); whole=$$?; \
	    signoff run -j $(CORES) $(ARRAY) > $(BUILD)/signoff_array.log 2>&1; array=$$?; \
	fi; \
	cat $(BUILD)/signoff_array.log; \
	test $$whole -eq 0 -a $$array -eq 0

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

check: test pending signoff

clean:
	rm -rf $(BUILD)
