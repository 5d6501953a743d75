* Supply current of kd_dyn_inv_1 held in evaluation with A = 1, at its DC operating point

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.options num_threads=1
.include kd_dyn_inv_1.spice

X1 a a_n clk q q_n vdd 0 kd_dyn_inv_1
VDD vdd 0 {vdd}
VA a 0 {vdd}
VAN a_n 0 0
VCLK clk 0 {vdd}

.control
op
echo supply_current = $&i(vdd)
quit
.endc
.end
