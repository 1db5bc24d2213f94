# ============================================================================
# placement.tcl   Common-centroid placement of the unit array
# ============================================================================

namespace eval placement {}

# ---------------------------------------------------------------- dealing ---
# Deals the units of groups of the given sizes (the first group of one unit,
# the others even) over a grid of odd size. Returns {group i j} for every
# unit, with i and j counted in pitches from the centre unit.
#
# Every group above the first is made of point-symmetric pairs, so a linear
# gradient cancels in each group. The pairs are ranked by their distance
# from the centre in units of the grid's width and height, and
# dealt to the groups at evenly spaced ranks, so each group spans the whole
# radius whatever the grid's aspect ratio. Swaps of pairs between groups
# then even out each group's share of x^2, y^2 and xy, which the ranking
# alone leaves uneven (0.09 LSB under a 1% saddle).
proc placement::deal {columns rows sizes} {
    if {$columns % 2 == 0 || $rows % 2 == 0} {
        error "the grid must have an odd number of columns and rows"
    }
    if {[lindex $sizes 0] != 1} {
        error "the first group must hold the centre unit alone"
    }
    set total 0
    foreach size $sizes {
        incr total $size
    }
    if {$total != $columns * $rows} {
        error "$total units for a grid of [expr {$columns * $rows}] places"
    }
    set half_columns [expr {$columns / 2}]
    set half_rows    [expr {$rows / 2}]

    # Pairs by normalised distance, then by angle
    set pairs {}
    for {set j 0} {$j <= $half_rows} {incr j} {
        for {set i -$half_columns} {$i <= $half_columns} {incr i} {
            if {$j == 0 && $i <= 0} {
                continue
            }
            set u [expr {double($i) / $columns}]
            set v [expr {double($j) / $rows}]
            lappend pairs [list [expr {$u * $u + $v * $v}] [expr {atan2($v, $u)}] $i $j]
        }
    }
    set pairs [lsort -real -index 0 [lsort -real -index 1 $pairs]]
    set pair_count [llength $pairs]

    # Evenly spaced ranks. Groups of one size that share a rank take turns
    # in front, so none of them lies farther out than the others.
    set slots {}
    set group 0
    foreach size $sizes {
        if {$group > 0} {
            if {$size % 2 != 0} {
                error "group $group has an odd size, $size"
            }
            set count [expr {$size / 2}]
            set peers [llength [lsearch -all $sizes $size]]
            for {set member 0} {$member < $count} {incr member} {
                set turn [expr {($group - $member) % $peers}]
                lappend slots [list [expr {($member + 0.5) * $pair_count / $count}] $turn $group]
            }
        }
        incr group
    }
    set slots [lsort -real -index 0 [lsort -integer -index 1 $slots]]

    set dealt {}
    foreach pair $pairs slot $slots {
        lassign $pair radius angle i j
        lappend dealt [list [lindex $slot 2] $i $j]
    }
    set dealt [placement::balance $dealt $sizes $half_columns $half_rows]

    set units [list [list 0 0 0]]
    foreach pair $dealt {
        lassign $pair group i j
        lappend units [list $group $i $j] [list $group [expr {-$i}] [expr {-$j}]]
    }
    return $units
}

