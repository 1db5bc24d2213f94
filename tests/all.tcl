# ============================================================================
# all.tcl   Runs every tcltest file and the logic testbench
# ============================================================================

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# ---------------------------------------------------------------- tcltest ---
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name printed no tcltest summary"
        continue
    }
    if {$skip > 0} {
        lappend broken "$name skipped $skip cases"
    }
    if {$total == 0} {
        lappend broken "$name ran no case"
    }
    incr passed $pass
    incr failed $fail
}

# ------------------------------------------------------------------ logic ---
# The testbench runs on the RTL and on the synthesised gates
foreach name {welstep_ctrl_tb welstep_gates_tb} {
    set bench [file join $here .. build ctrl $name.vvp]
    if {![file exists $bench]} {
        lappend broken "no logic testbench at $bench"
        continue
    }
    catch {exec vvp -n $bench 2>@1} output
    puts "$name: $output"
    if {![regexp {ctrl_tb: (\d+) passed, (\d+) failed} $output -> pass fail]} {
        lappend broken "$name printed no result"
    } else {
        incr passed $pass
        incr failed $fail
    }
}

foreach line $broken {
    puts "broken: $line"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
