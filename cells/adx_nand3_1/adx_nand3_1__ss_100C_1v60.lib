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
  cell ("adx_nand3_1") {
    area : 20.0192;
    cell_leakage_power : 7.01416;
    leakage_power () {
      value : 0.0183694;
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
      capacitance : 0.00662629;
      direction : "input";
      fall_capacitance : 0.00662627;
      rise_capacitance : 0.00662632;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00667908;
      direction : "input";
      fall_capacitance : 0.00663918;
      rise_capacitance : 0.00671899;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00750872;
      direction : "input";
      fall_capacitance : 0.0074717;
      rise_capacitance : 0.00754573;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C) | (!A&!B&C) | (!A&B&!C) | (!A&B&C) | (A&!B&!C) | (A&!B&C) | (A&B&!C)";
      max_capacitance : 0.077283;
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
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.000950865, 0.000990375, 0.00105587, 0.00112909, 0.00119225, 0.00125295, 0.00145597", \
            "0.000685722, 0.000769264, 0.000890272, 0.0010258, 0.00114183, 0.00122961, 0.0014446", \
            "0.00028735, 0.00040279, 0.000576966, 0.00081063, 0.00102851, 0.0011773, 0.00142162", \
            "0.000133421, 0.00017506, 0.00031637, 0.000553451, 0.000810126, 0.00108056, 0.00137655", \
            "0.00169956, 0.00162338, 0.00146512, 0.000964299, 0.0012036, 0.00110256, 0.0013439", \
            "0.0091575, 0.00890595, 0.00814657, 0.0066974, 0.00487901, 0.00329003, 0.00211688", \
            "0.0336321, 0.0330397, 0.0315904, 0.0283992, 0.0226964, 0.0153924, 0.00938932" \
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
            "0.0173022, 0.0174192, 0.0175985, 0.0177586, 0.0176884, 0.01598, 0.010452", \
            "0.0168998, 0.0171004, 0.0174102, 0.0177654, 0.0178571, 0.0162175, 0.0107143", \
            "0.0164469, 0.0166434, 0.0169718, 0.0174795, 0.0178034, 0.016299, 0.0108539", \
            "0.0165444, 0.0165845, 0.016751, 0.0170775, 0.0170121, 0.0160196, 0.0106617", \
            "0.018618, 0.0185586, 0.0184127, 0.0173512, 0.0180968, 0.0153699, 0.00846557", \
            "0.0266946, 0.0265114, 0.0260281, 0.0249963, 0.0232651, 0.0212764, 0.00844233", \
            "0.0503948, 0.050985, 0.0501107, 0.0481136, 0.0441648, 0.0381486, 0.0305521" \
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
            "0.00122198, 0.00127288, 0.00132796, 0.00138435, 0.00143747, 0.00149755, 0.00169511", \
            "0.0010066, 0.00112108, 0.0012065, 0.00130903, 0.00139999, 0.00147917, 0.00168515", \
            "0.000623316, 0.000769979, 0.000925118, 0.00112441, 0.00130588, 0.00143566, 0.00166494", \
            "0.00022536, 0.000320026, 0.000491869, 0.000773949, 0.00109315, 0.00132831, 0.00161552", \
            "0.00103644, 0.00103769, 0.000919256, 0.000923101, 0.00099125, 0.00126174, 0.00157208", \
            "0.00750417, 0.0073246, 0.0066845, 0.00566989, 0.00421216, 0.003176, 0.00224047", \
            "0.0320124, 0.0314229, 0.0300536, 0.0270516, 0.021767, 0.0151486, 0.00951083" \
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
            "0.0250923, 0.025156, 0.0251738, 0.02523, 0.0252286, 0.0239821, 0.0189024", \
            "0.0244684, 0.0249511, 0.0250119, 0.0251292, 0.0251777, 0.0239484, 0.0188718", \
            "0.0238454, 0.0244076, 0.0245914, 0.0248244, 0.0250033, 0.023831, 0.0187686", \
            "0.0238285, 0.0240342, 0.0241977, 0.0244228, 0.0246767, 0.0235536, 0.0185215", \
            "0.0257107, 0.025793, 0.0251297, 0.024987, 0.0242474, 0.0232345, 0.018031", \
            "0.0335803, 0.033694, 0.0329838, 0.0323138, 0.0305034, 0.0286927, 0.0175639", \
            "0.058054, 0.0584394, 0.0577109, 0.0559397, 0.0520936, 0.0463146, 0.0383801" \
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
            "-0.000465006, -0.000364023, -0.000184471, -3.74823e-05, 3.07056e-05, 9.63156e-05, 0.00023078", \
            "-0.000810314, -0.000637432, -0.000419631, -0.000189961, -4.21572e-05, 6.53895e-05, 0.000217811", \
            "-0.00144232, -0.00122431, -0.000951609, -0.000569049, -0.000241771, -2.29277e-05, 0.00018022", \
            "-0.00209649, -0.00196998, -0.00173988, -0.00128128, -0.000697144, -0.000291344, 4.87228e-05", \
            "-0.00131263, -0.00143696, -0.00129325, -0.00152033, -0.00122485, -0.000697056, -0.000152407", \
            "0.00704323, 0.00685475, 0.00626027, 0.00507713, 0.00342537, 0.00188063, 0.00139779", \
            "0.0406034, 0.0399466, 0.0384463, 0.0350756, 0.0288185, 0.0201166, 0.0116842" \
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
            "0.0340672, 0.034052, 0.0342133, 0.0343195, 0.0342444, 0.0326789, 0.0226883", \
            "0.0327346, 0.033676, 0.0338514, 0.0339736, 0.0339077, 0.0323348, 0.0223171", \
            "0.0320559, 0.0331976, 0.0334082, 0.033576, 0.0335474, 0.0319653, 0.0218802", \
            "0.0324876, 0.0329446, 0.0329201, 0.0331185, 0.0332811, 0.0304029, 0.0191632", \
            "0.0349958, 0.0323616, 0.0354704, 0.0336164, 0.0328282, 0.0279897, 0.0156616", \
            "0.0462292, 0.0465315, 0.0459886, 0.0447327, 0.0425844, 0.0392255, 0.0369414", \
            "0.0797366, 0.0803686, 0.0794664, 0.0772356, 0.0722832, 0.0643798, 0.0504445" \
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
            "0.0907116, 0.100802, 0.128173, 0.202557, 0.40603, 0.965113, 2.50463", \
            "0.0937874, 0.104034, 0.13175, 0.20669, 0.410559, 0.969956, 2.50962", \
            "0.106185, 0.116425, 0.14437, 0.220082, 0.424785, 0.984704, 2.52467", \
            "0.145919, 0.157791, 0.187536, 0.261714, 0.466921, 1.02733, 2.56806", \
            "0.203071, 0.221768, 0.268583, 0.373646, 0.592562, 1.15095, 2.691", \
            "0.268232, 0.297542, 0.370203, 0.535509, 0.871729, 1.51417, 3.04449", \
            "0.319376, 0.364468, 0.474076, 0.726189, 1.24807, 2.2444, 4.0768" \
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
            "0.105056, 0.116238, 0.145732, 0.224019, 0.435064, 1.00392, 2.5603", \
            "0.107972, 0.11982, 0.150346, 0.2301, 0.44245, 1.01176, 2.56976", \
            "0.122013, 0.133635, 0.164273, 0.245231, 0.459557, 1.03013, 2.58815", \
            "0.170082, 0.182301, 0.211791, 0.291296, 0.503038, 1.07713, 2.63595", \
            "0.245976, 0.265697, 0.314874, 0.423995, 0.648395, 1.21132, 2.75655", \
            "0.369007, 0.398148, 0.47169, 0.639881, 0.990174, 1.64266, 3.14528", \
            "0.584516, 0.630723, 0.743879, 0.998203, 1.52281, 2.5516, 4.41029" \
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
            "0.105172, 0.119084, 0.156942, 0.259798, 0.540523, 1.31319, 3.43826", \
            "0.104731, 0.118713, 0.156703, 0.259756, 0.540654, 1.31348, 3.44119", \
            "0.10253, 0.117032, 0.155791, 0.259469, 0.540687, 1.31333, 3.44168", \
            "0.121813, 0.132838, 0.164856, 0.259681, 0.540523, 1.31296, 3.44433", \
            "0.186914, 0.201967, 0.239905, 0.33151, 0.565552, 1.31269, 3.44342", \
            "0.351428, 0.371886, 0.422424, 0.538417, 0.795095, 1.41842, 3.44419", \
            "0.725008, 0.758945, 0.839795, 1.01673, 1.37249, 2.09034, 3.79514" \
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
            "0.101256, 0.116644, 0.158939, 0.275272, 0.596637, 1.482, 3.9277", \
            "0.101117, 0.116596, 0.15865, 0.275277, 0.596905, 1.48413, 3.92727", \
            "0.101037, 0.116555, 0.158898, 0.275265, 0.597514, 1.4823, 3.92746", \
            "0.120972, 0.132871, 0.168254, 0.276136, 0.597185, 1.48204, 3.92442", \
            "0.203612, 0.220341, 0.262891, 0.35312, 0.620465, 1.48257, 3.92718", \
            "0.34403, 0.369808, 0.432927, 0.581724, 0.881257, 1.58837, 3.92681", \
            "0.645576, 0.680784, 0.773646, 0.989571, 1.4473, 2.34067, 4.27673" \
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
            "0.134046, 0.144202, 0.171599, 0.245841, 0.449097, 1.00802, 2.54767", \
            "0.138079, 0.148338, 0.175993, 0.250634, 0.454205, 1.01325, 2.55333", \
            "0.151293, 0.161723, 0.189852, 0.265343, 0.469674, 1.02916, 2.56928", \
            "0.181366, 0.193088, 0.222702, 0.299375, 0.504952, 1.06556, 2.60608", \
            "0.226762, 0.242976, 0.283687, 0.37973, 0.59937, 1.16019, 2.70116", \
            "0.265112, 0.291791, 0.357841, 0.506802, 0.810507, 1.43623, 2.97308", \
            "0.255858, 0.294753, 0.393632, 0.623755, 1.1016, 2.00521, 3.75994" \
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
            "0.157048, 0.167746, 0.196849, 0.275403, 0.487833, 1.06076, 2.62267", \
            "0.16041, 0.17216, 0.201591, 0.280513, 0.493464, 1.06636, 2.62704", \
            "0.173683, 0.185735, 0.215593, 0.295476, 0.509411, 1.08301, 2.64457", \
            "0.221403, 0.23231, 0.261809, 0.341542, 0.555748, 1.12987, 2.6909", \
            "0.334305, 0.349913, 0.389786, 0.483898, 0.695321, 1.26685, 2.82616", \
            "0.514743, 0.537789, 0.597689, 0.743772, 1.06465, 1.69434, 3.21229", \
            "0.849971, 0.884474, 0.972717, 1.18644, 1.66067, 2.64159, 4.46622" \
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
            "0.107065, 0.120724, 0.157838, 0.259884, 0.540444, 1.31326, 3.43929", \
            "0.107098, 0.120748, 0.157919, 0.259968, 0.540421, 1.31271, 3.44311", \
            "0.107356, 0.120927, 0.15801, 0.259782, 0.540479, 1.31226, 3.44239", \
            "0.1195, 0.131302, 0.165121, 0.26205, 0.540528, 1.31354, 3.443", \
            "0.182615, 0.194643, 0.227956, 0.314611, 0.561132, 1.31336, 3.44204", \
            "0.362357, 0.375675, 0.41293, 0.506859, 0.743658, 1.3941, 3.44326", \
            "0.780092, 0.798397, 0.850271, 0.980392, 1.27495, 1.94164, 3.70249" \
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
            "0.152125, 0.167765, 0.209904, 0.326961, 0.649184, 1.53693, 3.98409", \
            "0.152386, 0.167761, 0.209969, 0.326762, 0.649391, 1.53696, 3.9812", \
            "0.15224, 0.167678, 0.210017, 0.326841, 0.649411, 1.53824, 3.98478", \
            "0.159165, 0.172905, 0.212663, 0.326818, 0.649632, 1.53661, 3.9835", \
            "0.245223, 0.260142, 0.296929, 0.386669, 0.666999, 1.53699, 3.98511", \
            "0.400354, 0.424077, 0.483701, 0.623484, 0.910841, 1.6311, 3.98303", \
            "0.696194, 0.732157, 0.819837, 1.02871, 1.48444, 2.36915, 4.31951" \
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
            "0.159359, 0.169958, 0.198245, 0.273243, 0.476831, 1.0358, 2.57582", \
            "0.163683, 0.174479, 0.203036, 0.278745, 0.482901, 1.04243, 2.58209", \
            "0.17581, 0.186796, 0.215827, 0.292839, 0.498629, 1.0591, 2.5994", \
            "0.204112, 0.215189, 0.244487, 0.322235, 0.53006, 1.09244, 2.63391", \
            "0.24692, 0.260605, 0.296229, 0.384815, 0.600185, 1.16295, 2.70505", \
            "0.281336, 0.302959, 0.357056, 0.48161, 0.75291, 1.36093, 2.89636", \
            "0.29348, 0.325053, 0.405159, 0.593389, 0.989754, 1.78063, 3.47373" \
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
            "0.129332, 0.137372, 0.158888, 0.215574, 0.363538, 0.753981, 1.79258", \
            "0.132113, 0.141301, 0.162881, 0.21967, 0.367809, 0.758417, 1.79547", \
            "0.146547, 0.156042, 0.177761, 0.234766, 0.383087, 0.773339, 1.81068", \
            "0.197089, 0.204814, 0.225867, 0.282286, 0.430446, 0.813813, 1.84464", \
            "0.300528, 0.312296, 0.343106, 0.415542, 0.568254, 0.938717, 1.96229", \
            "0.453229, 0.470477, 0.515744, 0.62681, 0.877854, 1.37835, 2.46629", \
            "0.711715, 0.736332, 0.802398, 0.96324, 1.32855, 2.10191, 3.5762" \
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
            "0.106882, 0.120624, 0.157784, 0.259964, 0.540462, 1.31252, 3.44323", \
            "0.107117, 0.120436, 0.157828, 0.259884, 0.54067, 1.314, 3.44078", \
            "0.107336, 0.120707, 0.157843, 0.260192, 0.540436, 1.31346, 3.44115", \
            "0.112375, 0.124972, 0.160174, 0.2607, 0.540646, 1.31351, 3.44304", \
            "0.159097, 0.17126, 0.204229, 0.294987, 0.553772, 1.31271, 3.43995", \
            "0.321723, 0.333598, 0.367119, 0.45729, 0.699323, 1.37959, 3.44524", \
            "0.751635, 0.765772, 0.803975, 0.90913, 1.17293, 1.83516, 3.67752" \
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
            "0.139801, 0.15048, 0.179039, 0.258189, 0.476693, 1.08, 2.74583", \
            "0.139876, 0.150388, 0.179116, 0.257937, 0.47671, 1.07966, 2.74379", \
            "0.138909, 0.149584, 0.178789, 0.258069, 0.476057, 1.07984, 2.74669", \
            "0.14853, 0.157771, 0.183835, 0.258864, 0.476433, 1.0809, 2.74357", \
            "0.236411, 0.247278, 0.275561, 0.33912, 0.519488, 1.08434, 2.74376", \
            "0.398645, 0.416606, 0.461224, 0.565767, 0.788938, 1.25996, 2.75569", \
            "0.72482, 0.750369, 0.819481, 0.978139, 1.32246, 2.01915, 3.35153" \
          );
        }
      }
    }
  }
}
