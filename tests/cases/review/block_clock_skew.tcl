# Review case: clock arrival at every keldyn cell's CLK in the routed block

# The caller sets corner, libraries, results and derates, as keldyn.block_timing does
source block/timing_setup.tcl
# (the skew case applied the delay derates only; the shared set-up adds the latch's check factors,
# which move no clock arrival)

# Time the block, then report the latest rise and fall arrival of clk at each CLK pin and each latch GATE_N
report_checks -path_delay max > /dev/null
foreach pin {u_nmux0/CLK u_nmux1/CLK u_pmux/CLK u_ninv/CLK u_pinv0/CLK u_nbuf/CLK u_pinv1/CLK u_lat8/GATE_N} {
  set p [get_pins $pin]
  puts [format "clock %-14s rise %.4f fall %.4f" $pin \
    [sta::pin_property $p arrival_max_rise] [sta::pin_property $p arrival_max_fall]]
}
