current_design roustat_seq

# CLOCK
# 100 kHz. The comparator decides in the high half, every register loads on the falling edge.
set period 10000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Every pin meets a kit buffer at the boundary to the analog core and the pads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 12 [current_design]

# INPUTS
# comp is the latch output, valid from 1 us after the rising edge that it follows
set_input_delay -clock clk -max 1000.0 [get_ports comp]
set_input_delay -clock clk -min 0.0 [get_ports comp]
# RST_N and pd reach only asynchronous pins, where this budget is timed as recovery and removal
set_input_delay -clock clk -max 2000.0 [get_ports {osr[*] run rst_n pd}]
set_input_delay -clock clk -min 0.0 [get_ports {osr[*] run rst_n pd}]

# OUTPUTS
set_output_delay -clock clk -max 2000.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
