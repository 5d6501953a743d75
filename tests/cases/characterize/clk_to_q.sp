* CLK to Q of kd_dyn_inv_1 at one load and slew, for comparison with the Liberty tables

* The test sets the corner's models, temperature and supply, and the slew between 45 % and
* 85 % of VDD, in the lines marked below, and includes the extracted netlist beside the deck.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 slew=10p cload=18f
.param edge={slew/0.4}
.options num_threads=1 method=gear
.include kd_dyn_inv_1.spice

X1 a a_n clk q q_n vdd 0 kd_dyn_inv_1
VDD vdd 0 {vdd}
VA a 0 {vdd}
VAN a_n 0 0
VCLK clk 0 PULSE(0 {vdd} 0.5n {edge} {edge} 2n 10n)
CQ q 0 {cload}
CQN q_n 0 {cload}

.tran 1p 4.5n
.meas tran fall_delay TRIG v(clk) VAL={vdd/2} RISE=1 TARG v(q) VAL={vdd/2} FALL=1
.meas tran rise_delay TRIG v(clk) VAL={vdd/2} FALL=1 TARG v(q) VAL={vdd/2} RISE=1
.meas tran fall_slew TRIG v(q) VAL={0.85*vdd} FALL=1 TARG v(q) VAL={0.45*vdd} FALL=1
.end
