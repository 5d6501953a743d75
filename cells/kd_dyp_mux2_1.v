// kd_dyp_mux2_1: P-type DyCML 2:1 multiplexer
// Pre-discharge (CLK = 0) holds Q = Q_N = 0; evaluation (CLK = 1) charges one output.
// A, A_N, B and B_N come from N-type outputs, which only fall during evaluation; S and S_N are CMOS.

`timescale 1ns / 1ps
`celldefine
module kd_dyp_mux2_1 (A, A_N, B, B_N, S, S_N, CLK, Q, Q_N);
  input A, A_N, B, B_N, S, S_N, CLK;
  output Q, Q_N;

  // Each output rises when the selected N input of the other sense falls, so Q = S ? B : A
  assign Q = CLK ? (S ? ~B_N : ~A_N) : 1'b0;
  assign Q_N = CLK ? (S ? ~B : ~A) : 1'b0;
endmodule
`endcelldefine
