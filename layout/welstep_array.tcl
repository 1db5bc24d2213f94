# ============================================================================
# welstep_array.tcl   Common-centroid unit array in Magic
# ============================================================================
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/
#        ihp-sg13g2.magicrc layout/welstep_array.tcl, run in the output folder

# -------------------------------------------------------------------- unit ---
# Widths and lengths of xschem/welstep_unit.sch, in um
set source_w     3.0
set source_l     7.0
set cascode_w    2.0
set cascode_l    2.0

# --------------------------------------------------------------- floorplan ---
# 17 columns by 15 rows of units, with a ring of dummies around them.
# Coordinates are in um, from the centre of the source device of unit (0, 0).
set columns      17
set rows         15

set groups {
    b0 1   b1 2   b2 4   b3 8   b4 16
    t1 32  t2 32  t3 32  t4 32  t5 32  t6 32  t7 32
}

# The offsets below follow the kit generator's device outline, which puts
# the source's gate contact on top and the cascode's below.
set source_half  [expr {$source_l / 2}]
set cascode_half [expr {$cascode_l / 2}]
set cascode_x    [expr {$source_half + 1.1 + $cascode_half}]
set drain_x      [expr {$cascode_x + $cascode_half + 0.19}]
set tie_x        [expr {-$source_half - 0.7}]
set supply_x     [expr {-$source_half - 0.19}]
set pitch_x      [expr {$source_l + $cascode_l + 2.6}]
set pitch_y      [expr {$source_w + 1.1}]

# Metal2 bias straps, 0.215 um clear of the source's contact stubs
set vbp_bottom   [expr {$source_w / 2 + 0.09}]
set vbp_top      [expr {$vbp_bottom + 0.22}]
set vbc_top      [expr {-$source_w / 2 - 0.28}]
set vbc_bottom   [expr {$vbc_top - 0.22}]

# The cascode sits low enough for its gate stub to reach the VBC strap
set cascode_y    [expr {$vbc_top + 0.18 + $cascode_w / 2}]
set drain_y      [expr {$cascode_y + 0.1}]

# Group and shield tracks on Metal4, over the source gate of every column
set track_first  [expr {-$source_half + 0.35}]
set track_pitch  0.43

# Group buses on Metal3 below the array
set bus_first    [expr {-$pitch_y / 2 - 0.5}]
set bus_pitch    1.4

# Bias spines on Metal3, left of the ring
set vbp_spine    [expr {-$source_half - 2.0}]
set vbc_spine    [expr {$vbp_spine - 1.0}]

# Supply straps and bars on Metal5
set strap_half   1.25
set bar_width    5.0

# Substrate ring around the well
set ring_space   0.7
set ring_width   0.5

if {$cascode_y + $cascode_w / 2 + 0.065 > $vbp_bottom - 0.21} {
    error "the cascode is too wide for the source, its drain stub meets VBP"
}

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via area of 0.2 by 0.62 um holds two cuts
proc via {layer x y {along y}} {
    if {$along eq "y"} {
        rect $layer [expr {$x - 0.1}] [expr {$y - 0.31}] [expr {$x + 0.1}] [expr {$y + 0.31}]
    } else {
        rect $layer [expr {$x - 0.31}] [expr {$y - 0.1}] [expr {$x + 0.31}] [expr {$y + 0.1}]
    }
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------- placement ---
source [file join [file dirname [file normalize [info script]]] .. scripts placement.tcl]
foreach unit [placement::deal $columns $rows [dict values $groups]] {
    lassign $unit group i j
    set owner($i,$j) $group
}

# The placement test reads the floorplan and the owners and stops here
if {[info exists placement_only]} {
    return
}

# ----------------------------------------------------------------- devices ---
units internal
set source  [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w $source_w l $source_l nf 1 m 1 topc 1 botc 0]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w $cascode_w l $cascode_l nf 1 m 1 topc 0 botc 1]

# Dummy gates tie to VDDA in Metal1, so the bias straps pass over them in Metal2
set dummy_source  [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w $source_w l $source_l nf 1 m 1 topc 1 botc 0 viagate 0]
set dummy_cascode [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w $cascode_w l $cascode_l nf 1 m 1 topc 0 botc 1 viagate 0]

# -------------------------------------------------------------- unit cells ---
set contact_bottom [expr {-$source_w / 2 - 0.025}]
set contact_top    [expr {$source_w / 2 - 0.165}]
set cascode_bottom [expr {$cascode_y - $cascode_w / 2 + 0.165}]

