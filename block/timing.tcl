# Timing of the routed block at one corner

# Set by the caller, keldyn.block_timing: every Liberty of the corner, the flow's results folder, and
# the kit cells' derates as {lib_cell early late setup hold}, with "" for a factor not given
foreach name {corner libraries results derates} {
  if {![info exists $name]} {
    error "timing.tcl: set $name before sourcing this file"
  }
}

# Read the libraries, the routed netlist and its parasitics
foreach library $libraries {
  read_liberty $library
}
read_verilog $results/6_final.v
link_design kd_block
read_spef $results/6_final.spef

# The block's own constraints, with the clock tree that the flow built
read_sdc block/kd_block.sdc
set_propagated_clock [all_clocks]

# Cold derate of the kit cells: late and early cell delays, the setup check late and the hold check early
foreach entry $derates {
  lassign $entry lib_cell early late setup hold
  set cells [get_lib_cells */$lib_cell]
  if {[llength $cells] == 0} {
    error "timing.tcl: no library cell $lib_cell to derate"
  }
  set_timing_derate -cell_delay -early $early $cells
  set_timing_derate -cell_delay -late $late $cells
  if {$setup != ""} {
    set_timing_derate -cell_check -late $setup $cells
  }
  if {$hold != ""} {
    set_timing_derate -cell_check -early $hold $cells
  }
  puts "derate $lib_cell early $early late $late setup $setup hold $hold"
}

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
