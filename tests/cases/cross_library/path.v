// N-to-P path across the two libraries: kd_dyn_inv_1 drives kd_dyp_inv_1 on the same clock
module path (clk, a, a_n, pq, pq_n);
  input clk, a, a_n;
  output pq, pq_n;
  wire nq, nq_n;

  kd_dyn_inv_1 n1 (.A(a), .A_N(a_n), .CLK(clk), .Q(nq), .Q_N(nq_n));
  kd_dyp_inv_1 p1 (.A(nq), .A_N(nq_n), .CLK(clk), .Q(pq), .Q_N(pq_n));
endmodule
