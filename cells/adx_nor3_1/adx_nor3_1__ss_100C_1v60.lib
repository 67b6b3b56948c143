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
  cell ("adx_nor3_1") {
    area : 37.536;
    cell_leakage_power : 19.0799;
    leakage_power () {
      value : 0.0506782;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 39.2494;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 40.2878;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 7.09789;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 47.6954;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 7.33586;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 7.33238;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 3.58963;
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
      capacitance : 0.00928912;
      direction : "input";
      fall_capacitance : 0.00928091;
      rise_capacitance : 0.00929732;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0093678;
      direction : "input";
      fall_capacitance : 0.00935737;
      rise_capacitance : 0.00937823;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.0101425;
      direction : "input";
      fall_capacitance : 0.0101369;
      rise_capacitance : 0.0101481;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      max_capacitance : 0.0760471;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "-0.00587806, -0.00572044, -0.00545043, -0.00509463, -0.00482935, -0.00466813, -0.00456882", \
            "-0.00632397, -0.00606577, -0.00571977, -0.00519745, -0.00470135, -0.00434626, -0.00413736", \
            "-0.00707797, -0.00686253, -0.00646328, -0.00575037, -0.00487425, -0.00412017, -0.00364549", \
            "-0.00786972, -0.00772807, -0.00742907, -0.00678456, -0.00571408, -0.00449254, -0.00352866", \
            "-0.00702075, -0.00707594, -0.00711404, -0.0072922, -0.00652626, -0.00544201, -0.00411363", \
            "0.000390218, 0.000638402, -0.000126698, -0.00104251, -0.00214829, -0.00313395, -0.00321501", \
            "0.0276559, 0.0271159, 0.0261504, 0.0241945, 0.0205146, 0.0148305, 0.008386" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0304398, 0.0305308, 0.0305344, 0.0305731, 0.0304076, 0.0297546, 0.0256509", \
            "0.0280312, 0.0303712, 0.0303974, 0.0304749, 0.0303377, 0.0296949, 0.0255509", \
            "0.0294475, 0.0301842, 0.0302127, 0.0303228, 0.0301981, 0.0295537, 0.0253065", \
            "0.0300814, 0.0303847, 0.0303055, 0.0303535, 0.0300386, 0.0292688, 0.0262154", \
            "0.0326778, 0.0313908, 0.0307486, 0.028965, 0.0297997, 0.0285951, 0.025019", \
            "0.0415434, 0.0369374, 0.0415222, 0.0397187, 0.0387786, 0.0365481, 0.0342643", \
            "0.0704254, 0.0687131, 0.0693094, 0.0662262, 0.0642304, 0.0585903, 0.0509795" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.00120269, 0.00135461, 0.00136205, 0.00142511, 0.00151527, 0.00160216, 0.00176905", \
            "0.00092589, 0.00124419, 0.00126419, 0.00134971, 0.00142667, 0.0015776, 0.00175872", \
            "0.000349881, 0.000725426, 0.000787866, 0.000958105, 0.00115567, 0.00142587, 0.00168595", \
            "-0.000711699, -0.000437848, -0.000335918, -5.76259e-05, 0.000347271, 0.000906877, 0.00141149", \
            "-0.000794922, -0.000796351, -0.000794961, -0.000784853, -0.000348231, 0.000196598, 0.000939289", \
            "0.00609377, 0.00584231, 0.00555903, 0.00519958, 0.00431399, 0.00333487, 0.00263837", \
            "0.0344622, 0.0344192, 0.0337491, 0.0320779, 0.0285033, 0.0238454, 0.0167777" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0424077, 0.0426492, 0.0426478, 0.0426749, 0.042677, 0.0424019, 0.041556", \
            "0.0414157, 0.0425272, 0.0425444, 0.0426004, 0.0425315, 0.0423677, 0.0415253", \
            "0.0408515, 0.0423062, 0.0423419, 0.0424404, 0.0424071, 0.0422768, 0.0414387", \
            "0.0413561, 0.0420919, 0.042097, 0.042199, 0.0421372, 0.0420423, 0.0411997", \
            "0.0432154, 0.0430824, 0.0427269, 0.0416837, 0.041981, 0.0409034, 0.0398679", \
            "0.0528449, 0.0523519, 0.051885, 0.0513454, 0.0497686, 0.0477146, 0.0457016", \
            "0.081871, 0.0832528, 0.0825206, 0.080977, 0.0737197, 0.072047, 0.0637734" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.00738737, 0.00803291, 0.00802617, 0.00813554, 0.00820852, 0.00845867, 0.00877904", \
            "0.00622749, 0.00746652, 0.00746089, 0.00757459, 0.0076515, 0.00790697, 0.00823123", \
            "0.00519621, 0.00659311, 0.00659488, 0.00672891, 0.00682982, 0.00711436, 0.00745881", \
            "0.00452288, 0.00534732, 0.00556823, 0.00558878, 0.00591724, 0.00630441, 0.00673227", \
            "0.00502976, 0.00499123, 0.00490591, 0.00528461, 0.00541669, 0.00592245, 0.00639123", \
            "0.0142783, 0.0130134, 0.0125455, 0.0127429, 0.0120696, 0.0107733, 0.00968165", \
            "0.0511808, 0.0508942, 0.0501642, 0.0485011, 0.0450108, 0.0377089, 0.0309009" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0544318, 0.0551699, 0.0551838, 0.055271, 0.0552643, 0.0552414, 0.0549781", \
            "0.0526481, 0.0549519, 0.0549982, 0.0551353, 0.0551789, 0.0551909, 0.0549458", \
            "0.051891, 0.0545741, 0.0546497, 0.0548487, 0.0549756, 0.0550634, 0.054862", \
            "0.0529464, 0.0540938, 0.0542622, 0.0543074, 0.0545805, 0.0547525, 0.0546446", \
            "0.0550485, 0.0549166, 0.0545764, 0.0545851, 0.0538441, 0.0538858, 0.0538876", \
            "0.0659931, 0.0614838, 0.0607714, 0.0643873, 0.0626831, 0.0602138, 0.058445", \
            "0.104445, 0.104786, 0.104024, 0.102323, 0.0988354, 0.0884025, 0.0840646" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.183204, 0.194689, 0.221886, 0.284831, 0.432126, 0.785995, 1.64668", \
            "0.185971, 0.197707, 0.225615, 0.290275, 0.439906, 0.796052, 1.65786", \
            "0.196427, 0.208317, 0.236794, 0.303319, 0.456832, 0.817134, 1.68169", \
            "0.241318, 0.252616, 0.280034, 0.345877, 0.501367, 0.866408, 1.73569", \
            "0.374925, 0.389229, 0.422211, 0.49369, 0.644549, 1.00734, 1.8798", \
            "0.640275, 0.662351, 0.713359, 0.822708, 1.04232, 1.45194, 2.30883", \
            "1.23084, 1.26444, 1.34199, 1.5103, 1.84608, 2.46985, 3.57994" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0878988, 0.095708, 0.114739, 0.162835, 0.283387, 0.573948, 1.25797", \
            "0.0910491, 0.0991823, 0.118243, 0.166474, 0.287403, 0.577896, 1.26117", \
            "0.104652, 0.112019, 0.130348, 0.17822, 0.298736, 0.589165, 1.27207", \
            "0.138534, 0.147796, 0.16932, 0.215206, 0.332045, 0.620748, 1.3118", \
            "0.160518, 0.17466, 0.207396, 0.277718, 0.422322, 0.707627, 1.39085", \
            "0.123552, 0.144848, 0.194138, 0.300641, 0.516414, 0.931241, 1.69586", \
            "-0.143479, -0.109787, -0.0331518, 0.130982, 0.45752, 1.06774, 2.18403" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.129925, 0.142961, 0.174918, 0.252914, 0.44336, 0.908382, 2.04411", \
            "0.129626, 0.142933, 0.174929, 0.253054, 0.443378, 0.908196, 2.04253", \
            "0.129946, 0.142979, 0.174938, 0.252562, 0.443368, 0.90782, 2.04406", \
            "0.129718, 0.14271, 0.174719, 0.253042, 0.443241, 0.908379, 2.04242", \
            "0.195466, 0.206433, 0.23086, 0.29045, 0.453948, 0.90845, 2.04429", \
            "0.375199, 0.391511, 0.427841, 0.507146, 0.669193, 1.01974, 2.0492", \
            "0.772095, 0.799171, 0.857533, 0.984463, 1.22908, 1.67661, 2.52695" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.179688, 0.193445, 0.226942, 0.306147, 0.493042, 0.931156, 1.99171", \
            "0.17799, 0.192105, 0.225586, 0.30519, 0.492107, 0.93199, 1.99031", \
            "0.173118, 0.187132, 0.221292, 0.302168, 0.491322, 0.932739, 1.99219", \
            "0.201062, 0.211986, 0.239037, 0.308338, 0.484885, 0.931122, 1.98957", \
            "0.265886, 0.282889, 0.320281, 0.407701, 0.553161, 0.944459, 1.98807", \
            "0.426567, 0.444514, 0.487285, 0.579536, 0.781911, 1.18799, 2.08424", \
            "0.810925, 0.838431, 0.899483, 1.03234, 1.29774, 1.81012, 2.82366" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.231867, 0.239774, 0.25872, 0.304041, 0.411746, 0.668857, 1.28949", \
            "0.237734, 0.245655, 0.264745, 0.310247, 0.418133, 0.675398, 1.2961", \
            "0.253151, 0.261239, 0.280617, 0.326686, 0.43548, 0.693603, 1.31489", \
            "0.299459, 0.30763, 0.327357, 0.374181, 0.484405, 0.744551, 1.36761", \
            "0.449248, 0.458162, 0.479183, 0.526505, 0.634951, 0.894951, 1.51909", \
            "0.755985, 0.769927, 0.802694, 0.876655, 1.0348, 1.34551, 1.96585", \
            "1.37195, 1.39319, 1.44311, 1.55727, 1.80155, 2.28589, 3.17801" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.174218, 0.184188, 0.205572, 0.256927, 0.379194, 0.673683, 1.38585", \
            "0.176546, 0.187775, 0.209352, 0.260798, 0.383007, 0.677748, 1.3902", \
            "0.187057, 0.198672, 0.220605, 0.272505, 0.395196, 0.690296, 1.40263", \
            "0.210792, 0.222353, 0.245101, 0.298306, 0.421721, 0.717755, 1.43", \
            "0.222723, 0.235853, 0.266231, 0.334456, 0.4822, 0.782726, 1.49037", \
            "0.202533, 0.220576, 0.26216, 0.354351, 0.547872, 0.936754, 1.70305", \
            "0.0203346, 0.0463757, 0.107414, 0.242433, 0.51955, 1.05709, 2.0734" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.191288, 0.201467, 0.225686, 0.283915, 0.424686, 0.766911, 1.60071", \
            "0.191261, 0.201322, 0.225623, 0.283804, 0.424779, 0.766691, 1.60126", \
            "0.191259, 0.201421, 0.225622, 0.283641, 0.424776, 0.7668, 1.60131", \
            "0.190836, 0.201259, 0.225501, 0.283743, 0.424511, 0.766594, 1.60101", \
            "0.238809, 0.246578, 0.265929, 0.313919, 0.437596, 0.766608, 1.60133", \
            "0.43634, 0.447165, 0.47375, 0.532764, 0.655002, 0.911314, 1.6307", \
            "0.857759, 0.876617, 0.919238, 1.01396, 1.20362, 1.55939, 2.21983" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.210126, 0.222065, 0.251023, 0.32236, 0.499614, 0.931851, 1.99085", \
            "0.210234, 0.221907, 0.250981, 0.322399, 0.499519, 0.933257, 1.99183", \
            "0.210601, 0.222238, 0.251192, 0.322745, 0.499619, 0.933131, 1.98928", \
            "0.230712, 0.240002, 0.265435, 0.331209, 0.501805, 0.932137, 1.99212", \
            "0.330708, 0.341332, 0.367122, 0.423157, 0.561719, 0.954574, 1.98981", \
            "0.525156, 0.53712, 0.565115, 0.632238, 0.797002, 1.16728, 2.08053", \
            "0.964101, 0.980322, 1.01537, 1.10131, 1.30734, 1.74099, 2.70362" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.192308, 0.198734, 0.214222, 0.250472, 0.333597, 0.523561, 0.966787", \
            "0.195951, 0.202365, 0.217852, 0.254153, 0.337261, 0.527263, 0.970485", \
            "0.210217, 0.216766, 0.232315, 0.268571, 0.351796, 0.541893, 0.985224", \
            "0.258938, 0.265387, 0.28092, 0.317119, 0.400485, 0.590909, 1.03449", \
            "0.410328, 0.417542, 0.434323, 0.472395, 0.552876, 0.740217, 1.18308", \
            "0.682267, 0.693267, 0.719202, 0.778439, 0.905457, 1.15703, 1.62157", \
            "1.17906, 1.19532, 1.23391, 1.32378, 1.51791, 1.91122, 2.64521" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.214024, 0.227889, 0.249376, 0.301263, 0.423584, 0.719586, 1.43608", \
            "0.212705, 0.232435, 0.25425, 0.306524, 0.429306, 0.725427, 1.44287", \
            "0.22388, 0.245249, 0.267175, 0.32017, 0.444021, 0.740702, 1.45864", \
            "0.253915, 0.269959, 0.293839, 0.346335, 0.472101, 0.77041, 1.48909", \
            "0.273498, 0.285845, 0.314008, 0.380104, 0.519825, 0.82163, 1.54152", \
            "0.266251, 0.280948, 0.31679, 0.397547, 0.569738, 0.930221, 1.68011", \
            "0.162938, 0.184114, 0.234955, 0.348109, 0.584179, 1.0481, 1.96176" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.194498, 0.201955, 0.219394, 0.26128, 0.360877, 0.598905, 1.17467", \
            "0.19386, 0.20099, 0.218879, 0.260837, 0.360601, 0.599205, 1.17398", \
            "0.192626, 0.19972, 0.217243, 0.259981, 0.360113, 0.599049, 1.17465", \
            "0.185743, 0.193512, 0.211103, 0.25508, 0.358295, 0.598721, 1.17426", \
            "0.249582, 0.255494, 0.268138, 0.30047, 0.383674, 0.602565, 1.17447", \
            "0.462398, 0.471335, 0.491698, 0.536697, 0.629382, 0.811354, 1.25913", \
            "0.929333, 0.944165, 0.977392, 1.05076, 1.19825, 1.47267, 1.97278" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.210856, 0.222295, 0.251407, 0.322468, 0.499629, 0.932153, 1.99173", \
            "0.21169, 0.222574, 0.251197, 0.322524, 0.499006, 0.933018, 1.99139", \
            "0.213204, 0.223026, 0.252189, 0.322993, 0.499662, 0.933609, 1.98901", \
            "0.225111, 0.232987, 0.259518, 0.327224, 0.500642, 0.933292, 1.99089", \
            "0.315272, 0.323663, 0.345529, 0.397172, 0.544279, 0.944615, 1.98944", \
            "0.512748, 0.523227, 0.544921, 0.603175, 0.752822, 1.12061, 2.06364", \
            "0.971339, 0.980652, 1.00827, 1.07226, 1.23801, 1.63778, 2.58582" \
          );
        }
      }
    }
  }
}
