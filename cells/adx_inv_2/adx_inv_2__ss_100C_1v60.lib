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
  cell ("adx_inv_2") {
    area : 13.7632;
    cell_footprint : "adx_inv";
    cell_leakage_power : 19.964;
    leakage_power () {
      value : 0.0253365;
      when : "!A";
    }
    leakage_power () {
      value : 39.9027;
      when : "A";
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
      capacitance : 0.00950526;
      direction : "input";
      fall_capacitance : 0.00950523;
      rise_capacitance : 0.00950529;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.202793;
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
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "-0.00602553, -0.0057505, -0.00527079, -0.00491002, -0.0047857, -0.00477166, -0.00484888", \
            "-0.00697723, -0.00663547, -0.00594176, -0.0052361, -0.00490022, -0.00481086, -0.00486482", \
            "-0.0079269, -0.00766473, -0.00697498, -0.00591489, -0.00517665, -0.00490442, -0.0048967", \
            "-0.00752208, -0.00751539, -0.00735376, -0.00665247, -0.00565544, -0.00509416, -0.00496348", \
            "-0.00305805, -0.00339403, -0.00417031, -0.00517293, -0.00544557, -0.00514645, -0.00500518", \
            "0.0126688, 0.0119445, 0.0100079, 0.00602516, 0.000916287, -0.00256368, -0.00413779", \
            "0.0595938, 0.0585052, 0.0553649, 0.0477139, 0.0334523, 0.0164103, 0.00422513" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "0.0199284, 0.0202379, 0.0206426, 0.0208908, 0.0209849, 0.0210091, 0.0209526", \
            "0.0193932, 0.0196714, 0.0201955, 0.020683, 0.0209133, 0.0209859, 0.0209397", \
            "0.0193285, 0.0194471, 0.0197864, 0.0203484, 0.0207669, 0.020937, 0.0209221", \
            "0.0206977, 0.0206179, 0.0204788, 0.0204691, 0.0207062, 0.0209, 0.0209077", \
            "0.0260614, 0.025779, 0.0250538, 0.0237027, 0.0222676, 0.0214675, 0.0210932", \
            "0.0425357, 0.0420593, 0.0407099, 0.0375938, 0.0322924, 0.0266619, 0.0231203", \
            "0.0901082, 0.0894471, 0.0874855, 0.0824131, 0.0716406, 0.0545496, 0.0373408" \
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
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "0.0475508, 0.0544108, 0.0757137, 0.142146, 0.360188, 1.08874, 3.52776", \
            "0.0507895, 0.057908, 0.0799713, 0.147644, 0.366468, 1.09516, 3.53391", \
            "0.0666367, 0.0734914, 0.0955355, 0.164487, 0.384796, 1.11421, 3.55341", \
            "0.0971724, 0.109277, 0.141719, 0.216637, 0.437777, 1.16818, 3.60779", \
            "0.145627, 0.165061, 0.218224, 0.341176, 0.593365, 1.32253, 3.76197", \
            "0.235797, 0.266707, 0.349335, 0.545827, 0.95498, 1.76832, 4.20091", \
            "0.434456, 0.478643, 0.603044, 0.904585, 1.5544, 2.85175, 5.46074" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "0.0389158, 0.0456428, 0.0659371, 0.129532, 0.339075, 1.03936, 3.38218", \
            "0.0432966, 0.0499051, 0.0704907, 0.134779, 0.344698, 1.04517, 3.38938", \
            "0.0584633, 0.0664121, 0.0865335, 0.150871, 0.361237, 1.06199, 3.40673", \
            "0.0732644, 0.0864872, 0.121876, 0.199897, 0.409791, 1.11046, 3.45443", \
            "0.0854624, 0.105288, 0.159633, 0.289064, 0.551089, 1.24928, 3.59031", \
            "0.078084, 0.108792, 0.191683, 0.388314, 0.816129, 1.6503, 3.98295", \
            "-0.012744, 0.03515, 0.163917, 0.467481, 1.11989, 2.47711, 5.11507" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "0.0248244, 0.0326299, 0.0589672, 0.146856, 0.44181, 1.42675, 4.72682", \
            "0.0248347, 0.0326134, 0.0589779, 0.146851, 0.441931, 1.42826, 4.73382", \
            "0.0272943, 0.0339679, 0.0588799, 0.146773, 0.44152, 1.42775, 4.7287", \
            "0.0516413, 0.0600973, 0.0832216, 0.153281, 0.441842, 1.42882, 4.73019", \
            "0.104968, 0.118748, 0.154809, 0.237733, 0.467494, 1.42844, 4.72987", \
            "0.227695, 0.249674, 0.308563, 0.438618, 0.712467, 1.48936, 4.72977", \
            "0.509327, 0.546409, 0.646252, 0.865569, 1.2958, 2.16671, 4.83888" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "0.0304799, 0.0390444, 0.0676884, 0.163347, 0.483335, 1.5535, 5.13489", \
            "0.0304989, 0.0390027, 0.0676941, 0.163353, 0.483282, 1.55402, 5.13947", \
            "0.0403294, 0.0459932, 0.0695979, 0.163362, 0.482981, 1.55261, 5.13664", \
            "0.0689861, 0.0803396, 0.10931, 0.179688, 0.483261, 1.55286, 5.13971", \
            "0.116797, 0.13365, 0.17937, 0.285998, 0.532125, 1.55348, 5.13828", \
            "0.223655, 0.250083, 0.317561, 0.481011, 0.830174, 1.66811, 5.13711", \
            "0.466312, 0.501842, 0.611812, 0.865201, 1.40623, 2.50119, 5.36915" \
          );
        }
      }
    }
  }
}
