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
  cell ("adx_inv_1") {
    area : 8.7584;
    cell_footprint : "adx_inv";
    cell_leakage_power : 5.60031;
    leakage_power () {
      value : 0.00382995;
      when : "!A";
    }
    leakage_power () {
      value : 11.1968;
      when : "A";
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
    pin ("A") {
      capacitance : 0.00428783;
      direction : "input";
      fall_capacitance : 0.00428782;
      rise_capacitance : 0.00428783;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.125549;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "-0.00385292, -0.00363979, -0.00338849, -0.00322529, -0.00315383, -0.00312829, -0.00312544", \
            "-0.00428947, -0.00403463, -0.00367522, -0.00337566, -0.00322012, -0.00315741, -0.00313991", \
            "-0.00460505, -0.0044076, -0.00404255, -0.00362152, -0.00333901, -0.00320759, -0.00316127", \
            "-0.00433663, -0.00431997, -0.00418063, -0.00384518, -0.00349007, -0.00327971, -0.00319177", \
            "-0.00260842, -0.00284632, -0.00319462, -0.00342927, -0.00338612, -0.00326204, -0.0031857", \
            "0.00248712, 0.00195664, 0.000948092, -0.000487758, -0.00176488, -0.00249318, -0.00285666", \
            "0.0152098, 0.0143887, 0.0126497, 0.00956173, 0.00541753, 0.0016923, -0.000751978" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.010569, 0.010829, 0.0111241, 0.0113186, 0.0114075, 0.0114418, 0.0114468", \
            "0.0103102, 0.0105238, 0.010858, 0.0111652, 0.0113398, 0.011415, 0.011436", \
            "0.0103688, 0.010454, 0.0106614, 0.0109731, 0.011231, 0.0113673, 0.0114169", \
            "0.011085, 0.0110314, 0.0109754, 0.0110222, 0.0111839, 0.0113299, 0.0113991", \
            "0.0132575, 0.0130683, 0.0127049, 0.0121964, 0.0117651, 0.0115622, 0.0114862", \
            "0.0187334, 0.0184036, 0.0177115, 0.016493, 0.0148213, 0.0132596, 0.0122645", \
            "0.0317676, 0.0313016, 0.0302628, 0.0282339, 0.0248568, 0.0203963, 0.016283" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0272836, 0.0333145, 0.0481516, 0.0857706, 0.184728, 0.448286, 1.15175", \
            "0.0301817, 0.0363512, 0.0515839, 0.0896766, 0.188952, 0.452651, 1.15622", \
            "0.0386039, 0.0454589, 0.0606929, 0.0992211, 0.198918, 0.462854, 1.16664", \
            "0.0495036, 0.060057, 0.0816247, 0.12258, 0.222474, 0.486619, 1.1905", \
            "0.0620065, 0.0776692, 0.110017, 0.170425, 0.278621, 0.542338, 1.24569", \
            "0.0762907, 0.0988579, 0.145618, 0.234922, 0.392939, 0.673722, 1.37553", \
            "0.092337, 0.123462, 0.189573, 0.317899, 0.550097, 0.951509, 1.67976" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0274261, 0.0349638, 0.0533056, 0.0994101, 0.220429, 0.542471, 1.40197", \
            "0.0305757, 0.0378623, 0.056297, 0.102832, 0.224118, 0.546229, 1.40595", \
            "0.0392699, 0.0472888, 0.0650146, 0.111469, 0.233082, 0.555543, 1.41467", \
            "0.0490766, 0.0609764, 0.0856552, 0.133544, 0.254651, 0.577031, 1.43643", \
            "0.0628862, 0.0790527, 0.113472, 0.180834, 0.30728, 0.628176, 1.48707", \
            "0.0829775, 0.105481, 0.152635, 0.245669, 0.42071, 0.750785, 1.60601", \
            "0.109799, 0.1419, 0.208704, 0.33735, 0.579552, 1.02475, 1.88878" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0142052, 0.0211552, 0.0396788, 0.0890054, 0.220796, 0.5729, 1.51293", \
            "0.0142072, 0.0211582, 0.0396998, 0.0890454, 0.220816, 0.57326, 1.51409", \
            "0.0176896, 0.0230983, 0.0398566, 0.0891629, 0.220778, 0.573127, 1.51354", \
            "0.029579, 0.0368126, 0.0520997, 0.0923341, 0.220806, 0.572826, 1.51372", \
            "0.0516989, 0.0624165, 0.0839601, 0.125833, 0.230707, 0.573157, 1.5129", \
            "0.0950479, 0.111222, 0.142602, 0.200585, 0.308986, 0.592958, 1.51367", \
            "0.18142, 0.205555, 0.252988, 0.338273, 0.487238, 0.764942, 1.54489" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0222787, 0.0321843, 0.0585269, 0.128639, 0.315675, 0.814163, 2.14584", \
            "0.0222936, 0.032175, 0.0585303, 0.128595, 0.315406, 0.814705, 2.14639", \
            "0.0285635, 0.0358777, 0.0589745, 0.128633, 0.315607, 0.814166, 2.14812", \
            "0.0427862, 0.0538433, 0.0738346, 0.132583, 0.31568, 0.814278, 2.14776", \
            "0.0613151, 0.0761032, 0.10792, 0.167531, 0.325131, 0.814344, 2.14695", \
            "0.0992223, 0.118272, 0.159621, 0.243872, 0.401942, 0.830995, 2.14666", \
            "0.172246, 0.199286, 0.255456, 0.366084, 0.583972, 0.996131, 2.17181" \
          );
        }
      }
    }
  }
}
