# ============================================================================
# welstep_array.tcl   Common-centroid unit array in Magic
# ============================================================================
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/
#        ihp-sg13g2.magicrc layout/welstep_array.tcl, run in the output folder

# ---------------------------------------------------------------- floorplan ---
# 17 columns by 15 rows of units, with a ring of dummies around them.
# Coordinates are in um, from the centre of the source device of unit (0, 0).
set columns     17
set rows        15
set pitch_x     10.6
set pitch_y     2.7

set groups {
    b0 1   b1 2   b2 4   b3 8   b4 16
    t1 32  t2 32  t3 32  t4 32  t5 32  t6 32  t7 32
}

# Cascode centre, from the source centre
set cascode_x   5.10
set cascode_y  -0.5

# Group tracks on Metal4, over the source gate of every column
set track_first -2.255
set track_pitch  0.41

# Group buses on Metal3 below the array
set bus_first   -2.5
set bus_pitch    0.7

# Bias spines on Metal3, left of the ring
set vbp_spine   -5.0
set vbc_spine   -5.7

# Supply bars on Metal5 at both sides
set bar_width    5.0

# Substrate ring around the well
set ring_space   0.7
set ring_width   0.5

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------- devices ---
units internal
set source  [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w 1.5 l 6 nf 1 m 1 topc 1 botc 0]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w 1.0 l 2 nf 1 m 1 topc 0 botc 1]

# Dummy gates tie to VDDA in Metal1, so the bias straps pass over them in Metal2
set dummy_source  [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w 1.5 l 6 nf 1 m 1 topc 1 botc 0 viagate 0]
set dummy_cascode [magic::gencell_makecell sg13g2::sg13_hv_pmos \
    w 1.0 l 2 nf 1 m 1 topc 0 botc 1 viagate 0]

# ------------------------------------------------------------- unit cells ---
proc draw_common {source cascode} {
    place $source 0 0
    place $cascode $::cascode_x $::cascode_y

    # source drain to cascode source
    rect metal1 3.04 -0.6 4.06 0.0

    # Well tie beside the source, strapped to it. The ties of a column abut
    # into one strip, so the thick-oxide marker has no gaps between rows.
    rect metal1 -3.85 -0.775 -3.04 0.585
    rect metal1 -3.85 -1.35  -3.55 1.35
    rect hvnsd  -3.85 -1.35  -3.55 1.35
    rect hvnsc  -3.78 -1.1   -3.62 1.1

    # supply stack from the source pad up to Metal5
    rect metal3 -3.34 -0.3 -3.04 0.3
    rect metal4 -3.34 -0.3 -3.04 0.3
    rect via2   -3.29 -0.1 -3.09 0.1
    rect via3   -3.29 -0.1 -3.09 0.1
    rect via4   -3.29 -0.1 -3.09 0.1
}

load array_unit
draw_common $source $cascode

load array_dummy
draw_common $dummy_source $dummy_cascode

# gates and drain on the source
rect metal1 -3.34  0.5  -2.84  0.98
rect metal1 -3.85 -1.23  6.44 -1.02
rect metal1 -3.85 -1.23 -3.04 -0.7
rect metal1  6.14 -1.23  6.44 -0.8

# ------------------------------------------------------------- placement ---
# Every group is made of pairs placed point-symmetric about the centre,
# where the single B0 unit sits. The pairs are sorted by their distance
# from the centre and dealt to the groups at evenly spaced ranks, so each
# group also spans the whole radius. Segments that share a rank take turns
# in front, so no segment lies farther out than the others.
set half_columns [expr {$columns / 2}]
set half_rows    [expr {$rows / 2}]
set pairs {}
for {set j 0} {$j <= $half_rows} {incr j} {
    for {set i -$half_columns} {$i <= $half_columns} {incr i} {
        if {$j > 0 || $i > 0} {
            set x [expr {$i * $pitch_x}]
            set y [expr {$j * $pitch_y}]
            lappend pairs [list [expr {$x * $x + $y * $y}] [expr {atan2($y, $x)}] $i $j]
        }
    }
}
set pairs [lsort -real -index 0 [lsort -real -index 1 $pairs]]
set pair_count [llength $pairs]

set slots {}
set index 0
foreach {group size} $groups {
    set count [expr {$size / 2}]
    for {set member 0} {$member < $count} {incr member} {
        set turn [expr {($index - $member) % [llength [lsearch -all $groups $size]]}]
        lappend slots [list [expr {($member + 0.5) * $pair_count / $count}] $turn $index]
    }
    incr index
}
set slots [lsort -real -index 0 [lsort -integer -index 1 $slots]]
if {[llength $slots] != $pair_count} {
    error "[llength $slots] pair slots for $pair_count pairs"
}

set owner(0,0) 0
foreach pair $pairs slot $slots {
    lassign $pair radius angle i j
    set owner($i,$j) [lindex $slot 2]
    set owner([expr {-$i}],[expr {-$j}]) [lindex $slot 2]
}

