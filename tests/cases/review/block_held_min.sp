* keldyn review case: held N level of the routed block at its lowest over evaluation

* Same circuit as benches/block.sp. The held N output of each pair is read at the P input pins
* twice: 10 ps before CLK falls, as benches/block.sp reads it, and at its lowest between the rising
* and the falling CLK edge, where the P stage sees it. The interface budget judges the second.
.include $ROOT/benches/lane_stimulus.inc
.include $ROOT/build/block/kd_block_rc.sp

XU_NMUX0 d0 d0_n d1 d1_n s0 s0_n clk u_nmux0__Q u_nmux0__Q_N vdd vss kd_dyn_mux2_1
XU_NMUX1 d2 d2_n d3 d3_n s0 s0_n clk u_nmux1__Q u_nmux1__Q_N vdd vss kd_dyn_mux2_1
XU_PMUX u_pmux__A u_pmux__A_N u_pmux__B u_pmux__B_N s1 s1_n clk u_pmux__Q u_pmux__Q_N vdd vss kd_dyp_mux2_1
XU_NINV d0 d0_n clk u_ninv__Q u_ninv__Q_N vdd vss kd_dyn_inv_1
XU_PINV0 u_pinv0__A u_pinv0__A_N clk u_pinv0__Q u_pinv0__Q_N vdd vss kd_dyp_inv_1
XU_NBUF d1 d1_n clk u_nbuf__Q u_nbuf__Q_N vdd vss kd_dyn_buf_1
XU_PINV1 u_pinv1__A u_pinv1__A_N clk u_pinv1__Q u_pinv1__Q_N vdd vss kd_dyp_inv_1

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

.control
run
let held_end = 10
let held_min = 10
let k = 0
while k < 8
  let t_rise = (k + 0.5) * period + 20e-12
  let t_eval = (k + 1) * period - 10e-12
  let pins = 0
  foreach pin u_pmux__A u_pmux__A_N u_pmux__B u_pmux__B_N u_pinv0__A u_pinv0__A_N u_pinv1__A u_pinv1__A_N
    meas tran v_end FIND v($pin) AT=$&t_eval
    meas tran v_min MIN v($pin) FROM=$&t_rise TO=$&t_eval
    if pins % 2 = 0
      let first_end = v_end
      let first_min = v_min
    else
      * held side of the pair: the one that is higher at the end of evaluation
      let h_end = v_end
      let h_min = v_min
      if first_end gt v_end
        let h_end = first_end
        let h_min = first_min
      end
      if h_end - supply lt held_end
        let held_end = h_end - supply
      end
      if h_min - supply lt held_min
        let held_min = h_min - supply
      end
      echo "cycle $&k pair $&pins held end $&h_end min $&h_min"
    end
    let pins = pins + 1
  end
  let k = k + 1
end
let review_held_end = held_end
let review_held_min = held_min
print review_held_end review_held_min
.endc
.end
