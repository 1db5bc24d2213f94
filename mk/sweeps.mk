# ============================================================================
# sweeps.mk   Long model sweeps, outside sign-off
# ============================================================================

SWEEP_CORNERS ?= tt slow fast
SAMPLES       ?= 1000

.PHONY: yield

# DNL, INL and trim of the model over mismatch drawn from block runs
yield: netlists
	@mkdir -p $(BUILD)/sweeps
	for corner in $(SWEEP_CORNERS); do \
	    tclsh sweeps/yield.tcl $$corner $(SAMPLES) > $(BUILD)/sweeps/yield_$$corner.txt || exit 1; \
	    cat $(BUILD)/sweeps/yield_$$corner.txt; \
	done
