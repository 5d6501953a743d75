* kd_dyn_mux2_1: N-type DyCML 2:1 multiplexer, Q = S ? B : A in evaluation, Q = Q_N = 1 in precharge

.SUBCKT kd_dyn_mux2_1 A A_N B B_N S S_N CLK Q Q_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I S:I S_N:I CLK:I Q:O Q_N:O VDD:B VSS:B
* local clock complement
MNCB CLK_B CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPCB CLK_B CLK VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
* precharge of the outputs and of the four nodes between select and data devices, so that
* every evaluation discharges one output and two inner nodes whatever the data
M5 Q CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M6 Q_N CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M7 XA CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M8 XA_N CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M9 XB CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
M10 XB_N CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* select devices next to the outputs
M11 Q_N S_N XA VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
M12 Q S_N XA_N VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
M13 Q_N S XB VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
M14 Q S XB_N VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* data devices next to the tail
M15 XA A TAIL VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
M16 XA_N A_N TAIL VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
M17 XB B TAIL VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
M18 XB_N B_N TAIL VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* evaluate switch and C_S reset
M1 TAIL CLK CS VSS sg13_lv_nmos m=1 w=1.920u l=130.00n ng=2
M2 CS CLK_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* C_S, in inversion while CS stays below the N low level
MCS VDD CS VDD VDD sg13_lv_pmos m=1 w=7.200u l=870.00n ng=6
.ENDS
