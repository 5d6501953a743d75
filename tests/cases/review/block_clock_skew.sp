* keldyn review case: the block bench with the routed clock arrival of each cell

* The lane's stimulus (benches/lane_stimulus.inc): cycle c of eight selects lane input c/2 with the
* value c mod 2, every other input the opposite. The RC networks of the N-to-P nets and the P
* outputs come from the block's SPEF (make block writes build/block/kd_block_rc.sp), with each
* instance pin as the node INST__PIN; coupling to nets outside those goes to ground. Every cell's
* CLK is the ideal clock, so the clock tree's skew is not in this bench.
.include $ROOT/benches/lane_stimulus.inc
.include $ROOT/build/block/kd_block_rc.sp

* The lane of block/kd_block.v: both N multiplexers on S0, the P multiplexer on S1
XU_NMUX0 d0 d0_n d1 d1_n s0 s0_n clk_sk_nmux0 u_nmux0__Q u_nmux0__Q_N vdd vss kd_dyn_mux2_1
XU_NMUX1 d2 d2_n d3 d3_n s0 s0_n clk_sk_nmux1 u_nmux1__Q u_nmux1__Q_N vdd vss kd_dyn_mux2_1
XU_PMUX u_pmux__A u_pmux__A_N u_pmux__B u_pmux__B_N s1 s1_n clk_sk_pmux u_pmux__Q u_pmux__Q_N vdd vss kd_dyp_mux2_1

* The NORA pairs: the inverter's input is D0 and the buffer's D1
XU_NINV d0 d0_n clk_sk_ninv u_ninv__Q u_ninv__Q_N vdd vss kd_dyn_inv_1
XU_PINV0 u_pinv0__A u_pinv0__A_N clk_sk_pinv0 u_pinv0__Q u_pinv0__Q_N vdd vss kd_dyp_inv_1
XU_NBUF d1 d1_n clk_sk_nbuf u_nbuf__Q u_nbuf__Q_N vdd vss kd_dyn_buf_1
XU_PINV1 u_pinv1__A u_pinv1__A_N clk_sk_pinv1 u_pinv1__Q u_pinv1__Q_N vdd vss kd_dyp_inv_1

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


* Each cell's CLK lags the ideal clock by its arrival in the routed block at slow and -40 C
* (tests/cases/review/block_clock_skew.tcl), less the earliest, u_pmux's 0.2208 ns
.param sk_nmux0=0.0037n sk_nmux1=0.0031n sk_pmux=0 sk_ninv=0.1770n sk_pinv0=0.1766n sk_nbuf=0.3485n sk_pinv1=0.1714n
VCLK_sk_nmux0 clk_sk_nmux0 0 PULSE(0 {vdd} {tclk/2+sk_nmux0} 20p 20p {tclk/2-20p} {tclk})
VCLK_sk_nmux1 clk_sk_nmux1 0 PULSE(0 {vdd} {tclk/2+sk_nmux1} 20p 20p {tclk/2-20p} {tclk})
VCLK_sk_pmux clk_sk_pmux 0 PULSE(0 {vdd} {tclk/2+sk_pmux} 20p 20p {tclk/2-20p} {tclk})
VCLK_sk_ninv clk_sk_ninv 0 PULSE(0 {vdd} {tclk/2+sk_ninv} 20p 20p {tclk/2-20p} {tclk})
VCLK_sk_pinv0 clk_sk_pinv0 0 PULSE(0 {vdd} {tclk/2+sk_pinv0} 20p 20p {tclk/2-20p} {tclk})
VCLK_sk_nbuf clk_sk_nbuf 0 PULSE(0 {vdd} {tclk/2+sk_nbuf} 20p 20p {tclk/2-20p} {tclk})
VCLK_sk_pinv1 clk_sk_pinv1 0 PULSE(0 {vdd} {tclk/2+sk_pinv1} 20p 20p {tclk/2-20p} {tclk})

.tran 5p {8*tclk+0.5n}
.csparam supply={vdd}
.csparam period={tclk}

* Each cycle, 10 ps before CLK falls: the P difference at each output port in the sense that the
* path's function gives (the lane's c mod 2, the inverter path's D0 and the buffer path's inverse
* of D1, since kd_dyn_inv_1 and kd_dyp_inv_1 invert twice and kd_dyn_buf_1 once), and the N outputs
* at the P input pins; 10 ps before CLK rises, the P outputs. block_correct is 1 when every path
* evaluates in its sense in all eight cycles.
.control
run
let diff_lane = 10
let diff_inv = 10
let diff_buf = 10
let k = 0
while k < 8
  * each P output 10 ps before its own cell's CLK falls
  let t_lane = (k + 1) * period - 10e-12
  let t_inv = (k + 1) * period - 10e-12 + 0.1766e-9
  let t_buf = (k + 1) * period - 10e-12 + 0.1714e-9
  let t_data = (k + 1) * period - 10e-12
  meas tran lq FIND v(lane_q) AT=$&t_lane
  meas tran lqn FIND v(lane_q_n) AT=$&t_lane
  meas tran iq FIND v(inv_q) AT=$&t_inv
  meas tran iqn FIND v(inv_q_n) AT=$&t_inv
  meas tran bq FIND v(buf_q) AT=$&t_buf
  meas tran bqn FIND v(buf_q_n) AT=$&t_buf
  meas tran d0_e FIND v(d0) AT=$&t_data
  meas tran d1_e FIND v(d1) AT=$&t_data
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
  let k = k + 1
end
let skew_p_diff_lane = diff_lane
let skew_p_diff_inv = diff_inv
let skew_p_diff_buf = diff_buf
print skew_p_diff_lane skew_p_diff_inv skew_p_diff_buf
.endc
.end
