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
      capacitance : 0.0154172;
      direction : "input";
      fall_capacitance : 0.0154172;
      rise_capacitance : 0.0154172;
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
      max_capacitance : 0.081276;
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
            "0.0286231, 0.029169, 0.0292787, 0.0295274, 0.0298405, 0.030146, 0.0304732", \
            "0.0282521, 0.0288792, 0.028989, 0.0292377, 0.0295509, 0.0298566, 0.0301842", \
            "0.0277118, 0.0280356, 0.0281441, 0.0283911, 0.0287048, 0.0290117, 0.0293395", \
            "0.026652, 0.0268936, 0.0269657, 0.0272126, 0.027534, 0.0278724, 0.0282028", \
            "0.0267133, 0.0267964, 0.0268562, 0.0271176, 0.0275113, 0.0278389, 0.0281724", \
            "0.0329567, 0.0329418, 0.032987, 0.0333121, 0.0338063, 0.0342438, 0.0341573", \
            "0.0582717, 0.0582071, 0.058162, 0.0582356, 0.0584403, 0.0586966, 0.0589204" \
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
            "0.062511, 0.0630547, 0.0629099, 0.0627409, 0.0626614, 0.0626911, 0.0614407", \
            "0.0621899, 0.0628084, 0.0626622, 0.062495, 0.0624189, 0.0624494, 0.0612004", \
            "0.062162, 0.062403, 0.0622572, 0.0620894, 0.0620142, 0.0620497, 0.0608051", \
            "0.0616672, 0.0618035, 0.0616258, 0.0614599, 0.061394, 0.0614547, 0.0601983", \
            "0.0619522, 0.0619028, 0.0617194, 0.0615626, 0.0615416, 0.0615733, 0.0598493", \
            "0.0681561, 0.0680565, 0.0679083, 0.0678074, 0.0678714, 0.06801, 0.0649965", \
            "0.0913744, 0.0912694, 0.0911009, 0.0909024, 0.0907844, 0.0920884, 0.0920086" \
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
            "0.0301839, 0.0302655, 0.0305121, 0.0308644, 0.0311572, 0.0315444, 0.032089", \
            "0.0290704, 0.030069, 0.0303179, 0.0306742, 0.0309745, 0.0314051, 0.0320058", \
            "0.0284023, 0.0297048, 0.0299444, 0.0302766, 0.0306097, 0.0311738, 0.0319382", \
            "0.0291036, 0.0296409, 0.0297826, 0.0301733, 0.0306063, 0.0316474, 0.0332157", \
            "0.0321709, 0.0322284, 0.032243, 0.0341079, 0.0358948, 0.038343, 0.0391046", \
            "0.042017, 0.042142, 0.0419902, 0.0417035, 0.042121, 0.0438861, 0.0433619", \
            "0.0703114, 0.0718159, 0.0713862, 0.0709079, 0.0706022, 0.0728363, 0.0728586" \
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
            "0.00369346, 0.00372541, 0.00385328, 0.00406817, 0.00425046, 0.00435816, 0.00456509", \
            "0.00327425, 0.00353026, 0.00365795, 0.00387528, 0.00405974, 0.00416603, 0.00437212", \
            "0.00245177, 0.00290036, 0.00302524, 0.00322, 0.00342724, 0.00353266, 0.0037377", \
            "0.00202178, 0.00217491, 0.00225098, 0.00243054, 0.00264588, 0.00276396, 0.00294755", \
            "0.00371849, 0.00371155, 0.00366296, 0.00304915, 0.00343817, 0.00367731, 0.00401995", \
            "0.0129792, 0.0129619, 0.0127463, 0.01236, 0.0123356, 0.0122038, 0.0127256", \
            "0.044907, 0.0442496, 0.0438161, 0.0431628, 0.0423638, 0.0416131, 0.0414971" \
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
            "0.0296776, 0.0301181, 0.0302564, 0.0305598, 0.0308841, 0.0311476, 0.0313743", \
            "0.029461, 0.029731, 0.0298683, 0.0301719, 0.0304966, 0.0307607, 0.0309874", \
            "0.0288357, 0.0291283, 0.0292656, 0.0295696, 0.0298951, 0.0301594, 0.0303862", \
            "0.02824, 0.0284793, 0.0286173, 0.0289204, 0.0292471, 0.0294975, 0.0297419", \
            "0.0287976, 0.0288935, 0.029066, 0.0293692, 0.0297105, 0.0299789, 0.0302327", \
            "0.0356681, 0.0356686, 0.0358322, 0.036112, 0.0364902, 0.0368539, 0.0367667", \
            "0.0635545, 0.0634929, 0.0634474, 0.0635267, 0.0637408, 0.0638829, 0.0640582" \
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
            "0.0685118, 0.0693844, 0.0692099, 0.0690565, 0.0690085, 0.0691013, 0.0682646", \
            "0.0688348, 0.0692492, 0.0690743, 0.0689217, 0.0688735, 0.0689694, 0.068137", \
            "0.0685343, 0.0690015, 0.0688259, 0.0686738, 0.0686293, 0.0687309, 0.0679036", \
            "0.0677827, 0.0680976, 0.0679211, 0.0677705, 0.0677273, 0.0678086, 0.0669948", \
            "0.0671243, 0.0670845, 0.0669628, 0.0668054, 0.0667538, 0.0667924, 0.0655738", \
            "0.0736566, 0.0735504, 0.073443, 0.0733011, 0.0732642, 0.0733639, 0.070455", \
            "0.100009, 0.0998929, 0.0997083, 0.0994787, 0.099322, 0.100374, 0.100279" \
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
            "0.0418482, 0.0419839, 0.0421102, 0.0424697, 0.042892, 0.0434386, 0.0442976", \
            "0.0396906, 0.0417172, 0.0418448, 0.0422081, 0.042636, 0.0432079, 0.0441384", \
            "0.0407968, 0.0413751, 0.0414983, 0.0418621, 0.0423092, 0.0429624, 0.0441112", \
            "0.0401063, 0.0411111, 0.041446, 0.0417928, 0.0423343, 0.0432676, 0.0450501", \
            "0.0437251, 0.0439617, 0.043939, 0.0441687, 0.0452784, 0.0481728, 0.0502997", \
            "0.0540136, 0.0543676, 0.0541953, 0.054101, 0.054214, 0.0559559, 0.0557168", \
            "0.0820504, 0.0852069, 0.0847941, 0.0843328, 0.0840309, 0.0857334, 0.0875218" \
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
            "4.09791e-05, 0.000133525, 0.00024172, 0.000497692, 0.000738684, 0.000964201, 0.0012217", \
            "-0.00104025, -0.000487287, -0.000378544, -0.000122268, 0.000120389, 0.000345185, 0.00060064", \
            "-0.00203905, -0.00184624, -0.00174008, -0.00148535, -0.00124149, -0.00101677, -0.000762928", \
            "-0.0038554, -0.00361349, -0.00345751, -0.0032289, -0.00298651, -0.00274627, -0.00248555", \
            "-0.0030926, -0.00303079, -0.00304349, -0.00291395, -0.00295604, -0.00274453, -0.00236745", \
            "0.00567991, 0.00571127, 0.00552354, 0.005311, 0.00517399, 0.00520842, 0.00585725", \
            "0.0388448, 0.0381792, 0.0377659, 0.0371529, 0.0364305, 0.0357911, 0.035731" \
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
            "0.553049, 0.574687, 0.620884, 0.715557, 0.918254, 1.40212, 2.63553", \
            "0.556978, 0.578572, 0.624802, 0.719489, 0.922163, 1.40609, 2.63957", \
            "0.567701, 0.589299, 0.635473, 0.730198, 0.932874, 1.41689, 2.65027", \
            "0.610103, 0.631846, 0.677911, 0.772588, 0.975263, 1.45932, 2.69268", \
            "0.744386, 0.76618, 0.812263, 0.907116, 1.11003, 1.59406, 2.82719", \
            "1.02577, 1.04765, 1.09435, 1.18996, 1.39389, 1.87903, 3.11221", \
            "1.59747, 1.62087, 1.67079, 1.77149, 1.98145, 2.46812, 3.6999" \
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
            "0.656315, 0.680429, 0.723142, 0.803137, 0.969167, 1.37281, 2.39519", \
            "0.65784, 0.682266, 0.72498, 0.804991, 0.971035, 1.37472, 2.39705", \
            "0.669668, 0.691908, 0.734595, 0.814607, 0.980579, 1.38437, 2.40565", \
            "0.702038, 0.723809, 0.766519, 0.846515, 1.01258, 1.41611, 2.43738", \
            "0.772189, 0.793887, 0.836772, 0.91688, 1.08294, 1.48619, 2.50482", \
            "0.848641, 0.869025, 0.910009, 0.988397, 1.15387, 1.55609, 2.566", \
            "0.848696, 0.869653, 0.91169, 0.991815, 1.15952, 1.56601, 2.5986" \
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
            "0.0649419, 0.0817018, 0.120084, 0.210926, 0.441423, 1.05785, 2.67676", \
            "0.065058, 0.0819079, 0.120095, 0.210914, 0.441749, 1.05773, 2.67503", \
            "0.065042, 0.081866, 0.120126, 0.210909, 0.441527, 1.05801, 2.67473", \
            "0.0649782, 0.0817985, 0.120246, 0.210996, 0.44175, 1.05746, 2.67548", \
            "0.0655021, 0.0822786, 0.120706, 0.2112, 0.441862, 1.05788, 2.67712", \
            "0.0664454, 0.0836878, 0.122397, 0.213171, 0.44306, 1.05958, 2.67692", \
            "0.0758315, 0.0937857, 0.133598, 0.224938, 0.452272, 1.06018, 2.67634" \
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
            "0.0866909, 0.10286, 0.136709, 0.213883, 0.430193, 1.03205, 2.60768", \
            "0.0866005, 0.103296, 0.136726, 0.214115, 0.43052, 1.03207, 2.6068", \
            "0.0865766, 0.102861, 0.136738, 0.21396, 0.430088, 1.03205, 2.60084", \
            "0.0871677, 0.102972, 0.136702, 0.213867, 0.430203, 1.03061, 2.60246", \
            "0.0882179, 0.103729, 0.137692, 0.214344, 0.430718, 1.02967, 2.60709", \
            "0.080916, 0.0970327, 0.131175, 0.210419, 0.428552, 1.03106, 2.6058", \
            "0.0838517, 0.100107, 0.134617, 0.21461, 0.433792, 1.03317, 2.59882" \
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
            "0.230515, 0.251757, 0.297396, 0.390577, 0.590333, 1.06146, 2.23433", \
            "0.231962, 0.254858, 0.300445, 0.393643, 0.593468, 1.0646, 2.23743", \
            "0.243007, 0.266015, 0.311397, 0.404486, 0.60437, 1.07565, 2.24849", \
            "0.284186, 0.304934, 0.349556, 0.44223, 0.642566, 1.11402, 2.27235", \
            "0.35399, 0.375556, 0.422279, 0.520501, 0.725796, 1.19, 2.35302", \
            "0.43851, 0.46215, 0.511173, 0.611615, 0.824584, 1.32228, 2.56052", \
            "0.494596, 0.524698, 0.585691, 0.702865, 0.937149, 1.45349, 2.70556" \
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
            "0.225882, 0.243353, 0.27998, 0.354454, 0.517573, 0.919331, 1.95118", \
            "0.229239, 0.246712, 0.283324, 0.357853, 0.52102, 0.922701, 1.955", \
            "0.239915, 0.257364, 0.293959, 0.368453, 0.531606, 0.933611, 1.96581", \
            "0.280898, 0.298233, 0.334574, 0.408772, 0.572014, 0.974274, 2.00588", \
            "0.388664, 0.407165, 0.445516, 0.522765, 0.688443, 1.09051, 2.12322", \
            "0.577741, 0.600742, 0.647047, 0.734174, 0.909517, 1.32031, 2.35486", \
            "0.928673, 0.958813, 1.0198, 1.13295, 1.33669, 1.77587, 2.84338" \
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
            "0.0585678, 0.0750907, 0.113635, 0.205351, 0.438037, 1.05627, 2.67482", \
            "0.0585865, 0.0751908, 0.113617, 0.205318, 0.437686, 1.05629, 2.67577", \
            "0.058506, 0.0751609, 0.113637, 0.205347, 0.438022, 1.05623, 2.6749", \
            "0.0583406, 0.0750915, 0.113967, 0.205594, 0.437816, 1.05625, 2.67573", \
            "0.0663573, 0.0839575, 0.124593, 0.219293, 0.446512, 1.05736, 2.67347", \
            "0.0839104, 0.100696, 0.13936, 0.230727, 0.46225, 1.07911, 2.68265", \
            "0.126009, 0.145792, 0.187156, 0.279417, 0.506947, 1.10734, 2.70627" \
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
            "0.0597949, 0.0750773, 0.11055, 0.195896, 0.422198, 1.02731, 2.60369", \
            "0.0598536, 0.0751069, 0.110487, 0.195886, 0.422072, 1.0272, 2.59891", \
            "0.059625, 0.0750797, 0.110354, 0.195896, 0.422178, 1.02853, 2.60114", \
            "0.0596786, 0.0753281, 0.110623, 0.195973, 0.422292, 1.02863, 2.60229", \
            "0.0691636, 0.0848902, 0.120579, 0.204786, 0.426027, 1.02736, 2.60041", \
            "0.0938649, 0.111911, 0.150172, 0.231656, 0.44716, 1.04204, 2.60798", \
            "0.140344, 0.163109, 0.210813, 0.302007, 0.51061, 1.09922, 2.64741" \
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
            "0.522014, 0.543289, 0.588934, 0.682736, 0.883993, 1.36638, 2.59796", \
            "0.52595, 0.547135, 0.592779, 0.686584, 0.887861, 1.37016, 2.60175", \
            "0.540995, 0.562309, 0.607838, 0.701645, 0.902905, 1.38523, 2.61654", \
            "0.591136, 0.612459, 0.65805, 0.751845, 0.953109, 1.43544, 2.66708", \
            "0.739573, 0.760923, 0.806468, 0.900235, 1.1016, 1.58387, 2.81568", \
            "1.03832, 1.06003, 1.10633, 1.20109, 1.40346, 1.88614, 3.11822", \
            "1.60564, 1.62881, 1.67809, 1.77759, 1.98565, 2.47031, 3.69979" \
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
            "0.705377, 0.729929, 0.77258, 0.852651, 1.01877, 1.42262, 2.4481", \
            "0.712921, 0.736031, 0.778685, 0.858785, 1.02499, 1.42868, 2.45465", \
            "0.727461, 0.750687, 0.793315, 0.873428, 1.03965, 1.4438, 2.46849", \
            "0.753026, 0.77625, 0.818906, 0.899075, 1.0654, 1.46939, 2.4956", \
            "0.805174, 0.827129, 0.870109, 0.950337, 1.11664, 1.52059, 2.54294", \
            "0.896067, 0.916666, 0.957697, 1.03618, 1.20165, 1.60536, 2.61569", \
            "0.94247, 0.963936, 1.00649, 1.08679, 1.25334, 1.65744, 2.68893" \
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
            "0.0611802, 0.077905, 0.116541, 0.207725, 0.439042, 1.05522, 2.6758", \
            "0.061368, 0.0779991, 0.116622, 0.207703, 0.438664, 1.05615, 2.67581", \
            "0.0613541, 0.0780733, 0.116608, 0.207688, 0.438846, 1.0561, 2.67571", \
            "0.0613171, 0.0780565, 0.11652, 0.207638, 0.438958, 1.0561, 2.67579", \
            "0.0615903, 0.0783173, 0.116903, 0.207944, 0.438707, 1.05619, 2.67572", \
            "0.0647824, 0.0817331, 0.120351, 0.210711, 0.440133, 1.05576, 2.67467", \
            "0.0750422, 0.0927969, 0.132038, 0.222401, 0.449126, 1.05687, 2.67243" \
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
            "0.0871716, 0.10278, 0.136787, 0.213527, 0.429853, 1.03165, 2.6072", \
            "0.0872721, 0.10287, 0.136617, 0.213686, 0.430278, 1.02978, 2.60687", \
            "0.0873846, 0.10307, 0.136604, 0.213664, 0.430154, 1.03197, 2.60205", \
            "0.0866854, 0.10293, 0.136659, 0.213835, 0.430109, 1.03045, 2.60772", \
            "0.0871944, 0.103742, 0.137372, 0.214519, 0.43042, 1.03198, 2.60396", \
            "0.0824226, 0.097757, 0.132032, 0.210867, 0.42904, 1.03232, 2.6023", \
            "0.0865661, 0.102533, 0.137282, 0.215787, 0.431907, 1.03105, 2.60002" \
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
            "0.270414, 0.292095, 0.338172, 0.432796, 0.634809, 1.11194, 2.28204", \
            "0.270065, 0.294698, 0.340878, 0.435515, 0.637558, 1.11466, 2.28453", \
            "0.284679, 0.306234, 0.352344, 0.446943, 0.649014, 1.12619, 2.29599", \
            "0.324034, 0.34571, 0.391344, 0.485499, 0.687716, 1.16529, 2.33563", \
            "0.416584, 0.438416, 0.485531, 0.583433, 0.787849, 1.26119, 2.4345", \
            "0.545265, 0.569395, 0.618043, 0.717618, 0.929561, 1.42684, 2.66432", \
            "0.720534, 0.748515, 0.807142, 0.918406, 1.14434, 1.65154, 2.90151" \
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
            "0.249207, 0.266672, 0.303281, 0.377823, 0.541011, 0.942798, 1.97485", \
            "0.254254, 0.271699, 0.308312, 0.382837, 0.546083, 0.948019, 1.97919", \
            "0.266515, 0.283976, 0.320566, 0.395111, 0.558302, 0.960126, 1.99188", \
            "0.296652, 0.31403, 0.350484, 0.424811, 0.588136, 0.990138, 2.02134", \
            "0.374279, 0.393233, 0.432387, 0.51018, 0.675773, 1.0779, 2.10955", \
            "0.513359, 0.536803, 0.584755, 0.676232, 0.856477, 1.26778, 2.3015", \
            "0.748207, 0.779052, 0.841807, 0.960324, 1.1758, 1.62671, 2.70214" \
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
            "0.062996, 0.0799031, 0.118167, 0.209376, 0.440966, 1.05825, 2.67568", \
            "0.0629984, 0.079807, 0.118128, 0.209387, 0.440803, 1.05825, 2.67706", \
            "0.0631546, 0.0798289, 0.118115, 0.209415, 0.440828, 1.0582, 2.67706", \
            "0.0627791, 0.0797155, 0.118293, 0.209495, 0.440793, 1.05779, 2.67565", \
            "0.0692431, 0.0866339, 0.127101, 0.218266, 0.444895, 1.05907, 2.67697", \
            "0.0847937, 0.101235, 0.139191, 0.229868, 0.461125, 1.0765, 2.68192", \
            "0.122594, 0.139714, 0.177894, 0.265968, 0.492248, 1.09517, 2.70389" \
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
            "0.0596689, 0.0751172, 0.110447, 0.195834, 0.422056, 1.02662, 2.60357", \
            "0.0596615, 0.075068, 0.110526, 0.1958, 0.422095, 1.0287, 2.60197", \
            "0.0596745, 0.0750656, 0.110465, 0.195759, 0.422188, 1.02647, 2.60082", \
            "0.0597454, 0.0752121, 0.110594, 0.195996, 0.422143, 1.02724, 2.60327", \
            "0.0686008, 0.084796, 0.120646, 0.204248, 0.425501, 1.02635, 2.60256", \
            "0.0929514, 0.111662, 0.152643, 0.238244, 0.452318, 1.03888, 2.60471", \
            "0.139333, 0.162862, 0.21378, 0.312658, 0.528619, 1.11541, 2.6531" \
          );
        }
      }
    }
  }
}
