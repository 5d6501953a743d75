* kd_dyp_inv_1: P-type DyCML inverter, Q = !A in evaluation, Q = Q_N = 0 in pre-discharge

.SUBCKT kd_dyp_inv_1 A A_N CLK Q Q_N VDD VSS
*.PININFO A:I A_N:I CLK:I Q:O Q_N:O VDD:B VSS:B
* local clock complement
MNCB CLK_B CLK VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MPCB CLK_B CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* pre-discharge, NMOS on CLK_B so that both outputs reach VSS
M5 Q CLK_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
M6 Q_N CLK_B VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* input pair, driven by N-type outputs that only fall in evaluation
M3 Q A TAIL VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
M4 Q_N A_N TAIL VDD sg13_lv_pmos m=1 w=1.200u l=130.00n ng=1
* C_S charge and evaluate switches
M1 CS CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
M2 TAIL CLK_B CS VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* C_S, in inversion while CS stays above the P pull-up's turn-off point
MCS VSS CS VSS VSS sg13_lv_nmos m=1 w=1.920u l=600.00n ng=2
.ENDS
