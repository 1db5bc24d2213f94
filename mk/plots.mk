# ============================================================================
# plots.mk   Datasheet plots from signoff sim runs
# ============================================================================

BUILD ?= build

PLOT_DATA   := $(BUILD)/plots
PLOT_INPUTS := $(NETLISTS) $(BUILD)/layout/welstep_array.gds spice/welstep.spice \
               benches/welstep_cosim.spice \
               spice/welstep_array.spice $(CONFIG) signoff/welstep.limits.toml \
               scripts/plots.tcl scripts/measure.tcl
PLOTS       := doc/welstep_transfer.png doc/welstep_compliance.png \
               doc/welstep_settling.png doc/welstep_trip.png

.PHONY: plots plot-tools

# ------------------------------------------------------------------ plots ---
# The PNGs are committed and written only by these rules. They are left out
# of all and check, and each rule uses up to two cores, so make them
# without -j.
plots: plot-tools $(PLOTS)

# gnuplot is looked for first, because the netlists and the signoff sim
# runs ahead of the first picture take minutes
plot-tools:
	@command -v gnuplot > /dev/null || \
	    { echo "make plots needs gnuplot, which is not on PATH (Debian package gnuplot-nox)" >&2; \
	      exit 1; }

# First of two mismatch samples, so that the DNL shows the array's own
# structure
doc/welstep_transfer.png: benches/dnl.spice benches/dnl_post.tcl scripts/transfer.gp $(PLOT_INPUTS) | plot-tools
	signoff sim $(CONFIG) dnl --corner tt --samples 2 -j 2 --out $(PLOT_DATA)/dnl
	tclsh scripts/plots.tcl transfer $(PLOT_DATA)/transfer $@ \
	    $(PLOT_DATA)/dnl/spec/dnl/tt_sample_1

doc/welstep_compliance.png: benches/compliance.spice scripts/compliance.gp $(PLOT_INPUTS) | plot-tools
	signoff sim $(CONFIG) compliance --corner tt --at vdd=3.0 --at temp=-40,85 -j 1 \
	    --out $(PLOT_DATA)/compliance
	tclsh scripts/plots.tcl compliance $(PLOT_DATA)/compliance_plot $@ \
	    $(PLOT_DATA)/compliance/spec/compliance/tt_temp_-40.0_vdd_3.0 \
	    $(PLOT_DATA)/compliance/spec/compliance/tt_temp_85.0_vdd_3.0

doc/welstep_settling.png: benches/settling.spice benches/settling_post.tcl scripts/settling.gp $(PLOT_INPUTS) | plot-tools
	signoff sim $(CONFIG) settling --corner tt -j 1 --out $(PLOT_DATA)/settling
	tclsh scripts/plots.tcl settling $(PLOT_DATA)/settling_plot $@ \
	    $(PLOT_DATA)/settling/spec/settling/tt

doc/welstep_trip.png: benches/trip.spice benches/trip_post.tcl scripts/trip.gp \
                      $(BUILD)/ctrl/welstep_logic.vvp $(PLOT_INPUTS) | plot-tools
	signoff sim $(CONFIG) trip --corner tt --samples 0 --at vthr=1.0 -j 1 \
	    --out $(PLOT_DATA)/trip
	tclsh scripts/plots.tcl trip $(PLOT_DATA)/trip_plot $@ \
	    $(PLOT_DATA)/trip/spec/trip/tt_vthr_1.0
