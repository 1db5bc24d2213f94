# ============================================================================
# decks.tcl   Shared deck parts and runs of the command benches
# ============================================================================

namespace eval welstep {}

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# ------------------------------------------------------------- trim sweep ---
# TRIM[3:0] from the swept source vtrim, as the offset-binary code
# u = t + 8, so that one DC sweep from 0 to 15 visits every trim code
# from -8 to +7. Each bit reaches its pin through 1 kOhm. In gray order
# sweep point n visits u = n xor (n >> 1), so each point flips one trim
# bit; in the binary count, which flips up to four bits at one point, every
# point of the sweep started gmin stepping (design notes, note 50).
proc welstep::trim_sources {start {order binary}} {
    if {$order ni {binary gray}} {
        error "trim order '$order' is neither binary nor gray"
    }
    set lines [list "vtrim  code  0  $start"]
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set value [welstep::sweep_bit $bit]
        if {$order eq "gray"} {
            set value "abs($value - ([welstep::sweep_bit [expr {$bit + 1}]]))"
        }
        if {$bit == 3} {
            set value "1 - ($value)"
        }
        lappend lines "btrim$bit s$bit 0 v = {vddl} * ($value)"
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend lines "rtrim$bit s$bit trim$bit 1k"
    }
    return [join $lines \n]
}

# Bit BIT of the whole sweep value v(code), as a B-source expression
proc welstep::sweep_bit {bit} {
    set low [expr {1 << $bit}]
    set high [expr {2 << $bit}]
    return "floor(v(code)/$low + 1e-3) - 2*floor(v(code)/$high + 1e-3)"
}

# The offset-binary trim code that sweep point POINT visits in ORDER
proc welstep::trim_visit {point order} {
    expr {$order eq "gray" ? $point ^ ($point >> 1) : $point}
}

# Currents of a sweep in ORDER put back in the order of the offset-binary
# trim code
proc welstep::trim_by_code {currents order} {
    set count [llength $currents]
    set byCode [lrepeat $count {}]
    for {set point 0} {$point < $count} {incr point} {
        lset byCode [welstep::trim_visit $point $order] [lindex $currents $point]
    }
    return $byCode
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
