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
  cell ("adx_nor2_1") {
    area : 18.768;
    cell_footprint : "adx_nor2";
    cell_leakage_power : 10.8597;
    leakage_power () {
      value : 0.0113614;
      when : "!A&!B";
    }
    leakage_power () {
      value : 18.8064;
      when : "!A&B";
    }
    leakage_power () {
      value : 22.37;
      when : "A&!B";
    }
    leakage_power () {
      value : 2.25101;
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
      capacitance : 0.00709855;
      direction : "input";
      fall_capacitance : 0.00709852;
      rise_capacitance : 0.00709859;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00774555;
      direction : "input";
      fall_capacitance : 0.00774553;
      rise_capacitance : 0.00774557;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B)";
      max_capacitance : 0.0860695;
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
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "-0.00609135, -0.00590491, -0.00559672, -0.00525161, -0.00499406, -0.00485067, -0.00478716", \
            "-0.00653502, -0.00631039, -0.00591053, -0.00538582, -0.00492157, -0.00461841, -0.00446668", \
            "-0.00714773, -0.00694091, -0.00652703, -0.00586407, -0.00512458, -0.00456467, -0.00424753", \
            "-0.00747316, -0.00735276, -0.00707744, -0.00652408, -0.00568404, -0.00485288, -0.00429462", \
            "-0.00626564, -0.00630985, -0.00635475, -0.00629096, -0.00590786, -0.00520255, -0.00451056", \
            "-0.000687859, -0.000954232, -0.00147992, -0.0023536, -0.00334815, -0.00396381, -0.00403753", \
            "0.0149277, 0.0144339, 0.0133832, 0.0113733, 0.0081203, 0.0041491, 0.000796239" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0237289, 0.0238146, 0.0239478, 0.0240956, 0.0242127, 0.0242818, 0.0243168", \
            "0.0234928, 0.0235928, 0.0237732, 0.0239896, 0.0241826, 0.0243065, 0.0243677", \
            "0.0233924, 0.023459, 0.0235935, 0.0238119, 0.0240593, 0.024248, 0.0243555", \
            "0.024035, 0.0240166, 0.0239931, 0.0240048, 0.0241015, 0.0242401, 0.0243484", \
            "0.0265434, 0.0264223, 0.0261776, 0.0257739, 0.025285, 0.0248905, 0.0246664", \
            "0.0333359, 0.0331066, 0.0326124, 0.0316811, 0.0302059, 0.0283837, 0.0267395", \
            "0.0499287, 0.0495877, 0.0488436, 0.0473365, 0.0446421, 0.0405326, 0.0355205" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "-0.000666701, -0.000646085, -0.000597917, -0.000487375, -0.000310177, -0.000126373, 2.19651e-05", \
            "-0.00104684, -0.00102893, -0.000991956, -0.000931242, -0.000752454, -0.000546279, -0.000385271", \
            "-0.00160254, -0.00156617, -0.00149295, -0.00137579, -0.00123704, -0.00100687, -0.000799998", \
            "-0.00202334, -0.00200249, -0.00193747, -0.00178971, -0.00158498, -0.00135816, -0.00110708", \
            "-0.000940294, -0.000980558, -0.00104649, -0.00112229, -0.00118255, -0.00117426, -0.00111233", \
            "0.00511126, 0.00493312, 0.00454451, 0.00380607, 0.00269199, 0.00146504, 0.000436796", \
            "0.0235814, 0.0232143, 0.0224045, 0.0207321, 0.0176956, 0.0132403, 0.00837355" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0351684, 0.0352619, 0.0354136, 0.0355915, 0.035737, 0.0358259, 0.03587", \
            "0.0347432, 0.0348558, 0.0350573, 0.0353343, 0.0355977, 0.0357751, 0.0358688", \
            "0.0343861, 0.0344721, 0.0346531, 0.034958, 0.0353333, 0.0356405, 0.035825", \
            "0.034285, 0.0343254, 0.0344133, 0.0346091, 0.0349555, 0.0353657, 0.0356818", \
            "0.0359399, 0.0358772, 0.0357587, 0.0355855, 0.035441, 0.0354684, 0.0356492", \
            "0.0435693, 0.043364, 0.0429263, 0.0420907, 0.0407669, 0.0391449, 0.0377358", \
            "0.064013, 0.0636852, 0.0629693, 0.0614998, 0.0587928, 0.0545271, 0.0490786" \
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
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0547223, 0.0596687, 0.07082, 0.0956258, 0.152016, 0.283017, 0.590837", \
            "0.0576409, 0.0626988, 0.0741591, 0.0996365, 0.156758, 0.288387, 0.596558", \
            "0.0657773, 0.0708283, 0.0823491, 0.108341, 0.166443, 0.298977, 0.607749", \
            "0.0870412, 0.0926333, 0.104516, 0.130061, 0.188543, 0.322045, 0.631649", \
            "0.118371, 0.126501, 0.144277, 0.179255, 0.243455, 0.376515, 0.686587", \
            "0.164077, 0.176107, 0.20183, 0.252826, 0.346557, 0.508279, 0.816972", \
            "0.237686, 0.254745, 0.29179, 0.365082, 0.500038, 0.73407, 1.12487" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.047335, 0.0528561, 0.0654739, 0.0943059, 0.160832, 0.316115, 0.681456", \
            "0.0493207, 0.0547673, 0.0674098, 0.0966554, 0.163531, 0.319092, 0.684471", \
            "0.0566679, 0.0618939, 0.0741617, 0.103177, 0.170239, 0.326139, 0.691519", \
            "0.0703449, 0.0772283, 0.0920066, 0.12117, 0.187496, 0.343022, 0.708523", \
            "0.0845866, 0.0937367, 0.113511, 0.153924, 0.231093, 0.385026, 0.748888", \
            "0.0999859, 0.112327, 0.138789, 0.192205, 0.295548, 0.48477, 0.847854", \
            "0.105878, 0.123718, 0.160591, 0.2344, 0.372498, 0.625536, 1.07829" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0335523, 0.0392163, 0.0526003, 0.0840293, 0.158267, 0.332509, 0.744197", \
            "0.0335029, 0.0392138, 0.0525262, 0.0841001, 0.158061, 0.332471, 0.744937", \
            "0.033497, 0.0392302, 0.0525369, 0.0841435, 0.158062, 0.332659, 0.744032", \
            "0.0414226, 0.0458045, 0.056641, 0.0849305, 0.158091, 0.332628, 0.744271", \
            "0.069178, 0.0751538, 0.0875524, 0.113417, 0.171255, 0.333141, 0.744369", \
            "0.122251, 0.130791, 0.148795, 0.184204, 0.249605, 0.381635, 0.749327", \
            "0.225098, 0.237579, 0.264352, 0.316578, 0.408508, 0.568406, 0.875688" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0671019, 0.0750425, 0.0933768, 0.13653, 0.237257, 0.472683, 1.02941", \
            "0.0664615, 0.0745204, 0.0931494, 0.136418, 0.237019, 0.472735, 1.02965", \
            "0.0666298, 0.0739996, 0.0919146, 0.135835, 0.236911, 0.473143, 1.02876", \
            "0.0843269, 0.0899361, 0.104304, 0.140995, 0.236168, 0.47303, 1.02955", \
            "0.105386, 0.115241, 0.137634, 0.17918, 0.259978, 0.475598, 1.0299", \
            "0.148596, 0.159802, 0.184257, 0.236685, 0.341921, 0.538052, 1.03905", \
            "0.242943, 0.257133, 0.288834, 0.351922, 0.477934, 0.72227, 1.18783" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0606339, 0.0639812, 0.0716236, 0.0888221, 0.127329, 0.214928, 0.418137", \
            "0.0637059, 0.0670769, 0.0747737, 0.0920182, 0.130603, 0.218259, 0.421509", \
            "0.0721842, 0.0755902, 0.0833553, 0.100743, 0.139522, 0.227352, 0.430704", \
            "0.0953778, 0.0988331, 0.1063, 0.123296, 0.162098, 0.250116, 0.453645", \
            "0.132384, 0.137404, 0.148558, 0.171887, 0.217171, 0.305192, 0.508386", \
            "0.179983, 0.187356, 0.203395, 0.237486, 0.304576, 0.425899, 0.638493", \
            "0.242694, 0.252858, 0.275216, 0.323821, 0.420504, 0.59866, 0.904619" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0779701, 0.0836197, 0.0964342, 0.125542, 0.192251, 0.347674, 0.712952", \
            "0.0802796, 0.0859411, 0.0990752, 0.12854, 0.195699, 0.351498, 0.716874", \
            "0.0873, 0.0929778, 0.105949, 0.135585, 0.203137, 0.359397, 0.724957", \
            "0.0992446, 0.105628, 0.119563, 0.149298, 0.21683, 0.3734, 0.739896", \
            "0.110123, 0.117932, 0.135356, 0.172142, 0.247063, 0.402665, 0.768677", \
            "0.133672, 0.143417, 0.164644, 0.208931, 0.298316, 0.47586, 0.840259", \
            "0.171932, 0.184974, 0.213419, 0.271981, 0.385101, 0.599626, 1.01642" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0508212, 0.0545211, 0.0634727, 0.0841455, 0.132537, 0.246739, 0.51549", \
            "0.0507242, 0.0545052, 0.0633685, 0.0840421, 0.132661, 0.246849, 0.515284", \
            "0.0498244, 0.0537492, 0.0628609, 0.0839149, 0.132614, 0.246744, 0.51558", \
            "0.0562948, 0.0594357, 0.0671665, 0.0858162, 0.132365, 0.246812, 0.515575", \
            "0.0888107, 0.0925684, 0.100766, 0.118003, 0.154403, 0.252873, 0.515257", \
            "0.149466, 0.154765, 0.166557, 0.190987, 0.237585, 0.324868, 0.540801", \
            "0.264578, 0.272548, 0.29104, 0.327007, 0.393733, 0.511674, 0.724119" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0696015, 0.0771327, 0.094981, 0.137215, 0.237125, 0.472525, 1.02871", \
            "0.0697807, 0.0771862, 0.0950016, 0.137302, 0.237185, 0.472456, 1.0281", \
            "0.0703599, 0.0778568, 0.0954146, 0.137426, 0.237367, 0.473526, 1.02875", \
            "0.0815569, 0.0879109, 0.102973, 0.141213, 0.237685, 0.473189, 1.02947", \
            "0.117404, 0.123517, 0.138785, 0.171649, 0.255654, 0.476813, 1.02964", \
            "0.173407, 0.17992, 0.195977, 0.23494, 0.32349, 0.521741, 1.03808", \
            "0.279916, 0.28813, 0.305648, 0.348167, 0.446417, 0.664978, 1.14498" \
          );
        }
      }
    }
  }
}
