# ============================================================================
# comparator_wave.tcl   Writes comparator waveforms for the bench posts
# ============================================================================
# Usage: tclsh tests/cases/comparator_wave.tcl
# Rewrites the decision_* and hysteresis_* folders beside this script.

set here [file dirname [file normalize [info script]]]

# Output levels of a logic waveform that starts low and toggles at each of
# the given times, with 2 ns edges centred on them.
proc toggles {times start_level} {
    set level $start_level
    set points {}
    foreach moment $times {
        lappend points [expr {$moment - 1e-9}] $level
        set level [expr {1.2 - $level}]
        lappend points [expr {$moment + 1e-9}] $level
    }
    return [list $points $level]
}

proc level_at {points start_level moment} {
    set level $start_level
    foreach {time value} $points {
        if {$time > $moment} {
            break
        }
        set level $value
    }
    return $level
}

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel "# Written by tests/cases/comparator_wave.tcl"
    puts $channel [join [lmap name $header {format %-16s $name}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format "% .8e" $value}] " "]
    }
    close $channel
}

# ---------------------------------------------------------------- decision ---
# Output toggles at the given times over a 12 us run, VDDL at 1.2 V
proc decision_wave {path times} {
    lassign [toggles $times 0.0] points
    set rows [list [list 0.0 0.0 1.2]]
    foreach {moment level} $points {
        lappend rows [list $moment $level 1.2]
    }
    lappend rows [list 12e-6 [lindex $points end] 1.2]
    write_table $path {time v(comp) v(vddl)} $rows
}

# --------------------------------------------------------------- hysteresis ---
# SENSE ramps 5 mV either side of VTHR at 0.1 mV/us, as in the deck. The
# output starts high and toggles where SENSE - VTHR passes the given values,
# first on the way up, then on the way down.
proc ramp_time {input rising} {
    set offset [expr {($input + 5e-3) / 0.1e-3 * 1e-6}]
    expr {$rising ? 5e-6 + $offset : 205e-6 - $offset}
}

proc hysteresis_wave {path threshold up down} {
    set times [concat [lmap input $up {ramp_time $input 1}] [lmap input $down {ramp_time $input 0}]]
    lassign [toggles $times 1.2] points
    set moments [lsort -real -unique [concat {0.0 5e-6 105e-6 205e-6} [dict keys $points]]]
    set rows {}
    foreach moment $moments {
        if {$moment <= 5e-6} {
            set input -5e-3
        } elseif {$moment <= 105e-6} {
            set input [expr {-5e-3 + ($moment - 5e-6) * 100.0}]
        } else {
            set input [expr {5e-3 - ($moment - 105e-6) * 100.0}]
        }
        set output [level_at $points 1.2 $moment]
        lappend rows [list $moment $output 1.2 [expr {$threshold + $input}] $threshold]
    }
    write_table $path {time v(comp) v(vddl) v(sense) v(vthr)} $rows
}

# ------------------------------------------------------------------- cases ---
proc folder {name} {
    set path [file join $::here $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Rise at CM 0.5 V after 35.5 ns, fall with a glitch, settled 410.5 ns
# after the step. Rise at CM 1.5 V with a glitch, settled after 250.2 ns.
set path [folder decision_run]
decision_wave [file join $path decision_cm05.txt] {3.0355e-6 9.2e-6 9.3e-6 9.4105e-6}
decision_wave [file join $path decision_cm15.txt] {3.0871e-6 3.15e-6 3.2502e-6 9.3222e-6}

# Falls at CM 0.5 V, then toggles and ends high
set path [folder decision_stuck]
decision_wave [file join $path decision_cm05.txt] {3.0355e-6 9.2e-6 9.3e-6 9.8e-6 10.5e-6 11.2e-6 11.9e-6}
decision_wave [file join $path decision_cm15.txt] {3.0871e-6 9.3222e-6}

# A letter O in place of a zero
proc garble {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {1\.20000000e\+00 } $text {1.2O000000e+00 }]
    close $channel
}

set path [folder decision_garbled]
decision_wave [file join $path decision_cm05.txt] {3.0355e-6 9.3e-6}
decision_wave [file join $path decision_cm15.txt] {3.0871e-6 9.3222e-6}
garble [file join $path decision_cm15.txt]

set path [folder decision_missing]
decision_wave [file join $path decision_cm05.txt] {3.0355e-6 9.3e-6}

# Hysteresis 0.5 mV at CM 0.5 V, with a chattering fall on the way up,
# and 0.8 mV at CM 1.5 V. The order folder swaps the two.
set path [folder hysteresis_run]
hysteresis_wave [file join $path hysteresis_cm05.txt] 0.5 {0.1e-3 0.15e-3 0.3e-3} {-0.2e-3}
hysteresis_wave [file join $path hysteresis_cm15.txt] 1.5 {0.5e-3} {-0.3e-3}

set path [folder hysteresis_order]
hysteresis_wave [file join $path hysteresis_cm05.txt] 0.5 {0.5e-3} {-0.3e-3}
hysteresis_wave [file join $path hysteresis_cm15.txt] 1.5 {0.3e-3} {-0.2e-3}

# The output never falls at CM 1.5 V
set path [folder hysteresis_stuck]
hysteresis_wave [file join $path hysteresis_cm05.txt] 0.5 {0.3e-3} {-0.2e-3}
hysteresis_wave [file join $path hysteresis_cm15.txt] 1.5 {} {}

set path [folder hysteresis_garbled]
hysteresis_wave [file join $path hysteresis_cm05.txt] 0.5 {0.3e-3} {-0.2e-3}
hysteresis_wave [file join $path hysteresis_cm15.txt] 1.5 {0.5e-3} {-0.3e-3}
garble [file join $path hysteresis_cm05.txt]

set path [folder hysteresis_missing]
hysteresis_wave [file join $path hysteresis_cm05.txt] 0.5 {0.3e-3} {-0.2e-3}
