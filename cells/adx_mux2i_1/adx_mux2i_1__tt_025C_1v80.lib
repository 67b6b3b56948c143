library ("adx_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "tt_025C_1v80";
  default_max_transition : 1.5;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  voltage_map ( \
    "VPWR", \
    1.8 \
  );
  voltage_map ( \
    "VPB", \
    1.8 \
  );
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  lu_table_template ("del_1_7_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  cell ("adx_mux2i_1") {
    area : 22.5216;
    cell_footprint : "adx_mux2i";
    cell_leakage_power : 11.2113;
    leakage_power () {
      value : 0.0242617;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 11.2173;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 0.021022;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 22.4062;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 11.2133;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 11.2141;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 11.2006;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 22.3938;
      when : "A0&A1&S";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A0") {
      capacitance : 0.0103839;
      direction : "input";
      fall_capacitance : 0.0103841;
      rise_capacitance : 0.0103836;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.0102445;
      direction : "input";
      fall_capacitance : 0.0102445;
      rise_capacitance : 0.0102445;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.00855603;
      direction : "input";
      fall_capacitance : 0.008556;
      rise_capacitance : 0.00855605;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!A1&!S) | (!A0&!A1&S) | (!A0&A1&!S) | (A0&!A1&S)";
      max_capacitance : 0.0686745;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A0";
        when : "!A1&!S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "-0.0106443, -0.0106862, -0.0107123, -0.0106791, -0.0105808, -0.010481, -0.0104254", \
            "-0.0106679, -0.0107153, -0.0107499, -0.0107187, -0.0106122, -0.0105, -0.0104354", \
            "-0.0106871, -0.0107589, -0.0108283, -0.0108219, -0.0107037, -0.0105594, -0.0104667", \
            "-0.0100969, -0.0102562, -0.0104825, -0.0106752, -0.0106961, -0.0105904, -0.0104918", \
            "-0.00729382, -0.00761631, -0.00818465, -0.00896061, -0.00964632, -0.0100339, -0.0102186", \
            "-0.000448406, -0.000905975, -0.00178462, -0.00328732, -0.0053351, -0.00725738, -0.00858578", \
            "0.015075, 0.0144568, 0.0132352, 0.0110082, 0.00738342, 0.00256897, -0.00208838" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.018768, 0.0187861, 0.0188643, 0.0190916, 0.0194847, 0.0198798, 0.020145", \
            "0.0187705, 0.0187889, 0.0188641, 0.0190832, 0.0194659, 0.0198617, 0.0201335", \
            "0.0188355, 0.0188464, 0.0189038, 0.0190762, 0.0194064, 0.0197919, 0.0200856", \
            "0.0194308, 0.0193947, 0.0193525, 0.0193416, 0.0194458, 0.0196993, 0.0199875", \
            "0.0215658, 0.0214295, 0.0212013, 0.0208694, 0.0204843, 0.0202036, 0.0201485", \
            "0.0275554, 0.0272622, 0.0267438, 0.025954, 0.0248376, 0.023447, 0.0221183", \
            "0.0428625, 0.0424612, 0.0416609, 0.0402376, 0.0380699, 0.0350125, 0.0310992" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "-0.0106431, -0.0106849, -0.0107112, -0.0106779, -0.0105796, -0.0104798, -0.0104243", \
            "-0.0106668, -0.0107139, -0.0107487, -0.0107176, -0.010611, -0.0104988, -0.0104342", \
            "-0.0106856, -0.0107565, -0.0108274, -0.0108209, -0.0107025, -0.0105582, -0.0104655", \
            "-0.0100959, -0.0102551, -0.0104814, -0.0106741, -0.0106949, -0.0105891, -0.0104906", \
            "-0.0072927, -0.00761535, -0.00818356, -0.00895952, -0.0096452, -0.0100326, -0.0102174", \
            "-0.000447465, -0.000903927, -0.00178354, -0.00328619, -0.00533409, -0.00725626, -0.00858448", \
            "0.0150759, 0.0144577, 0.0132361, 0.011009, 0.00738395, 0.00257004, -0.00208734" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0187668, 0.018785, 0.0188631, 0.0190905, 0.0194835, 0.0198786, 0.0201438", \
            "0.0187705, 0.0187883, 0.0188629, 0.019082, 0.0194647, 0.0198605, 0.0201323", \
            "0.0188345, 0.0188457, 0.0189029, 0.0190756, 0.0194052, 0.0197907, 0.0200844", \
            "0.0194296, 0.0193935, 0.0193514, 0.0193404, 0.0194446, 0.0196982, 0.0199863", \
            "0.0215646, 0.0214283, 0.0212002, 0.0208683, 0.0204841, 0.0202025, 0.0201472", \
            "0.0275567, 0.0272611, 0.0267427, 0.0259529, 0.0248365, 0.0234459, 0.0221173", \
            "0.0428613, 0.04246, 0.0416597, 0.0402364, 0.0380687, 0.0350113, 0.031098" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "-0.00572059, -0.0057514, -0.00576825, -0.00573883, -0.00566013, -0.00558319, -0.00554369", \
            "-0.00574333, -0.0057814, -0.00580665, -0.0057783, -0.0056906, -0.0056016, -0.00555279", \
            "-0.00570463, -0.00577398, -0.00584342, -0.0058489, -0.00575872, -0.00564622, -0.00557649", \
            "-0.00492164, -0.00509278, -0.00534216, -0.00557374, -0.00565535, -0.00561633, -0.005568", \
            "-0.00205112, -0.00236145, -0.00292526, -0.00373778, -0.00449298, -0.00495888, -0.00522739", \
            "0.00472422, 0.00429093, 0.00345702, 0.00199476, -7.38452e-05, -0.00208301, -0.00349753", \
            "0.0202804, 0.0196625, 0.0184513, 0.016265, 0.0127104, 0.00786834, 0.00312733" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0135605, 0.0136894, 0.0139574, 0.0143878, 0.0148434, 0.0151671, 0.015344", \
            "0.013562, 0.0136845, 0.0139364, 0.0143443, 0.0147949, 0.0151325, 0.0153252", \
            "0.0136485, 0.0137341, 0.0139148, 0.014231, 0.0146411, 0.0150111, 0.0152546", \
            "0.014179, 0.014174, 0.0141929, 0.0142835, 0.0145006, 0.0148193, 0.0151146", \
            "0.0160373, 0.015926, 0.0157419, 0.0154936, 0.0152368, 0.0151045, 0.015157", \
            "0.0217842, 0.02152, 0.0210495, 0.0203203, 0.0192993, 0.0180556, 0.0169062", \
            "0.0370146, 0.036644, 0.0359008, 0.0345678, 0.0324798, 0.0295035, 0.0257117" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A0&S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "-0.00572233, -0.00575289, -0.0057696, -0.00573949, -0.00566098, -0.00558396, -0.00554436", \
            "-0.00574501, -0.00578299, -0.0058081, -0.00577966, -0.00569152, -0.00560241, -0.00555349", \
            "-0.00570645, -0.00577555, -0.00584509, -0.00585007, -0.00575978, -0.00564701, -0.0055772", \
            "-0.00492161, -0.0050937, -0.00534307, -0.00557456, -0.00565609, -0.00561703, -0.00556864", \
            "-0.00205183, -0.00236227, -0.0029258, -0.00373863, -0.00449366, -0.0049608, -0.00522796", \
            "0.00472346, 0.00429021, 0.00345527, 0.0019941, -7.40405e-05, -0.00208297, -0.00349802", \
            "0.0202791, 0.0196618, 0.0184501, 0.0162639, 0.0127094, 0.00786731, 0.00312579" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0135612, 0.0136897, 0.0139579, 0.0143882, 0.0148438, 0.0151677, 0.0153447", \
            "0.013562, 0.0136851, 0.0139369, 0.0143446, 0.0147954, 0.0151331, 0.0153258", \
            "0.0136482, 0.0137354, 0.0139159, 0.0142315, 0.0146417, 0.0150117, 0.0152553", \
            "0.0141792, 0.0141746, 0.0141935, 0.0142841, 0.0145012, 0.0148199, 0.0151152", \
            "0.0160379, 0.0159266, 0.0157423, 0.0154941, 0.0152373, 0.0151051, 0.0151576", \
            "0.0217847, 0.0215206, 0.0210501, 0.0203209, 0.0192997, 0.0180562, 0.0169067", \
            "0.0370148, 0.0366442, 0.035901, 0.034568, 0.03248, 0.0295039, 0.025712" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "-0.00796099, -0.00805226, -0.00816103, -0.00820045, -0.00810227, -0.0079515, -0.00784736", \
            "-0.00835931, -0.00844896, -0.00855398, -0.00859292, -0.00849667, -0.00834849, -0.00824565", \
            "-0.00883002, -0.00891649, -0.00901716, -0.0090548, -0.00896522, -0.00882067, -0.00871888", \
            "-0.00899562, -0.00907799, -0.00917704, -0.00922491, -0.00914793, -0.0090023, -0.00889075", \
            "-0.00793429, -0.00804294, -0.00818811, -0.0082927, -0.00825303, -0.00810112, -0.00795818", \
            "-0.00386043, -0.00400114, -0.00420132, -0.00437321, -0.00438675, -0.00424882, -0.00408196", \
            "0.00727717, 0.00711509, 0.00687271, 0.00663802, 0.0065549, 0.00664054, 0.00679938" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0339917, 0.0339885, 0.0340154, 0.0341327, 0.0343853, 0.0347206, 0.0350128", \
            "0.03371, 0.0337052, 0.0337331, 0.0338523, 0.0341065, 0.0344426, 0.0347353", \
            "0.0335373, 0.0335323, 0.0335604, 0.0336824, 0.0339402, 0.0342751, 0.0345659", \
            "0.0338975, 0.0338918, 0.0339186, 0.0340382, 0.0342952, 0.0346224, 0.0349073", \
            "0.0356761, 0.0356625, 0.0356687, 0.0357531, 0.0359711, 0.0362692, 0.0365426", \
            "0.0405296, 0.0405064, 0.0404906, 0.0405308, 0.0406915, 0.0409468, 0.0411985", \
            "0.0525709, 0.0525252, 0.052463, 0.0524215, 0.0524723, 0.0526406, 0.0528466" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.00897835, 0.00892291, 0.00888514, 0.00892286, 0.00902791, 0.00912074, 0.00916479", \
            "0.00872179, 0.00866416, 0.00862276, 0.00865639, 0.00876237, 0.00885806, 0.00890463", \
            "0.00865296, 0.00859059, 0.00854012, 0.0085634, 0.00866969, 0.00877516, 0.00882824", \
            "0.00914594, 0.00907091, 0.00899402, 0.00898895, 0.00909775, 0.00923315, 0.00931398", \
            "0.0113596, 0.0112254, 0.0110493, 0.0109171, 0.0109354, 0.0110497, 0.0111446", \
            "0.0174946, 0.0172766, 0.0169272, 0.0165147, 0.0162225, 0.0161293, 0.0161279", \
            "0.0318408, 0.0315182, 0.0309364, 0.0300888, 0.0292166, 0.0286317, 0.0283297" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0096477, 0.00979395, 0.0100981, 0.0105804, 0.0110563, 0.0113517, 0.0114917", \
            "0.00922206, 0.00936744, 0.00966633, 0.0101449, 0.0106278, 0.0109296, 0.0110702", \
            "0.00878859, 0.00892157, 0.00919038, 0.009628, 0.010112, 0.0104499, 0.0106165", \
            "0.0089433, 0.00901233, 0.00916629, 0.00946544, 0.0098944, 0.0102936, 0.0105394", \
            "0.0107166, 0.0107138, 0.0107349, 0.01084, 0.0110923, 0.0114488, 0.0117537", \
            "0.0161919, 0.016119, 0.0160052, 0.0158765, 0.0158224, 0.0159309, 0.0161563", \
            "0.0299309, 0.0297733, 0.0295102, 0.0291188, 0.0286434, 0.0282403, 0.0280752" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A1&!S";
        sdf_cond : "!A1&!S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0976309, 0.105275, 0.119864, 0.145656, 0.189869, 0.269786, 0.430908", \
            "0.0970102, 0.10468, 0.119207, 0.145013, 0.18927, 0.269218, 0.430347", \
            "0.0988555, 0.106427, 0.120944, 0.146855, 0.191267, 0.271371, 0.432617", \
            "0.110805, 0.118682, 0.133674, 0.160198, 0.205586, 0.28644, 0.447948", \
            "0.12275, 0.134197, 0.15573, 0.192722, 0.249233, 0.335488, 0.49841", \
            "0.121997, 0.136884, 0.166104, 0.218853, 0.306533, 0.436785, 0.624496", \
            "0.094546, 0.11435, 0.153307, 0.224441, 0.347372, 0.546931, 0.843115" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.09887, 0.106293, 0.121023, 0.150067, 0.209876, 0.340153, 0.632576", \
            "0.100892, 0.108323, 0.123045, 0.152087, 0.211831, 0.342017, 0.634515", \
            "0.10716, 0.114568, 0.129232, 0.158091, 0.217621, 0.347859, 0.640255", \
            "0.126047, 0.133371, 0.147783, 0.176073, 0.234735, 0.364456, 0.656821", \
            "0.159768, 0.169488, 0.188488, 0.223007, 0.284093, 0.411874, 0.703061", \
            "0.206822, 0.220134, 0.246092, 0.294764, 0.383235, 0.53605, 0.824494", \
            "0.284321, 0.303582, 0.340935, 0.409446, 0.531103, 0.746687, 1.11408" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0318938, 0.0374509, 0.0480187, 0.0679055, 0.107096, 0.191569, 0.389641", \
            "0.0320201, 0.0375696, 0.0481068, 0.0680514, 0.107209, 0.191684, 0.38976", \
            "0.0323602, 0.0379413, 0.0485549, 0.0684838, 0.107366, 0.191875, 0.38971", \
            "0.0388896, 0.0440491, 0.0536184, 0.0725214, 0.110163, 0.19327, 0.390395", \
            "0.0664871, 0.0737267, 0.0867549, 0.106333, 0.135893, 0.20507, 0.39312", \
            "0.109221, 0.119889, 0.140623, 0.174717, 0.223731, 0.291098, 0.43454", \
            "0.191541, 0.206617, 0.235879, 0.285335, 0.365766, 0.48095, 0.646292" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0363599, 0.0435208, 0.0593473, 0.0948984, 0.178849, 0.375889, 0.828193", \
            "0.0363171, 0.043654, 0.0593146, 0.0949414, 0.179155, 0.375866, 0.827343", \
            "0.0364573, 0.0436283, 0.0594682, 0.0949534, 0.179287, 0.375813, 0.827229", \
            "0.0376975, 0.045055, 0.0606784, 0.0959578, 0.179462, 0.376783, 0.82779", \
            "0.0529042, 0.0624093, 0.0810939, 0.114298, 0.188662, 0.377496, 0.828578", \
            "0.0835656, 0.0953767, 0.120031, 0.169134, 0.258508, 0.424063, 0.83626", \
            "0.153249, 0.169135, 0.200561, 0.263216, 0.380812, 0.593755, 0.971391" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&!S";
        sdf_cond : "A1&!S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0976474, 0.105306, 0.119874, 0.14567, 0.189886, 0.269799, 0.430914", \
            "0.097049, 0.104678, 0.119206, 0.145022, 0.189283, 0.26923, 0.430354", \
            "0.0988245, 0.106463, 0.120959, 0.146863, 0.191275, 0.271379, 0.43262", \
            "0.11081, 0.118685, 0.133688, 0.160201, 0.20559, 0.286442, 0.447953", \
            "0.122759, 0.134323, 0.155725, 0.192743, 0.249237, 0.335486, 0.498403", \
            "0.121993, 0.136991, 0.16609, 0.218844, 0.306524, 0.436777, 0.624486", \
            "0.094524, 0.114326, 0.153284, 0.224455, 0.347356, 0.546893, 0.843297" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0988683, 0.106291, 0.121021, 0.150077, 0.209887, 0.340158, 0.632554", \
            "0.100893, 0.108323, 0.123053, 0.152092, 0.211848, 0.34201, 0.634525", \
            "0.107156, 0.114572, 0.129215, 0.158097, 0.217633, 0.347869, 0.640256", \
            "0.126046, 0.133369, 0.147783, 0.176078, 0.23475, 0.364488, 0.656832", \
            "0.15977, 0.169491, 0.188492, 0.223011, 0.284097, 0.411873, 0.703083", \
            "0.206854, 0.220146, 0.246105, 0.294775, 0.383247, 0.536069, 0.824519", \
            "0.284334, 0.303609, 0.340961, 0.409473, 0.53113, 0.746714, 1.11411" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0318719, 0.0374809, 0.048041, 0.0679117, 0.107103, 0.191558, 0.389666", \
            "0.0320243, 0.037572, 0.0481267, 0.0679892, 0.107208, 0.191662, 0.389752", \
            "0.0323425, 0.0379627, 0.0485286, 0.0684786, 0.107367, 0.191852, 0.389711", \
            "0.0388948, 0.0440506, 0.0536251, 0.0725209, 0.110144, 0.193233, 0.389859", \
            "0.0664649, 0.0739866, 0.0867578, 0.106308, 0.135896, 0.205078, 0.393106", \
            "0.109208, 0.119865, 0.140617, 0.174715, 0.223793, 0.291091, 0.434538", \
            "0.191614, 0.206534, 0.235876, 0.285374, 0.365482, 0.48094, 0.646181" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.036366, 0.0435263, 0.0592162, 0.0949246, 0.179156, 0.375851, 0.827922", \
            "0.0364099, 0.0436651, 0.0593111, 0.0949652, 0.179175, 0.375748, 0.827322", \
            "0.0364562, 0.0437232, 0.0594629, 0.0950686, 0.179297, 0.375797, 0.82713", \
            "0.0377021, 0.0450568, 0.0606838, 0.0959729, 0.179441, 0.376285, 0.827739", \
            "0.0529159, 0.062423, 0.0810946, 0.114334, 0.188942, 0.377125, 0.828586", \
            "0.0838634, 0.0953735, 0.120101, 0.169145, 0.258511, 0.424072, 0.836245", \
            "0.153301, 0.169133, 0.200538, 0.263218, 0.380828, 0.593809, 0.971406" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A0&S";
        sdf_cond : "!A0&S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0893319, 0.0970969, 0.111804, 0.137625, 0.181688, 0.261384, 0.422333", \
            "0.0877705, 0.0954977, 0.110246, 0.136105, 0.180264, 0.260018, 0.420993", \
            "0.0879316, 0.0957969, 0.110616, 0.136787, 0.181311, 0.261325, 0.422407", \
            "0.0950574, 0.104148, 0.120546, 0.148629, 0.195016, 0.276272, 0.43781", \
            "0.097906, 0.11009, 0.133542, 0.174146, 0.235976, 0.324986, 0.488447", \
            "0.0908059, 0.106116, 0.135967, 0.190873, 0.283699, 0.421671, 0.614046", \
            "0.059033, 0.079149, 0.118451, 0.19065, 0.315346, 0.521561, 0.827684" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0691992, 0.0757262, 0.0891503, 0.116755, 0.17553, 0.305282, 0.597568", \
            "0.072686, 0.0791897, 0.0925526, 0.12008, 0.178835, 0.308691, 0.600937", \
            "0.0817604, 0.0881193, 0.101171, 0.128357, 0.186899, 0.316907, 0.609387", \
            "0.102851, 0.109568, 0.122672, 0.149273, 0.207017, 0.336524, 0.62906", \
            "0.131357, 0.141112, 0.160392, 0.196258, 0.259752, 0.387823, 0.679092", \
            "0.172834, 0.186475, 0.213069, 0.263323, 0.35501, 0.512629, 0.802627", \
            "0.246658, 0.266473, 0.305037, 0.37537, 0.499801, 0.719104, 1.09138" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0318515, 0.0373984, 0.048123, 0.0679762, 0.107019, 0.191384, 0.389268", \
            "0.032046, 0.0376766, 0.0483251, 0.0681713, 0.107148, 0.191568, 0.38918", \
            "0.0328947, 0.0386542, 0.0492729, 0.0690936, 0.107764, 0.191684, 0.389326", \
            "0.0437914, 0.0489184, 0.0584369, 0.0758833, 0.112168, 0.194024, 0.390033", \
            "0.0673463, 0.0760608, 0.0915719, 0.114677, 0.144763, 0.209756, 0.393932", \
            "0.106488, 0.117857, 0.139744, 0.177928, 0.233571, 0.303785, 0.44104", \
            "0.187422, 0.20335, 0.232875, 0.283652, 0.368986, 0.492956, 0.661126" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0295687, 0.0364612, 0.0523447, 0.0894365, 0.176374, 0.375073, 0.827551", \
            "0.0295305, 0.0364433, 0.0523553, 0.0895369, 0.176311, 0.375539, 0.827525", \
            "0.0296583, 0.0365931, 0.0524239, 0.0896534, 0.176394, 0.375112, 0.827544", \
            "0.0349768, 0.041159, 0.0555142, 0.0909022, 0.176662, 0.374602, 0.826381", \
            "0.0507115, 0.0605849, 0.0803333, 0.116161, 0.18966, 0.376724, 0.826742", \
            "0.0821766, 0.0947435, 0.120577, 0.171318, 0.263209, 0.428397, 0.837006", \
            "0.152916, 0.169315, 0.202602, 0.266181, 0.38508, 0.599735, 0.976124" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A0&S";
        sdf_cond : "A0&S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0893222, 0.0971506, 0.111819, 0.137627, 0.181686, 0.261369, 0.422308", \
            "0.0877253, 0.0955167, 0.11022, 0.136097, 0.180263, 0.260003, 0.420972", \
            "0.0879942, 0.0957403, 0.110622, 0.136786, 0.1813, 0.261312, 0.422387", \
            "0.0950424, 0.10415, 0.120549, 0.148629, 0.195019, 0.276264, 0.437797", \
            "0.097904, 0.110095, 0.13354, 0.174141, 0.235975, 0.324973, 0.488435", \
            "0.0908, 0.106111, 0.135942, 0.190798, 0.283676, 0.421531, 0.614034", \
            "0.059013, 0.079135, 0.11843, 0.190642, 0.315332, 0.521576, 0.827459" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.069189, 0.0757102, 0.089145, 0.116763, 0.175536, 0.305321, 0.597604", \
            "0.072697, 0.0791979, 0.092554, 0.120083, 0.178838, 0.308695, 0.600942", \
            "0.0817542, 0.0881182, 0.101173, 0.128344, 0.186888, 0.316911, 0.609381", \
            "0.10285, 0.109568, 0.122673, 0.149276, 0.207018, 0.336526, 0.629049", \
            "0.131359, 0.141115, 0.160399, 0.196257, 0.259757, 0.387848, 0.679112", \
            "0.172839, 0.186481, 0.213075, 0.263329, 0.355012, 0.512636, 0.802636", \
            "0.246673, 0.266487, 0.30505, 0.375383, 0.499818, 0.719114, 1.0914" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0318146, 0.037489, 0.0481172, 0.0680672, 0.107136, 0.191415, 0.389307", \
            "0.0320219, 0.0376615, 0.0482492, 0.068232, 0.107187, 0.191577, 0.389104", \
            "0.0329744, 0.0384997, 0.0492605, 0.069103, 0.107777, 0.191787, 0.38933", \
            "0.0436621, 0.0489297, 0.0584338, 0.0758785, 0.112116, 0.194012, 0.390009", \
            "0.0673437, 0.0760749, 0.0915697, 0.114649, 0.14474, 0.209534, 0.393919", \
            "0.106489, 0.117856, 0.139678, 0.177939, 0.233522, 0.303824, 0.44104", \
            "0.187671, 0.203277, 0.232867, 0.283653, 0.368974, 0.492965, 0.661306" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0295504, 0.0364345, 0.0523035, 0.0894721, 0.176378, 0.375484, 0.827557", \
            "0.0295691, 0.0364379, 0.0523591, 0.0895283, 0.176311, 0.375542, 0.827529", \
            "0.0296929, 0.0365239, 0.0524561, 0.089607, 0.176098, 0.375098, 0.827555", \
            "0.0348755, 0.0411572, 0.0555155, 0.0909046, 0.176662, 0.374618, 0.826295", \
            "0.0507159, 0.06059, 0.0801867, 0.116173, 0.189698, 0.376788, 0.826833", \
            "0.082176, 0.0947431, 0.120593, 0.171319, 0.263209, 0.428386, 0.837002", \
            "0.152917, 0.169314, 0.202599, 0.26618, 0.385082, 0.59981, 0.976171" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A0&A1";
        sdf_cond : "!A0&A1";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.140877, 0.148656, 0.163566, 0.189885, 0.234717, 0.314949, 0.476161", \
            "0.143559, 0.15144, 0.16626, 0.192582, 0.237396, 0.317614, 0.478772", \
            "0.152265, 0.160142, 0.174935, 0.2012, 0.245957, 0.326156, 0.48732", \
            "0.177624, 0.185435, 0.20018, 0.226348, 0.271023, 0.351231, 0.512423", \
            "0.240548, 0.248106, 0.262684, 0.288712, 0.333465, 0.413813, 0.575159", \
            "0.324698, 0.332204, 0.346424, 0.371935, 0.416237, 0.496284, 0.657316", \
            "0.429806, 0.437464, 0.451866, 0.477872, 0.522933, 0.604275, 0.767623" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.153659, 0.161087, 0.175738, 0.204504, 0.263768, 0.393825, 0.68657", \
            "0.156824, 0.164259, 0.178906, 0.207641, 0.266975, 0.39702, 0.689423", \
            "0.166063, 0.173475, 0.18813, 0.216911, 0.276215, 0.406268, 0.698614", \
            "0.189013, 0.196426, 0.211071, 0.239861, 0.299138, 0.429179, 0.721698", \
            "0.228856, 0.236274, 0.250898, 0.279689, 0.338945, 0.468909, 0.76138", \
            "0.274838, 0.282325, 0.297085, 0.325846, 0.384956, 0.514485, 0.806588", \
            "0.329217, 0.336995, 0.352122, 0.381379, 0.44093, 0.571074, 0.863148" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0335178, 0.0390711, 0.0498036, 0.0695898, 0.108126, 0.19192, 0.389776", \
            "0.0333753, 0.0390896, 0.0497942, 0.0695479, 0.108105, 0.191802, 0.389875", \
            "0.0332766, 0.0390218, 0.0497067, 0.0695219, 0.108114, 0.192045, 0.389866", \
            "0.0329938, 0.0387657, 0.0494534, 0.069261, 0.107892, 0.191962, 0.389585", \
            "0.0337112, 0.0392081, 0.0498869, 0.0698494, 0.108475, 0.19221, 0.389312", \
            "0.035454, 0.040588, 0.05083, 0.070057, 0.108224, 0.19162, 0.38895", \
            "0.036943, 0.042249, 0.052523, 0.07183, 0.110271, 0.194427, 0.392525" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0369868, 0.0443112, 0.0599445, 0.095461, 0.17944, 0.376717, 0.829089", \
            "0.0369616, 0.0442206, 0.059953, 0.0954251, 0.17943, 0.376013, 0.827329", \
            "0.0369492, 0.0443062, 0.0599424, 0.0954344, 0.179494, 0.376004, 0.82708", \
            "0.0371264, 0.0443552, 0.0600749, 0.0955186, 0.179431, 0.375954, 0.827747", \
            "0.0373655, 0.0446809, 0.0604357, 0.0958857, 0.179503, 0.376712, 0.828285", \
            "0.038093, 0.045438, 0.061159, 0.096431, 0.179832, 0.376319, 0.82794", \
            "0.04012, 0.047602, 0.063541, 0.098734, 0.181892, 0.377043, 0.826733" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A0&!A1";
        sdf_cond : "A0&!A1";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.145331, 0.153099, 0.16773, 0.19369, 0.238015, 0.317977, 0.479125", \
            "0.147331, 0.155033, 0.169709, 0.195646, 0.24002, 0.319994, 0.481143", \
            "0.155404, 0.163131, 0.177784, 0.203659, 0.24806, 0.328084, 0.489238", \
            "0.177912, 0.185623, 0.200117, 0.226017, 0.2705, 0.350642, 0.511838", \
            "0.224524, 0.232519, 0.247793, 0.274377, 0.319515, 0.400153, 0.561592", \
            "0.289985, 0.299252, 0.317252, 0.348527, 0.400307, 0.48752, 0.652722", \
            "0.396625, 0.40792, 0.429831, 0.46854, 0.53116, 0.630077, 0.803672" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.079669, 0.0861657, 0.0996213, 0.12743, 0.186269, 0.315916, 0.608135", \
            "0.0835314, 0.0900121, 0.103482, 0.131282, 0.190166, 0.319906, 0.611922", \
            "0.0931885, 0.0996331, 0.112975, 0.140618, 0.199489, 0.329433, 0.621619", \
            "0.113616, 0.120006, 0.133017, 0.160163, 0.218731, 0.348918, 0.641238", \
            "0.137728, 0.144522, 0.158062, 0.185445, 0.244094, 0.374146, 0.666779", \
            "0.153824, 0.16187, 0.177076, 0.205616, 0.264044, 0.39395, 0.687039", \
            "0.132558, 0.142247, 0.161026, 0.194481, 0.255479, 0.385054, 0.679184" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0325833, 0.0380047, 0.0484224, 0.068181, 0.10728, 0.191734, 0.389698", \
            "0.0326419, 0.0379169, 0.0484712, 0.0682393, 0.107247, 0.1919, 0.389469", \
            "0.0326062, 0.0380433, 0.0484757, 0.068293, 0.107324, 0.19168, 0.389695", \
            "0.0326749, 0.0381698, 0.0486745, 0.0684116, 0.107442, 0.191658, 0.389909", \
            "0.0372624, 0.0427658, 0.0529898, 0.0718122, 0.109549, 0.192987, 0.389692", \
            "0.047374, 0.053921, 0.065914, 0.086801, 0.125097, 0.205726, 0.395631", \
            "0.066234, 0.074289, 0.088799, 0.113162, 0.153128, 0.229934, 0.411785" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0288722, 0.0358378, 0.0518885, 0.0893034, 0.176295, 0.374879, 0.827589", \
            "0.0289388, 0.0359302, 0.0518665, 0.0893294, 0.176331, 0.375381, 0.827098", \
            "0.0289631, 0.0359994, 0.0519139, 0.0893624, 0.176291, 0.375118, 0.827588", \
            "0.0303482, 0.0371406, 0.0527752, 0.0897563, 0.176417, 0.375081, 0.826973", \
            "0.0347469, 0.0415543, 0.0567603, 0.0925363, 0.177929, 0.375775, 0.827151", \
            "0.043259, 0.0503224, 0.0651774, 0.0985781, 0.180956, 0.3776, 0.828798", \
            "0.054929, 0.064071, 0.081871, 0.115118, 0.191047, 0.38349, 0.834072" \
          );
        }
      }
    }
  }
}
