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
    cell_footprint : "adx_nor3";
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
            "-0.00822991, -0.00805467, -0.00774135, -0.00728676, -0.0068303, -0.00650752, -0.00632756", \
            "-0.00872788, -0.00853047, -0.00816296, -0.00758376, -0.00690371, -0.00632606, -0.00594613", \
            "-0.00953195, -0.00933674, -0.00895414, -0.00828632, -0.00735126, -0.00638835, -0.00564836", \
            "-0.0102071, -0.0100656, -0.0097719, -0.00919824, -0.00823127, -0.00696903, -0.00579219", \
            "-0.00972794, -0.00968724, -0.00958808, -0.00934939, -0.00879719, -0.00777514, -0.00644029", \
            "-0.00537668, -0.00549007, -0.00570262, -0.00604502, -0.00645344, -0.00664292, -0.00627882", \
            "0.00943093, 0.00912058, 0.00849512, 0.00730766, 0.00531701, 0.00261566, -0.000133525" \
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
            "0.0387014, 0.0387415, 0.0387982, 0.0388761, 0.0389566, 0.0390165, 0.0390429", \
            "0.038403, 0.0385245, 0.0386026, 0.0387173, 0.0388453, 0.0389509, 0.0390151", \
            "0.038243, 0.0383828, 0.0384557, 0.0385743, 0.0387268, 0.038872, 0.0389737", \
            "0.038785, 0.0388049, 0.038807, 0.0388257, 0.0388697, 0.0389382, 0.0390031", \
            "0.041073, 0.0410054, 0.0408624, 0.0406147, 0.0402657, 0.0398904, 0.0395745", \
            "0.0477991, 0.0476314, 0.047288, 0.04664, 0.045574, 0.0441147, 0.0425306", \
            "0.0647616, 0.064506, 0.0639566, 0.0628647, 0.0608804, 0.0577178, 0.0534931" \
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
            "0.000695071, 0.000839652, 0.000855787, 0.000880506, 0.00093834, 0.00100709, 0.00109106", \
            "0.000396672, 0.000653658, 0.000685519, 0.000766136, 0.000857687, 0.000960079, 0.00106693", \
            "-0.000122057, 6.11004e-05, 0.000157022, 0.000274606, 0.000470869, 0.000699462, 0.000916465", \
            "-0.00122044, -0.000977857, -0.000883929, -0.000704634, -0.000378583, 7.50913e-05, 0.000517562", \
            "-0.00167206, -0.00149899, -0.00145263, -0.0013193, -0.00106907, -0.000630377, -4.27722e-05", \
            "0.00185369, 0.00189353, 0.00175953, 0.00153885, 0.00119217, 0.000841509, 0.000667855", \
            "0.016551, 0.0163884, 0.0159624, 0.0151102, 0.0135496, 0.0111395, 0.00820091" \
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
            "0.0547511, 0.0548227, 0.0548536, 0.0548959, 0.0549479, 0.0549926, 0.0550271", \
            "0.0543935, 0.054631, 0.0546831, 0.0547679, 0.054861, 0.0549433, 0.0550038", \
            "0.0542743, 0.05437, 0.0544445, 0.0545526, 0.0546973, 0.0548381, 0.054945", \
            "0.054074, 0.0541772, 0.054228, 0.0543241, 0.0544824, 0.054678, 0.0548467", \
            "0.0551318, 0.0550861, 0.0550383, 0.054965, 0.0548959, 0.0548782, 0.0549209", \
            "0.0611014, 0.0608878, 0.0606222, 0.0601105, 0.0592974, 0.058232, 0.0571471", \
            "0.0790221, 0.0787343, 0.0782221, 0.077203, 0.0753417, 0.0723286, 0.0682759" \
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
            "0.00854964, 0.00900193, 0.00938128, 0.00908426, 0.00914922, 0.00924916, 0.00938393", \
            "0.00784718, 0.00832718, 0.00832773, 0.00841568, 0.00848627, 0.00859206, 0.00873173", \
            "0.00689326, 0.00749057, 0.00749816, 0.00758436, 0.00760143, 0.00773184, 0.00792415", \
            "0.00611239, 0.00671106, 0.00672544, 0.00680039, 0.00684891, 0.00691097, 0.00711267", \
            "0.0063137, 0.00677904, 0.00675825, 0.00672425, 0.0067173, 0.00668803, 0.00674546", \
            "0.0110933, 0.0113444, 0.0112029, 0.0108681, 0.0103207, 0.00955413, 0.00871362", \
            "0.0301382, 0.0300235, 0.0295561, 0.0286071, 0.0268695, 0.023948, 0.0199742" \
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
            "0.0711664, 0.0714508, 0.0716536, 0.0716104, 0.0717163, 0.0718201, 0.0719042", \
            "0.070811, 0.0711194, 0.0712007, 0.0713625, 0.0715391, 0.0717108, 0.0718435", \
            "0.0703615, 0.0707028, 0.0708006, 0.0709949, 0.0712232, 0.0714983, 0.0717361", \
            "0.0701208, 0.0703539, 0.0704301, 0.0705909, 0.0708356, 0.0711556, 0.071498", \
            "0.0706122, 0.0706329, 0.0706377, 0.0706613, 0.0707454, 0.0709338, 0.0712365", \
            "0.0764438, 0.0761346, 0.0759042, 0.0755053, 0.0748523, 0.0740049, 0.0731945", \
            "0.0988135, 0.0984727, 0.0979735, 0.0969712, 0.0950745, 0.0919935, 0.087738" \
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
            "0.110271, 0.115957, 0.127859, 0.1526, 0.203579, 0.310734, 0.540485", \
            "0.112278, 0.118009, 0.130181, 0.155489, 0.20751, 0.315899, 0.546561", \
            "0.118618, 0.124361, 0.136589, 0.162311, 0.215561, 0.32581, 0.558213", \
            "0.13908, 0.144551, 0.156373, 0.181624, 0.235065, 0.346712, 0.581196", \
            "0.191223, 0.19738, 0.210222, 0.235937, 0.287158, 0.397629, 0.632845", \
            "0.276947, 0.285601, 0.303799, 0.339846, 0.407909, 0.52947, 0.760196", \
            "0.426448, 0.438695, 0.464431, 0.515766, 0.611307, 0.780868, 1.06892" \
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
            "0.055762, 0.0596877, 0.0683546, 0.0876074, 0.130717, 0.225108, 0.428895", \
            "0.0583363, 0.0622316, 0.0708592, 0.0900652, 0.133113, 0.227974, 0.43173", \
            "0.0661804, 0.069936, 0.0780851, 0.0969412, 0.139799, 0.234449, 0.438475", \
            "0.0835767, 0.0881281, 0.0978012, 0.115769, 0.156381, 0.250088, 0.45361", \
            "0.0992115, 0.105379, 0.118278, 0.144201, 0.194094, 0.287471, 0.489211", \
            "0.10721, 0.115683, 0.133427, 0.168473, 0.235416, 0.358294, 0.575434", \
            "0.0818702, 0.0942937, 0.119243, 0.168588, 0.260676, 0.425426, 0.71393" \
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
            "0.0752008, 0.0812874, 0.094956, 0.124592, 0.188891, 0.327997, 0.629906", \
            "0.0750112, 0.0813595, 0.0949375, 0.124582, 0.188833, 0.327821, 0.630432", \
            "0.0751003, 0.0813782, 0.0950663, 0.124635, 0.188838, 0.327911, 0.630385", \
            "0.0749189, 0.0810989, 0.0950289, 0.124517, 0.188791, 0.327862, 0.630296", \
            "0.0965592, 0.10116, 0.111841, 0.135868, 0.192802, 0.328095, 0.62985", \
            "0.159608, 0.165922, 0.179463, 0.205991, 0.258468, 0.365861, 0.635985", \
            "0.281071, 0.290546, 0.30933, 0.34704, 0.41649, 0.540755, 0.768609" \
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
            "0.11513, 0.122342, 0.13813, 0.171346, 0.241267, 0.386983, 0.694573", \
            "0.11405, 0.121397, 0.137016, 0.170473, 0.2409, 0.387305, 0.6951", \
            "0.111846, 0.11888, 0.134233, 0.168075, 0.238995, 0.386249, 0.694963", \
            "0.125176, 0.131094, 0.14429, 0.17331, 0.237809, 0.383416, 0.69462", \
            "0.161195, 0.170123, 0.18902, 0.210753, 0.265327, 0.393176, 0.690854", \
            "0.203384, 0.211994, 0.228779, 0.265748, 0.339783, 0.470877, 0.733017", \
            "0.320735, 0.331337, 0.352928, 0.394435, 0.47509, 0.630033, 0.921828" \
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
            "0.146517, 0.15057, 0.159277, 0.177803, 0.217056, 0.300135, 0.477256", \
            "0.150206, 0.15431, 0.163055, 0.181678, 0.221069, 0.304293, 0.481522", \
            "0.158346, 0.162484, 0.171368, 0.190227, 0.230009, 0.313683, 0.491312", \
            "0.178429, 0.182613, 0.191597, 0.210702, 0.250945, 0.335381, 0.513853", \
            "0.232954, 0.23699, 0.245529, 0.264173, 0.304065, 0.388509, 0.567464", \
            "0.338923, 0.344513, 0.356575, 0.381297, 0.430298, 0.522196, 0.698753", \
            "0.510953, 0.518946, 0.535817, 0.570528, 0.639532, 0.769086, 0.999202" \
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
            "0.111077, 0.116212, 0.126175, 0.147143, 0.191675, 0.286478, 0.490039", \
            "0.113207, 0.118631, 0.128704, 0.149955, 0.194682, 0.289664, 0.493459", \
            "0.119558, 0.124836, 0.135034, 0.156374, 0.201278, 0.296423, 0.500258", \
            "0.130594, 0.136306, 0.146565, 0.16828, 0.213525, 0.309038, 0.513062", \
            "0.1392, 0.145706, 0.158278, 0.18448, 0.23692, 0.334761, 0.538756", \
            "0.147613, 0.155024, 0.170525, 0.201868, 0.263613, 0.381591, 0.601898", \
            "0.140851, 0.150521, 0.17091, 0.212077, 0.29143, 0.437736, 0.703886" \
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
            "0.122173, 0.127125, 0.138012, 0.16155, 0.211953, 0.32073, 0.555736", \
            "0.122286, 0.127312, 0.138031, 0.161542, 0.211951, 0.320737, 0.55579", \
            "0.122174, 0.127378, 0.137994, 0.161547, 0.211969, 0.320734, 0.5558", \
            "0.122061, 0.127094, 0.13809, 0.161531, 0.211891, 0.320707, 0.5559", \
            "0.133604, 0.138015, 0.147291, 0.168223, 0.214773, 0.320472, 0.55582", \
            "0.203749, 0.208344, 0.218249, 0.238366, 0.278102, 0.362821, 0.568716", \
            "0.340131, 0.346812, 0.360612, 0.388758, 0.442165, 0.540457, 0.720455" \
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
            "0.136861, 0.143213, 0.15653, 0.185623, 0.250013, 0.39026, 0.695444", \
            "0.137047, 0.14304, 0.156584, 0.185589, 0.249882, 0.390323, 0.695203", \
            "0.137167, 0.143209, 0.156727, 0.185603, 0.24988, 0.390439, 0.695308", \
            "0.14578, 0.150769, 0.163047, 0.190262, 0.251755, 0.390736, 0.695563", \
            "0.187081, 0.190882, 0.200359, 0.222685, 0.275753, 0.40324, 0.69672", \
            "0.253961, 0.25901, 0.270995, 0.297629, 0.355, 0.470361, 0.734845", \
            "0.391365, 0.397192, 0.409962, 0.437152, 0.497393, 0.626649, 0.895332" \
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
            "0.112796, 0.115938, 0.122677, 0.13683, 0.166054, 0.225578, 0.347603", \
            "0.115508, 0.118655, 0.125409, 0.139558, 0.168768, 0.228329, 0.350352", \
            "0.123535, 0.12668, 0.133431, 0.147625, 0.176873, 0.236448, 0.358535", \
            "0.145293, 0.148416, 0.155135, 0.169211, 0.198434, 0.258056, 0.380246", \
            "0.203388, 0.206581, 0.213206, 0.226851, 0.254095, 0.312319, 0.434082", \
            "0.296505, 0.300907, 0.310277, 0.329628, 0.367932, 0.43953, 0.565761", \
            "0.432547, 0.43876, 0.451848, 0.478872, 0.532732, 0.635012, 0.817073" \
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
            "0.140171, 0.146386, 0.157461, 0.177871, 0.222731, 0.317749, 0.521515", \
            "0.142958, 0.149175, 0.159367, 0.181122, 0.226227, 0.321617, 0.525652", \
            "0.149507, 0.156242, 0.166544, 0.188378, 0.233631, 0.32938, 0.534116", \
            "0.161986, 0.168931, 0.179243, 0.201222, 0.246651, 0.342479, 0.54759", \
            "0.173815, 0.181239, 0.193306, 0.217789, 0.266475, 0.362778, 0.567511", \
            "0.180688, 0.187713, 0.201358, 0.229441, 0.285653, 0.395839, 0.608505", \
            "0.190716, 0.19887, 0.215831, 0.250399, 0.317901, 0.444996, 0.68553" \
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
            "0.1201, 0.123556, 0.13098, 0.146737, 0.180606, 0.252953, 0.407747", \
            "0.119441, 0.122989, 0.130453, 0.146383, 0.180332, 0.252704, 0.407755", \
            "0.118085, 0.121604, 0.129181, 0.145473, 0.179657, 0.252404, 0.407591", \
            "0.113939, 0.117501, 0.125232, 0.141739, 0.177462, 0.251581, 0.407324", \
            "0.134566, 0.137457, 0.143551, 0.157102, 0.186818, 0.25359, 0.40635", \
            "0.211948, 0.215443, 0.222333, 0.237056, 0.265949, 0.319994, 0.443042", \
            "0.358763, 0.363988, 0.373997, 0.394664, 0.434185, 0.506297, 0.634664" \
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
            "0.137539, 0.143537, 0.156986, 0.186124, 0.249935, 0.390486, 0.695562", \
            "0.137833, 0.14388, 0.157082, 0.18605, 0.249947, 0.390521, 0.694663", \
            "0.138646, 0.144496, 0.157586, 0.186224, 0.250118, 0.390017, 0.69589", \
            "0.142607, 0.147721, 0.160341, 0.188345, 0.251127, 0.390782, 0.695394", \
            "0.172605, 0.176141, 0.186518, 0.210314, 0.266419, 0.397178, 0.69511", \
            "0.23961, 0.24394, 0.254154, 0.277659, 0.331455, 0.448091, 0.723926", \
            "0.37718, 0.382165, 0.392369, 0.414349, 0.466984, 0.585878, 0.849332" \
          );
        }
      }
    }
  }
}
