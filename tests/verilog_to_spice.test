#!/usr/bin/env tclsh
# ============================================================================
# verilog_to_spice.test   Tests of the gate netlist conversion
# ============================================================================

package require tcltest
namespace import ::tcltest::*
::tcltest::configure -verbose e

# ------------------------------------------------------------------ setup ---
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts verilog_to_spice.tcl]
set cases  [file join $root tests cases]
set kit    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                 verilog_to_spice_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# Runs the converter, returns {exit_code output}
proc convert {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return [list error $output]
        }
    }
    return [list $code $output]
}

# Subckt lines without comments, continuations joined, spaces collapsed
proc spice_lines {path} {
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    close $channel
    return [lmap line $lines {regsub -all {\s+} $line { }}]
}

# Copy of a case with pieces of text replaced
proc variant {case args} {
    set channel [open [file join $::cases $case] r]
    set text [read $channel]
    close $channel
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "'$from' is not in $case"
        }
    }
    set path [file join $::scratch variant_[incr ::variants].v]
    set channel [open $path w]
    puts -nonewline $channel [string map $args $text]
    close $channel
    return $path
}
set variants 0

set order  [file join $cases verilog_to_spice_order.v]
set output [file join $scratch out.spice]

# ---------------------------------------------------------- known answers ---
test order-1 {pins follow the kit, buses flatten, supplies and tie cell} -body {
    file delete $output
    lassign [convert $order $kit $output] code text
    list $code $text [expr {[spice_lines $output] eq [spice_lines [file join $cases verilog_to_spice_order.spice]]}]
} -result {0 {pair: 6 cells, 80 transistors} 1}

test order-2 {explicit port order} -body {
    lassign [convert -ports {z q0 q1 a0 a1 rst_n clk} $order $kit $output] code
    list $code [lindex [spice_lines $output] 0]
} -result {0 {.subckt pair z q0 q1 a0 a1 rst_n clk vddl vss}}

test order-3 {supply names} -body {
    lassign [convert -power vdd_logic -ground gnd_logic $order $kit $output] code
    list $code [lindex [spice_lines $output] 0] [lindex [spice_lines $output] 4]
} -result {0 {.subckt pair clk rst_n a1 a0 q1 q0 z vdd_logic gnd_logic} {x_4_ low vdd_logic gnd_logic sg13g2_tielo}}

test order-4 {a bus declared low to high flattens in that order} -body {
    set path [variant verilog_to_spice_order.v {input [1:0] a;} {input [0:1] a;} \
                  {wire [1:0] a;} {wire [0:1] a;}]
    lassign [convert $path $kit $output] code
    list $code [lindex [spice_lines $output] 0]
} -result {0 {.subckt pair clk rst_n a0 a1 q1 q0 z vddl vss}}

test library-1 {continuation lines and parameters in the cell library} -body {
    lassign [convert [file join $cases verilog_to_spice_continued.v] \
                 [file join $cases verilog_to_spice_cells.spice] $output] code text
    list $code $text [spice_lines $output]
} -result {0 {gate: 2 cells, 4 transistors} {{.subckt gate a b y vddl vss} {xu1 y a b vddl vss cell_nand} {xu2 y vddl vss cell_load} {.ends gate}}}

test names-1 {node names that clash in case get a suffix} -body {
    set path [variant verilog_to_spice_order.v {wire low;} "wire low;\n  wire LOW;" \
                  {.L_LO(low)} {.L_LO(LOW)}]
    lassign [convert $path $kit $output] code
    list $code [lrange [spice_lines $output] 3 4]
} -result {0 {{x_3_ _abc_12_n3 state_0_ low vddl vss sg13g2_nand2_1} {x_4_ LOW_1 vddl vss sg13g2_tielo}}}

test names-2 {an internal net named like a supply is renamed} -body {
    set path [variant verilog_to_spice_order.v low vss]
    lassign [convert $path $kit $output] code
    list $code [lindex [spice_lines $output] 4]
} -result {0 {x_4_ vss_1 vddl vss sg13g2_tielo}}

