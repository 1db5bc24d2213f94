# ============================================================================
# placement.test   Centroids and gradient errors of the drawn array
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set root   [file dirname $here]
set cases  [file join $here cases]
set layout [file join $root layout welstep_array.tcl]
source [file join $root scripts measure.tcl]
source [file join $root scripts placement.tcl]

# ----------------------------------------------------------------- limits ---
# Every group is built of point-symmetric pairs, so its centroid is the
# centre to rounding. The smallest trade between two segments moves both
# centroids by a pitch over 32 (0.13 um), far above 1 nm.
set centroid_limit 0.001

# A linear gradient cancels exactly. The smallest trade between two
# segments, one pitch along x, leaves 0.0012 LSB under 1%.
set linear_limit 1e-4

# A 1% bowl may take 0.02 LSB, a thirtieth of the DNL limit
set bowl_limit 0.02

set scale 0.01

proc near {a b {tolerance 1e-4}} {
    expr {abs($a - $b) <= $tolerance}
}

proc shape_figures {units sizes shape} {
    set result [placement::figures $units $sizes $shape $::scale]
    return [list [format %.4f [dict get $result dnl_signed]] [dict get $result dnl_code] \
                 [format %.4f [dict get $result inl_signed]] [dict get $result inl_code]]
}

# Every limit that the placement misses, as one line each
proc misses {units sizes} {
    set misses {}
    lassign [placement::centroids $units $sizes] centre centroids
    if {hypot([lindex $centre 0], [lindex $centre 1]) > $::centroid_limit} {
        lappend misses [format "the units' centre lies at (%.4f, %.4f) um" {*}$centre]
    }
    set group 0
    foreach centroid $centroids {
        set error [expr {hypot([lindex $centroid 0], [lindex $centroid 1])}]
        if {$error > $::centroid_limit} {
            lappend misses [format "group %d centroid %.4f um off" $group $error]
        }
        incr group
    }
    foreach shape {linear_x linear_y bowl_x bowl_y bowl} {
        set limit [expr {[string match linear* $shape] ? $::linear_limit : $::bowl_limit}]
        set result [placement::figures $units $sizes $shape $::scale]
        foreach figure {dnl inl} {
            if {[dict get $result $figure] > $limit} {
                lappend misses [format "%s %s %.4f LSB" $shape $figure [dict get $result $figure]]
            }
        }
    }
    return $misses
}

# Copies the layout script and the placement procedures beside each other
# and applies a patch to the copy
proc patched_copy {patch} {
    close [file tempfile folder]
    file delete $folder
    file mkdir [file join $folder layout] [file join $folder scripts]
    file copy $::layout [file join $folder layout]
    file copy [file join $::root scripts placement.tcl] [file join $folder scripts]
    exec patch --quiet --forward -p1 -d $folder -i $patch
    return $folder
}

# ------------------------------------------------------------ known answers ---
# Under a 1% bowl along x, groups 1, 3 and 4 carry 2.02 units and group 2
# carries 2, so the LSB is 9.06/9 and code 2 steps by 1.02.
test placement-1 {three by three: centroids at the centre} -body {
    set units [placement::read_file [file join $cases placement_tiny.txt]]
    lassign [placement::centroids $units {1 2 2 2 2}] centre centroids
    list $centre [placement::worst_centroid $centre $centroids]
} -result {{0.0 0.0} {0 0.0}}

test placement-2 {three by three: a linear gradient cancels} -body {
    set units [placement::read_file [file join $cases placement_tiny.txt]]
    list [shape_figures $units {1 2 2 2 2} linear_x] [shape_figures $units {1 2 2 2 2} linear_y]
} -result {{0.0000 1 0.0000 0} {0.0000 1 0.0000 0}}

test placement-3 {three by three: bowl along x} -body {
    set units [placement::read_file [file join $cases placement_tiny.txt]]
    shape_figures $units {1 2 2 2 2} bowl_x
} -result {0.0132 2 -0.0132 5}

# Along y, groups 2, 3 and 4 carry 2.02 units and group 1 carries 2
test placement-4 {three by three: bowl along y} -body {
    set units [placement::read_file [file join $cases placement_tiny.txt]]
    shape_figures $units {1 2 2 2 2} bowl_y
} -result {0.0132 4 -0.0199 3}

# Round bowl: 2.02, 2.02, 2.04 and 2.04 units, LSB 9.12/9
test placement-5 {three by three: round bowl} -body {
    set units [placement::read_file [file join $cases placement_tiny.txt]]
    shape_figures $units {1 2 2 2 2} bowl
} -result {0.0263 6 -0.0263 5}

