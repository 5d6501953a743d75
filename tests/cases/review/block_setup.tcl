# Review cases of the routed block: the corner's libraries (the caller sets libraries and derates),
# the routed netlist with its parasitics, the project's SDC and a propagated clock; derates holds
# {lib_cell early late setup hold} lists, empty where a factor is not applied
foreach library $libraries {
  read_liberty $library
}
read_verilog build/block/results/ihp-sg13g2/kd_block/base/6_final.v
link_design kd_block
read_spef build/block/results/ihp-sg13g2/kd_block/base/6_final.spef
read_sdc block/kd_block.sdc
set_propagated_clock [all_clocks]
foreach entry $derates {
  lassign $entry lib_cell early late setup hold
  set cells [get_lib_cells */$lib_cell]
  set_timing_derate -cell_delay -early $early $cells
  set_timing_derate -cell_delay -late $late $cells
  if {$setup != ""} { set_timing_derate -cell_check -late $setup $cells }
  if {$hold != ""} { set_timing_derate -cell_check -early $hold $cells }
}
