# Timing of the routed block at one corner

source block/timing_setup.tcl

# Worst setup and hold paths
puts "== setup"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
puts "== hold"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4

# Setup inside the block, to the latches and to the keldyn CMOS inputs, which the output ports hide
set cmos_inputs [get_pins {u_nmux0/A u_nmux0/A_N u_nmux0/B u_nmux0/B_N u_nmux0/S u_nmux0/S_N
  u_nmux1/A u_nmux1/A_N u_nmux1/B u_nmux1/B_N u_nmux1/S u_nmux1/S_N
  u_pmux/S u_pmux/S_N u_ninv/A u_ninv/A_N u_nbuf/A u_nbuf/A_N}]
puts "== internal setup"
report_checks -path_delay max -to [concat $cmos_inputs [all_registers -data_pins]] -format full_clock_expanded \
  -digits 4

# Hold inside the block, to the latches' data and reset pins and the keldyn CMOS inputs
puts "== internal hold"
report_checks -path_delay min -to [concat $cmos_inputs [all_registers -data_pins] [all_registers -async_pins]] \
  -format full_clock_expanded -digits 4

# Hold of the keldyn CMOS inputs that the latches drive: it must stay at the falling edge that opens the latch
puts "== latch hold"
report_checks -path_delay min -through [get_pins u_lat*/Q*] -to $cmos_inputs -format full_clock_expanded -digits 4

# Each output port's setup and hold path for both edges. OpenSTA moves a P output's edge to the
# port's thresholds, which the P output never reaches, so the caller also reads the P pin's arrival
set ports {}
foreach port [get_ports -filter "direction == output"] {
  lappend ports [get_full_name $port]
}
foreach port [lsort $ports] {
  puts "== outputs $port"
  report_checks -path_delay min_max -rise_to [get_ports $port] -format full_clock_expanded -digits 4
  report_checks -path_delay min_max -fall_to [get_ports $port] -format full_clock_expanded -digits 4
}

# Endpoints with their slack, then the design rules
puts "== endpoints"
report_checks -path_delay min_max -group_path_count 100 -endpoint_path_count 1 -format end -digits 4
puts "== rules"
report_check_types -max_capacitance -max_slew -max_fanout -violators -verbose -digits 4
puts "== end"
