# ============================================================================
# array_netlist.tcl   Writes the unit array netlist
# ============================================================================
# Usage: tclsh scripts/array_netlist.tcl > spice/welstep_array.spice

set groups {
    b0 1   b1 2   b2 4   b3 8   b4 16
    t1 32  t2 32  t3 32  t4 32  t5 32  t6 32  t7 32
}
set dummy_count 68

proc rule {title} {
    set line "* [string repeat - [expr {72 - [string length $title]}]] $title ---"
    return $line
}

set out {}
lappend out "* [string repeat = 76]"
lappend out "* welstep_array.spice   Segmented array of 255 unit sources"
lappend out "* [string repeat = 76]"
lappend out "* Written by scripts/array_netlist.tcl; edit the script, not this file."
lappend out ""

set ports {}
for {set index 0} {$index < [llength $groups] / 2} {incr index} {
    lappend ports g$index
}
lappend out ".subckt welstep_array [join $ports] vbp vbc vdda vss"
lappend out "* vss ties the substrate ring. No unit connects to it."

set index 0
foreach {group size} $groups {
    lappend out ""
    lappend out [rule "[string toupper $group], $size unit[expr {$size > 1 ? {s} : {}}]"]
    for {set unit 0} {$unit < $size} {incr unit} {
        lappend out [format "xu_%s_%-3d g%-3d vbp   vbc   vdda  welstep_unit" $group $unit $index]
    }
    incr index
}

lappend out ""
lappend out [rule "dummies"]
lappend out "* Off, drains on vdda, so edge units see the same neighbours"
for {set unit 0} {$unit < $dummy_count} {incr unit} {
    lappend out [format "xdummy_%-3d vdda  vdda  vdda  vdda  welstep_unit" $unit]
}

lappend out ""
lappend out ".ends welstep_array"
puts [join $out \n]
