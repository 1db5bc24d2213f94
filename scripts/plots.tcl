# ============================================================================
# plots.tcl   Writes the datasheet PNGs from signoff sim runs
# ============================================================================
# Usage: tclsh scripts/plots.tcl PLOT DATA PNG RUN...
# PLOT is transfer, compliance, settling or trip, and each RUN is a run
# folder that signoff sim left. The plotted data are written under DATA.

source [file join [file dirname [info script]] measure.tcl]

namespace eval welstep::plot {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config [file join $root signoff welstep.toml]
}

# ------------------------------------------------------------------- runs ---
proc welstep::plot::read_text {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc welstep::plot::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The lines of a deck that match a pattern must all give the same value
proc welstep::plot::deck_value {text pattern what} {
    set values [lsort -unique [lmap {- value} [regexp -all -inline -line $pattern $text] {set value}]]
    if {[llength $values] != 1} {
        error "the deck gives [llength $values] values of $what: $values"
    }
    return [lindex $values 0]
}

# Parasitics of the drawn array in the configuration, empty without them
proc welstep::plot::array_parasitics {config} {
    set text [welstep::plot::read_text $config]
    foreach block [split [string map [list {[[} \x01] $text] \x01] {
        if {[regexp -line {^\s*name\s*=\s*"welstep_array"\s*$} $block]} {
            if {[regexp -line {^\s*parasitics\s*=\s*"(\w+)"} $block -> kind]} {
                return $kind
            }
            return ""
        }
    }
    error "$config has no cell welstep_array"
}

# Corner, supplies, temperature, mismatch and the array's view of one run
proc welstep::plot::describe {run config} {
    set deck [welstep::plot::read_text [file join $run run.sp]]
    if {![regexp {^\* run at (\w+),} $deck -> corner]} {
        error "[file join $run run.sp] does not begin with its corner"
    }
    set number {([-+0-9.eE]+)}
    set facts [dict create corner $corner \
        temp [welstep::plot::deck_value $deck "^\\.temp\\s+$number\\s*$" temperature] \
        vdda [welstep::plot::deck_value $deck "^\\.param vdd=$number\\s*$" vdd] \
        vddl [welstep::plot::deck_value $deck "^\\.param vddl=$number\\s*$" vddl]]
    set mismatch [regexp -line {^\.lib \S+cornerMOShv\.lib mos_\w+_mismatch\s*$} $deck]
    if {!$mismatch && ![regexp -line {^\.lib \S+cornerMOShv\.lib mos_\w+\s*$} $deck]} {
        error "[file join $run run.sp] has no model corner of sg13_hv"
    }
    dict set facts mismatch $mismatch
    dict set facts seed [welstep::plot::deck_value $deck {^\.option seed=(\d+)\M} seed]
    dict set facts sample [expr {[regexp {_sample_(\d+)$} $run -> sample] ? $sample : ""}]
    if {[regexp -line "^\\.param vthr=$number\\s*$" $deck]} {
        dict set facts vthr [welstep::plot::deck_value $deck "^\\.param vthr=$number\\s*$" vthr]
    }

    set cells [welstep::plot::read_text [file join $run cells.spice]]
    if {[regexp -line {^\* welstep_array, extracted by Magic\s*$} $cells]} {
        set parasitics [welstep::plot::array_parasitics $config]
        if {$parasitics eq ""} {
            error "the array is extracted, but $config names no parasitics for it"
        }
        dict set facts array "extracted array ([string toupper $parasitics])"
    } elseif {[regexp -line {^\* welstep_array\s*$} $cells]} {
        dict set facts array "schematic array"
    } else {
        error "[file join $run cells.spice] does not say how it holds welstep_array"
    }
    return $facts
}

proc welstep::plot::caption {facts} {
    set words [list [dict get $facts corner] \
        "[join [lmap temp [dict get $facts temp] {format %g $temp}] " and "] C" \
        "VDDA [format %.1f [dict get $facts vdda]] V"]
    if {[dict get $facts mismatch]} {
        set sample [string trimright "mismatch sample [dict get $facts sample]"]
        lappend words "$sample (seed [dict get $facts seed])"
    } else {
        lappend words "no mismatch"
    }
    lappend words [dict get $facts array]
    join $words ", "
}

# A value that a deck printed as 'name = number' among other log lines
proc welstep::plot::printed {path name} {
    set text [welstep::plot::read_text $path]
    set values [lmap {- value} [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text] {set value}]
    if {[llength $values] != 1} {
        error "$path prints $name [llength $values] times"
    }
    welstep::require_numbers $values $name
    return [lindex $values 0]
}

proc welstep::plot::agree {first second what} {
    if {abs($first - $second) > 1e-3 * max(abs($first), abs($second)) + 1e-12} {
        error "the re-run gives $what = $second, the run $first"
    }
}

# ---------------------------------------------------------------- re-runs ---
# Each edit is 'after PATTERN LINES' or 'append PATTERN TEXT', and its
# pattern must match exactly one line of the deck.
proc welstep::plot::edit_deck {text edits} {
    set lines [split $text \n]
    foreach {action pattern addition} $edits {
        set found [lsearch -all -regexp $lines $pattern]
        if {[llength $found] != 1} {
            error "'$pattern' matches [llength $found] lines of the deck, not one"
        }
        set index [lindex $found 0]
        switch -- $action {
            after {
                set lines [linsert $lines $index+1 {*}$addition]
            }
            append {
                lset lines $index "[lindex $lines $index]$addition"
            }
            default {
                error "unknown deck edit '$action'"
            }
        }
    }
    join $lines \n
}

# Runs a copy of a run's deck in a folder of its own, with the run's cells,
# links and ngspice start-up file. signoff keeps that file two levels above
# the bench's run folders.
proc welstep::plot::rerun {run folder edits} {
    file delete -force $folder
    file mkdir $folder
    set deck [welstep::plot::read_text [file join $run run.sp]]
    welstep::plot::write_text [file join $folder run.sp] [welstep::plot::edit_deck $deck $edits]
    file copy [file join $run cells.spice] $folder
    foreach path [glob -nocomplain -directory $run *] {
        if {[file type $path] eq "link"} {
            file link -symbolic [file join $folder [file tail $path]] [file readlink $path]
        }
    }
    set init [welstep::plot::read_text [file join $run .. .. .. spice .spiceinit]]
    if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $init]} {
        append init "set num_threads=1\n"
    }
    welstep::plot::write_text [file join $folder .spiceinit] $init

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    return $folder
}

# --------------------------------------------------------------- gnuplot ---
proc welstep::plot::gnuplot {script png settings} {
    set command {}
    foreach {name value} $settings {
        append command "$name = \"[string map {\\ \\\\ \" \\\"} $value]\"; "
    }
    file delete $png
    exec gnuplot -e $command [file join $welstep::plot::root scripts $script]
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no picture at $png"
    }
    puts "[file tail $png]: [file size $png] bytes"
}

