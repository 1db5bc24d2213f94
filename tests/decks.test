# ============================================================================
# decks.test   Cases for the shared deck parts and Icarus runs
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts decks.tcl]
set cases [file join $here cases]
set folder [makeDirectory decks_run]

# ------------------------------------------------------------- trim sweep ---
test trim-1 {the sweep source starts where asked} -body {
    lindex [split [welstep::trim_sources 8] \n] 0
} -result {vtrim  code  0  8}

test trim-2 {every trim bit has its source and its resistor} -body {
    set lines [split [welstep::trim_sources 0] \n]
    list [llength [lsearch -all -regexp $lines {^btrim[0-3] s[0-3] 0 }]] \
         [llength [lsearch -all -regexp $lines {^rtrim[0-3] s[0-3] trim[0-3] 1k$}]]
} -result {4 4}

test trim-3 {the sign bit is inverted, so code 8 is trim 0} -body {
    string match {*btrim3 s3 0 v = {vddl} * (1 - *} [welstep::trim_sources 0]
} -result 1

# Offset-binary code that the sources give at sweep value POINT, from the
# B-source expressions evaluated in Tcl
proc visited {sources point} {
    set code 0
    foreach line [split $sources \n] {
        if {[regexp {^btrim([0-3]) s[0-3] 0 v = \{vddl\} \* (.*)$} $line -> bit value]} {
            set level [expr [string map [list v(code) $point] $value]]
            if {$bit == 3} {
                set level [expr {1 - $level}]
            }
            set code [expr {$code | (int(round($level)) << $bit)}]
        }
    }
    return $code
}

proc flips {a b} {
    set count 0
    for {set bits [expr {$a ^ $b}]} {$bits} {set bits [expr {$bits >> 1}]} {
        incr count [expr {$bits & 1}]
    }
    return $count
}

test trim-4 {the binary sweep visits the codes in order} -body {
    set sources [welstep::trim_sources 0]
    lmap point {0 1 7 8 15} {visited $sources $point}
} -result {0 1 7 8 15}

test trim-5 {the gray sweep visits every code once and flips one bit a point} -body {
    set sources [welstep::trim_sources 0 gray]
    set codes {}
    set single 1
    for {set point 0} {$point < 16} {incr point} {
        lappend codes [visited $sources $point]
        if {$point > 0 && [flips [lindex $codes end-1] [lindex $codes end]] != 1} {
            set single 0
        }
    }
    list [lsort -integer $codes] $single [lrange $codes 0 3] [lindex $codes 15] \
        [lmap point {0 1 2 3 15} {welstep::trim_visit $point gray}]
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 1 {0 1 3 2} 8 {0 1 3 2 8}}

test trim-6 {a gray sweep is put back in the order of the code} -body {
    set sweep {}
    for {set point 0} {$point < 16} {incr point} {
        lappend sweep [expr {[welstep::trim_visit $point gray] * 10}]
    }
    welstep::trim_by_code $sweep gray
} -result {0 10 20 30 40 50 60 70 80 90 100 110 120 130 140 150}

test trim-7 {an unknown order fails} -body {
    welstep::trim_sources 0 random
} -returnCodes error -result {trim order 'random' is neither binary nor gray}

# ------------------------------------------------------------------ range ---
proc range_of {value} {
    if {$value eq "unset"} {
        unset -nocomplain ::env(SIGNOFF_RANGE)
    } else {
        set ::env(SIGNOFF_RANGE) $value
    }
    set result [catch {welstep::signoff_range} range]
    unset -nocomplain ::env(SIGNOFF_RANGE)
    if {$result} {
        error $range
    }
    return $range
}

test range-1 {no variable and an empty one give the 1 uA range} -body {
    list [range_of unset] [range_of ""]
} -result {0 0}

test range-2 {whole numbers in either form are read} -body {
    list [range_of 1] [range_of 1.0] [range_of 0] [range_of 0.0]
} -result {1 1 0 0}

test range-3 {another number or a word fails} -body {
    list [catch {range_of 2} message] $message [catch {range_of high}]
} -result {1 {range '2' is neither 0 nor 1} 1}

# ------------------------------------------------------------------ Icarus ---
test icarus-1 {a testbench runs in its folder and leaves its log} -body {
    welstep::run_icarus $folder hello [list [file join $cases icarus_hello.sv]]
    set channel [open [file join $folder hello.log] r]
    set log [read $channel]
    close $channel
    string match "*checks = 1*" $log
} -result 1

test icarus-2 {a missing source fails} -body {
    welstep::run_icarus $folder missing [list [file join $cases no_such_bench.sv]]
} -returnCodes error -match glob -result {iverilog failed on missing*}

# ---------------------------------------------------------- command decks ---
proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

set root [makeDirectory decks_root]
file mkdir [file join $root benches] [file join $root build]
file copy -force [file join $cases command_deck.spice] [file join $root benches]
set image [file join $root build logic.vvp]
write_lines $image {}

test command-1 {the title stays first, then the header, the cells and the body} -body {
    welstep::command_deck $root $folder benches/command_deck.spice /h/header.spice /n/cells.spice
    lrange [split [welstep::read_text [file join $folder command_deck.spice]] \n] 0 4
} -result {{Two-resistor divider for the command deck cases} {.include /h/header.spice} {.include /n/cells.spice} {.option num_threads=1} {}}

test command-2 {ROOT is filled in and the image is linked into the folder} -body {
    welstep::command_deck $root $folder benches/command_deck.spice /h/header.spice /n/cells.spice
    set text [welstep::read_text [file join $folder command_deck.spice]]
    list [string match "*.include $root/spice/parts.spice*" $text] \
         [expr {[string first {sim_args=["./logic.vvp"]} $text] >= 0}] \
         [file readlink [file join $folder logic.vvp]]
} -result [list 1 1 $image]

test command-3 {a missing image fails} -body {
    file delete $image
    welstep::command_deck $root $folder benches/command_deck.spice /h/header.spice /n/cells.spice
} -cleanup {
    write_lines $image {}
} -returnCodes error -match glob -result {*no compiled logic at*}

test command-4 {a deck without a title line fails} -body {
    write_lines [file join $root benches untitled.spice] {{.include x.spice} {.end}}
    welstep::command_deck $root $folder benches/untitled.spice /h/header.spice /n/cells.spice
} -returnCodes error -result {benches/untitled.spice has no title line}

# ---------------------------------------------------------------- ngspice ---
test ngspice-1 {a run is waited for and its log returned} -body {
    write_lines [file join $folder divider.spice] {
        {Divider} {vin in 0 1.0} {r1 in mid 1k} {r2 mid 0 3k}
        {.control} {op} {let half = v(mid)} {print half} {.endc} {.end}}
    set channel [welstep::start_ngspice $folder divider]
    format %.4f [welstep::printed [welstep::finish_ngspice $folder divider $channel] half]
} -result 0.7500

test ngspice-2 {a run that stops fails} -body {
    write_lines [file join $folder broken.spice] {
        {Broken} {vin in 0 1.0} {r1 in mid 1k} {.control} {tran 1n 1u} {meas tran late find v(mid) at=2u} {print late} {.endc} {.end}}
    set channel [welstep::start_ngspice $folder broken]
    welstep::finish_ngspice $folder broken $channel
} -returnCodes error -match glob -result {ngspice * on broken*}

removeDirectory decks_run
removeDirectory decks_root
cleanupTests
