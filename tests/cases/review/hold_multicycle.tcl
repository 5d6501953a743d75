# Hold-check case with the proposed fix: hold moved to the falling edge after the launch
# Run from the project root: sta -no_init -exit tests/cases/review/hold_multicycle.tcl
source tests/cases/review/hold_setup.tcl

# The data inputs of a DyCML cell must hold until the evaluation they feed has ended; only paths
# launched by the rising edge move, since a latch that opens on the falling edge is already right
set_multicycle_path -hold -1 -rise_from [get_clocks clk] -to [get_pins {u1/A u1/A_N}]
report_checks -path_delay min -to u1/A