proc draw_common {source cascode} {
    global source_half cascode_x cascode_y cascode_half tie_x supply_x
    global pitch_y contact_bottom contact_top
    place $source 0 0
    place $cascode $cascode_x $cascode_y

    # source drain to cascode source
    rect metal1 [expr {$source_half + 0.04}] $cascode_y \
        [expr {$cascode_x - $cascode_half - 0.04}] [expr {$cascode_y + 0.6}]

    # Well tie beside the source, strapped to it. The ties of a column abut
    # into one strip, so the thick-oxide marker has no gaps between rows.
    set half [expr {$pitch_y / 2}]
    rect metal1 [expr {$tie_x - 0.15}] $contact_bottom [expr {-$source_half - 0.04}] $contact_top
    rect metal1 [expr {$tie_x - 0.15}] -$half [expr {$tie_x + 0.15}] $half
    rect hvnsd  [expr {$tie_x - 0.15}] -$half [expr {$tie_x + 0.15}] $half
    rect hvnsc  [expr {$tie_x - 0.08}] [expr {0.25 - $half}] [expr {$tie_x + 0.08}] [expr {$half - 0.25}]

    # supply stack from the source pad up to Metal5
    foreach layer {metal3 metal4} {
        rect $layer [expr {$supply_x - 0.15}] -0.36 [expr {$supply_x + 0.15}] 0.36
    }
    foreach layer {via2 via3 via4} {
        via $layer $supply_x 0
    }
}

load array_unit
draw_common $source $cascode

load array_dummy
draw_common $dummy_source $dummy_cascode

# gates and drain on the source
set bar_top    [expr {$contact_bottom - 0.185}]
set bar_bottom [expr {$bar_top - 0.22}]
set far_right  [expr {$drain_x + 0.15}]
rect metal1 [expr {-$source_half - 0.34}] [expr {$contact_top - 0.085}] \
    [expr {-$source_half + 0.16}] [expr {$source_w / 2 + 0.23}]
rect metal1 [expr {$tie_x - 0.15}] $bar_bottom $far_right $bar_top
rect metal1 [expr {$tie_x - 0.15}] $bar_bottom [expr {-$source_half - 0.04}] [expr {$contact_bottom + 0.075}]
rect metal1 [expr {$drain_x - 0.15}] $bar_bottom $far_right [expr {$cascode_bottom + 0.05}]

# The bar covers the whole cascode gate contact, to leave no Metal1 notch
rect metal1 [expr {$cascode_x - $cascode_half + 0.02}] $bar_bottom \
    $far_right [expr {$cascode_y - $cascode_w / 2 - 0.045}]

# ------------------------------------------------------------------ tracks ---
# A VDDA shield runs between every two neighbouring group tracks. Full
# height, the unshielded binary tracks coupled 261 to 272 fF to each other.
set group_count [expr {[llength $groups] / 2}]
set slots 0
for {set group 1} {$group < $group_count} {incr group} {
    lappend slots shield $group
}
set last_slot [expr {$track_first + ([llength $slots] - 1) * $track_pitch}]
if {$last_slot + 0.1 + 0.21 > $pitch_x + $supply_x - 0.15} {
    error "[llength $slots] tracks do not fit in a column"
}
for {set slot 0} {$slot < [llength $slots]} {incr slot} {
    set track_x([lindex $slots $slot]) [expr {$track_first + $slot * $track_pitch}]
}
set shield_slots [lsearch -all $slots shield]

# ------------------------------------------------------------------- array ---
load welstep_array
set half_columns [expr {$columns / 2}]
set half_rows    [expr {$rows / 2}]
set last_column  [expr {$columns + 1}]
set last_row     [expr {$rows + 1}]
set right        [expr {$last_column * $pitch_x}]
set top          [expr {$last_row * $pitch_y}]
set track_top    [expr {$top + 0.5}]

