# keldyn block at the rated clock of every corner, 500 MHz with a 50 % duty cycle
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# The data and reset come from outside at a tenth of the period. The P outputs hold their difference
# until CLK falls and are pre-discharged after it, so the stage that takes them decides at the falling
# edge, on the same clock tree as the P cell: each output's delay is referred to its P cell's CLK pin,
# a tenth of the period before the falling edge for setup, and a hold of 0 ns after it until the
# decision time of kd_dr2cmos_1 is known (todo:spec:decision_window). Each output port carries the
# gate of the lane bench's latch input (one sg13_lv_pmos, w = 2 um over two fingers, 2.5 to 2.8 fF
# over the corners), whose 2 fF of wire the block's own route replaces
set_input_delay 0.2 -clock clk [get_ports {d[*] rst_n}]
foreach {cell ports} {u_pmux {lane_q lane_q_n} u_pinv0 {inv_q inv_q_n} u_pinv1 {buf_q buf_q_n}} {
  set_output_delay -max 0.2 -clock clk -clock_fall -reference_pin [get_pins $cell/CLK] [get_ports $ports]
  set_output_delay -min 0.0 -clock clk -clock_fall -reference_pin [get_pins $cell/CLK] [get_ports $ports]
}
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {d[*] rst_n}]
set_load 0.003 [get_ports {lane_q lane_q_n inv_q inv_q_n buf_q buf_q_n}]

# A DyCML stage evaluates once, so its CMOS inputs hold until the evaluation that they feed has ended:
# hold_falling in the cells' Liberty, moved to the falling edge after the launch for paths that the
# rising edge launches (design review C6 and D2). A latch that opens on the falling edge is already right.
set_multicycle_path -hold -1 -rise_from [get_clocks clk] -to [get_pins {
    u_nmux0/A u_nmux0/A_N u_nmux0/B u_nmux0/B_N u_nmux0/S u_nmux0/S_N
    u_nmux1/A u_nmux1/A_N u_nmux1/B u_nmux1/B_N u_nmux1/S u_nmux1/S_N
    u_pmux/S u_pmux/S_N u_ninv/A u_ninv/A_N u_nbuf/A u_nbuf/A_N}]
