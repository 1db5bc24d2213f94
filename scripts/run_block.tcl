# ============================================================================
# run_block.tcl   Runs a block bench at one corner
# ============================================================================
# Usage: tclsh scripts/run_block.tcl DECK CORNER [SEED] [NAME=VALUE ...]
# The block benches in benches/blocks are designed outside sign-off, so this
# script supplies the models, supplies and temperature that signoff would.
# NAME=VALUE replaces the value of the deck's own `.param NAME = ...` line,
# as signoff's --at does. Where a post script DECK_post.tcl lies beside the
# deck, it runs after the deck as under signoff, with SIGNOFF_DIR and
# SIGNOFF_<NAME> set.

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
    ffwcs  {ff res_wcs cap_wcs 3.6 1.32 85}
    ssrbcs {ss res_bcs cap_typ 3.0 1.08 -40}
    sfhot  {sf res_typ cap_typ 3.0 1.08 85}
    sfcold {sf res_typ cap_typ 3.6 1.08 -40}
    fshot  {fs res_typ cap_typ 3.0 1.08 85}
    fscold {fs res_typ cap_typ 3.6 1.08 -40}
}

proc welstep::block_deck {body corner seed root {settings {}}} {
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
    # A deck that places the shipped top level, welstep, also gets
    # welstep_ctrl on the kit's cells, as the integrator includes it
    if {[regexp -line {^[^*]*\swelstep\s*$} $body]} {
        lappend deck ".include $root/build/ctrl/welstep_ctrl.spice" \
            ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    }
    set unset [dict keys $settings]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.lib\s} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*\S+\s*$} $line -> name]
                && [dict exists $settings $name]} {
            set line ".param $name = [dict get $settings $name]"
            set unset [lsearch -all -inline -not -exact $unset $name]
        }
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    if {[llength $unset] > 0} {
        error "the deck has no line `.param NAME = VALUE` for [join $unset {, }]"
    }
    return [join $deck \n]
}

# NAME=VALUE words to a dictionary
proc welstep::block_settings {words} {
    set settings {}
    foreach word $words {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
            error "'$word' is not NAME=VALUE"
        }
        dict set settings $name $value
    }
    return $settings
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv path corner seed
    if {$seed eq ""} {
        set seed 0
    }
    set settings [welstep::block_settings [lrange $argv 3 end]]
    set root [file normalize [file join [file dirname [info script]] ..]]
    set channel [open $path r]
    set body [read $channel]
    close $channel

    set post "[file rootname [file normalize $path]]_post.tcl"
    set run "[file rootname [file tail $path]]_${corner}_$seed"
    dict for {name value} $settings {
        append run _$name$value
    }
    set folder [file join $root build blocks $run]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [welstep::block_deck $body $corner $seed $root $settings]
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
    if {[file exists $post]} {
        set ::env(SIGNOFF_DIR) $folder
        dict for {name value} $settings {
            set ::env(SIGNOFF_[string toupper $name]) $value
        }
        cd $root
        if {[catch {exec tclsh $post 2>@1} output]} {
            error "[file tail $post] failed at $corner: $output"
        }
        append log \n $output
    }
    puts "== [file tail $path] at $corner, seed $seed[join [lmap {name value} $settings {string cat " $name=$value"}] {}]"
    foreach line [regexp -all -inline -line {^\s*\w+\s+=\s+[-+0-9.eE]+\s*$} $log] {
        puts "  [string trim $line]"
    }
}