for {set row 0} {$row <= $last_row} {incr row} {
    for {set column 0} {$column <= $last_column} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set i [expr {$column - $half_columns - 1}]
        set j [expr {$row - $half_rows - 1}]
        if {![info exists owner($i,$j)]} {
            place array_dummy $x $y
            continue
        }
        place array_unit $x $y

        # drain to its group track
        set group $owner($i,$j)
        set track [expr {$x + $track_x($group)}]
        set drain [expr {$x + $drain_x}]
        set stub  [expr {$y + $drain_y}]
        set from  [expr {min($track, $drain) - 0.15}]
        set to    [expr {max($track, $drain) + 0.15}]
        via    via2   $drain $stub
        via    via3   $track $stub
        rect   metal3 $from [expr {$stub - 0.15}] $to [expr {$stub + 0.15}]

        # Pads closer than a Metal3 space merge into one
        if {abs($track - $drain) < 0.6} {
            rect metal3 $from [expr {$stub - 0.36}] $to [expr {$stub + 0.36}]
        } else {
            foreach centre [list $track $drain] {
                rect metal3 [expr {$centre - 0.15}] [expr {$stub - 0.36}] \
                            [expr {$centre + 0.15}] [expr {$stub + 0.36}]
            }
        }
    }
}

# one well for every unit
set well_left   [expr {$tie_x - 0.15 - 0.62}]
set well_bottom [expr {-$pitch_y / 2 - 0.62}]
set well_right  [expr {$right + $drain_x + 0.15 + 0.62}]
set well_top    [expr {$top + $pitch_y / 2 + 0.62}]
rect nwell $well_left $well_bottom $well_right $well_top

# ---------------------------------------------------------- substrate ring ---
# The ring is thick-oxide p+, like the well ties, so Magic draws one
# thick-oxide marker over the array and the ring. It keeps 0.7 um from the
# well, where NW.f1 asks for 0.62 um. The corners carry no contacts, which
# keeps the cuts of two sides apart.
set ring_inner_left   [expr {$well_left - $ring_space}]
set ring_inner_bottom [expr {$well_bottom - $ring_space}]
set ring_inner_right  [expr {$well_right + $ring_space}]
set ring_inner_top    [expr {$well_top + $ring_space}]
set ring_left         [expr {$ring_inner_left - $ring_width}]
set ring_bottom       [expr {$ring_inner_bottom - $ring_width}]
set ring_right        [expr {$ring_inner_right + $ring_width}]
set ring_top          [expr {$ring_inner_top + $ring_width}]
set cut_inset         [expr {($ring_width - 0.16) / 2}]

foreach {x1 y1 x2 y2} [list \
        $ring_left        $ring_bottom      $ring_right      $ring_inner_bottom \
        $ring_left        $ring_inner_top   $ring_right      $ring_top \
        $ring_left        $ring_bottom      $ring_inner_left $ring_top \
        $ring_inner_right $ring_bottom      $ring_right      $ring_top] {
    rect hvpsd  $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}

foreach y [list [expr {$ring_bottom + $cut_inset}] [expr {$ring_inner_top + $cut_inset}]] {
    rect hvpsc $ring_inner_left $y $ring_inner_right [expr {$y + 0.16}]
}
foreach x [list [expr {$ring_left + $cut_inset}] [expr {$ring_inner_right + $cut_inset}]] {
    rect hvpsc $x $ring_inner_bottom [expr {$x + 0.16}] $ring_inner_top
}

# ------------------------------------------------------------- bias straps ---
# Each strap meets its spine through two cuts on a Metal3 pad
set vbp_y [expr {($vbp_bottom + $vbp_top) / 2}]
set vbc_y [expr {($vbc_bottom + $vbc_top) / 2}]
for {set row 1} {$row <= $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect metal2 [expr {$vbp_spine - 0.41}] [expr {$y + $vbp_bottom}] \
        [expr {$columns * $pitch_x + $source_half}] [expr {$y + $vbp_top}]
    rect metal2 [expr {$vbc_spine - 0.41}] [expr {$y + $vbc_bottom}] \
        [expr {$columns * $pitch_x + $cascode_x + $cascode_half}] [expr {$y + $vbc_top}]
    foreach spine [list $vbp_spine $vbc_spine] offset [list $vbp_y $vbc_y] {
        via  via2   $spine [expr {$y + $offset}] x
        rect metal3 [expr {$spine - 0.36}] [expr {$y + $offset - 0.15}] \
            [expr {$spine + 0.36}] [expr {$y + $offset + 0.15}]
    }
}
set spine_bottom [expr {$pitch_y + $vbc_bottom - 0.2}]
set spine_top    [expr {$rows * $pitch_y + $vbp_top + 0.2}]
rect metal3 [expr {$vbp_spine - 0.2}] $spine_bottom [expr {$vbp_spine + 0.2}] $spine_top
rect metal3 [expr {$vbc_spine - 0.2}] $spine_bottom [expr {$vbc_spine + 0.2}] $spine_top

