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
    cell_footprint : "adx_nand3";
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
      capacitance : 0.00662551;
      direction : "input";
      fall_capacitance : 0.00662549;
      rise_capacitance : 0.00662552;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00670375;
      direction : "input";
      fall_capacitance : 0.00668933;
      rise_capacitance : 0.00671817;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00753199;
      direction : "input";
      fall_capacitance : 0.0075192;
      rise_capacitance : 0.00754479;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C) | (!A&!B&C) | (!A&B&!C) | (!A&B&C) | (A&!B&!C) | (A&!B&C) | (A&B&!C)";
      max_capacitance : 0.0772768;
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
            "0.000855059, 0.000895445, 0.000961267, 0.00102187, 0.00104875, 0.00103662, 0.000963333", \
            "0.000630136, 0.00068918, 0.000795522, 0.000918841, 0.00099885, 0.00101437, 0.000952575", \
            "0.000252659, 0.000330281, 0.00048828, 0.000704222, 0.000887221, 0.000965413, 0.000931467", \
            "8.62524e-05, 0.000134185, 0.000250314, 0.000478878, 0.000738527, 0.000882522, 0.000891983", \
            "0.00162829, 0.00153099, 0.00134807, 0.00111608, 0.00099337, 0.000961709, 0.000905101", \
            "0.00899823, 0.00867439, 0.0079164, 0.00647001, 0.00452871, 0.00284283, 0.00174616", \
            "0.0330974, 0.0325139, 0.0310646, 0.027871, 0.022169, 0.0148116, 0.00838163" \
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
            "0.0171865, 0.0173043, 0.0174867, 0.0176696, 0.017785, 0.0178371, 0.0178537", \
            "0.0168434, 0.016994, 0.0173174, 0.017705, 0.0179932, 0.0181365, 0.0181914", \
            "0.0164323, 0.0165788, 0.0169092, 0.0174481, 0.0179785, 0.0182998, 0.0184394", \
            "0.0165083, 0.0165611, 0.0167122, 0.017086, 0.0176843, 0.0182105, 0.0184955", \
            "0.0186047, 0.018534, 0.0183865, 0.0181627, 0.0180671, 0.0182683, 0.0185245", \
            "0.026696, 0.0264959, 0.0260129, 0.02498, 0.0232473, 0.0212977, 0.0199559", \
            "0.0517164, 0.0513702, 0.0505029, 0.048509, 0.0446017, 0.0382871, 0.0307831" \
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
            "0.00112611, 0.00116396, 0.00121922, 0.00126206, 0.00127626, 0.00125816, 0.00118252", \
            "0.000961325, 0.00101196, 0.00109776, 0.00118679, 0.00123897, 0.00124056, 0.00117314", \
            "0.000620075, 0.000689512, 0.000826617, 0.00100741, 0.00114566, 0.00119931, 0.00115457", \
            "0.000182858, 0.000249068, 0.000408919, 0.000680421, 0.000956899, 0.00110503, 0.00110981", \
            "0.000941433, 0.000915775, 0.000877911, 0.000872241, 0.000967579, 0.00107253, 0.00108222", \
            "0.00733549, 0.0070923, 0.00652159, 0.00543798, 0.00398034, 0.002697, 0.0018274", \
            "0.0314484, 0.0308977, 0.0295274, 0.0265255, 0.0212416, 0.0144442, 0.00844391" \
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
            "0.0247561, 0.0247957, 0.0248809, 0.0250193, 0.0251891, 0.0253612, 0.0255177", \
            "0.0245659, 0.0246288, 0.0247609, 0.0249611, 0.0251947, 0.0253955, 0.0255624", \
            "0.024136, 0.0242194, 0.0243984, 0.0247065, 0.0250668, 0.0253555, 0.0255658", \
            "0.0238841, 0.0239354, 0.0240698, 0.0243666, 0.0248072, 0.0252268, 0.0255213", \
            "0.02567, 0.025618, 0.0255203, 0.0253813, 0.0252981, 0.0254027, 0.0255919", \
            "0.0337003, 0.0335298, 0.0331086, 0.0322036, 0.030626, 0.0286717, 0.027211", \
            "0.0591534, 0.0588778, 0.0581536, 0.0563907, 0.0526239, 0.0463121, 0.0385339" \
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
            "-0.000560835, -0.000458917, -0.000293235, -0.000159668, -0.000110632, -0.000116128, -0.000186942", \
            "-0.000846575, -0.000732261, -0.000528378, -0.000312068, -0.000182806, -0.000145709, -0.000198752", \
            "-0.00144467, -0.00131894, -0.00105992, -0.00069112, -0.000379908, -0.000230243, -0.000233053", \
            "-0.00214168, -0.00204339, -0.00180626, -0.00135935, -0.000819766, -0.000446855, -0.000325676", \
            "-0.00138977, -0.00140452, -0.00141616, -0.00135373, -0.00107247, -0.000682501, -0.000456075", \
            "0.00687402, 0.00662355, 0.00602898, 0.00483697, 0.00313292, 0.00157835, 0.000583901", \
            "0.0399828, 0.0393855, 0.0378884, 0.0345199, 0.0282653, 0.0195307, 0.0111614" \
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
            "0.0332008, 0.0332501, 0.0333792, 0.0336709, 0.0340999, 0.0345572, 0.0349731", \
            "0.0330449, 0.0330826, 0.0331837, 0.0334479, 0.033868, 0.034328, 0.0347376", \
            "0.0327898, 0.0328164, 0.0329033, 0.0331664, 0.0336028, 0.0340785, 0.0344998", \
            "0.0328868, 0.0328796, 0.0328943, 0.0330654, 0.0334668, 0.0339417, 0.0343724", \
            "0.0355676, 0.0354699, 0.0352377, 0.0348663, 0.0345823, 0.0344993, 0.0346018", \
            "0.0465218, 0.0462988, 0.0457343, 0.0444679, 0.0422899, 0.0395407, 0.0372499", \
            "0.081338, 0.0810006, 0.080108, 0.0778876, 0.072957, 0.0643772, 0.0536374" \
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
            "0.090665, 0.100791, 0.128152, 0.202555, 0.406008, 0.965148, 2.50449", \
            "0.0938163, 0.103985, 0.131714, 0.206658, 0.41055, 0.969791, 2.50973", \
            "0.106151, 0.116425, 0.144392, 0.22009, 0.424817, 0.98469, 2.52448", \
            "0.145918, 0.157792, 0.187538, 0.261788, 0.466943, 1.02739, 2.56807", \
            "0.202887, 0.221485, 0.268513, 0.373652, 0.592604, 1.15106, 2.69046", \
            "0.268839, 0.297594, 0.370397, 0.535425, 0.871704, 1.51416, 3.04404", \
            "0.320075, 0.363674, 0.473708, 0.727307, 1.24811, 2.24444, 4.0767" \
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
            "0.10506, 0.11618, 0.145781, 0.224025, 0.436346, 1.01801, 2.62029", \
            "0.108332, 0.119827, 0.150377, 0.230281, 0.443892, 1.02658, 2.62826", \
            "0.122367, 0.133703, 0.164152, 0.245365, 0.460685, 1.04473, 2.64777", \
            "0.17008, 0.182346, 0.211771, 0.291477, 0.5073, 1.09309, 2.69707", \
            "0.245946, 0.265677, 0.314864, 0.424688, 0.648396, 1.23165, 2.83486", \
            "0.36897, 0.398475, 0.471656, 0.639875, 0.990252, 1.64275, 3.23624", \
            "0.584904, 0.630521, 0.743863, 0.998159, 1.52251, 2.55185, 4.41183" \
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
            "0.105167, 0.119104, 0.156756, 0.259809, 0.540612, 1.31344, 3.43829", \
            "0.10471, 0.118733, 0.156798, 0.259857, 0.540533, 1.31302, 3.44219", \
            "0.102464, 0.116987, 0.15587, 0.259448, 0.540397, 1.31354, 3.43855", \
            "0.121767, 0.132844, 0.165042, 0.259564, 0.5404, 1.31368, 3.44283", \
            "0.186751, 0.201906, 0.239927, 0.331665, 0.565812, 1.31379, 3.44054", \
            "0.350869, 0.371832, 0.422155, 0.5387, 0.794969, 1.42028, 3.43801", \
            "0.724725, 0.75807, 0.839141, 1.01639, 1.3715, 2.08975, 3.79093" \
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
            "0.101221, 0.116485, 0.158574, 0.275286, 0.596614, 1.48436, 3.92254", \
            "0.101274, 0.116595, 0.158887, 0.275271, 0.597653, 1.48459, 3.92809", \
            "0.101082, 0.116556, 0.158911, 0.275255, 0.597459, 1.48441, 3.92253", \
            "0.120941, 0.132772, 0.167961, 0.276009, 0.597419, 1.48216, 3.92858", \
            "0.203244, 0.220515, 0.262775, 0.352715, 0.620404, 1.48428, 3.92824", \
            "0.342563, 0.368829, 0.432453, 0.581805, 0.882083, 1.5883, 3.93", \
            "0.641911, 0.681744, 0.772543, 0.989419, 1.44944, 2.34137, 4.27985" \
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
            "0.134045, 0.144202, 0.171592, 0.245841, 0.449088, 1.00801, 2.54809", \
            "0.138002, 0.14828, 0.175989, 0.250611, 0.45421, 1.01324, 2.55285", \
            "0.151274, 0.161778, 0.189879, 0.265326, 0.4697, 1.02941, 2.56932", \
            "0.181436, 0.193082, 0.222755, 0.299366, 0.50491, 1.06537, 2.60613", \
            "0.226772, 0.243012, 0.283707, 0.379752, 0.599433, 1.16021, 2.70101", \
            "0.265197, 0.291761, 0.357825, 0.506785, 0.810512, 1.43625, 2.9726", \
            "0.255871, 0.294795, 0.393594, 0.623756, 1.10164, 2.00516, 3.76002" \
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
            "0.157039, 0.167757, 0.19685, 0.275299, 0.488476, 1.07148, 2.67531", \
            "0.161291, 0.172172, 0.201596, 0.280604, 0.494088, 1.07708, 2.68125", \
            "0.174679, 0.185721, 0.2156, 0.295487, 0.509959, 1.094, 2.69637", \
            "0.221446, 0.232304, 0.261826, 0.341585, 0.556623, 1.14161, 2.74641", \
            "0.334318, 0.34992, 0.389844, 0.484054, 0.698603, 1.28086, 2.88428", \
            "0.514769, 0.53779, 0.59786, 0.743712, 1.06465, 1.69504, 3.2852", \
            "0.849906, 0.884161, 0.9729, 1.18612, 1.66081, 2.64164, 4.46645" \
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
            "0.107064, 0.120728, 0.157776, 0.259847, 0.540306, 1.31332, 3.44285", \
            "0.107251, 0.120807, 0.158012, 0.259922, 0.540288, 1.31261, 3.43824", \
            "0.10749, 0.120764, 0.158094, 0.259872, 0.540503, 1.31362, 3.44073", \
            "0.119202, 0.131079, 0.165236, 0.261972, 0.540699, 1.31312, 3.44224", \
            "0.182519, 0.194877, 0.227807, 0.31473, 0.560901, 1.31365, 3.44252", \
            "0.361936, 0.375676, 0.412781, 0.506935, 0.743893, 1.39457, 3.44043", \
            "0.780016, 0.797591, 0.851614, 0.980384, 1.27576, 1.9416, 3.70369" \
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
            "0.152412, 0.16769, 0.209958, 0.326751, 0.649456, 1.53631, 3.98298", \
            "0.152374, 0.167596, 0.209889, 0.326862, 0.649517, 1.53835, 3.98342", \
            "0.152388, 0.167515, 0.209972, 0.32681, 0.649177, 1.53662, 3.98479", \
            "0.159219, 0.173203, 0.212705, 0.326774, 0.649165, 1.53832, 3.9852", \
            "0.245481, 0.260242, 0.296907, 0.386509, 0.666304, 1.53748, 3.98613", \
            "0.400969, 0.424476, 0.484403, 0.623813, 0.910501, 1.63205, 3.98548", \
            "0.696719, 0.731771, 0.820682, 1.02963, 1.48445, 2.36816, 4.316" \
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
            "0.159311, 0.16997, 0.198305, 0.27329, 0.47679, 1.03589, 2.57585", \
            "0.163694, 0.17448, 0.203053, 0.278766, 0.482957, 1.04233, 2.58239", \
            "0.175887, 0.186792, 0.215837, 0.29282, 0.498645, 1.05911, 2.59949", \
            "0.204112, 0.215163, 0.24447, 0.322263, 0.529988, 1.09252, 2.63399", \
            "0.246994, 0.260726, 0.296304, 0.384849, 0.600192, 1.16309, 2.70552", \
            "0.281339, 0.302825, 0.357046, 0.481624, 0.752901, 1.36089, 2.89591", \
            "0.293531, 0.325092, 0.405184, 0.593383, 0.989736, 1.7806, 3.47385" \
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
            "0.129332, 0.137367, 0.158888, 0.215621, 0.365015, 0.766021, 1.86234", \
            "0.133245, 0.141303, 0.162884, 0.219637, 0.369161, 0.769935, 1.86633", \
            "0.14793, 0.15605, 0.177759, 0.234763, 0.384451, 0.785603, 1.88173", \
            "0.197178, 0.204822, 0.22592, 0.2826, 0.432259, 0.833229, 1.92897", \
            "0.300534, 0.312362, 0.343103, 0.416488, 0.574915, 0.973699, 2.06762", \
            "0.453221, 0.470745, 0.515704, 0.626788, 0.877706, 1.37999, 2.46871", \
            "0.711346, 0.736835, 0.802238, 0.963617, 1.32848, 2.10187, 3.5937" \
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
            "0.107005, 0.120602, 0.157866, 0.260118, 0.540597, 1.31227, 3.44193", \
            "0.106933, 0.120421, 0.157583, 0.260086, 0.540513, 1.313, 3.44095", \
            "0.107276, 0.120798, 0.157923, 0.260069, 0.540321, 1.31373, 3.44184", \
            "0.112351, 0.124906, 0.160476, 0.260602, 0.540772, 1.3137, 3.4424", \
            "0.159103, 0.171106, 0.204431, 0.294976, 0.553762, 1.31365, 3.4414", \
            "0.321697, 0.333554, 0.367196, 0.457044, 0.699354, 1.38091, 3.44034", \
            "0.751577, 0.766149, 0.804434, 0.909274, 1.17274, 1.83563, 3.67205" \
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
            "0.139996, 0.150304, 0.179241, 0.258065, 0.476853, 1.07935, 2.74593", \
            "0.139833, 0.150423, 0.179091, 0.258291, 0.47636, 1.08003, 2.74649", \
            "0.139005, 0.149733, 0.178683, 0.258215, 0.476905, 1.07978, 2.7472", \
            "0.148445, 0.157671, 0.183833, 0.258676, 0.476495, 1.07996, 2.74382", \
            "0.236352, 0.247313, 0.275397, 0.338297, 0.515132, 1.08143, 2.7429", \
            "0.399392, 0.416607, 0.460416, 0.565785, 0.789431, 1.2571, 2.7593", \
            "0.723709, 0.751148, 0.818519, 0.977922, 1.32324, 2.01914, 3.33579" \
          );
        }
      }
    }
  }
}
