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
      capacitance : 0.00709884;
      direction : "input";
      fall_capacitance : 0.00709882;
      rise_capacitance : 0.00709887;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00773761;
      direction : "input";
      fall_capacitance : 0.00773757;
      rise_capacitance : 0.00773766;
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
            "-0.00604678, -0.00586434, -0.00556313, -0.00522376, -0.00496897, -0.00482678, -0.00476338", \
            "-0.00649007, -0.00627008, -0.00587698, -0.00535832, -0.00489643, -0.00459437, -0.00444308", \
            "-0.00712404, -0.00691504, -0.00649935, -0.00583633, -0.00509933, -0.00454059, -0.00422395", \
            "-0.00746055, -0.0073405, -0.00706188, -0.006501, -0.00565818, -0.00482757, -0.00427099", \
            "-0.00625919, -0.00630217, -0.00634745, -0.00627883, -0.00588946, -0.00517813, -0.00448669", \
            "-0.000687111, -0.000948715, -0.00147858, -0.00234628, -0.00334004, -0.00394836, -0.00401094", \
            "0.0149289, 0.0144327, 0.0133852, 0.0113753, 0.00812155, 0.00416879, 0.000817076" \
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
            "0.024011, 0.0240938, 0.0242207, 0.0243593, 0.0244618, 0.0245176, 0.0245334", \
            "0.0236709, 0.0237769, 0.023947, 0.0241622, 0.0243488, 0.0244613, 0.0245135", \
            "0.0235109, 0.0235915, 0.0237275, 0.0239466, 0.0241904, 0.024374, 0.0244738", \
            "0.0241155, 0.0241031, 0.0240909, 0.0241158, 0.0242152, 0.0243511, 0.0244526", \
            "0.0265992, 0.0264775, 0.0262411, 0.0258492, 0.0253757, 0.0249896, 0.0247606", \
            "0.0333736, 0.0331482, 0.0326577, 0.0317325, 0.0302652, 0.028457, 0.0268267", \
            "0.0499597, 0.0496246, 0.0488798, 0.0473753, 0.0446861, 0.0405464, 0.0355963" \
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
            "-1.63141e-05, -1.24331e-05, -9.0057e-07, 5.14823e-05, 9.18617e-05, 0.00016774, 0.000231827", \
            "-0.000702184, -0.000532636, -0.000503022, -0.00042214, -0.000328547, -0.000253184, -0.000170712", \
            "-0.00144777, -0.00124823, -0.00114466, -0.00104151, -0.000864186, -0.00070319, -0.00058572", \
            "-0.00190892, -0.00176682, -0.00170509, -0.00158438, -0.00134273, -0.0010876, -0.000889176", \
            "-0.000876772, -0.000790621, -0.000868016, -0.000956084, -0.00102452, -0.00100818, -0.00090707", \
            "0.00524331, 0.00505591, 0.00469237, 0.00392789, 0.00279507, 0.00155071, 0.000563446", \
            "0.0237193, 0.0232958, 0.0224789, 0.0207919, 0.0177316, 0.0134751, 0.00850081" \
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
            "0.035358, 0.0354485, 0.0355918, 0.0357727, 0.0359156, 0.036017, 0.0360649", \
            "0.034836, 0.0350103, 0.0352037, 0.0354812, 0.0357483, 0.0359262, 0.0360298", \
            "0.0343877, 0.0345564, 0.0347498, 0.0350519, 0.0354354, 0.0357532, 0.0359409", \
            "0.0343325, 0.0343885, 0.0344787, 0.0346728, 0.0350279, 0.0354487, 0.0357746", \
            "0.0361622, 0.0360389, 0.0359156, 0.0357248, 0.0355627, 0.0355679, 0.0357353", \
            "0.0438467, 0.0436433, 0.0431751, 0.0423443, 0.0409941, 0.0393138, 0.0378472", \
            "0.064304, 0.0640291, 0.0633117, 0.0618413, 0.0591219, 0.0546654, 0.049179" \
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
            "0.0547448, 0.0596595, 0.0707941, 0.0956144, 0.152014, 0.283009, 0.59086", \
            "0.0576485, 0.0627072, 0.0741569, 0.0996328, 0.15677, 0.288349, 0.59656", \
            "0.0657846, 0.0708231, 0.0823468, 0.108343, 0.166445, 0.298978, 0.607706", \
            "0.0870339, 0.0926286, 0.104514, 0.130067, 0.188533, 0.322017, 0.631682", \
            "0.118271, 0.126517, 0.144274, 0.179249, 0.243457, 0.376503, 0.686521", \
            "0.163939, 0.176226, 0.20161, 0.25281, 0.346569, 0.508294, 0.817024", \
            "0.237837, 0.254731, 0.291593, 0.365021, 0.49993, 0.734306, 1.12468" \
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
            "0.0474082, 0.0528825, 0.0654812, 0.0943017, 0.160905, 0.316117, 0.681449", \
            "0.0493255, 0.0548202, 0.06741, 0.0966524, 0.163469, 0.319053, 0.684472", \
            "0.0566554, 0.0618798, 0.0741936, 0.103151, 0.170257, 0.32614, 0.691558", \
            "0.0703232, 0.0772161, 0.092003, 0.121176, 0.187401, 0.343034, 0.708226", \
            "0.0846204, 0.0937143, 0.113513, 0.153927, 0.231088, 0.385014, 0.748498", \
            "0.100008, 0.112321, 0.138834, 0.192203, 0.29556, 0.484763, 0.84781", \
            "0.106284, 0.123541, 0.160534, 0.234345, 0.372505, 0.625531, 1.07832" \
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
            "0.0335262, 0.0391964, 0.0524805, 0.0839972, 0.158288, 0.332357, 0.744866", \
            "0.0335454, 0.0392247, 0.0525755, 0.0841029, 0.158195, 0.332314, 0.744688", \
            "0.0335167, 0.0392036, 0.0524786, 0.0840946, 0.158035, 0.332685, 0.744221", \
            "0.0414268, 0.0457822, 0.0566517, 0.0850344, 0.158032, 0.332583, 0.745418", \
            "0.0692744, 0.0751385, 0.0875544, 0.113342, 0.171213, 0.332727, 0.744454", \
            "0.122345, 0.13084, 0.148995, 0.184187, 0.249583, 0.381604, 0.748806", \
            "0.224955, 0.237861, 0.264707, 0.316499, 0.408266, 0.568133, 0.877168" \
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
            "0.0670759, 0.0748347, 0.0934713, 0.136472, 0.237006, 0.472667, 1.02839", \
            "0.0664584, 0.0742737, 0.0931454, 0.13646, 0.237241, 0.472704, 1.029", \
            "0.0666146, 0.0738812, 0.0919635, 0.135845, 0.236785, 0.472781, 1.02951", \
            "0.0843786, 0.0899535, 0.104307, 0.14099, 0.236368, 0.472631, 1.02837", \
            "0.105278, 0.115355, 0.137712, 0.179121, 0.25977, 0.475595, 1.02769", \
            "0.148561, 0.159506, 0.184056, 0.23685, 0.341922, 0.538287, 1.0397", \
            "0.24342, 0.25754, 0.288474, 0.351974, 0.478017, 0.722343, 1.18881" \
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
            "0.0606332, 0.063984, 0.0716256, 0.088822, 0.127329, 0.21492, 0.418133", \
            "0.0637016, 0.067073, 0.0747714, 0.0920193, 0.130604, 0.218258, 0.421516", \
            "0.0721829, 0.0755809, 0.0833452, 0.100744, 0.139523, 0.227352, 0.430706", \
            "0.0953795, 0.0988187, 0.106298, 0.123298, 0.162104, 0.250121, 0.453652", \
            "0.132392, 0.137406, 0.14859, 0.171882, 0.217134, 0.305185, 0.508332", \
            "0.179978, 0.187254, 0.203398, 0.237483, 0.304586, 0.425898, 0.638475", \
            "0.242816, 0.252649, 0.275546, 0.323758, 0.420427, 0.598589, 0.904507" \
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
            "0.0772886, 0.0829231, 0.0957597, 0.124898, 0.191679, 0.347274, 0.712611", \
            "0.0792201, 0.0852939, 0.0983432, 0.12786, 0.195199, 0.350935, 0.71663", \
            "0.0858341, 0.0920818, 0.10522, 0.134769, 0.202535, 0.359067, 0.724683", \
            "0.0975806, 0.104521, 0.118508, 0.148289, 0.215948, 0.372925, 0.739428", \
            "0.109304, 0.117389, 0.134799, 0.171592, 0.246531, 0.402342, 0.768331", \
            "0.133692, 0.143379, 0.16461, 0.208819, 0.298165, 0.47561, 0.840249", \
            "0.171807, 0.184992, 0.213416, 0.27198, 0.385093, 0.599633, 1.01629" \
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
            "0.0507872, 0.0545425, 0.0633933, 0.0841455, 0.132539, 0.246807, 0.515527", \
            "0.0506953, 0.0545172, 0.0633454, 0.0840645, 0.132645, 0.246846, 0.515211", \
            "0.0498165, 0.0538192, 0.0629495, 0.0839134, 0.132575, 0.24674, 0.51555", \
            "0.0562776, 0.0595118, 0.0671823, 0.0857746, 0.132441, 0.24677, 0.515373", \
            "0.088775, 0.0925093, 0.100802, 0.118048, 0.154478, 0.252846, 0.51556", \
            "0.149404, 0.154945, 0.166543, 0.190911, 0.237551, 0.324876, 0.540827", \
            "0.264619, 0.273042, 0.291156, 0.327153, 0.393693, 0.511765, 0.72405" \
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
            "0.0696129, 0.0771986, 0.0949428, 0.137216, 0.237187, 0.472562, 1.02946", \
            "0.0696497, 0.0772673, 0.0950526, 0.137203, 0.237174, 0.473237, 1.02809", \
            "0.070566, 0.0777365, 0.0952993, 0.13723, 0.237245, 0.472477, 1.02737", \
            "0.0826616, 0.088481, 0.103378, 0.141445, 0.237891, 0.472603, 1.02958", \
            "0.118039, 0.124109, 0.139195, 0.171992, 0.256028, 0.476337, 1.02962", \
            "0.173384, 0.180077, 0.195989, 0.235023, 0.323619, 0.522337, 1.03936", \
            "0.280435, 0.288205, 0.305491, 0.348446, 0.446651, 0.6655, 1.14494" \
          );
        }
      }
    }
  }
}
