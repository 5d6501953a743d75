* keldyn nora bench: N-type inverter driving two P-type inverters

* Each P output carries one gate of a P-type input pair (sg13_lv_pmos, w=2u over two
* fingers), 2 fF of wiring and pextra. The rows set pextra, because a .param here would
* override the value that signoff places ahead of the deck.
.subckt nload out vdd
XL vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
CW out 0 {2f + pextra}
.ends

* Drive the supplies; the first P inverter has one of its own, so that its charge can be told apart
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VSS vss 0 0

* Clock low for the first half of each period; inputs move a quarter period in
VCLK clk 0 PULSE(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
VA a 0 PULSE(0 {vdd} {tclk/4} 20p 20p {tclk-20p} {2*tclk})
VAN an 0 PULSE({vdd} 0 {tclk/4} 20p 20p {tclk-20p} {2*tclk})

* Load each N output with 10 um of Metal2 and cextra besides the P inputs
XN a an clk nq nqn vdd vss kd_dyn_inv_1
CNQ nq 0 {2f + cextra}
CNQN nqn 0 {2f + cextra}

* Drive two P stages from the same N outputs
XP1 nq nqn clk pq pqn vddp vss kd_dyp_inv_1
XP2 nq nqn clk pq2 pqn2 vdd vss kd_dyp_inv_1
XL1 pq vdd nload
XL2 pqn vdd nload
XL3 pq2 vdd nload
XL4 pqn2 vdd nload

.tran 5p {6.5*tclk}

* Cycle 4 evaluates A = 1 and cycle 5 A = 0; sample 10 ps before CLK falls
.meas tran pq_a1 FIND v(pq) AT={5*tclk-10p}
.meas tran pqn_a1 FIND v(pqn) AT={5*tclk-10p}
.meas tran pq_a0 FIND v(pq) AT={6*tclk-10p}
.meas tran pqn_a0 FIND v(pqn) AT={6*tclk-10p}

* P difference, positive when Q = A
.meas tran p_diff_a1 param='pq_a1-pqn_a1'
.meas tran p_diff_a0 param='pqn_a0-pq_a0'
.meas tran p_diff param='min(p_diff_a1, p_diff_a0)'
.meas tran p_correct param='(p_diff_a1 > 0) * (p_diff_a0 > 0)'

* Pre-discharged level 10 ps before CLK rises, after each data value, as the larger distance from
* VSS, so that an output pushed below VSS counts too
.meas tran pq_pre_a1 FIND v(pq) AT={5.5*tclk-10p}
.meas tran pqn_pre_a1 FIND v(pqn) AT={5.5*tclk-10p}
.meas tran pq_pre_a0 FIND v(pq) AT={6.5*tclk-10p}
.meas tran pqn_pre_a0 FIND v(pqn) AT={6.5*tclk-10p}
.meas tran p_low param='max(max(abs(pq_pre_a1), abs(pqn_pre_a1)), max(abs(pq_pre_a0), abs(pqn_pre_a0)))'

* Charge that the first P inverter draws per period, from one rising CLK edge to the next, in fC,
* and its change with the data
.meas tran p_a1_q INTEG i(VDDP) FROM={4.5*tclk} TO={5.5*tclk}
.meas tran p_a0_q INTEG i(VDDP) FROM={5.5*tclk} TO={6.5*tclk}
.meas tran p_charge param='-p_a1_q*1e15'
.meas tran p_spread param='(p_a1_q-p_a0_q)*1e15'

* N low level under the real P inputs, the higher of the two evaluating outputs
.meas tran nq_low FIND v(nq) AT={5*tclk-10p}
.meas tran nqn_low FIND v(nqn) AT={6*tclk-10p}
.meas tran n_low param='max(nq_low, nqn_low)'

* The N output that did not evaluate, against VDD
.meas tran nqn_held_v FIND v(nqn) AT={5*tclk-10p}
.meas tran nq_held_v FIND v(nq) AT={6*tclk-10p}
.meas tran n_qn_held param='nqn_held_v-vdd'
.meas tran n_q_held param='nq_held_v-vdd'
.end
