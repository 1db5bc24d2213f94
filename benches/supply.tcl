# ============================================================================
# supply.tcl   Supply current beyond the array during a search
# ============================================================================

source [file join [file dirname [info script]] .. scripts decks.tcl]

set root   [pwd]
set folder $::env(SIGNOFF_DIR)

# -------------------------------------------------------------------- run ---
# The whole circuit with its logic co-simulated, and the logic alone on
# transistors for its own VDDL current, both at once
set decks {}
foreach source {benches/supply.spice benches/supply_logic.spice} {
    lappend decks [welstep::command_deck $root $folder $source \
                       $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
}
foreach deck $decks {
    set running($deck) [welstep::start_ngspice $folder $deck]
}
# Both runs are waited for before a failure is raised, so none is left behind
set failures {}
foreach deck $decks {
    if {[catch {welstep::finish_ngspice $folder $deck $running($deck)} result]} {
        lappend failures $result
    } else {
        set logs($deck) $result
    }
}
if {[llength $failures] > 0} {
    error [join $failures \n]
}

# ---------------------------------------------------------------- figures ---
dict for {name value} [welstep::supply_figures $logs(supply) $logs(supply_logic)] {
    puts [format "%s = %.3f" $name $value]
}
foreach deck $decks {
    puts "${deck}_s = [welstep::printed $logs($deck) {Total analysis time \(seconds\)}]"
}
