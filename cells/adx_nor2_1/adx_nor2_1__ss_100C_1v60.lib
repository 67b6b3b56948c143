library ("adx_ss_100C_1v60") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "ss_100C_1v60";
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
  cell ("adx_nor2_1") {
    area : 18.768;
    cell_leakage_power : 15.9204;
    leakage_power () {
      value : 0.0377109;
      when : "!A&!B";
    }
    leakage_power () {
      value : 26.9013;
      when : "!A&B";
    }
    leakage_power () {
      value : 31.853;
      when : "A&!B";
    }
    leakage_power () {
      value : 4.88976;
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
      capacitance : 0.00676281;
      direction : "input";
      fall_capacitance : 0.00696162;
      max_transition : 5.0;
      rise_capacitance : 0.006564;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00731653;
      direction : "input";
      fall_capacitance : 0.00753581;
      max_transition : 5.0;
      rise_capacitance : 0.00709725;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B)";
      max_capacitance : 0.175486;
      max_transition : 5.0;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "-0.00452629, -0.00438253, -0.00413034, -0.00390437, -0.00376648, -0.00368334, -0.00357845", \
            "-0.00497384, -0.00477654, -0.00442138, -0.00402842, -0.00373584, -0.0035643, -0.0033763", \
            "-0.0058684, -0.0056325, -0.00516805, -0.00449083, -0.00385771, -0.00347406, -0.00312955", \
            "-0.00615782, -0.00607291, -0.00583093, -0.00522219, -0.00434262, -0.00362742, -0.00316822", \
            "-0.00444021, -0.00436442, -0.00468858, -0.00481474, -0.00452872, -0.00395557, -0.00331838", \
            "0.00410813, 0.00354694, 0.00277648, 0.00133716, -0.000567029, -0.00199142, -0.00236349", \
            "0.0304714, 0.0298285, 0.028428, 0.0254341, 0.0200458, 0.0127588, 0.00589272" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.018873, 0.0186625, 0.018741, 0.0187949, 0.0187312, 0.0183192, 0.0172372", \
            "0.0182745, 0.0184903, 0.0186283, 0.018769, 0.0187576, 0.0183816, 0.0172443", \
            "0.0180193, 0.0182747, 0.0184436, 0.018521, 0.0186616, 0.0183204, 0.0172282", \
            "0.018646, 0.0185668, 0.0183672, 0.0183815, 0.0185367, 0.0181528, 0.0165675", \
            "0.0213889, 0.0192429, 0.0210411, 0.020502, 0.0198753, 0.0171342, 0.016164", \
            "0.0291403, 0.0303648, 0.029721, 0.0284076, 0.0261919, 0.0233873, 0.0213426", \
            "0.055297, 0.0564553, 0.0554698, 0.0532821, 0.0490243, 0.0429591, 0.0337699" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "-0.000113764, -0.000114308, -9.85355e-05, -7.32758e-05, -9.5499e-06, 6.67144e-05, 0.000212246", \
            "-0.000850571, -0.000687835, -0.000684517, -0.00062637, -0.000538741, -0.00045053, -0.000167787", \
            "-0.00175336, -0.00152244, -0.00145643, -0.00131915, -0.00114297, -0.000989757, -0.000779258", \
            "-0.00213808, -0.00202539, -0.0019709, -0.00178754, -0.00155125, -0.00126958, -0.00104352", \
            "-0.000609778, -0.000594478, -0.000733773, -0.000878926, -0.00118347, -0.00115325, -0.00102239", \
            "0.00884086, 0.0087491, 0.00816094, 0.00691858, 0.00485664, 0.00259923, 0.00106666", \
            "0.041537, 0.0410714, 0.0399304, 0.0372851, 0.0319821, 0.0235934, 0.0145596" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0288751, 0.0286573, 0.0287131, 0.0288172, 0.0288848, 0.0288048, 0.0287291", \
            "0.0278794, 0.0283835, 0.0285426, 0.0287454, 0.0289042, 0.0288507, 0.0287673", \
            "0.0274002, 0.0280521, 0.0282174, 0.0285118, 0.028802, 0.0288362, 0.0287418", \
            "0.027603, 0.0277762, 0.0278081, 0.0280101, 0.0281788, 0.0285285, 0.0286151", \
            "0.0301096, 0.0300466, 0.0298103, 0.0294509, 0.0280248, 0.0281579, 0.02841", \
            "0.0411654, 0.040862, 0.0402324, 0.038927, 0.0366967, 0.0338003, 0.0316595", \
            "0.073125, 0.0741787, 0.0731584, 0.0708489, 0.0662692, 0.0581781, 0.0494748" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0824898, 0.0918784, 0.115419, 0.174645, 0.328374, 0.734532, 1.81208", \
            "0.0867976, 0.0963961, 0.120673, 0.181117, 0.336027, 0.742846, 1.82025", \
            "0.101689, 0.111174, 0.136013, 0.198536, 0.355777, 0.764209, 1.84227", \
            "0.147799, 0.159259, 0.186372, 0.248443, 0.40743, 0.818128, 1.89808", \
            "0.22776, 0.246851, 0.291052, 0.384154, 0.560655, 0.970819, 2.05198", \
            "0.374358, 0.404697, 0.475443, 0.62463, 0.910208, 1.41941, 2.49379", \
            "0.683033, 0.729415, 0.838523, 1.07117, 1.52337, 2.34245, 3.76403" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0738986, 0.0839757, 0.111056, 0.181864, 0.366846, 0.854299, 2.14334", \
            "0.0750239, 0.0863576, 0.113398, 0.185191, 0.370675, 0.858286, 2.14699", \
            "0.0882491, 0.0979311, 0.125646, 0.196942, 0.383262, 0.871128, 2.15988", \
            "0.114173, 0.128731, 0.162412, 0.234829, 0.420307, 0.907676, 2.19252", \
            "0.135696, 0.156823, 0.206876, 0.316448, 0.533169, 1.0091, 2.2942", \
            "0.136556, 0.167737, 0.240794, 0.39886, 0.721328, 1.3367, 2.62737", \
            "0.031424, 0.0793779, 0.191401, 0.429947, 0.900424, 1.80686, 3.50604" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0528523, 0.0630442, 0.0920281, 0.169011, 0.374539, 0.920002, 2.36901", \
            "0.0525873, 0.0631981, 0.0920207, 0.169109, 0.374558, 0.919983, 2.36903", \
            "0.0529289, 0.0640031, 0.0925799, 0.169283, 0.374532, 0.919994, 2.36899", \
            "0.0712882, 0.0789302, 0.101273, 0.170858, 0.374454, 0.919999, 2.36904", \
            "0.135472, 0.148564, 0.179134, 0.244156, 0.402186, 0.919945, 2.36897", \
            "0.278768, 0.300752, 0.350303, 0.450993, 0.643329, 1.04876, 2.37077", \
            "0.603739, 0.640397, 0.724872, 0.893579, 1.19972, 1.74304, 2.81483" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.105471, 0.120749, 0.160878, 0.265657, 0.542307, 1.27552, 3.22236", \
            "0.104692, 0.120206, 0.160462, 0.265443, 0.542309, 1.27551, 3.22234", \
            "0.104661, 0.118346, 0.158613, 0.265181, 0.542214, 1.2755, 3.22234", \
            "0.142884, 0.152801, 0.182352, 0.272263, 0.541737, 1.27552, 3.22236", \
            "0.186129, 0.207335, 0.2584, 0.369805, 0.590636, 1.27596, 3.22234", \
            "0.313337, 0.340357, 0.404057, 0.547004, 0.849068, 1.4547, 3.2309", \
            "0.601712, 0.642962, 0.73979, 0.942996, 1.34875, 2.17028, 3.79652" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0993379, 0.106523, 0.123943, 0.168027, 0.27888, 0.565278, 1.31894", \
            "0.103332, 0.110425, 0.127977, 0.172134, 0.28304, 0.56947, 1.3229", \
            "0.119417, 0.126194, 0.144083, 0.188554, 0.299916, 0.586606, 1.33981", \
            "0.170989, 0.178236, 0.195821, 0.239654, 0.351381, 0.63855, 1.39243", \
            "0.269175, 0.280779, 0.309026, 0.373005, 0.503822, 0.789567, 1.54274", \
            "0.422003, 0.439996, 0.484595, 0.587313, 0.801515, 1.20601, 1.97551", \
            "0.687235, 0.714287, 0.781456, 0.938943, 1.2752, 1.92828, 3.09967" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.122336, 0.132613, 0.160056, 0.230888, 0.416674, 0.906439, 2.20497", \
            "0.123343, 0.135247, 0.163739, 0.235478, 0.422014, 0.912165, 2.21028", \
            "0.13428, 0.147978, 0.175739, 0.248973, 0.436588, 0.92777, 2.22667", \
            "0.158191, 0.172507, 0.204075, 0.27763, 0.465747, 0.958583, 2.2588", \
            "0.179236, 0.196888, 0.239153, 0.336134, 0.545348, 1.03473, 2.33396", \
            "0.209997, 0.233918, 0.291482, 0.420337, 0.69386, 1.26812, 2.56135", \
            "0.206314, 0.241585, 0.326973, 0.51665, 0.902731, 1.66538, 3.22254" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0849554, 0.0921177, 0.113013, 0.166753, 0.308903, 0.684406, 1.68126", \
            "0.0848724, 0.0917585, 0.113085, 0.166652, 0.30889, 0.684425, 1.68119", \
            "0.0835839, 0.091749, 0.112408, 0.166664, 0.308808, 0.684507, 1.68118", \
            "0.0958833, 0.102323, 0.120197, 0.169297, 0.308649, 0.684501, 1.68123", \
            "0.173546, 0.181614, 0.202618, 0.249301, 0.354492, 0.688516, 1.68124", \
            "0.340208, 0.354911, 0.389347, 0.462928, 0.60799, 0.889326, 1.71737", \
            "0.715936, 0.741592, 0.800749, 0.925927, 1.16209, 1.58596, 2.36937" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.108674, 0.12328, 0.161962, 0.266069, 0.542215, 1.27546, 3.22237", \
            "0.109028, 0.123447, 0.162098, 0.266105, 0.542208, 1.27547, 3.22232", \
            "0.110399, 0.124352, 0.162729, 0.266026, 0.542316, 1.27551, 3.22232", \
            "0.138253, 0.14822, 0.179258, 0.272544, 0.542355, 1.2755, 3.22233", \
            "0.224032, 0.235971, 0.269096, 0.35447, 0.582905, 1.27729, 3.22235", \
            "0.384757, 0.398778, 0.437403, 0.540656, 0.798147, 1.41705, 3.23654", \
            "0.731084, 0.750327, 0.802238, 0.934479, 1.24886, 1.98033, 3.66127" \
          );
        }
      }
    }
  }
}
