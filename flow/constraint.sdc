current_design readout

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# ASYNCHRONOUS INPUTS
# The request lines and rst_n are not timed to clk. Each goes only to the first
# stage of a synchroniser or to its asynchronous clear, so it keeps a bound on
# its delay and has no hold check.
set async_inputs [get_ports {rst_n row_n[*] col_n[*]}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay -ignore_clock_latency 10.0 -from $async_inputs
set_false_path -hold -from $async_inputs
