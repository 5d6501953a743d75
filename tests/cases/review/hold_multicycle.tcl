# Hold-check case with the proposed fix: hold moved to the falling edge after the launch
# Run from the project root: sta -no_init -exit tests/cases/review/hold_multicycle.tcl
source tests/cases/review/hold_setup.tcl

# The data inputs of a DyCML cell must hold until the evaluation they feed has ended
set_multicycle_path -hold -1 -to [get_pins u1/A]
report_checks -path_delay min -to u1/A
