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
  cell ("adx_nor3_1") {
    area : 37.536;
    cell_leakage_power : 12.5979;
    leakage_power () {
      value : 0.0151432;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 27.4667;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 28.1871;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 3.30287;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 33.5218;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 3.37765;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 3.37621;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 1.53573;
      when : "A&B&C";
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
      capacitance : 0.00938917;
      direction : "input";
      fall_capacitance : 0.00965817;
      max_transition : 1.5;
      rise_capacitance : 0.00912017;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00930075;
      direction : "input";
      fall_capacitance : 0.00934483;
      max_transition : 1.5;
      rise_capacitance : 0.00925667;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.0103053;
      direction : "input";
      fall_capacitance : 0.0105524;
      max_transition : 1.5;
      rise_capacitance : 0.0100581;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      max_capacitance : 0.052195;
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
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "-0.00780007, -0.00764035, -0.00735349, -0.00699779, -0.00655513, -0.00624393, -0.00605261", \
            "-0.00853202, -0.00833126, -0.00797945, -0.00742567, -0.00678845, -0.00624298, -0.00590359", \
            "-0.00943027, -0.00922129, -0.00883559, -0.00816781, -0.00722858, -0.00629005, -0.0055267", \
            "-0.0102118, -0.0100522, -0.00976109, -0.0091847, -0.00819666, -0.00693124, -0.0057488", \
            "-0.00971897, -0.00967964, -0.00958703, -0.00937368, -0.0087817, -0.00778136, -0.00642503", \
            "-0.00535397, -0.00545614, -0.00566618, -0.00600687, -0.00640003, -0.00658467, -0.00648209", \
            "0.00957895, 0.00920243, 0.00857506, 0.00720531, 0.00547076, 0.00269285, -4.7711e-06" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0388158, 0.0385106, 0.0385266, 0.038503, 0.0386324, 0.038376, 0.0377744", \
            "0.0378814, 0.0385101, 0.0385587, 0.0385362, 0.0387149, 0.0384794, 0.0378893", \
            "0.0373814, 0.0381697, 0.0381828, 0.0381534, 0.0384094, 0.0381938, 0.0376356", \
            "0.0371687, 0.0385978, 0.0384962, 0.038219, 0.0384788, 0.0381235, 0.037521", \
            "0.0402304, 0.0400415, 0.0396094, 0.0386313, 0.0392855, 0.0383123, 0.0374652", \
            "0.0472126, 0.0475599, 0.0471832, 0.0464571, 0.0455406, 0.0440695, 0.0375143", \
            "0.0647642, 0.0644849, 0.0639284, 0.0551072, 0.0608691, 0.0574825, 0.0534426" \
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
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.00115482, 0.0011324, 0.00114708, 0.00117063, 0.00125, 0.00135577, 0.0014309", \
            "0.000276606, 0.000593681, 0.000628087, 0.000678956, 0.000865795, 0.00096446, 0.000992324", \
            "-0.00036171, -1.44295e-05, 4.46978e-05, 0.000171546, 0.000420008, 0.00067979, 0.000910822", \
            "-0.00143488, -0.00125246, -0.00114727, -0.000962969, -0.000572557, -0.000111335, 0.00036047", \
            "-0.00201418, -0.00175635, -0.00171668, -0.00161156, -0.00142087, -0.000806211, -0.000186397", \
            "0.00155279, 0.00183717, 0.00169836, 0.00145934, 0.000559838, 0.00036065, 0.000338818", \
            "0.01685, 0.0159648, 0.0154565, 0.0152695, 0.0138113, 0.0110732, 0.00830365" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0544615, 0.0544945, 0.0545208, 0.0545169, 0.0545941, 0.0544976, 0.0538981", \
            "0.0533359, 0.0546224, 0.0546644, 0.0547041, 0.0548145, 0.0547426, 0.0541746", \
            "0.0525948, 0.0542304, 0.0542714, 0.0543271, 0.0544991, 0.054488, 0.0539489", \
            "0.0537418, 0.0540636, 0.0540922, 0.0541225, 0.0543093, 0.0542973, 0.0537319", \
            "0.0539077, 0.0549632, 0.0548305, 0.0545265, 0.0536087, 0.0542238, 0.0533209", \
            "0.0606833, 0.060966, 0.0606919, 0.0601879, 0.056893, 0.0556589, 0.0534485", \
            "0.0788542, 0.0715973, 0.070928, 0.0771287, 0.0752048, 0.0721771, 0.0682334" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.00914524, 0.00912577, 0.00912055, 0.00910805, 0.0093272, 0.0094486, 0.0097067", \
            "0.00687994, 0.00804073, 0.00804168, 0.00803473, 0.00828862, 0.00842454, 0.00867071", \
            "0.00555343, 0.00685105, 0.00686165, 0.00688082, 0.00714748, 0.00733925, 0.00766526", \
            "0.00529835, 0.00580496, 0.00581454, 0.00582601, 0.00615506, 0.00640078, 0.00680072", \
            "0.00553005, 0.0055096, 0.00547196, 0.00540504, 0.00577838, 0.00597933, 0.00637056", \
            "0.0103548, 0.0108127, 0.0106326, 0.0102888, 0.0081997, 0.00805504, 0.00776392", \
            "0.0304461, 0.0295549, 0.0290871, 0.0281367, 0.0268076, 0.0240689, 0.0195584" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0715148, 0.0712307, 0.0712573, 0.0712456, 0.0714259, 0.0713676, 0.0713601", \
            "0.0684722, 0.0709936, 0.0710482, 0.0710842, 0.0713559, 0.071354, 0.0713801", \
            "0.0673397, 0.0701114, 0.0701994, 0.0702898, 0.0706377, 0.0707495, 0.0708991", \
            "0.0694878, 0.0700818, 0.0701216, 0.0701349, 0.070521, 0.0706709, 0.0709443", \
            "0.0705033, 0.0704623, 0.0703687, 0.0701008, 0.0702886, 0.0701009, 0.0703364", \
            "0.0769012, 0.0764882, 0.0762638, 0.0758429, 0.0732161, 0.0718425, 0.0701476", \
            "0.0986125, 0.0989104, 0.0984063, 0.0974005, 0.0951712, 0.0919536, 0.0874406" \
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
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.11, 0.115746, 0.127508, 0.152303, 0.203201, 0.310279, 0.539847", \
            "0.112196, 0.117962, 0.129916, 0.155179, 0.206918, 0.315032, 0.545396", \
            "0.118627, 0.124355, 0.136464, 0.162161, 0.215218, 0.32533, 0.557587", \
            "0.139172, 0.144595, 0.156366, 0.181612, 0.234933, 0.346531, 0.580957", \
            "0.19111, 0.197381, 0.210161, 0.235922, 0.287127, 0.39758, 0.632746", \
            "0.276975, 0.285853, 0.303912, 0.339877, 0.407963, 0.529443, 0.760158", \
            "0.426569, 0.439131, 0.464805, 0.515854, 0.611569, 0.781143, 1.06904" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0572392, 0.0609084, 0.0680933, 0.087466, 0.130785, 0.224663, 0.425989", \
            "0.0598298, 0.0633198, 0.0707838, 0.0897608, 0.133068, 0.227116, 0.428451", \
            "0.0672405, 0.0705044, 0.0786231, 0.0968553, 0.139665, 0.233644, 0.435069", \
            "0.0843412, 0.0886395, 0.0984803, 0.115835, 0.156408, 0.249371, 0.450266", \
            "0.0993194, 0.105461, 0.118414, 0.144353, 0.194145, 0.286581, 0.484899", \
            "0.107366, 0.115764, 0.133389, 0.168507, 0.235425, 0.358306, 0.56604", \
            "0.0824534, 0.0944762, 0.119422, 0.168539, 0.260805, 0.425461, 0.713829" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0758837, 0.0824616, 0.0959292, 0.125082, 0.188807, 0.327752, 0.629575", \
            "0.0760742, 0.0823561, 0.095881, 0.125139, 0.188723, 0.327885, 0.629517", \
            "0.0762032, 0.0822549, 0.0957882, 0.125018, 0.188965, 0.327991, 0.629543", \
            "0.0760984, 0.0817546, 0.0954771, 0.124853, 0.189057, 0.327975, 0.629587", \
            "0.0974225, 0.102208, 0.112217, 0.136466, 0.192963, 0.327938, 0.629569", \
            "0.159359, 0.166553, 0.179717, 0.206482, 0.258361, 0.365676, 0.635619", \
            "0.280112, 0.289811, 0.309243, 0.346771, 0.416469, 0.540309, 0.767797" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.115008, 0.122344, 0.137728, 0.1712, 0.241038, 0.38714, 0.694387", \
            "0.113972, 0.121473, 0.136988, 0.170372, 0.240582, 0.386946, 0.694346", \
            "0.112059, 0.119133, 0.134367, 0.168022, 0.238815, 0.386345, 0.694295", \
            "0.125867, 0.131563, 0.144724, 0.173602, 0.237989, 0.382963, 0.693921", \
            "0.161233, 0.170891, 0.189442, 0.211311, 0.265545, 0.393085, 0.69013", \
            "0.203462, 0.211671, 0.229225, 0.266003, 0.339846, 0.470611, 0.735936", \
            "0.319591, 0.330464, 0.35168, 0.393771, 0.474523, 0.629336, 0.92115" \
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
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.146134, 0.150134, 0.158795, 0.177367, 0.216655, 0.299735, 0.476811", \
            "0.149599, 0.153565, 0.162339, 0.180977, 0.220368, 0.303564, 0.480729", \
            "0.157878, 0.161976, 0.170932, 0.189794, 0.229539, 0.313166, 0.490715", \
            "0.178172, 0.182367, 0.191479, 0.210572, 0.250802, 0.335206, 0.513623", \
            "0.232843, 0.236964, 0.245497, 0.264123, 0.304047, 0.388494, 0.567426", \
            "0.338631, 0.344467, 0.356369, 0.381199, 0.430302, 0.522146, 0.698788", \
            "0.511003, 0.519138, 0.535888, 0.570606, 0.639707, 0.769213, 0.999352" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.112048, 0.1166, 0.126039, 0.146663, 0.191257, 0.285877, 0.488654", \
            "0.113156, 0.119185, 0.128336, 0.149208, 0.19417, 0.288718, 0.491648", \
            "0.119132, 0.125239, 0.134317, 0.155707, 0.200837, 0.295643, 0.498771", \
            "0.130406, 0.136075, 0.146462, 0.167839, 0.212867, 0.30825, 0.511457", \
            "0.138675, 0.145436, 0.157752, 0.183923, 0.235817, 0.334181, 0.536748", \
            "0.147542, 0.155197, 0.170475, 0.201855, 0.263076, 0.380669, 0.598286", \
            "0.141008, 0.150752, 0.171045, 0.212136, 0.291482, 0.437691, 0.703791" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.122872, 0.127939, 0.138516, 0.162224, 0.212247, 0.320655, 0.555751", \
            "0.12264, 0.128027, 0.138302, 0.162206, 0.212142, 0.320612, 0.555783", \
            "0.122738, 0.128206, 0.138741, 0.162072, 0.212165, 0.320771, 0.5558", \
            "0.122739, 0.12796, 0.138742, 0.161795, 0.212321, 0.320832, 0.555744", \
            "0.13399, 0.138801, 0.148209, 0.168589, 0.215069, 0.32059, 0.555769", \
            "0.204431, 0.209042, 0.218927, 0.23901, 0.278117, 0.362509, 0.568277", \
            "0.34042, 0.346989, 0.36056, 0.388695, 0.442066, 0.540225, 0.720003" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.136961, 0.143131, 0.156404, 0.185459, 0.249896, 0.38991, 0.694602", \
            "0.136476, 0.143044, 0.156407, 0.185567, 0.249831, 0.389922, 0.694612", \
            "0.137103, 0.143499, 0.156811, 0.185821, 0.24987, 0.389944, 0.694612", \
            "0.146072, 0.151265, 0.163407, 0.190322, 0.251902, 0.390343, 0.694625", \
            "0.188076, 0.192129, 0.201475, 0.223566, 0.276723, 0.403223, 0.695845", \
            "0.254076, 0.258811, 0.271301, 0.297868, 0.355348, 0.470771, 0.735086", \
            "0.390455, 0.396136, 0.40898, 0.436534, 0.497073, 0.626072, 0.89397" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.112399, 0.115489, 0.12229, 0.136457, 0.1658, 0.225354, 0.347373", \
            "0.114784, 0.117914, 0.124782, 0.138914, 0.168285, 0.227834, 0.34985", \
            "0.122725, 0.125923, 0.132874, 0.146949, 0.176307, 0.235916, 0.357974", \
            "0.144873, 0.148093, 0.154816, 0.16896, 0.19816, 0.257852, 0.380042", \
            "0.202845, 0.206042, 0.213074, 0.22651, 0.25405, 0.312281, 0.434087", \
            "0.296118, 0.300628, 0.310192, 0.329608, 0.368003, 0.43948, 0.565785", \
            "0.432714, 0.439052, 0.451854, 0.479023, 0.53284, 0.63516, 0.817267" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.141244, 0.145211, 0.155538, 0.176398, 0.221307, 0.316211, 0.520236", \
            "0.138853, 0.147858, 0.158532, 0.179573, 0.224682, 0.319832, 0.524004", \
            "0.144838, 0.1543, 0.165286, 0.186518, 0.232021, 0.327794, 0.532483", \
            "0.160109, 0.166683, 0.176794, 0.198321, 0.244465, 0.340535, 0.545912", \
            "0.171541, 0.177057, 0.189163, 0.213267, 0.263251, 0.36012, 0.565515", \
            "0.180176, 0.186888, 0.200709, 0.228382, 0.282886, 0.392943, 0.605821", \
            "0.190933, 0.198843, 0.215844, 0.250411, 0.31785, 0.444975, 0.684989" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.120661, 0.124713, 0.131702, 0.147155, 0.181291, 0.253144, 0.40762", \
            "0.120254, 0.124129, 0.130898, 0.146642, 0.180997, 0.253011, 0.407552", \
            "0.118977, 0.122608, 0.129408, 0.145926, 0.180273, 0.252696, 0.4074", \
            "0.1151, 0.118356, 0.12613, 0.142716, 0.177859, 0.251798, 0.407087", \
            "0.135898, 0.138565, 0.144536, 0.157793, 0.187154, 0.254071, 0.406004", \
            "0.212411, 0.216316, 0.22287, 0.23811, 0.266282, 0.320138, 0.442402", \
            "0.358756, 0.363878, 0.374187, 0.395024, 0.434569, 0.506279, 0.634342" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.137586, 0.143299, 0.15664, 0.185952, 0.249807, 0.389896, 0.694511", \
            "0.138162, 0.143501, 0.156724, 0.185986, 0.249763, 0.389865, 0.69453", \
            "0.139364, 0.144254, 0.157191, 0.186292, 0.250025, 0.389848, 0.694584", \
            "0.143914, 0.148901, 0.161427, 0.189076, 0.251224, 0.390231, 0.694537", \
            "0.174576, 0.179112, 0.189296, 0.212198, 0.267495, 0.397386, 0.695195", \
            "0.240724, 0.245009, 0.25521, 0.27889, 0.333088, 0.449543, 0.723085", \
            "0.377095, 0.381271, 0.391456, 0.414192, 0.466325, 0.585313, 0.849232" \
          );
        }
      }
    }
  }
}
