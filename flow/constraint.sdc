current_design hibmon_ctrl

# CLOCK
set period 976.6
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DRIVE, LOAD AND DERATE
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DOUT
# The comparator decides a few ns after the rising edge and holds the bit
# through p2, so it is budgeted from the rising edge, half a period ahead of
# the falling edge that samples it.
set_input_delay -clock clk -max 50 [get_ports dout]
set_input_delay -clock clk -min 5 [get_ports dout]

# TEST AND SEL
# Both are asynchronous to CLK and enter through two-flop synchronisers, TEST
# also as their asynchronous clear. Their paths keep a 20 ns bound and no hold check.
set_input_delay -clock clk 0 [get_ports {test sel}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {test sel}]
set_false_path -hold -from [get_ports {test sel}]

# OUTPUTS
# The core gates the test lines and RSTB with p1d, so they must settle within
# the p2 in which they change. Every output gets half of p2.
set_output_delay -clock clk -max 244 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