proc welstep::plot::write_rows {path header rows} {
    set text "# $header\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    welstep::plot::write_text $path $text
}

# ---------------------------------------------------------------- transfer ---
proc welstep::plot::transfer {data png runs} {
    if {[llength $runs] != 1} {
        error "the transfer plot takes one run, not [llength $runs]"
    }
    set run [lindex $runs 0]
    set facts [welstep::plot::describe $run $welstep::plot::config]

    set codes [welstep::group_codes [file join $run groups.txt]]
    set errors [welstep::code_errors $codes]
    set worst [welstep::linearity $codes]

    # Code 0 has no DNL
    set rows {}
    foreach current $codes inl [dict get $errors inl] dnl [list {} {*}[dict get $errors dnl]] {
        lappend rows [list [llength $rows] [format %.6f [expr {$current * 1e6}]] \
            [format %.5f $inl] [if {$dnl eq ""} {string cat NaN} {format %.5f $dnl}]]
    }
    set path [file join $data transfer.dat]
    welstep::plot::write_rows $path "code current_ua inl_lsb dnl_lsb" $rows

    welstep::plot::gnuplot transfer.gp $png [list \
        data $path output $png \
        heading "Output current, DNL and INL at IOUT = 1.0 V" \
        caption [welstep::plot::caption $facts] \
        dnl_key [format "DNL, worst %.3f LSB at code %d" [dict get $worst dnl_signed] [dict get $worst dnl_code]] \
        inl_key [format "INL, worst %.3f LSB at code %d" [dict get $worst inl_signed] [dict get $worst inl_code]]]
}

