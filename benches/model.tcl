# ============================================================================
# model.tcl   Model parameters from block runs, model against transistors
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts model_fit.tcl]
source [file join $here .. scripts decks.tcl]

set root [pwd]
set folder $::env(SIGNOFF_DIR)
set vdda $::env(SIGNOFF_VDD)
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Every run, blocks and transistors alike, is in the range of the row
set range [welstep::range_setting [expr {[info exists ::env(SIGNOFF_RANGE)] ? $::env(SIGNOFF_RANGE) : ""}]]

# ------------------------------------------------------------------ decks ---
# Every deck gets the corner's header and the listed blocks. A copy of a
# sign-off deck keeps its title and loses nothing else.
proc write_deck {name title body {includes {}}} {
    set channel [open [file join $::folder $name.spice] w]
    puts $channel $title
    foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) {*}$includes] {
        puts $channel ".include $path"
    }
    puts $channel ".option num_threads=1\n$body"
    close $channel
}

proc copy_deck {name source {includes {}} {parameters {}}} {
    set channel [open [file join $::root $source] r]
    set lines [split [read $channel] \n]
    close $channel
    set body [string map [list {$ROOT} $::root] [join [lrange $lines 1 end] \n]]
    dict for {parameter value} $parameters {
        set body [welstep::set_param $body $parameter $value]
    }
    write_deck $name [lindex $lines 0] $body $includes
}

# Each deck runs as its own single-thread ngspice, all at once, so the
# bench takes about as long as its longest deck
proc start_deck {name} {
    cd $::folder
    set channel [open |[list ngspice -b $name.spice >& $name.log] w]
    cd $::root
    return $channel
}

proc finish_deck {name channel} {
    if {[catch {close $channel} message]} {
        error "ngspice failed on $name: $message"
    }
    set channel [open [file join $::folder $name.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|Timestep too small|doAnalyses).*$} $log line]} {
        error "ngspice reported on $name: $line"
    }
    return $log
}

proc table {name} {
    welstep::read_table [file join $::folder $name]
}

# Shared bench parts: the supplies, the sink at IREF, trim code 0, test low
set supplies {
vdda   vdda  0  {vdd}
vddl   vddl  0  {vddl}
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g
}

# RANGE reaches the reference through its own latch, held open
set range_level [expr {$range ? "{vddl}" : 0}]
set reference "
xdet   safe present vdda vddl 0  welstep_detect
xref   iref vbp vbc ibias trim3 trim2 trim1 trim0 test testh testhb rangeh rangehb
+      safe vdda vddl 0  welstep_ref
vrange   range_in     0  $range_level
rrange   range_in     range_d   1k
vrangele range_le_in  0  {vddl}
rrangele range_le_in  range_le  1k
xmode    range_d range_le rangeh rangehb safe vdda vddl 0  welstep_mode
"

set trim_zero {
rtrim3 trim3 0  1k
rtrim2 trim2 0  1k
rtrim1 trim1 0  1k
rtrim0 trim0 0  1k
}

# ----------------------------------------------------------- unit source ---
# The unit's schematic on the reference block, drain swept, then the trim
write_deck unit "Welstep unit source on the reference block" "$supplies
[welstep::trim_sources 8]
rtest  test  0  1k
$reference
xunit  drain vbp vbc vdda  welstep_unit
vdrain drain 0  1.0

.control
  set wr_singlescale
  set wr_vecnames
  dc vdrain 0.5 $vdda 0.01
  wrdata unit_drain.txt i(vdrain)
  destroy all
  dc vtrim 0 15 1
  wrdata unit_trim.txt i(vdrain)
.endc
.end"

# ---------------------------------------------------------------- drivers ---
# A driver of one unit and a driver of 32 units, outputs held at 1.0 V, and
# a lone unit at 1.0 V for the current that the groups should carry
set units ""
for {set index 0} {$index < 32} {incr index} {
    append units "xlarge$index glarge vbp vbc vdda  welstep_unit\n"
}
set drivers "$supplies
$trim_zero
rtest  test  0  1k
$reference
xalone alone  vbp vbc vdda  welstep_unit
valone alone  0  1.0
xsmall gsmall vbp vbc vdda  welstep_unit
$units
rd     dset   d   1k
rle    leset  lenable  1k
xdrvs  gsmall osmall d lenable safe present vdda vddl 0  welstep_driver
xdrvl  glarge olarge d lenable safe present vdda vddl 0  welstep_driver
vout   out    0  1.0
vosmall out   osmall  0
volarge out   olarge  0
xwle   lenable 0  cparasitic  C=120f
xwd    d      0  cparasitic  C=40f
"
write_deck driver "Welstep drivers of one unit and of one segment" "$drivers
vsel   sel    0  0
bd     dset   0  v = {vddl} * u(v(sel) - 0.5)
vle    leset  0  {vddl}

