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
      capacitance : 0.00949374;
      direction : "input";
      fall_capacitance : 0.00949331;
      rise_capacitance : 0.00949418;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00958866;
      direction : "input";
      fall_capacitance : 0.0095881;
      rise_capacitance : 0.00958922;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.0103897;
      direction : "input";
      fall_capacitance : 0.0103894;
      rise_capacitance : 0.0103901;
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
            "-0.00819583, -0.00802951, -0.00771622, -0.00726171, -0.00679702, -0.00646994, -0.00627477", \
            "-0.00871223, -0.00850522, -0.00813772, -0.00755883, -0.00687061, -0.006289, -0.00589429", \
            "-0.00951728, -0.00931163, -0.00892914, -0.00826155, -0.00731832, -0.00635272, -0.00559873", \
            "-0.0102008, -0.0100406, -0.00974715, -0.00917445, -0.0081972, -0.0069389, -0.00574906", \
            "-0.00970629, -0.00966694, -0.00957294, -0.00936014, -0.00877475, -0.00777753, -0.00642261", \
            "-0.00533568, -0.00543949, -0.00565267, -0.00599605, -0.00638678, -0.00655938, -0.00646516", \
            "0.00959687, 0.00922102, 0.00859337, 0.00721339, 0.00548428, 0.00271189, 1.73226e-05" \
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
            "0.0387013, 0.0386581, 0.0386746, 0.0386178, 0.0387625, 0.0384735, 0.0378312", \
            "0.0378004, 0.0384319, 0.0384647, 0.038433, 0.0386355, 0.0383758, 0.0377575", \
            "0.0374554, 0.0382615, 0.0382785, 0.0382171, 0.0384743, 0.0382171, 0.0376225", \
            "0.0371249, 0.0385765, 0.0384854, 0.0382153, 0.0384796, 0.0380637, 0.037421", \
            "0.0402053, 0.0400163, 0.0395801, 0.0385458, 0.039204, 0.0381522, 0.0372896", \
            "0.0471961, 0.0475515, 0.0471859, 0.0464543, 0.0455447, 0.0440732, 0.0369836", \
            "0.0647736, 0.0644947, 0.0639424, 0.054971, 0.060881, 0.057466, 0.0534528" \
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
            "0.000723728, 0.00072649, 0.000741122, 0.0007626, 0.000859039, 0.00093139, 0.00101526", \
            "0.00021803, 0.000538009, 0.000568273, 0.000616618, 0.000752033, 0.000864321, 0.000979062", \
            "-0.000431895, -6.06917e-05, 4.18421e-06, 0.000117725, 0.00036031, 0.000599656, 0.000824976", \
            "-0.00132413, -0.0011476, -0.00105593, -0.00088077, -0.000501704, -5.21826e-05, 0.000406659", \
            "-0.00199328, -0.00173267, -0.00169054, -0.00159534, -0.00139646, -0.000790442, -0.000182829", \
            "0.00155414, 0.00184214, 0.00170676, 0.00146107, 0.000567856, 0.000387658, 0.000357387", \
            "0.0168641, 0.0159699, 0.0154607, 0.0152824, 0.0138214, 0.0110892, 0.00832775" \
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
            "0.0547503, 0.0547604, 0.0547784, 0.054776, 0.0548381, 0.0547241, 0.0540732", \
            "0.0532713, 0.0545687, 0.0546066, 0.0546349, 0.0547392, 0.0546554, 0.0540113", \
            "0.0526515, 0.0543033, 0.0543538, 0.0544033, 0.0545634, 0.0545186, 0.0538784", \
            "0.0537644, 0.0540882, 0.0541136, 0.0541222, 0.0543115, 0.054269, 0.0535911", \
            "0.0538954, 0.0549691, 0.0548392, 0.0545264, 0.0535147, 0.0541812, 0.0531228", \
            "0.0606719, 0.0609653, 0.0606962, 0.0601934, 0.0566467, 0.0552876, 0.05287", \
            "0.0788753, 0.0714095, 0.0707246, 0.0771485, 0.0752233, 0.0721618, 0.0682464" \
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
            "0.00857757, 0.0085573, 0.00855174, 0.00853874, 0.0087486, 0.00887841, 0.00915161", \
            "0.00671158, 0.0078731, 0.00786931, 0.00785945, 0.00807885, 0.00821597, 0.00849685", \
            "0.00562001, 0.00692252, 0.00692492, 0.00692605, 0.00717724, 0.00734235, 0.00765205", \
            "0.00536657, 0.00587295, 0.00588007, 0.00589167, 0.00620908, 0.00643777, 0.00682373", \
            "0.00553192, 0.00551423, 0.00547902, 0.00541288, 0.00578366, 0.00597616, 0.00637779", \
            "0.0103567, 0.00808057, 0.0106369, 0.0102906, 0.0082024, 0.00806347, 0.00778174", \
            "0.0304652, 0.0295761, 0.0291051, 0.0281541, 0.0268217, 0.0240854, 0.0195776" \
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
            "0.0711643, 0.071171, 0.0711998, 0.0712023, 0.0714008, 0.0713436, 0.0713048", \
            "0.0683148, 0.0708453, 0.0709029, 0.0709543, 0.0712209, 0.0712213, 0.0712274", \
            "0.0674876, 0.0703995, 0.0704696, 0.0705496, 0.070896, 0.0709785, 0.0710695", \
            "0.0694382, 0.0700075, 0.0700435, 0.0700643, 0.0704274, 0.0705325, 0.0707419", \
            "0.0705081, 0.0704644, 0.0703629, 0.0700759, 0.0702777, 0.070036, 0.0702299", \
            "0.0769015, 0.0708635, 0.076263, 0.0758463, 0.0729562, 0.0714666, 0.0695562", \
            "0.0986429, 0.0989383, 0.098441, 0.0974336, 0.0952016, 0.0919801, 0.0873489" \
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
            "0.110271, 0.115942, 0.127851, 0.152591, 0.203578, 0.310779, 0.540472", \
            "0.112274, 0.118034, 0.130182, 0.155491, 0.207515, 0.3159, 0.54656", \
            "0.118625, 0.124348, 0.136593, 0.162317, 0.215572, 0.325827, 0.558331", \
            "0.139081, 0.144556, 0.156359, 0.181647, 0.235068, 0.346691, 0.581249", \
            "0.19122, 0.197372, 0.210222, 0.235933, 0.287153, 0.397598, 0.632908", \
            "0.276896, 0.285626, 0.30363, 0.339839, 0.40789, 0.529477, 0.76027", \
            "0.426163, 0.438726, 0.464395, 0.515559, 0.611296, 0.780867, 1.06892" \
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
            "0.055762, 0.0596624, 0.0682236, 0.087604, 0.130721, 0.224774, 0.426242", \
            "0.058335, 0.0622392, 0.0707206, 0.0900681, 0.133199, 0.227568, 0.429178", \
            "0.0662447, 0.0699036, 0.0782171, 0.0970084, 0.139846, 0.234121, 0.435791", \
            "0.0835787, 0.0881216, 0.0977907, 0.115754, 0.156256, 0.24961, 0.450697", \
            "0.0991985, 0.10539, 0.118271, 0.144175, 0.194054, 0.286598, 0.485071", \
            "0.107181, 0.115638, 0.133428, 0.168474, 0.235415, 0.358297, 0.566023", \
            "0.0821609, 0.0942123, 0.118982, 0.168548, 0.260704, 0.425428, 0.71393" \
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
            "0.0752008, 0.0813373, 0.0951054, 0.12467, 0.188804, 0.328199, 0.630201", \
            "0.0750135, 0.0813176, 0.094933, 0.124549, 0.188886, 0.327833, 0.630024", \
            "0.0750222, 0.0813556, 0.0948795, 0.124587, 0.188863, 0.328012, 0.630029", \
            "0.0749362, 0.0812349, 0.0949955, 0.124477, 0.188627, 0.328083, 0.629825", \
            "0.0965918, 0.101229, 0.111806, 0.135931, 0.1928, 0.327931, 0.629687", \
            "0.159649, 0.166111, 0.179325, 0.206084, 0.258571, 0.366024, 0.6361", \
            "0.280437, 0.290493, 0.309596, 0.347211, 0.416415, 0.540755, 0.768609" \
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
            "0.11513, 0.12251, 0.138217, 0.171429, 0.241086, 0.386933, 0.695712", \
            "0.113944, 0.121409, 0.137186, 0.170497, 0.24089, 0.387363, 0.694948", \
            "0.111874, 0.118838, 0.134453, 0.168003, 0.239215, 0.38612, 0.695181", \
            "0.125218, 0.131129, 0.144193, 0.173265, 0.237538, 0.383428, 0.695273", \
            "0.160762, 0.170462, 0.189035, 0.210676, 0.265341, 0.393604, 0.690391", \
            "0.203452, 0.212106, 0.228801, 0.265915, 0.33971, 0.47086, 0.737331", \
            "0.321422, 0.331191, 0.35257, 0.39436, 0.475013, 0.629746, 0.921828" \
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
            "0.146517, 0.150567, 0.159266, 0.177802, 0.21706, 0.300141, 0.477261", \
            "0.150205, 0.154288, 0.163042, 0.181675, 0.221072, 0.304292, 0.481517", \
            "0.158343, 0.162482, 0.171356, 0.190226, 0.230007, 0.313682, 0.491322", \
            "0.178435, 0.182613, 0.191598, 0.210716, 0.250941, 0.335377, 0.513858", \
            "0.232941, 0.23699, 0.245529, 0.264166, 0.304076, 0.38851, 0.567469", \
            "0.338879, 0.344584, 0.35653, 0.381348, 0.430326, 0.52216, 0.698778", \
            "0.510948, 0.518933, 0.535763, 0.570536, 0.639535, 0.769202, 0.999202" \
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
            "0.111077, 0.115777, 0.125717, 0.146727, 0.191322, 0.286094, 0.488955", \
            "0.11251, 0.118248, 0.128271, 0.149435, 0.194184, 0.289172, 0.492331", \
            "0.118393, 0.124307, 0.134343, 0.155732, 0.200763, 0.295962, 0.499023", \
            "0.130101, 0.135498, 0.145761, 0.167394, 0.212841, 0.308353, 0.511792", \
            "0.138315, 0.144795, 0.157489, 0.183523, 0.235735, 0.334126, 0.537006", \
            "0.147559, 0.154967, 0.170368, 0.201689, 0.262976, 0.3806, 0.598304", \
            "0.140877, 0.150515, 0.170903, 0.212084, 0.291448, 0.437722, 0.703886" \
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
            "0.122173, 0.127359, 0.138191, 0.161541, 0.212033, 0.320737, 0.555911", \
            "0.122267, 0.127356, 0.138189, 0.161576, 0.212033, 0.320738, 0.556017", \
            "0.12216, 0.127374, 0.138138, 0.161547, 0.211962, 0.32073, 0.555793", \
            "0.122088, 0.127081, 0.138079, 0.161497, 0.211831, 0.320714, 0.555918", \
            "0.133498, 0.13795, 0.147413, 0.168157, 0.214784, 0.320477, 0.555878", \
            "0.203659, 0.208345, 0.218041, 0.238347, 0.278166, 0.362778, 0.568527", \
            "0.340177, 0.346768, 0.360808, 0.388667, 0.442165, 0.540075, 0.720455" \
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
            "0.136861, 0.143017, 0.156463, 0.185642, 0.250043, 0.390161, 0.695525", \
            "0.13701, 0.142945, 0.156482, 0.185554, 0.250019, 0.390328, 0.695311", \
            "0.137175, 0.143406, 0.156493, 0.185613, 0.249748, 0.390413, 0.695639", \
            "0.146175, 0.151074, 0.163397, 0.190527, 0.251788, 0.390844, 0.694735", \
            "0.187886, 0.191506, 0.201024, 0.223552, 0.276639, 0.402994, 0.696502", \
            "0.253777, 0.259338, 0.271285, 0.297363, 0.35549, 0.470998, 0.73534", \
            "0.390862, 0.39718, 0.409521, 0.436834, 0.497561, 0.626627, 0.895332" \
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
            "0.112796, 0.11594, 0.122672, 0.136836, 0.166046, 0.22558, 0.347604", \
            "0.115511, 0.118656, 0.125409, 0.13955, 0.16877, 0.228321, 0.350352", \
            "0.123537, 0.126684, 0.133458, 0.147603, 0.176853, 0.236455, 0.358532", \
            "0.14528, 0.148435, 0.155124, 0.169238, 0.198439, 0.258055, 0.380246", \
            "0.203394, 0.206578, 0.213206, 0.226849, 0.254093, 0.312316, 0.43409", \
            "0.296513, 0.300946, 0.310284, 0.329629, 0.36793, 0.439559, 0.565754", \
            "0.432558, 0.438691, 0.451874, 0.478821, 0.53277, 0.635012, 0.817076" \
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
            "0.140171, 0.144895, 0.15492, 0.176039, 0.221339, 0.316476, 0.520623", \
            "0.137818, 0.147649, 0.157908, 0.179209, 0.224846, 0.320241, 0.524546", \
            "0.143869, 0.154313, 0.164583, 0.186133, 0.232097, 0.328034, 0.532994", \
            "0.159134, 0.165861, 0.176196, 0.197843, 0.244232, 0.340562, 0.546182", \
            "0.171136, 0.176714, 0.188696, 0.213094, 0.263069, 0.359926, 0.565746", \
            "0.1798, 0.184629, 0.200389, 0.228367, 0.282778, 0.392908, 0.605842", \
            "0.190711, 0.198695, 0.215789, 0.250305, 0.317869, 0.444996, 0.685144" \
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
            "0.1201, 0.123626, 0.131068, 0.146633, 0.18067, 0.252941, 0.407829", \
            "0.119467, 0.123012, 0.130452, 0.14635, 0.180407, 0.252747, 0.407754", \
            "0.118097, 0.121487, 0.129291, 0.145392, 0.179759, 0.252254, 0.407658", \
            "0.113923, 0.117437, 0.125167, 0.141856, 0.177537, 0.251575, 0.407268", \
            "0.134553, 0.137467, 0.143549, 0.157083, 0.186777, 0.253564, 0.406335", \
            "0.211981, 0.215506, 0.222283, 0.237093, 0.265933, 0.320127, 0.443047", \
            "0.358834, 0.363781, 0.373868, 0.394561, 0.434399, 0.506297, 0.634669" \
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
            "0.137539, 0.143746, 0.157004, 0.185986, 0.250026, 0.390374, 0.695019", \
            "0.138165, 0.143716, 0.15704, 0.186275, 0.250001, 0.390511, 0.695305", \
            "0.139257, 0.144464, 0.157549, 0.186271, 0.250261, 0.390481, 0.695846", \
            "0.143633, 0.148727, 0.161069, 0.188803, 0.25129, 0.390714, 0.694825", \
            "0.174294, 0.178882, 0.188863, 0.21216, 0.267622, 0.397287, 0.695259", \
            "0.240546, 0.24715, 0.255117, 0.278568, 0.333485, 0.449689, 0.724172", \
            "0.377619, 0.381717, 0.392093, 0.41438, 0.467012, 0.585878, 0.850624" \
          );
        }
      }
    }
  }
}
