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
      capacitance : 0.00949377;
      direction : "input";
      fall_capacitance : 0.00949372;
      rise_capacitance : 0.00949383;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00960024;
      direction : "input";
      fall_capacitance : 0.00960017;
      rise_capacitance : 0.0096003;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.010412;
      direction : "input";
      fall_capacitance : 0.010412;
      rise_capacitance : 0.0104121;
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
            "-0.00822922, -0.00805412, -0.00774082, -0.00728642, -0.00683061, -0.00650862, -0.00632866", \
            "-0.00872175, -0.00852441, -0.00815733, -0.00757935, -0.00690198, -0.0063266, -0.00594813", \
            "-0.00952135, -0.00932609, -0.00894364, -0.0082768, -0.00734419, -0.00638514, -0.00564862", \
            "-0.0101948, -0.010053, -0.00975946, -0.00918539, -0.00821884, -0.00695963, -0.00578606", \
            "-0.00971115, -0.00967173, -0.00957262, -0.00933173, -0.00877895, -0.00776194, -0.00643001", \
            "-0.00536344, -0.00547081, -0.00568477, -0.00602858, -0.00643497, -0.00662539, -0.00626234", \
            "0.0094496, 0.00913855, 0.00850993, 0.00732175, 0.00533064, 0.00263708, -0.00010936" \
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
            "0.0387092, 0.0387427, 0.0387993, 0.038877, 0.038957, 0.0390186, 0.0390561", \
            "0.0384805, 0.0385248, 0.038603, 0.0387175, 0.0388461, 0.038953, 0.0390219", \
            "0.0383465, 0.0383844, 0.0384578, 0.0385754, 0.0387277, 0.0388731, 0.0389775", \
            "0.0388116, 0.0388098, 0.0388127, 0.0388284, 0.038873, 0.0389415, 0.0390088", \
            "0.0410844, 0.0410122, 0.0408683, 0.0406231, 0.0402729, 0.0398964, 0.0395837", \
            "0.0478054, 0.0476315, 0.0472903, 0.0466479, 0.045584, 0.0441276, 0.0425477", \
            "0.0647821, 0.0645143, 0.0639671, 0.0628763, 0.0608938, 0.0577414, 0.0535414" \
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
            "0.000705006, 0.000721332, 0.000754746, 0.000814072, 0.000902058, 0.00101019, 0.00111651", \
            "0.000520886, 0.00054692, 0.00059467, 0.000679118, 0.000803601, 0.000948783, 0.00108379", \
            "-1.89352e-05, 1.96824e-05, 9.31242e-05, 0.000226006, 0.000430922, 0.000697672, 0.000938373", \
            "-0.00100914, -0.000959666, -0.000862087, -0.00067369, -0.000353776, 8.24531e-05, 0.000541664", \
            "-0.00141451, -0.00139453, -0.00134335, -0.00122775, -0.000980756, -0.000553259, 1.09779e-05", \
            "0.00209568, 0.00202919, 0.00190112, 0.00166777, 0.00132236, 0.000955661, 0.000784278", \
            "0.0168462, 0.0166433, 0.0162137, 0.0153617, 0.013803, 0.0113699, 0.00839831" \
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
            "0.0548815, 0.0549002, 0.0549312, 0.0549747, 0.0550202, 0.0550561, 0.0550779", \
            "0.0546758, 0.0547059, 0.0547591, 0.0548368, 0.0549248, 0.0549989, 0.0550469", \
            "0.0544108, 0.0544463, 0.0545132, 0.0546215, 0.0547607, 0.0548935, 0.0549882", \
            "0.0542249, 0.0542493, 0.0542996, 0.0543946, 0.0545461, 0.0547278, 0.0548846", \
            "0.0550799, 0.0550558, 0.0550145, 0.0549566, 0.0549004, 0.0548952, 0.0549449", \
            "0.0608464, 0.0607094, 0.0604531, 0.0599714, 0.0591862, 0.0581634, 0.0571212", \
            "0.0787367, 0.0784855, 0.0779705, 0.0769502, 0.075089, 0.0721169, 0.0681867" \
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
            "0.00884862, 0.00885521, 0.00886798, 0.00889633, 0.00895845, 0.00909334, 0.00931111", \
            "0.00822749, 0.0082333, 0.00824487, 0.00826419, 0.00831193, 0.00844928, 0.00866617", \
            "0.0075552, 0.00756502, 0.00757895, 0.0076052, 0.00764838, 0.00771175, 0.00784343", \
            "0.00679092, 0.00680621, 0.00683241, 0.006884, 0.00695099, 0.00704669, 0.00715951", \
            "0.00691875, 0.00691645, 0.00690362, 0.00686795, 0.00684162, 0.00686355, 0.00695025", \
            "0.0116579, 0.0115756, 0.0114115, 0.0110882, 0.0105385, 0.00976601, 0.00890446", \
            "0.0306784, 0.0304576, 0.0299916, 0.0290491, 0.0272741, 0.0243435, 0.020362" \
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
            "0.0717531, 0.0717835, 0.0718357, 0.0719097, 0.0719898, 0.0720552, 0.072096", \
            "0.0714011, 0.0714473, 0.0715308, 0.0716581, 0.0718099, 0.071944, 0.0720345", \
            "0.0709399, 0.0709911, 0.0710901, 0.0712582, 0.0714901, 0.0717284, 0.0719099", \
            "0.0705308, 0.0705681, 0.0706445, 0.0707912, 0.0710373, 0.0713606, 0.071668", \
            "0.0707233, 0.0707272, 0.0707372, 0.0707694, 0.0708603, 0.0710621, 0.0713694", \
            "0.0759631, 0.0758564, 0.0756536, 0.0752772, 0.0746726, 0.0738943, 0.0731504", \
            "0.0981481, 0.0979039, 0.0974085, 0.0964112, 0.0945608, 0.0915175, 0.0873619" \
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
            "0.11028, 0.115917, 0.127836, 0.152585, 0.203563, 0.310751, 0.54047", \
            "0.11225, 0.117983, 0.130155, 0.155477, 0.207502, 0.315899, 0.546547", \
            "0.118603, 0.124331, 0.136575, 0.162294, 0.215539, 0.325728, 0.558155", \
            "0.139047, 0.144526, 0.156344, 0.181619, 0.234999, 0.346621, 0.58104", \
            "0.191243, 0.197425, 0.21026, 0.235925, 0.287119, 0.397568, 0.632737", \
            "0.277077, 0.28577, 0.30381, 0.339904, 0.407899, 0.529469, 0.760118", \
            "0.42626, 0.438711, 0.464518, 0.515555, 0.611334, 0.781048, 1.06887" \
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
            "0.0557809, 0.0596207, 0.0682595, 0.0874718, 0.130629, 0.225165, 0.428834", \
            "0.0582261, 0.0621283, 0.0707513, 0.0899519, 0.133185, 0.227805, 0.431678", \
            "0.0661989, 0.0698931, 0.0780932, 0.0968727, 0.13976, 0.234412, 0.438305", \
            "0.0835823, 0.0881273, 0.097806, 0.115757, 0.156229, 0.250013, 0.45372", \
            "0.0991327, 0.105363, 0.11826, 0.144184, 0.194073, 0.287481, 0.48916", \
            "0.107081, 0.115643, 0.133321, 0.168443, 0.235404, 0.358288, 0.575478", \
            "0.082004, 0.094027, 0.119135, 0.1685, 0.260672, 0.42542, 0.714024" \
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
            "0.0750766, 0.0815015, 0.0951499, 0.124663, 0.188873, 0.328158, 0.630419", \
            "0.0751344, 0.0814398, 0.0950215, 0.124723, 0.188944, 0.328081, 0.630328", \
            "0.0752005, 0.0814739, 0.0951883, 0.124724, 0.188698, 0.327941, 0.630273", \
            "0.0749484, 0.0812837, 0.0950778, 0.124707, 0.188842, 0.328105, 0.630239", \
            "0.0968097, 0.101377, 0.111685, 0.135792, 0.192965, 0.328087, 0.630489", \
            "0.159532, 0.16611, 0.179247, 0.206094, 0.258603, 0.36599, 0.636215", \
            "0.280827, 0.290058, 0.309589, 0.347067, 0.416557, 0.540792, 0.769001" \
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
            "0.115022, 0.122357, 0.137995, 0.171254, 0.241116, 0.387209, 0.695169", \
            "0.113925, 0.121255, 0.137096, 0.170537, 0.240654, 0.387099, 0.694839", \
            "0.111804, 0.118717, 0.134242, 0.168076, 0.239021, 0.386466, 0.694278", \
            "0.125115, 0.130944, 0.144118, 0.173115, 0.237504, 0.383223, 0.694509", \
            "0.161021, 0.169939, 0.188951, 0.210712, 0.265086, 0.392717, 0.690249", \
            "0.203634, 0.211737, 0.229083, 0.265917, 0.339903, 0.471031, 0.731818", \
            "0.321603, 0.331846, 0.352073, 0.394003, 0.474839, 0.630086, 0.922026" \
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
            "0.146519, 0.150567, 0.159264, 0.177809, 0.217058, 0.300141, 0.477265", \
            "0.150202, 0.154283, 0.163039, 0.181665, 0.221057, 0.304286, 0.481515", \
            "0.15832, 0.162465, 0.171335, 0.190213, 0.22998, 0.313654, 0.491284", \
            "0.178422, 0.182594, 0.191579, 0.210674, 0.250911, 0.335324, 0.513795", \
            "0.232925, 0.236974, 0.245512, 0.264148, 0.304037, 0.388457, 0.567384", \
            "0.338823, 0.344509, 0.356526, 0.381267, 0.43028, 0.522167, 0.698714", \
            "0.51093, 0.518898, 0.535733, 0.57046, 0.639437, 0.769115, 0.999197" \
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
            "0.112432, 0.117058, 0.127062, 0.148057, 0.192592, 0.287262, 0.490664", \
            "0.114799, 0.119468, 0.129584, 0.150785, 0.195369, 0.290292, 0.493884", \
            "0.121015, 0.125765, 0.135911, 0.157241, 0.202093, 0.297169, 0.500846", \
            "0.132554, 0.13743, 0.147767, 0.169366, 0.214478, 0.309824, 0.513846", \
            "0.140741, 0.146793, 0.159442, 0.185489, 0.237865, 0.335624, 0.539328", \
            "0.147775, 0.155087, 0.170608, 0.202082, 0.263896, 0.382048, 0.602435", \
            "0.140663, 0.150343, 0.170736, 0.211917, 0.291358, 0.437781, 0.704207" \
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
            "0.122175, 0.127297, 0.13817, 0.161529, 0.21197, 0.320731, 0.555888", \
            "0.122163, 0.127343, 0.138191, 0.161524, 0.211937, 0.320746, 0.556048", \
            "0.122151, 0.127322, 0.138158, 0.161528, 0.211935, 0.320737, 0.556019", \
            "0.121989, 0.127108, 0.137935, 0.161473, 0.211946, 0.320734, 0.555929", \
            "0.13344, 0.137744, 0.147298, 0.168134, 0.214782, 0.320478, 0.555893", \
            "0.203741, 0.208397, 0.218249, 0.238356, 0.278182, 0.362766, 0.568673", \
            "0.340213, 0.346945, 0.360801, 0.388701, 0.442153, 0.540425, 0.720672" \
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
            "0.13694, 0.142992, 0.156262, 0.18555, 0.249682, 0.389946, 0.695148", \
            "0.13679, 0.143063, 0.156333, 0.185582, 0.249773, 0.390054, 0.695269", \
            "0.137049, 0.143126, 0.156415, 0.185714, 0.249783, 0.389901, 0.695141", \
            "0.144995, 0.150343, 0.162654, 0.189687, 0.251566, 0.390513, 0.695276", \
            "0.185654, 0.189898, 0.199577, 0.221901, 0.275521, 0.402926, 0.696203", \
            "0.253487, 0.25903, 0.270637, 0.297071, 0.354682, 0.470109, 0.733666", \
            "0.391456, 0.397317, 0.409504, 0.437269, 0.497443, 0.626801, 0.895232" \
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
            "0.112793, 0.115961, 0.122693, 0.136838, 0.166042, 0.225594, 0.347616", \
            "0.115498, 0.118656, 0.12541, 0.139548, 0.168763, 0.228329, 0.350362", \
            "0.123495, 0.126666, 0.133419, 0.147584, 0.176833, 0.23642, 0.358513", \
            "0.145257, 0.148394, 0.155076, 0.169181, 0.198383, 0.257985, 0.380169", \
            "0.203375, 0.206524, 0.213185, 0.226846, 0.254054, 0.312267, 0.433999", \
            "0.296406, 0.300834, 0.310223, 0.329612, 0.367912, 0.439496, 0.565703", \
            "0.432692, 0.438755, 0.451839, 0.478814, 0.532716, 0.635033, 0.817063" \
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
            "0.144092, 0.148879, 0.158926, 0.180114, 0.224823, 0.319623, 0.523178", \
            "0.146896, 0.151645, 0.161922, 0.183351, 0.228326, 0.323442, 0.527157", \
            "0.153795, 0.15861, 0.168905, 0.190524, 0.235866, 0.331427, 0.535592", \
            "0.166392, 0.171239, 0.181631, 0.20334, 0.248749, 0.344689, 0.549255", \
            "0.178209, 0.18385, 0.195786, 0.220233, 0.268679, 0.365032, 0.569574", \
            "0.182431, 0.188875, 0.202572, 0.230638, 0.286974, 0.397144, 0.60992", \
            "0.190611, 0.1987, 0.21576, 0.250387, 0.317934, 0.445212, 0.686139" \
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
            "0.120176, 0.123552, 0.130911, 0.146839, 0.180675, 0.252875, 0.407739", \
            "0.11956, 0.123046, 0.130318, 0.146346, 0.180394, 0.252731, 0.407686", \
            "0.118169, 0.121613, 0.129138, 0.145403, 0.179607, 0.252367, 0.407621", \
            "0.113922, 0.11742, 0.125133, 0.141606, 0.17737, 0.25159, 0.407424", \
            "0.134527, 0.137356, 0.143431, 0.156901, 0.186672, 0.2535, 0.40629", \
            "0.211853, 0.21539, 0.222566, 0.237263, 0.26594, 0.320134, 0.442655", \
            "0.358622, 0.363737, 0.374073, 0.394691, 0.434424, 0.506343, 0.634707" \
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
            "0.137428, 0.143409, 0.156779, 0.185815, 0.249871, 0.390146, 0.694954", \
            "0.137742, 0.143757, 0.156922, 0.185978, 0.25001, 0.389981, 0.694948", \
            "0.138271, 0.144248, 0.157382, 0.186211, 0.249979, 0.389962, 0.6953", \
            "0.141554, 0.147343, 0.159914, 0.188086, 0.250871, 0.390125, 0.69457", \
            "0.170135, 0.174643, 0.185065, 0.208914, 0.265482, 0.396554, 0.695496", \
            "0.238036, 0.242706, 0.253047, 0.276541, 0.330153, 0.44769, 0.722499", \
            "0.377821, 0.382046, 0.391913, 0.414407, 0.466562, 0.585709, 0.8494" \
          );
        }
      }
    }
  }
}
