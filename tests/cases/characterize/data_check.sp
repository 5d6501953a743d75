* kd_dyn_inv_1 with A rising a set time before CLK rises, or falling a set time after it falls

* The test sets the kind and the offset: with late=0, A rises offset before the rising CLK edge
* (setup); with late=1, A falls offset after the falling CLK edge (hold). Times are at 50 %.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 half=1n clock=10p data=10p offset=50p late=0
.param clock_edge={clock/0.4} data_edge={data/0.4}
.param rise_mid=1n fall_mid={rise_mid+half}
.param data_mid={late ? fall_mid+offset : rise_mid-offset}
.options num_threads=1 method=gear reltol=1e-4 chgtol=1e-16
.include kd_dyn_inv_1.spice

X1 a a_n clk q q_n vdd 0 kd_dyn_inv_1
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {rise_mid-clock_edge/2} 0 {rise_mid+clock_edge/2} {vdd}
+ {fall_mid-clock_edge/2} {vdd} {fall_mid+clock_edge/2} 0)
VA a 0 PWL(0 {late*vdd} {data_mid-data_edge/2} {late*vdd} {data_mid+data_edge/2} {(1-late)*vdd})
VAN a_n 0 PWL(0 {(1-late)*vdd} {data_mid-data_edge/2} {(1-late)*vdd} {data_mid+data_edge/2} {late*vdd})
CQ q 0 1f
CQN q_n 0 1f

* The supply's charge, 1 V for each fC it delivers, from the rising CLK edge on
FQ charge 0 VDD 1
CQI charge 0 1f
RQI charge 0 1e12
.ic v(charge)=0

* A = 1 must evaluate: Q low at the falling CLK edge, Q_N held near VDD until CLK is low
.tran 2p 4n 0 20p
.meas tran q_end FIND v(q) AT={fall_mid}
.meas tran qn_lowest MIN v(q_n) FROM={rise_mid-clock_edge/2} TO={fall_mid+0.4*clock_edge}
.meas tran charge_from FIND v(charge) AT={rise_mid}
.meas tran charge_to FIND v(charge) AT={fall_mid+clock_edge/2+0.3n}
.meas tran cycle_charge param='charge_to-charge_from'

.end
