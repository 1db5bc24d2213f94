# ============================================================================
# model_fit.test   Cases for the model's parameter fits
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts model_fit.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Unit current with a square-law knee, as the model writes it
proc unit_sweep {current conductance headroom vdda} {
    set volts {}
    set currents {}
    for {set step 50} {$step <= round($vdda * 100)} {incr step} {
        set volt [expr {$step / 100.0}]
        set share [expr {($vdda - $volt) / $headroom}]
        set saturation [expr {$share >= 1 ? 1.0 : $share * (2 - $share)}]
        lappend volts $volt
        lappend currents [expr {$current * (1 + $conductance * ($volt - 1)) * $saturation}]
    }
    list $volts $currents
}

proc trim_sweep {current gain} {
    set currents {}
    for {set code 0} {$code < 16} {incr code} {
        lappend currents [expr {$current / (1 + $gain * ($code - 8))}]
    }
    return $currents
}

proc codes {step {offset 0.0}} {
    set values {}
    for {set code 0} {$code < 256} {incr code} {
        lappend values [expr {$offset + $code * $step}]
    }
    return $values
}

# ------------------------------------------------------------------- unit ---
test unit-1 {current, slope and knee come back} -body {
    lassign [unit_sweep 1.0e-6 -2.0e-5 0.5 3.3] volts currents
    set fit [welstep::fit_unit $volts $currents 3.3]
    list [near [dict get $fit current] 1.0e-6 1e-12] \
         [near [dict get $fit conductance] -2.0e-5 1e-7] \
         [near [dict get $fit headroom] 0.5 0.012]
} -result {1 1 1}

test unit-2 {a rising slope keeps its sign} -body {
    lassign [unit_sweep 2.0e-6 3.0e-4 0.8 3.0] volts currents
    set fit [welstep::fit_unit $volts $currents 3.0]
    list [near [dict get $fit current] 2.0e-6 1e-12] \
         [near [dict get $fit conductance] 3.0e-4 1e-7] \
         [near [dict get $fit headroom] 0.8 0.012]
} -result {1 1 1}

test unit-3 {a sweep without a knee fails} -body {
    welstep::fit_unit {0.5 1.0 1.5 2.0} {1e-6 1e-6 1e-6 1e-6} 3.3
} -returnCodes error -match glob -result {*never falls 1%*}

test unit-4 {a sweep that misses 1.2 V fails} -body {
    welstep::fit_unit {0.5 0.8 1.0 1.1} {1e-6 1e-6 1e-6 1e-6} 3.3
} -returnCodes error -match glob -result {*misses 0.8 to 1.2 V*}

test unit-5 {a garbled current fails} -body {
    welstep::fit_unit {0.5 1.0 1.5} {1e-6 nan? 1e-6} 3.3
} -returnCodes error -match glob -result {*is not a number}

# ------------------------------------------------------------------- trim ---
test trim-1 {a shrinking diode gives a negative gain} -body {
    near [welstep::fit_trim [trim_sweep 1.0e-6 -5.5e-3]] -5.5e-3 1e-9
} -result 1

test trim-2 {a growing diode gives a positive gain} -body {
    near [welstep::fit_trim [trim_sweep 1.0e-6 4.0e-3]] 4.0e-3 1e-9
} -result 1

test trim-3 {fifteen points fail} -body {
    welstep::fit_trim [lrange [trim_sweep 1.0e-6 4.0e-3] 0 14]
} -returnCodes error -match glob -result {*15 points, not 16*}

# ------------------------------------------------------------- comparison ---
test error-1 {the worst code wins over a smaller one before it} -body {
    set transistors [codes 1.0e-6]
    set model [lreplace $transistors 10 10 [expr {10e-6 + 0.2e-6}]]
    set model [lreplace $model 200 200 [expr {200e-6 - 0.25e-6}]]
    set result [welstep::model_error $model $transistors]
    list [near [dict get $result error] 0.25 1e-9] [near [dict get $result signed] -0.25 1e-9] \
         [dict get $result code]
} -result {1 1 200}

test error-2 {the worst code wins over a smaller one after it} -body {
    set transistors [codes 1.0e-6]
    set model [lreplace $transistors 10 10 [expr {10e-6 + 0.25e-6}]]
    set model [lreplace $model 200 200 [expr {200e-6 - 0.2e-6}]]
    set result [welstep::model_error $model $transistors]
    list [near [dict get $result error] 0.25 1e-9] [near [dict get $result signed] 0.25 1e-9] \
         [dict get $result code]
} -result {1 1 10}

test error-3 {the step is the transistors' own} -body {
    set transistors [codes 2.0e-6 1.0e-6]
    set model [lreplace $transistors 128 128 [expr {[lindex $transistors 128] + 1.0e-6}]]
    near [dict get [welstep::model_error $model $transistors] error] 0.5 1e-9
} -result 1

test error-4 {a short sweep fails} -body {
    welstep::model_error [lrange [codes 1.0e-6] 0 254] [codes 1.0e-6]
} -returnCodes error -match glob -result {*needs 256 codes*}

test error-5 {a garbled current fails} -body {
    welstep::model_error [lreplace [codes 1.0e-6] 3 3 x] [codes 1.0e-6]
} -returnCodes error -match glob -result {*is not a number}

test error-6 {the low range counts its own 125 nA step} -body {
    set transistors [codes 0.125e-6]
    set model [lreplace $transistors 77 77 [expr {[lindex $transistors 77] + 0.05e-6}]]
    near [dict get [welstep::model_error $model $transistors] error] 0.4 1e-9
} -result 1

# ------------------------------------------------------------------ range ---
test range-1 {no setting is the 1 uA range} -body {
    welstep::range_setting ""
} -result 0

test range-2 {the low range as signoff may print it} -body {
    list [welstep::range_setting 1] [welstep::range_setting 1.0] [welstep::range_setting 0.0]
} -result {1 1 0}

test range-3 {another number fails} -body {
    welstep::range_setting 2
} -returnCodes error -result {range '2' is neither 0 nor 1}

test range-4 {a garbled setting fails} -body {
    welstep::range_setting high
} -returnCodes error -result {range 'high' is neither 0 nor 1}

test names-1 {the low range renames only the parameters that it has} -body {
    welstep::model_names {UNIT_CURRENT 1.2e-7 HEADROOM 0.4 DRIVER_DELAY 0.5} 1
} -result {LOW_RANGE_UNIT_CURRENT 1.2e-7 LOW_RANGE_HEADROOM 0.4 DRIVER_DELAY 0.5}

test names-2 {the 1 uA range keeps every name} -body {
    welstep::model_names {UNIT_CURRENT 1e-6 HEADROOM 0.5 DRIVER_DELAY 0.5} 0
} -result {UNIT_CURRENT 1e-6 HEADROOM 0.5 DRIVER_DELAY 0.5}

test param-1 {the deck's range is set, other lines kept} -body {
    welstep::set_param "title\n.param range = 0\nvrange in 0  {range * vddl}\n" range 1
} -result "title\n.param range = 1\nvrange in 0  {range * vddl}\n"

test param-2 {a longer name is left alone} -body {
    welstep::set_param ".param ranges = 0\n" range 1
} -returnCodes error -result {the deck sets no .param range}

test param-3 {a deck without the parameter fails} -body {
    welstep::set_param "title\nvrange in 0  0\n" range 1
} -returnCodes error -result {the deck sets no .param range}

cleanupTests
