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
  cell ("adx_ha_1") {
    area : 71.3184;
    cell_footprint : "adx_ha";
    cell_leakage_power : 58.6395;
    leakage_power () {
      value : 43.3285;
      when : "!A&!B";
    }
    leakage_power () {
      value : 42.924;
      when : "!A&B";
    }
    leakage_power () {
      value : 47.9026;
      when : "A&!B";
    }
    leakage_power () {
      value : 100.403;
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
      capacitance : 0.0223283;
      direction : "input";
      fall_capacitance : 0.0223286;
      rise_capacitance : 0.0223279;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0234985;
      direction : "input";
      fall_capacitance : 0.0234612;
      rise_capacitance : 0.0235357;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.0814616;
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0469875, 0.0472149, 0.0476377, 0.0480075, 0.0481183, 0.048207, 0.0483673", \
            "0.0463271, 0.0466404, 0.0470428, 0.047413, 0.0476016, 0.0476479, 0.0478113", \
            "0.0454781, 0.045786, 0.0461656, 0.0465357, 0.0466981, 0.0468047, 0.0469832", \
            "0.0456889, 0.0458204, 0.0460989, 0.0464909, 0.0467604, 0.0469285, 0.0471384", \
            "0.050303, 0.0503173, 0.0504272, 0.0507242, 0.0511511, 0.0514215, 0.0516699", \
            "0.0678052, 0.0676986, 0.0675969, 0.0676911, 0.068044, 0.0684642, 0.0691302", \
            "0.121455, 0.121193, 0.120741, 0.120376, 0.12035, 0.120797, 0.121314" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.00287866, 0.00300064, 0.00324677, 0.0034383, 0.00346227, 0.00345364, 0.00346126", \
            "0.00236546, 0.0024935, 0.00273142, 0.00292237, 0.00296496, 0.00294648, 0.00295407", \
            "0.00126216, 0.00137695, 0.00159345, 0.00178947, 0.00183987, 0.00184181, 0.00185194", \
            "0.000437145, 0.000479256, 0.000598808, 0.000781889, 0.000890091, 0.000924093, 0.000945493", \
            "0.00343927, 0.00339921, 0.00336759, 0.00341741, 0.00351573, 0.00358295, 0.00361728", \
            "0.0194347, 0.0192887, 0.0190431, 0.0187779, 0.0186661, 0.0186717, 0.0186689", \
            "0.0721968, 0.0719125, 0.0713895, 0.0706042, 0.0697816, 0.06934, 0.0692114" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0652551, 0.0656977, 0.0663306, 0.0664813, 0.0672379, 0.0673815, 0.0676765", \
            "0.0643367, 0.0651917, 0.0655143, 0.0659747, 0.0666803, 0.0668292, 0.0671282", \
            "0.0639405, 0.0645911, 0.0648982, 0.0653034, 0.0657483, 0.0661518, 0.0664505", \
            "0.0641516, 0.0646953, 0.0649378, 0.065327, 0.0658176, 0.0662672, 0.0665831", \
            "0.0688895, 0.0691309, 0.069207, 0.0694786, 0.0700093, 0.0705998, 0.0709719", \
            "0.0871938, 0.0871885, 0.0870569, 0.087097, 0.0877509, 0.0882879, 0.0889385", \
            "0.143459, 0.143237, 0.142808, 0.14244, 0.142405, 0.143139, 0.143608" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "-0.00276318, -0.00255099, -0.00219066, -0.00204038, -0.00174999, -0.00172197, -0.00163778", \
            "-0.00368804, -0.00338307, -0.00314172, -0.00287398, -0.00260187, -0.00257383, -0.00248959", \
            "-0.00546505, -0.00519342, -0.00496624, -0.00471994, -0.00454671, -0.00441755, -0.00433558", \
            "-0.00748554, -0.00727908, -0.00711434, -0.00688898, -0.00668735, -0.00654041, -0.00645162", \
            "-0.00600114, -0.00593743, -0.00590172, -0.00577145, -0.00558527, -0.00539135, -0.00528586", \
            "0.00906975, 0.00896213, 0.00875605, 0.00856922, 0.00865452, 0.00876418, 0.00879982", \
            "0.0638517, 0.0635868, 0.0630811, 0.0623505, 0.0616188, 0.0613829, 0.0613419" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.191191, 0.212569, 0.264351, 0.391606, 0.746661, 1.79241, 4.89453", \
            "0.194874, 0.216167, 0.267939, 0.395269, 0.750565, 1.79624, 4.89843", \
            "0.209193, 0.230289, 0.281696, 0.409091, 0.764464, 1.81208, 4.91885", \
            "0.258226, 0.278565, 0.329164, 0.456919, 0.813444, 1.86172, 4.96902", \
            "0.351864, 0.374591, 0.42944, 0.563353, 0.921555, 1.97075, 5.07871", \
            "0.487552, 0.514395, 0.575727, 0.716866, 1.08333, 2.13904, 5.24436", \
            "0.690321, 0.725137, 0.801872, 0.966154, 1.35668, 2.42345, 5.54293" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.165951, 0.184959, 0.229773, 0.337669, 0.635622, 1.51485, 4.12113", \
            "0.168818, 0.187767, 0.23257, 0.34049, 0.638735, 1.51771, 4.12447", \
            "0.182085, 0.20093, 0.245499, 0.353424, 0.651631, 1.53048, 4.13855", \
            "0.227685, 0.246077, 0.290009, 0.398023, 0.69695, 1.57551, 4.1847", \
            "0.307607, 0.32846, 0.376426, 0.48946, 0.79138, 1.67087, 4.27934", \
            "0.425598, 0.452226, 0.510415, 0.633292, 0.943432, 1.83001, 4.43885", \
            "0.590739, 0.625775, 0.703641, 0.857422, 1.19277, 2.11191, 4.73676" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.046378, 0.0640522, 0.114152, 0.265453, 0.727891, 2.10674, 6.20612", \
            "0.046295, 0.0640581, 0.114242, 0.265567, 0.727235, 2.10679, 6.20627", \
            "0.0463862, 0.0641221, 0.114226, 0.265739, 0.727832, 2.10834, 6.2055", \
            "0.0468665, 0.0647599, 0.115017, 0.266033, 0.727791, 2.10713, 6.20158", \
            "0.0589767, 0.0772116, 0.127401, 0.274492, 0.728755, 2.10808, 6.20619", \
            "0.078968, 0.0981025, 0.14739, 0.290236, 0.741353, 2.11335, 6.20666", \
            "0.11889, 0.141701, 0.196224, 0.338314, 0.774735, 2.129, 6.21382" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0527319, 0.0701843, 0.118784, 0.264665, 0.710946, 2.05386, 6.03727", \
            "0.0526079, 0.0701605, 0.118565, 0.264631, 0.712338, 2.05416, 6.03932", \
            "0.0526841, 0.0701642, 0.118775, 0.264676, 0.711082, 2.05415, 6.04359", \
            "0.0542903, 0.0717088, 0.119854, 0.26494, 0.712026, 2.05117, 6.04686", \
            "0.0667829, 0.0843855, 0.131741, 0.27452, 0.713777, 2.05552, 6.03747", \
            "0.0923368, 0.112854, 0.161143, 0.294629, 0.728776, 2.0597, 6.04018", \
            "0.136614, 0.163392, 0.224767, 0.357489, 0.778695, 2.10545, 6.05656" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.222414, 0.243719, 0.295783, 0.424731, 0.782221, 1.83001, 4.93256", \
            "0.22607, 0.247458, 0.299528, 0.428528, 0.785954, 1.83392, 4.93577", \
            "0.241075, 0.26231, 0.314253, 0.443284, 0.800872, 1.84959, 4.95489", \
            "0.291585, 0.312451, 0.363755, 0.492667, 0.850776, 1.90041, 5.00868", \
            "0.411078, 0.433482, 0.487372, 0.619246, 0.978246, 2.02861, 5.13781", \
            "0.59602, 0.622412, 0.682315, 0.821229, 1.18683, 2.24252, 5.34985", \
            "0.911869, 0.944352, 1.01688, 1.17202, 1.55144, 2.61454, 5.73413" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.187328, 0.206493, 0.251776, 0.360539, 0.659255, 1.53866, 4.14621", \
            "0.192126, 0.211294, 0.256592, 0.365437, 0.664139, 1.54352, 4.15221", \
            "0.205695, 0.224851, 0.270041, 0.378907, 0.677929, 1.55712, 4.16453", \
            "0.239465, 0.258324, 0.303043, 0.411859, 0.710972, 1.59062, 4.198", \
            "0.302347, 0.323991, 0.373579, 0.48739, 0.788626, 1.66783, 4.27678", \
            "0.38145, 0.409146, 0.471025, 0.600523, 0.913829, 1.79795, 4.40748", \
            "0.454078, 0.490828, 0.573236, 0.73905, 1.08821, 2.01412, 4.63729" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0497551, 0.0672793, 0.116855, 0.26757, 0.729159, 2.10773, 6.20778", \
            "0.0498331, 0.0672883, 0.116952, 0.267742, 0.729372, 2.1082, 6.20568", \
            "0.0497843, 0.0673056, 0.11711, 0.26762, 0.72866, 2.10819, 6.2072", \
            "0.0497381, 0.0673986, 0.117354, 0.267838, 0.729334, 2.10882, 6.20257", \
            "0.059795, 0.0772705, 0.126619, 0.27281, 0.729614, 2.10818, 6.2035", \
            "0.0800448, 0.0980728, 0.145485, 0.287697, 0.740494, 2.11295, 6.20801", \
            "0.116286, 0.136588, 0.185229, 0.32246, 0.760932, 2.12488, 6.20827" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0536446, 0.0710988, 0.119678, 0.264869, 0.710955, 2.05663, 6.03313", \
            "0.0536436, 0.0711416, 0.119553, 0.265062, 0.711022, 2.05665, 6.04626", \
            "0.0536418, 0.0710091, 0.119808, 0.265202, 0.712538, 2.05659, 6.04191", \
            "0.0543335, 0.0719237, 0.120331, 0.265211, 0.7114, 2.05648, 6.03177", \
            "0.0659454, 0.0848112, 0.132826, 0.273232, 0.713438, 2.05095, 6.04575", \
            "0.0919545, 0.115048, 0.166996, 0.301543, 0.730866, 2.05504, 6.0478", \
            "0.138437, 0.167665, 0.234423, 0.375993, 0.793337, 2.1083, 6.04566" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0654715;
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.060693, 0.0606372, 0.0601896, 0.0593701, 0.0581009, 0.0569721, 0.0563148", \
            "0.060189, 0.060297, 0.05995, 0.059142, 0.0578908, 0.0567817, 0.0561383", \
            "0.059768, 0.0598989, 0.0595655, 0.0587926, 0.0575707, 0.0564609, 0.0557999", \
            "0.0591994, 0.0593184, 0.059041, 0.0583761, 0.0572644, 0.0561815, 0.0555016", \
            "0.0594302, 0.0595091, 0.0593714, 0.0589962, 0.058227, 0.0572705, 0.0565829", \
            "0.0657583, 0.0657511, 0.0656907, 0.0655346, 0.0651898, 0.0645307, 0.0637864", \
            "0.0899376, 0.089884, 0.0897629, 0.0895207, 0.0893099, 0.0885796, 0.0901116" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0224358, 0.0224964, 0.0219648, 0.0211509, 0.0199323, 0.0189955, 0.0186179", \
            "0.0217644, 0.0219939, 0.0216686, 0.0208599, 0.0196492, 0.0187175, 0.0183419", \
            "0.0209311, 0.0211982, 0.0208795, 0.0200909, 0.0189129, 0.0179947, 0.0176289", \
            "0.0198743, 0.0201386, 0.0198748, 0.0192056, 0.0181211, 0.017198, 0.0167882", \
            "0.0200046, 0.0202136, 0.0201, 0.01976, 0.0190176, 0.0181233, 0.0175954", \
            "0.0262629, 0.0262822, 0.0262352, 0.0260685, 0.0257147, 0.0250441, 0.0243522", \
            "0.0509065, 0.0508099, 0.0505675, 0.050076, 0.0493341, 0.0491436, 0.0480323" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.00287194, 0.00296633, 0.00313695, 0.0033029, 0.0033888, 0.00338731, 0.00327627", \
            "0.00238752, 0.0025155, 0.00278468, 0.00307993, 0.00329758, 0.00336514, 0.0032801", \
            "0.00130414, 0.00146954, 0.00183701, 0.00240578, 0.00290976, 0.00315263, 0.00314385", \
            "0.000486245, 0.000615044, 0.000941661, 0.00162445, 0.00246119, 0.00301054, 0.00316004", \
            "0.00345332, 0.00341536, 0.00336171, 0.00345121, 0.00395638, 0.0046129, 0.00492934", \
            "0.0193768, 0.0190737, 0.0183123, 0.0167931, 0.0149011, 0.0136829, 0.013164", \
            "0.0720811, 0.0714907, 0.0698985, 0.066113, 0.059092, 0.0504927, 0.0436769" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0468934, 0.046966, 0.0470893, 0.0471649, 0.0472451, 0.0473282, 0.0475003", \
            "0.0463378, 0.0464511, 0.0467341, 0.0468497, 0.0470154, 0.047143, 0.047331", \
            "0.045541, 0.0456676, 0.0458969, 0.0462447, 0.0465596, 0.0467743, 0.0470139", \
            "0.0456515, 0.0457088, 0.0458157, 0.0460774, 0.0464366, 0.0467592, 0.0470731", \
            "0.0502624, 0.0501748, 0.0499482, 0.0495723, 0.0492583, 0.0492101, 0.0493915", \
            "0.0677594, 0.067516, 0.0668371, 0.0653069, 0.0628814, 0.0603866, 0.0588787", \
            "0.121419, 0.121002, 0.119835, 0.116963, 0.111128, 0.102389, 0.0936809" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0688312, 0.0690438, 0.0687499, 0.0680108, 0.0667657, 0.0656073, 0.0649673", \
            "0.0682302, 0.0686409, 0.0683536, 0.0676244, 0.0663896, 0.0652376, 0.0646039", \
            "0.0678367, 0.0682199, 0.067943, 0.0672396, 0.0660159, 0.0648644, 0.0641934", \
            "0.0669633, 0.0672903, 0.067034, 0.0664321, 0.0653745, 0.0643095, 0.063653", \
            "0.0660822, 0.0662172, 0.0660885, 0.0657735, 0.0651169, 0.0643077, 0.0637389", \
            "0.0724709, 0.0724663, 0.072402, 0.0722588, 0.0719712, 0.0714148, 0.070815", \
            "0.0994424, 0.0994005, 0.0992676, 0.0990028, 0.0988145, 0.0980607, 0.0998545" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0211286, 0.0212452, 0.0212836, 0.0212929, 0.0212328, 0.0211703, 0.0211125", \
            "0.0206758, 0.0208576, 0.0208988, 0.0209117, 0.0208516, 0.0207862, 0.0207264", \
            "0.0200239, 0.0202152, 0.0202618, 0.0202863, 0.0202304, 0.0201628, 0.0201018", \
            "0.0193193, 0.0194975, 0.019539, 0.0195875, 0.0195644, 0.0194921, 0.0194181", \
            "0.0198009, 0.0199206, 0.0199502, 0.0200234, 0.0200869, 0.0200615, 0.0199791", \
            "0.0264983, 0.026499, 0.026452, 0.0263885, 0.0264538, 0.0264947, 0.0264206", \
            "0.0537032, 0.0535756, 0.0532707, 0.0527001, 0.0519766, 0.0517541, 0.05142" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "-0.00260207, -0.00242829, -0.00220233, -0.00196355, -0.00180935, -0.00173477, -0.00178579", \
            "-0.00357927, -0.0032389, -0.00294058, -0.00256948, -0.00229553, -0.00215876, -0.00218529", \
            "-0.00540695, -0.00505067, -0.00462499, -0.00399469, -0.00344067, -0.003135, -0.0030923", \
            "-0.00742805, -0.00712721, -0.00670913, -0.00588735, -0.00491418, -0.00426617, -0.00405488", \
            "-0.0059779, -0.00589123, -0.00580833, -0.00547477, -0.00468135, -0.00380326, -0.00338003", \
            "0.00902047, 0.00878369, 0.0081343, 0.00684428, 0.00533191, 0.00447175, 0.0041052", \
            "0.0637329, 0.0631724, 0.0616218, 0.0579249, 0.0510384, 0.042613, 0.0357266" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0656055, 0.0657518, 0.0657637, 0.0658472, 0.0660225, 0.0662349, 0.0664852", \
            "0.0646194, 0.0651959, 0.0652336, 0.0653522, 0.0655544, 0.0657806, 0.0660325", \
            "0.0639059, 0.0644819, 0.0645978, 0.0647798, 0.0650496, 0.0653167, 0.0655902", \
            "0.0641187, 0.0645912, 0.0646513, 0.0647776, 0.065013, 0.0653151, 0.0656214", \
            "0.0688681, 0.0690269, 0.0688225, 0.0684317, 0.0680212, 0.0678888, 0.0679781", \
            "0.0871682, 0.0870436, 0.0863754, 0.0848087, 0.0822693, 0.0796179, 0.0778637", \
            "0.143446, 0.143111, 0.142015, 0.139183, 0.133035, 0.123671, 0.11385" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.566728, 0.580126, 0.619767, 0.736188, 1.0829, 2.12419, 5.22882", \
            "0.568409, 0.582224, 0.621893, 0.738469, 1.08529, 2.12679, 5.23137", \
            "0.577778, 0.591578, 0.631546, 0.748439, 1.09552, 2.13742, 5.24607", \
            "0.609556, 0.623411, 0.664087, 0.782021, 1.13023, 2.17241, 5.28197", \
            "0.678874, 0.693563, 0.736086, 0.858104, 1.21015, 2.25352, 5.36253", \
            "0.756493, 0.772001, 0.81698, 0.944245, 1.30126, 2.34678, 5.45449", \
            "0.752611, 0.769736, 0.818544, 0.954689, 1.32942, 2.38968, 5.48734" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.424119, 0.435721, 0.469219, 0.565773, 0.853131, 1.72175, 4.31638", \
            "0.427991, 0.439509, 0.47308, 0.569666, 0.857116, 1.72546, 4.32151", \
            "0.439176, 0.450729, 0.484368, 0.581139, 0.8688, 1.73715, 4.33422", \
            "0.482661, 0.494437, 0.528449, 0.626231, 0.914674, 1.78279, 4.3796", \
            "0.616738, 0.629224, 0.665074, 0.766158, 1.05766, 1.92577, 4.51977", \
            "0.895792, 0.9101, 0.950105, 1.05871, 1.35432, 2.22329, 4.81513", \
            "1.45122, 1.46906, 1.51833, 1.64467, 1.96335, 2.84836, 5.43653" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.321755, 0.339899, 0.393111, 0.549474, 1.01295, 2.40295, 6.5381", \
            "0.321814, 0.339823, 0.393141, 0.549313, 1.01288, 2.40431, 6.53913", \
            "0.321989, 0.339905, 0.393402, 0.549281, 1.01322, 2.40423, 6.53934", \
            "0.323012, 0.341162, 0.394026, 0.549851, 1.01341, 2.40334, 6.53394", \
            "0.330076, 0.348749, 0.402743, 0.556442, 1.01502, 2.4036, 6.53857", \
            "0.298778, 0.31703, 0.371426, 0.529345, 1.00216, 2.40029, 6.53925", \
            "0.321655, 0.339459, 0.392783, 0.548219, 1.00301, 2.38317, 6.52523" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.219227, 0.235258, 0.282954, 0.426729, 0.862119, 2.17043, 6.0569", \
            "0.219318, 0.234897, 0.282897, 0.426668, 0.8621, 2.17057, 6.05324", \
            "0.219431, 0.235287, 0.283127, 0.426729, 0.861953, 2.17027, 6.04733", \
            "0.219923, 0.235839, 0.283067, 0.426677, 0.861463, 2.17048, 6.0523", \
            "0.227423, 0.2429, 0.288522, 0.428838, 0.862531, 2.17014, 6.05693", \
            "0.239821, 0.253788, 0.297088, 0.431362, 0.859017, 2.16767, 6.05602", \
            "0.315386, 0.328166, 0.368037, 0.490551, 0.887604, 2.16559, 6.04013" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.149572, 0.162085, 0.198191, 0.301997, 0.605179, 1.50186, 4.16249", \
            "0.153083, 0.165894, 0.202731, 0.307799, 0.61222, 1.50966, 4.16992", \
            "0.164014, 0.177146, 0.215025, 0.322282, 0.629193, 1.52815, 4.18959", \
            "0.205294, 0.217963, 0.255349, 0.36353, 0.673321, 1.57509, 4.23762", \
            "0.303743, 0.322321, 0.372672, 0.496565, 0.804506, 1.70678, 4.37081", \
            "0.472303, 0.500911, 0.578359, 0.767961, 1.18315, 2.09669, 4.75244", \
            "0.794125, 0.837565, 0.955401, 1.24513, 1.88011, 3.1659, 5.87116" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.117834, 0.129376, 0.163571, 0.26422, 0.561223, 1.44002, 4.04121", \
            "0.12059, 0.132412, 0.167257, 0.26883, 0.566811, 1.44556, 4.04903", \
            "0.131926, 0.143679, 0.17876, 0.281332, 0.580261, 1.46016, 4.06394", \
            "0.17222, 0.185218, 0.218329, 0.318812, 0.617989, 1.4985, 4.10164", \
            "0.222414, 0.241864, 0.294971, 0.426216, 0.729352, 1.60623, 4.21005", \
            "0.272846, 0.301302, 0.378379, 0.569759, 1.00505, 1.92813, 4.51661", \
            "0.265656, 0.311135, 0.428986, 0.71633, 1.3489, 2.68632, 5.43247" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.127337, 0.143318, 0.190682, 0.330982, 0.746687, 1.98144, 5.64334", \
            "0.127328, 0.143305, 0.190732, 0.330807, 0.747018, 1.98052, 5.65085", \
            "0.127218, 0.14328, 0.190567, 0.330909, 0.746738, 1.98057, 5.64308", \
            "0.131965, 0.146419, 0.190961, 0.331206, 0.746738, 1.98044, 5.6452", \
            "0.205317, 0.220377, 0.261821, 0.372025, 0.749127, 1.98098, 5.64312", \
            "0.382347, 0.402877, 0.458986, 0.598295, 0.93312, 2.00528, 5.64376", \
            "0.780413, 0.813644, 0.902883, 1.11504, 1.56864, 2.57562, 5.72264" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.151852, 0.169584, 0.22193, 0.374871, 0.820864, 2.13983, 6.04276", \
            "0.151758, 0.169593, 0.221954, 0.375001, 0.821938, 2.13916, 6.04253", \
            "0.150606, 0.16853, 0.221228, 0.374792, 0.82065, 2.13984, 6.03881", \
            "0.170734, 0.18484, 0.22967, 0.372425, 0.82163, 2.14008, 6.0433", \
            "0.251611, 0.271384, 0.325332, 0.445921, 0.834683, 2.13876, 6.04557", \
            "0.404492, 0.42801, 0.495797, 0.672805, 1.07929, 2.19878, 6.04412", \
            "0.755063, 0.793058, 0.888388, 1.13061, 1.6815, 2.90707, 6.23142" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.621047, 0.635603, 0.675745, 0.792687, 1.13888, 2.17876, 5.28129", \
            "0.626233, 0.64143, 0.681656, 0.798649, 1.1452, 2.18555, 5.28873", \
            "0.640601, 0.656032, 0.696407, 0.813795, 1.16062, 2.20151, 5.30872", \
            "0.666609, 0.682268, 0.722989, 0.841734, 1.19031, 2.23241, 5.34116", \
            "0.718034, 0.733398, 0.775909, 0.898244, 1.25149, 2.29648, 5.40594", \
            "0.808585, 0.82447, 0.870212, 0.998337, 1.35283, 2.39744, 5.50655", \
            "0.850208, 0.868332, 0.920087, 1.06173, 1.44058, 2.49745, 5.58885" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.408805, 0.421837, 0.45878, 0.562485, 0.859808, 1.73795, 4.34208", \
            "0.412512, 0.425575, 0.462589, 0.56625, 0.863641, 1.74154, 4.3473", \
            "0.427095, 0.440269, 0.477293, 0.581002, 0.87857, 1.75607, 4.36154", \
            "0.476832, 0.489986, 0.527009, 0.631025, 0.928665, 1.80635, 4.41171", \
            "0.624388, 0.637477, 0.674892, 0.779354, 1.07762, 1.95641, 4.56139", \
            "0.916428, 0.93105, 0.971911, 1.0809, 1.38135, 2.26059, 4.86512", \
            "1.46625, 1.48467, 1.53426, 1.65822, 1.9704, 2.85544, 5.4598" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.319117, 0.337244, 0.390741, 0.547252, 1.01202, 2.40226, 6.537", \
            "0.319259, 0.337556, 0.391081, 0.547736, 1.01263, 2.40375, 6.53744", \
            "0.319354, 0.337543, 0.391112, 0.547609, 1.01284, 2.40434, 6.53898", \
            "0.320307, 0.338413, 0.391827, 0.548068, 1.01289, 2.40324, 6.53918", \
            "0.330697, 0.348673, 0.400154, 0.552989, 1.01409, 2.40443, 6.53883", \
            "0.309763, 0.328261, 0.381227, 0.535518, 0.999448, 2.39709, 6.53921", \
            "0.346, 0.363988, 0.417266, 0.568476, 1.01128, 2.37656, 6.51671" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.180111, 0.196, 0.242664, 0.386278, 0.823734, 2.13928, 6.04515", \
            "0.180534, 0.195893, 0.24255, 0.386193, 0.825056, 2.13772, 6.03829", \
            "0.180453, 0.195842, 0.242523, 0.386587, 0.82517, 2.13886, 6.0415", \
            "0.180466, 0.195886, 0.242719, 0.386237, 0.825043, 2.13826, 6.04061", \
            "0.184205, 0.199216, 0.24546, 0.387132, 0.824102, 2.14051, 6.03841", \
            "0.217828, 0.23052, 0.270781, 0.402266, 0.829237, 2.14088, 6.04649", \
            "0.309547, 0.32008, 0.35374, 0.466209, 0.861097, 2.14939, 6.04603" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.175517, 0.188275, 0.22486, 0.328897, 0.632184, 1.52902, 4.18908", \
            "0.180504, 0.193528, 0.230708, 0.335909, 0.640292, 1.53745, 4.19823", \
            "0.192756, 0.206092, 0.244275, 0.351783, 0.658581, 1.5574, 4.21856", \
            "0.222784, 0.235896, 0.27411, 0.383323, 0.693878, 1.59569, 4.25819", \
            "0.292535, 0.309059, 0.354827, 0.474643, 0.786737, 1.69082, 4.35518", \
            "0.412765, 0.438058, 0.506437, 0.674199, 1.05553, 1.97398, 4.63299", \
            "0.620763, 0.658962, 0.762911, 1.01999, 1.58319, 2.74863, 5.45646" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.151694, 0.163347, 0.197934, 0.299161, 0.596707, 1.47415, 4.07143", \
            "0.154192, 0.165981, 0.200783, 0.30233, 0.599972, 1.47768, 4.07326", \
            "0.165691, 0.177522, 0.212594, 0.314644, 0.612861, 1.49005, 4.08709", \
            "0.2064, 0.217758, 0.251808, 0.352993, 0.650875, 1.5288, 4.12591", \
            "0.284417, 0.30123, 0.347968, 0.467688, 0.763774, 1.6379, 4.2357", \
            "0.384545, 0.408226, 0.47399, 0.646084, 1.05625, 1.96201, 4.54445", \
            "0.507056, 0.542007, 0.638019, 0.884459, 1.46228, 2.74848, 5.46108" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.127256, 0.14322, 0.190801, 0.331269, 0.747127, 1.98021, 5.64549", \
            "0.127265, 0.143322, 0.190603, 0.331246, 0.747119, 1.98182, 5.64568", \
            "0.127403, 0.143314, 0.190664, 0.331345, 0.747139, 1.98225, 5.64535", \
            "0.130507, 0.145554, 0.191389, 0.331302, 0.747066, 1.98195, 5.6458", \
            "0.18793, 0.201633, 0.241891, 0.359876, 0.750605, 1.98334, 5.64985", \
            "0.3631, 0.379355, 0.424758, 0.547159, 0.886171, 2.00637, 5.64017", \
            "0.763694, 0.789256, 0.856149, 1.02732, 1.42775, 2.4352, 5.72615" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.196107, 0.213312, 0.264159, 0.415004, 0.859391, 2.17016, 6.04714", \
            "0.196146, 0.213212, 0.264259, 0.415466, 0.857845, 2.17043, 6.04968", \
            "0.195327, 0.212579, 0.263995, 0.415338, 0.859389, 2.17013, 6.04824", \
            "0.205554, 0.22072, 0.267066, 0.412305, 0.85801, 2.17006, 6.04906", \
            "0.291412, 0.30931, 0.358312, 0.475629, 0.869358, 2.17046, 6.05146", \
            "0.445249, 0.468668, 0.534265, 0.704343, 1.10204, 2.2286, 6.05463", \
            "0.794468, 0.828332, 0.920329, 1.15173, 1.69818, 2.91687, 6.22795" \
          );
        }
      }
    }
  }
}
