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

# CORE LINES
# The core gates TM_SHORT, TM_CAL, TM_POL and RSTB with p1d, so they are timed against the CLK fall that
# launches them. Each must move between 0.3 ns and 100 ns after that fall, the window that reset_release checks.
set core_lines [get_ports {tm_short tm_cal tm_pol rstb}]
set_output_delay -clock clk -clock_fall -max [expr {$period - 100}] $core_lines
set_output_delay -clock clk -clock_fall -min -0.3 $core_lines

# READOUT
# The tester reads WORD and POL once DONE is high, so these keep half of p2 against the rising edge.
set readout [get_ports {word[*] done pol}]
set_output_delay -clock clk -max 244 $readout
set_output_delay -clock clk -min 0 $readout
