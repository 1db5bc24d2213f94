# ============================================================================
# flow_report.tcl   Figures from the OpenROAD flow's reports
# ============================================================================

namespace eval welstep {}

proc welstep::read_text {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- corners ---
# Reads the sections 'finish report_worst_slack -corner NAME' that
# flow/corners.tcl writes. Returns a dict of corner to a dict of setup and
# hold slack in ns.
proc welstep::read_corner_slacks {path corners} {
    set lines [split [welstep::read_text $path "corner report"] \n]
    set sections [dict create]
    set title ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {[regexp {^=+$} $line] && [regexp {^-+$} [string trim [lindex $lines $index+2]]]} {
            set title [string trim [lindex $lines $index+1]]
            if {[dict exists $sections $title]} {
                error "$path holds the section '$title' twice"
            }
            dict set sections $title {}
            incr index 2
        } elseif {$title ne "" && $line ne ""} {
            dict lappend sections $title $line
        }
    }

    set slacks [dict create]
    foreach corner $corners {
        set title "finish report_worst_slack -corner $corner"
        if {![dict exists $sections $title]} {
            error "$path has no section '$title'"
        }
        foreach line [dict get $sections $title] {
            if {![regexp {^worst slack (max|min) (\S+)$} $line -> delay value]} {
                error "$path, corner $corner: unread line '$line'"
            }
            if {![string is double -strict $value]} {
                error "$path, corner $corner: '$value' is not a number"
            }
            set check [expr {$delay eq "max" ? "setup" : "hold"}]
            if {[dict exists $slacks $corner $check]} {
                error "$path, corner $corner: two lines of $delay slack"
            }
            dict set slacks $corner $check $value
        }
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "$path, corner $corner: no $check slack"
            }
        }
    }
    return $slacks
}

# The least setup and hold slack over the corners
proc welstep::worst_slacks {slacks} {
    if {[dict size $slacks] == 0} {
        error "no corner to take the worst slack of"
    }
    set worst [dict create]
    dict for {corner checks} $slacks {
        foreach check {setup hold} {
            set value [dict get $checks $check]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# ---------------------------------------------------------------- metrics ---
# Reads a flat metrics file of the flow ("key": value pairs). Returns a
# dict of key to the list of values given, because some keys repeat.
proc welstep::read_metrics {path} {
    set text [welstep::read_text $path "metrics file"]
    set metrics [dict create]
    foreach {-> key value} [regexp -all -inline {"([^"]+)"\s*:\s*([^,\n\}]+)} $text] {
        dict lappend metrics $key [string trim [string trim $value] \"]
    }
    if {[dict size $metrics] == 0} {
        error "$path holds no metrics"
    }
    return $metrics
}

proc welstep::metric {metrics key} {
    if {![dict exists $metrics $key]} {
        error "no metric $key"
    }
    set values [lsort -unique [dict get $metrics $key]]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "metric $key: '$value' is not a number"
        }
    }
    if {[llength $values] > 1} {
        error "metric $key has the values [join $values {, }]"
    }
    return [lindex $values 0]
}

# ------------------------------------------------------------------- time ---
# Reads the line '%e %U %S' that /usr/bin/time wrote. Returns a dict of wall
# and cpu seconds.
proc welstep::read_time {path} {
    set lines [split [string trim [welstep::read_text $path "time file"]] \n]
    if {![regexp {^(\S+) (\S+) (\S+)$} [lindex $lines end] -> wall user system]} {
        error "$path: unread line '[lindex $lines end]'"
    }
    foreach value [list $wall $user $system] {
        if {![string is double -strict $value]} {
            error "$path: '$value' is not a number"
        }
    }
    return [dict create wall $wall cpu [expr {$user + $system}]]
}
