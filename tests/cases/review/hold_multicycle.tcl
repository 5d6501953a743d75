# Hold-check case with the proposed fix: hold moved to the falling edge after the launch
# Run from the project root: sta -no_init -exit tests/cases/review/hold_multicycle.tcl
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty tests/cases/review/hold_falling_probe.lib
read_verilog tests/cases/review/hold_falling.v
link_design top

create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {d rst_n}]
set_output_delay 0.1 -clock clk [get_ports {q qn}]

# The data inputs of a DyCML cell must hold until the evaluation they feed has ended
set_multicycle_path -hold -1 -to [get_pins u1/A]
report_checks -path_delay min -to u1/A
