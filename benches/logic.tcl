# ============================================================================
# logic.tcl   Logic, reset and chip testbenches in Icarus
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts summary.tcl]

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic]
}
file mkdir $folder
cd $root

set testbench tests/ctrl/welstep_logic_tb.sv
set reset     tests/ctrl/welstep_reset_tb.sv
set chip      tests/ctrl/welstep_chip_tb.sv
set model     model/welstep_model.sv
set view      model/welstep.sv
set rtl       rtl/welstep_ctrl.sv

# ---------------------------------------------------------------- compile ---
proc compile {name top sources options} {
    foreach path $sources {
        if {![file readable $path]} {
            error "$name: no source at $path"
        }
    }
    set image [file join $::folder $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 {*}$options -s $top -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    return $image
}

# ------------------------------------------------------------------- run ---
# Every testbench ends with its summary, and prints one line for each
# failed check, which must agree with the count
proc simulate {name image names marker} {
    set log [file join $::folder $name.log]
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "vvp failed on $name, see $log: $message"
    }
    set counts [welstep::read_testbench $log $names $marker]

    set lines [welstep::marked_lines $log $marker]
    foreach line [lrange $lines 0 19] {
        puts "$name: $line"
    }
    if {[llength $lines] > 20} {
        puts "$name: [expr {[llength $lines] - 20}] more in $log"
    }
    return $counts
}

# -------------------------------------------------------------- testbenches ---
set image [compile logic_rtl welstep_logic_tb [list $testbench $model $rtl] -Wall]
set logic [simulate logic_rtl $image {checks failures} FAIL]

set image [compile reset_rtl welstep_reset_tb [list $reset $model $rtl] -Wall]
set reset_rtl [simulate reset_rtl $image {checks unknown_outputs} UNKNOWN]

set image [compile chip_rtl welstep_chip_tb [list $chip $view $model $rtl] -Wall]
set chip_rtl [simulate chip_rtl $image {chip_checks chip_failures} FAIL]

# The netlist and its cell copies come from make. The testbench comes first,
# so the netlist takes its timescale.
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set, so the kit's flip-flop primitives can't be found"
}
set primitives $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
set netlist [list build/ctrl/welstep_ctrl.v build/ctrl/sg13g2_functional.v $primitives]
set image [compile reset_gates welstep_reset_tb [list $reset $model {*}$netlist] -Wno-timescale]
set reset_gates [simulate reset_gates $image {checks unknown_outputs} UNKNOWN]

set image [compile chip_gates welstep_chip_tb [list $chip $view $model {*}$netlist] -Wno-timescale]
set chip_gates [simulate chip_gates $image {chip_checks chip_failures} FAIL]

# ---------------------------------------------------------------- figures ---
puts "failures = [dict get $logic failures]"
puts "checks = [dict get $logic checks]"
puts "unknown_outputs = [expr {[dict get $reset_rtl unknown_outputs] + [dict get $reset_gates unknown_outputs]}]"
puts "reset_checks = [expr {[dict get $reset_rtl checks] + [dict get $reset_gates checks]}]"
puts "chip_failures = [expr {[dict get $chip_rtl chip_failures] + [dict get $chip_gates chip_failures]}]"
puts "chip_checks = [expr {[dict get $chip_rtl chip_checks] + [dict get $chip_gates chip_checks]}]"
