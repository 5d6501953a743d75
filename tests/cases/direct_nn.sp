* Direct N-then-N cascade: kd_dyn_inv_1 driving kd_dyn_inv_1 on the same clock

* Run from this folder with the kit's .spiceinit beside it and PDK=ihp-sg13g2,
* after `signoff extract signoff/keldyn.toml kd_dyn_inv_1`.
.lib cornerMOSlv.lib mos_tt
.param vsup=1.2 tper=2n tedge=20p
.temp 25
.options num_threads=1
.include ../../build/extracted/kd_dyn_inv_1.spice

* Load the second stage's outputs as the swing bench does
.subckt nload out vdd
XL vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
CW out 0 2f
.ends

* Drive the supply and the clock, low for the first half of each period
Vdd vdd 0 {vsup}
Vclk clk 0 PULSE(0 {vsup} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})

* Alternate A from cycle 0 (A = 1), moving a quarter period in
Va a 0 PULSE(0 {vsup} {tper/4} {tedge} {tedge} {tper-tedge} {2*tper})
Van a_n 0 PULSE({vsup} 0 {tper/4} {tedge} {tedge} {tper-tedge} {2*tper})

* First stage with 10 um of Metal2 on each output, driving the second stage directly
X1 a a_n clk q1 q1_n vdd 0 kd_dyn_inv_1
CQ1 q1 0 2f
CQ1N q1_n 0 2f
X2 q1 q1_n clk q2 q2_n vdd 0 kd_dyn_inv_1
XLQ q2 vdd nload
XLQN q2_n vdd nload

.tran 1p {5*tper}

* Sample 10 ps before CLK falls: A = 0 in cycle 3, A = 1 in cycle 4
.meas tran q1_a0 FIND v(q1) AT={4*tper-10p}
.meas tran q1n_a0 FIND v(q1_n) AT={4*tper-10p}
.meas tran q2_a0 FIND v(q2) AT={4*tper-10p}
.meas tran q2n_a0 FIND v(q2_n) AT={4*tper-10p}
.meas tran q1_a1 FIND v(q1) AT={5*tper-10p}
.meas tran q1n_a1 FIND v(q1_n) AT={5*tper-10p}
.meas tran q2_a1 FIND v(q2) AT={5*tper-10p}
.meas tran q2n_a1 FIND v(q2_n) AT={5*tper-10p}
.end
