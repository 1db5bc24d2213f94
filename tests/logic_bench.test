# ============================================================================
# logic_bench.test   Cases for the testbench summary counts
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts summary.tcl]
set cases [file join $here cases]

proc summary_case {name names} {
    welstep::read_summary [file join $::cases $name] $names
}

# ---------------------------------------------------------------- counts ---
test summary-1 {logic testbench counts} -body {
    summary_case logic_summary_ok.txt {checks failures}
} -result {checks 2976 failures 2}

test summary-2 {reset test counts} -body {
    summary_case reset_summary_ok.txt {checks unknown_outputs}
} -result {checks 6882 unknown_outputs 1}

test summary-3 {a count with leading zeros is decimal} -body {
    welstep::summary "checks = 010\nfailures = 09\n" {checks failures}
} -result {checks 10 failures 9}

test summary-4 {a longer name holding the name is not taken} -body {
    welstep::summary "reset_checks = 5\nchecks = 7\n" checks
} -result {checks 7}

# ---------------------------------------------------------- broken input ---
test broken-1 {a run with no failures line fails} -body {
    summary_case logic_summary_missing.txt {checks failures}
} -returnCodes error -result {no summary line for failures}

test broken-2 {a garbled count fails} -body {
    summary_case logic_summary_garbled.txt {checks failures}
} -returnCodes error -result {garbled summary line 'failures = 2x'}

test broken-3 {a negative count fails} -body {
    welstep::summary "checks = 4\nfailures = -1\n" {checks failures}
} -returnCodes error -result {garbled summary line 'failures = -1'}

test broken-4 {an empty count fails} -body {
    welstep::summary "unknown_outputs =\n" unknown_outputs
} -returnCodes error -result {garbled summary line 'unknown_outputs ='}

test broken-5 {a summary printed twice fails} -body {
    welstep::summary "failures = 1\nfailures = 0\n" failures
} -returnCodes error -result {2 summary lines for failures}

test broken-6 {a missing output file fails} -body {
    summary_case no_such_summary.txt failures
} -returnCodes error -match glob -result {no testbench output at *no_such_summary.txt}

# ------------------------------------------------------- testbench output ---
test testbench-1 {chip testbench counts with its one failure line} -body {
    welstep::read_testbench [file join $cases chip_summary_ok.txt] {chip_checks chip_failures} FAIL
} -result {chip_checks 31 chip_failures 1}

test testbench-2 {reset test counts its unknown lines} -body {
    welstep::read_testbench [file join $cases reset_summary_ok.txt] {checks unknown_outputs} UNKNOWN
} -result {checks 6882 unknown_outputs 1}

test testbench-3 {the failure lines are returned in order} -body {
    llength [welstep::marked_lines [file join $cases chip_summary_uncounted.txt] FAIL]
} -result 2

test testbench-4 {more failure lines than the count fails} -body {
    welstep::read_testbench [file join $cases chip_summary_uncounted.txt] {chip_checks chip_failures} FAIL
} -returnCodes error -result {chip_summary_uncounted.txt counts 1 but printed 2 lines of FAIL}

test testbench-5 {a testbench that made no check fails} -body {
    welstep::read_testbench [file join $cases chip_summary_no_checks.txt] {chip_checks chip_failures} FAIL
} -returnCodes error -result {chip_summary_no_checks.txt made no check}

test testbench-6 {the wrong marker finds no line and fails} -body {
    welstep::read_testbench [file join $cases chip_summary_ok.txt] {chip_checks chip_failures} UNKNOWN
} -returnCodes error -result {chip_summary_ok.txt counts 1 but printed 0 lines of UNKNOWN}

test testbench-7 {a run cut off before its summary fails} -body {
    welstep::read_testbench [file join $cases logic_summary_missing.txt] {checks failures} FAIL
} -returnCodes error -result {no summary line for failures}

test testbench-8 {a missing output file fails} -body {
    welstep::read_testbench [file join $cases no_such_chip.txt] {chip_checks chip_failures} FAIL
} -returnCodes error -match glob -result {no testbench output at *no_such_chip.txt}

# ----------------------------------------------------------------- bench ---
# A copy of the bench with no testbench sources beside it must stop
test bench-1 {the bench fails with its sources missing} -setup {
    set copy [file join [temporaryDirectory] logic_bench_copy]
    file delete -force $copy
    file mkdir [file join $copy benches] [file join $copy scripts]
    file copy [file join $here .. benches logic.tcl] [file join $copy benches]
    file copy [file join $here .. scripts summary.tcl] [file join $copy scripts]
} -body {
    exec tclsh [file join $copy benches logic.tcl]
} -cleanup {
    file delete -force $copy
} -returnCodes error -match glob -result {*logic_rtl: no source at tests/ctrl/welstep_logic_tb.sv*}

cleanupTests
