# ============================================================================
# settling_post.tcl   Settling times and glitch impulses of the steps
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

set wave [welstep::read_table [file join $::env(SIGNOFF_DIR) settling.txt]]
set times [welstep::column $wave time]
set output [welstep::column $wave v(iout)]
set enable [welstep::column $wave v(lenable)]

# Load edges at 4, 8, 12, 16 and 20 us: 255, 127, 128, 31 and 32
set edges [welstep::load_edges $times $enable 1e-6 5]
lassign $edges full_step down_step major_step low_step minor_step
set end [lindex $times end]

# Half an LSB at the 5 kOhm load, from the full-scale output
set full [welstep::settling_time $times $output $full_step $down_step 1.0]
set tolerance [expr {0.5 * [dict get $full final] / 255.0}]
set full [welstep::settling_time $times $output $full_step $down_step $tolerance]
set before_major [welstep::settling_time $times $output $down_step $major_step $tolerance]
set major [welstep::settling_time $times $output $major_step $low_step $tolerance]
set before_minor [welstep::settling_time $times $output $low_step $minor_step $tolerance]
set minor [welstep::settling_time $times $output $minor_step $end $tolerance]

# Glitch against an ideal step into the 5 kOhm and 20 pF load
set tau 100e-9
set glitch_major [welstep::glitch_impulse $times $output $major_step $low_step $tau \
    [dict get $before_major final] [dict get $major final]]
set glitch_minor [welstep::glitch_impulse $times $output $minor_step $end $tau \
    [dict get $before_minor final] [dict get $minor final]]

puts [format "full_ns = %.1f" [expr {[dict get $full time] * 1e9}]]
puts [format "major_ns = %.1f" [expr {[dict get $major time] * 1e9}]]
puts [format "minor_ns = %.1f" [expr {[dict get $minor time] * 1e9}]]
puts [format "glitch_major_pvs = %.1f" [expr {$glitch_major * 1e12}]]
puts [format "glitch_minor_pvs = %.1f" [expr {$glitch_minor * 1e12}]]
puts [format "fullscale_v = %.4f" [dict get $full final]]
puts [format "tolerance_mv = %.3f" [expr {$tolerance * 1e3}]]
