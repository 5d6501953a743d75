// Rising-edge kit flop driving an N-type cell, for the hold-check case
module top (d, clk, rst_n, q, qn);
  input d, clk, rst_n;
  output q, qn;
  wire a, an;
  sg13g2_dfrbp_1 f1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(a), .Q_N(an));
  kd_dyn_inv_1 u1 (.A(a), .A_N(an), .CLK(clk), .Q(q), .Q_N(qn));
endmodule
