* kd_dyp_mux2_1: P-type DyCML 2:1 multiplexer, Q = S ? B : A in evaluation, Q = Q_N = 0 in pre-discharge

.SUBCKT kd_dyp_mux2_1 A A_N B B_N S S_N CLK Q Q_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I S:I S_N:I CLK:I Q:O Q_N:O VDD:B VSS:B
* local clock complement
MNCB CLK_B CLK VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPCB CLK_B CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* pre-discharge of the outputs and of the four nodes between select and data devices, so that
* every evaluation charges one output and two inner nodes whatever the data
M5 Q CLK_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M6 Q_N CLK_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M7 XA CLK_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M8 XA_N CLK_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M9 XB CLK_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M10 XB_N CLK_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* select devices next to the outputs, driven by full-swing CMOS
M11 Q_N S XA VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
M12 Q S XA_N VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
M13 Q_N S_N XB VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
M14 Q S_N XB_N VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
* data devices next to the tail, driven by N-type outputs that only fall in evaluation
M15 XA A TAIL VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
M16 XA_N A_N TAIL VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
M17 XB B TAIL VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
M18 XB_N B_N TAIL VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
* C_S charge and evaluate switches
M1 CS CLK VDD VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
M2 TAIL CLK_B CS VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
* C_S, in inversion while CS stays above the P pull-up's turn-off point
MCS VSS CS VSS VSS sg13_lv_nmos m=1 w=1.920u l=1.880u ng=2
.ENDS
