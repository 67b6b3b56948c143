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
      capacitance : 0.0103838;
      direction : "input";
      fall_capacitance : 0.0103841;
      rise_capacitance : 0.0103835;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.0102445;
      direction : "input";
      fall_capacitance : 0.0102446;
      rise_capacitance : 0.0102445;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.008556;
      direction : "input";
      fall_capacitance : 0.00855598;
      rise_capacitance : 0.00855601;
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
            "-0.0106396, -0.0106823, -0.0107107, -0.0106783, -0.0105802, -0.0104808, -0.0104258", \
            "-0.0106645, -0.0107135, -0.0107497, -0.010719, -0.0106127, -0.0105004, -0.0104358", \
            "-0.0106797, -0.0107522, -0.0108247, -0.0108201, -0.0107024, -0.0105586, -0.0104668", \
            "-0.0100872, -0.0102478, -0.0104753, -0.0106693, -0.010691, -0.0105876, -0.0104905", \
            "-0.00728554, -0.00760862, -0.00817733, -0.00895486, -0.00964257, -0.0100269, -0.0102154", \
            "-0.000437886, -0.000892023, -0.0017714, -0.00327471, -0.00532741, -0.00724792, -0.00857464", \
            "0.0151001, 0.0144824, 0.013259, 0.0110326, 0.00740009, 0.00257958, -0.00207237" \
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
            "0.0187711, 0.0187894, 0.0188662, 0.0190945, 0.0194877, 0.0198818, 0.0201457", \
            "0.0187737, 0.0187907, 0.0188656, 0.0190853, 0.0194681, 0.019863, 0.0201341", \
            "0.0188374, 0.0188492, 0.0189047, 0.0190781, 0.0194082, 0.0197931, 0.0200862", \
            "0.0194373, 0.0194029, 0.0193593, 0.0193478, 0.0194513, 0.0197034, 0.0199897", \
            "0.0215769, 0.021441, 0.021212, 0.0208802, 0.0204931, 0.0202113, 0.0201526", \
            "0.0275741, 0.0272807, 0.0267623, 0.0259727, 0.0248513, 0.0234608, 0.0221291", \
            "0.042894, 0.0424921, 0.0416872, 0.0402611, 0.0380948, 0.0350376, 0.0311228" \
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
            "-0.0106383, -0.010681, -0.0107094, -0.0106771, -0.010579, -0.0104796, -0.0104246", \
            "-0.0106631, -0.0107122, -0.0107487, -0.0107182, -0.0106115, -0.0104992, -0.0104347", \
            "-0.0106785, -0.0107511, -0.0108235, -0.0108189, -0.0107012, -0.0105574, -0.0104656", \
            "-0.0100862, -0.0102468, -0.0104743, -0.0106681, -0.0106898, -0.0105864, -0.0104893", \
            "-0.00728443, -0.00760702, -0.0081758, -0.00895376, -0.00964182, -0.0100256, -0.0102141", \
            "-0.00043678, -0.000889092, -0.00177081, -0.00327375, -0.00532623, -0.00724666, -0.00857321", \
            "0.0151009, 0.0144833, 0.0132598, 0.0110327, 0.00740106, 0.00258074, -0.00207117" \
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
            "0.0187705, 0.0187883, 0.0188657, 0.019093, 0.0194864, 0.0198806, 0.0201447", \
            "0.018772, 0.0187886, 0.0188643, 0.0190831, 0.0194668, 0.0198617, 0.0201328", \
            "0.0188357, 0.0188482, 0.0189035, 0.0190769, 0.019407, 0.0197919, 0.020085", \
            "0.0194362, 0.0194018, 0.0193582, 0.0193466, 0.0194501, 0.0197022, 0.0199887", \
            "0.0215758, 0.0214399, 0.0212109, 0.020879, 0.0204919, 0.0202101, 0.0201514", \
            "0.027573, 0.0272797, 0.0267602, 0.0259711, 0.0248502, 0.0234597, 0.0221279", \
            "0.0428927, 0.0424909, 0.041686, 0.0402599, 0.0380936, 0.0350365, 0.0311217" \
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
            "-0.00571844, -0.0057504, -0.00576853, -0.00573902, -0.00566095, -0.00558369, -0.00554443", \
            "-0.00574117, -0.00578026, -0.00580739, -0.00577919, -0.00569167, -0.00560219, -0.00555365", \
            "-0.00570082, -0.00577133, -0.00584301, -0.00584853, -0.00575901, -0.00564614, -0.00557705", \
            "-0.00491518, -0.00508671, -0.00533829, -0.00557022, -0.00565332, -0.00561406, -0.00556685", \
            "-0.00204479, -0.0023534, -0.00292004, -0.00373409, -0.00448818, -0.00495636, -0.00522483", \
            "0.00473264, 0.00430188, 0.0034673, 0.0020053, -6.79394e-05, -0.00206944, -0.00348663", \
            "0.0203071, 0.0196874, 0.0184709, 0.0162885, 0.0127273, 0.00787715, 0.00313587" \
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
            "0.0135618, 0.0136906, 0.0139591, 0.0143902, 0.0148452, 0.0151682, 0.0153446", \
            "0.0135622, 0.0136848, 0.0139369, 0.0143449, 0.0147952, 0.0151327, 0.0153251", \
            "0.0136543, 0.0137403, 0.0139201, 0.0142352, 0.0146437, 0.0150121, 0.015255", \
            "0.014185, 0.0141811, 0.0141997, 0.0142896, 0.014505, 0.0148218, 0.0151163", \
            "0.0160455, 0.0159351, 0.015752, 0.0154996, 0.0152431, 0.0151091, 0.0151603", \
            "0.0217989, 0.0215347, 0.0210654, 0.0203363, 0.0193127, 0.0180668, 0.0169144", \
            "0.0370393, 0.0366713, 0.0359248, 0.034586, 0.0325014, 0.0295255, 0.0257325" \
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
            "-0.0057206, -0.00575174, -0.00576973, -0.00574011, -0.00566183, -0.00558445, -0.0055451", \
            "-0.00574302, -0.0057818, -0.00580888, -0.00578061, -0.00569267, -0.00560299, -0.00555437", \
            "-0.00570235, -0.00577279, -0.00584435, -0.00584968, -0.00575976, -0.00564693, -0.00557776", \
            "-0.00491621, -0.00508769, -0.00533884, -0.00557106, -0.00565406, -0.00561486, -0.00556752", \
            "-0.00204553, -0.00235492, -0.00292094, -0.00373476, -0.00448883, -0.00495696, -0.00522565", \
            "0.00473185, 0.0043011, 0.00346551, 0.00200461, -6.87715e-05, -0.00207016, -0.00348741", \
            "0.0203058, 0.0196865, 0.0184697, 0.0162873, 0.0127263, 0.00787671, 0.00313585" \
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
            "0.0135625, 0.0136911, 0.0139598, 0.0143907, 0.0148457, 0.0151688, 0.0153452", \
            "0.0135629, 0.0136854, 0.0139377, 0.0143454, 0.0147958, 0.0151333, 0.0153258", \
            "0.0136549, 0.0137408, 0.0139208, 0.0142358, 0.0146443, 0.0150128, 0.0152557", \
            "0.0141856, 0.0141817, 0.0142003, 0.0142901, 0.0145056, 0.0148224, 0.0151169", \
            "0.0160462, 0.0159357, 0.0157527, 0.0155002, 0.0152437, 0.0151097, 0.015161", \
            "0.0217994, 0.0215352, 0.0210659, 0.0203369, 0.0193133, 0.0180674, 0.016915", \
            "0.0370394, 0.0366715, 0.035925, 0.0345862, 0.0325016, 0.0295258, 0.025733" \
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
            "-0.00795512, -0.00804812, -0.00815855, -0.00819803, -0.00810129, -0.00794978, -0.00784615", \
            "-0.00835163, -0.00844326, -0.00855102, -0.00858956, -0.00849348, -0.00834556, -0.00824313", \
            "-0.00882219, -0.00890962, -0.00901262, -0.00905185, -0.00896352, -0.00881807, -0.00871642", \
            "-0.00898812, -0.00907214, -0.00917324, -0.0092213, -0.00914475, -0.00899982, -0.00888756", \
            "-0.00792163, -0.00803154, -0.00817875, -0.00828527, -0.00824678, -0.00809516, -0.00795315", \
            "-0.0038426, -0.00398576, -0.00418775, -0.00436161, -0.00437703, -0.00423908, -0.00407387", \
            "0.00730773, 0.00714375, 0.00690161, 0.0066635, 0.00657666, 0.00665821, 0.00681262" \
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
            "0.0339982, 0.0339954, 0.0340216, 0.0341386, 0.0343889, 0.0347238, 0.0350153", \
            "0.0337143, 0.0337124, 0.0337393, 0.0338575, 0.0341099, 0.0344458, 0.0347373", \
            "0.0335434, 0.03354, 0.0335679, 0.0336887, 0.0339464, 0.0342797, 0.0345695", \
            "0.0339051, 0.033902, 0.0339261, 0.034045, 0.0343019, 0.0346281, 0.0349115", \
            "0.0356879, 0.0356763, 0.0356819, 0.0357655, 0.0359806, 0.0362768, 0.0365486", \
            "0.0405494, 0.0405253, 0.0405077, 0.0405465, 0.0407057, 0.0409587, 0.0412073", \
            "0.0526024, 0.0525556, 0.0524913, 0.0524441, 0.0524911, 0.0526571, 0.0528646" \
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
            "0.00898537, 0.00892946, 0.00888989, 0.00892662, 0.0090314, 0.00912365, 0.00916683", \
            "0.00872903, 0.00867043, 0.00862742, 0.00866028, 0.00876594, 0.00886068, 0.00890701", \
            "0.0086614, 0.00859931, 0.0085466, 0.00856889, 0.00867447, 0.00877853, 0.0088323", \
            "0.00915282, 0.00907839, 0.00899915, 0.0089943, 0.00910415, 0.00923518, 0.00931629", \
            "0.0113754, 0.0112417, 0.0110631, 0.0109293, 0.0109457, 0.0110586, 0.0111522", \
            "0.017513, 0.0172945, 0.0169425, 0.0165257, 0.016233, 0.0161444, 0.0161415", \
            "0.0318662, 0.0315424, 0.0309585, 0.0301059, 0.0292285, 0.0286478, 0.0283485" \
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
            "0.0096517, 0.00979827, 0.0101026, 0.010585, 0.011061, 0.0113549, 0.0114941", \
            "0.00922858, 0.00937297, 0.00967385, 0.0101514, 0.0106338, 0.0109358, 0.0110757", \
            "0.00879325, 0.00892485, 0.00919365, 0.00963115, 0.010115, 0.0104528, 0.0106196", \
            "0.00895531, 0.00902261, 0.00917596, 0.00947372, 0.00990171, 0.0102979, 0.0105429", \
            "0.0107265, 0.0107238, 0.0107456, 0.0108491, 0.0110997, 0.0114552, 0.0117574", \
            "0.0162166, 0.0161423, 0.0160259, 0.0158935, 0.0158368, 0.015947, 0.0161731", \
            "0.029976, 0.0298174, 0.0295549, 0.0291614, 0.0286771, 0.028267, 0.028107" \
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
            "0.0976506, 0.105272, 0.11985, 0.145629, 0.189844, 0.26977, 0.43088", \
            "0.0969933, 0.104628, 0.119198, 0.145013, 0.189257, 0.269221, 0.430349", \
            "0.0988263, 0.106458, 0.120954, 0.14683, 0.191277, 0.271381, 0.4326", \
            "0.110754, 0.118686, 0.133663, 0.160218, 0.205589, 0.286449, 0.447965", \
            "0.122825, 0.134228, 0.155773, 0.19263, 0.249112, 0.335426, 0.498356", \
            "0.121847, 0.136853, 0.166119, 0.218957, 0.306642, 0.436742, 0.624398", \
            "0.094727, 0.114475, 0.153317, 0.224166, 0.3473, 0.546995, 0.843158" \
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
            "0.0988619, 0.106296, 0.121022, 0.150092, 0.20986, 0.340155, 0.632698", \
            "0.100891, 0.108319, 0.123054, 0.15209, 0.211821, 0.342116, 0.634501", \
            "0.10716, 0.114586, 0.129246, 0.158112, 0.217613, 0.347888, 0.640534", \
            "0.12602, 0.133381, 0.147793, 0.17607, 0.234734, 0.364414, 0.656932", \
            "0.159789, 0.169532, 0.188515, 0.223027, 0.284093, 0.411895, 0.702796", \
            "0.206868, 0.220252, 0.246151, 0.294803, 0.383259, 0.536098, 0.824321", \
            "0.284291, 0.303698, 0.341012, 0.409537, 0.531158, 0.746802, 1.1143" \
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
            "0.0319982, 0.0374341, 0.0480134, 0.067941, 0.107116, 0.191653, 0.389632", \
            "0.0320438, 0.0375043, 0.0481369, 0.0680316, 0.107129, 0.191562, 0.389659", \
            "0.0323728, 0.0379161, 0.0485657, 0.0684657, 0.107437, 0.191818, 0.389582", \
            "0.0389963, 0.0439552, 0.0536973, 0.072436, 0.110181, 0.193182, 0.390092", \
            "0.0662284, 0.0737686, 0.0865906, 0.106224, 0.135918, 0.205062, 0.39312", \
            "0.108693, 0.120003, 0.140435, 0.174485, 0.223624, 0.291003, 0.433842", \
            "0.19203, 0.207192, 0.235762, 0.285419, 0.365597, 0.480633, 0.64614" \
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
            "0.0363397, 0.0436063, 0.059235, 0.0948497, 0.179004, 0.376023, 0.82787", \
            "0.0363649, 0.0436181, 0.0592394, 0.0948252, 0.179015, 0.37598, 0.82779", \
            "0.0364408, 0.0436798, 0.059356, 0.0949945, 0.178938, 0.375953, 0.827163", \
            "0.0377196, 0.0449828, 0.0605896, 0.0958993, 0.179418, 0.376108, 0.827488", \
            "0.0528443, 0.0624222, 0.0810668, 0.114309, 0.188773, 0.377517, 0.827771", \
            "0.0836959, 0.095616, 0.120457, 0.169152, 0.258464, 0.423803, 0.835636", \
            "0.153656, 0.168992, 0.201304, 0.262875, 0.380617, 0.593586, 0.970595" \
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
            "0.0976629, 0.105278, 0.119864, 0.145646, 0.189859, 0.269785, 0.43089", \
            "0.0970127, 0.104639, 0.119237, 0.145025, 0.189269, 0.269232, 0.430356", \
            "0.0988694, 0.106461, 0.120968, 0.146846, 0.191286, 0.271388, 0.432601", \
            "0.110758, 0.118689, 0.133673, 0.16022, 0.205592, 0.286451, 0.447963", \
            "0.122824, 0.134252, 0.155713, 0.192641, 0.249107, 0.335423, 0.498347", \
            "0.121846, 0.136891, 0.166075, 0.218949, 0.30665, 0.436718, 0.624386", \
            "0.094645, 0.114371, 0.153131, 0.224161, 0.347259, 0.547033, 0.84314" \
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
            "0.0988636, 0.106297, 0.121025, 0.150096, 0.209871, 0.340092, 0.632618", \
            "0.100882, 0.108312, 0.123053, 0.152094, 0.211835, 0.342108, 0.634516", \
            "0.107164, 0.114588, 0.129245, 0.158117, 0.217621, 0.347904, 0.640542", \
            "0.126019, 0.13338, 0.147793, 0.176075, 0.234748, 0.36443, 0.656945", \
            "0.159793, 0.169535, 0.188519, 0.223032, 0.284107, 0.41192, 0.702812", \
            "0.20688, 0.220264, 0.246177, 0.294811, 0.383271, 0.536116, 0.824345", \
            "0.284304, 0.303733, 0.34104, 0.409565, 0.531185, 0.746822, 1.11433" \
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
            "0.0319993, 0.0374391, 0.04801, 0.0679535, 0.107116, 0.19168, 0.389614", \
            "0.0320382, 0.0375051, 0.0481241, 0.0680375, 0.107121, 0.191578, 0.389641", \
            "0.0323728, 0.0379161, 0.0485457, 0.0684595, 0.107434, 0.191822, 0.389614", \
            "0.0389964, 0.0439529, 0.0537036, 0.0724284, 0.110177, 0.193179, 0.390065", \
            "0.0662263, 0.0736191, 0.0866917, 0.106211, 0.135861, 0.205046, 0.393361", \
            "0.108709, 0.119795, 0.140471, 0.174445, 0.223638, 0.290972, 0.433836", \
            "0.191938, 0.207018, 0.235773, 0.285536, 0.365565, 0.480652, 0.646161" \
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
            "0.036343, 0.0435841, 0.0592334, 0.0948753, 0.179024, 0.376153, 0.827814", \
            "0.0363768, 0.0436209, 0.0592438, 0.094895, 0.179026, 0.375869, 0.827826", \
            "0.0364182, 0.0436808, 0.0593624, 0.0950052, 0.179003, 0.375923, 0.827008", \
            "0.0377189, 0.0449857, 0.0605947, 0.0959105, 0.179436, 0.376102, 0.827528", \
            "0.0528448, 0.0624227, 0.0810634, 0.114316, 0.188787, 0.377529, 0.827785", \
            "0.083695, 0.0956144, 0.120227, 0.169102, 0.258468, 0.423816, 0.835643", \
            "0.153663, 0.168957, 0.201297, 0.26288, 0.380636, 0.593672, 0.97019" \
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
            "0.0893353, 0.0970801, 0.111792, 0.137595, 0.181659, 0.261368, 0.422288", \
            "0.0877317, 0.0954987, 0.110223, 0.136093, 0.180252, 0.260015, 0.420955", \
            "0.0879656, 0.0957739, 0.11059, 0.136768, 0.18131, 0.261342, 0.422422", \
            "0.095105, 0.104099, 0.120538, 0.14861, 0.195012, 0.276295, 0.437813", \
            "0.0978982, 0.110132, 0.133526, 0.17418, 0.235849, 0.324896, 0.488392", \
            "0.0907849, 0.106165, 0.136036, 0.190707, 0.283565, 0.421671, 0.613927", \
            "0.059116, 0.079152, 0.118551, 0.190464, 0.315462, 0.521356, 0.827377" \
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
            "0.0691962, 0.0757273, 0.0891589, 0.116766, 0.175511, 0.305319, 0.597301", \
            "0.0726948, 0.0791856, 0.0925542, 0.120087, 0.178801, 0.30865, 0.60082", \
            "0.0817624, 0.0881301, 0.101197, 0.128348, 0.186835, 0.316753, 0.609225", \
            "0.102859, 0.109568, 0.122681, 0.149266, 0.206981, 0.336649, 0.629206", \
            "0.131377, 0.141143, 0.160432, 0.196295, 0.259766, 0.387774, 0.679272", \
            "0.172843, 0.1865, 0.213132, 0.263354, 0.355045, 0.512702, 0.802439", \
            "0.246636, 0.266579, 0.305099, 0.375426, 0.499824, 0.719229, 1.09154" \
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
            "0.0318562, 0.0374183, 0.048078, 0.0680261, 0.107032, 0.191537, 0.389567", \
            "0.0320431, 0.0375641, 0.048279, 0.0682046, 0.107149, 0.191622, 0.389495", \
            "0.0329456, 0.038588, 0.0492917, 0.0691012, 0.107824, 0.191889, 0.389354", \
            "0.0435436, 0.0488234, 0.0583536, 0.0759385, 0.11211, 0.193964, 0.390126", \
            "0.0673571, 0.0761634, 0.0916691, 0.114522, 0.144589, 0.209577, 0.39405", \
            "0.105854, 0.117516, 0.139643, 0.177866, 0.233629, 0.303734, 0.440449", \
            "0.18762, 0.203021, 0.232588, 0.283971, 0.368819, 0.49268, 0.661154" \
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
            "0.0295029, 0.0363955, 0.0522869, 0.0894714, 0.176046, 0.374853, 0.82691", \
            "0.0295743, 0.0364479, 0.0522985, 0.0894736, 0.176163, 0.374915, 0.826544", \
            "0.0296668, 0.0366213, 0.0524956, 0.0895952, 0.176062, 0.374984, 0.826468", \
            "0.0349516, 0.0411322, 0.055502, 0.0908019, 0.17637, 0.374874, 0.826502", \
            "0.0506031, 0.0606226, 0.0803074, 0.116261, 0.189701, 0.376212, 0.826494", \
            "0.0821251, 0.0950031, 0.120409, 0.171221, 0.263249, 0.428225, 0.835694", \
            "0.152952, 0.169287, 0.202394, 0.266101, 0.385098, 0.599354, 0.975388" \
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
            "0.0893419, 0.0970896, 0.111779, 0.137585, 0.181646, 0.261352, 0.422265", \
            "0.0877308, 0.0954873, 0.110209, 0.136088, 0.180242, 0.260001, 0.420933", \
            "0.0879743, 0.0957761, 0.110588, 0.136763, 0.181305, 0.26133, 0.422403", \
            "0.0951052, 0.104102, 0.120561, 0.14861, 0.195009, 0.276288, 0.437792", \
            "0.0978973, 0.110142, 0.133521, 0.174175, 0.235847, 0.324892, 0.488374", \
            "0.0907789, 0.106162, 0.135991, 0.190699, 0.28356, 0.42152, 0.61391", \
            "0.059128, 0.079333, 0.11854, 0.190474, 0.315434, 0.521251, 0.827361" \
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
            "0.0691947, 0.0757315, 0.0891452, 0.116761, 0.175515, 0.305322, 0.597456", \
            "0.0727081, 0.0791865, 0.0925423, 0.120086, 0.178804, 0.308653, 0.600824", \
            "0.0817591, 0.0881292, 0.101195, 0.12835, 0.186836, 0.316789, 0.609222", \
            "0.10286, 0.109569, 0.122682, 0.149269, 0.206984, 0.336657, 0.629223", \
            "0.131381, 0.141145, 0.160434, 0.196297, 0.25977, 0.387779, 0.679282", \
            "0.172849, 0.186505, 0.213137, 0.26336, 0.355051, 0.512709, 0.802453", \
            "0.24663, 0.266598, 0.305118, 0.375439, 0.499837, 0.719242, 1.09156" \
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
            "0.0318524, 0.0374304, 0.0481063, 0.0680194, 0.107013, 0.191526, 0.389546", \
            "0.0320088, 0.037576, 0.0482958, 0.0681816, 0.107139, 0.191599, 0.389479", \
            "0.0329298, 0.0385768, 0.0492805, 0.0690925, 0.107841, 0.191881, 0.38934", \
            "0.0435454, 0.0488185, 0.058396, 0.0759335, 0.112105, 0.193947, 0.390237", \
            "0.067356, 0.0760942, 0.0916641, 0.114516, 0.144571, 0.209574, 0.393962", \
            "0.105855, 0.117507, 0.13957, 0.17786, 0.233618, 0.303753, 0.440373", \
            "0.187402, 0.202899, 0.232588, 0.283977, 0.36881, 0.492748, 0.66113" \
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
            "0.0295167, 0.0363824, 0.0522878, 0.0894691, 0.176049, 0.374852, 0.826398", \
            "0.0295509, 0.036449, 0.0522848, 0.0894016, 0.176173, 0.374891, 0.826554", \
            "0.0296264, 0.0366253, 0.0525024, 0.0895976, 0.176063, 0.374942, 0.82702", \
            "0.0349508, 0.0411278, 0.0555022, 0.0908078, 0.176371, 0.374914, 0.826433", \
            "0.0506115, 0.0606215, 0.0802738, 0.116259, 0.189705, 0.376216, 0.826551", \
            "0.0821306, 0.0950018, 0.120408, 0.171221, 0.263251, 0.428229, 0.835781", \
            "0.152895, 0.169272, 0.202404, 0.266102, 0.385096, 0.599352, 0.975418" \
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
            "0.140896, 0.148718, 0.163577, 0.189908, 0.234706, 0.314977, 0.476151", \
            "0.143628, 0.151461, 0.166287, 0.1926, 0.237399, 0.317632, 0.478804", \
            "0.152319, 0.16015, 0.174954, 0.201212, 0.245944, 0.326169, 0.487331", \
            "0.177642, 0.185387, 0.200181, 0.226336, 0.271, 0.351214, 0.512412", \
            "0.240558, 0.248117, 0.262689, 0.288744, 0.33349, 0.413863, 0.575175", \
            "0.324722, 0.332192, 0.346441, 0.371956, 0.416269, 0.496341, 0.657378", \
            "0.429772, 0.437366, 0.451895, 0.477854, 0.522933, 0.604337, 0.76771" \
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
            "0.153728, 0.161152, 0.17579, 0.204557, 0.263808, 0.393857, 0.686502", \
            "0.156866, 0.164294, 0.178933, 0.207703, 0.266987, 0.397008, 0.689638", \
            "0.16609, 0.173521, 0.188168, 0.216948, 0.276236, 0.406178, 0.698783", \
            "0.189027, 0.196471, 0.211112, 0.239868, 0.299176, 0.429167, 0.721777", \
            "0.228833, 0.236275, 0.250885, 0.279696, 0.338928, 0.468832, 0.761278", \
            "0.27478, 0.282299, 0.297038, 0.325814, 0.384886, 0.514351, 0.806542", \
            "0.329111, 0.336864, 0.352021, 0.381258, 0.44077, 0.570879, 0.862928" \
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
            "0.0334406, 0.0390545, 0.0498458, 0.0695975, 0.10811, 0.192017, 0.389478", \
            "0.0333774, 0.039044, 0.0497557, 0.0695596, 0.108092, 0.192031, 0.389616", \
            "0.033288, 0.0389469, 0.0496525, 0.0694745, 0.108027, 0.192019, 0.389593", \
            "0.0330387, 0.0386844, 0.0494574, 0.0693045, 0.107945, 0.191944, 0.38955", \
            "0.0336488, 0.0392521, 0.0499129, 0.0698764, 0.108427, 0.192191, 0.389658", \
            "0.035383, 0.040642, 0.050768, 0.070066, 0.108227, 0.191562, 0.38888", \
            "0.03689, 0.042238, 0.052538, 0.07192, 0.11033, 0.194426, 0.392389" \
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
            "0.0371292, 0.0443212, 0.060007, 0.0954287, 0.179155, 0.375999, 0.827756", \
            "0.0371251, 0.0443156, 0.0599635, 0.0954213, 0.179253, 0.376099, 0.828025", \
            "0.0370601, 0.0443174, 0.0599924, 0.095384, 0.179179, 0.376209, 0.827614", \
            "0.037093, 0.0443605, 0.0600418, 0.0954457, 0.179293, 0.376113, 0.827403", \
            "0.0373701, 0.0447012, 0.0603726, 0.0958679, 0.179528, 0.375981, 0.827617", \
            "0.038143, 0.045449, 0.061248, 0.096462, 0.179563, 0.375872, 0.827181", \
            "0.040152, 0.047651, 0.063495, 0.098669, 0.181686, 0.377191, 0.826867" \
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
            "0.145385, 0.153125, 0.167781, 0.193713, 0.23805, 0.318024, 0.479129", \
            "0.14735, 0.155062, 0.169714, 0.195677, 0.24003, 0.320028, 0.481159", \
            "0.155473, 0.163169, 0.177749, 0.203688, 0.248082, 0.328114, 0.489257", \
            "0.177974, 0.185606, 0.200143, 0.226043, 0.270544, 0.350689, 0.511905", \
            "0.224469, 0.232505, 0.247788, 0.274373, 0.31953, 0.400201, 0.561595", \
            "0.289934, 0.299332, 0.317213, 0.348536, 0.400327, 0.487608, 0.652818", \
            "0.396642, 0.408175, 0.429977, 0.468569, 0.531065, 0.630045, 0.803756" \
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
            "0.0796612, 0.0861636, 0.0996513, 0.127441, 0.186286, 0.316005, 0.608008", \
            "0.0835172, 0.0900302, 0.103496, 0.131274, 0.190167, 0.319901, 0.611857", \
            "0.0932045, 0.0996628, 0.113008, 0.140625, 0.199515, 0.329341, 0.621432", \
            "0.113621, 0.119992, 0.133033, 0.160144, 0.218769, 0.348883, 0.641206", \
            "0.13769, 0.144488, 0.158061, 0.185437, 0.244083, 0.374083, 0.666788", \
            "0.153749, 0.161814, 0.177022, 0.205598, 0.264034, 0.393834, 0.68675", \
            "0.132497, 0.142187, 0.160964, 0.194433, 0.255421, 0.384998, 0.678885" \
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
            "0.0325298, 0.0379639, 0.0484202, 0.0682451, 0.107291, 0.191742, 0.3894", \
            "0.0325654, 0.0379195, 0.0484877, 0.0682757, 0.107317, 0.19186, 0.389505", \
            "0.0325208, 0.0380062, 0.0485373, 0.0683305, 0.107283, 0.191876, 0.389487", \
            "0.0326734, 0.0381247, 0.0486856, 0.0685024, 0.107415, 0.191726, 0.389428", \
            "0.0372649, 0.0427541, 0.0530051, 0.0718554, 0.109546, 0.192934, 0.389763", \
            "0.047424, 0.053811, 0.065795, 0.086851, 0.125143, 0.205566, 0.396218", \
            "0.066346, 0.074252, 0.088799, 0.113011, 0.152813, 0.229873, 0.412304" \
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
            "0.0289003, 0.0358871, 0.0518868, 0.0891818, 0.175977, 0.374677, 0.826569", \
            "0.0289476, 0.0359119, 0.0518974, 0.0892549, 0.17609, 0.374623, 0.826714", \
            "0.0290346, 0.0359805, 0.0519486, 0.0892739, 0.176151, 0.374961, 0.826761", \
            "0.0303379, 0.0371698, 0.052806, 0.0896514, 0.176171, 0.374896, 0.826809", \
            "0.0348196, 0.041536, 0.056758, 0.0925878, 0.177618, 0.37535, 0.826693", \
            "0.0431708, 0.0503647, 0.0652171, 0.0986261, 0.181048, 0.377575, 0.827619", \
            "0.054738, 0.064208, 0.08184, 0.115074, 0.191235, 0.383067, 0.833266" \
          );
        }
      }
    }
  }
}
