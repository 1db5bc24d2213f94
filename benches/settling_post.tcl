# ============================================================================
# settling_post.tcl   Settling times of the two steps
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

set wave [welstep::read_table [file join $::env(SIGNOFF_DIR) settling.txt]]
set times [welstep::column $wave time]
set output [welstep::column $wave v(iout)]
set enable [welstep::column $wave v(lenable)]

# Load edges at 6, 12 and 18 us: 0 to 255, 255 to 127, 127 to 128
set level [expr {[tcl::mathfunc::max {*}$enable] / 2.0}]
set edges [lsearch -all -inline -not -exact [lmap moment [welstep::crossings $times $enable $level rise] {
    expr {$moment > 1e-6 ? $moment : ""}
}] ""]
if {[llength $edges] != 3} {
    error "expected three load edges after 1 us, found [llength $edges]"
}
lassign $edges full_step down_step major_step

# Half an LSB at the 5 kOhm load, from the full-scale output
set full [welstep::settling_time $times $output $full_step $down_step 1.0]
set tolerance [expr {0.5 * [dict get $full final] / 255.0}]
set full [welstep::settling_time $times $output $full_step $down_step $tolerance]
set major [welstep::settling_time $times $output $major_step [lindex $times end] $tolerance]

puts [format "full_ns = %.1f" [expr {[dict get $full time] * 1e9}]]
puts [format "major_ns = %.1f" [expr {[dict get $major time] * 1e9}]]
puts [format "fullscale_v = %.4f" [dict get $full final]]
puts [format "tolerance_mv = %.3f" [expr {$tolerance * 1e3}]]
