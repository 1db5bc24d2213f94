# ============================================================================
# measure.tcl   Figures from Welstep simulation output
# ============================================================================

namespace eval welstep {}

# ------------------------------------------------------------------ input ---
# Reads a table that ngspice wrote with wrdata, wr_singlescale and
# wr_vecnames. Returns a dict of column name to list of values. Lines that
# start with # are notes.
proc welstep::read_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [string trim [read $channel]] \n] {^\s*#}]
    close $channel
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0 || [string is double -strict [lindex $names 0]]} {
        error "$path has no header of vector names"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path line $row has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc welstep::entry {kind entries name} {
    if {![dict exists $entries $name]} {
        error "no $kind $name (${kind}s: [dict keys $entries])"
    }
    return [dict get $entries $name]
}

proc welstep::column {table name} {
    welstep::entry column $table $name
}

proc welstep::require_numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what '$value' is not a number"
        }
    }
}

# -------------------------------------------------------------- linearity ---
# Currents of codes 0 to N-1 in order. The LSB is the endpoint step, so
# INL is taken after an endpoint fit. DNL is listed from code 1 and INL
# from code 0.
proc welstep::code_errors {currents} {
    set count [llength $currents]
    if {$count < 3} {
        error "linearity needs at least three codes, got $count"
    }
    welstep::require_numbers $currents current
    set first [lindex $currents 0]
    set last  [lindex $currents end]
    set lsb [expr {double($last - $first) / ($count - 1)}]
    if {$lsb == 0.0} {
        error "the output does not move from the first code to the last"
    }

    set dnl {}
    set inl {}
    set previous $first
    set code 0
    foreach current $currents {
        lappend inl [expr {($current - $first) / $lsb - $code}]
        if {$code > 0} {
            lappend dnl [expr {($current - $previous) / $lsb - 1.0}]
        }
        set previous $current
        incr code
    }
    return [dict create lsb $lsb dnl $dnl inl $inl]
}

proc welstep::linearity {currents} {
    set errors [welstep::code_errors $currents]

    set worst_dnl 0.0
    set worst_dnl_code 1
    set code 1
    foreach dnl [dict get $errors dnl] {
        if {abs($dnl) > abs($worst_dnl)} {
            set worst_dnl $dnl
            set worst_dnl_code $code
        }
        incr code
    }
    set worst_inl 0.0
    set worst_inl_code 0
    set code 0
    foreach inl [dict get $errors inl] {
        if {abs($inl) > abs($worst_inl)} {
            set worst_inl $inl
            set worst_inl_code $code
        }
        incr code
    }
    return [dict create lsb [dict get $errors lsb] \
        dnl [expr {abs($worst_dnl)}] dnl_signed $worst_dnl dnl_code $worst_dnl_code \
        inl [expr {abs($worst_inl)}] inl_signed $worst_inl inl_code $worst_inl_code]
}

# Builds the output current of every code from code 0 and the twelve groups:
# B0 to B4 (1 to 16 units), then segments T1 to T7. Reads the dnl deck's
# groups.txt, whose sweep point 0 is code 0 and point k + 1 has groups 0 to
# k on, so group k's step is the difference of points k + 1 and k. Returns
# the currents of every code.
proc welstep::group_codes {path} {
    set table [welstep::read_table $path]
    set points [welstep::column $table v-sweep]
    set currents [welstep::column $table i(vout)]
    if {[llength $currents] != 13} {
        error "the sweep holds [llength $currents] points, not 13"
    }
    for {set index 0} {$index < 13} {incr index} {
        if {abs([lindex $points $index] - $index) > 1e-6} {
            error "sweep point $index is [lindex $points $index]"
        }
    }
    welstep::require_numbers $currents "sweep current"
    set zero [lindex $currents 0]
    set groups {}
    for {set index 1} {$index < 13} {incr index} {
        lappend groups [expr {$zero + [lindex $currents $index] - [lindex $currents $index-1]}]
    }
    welstep::superpose $zero $groups
}

proc welstep::superpose {zero groups} {
    if {[llength $groups] != 12} {
        error "superposition needs 12 group currents, got [llength $groups]"
    }
    welstep::require_numbers [list $zero {*}$groups] "group current"
    set steps [lmap current $groups {expr {$current - $zero}}]
    set currents {}
    for {set code 0} {$code < 256} {incr code} {
        set current $zero
        for {set bit 0} {$bit < 5} {incr bit} {
            if {($code >> $bit) & 1} {
                set current [expr {$current + [lindex $steps $bit]}]
            }
        }
        for {set segment 0} {$segment < ($code >> 5)} {incr segment} {
            set current [expr {$current + [lindex $steps [expr {5 + $segment}]]}]
        }
        lappend currents $current
    }
    return $currents
}

