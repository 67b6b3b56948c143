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
      capacitance : 0.0103851;
      direction : "input";
      fall_capacitance : 0.0103863;
      rise_capacitance : 0.010384;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.0102462;
      direction : "input";
      fall_capacitance : 0.0102467;
      rise_capacitance : 0.0102457;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.00855632;
      direction : "input";
      fall_capacitance : 0.00855632;
      rise_capacitance : 0.00855632;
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
            "-0.0106439, -0.0106855, -0.0107123, -0.0106789, -0.0105806, -0.0104811, -0.0104255", \
            "-0.0106457, -0.0107153, -0.0107502, -0.010719, -0.010612, -0.0105001, -0.0104355", \
            "-0.0106862, -0.0107587, -0.0108287, -0.0108227, -0.0107042, -0.0105589, -0.0104667", \
            "-0.0100943, -0.0102563, -0.0104825, -0.0106752, -0.0106959, -0.0105905, -0.0104917", \
            "-0.00729138, -0.00761666, -0.00818361, -0.00896054, -0.00964633, -0.0100332, -0.0102176", \
            "-0.000450275, -0.000905017, -0.00178395, -0.00328502, -0.00533538, -0.00725864, -0.00858354", \
            "0.0150781, 0.0144601, 0.0132352, 0.0110087, 0.00738635, 0.00256957, -0.00208625" \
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
            "0.0187679, 0.0187858, 0.018864, 0.0190916, 0.0194847, 0.0198799, 0.0201442", \
            "0.0187492, 0.0187885, 0.0188642, 0.0190828, 0.0194662, 0.0198618, 0.0201334", \
            "0.0188336, 0.0188469, 0.0189037, 0.0190767, 0.0194069, 0.019792, 0.0200849", \
            "0.0194266, 0.0193958, 0.0193527, 0.0193422, 0.0194464, 0.0196996, 0.0199864", \
            "0.0215658, 0.0214288, 0.0212019, 0.0208704, 0.0204855, 0.0202038, 0.0201479", \
            "0.0275581, 0.0272633, 0.026745, 0.0259549, 0.0248388, 0.0234446, 0.0221145", \
            "0.0428664, 0.0424671, 0.0416658, 0.040241, 0.0380711, 0.0350023, 0.031101" \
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
            "-0.0106426, -0.0106843, -0.010711, -0.0106777, -0.0105794, -0.0104798, -0.0104243", \
            "-0.0106442, -0.0107142, -0.0107489, -0.0107178, -0.0106108, -0.0104989, -0.0104343", \
            "-0.010685, -0.0107576, -0.0108275, -0.0108215, -0.010703, -0.0105578, -0.0104655", \
            "-0.0100929, -0.0102553, -0.0104815, -0.0106741, -0.0106948, -0.0105893, -0.0104906", \
            "-0.00729042, -0.00761504, -0.00818256, -0.00895941, -0.00964522, -0.010032, -0.0102165", \
            "-0.000449272, -0.000903986, -0.00178287, -0.00328415, -0.00533428, -0.00725766, -0.00858227", \
            "0.0150791, 0.01446, 0.0132361, 0.0110098, 0.00738322, 0.00257024, -0.00208567" \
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
            "0.0187678, 0.0187852, 0.0188632, 0.0190908, 0.0194833, 0.0198787, 0.0201429", \
            "0.0187482, 0.0187882, 0.0188635, 0.0190816, 0.0194651, 0.0198606, 0.0201314", \
            "0.0188351, 0.0188459, 0.0189025, 0.0190756, 0.0194055, 0.0197909, 0.0200835", \
            "0.0194255, 0.0193959, 0.0193517, 0.0193407, 0.0194453, 0.0196984, 0.0199851", \
            "0.0215639, 0.0214277, 0.0212004, 0.020868, 0.0204844, 0.0202027, 0.0201469", \
            "0.0275571, 0.0272612, 0.0267431, 0.0259535, 0.0248368, 0.0234436, 0.022113", \
            "0.0428651, 0.0424657, 0.0416636, 0.0402397, 0.0380694, 0.0349989, 0.0310999" \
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
            "-0.00572061, -0.00575145, -0.00576818, -0.00573859, -0.00565997, -0.00558336, -0.0055435", \
            "-0.00572903, -0.00578143, -0.00580655, -0.00577842, -0.00569039, -0.00560141, -0.00555282", \
            "-0.00570418, -0.00577374, -0.0058436, -0.005849, -0.00575869, -0.005646, -0.00557655", \
            "-0.00491985, -0.00509215, -0.0053416, -0.00557386, -0.00565577, -0.00561573, -0.00556787", \
            "-0.00204823, -0.00236109, -0.00292531, -0.0037375, -0.00449309, -0.0049611, -0.00522714", \
            "0.00472706, 0.00428985, 0.00345523, 0.00199658, -7.70943e-05, -0.00208308, -0.00350096", \
            "0.0202844, 0.0196663, 0.0184503, 0.0162663, 0.0127126, 0.00786682, 0.00312125" \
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
            "0.0135613, 0.0136897, 0.0139577, 0.014388, 0.0148436, 0.0151664, 0.0153432", \
            "0.0135491, 0.013685, 0.0139364, 0.0143446, 0.0147949, 0.0151319, 0.0153243", \
            "0.0136479, 0.0137347, 0.0139148, 0.0142314, 0.014641, 0.0150103, 0.0152536", \
            "0.0141766, 0.0141749, 0.0141933, 0.0142841, 0.0145008, 0.014818, 0.0151137", \
            "0.0160384, 0.0159256, 0.0157431, 0.0154936, 0.015237, 0.0151037, 0.0151553", \
            "0.0217836, 0.0215223, 0.0210516, 0.0203221, 0.0192998, 0.0180461, 0.0169019", \
            "0.0370213, 0.03665, 0.035905, 0.034569, 0.0324801, 0.029503, 0.0256958" \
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
            "-0.00572227, -0.00575292, -0.00576954, -0.00573991, -0.00566096, -0.00558413, -0.00554418", \
            "-0.00573064, -0.00578307, -0.00580806, -0.00577979, -0.00569148, -0.00560217, -0.00555353", \
            "-0.00570582, -0.0057752, -0.00584491, -0.00585016, -0.00575964, -0.00564691, -0.00557725", \
            "-0.00492081, -0.00509342, -0.00534254, -0.00557467, -0.00565653, -0.00561642, -0.00556852", \
            "-0.00204907, -0.00236183, -0.00292602, -0.00373819, -0.00449372, -0.00496171, -0.00522771", \
            "0.00472856, 0.00428914, 0.00345549, 0.0019957, -7.79313e-05, -0.00208355, -0.00350145", \
            "0.0202848, 0.0196646, 0.0184491, 0.0162652, 0.0127115, 0.00786651, 0.00312149" \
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
            "0.0135614, 0.0136899, 0.0139586, 0.0143885, 0.0148442, 0.0151671, 0.0153439", \
            "0.0135494, 0.0136855, 0.0139371, 0.0143451, 0.0147954, 0.0151325, 0.0153251", \
            "0.013648, 0.0137357, 0.013916, 0.0142318, 0.0146416, 0.0150109, 0.0152541", \
            "0.0141772, 0.0141755, 0.014194, 0.0142851, 0.0145014, 0.0148186, 0.0151144", \
            "0.0160367, 0.0159257, 0.0157437, 0.0154946, 0.0152376, 0.0151049, 0.0151557", \
            "0.0217831, 0.0215223, 0.021052, 0.0203232, 0.0193003, 0.0180466, 0.0169024", \
            "0.0370212, 0.0366505, 0.0359053, 0.0345692, 0.0324805, 0.0295033, 0.0256963" \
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
            "-0.0079611, -0.00805276, -0.00816111, -0.00820019, -0.00810228, -0.0079513, -0.00784738", \
            "-0.00832731, -0.00844907, -0.00855481, -0.0085927, -0.00849699, -0.00834802, -0.0082454", \
            "-0.00882861, -0.00891511, -0.00901638, -0.00905508, -0.00896523, -0.00882148, -0.00871913", \
            "-0.00899071, -0.0090772, -0.00917694, -0.00922445, -0.00914689, -0.00900232, -0.00889121", \
            "-0.00793354, -0.00804296, -0.00818818, -0.00829281, -0.00825307, -0.00810089, -0.00795748", \
            "-0.00386002, -0.00400247, -0.00420132, -0.00437352, -0.00438686, -0.00424904, -0.00408205", \
            "0.00727552, 0.00711282, 0.00687238, 0.00663793, 0.00655482, 0.00664015, 0.00679815" \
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
            "0.033991, 0.0339878, 0.034015, 0.0341329, 0.0343849, 0.0347191, 0.03501", \
            "0.0336639, 0.0337056, 0.0337335, 0.0338519, 0.0341067, 0.0344424, 0.0347339", \
            "0.0335341, 0.0335332, 0.0335611, 0.0336825, 0.0339405, 0.0342746, 0.0345652", \
            "0.0338915, 0.0338927, 0.0339182, 0.0340372, 0.0342948, 0.0346213, 0.0349058", \
            "0.0356747, 0.0356612, 0.0356678, 0.0357527, 0.03597, 0.036268, 0.0365416", \
            "0.0405294, 0.0405071, 0.0404917, 0.0405303, 0.0406897, 0.0409351, 0.0411906", \
            "0.0525721, 0.0525267, 0.0524635, 0.0524194, 0.0524712, 0.0526398, 0.0528475" \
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
            "0.00897829, 0.00892312, 0.00888538, 0.00892256, 0.00902854, 0.00912751, 0.00918943", \
            "0.00876568, 0.00866457, 0.00862255, 0.00865639, 0.00876221, 0.00886547, 0.00891987", \
            "0.00865417, 0.00859198, 0.00854038, 0.00856424, 0.00867131, 0.00878494, 0.00884985", \
            "0.00915358, 0.00906836, 0.00899477, 0.00899106, 0.00909833, 0.00925128, 0.00935061", \
            "0.0113638, 0.0112294, 0.0110506, 0.0109215, 0.0109366, 0.011109, 0.0112228", \
            "0.0174963, 0.0172787, 0.0169307, 0.0165176, 0.0162269, 0.0161364, 0.0165397", \
            "0.0318525, 0.0315316, 0.0309475, 0.0300983, 0.0292242, 0.0289218, 0.0283472" \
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
            "0.00964755, 0.00979387, 0.010098, 0.0105804, 0.0110563, 0.0113509, 0.0114893", \
            "0.00922235, 0.00936667, 0.00966634, 0.0101449, 0.0106276, 0.0109289, 0.0110693", \
            "0.00878943, 0.00892158, 0.00919052, 0.00962805, 0.0101119, 0.0104489, 0.0106154", \
            "0.00894452, 0.00901238, 0.00916637, 0.00946595, 0.00989536, 0.0102932, 0.0105379", \
            "0.0107159, 0.0107135, 0.010735, 0.0108399, 0.0110924, 0.0114448, 0.011751", \
            "0.0161931, 0.0161199, 0.0160065, 0.0158769, 0.0158219, 0.0159316, 0.0161444", \
            "0.029931, 0.0297734, 0.0295103, 0.0291189, 0.0286436, 0.0282234, 0.0280753" \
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
            "0.0976238, 0.105314, 0.119897, 0.145669, 0.189871, 0.269783, 0.430902", \
            "0.0969788, 0.104677, 0.119242, 0.145015, 0.189284, 0.26922, 0.430349", \
            "0.0988781, 0.106459, 0.120997, 0.146838, 0.191272, 0.271369, 0.432575", \
            "0.110786, 0.118693, 0.133622, 0.160219, 0.205586, 0.286442, 0.447989", \
            "0.122765, 0.1342, 0.155757, 0.192723, 0.249234, 0.335488, 0.498396", \
            "0.121938, 0.136885, 0.166063, 0.218905, 0.306534, 0.436868, 0.6245", \
            "0.094854, 0.114359, 0.153049, 0.224489, 0.347251, 0.546946, 0.843509" \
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
            "0.0988589, 0.106286, 0.121008, 0.15008, 0.209838, 0.340198, 0.632607", \
            "0.100747, 0.108319, 0.123046, 0.152076, 0.211774, 0.342112, 0.634778", \
            "0.107149, 0.114566, 0.12923, 0.158071, 0.217605, 0.347925, 0.640623", \
            "0.126023, 0.133374, 0.147784, 0.176072, 0.234747, 0.364309, 0.657006", \
            "0.159778, 0.169475, 0.18849, 0.222998, 0.28409, 0.411933, 0.702916", \
            "0.206771, 0.220216, 0.246115, 0.29475, 0.383243, 0.536052, 0.824338", \
            "0.284081, 0.303488, 0.340946, 0.409481, 0.531114, 0.746734, 1.11411" \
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
            "0.0319557, 0.0375136, 0.0480175, 0.0679009, 0.107075, 0.191659, 0.389827", \
            "0.0319648, 0.0375766, 0.0480917, 0.0679551, 0.107117, 0.19156, 0.389418", \
            "0.0323363, 0.0379627, 0.0485308, 0.068494, 0.10743, 0.191802, 0.389961", \
            "0.0389695, 0.0440331, 0.0536699, 0.072414, 0.110253, 0.193248, 0.39018", \
            "0.0664547, 0.0736871, 0.0867213, 0.106328, 0.135895, 0.205072, 0.39316", \
            "0.109501, 0.120088, 0.140484, 0.174688, 0.223735, 0.291173, 0.434326", \
            "0.192561, 0.206905, 0.235837, 0.285375, 0.365507, 0.480937, 0.646009" \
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
            "0.036356, 0.0436355, 0.059336, 0.0948995, 0.179168, 0.375799, 0.828528", \
            "0.0363387, 0.0435459, 0.0592115, 0.094923, 0.17894, 0.376585, 0.827449", \
            "0.0364553, 0.0437385, 0.0593618, 0.0949527, 0.17896, 0.375914, 0.826899", \
            "0.0376791, 0.0450092, 0.0606714, 0.0959752, 0.17967, 0.376423, 0.828178", \
            "0.0528974, 0.0623044, 0.0810387, 0.114398, 0.188917, 0.377949, 0.828589", \
            "0.0837245, 0.0954178, 0.120417, 0.169187, 0.258516, 0.423956, 0.835982", \
            "0.153756, 0.168973, 0.200574, 0.262646, 0.380105, 0.593419, 0.969832" \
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
            "0.0976375, 0.105333, 0.119927, 0.145687, 0.189886, 0.269797, 0.430914", \
            "0.0969898, 0.104672, 0.119259, 0.145027, 0.189297, 0.269232, 0.430351", \
            "0.098893, 0.106464, 0.12101, 0.146845, 0.19128, 0.271371, 0.432618", \
            "0.110785, 0.118699, 0.133626, 0.160208, 0.205589, 0.286443, 0.44797", \
            "0.122756, 0.1342, 0.155715, 0.19271, 0.249237, 0.335486, 0.498403", \
            "0.1219, 0.136879, 0.166057, 0.218868, 0.306523, 0.436834, 0.624488", \
            "0.0948977, 0.114346, 0.153025, 0.224471, 0.347217, 0.546887, 0.843084" \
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
            "0.0988594, 0.106292, 0.121023, 0.150094, 0.209855, 0.340063, 0.632564", \
            "0.100748, 0.108321, 0.123048, 0.152084, 0.211792, 0.342174, 0.634541", \
            "0.107161, 0.114565, 0.129236, 0.158091, 0.217629, 0.347923, 0.640639", \
            "0.126022, 0.133351, 0.147788, 0.176062, 0.234763, 0.364399, 0.657031", \
            "0.15977, 0.169479, 0.188496, 0.223004, 0.284103, 0.411977, 0.702951", \
            "0.206829, 0.220118, 0.246102, 0.294773, 0.383251, 0.536069, 0.824335", \
            "0.284108, 0.303562, 0.340958, 0.409477, 0.531122, 0.746758, 1.11411" \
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
            "0.031956, 0.0375134, 0.0480279, 0.0679194, 0.107068, 0.191677, 0.389646", \
            "0.0319747, 0.0375731, 0.0480878, 0.0679562, 0.107112, 0.191556, 0.389448", \
            "0.0323281, 0.0379621, 0.0485338, 0.0684936, 0.10743, 0.191815, 0.389684", \
            "0.0390855, 0.044028, 0.0536685, 0.0723826, 0.11025, 0.193248, 0.389797", \
            "0.0664694, 0.0737172, 0.0867746, 0.106338, 0.135889, 0.205073, 0.392994", \
            "0.109438, 0.120076, 0.140459, 0.174705, 0.223756, 0.291175, 0.434484", \
            "0.19261, 0.206655, 0.235889, 0.285377, 0.365766, 0.480942, 0.646306" \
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
            "0.0364227, 0.0435215, 0.0593421, 0.0949304, 0.178903, 0.376365, 0.828617", \
            "0.0363107, 0.0436611, 0.0593618, 0.0949477, 0.178939, 0.376337, 0.828495", \
            "0.0364001, 0.0437406, 0.0594456, 0.0950301, 0.179216, 0.375811, 0.826935", \
            "0.0376666, 0.0449567, 0.0606877, 0.0958529, 0.179684, 0.376698, 0.828194", \
            "0.0526927, 0.0623059, 0.0811049, 0.114416, 0.188753, 0.377874, 0.828691", \
            "0.0836694, 0.0956599, 0.120195, 0.169207, 0.258527, 0.424044, 0.836366", \
            "0.153757, 0.169046, 0.200761, 0.262938, 0.380682, 0.593335, 0.969882" \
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
            "0.0893474, 0.097131, 0.111819, 0.137619, 0.181696, 0.261383, 0.422345", \
            "0.0877131, 0.0955301, 0.110235, 0.136105, 0.180267, 0.260014, 0.421002", \
            "0.087933, 0.0957365, 0.110589, 0.136773, 0.181313, 0.261319, 0.422413", \
            "0.0951487, 0.104148, 0.120527, 0.148626, 0.195013, 0.276275, 0.437805", \
            "0.0979701, 0.110144, 0.133558, 0.174216, 0.235987, 0.324982, 0.488443", \
            "0.0907597, 0.106114, 0.135978, 0.190657, 0.283558, 0.421698, 0.61404", \
            "0.0591447, 0.0791974, 0.118374, 0.190419, 0.315415, 0.521669, 0.827437" \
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
            "0.0692052, 0.0756853, 0.0891219, 0.116761, 0.175532, 0.305234, 0.597427", \
            "0.0726098, 0.0791683, 0.0925245, 0.120058, 0.178829, 0.308687, 0.600931", \
            "0.0817479, 0.0880888, 0.101185, 0.128344, 0.186874, 0.316701, 0.609228", \
            "0.102853, 0.109571, 0.122659, 0.149249, 0.206939, 0.33653, 0.629391", \
            "0.131342, 0.141091, 0.160396, 0.196257, 0.259738, 0.387852, 0.679367", \
            "0.172819, 0.186455, 0.213063, 0.263311, 0.355001, 0.512623, 0.802582", \
            "0.24648, 0.266525, 0.305013, 0.375389, 0.499793, 0.719137, 1.0914" \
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
            "0.0318758, 0.03749, 0.0481317, 0.0680726, 0.107166, 0.191309, 0.389207", \
            "0.0320062, 0.037684, 0.048322, 0.0682482, 0.107156, 0.191649, 0.389144", \
            "0.0329029, 0.0385279, 0.049243, 0.0690604, 0.107776, 0.191946, 0.389281", \
            "0.0435225, 0.0489522, 0.0583284, 0.075851, 0.112201, 0.194053, 0.390076", \
            "0.0675716, 0.0761375, 0.0915871, 0.114752, 0.144596, 0.209794, 0.394386", \
            "0.106396, 0.11782, 0.139809, 0.178023, 0.233738, 0.303766, 0.440762", \
            "0.188156, 0.20287, 0.232233, 0.283953, 0.368638, 0.493054, 0.661321" \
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
            "0.029552, 0.036458, 0.0523038, 0.0893978, 0.176372, 0.374814, 0.827192", \
            "0.0294911, 0.0364365, 0.0523242, 0.0895299, 0.176369, 0.374678, 0.826731", \
            "0.0296953, 0.0365845, 0.0525104, 0.0896498, 0.176171, 0.375252, 0.827886", \
            "0.0349684, 0.0411506, 0.0555578, 0.0907961, 0.176662, 0.375276, 0.826832", \
            "0.0507137, 0.0604778, 0.080377, 0.116195, 0.189986, 0.37586, 0.826322", \
            "0.0824605, 0.0947432, 0.120213, 0.171198, 0.263276, 0.428115, 0.835863", \
            "0.153032, 0.16958, 0.202539, 0.266161, 0.385062, 0.599632, 0.975671" \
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
            "0.0893245, 0.0971075, 0.111821, 0.137613, 0.181685, 0.261368, 0.422323", \
            "0.087709, 0.0955159, 0.110234, 0.136099, 0.180263, 0.259999, 0.420981", \
            "0.0879556, 0.0957358, 0.110567, 0.136769, 0.181305, 0.261308, 0.422394", \
            "0.0951482, 0.104148, 0.120533, 0.148622, 0.19501, 0.276268, 0.437789", \
            "0.0979451, 0.110145, 0.133556, 0.174212, 0.235984, 0.324976, 0.488402", \
            "0.0909101, 0.106107, 0.136059, 0.19065, 0.283566, 0.421699, 0.614035", \
            "0.0593534, 0.0791365, 0.118345, 0.190401, 0.315385, 0.521664, 0.827475" \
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
            "0.0691968, 0.0757122, 0.0891248, 0.116756, 0.175551, 0.305348, 0.597285", \
            "0.0726218, 0.0791682, 0.0925273, 0.12006, 0.178801, 0.308697, 0.601023", \
            "0.0817207, 0.0880876, 0.101175, 0.128342, 0.186887, 0.316712, 0.609225", \
            "0.102854, 0.109568, 0.122654, 0.149253, 0.206999, 0.336539, 0.629147", \
            "0.131337, 0.141094, 0.160398, 0.196257, 0.25974, 0.387848, 0.679186", \
            "0.172817, 0.186373, 0.213065, 0.263309, 0.355005, 0.512625, 0.802533", \
            "0.246415, 0.266476, 0.304996, 0.375395, 0.499798, 0.719138, 1.09142" \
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
            "0.0319594, 0.0374706, 0.0481272, 0.067977, 0.107085, 0.191303, 0.389188", \
            "0.0319897, 0.0376621, 0.0483134, 0.0681344, 0.107188, 0.191621, 0.389136", \
            "0.032875, 0.0385223, 0.0492827, 0.0690552, 0.107767, 0.191936, 0.389279", \
            "0.0435264, 0.0487993, 0.0583063, 0.0758492, 0.112195, 0.194044, 0.390087", \
            "0.0674882, 0.076139, 0.0915849, 0.11475, 0.144583, 0.209739, 0.393991", \
            "0.106357, 0.117819, 0.139806, 0.178021, 0.233682, 0.303763, 0.440638", \
            "0.188341, 0.203374, 0.232159, 0.283949, 0.368652, 0.493041, 0.66129" \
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
            "0.0295514, 0.0363992, 0.0522964, 0.0895194, 0.176365, 0.374889, 0.827485", \
            "0.0295582, 0.0364385, 0.0523205, 0.0895322, 0.176376, 0.374914, 0.826134", \
            "0.0296127, 0.0366173, 0.0524471, 0.0896052, 0.176408, 0.375165, 0.827905", \
            "0.0349632, 0.0411697, 0.0555345, 0.0908487, 0.176371, 0.3752, 0.828072", \
            "0.0508048, 0.0605109, 0.0803767, 0.116157, 0.189977, 0.376342, 0.828077", \
            "0.0822488, 0.094753, 0.120208, 0.171278, 0.263223, 0.42819, 0.835928", \
            "0.153108, 0.169297, 0.202022, 0.266188, 0.385028, 0.599554, 0.975666" \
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
            "0.140852, 0.148726, 0.163543, 0.189885, 0.234716, 0.314952, 0.476143", \
            "0.143574, 0.15144, 0.166256, 0.192582, 0.237395, 0.317611, 0.47877", \
            "0.152271, 0.160124, 0.174933, 0.201224, 0.245957, 0.326167, 0.487341", \
            "0.177644, 0.185425, 0.200181, 0.22635, 0.271037, 0.351231, 0.512419", \
            "0.240551, 0.248128, 0.262665, 0.288712, 0.333465, 0.413812, 0.575159", \
            "0.324617, 0.332196, 0.346418, 0.371933, 0.41624, 0.49628, 0.657311", \
            "0.429714, 0.437418, 0.451908, 0.477867, 0.522939, 0.604272, 0.767642" \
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
            "0.153658, 0.161099, 0.17574, 0.204508, 0.263796, 0.393872, 0.686473", \
            "0.156669, 0.164248, 0.178889, 0.20766, 0.266963, 0.397044, 0.689587", \
            "0.166048, 0.173485, 0.188122, 0.216907, 0.276179, 0.406245, 0.698888", \
            "0.188999, 0.196441, 0.211073, 0.239839, 0.299137, 0.429192, 0.721758", \
            "0.228832, 0.236255, 0.250895, 0.279696, 0.338959, 0.468778, 0.761427", \
            "0.274834, 0.282334, 0.297076, 0.325856, 0.384965, 0.514432, 0.80666", \
            "0.329205, 0.336971, 0.352101, 0.381351, 0.440894, 0.571029, 0.863132" \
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
            "0.0334244, 0.0391369, 0.0498187, 0.069637, 0.108133, 0.19183, 0.389426", \
            "0.033357, 0.0391123, 0.0497959, 0.0695543, 0.108113, 0.191912, 0.389874", \
            "0.0332835, 0.0390149, 0.0496781, 0.0694561, 0.108101, 0.191932, 0.389553", \
            "0.0330319, 0.0387651, 0.0494532, 0.0692881, 0.107989, 0.191785, 0.389754", \
            "0.0337568, 0.0392426, 0.0498717, 0.0698756, 0.108475, 0.192091, 0.389315", \
            "0.0353998, 0.0405869, 0.0508262, 0.0700628, 0.108173, 0.191626, 0.388941", \
            "0.0369798, 0.0421838, 0.0524116, 0.0718596, 0.11028, 0.194489, 0.392299" \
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
            "0.0371153, 0.044261, 0.0598917, 0.0955185, 0.179487, 0.376661, 0.828653", \
            "0.0370821, 0.0442573, 0.0600374, 0.0953728, 0.1795, 0.376291, 0.827877", \
            "0.0370805, 0.0443372, 0.0600269, 0.0954691, 0.179204, 0.37587, 0.82861", \
            "0.0371158, 0.0443765, 0.0600854, 0.0953553, 0.179289, 0.376065, 0.828511", \
            "0.0373998, 0.0447316, 0.0604639, 0.0959471, 0.179689, 0.375992, 0.82858", \
            "0.0380659, 0.0454445, 0.0611581, 0.0963983, 0.179494, 0.376313, 0.827585", \
            "0.0401326, 0.0476041, 0.0635474, 0.0987434, 0.181893, 0.376877, 0.826595" \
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
            "0.145356, 0.153111, 0.167742, 0.193677, 0.238002, 0.317935, 0.478845", \
            "0.147391, 0.155073, 0.169685, 0.195641, 0.239992, 0.319951, 0.480998", \
            "0.155445, 0.163151, 0.177724, 0.203657, 0.248043, 0.328036, 0.489094", \
            "0.177942, 0.185575, 0.200115, 0.22602, 0.270489, 0.350585, 0.511701", \
            "0.22445, 0.232521, 0.247792, 0.274314, 0.319484, 0.400089, 0.561386", \
            "0.289862, 0.29928, 0.317192, 0.348494, 0.400272, 0.487487, 0.652469", \
            "0.396567, 0.407921, 0.429953, 0.468611, 0.531118, 0.630028, 0.803641" \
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
            "0.0796369, 0.0861571, 0.099622, 0.12743, 0.186315, 0.316058, 0.608006", \
            "0.0835379, 0.0900112, 0.103485, 0.131272, 0.190157, 0.319964, 0.612032", \
            "0.0931826, 0.0996363, 0.11299, 0.1406, 0.199466, 0.32939, 0.62145", \
            "0.113634, 0.120006, 0.133039, 0.160163, 0.218736, 0.348898, 0.641152", \
            "0.137714, 0.14453, 0.158088, 0.185438, 0.244091, 0.374204, 0.666842", \
            "0.153817, 0.161866, 0.177082, 0.205623, 0.264029, 0.39395, 0.686868", \
            "0.132559, 0.142245, 0.161023, 0.194482, 0.25548, 0.385065, 0.679183" \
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
            "0.0324926, 0.0379985, 0.0484349, 0.0681594, 0.107249, 0.191901, 0.389547", \
            "0.0324869, 0.0380257, 0.0484533, 0.0681811, 0.107264, 0.191788, 0.389661", \
            "0.0325527, 0.0380555, 0.0485098, 0.0682295, 0.107321, 0.191891, 0.389585", \
            "0.032686, 0.038173, 0.0486377, 0.0684197, 0.107442, 0.191782, 0.389929", \
            "0.0373601, 0.0427741, 0.0529631, 0.0718069, 0.109458, 0.192837, 0.390218", \
            "0.0476274, 0.0539382, 0.0659031, 0.0867988, 0.125144, 0.205846, 0.395711", \
            "0.0665471, 0.0743499, 0.088702, 0.113192, 0.152936, 0.229938, 0.411776" \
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
            "0.0288386, 0.0358983, 0.0518838, 0.0893088, 0.176331, 0.375193, 0.827065", \
            "0.0289171, 0.0359362, 0.0519223, 0.0891918, 0.176332, 0.375189, 0.827557", \
            "0.028958, 0.0359969, 0.0519137, 0.089305, 0.17634, 0.374906, 0.826955", \
            "0.0304101, 0.0371399, 0.0527946, 0.0897607, 0.176416, 0.375454, 0.826437", \
            "0.0347307, 0.0415545, 0.05677, 0.0925631, 0.177867, 0.37598, 0.827422", \
            "0.0431787, 0.0502642, 0.0651183, 0.0985668, 0.180905, 0.377326, 0.827959", \
            "0.0549226, 0.0640962, 0.0818373, 0.115113, 0.191036, 0.383493, 0.834131" \
          );
        }
      }
    }
  }
}
