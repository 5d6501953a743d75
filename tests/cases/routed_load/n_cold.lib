/* Hand-written N Liberty for the routed-load tests */
library (tiny_cold) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (kd_dyn_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      min_capacitance : 0.001;
      max_capacitance : 0.008;
    }
    pin (Q_N) {
      direction : output;
      min_capacitance : 0.001;
      max_capacitance : 0.008;
    }
  }
  cell (kd_dyn_mux2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      min_capacitance : 0.001;
      max_capacitance : 0.009;
    }
    pin (Q_N) {
      direction : output;
      min_capacitance : 0.001;
      max_capacitance : 0.009;
    }
  }
}
