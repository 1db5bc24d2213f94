# ============================================================================
# comp_hysteresis_post.tcl   Comparator trip points and hysteresis
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

# Ramps of the deck: SENSE rises from 5 to 105 us and falls back by 205 us
set ramp_up   {5e-6 105e-6}
set ramp_down {105e-6 205e-6}

# Every figure is found before any is printed, so a bad table stops the post
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [lindex $argv 0]}]
set tags {05 15}
foreach tag $tags {
    set waves($tag) [welstep::read_table [file join $folder hysteresis_cm$tag.txt]]
}

set lines {}
set worst ""
foreach tag $tags {
    set wave $waves($tag)
    set times [welstep::column $wave time]
    set output [welstep::column $wave v(comp)]
    set input [lmap sense [welstep::column $wave v(sense)] threshold [welstep::column $wave v(vthr)] {
        expr {$sense - $threshold}
    }]
    set level [expr {[lindex [welstep::column $wave v(vddl)] 0] / 2.0}]

# Out falls as SENSE rises through VTHR, and rises as it falls back
    set upper [welstep::trip_point $times $input $output $level fall {*}$ramp_up]
    set lower [welstep::trip_point $times $input $output $level rise {*}$ramp_down]
    set hysteresis [expr {($upper - $lower) * 1e3}]
    lappend lines [format "trip_up_cm%s_mv = %.4f" $tag [expr {$upper * 1e3}]]
    lappend lines [format "trip_down_cm%s_mv = %.4f" $tag [expr {$lower * 1e3}]]
    lappend lines [format "hysteresis_cm%s_mv = %.4f" $tag $hysteresis]
    if {$worst eq "" || $hysteresis > $worst} {
        set worst $hysteresis
    }
}
puts [join $lines \n]
puts [format "hysteresis_mv = %.4f" $worst]