# ---------------------------------------------------------------- balance ---
# Swaps pairs between groups while a swap lowers the summed squared
# deviation of the groups' second moments from their share. The sweep
# order is fixed, so the result is the same on every run.
proc placement::balance {pairs sizes half_columns half_rows} {
    set total 0
    foreach size $sizes {
        incr total $size
    }

    set terms {}
    set sums {}
    foreach size $sizes {
        lappend sums {0.0 0.0 0.0}
    }
    set whole {0.0 0.0 0.0}
    foreach pair $pairs {
        lassign $pair group i j
        set u [expr {double($i) / $half_columns}]
        set v [expr {double($j) / $half_rows}]
        set term [list [expr {2 * $u * $u}] [expr {2 * $v * $v}] [expr {2 * $u * $v}]]
        lappend terms $term
        lset sums $group [lmap a [lindex $sums $group] b $term {expr {$a + $b}}]
        set whole [lmap a $whole b $term {expr {$a + $b}}]
    }
    set targets [lmap size $sizes {lmap w $whole {expr {$w * $size / $total}}}]

    set count [llength $pairs]
    set better 1
    while {$better} {
        set better 0
        for {set a 0} {$a < $count} {incr a} {
            for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
                set group_a [lindex $pairs $a 0]
                set group_b [lindex $pairs $b 0]
                if {$group_a == $group_b} {
                    continue
                }
                set term_a [lindex $terms $a]
                set term_b [lindex $terms $b]
                set gain 0.0
                foreach sum_a [lindex $sums $group_a] sum_b [lindex $sums $group_b] \
                        target_a [lindex $targets $group_a] target_b [lindex $targets $group_b] \
                        ta $term_a tb $term_b {
                    set before [expr {($sum_a - $target_a) ** 2 + ($sum_b - $target_b) ** 2}]
                    set after  [expr {($sum_a - $ta + $tb - $target_a) ** 2 \
                                    + ($sum_b - $tb + $ta - $target_b) ** 2}]
                    set gain [expr {$gain + $before - $after}]
                }
                if {$gain > 1e-12} {
                    lset sums $group_a [lmap s [lindex $sums $group_a] x $term_a y $term_b {expr {$s - $x + $y}}]
                    lset sums $group_b [lmap s [lindex $sums $group_b] x $term_a y $term_b {expr {$s + $x - $y}}]
                    lset pairs $a 0 $group_b
                    lset pairs $b 0 $group_a
                    set better 1
                }
            }
        }
    }
    return $pairs
}

# ----------------------------------------------------------------- reading ---
# Reads a placement file: one unit a line as group, x and y in um, and
# lines that start with # as notes. Returns {group x y} for every unit.
proc placement::read_file {path} {
    if {![file exists $path]} {
        error "no placement at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set units {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3} {
            error "line $number of $path is not group, x and y: '$line'"
        }
        lassign $line group x y
        if {![string is integer -strict $group] || $group < 0} {
            error "line $number of $path has no group number: '$line'"
        }
        foreach value [list $x $y] {
            if {![string is double -strict $value]} {
                error "line $number of $path: '$value' is not a number"
            }
        }
        lappend units [list $group $x $y]
    }
    if {[llength $units] == 0} {
        error "no unit in $path"
    }
    return $units
}

# ------------------------------------------------------------- centroids ---
# Checks that the units fill the expected group sizes, with no place used
# twice, and returns the centre of all units and each group's centroid.
proc placement::centroids {units sizes} {
    set group_count [llength $sizes]
    set counts [lrepeat $group_count 0]
    set sum_x  [lrepeat $group_count 0.0]
    set sum_y  [lrepeat $group_count 0.0]
    set all_x 0.0
    set all_y 0.0
    foreach unit $units {
        lassign $unit group x y
        if {$group >= $group_count} {
            error "unit at ($x, $y) is in group $group of $group_count"
        }
        set place [format "%.4f,%.4f" $x $y]
        if {[info exists seen($place)]} {
            error "two units at ($x, $y)"
        }
        set seen($place) 1
        lset counts $group [expr {[lindex $counts $group] + 1}]
        lset sum_x $group [expr {[lindex $sum_x $group] + $x}]
        lset sum_y $group [expr {[lindex $sum_y $group] + $y}]
        set all_x [expr {$all_x + $x}]
        set all_y [expr {$all_y + $y}]
    }
    for {set group 0} {$group < $group_count} {incr group} {
        if {[lindex $counts $group] != [lindex $sizes $group]} {
            error "group $group holds [lindex $counts $group] units, not [lindex $sizes $group]"
        }
    }
    set total [llength $units]
    set centre [list [expr {$all_x / $total}] [expr {$all_y / $total}]]
    set result {}
    foreach count $counts x $sum_x y $sum_y {
        lappend result [list [expr {$x / $count}] [expr {$y / $count}]]
    }
    return [list $centre $result]
}

