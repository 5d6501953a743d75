# keldyn block at the rated clock of every corner, 500 MHz with a 50 % duty cycle
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# The data and reset come from outside at a tenth of the period; the outputs are sampled the same way
set_input_delay 0.2 -clock clk [get_ports {d[*] rst_n}]
set_output_delay 0.2 -clock clk [get_ports {lane_q lane_q_n inv_q inv_q_n buf_q buf_q_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {d[*] rst_n}]
set_load 0.005 [get_ports {lane_q lane_q_n inv_q inv_q_n buf_q buf_q_n}]

# A DyCML stage evaluates once, so its CMOS inputs hold until the evaluation that they feed has ended:
# hold_falling in the cells' Liberty, moved to the falling edge after the launch for paths that the
# rising edge launches (design review C6 and D2). A latch that opens on the falling edge is already right.
set_multicycle_path -hold -1 -rise_from [get_clocks clk] -to [get_pins {
    u_nmux0/A u_nmux0/A_N u_nmux0/B u_nmux0/B_N u_nmux0/S u_nmux0/S_N
    u_nmux1/A u_nmux1/A_N u_nmux1/B u_nmux1/B_N u_nmux1/S u_nmux1/S_N
    u_pmux/S u_pmux/S_N u_ninv/A u_ninv/A_N u_nbuf/A u_nbuf/A_N}]
