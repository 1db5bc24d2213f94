# ============================================================================
# run_block.test   Cases for the block bench runner
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts run_block.tcl]

# The kit's own libraries, read before the decks' root is replaced
set kit_models {}
if {[info exists ::env(PDK_ROOT)]} {
    set kit_models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}
set ::env(PDK_ROOT) /kit

set body "Title line\n.lib cornerMOShv.lib mos_tt\n.include \$ROOT/build/cell.spice\nvdd vdd 0 {vdd}\n.end"

test block-1 {the slow corner sets models, supplies and temperature} -body {
    welstep::block_deck $body slow 0 /project
} -result "Title line
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.option num_threads=1 seed=1
.temp -40
.param vdd=3.0 vddl=1.08
.include /project/build/cell.spice
vdd vdd 0 {vdd}
.end"

test block-2 {a seed selects the mismatch models} -body {
    lrange [split [welstep::block_deck $body fast 3 /project] \n] 1 5
} -result {{.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff_mismatch} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff_mismatch} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs} {.option num_threads=1 seed=3}}

test block-3 {an unknown corner fails} -body {
    welstep::block_deck $body nokit 0 /project
} -returnCodes error -match glob -result {unknown corner nokit*}

test block-4 {a garbled seed fails} -body {
    welstep::block_deck $body tt x1 /project
} -returnCodes error -result {seed 'x1' is not a whole number}

test block-5 {a resistor crossing keeps the transistor corner} -body {
    lrange [split [welstep::block_deck $body ffrwcs 0 /project] \n] 1 7
} -result {{.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ} {.option num_threads=1 seed=1} {.temp -40} {.param vdd=3.0 vddl=1.08}}

test block-6 {a deck of the analog core gets the leaf netlists} -body {
    set core "Title line\n.include \$ROOT/spice/welstep.spice\n.end"
    lsearch -all -inline [split [welstep::block_deck $core tt 0 /project] \n] {.include*}
} -result {{.include /project/build/xschem/welstep_unit.spice} {.include /project/build/xschem/welstep_detect.spice} {.include /project/build/xschem/welstep_mode.spice} {.include /project/build/xschem/welstep_ref.spice} {.include /project/build/xschem/welstep_driver.spice} {.include /project/build/xschem/welstep_testpath.spice} {.include /project/build/xschem/welstep_comp.spice} {.include /project/spice/welstep_array.spice} {.include /project/spice/welstep.spice}}

test block-7 {a block deck gets no core netlists} -body {
    lsearch -all -inline [split [welstep::block_deck $body tt 0 /project] \n] {.include*}
} -result {{.include /project/build/cell.spice}}

test block-8 {a skewed crossing takes the kit's sf models with typical passives} -body {
    lrange [split [welstep::block_deck $body sfhot 0 /project] \n] 1 7
} -result {{.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_sf} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ} {.option num_threads=1 seed=1} {.temp 85} {.param vdd=3.0 vddl=1.08}}

test block-9 {the cold fs crossing runs at the highest VDDA} -body {
    lrange [split [welstep::block_deck $body fscold 0 /project] \n] 1 7
} -result {{.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_fs} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_fs} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ} {.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ} {.option num_threads=1 seed=1} {.temp -40} {.param vdd=3.6 vddl=1.08}}

test block-11 {a deck that places the shipped top level gets welstep_ctrl on the kit's cells} -body {
    set top "Title line\n.include \$ROOT/spice/welstep.spice\nx1 iout iref\n+ vdda vddl 0\n+ welstep\n.end"
    lrange [lsearch -all -inline [split [welstep::block_deck $top tt 0 /project] \n] {.include*}] 8 end
} -result {{.include /project/build/ctrl/welstep_ctrl.spice} {.include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice} {.include /project/spice/welstep.spice}}

test block-12 {a comment that names welstep places nothing} -body {
    set core "Title line\n.include \$ROOT/spice/welstep.spice\n* the core of welstep\nxdut a b welstep_core\n.end"
    lsearch -all -inline [split [welstep::block_deck $core tt 0 /project] \n] {*welstep_ctrl*}
} -result {}

test block-13 {a setting replaces the deck's own parameter line} -body {
    set deck "Title line\n.param new_range = 1\n.param edge = 2n\n.end"
    lrange [split [welstep::block_deck $deck ffwcs 0 /project {new_range 0}] \n] 5 end
} -result {{.option num_threads=1 seed=1} {.temp 85} {.param vdd=3.6 vddl=1.32} {.param new_range = 0} {.param edge = 2n} .end}

test block-14 {a setting that the deck does not define fails} -body {
    welstep::block_deck $body tt 0 /project {new_range 0}
} -returnCodes error -result {the deck has no line `.param NAME = VALUE` for new_range}

test block-15 {settings are read as NAME=VALUE} -body {
    welstep::block_settings {new_range=0 edge=2n}
} -result {new_range 0 edge 2n}

test block-16 {a setting without a value fails} -body {
    welstep::block_settings {new_range}
} -returnCodes error -result {'new_range' is not NAME=VALUE}

# A corner that the kit lacks would only show as an ngspice error in a run
test block-10 {every corner names sections that the kit's libraries hold} -body {
    if {$kit_models eq ""} {
        error "PDK_ROOT is not set, so the kit's libraries can't be read"
    }
    set missing {}
    dict for {corner settings} $welstep::block_corners {
        lassign $settings process resistor capacitor
        foreach {library section} [list \
                cornerMOSlv.lib mos_$process cornerMOSlv.lib mos_${process}_mismatch \
                cornerMOShv.lib mos_$process cornerMOShv.lib mos_${process}_mismatch \
                cornerRES.lib $resistor cornerCAP.lib $capacitor] {
            set channel [open [file join $kit_models $library] r]
            set text [read $channel]
            close $channel
            if {![regexp -line -nocase "^\\.lib\\s+$section\\s*\$" $text]} {
                lappend missing "$corner: $section in $library"
            }
        }
    }
    set missing
} -result {}

cleanupTests
