# ============================================================================
# run_block.test   Cases for the block bench runner
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts run_block.tcl]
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
} -result {{.include /project/build/xschem/welstep_unit.spice} {.include /project/build/xschem/welstep_ref.spice} {.include /project/build/xschem/welstep_driver.spice} {.include /project/build/xschem/welstep_testpath.spice} {.include /project/build/xschem/welstep_comp.spice} {.include /project/spice/welstep_array.spice} {.include /project/spice/welstep.spice}}

test block-7 {a block deck gets no core netlists} -body {
    lsearch -all -inline [split [welstep::block_deck $body tt 0 /project] \n] {.include*}
} -result {{.include /project/build/cell.spice}}

cleanupTests
