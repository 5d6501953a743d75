* C_S study test bench: kd_dyn_inv_1 with a plain capacitor on each output

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PULSE(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
VA a 0 PULSE(0 {vdd} {tclk/4} 20p 20p {tclk-20p} {2*tclk})
VAN an 0 PULSE({vdd} 0 {tclk/4} 20p 20p {tclk-20p} {2*tclk})

XINV a an clk inv_q inv_qn vdd vss kd_dyn_inv_1
CW1 inv_q 0 {cextra}
CW2 inv_qn 0 {cextra}

.tran 5p {6*tclk}
.meas tran inv_q_low FIND v(inv_q) AT={5*tclk-10p}
.end
