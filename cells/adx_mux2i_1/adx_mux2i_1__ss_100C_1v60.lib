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
  cell ("adx_mux2i_1") {
    area : 22.5216;
    cell_footprint : "adx_mux2i";
    cell_leakage_power : 15.9924;
    leakage_power () {
      value : 0.0477763;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 15.997;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 0.0449378;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 31.9523;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 16.0035;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 15.9941;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 15.9753;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 31.9245;
      when : "A0&A1&S";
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
    pin ("A0") {
      capacitance : 0.0103764;
      direction : "input";
      fall_capacitance : 0.0103769;
      rise_capacitance : 0.0103759;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.0102166;
      direction : "input";
      fall_capacitance : 0.0102168;
      rise_capacitance : 0.0102164;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.00838286;
      direction : "input";
      fall_capacitance : 0.00838281;
      rise_capacitance : 0.00838291;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!A1&!S) | (!A0&!A1&S) | (!A0&A1&!S) | (A0&!A1&S)";
      max_capacitance : 0.08359;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A0";
        when : "!A1&!S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00867521, -0.00868314, -0.00863202, -0.0084766, -0.00829995, -0.00819428, -0.00815516", \
            "-0.00868551, -0.00869778, -0.00865248, -0.00849763, -0.00831439, -0.00820168, -0.00815853", \
            "-0.00872234, -0.00875567, -0.00874175, -0.00859676, -0.00838418, -0.00823767, -0.00817471", \
            "-0.00826616, -0.008393, -0.00855819, -0.00861161, -0.00847378, -0.00830326, -0.00820822", \
            "-0.0051199, -0.00545383, -0.00608077, -0.00692479, -0.00759044, -0.00791626, -0.00805375", \
            "0.00395409, 0.00345215, 0.00238071, 0.00042074, -0.00227857, -0.00475467, -0.00641266", \
            "0.0290676, 0.0283879, 0.02686, 0.023753, 0.018289, 0.0107439, 0.00330975" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0148156, 0.0148458, 0.0149615, 0.0152435, 0.0156043, 0.0158627, 0.0159876", \
            "0.0148149, 0.0148478, 0.0149598, 0.0152344, 0.0155931, 0.0158554, 0.0159837", \
            "0.0148526, 0.0148786, 0.0149679, 0.0151953, 0.0155311, 0.015812, 0.0159624", \
            "0.0154072, 0.0153744, 0.0153327, 0.0153343, 0.0154697, 0.0157105, 0.0159", \
            "0.017919, 0.017756, 0.0174648, 0.0170171, 0.0164936, 0.016131, 0.0160298", \
            "0.0263073, 0.0259546, 0.0252503, 0.0240937, 0.0223887, 0.0202308, 0.0182712", \
            "0.0513514, 0.0508847, 0.0498278, 0.0477101, 0.0441471, 0.0388633, 0.0319474" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00867194, -0.0086799, -0.00862893, -0.00847364, -0.00829684, -0.00819113, -0.00815197", \
            "-0.00868208, -0.00869453, -0.00864933, -0.00849468, -0.00831123, -0.00819848, -0.0081553", \
            "-0.00871915, -0.00875253, -0.00873851, -0.00859347, -0.00838095, -0.00823446, -0.00817144", \
            "-0.00826334, -0.0083909, -0.00855525, -0.00860843, -0.00847061, -0.00830011, -0.00820498", \
            "-0.00511706, -0.0054528, -0.00607843, -0.00692049, -0.00758731, -0.00791277, -0.00805037", \
            "0.00395601, 0.00345599, 0.00238343, 0.000423578, -0.00227699, -0.00475317, -0.00641102", \
            "0.0290693, 0.0283904, 0.0268619, 0.0237568, 0.0182912, 0.0107462, 0.0033139" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0148124, 0.0148424, 0.0149582, 0.0152404, 0.0156011, 0.0158595, 0.0159844", \
            "0.014812, 0.0148447, 0.0149555, 0.015231, 0.0155899, 0.0158523, 0.0159804", \
            "0.0148497, 0.0148755, 0.0149648, 0.015192, 0.0155277, 0.0158088, 0.0159592", \
            "0.0154041, 0.0153713, 0.0153295, 0.0153311, 0.0154665, 0.0157073, 0.0158968", \
            "0.0179161, 0.017754, 0.0174621, 0.0170141, 0.0164906, 0.0161279, 0.0160267", \
            "0.0263041, 0.0259515, 0.0252472, 0.0240898, 0.0223857, 0.0202279, 0.0182681", \
            "0.0513475, 0.0508804, 0.0498237, 0.0477062, 0.0441432, 0.0388597, 0.031944" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00483728, -0.00484294, -0.00479259, -0.0046504, -0.00449477, -0.00440555, -0.00437464", \
            "-0.00484881, -0.0048592, -0.00481547, -0.00467296, -0.00450969, -0.00441289, -0.00437796", \
            "-0.00485848, -0.00489582, -0.00489016, -0.00476142, -0.00457248, -0.00444508, -0.00439238", \
            "-0.00418222, -0.00433507, -0.00454185, -0.00465631, -0.00458667, -0.00447182, -0.00440836", \
            "-0.000873947, -0.00121554, -0.00187222, -0.00278976, -0.00355464, -0.00398321, -0.00420206", \
            "0.00820903, 0.00772549, 0.00667625, 0.00471322, 0.00193576, -0.00066523, -0.00244638", \
            "0.0334027, 0.0327219, 0.0311983, 0.0281175, 0.0226619, 0.0150349, 0.00746236" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0108455, 0.0109787, 0.0112611, 0.011657, 0.0119781, 0.0121502, 0.0122195", \
            "0.0108415, 0.0109701, 0.0112405, 0.0116265, 0.0119544, 0.0121377, 0.0122142", \
            "0.0108797, 0.0109748, 0.0111764, 0.0114991, 0.0118401, 0.0120733, 0.0121852", \
            "0.0113399, 0.011336, 0.0113528, 0.0114448, 0.01166, 0.0119248, 0.0121069", \
            "0.0135112, 0.0133746, 0.0131351, 0.0127812, 0.0123985, 0.0121795, 0.0121631", \
            "0.0215458, 0.0212273, 0.0205939, 0.019517, 0.0179378, 0.0159678, 0.0142071", \
            "0.0464748, 0.0460239, 0.0450107, 0.0429859, 0.0395424, 0.0343828, 0.0276455" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A0&S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.0048387, -0.00484427, -0.0047938, -0.00465143, -0.00449566, -0.00440634, -0.00437537", \
            "-0.00485041, -0.00486095, -0.0048167, -0.00467409, -0.00451062, -0.0044137, -0.00437868", \
            "-0.0048603, -0.00489751, -0.00489166, -0.00476264, -0.00457343, -0.0044459, -0.00439312", \
            "-0.00418322, -0.00433625, -0.00454289, -0.0046572, -0.00458747, -0.00447256, -0.00440906", \
            "-0.000876101, -0.00121745, -0.00187329, -0.00279103, -0.00355526, -0.00398398, -0.00420272", \
            "0.00820441, 0.00772357, 0.00667609, 0.00471234, 0.00193376, -0.000667347, -0.00244661", \
            "0.0334033, 0.0327167, 0.0311956, 0.0281174, 0.0226589, 0.0150319, 0.00746214" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0108461, 0.0109796, 0.0112619, 0.0116576, 0.0119789, 0.012151, 0.0122202", \
            "0.0108425, 0.0109708, 0.0112412, 0.0116272, 0.0119552, 0.0121386, 0.0122149", \
            "0.010881, 0.0109755, 0.011177, 0.0114998, 0.0118406, 0.0120741, 0.0121861", \
            "0.0113407, 0.0113367, 0.0113535, 0.0114455, 0.0116607, 0.0119255, 0.0121076", \
            "0.013512, 0.0133754, 0.0131358, 0.0127819, 0.0123985, 0.0121802, 0.0121639", \
            "0.0215459, 0.0212279, 0.0205907, 0.0195173, 0.017938, 0.0159686, 0.0142076", \
            "0.0464726, 0.0460215, 0.0450085, 0.0429838, 0.0395396, 0.0343807, 0.0276481" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00628871, -0.00635188, -0.00639485, -0.0063041, -0.00609801, -0.00593406, -0.00585717", \
            "-0.00660702, -0.00666857, -0.00670965, -0.00661865, -0.00641412, -0.0062513, -0.00617515", \
            "-0.00708563, -0.00714431, -0.00718131, -0.00709104, -0.00689253, -0.00673187, -0.00665556", \
            "-0.00727844, -0.00733288, -0.00736784, -0.00729031, -0.00710228, -0.00693663, -0.0068508", \
            "-0.00599046, -0.00606892, -0.00614884, -0.00612691, -0.00595559, -0.00575774, -0.00563291", \
            "-0.00018056, -0.000282094, -0.000409177, -0.000447225, -0.000325488, -0.000130102, 2.40949e-05", \
            "0.018545, 0.0184019, 0.018195, 0.0180418, 0.0180585, 0.0181823, 0.0183323" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0267387, 0.0267505, 0.0268111, 0.0269819, 0.0272624, 0.0275361, 0.0277018", \
            "0.0265088, 0.0265232, 0.0265833, 0.0267566, 0.0270376, 0.0273107, 0.0274761", \
            "0.0262934, 0.0263067, 0.0263678, 0.0265439, 0.0268253, 0.0270954, 0.0272601", \
            "0.0265424, 0.0265542, 0.0266102, 0.026786, 0.0270631, 0.0273242, 0.0274912", \
            "0.0284578, 0.028455, 0.0284833, 0.0286095, 0.0288469, 0.0290912, 0.0292611", \
            "0.0349464, 0.0349274, 0.0349156, 0.0349701, 0.0351395, 0.0353487, 0.0355144", \
            "0.0544649, 0.0544052, 0.0543123, 0.0542279, 0.0542418, 0.0543665, 0.0544985" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.00691315, 0.00689604, 0.00694463, 0.00711486, 0.00729674, 0.00739284, 0.00742281", \
            "0.00667197, 0.00665348, 0.00669902, 0.00686838, 0.00705211, 0.00714966, 0.00718079", \
            "0.00650834, 0.00648623, 0.00652371, 0.00668503, 0.00687286, 0.00697974, 0.00701423", \
            "0.00685732, 0.0068173, 0.00681998, 0.00695083, 0.0071601, 0.00730531, 0.00736513", \
            "0.00936386, 0.00923878, 0.00907713, 0.00901224, 0.00911173, 0.00924551, 0.00932024", \
            "0.0173978, 0.0171514, 0.0167259, 0.0162382, 0.0159485, 0.0158665, 0.0158529", \
            "0.0411579, 0.0407357, 0.0398751, 0.0385071, 0.0370473, 0.0360339, 0.0354656" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.00798218, 0.00812955, 0.00844277, 0.00887222, 0.00918431, 0.00932683, 0.00937673", \
            "0.00762908, 0.0077759, 0.00808741, 0.00852075, 0.00883883, 0.00898057, 0.00902596", \
            "0.00715239, 0.00728823, 0.00757267, 0.00798808, 0.00833333, 0.00849917, 0.00855375", \
            "0.0072164, 0.00728171, 0.00744013, 0.00774185, 0.00810961, 0.00836545, 0.0084749", \
            "0.00925642, 0.00924264, 0.00924319, 0.0093247, 0.00954989, 0.00982664, 0.0100054", \
            "0.0167517, 0.0166516, 0.0164771, 0.0162468, 0.0160842, 0.0161156, 0.0162445", \
            "0.0390597, 0.0388212, 0.0384118, 0.0377898, 0.0369787, 0.0362279, 0.0358308" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A1&!S";
        sdf_cond : "!A1&!S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.170402, 0.18551, 0.216353, 0.274882, 0.387488, 0.631271, 1.23102", \
            "0.169618, 0.184637, 0.215503, 0.2741, 0.386748, 0.630561, 1.23028", \
            "0.17348, 0.188432, 0.219251, 0.278012, 0.390974, 0.634966, 1.23474", \
            "0.2072, 0.222508, 0.254039, 0.313974, 0.42849, 0.673311, 1.27334", \
            "0.258873, 0.284257, 0.335212, 0.425509, 0.567224, 0.819454, 1.41884", \
            "0.285729, 0.322936, 0.40157, 0.551897, 0.80691, 1.20311, 1.84974", \
            "0.257867, 0.309492, 0.4213, 0.644944, 1.0556, 1.74649, 2.8417" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.163522, 0.178116, 0.209751, 0.277692, 0.434858, 0.827609, 1.83024", \
            "0.166056, 0.180702, 0.212302, 0.280189, 0.437381, 0.830161, 1.83239", \
            "0.176559, 0.191173, 0.222628, 0.290178, 0.447176, 0.840124, 1.84269", \
            "0.218144, 0.23273, 0.263774, 0.330089, 0.485659, 0.878005, 1.88092", \
            "0.296992, 0.319159, 0.366115, 0.456876, 0.62389, 1.01206, 2.0127", \
            "0.405924, 0.439474, 0.51077, 0.653725, 0.929616, 1.42371, 2.41671", \
            "0.580227, 0.633231, 0.745924, 0.968061, 1.38676, 2.16941, 3.55678" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0533928, 0.0637069, 0.0858225, 0.133674, 0.245665, 0.53782, 1.32035", \
            "0.0534056, 0.0637621, 0.085882, 0.133727, 0.245722, 0.537848, 1.32046", \
            "0.0537276, 0.0641752, 0.0864198, 0.134162, 0.245902, 0.537807, 1.32057", \
            "0.0643129, 0.0737078, 0.0940446, 0.139741, 0.248853, 0.538757, 1.32001", \
            "0.136123, 0.15028, 0.177614, 0.219749, 0.298223, 0.551534, 1.32078", \
            "0.269161, 0.294061, 0.347544, 0.436004, 0.565464, 0.779278, 1.38313", \
            "0.563838, 0.605321, 0.690258, 0.846872, 1.10119, 1.48274, 2.12092" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0581059, 0.071654, 0.104191, 0.187724, 0.413571, 1.00765, 2.53779", \
            "0.0581233, 0.0716395, 0.104186, 0.187807, 0.413378, 1.0079, 2.53466", \
            "0.058275, 0.0718065, 0.104247, 0.18798, 0.413666, 1.0078, 2.53578", \
            "0.0621098, 0.0754182, 0.107421, 0.189759, 0.414066, 1.00696, 2.5357", \
            "0.101777, 0.122067, 0.16507, 0.246429, 0.438221, 1.00835, 2.53819", \
            "0.193373, 0.222031, 0.28588, 0.42024, 0.677889, 1.15833, 2.54634", \
            "0.42627, 0.465842, 0.560128, 0.753957, 1.13591, 1.85464, 3.10291" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&!S";
        sdf_cond : "A1&!S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.170479, 0.185582, 0.216414, 0.274955, 0.387568, 0.631323, 1.23103", \
            "0.169711, 0.184712, 0.215613, 0.274158, 0.38682, 0.630607, 1.23027", \
            "0.17355, 0.188522, 0.219318, 0.278073, 0.391024, 0.634987, 1.23471", \
            "0.207231, 0.222584, 0.254066, 0.314003, 0.428505, 0.673304, 1.27327", \
            "0.25878, 0.284245, 0.335224, 0.425507, 0.567214, 0.819401, 1.41868", \
            "0.285693, 0.322744, 0.401597, 0.551867, 0.807223, 1.20288, 1.84967", \
            "0.257241, 0.308703, 0.420932, 0.644705, 1.05528, 1.7458, 2.84109" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.163509, 0.178107, 0.209759, 0.277741, 0.434936, 0.827707, 1.83037", \
            "0.16605, 0.180693, 0.212304, 0.280246, 0.437475, 0.830183, 1.83249", \
            "0.176578, 0.19117, 0.222638, 0.290223, 0.447315, 0.840214, 1.84283", \
            "0.21814, 0.232732, 0.263794, 0.33014, 0.485744, 0.878116, 1.88119", \
            "0.297024, 0.31917, 0.366138, 0.456925, 0.623992, 1.01214, 2.01285", \
            "0.406026, 0.439594, 0.510889, 0.65386, 0.929742, 1.42397, 2.41696", \
            "0.580608, 0.633451, 0.746173, 0.968445, 1.38705, 2.16979, 3.55711" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0533907, 0.0637111, 0.0858197, 0.13362, 0.245653, 0.537762, 1.32032", \
            "0.0534519, 0.0637511, 0.0859419, 0.13368, 0.245711, 0.537803, 1.32037", \
            "0.0537398, 0.0641751, 0.0864173, 0.134153, 0.24588, 0.537786, 1.32047", \
            "0.0643227, 0.0736728, 0.0940011, 0.139574, 0.248701, 0.538653, 1.3199", \
            "0.136059, 0.150547, 0.177427, 0.219706, 0.29821, 0.551076, 1.32133", \
            "0.268758, 0.294337, 0.347472, 0.436042, 0.565263, 0.779554, 1.38422", \
            "0.566554, 0.605663, 0.690169, 0.847329, 1.10107, 1.48274, 2.12093" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0580154, 0.0716689, 0.104236, 0.187806, 0.413599, 1.00789, 2.53793", \
            "0.0580633, 0.0716966, 0.104265, 0.187823, 0.413334, 1.00748, 2.53462", \
            "0.0582421, 0.0718298, 0.104392, 0.188031, 0.413451, 1.0078, 2.53593", \
            "0.062099, 0.0754734, 0.107459, 0.189808, 0.414129, 1.00696, 2.53567", \
            "0.101745, 0.121962, 0.165061, 0.246474, 0.438294, 1.00801, 2.5381", \
            "0.193457, 0.222019, 0.285875, 0.420209, 0.677886, 1.15813, 2.54749", \
            "0.426217, 0.466456, 0.560048, 0.753827, 1.13562, 1.85405, 3.10326" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A0&S";
        sdf_cond : "!A0&S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.161152, 0.176433, 0.207512, 0.266083, 0.378625, 0.622282, 1.22189", \
            "0.158587, 0.173864, 0.205006, 0.263676, 0.37631, 0.620002, 1.21963", \
            "0.159335, 0.17469, 0.205988, 0.265146, 0.378282, 0.622217, 1.2219", \
            "0.185614, 0.202806, 0.23683, 0.299064, 0.414868, 0.659999, 1.25988", \
            "0.214425, 0.242372, 0.299116, 0.399215, 0.550396, 0.805515, 1.4049", \
            "0.222008, 0.260235, 0.342267, 0.500632, 0.772276, 1.18275, 1.835", \
            "0.18223, 0.234209, 0.34814, 0.575807, 0.994497, 1.70712, 2.81893" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.111541, 0.12399, 0.15203, 0.216027, 0.371152, 0.762933, 1.76517", \
            "0.116487, 0.128867, 0.156829, 0.220709, 0.375829, 0.767798, 1.76975", \
            "0.132593, 0.144726, 0.172154, 0.235562, 0.390819, 0.783001, 1.78566", \
            "0.178938, 0.192437, 0.220412, 0.282752, 0.436905, 0.829472, 1.83212", \
            "0.245391, 0.267247, 0.314495, 0.40852, 0.581686, 0.970568, 1.97147", \
            "0.33849, 0.372392, 0.445005, 0.591741, 0.875982, 1.38207, 2.37854", \
            "0.498756, 0.55321, 0.66861, 0.895398, 1.3215, 2.11421, 3.51436" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0538972, 0.0642757, 0.0864443, 0.134191, 0.245889, 0.537901, 1.32022", \
            "0.0540753, 0.0644924, 0.0867044, 0.134422, 0.246005, 0.537865, 1.32033", \
            "0.0550947, 0.0655866, 0.0878486, 0.135284, 0.246474, 0.537989, 1.32043", \
            "0.0745703, 0.0835378, 0.102221, 0.144584, 0.251149, 0.539342, 1.31994", \
            "0.144952, 0.162952, 0.194577, 0.23976, 0.312566, 0.555454, 1.321", \
            "0.267884, 0.295847, 0.35364, 0.453899, 0.593795, 0.801135, 1.38972", \
            "0.556336, 0.599714, 0.687127, 0.851185, 1.12099, 1.51682, 2.14644" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0456617, 0.0582945, 0.0911605, 0.179008, 0.409964, 1.00498, 2.53541", \
            "0.0456767, 0.0582804, 0.0912325, 0.179001, 0.410092, 1.00572, 2.53345", \
            "0.0458458, 0.0585419, 0.0914926, 0.179132, 0.409757, 1.00573, 2.53551", \
            "0.0574236, 0.0684814, 0.097755, 0.181014, 0.410275, 1.00619, 2.53308", \
            "0.0959655, 0.116675, 0.162271, 0.250865, 0.441158, 1.00621, 2.53288", \
            "0.186737, 0.216608, 0.283396, 0.423223, 0.688125, 1.16753, 2.5472", \
            "0.418196, 0.459961, 0.558019, 0.756053, 1.14265, 1.86632, 3.1173" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A0&S";
        sdf_cond : "A0&S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.161148, 0.176425, 0.207511, 0.266078, 0.378606, 0.622219, 1.22179", \
            "0.158581, 0.173869, 0.204995, 0.263662, 0.376281, 0.619941, 1.21952", \
            "0.159338, 0.174696, 0.205982, 0.265128, 0.378248, 0.622159, 1.22178", \
            "0.185629, 0.202813, 0.236833, 0.299054, 0.414851, 0.659942, 1.25976", \
            "0.214192, 0.242176, 0.299089, 0.399147, 0.550375, 0.805457, 1.40482", \
            "0.221846, 0.260146, 0.341929, 0.500428, 0.771971, 1.18251, 1.83482", \
            "0.181391, 0.234432, 0.347893, 0.575561, 0.994218, 1.70572, 2.81856" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.111547, 0.123996, 0.152027, 0.21604, 0.371179, 0.762964, 1.76519", \
            "0.116479, 0.128872, 0.156814, 0.220715, 0.375848, 0.7678, 1.77012", \
            "0.132585, 0.144728, 0.172163, 0.235583, 0.390745, 0.782962, 1.7856", \
            "0.178943, 0.192441, 0.22042, 0.282762, 0.436932, 0.829506, 1.83225", \
            "0.245411, 0.267266, 0.314513, 0.40854, 0.581727, 0.970628, 1.9715", \
            "0.338543, 0.372429, 0.445086, 0.591806, 0.876046, 1.38214, 2.37859", \
            "0.49896, 0.55337, 0.668802, 0.895592, 1.3216, 2.11432, 3.51447" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0538908, 0.0642732, 0.0864263, 0.134178, 0.245848, 0.537796, 1.32014", \
            "0.0540285, 0.064391, 0.0866153, 0.134401, 0.245967, 0.537807, 1.32021", \
            "0.0550564, 0.0655505, 0.0878171, 0.135268, 0.246544, 0.537965, 1.32032", \
            "0.0746156, 0.0835398, 0.102208, 0.144556, 0.251119, 0.539308, 1.31989", \
            "0.14482, 0.162797, 0.194567, 0.239679, 0.312564, 0.555387, 1.32158", \
            "0.267753, 0.295734, 0.353927, 0.453704, 0.593765, 0.80127, 1.38995", \
            "0.558341, 0.598305, 0.686732, 0.850929, 1.12087, 1.5167, 2.14597" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0456685, 0.0583072, 0.0912609, 0.179034, 0.409773, 1.00506, 2.53502", \
            "0.0456501, 0.058293, 0.0912561, 0.179009, 0.410106, 1.00586, 2.5355", \
            "0.0458064, 0.0585424, 0.0915047, 0.179051, 0.410109, 1.0056, 2.53475", \
            "0.0574215, 0.0685035, 0.0977359, 0.181012, 0.410302, 1.00631, 2.53391", \
            "0.09597, 0.116673, 0.16227, 0.250874, 0.441175, 1.00622, 2.53243", \
            "0.186766, 0.216282, 0.283352, 0.423166, 0.687925, 1.16813, 2.54742", \
            "0.418202, 0.460004, 0.557998, 0.756085, 1.14316, 1.86666, 3.11719" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A0&A1";
        sdf_cond : "!A0&A1";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.246509, 0.261878, 0.293313, 0.352919, 0.466629, 0.710878, 1.31072", \
            "0.250097, 0.265479, 0.29689, 0.356481, 0.470165, 0.714377, 1.31423", \
            "0.264974, 0.280344, 0.311711, 0.371211, 0.484807, 0.729033, 1.3289", \
            "0.320234, 0.335514, 0.366762, 0.426064, 0.539605, 0.783898, 1.38388", \
            "0.471202, 0.486032, 0.516508, 0.575142, 0.68878, 0.933416, 1.53357", \
            "0.690817, 0.705842, 0.736566, 0.795849, 0.910217, 1.15563, 1.7552", \
            "1.07008, 1.0859, 1.11841, 1.18032, 1.29883, 1.55282, 2.16882" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.247601, 0.262238, 0.293674, 0.361028, 0.517695, 0.910514, 1.91295", \
            "0.252162, 0.266866, 0.298267, 0.365626, 0.522328, 0.915117, 1.91752", \
            "0.268566, 0.283253, 0.314651, 0.382019, 0.538684, 0.93127, 1.93404", \
            "0.317851, 0.332545, 0.363923, 0.431342, 0.588017, 0.980501, 1.98321", \
            "0.4008, 0.415556, 0.44712, 0.5144, 0.670879, 1.06341, 2.06647", \
            "0.480672, 0.495932, 0.528291, 0.596546, 0.753309, 1.14471, 2.14682", \
            "0.518379, 0.535026, 0.56965, 0.640651, 0.802206, 1.20408, 2.21145" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0563448, 0.0668861, 0.0891033, 0.136265, 0.246991, 0.538101, 1.31987", \
            "0.0562888, 0.0668376, 0.0890314, 0.136256, 0.246827, 0.537892, 1.31964", \
            "0.0561711, 0.0667099, 0.0888922, 0.136187, 0.246855, 0.538035, 1.31989", \
            "0.0558307, 0.0663179, 0.0885867, 0.136016, 0.246713, 0.537749, 1.32057", \
            "0.056443, 0.066687, 0.088567, 0.13601, 0.247029, 0.537959, 1.3204", \
            "0.058578, 0.068837, 0.090919, 0.138145, 0.248407, 0.538487, 1.31947", \
            "0.065776, 0.076176, 0.098596, 0.14581, 0.257796, 0.554998, 1.34193" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0593026, 0.0727954, 0.105281, 0.18843, 0.413464, 1.00783, 2.53551", \
            "0.0592912, 0.0727443, 0.105246, 0.188495, 0.413881, 1.00794, 2.53474", \
            "0.0592422, 0.0728643, 0.105244, 0.188536, 0.413698, 1.0072, 2.53431", \
            "0.0594029, 0.0729141, 0.105383, 0.188591, 0.413748, 1.00709, 2.53433", \
            "0.060647, 0.074215, 0.106527, 0.189182, 0.414093, 1.00723, 2.53794", \
            "0.063528, 0.077401, 0.109934, 0.192334, 0.414935, 1.0058, 2.537", \
            "0.07141, 0.086182, 0.119325, 0.201456, 0.427567, 1.02177, 2.53951" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A0&!A1";
        sdf_cond : "A0&!A1";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.238936, 0.254103, 0.28511, 0.34393, 0.456686, 0.70045, 1.30022", \
            "0.24154, 0.256609, 0.287614, 0.346504, 0.459325, 0.70309, 1.3028", \
            "0.255362, 0.270348, 0.301338, 0.36021, 0.473085, 0.716978, 1.31661", \
            "0.303809, 0.318707, 0.349506, 0.408336, 0.5215, 0.765592, 1.3654", \
            "0.41391, 0.430736, 0.465044, 0.52899, 0.646114, 0.891521, 1.49148", \
            "0.569205, 0.590629, 0.634468, 0.714547, 0.853665, 1.11789, 1.72459", \
            "0.857329, 0.887147, 0.948978, 1.06376, 1.25238, 1.56436, 2.19332" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.126877, 0.139204, 0.167256, 0.231439, 0.386584, 0.778158, 1.78031", \
            "0.132627, 0.14495, 0.173022, 0.237226, 0.392376, 0.784127, 1.78608", \
            "0.1503, 0.162574, 0.190444, 0.254554, 0.409936, 0.801687, 1.80322", \
            "0.196351, 0.208548, 0.235893, 0.299267, 0.45479, 0.847305, 1.84926", \
            "0.258449, 0.27249, 0.302269, 0.367103, 0.523129, 0.916078, 1.91888", \
            "0.300698, 0.319268, 0.356878, 0.428759, 0.585822, 0.980209, 1.98389", \
            "0.212649, 0.236587, 0.287449, 0.387106, 0.574282, 0.979102, 1.99503" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0536298, 0.0639659, 0.0860317, 0.133718, 0.245653, 0.537576, 1.32061", \
            "0.0536054, 0.0639804, 0.0860797, 0.133796, 0.245635, 0.53776, 1.32061", \
            "0.0536779, 0.06401, 0.0861653, 0.133883, 0.245657, 0.537839, 1.32055", \
            "0.0537327, 0.0641622, 0.0864689, 0.134138, 0.24584, 0.537894, 1.32061", \
            "0.068262, 0.079138, 0.10142, 0.147274, 0.253296, 0.539993, 1.32077", \
            "0.098989, 0.112846, 0.140024, 0.190194, 0.295952, 0.56884, 1.32947", \
            "0.183031, 0.201891, 0.239039, 0.300245, 0.404458, 0.649597, 1.36451" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0446255, 0.0573646, 0.0904906, 0.178756, 0.40985, 1.00587, 2.53615", \
            "0.0446815, 0.0574128, 0.0905859, 0.178757, 0.41009, 1.00644, 2.53612", \
            "0.0447985, 0.0575456, 0.0906419, 0.178723, 0.409801, 1.00516, 2.53346", \
            "0.0476562, 0.0601498, 0.0923349, 0.179339, 0.410182, 1.0058, 2.53338", \
            "0.0598019, 0.0721837, 0.103013, 0.185951, 0.412519, 1.00686, 2.53396", \
            "0.082772, 0.098764, 0.130876, 0.205824, 0.42232, 1.01238, 2.53621", \
            "0.120364, 0.141621, 0.188358, 0.27978, 0.480847, 1.04352, 2.55884" \
          );
        }
      }
    }
  }
}
