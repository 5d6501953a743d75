/* Hand-written P Liberty for the routed-load tests */
library (tiny_p_typ) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (kd_dyp_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0014;
      rise_capacitance : 0.0013;
      fall_capacitance : 0.0015;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0014;
      rise_capacitance : 0.0013;
      fall_capacitance : 0.0015;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.008;
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 0.008;
    }
  }
  cell (kd_dyp_mux2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0016;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0017;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0016;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0017;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0016;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0017;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0016;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0017;
    }
    pin (S) {
      direction : input;
      capacitance : 0.006;
    }
    pin (S_N) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.008;
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 0.008;
    }
  }
}
