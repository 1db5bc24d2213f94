# ============================================================================
# dnl_post.tcl   DNL and INL from the group currents
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

set result [welstep::linearity [welstep::group_codes [file join $::env(SIGNOFF_DIR) groups.txt]]]
puts [format "dnl_lsb = %.4f" [dict get $result dnl]]
puts [format "inl_lsb = %.4f" [dict get $result inl]]
puts [format "lsb_ua = %.5f" [expr {[dict get $result lsb] * 1e6}]]
puts [format "dnl_worst_code = %d" [dict get $result dnl_code]]
puts [format "inl_worst_code = %d" [dict get $result inl_code]]
