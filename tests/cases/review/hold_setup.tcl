# Hold-check cases at 500 MHz: a kit flop driving A of kd_dyn_inv_1, or the netlist that the case sets
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty lib/keldyn_typ_1p20V_25C.lib
if {![info exists netlist]} {
  set netlist tests/cases/review/hold_falling.v
  set top top
}
read_verilog $netlist
link_design $top

create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.1 -clock clk [get_ports {d rst_n}]
set_output_delay 0.1 -clock clk [get_ports {q qn}]
