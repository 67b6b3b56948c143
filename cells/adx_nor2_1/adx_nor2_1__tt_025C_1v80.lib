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
            "-0.00604683, -0.00586454, -0.00556322, -0.00522385, -0.00496897, -0.00482662, -0.00476356", \
            "-0.00649024, -0.00626999, -0.00587701, -0.00535806, -0.00489648, -0.00459436, -0.00444309", \
            "-0.0071238, -0.00691486, -0.00649802, -0.0058363, -0.00509949, -0.00454063, -0.00422393", \
            "-0.00746061, -0.00733896, -0.00706168, -0.00650276, -0.00565894, -0.00482883, -0.00427102", \
            "-0.0062594, -0.00630261, -0.0063465, -0.00627982, -0.00588988, -0.0051785, -0.00448696", \
            "-0.000685318, -0.000951396, -0.00147645, -0.00234627, -0.00334023, -0.00394792, -0.00401393", \
            "0.0149282, 0.0144345, 0.013384, 0.0113745, 0.00812236, 0.00416812, 0.000817658" \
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
            "0.024011, 0.0240937, 0.0242208, 0.0243591, 0.0244628, 0.0245211, 0.0245476", \
            "0.0236775, 0.0237771, 0.0239472, 0.0241622, 0.0243488, 0.024465, 0.0245221", \
            "0.0235223, 0.0235912, 0.0237277, 0.0239461, 0.0241903, 0.0243754, 0.0244789", \
            "0.0241186, 0.0241051, 0.0240906, 0.0241154, 0.0242156, 0.024353, 0.0244587", \
            "0.0265967, 0.0264801, 0.0262413, 0.0258491, 0.0253771, 0.0249938, 0.0247698", \
            "0.0333748, 0.0331483, 0.0326577, 0.0317325, 0.0302697, 0.0284658, 0.0268365", \
            "0.0499615, 0.0496213, 0.0488786, 0.0473754, 0.044687, 0.0405896, 0.0355956" \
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
            "-0.000144256, -0.000130422, -0.000101558, -4.59044e-05, 3.86641e-05, 0.000135142, 0.000221507", \
            "-0.000620761, -0.000601049, -0.000563306, -0.000503158, -0.000399057, -0.000282746, -0.000184957", \
            "-0.00127654, -0.00124071, -0.00117027, -0.00105442, -0.000908899, -0.000738471, -0.000597876", \
            "-0.00175376, -0.00172773, -0.00166241, -0.00152565, -0.00132369, -0.00110099, -0.000900927", \
            "-0.000693151, -0.000732554, -0.000805049, -0.000899395, -0.000969808, -0.000965498, -0.000905908", \
            "0.00540267, 0.00521694, 0.00481965, 0.00406281, 0.00291861, 0.00165008, 0.000601476", \
            "0.0239352, 0.0235674, 0.0227502, 0.0210645, 0.0180043, 0.0135069, 0.00857987" \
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
            "0.0354505, 0.0355409, 0.0356866, 0.0358555, 0.0359913, 0.0360726, 0.0361111", \
            "0.0349915, 0.0351006, 0.035295, 0.0355618, 0.0358134, 0.0359812, 0.0360679", \
            "0.0345701, 0.0346576, 0.034835, 0.0351347, 0.0355006, 0.0358014, 0.0359795", \
            "0.0344117, 0.0344531, 0.0345465, 0.0347447, 0.0350889, 0.0354952, 0.0358072", \
            "0.0360181, 0.0359565, 0.0358441, 0.0356795, 0.0355459, 0.0355793, 0.0357593", \
            "0.0436233, 0.0434199, 0.042985, 0.042156, 0.0408413, 0.0392336, 0.0378347", \
            "0.0640578, 0.0637307, 0.0630159, 0.0615498, 0.0588484, 0.054593, 0.0491576" \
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
