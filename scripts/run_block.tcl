# ============================================================================
# run_block.tcl   Runs a block bench at one corner
# ============================================================================
# Usage: tclsh scripts/run_block.tcl DECK CORNER [SEED]
# The block benches in benches/blocks are designed outside sign-off, so this
# script supplies the models, supplies and temperature that signoff would.

namespace eval welstep {}

# Corner name: process, resistor and capacitor corners, VDDA, VDDL, temperature
set welstep::block_corners {
    tt     {tt res_typ cap_typ 3.3 1.2  25}
    slow   {ss res_wcs cap_wcs 3.0 1.08 -40}
    fast   {ff res_bcs cap_bcs 3.6 1.32 85}
    cross  {ss res_wcs cap_wcs 3.6 1.08 -40}
    sshot  {ss res_wcs cap_wcs 3.0 1.08 85}
    ffhot  {ff res_bcs cap_bcs 3.0 1.08 85}
    ttrwcs {tt res_wcs cap_typ 3.3 1.2  25}
    ttrbcs {tt res_bcs cap_typ 3.3 1.2  25}
    ffrwcs {ff res_wcs cap_typ 3.0 1.08 -40}
    ssrbcs {ss res_bcs cap_typ 3.0 1.08 -40}
    sfhot  {sf res_typ cap_typ 3.0 1.08 85}
    sfcold {sf res_typ cap_typ 3.6 1.08 -40}
    fshot  {fs res_typ cap_typ 3.0 1.08 85}
    fscold {fs res_typ cap_typ 3.6 1.08 -40}
}

proc welstep::block_deck {body corner seed root} {
    if {![dict exists $welstep::block_corners $corner]} {
        error "unknown corner $corner (corners: [dict keys $welstep::block_corners])"
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        error "seed '$seed' is not a whole number"
    }
    lassign [dict get $welstep::block_corners $corner] process resistor capacitor vdda vddl temperature
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set mos mos_$process[expr {$seed > 0 ? "_mismatch" : ""}]

    set lines [split $body \n]
    set deck [list [lindex $lines 0] \
        ".lib $models/cornerMOSlv.lib $mos" \
        ".lib $models/cornerMOShv.lib $mos" \
        ".lib $models/cornerRES.lib $resistor" \
        ".lib $models/cornerCAP.lib $capacitor" \
        ".option num_threads=1 seed=[expr {max($seed, 1)}]" \
        ".temp $temperature" \
        ".param vdd=$vdda vddl=$vddl"]
    # A sign-off deck of the analog core gets the leaf netlists that signoff
    # would supply
    if {[string match {*$ROOT/spice/welstep.spice*} $body]} {
        foreach leaf {xschem/welstep_unit xschem/welstep_detect xschem/welstep_mode xschem/welstep_ref
                      xschem/welstep_driver xschem/welstep_testpath xschem/welstep_comp} {
            lappend deck ".include $root/build/$leaf.spice"
        }
        lappend deck ".include $root/spice/welstep_array.spice"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            continue
        }
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    return [join $deck \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv path corner seed
    if {$seed eq ""} {
        set seed 0
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    set channel [open $path r]
    set body [read $channel]
    close $channel

    set folder [file join $root build blocks "[file rootname [file tail $path]]_${corner}_$seed"]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [welstep::block_deck $body $corner $seed $root]
    close $channel
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder

    cd $folder
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
        error "ngspice failed on $path at $corner: $message (see $folder/run.log)"
    }
    set channel [open run.log r]
    set log [read $channel]
    close $channel
    if {[regexp -line {(?i)^.*(error|too small|aborted).*$} $log line]} {
        error "ngspice reported '$line' on $path at $corner (see $folder/run.log)"
    }
    puts "== [file tail $path] at $corner, seed $seed"
    foreach line [regexp -all -inline -line {^\s*\w+\s+=\s+[-+0-9.eE]+\s*$} $log] {
        puts "  [string trim $line]"
    }
}