.control
  set wr_singlescale
  set wr_vecnames
  dc vout 1.0 2.0 1.0 vsel 0 1 1
  wrdata driver_dc.txt i(valone) i(vosmall) i(volarge) v(gsmall) v(glarge)
.endc
.end"

# le falls at 50 ns with d low, d rises at 60 ns, le rises at 100 ns
write_deck driver_step "Welstep segment driver turned on by le" "$drivers
vd     dset   0  pwl(0 0  60n 0  61n {vddl})
vle    leset  0  pwl(0 {vddl}  50n {vddl}  51n 0  100n 0  101n {vddl})

.control
  set wr_singlescale
  set wr_vecnames
  tran 0.1n 200n
  wrdata driver_step.txt v(lenable) i(volarge)
.endc
.end"

# -------------------------------------------------------------- test path ---
# Test mode with 128 uA pushed into IOUT, then test low with IOUT at 1.0 V
set path_on "$supplies
$trim_zero
vtests tests  0  {vddl}
rtest  tests  test  1k
$reference
xpath  iout sense atb testh testhb atben safe vdda vddl 0  welstep_testpath
vatben atbens 0  {vddl}
ratben atbens atben  1k
ratb   atb    0  10meg
"
write_deck path_on "Welstep test path in test mode" "$path_on
iin    0  iout  128u

.control
  op
  print v(iout) v(sense) v(atb)
.endc
.end"
set path_off [string map {"vtests tests  0  {vddl}" "vtests tests  0  0"} $path_on]
write_deck path_off "Welstep test path off" "$path_off
vout   iout  0  1.0

.control
  op
  print i(vout)
.endc
.end"

# ------------------------------------------------------------- comparator ---
# The stdcells that COMP drives come from the kit
copy_deck comparator benches/comp_decision.spice [list $cells]

# ------------------------------------------------------------ transistors ---
copy_deck core benches/dnl.spice {} [dict create range $range]

# -------------------------------------------------------------------- run ---
set decks {core comparator unit driver driver_step path_on path_off}
foreach deck $decks {
    set running($deck) [start_deck $deck]
}
foreach deck $decks {
    set logs($deck) [finish_deck $deck $running($deck)]
}

# ------------------------------------------------------------- parameters ---
proc printed {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value]
            || ![string is double -strict $value]} {
        error "no '$name = number' in the log"
    }
    return $value
}

set drain [table unit_drain.txt]
set unit [welstep::fit_unit [welstep::column $drain v-sweep] [welstep::column $drain i(vdrain)] $vdda]
set trim_gain [welstep::fit_trim [welstep::column [table unit_trim.txt] i(vdrain)]]

# Points: off at 1.0 and 2.0 V, then on at 1.0 and 2.0 V
set dc [table driver_dc.txt]
set alone [lindex [welstep::column $dc i(valone)] 2]
# The sources sit between the common output and each driver, so the current
# that a driver delivers reads negative
lassign [lmap value [welstep::column $dc i(vosmall)] {expr {-$value}}] small_off - small_on
lassign [lmap value [welstep::column $dc i(volarge)] {expr {-$value}}] large_off - large_on
lassign [lrange [welstep::column $dc v(gsmall)] 2 3] small_low small_high
lassign [lrange [welstep::column $dc v(glarge)] 2 3] large_low large_high
set large_ideal [expr {32 * $alone * (1.0 + [dict get $unit conductance] * ($large_low - 1.0))}]
set switch_loss [expr {1.0 - $large_on / $large_ideal}]

set step [table driver_step.txt]
set times [welstep::column $step time]
set le [welstep::column $step v(lenable)]
set le_rise [lindex [welstep::crossings $times $le [expr {[lindex $le 0] / 2.0}] rise] 0]
set delivered [lmap value [welstep::column $step i(volarge)] {expr {-$value}}]
set output_rise [lindex [welstep::crossings $times $delivered [expr {$large_on / 2.0}] rise] end]
if {$le_rise eq "" || $output_rise eq ""} {
    error "the driver step shows no le edge or no output edge"
}
set driver_delay [expr {($output_rise - $le_rise) * 1e9}]

