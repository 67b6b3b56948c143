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
    cell_leakage_power : 7.01416;
    leakage_power () {
      value : 0.0183666;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.0207142;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.0220018;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.0367896;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.0372699;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.0509181;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.0669934;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 55.8602;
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
      capacitance : 0.00656484;
      direction : "input";
      fall_capacitance : 0.00672744;
      max_transition : 5.0;
      rise_capacitance : 0.00640225;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00662278;
      direction : "input";
      fall_capacitance : 0.00676281;
      max_transition : 5.0;
      rise_capacitance : 0.00648275;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00742472;
      direction : "input";
      fall_capacitance : 0.00760237;
      max_transition : 5.0;
      rise_capacitance : 0.00724706;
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
            "0.00115211, 0.00118829, 0.00124687, 0.00129973, 0.0013572, 0.00140648, 0.00161874", \
            "0.000805277, 0.00087261, 0.000979878, 0.0011082, 0.00122057, 0.00130757, 0.00164315", \
            "0.000209501, 0.000345643, 0.000542334, 0.000799152, 0.00103214, 0.00118764, 0.00140627", \
            "0.000147313, 0.000201944, 0.000324422, 0.000556757, 0.000807397, 0.0010809, 0.001388", \
            "0.00169914, 0.0016265, 0.00146453, 0.00125764, 0.00119606, 0.00110007, 0.00134942", \
            "0.00914576, 0.00889195, 0.00813422, 0.00668811, 0.00486485, 0.00327646, 0.00206134", \
            "0.0336061, 0.033008, 0.0315602, 0.0283718, 0.0226734, 0.0153639, 0.0093637" \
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
            "0.0174023, 0.0173122, 0.017491, 0.0176677, 0.0176156, 0.0159862, 0.0106325", \
            "0.0168777, 0.0170744, 0.0173852, 0.0177559, 0.0178809, 0.0163264, 0.0110171", \
            "0.0164426, 0.0166319, 0.0169544, 0.0174597, 0.0178001, 0.0163718, 0.0110096", \
            "0.0165437, 0.0165794, 0.016735, 0.0170739, 0.0170949, 0.0161292, 0.0109189", \
            "0.0186125, 0.0185562, 0.0184084, 0.0181823, 0.0180872, 0.0156039, 0.00886499", \
            "0.0266845, 0.0264989, 0.0260127, 0.0249813, 0.0232504, 0.0212758, 0.00724115", \
            "0.0503938, 0.0509508, 0.0500806, 0.0480881, 0.0441633, 0.0382615, 0.0306798" \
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
            "0.00146911, 0.00150234, 0.00154594, 0.00158051, 0.00160654, 0.00167085, 0.00189507", \
            "0.00116662, 0.00127356, 0.00132886, 0.00141327, 0.00149222, 0.00156633, 0.001902", \
            "0.000589051, 0.00073667, 0.000905027, 0.00111236, 0.00130303, 0.00144031, 0.00167022", \
            "0.000248579, 0.000333427, 0.000503742, 0.000783563, 0.00109766, 0.00133012, 0.00164011", \
            "0.00104533, 0.00104701, 0.000930248, 0.000926032, 0.000988605, 0.0012646, 0.00155817", \
            "0.00748838, 0.00731046, 0.00667422, 0.0056657, 0.00421187, 0.00317653, 0.00224214", \
            "0.0319794, 0.0313872, 0.030021, 0.0270264, 0.0217526, 0.01514, 0.0095051" \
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
            "0.0251894, 0.0250465, 0.0250634, 0.0251227, 0.0251249, 0.023952, 0.0190558", \
            "0.0244221, 0.0248993, 0.0249582, 0.0250778, 0.0251404, 0.02398, 0.019037", \
            "0.0238464, 0.0243895, 0.0245713, 0.0248001, 0.0249851, 0.0238782, 0.018882", \
            "0.0238159, 0.0240198, 0.0241817, 0.0244028, 0.0246774, 0.0236325, 0.018753", \
            "0.0257094, 0.0257924, 0.0251856, 0.0250827, 0.0245046, 0.0234228, 0.017127", \
            "0.0335683, 0.0336809, 0.0329782, 0.0322977, 0.0305281, 0.0286854, 0.018249", \
            "0.0580785, 0.0584094, 0.0576862, 0.0559138, 0.0521002, 0.0462987, 0.0384551" \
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
            "-0.000270366, -0.000163045, 1.14368e-05, 0.000147023, 0.000219397, 0.000267056, 0.000399691", \
            "-0.000668974, -0.000505715, -0.000285062, -6.82491e-05, 6.21493e-05, 0.000166901, 0.000441274", \
            "-0.00140877, -0.00118911, -0.000928885, -0.000554035, -0.000236323, -1.98128e-05, 0.000181258", \
            "-0.00218413, -0.00204408, -0.00177779, -0.00129473, -0.000697302, -0.000287987, 5.38312e-05", \
            "-0.00130839, -0.00126934, -0.0012863, -0.0015142, -0.00122837, -0.000695987, -0.000141451", \
            "0.00703002, 0.00684136, 0.00624765, 0.00506734, 0.00342419, 0.00187786, 0.00140882", \
            "0.040567, 0.0399051, 0.0384117, 0.035047, 0.0288056, 0.0201067, 0.011675" \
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
            "0.0341973, 0.0339746, 0.0341409, 0.034241, 0.0341708, 0.0326237, 0.0226948", \
            "0.0326689, 0.0336028, 0.0337753, 0.0339001, 0.0338358, 0.0322822, 0.0222278", \
            "0.0320223, 0.0331535, 0.0333655, 0.0335267, 0.0334935, 0.0319221, 0.0218274", \
            "0.0324588, 0.0329126, 0.0328992, 0.0330998, 0.0332625, 0.0304098, 0.0192029", \
            "0.0349947, 0.0356806, 0.0354719, 0.0338722, 0.0330625, 0.0281519, 0.0158148", \
            "0.0462189, 0.046521, 0.0459782, 0.0447144, 0.0425697, 0.039244, 0.036919", \
            "0.0797481, 0.0803249, 0.0794337, 0.0772041, 0.0722543, 0.0643587, 0.0510388" \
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
            "0.0908646, 0.101146, 0.127982, 0.202457, 0.40565, 0.96448, 2.50364", \
            "0.09347, 0.104134, 0.131325, 0.206141, 0.409747, 0.968799, 2.508", \
            "0.106793, 0.116204, 0.144508, 0.219889, 0.424439, 0.984008, 2.52278", \
            "0.146084, 0.157932, 0.187574, 0.261855, 0.466934, 1.02717, 2.56672", \
            "0.203045, 0.221864, 0.268538, 0.373668, 0.592574, 1.15102, 2.69013", \
            "0.269061, 0.298283, 0.371204, 0.535949, 0.871929, 1.5143, 3.04405", \
            "0.320975, 0.365021, 0.475113, 0.727531, 1.24979, 2.24539, 4.07685" \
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
            "0.105216, 0.116403, 0.145536, 0.223633, 0.434426, 1.0025, 2.5585", \
            "0.107827, 0.11951, 0.149766, 0.229511, 0.441738, 1.01045, 2.56675", \
            "0.122171, 0.133512, 0.164153, 0.24495, 0.458868, 1.02867, 2.58442", \
            "0.170311, 0.182436, 0.211883, 0.291257, 0.502939, 1.07598, 2.63275", \
            "0.246024, 0.265779, 0.314861, 0.424666, 0.648159, 1.21036, 2.75388", \
            "0.369118, 0.398481, 0.47178, 0.639889, 0.990122, 1.64256, 3.12897", \
            "0.585514, 0.631184, 0.744017, 0.998313, 1.52264, 2.55142, 4.40976" \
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
            "0.105757, 0.119537, 0.157058, 0.259889, 0.540365, 1.31166, 3.43653", \
            "0.10518, 0.11905, 0.15695, 0.259822, 0.540361, 1.31166, 3.43658", \
            "0.102698, 0.11713, 0.155855, 0.259416, 0.540269, 1.31168, 3.43659", \
            "0.122287, 0.133107, 0.165167, 0.259492, 0.540195, 1.31166, 3.43659", \
            "0.18722, 0.202297, 0.23949, 0.331669, 0.564021, 1.31163, 3.43656", \
            "0.350163, 0.370835, 0.421801, 0.537572, 0.793717, 1.41755, 3.43658", \
            "0.723467, 0.756709, 0.838348, 1.01571, 1.37088, 2.08791, 3.78722" \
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
            "0.101127, 0.116364, 0.158854, 0.275037, 0.596284, 1.4816, 3.92143", \
            "0.101375, 0.116598, 0.158876, 0.275036, 0.59629, 1.4816, 3.92141", \
            "0.101532, 0.116758, 0.158739, 0.275221, 0.596277, 1.48161, 3.92141", \
            "0.121328, 0.132921, 0.168254, 0.275551, 0.59626, 1.48158, 3.92141", \
            "0.203012, 0.22078, 0.262232, 0.352681, 0.618969, 1.48161, 3.92144", \
            "0.341773, 0.36737, 0.43184, 0.581057, 0.880485, 1.585, 3.92142", \
            "0.63739, 0.676174, 0.771141, 0.987301, 1.44591, 2.33701, 4.26783" \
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
            "0.134714, 0.144521, 0.171748, 0.245762, 0.44885, 1.00763, 2.54686", \
            "0.138191, 0.148274, 0.17563, 0.250105, 0.453476, 1.01241, 2.55159", \
            "0.151696, 0.162158, 0.190042, 0.265315, 0.469448, 1.0288, 2.56709", \
            "0.181806, 0.193265, 0.223168, 0.299505, 0.504927, 1.0652, 2.60498", \
            "0.226985, 0.243153, 0.283857, 0.37985, 0.599396, 1.15985, 2.69991", \
            "0.265465, 0.291993, 0.358098, 0.50703, 0.810647, 1.43581, 2.97171", \
            "0.256336, 0.295218, 0.394071, 0.624242, 1.10225, 2.0055, 3.75946" \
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
            "0.156969, 0.167562, 0.196633, 0.275013, 0.48714, 1.05945, 2.61948", \
            "0.159695, 0.171395, 0.200785, 0.279636, 0.492182, 1.06467, 2.62441", \
            "0.173453, 0.185507, 0.215273, 0.295022, 0.508633, 1.08151, 2.64064", \
            "0.221439, 0.232324, 0.261837, 0.341451, 0.555567, 1.12888, 2.68859", \
            "0.33427, 0.349902, 0.389829, 0.48392, 0.695073, 1.26598, 2.81336", \
            "0.51491, 0.537937, 0.597838, 0.743748, 1.0646, 1.69426, 3.21128", \
            "0.850262, 0.884501, 0.972885, 1.18629, 1.66062, 2.64119, 4.46518" \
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
            "0.107474, 0.121053, 0.157781, 0.260026, 0.54034, 1.31169, 3.43654", \
            "0.107592, 0.121106, 0.157664, 0.260051, 0.540353, 1.31168, 3.4366", \
            "0.107754, 0.120936, 0.158226, 0.260001, 0.540351, 1.31165, 3.4366", \
            "0.119544, 0.131441, 0.165367, 0.261711, 0.540298, 1.31168, 3.43658", \
            "0.182719, 0.195077, 0.227715, 0.314701, 0.56042, 1.31172, 3.43657", \
            "0.36123, 0.375138, 0.411994, 0.506327, 0.742606, 1.39167, 3.437", \
            "0.776954, 0.796698, 0.849806, 0.979578, 1.27394, 1.93972, 3.69663" \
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
            "0.15282, 0.168046, 0.209972, 0.326573, 0.648398, 1.53568, 3.97957", \
            "0.152811, 0.168044, 0.209916, 0.326574, 0.648397, 1.53568, 3.97963", \
            "0.152332, 0.16753, 0.210043, 0.326455, 0.648401, 1.53567, 3.97963", \
            "0.159541, 0.173573, 0.212169, 0.326513, 0.648392, 1.53568, 3.97963", \
            "0.245803, 0.259995, 0.296542, 0.386136, 0.665725, 1.53568, 3.97959", \
            "0.399618, 0.423156, 0.483022, 0.62287, 0.909963, 1.62952, 3.97962", \
            "0.69469, 0.730101, 0.818593, 1.02735, 1.48061, 2.3643, 4.31336" \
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
            "0.160244, 0.170446, 0.198794, 0.273462, 0.476799, 1.03562, 2.57518", \
            "0.164242, 0.174415, 0.203183, 0.278482, 0.482459, 1.04163, 2.58069", \
            "0.176187, 0.187545, 0.216075, 0.293057, 0.498632, 1.05878, 2.59718", \
            "0.204613, 0.215419, 0.245006, 0.322538, 0.530116, 1.09219, 2.63309", \
            "0.247336, 0.261053, 0.296632, 0.384932, 0.600199, 1.16271, 2.70452", \
            "0.281561, 0.303157, 0.357257, 0.481827, 0.752923, 1.36054, 2.89526", \
            "0.293788, 0.325195, 0.405451, 0.593681, 0.990009, 1.78053, 3.47332" \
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
            "0.129387, 0.137243, 0.158767, 0.215411, 0.363321, 0.753574, 1.7905", \
            "0.131177, 0.140335, 0.16191, 0.218618, 0.366586, 0.75679, 1.79266", \
            "0.146251, 0.155743, 0.177431, 0.234342, 0.382459, 0.772516, 1.80824", \
            "0.19715, 0.20486, 0.225877, 0.282228, 0.430309, 0.813127, 1.8424", \
            "0.300519, 0.312334, 0.343088, 0.415542, 0.568213, 0.938148, 1.96052", \
            "0.453564, 0.470868, 0.515775, 0.626773, 0.877788, 1.37828, 2.46508", \
            "0.711698, 0.736841, 0.80249, 0.963607, 1.32869, 2.10192, 3.57586" \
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
            "0.106843, 0.120502, 0.158011, 0.259786, 0.540274, 1.31169, 3.43657", \
            "0.107, 0.120646, 0.158019, 0.259764, 0.540273, 1.31169, 3.43653", \
            "0.107672, 0.121108, 0.157805, 0.260036, 0.540322, 1.3117, 3.43652", \
            "0.112393, 0.125205, 0.160536, 0.26036, 0.54036, 1.31166, 3.43657", \
            "0.158999, 0.171319, 0.204637, 0.29502, 0.553139, 1.3117, 3.43656", \
            "0.321069, 0.332961, 0.366211, 0.456374, 0.698016, 1.37825, 3.43825", \
            "0.749908, 0.764118, 0.803042, 0.907494, 1.17106, 1.83334, 3.67057" \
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
            "0.140521, 0.151047, 0.179536, 0.258245, 0.476059, 1.0791, 2.74245", \
            "0.140477, 0.150883, 0.179396, 0.258196, 0.476015, 1.0791, 2.74241", \
            "0.139278, 0.149569, 0.178797, 0.257827, 0.47606, 1.07905, 2.74239", \
            "0.149019, 0.158311, 0.184424, 0.258737, 0.475907, 1.07905, 2.74244", \
            "0.236945, 0.247654, 0.275134, 0.339143, 0.518443, 1.08194, 2.74244", \
            "0.397996, 0.415533, 0.459325, 0.564727, 0.788058, 1.25716, 2.75284", \
            "0.722247, 0.74943, 0.81726, 0.976835, 1.32159, 2.01514, 3.3464" \
          );
        }
      }
    }
  }
}
