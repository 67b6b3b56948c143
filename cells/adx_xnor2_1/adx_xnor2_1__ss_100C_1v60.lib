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
      capacitance : 0.0154168;
      direction : "input";
      fall_capacitance : 0.0154182;
      rise_capacitance : 0.0154154;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0148645;
      direction : "input";
      fall_capacitance : 0.0148397;
      rise_capacitance : 0.0148892;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (A&B)";
      max_capacitance : 0.0813005;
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
            "0.0290002, 0.0292203, 0.0291829, 0.0294151, 0.0297107, 0.0299739, 0.0301713", \
            "0.0285264, 0.0288163, 0.0288926, 0.0291256, 0.029541, 0.0296852, 0.0298828", \
            "0.0277651, 0.0280037, 0.0280783, 0.0282942, 0.0285869, 0.0288473, 0.0290489", \
            "0.0266626, 0.0268816, 0.0269541, 0.0271652, 0.0274575, 0.027723, 0.0279239", \
            "0.0267393, 0.0268908, 0.0269351, 0.0271407, 0.0274384, 0.0277227, 0.027931", \
            "0.0329417, 0.0329277, 0.0329728, 0.0331584, 0.0334292, 0.0339367, 0.0340498", \
            "0.0577165, 0.0575446, 0.0574988, 0.0575722, 0.0577748, 0.057962, 0.0585846" \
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
            "0.0630343, 0.0631533, 0.0628715, 0.0626906, 0.0626048, 0.0626314, 0.0627042", \
            "0.0625495, 0.062803, 0.0626264, 0.062447, 0.062458, 0.0623899, 0.0624677", \
            "0.0622543, 0.0624282, 0.062251, 0.0620553, 0.0619688, 0.0619957, 0.0620734", \
            "0.0617095, 0.0618471, 0.0616678, 0.0614706, 0.0613807, 0.0614148, 0.0614868", \
            "0.0620072, 0.0620446, 0.061845, 0.0616309, 0.0615299, 0.0615803, 0.0616623", \
            "0.0681259, 0.0680302, 0.0678785, 0.0677253, 0.0676602, 0.0678444, 0.0680287", \
            "0.0924358, 0.0923508, 0.0921804, 0.0919839, 0.0918645, 0.0932592, 0.0919197" \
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
            "0.0301576, 0.0302567, 0.0304634, 0.0308023, 0.031097, 0.0312038, 0.0313316", \
            "0.0298409, 0.0300457, 0.0302713, 0.0306163, 0.0308758, 0.0310201, 0.0311513", \
            "0.0295859, 0.0296944, 0.0299036, 0.0302342, 0.0305047, 0.0306761, 0.0307992", \
            "0.0296251, 0.0296946, 0.0298323, 0.0301252, 0.0304282, 0.0306419, 0.0308185", \
            "0.032168, 0.0321509, 0.0321678, 0.0323164, 0.0326059, 0.0329244, 0.0331714", \
            "0.0420795, 0.0419704, 0.0418186, 0.0417586, 0.0419108, 0.0422344, 0.042847", \
            "0.073029, 0.0727985, 0.0723651, 0.0718832, 0.0715903, 0.0717741, 0.0719663" \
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
            "0.00362476, 0.00366215, 0.00376982, 0.00396746, 0.0041271, 0.0041832, 0.00420574", \
            "0.00342304, 0.00346376, 0.00357438, 0.00377542, 0.00393102, 0.00399241, 0.00401351", \
            "0.00280016, 0.00283556, 0.00294281, 0.00313963, 0.0033013, 0.0033693, 0.00339113", \
            "0.00208835, 0.00211601, 0.00219542, 0.00235678, 0.00252522, 0.00261397, 0.00264702", \
            "0.00361859, 0.00357504, 0.0035266, 0.00352992, 0.00361314, 0.00370992, 0.00376709", \
            "0.0128196, 0.0126882, 0.0124728, 0.0122026, 0.0119919, 0.0119274, 0.0119197", \
            "0.0435908, 0.043347, 0.0429146, 0.0422643, 0.0414659, 0.0407797, 0.0404262" \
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
            "0.0299172, 0.0300222, 0.0301605, 0.0304506, 0.0307624, 0.0309568, 0.0310671", \
            "0.0294073, 0.029644, 0.0297824, 0.0300719, 0.0303753, 0.0305694, 0.0306653", \
            "0.0288583, 0.0290513, 0.0291887, 0.02947, 0.0297741, 0.029972, 0.0300659", \
            "0.0282321, 0.0284131, 0.0285522, 0.0288321, 0.0291347, 0.0293352, 0.0294277", \
            "0.0287984, 0.0289242, 0.0290533, 0.0293232, 0.0296258, 0.029844, 0.029949", \
            "0.0356125, 0.0355585, 0.0356318, 0.0358484, 0.0361553, 0.0364629, 0.0366351", \
            "0.0629632, 0.0628767, 0.0628318, 0.0629103, 0.0631223, 0.0635645, 0.0637038" \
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
            "0.0692939, 0.0693655, 0.0691909, 0.0690238, 0.0689829, 0.069035, 0.0691685", \
            "0.0688007, 0.0692539, 0.0690793, 0.0689099, 0.0688497, 0.0689034, 0.069013", \
            "0.0687058, 0.0690299, 0.0688551, 0.0686659, 0.0686076, 0.068675, 0.0687847", \
            "0.0678801, 0.0681572, 0.0679807, 0.0677886, 0.0677271, 0.0678018, 0.0679114", \
            "0.0671902, 0.0672364, 0.0670544, 0.0668446, 0.0667547, 0.0668088, 0.0669063", \
            "0.0736064, 0.0734748, 0.0733117, 0.0731366, 0.0731248, 0.0733468, 0.0733621", \
            "0.10086, 0.100745, 0.100559, 0.100328, 0.10017, 0.100126, 0.100151" \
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
            "0.0417995, 0.0420507, 0.042385, 0.0424971, 0.0428733, 0.0431971, 0.0434459", \
            "0.0412099, 0.041867, 0.0419941, 0.0422735, 0.0426131, 0.042939, 0.0431908", \
            "0.0411613, 0.0415624, 0.0416857, 0.0419608, 0.0422963, 0.0426206, 0.042863", \
            "0.0412822, 0.0416319, 0.0416996, 0.0419364, 0.0422768, 0.0426285, 0.042897", \
            "0.0439146, 0.0440316, 0.0440061, 0.0441132, 0.0443971, 0.044832, 0.0451787", \
            "0.0542624, 0.0542082, 0.0540382, 0.0539455, 0.0540414, 0.0545487, 0.0552171", \
            "0.0867668, 0.0865189, 0.0860991, 0.0856414, 0.0853651, 0.0854974, 0.0858124" \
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
            "-2.85891e-05, 0.00011249, 0.000338184, 0.000449139, 0.000663075, 0.000808455, 0.000913061", \
            "-0.00072376, -0.000464612, -0.000355521, -0.000150029, 4.46215e-05, 0.000189901, 0.000293461", \
            "-0.00200847, -0.00180753, -0.00170005, -0.00149753, -0.00130224, -0.00115506, -0.0010554", \
            "-0.00365774, -0.00347888, -0.00340308, -0.00322499, -0.0030278, -0.00286916, -0.00275897", \
            "-0.00314023, -0.00309926, -0.00311199, -0.00305385, -0.00291795, -0.00274346, -0.00260619", \
            "0.0055436, 0.00544923, 0.00526174, 0.00504978, 0.00491524, 0.00502164, 0.00504759", \
            "0.0375729, 0.0373402, 0.0369274, 0.0363167, 0.0356071, 0.0350167, 0.0348425" \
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
            "0.553062, 0.574669, 0.620845, 0.715556, 0.918222, 1.40217, 2.63541", \
            "0.556977, 0.578571, 0.624801, 0.719495, 0.922189, 1.40608, 2.63907", \
            "0.567699, 0.589421, 0.63547, 0.730185, 0.932856, 1.41676, 2.64981", \
            "0.610199, 0.631758, 0.677912, 0.77259, 0.975306, 1.45919, 2.69224", \
            "0.744385, 0.76617, 0.812247, 0.907106, 1.11005, 1.59404, 2.82713", \
            "1.02574, 1.04757, 1.09427, 1.18999, 1.3939, 1.87907, 3.11259", \
            "1.59745, 1.62092, 1.6708, 1.77149, 1.98145, 2.46815, 3.69992" \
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
            "0.658677, 0.680502, 0.723134, 0.803152, 0.969203, 1.37297, 2.40637", \
            "0.660101, 0.682362, 0.725038, 0.805016, 0.971141, 1.37486, 2.408", \
            "0.6701, 0.691984, 0.734628, 0.814625, 0.980687, 1.38448, 2.41686", \
            "0.702143, 0.723863, 0.766552, 0.846536, 1.0126, 1.41635, 2.44954", \
            "0.772104, 0.793857, 0.836717, 0.916805, 1.08281, 1.4868, 2.52034", \
            "0.848682, 0.869115, 0.910019, 0.988408, 1.15369, 1.55626, 2.59044", \
            "0.848769, 0.869767, 0.911729, 0.991831, 1.15958, 1.56612, 2.59958" \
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
            "0.0649811, 0.0817066, 0.120182, 0.21093, 0.441773, 1.05819, 2.67731", \
            "0.0650579, 0.081904, 0.120084, 0.210896, 0.441555, 1.05776, 2.67619", \
            "0.0650484, 0.081787, 0.12014, 0.210905, 0.441764, 1.05774, 2.67633", \
            "0.0651412, 0.081739, 0.120248, 0.210987, 0.441449, 1.05792, 2.67542", \
            "0.0655142, 0.082263, 0.12073, 0.211288, 0.441908, 1.05792, 2.67475", \
            "0.0664675, 0.0837139, 0.122398, 0.213198, 0.443065, 1.05903, 2.67719", \
            "0.0757545, 0.0937613, 0.133582, 0.224937, 0.452218, 1.06018, 2.67631" \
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
            "0.0866589, 0.103275, 0.136563, 0.213833, 0.430261, 1.03207, 2.60781", \
            "0.0869252, 0.102854, 0.136484, 0.21426, 0.430449, 1.03207, 2.60591", \
            "0.0869801, 0.103151, 0.136689, 0.213941, 0.430414, 1.03203, 2.60167", \
            "0.0872651, 0.10327, 0.136768, 0.213817, 0.430488, 1.03126, 2.60116", \
            "0.0880445, 0.104342, 0.137449, 0.214602, 0.430007, 1.03206, 2.60788", \
            "0.0809443, 0.0972775, 0.131218, 0.210342, 0.427943, 1.0294, 2.60857", \
            "0.0839531, 0.0998842, 0.134685, 0.214587, 0.433128, 1.03326, 2.59877" \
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
            "0.230559, 0.251833, 0.297373, 0.390579, 0.590649, 1.07187, 2.30028", \
            "0.233544, 0.254866, 0.300446, 0.393643, 0.593712, 1.07497, 2.30333", \
            "0.244814, 0.265978, 0.311434, 0.404495, 0.604656, 1.08633, 2.31716", \
            "0.28431, 0.305013, 0.349532, 0.442231, 0.64289, 1.12504, 2.35589", \
            "0.354038, 0.375456, 0.422236, 0.520615, 0.727471, 1.21125, 2.44273", \
            "0.43827, 0.462151, 0.511173, 0.611668, 0.824577, 1.32307, 2.56052", \
            "0.493778, 0.523974, 0.5857, 0.702912, 0.937169, 1.45352, 2.70559" \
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
            "0.225864, 0.243335, 0.279979, 0.354442, 0.517614, 0.919323, 1.9514", \
            "0.229244, 0.246706, 0.28334, 0.357854, 0.520911, 0.92281, 1.9551", \
            "0.23991, 0.257365, 0.293959, 0.368453, 0.531605, 0.933608, 1.96467", \
            "0.280896, 0.298228, 0.334563, 0.408807, 0.572106, 0.97418, 2.00655", \
            "0.388665, 0.407147, 0.445502, 0.522761, 0.688454, 1.09097, 2.12333", \
            "0.577742, 0.600742, 0.647047, 0.734176, 0.909575, 1.3203, 2.35486", \
            "0.928759, 0.958772, 1.01971, 1.13294, 1.33661, 1.77575, 2.84338" \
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
            "0.0586607, 0.0752503, 0.113653, 0.205258, 0.43785, 1.05552, 2.6735", \
            "0.0586592, 0.0752657, 0.113614, 0.205148, 0.437935, 1.05543, 2.67325", \
            "0.0585281, 0.0751025, 0.113601, 0.205217, 0.438029, 1.05549, 2.67386", \
            "0.0583416, 0.075165, 0.113885, 0.205696, 0.437954, 1.05499, 2.6747", \
            "0.0663881, 0.0840421, 0.124841, 0.21928, 0.44608, 1.0563, 2.67584", \
            "0.0839459, 0.100696, 0.13936, 0.230775, 0.46206, 1.07903, 2.68265", \
            "0.125174, 0.14567, 0.187733, 0.279332, 0.506928, 1.10722, 2.70645" \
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
            "0.0595588, 0.0752639, 0.110437, 0.195879, 0.422112, 1.02688, 2.60037", \
            "0.059828, 0.07517, 0.110519, 0.195768, 0.422168, 1.02651, 2.60305", \
            "0.0596437, 0.0750805, 0.11035, 0.195896, 0.422178, 1.02766, 2.60059", \
            "0.0595574, 0.0753183, 0.110625, 0.19598, 0.422151, 1.02685, 2.60605", \
            "0.0691662, 0.0848705, 0.120563, 0.2048, 0.42605, 1.02802, 2.60587", \
            "0.093466, 0.111911, 0.150172, 0.231543, 0.447461, 1.04211, 2.60798", \
            "0.139941, 0.162567, 0.210637, 0.302563, 0.510875, 1.1004, 2.64741" \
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
            "0.522017, 0.543305, 0.588953, 0.682748, 0.884006, 1.36639, 2.59802", \
            "0.52595, 0.547154, 0.592784, 0.686591, 0.887831, 1.37024, 2.60178", \
            "0.541034, 0.562317, 0.607854, 0.701644, 0.902918, 1.38516, 2.61689", \
            "0.591193, 0.612467, 0.658046, 0.751845, 0.953114, 1.43529, 2.66663", \
            "0.739626, 0.760908, 0.806501, 0.900239, 1.1016, 1.58394, 2.81529", \
            "1.03833, 1.06004, 1.10634, 1.20114, 1.40347, 1.88616, 3.11822", \
            "1.60531, 1.6288, 1.67809, 1.77748, 1.98556, 2.47036, 3.69971" \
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
            "0.707835, 0.73012, 0.772769, 0.852801, 1.019, 1.4226, 2.45642", \
            "0.712921, 0.736284, 0.778946, 0.859005, 1.02521, 1.42874, 2.46194", \
            "0.728041, 0.751033, 0.793697, 0.873679, 1.03996, 1.44411, 2.47754", \
            "0.75347, 0.776877, 0.819559, 0.89955, 1.06586, 1.46988, 2.50396", \
            "0.80555, 0.828049, 0.870812, 0.950832, 1.11707, 1.52125, 2.55511", \
            "0.89604, 0.916644, 0.957674, 1.03617, 1.20168, 1.6054, 2.63932", \
            "0.942344, 0.963918, 1.00641, 1.08675, 1.25333, 1.65747, 2.69075" \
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
            "0.0611807, 0.0778899, 0.116516, 0.207671, 0.43864, 1.05558, 2.67508", \
            "0.061368, 0.0780898, 0.116636, 0.20757, 0.438998, 1.05521, 2.67448", \
            "0.0613591, 0.078106, 0.116618, 0.2077, 0.438778, 1.05625, 2.67563", \
            "0.0612729, 0.0781026, 0.116641, 0.207638, 0.43883, 1.05615, 2.67521", \
            "0.0616393, 0.0783253, 0.116773, 0.207943, 0.438737, 1.05627, 2.67527", \
            "0.0647808, 0.0818943, 0.120341, 0.210691, 0.440113, 1.05608, 2.67568", \
            "0.0751048, 0.0927487, 0.132003, 0.222389, 0.449002, 1.05663, 2.6714" \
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
            "0.0872755, 0.102637, 0.136768, 0.213566, 0.430195, 1.02969, 2.60648", \
            "0.087273, 0.102694, 0.136623, 0.213717, 0.430294, 1.02952, 2.60278", \
            "0.0873276, 0.102727, 0.136588, 0.21404, 0.430031, 1.03163, 2.60198", \
            "0.0865036, 0.103006, 0.13668, 0.213875, 0.43021, 1.03004, 2.60621", \
            "0.0880578, 0.103474, 0.137327, 0.214329, 0.43036, 1.03201, 2.60733", \
            "0.0823505, 0.0979731, 0.131795, 0.210803, 0.429535, 1.03231, 2.60336", \
            "0.0865073, 0.102557, 0.137084, 0.215878, 0.431516, 1.03169, 2.60003" \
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
            "0.270414, 0.292024, 0.338143, 0.432794, 0.63513, 1.11827, 2.34806", \
            "0.273008, 0.294696, 0.340876, 0.435519, 0.637855, 1.12106, 2.35101", \
            "0.284639, 0.306196, 0.35239, 0.446953, 0.649339, 1.13283, 2.36412", \
            "0.324304, 0.345668, 0.391357, 0.485514, 0.688037, 1.17191, 2.40404", \
            "0.416594, 0.438391, 0.485537, 0.583402, 0.788261, 1.27289, 2.5058", \
            "0.545903, 0.569412, 0.618037, 0.717631, 0.929536, 1.42759, 2.66401", \
            "0.719707, 0.748603, 0.807124, 0.918379, 1.14435, 1.65156, 2.90194" \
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
            "0.249207, 0.26667, 0.303286, 0.377824, 0.540977, 0.942901, 1.97428", \
            "0.254238, 0.271682, 0.30831, 0.382858, 0.546048, 0.948022, 1.97935", \
            "0.266528, 0.283957, 0.320579, 0.395115, 0.558326, 0.960222, 1.9917", \
            "0.296639, 0.314015, 0.350441, 0.424809, 0.588124, 0.990119, 2.02237", \
            "0.374294, 0.39324, 0.432383, 0.510158, 0.675756, 1.07825, 2.11039", \
            "0.513397, 0.536804, 0.584758, 0.676235, 0.856457, 1.26788, 2.3015", \
            "0.74827, 0.779041, 0.841806, 0.960328, 1.17584, 1.62684, 2.70135" \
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
            "0.062996, 0.0797948, 0.118249, 0.209379, 0.440966, 1.05803, 2.6753", \
            "0.0629911, 0.0799382, 0.118123, 0.209408, 0.440807, 1.05782, 2.67619", \
            "0.0630024, 0.0797864, 0.11817, 0.209413, 0.440666, 1.05741, 2.67724", \
            "0.0628237, 0.0797239, 0.118315, 0.209598, 0.440802, 1.05786, 2.67689", \
            "0.0692485, 0.086696, 0.1271, 0.218102, 0.44471, 1.05845, 2.677", \
            "0.0849847, 0.101248, 0.139, 0.22985, 0.461347, 1.07652, 2.68192", \
            "0.12185, 0.139977, 0.178712, 0.266565, 0.492121, 1.09523, 2.70387" \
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
            "0.0596689, 0.0750698, 0.110382, 0.195832, 0.421737, 1.02752, 2.59891", \
            "0.0598485, 0.0752768, 0.110403, 0.195843, 0.422062, 1.02824, 2.60203", \
            "0.0596692, 0.075287, 0.110488, 0.195623, 0.422, 1.02726, 2.60224", \
            "0.0598917, 0.0751452, 0.110683, 0.19599, 0.422139, 1.02697, 2.60588", \
            "0.068594, 0.0849326, 0.120569, 0.204317, 0.425329, 1.02804, 2.60425", \
            "0.092833, 0.111603, 0.152651, 0.238229, 0.452148, 1.03996, 2.60471", \
            "0.139496, 0.162743, 0.214055, 0.31268, 0.528782, 1.11369, 2.65306" \
          );
        }
      }
    }
  }
}
