# ============================================================================
# dnl_post.tcl   DNL and INL from the group currents
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

set table [welstep::read_table [file join $::env(SIGNOFF_DIR) groups.txt]]
set points [welstep::column $table v-sweep]
set currents [welstep::column $table i(vout)]
if {[llength $currents] != 13} {
    error "the sweep holds [llength $currents] points, not 13"
}
for {set index 0} {$index < 13} {incr index} {
    if {abs([lindex $points $index] - $index) > 1e-6} {
        error "sweep point $index is [lindex $points $index]"
    }
}

set result [welstep::linearity [welstep::superpose [lindex $currents 0] [lrange $currents 1 end]]]
puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
puts [format "inl_lsb = %.4f" [dict get $result inl]]
puts [format "lsb_ua = %.5f" [expr {[dict get $result lsb] * 1e6}]]
puts [format "dnl_worst_code = %d" [dict get $result dnl_code]]
puts [format "inl_worst_code = %d" [dict get $result inl_code]]
