# ============================================================================
# plots.test   Cases for the plot script's run parsing
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plots.tcl]
set cases [file join $here cases]
set config [file join $here .. signoff welstep.toml]
set scratch [file join $here .. build tests plots]

# A copy of the mismatch run with one file changed
proc garbled_run {name file from to} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {run.sp cells.spice} {
        file copy [file join $cases plot_tt_sample_1 $part] $folder
    }
    set text [welstep::plot::read_text [file join $folder $file]]
    if {[string first $from $text] < 0} {
        error "$file holds no '$from'"
    }
    welstep::plot::write_text [file join $folder $file] [string map [list $from $to] $text]
    return $folder
}

# ------------------------------------------------------------------- runs ---
test describe-1 {a mismatch run on the extraction} -body {
    welstep::plot::caption [welstep::plot::describe [file join $cases plot_tt_sample_1] $config]
} -result {tt, 25 C, VDDA 3.3 V, mismatch sample 1 (seed 1), extracted array (C)}

test describe-2 {a run without mismatch on the schematic, with its threshold} -body {
    set facts [welstep::plot::describe [file join $cases plot_run_schematic] $config]
    list [welstep::plot::caption $facts] [dict get $facts vthr] [dict get $facts vddl]
} -result {{slow, -40 C, VDDA 3.0 V, no mismatch, schematic array} 1.5 1.08}

test describe-3 {two temperatures in one deck fail} -body {
    welstep::plot::describe [garbled_run temperature run.sp ".temp 25" ".temp 25\n.temp 27"] $config
} -returnCodes error -result {the deck gives 2 values of temperature: 25 27}

test describe-4 {a deck without the sg13_hv corner fails} -body {
    welstep::plot::describe [garbled_run models run.sp cornerMOShv cornerMOSxx] $config
} -returnCodes error -match glob -result {*has no model corner of sg13_hv}

test describe-5 {cells that do not name the array fail} -body {
    welstep::plot::describe [garbled_run cells cells.spice "* welstep_array, extracted by Magic" "* other"] $config
} -returnCodes error -match glob -result {*does not say how it holds welstep_array}

test describe-6 {an extraction without parasitics in the configuration fails} -body {
    welstep::plot::describe [file join $cases plot_tt_sample_1] [file join $cases plot_no_array.toml]
} -returnCodes error -match glob -result {*has no cell welstep_array}

test describe-7 {a missing run fails} -body {
    welstep::plot::describe [file join $cases no_such_run] $config
} -returnCodes error -match glob -result {no file at *}

test parasitics-1 {the project's array is extracted with capacitance only} -body {
    welstep::plot::array_parasitics $config
} -result c

# ------------------------------------------------------------------- logs ---
test printed-1 {a printed value among other lines} -body {
    welstep::plot::printed [file join $cases plot_log.txt] delta_lsb
} -result 5.627900e-03

test printed-2 {an absent, doubled or garbled value fails} -body {
    set log [file join $cases plot_log.txt]
    list [catch {welstep::plot::printed $log delta_30_lsb}] \
        [catch {welstep::plot::printed $log twice}] \
        [catch {welstep::plot::printed $log garbled}]
} -result {1 1 1}

test agree-1 {a re-run off by a factor of two fails} -body {
    list [catch {welstep::plot::agree 5.6e-3 5.6e-3 delta_lsb}] \
        [catch {welstep::plot::agree 5.6e-3 11.2e-3 delta_lsb}] \
        [catch {welstep::plot::agree 5.6e-3 -5.6e-3 delta_lsb}]
} -result {0 1 1}

# ------------------------------------------------------------------ edits ---
test edit-1 {lines go after the matched line, text onto its end} -body {
    set deck [welstep::plot::read_text [file join $cases plot_deck.sp]]
    lrange [split [welstep::plot::edit_deck $deck {
        append {^save } " v(le)"
        after {^tran } {"wrdata trace.txt v(le)" "echo done"}
    }] \n] 2 5
} -result {{save v(clk) v(sdo) v(le)} {tran 20n 59.5u 0 200n} {wrdata trace.txt v(le)} {echo done}}

test edit-2 {a pattern that matches no line or two lines fails} -body {
    set deck [welstep::plot::read_text [file join $cases plot_deck.sp]]
    list [catch {welstep::plot::edit_deck $deck {after {^dc } {"echo"}}} none] $none \
        [catch {welstep::plot::edit_deck $deck {append {^wrdata } " v(le)"}} two] $two
} -result {1 {'^dc ' matches 0 lines of the deck, not one} 1 {'^wrdata ' matches 2 lines of the deck, not one}}

test edit-3 {an unknown edit fails} -body {
    welstep::plot::edit_deck [welstep::plot::read_text [file join $cases plot_deck.sp]] {replace {^tran } x}
} -returnCodes error -result {unknown deck edit 'replace'}

cleanupTests
