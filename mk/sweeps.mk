# ============================================================================
# sweeps.mk   Long model sweeps, outside sign-off
# ============================================================================

SWEEP_CORNERS ?= tt slow fast
SWEEP_RANGES  ?= 0 1
SAMPLES       ?= 1000

.PHONY: yield

# DNL, INL and trim of the model over mismatch drawn from block runs, in the
# 1 uA range (0) and the 125 nA range (1)
yield: netlists
	@mkdir -p $(BUILD)/sweeps
	for corner in $(SWEEP_CORNERS); do \
	    for range in $(SWEEP_RANGES); do \
	        report=$(BUILD)/sweeps/yield_$${corner}_range$$range.txt; \
	        tclsh sweeps/yield.tcl $$corner $(SAMPLES) $$range > $$report || exit 1; \
	        cat $$report; \
	    done; \
	done
