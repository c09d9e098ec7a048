# Towlo self-test constraints

current_design towlo_selftest

# Clocks
create_clock -name REFCLK -period 10.0 [get_ports REFCLK]

# The fastest divided clock at any corner is 2.70 GHz / 16 = 169 MHz (tune
# bench, fast corners, code 0). Constrain it at 200 MHz to keep margin above that.
create_clock -name DIVCLK -period 5.0 [get_ports DIVCLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Pin drive and load
set_input_transition 0.15 [all_inputs]
set_load 0.05 [get_ports PASS]

# Clock domain crossings
# REFCLK and DIVCLK have no phase relation. The gate enters the DIVCLK domain
# through the two-flop synchroniser, whose first stage is not timed.
set_false_path -from [get_cells {gate$*}] -to [get_cells {gate_sync?0?$*}]

# The count reaches PASS without a synchroniser. It stops changing early in
# the hold phase and PASS samples it at the end, so the path is not timed.
set_false_path -from [get_cells {count?*}] -to [get_cells {PASS$*}]

# Tester pins
# EN, TM, WIN, LO and HI are static through a window. EN and TM assert every
# reset through run, and each domain's reset synchroniser times the release,
# so their paths are not timed.
set_false_path -from [get_ports {EN TM WIN* LO* HI*}]

# The tester reads PASS after the window, when its register no longer changes
set_false_path -to [get_ports PASS]
