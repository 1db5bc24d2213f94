# ============================================================================
# array_dc.test   Cases for the array DNL post script
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set post  [file join $here .. benches array_dc_post.tcl]

proc run_post {folder} {
    set ::env(SIGNOFF_DIR) [file join $::cases $folder]
    exec tclsh $::post
}

# ---------------------------------------------------------------- figures ---
test array-1 {ideal groups give no DNL and 255 uA} -body {
    lrange [split [run_post array_dc_ideal] \n] 0 2
} -result {{dnl_lsb = 0.0000} {inl_lsb = 0.0000} {fullscale_ua = 255.000}}

# T1 at 35 uA and T7 at 31 uA, so the LSB is 257/255 uA
test array-2 {the larger error wins when it comes first} -body {
    run_post array_dc_early
} -result "dnl_lsb = 2.9689\ninl_lsb = 2.7276\nfullscale_ua = 257.000\ndnl_worst_code = 32"

# T1 at 33 uA and T7 at 30 uA, so the LSB is 254/255 uA
test array-3 {the larger error wins when it comes last} -body {
    run_post array_dc_late
} -result "dnl_lsb = 2.0039\ninl_lsb = 1.8819\nfullscale_ua = 254.000\ndnl_worst_code = 224"

# ----------------------------------------------------------------- inputs ---
test array-4 {drains held at another voltage fail} -body {
    run_post array_dc_other_hold
} -returnCodes error -match glob -result {*held at 1.2e+00 V, not at 1.0 V*}

test array-5 {a supply ramp that stops short fails} -body {
    run_post array_dc_short_ramp
} -returnCodes error -match glob -result {*ramp ends at 9.5e-01, not at 1*}

test array-6 {a missing group fails} -body {
    run_post array_dc_eleven
} -returnCodes error -match glob -result {*no column i(vg11)*}

test array-7 {a garbled current fails} -body {
    run_post array_dc_garbled
} -returnCodes error -match glob -result {*is not a number*}

test array-8 {a run folder without its table fails} -body {
    run_post array_dc_no_such_run
} -returnCodes error -match glob -result {*no table at*}

cleanupTests
