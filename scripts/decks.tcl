# ============================================================================
# decks.tcl   Shared deck parts and runs of the command benches
# ============================================================================

namespace eval welstep {}

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# ------------------------------------------------------------- trim sweep ---
# TRIM[3:0] from the swept source vtrim, as the offset-binary code
# u = t + 8, so that one DC sweep from 0 to 15 visits every trim code
# from -8 to +7. Each bit reaches its pin through 1 kOhm.
proc welstep::trim_sources {start} {
    return "vtrim  code  0  $start
btrim3 s3 0 v = {vddl} * (1 - (floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3)))
btrim2 s2 0 v = {vddl} * (floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
btrim1 s1 0 v = {vddl} * (floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
btrim0 s0 0 v = {vddl} * (floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3))
rtrim3 s3 trim3 1k
rtrim2 s2 trim2 1k
rtrim1 s1 trim1 1k
rtrim0 s0 trim0 1k"
}

# ------------------------------------------------------------------ range ---
# The row's RANGE from SIGNOFF_RANGE, 0 where signoff sets none. signoff
# may print a whole number as 1.0, and anything else is an error.
proc welstep::signoff_range {} {
    if {![info exists ::env(SIGNOFF_RANGE)] || $::env(SIGNOFF_RANGE) eq ""} {
        return 0
    }
    set value $::env(SIGNOFF_RANGE)
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        error "range '$value' is neither 0 nor 1"
    }
    return [expr {$value == 1 ? 1 : 0}]
}

# ------------------------------------------------------------------ Icarus ---
# Compiles the sources into FOLDER/NAME.vvp and runs it there, its output
# in NAME.log
proc welstep::run_icarus {folder name sources} {
    set image [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n $name.vvp > $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "vvp failed on $name: $message"
    }
}

# ---------------------------------------------------------- command decks ---
# Writes FOLDER/NAME.spice from the plain deck SOURCE: its title line, the
# corner's header and the bench's cells, then the rest with $ROOT filled in.
# A d_cosim image is linked into the folder under its own name, because
# ngspice lowers the case of the path in sim_args. Returns NAME.
proc welstep::command_deck {root folder source header netlist} {
    set text [welstep::read_text [file join $root $source]]
    set title [lindex [split $text \n] 0]
    if {[string trim $title] eq "" || [string index $title 0] eq "."} {
        error "$source has no title line"
    }
    set body [string map [list {$ROOT} $root] [join [lrange [split $text \n] 1 end] \n]]

    foreach {match path} [regexp -all -inline {sim_args\s*=\s*\[\s*"([^"]+)"} $body] {
        if {![file exists $path]} {
            error "$source: no compiled logic at $path"
        }
        set link [file join $folder [file tail $path]]
        file delete $link
        file link -symbolic $link $path
        set body [string map [list $match [string map [list $path ./[file tail $path]] $match]] $body]
    }

    set name [file rootname [file tail $source]]
    set channel [open [file join $folder $name.spice] w]
    puts $channel "$title\n.include $header\n.include $netlist\n.option num_threads=1\n$body"
    close $channel
    return $name
}

# Starts ngspice on FOLDER/NAME.spice in the background, its log in NAME.log
proc welstep::start_ngspice {folder name} {
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b $name.spice >& $name.log] w]
    cd $here
    return $channel
}

# Waits for the run and returns its log. A run that stopped, reported an
# error or lost a measure fails.
proc welstep::finish_ngspice {folder name channel} {
    set status [catch {close $channel} message]
    set path [file join $folder $name.log]
    if {![file readable $path]} {
        error "ngspice left no log for $name"
    }
    set log [welstep::read_text $path]
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    set problem [welstep::log_problem $log]
    if {$problem ne ""} {
        error "ngspice reported on $name: $problem"
    }
    return $log
}
