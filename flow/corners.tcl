# ============================================================================
# corners.tcl   Worst slack and paths at each Liberty corner
# ============================================================================

# The stock report and report_worst_slack give only the worst of both
# corners, so each corner gets its own sections in 6_corners.rpt, ruled and
# worded as in 6_finish.rpt
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $report w]

proc corner_title {report title} {
    set channel [open $report a]
    puts $channel "\n[string repeat = 74]"
    puts $channel "finish $title"
    puts $channel [string repeat - 74]
    close $channel
}

foreach corner $::env(CORNERS) {
    corner_title $report "report_worst_slack -corner $corner"
    set channel [open $report a]
    foreach delay {max min} {
        puts $channel [format "worst slack %s %.4f" $delay [worst_slack -$delay -corner $corner]]
    }
    close $channel
}

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        corner_title $report "report_checks -path_delay $delay -corner $corner"
        report_checks -path_delay $delay -corner $corner -fields {slew cap input net fanout} \
            -format full_clock_expanded -digits 4 >> $report
    }
}
