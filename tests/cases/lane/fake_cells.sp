* Behavioural stand-ins of kd_dyn_mux2_1 and kd_dyp_mux2_1 for the lane bench's own tests

* Each output is 1 pF driven by a current (target - v) / R: the target is the cell's logic level,
* R is rise_* or fall_* ohms by the sense of the move. An N output falls to vlow_a or vlow_b (S low
* or high) while CLK is high and its selected value is 0, and rises to VDD otherwise. A P output
* rises to vhigh_a or vhigh_b while CLK is high and the selected N input of its own sense is below
* VDD/2, and falls to 0 otherwise. Every threshold is a tanh step 10 mV wide, so that the
* simulator's step control finds each switching time.
.param width=0.01
.func high(x) {0.5 * (1 + tanh((x - vdd / 2) / width))}

.subckt kd_dyn_mux2_1 A A_N B B_N S S_N CLK Q Q_N VDD VSS
BTQ tq 0 V = {vdd} - high(v(CLK)) * (1 - (high(v(S)) * high(v(B)) + (1 - high(v(S))) * high(v(A))))
+ * ({vdd} - high(v(S)) * {vlow_b} - (1 - high(v(S))) * {vlow_a})
BTQN tqn 0 V = {vdd} - high(v(CLK)) * (1 - (high(v(S)) * high(v(B_N)) + (1 - high(v(S))) * high(v(A_N))))
+ * ({vdd} - high(v(S)) * {vlow_b} - (1 - high(v(S))) * {vlow_a})
BQ 0 Q I = (v(tq) - v(Q)) / (v(tq) > v(Q) ? {n_rise} : {n_fall})
BQN 0 Q_N I = (v(tqn) - v(Q_N)) / (v(tqn) > v(Q_N) ? {n_rise} : {n_fall})
CQ Q 0 1p
CQN Q_N 0 1p
.ends

.subckt kd_dyp_mux2_1 A A_N B B_N S S_N CLK Q Q_N VDD VSS
BTQ tq 0 V = high(v(CLK)) * (1 - (high(v(S)) * high(v(B_N)) + (1 - high(v(S))) * high(v(A_N))))
+ * (high(v(S)) * {vhigh_b} + (1 - high(v(S))) * {vhigh_a})
BTQN tqn 0 V = high(v(CLK)) * (1 - (high(v(S)) * high(v(B)) + (1 - high(v(S))) * high(v(A))))
+ * (high(v(S)) * {vhigh_b} + (1 - high(v(S))) * {vhigh_a})
BQ 0 Q I = (v(tq) - v(Q)) / (abs(v(tq)) > abs(v(Q)) ? {p_rise} : {p_fall})
BQN 0 Q_N I = (v(tqn) - v(Q_N)) / (abs(v(tqn)) > abs(v(Q_N)) ? {p_rise} : {p_fall})
CQ Q 0 1p
CQN Q_N 0 1p
.ends