test names-3 {ports split into escaped bits} -body {
    lassign [convert [file join $cases verilog_to_spice_split.v] $kit $output] code
    list $code [spice_lines $output]
} -result {0 {{.subckt split a1 a0 y0 vddl vss} {x_1_ y0 a1 a0 vddl vss sg13g2_nand2_1} {.ends split}}}

# --------------------------------------------------------------- failures ---
test fail-1 {unknown cell} -body {
    file delete $output
    lassign [convert [file join $cases verilog_to_spice_unknown_cell.v] $kit $output] code text
    list $code $text [file exists $output]
} -match glob -result {1 {*unknown cell 'sg13g2_nand7_1'*} 0}

test fail-2 {unparsed line} -body {
    file delete $output
    lassign [convert [file join $cases verilog_to_spice_garbled.v] $kit $output] code text
    list $code $text [file exists $output]
} -match glob -result {1 {*line 12: cannot parse 'always @(posedge clk) y <= a;'*} 0}

test fail-3 {missing netlist} -body {
    convert [file join $scratch absent.v] $kit $output
} -match glob -result {1 {*cannot read netlist*absent.v*}}

test fail-4 {missing cell library} -body {
    convert $order [file join $scratch absent.spice] $output
} -match glob -result {1 {*cannot read cell library*absent.spice*}}

test fail-5 {pin that the kit's cell lacks} -body {
    convert [variant verilog_to_spice_order.v {.B(low)} {.C(low)}] $kit $output
} -match glob -result {1 {*cell 'sg13g2_nand2_1' has no pin 'C'*}}

test fail-6 {missing pin} -body {
    convert [variant verilog_to_spice_order.v ".B(low),\n" ""] $kit $output
} -match glob -result {1 {*pin 'B' of '_3_' (sg13g2_nand2_1) is missing*}}

test fail-7 {constant on a pin} -body {
    convert [variant verilog_to_spice_order.v {.B(low)} {.B(1'h0)}] $kit $output
} -match glob -result {1 {*tied to 1'h0, use a tie cell*}}

test fail-8 {statement cut short} -body {
    convert [variant verilog_to_spice_order.v ".A(\\state\[0\] ),\n" ".A(\\state\[0\] )\n"] $kit $output
} -match glob -result {1 {*line 39: expected ')', found '.'*}}

test fail-9 {missing endmodule} -body {
    convert [variant verilog_to_spice_order.v endmodule {}] $kit $output
} -match glob -result {1 {*missing endmodule*}}

test fail-10 {undeclared net} -body {
    convert [variant verilog_to_spice_order.v {.L_LO(low)} {.L_LO(high)}] $kit $output
} -match glob -result {1 {*net 'high' is not declared*}}

test fail-11 {port list that does not match the netlist} -body {
    convert -ports {clk rst_n a1 a0 q1 q0} $order $kit $output
} -match glob -result {1 {*missing: z*}}

test fail-12 {output port driven by no cell} -body {
    convert [variant verilog_to_spice_order.v {.X(z)} {.X()}] $kit $output
} -match glob -result {1 {*port 'z' is not connected to any cell*}}

test fail-13 {two ports shorted by an assign} -body {
    convert [variant verilog_to_spice_order.v {assign q[0] = _1_;} {assign q[0] = z;}] $kit $output
} -match glob -result {1 {*ports 'q0' and 'z' are shorted*}}

test fail-14 {supply pin written in the netlist} -body {
    convert [variant verilog_to_spice_order.v {.L_LO(low)} {.L_LO(low), .VDD(clk)}] $kit $output
} -match glob -result {1 {*supply pin 'VDD' of '_4_'*}}

test fail-15 {second module} -body {
    set path [variant verilog_to_spice_order.v endmodule "endmodule\nmodule other(); endmodule"]
    convert $path $kit $output
} -match glob -result {1 {*only one flattened module*}}

# ---------------------------------------------------------------- summary ---
set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
