/* Test input written for the specify tests, with made-up tables for kd_dyn_inv_1 that are not characterised */
library (keldyn_specify_test) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
    index_2 ("0.001, 0.003, 0.006, 0.01, 0.015");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.01, 0.05, 0.2");
  }
  cell (kd_dyn_inv_1) {
    area : 39.9168;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0078;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00126;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.011, 0.012, 0.013", "0.021, 0.042, 0.023", "0.031, 0.032, 0.033");
        }
        fall_constraint (constraint_3x3) {
          values ("0.014, 0.015, 0.016", "0.024, 0.025, 0.026", "0.034, 0.035, 0.036");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("0.111, 0.112, 0.113", "0.121, 0.137, 0.123", "0.131, 0.132, 0.133");
        }
        fall_constraint (constraint_3x3) {
          values ("0.114, 0.115, 0.116", "0.124, 0.125, 0.126", "0.134, 0.135, 0.136");
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00126;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.211, 0.212, 0.213", "0.221, 0.222, 0.223", "0.231, 0.232, 0.233");
        }
        fall_constraint (constraint_3x3) {
          values ("0.214, 0.215, 0.216", "0.224, 0.248, 0.226", "0.234, 0.235, 0.236");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("0.311, 0.312, 0.313", "0.321, 0.322, 0.323", "0.331, 0.332, 0.333");
        }
        fall_constraint (constraint_3x3) {
          values ("0.314, 0.315, 0.316", "0.324, 0.346, 0.326", "0.334, 0.335, 0.336");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "!(CLK & A)";
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A & !A_N";
        sdf_cond : "A == 1'b1 && A_N == 1'b0";
        cell_fall (delay_5x5) {
          values ( \
            "0.1011, 0.1012, 0.1013, 0.1014, 0.1015", \
            "0.1021, 0.1022, 0.1023, 0.1024, 0.1025", \
            "0.1031, 0.1032, 0.1033, 0.1034, 0.1035", \
            "0.1041, 0.1042, 0.1043, 0.1044, 0.1045", \
            "0.1051, 0.1052, 0.1053, 0.1054, 0.1055" \
          );
        }
        cell_rise (delay_5x5) {
          values ( \
            "0.2011, 0.2012, 0.2013, 0.2014, 0.2015", \
            "0.2021, 0.2022, 0.2023, 0.2024, 0.2025", \
            "0.2031, 0.2032, 0.2033, 0.2034, 0.2035", \
            "0.2041, 0.2042, 0.2043, 0.2044, 0.2045", \
            "0.2051, 0.2052, 0.2053, 0.2054, 0.2055" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "!(CLK & A_N)";
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A_N & !A";
        sdf_cond : "A_N == 1'b1 && A == 1'b0";
        cell_fall (delay_5x5) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.001, 0.003, 0.006, 0.01, 0.015");
          values ( \
            "0.3011, 0.3012, 0.3013, 0.3014, 0.3015", \
            "0.3021, 0.3022, 0.3023, 0.3024, 0.3025", \
            "0.3031, 0.3032, 0.3033, 0.3034, 0.3035", \
            "0.3041, 0.3042, 0.3043, 0.3044, 0.3045", \
            "0.3051, 0.3052, 0.3053, 0.3054, 0.3055" \
          );
        }
        cell_rise (delay_5x5) {
          index_1 ("0.01, 0.03, 0.07, 0.15, 0.3");
          index_2 ("0.001, 0.003, 0.006, 0.01, 0.015");
          values ( \
            "0.4011, 0.4012, 0.4013, 0.4014, 0.4015", \
            "0.4021, 0.4022, 0.4023, 0.4024, 0.4025", \
            "0.4031, 0.4032, 0.4033, 0.4034, 0.4035", \
            "0.4041, 0.4042, 0.4043, 0.4044, 0.4045", \
            "0.4051, 0.4052, 0.4053, 0.4054, 0.4055" \
          );
        }
      }
    }
  }
}
