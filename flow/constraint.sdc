# Stage logic constraints

current_design mdac_logic

# Virtual clock at the 10 MS/s sample period
create_clock -name sample_clock -period 100.0
set_input_delay 0 -clock sample_clock [all_inputs]
set_output_delay 0 -clock sample_clock [all_outputs]

# Settle every output within 1 ns of the decision and of phi2
# The block has no register, so these path limits, not the 100 ns period, are its timing target.
set_max_delay 1.0 -from [all_inputs] -to [all_outputs]
set_min_delay 0 -from [all_inputs] -to [all_outputs]

# Drive from the comparators and clock buffers
set_input_transition 0.1 [all_inputs]

# Output loads
# Each select drives about 100 fF of switch gates, cclk two comparator clocks of 50 fF each.
set_load 0.1 [get_ports {selp selpb selz selzb seln selnb}]
set_load 0.1 [get_ports cclk]
set_load 0.01 [get_ports {d1 d0}]

# Derate by 5 % on both sides
set_timing_derate -early 0.95
set_timing_derate -late 1.05
