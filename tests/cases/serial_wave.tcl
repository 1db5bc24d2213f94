# ============================================================================
# serial_wave.tcl   Writes serial-output waveforms for the trip cases
# ============================================================================
# Usage: tclsh tests/cases/serial_wave.tcl CODE DONE_RISES FILE
# The clock has a 2 us period with rising edges from 2 us on. The code
# fills the eight periods from the first rising edge, MSB first, and DONE
# rises at the ninth edge unless DONE_RISES is 0.

proc serial_wave {code done_rises} {
    set period 2e-6
    set first 2e-6
    set step 0.1e-6
    set rows [list "# Written by tests/cases/serial_wave.tcl" \
        [format "%-16s%-16s%-16s%-16s" time v(clk) v(sdo) v(done)]]
    set count [expr {int(round(($first + 10 * $period) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set moment [expr {$index * $step}]
        set phase [expr {($moment - $first) / $period}]
        set period_index [expr {int(floor($phase + 1e-9))}]
        set clock [expr {$moment >= $first && $phase - $period_index < 0.5 ? 1.2 : 0.0}]
        set bit 0
        if {$period_index >= 0 && $period_index < 8} {
            set bit [expr {($code >> (7 - $period_index)) & 1}]
        }
        set done [expr {$done_rises && $period_index >= 8 ? 1.2 : 0.0}]
        lappend rows [format "% .8e % .8e % .8e % .8e" $moment $clock [expr {1.2 * $bit}] $done]
    }
    return [join $rows \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv code done_rises path
    set channel [open $path w]
    puts $channel [serial_wave $code $done_rises]
    close $channel
}
