* keldyn pmux bench: P-type 2:1 multiplexer levels and supply charge after extraction

* Each output carries one gate of a P-type input pair (sg13_lv_pmos, w=2u over two fingers),
* 2 fF of wiring and pextra; each N output 10 um of Metal2 at 0.2 fF/um and cextra, and the A or B
* pair askew or bskew more, for two N drivers at different distances.
.subckt pload out vdd
XL vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
CW out 0 {2f + pextra}
.ends

* The multiplexer on a supply of its own. A current-controlled source integrates the supply's
* current on 1 pF, so that 1 mV at qp is 1 fC drawn; this keeps the charge accurate with a 20 ps
* step, where INTEG over the same points is off by up to 0.1 fC
VDD vdd 0 {vdd}
VP vdd_p 0 {vdd}
VSS vss 0 0
FP qp 0 VP 1
CP qp 0 1p
RP qp 0 1e12
.ic v(qp)=0

* Clock low for the first half of each period. S, A and B move a quarter period in, with periods
* of 7, 5 and 4 cycles, each holding both levels for at least two cycles, so that the 140 cycles
* from cycle 4 on hold every ordered pair of (S, A, B) states
VCLK clk 0 PULSE(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
VS s 0 PULSE(0 {vdd} {tclk/4} 20p 20p {3*tclk-20p} {7*tclk})
VSN s_n 0 PULSE({vdd} 0 {tclk/4} 20p 20p {3*tclk-20p} {7*tclk})
VA a 0 PULSE(0 {vdd} {tclk/4} 20p 20p {2*tclk-20p} {5*tclk})
VAN a_n 0 PULSE({vdd} 0 {tclk/4} 20p 20p {2*tclk-20p} {5*tclk})
VB b 0 PULSE(0 {vdd} {tclk/4} 20p 20p {2*tclk-20p} {4*tclk})
VBN b_n 0 PULSE({vdd} 0 {tclk/4} 20p 20p {2*tclk-20p} {4*tclk})

* Data pairs from two N buffers, select from CMOS
XDA a a_n clk da da_n vdd vss kd_dyn_buf_1
XDB b b_n clk db db_n vdd vss kd_dyn_buf_1
CDA da 0 {2f + cextra + askew}
CDAN da_n 0 {2f + cextra + askew}
CDB db 0 {2f + cextra + bskew}
CDBN db_n 0 {2f + cextra + bskew}
XP da da_n db db_n s s_n clk pq pqn vdd_p vss kd_dyp_mux2_1
XL1 pq vdd pload
XL2 pqn vdd pload

.tran 20p {145*tclk}
.csparam period={tclk}
.csparam supply={vdd}

* Cycle k evaluates from (k + 0.5) tclk to (k + 1) tclk. For each cycle from 4 to 143: the
* selected value, the levels 10 ps before CLK falls and before it rises again, and the charge
* from one rising CLK edge to the next
.control
run
let p_diff = 10
let p_low = 0
let p_correct = 1
let p_min = 1e6
let p_max = -1e6
let k = 4
while k < 144
  let t_eval = (k + 1) * period - 10e-12
  let t_pre = (k + 1.5) * period - 10e-12
  let t_rise = (k + 0.5) * period
  meas tran sel FIND v(s) AT=$&t_eval
  meas tran va FIND v(a) AT=$&t_eval
  meas tran vb FIND v(b) AT=$&t_eval
  meas tran pq_e FIND v(pq) AT=$&t_eval
  meas tran pqn_e FIND v(pqn) AT=$&t_eval
  meas tran pq_p FIND v(pq) AT=$&t_pre
  meas tran pqn_p FIND v(pqn) AT=$&t_pre
  meas tran qp_start FIND v(qp) AT=$&t_rise
  meas tran qp_end FIND v(qp) AT=$&t_rise+period

  * Difference in the sense of the selected value
  let want = va
  if sel > supply / 2
    let want = vb
  end
  let p_up = pq_e - pqn_e
  if want < supply / 2
    let p_up = pqn_e - pq_e
  end

  * Worst levels over the cycles, the pre-discharged one as the distance from VSS
  if p_up < p_diff
    let p_diff = p_up
  end
  if p_up < 0
    let p_correct = 0
  end
  if abs(pq_p) > p_low
    let p_low = abs(pq_p)
  end
  if abs(pqn_p) > p_low
    let p_low = abs(pqn_p)
  end

  * Charge drawn from VDD in fC
  let charge_p = (qp_end - qp_start) * 1e3
  if charge_p < p_min
    let p_min = charge_p
  end
  if charge_p > p_max
    let p_max = charge_p
  end
  let k = k + 1
end
let p_min_charge = p_min
let p_spread = p_max - p_min
print p_diff p_low p_correct p_min_charge p_spread
.endc
.end
