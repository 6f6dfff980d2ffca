create_clock -name clk -period 15625 [get_ports CLK]

# BIT and CYCLE_A change up to 50 ns after each rising edge
set_input_delay -clock clk -max 50 [get_ports {BIT CYCLE_A}]
set_input_delay -clock clk -min 0 [get_ports {BIT CYCLE_A}]
set_input_transition 1 [all_inputs]

# PD only reaches the reset synchroniser
set_false_path -from [get_ports PD]

# the logic that reads DATA is not placed yet, so the outputs get a 100 ns budget
set_output_delay -clock clk 100 [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
