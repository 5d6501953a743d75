// Kit latch, transparent while CLK is low, driving an N-type cell, for the hold-check case
module top_latch (d, clk, rst_n, q, qn);
  input d, clk, rst_n;
  output q, qn;
  wire a, an;
  sg13g2_dllrq_1 l1 (.GATE_N(clk), .D(d), .RESET_B(rst_n), .Q(a));
  sg13g2_inv_1 i1 (.A(a), .Y(an));
  kd_dyn_inv_1 u1 (.A(a), .A_N(an), .CLK(clk), .Q(q), .Q_N(qn));
endmodule
