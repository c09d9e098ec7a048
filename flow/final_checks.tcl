# Towlo routed antenna check and cell netlist

set results $::env(TOWLO_RESULTS)
read_db $results/6_final.odb

# Check antennas on the routed nets
check_antennas -verbose

# Write every instance, physical cells included
write_verilog $::env(TOWLO_CELL_NETLIST)
