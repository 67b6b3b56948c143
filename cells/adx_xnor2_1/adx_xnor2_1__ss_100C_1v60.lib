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
      capacitance : 0.0151816;
      direction : "input";
      fall_capacitance : 0.0151118;
      rise_capacitance : 0.0152514;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.014914;
      direction : "input";
      fall_capacitance : 0.0149057;
      rise_capacitance : 0.0149223;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (A&B)";
      max_capacitance : 0.0813107;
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
            "0.0290511, 0.0290519, 0.029131, 0.0293968, 0.0297431, 0.0300425, 0.030258", \
            "0.028793, 0.0287951, 0.0288728, 0.0291108, 0.0294558, 0.0297542, 0.0299699", \
            "0.0279914, 0.0279906, 0.0280684, 0.0282915, 0.0286165, 0.0289129, 0.0291288", \
            "0.0268872, 0.0268886, 0.0269621, 0.0271803, 0.0274947, 0.0277862, 0.0279989", \
            "0.0269624, 0.0269514, 0.0270128, 0.0272223, 0.0275356, 0.0278185, 0.0280203", \
            "0.0332091, 0.033195, 0.0332408, 0.0334278, 0.0337207, 0.0339947, 0.0341879", \
            "0.0581664, 0.0581042, 0.0580563, 0.058128, 0.0583287, 0.0585487, 0.0587535" \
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
            "0.0630624, 0.0629564, 0.0628015, 0.0626563, 0.0626111, 0.0626496, 0.0626916", \
            "0.0628404, 0.0627348, 0.0625675, 0.0624126, 0.0623668, 0.0624095, 0.0624544", \
            "0.0624658, 0.0623578, 0.0621862, 0.0620255, 0.0619745, 0.0620156, 0.062061", \
            "0.0619095, 0.0618006, 0.0616255, 0.061453, 0.0613932, 0.0614301, 0.0614735", \
            "0.0621545, 0.0620363, 0.061851, 0.0616586, 0.0615802, 0.0616038, 0.0616355", \
            "0.068238, 0.0681409, 0.0679858, 0.0678255, 0.0677765, 0.067823, 0.0678664", \
            "0.0923958, 0.0923022, 0.09213, 0.0919362, 0.0918199, 0.0918084, 0.0918217" \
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
            "0.0325867, 0.0326691, 0.0328924, 0.033286, 0.0336089, 0.0337772, 0.0338301", \
            "0.0324313, 0.0325093, 0.0327277, 0.033096, 0.0334215, 0.0335907, 0.0336428", \
            "0.032119, 0.0321924, 0.0323904, 0.0327271, 0.033044, 0.0332177, 0.033273", \
            "0.0321716, 0.0322107, 0.0323528, 0.0326456, 0.0329833, 0.0332044, 0.0332883", \
            "0.034727, 0.034704, 0.0347215, 0.0348763, 0.035167, 0.0354346, 0.0355679", \
            "0.0446876, 0.0445716, 0.0444255, 0.0443604, 0.0444747, 0.0447015, 0.044881", \
            "0.0756189, 0.0753694, 0.0749482, 0.0744558, 0.0741351, 0.0740795, 0.0741784" \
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
            "0.00362259, 0.00365629, 0.00376775, 0.00396808, 0.0041247, 0.0041931, 0.0042262", \
            "0.00342972, 0.00346375, 0.00357459, 0.00377595, 0.00393462, 0.00400354, 0.00403501", \
            "0.00280247, 0.0028353, 0.00294115, 0.00314096, 0.0033068, 0.00337832, 0.00341166", \
            "0.00209103, 0.0021136, 0.00219566, 0.00235852, 0.00253005, 0.00262508, 0.00266795", \
            "0.00362344, 0.00357903, 0.00352939, 0.00353448, 0.00362296, 0.00372524, 0.00379015", \
            "0.0128299, 0.0126982, 0.0124813, 0.0122154, 0.0120078, 0.0119386, 0.0119497", \
            "0.0436181, 0.0433766, 0.0429439, 0.0422954, 0.0414927, 0.0408134, 0.0404474" \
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
            "0.0299473, 0.0299821, 0.0301212, 0.0304352, 0.0307724, 0.0309839, 0.0310659", \
            "0.0295806, 0.0296175, 0.0297569, 0.0300495, 0.0303858, 0.0305972, 0.0306794", \
            "0.0290045, 0.0290396, 0.0291782, 0.0294644, 0.0297891, 0.0299981, 0.0300794", \
            "0.0283802, 0.0284126, 0.0285517, 0.028837, 0.0291538, 0.0293586, 0.0294386", \
            "0.0289399, 0.0289706, 0.0290991, 0.0293694, 0.0296776, 0.0298805, 0.0299608", \
            "0.0357594, 0.0357614, 0.035833, 0.0360504, 0.0363449, 0.0365618, 0.0366594", \
            "0.0631879, 0.0631267, 0.0630821, 0.0631605, 0.0633678, 0.0635883, 0.0637256" \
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
            "0.0695209, 0.0694209, 0.0692653, 0.0691219, 0.0690837, 0.0691279, 0.0691683", \
            "0.0694076, 0.0693026, 0.0691366, 0.0689892, 0.0689515, 0.068997, 0.0690391", \
            "0.069195, 0.0690881, 0.06892, 0.0687638, 0.068723, 0.0687691, 0.0688138", \
            "0.0683549, 0.0682493, 0.0680753, 0.0679106, 0.0678603, 0.0679019, 0.0679429", \
            "0.0674203, 0.0673077, 0.067125, 0.0669374, 0.066864, 0.0668935, 0.0669263", \
            "0.0736637, 0.0735617, 0.0733979, 0.073223, 0.0731539, 0.0731878, 0.0732239", \
            "0.100844, 0.100734, 0.100544, 0.100316, 0.100155, 0.100111, 0.100115" \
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
            "0.0422367, 0.0422599, 0.0423982, 0.0427561, 0.0431425, 0.0434208, 0.0435993", \
            "0.0420233, 0.0420399, 0.0421708, 0.042498, 0.0428844, 0.0431621, 0.0433406", \
            "0.0417329, 0.0417542, 0.0418781, 0.0421654, 0.0425484, 0.0428273, 0.0430074", \
            "0.0418189, 0.0418279, 0.0419147, 0.0421639, 0.0425256, 0.042831, 0.0430305", \
            "0.044356, 0.0443085, 0.0442879, 0.0443983, 0.0446853, 0.0450197, 0.0452613", \
            "0.0547057, 0.0545843, 0.0544125, 0.0543125, 0.0543981, 0.0546616, 0.0549296", \
            "0.0871796, 0.0869339, 0.0865218, 0.0860494, 0.085738, 0.0856875, 0.0858448" \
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
            "2.20452e-05, 6.83675e-05, 0.000211037, 0.000481951, 0.000736757, 0.000895051, 0.000987156", \
            "-0.000569574, -0.000529178, -0.000400198, -0.000133841, 0.000120546, 0.000277253, 0.000367733", \
            "-0.001883, -0.00184553, -0.00172973, -0.00147247, -0.00122245, -0.00106786, -0.000984345", \
            "-0.00352942, -0.00350174, -0.00340462, -0.00318782, -0.00294294, -0.00277933, -0.00269202", \
            "-0.00302676, -0.00305417, -0.00306304, -0.00297992, -0.00280341, -0.00263398, -0.00253329", \
            "0.00568313, 0.0055652, 0.00537742, 0.00516563, 0.00505314, 0.00507907, 0.00514115", \
            "0.0377429, 0.0375107, 0.0370971, 0.0364874, 0.0357464, 0.0351838, 0.0349082" \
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
            "0.553085, 0.574655, 0.620836, 0.715565, 0.918256, 1.40213, 2.63495", \
            "0.556976, 0.57858, 0.624724, 0.719489, 0.922173, 1.40599, 2.63882", \
            "0.567692, 0.589293, 0.635472, 0.730182, 0.932873, 1.41689, 2.64988", \
            "0.610149, 0.631751, 0.677922, 0.772591, 0.975264, 1.4592, 2.69249", \
            "0.744495, 0.766117, 0.812307, 0.907131, 1.11004, 1.59391, 2.82732", \
            "1.02577, 1.04766, 1.09435, 1.19002, 1.39382, 1.87893, 3.11252", \
            "1.59734, 1.62106, 1.67091, 1.77149, 1.98141, 2.46825, 3.69993" \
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
            "0.659089, 0.680755, 0.723482, 0.803458, 0.969366, 1.37302, 2.40684", \
            "0.660869, 0.682621, 0.725334, 0.805297, 0.971337, 1.37479, 2.40795", \
            "0.67049, 0.692159, 0.734869, 0.814863, 0.980877, 1.38441, 2.41808", \
            "0.702256, 0.724077, 0.766708, 0.846709, 1.01273, 1.41627, 2.44957", \
            "0.772288, 0.794055, 0.836939, 0.91705, 1.08313, 1.48698, 2.51937", \
            "0.848875, 0.869427, 0.910263, 0.988647, 1.15403, 1.55645, 2.59089", \
            "0.848988, 0.870029, 0.912043, 0.992182, 1.15997, 1.56707, 2.6004" \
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
            "0.0649572, 0.0817796, 0.120054, 0.210925, 0.441579, 1.05785, 2.67569", \
            "0.0650579, 0.081795, 0.120264, 0.210939, 0.441768, 1.05794, 2.67537", \
            "0.0649222, 0.0818799, 0.120121, 0.210937, 0.441563, 1.05788, 2.67681", \
            "0.0649843, 0.0817604, 0.120222, 0.210972, 0.441798, 1.05786, 2.67722", \
            "0.065566, 0.082267, 0.12069, 0.21118, 0.441907, 1.05812, 2.67721", \
            "0.066424, 0.08368, 0.122375, 0.213169, 0.443077, 1.05955, 2.67721", \
            "0.075908, 0.093806, 0.133755, 0.224937, 0.451992, 1.05954, 2.67638" \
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
            "0.0872212, 0.102851, 0.137108, 0.214254, 0.429824, 1.03065, 2.6082", \
            "0.0874524, 0.103335, 0.137033, 0.214293, 0.430378, 1.02983, 2.60371", \
            "0.0870439, 0.103181, 0.136979, 0.21419, 0.429942, 1.03016, 2.6064", \
            "0.087657, 0.10331, 0.136911, 0.214334, 0.430209, 1.03004, 2.60066", \
            "0.088204, 0.103965, 0.137473, 0.214776, 0.430328, 1.03174, 2.60182", \
            "0.081465, 0.096823, 0.131081, 0.210143, 0.428391, 1.02859, 2.60874", \
            "0.08391, 0.100071, 0.134671, 0.214635, 0.433544, 1.03561, 2.60054" \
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
            "0.231826, 0.253255, 0.299192, 0.392833, 0.593325, 1.07506, 2.30613", \
            "0.234865, 0.256242, 0.302199, 0.395896, 0.596414, 1.07819, 2.30921", \
            "0.245912, 0.267282, 0.31304, 0.40662, 0.607204, 1.08895, 2.31998", \
            "0.284939, 0.305727, 0.350611, 0.443731, 0.644777, 1.12711, 2.3589", \
            "0.354336, 0.375932, 0.422765, 0.521369, 0.728504, 1.21255, 2.44434", \
            "0.438663, 0.462478, 0.511653, 0.612171, 0.825193, 1.32371, 2.56294", \
            "0.494779, 0.524198, 0.586116, 0.703279, 0.937594, 1.45392, 2.70588" \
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
            "0.225906, 0.243348, 0.279991, 0.354483, 0.517528, 0.919386, 1.95166", \
            "0.229245, 0.246709, 0.283351, 0.357827, 0.520931, 0.922983, 1.95505", \
            "0.239911, 0.257366, 0.293956, 0.368455, 0.531603, 0.933596, 1.96581", \
            "0.280903, 0.298237, 0.334565, 0.408808, 0.572012, 0.974263, 2.00656", \
            "0.388699, 0.407168, 0.445509, 0.522764, 0.688449, 1.09092, 2.1234", \
            "0.577779, 0.600803, 0.646999, 0.734168, 0.909562, 1.32027, 2.35512", \
            "0.928714, 0.958788, 1.01968, 1.13292, 1.33664, 1.77588, 2.84301" \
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
            "0.0593309, 0.076014, 0.114663, 0.206177, 0.438333, 1.05562, 2.67433", \
            "0.0594136, 0.0760109, 0.114626, 0.206238, 0.438145, 1.05531, 2.67373", \
            "0.0592322, 0.0759188, 0.11464, 0.206229, 0.43821, 1.05621, 2.6756", \
            "0.058769, 0.0756601, 0.114679, 0.20645, 0.438559, 1.05556, 2.67525", \
            "0.06655, 0.08407, 0.125038, 0.2195, 0.446643, 1.05734, 2.67375", \
            "0.083941, 0.101024, 0.139312, 0.23079, 0.46219, 1.07848, 2.68016", \
            "0.125883, 0.145861, 0.187146, 0.279392, 0.507088, 1.1073, 2.70617" \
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
            "0.0596833, 0.0752776, 0.110516, 0.195771, 0.422228, 1.02722, 2.60558", \
            "0.0595785, 0.075073, 0.11042, 0.195884, 0.422241, 1.02798, 2.60568", \
            "0.0595966, 0.0750805, 0.110458, 0.195861, 0.422195, 1.02751, 2.60622", \
            "0.0597944, 0.0750875, 0.110682, 0.196094, 0.422291, 1.02808, 2.60614", \
            "0.06919, 0.08481, 0.120534, 0.204799, 0.426053, 1.02744, 2.60572", \
            "0.09402, 0.111675, 0.150081, 0.231764, 0.447498, 1.04207, 2.60918", \
            "0.13999, 0.162425, 0.210575, 0.302808, 0.510442, 1.1001, 2.64733" \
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
            "0.522017, 0.543315, 0.588945, 0.682735, 0.884005, 1.3664, 2.59794", \
            "0.52594, 0.547144, 0.592771, 0.686589, 0.887866, 1.37017, 2.60193", \
            "0.540903, 0.562236, 0.60784, 0.701635, 0.902908, 1.38527, 2.61634", \
            "0.591118, 0.612418, 0.658049, 0.751842, 0.953101, 1.43528, 2.66658", \
            "0.739541, 0.760905, 0.806506, 0.900235, 1.1016, 1.58395, 2.8154", \
            "1.03832, 1.06009, 1.10635, 1.20113, 1.40347, 1.88603, 3.11766", \
            "1.60521, 1.6287, 1.67809, 1.7775, 1.9855, 2.4702, 3.69954" \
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
            "0.709597, 0.731166, 0.773761, 0.853722, 1.01969, 1.42325, 2.45657", \
            "0.715583, 0.737194, 0.779846, 0.859851, 1.02585, 1.42936, 2.46297", \
            "0.730336, 0.75203, 0.794683, 0.874687, 1.04076, 1.44458, 2.47809", \
            "0.756537, 0.778205, 0.820891, 0.900881, 1.06696, 1.47077, 2.50426", \
            "0.80735, 0.829123, 0.871837, 0.951902, 1.11795, 1.52154, 2.55522", \
            "0.896346, 0.916932, 0.957953, 1.03643, 1.20192, 1.60536, 2.63984", \
            "0.942498, 0.963998, 1.00657, 1.08686, 1.25343, 1.65749, 2.69073" \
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
            "0.0612952, 0.07794, 0.116627, 0.207726, 0.438762, 1.05571, 2.67453", \
            "0.0613469, 0.0779451, 0.11647, 0.207457, 0.438644, 1.05619, 2.67568", \
            "0.0612202, 0.0780919, 0.116579, 0.207686, 0.438828, 1.05546, 2.67502", \
            "0.0612724, 0.0780998, 0.116589, 0.207628, 0.439114, 1.05617, 2.67504", \
            "0.061453, 0.078323, 0.116761, 0.207943, 0.438716, 1.05628, 2.67355", \
            "0.064784, 0.081809, 0.120342, 0.210716, 0.440086, 1.05616, 2.6732", \
            "0.075083, 0.092843, 0.132138, 0.222353, 0.448561, 1.05704, 2.67017" \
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
            "0.0872679, 0.102936, 0.136554, 0.213656, 0.430209, 1.03146, 2.6044", \
            "0.0869022, 0.103036, 0.136555, 0.214154, 0.430154, 1.02995, 2.60401", \
            "0.0870682, 0.102694, 0.136679, 0.213827, 0.430344, 1.03161, 2.60733", \
            "0.08648, 0.103206, 0.136659, 0.213874, 0.429685, 1.03083, 2.60673", \
            "0.087523, 0.103745, 0.1372, 0.214613, 0.430208, 1.02994, 2.60654", \
            "0.082367, 0.097771, 0.132058, 0.211105, 0.429704, 1.0312, 2.60435", \
            "0.086459, 0.102675, 0.137422, 0.215331, 0.431992, 1.03246, 2.59995" \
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
            "0.270629, 0.292043, 0.338176, 0.432835, 0.635176, 1.11871, 2.35126", \
            "0.273131, 0.29474, 0.340924, 0.435555, 0.637892, 1.12148, 2.35417", \
            "0.284789, 0.306258, 0.352405, 0.44699, 0.649393, 1.13297, 2.36578", \
            "0.324358, 0.345813, 0.391389, 0.48557, 0.688105, 1.17205, 2.40457", \
            "0.416624, 0.438431, 0.485592, 0.583423, 0.788371, 1.2731, 2.50627", \
            "0.545779, 0.569339, 0.618043, 0.717634, 0.929565, 1.42762, 2.66588", \
            "0.720132, 0.748667, 0.807116, 0.918373, 1.14435, 1.65154, 2.90179" \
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
            "0.249211, 0.266674, 0.303281, 0.377833, 0.541012, 0.942929, 1.97455", \
            "0.254251, 0.271699, 0.308311, 0.382857, 0.54606, 0.948023, 1.98012", \
            "0.266524, 0.283959, 0.320559, 0.395116, 0.558292, 0.959944, 1.99143", \
            "0.296637, 0.314018, 0.350484, 0.424808, 0.588126, 0.9901, 2.02113", \
            "0.374319, 0.393231, 0.432381, 0.51016, 0.675778, 1.07814, 2.1106", \
            "0.513361, 0.536821, 0.584785, 0.676236, 0.856495, 1.26794, 2.30095", \
            "0.748208, 0.779057, 0.84181, 0.96032, 1.17584, 1.62683, 2.70156" \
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
            "0.0632198, 0.0797861, 0.118235, 0.209246, 0.440867, 1.05781, 2.67608", \
            "0.0630215, 0.0797665, 0.118119, 0.209299, 0.440946, 1.05719, 2.67535", \
            "0.0631256, 0.0798518, 0.118132, 0.209364, 0.440888, 1.05724, 2.67724", \
            "0.0628682, 0.0798082, 0.118244, 0.209498, 0.440994, 1.05775, 2.67692", \
            "0.069261, 0.086632, 0.127067, 0.218177, 0.444481, 1.05844, 2.67628", \
            "0.085088, 0.101102, 0.138995, 0.229832, 0.461298, 1.07672, 2.68203", \
            "0.122188, 0.140098, 0.177806, 0.266065, 0.492104, 1.09531, 2.70389" \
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
            "0.0598542, 0.0750818, 0.110447, 0.195823, 0.422075, 1.02805, 2.59889", \
            "0.0596609, 0.0750685, 0.110498, 0.195847, 0.422104, 1.02825, 2.60315", \
            "0.0597011, 0.0752926, 0.110498, 0.19565, 0.422233, 1.02606, 2.6011", \
            "0.05993, 0.0753707, 0.110645, 0.195979, 0.42214, 1.02689, 2.59988", \
            "0.068217, 0.084789, 0.120651, 0.204381, 0.425684, 1.02754, 2.60567", \
            "0.092951, 0.111642, 0.152607, 0.237926, 0.452144, 1.04038, 2.60172", \
            "0.13865, 0.163198, 0.213983, 0.312879, 0.528784, 1.11378, 2.653" \
          );
        }
      }
    }
  }
}
