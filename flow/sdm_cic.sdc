# Decimator constraints

current_design sdm_cic

# Define the 10 MHz clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The quantizer changes up and dn within 5 ns after the falling clock edge and holds them to the
# next falling edge, so they are launched from the falling edge with half a period to spare.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {up dn}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {up dn}]

# The control logic that drives pd, osr32 and the release of rst_n runs on the rising edge of the
# same clock. It keeps 60 ns of each period, and its registers are taken to switch at the edge
# itself with no clock-to-output delay.
set_input_delay -clock clk -max 60.0 [get_ports {pd osr32 rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {pd osr32 rst_n}]

# The logic that takes data and valid keeps 60 ns of each period. Its registers may be clocked up
# to 0.5 ns after ours, which the negative minimum delay turns into a hold requirement.
set_output_delay -clock clk -max 60.0 [all_outputs]
set_output_delay -clock clk -min -0.5 [all_outputs]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
