# ============================================================================
# trip_post.tcl   Trip code against the predicted code
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]

set folder $::env(SIGNOFF_DIR)
set calibration [welstep::read_figures [file join $folder calib.txt]]
set wave [welstep::read_table [file join $folder trip_wave.txt]]

set predicted [welstep::predict_trip \
    [welstep::figure $calibration threshold] \
    [welstep::figure $calibration code_low] [welstep::figure $calibration volts_low] \
    [welstep::figure $calibration code_high] [welstep::figure $calibration volts_high]]

set level [expr {[welstep::figure $calibration logic_supply] / 2.0}]
set trip [welstep::decode_sdo [welstep::column $wave time] [welstep::column $wave v(clk)] \
    [welstep::column $wave v(sdo)] [welstep::column $wave v(done)] $level]

puts "trip_code = $trip"
puts "predicted_code = $predicted"
puts "error_codes = [expr {abs($trip - $predicted)}]"
