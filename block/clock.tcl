# Keeps the clock tree as clock tree synthesis built it, sourced as PRE_GLOBAL_ROUTE_TCL. The keldyn
# cells' CLK arcs are combinational, so a path from the clock through a P cell to an output port is a
# data path to the repair steps: in the first routes they put buffers on the clock nets of four keldyn
# cells, which delayed u_nbuf's clock past its latch's and the P cell that it drives (design review
# B6). Every net of the clock network is dont_touch from here on; config.mk skips the repair at
# clock tree synthesis, which runs before this hook.
set clock_nets 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] == "CLOCK"} {
    $net setDoNotTouch 1
    incr clock_nets
  }
}
if {$clock_nets == 0} {
  utl::error FLW 2 "clock.tcl: no clock net in the block, so clock tree synthesis did not run"
}
puts "clock.tcl: $clock_nets clock nets kept as built"