# ---------------------------------------------------------------- gradient ---
# Group currents in units when every unit carries 1 + scale * f(u, v),
# where u and v are x and y over the outermost unit's distance from the
# centre along each axis.
proc placement::group_currents {units sizes centre shape scale} {
    lassign $centre centre_x centre_y
    set reach_x 0.0
    set reach_y 0.0
    foreach unit $units {
        lassign $unit group x y
        set reach_x [expr {max($reach_x, abs($x - $centre_x))}]
        set reach_y [expr {max($reach_y, abs($y - $centre_y))}]
    }
    if {$reach_x == 0.0 || $reach_y == 0.0} {
        error "the placement has no extent along x or y"
    }
    set currents [lrepeat [llength $sizes] 0.0]
    foreach unit $units {
        lassign $unit group x y
        set u [expr {($x - $centre_x) / $reach_x}]
        set v [expr {($y - $centre_y) / $reach_y}]
        switch -- $shape {
            linear_x { set field $u }
            linear_y { set field $v }
            bowl_x   { set field [expr {$u * $u}] }
            bowl_y   { set field [expr {$v * $v}] }
            bowl     { set field [expr {$u * $u + $v * $v}] }
            saddle   { set field [expr {$u * $v}] }
            default  { error "no gradient called $shape" }
        }
        lset currents $group [expr {[lindex $currents $group] + 1.0 + $scale * $field}]
    }
    return $currents
}

# Output of every code of a segmented array: the low bits drive binary
# groups 0 to bits-1 and the rest counts segments in their order.
proc placement::code_currents {currents bits} {
    set segments [expr {[llength $currents] - $bits}]
    set codes {}
    for {set code 0} {$code < (1 << $bits) * ($segments + 1)} {incr code} {
        set current 0.0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {($code >> $bit) & 1} {
                set current [expr {$current + [lindex $currents $bit]}]
            }
        }
        for {set segment 0} {$segment < ($code >> $bits)} {incr segment} {
            set current [expr {$current + [lindex $currents [expr {$bits + $segment}]]}]
        }
        lappend codes $current
    }
    return $codes
}

# Binary groups are the leading groups of 1, 2, 4 ... units that are
# smaller than the last group, which is a segment.
proc placement::binary_bits {sizes} {
    set bits 0
    foreach size $sizes {
        if {$size != (1 << $bits) || $size >= [lindex $sizes end]} {
            break
        }
        incr bits
    }
    return $bits
}

# DNL and INL in LSB under one gradient, worst over every code
proc placement::figures {units sizes shape scale} {
    lassign [placement::centroids $units $sizes] centre
    set currents [placement::group_currents $units $sizes $centre $shape $scale]
    set codes [placement::code_currents $currents [placement::binary_bits $sizes]]
    return [welstep::linearity $codes]
}

# Distance of each group's centroid from the centre, and the worst group
proc placement::worst_centroid {centre centroids} {
    lassign $centre centre_x centre_y
    set worst_group 0
    set worst -1.0
    set group 0
    foreach centroid $centroids {
        lassign $centroid x y
        set error [expr {hypot($x - $centre_x, $y - $centre_y)}]
        if {$error > $worst} {
            set worst $error
            set worst_group $group
        }
        incr group
    }
    return [list $worst_group $worst]
}

# ------------------------------------------------------------ drawn array ---
# Runs the layout script as far as its placement and returns the group
# sizes, {group x y} in um for every unit as the script draws them, and
# the pitches.
proc placement::drawn {script} {
    if {![file exists $script]} {
        error "no layout script at $script"
    }
    set child [interp create]
    try {
        $child eval {set placement_only 1}
        $child eval [list source $script]
        foreach name {groups columns rows pitch_x pitch_y} {
            if {![$child eval [list info exists $name]]} {
                error "$script sets no $name"
            }
            set $name [$child eval [list set $name]]
        }
        if {![$child eval {array exists owner}]} {
            error "$script places no unit"
        }
        set owners [$child eval {array get owner}]
    } finally {
        interp delete $child
    }

    set half_columns [expr {$columns / 2}]
    set half_rows    [expr {$rows / 2}]
    set units {}
    foreach {place group} $owners {
        lassign [split $place ,] i j
        if {abs($i) > $half_columns || abs($j) > $half_rows} {
            error "a unit of group $group lies outside the grid at ($i, $j)"
        }
        lappend units [list $group [expr {$i * $pitch_x}] [expr {$j * $pitch_y}]]
    }
    return [list [dict values $groups] $units [list $pitch_x $pitch_y]]
}
