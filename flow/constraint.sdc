current_design sloop_sar

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# en and pd enter two-flop synchronisers. Only en_meta and pd_meta can change on the first
# edge after reset, so the release of rst_n needs no recovery timing.
set_false_path -from [get_ports {en pd rst_n}]

# COMPARATOR
# q resolves within 20 ns of the strobe edge, after the strobe flop and two kit buffers.
set_input_delay -clock clk -max 40.0 [get_ports cmp]
set_input_delay -clock clk -min 1.0 [get_ports cmp]

# OUTPUTS TO THE ANALOG BLOCKS
set_output_delay -clock clk -max 20.0 [get_ports {trim[*] cmp_clk done}]
set_output_delay -clock clk -min 0.0 [get_ports {trim[*] cmp_clk done}]

# PIN ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
