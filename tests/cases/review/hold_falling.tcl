# Hold-check case: a flop launching on the rising edge changes A during evaluation
# Run from the project root: sta -no_init -exit tests/cases/review/hold_falling.tcl
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty tests/cases/review/hold_falling_probe.lib
read_verilog tests/cases/review/hold_falling.v
link_design top

create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {d rst_n}]
set_output_delay 0.1 -clock clk [get_ports {q qn}]

# Hold is taken against the falling edge before the launch, so it passes
report_checks -path_delay min -to u1/A
report_checks -path_delay max -to u1/A
