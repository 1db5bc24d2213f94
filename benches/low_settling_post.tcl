# ============================================================================
# low_settling_post.tcl   Settling times and glitch in the 125 nA range
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

set wave [welstep::read_table [file join $::env(SIGNOFF_DIR) low_settling.txt]]
set times [welstep::column $wave time]
set output [welstep::column $wave v(iout)]
set enable [welstep::column $wave v(lenable)]

# Load edges at 1.25, 2.5, 3.75, 5 and 6.25 us: 255, 127, 128, 0 and 1
set edges [welstep::load_edges $times $enable 1e-6 5]
lassign $edges full_step down_step major_step zero_step one_step
set end [lindex $times end]

# Half an LSB at the 5 kOhm load, from the full-scale output
set full [welstep::settling_time $times $output $full_step $down_step 1.0]
set tolerance [expr {0.5 * [dict get $full final] / 255.0}]
set full [welstep::settling_time $times $output $full_step $down_step $tolerance]
set before_major [welstep::settling_time $times $output $down_step $major_step $tolerance]
set major [welstep::settling_time $times $output $major_step $zero_step $tolerance]
set zero [welstep::settling_time $times $output $zero_step $one_step $tolerance]
set one [welstep::settling_time $times $output $one_step $end $tolerance]

# Glitch against an ideal step into the 5 kOhm and 20 pF load
set tau 100e-9
set glitch_major [welstep::glitch_impulse $times $output $major_step $zero_step $tau \
    [dict get $before_major final] [dict get $major final]]

puts [format "full_ns = %.1f" [expr {[dict get $full time] * 1e9}]]
puts [format "major_ns = %.1f" [expr {[dict get $major time] * 1e9}]]
puts [format "one_ns = %.1f" [expr {[dict get $one time] * 1e9}]]
puts [format "glitch_major_pvs = %.1f" [expr {$glitch_major * 1e12}]]
puts [format "fullscale_v = %.5f" [dict get $full final]]
puts [format "one_code_mv = %.4f" [expr {([dict get $one final] - [dict get $zero final]) * 1e3}]]
puts [format "tolerance_mv = %.4f" [expr {$tolerance * 1e3}]]
