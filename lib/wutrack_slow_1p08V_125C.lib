/* wutrack_slow_1p08V_125C: written by python -m wutrack.liberty from ngspice runs on the extracted netlists */

library (wutrack_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (wutrack_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : wutrack_slow_1p08V_125C;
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
    cell_leakage_power : 749.386;
    leakage_power () {
      value : 820.438;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 897.963;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 652.23;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 910.534;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 798.513;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 416.638;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00250092;
      rise_capacitance : 0.00250219;
      fall_capacitance : 0.00249966;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00322987;
      rise_capacitance : 0.00323176;
      fall_capacitance : 0.00322799;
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
            "0.105291, 0.210961, 0.394171, 0.900896, 1.4282", \
            "0.137782, 0.243418, 0.426697, 0.933458, 1.46076", \
            "0.216068, 0.322945, 0.506401, 1.01338, 1.54075", \
            "0.381656, 0.503341, 0.688305, 1.19658, 1.7243", \
            "0.489288, 0.637513, 0.826465, 1.33837, 1.86863" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0430153, 0.178354, 0.435458, 1.1519, 1.89828", \
            "0.0431145, 0.178329, 0.435364, 1.15179, 1.89818", \
            "0.0484062, 0.179057, 0.435322, 1.15174, 1.89812", \
            "0.0797024, 0.191076, 0.439928, 1.1532, 1.89847", \
            "0.111853, 0.212921, 0.447936, 1.15802, 1.90224" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.142138, 0.25103, 0.425782, 0.904195, 1.40121", \
            "0.173096, 0.282032, 0.456828, 0.935219, 1.43221", \
            "0.257886, 0.368459, 0.543688, 1.02225, 1.51925", \
            "0.499332, 0.631871, 0.816622, 1.30206, 1.80082", \
            "0.748667, 0.906567, 1.10511, 1.60907, 2.11795" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0495202, 0.161035, 0.372239, 0.964688, 1.58227", \
            "0.0494153, 0.160881, 0.37214, 0.96454, 1.58212", \
            "0.0530971, 0.161476, 0.372111, 0.964457, 1.58203", \
            "0.0766956, 0.177703, 0.381248, 0.966939, 1.58212", \
            "0.0964961, 0.194584, 0.393511, 0.978746, 1.59118" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00494114, 0.00556314, 0.0059725, 0.0055604, 0.0038829", \
            "0.00488581, 0.00551497, 0.00595406, 0.00561319, 0.00397868", \
            "0.00494546, 0.00553873, 0.00606041, 0.00597685, 0.00452181", \
            "0.00559445, 0.00610506, 0.00670854, 0.00752544, 0.00703196", \
            "0.00655163, 0.00699018, 0.00759647, 0.00883458, 0.00934017" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.010001, 0.0115186, 0.013288, 0.0178299, 0.0224862", \
            "0.0100254, 0.0115348, 0.0133108, 0.0178511, 0.022505", \
            "0.0105867, 0.0121245, 0.0139696, 0.018548, 0.0232089", \
            "0.0134167, 0.0150621, 0.01712, 0.0219474, 0.0266996", \
            "0.0169939, 0.0188222, 0.0210529, 0.0261695, 0.0311093" \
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
            "0.111273, 0.217391, 0.400276, 0.906675, 1.43384", \
            "0.144012, 0.249982, 0.433164, 0.939528, 1.46664", \
            "0.227521, 0.334538, 0.518007, 1.02473, 1.55187", \
            "0.388286, 0.510438, 0.695203, 1.20455, 1.73211", \
            "0.484209, 0.63683, 0.82537, 1.33815, 1.86948" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0431043, 0.178512, 0.435562, 1.15196, 1.89832", \
            "0.0429627, 0.178402, 0.435432, 1.15188, 1.89826", \
            "0.0497189, 0.179497, 0.43533, 1.15172, 1.8981", \
            "0.0869545, 0.192466, 0.441551, 1.15468, 1.89907", \
            "0.122383, 0.217237, 0.449328, 1.16038, 1.90448" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.149053, 0.258087, 0.432517, 0.910644, 1.40753", \
            "0.179284, 0.288345, 0.462845, 0.940833, 1.43765", \
            "0.279017, 0.389133, 0.564355, 1.04266, 1.53947", \
            "0.565614, 0.700348, 0.885851, 1.37202, 1.87063", \
            "0.864047, 1.03021, 1.23144, 1.73791, 2.24766" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0495942, 0.161081, 0.372419, 0.964808, 1.58235", \
            "0.0493464, 0.161007, 0.372201, 0.964642, 1.58223", \
            "0.0536768, 0.16142, 0.372083, 0.964423, 1.58198", \
            "0.0823986, 0.178173, 0.382335, 0.967246, 1.58194", \
            "0.104481, 0.195614, 0.392497, 0.97922, 1.59128" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00566273, 0.00633775, 0.00670471, 0.00623769, 0.00453654", \
            "0.00561772, 0.00629918, 0.00673268, 0.00633145, 0.00466528", \
            "0.00562856, 0.00623982, 0.00679366, 0.00668084, 0.00518815", \
            "0.00627914, 0.00677066, 0.0073777, 0.00821113, 0.00771412", \
            "0.00734582, 0.00775014, 0.00835288, 0.00960039, 0.0101181" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00999904, 0.0115392, 0.0132583, 0.0177538, 0.0223912", \
            "0.00993539, 0.0114747, 0.0132194, 0.017711, 0.0223441", \
            "0.010661, 0.0121673, 0.014026, 0.0185875, 0.0232326", \
            "0.0142694, 0.0159052, 0.0179632, 0.0228066, 0.02756", \
            "0.0186922, 0.0205677, 0.0228213, 0.0279634, 0.032914" \
          );
        }
      }
    }
  }
  cell (wu_c2_2) {
    area : 16.3296;
    cell_leakage_power : 1231.83;
    leakage_power () {
      value : 1332.67;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 1515.36;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 1296.55;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 1490.21;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 1065.77;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 690.44;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00561713;
      rise_capacitance : 0.00562918;
      fall_capacitance : 0.00560509;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00465577;
      rise_capacitance : 0.0047157;
      fall_capacitance : 0.00459584;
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
            "0.0887494, 0.144854, 0.236495, 0.488195, 0.749946", \
            "0.121828, 0.17751, 0.26943, 0.52126, 0.782989", \
            "0.197596, 0.255767, 0.348046, 0.600113, 0.861942", \
            "0.314123, 0.39299, 0.48681, 0.739653, 1.00265", \
            "0.342901, 0.449981, 0.555025, 0.808234, 1.07144" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0294356, 0.0947876, 0.222313, 0.579968, 0.952672", \
            "0.0290659, 0.0947449, 0.222193, 0.579877, 0.952602", \
            "0.0377853, 0.0977802, 0.223117, 0.579766, 0.95247", \
            "0.0737198, 0.120626, 0.231871, 0.584681, 0.955919", \
            "0.108675, 0.159811, 0.252091, 0.589253, 0.960043" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.135189, 0.197106, 0.284111, 0.514004, 0.751646", \
            "0.165718, 0.227334, 0.314419, 0.544224, 0.781784", \
            "0.25778, 0.321189, 0.408709, 0.638862, 0.876466", \
            "0.47838, 0.564722, 0.661878, 0.899601, 1.14065", \
            "0.67217, 0.784815, 0.897807, 1.14679, 1.39393" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.038482, 0.0927428, 0.194303, 0.484577, 0.788734", \
            "0.037915, 0.0925908, 0.194052, 0.4844, 0.78857", \
            "0.0435875, 0.0945749, 0.194392, 0.484201, 0.788312", \
            "0.0768242, 0.12116, 0.210674, 0.49325, 0.793833", \
            "0.103878, 0.150817, 0.230823, 0.502891, 0.804022" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00774201, 0.00854292, 0.00890773, 0.00948533, 0.0100466", \
            "0.00773399, 0.0084732, 0.00894421, 0.00958251, 0.0101461", \
            "0.00774738, 0.00828692, 0.00880958, 0.0096061, 0.0102266", \
            "0.00845661, 0.00867758, 0.0091096, 0.00996546, 0.0106737", \
            "0.00969789, 0.00958098, 0.009921, 0.0107321, 0.0114508" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0151143, 0.0164278, 0.0175146, 0.0197864, 0.0220292", \
            "0.0150278, 0.0162933, 0.017428, 0.0197121, 0.021948", \
            "0.015639, 0.0167008, 0.0179005, 0.0203249, 0.0225995", \
            "0.019007, 0.0198352, 0.021045, 0.0236753, 0.0260949", \
            "0.0232945, 0.0240266, 0.0252751, 0.0280214, 0.0305445" \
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
            "0.0862769, 0.142127, 0.233879, 0.485835, 0.747711", \
            "0.118686, 0.174344, 0.266207, 0.518249, 0.780141", \
            "0.190837, 0.249197, 0.341368, 0.593595, 0.855579", \
            "0.318575, 0.39637, 0.491493, 0.744585, 1.00712", \
            "0.365502, 0.469593, 0.575392, 0.829954, 1.09321" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0288796, 0.0947652, 0.222242, 0.579906, 0.952633", \
            "0.0289397, 0.0946779, 0.222202, 0.579796, 0.952538", \
            "0.0359486, 0.097271, 0.222702, 0.579775, 0.952498", \
            "0.0668715, 0.117927, 0.231078, 0.582947, 0.954374", \
            "0.0988451, 0.152822, 0.249657, 0.587989, 0.958255" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.12788, 0.189651, 0.276789, 0.506905, 0.744657", \
            "0.158528, 0.220203, 0.30739, 0.537508, 0.775235", \
            "0.237736, 0.301583, 0.389266, 0.61962, 0.857404", \
            "0.43186, 0.514981, 0.612168, 0.849218, 1.08953", \
            "0.600841, 0.705912, 0.816318, 1.06403, 1.31022" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.038267, 0.092688, 0.194117, 0.484417, 0.788593", \
            "0.0381851, 0.0925456, 0.19401, 0.48424, 0.788396", \
            "0.0430184, 0.0947256, 0.194482, 0.484214, 0.788329", \
            "0.068753, 0.117558, 0.209702, 0.491537, 0.792493", \
            "0.0929312, 0.143164, 0.228559, 0.502565, 0.802745" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00672641, 0.00745651, 0.00783429, 0.00846016, 0.00904014", \
            "0.00662936, 0.00734409, 0.0077677, 0.00842416, 0.00901204", \
            "0.00664748, 0.0071939, 0.00768473, 0.00843504, 0.00905428", \
            "0.00733594, 0.00761794, 0.0080652, 0.00890766, 0.00959653", \
            "0.0084569, 0.00845484, 0.00882928, 0.00965444, 0.0103675" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0148888, 0.0161707, 0.0172938, 0.0196385, 0.021915", \
            "0.01488, 0.0161136, 0.0172427, 0.0195865, 0.0218597", \
            "0.0154318, 0.0165163, 0.0177122, 0.020136, 0.0224311", \
            "0.018102, 0.0190238, 0.0202822, 0.0229252, 0.0253389", \
            "0.0216345, 0.022474, 0.0237732, 0.0265446, 0.0290693" \
          );
        }
      }
    }
  }
  cell (wu_ac2_1) {
    area : 10.8864;
    cell_leakage_power : 692.409;
    leakage_power () {
      value : 820.438;
      when : "!A&!B&!Y";
    }
    leakage_power () {
      value : 892.691;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 416.651;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 915.627;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 416.638;
      when : "A&B&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00129595;
      rise_capacitance : 0.00144309;
      fall_capacitance : 0.00114881;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00421378;
      rise_capacitance : 0.00421816;
      fall_capacitance : 0.0042094;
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
            "0.105136, 0.210699, 0.393796, 0.900348, 1.42755", \
            "0.137728, 0.243332, 0.426564, 0.933242, 1.46048", \
            "0.216052, 0.3229, 0.506327, 1.01325, 1.54058", \
            "0.381736, 0.50338, 0.688307, 1.19652, 1.72421", \
            "0.489466, 0.637633, 0.826535, 1.33838, 1.8686" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0429882, 0.178233, 0.435292, 1.15167, 1.89803", \
            "0.043111, 0.178308, 0.43531, 1.15168, 1.89803", \
            "0.0484014, 0.179047, 0.435301, 1.15168, 1.89803", \
            "0.0796934, 0.19108, 0.439927, 1.15317, 1.89841", \
            "0.111848, 0.212919, 0.447946, 1.15802, 1.90221" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00593854, 0.00655959, 0.00696878, 0.00655729, 0.00488276", \
            "0.00594375, 0.00657241, 0.00701126, 0.00667053, 0.00503792", \
            "0.00603385, 0.00662661, 0.00714803, 0.00706551, 0.00561069", \
            "0.00670668, 0.00721561, 0.00781829, 0.00863499, 0.00814178", \
            "0.00767896, 0.00811329, 0.00871724, 0.00995299, 0.0104588" \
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
            "0.111805, 0.218026, 0.400955, 0.907373, 1.43454", \
            "0.141531, 0.247344, 0.430627, 0.93717, 1.46435", \
            "0.223696, 0.330725, 0.514126, 1.02099, 1.54827", \
            "0.401359, 0.522523, 0.707405, 1.2167, 1.7443", \
            "0.541115, 0.687539, 0.875548, 1.38822, 1.91934" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0431867, 0.178551, 0.435596, 1.15198, 1.89833", \
            "0.0430217, 0.178466, 0.435503, 1.15195, 1.8983", \
            "0.0503191, 0.179673, 0.435438, 1.15189, 1.89826", \
            "0.0850325, 0.191945, 0.44163, 1.15475, 1.89919", \
            "0.115283, 0.212301, 0.448511, 1.16037, 1.90435" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.15463, 0.263928, 0.438427, 0.916699, 1.41369", \
            "0.190373, 0.299706, 0.474248, 0.952336, 1.44923", \
            "0.309829, 0.419137, 0.594393, 1.07275, 1.5696", \
            "0.704497, 0.837237, 1.02216, 1.50511, 2.00308", \
            "1.14538, 1.30652, 1.50726, 2.0126, 2.51864" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0493774, 0.161168, 0.372405, 0.964802, 1.58235", \
            "0.0491938, 0.161014, 0.372265, 0.964701, 1.58228", \
            "0.0509583, 0.1611, 0.372083, 0.964466, 1.58204", \
            "0.0792145, 0.17787, 0.380785, 0.965015, 1.58189", \
            "0.100166, 0.19523, 0.394394, 0.977951, 1.58809" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00450591, 0.00518754, 0.00555637, 0.00508722, 0.0033846", \
            "0.00418765, 0.00484092, 0.00527888, 0.00490255, 0.00325073", \
            "0.00423404, 0.00481562, 0.00535034, 0.00525453, 0.0037809", \
            "0.00556968, 0.00606593, 0.00666384, 0.00746575, 0.00694066", \
            "0.00747811, 0.00791019, 0.00851541, 0.00974008, 0.0102022" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0110287, 0.0126029, 0.0143265, 0.0188329, 0.0234796", \
            "0.0108483, 0.0124304, 0.014174, 0.0186673, 0.0233056", \
            "0.011406, 0.0129014, 0.0147582, 0.0193198, 0.0239671", \
            "0.014999, 0.0166181, 0.0186641, 0.0234677, 0.0282014", \
            "0.019473, 0.0213067, 0.0235452, 0.0286752, 0.0335989" \
          );
        }
      }
    }
  }
}
