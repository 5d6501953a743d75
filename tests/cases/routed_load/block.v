// Hand-written routed netlist for the routed-load tests: a lane and an inverter pair
module tiny (clk,
    a,
    a_n,
    b,
    b_n,
    s,
    s_n,
    ps,
    ps_n,
    i,
    i_n,
    q,
    q_n,
    iq,
    iq_n);
 input clk;
 input a;
 input a_n;
 input b;
 input b_n;
 input s;
 input s_n;
 input ps;
 input ps_n;
 input i;
 input i_n;
 output q;
 output q_n;
 output iq;
 output iq_n;

 wire np_0;
 wire np_0_n;
 wire np_1;
 wire np_1_n;
 wire np_i;
 wire np_i_n;

 kd_dyn_mux2_1 u_n0 (.A(a),
    .A_N(a_n),
    .B(b),
    .B_N(b_n),
    .S(s),
    .S_N(s_n),
    .CLK(clk),
    .Q(np_0),
    .Q_N(np_0_n));
 kd_dyn_mux2_1 u_n1 (.A(b),
    .A_N(b_n),
    .B(a),
    .B_N(a_n),
    .S(s),
    .S_N(s_n),
    .CLK(clk),
    .Q(np_1),
    .Q_N(np_1_n));
 kd_dyp_mux2_1 u_p (.A(np_0),
    .A_N(np_0_n),
    .B(np_1),
    .B_N(np_1_n),
    .S(ps),
    .S_N(ps_n),
    .CLK(clk),
    .Q(q),
    .Q_N(q_n));
 kd_dyn_inv_1 u_ni (.A(i),
    .A_N(i_n),
    .CLK(clk),
    .Q(np_i),
    .Q_N(np_i_n));
 kd_dyp_inv_1 u_pi (.A(np_i),
    .A_N(np_i_n),
    .CLK(clk),
    .Q(iq),
    .Q_N(iq_n));
endmodule
