/* wutrack_typ_1p20V_25C: written by python -m wutrack.liberty from ngspice runs on the extracted netlists */

library (wutrack_typ_1p20V_25C) {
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
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  default_max_capacitance : 0.3;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (wutrack_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : wutrack_typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (wu_c2_1) {
    area : 10.8864;
    cell_leakage_power : 167.344;
    leakage_power () {
      value : 169.124;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 163.277;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 197.213;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 165.488;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 170.141;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 138.823;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00260656;
      rise_capacitance : 0.00260568;
      fall_capacitance : 0.00260743;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0033506;
      rise_capacitance : 0.0033514;
      fall_capacitance : 0.0033498;
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
                 H H : - : H, \
                 L H : - : N, \
                 H L : - : N";
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.3;
      internal_node : "IQ";
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0680117, 0.135795, 0.2531, 0.577523, 0.915119", \
            "0.0968663, 0.164614, 0.282084, 0.606566, 0.944172", \
            "0.153979, 0.224116, 0.341764, 0.666381, 1.00405", \
            "0.247019, 0.333817, 0.453464, 0.780463, 1.11935", \
            "0.284577, 0.394657, 0.52079, 0.851788, 1.19357" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0286931, 0.11579, 0.282491, 0.746979, 1.23093", \
            "0.0289924, 0.115912, 0.282435, 0.746925, 1.23085", \
            "0.0366448, 0.117646, 0.282818, 0.746894, 1.23084", \
            "0.0636238, 0.131356, 0.287945, 0.749689, 1.23247", \
            "0.0862051, 0.153531, 0.296804, 0.75385, 1.23666" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0944483, 0.163403, 0.271817, 0.567262, 0.873973", \
            "0.122751, 0.191759, 0.300285, 0.595744, 0.902437", \
            "0.19513, 0.268634, 0.378133, 0.673953, 0.980716", \
            "0.395119, 0.48904, 0.610554, 0.919401, 1.23116", \
            "0.607832, 0.722654, 0.858116, 1.18519, 1.50993" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0328052, 0.101218, 0.229999, 0.592157, 0.969786", \
            "0.0330539, 0.10115, 0.230006, 0.592053, 0.969705", \
            "0.0394669, 0.103892, 0.230463, 0.592058, 0.969657", \
            "0.0570282, 0.119142, 0.24168, 0.599047, 0.973229", \
            "0.0693552, 0.132492, 0.252132, 0.609697, 0.985537" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00621536, 0.00707978, 0.00779806, 0.00946466, 0.0110695", \
            "0.00609518, 0.00692053, 0.00768546, 0.00938601, 0.0110044", \
            "0.00637947, 0.00717355, 0.00802407, 0.00981703, 0.0114804", \
            "0.00794393, 0.00851187, 0.00937231, 0.0113162, 0.0131193", \
            "0.010048, 0.0104267, 0.0112613, 0.0132387, 0.0151264" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0129228, 0.0151082, 0.0176944, 0.0243308, 0.0311402", \
            "0.0131647, 0.0153196, 0.0179388, 0.0245877, 0.0313969", \
            "0.014727, 0.0169498, 0.0197222, 0.0264753, 0.0333106", \
            "0.0211812, 0.0236282, 0.0267708, 0.0341029, 0.0412267", \
            "0.0289632, 0.0317627, 0.0352425, 0.0431176, 0.0506451" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0717169, 0.139761, 0.256925, 0.581119, 0.918628", \
            "0.103374, 0.171215, 0.288674, 0.612945, 0.950426", \
            "0.164856, 0.234672, 0.352666, 0.67718, 1.01472", \
            "0.256768, 0.344257, 0.463385, 0.790873, 1.13033", \
            "0.290901, 0.403923, 0.530223, 0.861912, 1.20433" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0287479, 0.115985, 0.282549, 0.747031, 1.23095", \
            "0.029083, 0.115802, 0.282457, 0.746938, 1.23089", \
            "0.0382684, 0.118366, 0.283288, 0.746887, 1.23082", \
            "0.0686296, 0.132671, 0.288525, 0.750983, 1.23356", \
            "0.0921907, 0.15672, 0.297498, 0.754778, 1.23802" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0986179, 0.167677, 0.275921, 0.571223, 0.877879", \
            "0.129748, 0.198805, 0.307234, 0.60249, 0.909083", \
            "0.220512, 0.293925, 0.403292, 0.69903, 1.00573", \
            "0.474827, 0.572367, 0.694756, 1.00459, 1.31616", \
            "0.753282, 0.876913, 1.01662, 1.34685, 1.67246" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0331078, 0.101199, 0.23017, 0.592235, 0.969874", \
            "0.0328689, 0.101211, 0.229969, 0.592093, 0.969717", \
            "0.040325, 0.104096, 0.230331, 0.592023, 0.969652", \
            "0.0615838, 0.119583, 0.241149, 0.598994, 0.972977", \
            "0.0747211, 0.133543, 0.250485, 0.607973, 0.984401" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00717255, 0.0081112, 0.00877822, 0.0103933, 0.011983", \
            "0.00703411, 0.00793507, 0.00872544, 0.0103865, 0.0119807", \
            "0.00727705, 0.00804653, 0.00893407, 0.0107493, 0.0124033", \
            "0.00892549, 0.00944046, 0.0102885, 0.0122441, 0.0140634", \
            "0.0112963, 0.0115962, 0.0124063, 0.0143779, 0.0162733" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0128567, 0.0150883, 0.0176178, 0.0242028, 0.0309923", \
            "0.0130037, 0.0151908, 0.0177976, 0.0244016, 0.0311895", \
            "0.0151585, 0.0173151, 0.0201032, 0.02686, 0.0336854", \
            "0.0234129, 0.0258883, 0.0290375, 0.0363893, 0.0435174", \
            "0.0332879, 0.036259, 0.0398331, 0.0477826, 0.0553338" \
          );
        }
      }
    }
  }
}