# Groups 1 and 2 carry 1.99 and 2.01 units under the gradient along x, so
# codes 2 and 4 step by 0.99 and 1.01
test placement-6 {three by three: a trade moves both centroids} -body {
    set units [placement::read_file [file join $cases placement_tiny_swapped.txt]]
    lassign [placement::centroids $units {1 2 2 2 2}] centre centroids
    lassign [placement::worst_centroid $centre $centroids] group error
    list $centroids $group [format %.4f $error] [misses $units {1 2 2 2 2}]
} -result {{{0.0 0.0} {-1.0 0.5} {1.0 -0.5} {0.0 0.0} {0.0 0.0}} 1 1.1180 {{group 1 centroid 1.1180 um off} {group 2 centroid 1.1180 um off} {linear_x dnl 0.0100 LSB} {linear_x inl 0.0100 LSB} {linear_y dnl 0.0100 LSB} {linear_y inl 0.0100 LSB} {bowl dnl 0.0263 LSB} {bowl inl 0.0263 LSB}}}

test placement-7 {the worst centroid wins when it comes first} -body {
    placement::worst_centroid {0.0 0.0} {{0.3 0.0} {0.0 0.1}}
} -result {0 0.3}

test placement-8 {the worst centroid wins when it comes last} -body {
    placement::worst_centroid {0.0 0.0} {{0.0 0.1} {0.0 -0.3}}
} -result {1 0.3}

# ------------------------------------------------------------------ inputs ---
test placement-9 {a missing placement fails} -body {
    placement::read_file [file join $cases placement_no_such.txt]
} -returnCodes error -match glob -result {no placement at *}

test placement-10 {a garbled coordinate fails} -body {
    placement::read_file [file join $cases placement_garbled.txt]
} -returnCodes error -match glob -result {*'1,0' is not a number}

test placement-11 {two units on one place fail} -body {
    set units [placement::read_file [file join $cases placement_twice.txt]]
    placement::centroids $units {1 2 2 2 2}
} -returnCodes error -result {two units at (2, 1)}

test placement-12 {a group short of units fails} -body {
    set units [placement::read_file [file join $cases placement_short.txt]]
    placement::centroids $units {1 2 2 2 2}
} -returnCodes error -result {group 4 holds 1 units, not 2}

test placement-13 {a layout script that places no unit fails} -body {
    placement::drawn [file join $cases placement_no_owner.tcl]
} -returnCodes error -match glob -result {*places no unit}

test placement-14 {a missing layout script fails} -body {
    placement::drawn [file join $cases no_such_layout.tcl]
} -returnCodes error -match glob -result {no layout script at *}

# ------------------------------------------------------------- drawn array ---
test placement-15 {the drawn array meets every limit} -body {
    lassign [placement::drawn $layout] sizes units
    lassign [placement::centroids $units $sizes] centre centroids
    lassign [placement::worst_centroid $centre $centroids] group error
    puts [format "drawn array: %d units, worst centroid %.1e um (group %d)" \
        [llength $units] $error $group]
    foreach shape {linear_x linear_y bowl_x bowl_y bowl} {
        set result [placement::figures $units $sizes $shape $scale]
        puts [format "drawn array: 1%% %-8s  dnl %.4f LSB (code %d)  inl %.4f LSB (code %d)" $shape \
            [dict get $result dnl] [dict get $result dnl_code] \
            [dict get $result inl] [dict get $result inl_code]]
    }
    misses $units $sizes
} -result {}

test placement-16 {the planted trade swaps two different segments} -body {
    lassign [placement::drawn $layout] sizes units pitches
    lassign $pitches pitch_x pitch_y
    foreach unit $units {
        lassign $unit group x y
        set owner([expr {round($x / $pitch_x)}],[expr {round($y / $pitch_y)}]) $group
    }
    list $owner(1,2) $owner(8,-3)
} -result {5 6}

test placement-17 {the array with two segments traded fails} -setup {
    set folder [patched_copy [file join $cases placement_swap.patch]]
} -body {
    lassign [placement::drawn [file join $folder layout welstep_array.tcl]] sizes units
    join [misses $units $sizes] \n
} -cleanup {
    file delete -force $folder
} -match glob -result "group 5 centroid 2.6171 um off\ngroup 6 centroid 2.6171 um off\nlinear_x dnl *"

cleanupTests
