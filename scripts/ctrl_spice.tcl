# ============================================================================
# ctrl_spice.tcl   SPICE netlist of the synthesised welstep_ctrl
# ============================================================================

namespace eval ctrl_spice {}

# ------------------------------------------------------------ kit modules ---
# One blackbox module for each .subckt line of the kit's cell netlist, with
# the pins in the subcircuit's order
proc ctrl_spice::stubs {text} {
    set modules {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt"} {
            continue
        }
        set pins [lrange $words 2 end]
        if {[llength $pins] == 0 || [string first = $line] >= 0} {
            error "cannot read the cell line '$line'"
        }
        set list [join $pins {, }]
        lappend modules "module [lindex $words 1]($list);\n  inout $list;\nendmodule"
    }
    if {[llength $modules] == 0} {
        error "no .subckt line in the cell netlist"
    }
    return [join $modules \n]\n
}

# ------------------------------------------------------------- node names ---
# write_spice names bus bits NAME.INDEX. A port bit becomes NAMEINDEX, as the
# subckt's port list spells it, and any other bit NAME_INDEX.
proc ctrl_spice::node {name ports} {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\.([0-9]+)$} $name -> base index]} {
        return $name
    }
    if {"$base$index" in $ports} {
        return $base$index
    }
    return ${base}_$index
}

# ---------------------------------------------------------------- netlist ---
# Takes the text that write_spice wrote for MODULE, puts the ports in the
# given order with the supplies last, and ties the cells' own VDD and VSS,
# which write_spice leaves as unconnected _NC nets, to the supplies
proc ctrl_spice::finish {text module ports power ground} {
    set header {}
    set cells  {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt" && [lindex $words 1] eq $module} {
            set header [lrange $words 2 end]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            lappend cells $words
        } elseif {$inside} {
            error "cannot read the netlist line '$line'"
        }
    }
    if {$header eq ""} {
        error "the netlist holds no .subckt $module"
    }

    # Ports
    set found [lmap name $header {node $name $ports}]
    if {[lsort $found] ne [lsort $ports] || [llength [lsort -unique $ports]] != [llength $ports]} {
        error "the ports of $module are '$found', not '$ports'"
    }

    # Cells
    set lines {}
    set owner [dict create]
    foreach words $cells {
        set name  [lindex $words 0]
        set cell  [lindex $words end]
        set pins  [lrange $words 1 end-1]
        set rails [lrange $pins end-1 end]
        if {[llength $pins] < 3 || ![regexp {^_NC[0-9]+ _NC[0-9]+$} $rails]} {
            error "the last two pins of $name ($cell) are '$rails', not the cell's own open supplies"
        }
        set nodes {}
        foreach pin [lrange $pins 0 end-2] {
            if {[string match _NC* $pin] || [regexp {^[0-9]+$} $pin]} {
                error "$name ($cell) has the pin node '$pin', an open or unnamed net"
            }
            set flat [node $pin $ports]
            set key [string tolower $flat]
            if {$key in [list [string tolower $power] [string tolower $ground] 0 gnd]} {
                error "the net '$pin' of $name would join a supply"
            }
            if {[dict exists $owner $key] && [dict get $owner $key] ne $pin} {
                error "the nets '[dict get $owner $key]' and '$pin' would share the node '$flat'"
            }
            dict set owner $key $pin
            lappend nodes $flat
        }
        lappend lines [list $name [concat $nodes $power $ground] $cell]
    }
    if {[llength $lines] == 0} {
        error "$module holds no cell"
    }

    # Text
    set width [tcl::mathfunc::max {*}[lmap entry $lines {string length [lindex $entry 0]}]]
    set out ".subckt $module"
    set row $out
    foreach name [concat $ports $power $ground] {
        if {[string length "$row $name"] > 78} {
            append out "\n+"
            set row +
        }
        append out " $name"
        append row " $name"
    }
    append out "\n\n"
    foreach entry $lines {
        lassign $entry name nodes cell
        append out "[format %-*s $width $name]  [join $nodes]  $cell\n"
    }
    append out "\n.ends $module\n"
    return $out
}

proc ctrl_spice::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ctrl_spice::write_file {path text} {
    set channel [open $path.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.partial $path
}

# ------------------------------------------------------------------ yosys ---
# Run by yosys -c, which passes no arguments, so the files and the port
# order come from the environment
if {[info commands yosys] ne ""} {
    yosys -import
    set build   [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
    set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set gates   $build/ctrl/welstep_ctrl.v
    set stubs   $build/ctrl/sg13g2_stdcell_pins.v
    set raw     $build/ctrl/welstep_ctrl.yosys.spice
    set netlist $build/ctrl/welstep_ctrl.spice

    ctrl_spice::write_file $stubs [ctrl_spice::stubs [ctrl_spice::read_file $kit]]
    read_verilog -lib $stubs
    read_verilog $gates
    hierarchy -check -top welstep_ctrl
    select -assert-none {welstep_ctrl/t:$*}

    # Without the top attribute write_spice keeps the module as a .subckt
    setattr -mod -unset top welstep_ctrl
    write_spice -big_endian $raw

    set text [ctrl_spice::finish [ctrl_spice::read_file $raw] welstep_ctrl \
                  $::env(CTRL_PORTS) vddl vss]
    set banner [string repeat = 76]
    set count  [regexp -all -line -nocase {^x} $text]
    ctrl_spice::write_file $netlist "* $banner
* welstep_ctrl.spice   Standard-cell netlist of welstep_ctrl
* $banner
* Written by scripts/ctrl_spice.tcl from welstep_ctrl.v, $count cells

$text"
}
