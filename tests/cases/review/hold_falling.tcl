# Hold-check case: a flop launching on the rising edge changes A during evaluation
# Run from the project root: sta -no_init -exit tests/cases/review/hold_falling.tcl
source tests/cases/review/hold_setup.tcl

# Hold is taken against the falling edge before the launch, so it passes
report_checks -path_delay min -to u1/A
report_checks -path_delay max -to u1/A