# ----------------------------------------------------------------- array ---
load welstep_array
set last_column [expr {$columns + 1}]
set last_row    [expr {$rows + 1}]
set right       [expr {$last_column * $pitch_x}]
set top         [expr {$last_row * $pitch_y}]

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
        set reach($column,$group) $y
        set track [expr {$x + $track_first + $group * $track_pitch}]
        rect via2   [expr {$x + 6.19}]    [expr {$y - 0.5}]  [expr {$x + 6.39}]    [expr {$y - 0.3}]
        rect metal3 [expr {$track - 0.15}] [expr {$y - 0.55}] [expr {$x + 6.44}]    [expr {$y - 0.25}]
        rect via3   [expr {$track - 0.1}]  [expr {$y - 0.5}]  [expr {$track + 0.1}] [expr {$y - 0.3}]
    }
}

# one well for every unit
set well_left   -4.47
set well_bottom -1.97
set well_right  [expr {$right + 7.06}]
set well_top    [expr {$top + 1.97}]
rect nwell $well_left $well_bottom $well_right $well_top

# --------------------------------------------------------- substrate ring ---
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

# ------------------------------------------------------------ bias straps ---
# Gate straps on Metal2, clear of the source and drain pads by 0.215 um
for {set row 1} {$row <= $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect metal2 [expr {$vbp_spine - 0.25}] [expr {$y + 0.84}] \
        [expr {$columns * $pitch_x + 3.0}] [expr {$y + 1.06}]
    rect via2   [expr {$vbp_spine - 0.1}]  [expr {$y + 0.85}] \
        [expr {$vbp_spine + 0.1}] [expr {$y + 1.05}]
    rect metal2 [expr {$vbc_spine - 0.25}] [expr {$y - 1.30}] \
        [expr {$columns * $pitch_x + 6.0}] [expr {$y - 1.09}]
    rect via2   [expr {$vbc_spine - 0.1}]  [expr {$y - 1.295}] \
        [expr {$vbc_spine + 0.1}] [expr {$y - 1.095}]
}
set spine_bottom [expr {$pitch_y - 1.5}]
set spine_top    [expr {$rows * $pitch_y + 1.3}]
rect metal3 [expr {$vbp_spine - 0.2}] $spine_bottom [expr {$vbp_spine + 0.2}] $spine_top
rect metal3 [expr {$vbc_spine - 0.2}] $spine_bottom [expr {$vbc_spine + 0.2}] $spine_top

# ------------------------------------------------------------ group buses ---
# A track runs only up to the last unit of its group in that column, to
# keep the group nodes light.
set group_count [expr {[llength $groups] / 2}]
set bus_left    [expr {$pitch_x + $track_first - 0.15}]
set bus_right   [expr {$columns * $pitch_x - $track_first + 0.15}]
for {set group 0} {$group < $group_count} {incr group} {
    set y [expr {$bus_first - $group * $bus_pitch}]
    rect metal3 $bus_left [expr {$y - 0.15}] $bus_right [expr {$y + 0.15}]
    for {set column 1} {$column <= $columns} {incr column} {
        if {![info exists reach($column,$group)]} {
            continue
        }
        set track [expr {$column * $pitch_x + $track_first + $group * $track_pitch}]
        rect metal4 [expr {$track - 0.1}] [expr {$y - 0.15}] \
            [expr {$track + 0.1}] [expr {$reach($column,$group) - 0.25}]
        rect via3   [expr {$track - 0.1}] [expr {$y - 0.1}]  [expr {$track + 0.1}] [expr {$y + 0.1}]
    }
}

# ---------------------------------------------------------------- supply ---
# Each row has a 2 um Metal5 strap, joined by a bar at each side. No Metal5
# shape is wider than 30 um, which would need slits.
set bottom [expr {$bus_first - ($group_count - 1) * $bus_pitch - 0.5}]
set left_bar  [expr {$vbc_spine - 1.0 - $bar_width}]
set right_bar [expr {$right + 7.5}]
for {set row 0} {$row <= $last_row} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect metal5 $left_bar [expr {$y - 1.0}] [expr {$right_bar + $bar_width}] [expr {$y + 1.0}]
}
rect metal5 $left_bar $bottom [expr {$left_bar + $bar_width}] [expr {$top + 1.0}]
rect metal5 $right_bar $bottom [expr {$right_bar + $bar_width}] [expr {$top + 1.0}]

# ----------------------------------------------------------------- ports ---
for {set group 0} {$group < $group_count} {incr group} {
    set y [expr {$bus_first - $group * $bus_pitch}]
    pin g$group [expr {$group + 1}] metal3 \
        $bus_left [expr {$y - 0.15}] [expr {$bus_left + 0.3}] [expr {$y + 0.15}]
}
pin vbp  13 metal3 [expr {$vbp_spine - 0.2}] $spine_bottom [expr {$vbp_spine + 0.2}] [expr {$spine_bottom + 0.4}]
pin vbc  14 metal3 [expr {$vbc_spine - 0.2}] $spine_bottom [expr {$vbc_spine + 0.2}] [expr {$spine_bottom + 0.4}]
pin vdda 15 metal5 $left_bar $bottom [expr {$left_bar + $bar_width}] [expr {$bottom + 1.0}]
pin vss  16 metal1 $ring_left $ring_bottom $ring_inner_left $ring_inner_bottom

# ------------------------------------------------------------------ write ---
foreach cell [list $source $cascode $dummy_source $dummy_cascode array_unit array_dummy welstep_array] {
    load $cell
    save $cell
}
load welstep_array
gds write welstep_array.gds
quit -noprompt
