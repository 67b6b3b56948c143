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
      capacitance : 0.0151818;
      direction : "input";
      fall_capacitance : 0.0151121;
      rise_capacitance : 0.0152514;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0149141;
      direction : "input";
      fall_capacitance : 0.0149058;
      rise_capacitance : 0.0149224;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (A&B)";
      max_capacitance : 0.0812983;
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
            "0.0290628, 0.0290674, 0.0291446, 0.0294072, 0.0297519, 0.0300496, 0.030265", \
            "0.0288113, 0.0288141, 0.0288898, 0.029125, 0.0294682, 0.029765, 0.0299805", \
            "0.0280091, 0.0280111, 0.0280847, 0.028307, 0.0286314, 0.028926, 0.0291402", \
            "0.0269056, 0.0269073, 0.0269773, 0.0271935, 0.0275068, 0.0277965, 0.0280087", \
            "0.0269724, 0.0269672, 0.0270261, 0.0272331, 0.0275434, 0.0278253, 0.0280275", \
            "0.0332308, 0.033215, 0.0332566, 0.0334415, 0.0337342, 0.0340084, 0.034198", \
            "0.0582181, 0.0581606, 0.0581084, 0.0581774, 0.0583665, 0.0585765, 0.0587955" \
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
            "0.0630867, 0.0629838, 0.0628291, 0.062681, 0.06263, 0.0626672, 0.062707", \
            "0.0628637, 0.0627596, 0.0625939, 0.0624363, 0.062386, 0.0624247, 0.0624686", \
            "0.0624843, 0.0623792, 0.0622102, 0.0620453, 0.0619885, 0.062028, 0.0620717", \
            "0.0619239, 0.0618154, 0.0616416, 0.0614696, 0.0614036, 0.0614374, 0.0614791", \
            "0.06217, 0.0620566, 0.0618705, 0.0616737, 0.0615943, 0.0616185, 0.0616473", \
            "0.0682667, 0.0681703, 0.0680148, 0.067854, 0.067799, 0.0678418, 0.0678806", \
            "0.0924481, 0.0923444, 0.0921693, 0.0919673, 0.0918414, 0.091829, 0.0918589" \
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
            "0.0325941, 0.0326759, 0.0328963, 0.0332898, 0.0336117, 0.0337784, 0.0338306", \
            "0.032437, 0.0325185, 0.0327363, 0.0331, 0.0334245, 0.0335916, 0.0336439", \
            "0.0321221, 0.0321928, 0.0323973, 0.0327309, 0.033048, 0.0332212, 0.0332766", \
            "0.0321769, 0.0322232, 0.0323644, 0.0326539, 0.0329891, 0.0332099, 0.0332946", \
            "0.034745, 0.0347189, 0.0347377, 0.0348905, 0.0351777, 0.035451, 0.0355811", \
            "0.0447093, 0.0445919, 0.0444448, 0.0443766, 0.0444892, 0.0447178, 0.044894", \
            "0.0756702, 0.0754133, 0.0749861, 0.0744961, 0.0741597, 0.074106, 0.0742109" \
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
            "0.00363015, 0.0036621, 0.00377085, 0.00397055, 0.00412597, 0.00419365, 0.00422672", \
            "0.00343793, 0.00347023, 0.00357953, 0.00378002, 0.00393773, 0.00400538, 0.00403742", \
            "0.00281363, 0.00284482, 0.00295172, 0.00314844, 0.00331078, 0.00338149, 0.00341318", \
            "0.00210623, 0.00212885, 0.00220759, 0.00236812, 0.00253943, 0.00263428, 0.00267602", \
            "0.00363712, 0.00358999, 0.00354172, 0.00354573, 0.0036307, 0.00373213, 0.00379609", \
            "0.0128495, 0.0127195, 0.0125044, 0.0122323, 0.0120228, 0.0119539, 0.0119663", \
            "0.0436776, 0.0434335, 0.0430039, 0.0423555, 0.0415438, 0.0408488, 0.0404958" \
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
            "0.0299533, 0.0299898, 0.0301301, 0.0304411, 0.0307766, 0.0309874, 0.0310691", \
            "0.0295889, 0.0296267, 0.0297662, 0.0300572, 0.0303925, 0.030602, 0.0306837", \
            "0.0290123, 0.0290492, 0.0291881, 0.029472, 0.0297951, 0.0300028, 0.0300838", \
            "0.0283878, 0.0284253, 0.0285624, 0.0288452, 0.029162, 0.0293664, 0.029446", \
            "0.0289508, 0.0289821, 0.0291114, 0.0293808, 0.0296885, 0.0298916, 0.0299718", \
            "0.0357874, 0.0357843, 0.0358523, 0.0360683, 0.0363617, 0.0365776, 0.0366729", \
            "0.0632519, 0.0631887, 0.0631405, 0.0632144, 0.0634108, 0.0636303, 0.0637838" \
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
            "0.0695396, 0.069441, 0.0692882, 0.0691406, 0.0690991, 0.0691409, 0.0691799", \
            "0.0694249, 0.0693229, 0.0691593, 0.0690073, 0.0689651, 0.0690081, 0.0690492", \
            "0.0692116, 0.0691088, 0.068941, 0.0687822, 0.0687366, 0.0687806, 0.0688245", \
            "0.0683654, 0.0682611, 0.0680896, 0.0679214, 0.0678671, 0.0679065, 0.0679469", \
            "0.0674377, 0.0673319, 0.0671501, 0.0669584, 0.0668796, 0.0669082, 0.06694", \
            "0.0736935, 0.0735972, 0.0734321, 0.0732507, 0.0731783, 0.0732066, 0.0732431", \
            "0.100887, 0.100774, 0.100584, 0.10035, 0.100183, 0.100137, 0.100147" \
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
            "0.0422449, 0.0422687, 0.0424047, 0.0427614, 0.0431462, 0.043423, 0.0436012", \
            "0.042024, 0.0420497, 0.0421763, 0.0425017, 0.0428861, 0.0431621, 0.0433402", \
            "0.0417331, 0.0417568, 0.0418813, 0.0421687, 0.0425506, 0.0428283, 0.0430078", \
            "0.0418192, 0.0418308, 0.0419226, 0.042168, 0.0425299, 0.042835, 0.0430341", \
            "0.0443709, 0.0443262, 0.0443017, 0.044411, 0.0446988, 0.0450323, 0.0452708", \
            "0.0547262, 0.0545997, 0.05443, 0.054327, 0.0544133, 0.0546719, 0.0549411", \
            "0.0872245, 0.0869787, 0.0865609, 0.0860811, 0.0857576, 0.085711, 0.0858743" \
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
            "2.87066e-05, 7.44707e-05, 0.000215156, 0.000484808, 0.000737406, 0.000895203, 0.000987173", \
            "-0.000557344, -0.000520698, -0.00039271, -0.000130648, 0.000122684, 0.000278984, 0.000369076", \
            "-0.00187366, -0.00183813, -0.00171948, -0.00146777, -0.00121781, -0.00106556, -0.000981565", \
            "-0.0035226, -0.00349547, -0.00339865, -0.00318318, -0.00293886, -0.00277626, -0.0026881", \
            "-0.00301656, -0.0030437, -0.00305466, -0.00297381, -0.00279909, -0.00263001, -0.00252951", \
            "0.00569996, 0.00558295, 0.0053946, 0.00517934, 0.00506495, 0.00509061, 0.00515513", \
            "0.0377998, 0.0375673, 0.0371571, 0.0365467, 0.0357991, 0.0352205, 0.0349607" \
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
            "0.55315, 0.574811, 0.620984, 0.715707, 0.918409, 1.40224, 2.63522", \
            "0.557077, 0.578742, 0.624875, 0.719615, 0.922315, 1.40609, 2.63908", \
            "0.567781, 0.589499, 0.635598, 0.730311, 0.932984, 1.41675, 2.64978", \
            "0.610235, 0.63189, 0.678018, 0.772722, 0.975415, 1.45931, 2.69229", \
            "0.744455, 0.766104, 0.812248, 0.907089, 1.11002, 1.594, 2.82696", \
            "1.02554, 1.04746, 1.09407, 1.18975, 1.39369, 1.87875, 3.11238", \
            "1.5968, 1.62048, 1.67038, 1.77105, 1.98115, 2.46784, 3.69968" \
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
            "0.659357, 0.680965, 0.723723, 0.803786, 0.96977, 1.37331, 2.40679", \
            "0.661171, 0.682799, 0.725523, 0.805622, 0.971608, 1.37512, 2.40818", \
            "0.670675, 0.692297, 0.735026, 0.815108, 0.981065, 1.38472, 2.41784", \
            "0.702463, 0.724074, 0.766811, 0.8469, 1.01289, 1.41651, 2.44966", \
            "0.772319, 0.794084, 0.83697, 0.917147, 1.08323, 1.48669, 2.51982", \
            "0.848842, 0.869339, 0.910259, 0.988698, 1.15404, 1.55642, 2.59045", \
            "0.848593, 0.8696, 0.911658, 0.99188, 1.1596, 1.56654, 2.6" \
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
            "0.0649365, 0.0817381, 0.120202, 0.210903, 0.441543, 1.0581, 2.67716", \
            "0.0650111, 0.0817865, 0.120316, 0.2109, 0.44166, 1.05796, 2.67726", \
            "0.0649316, 0.0818972, 0.120246, 0.210944, 0.441388, 1.05778, 2.67727", \
            "0.0649635, 0.0817708, 0.120363, 0.211001, 0.441685, 1.05805, 2.67666", \
            "0.065566, 0.082354, 0.120739, 0.211425, 0.441816, 1.05816, 2.67689", \
            "0.066432, 0.083603, 0.122443, 0.213254, 0.443103, 1.05945, 2.67731", \
            "0.075851, 0.093834, 0.133964, 0.225036, 0.45224, 1.05933, 2.67623" \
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
            "0.0872216, 0.103257, 0.136842, 0.214075, 0.430126, 1.03012, 2.60451", \
            "0.0871259, 0.103001, 0.13667, 0.214236, 0.4302, 1.03053, 2.60136", \
            "0.0868885, 0.103121, 0.136931, 0.214195, 0.429856, 1.03034, 2.6018", \
            "0.087225, 0.103073, 0.136835, 0.214268, 0.430091, 1.02999, 2.60261", \
            "0.088185, 0.104006, 0.137734, 0.214672, 0.430251, 1.0303, 2.60177", \
            "0.081334, 0.096925, 0.130941, 0.210311, 0.428106, 1.02961, 2.60475", \
            "0.083937, 0.100046, 0.13479, 0.214816, 0.433431, 1.03383, 2.60081" \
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
            "0.231837, 0.253348, 0.29927, 0.392925, 0.593408, 1.07498, 2.30606", \
            "0.23488, 0.256307, 0.302293, 0.395976, 0.596483, 1.07809, 2.30933", \
            "0.245963, 0.267316, 0.31309, 0.406661, 0.607244, 1.08895, 2.32024", \
            "0.285014, 0.305863, 0.350668, 0.443792, 0.644856, 1.12711, 2.35858", \
            "0.354305, 0.375907, 0.422765, 0.521404, 0.728541, 1.21252, 2.44451", \
            "0.438539, 0.462351, 0.511552, 0.612086, 0.825188, 1.32369, 2.56272", \
            "0.49378, 0.524343, 0.585543, 0.702958, 0.937344, 1.45388, 2.70572" \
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
            "0.225913, 0.243389, 0.280041, 0.354512, 0.517605, 0.919497, 1.95141", \
            "0.229262, 0.246733, 0.283391, 0.357883, 0.520992, 0.922867, 1.9549", \
            "0.239908, 0.25739, 0.293983, 0.368472, 0.53161, 0.933531, 1.96547", \
            "0.28092, 0.298281, 0.334628, 0.408852, 0.572071, 0.974143, 2.00629", \
            "0.388579, 0.407071, 0.445473, 0.522768, 0.688363, 1.09075, 2.12295", \
            "0.577486, 0.600503, 0.646764, 0.734029, 0.909482, 1.32002, 2.35458", \
            "0.92837, 0.958388, 1.01941, 1.13267, 1.33642, 1.77566, 2.84321" \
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
            "0.059397, 0.0761385, 0.114635, 0.206313, 0.438508, 1.05563, 2.67537", \
            "0.0593881, 0.075997, 0.114649, 0.206197, 0.438231, 1.0558, 2.67486", \
            "0.0592993, 0.075941, 0.11468, 0.206283, 0.438442, 1.05594, 2.67434", \
            "0.0588671, 0.0758528, 0.114728, 0.206547, 0.438585, 1.05593, 2.67542", \
            "0.066462, 0.084224, 0.125121, 0.219608, 0.446412, 1.05734, 2.67481", \
            "0.083818, 0.100887, 0.139438, 0.230742, 0.462333, 1.07911, 2.68193", \
            "0.125149, 0.145276, 0.187931, 0.279423, 0.507385, 1.10707, 2.70717" \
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
            "0.0597746, 0.0752041, 0.110415, 0.195815, 0.421661, 1.027, 2.60183", \
            "0.0597719, 0.0751874, 0.110521, 0.195809, 0.421673, 1.02724, 2.60259", \
            "0.0597919, 0.0752231, 0.110487, 0.195811, 0.421718, 1.02699, 2.6024", \
            "0.0597481, 0.0752663, 0.110671, 0.196071, 0.421787, 1.02693, 2.60259", \
            "0.068925, 0.084775, 0.12066, 0.204902, 0.425752, 1.02709, 2.60127", \
            "0.093984, 0.112006, 0.150136, 0.232007, 0.447182, 1.03966, 2.60439", \
            "0.139985, 0.162652, 0.211232, 0.302201, 0.510548, 1.09897, 2.6477" \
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
            "0.522163, 0.54346, 0.589071, 0.682879, 0.884141, 1.36635, 2.59778", \
            "0.525975, 0.547272, 0.592895, 0.686685, 0.88796, 1.37011, 2.60161", \
            "0.541005, 0.562314, 0.607933, 0.701717, 0.902989, 1.38525, 2.61667", \
            "0.591226, 0.61253, 0.658161, 0.751922, 0.953198, 1.43532, 2.66688", \
            "0.739532, 0.760851, 0.806458, 0.900227, 1.10158, 1.58386, 2.8153", \
            "1.0382, 1.05978, 1.10603, 1.20084, 1.40323, 1.88576, 3.11759", \
            "1.60508, 1.62837, 1.67765, 1.7771, 1.9853, 2.46998, 3.69931" \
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
            "0.709599, 0.73119, 0.773921, 0.853944, 1.01991, 1.42336, 2.45656", \
            "0.715639, 0.737258, 0.78002, 0.860044, 1.02602, 1.42965, 2.46259", \
            "0.730454, 0.752096, 0.794824, 0.874879, 1.04088, 1.4445, 2.47812", \
            "0.756687, 0.778257, 0.820998, 0.901053, 1.0671, 1.47079, 2.50389", \
            "0.807434, 0.829196, 0.872042, 0.952115, 1.11811, 1.52175, 2.55477", \
            "0.896218, 0.916839, 0.957953, 1.03642, 1.20189, 1.60542, 2.63952", \
            "0.942086, 0.963525, 1.0062, 1.08658, 1.2531, 1.65702, 2.6902" \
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
            "0.0612563, 0.078034, 0.116538, 0.207618, 0.438909, 1.05599, 2.67561", \
            "0.0612559, 0.0780365, 0.116597, 0.207652, 0.438924, 1.056, 2.67565", \
            "0.0612659, 0.0780325, 0.116624, 0.207707, 0.438948, 1.05604, 2.67531", \
            "0.0612682, 0.078006, 0.116672, 0.207721, 0.438799, 1.05594, 2.67577", \
            "0.061531, 0.078253, 0.116824, 0.207938, 0.439115, 1.05615, 2.67546", \
            "0.064857, 0.081797, 0.120488, 0.210831, 0.440186, 1.05606, 2.67558", \
            "0.075043, 0.092804, 0.132212, 0.222543, 0.448888, 1.05694, 2.67165" \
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
            "0.0870696, 0.102878, 0.136511, 0.213831, 0.429595, 1.03055, 2.60484", \
            "0.0871026, 0.103059, 0.136484, 0.213704, 0.430015, 1.03079, 2.6016", \
            "0.0871196, 0.10313, 0.136571, 0.213943, 0.430073, 1.02973, 2.60503", \
            "0.087052, 0.103004, 0.136822, 0.214061, 0.430109, 1.03087, 2.60263", \
            "0.087637, 0.103839, 0.137454, 0.214469, 0.429909, 1.03053, 2.60167", \
            "0.082212, 0.098004, 0.131947, 0.211066, 0.428814, 1.03084, 2.60384", \
            "0.086473, 0.102783, 0.137214, 0.215766, 0.431452, 1.03144, 2.60086" \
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
            "0.270561, 0.292152, 0.338283, 0.432911, 0.635285, 1.11867, 2.35131", \
            "0.273219, 0.294824, 0.340955, 0.43561, 0.638, 1.12139, 2.35398", \
            "0.284714, 0.306324, 0.352404, 0.447028, 0.649446, 1.13291, 2.36541", \
            "0.32441, 0.345773, 0.391405, 0.485608, 0.688195, 1.172, 2.40483", \
            "0.416475, 0.438422, 0.485556, 0.583414, 0.78842, 1.27319, 2.50637", \
            "0.545732, 0.569167, 0.617846, 0.717496, 0.929525, 1.42742, 2.66551", \
            "0.719066, 0.74845, 0.806522, 0.917935, 1.14404, 1.65122, 2.90162" \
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
            "0.249255, 0.266734, 0.303366, 0.377891, 0.540991, 0.942878, 1.97475", \
            "0.254278, 0.271743, 0.308382, 0.382931, 0.546045, 0.947936, 1.97921", \
            "0.266528, 0.283987, 0.320604, 0.395131, 0.558337, 0.960133, 1.99202", \
            "0.29668, 0.314037, 0.350491, 0.424836, 0.588083, 0.990124, 2.02157", \
            "0.374217, 0.393161, 0.432367, 0.510188, 0.67573, 1.07801, 2.11031", \
            "0.513093, 0.536512, 0.584527, 0.67611, 0.856387, 1.268, 2.30176", \
            "0.748023, 0.778753, 0.841592, 0.960138, 1.1758, 1.62681, 2.70209" \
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
            "0.0631589, 0.079934, 0.1183, 0.209415, 0.440887, 1.05793, 2.676", \
            "0.063201, 0.0799297, 0.118269, 0.209417, 0.440904, 1.05765, 2.67703", \
            "0.0632207, 0.0799243, 0.118329, 0.209349, 0.440878, 1.05778, 2.67677", \
            "0.0629798, 0.0796845, 0.118334, 0.209591, 0.4408, 1.05791, 2.67666", \
            "0.06915, 0.086692, 0.12723, 0.218241, 0.444746, 1.05848, 2.67707", \
            "0.084687, 0.101188, 0.138948, 0.229973, 0.461293, 1.07674, 2.68085", \
            "0.121407, 0.139724, 0.178426, 0.266682, 0.492492, 1.09566, 2.70463" \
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
            "0.0597576, 0.0752186, 0.11054, 0.195816, 0.421586, 1.02699, 2.60192", \
            "0.05977, 0.0752217, 0.110394, 0.195662, 0.421581, 1.02708, 2.59973", \
            "0.0597572, 0.0751945, 0.11055, 0.195806, 0.421921, 1.02663, 2.60186", \
            "0.0597876, 0.0752994, 0.110693, 0.195983, 0.421839, 1.02694, 2.59916", \
            "0.068371, 0.08486, 0.120777, 0.204151, 0.425408, 1.02648, 2.60146", \
            "0.092378, 0.111968, 0.152583, 0.238224, 0.451689, 1.03961, 2.60353", \
            "0.139009, 0.162979, 0.214236, 0.312434, 0.528155, 1.11444, 2.65395" \
          );
        }
      }
    }
  }
}