# ------------------------------------------------------------ trip search ---
# The search keeps a bit while the sensed voltage is below the threshold,
# so it returns the largest whole code whose voltage lies below it. The
# voltage at a code is interpolated between two calibration codes.
proc welstep::predict_trip {threshold code_low volts_low code_high volts_high {top 255}} {
    welstep::require_numbers [list $threshold $code_low $volts_low $code_high $volts_high] \
        "trip prediction input"
    if {$code_high <= $code_low} {
        error "calibration codes must rise: $code_low then $code_high"
    }
    set slope [expr {double($volts_high - $volts_low) / ($code_high - $code_low)}]
    if {$slope <= 0.0} {
        error "sensed voltage falls from code $code_low to $code_high"
    }
    set crossing [expr {$code_low + ($threshold - $volts_low) / $slope}]
    set code [expr {int(ceil($crossing)) - 1}]
    if {$code < 0} {
        return 0
    }
    if {$code > $top} {
        return $top
    }
    return $code
}

# ----------------------------------------------------------- serial data ---
# Samples a logic waveform at the given times, against half the supply.
proc welstep::sample {times values at level} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    set index 0
    set bits {}
    foreach moment $at {
        if {$moment < [lindex $times 0] || $moment > [lindex $times end]} {
            error "sample time $moment lies outside the waveform"
        }
        while {[lindex $times $index+1] < $moment} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($moment - $t0) / ($t1 - $t0)}]
        lappend bits [expr {$value > $level ? 1 : 0}]
    }
    return $bits
}

# Times at which a waveform crosses a level in one direction.
proc welstep::crossings {times values level direction} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach moment [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend found [expr {$previous_time + ($level - $previous) * ($moment - $previous_time) / ($value - $previous)}]
        }
        set previous_time $moment
        set previous $value
    }
    return $found
}

# Rising edges of a load strobe after a given time, of which there must be
# exactly the count that the deck drives
proc welstep::load_edges {times enable after count} {
    set level [expr {[tcl::mathfunc::max {*}$enable] / 2.0}]
    set edges {}
    foreach moment [welstep::crossings $times $enable $level rise] {
        if {$moment > $after} {
            lappend edges $moment
        }
    }
    if {[llength $edges] != $count} {
        set noun [expr {$count == 1 ? "edge" : "edges"}]
        error "expected $count load $noun after [format %g $after] s, found [llength $edges]"
    }
    return $edges
}

proc welstep::bits_to_code {bits} {
    set code 0
    foreach bit $bits {
        set code [expr {2 * $code + $bit}]
    }
    return $code
}

# Reads the code shifted out on SDO. The eight bits fill the eight clock
# periods before DONE rises, MSB first, and are read at the falling edges.
proc welstep::decode_sdo {times clock sdo done level} {
    set done_rises [welstep::crossings $times $done $level rise]
    if {[llength $done_rises] == 0} {
        error "DONE never rises"
    }
    set done_time [lindex $done_rises 0]
    set falls {}
    foreach moment [welstep::crossings $times $clock $level fall] {
        if {$moment < $done_time} {
            lappend falls $moment
        }
    }
    if {[llength $falls] < 8} {
        error "only [llength $falls] clock periods before DONE rises"
    }
    return [welstep::bits_to_code [welstep::sample $times $sdo [lrange $falls end-7 end] $level]]
}

# ---------------------------------------------------------------- figures ---
# Reads 'name = number' lines that a deck wrote.
proc welstep::read_figures {path} {
    if {![file readable $path]} {
        error "no figures at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set figures [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "$path line $row is not 'name = number': $line"
        }
        dict set figures $name $value
    }
    return $figures
}

proc welstep::figure {figures name} {
    welstep::entry figure $figures $name
}

# -------------------------------------------------------------- settling ---
# Time from a step until the output stays within a tolerance of its final
# value. The final value is the mean over the last tenth of the window.
proc welstep::settling_time {times values step_time end_time tolerance} {
    if {$end_time <= $step_time} {
        error "settling window ends at $end_time, before its step at $step_time"
    }
    if {$step_time < [lindex $times 0] || $end_time > [lindex $times end]} {
        error "settling window $step_time to $end_time lies outside the waveform"
    }
    set tail_start [expr {$end_time - 0.1 * ($end_time - $step_time)}]
    set sum 0.0
    set count 0
    foreach moment $times value $values {
        if {$moment >= $tail_start && $moment <= $end_time} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no points in the last tenth of the settling window"
    }
    set final [expr {$sum / $count}]

    set last_outside $step_time
    foreach moment $times value $values {
        if {$moment < $step_time || $moment > $end_time} {
            continue
        }
        if {abs($value - $final) > $tolerance} {
            set last_outside $moment
        }
    }
    return [dict create time [expr {$last_outside - $step_time}] final $final]
}

