library ("adx_ss_100C_1v60") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "ss_100C_1v60";
  default_max_transition : 1.5;
  nom_process : 1.0;
  nom_temperature : 100.0;
  nom_voltage : 1.6;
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
    1.6 \
  );
  voltage_map ( \
    "VPB", \
    1.6 \
  );
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  operating_conditions ("ss_100C_1v60") {
    process : 1.0;
    temperature : 100.0;
    voltage : 1.6;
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
  cell ("adx_xnor2_1") {
    area : 53.8016;
    cell_footprint : "adx_xnor2";
    cell_leakage_power : 46.6547;
    leakage_power () {
      value : 27.3662;
      when : "!A&!B";
    }
    leakage_power () {
      value : 42.9003;
      when : "!A&B";
    }
    leakage_power () {
      value : 47.8694;
      when : "A&!B";
    }
    leakage_power () {
      value : 68.483;
      when : "A&B";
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
      capacitance : 0.0151816;
      direction : "input";
      fall_capacitance : 0.0151118;
      rise_capacitance : 0.0152514;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.014914;
      direction : "input";
      fall_capacitance : 0.0149057;
      rise_capacitance : 0.0149223;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (A&B)";
      max_capacitance : 0.0813107;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0278609, 0.0278488, 0.0279383, 0.0288684, 0.0294614, 0.0298218, 0.0300674", \
            "0.0281104, 0.0281324, 0.0282166, 0.0285801, 0.0291728, 0.029533, 0.029779", \
            "0.0275828, 0.0275798, 0.0276662, 0.0278873, 0.0283298, 0.02869, 0.0289373", \
            "0.0264841, 0.0264971, 0.0265747, 0.0267934, 0.0271973, 0.0275583, 0.0278053", \
            "0.0265745, 0.0265448, 0.0266033, 0.0268109, 0.0272114, 0.0275772, 0.0278211", \
            "0.0326834, 0.0326639, 0.0327127, 0.0329047, 0.0332773, 0.0337044, 0.0339691", \
            "0.0575481, 0.0574861, 0.0574379, 0.0575096, 0.0577104, 0.0579555, 0.058462" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0618136, 0.0617569, 0.061953, 0.0621678, 0.0622976, 0.0624393, 0.0625713", \
            "0.0620231, 0.0619362, 0.0618406, 0.0619221, 0.0620523, 0.062199, 0.0623339", \
            "0.0618732, 0.0617725, 0.0616275, 0.0616062, 0.0616911, 0.0618288, 0.0619632", \
            "0.0614242, 0.0613132, 0.0611563, 0.0610689, 0.0611307, 0.061262, 0.0613951", \
            "0.0616968, 0.0615671, 0.0613677, 0.0612525, 0.0613028, 0.0614321, 0.0615571", \
            "0.0677653, 0.0676591, 0.0674827, 0.0673288, 0.0674544, 0.0676351, 0.067784", \
            "0.0921705, 0.0920706, 0.0918912, 0.0916932, 0.0915729, 0.0916326, 0.0917531" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0313818, 0.0314844, 0.0317396, 0.0328893, 0.0334192, 0.0336526, 0.0337628", \
            "0.0318597, 0.0319203, 0.0321087, 0.0326965, 0.0332307, 0.0334659, 0.0335756", \
            "0.0318096, 0.0318968, 0.0320539, 0.0324044, 0.0328496, 0.0330919, 0.0332056", \
            "0.0319154, 0.0319248, 0.0320709, 0.0323707, 0.0327785, 0.0330756, 0.0332204", \
            "0.0344274, 0.034419, 0.0344368, 0.0345995, 0.0349262, 0.0352956, 0.0354981", \
            "0.044371, 0.044261, 0.0441225, 0.0440662, 0.0441976, 0.0445205, 0.0448034", \
            "0.0753089, 0.0750658, 0.0746524, 0.0741674, 0.0738528, 0.0738058, 0.0740626" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.00312213, 0.00327502, 0.00357663, 0.00388594, 0.00406408, 0.00413191, 0.00415726", \
            "0.00325422, 0.00327282, 0.00343792, 0.00370317, 0.00387764, 0.00395639, 0.00397073", \
            "0.00274498, 0.0028215, 0.00291443, 0.00311343, 0.00329364, 0.00335406, 0.00337779", \
            "0.00203583, 0.00205728, 0.00214837, 0.00232781, 0.0025019, 0.00259218, 0.00262513", \
            "0.00357879, 0.00353431, 0.00348531, 0.00350488, 0.0035942, 0.00369122, 0.00374675", \
            "0.0127827, 0.0126467, 0.0124102, 0.0121408, 0.0119761, 0.0119016, 0.011906", \
            "0.0435703, 0.0433288, 0.0428965, 0.0422484, 0.0414463, 0.0407693, 0.0404017" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0289871, 0.0289766, 0.0291198, 0.0300218, 0.030576, 0.030858, 0.0309989", \
            "0.0290628, 0.0291026, 0.0292445, 0.0296341, 0.0301887, 0.0304711, 0.0306124", \
            "0.0287015, 0.0287286, 0.0288692, 0.029159, 0.0295898, 0.0298714, 0.0300123", \
            "0.0281057, 0.028102, 0.0282486, 0.0285378, 0.0289486, 0.0292301, 0.0293714", \
            "0.0286694, 0.0286842, 0.0288093, 0.0290618, 0.0294578, 0.0297476, 0.0298931", \
            "0.0353966, 0.0354028, 0.0354743, 0.0356962, 0.0360754, 0.036413, 0.0365891", \
            "0.062916, 0.0629073, 0.0628102, 0.0628883, 0.0630956, 0.0633092, 0.0636348" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0681351, 0.0681938, 0.0684228, 0.0686374, 0.0687762, 0.0689251, 0.0690558", \
            "0.0685228, 0.068427, 0.0683489, 0.068498, 0.0686397, 0.0687916, 0.0689255", \
            "0.0685197, 0.0684205, 0.0683027, 0.0683074, 0.068419, 0.0685681, 0.0687052", \
            "0.0678346, 0.0677331, 0.0675747, 0.0675146, 0.0675916, 0.0677331, 0.067865", \
            "0.0669416, 0.0668308, 0.0666452, 0.06653, 0.066586, 0.0667217, 0.0668488", \
            "0.0731444, 0.0730252, 0.0728401, 0.0726994, 0.0728215, 0.0729972, 0.0731422", \
            "0.10054, 0.100429, 0.100237, 0.100008, 0.0998461, 0.0998438, 0.100021" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0406912, 0.0406959, 0.041042, 0.0422734, 0.0428823, 0.0432094, 0.0434126", \
            "0.0412642, 0.0411858, 0.0413342, 0.0420129, 0.0426227, 0.0429502, 0.0431536", \
            "0.0412626, 0.0412709, 0.041381, 0.0416714, 0.0422824, 0.0426136, 0.0428197", \
            "0.0414645, 0.0414516, 0.0415137, 0.0417815, 0.0422475, 0.042612, 0.0428408", \
            "0.0439808, 0.0439363, 0.0439231, 0.0440413, 0.0443739, 0.0447859, 0.0450657", \
            "0.0542941, 0.0541774, 0.0540102, 0.0539165, 0.0540137, 0.054375, 0.054714", \
            "0.0867464, 0.0865035, 0.0860954, 0.0856279, 0.0853206, 0.0852699, 0.0855623" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "-0.00073573, -0.000563599, -0.0002179, 0.000187321, 0.000497215, 0.000692774, 0.000829805", \
            "-0.00107836, -0.000992624, -0.000795846, -0.00042531, -0.000117543, 7.55399e-05, 0.000210776", \
            "-0.00218855, -0.00213507, -0.00202315, -0.00170716, -0.00142675, -0.00123954, -0.00111093", \
            "-0.00376667, -0.00374125, -0.00364099, -0.00339986, -0.00313109, -0.00294018, -0.00280988", \
            "-0.00324256, -0.00327414, -0.00328287, -0.00318157, -0.00298859, -0.00279261, -0.00265043", \
            "0.00547013, 0.00535246, 0.00516513, 0.00495181, 0.00486116, 0.00491854, 0.00502619", \
            "0.0375428, 0.0373107, 0.0368975, 0.0362883, 0.0362973, 0.0349826, 0.0347806" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "!B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.553085, 0.574655, 0.620836, 0.715565, 0.918256, 1.40213, 2.63495", \
            "0.556976, 0.57858, 0.624724, 0.719489, 0.922173, 1.40599, 2.63882", \
            "0.567692, 0.589293, 0.635472, 0.730182, 0.932873, 1.41689, 2.64988", \
            "0.610149, 0.631751, 0.677922, 0.772591, 0.975264, 1.4592, 2.69249", \
            "0.744495, 0.766117, 0.812307, 0.907131, 1.11004, 1.59391, 2.82732", \
            "1.02577, 1.04766, 1.09435, 1.19002, 1.39382, 1.87893, 3.11252", \
            "1.59734, 1.62106, 1.67091, 1.77149, 1.98141, 2.46825, 3.69993" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.659089, 0.680755, 0.723482, 0.803458, 0.969366, 1.37302, 2.40684", \
            "0.660869, 0.682621, 0.725334, 0.805297, 0.971337, 1.37479, 2.40795", \
            "0.67049, 0.692159, 0.734869, 0.814863, 0.980877, 1.38441, 2.41808", \
            "0.702256, 0.724077, 0.766708, 0.846709, 1.01273, 1.41627, 2.44957", \
            "0.772288, 0.794055, 0.836939, 0.91705, 1.08313, 1.48698, 2.51937", \
            "0.848875, 0.869427, 0.910263, 0.988647, 1.15403, 1.55645, 2.59089", \
            "0.848988, 0.870029, 0.912043, 0.992182, 1.15997, 1.56707, 2.6004" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0649572, 0.0817796, 0.120054, 0.210925, 0.441579, 1.05785, 2.67569", \
            "0.0650579, 0.081795, 0.120264, 0.210939, 0.441768, 1.05794, 2.67537", \
            "0.0649222, 0.0818799, 0.120121, 0.210937, 0.441563, 1.05788, 2.67681", \
            "0.0649843, 0.0817604, 0.120222, 0.210972, 0.441798, 1.05786, 2.67722", \
            "0.065566, 0.082267, 0.12069, 0.21118, 0.441907, 1.05812, 2.67721", \
            "0.066424, 0.08368, 0.122375, 0.213169, 0.443077, 1.05955, 2.67721", \
            "0.075908, 0.093806, 0.133755, 0.224937, 0.451992, 1.05954, 2.67638" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0872212, 0.102851, 0.137108, 0.214254, 0.429824, 1.03065, 2.6082", \
            "0.0874524, 0.103335, 0.137033, 0.214293, 0.430378, 1.02983, 2.60371", \
            "0.0870439, 0.103181, 0.136979, 0.21419, 0.429942, 1.03016, 2.6064", \
            "0.087657, 0.10331, 0.136911, 0.214334, 0.430209, 1.03004, 2.60066", \
            "0.088204, 0.103965, 0.137473, 0.214776, 0.430328, 1.03174, 2.60182", \
            "0.081465, 0.096823, 0.131081, 0.210143, 0.428391, 1.02859, 2.60874", \
            "0.08391, 0.100071, 0.134671, 0.214635, 0.433544, 1.03561, 2.60054" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.231826, 0.253255, 0.299192, 0.392833, 0.593325, 1.07506, 2.30613", \
            "0.234865, 0.256242, 0.302199, 0.395896, 0.596414, 1.07819, 2.30921", \
            "0.245912, 0.267282, 0.31304, 0.40662, 0.607204, 1.08895, 2.31998", \
            "0.284939, 0.305727, 0.350611, 0.443731, 0.644777, 1.12711, 2.3589", \
            "0.354336, 0.375932, 0.422765, 0.521369, 0.728504, 1.21255, 2.44434", \
            "0.438663, 0.462478, 0.511653, 0.612171, 0.825193, 1.32371, 2.56294", \
            "0.494779, 0.524198, 0.586116, 0.703279, 0.937594, 1.45392, 2.70588" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.225906, 0.243348, 0.279991, 0.354483, 0.517528, 0.919386, 1.95166", \
            "0.229245, 0.246709, 0.283351, 0.357827, 0.520931, 0.922983, 1.95505", \
            "0.239911, 0.257366, 0.293956, 0.368455, 0.531603, 0.933596, 1.96581", \
            "0.280903, 0.298237, 0.334565, 0.408808, 0.572012, 0.974263, 2.00656", \
            "0.388699, 0.407168, 0.445509, 0.522764, 0.688449, 1.09092, 2.1234", \
            "0.577779, 0.600803, 0.646999, 0.734168, 0.909562, 1.32027, 2.35512", \
            "0.928714, 0.958788, 1.01968, 1.13292, 1.33664, 1.77588, 2.84301" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0593309, 0.076014, 0.114663, 0.206177, 0.438333, 1.05562, 2.67433", \
            "0.0594136, 0.0760109, 0.114626, 0.206238, 0.438145, 1.05531, 2.67373", \
            "0.0592322, 0.0759188, 0.11464, 0.206229, 0.43821, 1.05621, 2.6756", \
            "0.058769, 0.0756601, 0.114679, 0.20645, 0.438559, 1.05556, 2.67525", \
            "0.06655, 0.08407, 0.125038, 0.2195, 0.446643, 1.05734, 2.67375", \
            "0.083941, 0.101024, 0.139312, 0.23079, 0.46219, 1.07848, 2.68016", \
            "0.125883, 0.145861, 0.187146, 0.279392, 0.507088, 1.1073, 2.70617" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0596833, 0.0752776, 0.110516, 0.195771, 0.422228, 1.02722, 2.60558", \
            "0.0595785, 0.075073, 0.11042, 0.195884, 0.422241, 1.02798, 2.60568", \
            "0.0595966, 0.0750805, 0.110458, 0.195861, 0.422195, 1.02751, 2.60622", \
            "0.0597944, 0.0750875, 0.110682, 0.196094, 0.422291, 1.02808, 2.60614", \
            "0.06919, 0.08481, 0.120534, 0.204799, 0.426053, 1.02744, 2.60572", \
            "0.09402, 0.111675, 0.150081, 0.231764, 0.447498, 1.04207, 2.60918", \
            "0.13999, 0.162425, 0.210575, 0.302808, 0.510442, 1.1001, 2.64733" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "!A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.522017, 0.543315, 0.588945, 0.682735, 0.884005, 1.3664, 2.59794", \
            "0.52594, 0.547144, 0.592771, 0.686589, 0.887866, 1.37017, 2.60193", \
            "0.540903, 0.562236, 0.60784, 0.701635, 0.902908, 1.38527, 2.61634", \
            "0.591118, 0.612418, 0.658049, 0.751842, 0.953101, 1.43528, 2.66658", \
            "0.739541, 0.760905, 0.806506, 0.900235, 1.1016, 1.58395, 2.8154", \
            "1.03832, 1.06009, 1.10635, 1.20113, 1.40347, 1.88603, 3.11766", \
            "1.60521, 1.6287, 1.67809, 1.7775, 1.9855, 2.4702, 3.69954" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.709597, 0.731166, 0.773761, 0.853722, 1.01969, 1.42325, 2.45657", \
            "0.715583, 0.737194, 0.779846, 0.859851, 1.02585, 1.42936, 2.46297", \
            "0.730336, 0.75203, 0.794683, 0.874687, 1.04076, 1.44458, 2.47809", \
            "0.756537, 0.778205, 0.820891, 0.900881, 1.06696, 1.47077, 2.50426", \
            "0.80735, 0.829123, 0.871837, 0.951902, 1.11795, 1.52154, 2.55522", \
            "0.896346, 0.916932, 0.957953, 1.03643, 1.20192, 1.60536, 2.63984", \
            "0.942498, 0.963998, 1.00657, 1.08686, 1.25343, 1.65749, 2.69073" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0612952, 0.07794, 0.116627, 0.207726, 0.438762, 1.05571, 2.67453", \
            "0.0613469, 0.0779451, 0.11647, 0.207457, 0.438644, 1.05619, 2.67568", \
            "0.0612202, 0.0780919, 0.116579, 0.207686, 0.438828, 1.05546, 2.67502", \
            "0.0612724, 0.0780998, 0.116589, 0.207628, 0.439114, 1.05617, 2.67504", \
            "0.061453, 0.078323, 0.116761, 0.207943, 0.438716, 1.05628, 2.67355", \
            "0.064784, 0.081809, 0.120342, 0.210716, 0.440086, 1.05616, 2.6732", \
            "0.075083, 0.092843, 0.132138, 0.222353, 0.448561, 1.05704, 2.67017" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0872679, 0.102936, 0.136554, 0.213656, 0.430209, 1.03146, 2.6044", \
            "0.0869022, 0.103036, 0.136555, 0.214154, 0.430154, 1.02995, 2.60401", \
            "0.0870682, 0.102694, 0.136679, 0.213827, 0.430344, 1.03161, 2.60733", \
            "0.08648, 0.103206, 0.136659, 0.213874, 0.429685, 1.03083, 2.60673", \
            "0.087523, 0.103745, 0.1372, 0.214613, 0.430208, 1.02994, 2.60654", \
            "0.082367, 0.097771, 0.132058, 0.211105, 0.429704, 1.0312, 2.60435", \
            "0.086459, 0.102675, 0.137422, 0.215331, 0.431992, 1.03246, 2.59995" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.270629, 0.292043, 0.338176, 0.432835, 0.635176, 1.11871, 2.35126", \
            "0.273131, 0.29474, 0.340924, 0.435555, 0.637892, 1.12148, 2.35417", \
            "0.284789, 0.306258, 0.352405, 0.44699, 0.649393, 1.13297, 2.36578", \
            "0.324358, 0.345813, 0.391389, 0.48557, 0.688105, 1.17205, 2.40457", \
            "0.416624, 0.438431, 0.485592, 0.583423, 0.788371, 1.2731, 2.50627", \
            "0.545779, 0.569339, 0.618043, 0.717634, 0.929565, 1.42762, 2.66588", \
            "0.720132, 0.748667, 0.807116, 0.918373, 1.14435, 1.65154, 2.90179" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.249211, 0.266674, 0.303281, 0.377833, 0.541012, 0.942929, 1.97455", \
            "0.254251, 0.271699, 0.308311, 0.382857, 0.54606, 0.948023, 1.98012", \
            "0.266524, 0.283959, 0.320559, 0.395116, 0.558292, 0.959944, 1.99143", \
            "0.296637, 0.314018, 0.350484, 0.424808, 0.588126, 0.9901, 2.02113", \
            "0.374319, 0.393231, 0.432381, 0.51016, 0.675778, 1.07814, 2.1106", \
            "0.513361, 0.536821, 0.584785, 0.676236, 0.856495, 1.26794, 2.30095", \
            "0.748208, 0.779057, 0.84181, 0.96032, 1.17584, 1.62683, 2.70156" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0632198, 0.0797861, 0.118235, 0.209246, 0.440867, 1.05781, 2.67608", \
            "0.0630215, 0.0797665, 0.118119, 0.209299, 0.440946, 1.05719, 2.67535", \
            "0.0631256, 0.0798518, 0.118132, 0.209364, 0.440888, 1.05724, 2.67724", \
            "0.0628682, 0.0798082, 0.118244, 0.209498, 0.440994, 1.05775, 2.67692", \
            "0.069261, 0.086632, 0.127067, 0.218177, 0.444481, 1.05844, 2.67628", \
            "0.085088, 0.101102, 0.138995, 0.229832, 0.461298, 1.07672, 2.68203", \
            "0.122188, 0.140098, 0.177806, 0.266065, 0.492104, 1.09531, 2.70389" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0598542, 0.0750818, 0.110447, 0.195823, 0.422075, 1.02805, 2.59889", \
            "0.0596609, 0.0750685, 0.110498, 0.195847, 0.422104, 1.02825, 2.60315", \
            "0.0597011, 0.0752926, 0.110498, 0.19565, 0.422233, 1.02606, 2.6011", \
            "0.05993, 0.0753707, 0.110645, 0.195979, 0.42214, 1.02689, 2.59988", \
            "0.068217, 0.084789, 0.120651, 0.204381, 0.425684, 1.02754, 2.60567", \
            "0.092951, 0.111642, 0.152607, 0.237926, 0.452144, 1.04038, 2.60172", \
            "0.13865, 0.163198, 0.213983, 0.312879, 0.528784, 1.11378, 2.653" \
          );
        }
      }
    }
  }
}
