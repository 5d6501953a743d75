# Review case: clock arrival at every keldyn cell's CLK in the routed block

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
}

# Time the block, then report the latest rise and fall arrival of clk at each CLK pin and each latch GATE_N
report_checks -path_delay max > /dev/null
foreach pin {u_nmux0/CLK u_nmux1/CLK u_pmux/CLK u_ninv/CLK u_pinv0/CLK u_nbuf/CLK u_pinv1/CLK u_lat8/GATE_N} {
  set p [get_pins $pin]
  puts [format "clock %-14s rise %.4f fall %.4f" $pin \
    [sta::pin_property $p arrival_max_rise] [sta::pin_property $p arrival_max_fall]]
}
