* N-to-P path: CLK rising, kd_dyn_inv_1 Q falling, kd_dyp_inv_1 Q rising, for comparison with OpenSTA

* The loads and the CLK edge are those of path.tcl: 2 fF on each N output beside the P input, 3 fF on
* each P output, and a CLK slew of 30 ps between 45 % and 85 % of VDD. The test sets the output
* threshold of the P library (p_out, share of VDD) and includes the extracted netlists beside the deck.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 slew=30p p_out=0.06
.param edge={slew/0.4}
.options num_threads=1 method=gear reltol=1e-4
.include kd_dyn_inv_1.spice
.include kd_dyp_inv_1.spice

* A = 1, so that the N output Q falls and the P output Q rises
XN vdd 0 clk nq nq_n vdd 0 kd_dyn_inv_1
XP nq nq_n clk pq pq_n vdd 0 kd_dyp_inv_1
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 1n 0 {1n+edge} {vdd} 3n {vdd} {3n+edge} 0)
CNQ nq 0 2f
CNQN nq_n 0 2f
CPQ pq 0 3f
CPQN pq_n 0 3f

.tran 1p 3n
.meas tran n_delay TRIG v(clk) VAL={vdd/2} RISE=1 TARG v(nq) VAL={vdd/2} FALL=1
.meas tran p_delay TRIG v(nq) VAL={vdd/2} FALL=1 TARG v(pq) VAL={p_out*vdd} RISE=1
.meas tran path_delay TRIG v(clk) VAL={vdd/2} RISE=1 TARG v(pq) VAL={p_out*vdd} RISE=1
.meas tran pq_end FIND v(pq) AT=2.99n
.meas tran pqn_end FIND v(pq_n) AT=2.99n
.end
