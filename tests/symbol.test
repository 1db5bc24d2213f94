# ============================================================================
# symbol.test   Port order of the welstep symbol
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

# ------------------------------------------------------------------ cards ---
# SPICE cards with their continuation lines joined, comments dropped
proc cards {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set cards {}
    foreach line $lines {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {[llength $cards] == 0} {
                error "$path begins with a continuation line"
            }
            lset cards end "[lindex $cards end] $rest"
        } else {
            lappend cards $line
        }
    }
    lmap card $cards {regexp -all -inline {\S+} $card}
}

proc subckt_ports {path name} {
    set found [lsearch -all -inline -index 1 -exact \
        [lsearch -all -inline -index 0 -nocase -exact [cards $path] .subckt] $name]
    if {[llength $found] != 1} {
        error "$path defines .subckt $name [llength $found] times"
    }
    lrange [lindex $found 0] 2 end
}

# Nodes of one instance, which must call the named subcircuit
proc instance_nodes {path instance subckt} {
    set found [lsearch -all -inline -index 0 -exact [cards $path] $instance]
    if {[llength $found] != 1} {
        error "$path holds instance $instance [llength $found] times"
    }
    set card [lindex $found 0]
    if {[lindex $card end] ne $subckt} {
        error "$instance calls [lindex $card end], not $subckt"
    }
    lrange $card 1 end-1
}

proc check_ports {ports nodes} {
    if {[llength $nodes] != [llength $ports]} {
        error "[llength $nodes] nodes for [llength $ports] ports"
    }
    foreach port $ports node $nodes {
        if {$node ne $port} {
            error "port $port meets node $node"
        }
    }
    return [llength $ports]
}

# ---------------------------------------------------------------- netlist ---
# xschem runs in the xschem folder, where it finds welstep.sym. Without
# ~/.xschem it can exit 1 and write nothing, and the kit's xschemrc reads
# its files from the folder that PDK names.
proc netlist {schematic folder} {
    global root
    file mkdir [file join $::env(HOME) .xschem] $folder
    set netlist [file join $folder [file rootname [file tail $schematic]].spice]
    file delete $netlist
    set ::env(PDK) ihp-sg13g2
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    set here [pwd]
    cd [file join $root xschem]
    set status [catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set undo_type memory} -o $folder $schematic 2>@1} message]
    cd $here
    if {$status} {
        error "xschem failed on $schematic: $message"
    }
    return $netlist
}

set ports [subckt_ports [file join $root spice welstep.spice] welstep]

# ------------------------------------------------------------------ cases ---
test symbol-1 {the top-level subckt gives its ports} -body {
    set ports
} -result {iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0 range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl vss}

test symbol-2 {the placed symbol netlists in the subckt's port order} -body {
    set netlist [netlist [file join $cases symbol_place.sch] [file join $root build tests symbol]]
    check_ports $ports [instance_nodes $netlist x1 welstep]
} -result 27

test symbol-3 {the netlist leaves the subckt to spice/welstep.spice} -body {
    set netlist [netlist [file join $cases symbol_place.sch] [file join $root build tests symbol]]
    llength [lsearch -all -index 1 -exact \
        [lsearch -all -inline -index 0 -nocase -exact [cards $netlist] .subckt] welstep]
} -result 0

test symbol-4 {two swapped pins fail} -body {
    check_ports $ports [instance_nodes [file join $cases symbol_swapped.spice] x1 welstep]
} -returnCodes error -result {port trim1 meets node trim0}

test symbol-5 {a missing pin fails} -body {
    check_ports $ports [instance_nodes [file join $cases symbol_missing.spice] x1 welstep]
} -returnCodes error -result {26 nodes for 27 ports}

test symbol-6 {an instance of another subckt fails} -body {
    instance_nodes [file join $cases symbol_missing.spice] x1 welstep_core
} -returnCodes error -result {x1 calls welstep, not welstep_core}

test symbol-7 {an absent netlist or subckt fails} -body {
    list [catch {cards [file join $cases no_such_netlist.spice]}] \
        [catch {subckt_ports [file join $root spice welstep.spice] welstep_top}]
} -result {1 1}

test symbol-8 {a placement from before the RANGE pin fails} -body {
    check_ports $ports [instance_nodes [file join $cases symbol_no_range.spice] x1 welstep]
} -returnCodes error -result {26 nodes for 27 ports}

cleanupTests
