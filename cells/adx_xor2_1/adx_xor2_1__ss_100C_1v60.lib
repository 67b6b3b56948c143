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
      capacitance : 0.0155516;
      direction : "input";
      fall_capacitance : 0.0155532;
      rise_capacitance : 0.01555;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0169132;
      direction : "input";
      fall_capacitance : 0.0168886;
      rise_capacitance : 0.0169377;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0760333;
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
            "0.0540886, 0.0542047, 0.0538298, 0.0533595, 0.0523161, 0.0512728, 0.0505315", \
            "0.053971, 0.0539969, 0.0536291, 0.0530666, 0.0521362, 0.0511037, 0.0503738", \
            "0.0534322, 0.0535625, 0.0533217, 0.0527794, 0.0518694, 0.0508387, 0.0500858", \
            "0.0529598, 0.0530272, 0.0528301, 0.0523741, 0.0515691, 0.0505894, 0.0498272", \
            "0.0532811, 0.0533462, 0.0532482, 0.0530029, 0.0524985, 0.0517217, 0.0509848", \
            "0.0598595, 0.0598272, 0.0597813, 0.0596737, 0.059478, 0.0590711, 0.0584422", \
            "0.0847976, 0.0847524, 0.0846448, 0.0844213, 0.0840985, 0.0836185, 0.0830247" \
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
            "0.0286228, 0.0288098, 0.0285087, 0.0281584, 0.0270455, 0.025821, 0.0249503", \
            "0.0283774, 0.0284752, 0.0281739, 0.0277003, 0.026721, 0.0255058, 0.0246404", \
            "0.0273048, 0.0274808, 0.0273176, 0.0268508, 0.0258942, 0.024711, 0.023861", \
            "0.0262107, 0.0263127, 0.0261694, 0.0257744, 0.0249584, 0.0238592, 0.0229974", \
            "0.0261435, 0.0262436, 0.0261872, 0.0260132, 0.0255911, 0.0247958, 0.0239374", \
            "0.032457, 0.0324294, 0.0323661, 0.032272, 0.0321267, 0.0317195, 0.0309938", \
            "0.0578628, 0.0577759, 0.0575781, 0.0571805, 0.0565541, 0.0562497, 0.0555225" \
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
            "-0.00481673, -0.00474169, -0.00460578, -0.00444452, -0.00433675, -0.00430122, -0.00433095", \
            "-0.00501048, -0.00490392, -0.00470316, -0.00442134, -0.00418785, -0.00406226, -0.00404906", \
            "-0.00562436, -0.00548707, -0.00520108, -0.00473516, -0.004235, -0.00389533, -0.0037652", \
            "-0.00633274, -0.00622771, -0.00598217, -0.00547669, -0.00473837, -0.00408792, -0.00373716", \
            "-0.00519156, -0.00522071, -0.00526904, -0.00525532, -0.00493539, -0.00438491, -0.0038888", \
            "0.00297588, 0.00272647, 0.00214977, 0.00100946, -0.000640982, -0.00211861, -0.0029066", \
            "0.0312384, 0.030755, 0.0295719, 0.0269269, 0.0218932, 0.014605, 0.00726173" \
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
            "0.029534, 0.02958, 0.029661, 0.0297554, 0.0298395, 0.0299099, 0.0300262", \
            "0.0292871, 0.0293846, 0.0295315, 0.0297665, 0.0298994, 0.0300259, 0.0301691", \
            "0.0289162, 0.029029, 0.0292085, 0.0294953, 0.0298074, 0.0300518, 0.0302753", \
            "0.029033, 0.0290864, 0.0291667, 0.0293547, 0.0296636, 0.0299887, 0.0302914", \
            "0.0314986, 0.0314363, 0.0312596, 0.0309619, 0.0308804, 0.0304753, 0.0305425", \
            "0.0410783, 0.040869, 0.04036, 0.0392805, 0.0374087, 0.0350935, 0.0331754", \
            "0.0706807, 0.0703802, 0.0695141, 0.0675411, 0.0635345, 0.0571631, 0.0487793" \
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
            "0.0640299, 0.0642408, 0.0638341, 0.0633123, 0.0623956, 0.0612951, 0.0604638", \
            "0.0635011, 0.06381, 0.0635777, 0.0630676, 0.062166, 0.0610759, 0.0602638", \
            "0.0630049, 0.0633701, 0.0631706, 0.0626826, 0.0618034, 0.0607329, 0.0599089", \
            "0.0620249, 0.0622148, 0.0620541, 0.0616524, 0.0609307, 0.0600223, 0.0592986", \
            "0.0621686, 0.0622383, 0.0621676, 0.0619624, 0.0615461, 0.0609125, 0.0603214", \
            "0.0727919, 0.0727678, 0.0727195, 0.0726375, 0.0725138, 0.0722144, 0.0716486", \
            "0.111152, 0.111119, 0.111025, 0.110832, 0.110534, 0.110149, 0.109596" \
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
            "0.0276391, 0.0277914, 0.0277681, 0.0278256, 0.0278465, 0.0278258, 0.0277948", \
            "0.0270243, 0.027211, 0.0272607, 0.0273226, 0.0273457, 0.0273192, 0.0272884", \
            "0.0262201, 0.0264324, 0.0264953, 0.0265658, 0.026594, 0.0265663, 0.0265261", \
            "0.0255777, 0.0257125, 0.0257718, 0.0258565, 0.0259268, 0.0259249, 0.0258809", \
            "0.0268676, 0.0269678, 0.0270199, 0.0271056, 0.0272419, 0.0273384, 0.0273341", \
            "0.0372198, 0.0371804, 0.0371589, 0.03713, 0.0371978, 0.0373476, 0.0374321", \
            "0.0757782, 0.0756497, 0.0754264, 0.0750048, 0.0744221, 0.0741318, 0.0738649" \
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
            "-0.0107948, -0.010552, -0.0102502, -0.0101364, -0.00987763, -0.00987835, -0.00983865", \
            "-0.0114683, -0.0111994, -0.0109458, -0.0106227, -0.010338, -0.0101587, -0.0100789", \
            "-0.0129099, -0.0126145, -0.0122787, -0.0117609, -0.0112136, -0.0108292, -0.0106411", \
            "-0.0146379, -0.0143739, -0.0140699, -0.0134557, -0.0125863, -0.0118327, -0.0114052", \
            "-0.0144446, -0.0143657, -0.0143215, -0.0141132, -0.0135811, -0.0127627, -0.0121131", \
            "-0.00671018, -0.00690332, -0.00739774, -0.0083651, -0.00973761, -0.0108711, -0.0114177", \
            "0.02291, 0.0224463, 0.021294, 0.0187113, 0.0137883, 0.0066891, -0.000630006" \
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
            "0.0437751, 0.0440981, 0.0443329, 0.0441792, 0.0444498, 0.0443863, 0.0445264", \
            "0.0434916, 0.043838, 0.0438995, 0.0439673, 0.0440889, 0.0442198, 0.0443689", \
            "0.0431312, 0.0435075, 0.043596, 0.0437132, 0.0438967, 0.0440749, 0.0442516", \
            "0.0432864, 0.0436081, 0.0436199, 0.0436838, 0.0438355, 0.0440278, 0.0442263", \
            "0.0458121, 0.0458991, 0.0457058, 0.0454013, 0.0449637, 0.0446464, 0.0445221", \
            "0.055819, 0.0556894, 0.0551906, 0.0541185, 0.0521395, 0.0495714, 0.0473156", \
            "0.087138, 0.0868387, 0.0860318, 0.0841129, 0.0800325, 0.0730995, 0.0637151" \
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
            "0.453933, 0.462352, 0.483997, 0.539519, 0.68265, 1.05662, 2.04012", \
            "0.456837, 0.465152, 0.486849, 0.542436, 0.685626, 1.05968, 2.04333", \
            "0.467827, 0.47649, 0.498061, 0.553954, 0.697363, 1.07147, 2.05603", \
            "0.503709, 0.512291, 0.534296, 0.590809, 0.735036, 1.10952, 2.09379", \
            "0.578256, 0.587408, 0.61091, 0.670223, 0.817926, 1.19409, 2.1783", \
            "0.650928, 0.660819, 0.686108, 0.748865, 0.9028, 1.2842, 2.26972", \
            "0.621054, 0.632102, 0.660331, 0.729814, 0.895931, 1.2946, 2.29271" \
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
            "0.440145, 0.450063, 0.475284, 0.538649, 0.700709, 1.12977, 2.26914", \
            "0.443529, 0.453501, 0.478722, 0.54211, 0.704186, 1.13349, 2.27379", \
            "0.453718, 0.46362, 0.488947, 0.552393, 0.714697, 1.14422, 2.28358", \
            "0.49579, 0.505758, 0.531134, 0.595203, 0.758595, 1.18858, 2.32805", \
            "0.629636, 0.640063, 0.666589, 0.733045, 0.900034, 1.33282, 2.47313", \
            "0.916858, 0.928652, 0.958142, 1.02988, 1.20272, 1.63629, 2.777", \
            "1.50052, 1.51485, 1.55061, 1.63486, 1.82531, 2.2768, 3.42468" \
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
            "0.243893, 0.25491, 0.283439, 0.357047, 0.547671, 1.05412, 2.39456", \
            "0.243886, 0.254954, 0.283428, 0.356767, 0.547744, 1.0542, 2.39437", \
            "0.243569, 0.254714, 0.28346, 0.356824, 0.54778, 1.05422, 2.39452", \
            "0.244529, 0.255912, 0.284326, 0.357473, 0.547903, 1.05381, 2.39475", \
            "0.248373, 0.259474, 0.288464, 0.362549, 0.553932, 1.05549, 2.39476", \
            "0.231949, 0.242885, 0.271702, 0.345759, 0.537785, 1.04975, 2.39341", \
            "0.263556, 0.274991, 0.303548, 0.376892, 0.563917, 1.05864, 2.38584" \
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
            "0.219775, 0.232977, 0.267358, 0.359301, 0.603816, 1.25292, 2.96975", \
            "0.219627, 0.233012, 0.267411, 0.359318, 0.60386, 1.25482, 2.96978", \
            "0.219754, 0.232811, 0.267675, 0.359366, 0.603665, 1.25408, 2.96967", \
            "0.220404, 0.233576, 0.267954, 0.359556, 0.603385, 1.25487, 2.96969", \
            "0.22827, 0.240963, 0.273908, 0.363056, 0.604774, 1.25496, 2.96674", \
            "0.240304, 0.252374, 0.283581, 0.36772, 0.60351, 1.2485, 2.9699", \
            "0.310473, 0.322023, 0.351178, 0.430327, 0.646879, 1.2659, 2.96444" \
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
            "0.149883, 0.160205, 0.186575, 0.253682, 0.426136, 0.874843, 2.049", \
            "0.153283, 0.163874, 0.190843, 0.258964, 0.432587, 0.882115, 2.05659", \
            "0.164245, 0.175008, 0.202745, 0.272578, 0.448478, 0.899842, 2.07554", \
            "0.205604, 0.216055, 0.243316, 0.313336, 0.491244, 0.945427, 2.12292", \
            "0.304093, 0.319453, 0.357051, 0.442256, 0.623395, 1.0765, 2.25495", \
            "0.472533, 0.496597, 0.554482, 0.684746, 0.955084, 1.47474, 2.64127", \
            "0.795503, 0.830268, 0.917816, 1.11718, 1.53109, 2.32525, 3.77967" \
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
            "0.118792, 0.128665, 0.153906, 0.219108, 0.387992, 0.82781, 1.97679", \
            "0.121613, 0.131567, 0.157379, 0.223382, 0.392979, 0.833261, 1.98303", \
            "0.132728, 0.142834, 0.168371, 0.235119, 0.405823, 0.847206, 1.99677", \
            "0.172849, 0.183698, 0.208027, 0.272528, 0.442881, 0.884522, 2.03553", \
            "0.223347, 0.239569, 0.278976, 0.369212, 0.556275, 0.993938, 2.14233", \
            "0.274583, 0.297912, 0.354963, 0.485791, 0.764818, 1.31422, 2.45941", \
            "0.267422, 0.304524, 0.393331, 0.591282, 1.00048, 1.80453, 3.33716" \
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
            "0.128279, 0.141568, 0.175547, 0.265828, 0.501107, 1.1178, 2.73531", \
            "0.128235, 0.141415, 0.175572, 0.265734, 0.501053, 1.11774, 2.73491", \
            "0.128192, 0.141551, 0.175956, 0.265948, 0.501134, 1.11762, 2.73318", \
            "0.132559, 0.144393, 0.176541, 0.265184, 0.500961, 1.11784, 2.73341", \
            "0.206461, 0.218886, 0.249407, 0.319824, 0.51875, 1.1185, 2.73357", \
            "0.38323, 0.400314, 0.442735, 0.53714, 0.743651, 1.23108, 2.73481", \
            "0.782748, 0.810668, 0.877435, 1.02485, 1.32026, 1.89742, 3.16109" \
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
            "0.154885, 0.169652, 0.207401, 0.30521, 0.558249, 1.21782, 2.94173", \
            "0.154379, 0.169351, 0.207492, 0.305253, 0.558194, 1.21823, 2.94291", \
            "0.153107, 0.16803, 0.206022, 0.305059, 0.558001, 1.21825, 2.94071", \
            "0.172397, 0.184127, 0.216201, 0.305518, 0.557656, 1.21776, 2.94204", \
            "0.252841, 0.269035, 0.309103, 0.392698, 0.59898, 1.21769, 2.94137", \
            "0.40563, 0.425515, 0.47606, 0.594841, 0.855456, 1.39755, 2.95826", \
            "0.760807, 0.788489, 0.860446, 1.0252, 1.3733, 2.09738, 3.54593" \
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
            "0.505072, 0.514172, 0.535569, 0.591241, 0.734298, 1.10742, 2.08962", \
            "0.509077, 0.518577, 0.540236, 0.596099, 0.739321, 1.11266, 2.09526", \
            "0.521403, 0.531258, 0.553069, 0.609037, 0.752541, 1.12627, 2.10998", \
            "0.543965, 0.553534, 0.575788, 0.632567, 0.777316, 1.15234, 2.13683", \
            "0.59366, 0.603075, 0.626805, 0.686101, 0.834097, 1.21146, 2.19688", \
            "0.685026, 0.695252, 0.72122, 0.785471, 0.940533, 1.31958, 2.30339", \
            "0.763111, 0.775295, 0.805741, 0.880189, 1.0544, 1.46006, 2.45738" \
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
            "0.344737, 0.355032, 0.381301, 0.447646, 0.61677, 1.05566, 2.20602", \
            "0.348306, 0.358667, 0.384984, 0.451424, 0.620317, 1.05963, 2.20987", \
            "0.363071, 0.373456, 0.399679, 0.466218, 0.635254, 1.07434, 2.22466", \
            "0.412429, 0.422794, 0.448991, 0.515665, 0.685006, 1.12428, 2.27452", \
            "0.542927, 0.553439, 0.580212, 0.647356, 0.817482, 1.25782, 2.40721", \
            "0.771911, 0.783514, 0.812228, 0.88229, 1.05431, 1.49483, 2.64545", \
            "1.18661, 1.20074, 1.23546, 1.3156, 1.49719, 1.94427, 3.09932" \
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
            "0.240651, 0.252099, 0.280537, 0.354739, 0.546407, 1.05252, 2.39396", \
            "0.241186, 0.251942, 0.280897, 0.354924, 0.546487, 1.05295, 2.39404", \
            "0.240849, 0.252283, 0.280737, 0.354873, 0.546815, 1.05384, 2.39454", \
            "0.24212, 0.253608, 0.282075, 0.355692, 0.547017, 1.05345, 2.39418", \
            "0.247593, 0.258905, 0.287443, 0.361002, 0.551808, 1.0543, 2.39505", \
            "0.239172, 0.250245, 0.279148, 0.351923, 0.540617, 1.04536, 2.38954", \
            "0.280622, 0.292291, 0.322086, 0.39709, 0.583169, 1.06822, 2.38233" \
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
            "0.171823, 0.184934, 0.219759, 0.313032, 0.561267, 1.21777, 2.94302", \
            "0.17171, 0.184775, 0.219648, 0.312935, 0.561029, 1.2176, 2.9434", \
            "0.171812, 0.184915, 0.219662, 0.31277, 0.560837, 1.21732, 2.94333", \
            "0.171966, 0.185081, 0.219797, 0.312652, 0.560677, 1.21723, 2.9433", \
            "0.17677, 0.189328, 0.223154, 0.314909, 0.561296, 1.21909, 2.9413", \
            "0.205111, 0.216072, 0.245796, 0.330283, 0.568729, 1.22039, 2.94162", \
            "0.286647, 0.296372, 0.32166, 0.393255, 0.608596, 1.24104, 2.95026" \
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
            "0.174879, 0.185404, 0.212144, 0.279595, 0.452052, 0.900667, 2.07452", \
            "0.180009, 0.190723, 0.217978, 0.286306, 0.459832, 0.909154, 2.08351", \
            "0.192388, 0.203366, 0.231279, 0.301378, 0.477218, 0.928513, 2.10398", \
            "0.222285, 0.233147, 0.261061, 0.332043, 0.510816, 0.965305, 2.14297", \
            "0.292234, 0.305885, 0.339716, 0.419927, 0.603621, 1.05908, 2.23875", \
            "0.412688, 0.433562, 0.484414, 0.599761, 0.841574, 1.34526, 2.51958", \
            "0.620943, 0.652401, 0.72968, 0.906338, 1.27342, 1.97747, 3.34383" \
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
            "0.150733, 0.160334, 0.185372, 0.250447, 0.419486, 0.858841, 2.00676", \
            "0.153292, 0.163106, 0.188251, 0.253643, 0.422817, 0.862904, 2.01078", \
            "0.165004, 0.174707, 0.200229, 0.266009, 0.435646, 0.875733, 2.02404", \
            "0.205918, 0.215248, 0.239894, 0.304802, 0.474327, 0.914449, 2.06224", \
            "0.28427, 0.298174, 0.332621, 0.413861, 0.589679, 1.02539, 2.17063", \
            "0.384667, 0.40416, 0.452733, 0.568337, 0.826798, 1.35351, 2.48876", \
            "0.507903, 0.536398, 0.607464, 0.774761, 1.13824, 1.89333, 3.38474" \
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
            "0.128228, 0.141315, 0.175933, 0.265981, 0.501486, 1.11852, 2.73527", \
            "0.128277, 0.141229, 0.175975, 0.266144, 0.501489, 1.11852, 2.73522", \
            "0.128111, 0.141242, 0.175883, 0.265982, 0.501269, 1.11847, 2.73499", \
            "0.131337, 0.14345, 0.176659, 0.265562, 0.501498, 1.1186, 2.73421", \
            "0.188816, 0.200101, 0.229471, 0.303652, 0.515782, 1.11854, 2.73781", \
            "0.364443, 0.377972, 0.411231, 0.49201, 0.687957, 1.20253, 2.73942", \
            "0.766011, 0.786575, 0.836106, 0.952207, 1.20402, 1.7399, 3.05301" \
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
            "0.196131, 0.210207, 0.247244, 0.344464, 0.596279, 1.25361, 2.96889", \
            "0.196099, 0.210408, 0.247377, 0.344646, 0.596856, 1.25438, 2.96963", \
            "0.195573, 0.209767, 0.247136, 0.344267, 0.597124, 1.25304, 2.9691", \
            "0.205721, 0.218275, 0.252034, 0.343408, 0.59632, 1.25243, 2.96596", \
            "0.292528, 0.307444, 0.34365, 0.419277, 0.630764, 1.25131, 2.96735", \
            "0.446761, 0.465616, 0.514657, 0.629077, 0.882308, 1.42153, 2.98123", \
            "0.798254, 0.824902, 0.893464, 1.04987, 1.39187, 2.11005, 3.55633" \
          );
        }
      }
    }
  }
}
