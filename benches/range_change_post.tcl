# ============================================================================
# range_change_post.tcl   Settling after RANGE flips at code 255
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

lassign [welstep::settling_wave [file join $::env(SIGNOFF_DIR) range_change.txt]] times output enable

# One load edge, at 1 us
set edges [welstep::load_edges $times $enable 0.75e-6 1]
set step [lindex $edges 0]
set end [lindex $times end]

# The flip into the low range lowers the output about eightfold. Where the
# run names its new range, the waveform must agree with it.
set before [welstep::value_at $times $output [expr {0.5 * $step}]]
set final [dict get [welstep::settling_time $times $output $step $end 1.0] final]
set into [expr {$final < 0.5 * $before ? "low" : "high"}]
if {[info exists ::env(SIGNOFF_NEW_RANGE)] && $::env(SIGNOFF_NEW_RANGE) ne ""} {
    set named [expr {$::env(SIGNOFF_NEW_RANGE) == 1 ? "low" : "high"}]
    if {$named ne $into} {
        error "the run takes new_range $::env(SIGNOFF_NEW_RANGE), but the output moves into the $into range"
    }
}

# Half an LSB of the new range, from its own final value. A window too
# short for that final value fails, because the figure would then measure
# against a level that is still moving.
set tolerance [expr {0.5 * $final / 255.0}]
set drift [welstep::tail_drift $times $output $step $end]
if {abs($drift) > 0.1 * $tolerance} {
    error [format "output still moves %.3g mV over the last fifth of the window into the %s range" \
        [expr {$drift * 1e3}] $into]
}
set settled [welstep::settling_time $times $output $step $end $tolerance]

puts [format "fullscale_v = %.5f" [dict get $settled final]]
puts [format "tolerance_mv = %.4f" [expr {$tolerance * 1e3}]]
puts [format "to_%s_ns = %.1f" $into [expr {[dict get $settled time] * 1e9}]]
puts [format "change_ns = %.1f" [expr {[dict get $settled time] * 1e9}]]
