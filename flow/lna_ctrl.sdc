current_design lna_ctrl

set clk_period 50.0
set clk_port [get_ports sclk]
create_clock -name sclk -period $clk_period $clk_port
set_clock_uncertainty 0.2 [get_clocks sclk]

# tester pins
set tester_inputs [get_ports {sdata sload rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock sclk -max 20.0 $tester_inputs
set_input_delay -clock sclk -min 2.0 $tester_inputs

# static levels into the trim dac, the test mux, the detector bias and the mode switches
set_load 0.02 [all_outputs]
set_output_delay -clock sclk -max 10.0 [all_outputs]
set_output_delay -clock sclk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95
