/* Hand-written P Liberty for the routed-load tests */
library (tiny_p_cold) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (kd_dyp_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0014;
      fall_capacitance : 0.0016;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0014;
      fall_capacitance : 0.0016;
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
      capacitance : 0.0017;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0018;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0018;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0018;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.0016;
      fall_capacitance : 0.0018;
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
