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
  cell (wu_c2_2) {
    area : 16.3296;
    cell_leakage_power : 253.099;
    leakage_power () {
      value : 272.197;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 273.214;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 237.899;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 268.789;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 280.667;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 185.83;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00583615;
      rise_capacitance : 0.00584709;
      fall_capacitance : 0.0058252;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00484536;
      rise_capacitance : 0.00490354;
      fall_capacitance : 0.00478718;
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
            "0.0577043, 0.0936471, 0.152309, 0.313355, 0.480803", \
            "0.0888386, 0.124555, 0.183462, 0.34468, 0.512154", \
            "0.140646, 0.179699, 0.239021, 0.400691, 0.568216", \
            "0.185631, 0.244323, 0.307211, 0.468799, 0.637125", \
            "0.147799, 0.225613, 0.30275, 0.467115, 0.636063" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.019952, 0.0616755, 0.144293, 0.376134, 0.617809", \
            "0.0207896, 0.061831, 0.144102, 0.376053, 0.617725", \
            "0.0305174, 0.0659809, 0.146092, 0.376604, 0.617692", \
            "0.0585223, 0.0911678, 0.156099, 0.380244, 0.621428", \
            "0.0838052, 0.123515, 0.179276, 0.385835, 0.62444" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0890312, 0.128173, 0.181988, 0.32251, 0.467435", \
            "0.119305, 0.158156, 0.212083, 0.352602, 0.497468", \
            "0.195872, 0.239104, 0.295113, 0.436163, 0.581132", \
            "0.365789, 0.429434, 0.496342, 0.646917, 0.796822", \
            "0.521543, 0.604196, 0.687253, 0.852183, 1.00879" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0255698, 0.0587692, 0.120422, 0.296771, 0.481978", \
            "0.0254251, 0.0588071, 0.120141, 0.296627, 0.481777", \
            "0.0341324, 0.0643919, 0.12315, 0.296851, 0.48173", \
            "0.05921, 0.0888076, 0.139397, 0.306862, 0.490432", \
            "0.0762957, 0.110996, 0.158384, 0.316602, 0.497812" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00977283, 0.0109468, 0.0115022, 0.0123901, 0.0132524", \
            "0.00955357, 0.0104756, 0.0111846, 0.0122149, 0.0130987", \
            "0.00998752, 0.0105517, 0.0112406, 0.012462, 0.0134431", \
            "0.0119003, 0.0117662, 0.0122389, 0.0134073, 0.0144603", \
            "0.0147851, 0.013971, 0.0141978, 0.015202, 0.0162202" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0192961, 0.0210827, 0.0226536, 0.0259297, 0.029164", \
            "0.0193186, 0.0209586, 0.0226215, 0.025966, 0.0292051", \
            "0.0212384, 0.0225356, 0.0242649, 0.0278418, 0.0311666", \
            "0.0289493, 0.0299334, 0.0316558, 0.0355026, 0.0390782", \
            "0.0382266, 0.0391789, 0.0410135, 0.0450829, 0.0488332" \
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
            "0.0562396, 0.0919441, 0.150642, 0.311854, 0.479388", \
            "0.0843175, 0.12024, 0.179047, 0.340336, 0.507889", \
            "0.1337, 0.173291, 0.232571, 0.394073, 0.561675", \
            "0.185966, 0.244294, 0.308292, 0.470538, 0.638807", \
            "0.158096, 0.235318, 0.312987, 0.47859, 0.647659" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0202402, 0.0617018, 0.144198, 0.376097, 0.617762", \
            "0.0197776, 0.0616899, 0.14422, 0.376015, 0.617727", \
            "0.0284825, 0.0655812, 0.145517, 0.376274, 0.617718", \
            "0.0543503, 0.0888416, 0.155643, 0.379574, 0.620325", \
            "0.0779511, 0.119658, 0.177825, 0.385488, 0.623686" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0843666, 0.123378, 0.177231, 0.317851, 0.462819", \
            "0.111825, 0.15072, 0.204656, 0.34533, 0.490303", \
            "0.174379, 0.21754, 0.273385, 0.414618, 0.559661", \
            "0.313671, 0.373577, 0.439387, 0.589545, 0.738967", \
            "0.434085, 0.510037, 0.588814, 0.750865, 0.906313" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0254142, 0.058799, 0.120155, 0.296669, 0.481825", \
            "0.0254175, 0.0588966, 0.120215, 0.296591, 0.48174", \
            "0.0322979, 0.0637906, 0.122829, 0.296911, 0.481755", \
            "0.0529735, 0.084526, 0.138365, 0.306515, 0.489423", \
            "0.0688908, 0.104329, 0.155312, 0.316952, 0.498311" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00835142, 0.00946196, 0.0100257, 0.0109743, 0.0118631", \
            "0.00810059, 0.00901176, 0.00964502, 0.0106608, 0.0115677", \
            "0.00854957, 0.00914274, 0.00981697, 0.0109766, 0.0119402", \
            "0.010375, 0.0103666, 0.0108807, 0.0120659, 0.0131075", \
            "0.0129889, 0.0123659, 0.0126705, 0.0137298, 0.01476" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0190236, 0.0207729, 0.0223673, 0.0257226, 0.0289941", \
            "0.0191832, 0.0208401, 0.0224675, 0.0258525, 0.0291283", \
            "0.0206665, 0.0221145, 0.0238431, 0.0273978, 0.0307307", \
            "0.0268864, 0.028008, 0.0297846, 0.0336653, 0.0372367", \
            "0.0344903, 0.0355062, 0.0373631, 0.04145, 0.0452004" \
          );
        }
      }
    }
  }
  cell (wu_ac2_1) {
    area : 10.8864;
    cell_leakage_power : 155.106;
    leakage_power () {
      value : 169.124;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 144.976;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 138.823;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 183.786;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 138.823;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00134835;
      rise_capacitance : 0.00149937;
      fall_capacitance : 0.00119733;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00436826;
      rise_capacitance : 0.00437303;
      fall_capacitance : 0.0043635;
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
            "0.067943, 0.135693, 0.252959, 0.577317, 0.91487", \
            "0.0968205, 0.164563, 0.282023, 0.606485, 0.944074", \
            "0.15395, 0.224078, 0.341715, 0.666319, 1.00398", \
            "0.247038, 0.333819, 0.453451, 0.780428, 1.1193", \
            "0.284651, 0.394703, 0.520811, 0.851778, 1.19354" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0286708, 0.115748, 0.282428, 0.746875, 1.23081", \
            "0.0289973, 0.115909, 0.282425, 0.746898, 1.23081", \
            "0.0366401, 0.11764, 0.282812, 0.746885, 1.23082", \
            "0.0636227, 0.131358, 0.287946, 0.749681, 1.23246", \
            "0.0861987, 0.153533, 0.296809, 0.753852, 1.23665" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00752736, 0.00839125, 0.00910925, 0.0107758, 0.0123806", \
            "0.00747603, 0.00830124, 0.00906582, 0.0107656, 0.0123839", \
            "0.00779271, 0.00858657, 0.00943702, 0.0112307, 0.0128926", \
            "0.00938271, 0.00994966, 0.0108094, 0.012752, 0.0145555", \
            "0.011503, 0.0118783, 0.0127108, 0.0146865, 0.0165737" \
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
            "0.0714775, 0.139572, 0.256768, 0.580988, 0.918506", \
            "0.101335, 0.169055, 0.28654, 0.610974, 0.948526", \
            "0.1637, 0.233554, 0.351499, 0.676052, 1.01367", \
            "0.286817, 0.371554, 0.490655, 0.81807, 1.15735", \
            "0.383935, 0.488668, 0.612789, 0.943865, 1.28571" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0288148, 0.11601, 0.282566, 0.747028, 1.23095", \
            "0.0288567, 0.115883, 0.282512, 0.747001, 1.23095", \
            "0.0384544, 0.118437, 0.283376, 0.746979, 1.23093", \
            "0.0648152, 0.130619, 0.288177, 0.750876, 1.23344", \
            "0.0843286, 0.149042, 0.295424, 0.75474, 1.23775" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.102666, 0.17184, 0.280093, 0.575451, 0.882148", \
            "0.138856, 0.208008, 0.316432, 0.611706, 0.918329", \
            "0.25362, 0.325451, 0.434537, 0.730221, 1.0369", \
            "0.612764, 0.707923, 0.830159, 1.13824, 1.44818", \
            "1.02962, 1.14841, 1.28672, 1.61666, 1.94149" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0330488, 0.101271, 0.230112, 0.59226, 0.969856", \
            "0.0329099, 0.101203, 0.229969, 0.592134, 0.969758", \
            "0.0386444, 0.102477, 0.230091, 0.592027, 0.96966", \
            "0.0594769, 0.119319, 0.241941, 0.597498, 0.970984", \
            "0.0720178, 0.132602, 0.252255, 0.610057, 0.984153" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00556516, 0.00650178, 0.00717464, 0.00879612, 0.0103858", \
            "0.00515109, 0.00599462, 0.00677936, 0.0084667, 0.0100757", \
            "0.0057154, 0.00645428, 0.00731375, 0.00912336, 0.0107871", \
            "0.00890881, 0.00946856, 0.0103197, 0.0122555, 0.0140593", \
            "0.0132228, 0.0136107, 0.0144468, 0.0164213, 0.018303" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0141531, 0.0164251, 0.018955, 0.0255461, 0.0323428", \
            "0.0140614, 0.0162964, 0.0188979, 0.0254977, 0.0322884", \
            "0.0160308, 0.0181976, 0.0209636, 0.0277074, 0.0345299", \
            "0.0243318, 0.0267816, 0.0299256, 0.0372472, 0.0443299", \
            "0.0342741, 0.0371358, 0.0406614, 0.048603, 0.056144" \
          );
        }
      }
    }
  }
}
