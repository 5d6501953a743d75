* keldyn block bench: the N-then-P paths of the routed block, with the block's own parasitics

* The lane's stimulus (benches/lane_stimulus.inc): cycle c of eight selects lane input c/2 with the
* value c mod 2, every other input the opposite. The RC networks of the N-to-P nets and the P
* outputs come from the block's SPEF (make block writes build/block/kd_block_rc.sp), with each
* instance pin as the node INST__PIN; coupling to nets outside those goes to ground. Every cell's
* CLK is the ideal clock, so the clock tree's skew is not in this bench.
.include $ROOT/benches/lane_stimulus.inc
.include $ROOT/build/block/kd_block_rc.sp

* The lane of block/kd_block.v: both N multiplexers on S0, the P multiplexer on S1
XU_NMUX0 d0 d0_n d1 d1_n s0 s0_n clk u_nmux0__Q u_nmux0__Q_N vdd vss kd_dyn_mux2_1
XU_NMUX1 d2 d2_n d3 d3_n s0 s0_n clk u_nmux1__Q u_nmux1__Q_N vdd vss kd_dyn_mux2_1
XU_PMUX u_pmux__A u_pmux__A_N u_pmux__B u_pmux__B_N s1 s1_n clk u_pmux__Q u_pmux__Q_N vdd vss kd_dyp_mux2_1

* The NORA pairs: the inverter's input is D0 and the buffer's D1
XU_NINV d0 d0_n clk u_ninv__Q u_ninv__Q_N vdd vss kd_dyn_inv_1
XU_PINV0 u_pinv0__A u_pinv0__A_N clk u_pinv0__Q u_pinv0__Q_N vdd vss kd_dyp_inv_1
XU_NBUF d1 d1_n clk u_nbuf__Q u_nbuf__Q_N vdd vss kd_dyn_buf_1
XU_PINV1 u_pinv1__A u_pinv1__A_N clk u_pinv1__Q u_pinv1__Q_N vdd vss kd_dyp_inv_1

* Each output port takes the gate of the lane bench's latch input, whose wire the block's route
* replaces; block/kd_block.sdc states it as 3 fF
.subckt port_in in vdd
XL vdd in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
.ends
XLANE_Q lane_q vdd port_in
XLANE_QN lane_q_n vdd port_in
XINV_Q inv_q vdd port_in
XINV_QN inv_q_n vdd port_in
XBUF_Q buf_q vdd port_in
XBUF_QN buf_q_n vdd port_in

.tran 5p {8*tclk}
.csparam supply={vdd}
.csparam period={tclk}

* Each cycle, 10 ps before CLK falls: the P difference at each output port in the sense that the
* path's function gives (the lane's c mod 2, the inverter path's D0 and the buffer path's inverse
* of D1, since kd_dyn_inv_1 and kd_dyp_inv_1 invert twice and kd_dyn_buf_1 once), and the N outputs
* at the P input pins; 10 ps before CLK rises, the P outputs. block_correct is 1 when every path
* evaluates in its sense in all eight cycles.
.control
run
let correct = 1
let p_diff = 10
let p_low = 0
let n_low = 0
let n_held = 10
let held_lane = 10
let held_inv = 10
let held_buf = 10
let diff_lane = 10
let diff_inv = 10
let diff_buf = 10
let k = 0
while k < 8
  let t_eval = (k + 1) * period - 10e-12
  let t_pre = (k + 1.5) * period - 10e-12
  meas tran lq FIND v(lane_q) AT=$&t_eval
  meas tran lqn FIND v(lane_q_n) AT=$&t_eval
  meas tran iq FIND v(inv_q) AT=$&t_eval
  meas tran iqn FIND v(inv_q_n) AT=$&t_eval
  meas tran bq FIND v(buf_q) AT=$&t_eval
  meas tran bqn FIND v(buf_q_n) AT=$&t_eval
  meas tran d0_e FIND v(d0) AT=$&t_eval
  meas tran d1_e FIND v(d1) AT=$&t_eval

  * Differences in the expected sense
  let lane_up = lq - lqn
  if k % 2 = 0
    let lane_up = lqn - lq
  end
  let inv_up = iq - iqn
  if d0_e lt supply / 2
    let inv_up = iqn - iq
  end
  let buf_up = bqn - bq
  if d1_e lt supply / 2
    let buf_up = bq - bqn
  end
  if lane_up lt diff_lane
    let diff_lane = lane_up
  end
  if inv_up lt diff_inv
    let diff_inv = inv_up
  end
  if buf_up lt diff_buf
    let diff_buf = buf_up
  end
  let up = lane_up
  if inv_up lt up
    let up = inv_up
  end
  if buf_up lt up
    let up = buf_up
  end
  if up lt p_diff
    let p_diff = up
  end
  if up le 0
    let correct = 0
  end

  * The N outputs where the P inputs see them: the discharged one of each pair at the end of
  * evaluation, and the held one at its lowest from the rising CLK edge on
  let t_rise = k * period + period / 2
  let pins = 0
  foreach pin u_pmux__A u_pmux__A_N u_pmux__B u_pmux__B_N u_pinv0__A u_pinv0__A_N u_pinv1__A u_pinv1__A_N
    meas tran n_v FIND v($pin) AT=$&t_eval
    meas tran n_min MIN v($pin) FROM=$&t_rise TO=$&t_eval
    if pins % 2 = 0
      let first = n_v
      let first_min = n_min
    else
      let low = first
      let high = n_min
      if n_v lt first
        let low = n_v
        let high = first_min
      end
      if low gt n_low
        let n_low = low
      end
      if high - supply lt n_held
        let n_held = high - supply
      end
      if pins lt 4 and high - supply lt held_lane
        let held_lane = high - supply
      end
      if pins eq 5 and high - supply lt held_inv
        let held_inv = high - supply
      end
      if pins eq 7 and high - supply lt held_buf
        let held_buf = high - supply
      end
    end
    let pins = pins + 1
  end

  * Pre-discharged P outputs before the next cycle, after each of the first seven
  if k lt 7
    foreach out lane_q lane_q_n inv_q inv_q_n buf_q buf_q_n
      meas tran p_v FIND v($out) AT=$&t_pre
      if abs(p_v) gt p_low
        let p_low = abs(p_v)
      end
    end
  end
  let k = k + 1
end
let block_correct = correct
let block_p_diff = p_diff
let block_p_low = p_low
let block_n_low = n_low
let block_n_held = n_held
let block_n_held_lane = held_lane
let block_n_held_inv = held_inv
let block_n_held_buf = held_buf
let block_p_diff_lane = diff_lane
let block_p_diff_inv = diff_inv
let block_p_diff_buf = diff_buf
print block_correct block_p_diff block_p_low block_n_low block_n_held
print block_p_diff_lane block_p_diff_inv block_p_diff_buf block_n_held_lane block_n_held_inv block_n_held_buf
.endc
.end
