create_clock -name clk -period 10 [get_ports clk]
# internal clock to the macro's timing block
create_generated_clock -name clki -source [get_ports clk] -divide_by 1 [get_ports clki]

set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# inputs through the benches' buf_2, outputs into a buf_1 and 20 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.022 [all_outputs]

set_input_delay -clock clk -max 3.0 [get_ports {pd ret0 ret1 rst_n}]
set_input_delay -clock clk -min 0.5 [get_ports {pd ret0 ret1 rst_n}]
set_output_delay -clock clk -max 3.0 [get_ports {ready trickle_b arr_b clamp_b* per_b* wl_clamp}]
set_output_delay -clock clk -min 0.0 [get_ports {ready trickle_b arr_b clamp_b* per_b* wl_clamp}]

# RST_N is asserted asynchronously and its release passes the two-register synchronizer,
# so no path from the pin is timed against CLK
set_false_path -from [get_ports rst_n]
