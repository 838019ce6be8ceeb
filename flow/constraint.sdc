current_design selftest_seq

set period 10.0
set io_delay 2.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks clk]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay -clock clk $io_delay $inputs

# q is launched by the comparator's decision at a falling edge and taken at the next falling edge
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports q]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports q]
set_output_delay -clock clk $io_delay [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
