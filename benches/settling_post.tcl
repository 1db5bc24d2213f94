# ============================================================================
# settling_post.tcl   Settling times and glitch impulses of the steps
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

lassign [welstep::settling_wave [file join $::env(SIGNOFF_DIR) settling.txt]] times output enable

# Load edges at 4, 8, 12, 16 and 20 us: 255, 127, 128, 31 and 32, each step
# settled to half an LSB at the 5 kOhm load, from the full-scale output
set edges [welstep::load_edges $times $enable 1e-6 5]
set train [welstep::step_train $times $output $edges]
set tolerance [dict get $train tolerance]
lassign [dict get $train steps] full down major low minor

# Glitch against an ideal step into the 5 kOhm and 20 pF load
set tau 100e-9
set glitch_major [welstep::glitch_impulse $times $output [dict get $major edge] [dict get $major end] \
    $tau [dict get $down final] [dict get $major final]]
set glitch_minor [welstep::glitch_impulse $times $output [dict get $minor edge] [dict get $minor end] \
    $tau [dict get $low final] [dict get $minor final]]

puts [format "full_ns = %.1f" [expr {[dict get $full time] * 1e9}]]
puts [format "major_ns = %.1f" [expr {[dict get $major time] * 1e9}]]
puts [format "minor_ns = %.1f" [expr {[dict get $minor time] * 1e9}]]
puts [format "glitch_major_pvs = %.1f" [expr {$glitch_major * 1e12}]]
puts [format "glitch_minor_pvs = %.1f" [expr {$glitch_minor * 1e12}]]
puts [format "fullscale_v = %.4f" [dict get $full final]]
puts [format "tolerance_mv = %.3f" [expr {$tolerance * 1e3}]]