# ------------------------------------------------------------- group buses ---
# Every track runs from the buses to the top dummy row in every column, so
# each unit row has the same metal over it.
set bus_left   [expr {$pitch_x + $track_first - 0.15}]
set bus_right  [expr {$columns * $pitch_x + $last_slot + 0.15}]
set bus_last   [expr {$bus_first - ($group_count - 1) * $bus_pitch}]
for {set group 0} {$group < $group_count} {incr group} {
    set y [expr {$bus_first - $group * $bus_pitch}]
    rect metal3 $bus_left [expr {$y - 0.36}] $bus_right [expr {$y + 0.36}]
    for {set column 1} {$column <= $columns} {incr column} {
        set track [expr {$column * $pitch_x + $track_x($group)}]
        rect metal4 [expr {$track - 0.1}] [expr {$y - 0.36}] [expr {$track + 0.1}] $track_top
        via  via3   $track $y
    }
}

# The supply pads of a column join into a VDDA strip on Metal4, which also
# shields T7 from B0 of the next column (49 fF apart)
for {set column 1} {$column <= $last_column} {incr column} {
    set strip [expr {$column * $pitch_x + $supply_x}]
    rect metal4 [expr {$strip - 0.15}] [expr {$bus_last - 0.36}] [expr {$strip + 0.15}] $track_top
}

# A VDDA line runs between each two buses. Side by side, neighbouring buses
# coupled 25 fF of the 30 fF between their group nodes.
set bus_shields {}
for {set group 1} {$group < $group_count} {incr group} {
    set y [expr {$bus_first - ($group - 0.5) * $bus_pitch}]
    rect metal3 $bus_left [expr {$y - 0.1}] $bus_right [expr {$y + 0.1}]
    lappend bus_shields $y
}

# Shields reach Metal5 through every row's strap and the bus shields below.
# The bus shields carry no current, so their single cuts are many in
# parallel.
for {set column 1} {$column <= $columns} {incr column} {
    foreach slot $shield_slots {
        set shield [expr {$column * $pitch_x + $track_first + $slot * $track_pitch}]
        rect metal4 [expr {$shield - 0.1}] [expr {$bus_last - 0.36}] [expr {$shield + 0.1}] $track_top
        for {set row 0} {$row <= $last_row} {incr row} {
            via via4 $shield [expr {$row * $pitch_y}]
        }
        foreach y $bus_shields {
            rect via3 [expr {$shield - 0.1}] [expr {$y - 0.1}] [expr {$shield + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# ------------------------------------------------------------------ supply ---
# Each row has a Metal5 strap, joined by a bar at each side. No Metal5
# shape is wider than 30 um, which would need slits.
set bottom    [expr {$bus_last - 0.36 - 0.5}]
set left_bar  [expr {$vbc_spine - 1.0 - $bar_width}]
set right_bar [expr {$well_right + 0.5}]
for {set row 0} {$row <= $last_row} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect metal5 $left_bar [expr {$y - $strap_half}] [expr {$right_bar + $bar_width}] [expr {$y + $strap_half}]
}
rect metal5 $left_bar $bottom [expr {$left_bar + $bar_width}] [expr {$top + $strap_half}]
rect metal5 $right_bar $bottom [expr {$right_bar + $bar_width}] [expr {$top + $strap_half}]

# ------------------------------------------------------------------- ports ---
for {set group 0} {$group < $group_count} {incr group} {
    set y [expr {$bus_first - $group * $bus_pitch}]
    pin g$group [expr {$group + 1}] metal3 \
        $bus_left [expr {$y - 0.36}] [expr {$bus_left + 0.3}] [expr {$y + 0.36}]
}
pin vbp  13 metal3 [expr {$vbp_spine - 0.2}] $spine_bottom [expr {$vbp_spine + 0.2}] [expr {$spine_bottom + 0.4}]
pin vbc  14 metal3 [expr {$vbc_spine - 0.2}] $spine_bottom [expr {$vbc_spine + 0.2}] [expr {$spine_bottom + 0.4}]
pin vdda 15 metal5 $left_bar $bottom [expr {$left_bar + $bar_width}] [expr {$bottom + 1.0}]
pin vss  16 metal1 $ring_left $ring_bottom $ring_inner_left $ring_inner_bottom

# ------------------------------------------------------------------- write ---
foreach cell [list $source $cascode $dummy_source $dummy_cascode array_unit array_dummy welstep_array] {
    load $cell
    save $cell
}
load welstep_array
gds write welstep_array.gds
quit -noprompt
