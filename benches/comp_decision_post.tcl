# ============================================================================
# comp_decision_post.tcl   Comparator decision times at 2 mV
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

# Steps of the deck: to 2 mV below the trip point at 3 us, to 2 mV above
# it at 9 us. Each window runs until the next step.
set steps {
    rise {3e-6 6e-6 high}
    fall {9e-6 12e-6 low}
}

# Every figure is found before any is printed, so a bad table stops the post
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [lindex $argv 0]}]
set tags {05 15}
foreach tag $tags {
    set waves($tag) [welstep::read_table [file join $folder decision_cm$tag.txt]]
}

set lines {}
set worst [dict create rise 0.0 fall 0.0]
foreach tag $tags {
    set wave $waves($tag)
    set times [welstep::column $wave time]
    set output [welstep::column $wave v(comp)]
    set level [expr {[lindex [welstep::column $wave v(vddl)] 0] / 2.0}]

    dict for {edge step} $steps {
        lassign $step from to side
        set result [welstep::decision_time $times $output $from $to $level $side]
        set time_ns [expr {[dict get $result time] * 1e9}]
        lappend lines [format "decide_%s_cm%s_ns = %.1f" $edge $tag $time_ns]
        lappend lines [format "toggles_%s_cm%s = %d" $edge $tag [dict get $result transitions]]
        dict set worst $edge [expr {max([dict get $worst $edge], $time_ns)}]
    }
}
puts [join $lines \n]
puts [format "decide_rise_ns = %.1f" [dict get $worst rise]]
puts [format "decide_fall_ns = %.1f" [dict get $worst fall]]
