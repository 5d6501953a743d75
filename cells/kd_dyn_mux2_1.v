// kd_dyn_mux2_1: N-type DyCML 2:1 multiplexer
// Precharge (CLK = 0) holds Q = Q_N = 1; evaluation (CLK = 1) discharges one output.

`timescale 1ns / 1ps
`celldefine
module kd_dyn_mux2_1 (A, A_N, B, B_N, S, S_N, CLK, Q, Q_N);
  input A, A_N, B, B_N, S, S_N, CLK;
  output Q, Q_N;

  assign Q = CLK ? (S ? B : A) : 1'b1;
  assign Q_N = CLK ? (S ? B_N : A_N) : 1'b1;
endmodule
`endcelldefine
