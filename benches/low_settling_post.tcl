# ============================================================================
# low_settling_post.tcl   Settling times and glitch in the 125 nA range
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

lassign [welstep::settling_wave [file join $::env(SIGNOFF_DIR) low_settling.txt]] times output enable

# Load edges at 1.25, 2.5, 3.75, 5 and 6.25 us: 255, 127, 128, 0 and 1, each
# step settled to half an LSB at the 5 kOhm load, from the full-scale output
set edges [welstep::load_edges $times $enable 1e-6 5]
set train [welstep::step_train $times $output $edges]
set tolerance [dict get $train tolerance]
lassign [dict get $train steps] full down major zero one

# Glitch against an ideal step into the 5 kOhm and 20 pF load
set tau 100e-9
set glitch_major [welstep::glitch_impulse $times $output [dict get $major edge] [dict get $major end] \
    $tau [dict get $down final] [dict get $major final]]

puts [format "full_ns = %.1f" [expr {[dict get $full time] * 1e9}]]
puts [format "major_ns = %.1f" [expr {[dict get $major time] * 1e9}]]
puts [format "one_ns = %.1f" [expr {[dict get $one time] * 1e9}]]
puts [format "glitch_major_pvs = %.1f" [expr {$glitch_major * 1e12}]]
puts [format "fullscale_v = %.5f" [dict get $full final]]
puts [format "one_code_mv = %.4f" [expr {([dict get $one final] - [dict get $zero final]) * 1e3}]]
puts [format "tolerance_mv = %.4f" [expr {$tolerance * 1e3}]]
