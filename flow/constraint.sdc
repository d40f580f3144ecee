# Stage logic constraints

current_design mdac_logic

# Register clock on phi1e at the 10 MS/s sample period
create_clock -name phi1e -period 100.0 [get_ports phi1e]
set_output_delay 0 -clock phi1e [all_outputs]

# Settle every output within 1 ns of the decision, of phi2 and of phi1e
# These path limits, not the 100 ns period, are the target of the decode and the comparator clock.
set_input_delay 0 -clock phi1e [get_ports {qhi qhib qlo qlob dhi dlo phi2}]
set_max_delay 1.0 -from [get_ports {qhi qhib qlo qlob dhi dlo phi2 phi1e}] -to [all_outputs]
set_min_delay 0 -from [get_ports {qhi qhib qlo qlob dhi dlo phi2 phi1e}] -to [all_outputs]

# Time the release of rst_n and pd against the rise of phi1e
# Both reach the register's asynchronous clear. An input delay of 0 places the release on the rise
# of phi1e, the worst case for removal, and recovery is timed against the next rise. A release
# that the system makes at any other instant can leave the register metastable, which the logic
# tolerates because phi1e holds cclk low for the whole of phi1. pd also reaches selz and selzb
# without the register. Those paths keep the period, as the paths of rst_n through the clear do,
# because power-down waits for no phase and pd falls only as phi2 rises, when selz is already high.
set_input_delay 0 -clock phi1e [get_ports {rst_n pd}]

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
