# ============================================================================
# model_fit.tcl   Model parameters from block sweeps
# ============================================================================

namespace eval welstep {}

# -------------------------------------------------------------- unit source ---
# Current at 1.0 V, its relative slope over 0.8 to 1.2 V, and the headroom
# of the square-law knee. The knee I = I_lin * s * (2 - s), with
# s = (VDDA - V) / HEADROOM, is 1% low at s = 0.9, so the headroom is the
# room left at the 1% point divided by 0.9.
proc welstep::fit_unit {volts currents vdda} {
    welstep::require_numbers $volts "drain voltage"
    welstep::require_numbers $currents "unit current"
    if {[llength $volts] != [llength $currents] || [llength $volts] < 3} {
        error "unit sweep has [llength $volts] voltages and [llength $currents] currents"
    }
    if {[lindex $volts 0] > 0.8 || [lindex $volts end] < 1.2} {
        error "unit sweep from [lindex $volts 0] to [lindex $volts end] V misses 0.8 to 1.2 V"
    }
    set current [welstep::value_at $volts $currents 1.0]
    if {$current <= 0} {
        error "unit current at 1.0 V is $current"
    }
    set slope [expr {([welstep::value_at $volts $currents 1.2] - [welstep::value_at $volts $currents 0.8]) / 0.4}]
    set conductance [expr {$slope / $current}]

    set knee ""
    foreach volt $volts value $currents {
        if {$volt <= 1.0} {
            continue
        }
        set linear [expr {$current * (1.0 + $conductance * ($volt - 1.0))}]
        if {$value < 0.99 * $linear} {
            set knee $volt
            break
        }
    }
    if {$knee eq ""} {
        error "unit current never falls 1% below its line up to [lindex $volts end] V"
    }
    return [dict create current $current conductance $conductance \
        headroom [expr {($vdda - $knee) / 0.9}]]
}

# -------------------------------------------------------------------- trim ---
# Currents at offset-binary codes 0 to 15 (signed trim t = code - 8). The
# trim resizes the reference diode, so I(t) = I(0) / (1 + k t), and k is
# the least-squares fit of I(0) / I(t) - 1 = k t.
proc welstep::fit_trim {currents} {
    welstep::require_numbers $currents "trim current"
    if {[llength $currents] != 16} {
        error "trim sweep holds [llength $currents] points, not 16"
    }
    set zero [lindex $currents 8]
    set top 0.0
    set bottom 0.0
    for {set code 0} {$code < 16} {incr code} {
        set trim [expr {$code - 8}]
        set current [lindex $currents $code]
        if {$current <= 0} {
            error "trim code $trim gives $current A"
        }
        set top [expr {$top + $trim * ($zero / $current - 1.0)}]
        set bottom [expr {$bottom + $trim * $trim}]
    }
    return [expr {$top / $bottom}]
}

# -------------------------------------------------------------- comparison ---
# Largest difference between two code sweeps, in LSB of the transistors'
# own endpoint step.
proc welstep::model_error {model transistors} {
    welstep::require_numbers $model "model current"
    welstep::require_numbers $transistors "transistor current"
    if {[llength $model] != 256 || [llength $transistors] != 256} {
        error "comparison needs 256 codes, got [llength $model] and [llength $transistors]"
    }
    set lsb [expr {([lindex $transistors 255] - [lindex $transistors 0]) / 255.0}]
    if {$lsb <= 0} {
        error "transistor sweep has no positive step"
    }
    set worst 0.0
    set worst_code 0
    set signed 0.0
    for {set code 0} {$code < 256} {incr code} {
        set difference [expr {([lindex $model $code] - [lindex $transistors $code]) / $lsb}]
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
            set signed $difference
            set worst_code $code
        }
    }
    return [dict create error $worst signed $signed code $worst_code lsb $lsb]
}

# ------------------------------------------------------------------ range ---
# The bench's range from SIGNOFF_RANGE, 0 for the 1 uA range where the
# variable is not set. signoff may print a whole number as 1.0.
proc welstep::range_setting {value} {
    if {$value eq ""} {
        return 0
    }
    if {![string is double -strict $value] || ($value != 0 && $value != 1)} {
        error "range '$value' is neither 0 nor 1"
    }
    return [expr {$value == 1 ? 1 : 0}]
}

# The model's parameters that have their own copy for the 125 nA range
set welstep::range_parameters {UNIT_CURRENT TRIM_GAIN UNIT_CONDUCTANCE HEADROOM
    DROP_UNIT_LOW DROP_UNIT_HIGH DROP_GROUP_LOW DROP_GROUP_HIGH SWITCH_LOSS}

# Names the fitted parameters for the model in the given range
proc welstep::model_names {parameters range} {
    set named [dict create]
    dict for {name value} $parameters {
        if {$range == 1 && $name in $welstep::range_parameters} {
            set name LOW_RANGE_$name
        }
        dict set named $name $value
    }
    return $named
}

# Sets every '.param NAME = ...' line of a deck to VALUE, and fails where
# the deck has no such line
proc welstep::set_param {text name value} {
    set pattern "^(\\s*\\.param\\s+$name\\s*=)\[^\\n\]*$"
    set count [regsub -all -line -nocase $pattern $text "\\1 $value" text]
    if {$count == 0} {
        error "the deck sets no .param $name"
    }
    return $text
}
