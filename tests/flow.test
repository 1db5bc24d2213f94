# ============================================================================
# flow.test   Cases for the flow report readers
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_report.tcl]
set cases [file join $here cases]

# ---------------------------------------------------------------- corners ---
test corners-1 {each corner's slacks come back by check} -body {
    welstep::read_corner_slacks [file join $cases flow_corners_run.rpt] {slow fast}
} -result {slow {setup 598.2194 hold 0.2847} fast {setup 599.2685 hold 0.1192}}

test corners-2 {setup is worst at slow and hold at fast} -body {
    welstep::worst_slacks [welstep::read_corner_slacks [file join $cases flow_corners_run.rpt] {slow fast}]
} -result {setup 598.2194 hold 0.1192}

test corners-3 {setup is worst at fast and hold at slow, both negative} -body {
    welstep::worst_slacks [welstep::read_corner_slacks [file join $cases flow_corners_reverse.rpt] {slow fast}]
} -result {setup -1.2500 hold -0.0310}

test corners-4 {a missing file fails} -body {
    welstep::read_corner_slacks [file join $cases no_such_report.rpt] {slow fast}
} -returnCodes error -match glob -result {no corner report at *}

test corners-5 {a missing corner fails} -body {
    welstep::read_corner_slacks [file join $cases flow_corners_missing.rpt] {slow fast}
} -returnCodes error -match glob -result {*no section 'finish report_worst_slack -corner fast'}

test corners-6 {a garbled slack fails} -body {
    welstep::read_corner_slacks [file join $cases flow_corners_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {*corner fast: '599.26.85' is not a number}

test corners-7 {a corner without its hold slack fails} -body {
    welstep::read_corner_slacks [file join $cases flow_corners_no_hold.rpt] {slow fast}
} -returnCodes error -match glob -result {*corner fast: no hold slack}

test corners-8 {no corner fails} -body {
    welstep::worst_slacks {}
} -returnCodes error -result {no corner to take the worst slack of}

# ---------------------------------------------------------------- metrics ---
test metrics-1 {areas and the standard cell count come back by key} -body {
    set metrics [welstep::read_metrics [file join $cases flow_metrics_run.json]]
    lmap key {finish__design__core__area finish__design__die__area
              finish__design__instance__count__stdcell finish__timing__hold__ws} {
        welstep::metric $metrics $key
    }
} -result {5274.46 11846.1 191 0.119156}

test metrics-2 {the router's last count is read, not an iteration's} -body {
    welstep::metric [welstep::read_metrics [file join $cases flow_route_left.json]] \
        detailedroute__route__drc_errors
} -result 7

test metrics-3 {a key given twice with two values fails} -body {
    welstep::metric [welstep::read_metrics [file join $cases flow_metrics_run.json]] \
        finish__design__instance__count
} -returnCodes error -result {metric finish__design__instance__count has the values 191, 969}

test metrics-4 {a value that is no number fails} -body {
    welstep::metric [welstep::read_metrics [file join $cases flow_metrics_garbled.json]] \
        finish__design__core__area
} -returnCodes error -result {metric finish__design__core__area: 'N/A' is not a number}

test metrics-5 {an absent key fails} -body {
    welstep::metric [welstep::read_metrics [file join $cases flow_route_run.json]] \
        finish__design__core__area
} -returnCodes error -result {no metric finish__design__core__area}

test metrics-6 {a file without metrics fails} -body {
    welstep::read_metrics [file join $cases flow_metrics_empty.json]
} -returnCodes error -match glob -result {*holds no metrics}

# ------------------------------------------------------------------- time ---
test time-1 {wall and cpu seconds after a failed command} -body {
    welstep::read_time [file join $cases flow_time_run.txt]
} -result {wall 131.85 cpu 133.15}

test time-2 {an elapsed time in minutes fails} -body {
    welstep::read_time [file join $cases flow_time_garbled.txt]
} -returnCodes error -match glob -result {*'0:02:11' is not a number}

cleanupTests
