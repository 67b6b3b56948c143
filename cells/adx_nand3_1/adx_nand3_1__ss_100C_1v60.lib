library ("adx_ss_100C_1v60") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "ss_100C_1v60";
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
  cell ("adx_nand3_1") {
    area : 20.0192;
    cell_leakage_power : 7.01409;
    leakage_power () {
      value : 0.0183581;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.0207058;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.021999;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.0367811;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.0372614;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.0509096;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.066985;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 55.8597;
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
      capacitance : 0.00643288;
      direction : "input";
      fall_capacitance : 0.006589;
      max_transition : 5.0;
      rise_capacitance : 0.00627675;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00630801;
      direction : "input";
      fall_capacitance : 0.0064485;
      max_transition : 5.0;
      rise_capacitance : 0.00616752;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00731609;
      direction : "input";
      fall_capacitance : 0.00749781;
      max_transition : 5.0;
      rise_capacitance : 0.00713438;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C) | (!A&!B&C) | (!A&B&!C) | (!A&B&C) | (A&!B&!C) | (A&!B&C) | (A&B&!C)";
      max_capacitance : 0.218974;
      max_transition : 5.0;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.00113918, 0.00117521, 0.00123789, 0.00129188, 0.0013132, 0.00138847, 0.00156848", \
            "0.000788682, 0.000879083, 0.000974454, 0.00110494, 0.00118445, 0.00129278, 0.00158505", \
            "0.000186027, 0.000331042, 0.000535538, 0.00079687, 0.000994786, 0.00117379, 0.00136613", \
            "0.000127756, 0.000186078, 0.000312898, 0.000547984, 0.000792251, 0.00106413, 0.0013373", \
            "0.00169538, 0.00162021, 0.0014199, 0.000908746, 0.00117902, 0.00106428, 0.00131583", \
            "0.00910005, 0.00883915, 0.00806574, 0.0066017, 0.00477704, 0.00320726, 0.00197934", \
            "0.0333144, 0.0327077, 0.0312416, 0.0280258, 0.0223112, 0.0150418, 0.00913421" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.0165584, 0.0164955, 0.0166844, 0.016858, 0.0163822, 0.0145004, 0.00562679", \
            "0.0160255, 0.0162338, 0.016551, 0.0169204, 0.0166105, 0.0148047, 0.0059795", \
            "0.0156257, 0.0158107, 0.0161316, 0.0166264, 0.0165002, 0.0148207, 0.00591955", \
            "0.0157656, 0.0158041, 0.0159488, 0.0162768, 0.0161128, 0.0145599, 0.00570719", \
            "0.0178333, 0.0177659, 0.0176082, 0.0169864, 0.0172859, 0.0139484, 0.00479399", \
            "0.0258783, 0.025676, 0.025162, 0.0240924, 0.0223446, 0.0203865, 0.00249843", \
            "0.0493609, 0.0499094, 0.0490166, 0.0469727, 0.0429733, 0.0370492, 0.0294627" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.00127048, 0.00130989, 0.00136194, 0.00139549, 0.00141946, 0.00147169, 0.00167586", \
            "0.000956688, 0.00106076, 0.00113497, 0.00122283, 0.00129802, 0.00136277, 0.00168646", \
            "0.000362728, 0.000529302, 0.000707163, 0.000919709, 0.00110843, 0.00123587, 0.00143334", \
            "2.23261e-05, 0.000116221, 0.000296498, 0.000588525, 0.000873054, 0.00112661, 0.00142391", \
            "0.000800534, 0.000805952, 0.000686138, 0.000694512, 0.000762082, 0.00104824, 0.00133729", \
            "0.00722917, 0.0070472, 0.00647352, 0.00539643, 0.00395499, 0.00294381, 0.0019943", \
            "0.0316278, 0.0310323, 0.029657, 0.0266451, 0.0213566, 0.0147685, 0.0091544" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.0249136, 0.0247995, 0.0247991, 0.0248379, 0.024783, 0.0230695, 0.0162956", \
            "0.0241077, 0.0246045, 0.0247151, 0.0248062, 0.0248, 0.0230976, 0.016276", \
            "0.0235778, 0.0242004, 0.0243689, 0.0245562, 0.0246561, 0.0229885, 0.0160947", \
            "0.0236336, 0.0238608, 0.0240197, 0.0242051, 0.0240961, 0.022743, 0.0159405", \
            "0.025549, 0.0256498, 0.0249937, 0.0248722, 0.0241338, 0.022496, 0.013909", \
            "0.0334005, 0.0335049, 0.0330681, 0.0320793, 0.0302531, 0.0284249, 0.0150092", \
            "0.0578095, 0.0581278, 0.0573901, 0.0555815, 0.0516795, 0.0457943, 0.0379013" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "-0.000574606, -0.000430784, -0.000238091, -7.34378e-05, 1.31823e-05, 4.32229e-05, 0.000213754", \
            "-0.00102173, -0.000797187, -0.000537485, -0.000289144, -0.00015249, -6.00272e-05, 0.000243805", \
            "-0.00168654, -0.00142113, -0.00115743, -0.000761366, -0.000442459, -0.000235141, -4.15978e-05", \
            "-0.00251909, -0.00235302, -0.00203859, -0.0015177, -0.000931318, -0.000483715, -0.00012681", \
            "-0.0017205, -0.00169059, -0.00168778, -0.00191139, -0.0015629, -0.000886942, -0.00033105", \
            "0.00645294, 0.00626898, 0.00569214, 0.0045543, 0.00298286, 0.00151215, 0.00117575", \
            "0.0398693, 0.039211, 0.0377202, 0.0343664, 0.0281658, 0.0195558, 0.0112159" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.0348554, 0.0348219, 0.0348135, 0.0349104, 0.0350014, 0.0324316, 0.0215832", \
            "0.0331295, 0.034473, 0.0344635, 0.034579, 0.0343753, 0.0320903, 0.0211261", \
            "0.0324579, 0.0340539, 0.0340674, 0.0342164, 0.034031, 0.0317157, 0.0207012", \
            "0.0330388, 0.0335739, 0.0338482, 0.0339895, 0.0337822, 0.0313812, 0.0202963", \
            "0.0360032, 0.0363432, 0.0361295, 0.0342952, 0.0332212, 0.0295732, 0.0173298", \
            "0.0467808, 0.0471202, 0.0465677, 0.0452803, 0.0431342, 0.0396521, 0.0376565", \
            "0.0802535, 0.0808304, 0.079923, 0.0776507, 0.0725936, 0.0645964, 0.0501996" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.0893297, 0.100378, 0.128549, 0.206519, 0.419278, 1.00377, 2.61356", \
            "0.0923772, 0.103492, 0.132026, 0.21041, 0.423552, 1.00828, 2.61806", \
            "0.105734, 0.11565, 0.145346, 0.224429, 0.438389, 1.0237, 2.63312", \
            "0.145266, 0.157707, 0.188446, 0.266302, 0.480961, 1.067, 2.67724", \
            "0.203428, 0.22302, 0.27133, 0.379894, 0.60659, 1.19091, 2.80076", \
            "0.273566, 0.303868, 0.379109, 0.548763, 0.893734, 1.55452, 3.15498", \
            "0.339112, 0.384524, 0.498083, 0.757147, 1.29184, 2.3111, 4.19044" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.101543, 0.112562, 0.141976, 0.220004, 0.427299, 0.993025, 2.51983", \
            "0.103878, 0.115431, 0.146017, 0.225694, 0.434348, 1.00072, 2.52773", \
            "0.118131, 0.129941, 0.160378, 0.241099, 0.451341, 1.0187, 2.54507", \
            "0.16603, 0.178519, 0.208494, 0.287719, 0.497573, 1.06582, 2.59244", \
            "0.238419, 0.258623, 0.308734, 0.419034, 0.644619, 1.19922, 2.72285", \
            "0.35528, 0.385391, 0.460091, 0.630437, 0.983488, 1.63826, 3.09199", \
            "0.554639, 0.601604, 0.717179, 0.975902, 1.50564, 2.53999, 4.40269" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.110392, 0.124928, 0.164513, 0.272236, 0.566926, 1.37748, 3.61037", \
            "0.10983, 0.124398, 0.164093, 0.272132, 0.566915, 1.37748, 3.61037", \
            "0.106852, 0.121856, 0.162986, 0.272099, 0.567023, 1.3775, 3.61037", \
            "0.126019, 0.137318, 0.171296, 0.271337, 0.566876, 1.37748, 3.61034", \
            "0.189776, 0.205434, 0.245167, 0.340961, 0.587902, 1.37747, 3.61032", \
            "0.352541, 0.374129, 0.42709, 0.547945, 0.815507, 1.47511, 3.61037", \
            "0.72583, 0.761334, 0.845744, 1.02942, 1.3966, 2.14219, 3.93696" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.0962193, 0.111416, 0.153359, 0.269635, 0.590768, 1.47602, 3.91584", \
            "0.0962121, 0.111482, 0.153294, 0.269647, 0.590779, 1.47602, 3.91587", \
            "0.0955559, 0.11086, 0.153144, 0.269672, 0.590768, 1.47602, 3.91587", \
            "0.117528, 0.128967, 0.163388, 0.270478, 0.59077, 1.47603, 3.91587", \
            "0.197165, 0.214394, 0.257618, 0.349214, 0.613912, 1.47601, 3.91587", \
            "0.33517, 0.361061, 0.426547, 0.576913, 0.877495, 1.58059, 3.91587", \
            "0.632636, 0.672503, 0.769646, 0.988167, 1.44752, 2.33818, 4.26527" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.137009, 0.147104, 0.176154, 0.253707, 0.466194, 1.05064, 2.66047", \
            "0.140569, 0.150947, 0.180125, 0.258078, 0.470887, 1.0555, 2.66533", \
            "0.153523, 0.164813, 0.193954, 0.272983, 0.486699, 1.07174, 2.68078", \
            "0.182377, 0.194494, 0.225887, 0.305963, 0.520869, 1.10692, 2.71734", \
            "0.227617, 0.24423, 0.286164, 0.38499, 0.612692, 1.1988, 2.80947", \
            "0.268116, 0.295176, 0.362466, 0.51398, 0.82346, 1.46847, 3.07382", \
            "0.267157, 0.306477, 0.406444, 0.63929, 1.12315, 2.04015, 3.84545" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.153972, 0.16461, 0.193678, 0.272082, 0.483928, 1.05183, 2.59619", \
            "0.156583, 0.168715, 0.198049, 0.276846, 0.48903, 1.05706, 2.60114", \
            "0.170774, 0.183226, 0.212971, 0.292568, 0.505609, 1.07386, 2.61722", \
            "0.21938, 0.230339, 0.259843, 0.339357, 0.55103, 1.12123, 2.66495", \
            "0.332003, 0.347696, 0.387653, 0.48172, 0.691611, 1.25798, 2.78633", \
            "0.511571, 0.534586, 0.594515, 0.740454, 1.06155, 1.69159, 3.18398", \
            "0.841609, 0.875931, 0.964588, 1.17838, 1.65314, 2.63473, 4.46004" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.112341, 0.12632, 0.165603, 0.272599, 0.567028, 1.37751, 3.61036", \
            "0.112232, 0.126422, 0.165615, 0.272603, 0.567037, 1.37751, 3.61038", \
            "0.113015, 0.126988, 0.165406, 0.272404, 0.566927, 1.37748, 3.61039", \
            "0.12456, 0.136771, 0.172684, 0.274302, 0.567025, 1.37748, 3.61036", \
            "0.188072, 0.200595, 0.234312, 0.324929, 0.585612, 1.37753, 3.61036", \
            "0.369328, 0.383126, 0.420216, 0.516901, 0.762704, 1.45111, 3.61044", \
            "0.787976, 0.808637, 0.862038, 0.993764, 1.29533, 1.98685, 3.85019" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.151521, 0.166754, 0.208557, 0.325388, 0.647289, 1.53462, 3.97873", \
            "0.151373, 0.166701, 0.20861, 0.32538, 0.647286, 1.53462, 3.97871", \
            "0.151396, 0.166577, 0.208935, 0.325189, 0.647214, 1.53464, 3.97871", \
            "0.15834, 0.172234, 0.211125, 0.325275, 0.647285, 1.53462, 3.9787", \
            "0.244379, 0.258866, 0.295446, 0.385337, 0.665367, 1.53461, 3.97873", \
            "0.399323, 0.422996, 0.482667, 0.622749, 0.910085, 1.62907, 3.97868", \
            "0.698528, 0.733873, 0.823761, 1.03259, 1.4856, 2.36782, 4.31447" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.166388, 0.178157, 0.207761, 0.286593, 0.499562, 1.0841, 2.69427", \
            "0.170443, 0.182182, 0.212089, 0.291549, 0.505161, 1.09006, 2.69978", \
            "0.183023, 0.194157, 0.22517, 0.30588, 0.521081, 1.10702, 2.71594", \
            "0.209937, 0.221641, 0.252333, 0.333957, 0.551549, 1.1396, 2.75111", \
            "0.252071, 0.265939, 0.302751, 0.394382, 0.618143, 1.20677, 2.81947", \
            "0.286075, 0.307869, 0.362603, 0.488728, 0.765881, 1.39424, 2.99859", \
            "0.299054, 0.330397, 0.41083, 0.599655, 0.998407, 1.80269, 3.54971" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.129436, 0.137393, 0.159154, 0.216212, 0.365183, 0.750503, 1.78234", \
            "0.130771, 0.14059, 0.162387, 0.219499, 0.367273, 0.753741, 1.78468", \
            "0.145863, 0.156117, 0.17802, 0.235294, 0.383163, 0.769405, 1.80008", \
            "0.197429, 0.205262, 0.226526, 0.28345, 0.430954, 0.8165, 1.84674", \
            "0.302206, 0.313963, 0.344753, 0.416585, 0.567183, 0.94414, 1.96731", \
            "0.456323, 0.473571, 0.518396, 0.629154, 0.879666, 1.37881, 2.46707", \
            "0.715156, 0.740117, 0.805344, 0.965568, 1.32933, 2.10151, 3.56865" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.112492, 0.126594, 0.165274, 0.272432, 0.566944, 1.37749, 3.61032", \
            "0.112572, 0.126634, 0.16524, 0.272433, 0.566956, 1.37749, 3.61036", \
            "0.112252, 0.126366, 0.165556, 0.272543, 0.566999, 1.37748, 3.61037", \
            "0.117269, 0.130569, 0.167207, 0.272812, 0.567017, 1.37751, 3.61033", \
            "0.163408, 0.1758, 0.209938, 0.304791, 0.578307, 1.37748, 3.61031", \
            "0.32588, 0.338091, 0.371545, 0.464137, 0.717546, 1.43832, 3.61123", \
            "0.759771, 0.773748, 0.812828, 0.918037, 1.18882, 1.88136, 3.82699" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.143499, 0.154137, 0.182681, 0.261343, 0.479077, 1.08193, 2.74528", \
            "0.143446, 0.153965, 0.182548, 0.261304, 0.479031, 1.08193, 2.74526", \
            "0.142085, 0.152559, 0.181586, 0.261009, 0.478989, 1.08189, 2.74529", \
            "0.151119, 0.160507, 0.186881, 0.261413, 0.478854, 1.08193, 2.7453", \
            "0.239455, 0.250105, 0.277386, 0.34152, 0.522395, 1.08413, 2.74525", \
            "0.404455, 0.421867, 0.465586, 0.569892, 0.791724, 1.26056, 2.75552", \
            "0.738847, 0.765626, 0.833712, 0.99202, 1.33398, 2.02321, 3.35727" \
          );
        }
      }
    }
  }
}
