library ("adx_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "tt_025C_1v80";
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
    cell_leakage_power : 11.2113;
    leakage_power () {
      value : 0.0242777;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 11.2173;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 0.021038;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 22.4062;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 11.2134;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 11.2141;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 11.2007;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 22.3936;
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
      capacitance : 0.00985371;
      direction : "input";
      fall_capacitance : 0.0100103;
      max_transition : 1.5;
      rise_capacitance : 0.00969711;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.0097422;
      direction : "input";
      fall_capacitance : 0.00983167;
      max_transition : 1.5;
      rise_capacitance : 0.00965272;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.00771033;
      direction : "input";
      fall_capacitance : 0.00772672;
      max_transition : 1.5;
      rise_capacitance : 0.00769394;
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
            "-0.00838147, -0.00842393, -0.00852525, -0.00847598, -0.00839511, -0.0082903, -0.00822748", \
            "-0.00865642, -0.00864612, -0.00861838, -0.00866174, -0.00860211, -0.00851436, -0.00845077", \
            "-0.00860576, -0.00873545, -0.00879568, -0.00878342, -0.00866108, -0.00853916, -0.00846482", \
            "-0.00805903, -0.00820096, -0.00835846, -0.00868151, -0.00871277, -0.00862142, -0.00852989", \
            "-0.00523017, -0.00472741, -0.00613543, -0.00690554, -0.00756079, -0.00802627, -0.00822636", \
            "0.00162485, 0.00210143, 0.00122089, -0.000269071, -0.00332156, -0.00524232, -0.00659092", \
            "0.0179573, 0.0172952, 0.0160445, 0.0137838, 0.00937168, 0.00459007, -6.5792e-05" \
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
            "0.0162425, 0.0160082, 0.0161762, 0.0163505, 0.0167409, 0.0171212, 0.0173931", \
            "0.0162913, 0.0162367, 0.0163356, 0.016605, 0.0169606, 0.0173519, 0.0176309", \
            "0.0164043, 0.0164097, 0.0163662, 0.0165862, 0.0168965, 0.0172636, 0.0175614", \
            "0.0167269, 0.0166808, 0.0167175, 0.0167945, 0.0169075, 0.0171593, 0.0174528", \
            "0.019019, 0.0176603, 0.0187208, 0.01827, 0.018052, 0.0177555, 0.0176723", \
            "0.0249493, 0.0221294, 0.0216141, 0.020848, 0.022313, 0.0208993, 0.0198893", \
            "0.0377399, 0.0352198, 0.0344308, 0.0330173, 0.035523, 0.032479, 0.0285657" \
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
            "-0.0083804, -0.00842269, -0.00852397, -0.00847505, -0.00839403, -0.00828929, -0.00822652", \
            "-0.00865467, -0.00864434, -0.00861682, -0.00866043, -0.00860085, -0.0085131, -0.00844952", \
            "-0.00860504, -0.00873452, -0.00879475, -0.00878281, -0.00866045, -0.00853859, -0.00846428", \
            "-0.00805797, -0.00819983, -0.00835744, -0.00868046, -0.00871166, -0.00862042, -0.00852889", \
            "-0.0052288, -0.0047272, -0.00613431, -0.00690413, -0.00755939, -0.00802507, -0.00822519", \
            "0.00162622, 0.00210155, 0.001221, -0.000268938, -0.00332033, -0.00524113, -0.00658967", \
            "0.0179572, 0.0172951, 0.0160443, 0.0137838, 0.00937264, 0.00459115, -6.46864e-05" \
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
            "0.0162411, 0.0160082, 0.0161744, 0.0163491, 0.0167391, 0.0171201, 0.0173914", \
            "0.0162902, 0.0162355, 0.0163346, 0.0166035, 0.0169589, 0.0173506, 0.0176292", \
            "0.0164034, 0.016409, 0.0163655, 0.0165864, 0.0168958, 0.0172632, 0.0175614", \
            "0.0167255, 0.016679, 0.016716, 0.016793, 0.016906, 0.0171581, 0.0174513", \
            "0.0190176, 0.0176583, 0.0187195, 0.0182686, 0.0180508, 0.0177542, 0.017671", \
            "0.0249481, 0.0221287, 0.0216132, 0.0208471, 0.0223117, 0.0208982, 0.019887", \
            "0.0377394, 0.0352192, 0.0344302, 0.0330167, 0.0355215, 0.0324777, 0.0285659" \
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
            "-0.00463286, -0.00464852, -0.00471461, -0.00470936, -0.00466382, -0.00458316, -0.00452261", \
            "-0.00476743, -0.00484951, -0.00479509, -0.00479353, -0.00471361, -0.00465035, -0.00460422", \
            "-0.0047084, -0.00478163, -0.00490806, -0.004865, -0.00480191, -0.00468817, -0.0046161", \
            "-0.00390263, -0.00410249, -0.00430088, -0.00452399, -0.00465907, -0.00465313, -0.00461448", \
            "-0.000980149, -0.000643981, -0.00117692, -0.00272318, -0.00345942, -0.00397575, -0.00424724", \
            "0.00580721, 0.00607282, 0.00522103, 0.00375962, 0.000922334, -0.00107095, -0.00251555", \
            "0.0219897, 0.0210857, 0.0198392, 0.0176158, 0.0137376, 0.00891842, 0.00416471" \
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
            "0.0122749, 0.0122327, 0.012431, 0.0129175, 0.0133533, 0.0136662, 0.0138958", \
            "0.0120816, 0.0123017, 0.0125492, 0.0128871, 0.0133288, 0.0136459, 0.0139356", \
            "0.0119764, 0.0121075, 0.012387, 0.0126451, 0.0130429, 0.0133898, 0.0137105", \
            "0.0126308, 0.0125837, 0.0125471, 0.0126843, 0.0129504, 0.0132635, 0.0136311", \
            "0.0146208, 0.0138181, 0.0136916, 0.0140434, 0.013869, 0.0137088, 0.0137495", \
            "0.0203102, 0.0183866, 0.0178908, 0.0172033, 0.0178536, 0.0165917, 0.0157415", \
            "0.0338472, 0.0320834, 0.0313426, 0.0300143, 0.0310542, 0.0280848, 0.0242855" \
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
            "-0.0046346, -0.00464981, -0.00471562, -0.00471037, -0.0046649, -0.00458419, -0.00452354", \
            "-0.00476852, -0.0048508, -0.00479626, -0.00479437, -0.00471443, -0.00465102, -0.00460483", \
            "-0.00470992, -0.00478301, -0.00490937, -0.00486617, -0.00480303, -0.00468916, -0.00461702", \
            "-0.00390364, -0.00410335, -0.00430177, -0.00452464, -0.00465991, -0.0046539, -0.0046152", \
            "-0.000980681, -0.000644236, -0.00117721, -0.0027239, -0.00345983, -0.00397638, -0.00424789", \
            "0.00580669, 0.00607243, 0.00522067, 0.00375917, 0.000921602, -0.00107164, -0.00251618", \
            "0.0219888, 0.0210852, 0.0198387, 0.0176152, 0.0137365, 0.00891745, 0.00416385" \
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
            "0.012275, 0.0122328, 0.0124308, 0.0129175, 0.013354, 0.0136672, 0.013896", \
            "0.0120819, 0.0123014, 0.0125492, 0.0128871, 0.0133292, 0.0136461, 0.0139358", \
            "0.011977, 0.0121082, 0.0123875, 0.0126456, 0.0130438, 0.0133905, 0.0137125", \
            "0.0126309, 0.0125838, 0.0125471, 0.0126844, 0.0129509, 0.0132641, 0.0136314", \
            "0.0146211, 0.0138178, 0.0136912, 0.0140441, 0.0138694, 0.0137095, 0.0137516", \
            "0.0203105, 0.0183864, 0.0178912, 0.0172032, 0.017854, 0.0165923, 0.015742", \
            "0.0338466, 0.0320829, 0.031342, 0.0300138, 0.0310544, 0.0280852, 0.0242873" \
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
            "-0.00779306, -0.00788483, -0.00788879, -0.00795229, -0.0078718, -0.007758, -0.00766489", \
            "-0.00826157, -0.00840816, -0.00847172, -0.00846713, -0.00834626, -0.0082256, -0.0081401", \
            "-0.00860224, -0.00871288, -0.00888376, -0.00888493, -0.00879948, -0.00865615, -0.00855502", \
            "-0.00864594, -0.00886073, -0.00888129, -0.00895882, -0.00887845, -0.00877057, -0.00866612", \
            "-0.00757143, -0.0077153, -0.00784741, -0.00791957, -0.00792824, -0.00779058, -0.00765349", \
            "-0.00352564, -0.00303111, -0.00375156, -0.00394297, -0.00395849, -0.00383938, -0.00370652", \
            "0.0081448, 0.00802276, 0.00773284, 0.00753998, 0.00745834, 0.00713907, 0.00729198" \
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
            "0.0314758, 0.0312416, 0.0313497, 0.0314484, 0.0316875, 0.0320009, 0.03233", \
            "0.0313804, 0.0313441, 0.0313261, 0.0315072, 0.0317245, 0.0320298, 0.0323553", \
            "0.0310618, 0.0311552, 0.0311172, 0.0312268, 0.031466, 0.0317775, 0.0321041", \
            "0.0315826, 0.0316431, 0.0316887, 0.0318279, 0.0320509, 0.0323709, 0.0326717", \
            "0.0333343, 0.0332842, 0.033248, 0.0333254, 0.0336427, 0.0339326, 0.0342793", \
            "0.0382867, 0.036854, 0.0382772, 0.0383152, 0.0384629, 0.0386784, 0.0392221", \
            "0.0490214, 0.0475937, 0.0474486, 0.0474554, 0.0475321, 0.0503864, 0.0506829" \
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
            "0.010288, 0.0103524, 0.0102461, 0.0102262, 0.010427, 0.010702, 0.0112294", \
            "0.0103129, 0.0102331, 0.0102374, 0.0102457, 0.0104322, 0.01074, 0.0113363", \
            "0.0102473, 0.0101304, 0.0100087, 0.0100832, 0.0103153, 0.010735, 0.0115075", \
            "0.011009, 0.0108363, 0.0108399, 0.0107831, 0.0111907, 0.0118223, 0.0130074", \
            "0.0131252, 0.0129914, 0.0127968, 0.0127159, 0.0145715, 0.0151421, 0.0200453", \
            "0.019172, 0.0183919, 0.0180628, 0.0181631, 0.0179155, 0.0181409, 0.0185168", \
            "0.0321773, 0.0307679, 0.0301828, 0.029383, 0.0287609, 0.0303779, 0.0301466" \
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
            "0.00759615, 0.00774552, 0.0079488, 0.00842656, 0.00888776, 0.00920279, 0.00938447", \
            "0.00703177, 0.00718837, 0.0073857, 0.00785096, 0.00831903, 0.00864193, 0.0088448", \
            "0.00643018, 0.00665127, 0.0069653, 0.0073055, 0.0077755, 0.00812271, 0.00834397", \
            "0.00681086, 0.00683529, 0.00695288, 0.00730088, 0.00769812, 0.00807232, 0.00833934", \
            "0.00874202, 0.00867169, 0.00864398, 0.00877923, 0.00908074, 0.00936831, 0.00975698", \
            "0.0139673, 0.0141815, 0.0141335, 0.013667, 0.0135986, 0.0136814, 0.0138793", \
            "0.0280208, 0.0277961, 0.0274857, 0.0271368, 0.0266476, 0.0258959, 0.0257037" \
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
            "0.0953122, 0.102757, 0.117621, 0.143479, 0.187696, 0.267308, 0.4281", \
            "0.0953608, 0.102596, 0.117516, 0.143364, 0.187648, 0.267325, 0.428143", \
            "0.0979374, 0.104768, 0.119699, 0.145471, 0.189938, 0.269826, 0.430727", \
            "0.109171, 0.117326, 0.132589, 0.159035, 0.204441, 0.285122, 0.446324", \
            "0.119483, 0.131291, 0.153467, 0.190729, 0.247887, 0.334286, 0.496964", \
            "0.116458, 0.132098, 0.161876, 0.21538, 0.303905, 0.434899, 0.623095", \
            "0.0865703, 0.106995, 0.146656, 0.218824, 0.342632, 0.543333, 0.840882" \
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
            "0.0963285, 0.102815, 0.117877, 0.146486, 0.205866, 0.335757, 0.627737", \
            "0.098238, 0.104907, 0.119967, 0.148529, 0.207888, 0.337846, 0.62987", \
            "0.104873, 0.111638, 0.126589, 0.155079, 0.214137, 0.344081, 0.636184", \
            "0.123132, 0.130231, 0.145095, 0.173356, 0.231638, 0.361032, 0.653058", \
            "0.156263, 0.164865, 0.185291, 0.220317, 0.281755, 0.409356, 0.699969", \
            "0.201335, 0.215144, 0.241539, 0.290884, 0.380108, 0.533669, 0.821846", \
            "0.275944, 0.295986, 0.334389, 0.404087, 0.526858, 0.743475, 1.11163" \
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
            "0.0344753, 0.0402334, 0.0494314, 0.0681493, 0.106806, 0.190239, 0.38776", \
            "0.0339123, 0.0405613, 0.0494699, 0.0682306, 0.106823, 0.190277, 0.387743", \
            "0.0335553, 0.0411458, 0.0495548, 0.0689696, 0.107025, 0.190505, 0.387784", \
            "0.0397012, 0.0457033, 0.0545436, 0.0724138, 0.109907, 0.19187, 0.388188", \
            "0.0665894, 0.0740005, 0.0867134, 0.105914, 0.135485, 0.204186, 0.391377", \
            "0.105446, 0.116551, 0.137647, 0.17196, 0.222217, 0.289848, 0.432488", \
            "0.18328, 0.199466, 0.22923, 0.280406, 0.36145, 0.477763, 0.644693" \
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
            "0.0396992, 0.044102, 0.0586944, 0.0938138, 0.177461, 0.374353, 0.825416", \
            "0.0398116, 0.0434554, 0.0591491, 0.0937762, 0.177543, 0.374342, 0.825406", \
            "0.039666, 0.0432278, 0.0596951, 0.0938734, 0.177667, 0.374332, 0.825393", \
            "0.0387042, 0.0448233, 0.0607563, 0.094868, 0.178116, 0.374412, 0.825404", \
            "0.054452, 0.0635734, 0.0816032, 0.114517, 0.187867, 0.375875, 0.825456", \
            "0.082786, 0.0944794, 0.118924, 0.167497, 0.257145, 0.422672, 0.833232", \
            "0.147312, 0.16401, 0.196835, 0.25956, 0.378215, 0.591673, 0.968408" \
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
            "0.0953235, 0.102771, 0.117635, 0.143489, 0.187711, 0.267321, 0.428108", \
            "0.0953702, 0.102608, 0.117527, 0.143376, 0.187661, 0.267336, 0.428148", \
            "0.0979444, 0.104775, 0.119706, 0.145479, 0.189946, 0.269833, 0.430729", \
            "0.109175, 0.117329, 0.132592, 0.159038, 0.204444, 0.285122, 0.44632", \
            "0.119482, 0.13129, 0.153466, 0.190728, 0.247885, 0.334284, 0.496956", \
            "0.11645, 0.132089, 0.161867, 0.215371, 0.303895, 0.43489, 0.623085", \
            "0.0865473, 0.106972, 0.146633, 0.218799, 0.342606, 0.543305, 0.840856" \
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
            "0.096327, 0.102821, 0.117876, 0.146491, 0.205878, 0.335772, 0.627754", \
            "0.0982338, 0.104903, 0.119963, 0.148531, 0.207898, 0.337858, 0.629885", \
            "0.10487, 0.111635, 0.126587, 0.155083, 0.214148, 0.344094, 0.6362", \
            "0.123131, 0.13023, 0.145095, 0.17336, 0.231651, 0.361047, 0.653076", \
            "0.156267, 0.164869, 0.185295, 0.220322, 0.281768, 0.409375, 0.699991", \
            "0.201346, 0.215155, 0.24155, 0.290896, 0.38012, 0.533687, 0.821871", \
            "0.27597, 0.296012, 0.334415, 0.404112, 0.526884, 0.743501, 1.11166" \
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
            "0.0344837, 0.0402298, 0.0494323, 0.0681523, 0.106806, 0.190235, 0.38775", \
            "0.03392, 0.0405594, 0.0494711, 0.06823, 0.106823, 0.190274, 0.387733", \
            "0.0335537, 0.0411487, 0.049556, 0.0689699, 0.107026, 0.190501, 0.387774", \
            "0.0396949, 0.0457018, 0.0545415, 0.0724129, 0.109905, 0.191866, 0.388178", \
            "0.0665883, 0.0739991, 0.0867122, 0.105913, 0.135485, 0.204182, 0.391368", \
            "0.105445, 0.116551, 0.137646, 0.171959, 0.222215, 0.289849, 0.432482", \
            "0.18328, 0.19946, 0.229222, 0.280402, 0.361445, 0.477759, 0.644695" \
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
            "0.0397, 0.0441011, 0.0587003, 0.0938258, 0.177472, 0.374358, 0.825424", \
            "0.0398125, 0.0434598, 0.0591539, 0.0937875, 0.177556, 0.374347, 0.825414", \
            "0.0396677, 0.0432305, 0.0597005, 0.0938921, 0.17768, 0.374337, 0.825402", \
            "0.0387047, 0.0448194, 0.0607613, 0.094879, 0.178127, 0.374417, 0.825412", \
            "0.0544519, 0.0635743, 0.0816035, 0.114523, 0.187883, 0.375886, 0.825464", \
            "0.0827854, 0.0944799, 0.118926, 0.167499, 0.257149, 0.422685, 0.833246", \
            "0.14731, 0.164009, 0.196837, 0.259562, 0.378215, 0.591674, 0.968418" \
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
            "0.0864197, 0.0942726, 0.109003, 0.134569, 0.178499, 0.257945, 0.418566", \
            "0.0855858, 0.0937702, 0.108242, 0.134052, 0.178067, 0.257591, 0.418238", \
            "0.0857967, 0.0942721, 0.108644, 0.135113, 0.17946, 0.259237, 0.419995", \
            "0.0927739, 0.102301, 0.118914, 0.147101, 0.193761, 0.274779, 0.435968", \
            "0.0949149, 0.10699, 0.130935, 0.172216, 0.234643, 0.323892, 0.487108", \
            "0.0864061, 0.101945, 0.132379, 0.187684, 0.28107, 0.419969, 0.61297", \
            "0.0526101, 0.0733175, 0.113394, 0.186147, 0.311631, 0.518506, 0.825568" \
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
            "0.0678654, 0.0755776, 0.0878643, 0.115557, 0.17374, 0.303078, 0.594778", \
            "0.0723114, 0.0790683, 0.091518, 0.118675, 0.176803, 0.306138, 0.597938", \
            "0.0821583, 0.0877249, 0.100657, 0.126938, 0.184867, 0.314162, 0.606132", \
            "0.100991, 0.107751, 0.121437, 0.147897, 0.205391, 0.334539, 0.626638", \
            "0.128713, 0.138223, 0.157726, 0.194463, 0.258331, 0.386089, 0.677131", \
            "0.168759, 0.182517, 0.209778, 0.260562, 0.352851, 0.510948, 0.80059", \
            "0.24007, 0.260788, 0.300251, 0.371536, 0.496849, 0.716859, 1.08958" \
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
            "0.0336946, 0.0389712, 0.04904, 0.0678727, 0.106182, 0.190114, 0.387455", \
            "0.0339374, 0.0385156, 0.0491161, 0.0682827, 0.106189, 0.19019, 0.38751", \
            "0.0362616, 0.0384824, 0.0501294, 0.0695359, 0.107209, 0.190511, 0.387696", \
            "0.0425145, 0.0502558, 0.0596887, 0.0765187, 0.111856, 0.19264, 0.388373", \
            "0.0669933, 0.0758509, 0.0909435, 0.114666, 0.144959, 0.208552, 0.392369", \
            "0.101273, 0.114127, 0.136513, 0.175255, 0.232099, 0.302884, 0.439194", \
            "0.180384, 0.197319, 0.227219, 0.279176, 0.364627, 0.490038, 0.659622" \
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
            "0.0313966, 0.0391335, 0.0525867, 0.0881302, 0.174957, 0.373179, 0.824588", \
            "0.030825, 0.0391605, 0.0522489, 0.0884685, 0.174921, 0.373196, 0.824629", \
            "0.0321661, 0.0377304, 0.0522152, 0.0888251, 0.174812, 0.37328, 0.824663", \
            "0.0364774, 0.0409145, 0.0550533, 0.0905312, 0.174998, 0.373339, 0.82467", \
            "0.0509281, 0.0594415, 0.0811829, 0.11602, 0.188824, 0.374653, 0.824645", \
            "0.0796635, 0.0933359, 0.119299, 0.169956, 0.261786, 0.426895, 0.833909", \
            "0.147545, 0.16513, 0.199518, 0.263455, 0.382594, 0.597385, 0.9733" \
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
            "0.0864137, 0.0942675, 0.108995, 0.13456, 0.178486, 0.25793, 0.418544", \
            "0.0855824, 0.0937677, 0.108236, 0.134045, 0.178057, 0.257577, 0.418218", \
            "0.0858005, 0.0942742, 0.108643, 0.135108, 0.179453, 0.259226, 0.419978", \
            "0.0927773, 0.102304, 0.118917, 0.147101, 0.193758, 0.274772, 0.435955", \
            "0.0949145, 0.106989, 0.130934, 0.172213, 0.234641, 0.323888, 0.487097", \
            "0.0864004, 0.101939, 0.132373, 0.187676, 0.281061, 0.41996, 0.61296", \
            "0.0525958, 0.0733029, 0.11338, 0.186131, 0.311613, 0.518483, 0.825545" \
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
            "0.0678661, 0.0755783, 0.0878642, 0.115559, 0.173742, 0.303081, 0.594784", \
            "0.0723124, 0.0790674, 0.0915185, 0.118677, 0.176806, 0.306141, 0.597943", \
            "0.0821587, 0.0877253, 0.100658, 0.12694, 0.18487, 0.314166, 0.606138", \
            "0.100993, 0.107752, 0.121437, 0.147899, 0.205394, 0.334544, 0.626644", \
            "0.128716, 0.138226, 0.157729, 0.194465, 0.258335, 0.386094, 0.677138", \
            "0.168765, 0.182523, 0.209791, 0.260567, 0.352856, 0.510954, 0.8006", \
            "0.240076, 0.260802, 0.300264, 0.37155, 0.496862, 0.716872, 1.08959" \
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
            "0.0336886, 0.0389605, 0.0490307, 0.0678676, 0.106175, 0.190107, 0.387444", \
            "0.0339302, 0.0385047, 0.0491052, 0.0682761, 0.106181, 0.190182, 0.387499", \
            "0.036252, 0.0384746, 0.0501207, 0.0695279, 0.107203, 0.190502, 0.387685", \
            "0.042514, 0.0502546, 0.0596844, 0.0765134, 0.111848, 0.192632, 0.388362", \
            "0.0669923, 0.0758493, 0.090942, 0.114665, 0.144958, 0.208547, 0.392357", \
            "0.10127, 0.114123, 0.136509, 0.175252, 0.232095, 0.302883, 0.439187", \
            "0.180378, 0.197317, 0.227213, 0.279173, 0.364619, 0.490031, 0.659619" \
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
            "0.0313966, 0.0391341, 0.0525887, 0.0881328, 0.174958, 0.373181, 0.824593", \
            "0.0308253, 0.0391536, 0.0522508, 0.0884711, 0.174923, 0.373198, 0.824633", \
            "0.0321677, 0.0377314, 0.0522172, 0.0888278, 0.174813, 0.373283, 0.824667", \
            "0.0364766, 0.0409144, 0.055056, 0.0905344, 0.174999, 0.373341, 0.824674", \
            "0.0509272, 0.0594405, 0.0811821, 0.116025, 0.188827, 0.374657, 0.82465", \
            "0.0796595, 0.0933352, 0.119288, 0.169956, 0.261786, 0.426899, 0.833915", \
            "0.147551, 0.165127, 0.199517, 0.263453, 0.382591, 0.597384, 0.973302" \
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
            "0.131174, 0.138156, 0.153338, 0.179459, 0.2242, 0.304118, 0.464943", \
            "0.133995, 0.141103, 0.156257, 0.182469, 0.227211, 0.3071, 0.467908", \
            "0.142486, 0.150309, 0.16517, 0.191556, 0.236172, 0.316012, 0.476823", \
            "0.169143, 0.1772, 0.19189, 0.217835, 0.262356, 0.342288, 0.503148", \
            "0.23136, 0.239367, 0.253746, 0.279562, 0.324333, 0.404408, 0.565378", \
            "0.310103, 0.316936, 0.331723, 0.357181, 0.40154, 0.481429, 0.642142", \
            "0.408466, 0.416381, 0.431006, 0.457334, 0.502392, 0.583521, 0.746812" \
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
            "0.144718, 0.152926, 0.167031, 0.195977, 0.254739, 0.384251, 0.676386", \
            "0.14783, 0.156269, 0.170501, 0.199302, 0.258107, 0.387562, 0.679731", \
            "0.158229, 0.165533, 0.180324, 0.208674, 0.267565, 0.397061, 0.689194", \
            "0.181195, 0.188044, 0.203037, 0.231258, 0.290224, 0.419876, 0.711937", \
            "0.218528, 0.22576, 0.239897, 0.268515, 0.327425, 0.457041, 0.749034", \
            "0.260733, 0.268203, 0.28298, 0.311759, 0.370373, 0.49948, 0.791266", \
            "0.31054, 0.31842, 0.33374, 0.362902, 0.422105, 0.552094, 0.843793" \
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
            "0.0341925, 0.0418177, 0.0505639, 0.0699157, 0.107532, 0.190595, 0.387674", \
            "0.0338375, 0.0418948, 0.0505707, 0.0698146, 0.107631, 0.190536, 0.387677", \
            "0.0362652, 0.0408413, 0.0506078, 0.0695125, 0.107533, 0.190287, 0.387708", \
            "0.0345808, 0.0397912, 0.0503873, 0.0691451, 0.107106, 0.190499, 0.387526", \
            "0.0331787, 0.0404838, 0.0517802, 0.0699389, 0.107949, 0.190745, 0.387724", \
            "0.0358766, 0.0434228, 0.0521929, 0.0704745, 0.107618, 0.190272, 0.387199", \
            "0.0400118, 0.044096, 0.0531585, 0.0718089, 0.109681, 0.193244, 0.391135" \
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
            "0.0372611, 0.0459665, 0.0608763, 0.0944747, 0.177915, 0.374241, 0.825398", \
            "0.0370499, 0.0462993, 0.0604394, 0.094791, 0.177784, 0.374317, 0.825432", \
            "0.0391767, 0.0459771, 0.05874, 0.094927, 0.177472, 0.374396, 0.825445", \
            "0.0405767, 0.0441424, 0.0600335, 0.0943625, 0.177805, 0.374398, 0.825422", \
            "0.0380746, 0.0453149, 0.059781, 0.0949427, 0.178118, 0.37443, 0.825406", \
            "0.0403988, 0.0453313, 0.0620033, 0.0951341, 0.178321, 0.37415, 0.825259", \
            "0.0402887, 0.0481763, 0.0638571, 0.0971659, 0.180472, 0.375585, 0.825112" \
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
            "0.142332, 0.150945, 0.165158, 0.191279, 0.2353, 0.313919, 0.468179", \
            "0.144514, 0.152926, 0.167306, 0.193315, 0.237391, 0.316038, 0.470297", \
            "0.152878, 0.160562, 0.175341, 0.201088, 0.245268, 0.323972, 0.478245", \
            "0.175632, 0.182516, 0.197532, 0.22338, 0.267753, 0.346536, 0.500886", \
            "0.220003, 0.227718, 0.243695, 0.270422, 0.315451, 0.394855, 0.543579", \
            "0.283636, 0.293532, 0.311468, 0.342543, 0.394242, 0.481187, 0.645756", \
            "0.389923, 0.401504, 0.42349, 0.462195, 0.524457, 0.622979, 0.795905" \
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
            "0.078651, 0.0844592, 0.0984853, 0.125293, 0.183877, 0.313318, 0.604909", \
            "0.0822134, 0.0879868, 0.101966, 0.128749, 0.187321, 0.316822, 0.608463", \
            "0.0915713, 0.0989932, 0.111419, 0.138706, 0.196888, 0.326434, 0.618181", \
            "0.111536, 0.118339, 0.131225, 0.158556, 0.21644, 0.346013, 0.637974", \
            "0.134908, 0.142691, 0.155991, 0.18354, 0.241421, 0.371118, 0.663258", \
            "0.149147, 0.15734, 0.173076, 0.201909, 0.260363, 0.389835, 0.682453", \
            "0.124286, 0.133826, 0.152915, 0.187067, 0.248731, 0.378599, 0.672492" \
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
            "0.0360707, 0.0381438, 0.0491063, 0.0687817, 0.106556, 0.190798, 0.388517", \
            "0.0353437, 0.038821, 0.0495237, 0.0687179, 0.106508, 0.190848, 0.388541", \
            "0.0344906, 0.0401449, 0.0500247, 0.0684393, 0.106845, 0.190868, 0.388564", \
            "0.0339166, 0.041503, 0.0497763, 0.0691201, 0.107139, 0.190842, 0.388491", \
            "0.0370512, 0.0430561, 0.0522512, 0.0721076, 0.108944, 0.192073, 0.389558", \
            "0.0477853, 0.0545384, 0.0657051, 0.086273, 0.123606, 0.203968, 0.394054", \
            "0.0654957, 0.0726204, 0.0866446, 0.110961, 0.150338, 0.226768, 0.408697" \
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
            "0.0315305, 0.0356185, 0.0522228, 0.0886043, 0.174782, 0.373368, 0.824659", \
            "0.0315915, 0.0356977, 0.0521724, 0.0886071, 0.174773, 0.373362, 0.824661", \
            "0.0311277, 0.037991, 0.0528337, 0.088357, 0.174939, 0.373268, 0.824616", \
            "0.0312328, 0.0383178, 0.0534292, 0.0887134, 0.175096, 0.373214, 0.824589", \
            "0.0360661, 0.045059, 0.0583722, 0.0921463, 0.176335, 0.373799, 0.824674", \
            "0.0443721, 0.0518487, 0.0655735, 0.0995169, 0.17992, 0.376016, 0.825874", \
            "0.0557186, 0.0642699, 0.0820325, 0.115173, 0.191014, 0.382164, 0.831135" \
          );
        }
      }
    }
  }
}
