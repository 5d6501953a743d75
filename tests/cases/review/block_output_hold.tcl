# Review case: hold of the P outputs with a receiver clocked where the P cell is

# The caller sets corner, libraries, results and derates, as keldyn.block_timing does
source block/timing_setup.tcl
# (run at typical and fast, where the caller's derates is empty)

puts "== project SDC: hold at the P output ports"
report_checks -path_delay min -to [get_ports {lane_q lane_q_n inv_q inv_q_n buf_q buf_q_n}] -group_path_count 6 -endpoint_path_count 1 -format end -digits 4

# Replace the hold side alone: a receiver that needs no hold at all (0 ns, a latch needs more) on a
# clock that has the P cell's own clock latency
foreach {cell ports} {u_pmux {lane_q lane_q_n} u_pinv0 {inv_q inv_q_n} u_pinv1 {buf_q buf_q_n}} {
  set_output_delay -min 0.0 -clock clk -clock_fall -reference_pin [get_pins $cell/CLK] [get_ports $ports]
}
puts "== receiver hold 0 ns at the P cell's clock latency"
report_checks -path_delay min -to [get_ports {lane_q lane_q_n inv_q inv_q_n buf_q buf_q_n}] -group_path_count 6 -endpoint_path_count 1 -format end -digits 4
report_checks -path_delay min -to [get_ports lane_q_n] -format full_clock_expanded -digits 4
