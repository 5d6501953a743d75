* keldyn nmux bench: N-type 2:1 multiplexer levels and supply charge after extraction

* The multiplexer's Q/Q_N pair drives the A/A_N pair of a P-type multiplexer on the same clock, and
* each output also carries 10 um of Metal2 (2 fF) and cextra. The P multiplexer selects A (S low),
* the state in which it reads these outputs, and its B pair rests high, as the pair of an N driver
* in precharge, so that no second driver is needed. The P outputs carry one stand-in P input gate
* and 2 fF, as in the nora bench.
.subckt pload out vdd
XL vdd out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
CW out 0 2f
.ends

* The N multiplexer on a supply of its own, and the P multiplexer on VDD so that its charge stays
* out of the N figures. A current-controlled source integrates the N supply's current on 1 pF, so
* that 1 mV at qn is 1 fC drawn; this keeps the charge accurate with a 20 ps step, where INTEG over
* the same points is off by up to 0.1 fC
VDD vdd 0 {vdd}
VN vdd_n 0 {vdd}
VSS vss 0 0
FN qn 0 VN 1
CN qn 0 1p
RN qn 0 1e12
.ic v(qn)=0

* Clock low for the first half of each period. S, A and B cross 50 % sset, aset and bset before
* CLK does (a quarter period in most rows, and each pair's setup from the Liberty in the setup
* rows), with periods of 7, 5 and 4 cycles, each holding both levels for at least two cycles, so
* that the 140 cycles from cycle 4 on hold every ordered pair of (S, A, B) states
VCLK clk 0 PULSE(0 {vdd} {tclk/2} 20p 20p {tclk/2-20p} {tclk})
VS s 0 PULSE(0 {vdd} {tclk/2-sset} 20p 20p {3*tclk-20p} {7*tclk})
VSN s_n 0 PULSE({vdd} 0 {tclk/2-sset} 20p 20p {3*tclk-20p} {7*tclk})
VA a 0 PULSE(0 {vdd} {tclk/2-aset} 20p 20p {2*tclk-20p} {5*tclk})
VAN a_n 0 PULSE({vdd} 0 {tclk/2-aset} 20p 20p {2*tclk-20p} {5*tclk})
VB b 0 PULSE(0 {vdd} {tclk/2-bset} 20p 20p {2*tclk-20p} {4*tclk})
VBN b_n 0 PULSE({vdd} 0 {tclk/2-bset} 20p 20p {2*tclk-20p} {4*tclk})

* N multiplexer under test
XN a a_n b b_n s s_n clk nq nqn vdd_n vss kd_dyn_mux2_1

* Its load: wiring, and the A pair of a P multiplexer with B high and S low
CWN1 nq 0 {2f + cextra}
CWN2 nqn 0 {2f + cextra}
XP nq nqn vdd vdd vss vdd clk pq pqn vdd vss kd_dyp_mux2_1
XLP1 pq vdd pload
XLP2 pqn vdd pload

.tran 20p {145*tclk}
.csparam period={tclk}
.csparam supply={vdd}

* Cycle k evaluates from (k + 0.5) tclk to (k + 1) tclk. For each cycle from 4 to 143: the
* selected value, the levels 10 ps before CLK falls and before it rises again, and the charge
* from one rising CLK edge to the next. A 20 ps step gives the levels to 1 mV and the spread to
* 0.005 fC of a 5 ps step (schematic at typical).
.control
run
let n_low = 0
let n_held = 1
let n_pre = 1
let n_correct = 1
let n_min = 1e6
let n_max = -1e6
let k = 4
while k < 144
  let t_eval = (k + 1) * period - 10e-12
  let t_pre = (k + 1.5) * period - 10e-12
  let t_rise = (k + 0.5) * period
  meas tran sel FIND v(s) AT=$&t_eval
  meas tran va FIND v(a) AT=$&t_eval
  meas tran vb FIND v(b) AT=$&t_eval
  meas tran nq_e FIND v(nq) AT=$&t_eval
  meas tran nqn_e FIND v(nqn) AT=$&t_eval
  meas tran nq_p FIND v(nq) AT=$&t_pre
  meas tran nqn_p FIND v(nqn) AT=$&t_pre
  meas tran qn_start FIND v(qn) AT=$&t_rise
  meas tran qn_end FIND v(qn) AT=$&t_rise+period

  * Selected value and the output that must go low
  let want = va
  if sel > supply / 2
    let want = vb
  end
  let n_fall = nqn_e
  let n_stay = nq_e
  if want < supply / 2
    let n_fall = nq_e
    let n_stay = nqn_e
  end

  * Worst levels over the cycles
  if n_fall > n_low
    let n_low = n_fall
  end
  if n_stay - supply < n_held
    let n_held = n_stay - supply
  end
  if n_fall > n_stay
    let n_correct = 0
  end
  if nq_p - supply < n_pre
    let n_pre = nq_p - supply
  end
  if nqn_p - supply < n_pre
    let n_pre = nqn_p - supply
  end
  * Charge drawn from VDD in fC
  let charge_n = (qn_end - qn_start) * 1e3
  if charge_n < n_min
    let n_min = charge_n
  end
  if charge_n > n_max
    let n_max = charge_n
  end
  let k = k + 1
end
let n_min_charge = n_min
let n_spread = n_max - n_min
print n_low n_held n_pre n_correct n_min_charge n_spread
.endc
.end