set path_iout  [printed $logs(path_on) v\\(iout\\)]
set path_sense [printed $logs(path_on) v\\(sense\\)]
set sense_resistance [expr {$path_sense / 128e-6}]
set tswitch_resistance [expr {($path_iout - $path_sense) / 128e-6}]
set testpath_leakage [expr {-[printed $logs(path_off) i\\(vout\\)]}]

set offset_low  [expr {[printed $logs(comparator) offset_cm05_mv] * 1e-3}]
set offset_high [expr {[printed $logs(comparator) offset_cm15_mv] * 1e-3}]
set hysteresis  [expr {max([printed $logs(comparator) hysteresis_cm05_mv],
                           [printed $logs(comparator) hysteresis_cm15_mv]) * 1e-3}]
if {[catch {exec tclsh [file join $root benches comp_decision_post.tcl] $folder} decisions]} {
    error "comparator decision times: $decisions"
}
set rise_delay [printed $decisions decide_rise_ns]
set fall_delay [printed $decisions decide_fall_ns]

set parameters [dict create \
    UNIT_CURRENT       [dict get $unit current] \
    TRIM_GAIN          $trim_gain \
    UNIT_CONDUCTANCE   [dict get $unit conductance] \
    HEADROOM           [dict get $unit headroom] \
    DROP_UNIT_LOW      [expr {$small_low - 1.0}] \
    DROP_UNIT_HIGH     [expr {$small_high - 2.0}] \
    DROP_GROUP_LOW     [expr {$large_low - 1.0}] \
    DROP_GROUP_HIGH    [expr {$large_high - 2.0}] \
    SWITCH_LOSS        $switch_loss \
    OFF_CURRENT_UNIT   $small_off \
    OFF_CURRENT_GROUP  $large_off \
    DRIVER_DELAY       $driver_delay \
    SENSE_RESISTANCE   $sense_resistance \
    TSWITCH_RESISTANCE $tswitch_resistance \
    TESTPATH_LEAKAGE   $testpath_leakage \
    OFFSET_LOW         $offset_low \
    OFFSET_HIGH        $offset_high \
    HYSTERESIS         $hysteresis \
    COMP_RISE_DELAY    $rise_delay \
    COMP_FALL_DELAY    $fall_delay]

# ------------------------------------------------------------------ model ---
set channel [open [file join $folder welstep_corner.sv] w]
puts $channel "// Model parameters at $::env(SIGNOFF_CORNER), range $range, written by benches/model.tcl"
puts $channel "module welstep_corner;"
puts $channel [format "  defparam welstep_model_sweep.VDDA = %.4g;" $vdda]
puts $channel "  defparam welstep_model_sweep.RANGE = 1'b$range;"
dict for {name value} [welstep::model_names $parameters $range] {
    puts $channel [format "  defparam welstep_model_sweep.model.%-28s = %.8g;" $name $value]
}
puts $channel "endmodule"
close $channel

set sources [list $root/rtl/welstep_ctrl.sv $root/model/welstep_model.sv \
    $root/benches/model_sweep.sv $folder/welstep_corner.sv]
welstep::run_icarus $folder model_sweep $sources
set model_table [table model_codes.txt]
set model [welstep::column $model_table current]

# ------------------------------------------------------------- comparison ---
set transistors [welstep::group_codes [file join $folder groups.txt]]
set comparison [welstep::model_error $model $transistors]

# ---------------------------------------------------------------- figures ---
# The names are the same in both ranges, and error_lsb counts LSB of the
# range that ran
puts "range = $range"
dict for {name value} $parameters {
    puts [format "%s = %.6g" [string tolower $name] $value]
}
puts [format "error_lsb = %.4f" [dict get $comparison error]]
puts [format "error_signed_lsb = %.4f" [dict get $comparison signed]]
puts "error_code = [dict get $comparison code]"
puts [format "model_fullscale_ua = %.4f" [expr {[lindex $model 255] * 1e6}]]
puts [format "transistor_fullscale_ua = %.4f" [expr {[lindex $transistors 255] * 1e6}]]
