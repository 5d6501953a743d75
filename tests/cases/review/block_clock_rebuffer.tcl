# Review case: the keldyn hold misses with repair_timing's clock rebuffers taken out

# The caller sets corner, libraries, results and derates, as keldyn.block_timing does
source block/timing_setup.tcl

puts "== as routed"
report_checks -path_delay min -to [get_pins {u_nbuf/A u_nbuf/A_N u_ninv/A u_ninv/A_N}] -group_path_count 4 -endpoint_path_count 1 -format end -digits 4

# Join the keldyn CLK pins behind rebuffer2, rebuffer3 and rebuffer15 to the leaf nets that feed them
foreach {pin leaf} {u_nbuf/CLK clknet_1_1__leaf_clk u_pinv1/CLK clknet_1_1__leaf_clk
                    u_ninv/CLK clknet_1_0__leaf_clk u_pinv0/CLK clknet_1_0__leaf_clk} {
  set net [get_nets -of_objects [get_pins $pin]]
  disconnect_pin [get_full_name $net] $pin
  connect_pin $leaf $pin
}
puts "== CLK pins on the CTS leaf nets"
report_checks -path_delay min -to [get_pins {u_nbuf/A u_nbuf/A_N u_ninv/A u_ninv/A_N}] -group_path_count 4 -endpoint_path_count 1 -format end -digits 4
puts "== setup into the moved cells"
report_checks -path_delay max -to [get_pins {u_nbuf/A u_nbuf/A_N u_ninv/A u_ninv/A_N}] -group_path_count 4 -endpoint_path_count 1 -format end -digits 4
