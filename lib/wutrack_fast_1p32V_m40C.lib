/* wutrack_fast_1p32V_m40C: written by python -m wutrack.liberty from ngspice runs on the extracted netlists */

library (wutrack_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (wutrack_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : wutrack_fast_1p32V_m40C;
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
    cell_leakage_power : 353.802;
    leakage_power () {
      value : 307.569;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 251.257;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 485.866;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 252.664;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 421.187;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 404.268;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00273522;
      rise_capacitance : 0.00273334;
      fall_capacitance : 0.00273711;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00349068;
      rise_capacitance : 0.00349324;
      fall_capacitance : 0.00348811;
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
            "0.0479888, 0.0919505, 0.167014, 0.374192, 0.589727", \
            "0.0707307, 0.11496, 0.190134, 0.397362, 0.612916", \
            "0.102626, 0.150218, 0.225806, 0.433238, 0.648828", \
            "0.111377, 0.176098, 0.25511, 0.4652, 0.682615", \
            "0.0550292, 0.137201, 0.226547, 0.441516, 0.661834" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0204879, 0.0758858, 0.182794, 0.481731, 0.793218", \
            "0.0218731, 0.0760094, 0.18278, 0.481705, 0.793163", \
            "0.0304713, 0.0792532, 0.183841, 0.48188, 0.793163", \
            "0.0524833, 0.0969564, 0.190827, 0.485511, 0.796239", \
            "0.0688866, 0.118813, 0.203806, 0.489661, 0.800264" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0619822, 0.10801, 0.180695, 0.378711, 0.584271", \
            "0.0863863, 0.132685, 0.205514, 0.403589, 0.609148", \
            "0.136915, 0.189052, 0.264337, 0.463396, 0.669177", \
            "0.262617, 0.332205, 0.418984, 0.633261, 0.84746", \
            "0.386878, 0.47298, 0.573171, 0.804591, 1.03057" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0231473, 0.0698441, 0.158652, 0.408584, 0.669262", \
            "0.0239665, 0.0699894, 0.158637, 0.408542, 0.669211", \
            "0.0307924, 0.0747677, 0.160828, 0.408643, 0.669214", \
            "0.0459364, 0.089109, 0.172026, 0.418667, 0.677536", \
            "0.0553507, 0.100946, 0.181981, 0.427831, 0.688697" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00764415, 0.00894604, 0.00997666, 0.0123824, 0.0148145", \
            "0.00763604, 0.00871955, 0.00980774, 0.0122556, 0.0146984", \
            "0.00851045, 0.00925444, 0.0104031, 0.0129641, 0.0154469", \
            "0.0120775, 0.0121239, 0.0130677, 0.0156535, 0.0182142", \
            "0.0165417, 0.01611, 0.0168038, 0.0192238, 0.0217788" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0162381, 0.0190707, 0.022653, 0.0318845, 0.0413682", \
            "0.0168436, 0.0197662, 0.0234335, 0.0327134, 0.0422062", \
            "0.0202479, 0.023018, 0.0269312, 0.0364529, 0.0460196", \
            "0.032588, 0.0355761, 0.0398879, 0.0502957, 0.0604593", \
            "0.0471866, 0.0506479, 0.0554217, 0.0665901, 0.0773603" \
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
            "0.0511044, 0.0952863, 0.170178, 0.377239, 0.59272", \
            "0.0783433, 0.12267, 0.197814, 0.404927, 0.620407", \
            "0.114971, 0.162104, 0.237823, 0.445462, 0.660985", \
            "0.129332, 0.194337, 0.272686, 0.48279, 0.700528", \
            "0.0786322, 0.161765, 0.251356, 0.466793, 0.687557" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0203308, 0.0758446, 0.182912, 0.481773, 0.793237", \
            "0.0221789, 0.0758498, 0.182823, 0.481707, 0.793155", \
            "0.0315444, 0.0795729, 0.184541, 0.482143, 0.793153", \
            "0.0553546, 0.0980674, 0.191012, 0.486161, 0.797218", \
            "0.0719307, 0.120284, 0.204148, 0.489864, 0.800801" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0648808, 0.111052, 0.183639, 0.381546, 0.587068", \
            "0.095338, 0.141464, 0.214271, 0.412247, 0.617747", \
            "0.163483, 0.215582, 0.291114, 0.490001, 0.695741", \
            "0.345296, 0.41876, 0.507081, 0.722397, 0.936944", \
            "0.541198, 0.634654, 0.73973, 0.975642, 1.20308" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0234118, 0.069858, 0.158689, 0.408612, 0.669323", \
            "0.0236704, 0.0698671, 0.158611, 0.408537, 0.669195", \
            "0.0329875, 0.0751354, 0.161119, 0.408554, 0.669209", \
            "0.0496243, 0.0904249, 0.171229, 0.418021, 0.677001", \
            "0.0587388, 0.102633, 0.180887, 0.425448, 0.686382" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00895213, 0.010365, 0.0113313, 0.0136704, 0.016084", \
            "0.00882765, 0.0100123, 0.0111354, 0.0135517, 0.015972", \
            "0.00965008, 0.0104536, 0.011617, 0.0142119, 0.0166946", \
            "0.013678, 0.0135638, 0.0144477, 0.0170086, 0.0195764", \
            "0.0186055, 0.0180309, 0.0186344, 0.0209825, 0.02352" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0161574, 0.0190235, 0.022537, 0.0317038, 0.0411638", \
            "0.0169497, 0.0197443, 0.0234187, 0.032662, 0.042132", \
            "0.0213636, 0.0240078, 0.0279062, 0.0374381, 0.0470001", \
            "0.0370699, 0.0400791, 0.0443774, 0.0547665, 0.0649263", \
            "0.0556528, 0.0594154, 0.0643445, 0.0756168, 0.0864115" \
          );
        }
      }
    }
  }
}
