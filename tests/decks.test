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

removeDirectory decks_run
cleanupTests
