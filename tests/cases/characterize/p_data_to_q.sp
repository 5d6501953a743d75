* kd_dyp_inv_1 driven by kd_dyn_inv_1: A falling to Q rising, and CLK falling to Q falling

* The P stage's CLK rises first. 0.5 ns later the N inverter evaluates and its Q, which drives A,
* falls. Delays are taken from 50 % of VDD on A and CLK to 6 % of VDD on Q, and the N output's slew
* between 85 % and 45 % of VDD, the thresholds of the two libraries. Both CLK edges last edge (0 to
* VDD). The test sets the corner's models, temperature and supply, the extra load on the N outputs
* (cdrive) and the P load (cload), and includes the extracted netlists beside the deck.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 edge=75p cdrive=3f cload=3f
.options num_threads=1 method=gear
.include kd_dyn_inv_1.spice
.include kd_dyp_inv_1.spice

XN vdd 0 clkn a a_n vdd 0 kd_dyn_inv_1
XP a a_n clk q q_n vdd 0 kd_dyp_inv_1
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 0.5n 0 {0.5n+edge} {vdd} 3.5n {vdd} {3.5n+edge} 0)
VCLKN clkn 0 PWL(0 0 1n 0 {1n+edge} {vdd})
CA a 0 {cdrive}
CAN a_n 0 {cdrive}
CQ q 0 {cload}
CQN q_n 0 {cload}

.tran 1p 5n
.meas tran a_slew TRIG v(a) VAL={0.85*vdd} FALL=1 TARG v(a) VAL={0.45*vdd} FALL=1
.meas tran rise_delay TRIG v(a) VAL={vdd/2} FALL=1 TARG v(q) VAL={0.06*vdd} RISE=1
.meas tran fall_delay TRIG v(clk) VAL={vdd/2} FALL=1 TARG v(q) VAL={0.06*vdd} FALL=1
.meas tran q_high FIND v(q) AT=3.5n
.end
