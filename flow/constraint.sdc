current_design kea_hold_ctrl

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
} else {
  set_clock_transition 0.15 [get_clocks clk]
}

# PORT ELECTRICALS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ASYNCHRONOUS INPUTS
# RST_N and TEST_TRACK have their own synchronisers. Their wires are bounded and they get no hold
# check against CLK.
set_input_delay -clock clk 0.0 [get_ports {rst_n test_track}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n test_track}]
set_false_path -hold -from [get_ports {rst_n test_track}]

# OUTPUTS
# TRK feeds the latch of clkgen, which closes at the rising edge of CLK, and READY leaves the block.
# Both are launched on the falling edge.
set_output_delay -clock clk -max 20.0 [get_ports {trk ready}]
set_output_delay -clock clk -min 0.0 [get_ports {trk ready}]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
