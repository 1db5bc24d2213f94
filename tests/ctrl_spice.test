# ============================================================================
# ctrl_spice.test   Cases for the SPICE netlist of welstep_ctrl
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts ctrl_spice.tcl]
set cases [file join $here cases]
set build [makeDirectory ctrl_spice_run]
file mkdir [file join $build ctrl]

proc case_text {name args} {
    set text [ctrl_spice::read_file [file join $::cases $name]]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "'$from' is not in $name"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

proc toy {ports args} {
    ctrl_spice::finish [case_text ctrl_spice_toy.spice {*}$args] toy $ports vddl vss
}

proc cell_lines {text} {
    lmap line [lsearch -all -inline -regexp [split $text \n] {^X}] {regsub -all {\s+} $line { }}
}

# Runs the yosys step on a gate netlist and returns the netlist it wrote
proc convert {gates ports} {
    set netlist [file join $::build ctrl welstep_ctrl.spice]
    file delete $netlist
    ctrl_spice::write_file [file join $::build ctrl welstep_ctrl.v] $gates
    set environment [list BUILD=$::build CTRL_PORTS=$ports PDK_ROOT=$::env(PDK_ROOT)]
    exec env {*}$environment yosys -q -c [file join $::root scripts ctrl_spice.tcl] 2>@1
    ctrl_spice::read_file $netlist
}

# ------------------------------------------------------------ kit modules ---
test stubs-1 {each cell becomes a blackbox module with its pins in kit order} -body {
    ctrl_spice::stubs [case_text ctrl_spice_cells.spice]
} -result {module sg13g2_inv_1(Y, A, VDD, VSS);
  inout Y, A, VDD, VSS;
endmodule
module sg13g2_nand2_1(Y, A, B, VDD, VSS);
  inout Y, A, B, VDD, VSS;
endmodule
}

test stubs-2 {a netlist without cells fails} -body {
    ctrl_spice::stubs [case_text ctrl_spice_cells.spice .subckt *subckt]
} -returnCodes error -result {no .subckt line in the cell netlist}

test stubs-3 {a cell line with parameters fails} -body {
    ctrl_spice::stubs [case_text ctrl_spice_cells.spice "A VDD VSS" "A VDD VSS w=1u"]
} -returnCodes error -match glob -result {cannot read the cell line*}

# ------------------------------------------------------------------ ports ---
test ports-1 {the ports follow the given order, supplies last} -body {
    lindex [split [toy {q1 q0 code1 code0 clk}] \n] 0
} -result {.subckt toy q1 q0 code1 code0 clk vddl vss}

test ports-2 {another order gives another header} -body {
    lindex [split [toy {clk code0 code1 q0 q1}] \n] 0
} -result {.subckt toy clk code0 code1 q0 q1 vddl vss}

test ports-3 {a port left out of the list fails} -body {
    toy {q1 q0 code1 clk}
} -returnCodes error -match glob -result {the ports of toy are *}

test ports-4 {a port that the module lacks fails} -body {
    toy {q1 q0 code1 code0 clk start}
} -returnCodes error -match glob -result {the ports of toy are *}

test ports-5 {a port named twice fails} -body {
    toy {q1 q0 code1 code0 clk clk}
} -returnCodes error -match glob -result {the ports of toy are *}

# ------------------------------------------------------------------ cells ---
test cells-1 {the open supplies go to power then ground, bus bits are renamed} -body {
    cell_lines [toy {clk code1 code0 q1 q0}]
} -result {{X0 n_0 code0 vddl vss sg13g2_inv_1} {X1 q0 n_0 code1 vddl vss sg13g2_nand2_1} {X2 q1 clk n_0 vddl vss sg13g2_nand2_1}}

test cells-2 {a supply pin joined to a signal fails} -body {
    toy {clk code1 code0 q1 q0} "_NC2 _NC3" "_NC2 clk"
} -returnCodes error -match glob -result {the last two pins of X1 *}

test cells-3 {an open signal pin fails} -body {
    toy {clk code1 code0 q1 q0} "X2 q.1 clk" "X2 _NC9 clk"
} -returnCodes error -match glob -result {X2 (sg13g2_nand2_1) has the pin node '_NC9'*}

test cells-4 {an unnamed net fails, since 0 would be ground} -body {
    toy {clk code1 code0 q1 q0} "X0 n.0" "X0 0"
} -returnCodes error -match glob -result {X0 (sg13g2_inv_1) has the pin node '0'*}

test cells-5 {two nets that would share a node fail} -body {
    toy {clk code1 code0 q1 q0} "X2 q.1 clk n.0" "X2 q.1 clk n_0"
} -returnCodes error -match glob -result {the nets 'n.0' and 'n_0' would share*}

test cells-6 {a net named like a supply fails} -body {
    toy {clk code1 code0 q1 q0} "X2 q.1 clk" "X2 q.1 vss"
} -returnCodes error -match glob -result {the net 'vss' of X2 would join a supply}

# ---------------------------------------------------------------- garbled ---
test garbled-1 {a netlist without the module fails} -body {
    toy {clk code1 code0 q1 q0} ".SUBCKT toy" ".SUBCKT other"
} -returnCodes error -result {the netlist holds no .subckt toy}

test garbled-2 {an unknown line inside the module fails} -body {
    toy {clk code1 code0 q1 q0} "X1 q.0" "V1 q.0"
} -returnCodes error -match glob -result {cannot read the netlist line*}

test garbled-3 {a module without cells fails} -body {
    ctrl_spice::finish ".SUBCKT toy a\n.ENDS toy\n" toy a vddl vss
} -returnCodes error -result {toy holds no cell}

# ------------------------------------------------------------------ yosys ---
test yosys-1 {the kit's pin order is kept whatever the instance's order} -body {
    cell_lines [convert [case_text ctrl_spice_gates.v] "code1 code0 clk rst_n q0 q1"]
} -result {{X0 q0 code1 code0 vddl vss sg13g2_nand2_1} {X1 n_1 code1 vddl vss sg13g2_inv_1} {X2 q1 clk n_1 rst_n vddl vss sg13g2_dfrbpq_1}}

test yosys-2 {the header carries the given order} -body {
    set text [convert [case_text ctrl_spice_gates.v] "q1 q0 rst_n clk code0 code1"]
    lsearch -inline [split $text \n] .subckt*
} -result {.subckt welstep_ctrl q1 q0 rst_n clk code0 code1 vddl vss}

test yosys-3 {a cell that the kit lacks fails} -body {
    convert [case_text ctrl_spice_gates.v sg13g2_inv_1 sg13g2_inv_9] "code1 code0 clk rst_n q0 q1"
} -returnCodes error -match glob -result {*sg13g2_inv_9*is not part of the design*}

test yosys-4 {a behavioural line left in the netlist fails} -body {
    convert [case_text ctrl_spice_gates.v \
                 "sg13g2_nand2_1 _3_ (.B(code\[0\]), .A(code\[1\]), .Y(q\[0\]));" \
                 "assign q\[0\] = ~code\[0\];"] "code1 code0 clk rst_n q0 q1"
} -returnCodes error -match glob -result {*Assertion failed*}

# ---------------------------------------------------------- built netlist ---
# spice/welstep.spice places welstep_ctrl, and benches/welstep_cosim.spice the
# wrapper, with this order
set fixed_ports {clk rst_n test start load code7 code6 code5 code4 code3 code2 code1
                 code0 range comp d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le sdo
                 done atb_en}

proc header_ports {path} {
    set text [ctrl_spice::read_file $path]
    if {![regexp -line {^\.subckt welstep_ctrl .*(\n\+.*)*} $text header]} {
        error "no .subckt welstep_ctrl in $path"
    }
    lrange [string map {+ { }} $header] 2 end
}

proc same {first second} {
    expr {[lrange $first 0 end] eq [lrange $second 0 end]}
}

test built-1 {the port order of make's CTRL_PORTS is the fixed one} -body {
    set text [ctrl_spice::read_file [file join $root mk ctrl.mk]]
    if {![regexp {CTRL_PORTS\s*:=((?:[^\n]*\\\n)*[^\n]*)} $text -> ports]} {
        error "no CTRL_PORTS in mk/ctrl.mk"
    }
    same [string map {\\ { }} $ports] $fixed_ports
} -result 1

test built-2 {the wrapper's ports follow the fixed order} -body {
    set text [ctrl_spice::read_file [file join $root rtl welstep_logic.sv]]
    set ports [lmap {- name} [regexp -all -inline -line {^\s*(?:input|output)\s+logic\s+(\w+)} $text] {set name}]
    same $ports $fixed_ports
} -result 1

test built-3 {the built netlist has the fixed order, supplies last} -body {
    same [header_ports [file join $root build ctrl welstep_ctrl.spice]] [concat $fixed_ports vddl vss]
} -result 1

test built-4 {a header with a port moved is told apart} -body {
    set path [file join $build moved.spice]
    ctrl_spice::write_file $path ".subckt welstep_ctrl [lreplace $fixed_ports 13 13] range vddl vss\n.ends\n"
    same [header_ports $path] [concat $fixed_ports vddl vss]
} -result 0

test built-5 {a missing header fails} -body {
    set path [file join $build empty.spice]
    ctrl_spice::write_file $path "* nothing\n"
    header_ports $path
} -returnCodes error -match glob -result {no .subckt welstep_ctrl in *}

cleanupTests
