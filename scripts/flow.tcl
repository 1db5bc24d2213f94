# ============================================================================
# flow.tcl   Place and route of welstep_ctrl through ORFS
# ============================================================================

source [file join [file dirname [file normalize [info script]]] flow_report.tcl]

set root [pwd]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file normalize [file join $root build flow]]
}
set design  welstep_ctrl
set corners {slow fast}
set log     [file join $work flow.log]

# ------------------------------------------------------------------ tools ---
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        error "no $tool on the PATH"
    }
}
if {![file executable /usr/bin/time]} {
    error "no /usr/bin/time"
}
if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
    error "FLOW_HOME does not hold the ORFS Makefile"
}

# -------------------------------------------------------------------- run ---
# ORFS rebuilds only what its own rules see as stale, so every run starts
# from empty folders
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
cd $work

set command [list /usr/bin/time -f "%e %U %S" -o [file join $work flow.time] \
    make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
if {[catch {exec {*}$command > $log 2>@1} message]} {
    if {[file readable $log]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
    }
    error "the flow failed, see $log: $message"
}

# ---------------------------------------------------------------- figures ---
set variant ihp-sg13g2/$design/base
set reports [file join $work reports $variant]
set logs    [file join $work logs $variant]

set slacks [welstep::read_corner_slacks [file join $reports 6_corners.rpt] $corners]
set worst  [welstep::worst_slacks $slacks]
set final  [welstep::read_metrics [file join $logs 6_report.json]]
set route  [welstep::read_metrics [file join $logs 5_2_route.json]]
set time   [welstep::read_time [file join $work flow.time]]

# The corner sections come from the same session as the stock figures, so
# the two must agree to the digits that the metrics keep
foreach {check key} {setup finish__timing__setup__ws hold finish__timing__hold__ws} {
    set stock [welstep::metric $final $key]
    if {abs([dict get $worst $check] - $stock) > 0.01} {
        error "worst $check slack [dict get $worst $check] ns of 6_corners.rpt differs from $key = $stock"
    }
}

puts [format "setup_slack_ns = %.4f" [dict get $worst setup]]
puts [format "hold_slack_ns = %.4f" [dict get $worst hold]]
puts "route_violations = [welstep::metric $route detailedroute__route__drc_errors]"
foreach corner $corners {
    puts [format "setup_slack_%s_ns = %.4f" $corner [dict get $slacks $corner setup]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [dict get $slacks $corner hold]]
}
puts "core_area_um2 = [welstep::metric $final finish__design__core__area]"
puts "die_area_um2 = [welstep::metric $final finish__design__die__area]"
puts "cell_area_um2 = [welstep::metric $final finish__design__instance__area__stdcell]"
puts "cell_count = [welstep::metric $final finish__design__instance__count__stdcell]"
puts [format "flow_cpu_s = %.0f" [dict get $time cpu]]
puts [format "flow_wall_s = %.0f" [dict get $time wall]]