# -------------------------------------------------------------- compliance ---
# Each run's deck is run again with its sweep written out
proc welstep::plot::compliance {data png runs} {
    if {[llength $runs] != 2} {
        error "the compliance plot takes the runs at two temperatures, not [llength $runs]"
    }
    set settings [list output $png heading "Code-255 current against output voltage"]
    set temperatures {}
    set index 0
    foreach run [lsort -command welstep::plot::by_temperature $runs] {
        incr index
        set facts [welstep::plot::describe $run $welstep::plot::config]
        set folder [welstep::plot::rerun $run [file join $data [file tail $run]] {
            after {^dc vout } {"set wr_singlescale" "set wr_vecnames" "wrdata compliance.txt i(vout)"}
        }]
        set change [welstep::plot::printed [file join $run run.log] delta_lsb]
        welstep::plot::agree $change [welstep::plot::printed [file join $folder run.log] delta_lsb] delta_lsb

        set table [welstep::read_table [file join $folder compliance.txt]]
        set rows [lmap volts [welstep::column $table v-sweep] current [welstep::column $table i(vout)] {
            list $volts [format %.5f [expr {$current * 1e6}]]
        }]
        if {[llength $rows] < 200} {
            error "the sweep in $folder holds [llength $rows] points"
        }
        set path [file join $data compliance_$index.dat]
        welstep::plot::write_rows $path "iout_v current_ua" $rows
        set temp [format %g [dict get $facts temp]]
        lappend temperatures $temp
        lappend settings data$index $path key$index \
            [format "%s C, %.3f LSB from 0.2 to 2.0 V" $temp $change]
    }
    dict set facts temp $temperatures
    lappend settings caption [welstep::plot::caption $facts]
    welstep::plot::gnuplot compliance.gp $png $settings
}

proc welstep::plot::by_temperature {first second} {
    set config $welstep::plot::config
    set one [dict get [welstep::plot::describe $first $config] temp]
    set two [dict get [welstep::plot::describe $second $config] temp]
    expr {$one < $two ? -1 : $one > $two ? 1 : 0}
}

# ---------------------------------------------------------------- settling ---
proc welstep::plot::settling {data png runs} {
    if {[llength $runs] != 1} {
        error "the settling plot takes one run, not [llength $runs]"
    }
    set run [lindex $runs 0]
    set facts [welstep::plot::describe $run $welstep::plot::config]
    set figures [welstep::read_figures [file join $run post.log]]

    set wave [welstep::read_table [file join $run settling.txt]]
    set times [welstep::column $wave time]
    set output [welstep::column $wave v(iout)]
    set enable [welstep::column $wave v(lenable)]
    set level [expr {[tcl::mathfunc::max {*}$enable] / 2.0}]
    set edges [lmap moment [welstep::crossings $times $enable $level rise] {
        if {$moment < 1e-6} continue
        set moment
    }]
    if {[llength $edges] != 5} {
        error "expected five load edges after 1 us, found [llength $edges]"
    }
    lassign $edges full_step down_step major_step low_step

    set rows [lmap moment $times volts $output {
        list [format %.6f [expr {$moment * 1e6}]] [format %.6f $volts]
    }]
    set path [file join $data settling.dat]
    welstep::plot::write_rows $path "time_us iout_v" $rows

    # Zoom on 127 to 128, against the ideal step into the load's 100 ns
    set tau 100e-9
    set before [dict get [welstep::settling_time $times $output $down_step $major_step 1.0] final]
    set after  [dict get [welstep::settling_time $times $output $major_step $low_step 1.0] final]
    set rows {}
    foreach moment $times volts $output {
        set since [expr {$moment - $major_step}]
        if {$since < -20e-9 || $since > 400e-9} {
            continue
        }
        set ideal [expr {$since < 0 ? $before : $after + ($before - $after) * exp(-$since / $tau)}]
        lappend rows [list [format %.3f [expr {$since * 1e9}]] [format %.4f [expr {$volts * 1e3}]] \
            [format %.4f [expr {$ideal * 1e3}]]]
    }
    set zoom [file join $data settling_major.dat]
    welstep::plot::write_rows $zoom "since_ns iout_mv ideal_mv" $rows

    welstep::plot::gnuplot settling.gp $png [list \
        data $path zoom $zoom output $png \
        heading "Output steps into 5 kOhm and 20 pF" \
        caption [welstep::plot::caption $facts] \
        steps [join [lmap moment $edges {format %.3f [expr {$moment * 1e6}]}] " "] \
        glitch_key [format "glitch %.0f pV s" [welstep::figure $figures glitch_major_pvs]] \
        settle_key [format "within 0.5 LSB after %.1f ns" [welstep::figure $figures major_ns]]]
}

