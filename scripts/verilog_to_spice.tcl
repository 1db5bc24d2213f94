#!/usr/bin/env tclsh
# ============================================================================
# verilog_to_spice.tcl   Gate-level Verilog to a SPICE subcircuit
# ============================================================================

namespace eval v2s {
    variable tokens {}
    variable at     0
    variable keywords {
        module endmodule input output inout wire assign reg always initial
        parameter localparam supply0 supply1 tri begin end generate
    }
}

proc v2s::fail {message} {
    return -code error -errorcode {V2S} $message
}

# ------------------------------------------------------- kit cell library ---

# Returns a dict: cell name -> {pins PIN_LIST transistors COUNT}
proc v2s::read_cells {path} {
    if {![file readable $path]} {
        fail "cannot read cell library '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells   [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            if {$current eq ""} {
                fail "$path: .subckt without a name"
            }
            if {[dict exists $cells $current]} {
                fail "$path: cell '$current' is defined twice"
            }
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
                    break
                }
                lappend pins $word
            }
            dict set cells $current [dict create pins $pins transistors 0]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match -nocase {[xm]*} $first]} {
            # the model or subcircuit name is the last word before the parameters
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                set model $word
            }
            if {[string match -nocase *mos* $model]} {
                dict with cells $current {
                    incr transistors
                }
            }
        }
    }
    if {[dict size $cells] == 0} {
        fail "$path: no .subckt found"
    }
    return $cells
}

# --------------------------------------------------------- verilog tokens ---

# Blank a match but keep its line breaks, so line numbers stay right
proc v2s::blank_out {text pattern} {
    while {[regexp -indices -- $pattern $text range]} {
        lassign $range first last
        regsub -all {[^\n]} [string range $text $first $last] { } spaces
        set text [string replace $text $first $last $spaces]
    }
    return $text
}

proc v2s::tokenize {text} {
    variable tokens {}
    variable at     0

    set text [blank_out $text {\(\*.*?\*\)}]
    set text [blank_out $text {/\*.*?\*/}]
    regsub -all {//[^\n]*} $text {} text

    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|[][(){};:,.=]}
    set number 0
    foreach line [split $text \n] {
        incr number
        set position 0
        foreach range [regexp -all -indices -inline -- $pattern $line] {
            lassign $range first last
            if {[string trim [string range $line $position [expr {$first - 1}]]] ne ""} {
                fail "line $number: cannot parse '[string trim $line]'"
            }
            lappend tokens [list [string range $line $first $last] $number]
            set position [expr {$last + 1}]
        }
        if {[string trim [string range $line $position end]] ne ""} {
            fail "line $number: cannot parse '[string trim $line]'"
        }
    }
    lappend tokens [list "" end]
}

proc v2s::peek {} {
    variable tokens
    variable at
    return [lindex $tokens $at 0]
}

proc v2s::line {} {
    variable tokens
    variable at
    return [lindex $tokens $at 1]
}

proc v2s::take {} {
    variable tokens
    variable at
    set token [lindex $tokens $at 0]
    if {$at < [llength $tokens] - 1} {
        incr at
    }
    return $token
}

proc v2s::expect {wanted} {
    set where [line]
    set token [take]
    if {$token ne $wanted} {
        if {$token eq ""} {
            set token "end of file"
        }
        fail "line $where: expected '$wanted', found '$token'"
    }
}

proc v2s::identifier {} {
    variable keywords
    set where [line]
    set token [take]
    if {[string index $token 0] eq "\\"} {
        return [string range $token 1 end]
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token] && $token ni $keywords} {
        return $token
    }
    if {$token eq ""} {
        set token "end of file"
    }
    fail "line $where: expected a name, found '$token'"
}

proc v2s::number {} {
    set where [line]
    set token [take]
    if {![regexp {^[0-9]+$} $token]} {
        fail "line $where: expected a number, found '$token'"
    }
    return [scan $token %d]
}

# ----------------------------------------------------- verilog statements ---

# Range of a declaration, {} for a single bit
proc v2s::range {} {
    if {[peek] ne "\["} {
        return {}
    }
    take
    set msb [number]
    expect :
    set lsb [number]
    expect \]
    return [list $msb $lsb]
}

