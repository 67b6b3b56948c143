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
  cell ("adx_nor2_1") {
    area : 18.768;
    cell_footprint : "adx_nor2";
    cell_leakage_power : 15.922;
    leakage_power () {
      value : 0.0377126;
      when : "!A&!B";
    }
    leakage_power () {
      value : 26.9013;
      when : "!A&B";
    }
    leakage_power () {
      value : 31.8592;
      when : "A&!B";
    }
    leakage_power () {
      value : 4.88981;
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
      capacitance : 0.00695025;
      direction : "input";
      fall_capacitance : 0.00695021;
      rise_capacitance : 0.00695029;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00756234;
      direction : "input";
      fall_capacitance : 0.00756231;
      rise_capacitance : 0.00756237;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B)";
      max_capacitance : 0.0814743;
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "-0.00437047, -0.0042234, -0.00398961, -0.00377977, -0.00365983, -0.00361562, -0.00362447", \
            "-0.00472024, -0.00452358, -0.00417244, -0.00377264, -0.00348308, -0.00334225, -0.00330887", \
            "-0.00539694, -0.00519197, -0.00475797, -0.00410959, -0.00351617, -0.00316376, -0.00302688", \
            "-0.00582143, -0.00571505, -0.00543997, -0.00484215, -0.00400619, -0.00333477, -0.00299643", \
            "-0.00415723, -0.0042476, -0.00440323, -0.00450734, -0.0042474, -0.00364801, -0.00314668", \
            "0.00411209, 0.00377673, 0.00301758, 0.00160016, -0.000281084, -0.00175376, -0.00240927", \
            "0.0306146, 0.030031, 0.0286366, 0.0256449, 0.0202448, 0.0128895, 0.00605007" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0190205, 0.0190713, 0.0191445, 0.0192117, 0.0192508, 0.0192689, 0.019253", \
            "0.0187435, 0.0188281, 0.0189609, 0.0191043, 0.0192017, 0.0192439, 0.0192549", \
            "0.0185096, 0.018587, 0.018725, 0.0189244, 0.019102, 0.0192029, 0.0192403", \
            "0.0189714, 0.0189597, 0.0189471, 0.0189792, 0.0190779, 0.0191772, 0.0192296", \
            "0.0217297, 0.0215948, 0.0212944, 0.0207783, 0.0201687, 0.0197096, 0.0194607", \
            "0.0309536, 0.0306844, 0.0300472, 0.0287407, 0.0265562, 0.0238922, 0.0216928", \
            "0.0582618, 0.0578638, 0.0568784, 0.0546828, 0.0504112, 0.0435136, 0.0349854" \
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.000529917, 0.000785334, 0.000638378, 0.000682616, 0.000722507, 0.000786768, 0.000822598", \
            "2.90913e-05, 0.000214853, 0.000235146, 0.000299659, 0.000368037, 0.000432899, 0.000474761", \
            "-0.000680053, -0.000435557, -0.000371044, -0.000251119, -9.68828e-05, 3.15941e-05, 0.000101583", \
            "-0.00114871, -0.000981796, -0.000897502, -0.000753375, -0.000516321, -0.000280399, -0.000144272", \
            "0.000404194, 0.000456327, 0.00032736, 0.00011631, -6.39283e-05, -0.000142681, -0.000132134", \
            "0.00987322, 0.00964987, 0.00907743, 0.0078437, 0.00580666, 0.00349668, 0.00175063", \
            "0.0423628, 0.0418573, 0.0407191, 0.0380774, 0.0327767, 0.0246111, 0.0151566" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0276608, 0.0278144, 0.0278413, 0.0279384, 0.0280032, 0.0280474, 0.0280588", \
            "0.0272691, 0.0274361, 0.0275895, 0.0277835, 0.0279327, 0.0280151, 0.028048", \
            "0.0268302, 0.0270112, 0.027189, 0.0274709, 0.027755, 0.0279377, 0.0280218", \
            "0.0267595, 0.0268115, 0.0269023, 0.0271044, 0.0274388, 0.027758, 0.0279437", \
            "0.0290353, 0.0288695, 0.0286653, 0.0283422, 0.0280277, 0.0279217, 0.0279707", \
            "0.0400609, 0.0397805, 0.0391371, 0.03782, 0.0356093, 0.0328304, 0.0305173", \
            "0.0742853, 0.0739121, 0.0728874, 0.0705662, 0.0659892, 0.0582181, 0.0483744" \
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0851724, 0.0945174, 0.118043, 0.177368, 0.331235, 0.737601, 1.81556", \
            "0.0894973, 0.0991777, 0.123595, 0.184269, 0.339411, 0.746518, 1.8248", \
            "0.10399, 0.113739, 0.138717, 0.201235, 0.358563, 0.767122, 1.84624", \
            "0.150812, 0.1622, 0.188677, 0.250701, 0.409794, 0.820477, 1.90114", \
            "0.233193, 0.251837, 0.295128, 0.387232, 0.562821, 0.973056, 2.05436", \
            "0.384412, 0.413981, 0.483395, 0.630914, 0.914119, 1.4217, 2.49633", \
            "0.704455, 0.749768, 0.856447, 1.08591, 1.53398, 2.34828, 3.76743" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0745921, 0.0847226, 0.11102, 0.179327, 0.358384, 0.831913, 2.08836", \
            "0.0769954, 0.0872894, 0.113964, 0.182983, 0.362502, 0.836211, 2.09207", \
            "0.089091, 0.0990239, 0.125388, 0.194659, 0.37482, 0.849143, 2.10463", \
            "0.11596, 0.129892, 0.16247, 0.232522, 0.412004, 0.88617, 2.14259", \
            "0.137733, 0.158163, 0.206629, 0.313326, 0.524994, 0.995402, 2.2491", \
            "0.136667, 0.167031, 0.238318, 0.392749, 0.708434, 1.31142, 2.56269", \
            "0.0234811, 0.0713847, 0.180747, 0.414397, 0.876896, 1.76751, 3.43779" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0550191, 0.065981, 0.09512, 0.172536, 0.378779, 0.924056, 2.37721", \
            "0.055018, 0.0659039, 0.0953342, 0.172843, 0.378555, 0.925606, 2.37438", \
            "0.0550538, 0.0659567, 0.095063, 0.172599, 0.37854, 0.924111, 2.37367", \
            "0.0730245, 0.0808524, 0.103634, 0.17419, 0.37845, 0.925153, 2.37419", \
            "0.13944, 0.152347, 0.182331, 0.247127, 0.405628, 0.925249, 2.37317", \
            "0.28666, 0.307422, 0.355505, 0.455309, 0.647186, 1.05287, 2.37731", \
            "0.618275, 0.650879, 0.733174, 0.899093, 1.20292, 1.74563, 2.82361" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.10226, 0.116929, 0.155323, 0.25706, 0.524432, 1.23224, 3.11477", \
            "0.10162, 0.116394, 0.155116, 0.256999, 0.524631, 1.23233, 3.11194", \
            "0.100514, 0.114515, 0.153439, 0.256547, 0.524752, 1.23342, 3.11329", \
            "0.139221, 0.148815, 0.177428, 0.264212, 0.523777, 1.23353, 3.11437", \
            "0.187012, 0.207124, 0.255158, 0.36211, 0.574452, 1.23428, 3.11015", \
            "0.31839, 0.344234, 0.405175, 0.543326, 0.835241, 1.41905, 3.12628", \
            "0.616287, 0.651082, 0.744772, 0.942694, 1.33841, 2.13744, 3.70445" \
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.101437, 0.108241, 0.125581, 0.169313, 0.279935, 0.566143, 1.31979", \
            "0.105772, 0.112627, 0.130029, 0.17386, 0.284583, 0.570859, 1.3245", \
            "0.120974, 0.12792, 0.145553, 0.189764, 0.300902, 0.587477, 1.3413", \
            "0.172338, 0.179399, 0.196513, 0.240273, 0.351809, 0.638825, 1.39294", \
            "0.269552, 0.280981, 0.309178, 0.373107, 0.503859, 0.789605, 1.54272", \
            "0.42163, 0.439721, 0.484184, 0.586801, 0.80105, 1.20568, 1.97541", \
            "0.687079, 0.714256, 0.781731, 0.939632, 1.27576, 1.92872, 3.09931" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.119153, 0.130923, 0.156788, 0.225428, 0.404898, 0.878333, 2.13441", \
            "0.122191, 0.133854, 0.160879, 0.23045, 0.410558, 0.884664, 2.14142", \
            "0.134616, 0.14658, 0.173991, 0.244125, 0.425439, 0.900392, 2.1579", \
            "0.159398, 0.173624, 0.204433, 0.275129, 0.456772, 0.933029, 2.19154", \
            "0.17947, 0.197118, 0.238979, 0.334309, 0.539673, 1.01357, 2.26985", \
            "0.208836, 0.232683, 0.289945, 0.417911, 0.688903, 1.25282, 2.5063", \
            "0.202701, 0.237945, 0.323335, 0.512642, 0.897225, 1.65414, 3.18569" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0826803, 0.0905759, 0.111363, 0.165557, 0.307797, 0.68378, 1.68132", \
            "0.0825149, 0.0905347, 0.111315, 0.16541, 0.307765, 0.68348, 1.68156", \
            "0.0819967, 0.0901114, 0.11109, 0.165416, 0.307772, 0.683357, 1.68093", \
            "0.0942188, 0.100666, 0.118438, 0.167764, 0.307667, 0.683469, 1.68065", \
            "0.172087, 0.180672, 0.201533, 0.248146, 0.35404, 0.687938, 1.68146", \
            "0.338779, 0.353724, 0.387749, 0.461318, 0.606903, 0.888875, 1.71787", \
            "0.711426, 0.735304, 0.795078, 0.920339, 1.15785, 1.58283, 2.36862" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.10485, 0.119179, 0.157016, 0.257367, 0.524315, 1.23252, 3.11352", \
            "0.10554, 0.11953, 0.156988, 0.257136, 0.524129, 1.23231, 3.11068", \
            "0.106414, 0.119872, 0.157462, 0.25759, 0.524012, 1.23261, 3.11464", \
            "0.132699, 0.142414, 0.172983, 0.263629, 0.524518, 1.2329, 3.11423", \
            "0.219378, 0.230889, 0.263191, 0.346973, 0.565736, 1.23568, 3.11355", \
            "0.380022, 0.394179, 0.432683, 0.534847, 0.785785, 1.3818, 3.12788", \
            "0.724836, 0.743831, 0.795984, 0.926606, 1.23863, 1.957, 3.57346" \
          );
        }
      }
    }
  }
}
