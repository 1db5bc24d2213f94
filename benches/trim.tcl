# ============================================================================
# trim.tcl   Full-scale error before and after the trim search
# ============================================================================

source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts decks.tcl]

set root [pwd]
set folder $::env(SIGNOFF_DIR)
set range [welstep::signoff_range]
set target [expr {$range ? 31.875e-6 : 255e-6}]

# ------------------------------------------------------------------- deck ---
# All sixteen trim codes in one sweep at code 255 and 1.0 V, in gray order
# so that each point flips one trim bit; the bisection then reads its
# probes from the sweep. RANGE comes from the row, and is
# low where the row sets none.
set deck [open [file join $folder trim.spice] w]
puts $deck "Welstep full-scale current against trim code
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include $root/spice/welstep.spice

vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

[welstep::trim_sources 0 gray]

vones  ones  0  {vddl}
rle    ones  lenable  1k
vrange rangein  0  {$range * vddl}
rdrange rangein drange  1k"
for {set bit 0} {$bit < 12} {incr bit} {
    puts $deck "rd$bit   ones  d$bit  1k"
}
puts $deck "rtest  test  0  1k
ratben atb_en 0 1k
vthr   vthr  0  1.0
ratb   atb   0  1meg
vout   iout  0  1.0
xdut   iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+      d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange lenable comp vdda vddl 0  welstep_core
ccomp  comp  0  5f

.control
  set wr_singlescale
  set wr_vecnames
  dc vtrim 0 15 1
  wrdata trim.txt i(vout)
  rusage time
.endc
.end"
close $deck

# -------------------------------------------------------------------- run ---
file delete [file join $folder trim.txt]
cd $folder
if {[catch {exec ngspice -b trim.spice > trim.log 2>@1} message]} {
    error "ngspice failed on the trim sweep: $message"
}
set table [welstep::read_table [file join $folder trim.txt]]
set currents [welstep::column $table i(vout)]
if {[llength $currents] != 16} {
    error "the trim sweep holds [llength $currents] points, not 16"
}
set currents [welstep::trim_by_code $currents gray]

# ---------------------------------------------------------------- figures ---
set untrimmed [lindex $currents 8]
set search [welstep::bisect_trim $currents $target]
puts [format "before_pct = %.3f" [expr {100.0 * ($untrimmed - $target) / $target}]]
puts [format "after_pct = %.3f" [expr {100.0 * ([dict get $search current] - $target) / $target}]]
puts "trim_code = [dict get $search code]"
puts [format "step_pct = %.3f" [expr {100.0 * ([lindex $currents 15] - [lindex $currents 0]) / 15 / $target}]]
puts "trim_s = [welstep::printed [welstep::read_text [file join $folder trim.log]] {Total analysis time \(seconds\)}]"
