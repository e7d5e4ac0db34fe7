# Sequencer constraints

# clock, 32.768 kHz
create_clock -name clk -period 30517.578 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
# In the macro each input arrives through one of the kit's buf_2 buffers,
# which the channel's benches simulate in transistors, so a buf_2 drives every
# port. Its own input takes the pin table's 5 ns edges (3.0 ns at the
# library's 20 and 80 % thresholds).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X -input_transition_rise 3.0 -input_transition_fall 3.0 [all_inputs]
set_load 0.05 [all_outputs]
set_input_delay -clock clk -max 2.0 [get_ports {pd ovl}]
set_input_delay -clock clk -min 0.0 [get_ports {pd ovl}]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# asynchronous inputs
# PD and OVL are asynchronous to CLK and enter its domain through 2-FF synchronisers (registers that PD releases reload their reset values until its release is synchronised), so each gets a 10 ns bound instead of a clocked budget, and no hold or removal check. The bound also covers their direct paths to FS and READY.
set_max_delay -ignore_clock_latency -from [get_ports {pd ovl}] 10.0
set_false_path -hold -from [get_ports {pd ovl}]

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
