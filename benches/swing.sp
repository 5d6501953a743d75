* keldyn swing bench: N-type output levels and supply charge after extraction

* Each output carries one gate of the planned P-type input pair
* (sg13_lv_pmos, w=2u over two fingers), 10 um of Metal2 at 0.2 fF/um
* and cextra, the routed load beyond that, up to the outputs' maximum.
.subckt nload out vdd
XL vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
CW out 0 {2f + cextra}
.ends

* Each cell and its loads on a supply of its own, so that its charge can be told apart
VDD vdd 0 {vdd}
VINV vdd_inv 0 {vdd}
VBUF vdd_buf 0 {vdd}
VSS vss 0 0

* Clock low for the first half of each period; inputs move a quarter period in
VCLK clk 0 PULSE(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
VA a 0 PULSE(0 {vdd} {tclk/4} 20p 20p {tclk-20p} {2*tclk})
VAN an 0 PULSE({vdd} 0 {tclk/4} 20p 20p {tclk-20p} {2*tclk})

XINV a an clk inv_q inv_qn vdd_inv vss kd_dyn_inv_1
XBUF a an clk buf_q buf_qn vdd_buf vss kd_dyn_buf_1
XL1 inv_q vdd_inv nload
XL2 inv_qn vdd_inv nload
XL3 buf_q vdd_buf nload
XL4 buf_qn vdd_buf nload

.tran 5p {7*tclk}

* Cycle 4 evaluates A = 1, cycle 5 evaluates A = 0; sample 10 ps before CLK falls
.meas tran inv_q_low FIND v(inv_q) AT={5*tclk-10p}
.meas tran inv_qn_low FIND v(inv_qn) AT={6*tclk-10p}
.meas tran buf_qn_low FIND v(buf_qn) AT={5*tclk-10p}
.meas tran buf_q_low FIND v(buf_q) AT={6*tclk-10p}

* The output that did not evaluate, against VDD
.meas tran inv_qn_held_v FIND v(inv_qn) AT={5*tclk-10p}
.meas tran inv_q_held_v FIND v(inv_q) AT={6*tclk-10p}
.meas tran buf_q_held_v FIND v(buf_q) AT={5*tclk-10p}
.meas tran buf_qn_held_v FIND v(buf_qn) AT={6*tclk-10p}
.meas tran inv_qn_held param='inv_qn_held_v-vdd'
.meas tran inv_q_held param='inv_q_held_v-vdd'
.meas tran buf_q_held param='buf_q_held_v-vdd'
.meas tran buf_qn_held param='buf_qn_held_v-vdd'

* Precharged level 10 ps before CLK rises in cycle 5, against VDD
.meas tran inv_q_pre_v FIND v(inv_q) AT={5.5*tclk-10p}
.meas tran inv_qn_pre_v FIND v(inv_qn) AT={5.5*tclk-10p}
.meas tran buf_q_pre_v FIND v(buf_q) AT={5.5*tclk-10p}
.meas tran buf_qn_pre_v FIND v(buf_qn) AT={5.5*tclk-10p}
.meas tran inv_q_pre param='inv_q_pre_v-vdd'
.meas tran inv_qn_pre param='inv_qn_pre_v-vdd'
.meas tran buf_q_pre param='buf_q_pre_v-vdd'
.meas tran buf_qn_pre param='buf_qn_pre_v-vdd'

* Charge per period, from one rising CLK edge to the next: evaluation, then the precharge that
* restores what it discharged. A = 1 evaluates in cycle 4 and A = 0 in cycle 5.
.meas tran inv_a1_q INTEG i(VINV) FROM={4.5*tclk} TO={5.5*tclk}
.meas tran inv_a0_q INTEG i(VINV) FROM={5.5*tclk} TO={6.5*tclk}
.meas tran buf_a1_q INTEG i(VBUF) FROM={4.5*tclk} TO={5.5*tclk}
.meas tran buf_a0_q INTEG i(VBUF) FROM={5.5*tclk} TO={6.5*tclk}

* Charge drawn from VDD in fC, and its change with the data
.meas tran inv_charge param='-inv_a1_q*1e15'
.meas tran buf_charge param='-buf_a1_q*1e15'
.meas tran inv_spread param='(inv_a1_q-inv_a0_q)*1e15'
.meas tran buf_spread param='(buf_a1_q-buf_a0_q)*1e15'
.end
