# tune_ctrl at 1.024 MHz
create_clock -name clk_ref -period 976.5625 [get_ports clk_ref]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tune, rst_n and pd act without the clock and tune is resynchronised. The code pins are static
# and sampled once, three periods after tune rises.
set_false_path -from [get_ports {tune rst_n pd code_pin[*]}]

# The comparator decides within half a period of comp_clk rising
set_input_delay -clock clk_ref -max 488 [get_ports comp_out]
set_input_delay -clock clk_ref -min 0 [get_ports comp_out]

# The outputs drive switch gates and wires of the analog blocks
set_output_delay -clock clk_ref 0 [get_ports {code_dac[*] done replica_en int_reset chop comp_clk}]
set_load 0.05 [get_ports {code_dac[*] done replica_en int_reset chop comp_clk}]
