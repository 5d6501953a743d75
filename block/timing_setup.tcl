# The routed block read for timing at one corner, sourced by block/timing.tcl and the review's
# cases in tests/cases/review/block_*.tcl

# Set by the caller, keldyn.block_timing: every Liberty of the corner, the flow's results folder, and
# the kit cells' derates as {lib_cell early late setup hold}, with "" for a factor not given
foreach name {corner libraries results derates} {
  if {![info exists $name]} {
    error "timing_setup.tcl: set $name before sourcing this file"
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
    error "timing_setup.tcl: no library cell $lib_cell to derate"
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
