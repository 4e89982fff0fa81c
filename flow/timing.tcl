# Routed test checker at one corner

# Load the routed design with its parasitics
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design test_checker
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Require every register clocked and every endpoint constrained
puts "== constraints"
check_setup -verbose -no_clock -multiple_clock -unconstrained_endpoints -loops -generated_clocks

# Apply the derate between two latency reports
# The clock tree's latency is reported before and after, so that the derate in effect
# is read from the timer rather than from this script.
puts "== latency plain"
report_clock_latency -digits 6
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "== latency derated"
report_clock_latency -digits 6

# Report the worst slacks and their paths
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== paths"
report_checks -path_delay min_max -format full_clock_expanded -digits 3
