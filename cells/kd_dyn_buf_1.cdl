* kd_dyn_buf_1: N-type DyCML buffer, Q = A in evaluation, Q = Q_N = 1 in precharge

.SUBCKT kd_dyn_buf_1 A A_N CLK Q Q_N VDD VSS
*.PININFO A:I A_N:I CLK:I Q:O Q_N:O VDD:B VSS:B
* local clock complement
MNCB CLK_B CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPCB CLK_B CLK VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
* precharge
M5 Q CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M6 Q_N CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* input pair
M3 Q A_N TAIL VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
M4 Q_N A TAIL VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* evaluate switch and C_S reset
M1 TAIL CLK CS VSS sg13_lv_nmos m=1 w=1.920u l=130.00n ng=2
M2 CS CLK_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* C_S, in inversion while CS stays below the N low level
MCS VDD CS VDD VDD sg13_lv_pmos m=1 w=4.960u l=770.00n ng=4
.ENDS
