# ============================================================================
# yield.tcl   DNL, INL and trim over model mismatch samples
# ============================================================================
# Usage: tclsh sweeps/yield.tcl CORNER [SAMPLES] [RANGE]

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_fit.tcl]
source [file join $root scripts run_block.tcl]
source [file join $root scripts decks.tcl]

lassign $argv corner samples range
if {$samples eq ""} {
    set samples 1000
}
if {![string is integer -strict $samples] || $samples < 1} {
    error "sample count '$samples' is not a whole number"
}
set range [welstep::range_setting $range]
set ::env(PDK) ihp-sg13g2
set folder [file join $root build sweeps yield_${corner}_range$range]
file mkdir $folder
set vdda [lindex [dict get $welstep::block_corners $corner] 3]

# Full scale of the range, and its own copies of the model's parameters
set fullscale [expr {$range ? 31.875e-6 : 255e-6}]
set prefix [expr {$range ? "LOW_RANGE_" : ""}]

# Seeds of the block runs and of the model's draws
set block_seeds 16
set first_seed  1000
set units       128

# ------------------------------------------------------------ block runs ---
# 128 unit schematics on one reference block, drains at 1.0 V, with RANGE
# through its own latch. Seed 0 is the corner without mismatch and sweeps
# the sixteen trim codes for the trim gain. The mismatch seeds need only
# trim 0, and each trim point costs a gmin stepping on the reference.
set body "Welstep unit spread on one reference block
.include \$ROOT/build/xschem/welstep_detect.spice
.include \$ROOT/build/xschem/welstep_mode.spice
.include \$ROOT/build/xschem/welstep_ref.spice
.include \$ROOT/build/xschem/welstep_unit.spice
* The sign-off options, without which the trim sweep stalls near code 10
.option reltol=1e-4 rshunt=1e12 klu
vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g
[welstep::trim_sources 8]
rtest  test  0  1k
vrange   range_in     0  [expr {$range ? "{vddl}" : 0}]
rrange   range_in     range_d   1k
vrangele range_le_in  0  {vddl}
rrangele range_le_in  range_le  1k
xdet   safe present vdda vddl 0  welstep_detect
xmode  range_d range_le rangeh rangehb safe vdda vddl 0  welstep_mode
xref   iref vbp vbc ibias trim3 trim2 trim1 trim0 test testh testhb rangeh rangehb safe
+      vdda vddl 0  welstep_ref
"
set probes {}
for {set index 0} {$index < $units} {incr index} {
    append body "xu$index d$index vbp vbc vdda  welstep_unit\nvu$index d$index 0  1.0\n"
    lappend probes i(vu$index)
}

set spreads {}
for {set seed 0} {$seed <= $block_seeds} {incr seed} {
    set first [expr {$seed == 0 ? 0 : 8}]
    set last  [expr {$seed == 0 ? 15 : 8}]
    set run [file join $folder block_$seed]
    file mkdir $run
    set channel [open [file join $run run.sp] w]
    puts $channel [welstep::block_deck "$body
.control
  set wr_singlescale
  set wr_vecnames
  dc vtrim $first $last 1
  wrdata spread.txt [join $probes]
.endc
.end" $corner $seed $root]
    close $channel
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $run
    cd $run
    if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
        error "ngspice failed on the block run at seed $seed: $message"
    }
    cd $root
    set table [welstep::read_table [file join $run spread.txt]]
    if {[llength [welstep::column $table v-sweep]] != $last - $first + 1} {
        error "the block run at seed $seed holds no trim codes $first to $last"
    }
    lappend spreads [lmap probe $probes {welstep::column $table $probe}]
}

# ------------------------------------------------------------ unit spread ---
# Each unit against its own run's mean gives the unit sigma. The spread of
# the run means, less what 128 units leave of the unit sigma, is the
# reference's share.
proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

set nominal_curve {}
for {set code 0} {$code < 16} {incr code} {
    lappend nominal_curve [mean [lmap unit [lindex $spreads 0] {lindex $unit $code}]]
}
set unit_current [lindex $nominal_curve 8]
set trim_gain [welstep::fit_trim $nominal_curve]

