* Late input: A and A_N swap during an evaluation of kd_dyn_inv_1

* Run from this folder with the kit's .spiceinit beside it and PDK=ihp-sg13g2,
* after `signoff extract signoff/keldyn.toml kd_dyn_inv_1`.
.lib cornerMOSlv.lib mos_tt
.param vsup=1.2 tper=2n tedge=20p tswap={3.5*tper+0.3n}
.temp 25
.options num_threads=1
.include ../../build/extracted/kd_dyn_inv_1.spice

* Load each output as the swing bench does
.subckt nload out vdd
XL vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
CW out 0 2f
.ends

* Drive the supply and the clock, low for the first half of each period
Vdd vdd 0 {vsup}
Vclk clk 0 PULSE(0 {vsup} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})

* Hold A = 1, then swap A and A_N 0.3 ns into the evaluation that starts at 3.5 periods
Va a 0 PWL(0 {vsup} {tswap} {vsup} {tswap+tedge} 0)
Van a_n 0 PWL(0 0 {tswap} 0 {tswap+tedge} {vsup})

X1 a a_n clk q q_n vdd 0 kd_dyn_inv_1
XLQ q vdd nload
XLQN q_n vdd nload

.tran 1p {4*tper+0.2n}

* Sample both outputs 10 ps before CLK falls, steady at 3 periods and disturbed at 4
.meas tran q_steady FIND v(q) AT={3*tper-10p}
.meas tran qn_steady FIND v(q_n) AT={3*tper-10p}
.meas tran q_late FIND v(q) AT={4*tper-10p}
.meas tran qn_late FIND v(q_n) AT={4*tper-10p}
.end
