# ============================================================================
# layout.mk   Drawn unit array and its picture
# ============================================================================

BUILD ?= build

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-picture

# ----------------------------------------------------------------- layout ---
all: layout

layout: $(BUILD)/layout/welstep_array.gds

# Magic leaves a failed script at its prompt, so stdin is closed and the GDS
# is checked for the top cell.
$(BUILD)/layout/welstep_array.gds: layout/welstep_array.tcl scripts/placement.tcl
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/welstep_array.tcl < /dev/null > magic.log 2>&1
	test -s $(@D)/welstep_array.mag
	grep -q welstep_array $@

# ---------------------------------------------------------------- picture ---
# doc/welstep_array.png is committed and written only by this rule
layout-picture: doc/welstep_array.png

doc/welstep_array.png: $(BUILD)/layout/welstep_array.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ 1200
