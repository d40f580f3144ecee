# Routed logic timing at one corner

read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design mdac_logic
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)

# Report every endpoint left without a limit
check_setup -verbose -unconstrained_endpoints

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
