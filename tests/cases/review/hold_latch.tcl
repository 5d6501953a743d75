# Hold-check case: a latch that is transparent while CLK is low feeds A, as the plan feeds the
# first stage. The multicycle applies only to paths launched by the rising edge, so this path keeps
# its hold check at the falling edge that opens the latch, and passes.
# Run from the project root: sta -no_init -exit tests/cases/review/hold_latch.tcl
set netlist tests/cases/review/hold_latch.v
set top top_latch
source tests/cases/review/hold_setup.tcl

set_multicycle_path -hold -1 -rise_from [get_clocks clk] -to [get_pins {u1/A u1/A_N}]
report_checks -path_delay min -to u1/A
