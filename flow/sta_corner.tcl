# Towlo routed timing at one corner

set results $::env(TOWLO_RESULTS)

# Load the routed design with one corner's Liberty
read_liberty $::env(TOWLO_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the constraints with propagated clocks
set ::clock_tree_built 1
source $::env(TOWLO_SDC)

# Derate cell and wire delays by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report unclocked flops, loops and other setup faults
puts "towlo check_setup begin"
check_setup -verbose
puts "towlo check_setup end"

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
