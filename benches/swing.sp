* keldyn swing bench: N-type output levels and supply charge after extraction

* Each N output pair drives the A/A_N pair of a P-type inverter on the same clock, as in a NORA
* cascade, and each output also carries 10 um of Metal2 (2 fF) and cextra, the routed load beyond
* that. The P inverters' outputs carry one stand-in P input gate and 2 fF, as in the nora bench.
.subckt pload out vdd
XL vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
CW out 0 2f
.ends

* Each N cell on a supply of its own, so that its charge can be told apart. The P inverters draw
* from VDD, which is not measured: their own charge and its change with the data must stay out of
* the N figures. The gate charge of a P input flows back to that supply through the well and
* channel while the N output falls and is drawn again as it is precharged, so it nets out there,
* and the N supply still delivers the whole load's charge once per period.
VDD vdd 0 {vdd}
VINV vdd_inv 0 {vdd}
VBUF vdd_buf 0 {vdd}
VSS vss 0 0

* Clock low for the first half of each period; inputs move a quarter period in
VCLK clk 0 PULSE(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
VA a 0 PULSE(0 {vdd} {tclk/4} 20p 20p {tclk-20p} {2*tclk})
VAN an 0 PULSE({vdd} 0 {tclk/4} 20p 20p {tclk-20p} {2*tclk})

* N cells under test
XINV a an clk inv_q inv_qn vdd_inv vss kd_dyn_inv_1
XBUF a an clk buf_q buf_qn vdd_buf vss kd_dyn_buf_1

* Their loads: wiring, then one P inverter on each pair, Q to A and Q_N to A_N
CW1 inv_q 0 {2f + cextra}
CW2 inv_qn 0 {2f + cextra}
CW3 buf_q 0 {2f + cextra}
CW4 buf_qn 0 {2f + cextra}
XPINV inv_q inv_qn clk pinv_q pinv_qn vdd vss kd_dyp_inv_1
XPBUF buf_q buf_qn clk pbuf_q pbuf_qn vdd vss kd_dyp_inv_1
XL1 pinv_q vdd pload
XL2 pinv_qn vdd pload
XL3 pbuf_q vdd pload
XL4 pbuf_qn vdd pload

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
