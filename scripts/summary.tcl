# ============================================================================
# summary.tcl   Summary counts printed by the Icarus testbenches
# ============================================================================

namespace eval welstep {}

# Returns a dict of each name to its count. Each name must stand on one
# line of its own as "name = N", so a run that stopped before its summary,
# or printed it twice, fails.
proc welstep::summary {text names} {
    set counts [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=.*$" $text]
        if {[llength $lines] == 0} {
            error "no summary line for $name"
        }
        if {[llength $lines] > 1} {
            error "[llength $lines] summary lines for $name"
        }
        set line [string trim [lindex $lines 0]]
        if {![regexp "^$name\\s*=\\s*(\\d+)$" $line -> count]} {
            error "garbled summary line '$line'"
        }
        dict set counts $name [scan $count %d]
    }
    return $counts
}

proc welstep::read_summary {path names} {
    if {![file readable $path]} {
        error "no testbench output at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    welstep::summary $text $names
}

# Lines of a testbench's output that begin with "MARKER at"
proc welstep::marked_lines {path marker} {
    if {![file readable $path]} {
        error "no testbench output at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp -all -inline -line "^$marker at .*$" $text
}

# Reads the summary as read_summary does. The first name counts the checks,
# which must not be 0, and the last counts the lines that begin with
# MARKER, which must agree with it.
proc welstep::read_testbench {path names marker} {
    set counts [welstep::read_summary $path $names]
    set lines [welstep::marked_lines $path $marker]
    set count [dict get $counts [lindex $names end]]
    if {[llength $lines] != $count} {
        error "[file tail $path] counts $count but printed [llength $lines] lines of $marker"
    }
    if {[dict get $counts [lindex $names 0]] == 0} {
        error "[file tail $path] made no check"
    }
    return $counts
}
