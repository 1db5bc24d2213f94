# ============================================================================
# measure.test   Cases for the measurement procedures
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

proc ramp {count {offset 0.0}} {
    set values {}
    for {set code 0} {$code < $count} {incr code} {
        lappend values [expr {$offset + $code * 1e-6}]
    }
    return $values
}

proc add_error {values code amount} {
    lset values $code [expr {[lindex $values $code] + $amount}]
    return $values
}

proc near {a b {tolerance 1e-3}} {
    expr {abs($a - $b) <= $tolerance}
}

# ------------------------------------------------------------------ table ---
test table-1 {columns come back by name} -body {
    set table [welstep::read_table [file join $cases table_ok.txt]]
    list [welstep::column $table v-sweep] [welstep::column $table i(vout)]
} -result {{0.00000000e+00 1.00000000e+00 2.00000000e+00} {1.00000000e-08 1.01000000e-06 2.01000000e-06}}

test table-2 {a missing file fails} -body {
    welstep::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table at *}

test table-3 {a value that is no number fails} -body {
    welstep::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test table-4 {a short row fails} -body {
    welstep::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*has 1 values for 2 columns}

test table-5 {a table with no header fails} -body {
    welstep::read_table [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test table-6 {an absent column fails} -body {
    welstep::column [welstep::read_table [file join $cases table_ok.txt]] i(vdd)
} -returnCodes error -match glob -result {no column i(vdd)*}

test figures-1 {figures come back by name} -body {
    set figures [welstep::read_figures [file join $cases figures_ok.txt]]
    list [welstep::figure $figures code_low] [welstep::figure $figures volts_low]
} -result {48 0.3872}

test figures-2 {a garbled figure fails} -body {
    welstep::read_figures [file join $cases figures_garbled.txt]
} -returnCodes error -match glob -result {*is not 'name = number'*}

test figures-3 {an absent figure fails} -body {
    welstep::figure [welstep::read_figures [file join $cases figures_ok.txt]] threshold
} -returnCodes error -match glob -result {no figure threshold*}

# -------------------------------------------------------------- linearity ---
test linearity-1 {an ideal ramp has no error} -body {
    set result [welstep::linearity [ramp 256 2e-8]]
    list [near [dict get $result dnl] 0 1e-9] [near [dict get $result inl] 0 1e-9] \
        [near [dict get $result lsb] 1e-6 1e-15]
} -result {1 1 1}

test linearity-2 {a half-LSB step at the major carry} -body {
    set currents [ramp 256]
    for {set code 32} {$code < 256} {incr code} {
        set currents [add_error $currents $code 0.5e-6]
    }
    set result [welstep::linearity $currents]
    # LSB = 255.5 uA / 255, DNL at 32 = 1.5 / (255.5 / 255) - 1
    list [near [dict get $result dnl_signed] [expr {1.5 * 255 / 255.5 - 1}] 1e-9] \
        [dict get $result dnl_code]
} -result {1 32}

test linearity-3 {the larger error wins when it comes second and negative} -body {
    set currents [add_error [add_error [ramp 256] 10 0.3e-6] 200 -0.4e-6]
    set result [welstep::linearity $currents]
    list [format %.3f [dict get $result inl_signed]] [dict get $result inl_code] \
        [format %.3f [dict get $result dnl_signed]] [dict get $result dnl_code]
} -result {-0.400 200 -0.400 200}

test linearity-4 {the larger error wins when it comes first} -body {
    set currents [add_error [add_error [ramp 256] 10 -0.4e-6] 200 0.3e-6]
    set result [welstep::linearity $currents]
    list [format %.3f [dict get $result inl_signed]] [dict get $result inl_code] \
        [format %.3f [dict get $result dnl_signed]] [dict get $result dnl_code]
} -result {-0.400 10 -0.400 10}

test linearity-5 {a bow gives INL after the endpoint fit} -body {
    set currents {}
    for {set code 0} {$code < 256} {incr code} {
        lappend currents [expr {$code * 1e-6 + 2e-6 * $code * (255 - $code) / (127.5 * 127.5)}]
    }
    set result [welstep::linearity $currents]
    # Peak of the bow is 2 LSB at the middle of the range
    near [dict get $result inl] 2.0 2e-4
} -result 1

test linearity-6 {a current that is no number fails} -body {
    welstep::linearity [lreplace [ramp 256] 7 7 abc]
} -returnCodes error -match glob -result {*is not a number}

test linearity-7 {a flat output fails} -body {
    welstep::linearity [lrepeat 256 1e-6]
} -returnCodes error -match glob -result {*does not move*}

test linearity-8 {too few codes fail} -body {
    welstep::linearity {1e-6 2e-6}
} -returnCodes error -match glob -result {*at least three codes*}

test errors-1 {a half-LSB step at the major carry, code by code} -body {
    set currents [ramp 256]
    for {set code 32} {$code < 256} {incr code} {
        set currents [add_error $currents $code 0.5e-6]
    }
    set errors [welstep::code_errors $currents]
    set dnl [dict get $errors dnl]
    set inl [dict get $errors inl]
    list [llength $dnl] [llength $inl] [format %.3f [lindex $dnl 31]] \
        [format %.3f [lindex $inl 32]] [format %.3f [lindex $dnl 0]]
} -result {255 256 0.497 0.436 -0.002}

test errors-2 {a low code gives negative DNL, then positive} -body {
    set errors [welstep::code_errors [add_error [ramp 256] 100 -0.25e-6]]
    list [format %.3f [lindex [dict get $errors dnl] 99]] \
        [format %.3f [lindex [dict get $errors dnl] 100]] \
        [format %.3f [lindex [dict get $errors inl] 100]]
} -result {-0.250 0.250 -0.250}

test errors-3 {a garbled current or too few codes fail} -body {
    list [catch {welstep::code_errors [lreplace [ramp 256] 3 3 1e-6x]}] \
        [catch {welstep::code_errors {0 1e-6}}]
} -result {1 1}

# ---------------------------------------------------------- superposition ---
proc ideal_groups {} {
    lmap units {1 2 4 8 16 32 32 32 32 32 32 32} {expr {1e-8 + $units * 1e-6}}
}

test superpose-1 {ideal groups give an ideal ramp} -body {
    set currents [welstep::superpose 1e-8 [ideal_groups]]
    list [llength $currents] [format %.4f [expr {[lindex $currents 37] * 1e6}]] \
        [format %.4f [expr {[lindex $currents 255] * 1e6}]]
} -result {256 37.0100 255.0100}

test superpose-2 {a heavy segment shows at its own carry} -body {
    set groups [ideal_groups]
    # T4 carries half a unit too much, so code 128 steps 1.5 units
    lset groups 8 [expr {[lindex $groups 8] + 0.5e-6}]
    set result [welstep::linearity [welstep::superpose 1e-8 $groups]]
    list [dict get $result dnl_code] [format %.4f [dict get $result dnl_signed]]
} -result {128 0.4971}

test superpose-3 {a light B4 shows at code 16 and at every odd carry} -body {
    set groups [ideal_groups]
    lset groups 4 [expr {[lindex $groups 4] - 0.3e-6}]
    set currents [welstep::superpose 1e-8 $groups]
    format %.2f [expr {([lindex $currents 16] - [lindex $currents 15]) * 1e6}]
} -result 0.70

test superpose-4 {eleven groups or a garbled current fail} -body {
    list [catch {welstep::superpose 1e-8 [lrange [ideal_groups] 1 end]}] \
        [catch {welstep::superpose 1e-8 [lreplace [ideal_groups] 2 2 x]}]
} -result {1 1}

# ------------------------------------------------------------------- trip ---
# Sensed voltage of code/128 V, so code 64 sits exactly at 0.5 V
test trip-1 {a threshold just above a code keeps that code} -body {
    welstep::predict_trip 0.50001 48 [expr {48 / 128.0}] 208 [expr {208 / 128.0}]
} -result 64

test trip-2 {a threshold exactly on a code drops it} -body {
    welstep::predict_trip 0.5 48 [expr {48 / 128.0}] 208 [expr {208 / 128.0}]
} -result 63

test trip-3 {a threshold just below a code drops it} -body {
    welstep::predict_trip 0.49999 48 [expr {48 / 128.0}] 208 [expr {208 / 128.0}]
} -result 63

test trip-4 {a steeper slope moves the prediction down} -body {
    # 7.28 mV per code and 0.364 V at code 50: 0.5 V falls at code 68.68
    welstep::predict_trip 0.5 48 [expr {0.364 - 2 * 0.00728}] 208 [expr {0.364 + 158 * 0.00728}]
} -result 68

test trip-5 {swapped calibration codes fail} -body {
    welstep::predict_trip 0.5 208 1.6 48 0.4
} -returnCodes error -match glob -result {calibration codes must rise*}

test trip-6 {a falling sensed voltage fails} -body {
    welstep::predict_trip 0.5 48 1.6 208 0.4
} -returnCodes error -match glob -result {*falls*}

test trip-7 {a garbled voltage fails} -body {
    welstep::predict_trip 0.5 48 0.4x 208 1.6
} -returnCodes error -match glob -result {*is not a number}

test trip-8 {thresholds outside the range clamp to the ends} -body {
    list [welstep::predict_trip -0.1 48 0.375 208 1.625] [welstep::predict_trip 3.0 48 0.375 208 1.625]
} -result {0 255}

# ---------------------------------------------------------------- samples ---
test sample-1 {levels are read between points} -body {
    welstep::sample {0 1 2 3} {0 1.2 1.2 0} {0.25 0.75 2.9} 0.6
} -result {0 1 0}

test sample-2 {a time outside the waveform fails} -body {
    welstep::sample {0 1 2} {0 1 0} {2.5} 0.5
} -returnCodes error -match glob -result {*outside the waveform}

test edges-1 {load edges after a time, at their interpolated crossings} -body {
    set times  {0 1 2 3 4 5 6 7 8}
    set strobe {0 1.2 0 0 1.2 0 1.2 1.2 0}
    lmap moment [welstep::load_edges $times $strobe 2.0 2] {format %.2f $moment}
} -result {3.50 5.50}

test edges-2 {an edge before the time is not counted} -body {
    set times  {0 1 2 3 4}
    set strobe {0 1.2 0 1.2 0}
    llength [welstep::load_edges $times $strobe 0.2 2]
} -result 2

test edges-3 {a count other than the deck's fails} -body {
    set times  {0 1 2 3 4}
    set strobe {0 1.2 0 1.2 0}
    welstep::load_edges $times $strobe 0.0 3
} -returnCodes error -result {expected 3 load edges after 0 s, found 2}

test sample-3 {rising and falling crossings are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [welstep::crossings $times $values 0.5 rise] [welstep::crossings $times $values 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test sample-4 {bits are read MSB first} -body {
    list [welstep::bits_to_code {1 0 0 0 0 0 0 0}] [welstep::bits_to_code {0 0 0 0 0 0 0 1}] \
        [welstep::bits_to_code {0 1 1 1 1 1 0 0}]
} -result {128 1 124}

# ----------------------------------------------------------- serial output ---
source [file join $cases serial_wave.tcl]

proc decode_wave {code done_rises} {
    set table [dict create]
    foreach line [lrange [split [serial_wave $code $done_rises] \n] 2 end] {
        foreach name {time clock sdo done} value [regexp -all -inline {\S+} $line] {
            dict lappend table $name $value
        }
    }
    welstep::decode_sdo [dict get $table time] [dict get $table clock] \
        [dict get $table sdo] [dict get $table done] 0.6
}

test serial-1 {a code comes back MSB first} -body {
    list [decode_wave 0xB4 1] [decode_wave 0x01 1] [decode_wave 0x80 1]
} -result {180 1 128}

test serial-2 {a missing DONE fails} -body {
    decode_wave 0xB4 0
} -returnCodes error -result {DONE never rises}

# ------------------------------------------------------------- trip post ---
set post [file join $here .. benches trip_post.tcl]

test post-1 {the trip post reads a run folder} -body {
    set ::env(SIGNOFF_DIR) [file join $cases trip_run]
    exec tclsh $post
} -result "trip_code = 165\npredicted_code = 165\nerror_codes = 0"

test post-2 {garbled figures stop the trip post} -body {
    set ::env(SIGNOFF_DIR) [file join $cases trip_garbled]
    exec tclsh $post
} -returnCodes error -match glob -result {*is not 'name = number'*}

test post-3 {a run folder without its waveform stops the trip post} -body {
    set ::env(SIGNOFF_DIR) [file join $cases trip_no_wave]
    exec tclsh $post
} -returnCodes error -match glob -result {*no table at*}

# --------------------------------------------------------------- settling ---
proc exponential {tau sign} {
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set moment [expr {$index * 1e-9}]
        lappend times $moment
        lappend values [expr {$moment < 1e-6 ? 0.0 : 1.0 + $sign * exp(-($moment - 1e-6) / $tau)}]
    }
    list $times $values
}

test settling-1 {an exponential settles after ln(1/tolerance) time constants} -body {
    lassign [exponential 100e-9 -1] times values
    set result [welstep::settling_time $times $values 1e-6 4e-6 1e-3]
    # 100 ns times ln(1000) is 690.8 ns, on a 1 ns grid
    expr {abs([dict get $result time] - 690.8e-9) < 1.5e-9}
} -result 1

test settling-2 {an overshoot from above settles alike} -body {
    lassign [exponential 50e-9 1] times values
    set result [welstep::settling_time $times $values 1e-6 4e-6 1e-3]
    expr {abs([dict get $result time] - 345.4e-9) < 1.5e-9}
} -result 1

test settling-3 {the final value is the tail mean} -body {
    lassign [exponential 100e-9 -1] times values
    format %.4f [dict get [welstep::settling_time $times $values 1e-6 4e-6 1e-3] final]
} -result 1.0000

test settling-4 {a window outside the waveform fails} -body {
    lassign [exponential 100e-9 -1] times values
    welstep::settling_time $times $values 1e-6 5e-6 1e-3
} -returnCodes error -match glob -result {*outside the waveform}

test settling-5 {a window that ends before its step fails} -body {
    lassign [exponential 100e-9 -1] times values
    welstep::settling_time $times $values 2e-6 1e-6 1e-3
} -returnCodes error -match glob -result {*before its step*}

# Two exponential steps of 100 ns, to 1.0 V at 1 us and to 0.5 V at 3 us
proc two_steps {} {
    set times {}
    set values {}
    for {set index 0} {$index <= 5000} {incr index} {
        set moment [expr {$index * 1e-9}]
        lappend times $moment
        if {$moment < 1e-6} {
            lappend values 0.0
        } elseif {$moment < 3e-6} {
            lappend values [expr {1.0 - exp(-($moment - 1e-6) / 100e-9)}]
        } else {
            lappend values [expr {0.5 + 0.5 * exp(-($moment - 3e-6) / 100e-9)}]
        }
    }
    list $times $values
}

test train-1 {each step of a train is timed to half an LSB of the first} -body {
    lassign [two_steps] times values
    set train [welstep::step_train $times $values {1e-6 3e-6}]
    lassign [dict get $train steps] up down
    # Half an LSB of 1.0 V is 1.96 mV: 100 ns times ln(1 / 1.96e-3) and
    # ln(0.5 / 1.96e-3) are 623.3 and 554.0 ns
    list [format %.3f [expr {[dict get $train tolerance] * 1e3}]] \
        [expr {abs([dict get $up time] - 623.3e-9) < 1.5e-9}] \
        [expr {abs([dict get $down time] - 554.0e-9) < 1.5e-9}] \
        [dict get $up end] [dict get $down edge] [format %.2e [dict get $down end]]
} -result {1.961 1 1 3e-6 3e-6 5.00e-06}

test train-2 {a train without an edge fails} -body {
    lassign [two_steps] times values
    welstep::step_train $times $values {}
} -returnCodes error -result {a step train needs at least one load edge}

test wave-1 {the settling columns are read in order} -body {
    lassign [welstep::settling_wave [file join $cases settling_wave.txt]] times output enable
    list $times $output $enable
} -result {{0 1e-09 2e-09} {0.1 0.2 0.3} {0 1.2 0}}

test wave-2 {a waveform without v(lenable) fails} -body {
    welstep::settling_wave [file join $cases groups_ok.txt]
} -returnCodes error -match glob -result {*time*}

# ----------------------------------------------------------------- glitch ---
# An ideal 5 mV step of 100 ns time constant with a pulse of the given height
# from 1.010 to 1.015 us, so 5 ns long
proc glitch_wave {height} {
    set times {}
    set values {}
    for {set index 0} {$index <= 3000} {incr index} {
        set moment [expr {$index * 1e-9}]
        set value [expr {$moment < 1e-6 ? 0.0 : 5e-3 * (1 - exp(-($moment - 1e-6) / 100e-9))}]
        if {$moment >= 1.0095e-6 && $moment < 1.0145e-6} {
            set value [expr {$value + $height}]
        }
        lappend times $moment
        lappend values $value
    }
    list $times $values
}

test glitch-1 {a 10 mV pulse of 5 ns gives 50 pV s} -body {
    lassign [glitch_wave 10e-3] times values
    set area [welstep::glitch_impulse $times $values 1e-6 3e-6 100e-9 0.0 5e-3]
    expr {abs($area - 50e-12) < 2e-12}
} -result 1

test glitch-2 {a dip gives a negative area} -body {
    lassign [glitch_wave -20e-3] times values
    set area [welstep::glitch_impulse $times $values 1e-6 3e-6 100e-9 0.0 5e-3]
    expr {abs($area + 100e-12) < 2e-12}
} -result 1

test glitch-3 {a clean step has no area} -body {
    lassign [glitch_wave 0.0] times values
    set area [welstep::glitch_impulse $times $values 1e-6 3e-6 100e-9 0.0 5e-3]
    expr {abs($area) < 1e-13}
} -result 1

test glitch-4 {levels given the wrong way round leave the whole step} -body {
    lassign [glitch_wave 0.0] times values
    set area [welstep::glitch_impulse $times $values 1e-6 3e-6 100e-9 5e-3 0.0]
    # 5 mV for 2 us, less twice the 500 pV s of the step itself
    expr {abs($area - 9e-9) < 2e-12}
} -result 1

test glitch-5 {a window outside the waveform fails} -body {
    lassign [glitch_wave 0.0] times values
    welstep::glitch_impulse $times $values 1e-6 4e-6 100e-9 0.0 5e-3
} -returnCodes error -match glob -result {*outside the waveform}

test glitch-6 {a time constant that is no number fails} -body {
    lassign [glitch_wave 0.0] times values
    welstep::glitch_impulse $times $values 1e-6 3e-6 abc 0.0 5e-3
} -returnCodes error -match glob -result {*not a positive number}

# ------------------------------------------------------------------- trim ---
# 0.5% of full scale a step, with an untrimmed error given in percent
proc trim_currents {error_pct} {
    set currents {}
    for {set code -8} {$code <= 7} {incr code} {
        lappend currents [expr {255e-6 * (1 + $error_pct / 100.0 + 0.005 * $code)}]
    }
    return $currents
}

test trim-1 {a low array is trimmed up} -body {
    set search [welstep::bisect_trim [trim_currents -1.6] 255e-6]
    list [dict get $search code] [format %.3f [expr {([dict get $search current] / 255e-6 - 1) * 100}]]
} -result {3 -0.100}

test trim-2 {a high array is trimmed down} -body {
    set search [welstep::bisect_trim [trim_currents 1.6] 255e-6]
    list [dict get $search code] [format %.3f [expr {([dict get $search current] / 255e-6 - 1) * 100}]]
} -result {-3 0.100}

test trim-3 {the nearer neighbour is taken from above and from below} -body {
    list [dict get [welstep::bisect_trim [trim_currents 0.4] 255e-6] code] \
        [dict get [welstep::bisect_trim [trim_currents 0.1] 255e-6] code]
} -result {-1 0}

test trim-4 {the search probes four codes, MSB first} -body {
    dict get [welstep::bisect_trim [trim_currents 0.0] 255e-6] probes
} -result {0 4 2 1}

test trim-5 {an error beyond the range stops at the end code} -body {
    list [dict get [welstep::bisect_trim [trim_currents -9.0] 255e-6] code] \
        [dict get [welstep::bisect_trim [trim_currents 9.0] 255e-6] code]
} -result {7 -8}

test trim-6 {a short or garbled sweep fails} -body {
    list [catch {welstep::bisect_trim [lrange [trim_currents 0] 1 end] 255e-6}] \
        [catch {welstep::bisect_trim [lreplace [trim_currents 0] 3 3 x] 255e-6}]
} -result {1 1}

# ---------------------------------------------------------- group sweep ---
test groups-1 {the groups of the dnl sweep add up to every code} -body {
    set codes [welstep::group_codes [file join $cases groups_ok.txt]]
    list [llength $codes] [near [lindex $codes 31] 31.00001e-6 1e-12] \
         [near [lindex $codes 32] 32.00001e-6 1e-12] [near [lindex $codes 255] 255.00001e-6 1e-12]
} -result {256 1 1 1}

test groups-2 {a sweep without its last group fails} -body {
    welstep::group_codes [file join $cases groups_short.txt]
} -returnCodes error -result {the sweep holds 12 points, not 13}

# ----------------------------------------------------------- ngspice logs ---
set log [welstep::read_text [file join $cases ngspice_run.log]]

test printed-1 {a printed figure is read} -body {
    list [welstep::printed $log vdda_ua] [welstep::printed $log vddl_ua]
} -result {2.836210e+02 2.151300e-01}

test printed-2 {the analysis time is read} -body {
    welstep::printed $log {Total analysis time \(seconds\)}
} -result 61.25

test printed-3 {a figure that the log lacks fails} -body {
    welstep::printed $log logic_ua
} -returnCodes error -result {the log prints no logic_ua}

test printed-4 {a garbled figure fails} -body {
    welstep::printed [string map {2.836210e+02 2.83.6} $log] vdda_ua
} -returnCodes error -result {vdda_ua is '2.83.6', not a number}

test printed-5 {a figure printed twice fails} -body {
    welstep::printed "$log\nvdda_ua = 1.0\n" vdda_ua
} -returnCodes error -result {the log prints vdda_ua 2 times}

test problem-1 {a clean log has no problem} -body {
    welstep::log_problem $log
} -result {}

test problem-2 {an error, a stop and a failed measure are each found} -body {
    list [welstep::log_problem "$log\nError: no such vector v(sense)\n"] \
         [welstep::log_problem "$log\ndoAnalyses: TRAN:  Timestep too small; time = 5.1e-06\n"] \
         [welstep::log_problem "$log\nmeas tran vddl_avg avg i(vddl) from=5u to=9u failed!\n"]
} -result {{Error: no such vector v(sense)} {doAnalyses: TRAN:  Timestep too small; time = 5.1e-06} {meas tran vddl_avg avg i(vddl) from=5u to=9u failed!}}

# ----------------------------------------------------------------- supply ---
set logic_log [welstep::read_text [file join $cases ngspice_logic.log]]

test supply-1 {the supply figure adds both supplies and the logic, less the array} -body {
    set figures [welstep::supply_figures $log $logic_log]
    lmap name {vdda_ua vddl_ua logic_ua extra_ua} {format %.4f [dict get $figures $name]}
} -result {283.6210 0.2151 0.6356 29.4718}

test supply-2 {the logic's log must hold the logic's figure} -body {
    welstep::supply_figures $log $log
} -returnCodes error -result {the log prints no logic_ua}

test supply-3 {a current into its supply is a sign slip and fails} -body {
    welstep::supply_figures [string map {"vddl_ua = 2.151300e-01" "vddl_ua = -2.151300e-01"} $log] $logic_log
} -returnCodes error -result {vddl_ua is -2.151300e-01, a current that flows into its supply}

test supply-4 {a garbled figure fails} -body {
    welstep::supply_figures $log [string map {6.356322e-01 6.35.6} $logic_log]
} -returnCodes error -result {logic_ua is '6.35.6', not a number}

# ------------------------------------------------------------- tail drift ---
test drift-1 {a settled window leaves no drift} -body {
    lassign [exponential 100e-9 -1] times values
    expr {abs([welstep::tail_drift $times $values 1e-6 4e-6]) < 1e-9}
} -result 1

test drift-2 {a slow exponential leaves its known drift, with its sign} -body {
    # Means over 2.4 to 2.7 us and 2.7 to 3.0 us after the step, 1 us tau
    lassign [exponential 1e-6 -1] times values
    set drift [welstep::tail_drift $times $values 1e-6 4e-6]
    set expected [expr {-(exp(-2.4) - exp(-2.7)) * (1 - exp(-0.3)) / 0.3}]
    list [expr {abs($drift - $expected) < 0.002 * abs($expected)}] [expr {$drift < 0}]
} -result {1 1}

test drift-3 {a window outside the waveform fails} -body {
    lassign [exponential 100e-9 -1] times values
    welstep::tail_drift $times $values 1e-6 5e-6
} -returnCodes error -match glob -result {*outside the waveform}

# -------------------------------------------------------- low range posts ---
# Waveforms on a 10 ns grid written as the decks' wrdata tables. The output
# is a chain of first-order steps, each from the level reached at its load
# edge, so every settling time is tau times ln(step / tolerance).
proc step_wave {path edges levels taus stop {pulse {}}} {
    set channel [open $path w]
    puts $channel "time v(iout) v(lenable)"
    set count [expr {int(round($stop / 10e-9))}]
    set level [lindex $levels 0]
    set from $level
    set start 0.0
    set index -1
    for {set point 0} {$point <= $count} {incr point} {
        set moment [expr {$point * 10e-9}]
        while {$index + 1 < [llength $edges] && $moment >= [lindex $edges $index+1]} {
            incr index
            set from [expr {$level}]
            set start [lindex $edges $index]
        }
        if {$index < 0} {
            set level [lindex $levels 0]
        } else {
            set target [lindex $levels $index+1]
            set tau [lindex $taus $index]
            set level [expr {$target + ($from - $target) * exp(-($moment - $start) / $tau)}]
        }
        set output $level
        if {[llength $pulse] == 3} {
            lassign $pulse pulse_start pulse_end height
            if {$moment >= $pulse_start && $moment < $pulse_end} {
                set output [expr {$output + $height}]
            }
        }
        set enable 0.0
        foreach edge [list 0.0 {*}$edges] {
            if {$moment >= $edge && $moment < $edge + 0.5e-6} {
                set enable 1.2
            }
        }
        puts $channel [format "%.9e %.9e %.9e" $moment $output $enable]
    }
    close $channel
}

proc run_post {name folder} {
    set ::env(SIGNOFF_DIR) $folder
    exec tclsh [file join $::here .. benches ${name}_post.tcl]
}

proc post_figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "the post prints no $name"
    }
    return $value
}

# 0 to 255 to 127 to 128 to 0 to 1 in the low range, 1 code = 0.6275 mV
set full_v 0.16
set code_v [expr {$full_v / 255.0}]
set low_edges {1.25e-6 2.5e-6 3.75e-6 5e-6 6.25e-6}
set low_levels [list 0.0 $full_v [expr {127 * $code_v}] [expr {128 * $code_v}] 0.0 $code_v]

test low-settling-1 {the low-range post times each step and the glitch} -body {
    set folder [makeDirectory low_settling_run]
    step_wave [file join $folder low_settling.txt] $low_edges $low_levels \
        {100e-9 100e-9 100e-9 100e-9 100e-9} 7.45e-6 {3.76e-6 3.795e-6 10e-3}
    set output [run_post low_settling $folder]
    # ln(510) and ln(2) time constants. The pulse of 10 mV holds four points
    # of the grid, 40 ns of area, so 400 pV s. The load edge crosses half
    # its swing 5 ns ahead of the step on this grid, which takes one code
    # for 5 ns (3.1 pV s) off.
    list [expr {abs([post_figure $output full_ns] - 623.4) <= 10}] \
         [expr {abs([post_figure $output major_ns] - 69.3) <= 10}] \
         [expr {abs([post_figure $output one_ns] - 69.3) <= 10}] \
         [expr {abs([post_figure $output glitch_major_pvs] - 396.9) <= 1}] \
         [post_figure $output fullscale_v] \
         [expr {abs([post_figure $output one_code_mv] - 0.6275) <= 0.002}]
} -result {1 1 1 1 0.16000 1}

test low-settling-2 {a slower major step shows in major_ns alone} -body {
    set folder [makeDirectory low_settling_slow]
    step_wave [file join $folder low_settling.txt] $low_edges $low_levels \
        {100e-9 100e-9 200e-9 100e-9 100e-9} 7.45e-6
    set output [run_post low_settling $folder]
    list [expr {abs([post_figure $output major_ns] - 138.6) <= 10}] \
         [expr {abs([post_figure $output full_ns] - 623.4) <= 10}]
} -result {1 1}

test low-settling-3 {a missing load edge stops the post} -body {
    set folder [makeDirectory low_settling_short]
    step_wave [file join $folder low_settling.txt] [lrange $low_edges 0 3] \
        [lrange $low_levels 0 4] {100e-9 100e-9 100e-9 100e-9} 6e-6
    run_post low_settling $folder
} -returnCodes error -match glob -result {*expected 5 load edges after 1e-06 s, found 4*}

test low-settling-4 {a missing or garbled waveform stops the post} -body {
    set folder [makeDirectory low_settling_garbled]
    set channel [open [file join $folder low_settling.txt] w]
    puts $channel "time v(iout) v(lenable)\n0 0 1.2\n1e-9 0.1x 1.2"
    close $channel
    list [catch {run_post low_settling [makeDirectory low_settling_empty]} message] \
         [string match {*no table at*} $message] \
         [catch {run_post low_settling $folder} message] \
         [string match {*is not a number*} $message]
} -result {1 1 1 1}

# Code 255 flipped at 1 us from the 1 uA range into the low range, or back.
# Half an LSB is 0.3137 mV in the low range and 2.5 mV in the other.
proc change_time {step tolerance tau} {
    expr {$tau * log($step / $tolerance) * 1e9}
}

proc change_run {name levels tau stop {new_range ""}} {
    set folder [makeDirectory $name]
    step_wave [file join $folder range_change.txt] {1e-6} $levels [list $tau] $stop
    if {$new_range eq ""} {
        unset -nocomplain ::env(SIGNOFF_NEW_RANGE)
    } else {
        set ::env(SIGNOFF_NEW_RANGE) $new_range
    }
    set status [catch {run_post range_change $folder} output]
    unset -nocomplain ::env(SIGNOFF_NEW_RANGE)
    if {$status} {
        error $output
    }
    return $output
}

test range-change-1 {the flip into the low range is timed against its own band} -body {
    set output [change_run range_change_low {1.275 0.16} 600e-9 51e-6 1]
    list [expr {abs([post_figure $output to_low_ns] - [change_time 1.115 [expr {0.5 * 0.16 / 255}] 600e-9]) <= 10}] \
         [expr {abs([post_figure $output change_ns] - [post_figure $output to_low_ns]) < 0.05}] \
         [post_figure $output tolerance_mv] [post_figure $output fullscale_v]
} -result {1 1 0.3137 0.16000}

test range-change-2 {the flip into the 1 uA range is timed against its own band} -body {
    set output [change_run range_change_high {0.16 1.275} 300e-9 13e-6 0]
    list [expr {abs([post_figure $output to_high_ns] - [change_time 1.115 [expr {0.5 * 1.275 / 255}] 300e-9]) <= 10}] \
         [post_figure $output tolerance_mv] [regexp {to_low_ns} $output]
} -result {1 2.5000 0}

test range-change-3 {a flip still moving at the end of its window stops the post} -body {
    change_run range_change_moving {1.275 0.16} 6e-6 51e-6 1
} -returnCodes error -match glob -result {*still moves*into the low range*}

test range-change-4 {a run whose waveform goes the other way than its new range stops the post} -body {
    change_run range_change_swapped {0.16 1.275} 300e-9 13e-6 1
} -returnCodes error -match glob -result {*takes new_range 1, but the output moves into the high range*}

test range-change-5 {a missing flip or a missing waveform stops the post} -body {
    set folder [makeDirectory range_change_none]
    step_wave [file join $folder range_change.txt] {} {1.275} {} 13e-6
    list [catch {run_post range_change $folder} message] \
         [string match {*expected 1 load edge after 7.5e-07 s, found 0*} $message] \
         [catch {run_post range_change [makeDirectory range_change_empty]} message] \
         [string match {*no table at*} $message]
} -result {1 1 1 1}

cleanupTests
