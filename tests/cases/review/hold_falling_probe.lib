/* Probe Liberty for the hold-check case: kd_dyn_inv_1 with made-up one-point tables.
   Only the constraint types matter here (setup_rising and hold_falling on A); the
   numbers are not characterised and must not be used for timing. */
library (keldyn_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 30;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 70;
  slew_upper_threshold_pct_fall : 70;
  operating_conditions (typ) { process : 1; temperature : 25; voltage : 1.2; }
  default_operating_conditions : typ;
  lu_table_template (c11) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;
    index_1 ("0.05"); index_2 ("0.05"); }
  lu_table_template (t11) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.05"); index_2 ("0.005"); }

  cell (kd_dyn_inv_1) {
    area : 43.5456;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) { direction : input; capacitance : 0.002;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (c11) { values ("0.05"); } fall_constraint (c11) { values ("0.05"); } }
      timing () { related_pin : "CLK"; timing_type : hold_falling;
        rise_constraint (c11) { values ("0.05"); } fall_constraint (c11) { values ("0.05"); } } }
    pin (A_N) { direction : input; capacitance : 0.002; }
    pin (CLK) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (t11) { values ("0.05"); }
        fall_transition (t11) { values ("0.05"); }
        cell_rise (t11) { values ("0.05"); }
        rise_transition (t11) { values ("0.05"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "!A_N";
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (t11) { values ("0.05"); }
        fall_transition (t11) { values ("0.05"); }
        cell_rise (t11) { values ("0.05"); }
        rise_transition (t11) { values ("0.05"); }
      }
    }
  }

  cell (kd_dyn_buf_1) {
    area : 43.5456;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (A_N) { direction : input; capacitance : 0.002; }
    pin (CLK) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (t11) { values ("0.05"); }
        fall_transition (t11) { values ("0.05"); }
        cell_rise (t11) { values ("0.05"); }
        rise_transition (t11) { values ("0.05"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "A_N";
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (t11) { values ("0.05"); }
        fall_transition (t11) { values ("0.05"); }
        cell_rise (t11) { values ("0.05"); }
        rise_transition (t11) { values ("0.05"); }
      }
    }
  }
}