# -------------------------------------------------------------------- trip ---
# The run's deck is run again with the sensed voltage and the logic written
# out, and must give the run's trip code
proc welstep::plot::trip {data png runs} {
    if {[llength $runs] != 1} {
        error "the trip plot takes one run, not [llength $runs]"
    }
    set run [lindex $runs 0]
    set facts [welstep::plot::describe $run $welstep::plot::config]
    if {![dict exists $facts vthr]} {
        error "[file join $run run.sp] sets no vthr"
    }
    set vectors {v(xdut.xcore.sense) v(vthr) v(clk) v(start) v(xdut.le) v(xdut.comp) v(sdo) v(done)}
    set folder [welstep::plot::rerun $run [file join $data [file tail $run]] [list \
        append {^save v\(clk\)} " v(start) v(xdut.le) v(xdut.comp)" \
        after {^tran } [list "wrdata trip_trace.txt $vectors"]]]

    set trip [welstep::figure [welstep::read_figures [file join $run post.log]] trip_code]
    set calibration [welstep::read_figures [file join $folder calib.txt]]
    set wave [welstep::read_table [file join $folder trip_trace.txt]]
    set times [welstep::column $wave time]
    set supply [welstep::figure $calibration logic_supply]
    set level [expr {$supply / 2.0}]
    set code [welstep::decode_sdo $times [welstep::column $wave v(clk)] \
        [welstep::column $wave v(sdo)] [welstep::column $wave v(done)] $level]
    if {$code != $trip} {
        error "the re-run shifts out code $code, the run $trip"
    }

    set columns [lmap vector $vectors {welstep::column $wave $vector}]
    set rows {}
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        set row [list [format %.5f [expr {[lindex $times $index] * 1e6}]]]
        foreach column $columns {
            lappend row [format %.5f [lindex $column $index]]
        }
        lappend rows $row
    }
    set path [file join $data trip.dat]
    welstep::plot::write_rows $path "time_us sense_v vthr_v clk_v start_v le_v comp_v sdo_v done_v" $rows

    set bits [format %08b $code]
    welstep::plot::gnuplot trip.gp $png [list \
        data $path output $png supply $supply \
        heading [format "Trip search at VTHR = %.1f V, code %d (%s) shifted out" \
            [dict get $facts vthr] $code $bits] \
        caption [welstep::plot::caption $facts]]
}

# -------------------------------------------------------------------- main ---
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh scripts/plots.tcl PLOT DATA PNG RUN..."
        exit 2
    }
    set runs [lassign $argv plot data png]
    if {$plot ni {transfer compliance settling trip}} {
        puts stderr "unknown plot '$plot'"
        exit 2
    }
    file mkdir $data
    welstep::plot::$plot [file normalize $data] [file normalize $png] [lmap run $runs {file normalize $run}]
}
