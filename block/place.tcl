# Places the keldyn cells of the block before global placement, each N cell beside the P cell it
# drives, so that the N-to-P nets are a few microns long and no kit cell lands on them; the flow
# places the kit latches and clock buffers around them. Sourced as POST_FLOORPLAN_TCL.

# The first kd_dh row of the core, which starts on the core's origin
set block [ord::get_db_block]
set first ""
foreach row [$block getRows] {
  if {[[$row getSite] getName] == "kd_dh" && [$row getOrient] == "R0"} {
    set origin [$row getOrigin]
    if {$first == "" || [lindex $origin 1] < [lindex $first 1]} {
      set first $origin
    }
  }
}
if {$first == ""} {
  utl::error FLW 1 "place.tcl: no kd_dh row in R0, so ADDITIONAL_SITES did not make the double-height rows"
}
set dbu [$block getDbUnitsPerMicron]
# The cells sit between the TopMetal1 straps of the platform's pdn.tcl (2.2 um wide every 75.6 um, the
# one in this core at x = 70.46 um): pdngen does not look at standard cells, so the via stack that joins
# a strap to the Metal1 rails would short every Metal2 wire of a keldyn cell that crosses a rail under it.
# They end 2.4 um short of the core's right edge, next to the output pins that block/io.tcl puts there.
set x0 [expr {[lindex $first 0] / double($dbu) + 90.24}]
set y0 [expr {[lindex $first 1] / double($dbu)}]

# Every row here is an R0 kd_dh row, two rows (15.12 um) apart. In the lane the second N multiplexer
# sits two sites past the P multiplexer, so that both N outputs run 7.68 um in x to the P inputs.
proc put {name x y} {
  place_inst -name $name -origin [list $x $y] -orientation R0 -status FIRM
}
put u_nmux0 $x0 [expr {$y0 + 6 * 7.56}]
put u_pmux [expr {$x0 + 8.64}] [expr {$y0 + 6 * 7.56}]
put u_nmux1 [expr {$x0 + 18.24}] [expr {$y0 + 6 * 7.56}]
# The NORA pairs end where the lane ends, nearest the output pins
put u_ninv [expr {$x0 + 17.76}] [expr {$y0 + 4 * 7.56}]
put u_pinv0 [expr {$x0 + 23.04}] [expr {$y0 + 4 * 7.56}]
put u_nbuf [expr {$x0 + 17.76}] [expr {$y0 + 8 * 7.56}]
put u_pinv1 [expr {$x0 + 23.04}] [expr {$y0 + 8 * 7.56}]

# No repair or resizing step may put a kit cell on an N-to-P net or a P output; the cells themselves
# stay free, since clock tree synthesis joins their CLK pins to its buffers
set_dont_touch [get_nets {np_* lane_q lane_q_n inv_q inv_q_n buf_q buf_q_n}]

# The hold margin of config.mk would put delay cells on the latches' outputs into the keldyn cells and
# take 0.6 ns of setup at slow; the latch-fed hold of those inputs is the clock tree's (design review
# B5 and B6), and the flow repairs hold on the input ports' paths only
set_dont_touch [get_nets {t[*] f[*]}]

# Q and Q_N of one N cell on neighbouring tracks couple: 0.34 fF between np_inv_q and np_inv_q_n in
# the first route, which let the held output sag 127 mV at slow and -40 C (benches/block.sp). Three
# times the minimum spacing on the N-to-P nets keeps every pair apart.
create_ndr -name np_apart -spacing {Metal2 0.63 Metal3 0.63 Metal4 0.63 Metal5 0.63}
foreach net [get_nets np_*] {
  assign_ndr -ndr np_apart -net [get_full_name $net]
}
