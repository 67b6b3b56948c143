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
  cell ("adx_xor2_1") {
    area : 46.2944;
    cell_footprint : "adx_xor2";
    cell_leakage_power : 40.5289;
    leakage_power () {
      value : 27.3632;
      when : "!A&!B";
    }
    leakage_power () {
      value : 33.4912;
      when : "!A&B";
    }
    leakage_power () {
      value : 31.9221;
      when : "A&!B";
    }
    leakage_power () {
      value : 69.3392;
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
      capacitance : 0.0153029;
      direction : "input";
      fall_capacitance : 0.0152454;
      rise_capacitance : 0.0153605;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.016967;
      direction : "input";
      fall_capacitance : 0.0169584;
      rise_capacitance : 0.0169755;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0760314;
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0540772, 0.0539746, 0.0537257, 0.0531863, 0.0522891, 0.0512857, 0.0505441", \
            "0.053871, 0.053772, 0.0535277, 0.0529971, 0.0521082, 0.0511162, 0.0503831", \
            "0.0535502, 0.0534502, 0.0532101, 0.0526938, 0.0518267, 0.0508337, 0.0500931", \
            "0.0530442, 0.0529611, 0.0527586, 0.0523132, 0.051533, 0.0505839, 0.0498283", \
            "0.0533828, 0.0533409, 0.0532375, 0.0529937, 0.0524823, 0.0517102, 0.0509627", \
            "0.0599627, 0.0599397, 0.0598859, 0.059764, 0.0594991, 0.0589874, 0.0582753", \
            "0.0847286, 0.0846837, 0.0845657, 0.0843348, 0.0839662, 0.0835142, 0.0829014" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0287056, 0.0286533, 0.0284968, 0.0280481, 0.0270918, 0.0259084, 0.0250626", \
            "0.0283746, 0.0283217, 0.0281658, 0.027719, 0.0267704, 0.0255967, 0.0247556", \
            "0.027533, 0.0274759, 0.0273163, 0.0268779, 0.0259528, 0.0248, 0.0239645", \
            "0.0263882, 0.0263344, 0.0261938, 0.0258225, 0.0250305, 0.0239554, 0.0231052", \
            "0.0263599, 0.0263356, 0.0262759, 0.0261162, 0.0257021, 0.0249145, 0.0240545", \
            "0.0327587, 0.0327343, 0.0326748, 0.0325608, 0.0323554, 0.0319173, 0.0311479", \
            "0.058364, 0.0582785, 0.0580797, 0.0576797, 0.0570311, 0.0563546, 0.0556045" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "-0.00481892, -0.00474346, -0.00460742, -0.00444473, -0.00433415, -0.00429138, -0.00430682", \
            "-0.00500955, -0.00490524, -0.00470451, -0.0044284, -0.00418529, -0.00405221, -0.00402439", \
            "-0.00562274, -0.00548916, -0.00520319, -0.00473542, -0.00423261, -0.00388636, -0.00374396", \
            "-0.00632886, -0.00622828, -0.00598169, -0.00547587, -0.00473555, -0.00407818, -0.00371536", \
            "-0.00518531, -0.00521708, -0.00526475, -0.00524935, -0.00495896, -0.00437341, -0.00386516", \
            "0.00299067, 0.0027404, 0.00216226, 0.0010214, -0.000623728, -0.00209333, -0.00287669", \
            "0.0312742, 0.0307889, 0.0296057, 0.0269613, 0.021926, 0.0146195, 0.00727992" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0320987, 0.0321545, 0.0322531, 0.0323828, 0.0325054, 0.0325862, 0.0326098", \
            "0.0318739, 0.0319604, 0.0321249, 0.0323528, 0.0325657, 0.0327017, 0.0327516", \
            "0.0315323, 0.0316222, 0.031815, 0.0321318, 0.0324758, 0.0327158, 0.0328198", \
            "0.0316741, 0.0317059, 0.0317978, 0.0320044, 0.0323352, 0.0326473, 0.0328196", \
            "0.0341694, 0.0340963, 0.0339261, 0.0336327, 0.0333142, 0.0331275, 0.0330524", \
            "0.0437954, 0.0435749, 0.0430676, 0.0419822, 0.0401087, 0.0377217, 0.0356221", \
            "0.0733657, 0.073017, 0.0721558, 0.0701712, 0.0661677, 0.0595087, 0.0509675" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.064204, 0.0641169, 0.0638959, 0.0633894, 0.0624696, 0.0613538, 0.0604805", \
            "0.0639433, 0.0638574, 0.063643, 0.063148, 0.0622417, 0.0611403, 0.0602776", \
            "0.0634983, 0.0634143, 0.0632079, 0.0627355, 0.0618615, 0.0607791, 0.0599277", \
            "0.0623866, 0.0623149, 0.0621377, 0.0617358, 0.0610049, 0.0600741, 0.0593128", \
            "0.0623449, 0.0623123, 0.0622297, 0.0620226, 0.0615916, 0.0609464, 0.0603086", \
            "0.0728496, 0.0728308, 0.0727909, 0.0726929, 0.0724765, 0.0720569, 0.0714507", \
            "0.111126, 0.111087, 0.110993, 0.110799, 0.1105, 0.110104, 0.109537" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0276691, 0.027701, 0.0277629, 0.0278402, 0.027874, 0.0278542, 0.0278105", \
            "0.0271615, 0.0271943, 0.0272587, 0.0273393, 0.0273745, 0.0273516, 0.0273043", \
            "0.0263969, 0.0264292, 0.0264947, 0.0265813, 0.0266233, 0.0265915, 0.0265303", \
            "0.0257009, 0.0257286, 0.0257894, 0.0258861, 0.0259632, 0.0259528, 0.0258853", \
            "0.0270174, 0.027037, 0.02708, 0.0271709, 0.0273006, 0.0273729, 0.0273403", \
            "0.037381, 0.0373703, 0.0373523, 0.0373392, 0.0373681, 0.037439, 0.0374526", \
            "0.0759953, 0.0758937, 0.0756698, 0.0752473, 0.0746583, 0.0741456, 0.0738585" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "-0.0107318, -0.010619, -0.0104093, -0.0101497, -0.00995068, -0.00982142, -0.00978182", \
            "-0.0113942, -0.0112591, -0.0109944, -0.0106317, -0.0103113, -0.0101009, -0.0100217", \
            "-0.0128182, -0.0126558, -0.0123122, -0.0117598, -0.0111813, -0.0107693, -0.0105832", \
            "-0.0145345, -0.0143974, -0.0140773, -0.0134418, -0.0125501, -0.0117787, -0.0113543", \
            "-0.0143297, -0.0143165, -0.0142634, -0.0140585, -0.0135115, -0.0127049, -0.0120641", \
            "-0.00656237, -0.00677754, -0.00727222, -0.00824185, -0.00961066, -0.0107688, -0.0113562", \
            "0.0230784, 0.0226077, 0.0214561, 0.0188733, 0.0139429, 0.00672342, -0.00061161" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0442811, 0.0442968, 0.0443322, 0.044396, 0.0444925, 0.0446088, 0.044724", \
            "0.0440158, 0.0440416, 0.0440952, 0.0441875, 0.0443106, 0.0444436, 0.0445669", \
            "0.0436876, 0.043724, 0.0438031, 0.0439422, 0.044124, 0.0443021, 0.0444491", \
            "0.0438066, 0.0438183, 0.0438489, 0.0439276, 0.0440751, 0.044253, 0.0444093", \
            "0.0462565, 0.0461751, 0.0459991, 0.0456719, 0.045236, 0.0448783, 0.0446989", \
            "0.0562705, 0.0560658, 0.0555706, 0.0544766, 0.0524927, 0.0498582, 0.0474848", \
            "0.0875683, 0.0872471, 0.0864404, 0.0845278, 0.0804331, 0.0732221, 0.0638053" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "!B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.454209, 0.462539, 0.484263, 0.539799, 0.683017, 1.05714, 2.04193", \
            "0.457141, 0.46541, 0.486994, 0.542637, 0.686001, 1.0602, 2.04501", \
            "0.468271, 0.476593, 0.498394, 0.55413, 0.697681, 1.07189, 2.05671", \
            "0.503854, 0.5124, 0.534496, 0.591071, 0.735356, 1.10986, 2.09445", \
            "0.578345, 0.587697, 0.611094, 0.670458, 0.818189, 1.19453, 2.17928", \
            "0.651221, 0.661141, 0.686381, 0.749179, 0.903073, 1.28458, 2.27073", \
            "0.621211, 0.632329, 0.660695, 0.730013, 0.896226, 1.29483, 2.2927" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.44015, 0.450072, 0.475295, 0.538614, 0.700709, 1.12959, 2.27022", \
            "0.443561, 0.4535, 0.478702, 0.542109, 0.704079, 1.13325, 2.27368", \
            "0.453826, 0.46365, 0.48893, 0.552377, 0.714739, 1.14423, 2.28418", \
            "0.495819, 0.50565, 0.5311, 0.595164, 0.758603, 1.18864, 2.32805", \
            "0.629651, 0.639985, 0.666508, 0.733044, 0.900026, 1.33283, 2.47238", \
            "0.916943, 0.928604, 0.958178, 1.02993, 1.20269, 1.63626, 2.77807", \
            "1.50024, 1.51482, 1.55062, 1.63481, 1.82527, 2.27669, 3.42429" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.243827, 0.254701, 0.28332, 0.357047, 0.54769, 1.05365, 2.39516", \
            "0.243641, 0.255009, 0.283235, 0.356945, 0.547672, 1.0542, 2.39424", \
            "0.243652, 0.255064, 0.283446, 0.357019, 0.547868, 1.0538, 2.39312", \
            "0.244934, 0.255999, 0.284297, 0.357346, 0.548168, 1.05345, 2.39453", \
            "0.248399, 0.259758, 0.28831, 0.362582, 0.554148, 1.0549, 2.39342", \
            "0.231974, 0.243166, 0.271826, 0.345769, 0.537704, 1.04991, 2.39341", \
            "0.263669, 0.27466, 0.303962, 0.377147, 0.564511, 1.05855, 2.38557" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.219897, 0.232973, 0.267414, 0.359186, 0.603818, 1.25388, 2.96622", \
            "0.219786, 0.232917, 0.267371, 0.35932, 0.60307, 1.25363, 2.96988", \
            "0.220111, 0.233142, 0.267552, 0.359378, 0.603818, 1.2543, 2.9686", \
            "0.22063, 0.233302, 0.267856, 0.359395, 0.603419, 1.25342, 2.96968", \
            "0.228524, 0.240822, 0.273857, 0.363072, 0.604727, 1.25491, 2.96968", \
            "0.240622, 0.252253, 0.28363, 0.36781, 0.603671, 1.25028, 2.96785", \
            "0.311148, 0.321682, 0.351784, 0.430565, 0.646978, 1.26591, 2.96126" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.149807, 0.160245, 0.186544, 0.25367, 0.426158, 0.874831, 2.04908", \
            "0.153252, 0.163815, 0.190859, 0.258972, 0.432587, 0.882087, 2.05669", \
            "0.164283, 0.175105, 0.202726, 0.272559, 0.448451, 0.899827, 2.0755", \
            "0.205619, 0.216058, 0.243321, 0.313369, 0.491249, 0.945309, 2.12261", \
            "0.304069, 0.319459, 0.357078, 0.442264, 0.62341, 1.07655, 2.25492", \
            "0.472516, 0.496224, 0.554214, 0.68479, 0.95509, 1.47473, 2.64157", \
            "0.794359, 0.830491, 0.917813, 1.11752, 1.53133, 2.32556, 3.77965" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.119076, 0.128857, 0.154756, 0.220728, 0.39062, 0.831097, 1.98094", \
            "0.121771, 0.131861, 0.15821, 0.224977, 0.395744, 0.836349, 1.98601", \
            "0.13281, 0.142944, 0.169185, 0.236772, 0.408639, 0.849861, 2.00144", \
            "0.173023, 0.183849, 0.208358, 0.273597, 0.445048, 0.886979, 2.03859", \
            "0.223517, 0.239681, 0.279178, 0.369622, 0.557165, 0.995917, 2.14533", \
            "0.274724, 0.29795, 0.355173, 0.486084, 0.765313, 1.31506, 2.46124", \
            "0.268441, 0.305002, 0.393163, 0.591363, 1.00098, 1.80499, 3.33786" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.128259, 0.141275, 0.175627, 0.265728, 0.501001, 1.11781, 2.73377", \
            "0.12836, 0.141541, 0.176136, 0.265888, 0.501009, 1.1178, 2.73502", \
            "0.128167, 0.141122, 0.175753, 0.265958, 0.501104, 1.11769, 2.73371", \
            "0.132432, 0.144422, 0.176703, 0.265642, 0.500899, 1.1176, 2.73599", \
            "0.206479, 0.218827, 0.249405, 0.319754, 0.519121, 1.11788, 2.73369", \
            "0.382965, 0.400752, 0.442603, 0.537065, 0.743597, 1.23112, 2.73411", \
            "0.782069, 0.810666, 0.877423, 1.02416, 1.31975, 1.89712, 3.16063" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.157789, 0.172652, 0.210667, 0.30847, 0.561089, 1.21865, 2.94587", \
            "0.157479, 0.172496, 0.210611, 0.308398, 0.560687, 1.21987, 2.94381", \
            "0.155808, 0.170849, 0.208947, 0.307813, 0.561388, 1.21877, 2.93775", \
            "0.174088, 0.186264, 0.218127, 0.307675, 0.560266, 1.21837, 2.94052", \
            "0.253324, 0.270186, 0.309824, 0.393652, 0.600339, 1.21889, 2.93917", \
            "0.406552, 0.425859, 0.475988, 0.594883, 0.856246, 1.39632, 2.96037", \
            "0.75919, 0.788964, 0.861034, 1.02438, 1.37377, 2.09968, 3.54555" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "!A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.506111, 0.514548, 0.536229, 0.591948, 0.734784, 1.10773, 2.09107", \
            "0.510855, 0.519196, 0.541071, 0.596732, 0.739777, 1.11301, 2.09685", \
            "0.523403, 0.53195, 0.553836, 0.609771, 0.75307, 1.12651, 2.11052", \
            "0.546184, 0.554724, 0.57692, 0.633559, 0.778091, 1.15269, 2.13732", \
            "0.594709, 0.604001, 0.6275, 0.686701, 0.834567, 1.21178, 2.19735", \
            "0.685136, 0.695355, 0.72135, 0.785596, 0.940575, 1.31983, 2.30422", \
            "0.763275, 0.775324, 0.805817, 0.880212, 1.05445, 1.46004, 2.45725" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.344739, 0.355088, 0.381248, 0.447712, 0.616694, 1.0558, 2.20602", \
            "0.348397, 0.358778, 0.384996, 0.451443, 0.620386, 1.05973, 2.2097", \
            "0.363057, 0.373459, 0.399719, 0.466196, 0.635337, 1.07444, 2.22461", \
            "0.41234, 0.422624, 0.449069, 0.515571, 0.68506, 1.1247, 2.27454", \
            "0.542885, 0.553406, 0.580197, 0.64736, 0.817285, 1.25772, 2.40743", \
            "0.771906, 0.783517, 0.812247, 0.88227, 1.05444, 1.49481, 2.6453", \
            "1.18662, 1.20075, 1.23542, 1.31559, 1.49711, 1.94415, 3.09979" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.241061, 0.251732, 0.280791, 0.354524, 0.546387, 1.05248, 2.39341", \
            "0.240715, 0.252076, 0.280734, 0.35485, 0.546597, 1.05369, 2.39435", \
            "0.241101, 0.252397, 0.28071, 0.354854, 0.546735, 1.0534, 2.3931", \
            "0.242159, 0.253605, 0.282008, 0.3557, 0.547162, 1.05395, 2.39449", \
            "0.247195, 0.258624, 0.287289, 0.361152, 0.551862, 1.05478, 2.39483", \
            "0.238992, 0.250236, 0.278931, 0.352033, 0.540623, 1.04572, 2.38954", \
            "0.280451, 0.292633, 0.322311, 0.397314, 0.583714, 1.06775, 2.38175" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.171763, 0.184698, 0.219725, 0.312628, 0.561839, 1.21734, 2.94319", \
            "0.171825, 0.184924, 0.219736, 0.312608, 0.560989, 1.21785, 2.94316", \
            "0.171818, 0.184928, 0.219804, 0.312894, 0.560845, 1.21745, 2.9433", \
            "0.171702, 0.184926, 0.219585, 0.312932, 0.56092, 1.21906, 2.94335", \
            "0.176908, 0.18928, 0.223141, 0.314906, 0.561747, 1.21869, 2.94187", \
            "0.205138, 0.216073, 0.246041, 0.330508, 0.567927, 1.22045, 2.94128", \
            "0.28658, 0.295705, 0.320482, 0.3931, 0.608906, 1.24128, 2.94958" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.174945, 0.185421, 0.212146, 0.279616, 0.452045, 0.900641, 2.07488", \
            "0.180061, 0.190745, 0.218024, 0.286329, 0.459829, 0.9092, 2.08364", \
            "0.192392, 0.203353, 0.231307, 0.301383, 0.477218, 0.928507, 2.10378", \
            "0.222285, 0.233142, 0.261068, 0.332055, 0.510778, 0.965386, 2.14297", \
            "0.292213, 0.305907, 0.339711, 0.419928, 0.603666, 1.05916, 2.23863", \
            "0.412687, 0.433567, 0.484437, 0.599751, 0.841556, 1.34526, 2.5195", \
            "0.620906, 0.652486, 0.729733, 0.906376, 1.27319, 1.97746, 3.34381" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.150763, 0.160328, 0.185461, 0.250466, 0.419461, 0.859216, 2.00676", \
            "0.153431, 0.162988, 0.188251, 0.253523, 0.423022, 0.862507, 2.01156", \
            "0.165046, 0.174769, 0.200438, 0.266046, 0.435827, 0.875758, 2.02393", \
            "0.205976, 0.215243, 0.239911, 0.304841, 0.474171, 0.914507, 2.06332", \
            "0.284289, 0.298089, 0.332643, 0.413856, 0.589675, 1.02566, 2.17132", \
            "0.384779, 0.404294, 0.452709, 0.568365, 0.826794, 1.35352, 2.48964", \
            "0.50769, 0.536225, 0.607613, 0.774605, 1.13824, 1.89337, 3.38478" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.128318, 0.141464, 0.17595, 0.2656, 0.501488, 1.11849, 2.73458", \
            "0.12811, 0.141497, 0.175476, 0.265872, 0.501534, 1.11852, 2.73509", \
            "0.128099, 0.141161, 0.175981, 0.265988, 0.501167, 1.11831, 2.73523", \
            "0.131336, 0.143611, 0.176679, 0.265558, 0.500951, 1.11891, 2.73448", \
            "0.188886, 0.200049, 0.229405, 0.303733, 0.515184, 1.11953, 2.73541", \
            "0.364438, 0.378156, 0.411186, 0.492122, 0.687981, 1.20251, 2.74036", \
            "0.766745, 0.7869, 0.836445, 0.952412, 1.20405, 1.73984, 3.05311" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.196043, 0.210076, 0.247185, 0.344378, 0.597442, 1.25347, 2.9691", \
            "0.196176, 0.2105, 0.247673, 0.344696, 0.597237, 1.25495, 2.96841", \
            "0.195645, 0.209987, 0.247105, 0.344192, 0.597734, 1.25493, 2.96899", \
            "0.206167, 0.218443, 0.251892, 0.343592, 0.596936, 1.25491, 2.9664", \
            "0.292945, 0.307393, 0.344048, 0.419376, 0.630465, 1.2535, 2.96546", \
            "0.447459, 0.466465, 0.514206, 0.628099, 0.882581, 1.42319, 2.98253", \
            "0.795952, 0.825526, 0.893858, 1.04957, 1.39185, 2.11042, 3.55719" \
          );
        }
      }
    }
  }
}
