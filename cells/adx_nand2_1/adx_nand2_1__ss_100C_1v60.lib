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
  cell ("adx_nand2_1") {
    area : 12.512;
    cell_footprint : "adx_nand2";
    cell_leakage_power : 7.9993;
    leakage_power () {
      value : 0.0151881;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0259053;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0353242;
      when : "A&!B";
    }
    leakage_power () {
      value : 31.9208;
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
      capacitance : 0.00596877;
      direction : "input";
      fall_capacitance : 0.00596871;
      rise_capacitance : 0.00596883;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00518459;
      direction : "input";
      fall_capacitance : 0.00517688;
      rise_capacitance : 0.00519229;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.0797976;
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "-0.001153, -0.0010766, -0.000970714, -0.000899119, -0.000874847, -0.000887466, -0.000956373", \
            "-0.00143042, -0.00132188, -0.00114744, -0.000989212, -0.000911277, -0.000901598, -0.00096238", \
            "-0.00186382, -0.00173526, -0.00148787, -0.00119083, -0.00100016, -0.000935849, -0.000975536", \
            "-0.00196649, -0.00191345, -0.00175733, -0.00145378, -0.00115116, -0.00100144, -0.00100164", \
            "-0.000284781, -0.000433052, -0.000707014, -0.000974145, -0.00102116, -0.000976288, -0.00100143", \
            "0.00684353, 0.00642131, 0.0054354, 0.00367813, 0.00168704, 0.000285267, -0.000495837", \
            "0.0292611, 0.0285483, 0.0267394, 0.0228381, 0.0163707, 0.00919771, 0.00386381" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0133056, 0.0134406, 0.0136138, 0.0137446, 0.0138083, 0.0138293, 0.0138073", \
            "0.0129941, 0.0131704, 0.013462, 0.013736, 0.0138907, 0.0139509, 0.0139408", \
            "0.012659, 0.0128, 0.0131078, 0.0135271, 0.0138378, 0.0139838, 0.0140067", \
            "0.0129006, 0.0129248, 0.0130231, 0.013299, 0.0136758, 0.0139295, 0.0140102", \
            "0.0150971, 0.0149805, 0.0147191, 0.0143294, 0.0140782, 0.0140583, 0.0140652", \
            "0.0227778, 0.0224968, 0.0218184, 0.0204388, 0.0183468, 0.0163223, 0.0150468", \
            "0.0457928, 0.0453514, 0.0442056, 0.0416058, 0.0367437, 0.0296121, 0.0224446" \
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "-0.000363676, -0.000288602, -0.000195638, -0.00014434, -0.000130884, -0.000147565, -0.000217872", \
            "-0.000583446, -0.000484047, -0.000335955, -0.000216631, -0.000162412, -0.000162118, -0.000226217", \
            "-0.00101723, -0.000890697, -0.00065645, -0.000397637, -0.000240456, -0.000193047, -0.000239355", \
            "-0.00136875, -0.0012787, -0.00106572, -0.000717114, -0.00040913, -0.000263755, -0.000267915", \
            "-0.000230863, -0.000298812, -0.00041403, -0.000477553, -0.0003799, -0.000274961, -0.000279188", \
            "0.00653745, 0.0061776, 0.00534692, 0.00387597, 0.00219315, 0.000975784, 0.000239", \
            "0.029709, 0.0290296, 0.0272782, 0.0234977, 0.0172621, 0.0102641, 0.00493768" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0175039, 0.0175334, 0.0175932, 0.0176849, 0.0177903, 0.0178909, 0.017957", \
            "0.0172296, 0.0172783, 0.017373, 0.0175027, 0.0176325, 0.0177431, 0.0178104", \
            "0.0169214, 0.0169815, 0.0171116, 0.0173085, 0.0175003, 0.017644, 0.0177228", \
            "0.0170725, 0.0170826, 0.0171241, 0.0172472, 0.0174321, 0.0175965, 0.0176875", \
            "0.0191974, 0.0190898, 0.0188502, 0.018445, 0.0180528, 0.0178548, 0.017786", \
            "0.0270722, 0.0268345, 0.0262194, 0.0248625, 0.0226705, 0.0204074, 0.0189185", \
            "0.0510052, 0.0506353, 0.0496397, 0.0471989, 0.0421751, 0.0345064, 0.0267579" \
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0789877, 0.0911111, 0.12551, 0.224022, 0.511172, 1.35277, 3.82272", \
            "0.0818059, 0.0942127, 0.129234, 0.228529, 0.516122, 1.35788, 3.8278", \
            "0.0944511, 0.106982, 0.142619, 0.243084, 0.531646, 1.374, 3.84401", \
            "0.131721, 0.147829, 0.187835, 0.288078, 0.577388, 1.42042, 3.89095", \
            "0.184955, 0.210707, 0.274545, 0.414638, 0.712443, 1.55384, 4.0236", \
            "0.25939, 0.299009, 0.398167, 0.619301, 1.06155, 1.94272, 4.40431", \
            "0.365418, 0.424405, 0.574777, 0.913465, 1.60571, 2.92624, 5.50736" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0748225, 0.0871008, 0.121244, 0.217857, 0.498058, 1.3192, 3.72822", \
            "0.0783823, 0.0909882, 0.125986, 0.22376, 0.504818, 1.32582, 3.73527", \
            "0.0932787, 0.105497, 0.140571, 0.239306, 0.521472, 1.34341, 3.75302", \
            "0.13265, 0.149197, 0.189175, 0.28666, 0.569311, 1.39216, 3.80081", \
            "0.183983, 0.210114, 0.275462, 0.418658, 0.710759, 1.53099, 3.94048", \
            "0.259923, 0.299303, 0.397664, 0.619027, 1.07131, 1.93861, 4.3364", \
            "0.361452, 0.423243, 0.575837, 0.913664, 1.60391, 2.95248, 5.49293" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0668223, 0.0824107, 0.127984, 0.261629, 0.652619, 1.80068, 5.16949", \
            "0.0667953, 0.0824196, 0.128119, 0.261439, 0.652659, 1.80059, 5.1711", \
            "0.0664691, 0.0822741, 0.127969, 0.261569, 0.652802, 1.80095, 5.17132", \
            "0.0926535, 0.104414, 0.140256, 0.262287, 0.652692, 1.80102, 5.17049", \
            "0.157011, 0.175236, 0.221556, 0.331422, 0.66432, 1.80117, 5.17116", \
            "0.310228, 0.337809, 0.40602, 0.556677, 0.886745, 1.84391, 5.17078", \
            "0.655398, 0.701308, 0.81344, 1.05064, 1.51717, 2.48278, 5.29045" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0668245, 0.0835443, 0.132658, 0.276806, 0.700528, 1.94203, 5.58494", \
            "0.0668339, 0.0835679, 0.13263, 0.277017, 0.700163, 1.94347, 5.58629", \
            "0.0669107, 0.0835843, 0.132636, 0.276847, 0.700523, 1.94348, 5.58852", \
            "0.102658, 0.113113, 0.149484, 0.278544, 0.699652, 1.94122, 5.59192", \
            "0.168839, 0.191404, 0.246518, 0.3612, 0.716125, 1.94355, 5.58918", \
            "0.299074, 0.331512, 0.414162, 0.604246, 0.972705, 1.99845, 5.59115", \
            "0.580686, 0.629651, 0.756955, 1.03738, 1.62506, 2.73024, 5.7436" \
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0978347, 0.10992, 0.144132, 0.242407, 0.529377, 1.37091, 3.84062", \
            "0.102514, 0.114815, 0.149508, 0.248387, 0.535735, 1.37745, 3.84731", \
            "0.11582, 0.128359, 0.163829, 0.263983, 0.552233, 1.39443, 3.86435", \
            "0.144158, 0.158645, 0.197187, 0.298414, 0.588086, 1.4312, 3.90147", \
            "0.184376, 0.205927, 0.260204, 0.386431, 0.685521, 1.52889, 3.99922", \
            "0.221323, 0.256213, 0.343868, 0.537513, 0.932144, 1.81132, 4.27693", \
            "0.243086, 0.293812, 0.424696, 0.724984, 1.33638, 2.51324, 5.08149" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.104626, 0.116484, 0.150545, 0.248047, 0.530695, 1.35703, 3.77972", \
            "0.108379, 0.120384, 0.154699, 0.252561, 0.535204, 1.36156, 3.78523", \
            "0.123057, 0.135166, 0.169779, 0.268187, 0.551323, 1.37821, 3.80182", \
            "0.171773, 0.184778, 0.218747, 0.316535, 0.599735, 1.42641, 3.85048", \
            "0.254116, 0.274872, 0.329498, 0.45699, 0.742619, 1.56657, 3.98829", \
            "0.383945, 0.4142, 0.495013, 0.691492, 1.11736, 1.97505, 4.38585", \
            "0.612135, 0.657713, 0.777926, 1.06618, 1.70268, 3.00896, 5.5427" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0668319, 0.0824205, 0.128148, 0.261571, 0.652576, 1.8006, 5.17005", \
            "0.066887, 0.0824874, 0.12799, 0.261522, 0.652567, 1.80075, 5.17043", \
            "0.0670719, 0.0825381, 0.128013, 0.261622, 0.652854, 1.80135, 5.16853", \
            "0.082529, 0.0950943, 0.135132, 0.262223, 0.652655, 1.80068, 5.17025", \
            "0.145377, 0.1596, 0.199147, 0.309438, 0.663056, 1.80055, 5.17078", \
            "0.312967, 0.330416, 0.377955, 0.50144, 0.823979, 1.83852, 5.16882", \
            "0.677743, 0.706243, 0.781331, 0.961567, 1.35812, 2.3102, 5.27771" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.101602, 0.118537, 0.168407, 0.314771, 0.744617, 2.00641, 5.70371", \
            "0.101602, 0.118548, 0.168311, 0.314822, 0.74454, 2.00579, 5.70768", \
            "0.101603, 0.118527, 0.168303, 0.314817, 0.744617, 2.00629, 5.70769", \
            "0.122263, 0.135741, 0.178164, 0.315241, 0.744808, 2.00482, 5.7077", \
            "0.203063, 0.222703, 0.272775, 0.386568, 0.758156, 2.00601, 5.70375", \
            "0.338478, 0.369199, 0.447548, 0.631836, 1.00037, 2.05764, 5.70328", \
            "0.612734, 0.660422, 0.778944, 1.05327, 1.64436, 2.76682, 5.86104" \
          );
        }
      }
    }
  }
}