# Mean of the second-last tenth of a settling window less the mean of the
# last tenth. A window that is long enough for its final value leaves
# almost nothing here.
proc welstep::tail_drift {times values step_time end_time} {
    if {$end_time <= $step_time} {
        error "settling window ends at $end_time, before its step at $step_time"
    }
    if {$step_time < [lindex $times 0] || $end_time > [lindex $times end]} {
        error "settling window $step_time to $end_time lies outside the waveform"
    }
    set span [expr {$end_time - $step_time}]
    set middle [expr {$end_time - 0.1 * $span}]
    set start [expr {$end_time - 0.2 * $span}]
    set sums {0.0 0.0}
    set counts {0 0}
    foreach moment $times value $values {
        if {$moment < $start || $moment > $end_time} {
            continue
        }
        set part [expr {$moment < $middle ? 0 : 1}]
        lset sums $part [expr {[lindex $sums $part] + $value}]
        lset counts $part [expr {[lindex $counts $part] + 1}]
    }
    if {[lindex $counts 0] == 0 || [lindex $counts 1] == 0} {
        error "no points in one of the last two tenths of the settling window"
    }
    expr {[lindex $sums 0] / [lindex $counts 0] - [lindex $sums 1] / [lindex $counts 1]}
}

# The time, v(iout) and v(lenable) columns of a settling bench's waveform
proc welstep::settling_wave {path} {
    set wave [welstep::read_table $path]
    list [welstep::column $wave time] [welstep::column $wave v(iout)] \
        [welstep::column $wave v(lenable)]
}

# Settling of a train of code steps, each timed from its load edge to the
# next edge, the last to the end of the waveform. The tolerance is half an
# LSB of the first step's final value, taken as full scale over 255.
# Returns the tolerance and, for each step, its settling result with its
# edge and end added.
proc welstep::step_train {times values edges} {
    if {[llength $edges] < 1} {
        error "a step train needs at least one load edge"
    }
    set ends [list {*}[lrange $edges 1 end] [lindex $times end]]
    set first [welstep::settling_time $times $values [lindex $edges 0] [lindex $ends 0] 1.0]
    set tolerance [expr {0.5 * [dict get $first final] / 255.0}]
    set steps {}
    foreach edge $edges end $ends {
        set result [welstep::settling_time $times $values $edge $end $tolerance]
        lappend steps [dict merge $result [dict create edge $edge end $end]]
    }
    dict create tolerance $tolerance steps $steps
}

# ------------------------------------------------------------------- trim ---
# Bisection over the two's complement trim codes -8 to 7, whose current
# rises with the code. It finds the largest code at or below the target,
# then takes whichever neighbour lies nearer. Currents are indexed from -8.
# Area between the output and the ideal first-order step of time constant
# tau, from the step to the end of the window, in volt-seconds
proc welstep::glitch_impulse {times values step_time end_time tau initial final} {
    if {$end_time <= $step_time} {
        error "glitch window ends at $end_time, before its step at $step_time"
    }
    if {$step_time < [lindex $times 0] || $end_time > [lindex $times end]} {
        error "glitch window $step_time to $end_time lies outside the waveform"
    }
    if {![string is double -strict $tau] || $tau <= 0} {
        error "time constant '$tau' is not a positive number"
    }
    welstep::require_numbers [list $initial $final] "glitch levels"

    set area 0.0
    set previous {}
    foreach moment $times value $values {
        if {$moment < $step_time || $moment > $end_time} {
            continue
        }
        set ideal [expr {$final + ($initial - $final) * exp(-($moment - $step_time) / $tau)}]
        set error [expr {$value - $ideal}]
        if {$previous ne {}} {
            lassign $previous last_moment last_error
            set area [expr {$area + 0.5 * ($error + $last_error) * ($moment - $last_moment)}]
        }
        set previous [list $moment $error]
    }
    if {$previous eq {}} {
        error "no points in the glitch window"
    }
    return $area
}

proc welstep::bisect_trim {currents target} {
    if {[llength $currents] != 16} {
        error "trim needs 16 currents, got [llength $currents]"
    }
    welstep::require_numbers $currents "trim current"
    set offset 0
    set probes {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$offset | (1 << $bit)}]
        lappend probes [expr {$trial - 8}]
        if {[lindex $currents $trial] <= $target} {
            set offset $trial
        }
    }
    if {[lindex $currents $offset] > $target} {
        set best $offset
    } elseif {$offset < 15 && abs([lindex $currents $offset+1] - $target) < abs([lindex $currents $offset] - $target)} {
        set best [expr {$offset + 1}]
    } else {
        set best $offset
    }
    return [dict create code [expr {$best - 8}] current [lindex $currents $best] probes $probes]
}

