# ============================================================================
# functional_cells.test   Cases for the functional kit cell models
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts functional_cells.tcl]
source $script
set cases [file join $here cases]

proc convert_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    functional::convert $text
}

# ------------------------------------------------------------- conversion ---
test convert-1 {specify blocks are dropped} -body {
    set text [convert_case functional_cells_ok.v]
    list [regexp -all {specify|setuphold|ifnone} $text] [regexp -all {endmodule} $text]
} -result {0 2}

test convert-2 {each delayed net is tied to its own pin} -body {
    set text [convert_case functional_cells_ok.v]
    regexp -all -inline {assign delayed_\w+ = \w+;} $text
} -result {{assign delayed_D = D;} {assign delayed_CLK = CLK;}}

test convert-3 {the ties stand inside their module} -body {
    set text [convert_case functional_cells_ok.v]
    set dff [string range $text [string first "module demo_dff" $text] end]
    list [string first "assign delayed_D" $text] [expr {[string first "assign delayed_D" $dff] > 0}] \
        [expr {[string first "endmodule" $dff] > [string first "assign delayed_CLK" $dff]}]
} -match glob -result {* 1 1}

test convert-4 {a cell with no delayed net gets no tie} -body {
    set text [convert_case functional_cells_ok.v]
    set inverter [string range $text 0 [string first "endmodule" $text]]
    regexp -all {assign} $inverter
} -result 0

test convert-5 {the function and comments are kept} -body {
    set text [convert_case functional_cells_ok.v]
    list [regexp -all {not \(Y, A\);} $text] [regexp -all {module name} $text]
} -result {1 1}

# ---------------------------------------------------------- broken input ---
test broken-1 {a specify block with no end fails} -body {
    convert_case functional_cells_open_specify.v
} -returnCodes error -result {specify block in demo_buf has no endspecify}

test broken-2 {a module with no end fails} -body {
    convert_case functional_cells_open_module.v
} -returnCodes error -match glob -result {module demo_buf has no endmodule*}

test broken-3 {text with no module fails} -body {
    functional::convert "// nothing here\n"
} -returnCodes error -result {no module found}

test broken-4 {a missing file fails} -body {
    exec tclsh $script [file join $cases no_such_cells.v] [file join [temporaryDirectory] out.v]
} -returnCodes error -match glob -result {*no_such_cells.v*}

cleanupTests
