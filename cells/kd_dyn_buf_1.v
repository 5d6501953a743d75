// kd_dyn_buf_1: N-type DyCML buffer
// Precharge (CLK = 0) holds Q = Q_N = 1; evaluation (CLK = 1) discharges one output.

`timescale 1ns / 1ps
`celldefine
module kd_dyn_buf_1 (A, A_N, CLK, Q, Q_N);
  input A, A_N, CLK;
  output Q, Q_N;

  assign Q = CLK ? ~A_N : 1'b1;
  assign Q_N = CLK ? ~A : 1'b1;
endmodule
`endcelldefine