# ------------------------------------------------------------- comparator ---
# Value of a waveform at one moment, by linear interpolation.
proc welstep::value_at {times values moment} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "waveform has [llength $times] times and [llength $values] values"
    }
    if {$moment < [lindex $times 0] || $moment > [lindex $times end]} {
        error "time $moment lies outside the waveform"
    }
    set index 0
    while {$index < $count - 2 && [lindex $times $index+1] < $moment} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($moment - $t0) / ($t1 - $t0)}
}

proc welstep::on_side {value level side} {
    expr {$side eq "high" ? $value > $level : $value < $level}
}

# Time from a step until a logic output stays on its correct side (high or
# low against the level) up to the end of the window. The output must be on
# the other side when the step comes. An output still on the wrong side at
# the end of the window gets the whole window, so it can never pass.
proc welstep::decision_time {times values step_time end_time level side} {
    if {$side ni {high low}} {
        error "side must be high or low, not '$side'"
    }
    if {$end_time <= $step_time} {
        error "decision window ends at $end_time, before its step at $step_time"
    }
    if {$step_time < [lindex $times 0] || $end_time > [lindex $times end]} {
        error "decision window $step_time to $end_time lies outside the waveform"
    }
    welstep::require_numbers [list $level] level

    set previous_time $step_time
    set previous [welstep::value_at $times $values $step_time]
    if {[welstep::on_side $previous $level $side]} {
        error "output is already $side when the step comes at $step_time"
    }
    set transitions 0
    set last_wrong $step_time
    foreach moment $times value $values {
        if {$moment <= $step_time} {
            continue
        }
        if {$moment >= $end_time} {
            set value [welstep::value_at $times $values $end_time]
            set moment $end_time
        }
        set was_correct [welstep::on_side $previous $level $side]
        set is_correct [welstep::on_side $value $level $side]
        if {$was_correct != $is_correct} {
            incr transitions
            if {$is_correct} {
                set last_wrong [expr {$previous_time + ($level - $previous) * ($moment - $previous_time) / ($value - $previous)}]
            }
        }
        if {$moment >= $end_time} {
            break
        }
        set previous_time $moment
        set previous $value
    }

    set settled [welstep::on_side $value $level $side]
    set time [expr {$settled ? $last_wrong - $step_time : $end_time - $step_time}]
    return [dict create time $time transitions $transitions settled $settled]
}

# Input at the last output crossing in one direction within a window, the
# static trip point of a slow ramp.
proc welstep::trip_point {times input output level direction from to} {
    if {$to <= $from} {
        error "trip window ends at $to, before it starts at $from"
    }
    set found {}
    foreach moment [welstep::crossings $times $output $level $direction] {
        if {$moment >= $from && $moment <= $to} {
            set found $moment
        }
    }
    if {$found eq ""} {
        error "output does not $direction through $level between $from and $to"
    }
    welstep::value_at $times $input $found
}

# ----------------------------------------------------------- ngspice logs ---
proc welstep::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The first line of an ngspice log that makes its figures worthless, or ""
proc welstep::log_problem {log} {
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\b}
        {error:}
        {Timestep too small}
        {simulation\(s\) aborted}
        {doAnalyses}
        {^\s*\.?meas\S*\s+\S+\s+\S+.*failed}
        {Undefined parameter}
        {Unable to open}
    }
    foreach line [split $log \n] {
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line] && ![regexp {^\s*Warning} $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# The number that a log printed as 'NAME = NUMBER', which must appear once.
# NAME is read as a regular expression.
proc welstep::printed {log name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log]
    if {[llength $found] == 0} {
        error "the log prints no $name"
    }
    if {[llength $found] > 2} {
        error "the log prints $name [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# ----------------------------------------------------------------- supply ---
# Supply figures of the whole circuit, with its logic co-simulated, and of
# the logic alone on transistors. Every current is drawn from its supply,
# so a negative one is a sign slip.
proc welstep::supply_figures {whole_log logic_log} {
    set figures [dict create]
    foreach {log name} [list $whole_log vdda_ua $whole_log vddl_ua $logic_log logic_ua] {
        set value [welstep::printed $log $name]
        if {$value < 0} {
            error "$name is $value, a current that flows into its supply"
        }
        dict set figures $name $value
    }
    set drawn [tcl::mathop::+ {*}[dict values $figures]]
    dict set figures extra_ua [expr {$drawn - 255}]
    return $figures
}
