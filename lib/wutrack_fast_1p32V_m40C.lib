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
  cell (wu_c2_2) {
    area : 16.3296;
    cell_leakage_power : 498.931;
    leakage_power () {
      value : 525.73;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 442.737;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 504.682;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 439.926;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 605.675;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 474.833;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00608793;
      rise_capacitance : 0.00609632;
      fall_capacitance : 0.00607954;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00507616;
      rise_capacitance : 0.00513483;
      fall_capacitance : 0.00501748;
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
            "0.0418195, 0.0652397, 0.102741, 0.205449, 0.312181", \
            "0.0670899, 0.0911028, 0.128806, 0.231618, 0.338367", \
            "0.0932594, 0.121298, 0.159335, 0.262826, 0.369729", \
            "0.0583182, 0.101178, 0.14678, 0.2502, 0.35751", \
            "-0.0686313, -0.0146114, 0.0445119, 0.155291, 0.263432" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0148323, 0.0409252, 0.0936432, 0.242711, 0.398166", \
            "0.0170564, 0.041733, 0.093725, 0.242647, 0.398119", \
            "0.0256984, 0.0473252, 0.0961136, 0.243926, 0.398897", \
            "0.048421, 0.0732654, 0.110974, 0.247551, 0.401797", \
            "0.0673653, 0.0981423, 0.136106, 0.257375, 0.405731" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0588124, 0.0848326, 0.120831, 0.21497, 0.312052", \
            "0.0873479, 0.11318, 0.149355, 0.243546, 0.340628", \
            "0.137898, 0.169018, 0.207684, 0.303996, 0.401283", \
            "0.228057, 0.275005, 0.325676, 0.431412, 0.534116", \
            "0.294884, 0.354316, 0.419074, 0.540635, 0.650621" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0178738, 0.0406752, 0.0827849, 0.204406, 0.332127", \
            "0.0184932, 0.0407206, 0.0827607, 0.204256, 0.332029", \
            "0.0280417, 0.0484404, 0.0876717, 0.206425, 0.33285", \
            "0.0487565, 0.0714098, 0.10515, 0.215814, 0.341304", \
            "0.0612376, 0.0888417, 0.123136, 0.227025, 0.349187" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0125613, 0.0139211, 0.0147411, 0.0160261, 0.0172368", \
            "0.0125153, 0.0132244, 0.0141951, 0.0156725, 0.0169253", \
            "0.0133441, 0.0136145, 0.0143917, 0.0159907, 0.0173651", \
            "0.0188791, 0.0171623, 0.0171392, 0.0182538, 0.0195661", \
            "0.025396, 0.022663, 0.0217929, 0.0221641, 0.0231978" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0242291, 0.0264582, 0.0285667, 0.033103, 0.0376097", \
            "0.0247963, 0.0267703, 0.0290073, 0.0337208, 0.0382624", \
            "0.0293723, 0.0303397, 0.0324847, 0.0374583, 0.042156", \
            "0.0449443, 0.0450847, 0.0468733, 0.0518008, 0.0567073", \
            "0.0628878, 0.0630406, 0.064831, 0.0698063, 0.0748111" \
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
            "0.0399568, 0.0635468, 0.101049, 0.203886, 0.310664", \
            "0.0611633, 0.0853377, 0.123079, 0.225926, 0.332753", \
            "0.0846584, 0.11318, 0.151579, 0.254807, 0.361678", \
            "0.0503102, 0.0937734, 0.140423, 0.244902, 0.352323", \
            "-0.0752301, -0.0203896, 0.0399961, 0.152471, 0.260867" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014955, 0.0409862, 0.0936154, 0.242669, 0.398165", \
            "0.0172606, 0.0416841, 0.0936171, 0.24259, 0.398151", \
            "0.0243996, 0.046809, 0.0958592, 0.243383, 0.39849", \
            "0.045798, 0.0721582, 0.111245, 0.247542, 0.401304", \
            "0.0643063, 0.097089, 0.136414, 0.257959, 0.40578" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0554059, 0.0812864, 0.117331, 0.211516, 0.30864", \
            "0.0782386, 0.104359, 0.140577, 0.234829, 0.33197", \
            "0.116595, 0.147509, 0.186323, 0.282315, 0.379688", \
            "0.175117, 0.219299, 0.26832, 0.3733, 0.475664", \
            "0.201798, 0.257151, 0.317872, 0.435538, 0.543918" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0187627, 0.0403196, 0.0825916, 0.204288, 0.332054", \
            "0.0186496, 0.0406145, 0.082751, 0.204226, 0.332028", \
            "0.0260983, 0.0473382, 0.0870776, 0.205991, 0.332656", \
            "0.0438634, 0.0675065, 0.103253, 0.215886, 0.341358", \
            "0.055864, 0.0836411, 0.119784, 0.226845, 0.349932" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0105303, 0.0118277, 0.0126649, 0.0140308, 0.0152786", \
            "0.0107382, 0.0111512, 0.0120677, 0.0135105, 0.0147807", \
            "0.0114309, 0.0116995, 0.0124873, 0.0140481, 0.0153952", \
            "0.0165013, 0.0151079, 0.0151737, 0.0163686, 0.0176944", \
            "0.0227477, 0.0202055, 0.0194842, 0.0199945, 0.0210803" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0238587, 0.0260489, 0.0281767, 0.0328132, 0.0373661", \
            "0.0245033, 0.0264754, 0.0286968, 0.0334283, 0.0380063", \
            "0.027952, 0.0292537, 0.0314847, 0.036464, 0.04116", \
            "0.0408251, 0.0411715, 0.0431121, 0.0482001, 0.0531601", \
            "0.0555769, 0.0557156, 0.0575719, 0.0626923, 0.0677749" \
          );
        }
      }
    }
  }
  cell (wu_ac2_1) {
    area : 10.8864;
    cell_leakage_power : 324.005;
    leakage_power () {
      value : 307.569;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 192.42;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 404.267;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 311.5;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 404.268;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00141249;
      rise_capacitance : 0.00156742;
      fall_capacitance : 0.00125757;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00456155;
      rise_capacitance : 0.00456466;
      fall_capacitance : 0.00455844;
    }
    statetable ("A B", "IQ") {
      table : "H H : - : H, \
                 - L : - : L, \
                 L H : - : N";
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
            "0.0479391, 0.0918791, 0.166921, 0.374059, 0.58957", \
            "0.0706937, 0.114918, 0.190086, 0.397305, 0.61285", \
            "0.102597, 0.150185, 0.225766, 0.433189, 0.648775", \
            "0.111377, 0.176089, 0.255091, 0.46517, 0.682578", \
            "0.0550639, 0.137218, 0.226549, 0.4415, 0.66181" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0204972, 0.0758635, 0.182753, 0.481677, 0.793154", \
            "0.0218706, 0.0760047, 0.182776, 0.481692, 0.793142", \
            "0.0304771, 0.0792509, 0.183835, 0.481874, 0.793155", \
            "0.0524836, 0.0969571, 0.190829, 0.48551, 0.796234", \
            "0.0688831, 0.118815, 0.203809, 0.489663, 0.800265" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0093459, 0.0106464, 0.011677, 0.0140817, 0.0165138", \
            "0.0094179, 0.0105002, 0.0115878, 0.0140355, 0.0164783", \
            "0.0103277, 0.0110709, 0.0122191, 0.01478, 0.0172627", \
            "0.0139244, 0.0139695, 0.0149124, 0.0174976, 0.0200589", \
            "0.0184061, 0.0179709, 0.0186624, 0.021081, 0.0236356" \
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
            "0.0503832, 0.0946234, 0.169557, 0.376642, 0.592131", \
            "0.0766568, 0.120948, 0.19606, 0.403299, 0.618831", \
            "0.1197, 0.16665, 0.242357, 0.449972, 0.665549", \
            "0.200296, 0.2609, 0.338794, 0.549036, 0.766509", \
            "0.262183, 0.33704, 0.422186, 0.638017, 0.858437" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0200788, 0.0758945, 0.182919, 0.481772, 0.793241", \
            "0.0218511, 0.0760655, 0.182905, 0.481774, 0.793231", \
            "0.0315611, 0.0791525, 0.184542, 0.482181, 0.793203", \
            "0.049953, 0.0933995, 0.190026, 0.486122, 0.796854", \
            "0.0637246, 0.110145, 0.200225, 0.491905, 0.801809" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0679576, 0.114287, 0.186856, 0.384777, 0.590308", \
            "0.104367, 0.150442, 0.223236, 0.421192, 0.626691", \
            "0.200545, 0.252064, 0.326681, 0.525208, 0.730868", \
            "0.495866, 0.566273, 0.653814, 0.868808, 1.08234", \
            "0.846254, 0.933514, 1.03517, 1.26897, 1.49588" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0232053, 0.0695917, 0.158616, 0.408628, 0.66932", \
            "0.0230942, 0.0697032, 0.158581, 0.408542, 0.669218", \
            "0.031966, 0.0745389, 0.16009, 0.408532, 0.669195", \
            "0.0473685, 0.0893392, 0.172136, 0.418778, 0.676113", \
            "0.0561892, 0.100097, 0.181292, 0.428016, 0.688688" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00673544, 0.00812555, 0.00910573, 0.0114592, 0.0138754", \
            "0.00652821, 0.00763561, 0.00874333, 0.0111913, 0.01363", \
            "0.0084678, 0.00924875, 0.0103801, 0.0129548, 0.0154439", \
            "0.0170724, 0.0171915, 0.0181581, 0.0207515, 0.0233126", \
            "0.0283371, 0.0279969, 0.0287744, 0.0312856, 0.033868" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0177924, 0.0207217, 0.0242287, 0.0333952, 0.0428605", \
            "0.0182105, 0.0210149, 0.0246839, 0.0339174, 0.0433871", \
            "0.0226349, 0.0253356, 0.0292088, 0.0386866, 0.0482357", \
            "0.0390682, 0.0420068, 0.0463193, 0.0567386, 0.0668713", \
            "0.0588422, 0.0623418, 0.0671417, 0.0783755, 0.0891792" \
          );
        }
      }
    }
  }
}