set squares 0.0
set count 0
set ratios {}
foreach spread [lrange $spreads 1 end] {
    set currents [lmap unit $spread {lindex $unit 0}]
    set run_mean [mean $currents]
    foreach current $currents {
        set squares [expr {$squares + ($current / $run_mean - 1.0) ** 2}]
        incr count
    }
    lappend ratios [expr {$run_mean / $unit_current}]
}
set unit_sigma [expr {sqrt($squares / ($count - $block_seeds))}]
set ratio_mean [mean $ratios]
set ratio_variance [expr {[tcl::mathop::+ {*}[lmap ratio $ratios {expr {($ratio - $ratio_mean) ** 2}}]] / ($block_seeds - 1)}]
set reference_sigma [expr {sqrt(max(0.0, $ratio_variance - $unit_sigma ** 2 / $units))}]

# ------------------------------------------------------------ model runs ---
set channel [open [file join $folder welstep_yield_corner.sv] w]
puts $channel "// Mismatch at $corner, range $range, written by sweeps/yield.tcl"
puts $channel "module welstep_yield_corner;"
foreach {name value} [list SAMPLES $samples FIRST_SEED $first_seed VDDA $vdda RANGE 1'b$range] {
    puts $channel "  defparam welstep_yield_tb.$name = $value;"
}
foreach {name value} [list UNIT_CURRENT $unit_current TRIM_GAIN $trim_gain \
                          UNIT_SIGMA $unit_sigma REFERENCE_SIGMA $reference_sigma] {
    puts $channel [format "  defparam welstep_yield_tb.model.%s%s = %.8g;" $prefix $name $value]
}
puts $channel "endmodule"
close $channel

set sources [list $root/rtl/welstep_ctrl.sv $root/model/welstep_model.sv \
    $root/sweeps/welstep_yield_tb.sv $folder/welstep_yield_corner.sv]
welstep::run_icarus $folder yield $sources

# ---------------------------------------------------------------- figures ---
set table [welstep::read_table [file join $folder yield.txt]]
if {[llength [welstep::column $table sample]] != $samples} {
    error "the yield sweep holds [llength [welstep::column $table sample]] samples, not $samples"
}
set dnl_values {}
set inl_values {}
set before_values {}
set after_values {}
set failures 0
set stretch_failures 0
for {set sample 0} {$sample < $samples} {incr sample} {
    set currents {}
    for {set code 0} {$code < 256} {incr code} {
        lappend currents [lindex [dict get $table code_$code] $sample]
    }
    set trims {}
    for {set offset 0} {$offset < 16} {incr offset} {
        lappend trims [lindex [dict get $table trim_$offset] $sample]
    }
    set result [welstep::linearity $currents]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    set search [welstep::bisect_trim $trims $fullscale]
    lappend dnl_values $dnl
    lappend inl_values $inl
    lappend before_values [expr {100.0 * ([lindex $trims 8] - $fullscale) / $fullscale}]
    lappend after_values [expr {100.0 * ([dict get $search current] - $fullscale) / $fullscale}]
    if {$dnl > 0.6 || $inl > 1.0} {
        incr failures
    }
    if {$dnl > 0.35} {
        incr stretch_failures
    }
}

set dnl_sorted [lsort -real $dnl_values]
puts "corner = $corner"
puts "range = $range"
puts "samples = $samples"
puts [format "unit_sigma_pct = %.3f" [expr {100.0 * $unit_sigma}]]
puts [format "reference_sigma_pct = %.3f" [expr {100.0 * $reference_sigma}]]
puts [format "unit_current_ua = %.5f" [expr {$unit_current * 1e6}]]
puts [format "trim_gain = %.6f" $trim_gain]
puts [format "dnl_worst_lsb = %.4f" [lindex $dnl_sorted end]]
puts [format "dnl_median_lsb = %.4f" [lindex $dnl_sorted [expr {$samples / 2}]]]
puts [format "inl_worst_lsb = %.4f" [tcl::mathfunc::max {*}$inl_values]]
puts "failures = $failures"
puts [format "yield_pct = %.2f" [expr {100.0 * ($samples - $failures) / $samples}]]
puts "stretch_failures = $stretch_failures"
puts [format "before_min_pct = %.3f" [tcl::mathfunc::min {*}$before_values]]
puts [format "before_max_pct = %.3f" [tcl::mathfunc::max {*}$before_values]]
puts [format "after_min_pct = %.3f" [tcl::mathfunc::min {*}$after_values]]
puts [format "after_max_pct = %.3f" [tcl::mathfunc::max {*}$after_values]]
