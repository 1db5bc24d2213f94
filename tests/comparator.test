# ============================================================================
# comparator.test   Cases for the comparator decision and hysteresis
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

# A step at 1 us, out high at 1.2 us, a glitch low from 1.5 to 1.6 us
set glitch_times  {0 1.0e-6 1.199e-6 1.201e-6 1.499e-6 1.501e-6 1.599e-6 1.601e-6 3e-6}
set glitch_values {0 0      0        1.2      1.2      0        0        1.2      1.2}

# ----------------------------------------------------------------- values ---
test value-1 {a value between two points is interpolated} -body {
    welstep::value_at {0 1 2} {0 1.0 3.0} 1.25
} -result 1.5

test value-2 {a time outside the waveform fails} -body {
    welstep::value_at {0 1 2} {0 1.0 3.0} 2.5
} -returnCodes error -match glob -result {*outside the waveform}

# --------------------------------------------------------------- decision ---
test decision-1 {the decision ends at the last crossing, not the first} -body {
    set result [welstep::decision_time $glitch_times $glitch_values 1e-6 3e-6 0.6 high]
    list [near [dict get $result time] 0.6e-6] [dict get $result transitions] [dict get $result settled]
} -result {1 3 1}

test decision-2 {a falling output is timed against the low side} -body {
    set falling [lmap value $glitch_values {expr {1.2 - $value}}]
    set result [welstep::decision_time $glitch_times $falling 1e-6 3e-6 0.6 low]
    near [dict get $result time] 0.6e-6
} -result 1

test decision-3 {an output on the wrong side at the end gets the whole window} -body {
    set result [welstep::decision_time $glitch_times $glitch_values 1e-6 1.55e-6 0.6 high]
    list [near [dict get $result time] 0.55e-6] [dict get $result settled]
} -result {1 0}

test decision-4 {an output already on its side at the step fails} -body {
    welstep::decision_time $glitch_times $glitch_values 1.3e-6 3e-6 0.6 high
} -returnCodes error -match glob -result {output is already high*}

test decision-5 {the wrong side name fails} -body {
    welstep::decision_time $glitch_times $glitch_values 1e-6 3e-6 0.6 up
} -returnCodes error -match glob -result {side must be high or low*}

test decision-6 {a window past the waveform fails} -body {
    welstep::decision_time $glitch_times $glitch_values 1e-6 4e-6 0.6 high
} -returnCodes error -match glob -result {*lies outside the waveform}

test decision-7 {a garbled level fails} -body {
    welstep::decision_time $glitch_times $glitch_values 1e-6 3e-6 0.6x high
} -returnCodes error -match glob -result {level '0.6x' is not a number}

# -------------------------------------------------------------- trip point ---
test trip-point-1 {the trip point is the input at the last crossing} -body {
    set times {0 1 2 3 4}
    set input {-2e-3 -1e-3 0 1e-3 2e-3}
    set output {1.2 0 1.2 0 0}
    near [welstep::trip_point $times $input $output 0.6 fall 0 4] 0.5e-3
} -result 1

test trip-point-2 {an output that never crosses fails} -body {
    welstep::trip_point {0 1 2} {0 1e-3 2e-3} {1.2 1.2 1.2} 0.6 fall 0 2
} -returnCodes error -match glob -result {output does not fall*}

# ---------------------------------------------------------- decision post ---
set decision_post [file join $here .. benches comp_decision_post.tcl]

test decision-post-1 {the worst rise and fall come from different common modes} -body {
    set ::env(SIGNOFF_DIR) [file join $cases decision_run]
    lrange [split [exec tclsh $decision_post] \n] end-1 end
} -result {{decide_rise_ns = 250.2} {decide_fall_ns = 410.5}}

test decision-post-2 {an output on the wrong side at the end fails the row} -body {
    set ::env(SIGNOFF_DIR) [file join $cases decision_stuck]
    lindex [split [exec tclsh $decision_post] \n] end
} -result {decide_fall_ns = 3000.0}

test decision-post-3 {a garbled table stops the post} -body {
    set ::env(SIGNOFF_DIR) [file join $cases decision_garbled]
    exec tclsh $decision_post
} -returnCodes error -match glob -result {*is not a number*}

test decision-post-4 {a missing table stops the post} -body {
    set ::env(SIGNOFF_DIR) [file join $cases decision_missing]
    exec tclsh $decision_post
} -returnCodes error -match glob -result {no table at*decision_cm15.txt*}

# -------------------------------------------------------- hysteresis post ---
set hysteresis_post [file join $here .. benches comp_hysteresis_post.tcl]

test hysteresis-post-1 {the last crossing on each ramp sets the trip points} -body {
    set ::env(SIGNOFF_DIR) [file join $cases hysteresis_run]
    lrange [split [exec tclsh $hysteresis_post] \n] 0 2
} -result {{trip_up_cm05_mv = 0.3000} {trip_down_cm05_mv = -0.2000} {hysteresis_cm05_mv = 0.5000}}

test hysteresis-post-2 {the worst common mode is taken in either order} -body {
    set figures {}
    foreach name {hysteresis_run hysteresis_order} {
        set ::env(SIGNOFF_DIR) [file join $cases $name]
        lappend figures [lindex [split [exec tclsh $hysteresis_post] \n] end]
    }
    set figures
} -result {{hysteresis_mv = 0.8000} {hysteresis_mv = 0.8000}}

test hysteresis-post-3 {an output that never switches stops the post} -body {
    set ::env(SIGNOFF_DIR) [file join $cases hysteresis_stuck]
    exec tclsh $hysteresis_post
} -returnCodes error -match glob -result {output does not fall*}

test hysteresis-post-4 {a garbled table stops the post} -body {
    set ::env(SIGNOFF_DIR) [file join $cases hysteresis_garbled]
    exec tclsh $hysteresis_post
} -returnCodes error -match glob -result {*is not a number*}

test hysteresis-post-5 {a missing table stops the post} -body {
    set ::env(SIGNOFF_DIR) [file join $cases hysteresis_missing]
    exec tclsh $hysteresis_post
} -returnCodes error -match glob -result {no table at*hysteresis_cm15.txt*}

unset -nocomplain ::env(SIGNOFF_DIR)
cleanupTests
