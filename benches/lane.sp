* keldyn lane bench: N-mux2 into P-mux2 at the rated clock, and the lane's highest clock rate

.include $ROOT/benches/lane.inc

.tran 10p {17*tclk}
.csparam rated={tclk}
.csparam supply={vdd}
.csparam n_limit={nlow}
.csparam search={search}

* Trial 0 runs at the corner's rated clock. With search = 1, eight more trials halve the range from
* 200 MHz to 3.2 GHz, keeping the half where the lane passes: both rounds of eight cycles, every
* cycle correct, the P difference at least 0.20 V and pre-discharged to 0.05 V, the N outputs low
* to the corner's limit and precharged to VDD - 0.05 V. fmax is the lower end of the range at the
* end, or 0 if no trial passes.
.control
let trial = 0
let steps = 8 * search
let low_f = 200e6
let high_f = 3.2e9
let any_passed = 0
while trial le steps
  let period = rated
  if trial > 0
    let period = 2 / (low_f + high_f)
  end
  let stop = 17 * period
  alterparam tclk = $&period
  reset
  tran 10p $&stop

  * Judge the second round, cycles 8 to 15: the P difference in the sense of the selected input
  * 10 ps before CLK falls, the P outputs 10 ps before CLK rises, the N outputs of both
  * multiplexers at the same two points, and how long after CLK falls the P difference keeps 0.10 V
  let p_pos = v(q) - v(q_n)
  let p_neg = v(q_n) - v(q)
  let p_diff = 10
  let p_low = 0
  let correct = 1
  let n_low = 0
  let n_pre = 1
  let window = 1
  let k = 8
  while k < 16
    let t_eval = (k + 1) * period - 10e-12
    let t_pre = (k + 1.5) * period - 10e-12
    let t_fall = (k + 1) * period + 10e-12
    let want = k % 2
    meas tran q_e FIND v(q) AT=$&t_eval
    meas tran qn_e FIND v(q_n) AT=$&t_eval
    meas tran q_p FIND v(q) AT=$&t_pre
    meas tran qn_p FIND v(q_n) AT=$&t_pre
    meas tran na_e FIND v(na) AT=$&t_eval
    meas tran nan_e FIND v(na_n) AT=$&t_eval
    meas tran nb_e FIND v(nb) AT=$&t_eval
    meas tran nbn_e FIND v(nb_n) AT=$&t_eval
    meas tran na_p FIND v(na) AT=$&t_pre
    meas tran nan_p FIND v(na_n) AT=$&t_pre
    meas tran nb_p FIND v(nb) AT=$&t_pre
    meas tran nbn_p FIND v(nb_n) AT=$&t_pre

    * P difference in the selected sense, and the time it keeps 0.10 V after CLK falls
    let p_up = q_e - qn_e
    if want = 0
      let p_up = qn_e - q_e
    end
    if p_up < p_diff
      let p_diff = p_up
    end
    if p_up < 0
      let correct = 0
    end
    let kept = 0
    if p_up > 0.1
      if want = 1
        meas tran t_drop WHEN p_pos=0.1 FALL=1 FROM=$&t_eval TO=$&t_eval+period/2
      else
        meas tran t_drop WHEN p_neg=0.1 FALL=1 FROM=$&t_eval TO=$&t_eval+period/2
      end
      let kept = t_drop - t_fall
    end
    if kept < window
      let window = kept
    end
    if abs(q_p) > p_low
      let p_low = abs(q_p)
    end
    if abs(qn_p) > p_low
      let p_low = abs(qn_p)
    end

    * Each N multiplexer discharges one output, the lower one, and precharges both
    let low_a = na_e
    if nan_e < na_e
      let low_a = nan_e
    end
    let low_b = nb_e
    if nbn_e < nb_e
      let low_b = nbn_e
    end
    if low_a > n_low
      let n_low = low_a
    end
    if low_b > n_low
      let n_low = low_b
    end
    if na_p - supply < n_pre
      let n_pre = na_p - supply
    end
    if nan_p - supply < n_pre
      let n_pre = nan_p - supply
    end
    if nb_p - supply < n_pre
      let n_pre = nb_p - supply
    end
    if nbn_p - supply < n_pre
      let n_pre = nbn_p - supply
    end
    let k = k + 1
  end

  * The rated trial gives the lane's figures; every trial passes or fails as a whole
  let passed = correct * (p_diff ge 0.2) * (p_low le 0.05) * (n_low le n_limit) * (n_pre ge -0.05)
  if trial = 0
    let lane_correct = correct
    let lane_p_diff = p_diff
    let lane_p_low = p_low
    let lane_n_low = n_low
    let lane_n_high = n_pre
    let lane_window_ps = window * 1e12
    print lane_correct lane_p_diff lane_p_low lane_n_low lane_n_high lane_window_ps
  else
    echo trial $&trial at $&period s: passed $&passed
    if passed = 1
      let low_f = 1 / period
      let any_passed = 1
    else
      let high_f = 1 / period
    end
  end
  let trial = trial + 1
end
if search = 1
  let fmax_mhz = any_passed * low_f / 1e6
  print fmax_mhz
end
.endc
.end
