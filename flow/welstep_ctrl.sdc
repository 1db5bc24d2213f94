# ============================================================================
# welstep_ctrl.sdc   Tester clock, port budgets and loads
# ============================================================================

# ----------------------------------------------------------------- values ---
# Times in ns and loads in pF
set period        2000.0
set input_late     400.0
set input_early      0.0
set output_late    400.0
set output_early     0.0
set data_load        0.05
set enable_load      0.16
set test_load        0.03
set pin_load         0.05

# ------------------------------------------------------------------ clock ---
create_clock -name clk -period $period [get_ports clk]

# The SDC is read again once the tree is built, and from then on the
# registers see its real latency
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------- derate ---
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------- inputs ---
# The tester moves every input within its budget after the edge at CLK
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -max $input_late  -clock clk $inputs
set_input_delay -min $input_early -clock clk $inputs

# LOAD also clocks the register loaded, whose input is tied high. It is
# given no clock of its own, so check_setup reports that one register as
# unclocked and its output to le and d stays untimed.

# ---------------------------------------------------------------- outputs ---
# d, drange, le and atb_en carry the wire estimates of spice/welstep.spice
# and the inputs that they drive, among them every latch enable on le.
# SDO and DONE leave the IP with the load of a d line.
set_load $data_load   [get_ports {d[*] drange}]
set_load $enable_load [get_ports le]
set_load $test_load   [get_ports atb_en]
set_load $pin_load    [get_ports {sdo done}]
set_output_delay -max $output_late  -clock clk [all_outputs]
set_output_delay -min $output_early -clock clk [all_outputs]