proc v2s::range_bits {bounds} {
    if {$bounds eq ""} {
        return [list {}]
    }
    lassign $bounds from to
    set step [expr {$from >= $to ? -1 : 1}]
    set indices {}
    for {set index $from} {$index != $to + $step} {incr index $step} {
        lappend indices $index
    }
    return $indices
}

proc v2s::declare {kind} {
    upvar 1 nets nets directions directions
    set bounds [range]
    while 1 {
        set where [line]
        set name [identifier]
        if {[dict exists $nets $name] && [dict get $nets $name] ne $bounds} {
            fail "line $where: '$name' is declared again with another width"
        }
        dict set nets $name $bounds
        if {$kind ne "wire"} {
            dict set directions $name $kind
        }
        if {[peek] ne ","} {
            break
        }
        take
    }
    expect ";"
}

# Bits of an expression, each {name index} or {const TEXT}
proc v2s::bits {} {
    upvar 1 nets nets
    set where [line]
    if {[peek] eq "\{"} {
        take
        set result {}
        while 1 {
            lappend result {*}[uplevel 1 v2s::bits]
            if {[peek] ne ","} {
                break
            }
            take
        }
        expect "\}"
        return $result
    }
    if {[regexp {^[0-9]+'} [peek]]} {
        return [list [list const [take]]]
    }
    set name [identifier]
    if {![dict exists $nets $name]} {
        fail "line $where: net '$name' is not declared"
    }
    set bounds [dict get $nets $name]
    set indices [range_bits $bounds]
    if {[peek] eq "\["} {
        take
        set high [number]
        set low $high
        if {[peek] eq ":"} {
            take
            set low [number]
        }
        expect \]
        if {$bounds eq ""} {
            fail "line $where: '$name' is a single bit"
        }
        foreach index [list $high $low] {
            if {$index ni $indices} {
                fail "line $where: index $index is outside '$name'"
            }
        }
        set indices [range_bits [list $high $low]]
    }
    set result {}
    foreach index $indices {
        lappend result [list $name $index]
    }
    return $result
}

proc v2s::instance {} {
    upvar 1 nets nets
    set where [line]
    set cell  [identifier]
    set name  [identifier]
    set pins  [dict create]
    expect "("
    if {[peek] ne ")"} {
        while 1 {
            set pin_line [line]
            expect .
            set pin [identifier]
            if {[dict exists $pins $pin]} {
                fail "line $pin_line: pin '$pin' of '$name' is connected twice"
            }
            expect "("
            if {[peek] eq ")"} {
                dict set pins $pin {}
            } else {
                set connected [bits]
                if {[llength $connected] != 1} {
                    fail "line $pin_line: pin '$pin' of '$name' takes one bit, got [llength $connected]"
                }
                set bit [lindex $connected 0]
                if {[lindex $bit 0] eq "const"} {
                    fail "line $pin_line: pin '$pin' of '$name' is tied to [lindex $bit 1], use a tie cell"
                }
                dict set pins $pin $bit
            }
            expect ")"
            if {[peek] ne ","} {
                break
            }
            take
        }
    }
    expect ")"
    expect ";"
    return [list $cell $name $where $pins]
}

proc v2s::parse {text} {
    tokenize $text

    expect module
    set module [identifier]
    set header {}
    expect "("
    if {[peek] ne ")"} {
        while 1 {
            lappend header [identifier]
            if {[peek] ne ","} {
                break
            }
            take
        }
    }
    expect ")"
    expect ";"

    set nets       [dict create]
    set directions [dict create]
    set aliases    {}
    set instances  {}
    while 1 {
        set where [line]
        switch -exact -- [peek] {
            endmodule {
                take
                break
            }
            input - output - inout - wire {
                declare [take]
            }
            assign {
                take
                set left [bits]
                expect =
                set right [bits]
                expect ";"
                foreach bit [concat $left $right] {
                    if {[lindex $bit 0] eq "const"} {
                        fail "line $where: constant [lindex $bit 1] in assign, use a tie cell"
                    }
                }
                if {[llength $left] != [llength $right]} {
                    fail "line $where: assign of [llength $right] bits to [llength $left]"
                }
                foreach a $left b $right {
                    lappend aliases [list $a $b]
                }
            }
            "" {
                fail "line $where: missing endmodule"
            }
            default {
                if {[peek] in $v2s::keywords} {
                    fail "line $where: unsupported statement '[peek]'"
                }
                lappend instances [instance]
            }
        }
    }
    if {[peek] ne ""} {
        fail "line [line]: only one flattened module is expected, found '[peek]'"
    }

    foreach name $header {
        if {![dict exists $directions $name]} {
            fail "port '$name' has no direction"
        }
    }
    dict for {name direction} $directions {
        if {$name ni $header} {
            fail "'$name' is declared $direction but is not in the port list"
        }
    }
    return [dict create module $module header $header nets $nets \
                directions $directions aliases $aliases instances $instances]
}

# ------------------------------------------------------------- node names ---

proc v2s::legal {text} {
    regsub -all {[^A-Za-z0-9_]} $text _ text
    if {$text eq "" || [regexp {^[0-9]} $text]} {
        set text n$text
    }
    return $text
}

proc v2s::find {bit} {
    upvar 1 parent parent
    while {[dict exists $parent $bit]} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

# SPICE names are case-blind, so they are kept unique in lower case
proc v2s::claim {table base owner} {
    upvar 1 $table used
    set name $base
    set suffix 0
    while {[dict exists $used [string tolower $name]]} {
        if {[dict get $used [string tolower $name]] eq $owner} {
            return $name
        }
        set name ${base}_[incr suffix]
    }
    dict set used [string tolower $name] $owner
    return $name
}

# ------------------------------------------------------------- conversion ---

proc v2s::convert {netlist cells_path output port_order power ground} {
    if {![file readable $netlist]} {
        fail "cannot read netlist '$netlist'"
    }
    set channel [open $netlist r]
    set design [parse [read $channel]]
    close $channel
    set cells [read_cells $cells_path]

    dict with design {}

    # -------------------------------------------------------------- ports ---
    set used [dict create]
    foreach reserved [list 0 gnd] {
        dict set used $reserved reserved
    }
    foreach rail [list $power $ground] {
        if {[dict exists $used [string tolower $rail]] || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $rail]} {
            fail "'$rail' cannot be a supply name"
        }
        dict set used [string tolower $rail] rail
    }

    set port_bits  {}
    set port_names [dict create]
    foreach name $header {
        set bounds [dict get $nets $name]
        foreach index [range_bits $bounds] {
            set bit [list $name $index]
            regsub -all {[][]} $name$index {} flat
            set flat [legal $flat]
            if {[dict exists $used [string tolower $flat]]} {
                fail "port '$name$index' would share the node '$flat' with a supply or another port"
            }
            dict set used [string tolower $flat] $bit
            dict set port_names $bit $flat
            lappend port_bits $bit
        }
    }

    set order {}
    foreach bit $port_bits {
        lappend order [dict get $port_names $bit]
    }
    if {[llength $port_order] > 0} {
        set missing [lmap name $order {expr {$name in $port_order ? [continue] : $name}}]
        set extra   [lmap name $port_order {expr {$name in $order ? [continue] : $name}}]
        if {[llength $missing] || [llength $extra] || [llength $port_order] != [llength $order]} {
            fail "port list does not match the netlist (missing: $missing, unknown: $extra)"
        }
        set order $port_order
    }

    # ------------------------------------------------------------ aliases ---
    set parent [dict create]
    foreach pair $aliases {
        set a [find [lindex $pair 0]]
        set b [find [lindex $pair 1]]
        if {$a eq $b} {
            continue
        }
        set a_port [dict exists $port_names $a]
        set b_port [dict exists $port_names $b]
        if {$a_port && $b_port} {
            fail "ports '[dict get $port_names $a]' and '[dict get $port_names $b]' are shorted by an assign"
        }
        # a port stays the root of its class
        if {$a_port} {
            dict set parent $b $a
        } else {
            dict set parent $a $b
        }
    }

    # ---------------------------------------------------------- instances ---
    set lines          {}
    set instance_names [dict create]
    set reached        [dict create]
    set transistors    0
    foreach item $instances {
        lassign $item cell name where pins
        if {![dict exists $cells $cell]} {
            fail "line $where: unknown cell '$cell' ($name)"
        }
        set kit_pins [dict get $cells $cell pins]

        set by_pin [dict create]
        dict for {pin bit} $pins {
            set match [lsearch -exact -nocase $kit_pins $pin]
            if {$match < 0} {
                fail "line $where: cell '$cell' has no pin '$pin' ($name)"
            }
            set kit_pin [lindex $kit_pins $match]
            if {[string toupper $kit_pin] in {VDD VSS}} {
                fail "line $where: supply pin '$pin' of '$name' is connected in the netlist"
            }
            dict set by_pin $kit_pin $bit
        }

        if {[dict exists $instance_names [string tolower x[legal $name]]] &&
            [dict get $instance_names [string tolower x[legal $name]]] eq $name} {
            fail "line $where: instance '$name' appears twice"
        }
        set instance_name [claim instance_names x[legal $name] $name]

        set nodes {}
        foreach kit_pin $kit_pins {
            switch -exact -- [string toupper $kit_pin] {
                VDD {
                    lappend nodes $power
                    continue
                }
                VSS {
                    lappend nodes $ground
                    continue
                }
            }
            if {![dict exists $by_pin $kit_pin]} {
                fail "line $where: pin '$kit_pin' of '$name' ($cell) is missing"
            }
            set bit [dict get $by_pin $kit_pin]
            if {$bit eq ""} {
                lappend nodes [claim used [legal ${name}_[string tolower $kit_pin]] open:$name:$kit_pin]
                continue
            }
            set root [find $bit]
            dict set reached $root 1
            if {[dict exists $port_names $root]} {
                lappend nodes [dict get $port_names $root]
            } else {
                lassign $root net index
                set base [legal $net]
                if {$index ne ""} {
                    append base _$index
                }
                lappend nodes [claim used $base $root]
            }
        }
        lappend lines [list $instance_name $nodes $cell]
        incr transistors [dict get $cells $cell transistors]
    }

    foreach bit $port_bits {
        if {![dict exists $reached $bit]} {
            set flat [dict get $port_names $bit]
            if {[dict get $directions [lindex $bit 0]] eq "input"} {
                puts stderr "verilog_to_spice: warning: input '$flat' drives no cell"
            } else {
                fail "port '$flat' is not connected to any cell"
            }
        }
    }

    # ------------------------------------------------------------- output ---
    set width 0
    foreach entry $lines {
        set width [expr {max($width, [string length [lindex $entry 0]])}]
    }

    set rule [string repeat = 76]
    set text "* $rule\n"
    append text "* [file tail $output]   Standard-cell netlist of $module\n"
    append text "* $rule\n"
    append text "* Converted from [file tail $netlist], cells from [file tail $cells_path]\n"
    append text "* [llength $lines] cells, $transistors transistors\n\n"

    set header_line ".subckt $module"
    foreach name [concat $order [list $power $ground]] {
        if {[string length "$header_line $name"] > 78} {
            append text $header_line\n
            set header_line "+"
        }
        append header_line " $name"
    }
    append text $header_line\n\n

    foreach entry $lines {
        lassign $entry instance_name nodes cell
        append text "[format %-*s $width $instance_name]  [join $nodes { }]  $cell\n"
    }
    append text "\n.ends $module\n"

    set temporary $output.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $output

    puts "$module: [llength $lines] cells, $transistors transistors"
}

# ----------------------------------------------------------- command line ---

proc v2s::main {arguments} {
    set port_order {}
    set power  vddl
    set ground vss
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -exact -- $option {
            -ports  { set port_order $value }
            -power  { set power  $value }
            -ground { set ground $value }
            default { fail "unknown option '$option'" }
        }
    }
    if {[llength $arguments] != 3} {
        fail "usage: verilog_to_spice.tcl ?-ports LIST? ?-power NET? ?-ground NET? NETLIST.v CELLS.spice OUT.spice"
    }
    convert {*}$arguments $port_order $power $ground
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {v2s::main $argv} message]} {
        puts stderr "verilog_to_spice: error: $message"
        exit 1
    }
}
