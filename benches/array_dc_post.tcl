# ============================================================================
# array_dc_post.tcl   DNL of the array from its group currents
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

# The last point of the supply ramp is the one at full supply
set table [welstep::read_table [file join $::env(SIGNOFF_DIR) groups.txt]]
set ramp [lindex [welstep::column $table v-sweep] end]
set hold [lindex [welstep::column $table v(hold)] end]
if {abs($ramp - 1.0) > 1e-6} {
    error "the supply ramp ends at $ramp, not at 1"
}
if {abs($hold - 1.0) > 1e-6} {
    error "the drains were held at $hold V, not at 1.0 V"
}

set groups {}
for {set group 0} {$group < 12} {incr group} {
    lappend groups [lindex [welstep::column $table i(vg$group)] end]
}

# Code 0 steers no unit into any held drain, so its current is zero
set result [welstep::linearity [welstep::superpose 0.0 $groups]]
puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
puts [format "inl_lsb = %.4f" [dict get $result inl]]
puts [format "fullscale_ua = %.3f" [expr {255 * [dict get $result lsb] * 1e6}]]
puts [format "dnl_worst_code = %d" [dict get $result dnl_code]]
