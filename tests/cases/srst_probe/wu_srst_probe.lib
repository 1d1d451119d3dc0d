/* wu_srst probe: hand-written views of the plan's model, with made-up figures, for one signoff run on the schematic */
library (wu_srst_probe) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ;
  lu_table_template (t2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.3294");
    index_2 ("0.0034, 0.0214");
  }
  cell (wu_srst) {
    area : 40;
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (REQ) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.004;
    }
    statetable ("REQ RESET_B R0 R1", "F") {
      table : "- L - - : - : L, \
               L H - - : - : L, \
               H H H - : - : H, \
               H H - H : - : H, \
               H H L L : - : N";
    }
    pin (F) {
      direction : internal;
      internal_node : "F";
    }
    pin (S0) {
      direction : internal;
      function : "!(REQ & RESET_B & !D & !F & !R0 & !R1)";
    }
    pin (S1) {
      direction : internal;
      function : "!(REQ & RESET_B & D & !F & !R0 & !R1)";
    }
    pin (R0) {
      direction : inout;
      capacitance : 0.008;
      max_capacitance : 0.0214;
      function : "RESET_B";
      three_state : "RESET_B & S0";
      timing () {
        related_pin : "REQ";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
        rise_transition (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_fall (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
        fall_transition (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        cell_fall (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
        fall_transition (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
      }
    }
    pin (R1) {
      direction : inout;
      capacitance : 0.008;
      max_capacitance : 0.0214;
      function : "RESET_B";
      three_state : "RESET_B & S1";
      timing () {
        related_pin : "REQ";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
        rise_transition (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_fall (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
        fall_transition (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        cell_fall (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
        fall_transition (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
      }
    }
    pin (ACK) {
      direction : output;
      state_function : "F & !R0 & !R1";
      timing () {
        related_pin : "R0";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
        rise_transition (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
      }
      timing () {
        related_pin : "R1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
        rise_transition (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
      }
      timing () {
        related_pin : "REQ";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_fall (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
        fall_transition (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_fall (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
        fall_transition (t2) { values ("0.2, 0.3", "0.25, 0.35"); }
      }
    }
  }
}
