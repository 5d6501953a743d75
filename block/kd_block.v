// keldyn block: every row cell of release 0.1 placed and routed beside sg13g2_stdcell.
// lane: two kd_dyn_mux2_1 into one kd_dyp_mux2_1, as in the multiplexer macro's lanes.
// nora: kd_dyn_inv_1 into one kd_dyp_inv_1, and kd_dyn_buf_1 into another.
// Every CMOS input comes from a kit latch that is transparent while clk is low, so it holds through
// evaluation (clk high), with its Q and Q_N as the input pair.
module kd_block (
    input  clk,
    input  rst_n,
    input  [8:0] d,
    output lane_q, lane_q_n,
    output inv_q, inv_q_n,
    output buf_q, buf_q_n
);
    wire [8:0] t, f;

    // Input latches: bit 0 to 5 the N multiplexers' A, B and S, 6 the P multiplexer's S, 7 and 8 the
    // N inverter's and buffer's A
    sg13g2_dllr_1 u_lat0 (.D(d[0]), .GATE_N(clk), .RESET_B(rst_n), .Q(t[0]), .Q_N(f[0]));
    sg13g2_dllr_1 u_lat1 (.D(d[1]), .GATE_N(clk), .RESET_B(rst_n), .Q(t[1]), .Q_N(f[1]));
    sg13g2_dllr_1 u_lat2 (.D(d[2]), .GATE_N(clk), .RESET_B(rst_n), .Q(t[2]), .Q_N(f[2]));
    sg13g2_dllr_1 u_lat3 (.D(d[3]), .GATE_N(clk), .RESET_B(rst_n), .Q(t[3]), .Q_N(f[3]));
    sg13g2_dllr_1 u_lat4 (.D(d[4]), .GATE_N(clk), .RESET_B(rst_n), .Q(t[4]), .Q_N(f[4]));
    sg13g2_dllr_1 u_lat5 (.D(d[5]), .GATE_N(clk), .RESET_B(rst_n), .Q(t[5]), .Q_N(f[5]));
    sg13g2_dllr_1 u_lat6 (.D(d[6]), .GATE_N(clk), .RESET_B(rst_n), .Q(t[6]), .Q_N(f[6]));
    sg13g2_dllr_1 u_lat7 (.D(d[7]), .GATE_N(clk), .RESET_B(rst_n), .Q(t[7]), .Q_N(f[7]));
    sg13g2_dllr_1 u_lat8 (.D(d[8]), .GATE_N(clk), .RESET_B(rst_n), .Q(t[8]), .Q_N(f[8]));

    // N-to-P nets: the names start with np_ so that the flow's scripts and the routed-load check find them
    wire np_m0_q, np_m0_q_n, np_m1_q, np_m1_q_n, np_inv_q, np_inv_q_n, np_buf_q, np_buf_q_n;

    // The lane
    kd_dyn_mux2_1 u_nmux0 (.A(t[0]), .A_N(f[0]), .B(t[1]), .B_N(f[1]), .S(t[2]), .S_N(f[2]), .CLK(clk),
                           .Q(np_m0_q), .Q_N(np_m0_q_n));
    kd_dyn_mux2_1 u_nmux1 (.A(t[3]), .A_N(f[3]), .B(t[4]), .B_N(f[4]), .S(t[5]), .S_N(f[5]), .CLK(clk),
                           .Q(np_m1_q), .Q_N(np_m1_q_n));
    kd_dyp_mux2_1 u_pmux (.A(np_m0_q), .A_N(np_m0_q_n), .B(np_m1_q), .B_N(np_m1_q_n), .S(t[6]), .S_N(f[6]),
                          .CLK(clk), .Q(lane_q), .Q_N(lane_q_n));

    // The NORA pairs
    kd_dyn_inv_1 u_ninv (.A(t[7]), .A_N(f[7]), .CLK(clk), .Q(np_inv_q), .Q_N(np_inv_q_n));
    kd_dyp_inv_1 u_pinv0 (.A(np_inv_q), .A_N(np_inv_q_n), .CLK(clk), .Q(inv_q), .Q_N(inv_q_n));
    kd_dyn_buf_1 u_nbuf (.A(t[8]), .A_N(f[8]), .CLK(clk), .Q(np_buf_q), .Q_N(np_buf_q_n));
    kd_dyp_inv_1 u_pinv1 (.A(np_buf_q), .A_N(np_buf_q_n), .CLK(clk), .Q(buf_q), .Q_N(buf_q_n));
endmodule
