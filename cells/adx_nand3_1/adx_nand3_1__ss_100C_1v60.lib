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
            "0.000894133, 0.000934511, 0.00100024, 0.00106067, 0.00108735, 0.00107495, 0.00100121", \
            "0.000669252, 0.000728192, 0.000834463, 0.000957638, 0.00103744, 0.00105272, 0.000990456", \
            "0.000283637, 0.000361905, 0.000520972, 0.000743023, 0.000925824, 0.00100377, 0.000969343", \
            "9.79279e-05, 0.000144882, 0.000263467, 0.000492058, 0.000757126, 0.0009179, 0.000929862", \
            "0.00163744, 0.00153931, 0.00135362, 0.00112341, 0.0010086, 0.000994346, 0.000942971", \
            "0.00900729, 0.0086831, 0.00792445, 0.00647757, 0.00454326, 0.002877, 0.00178401", \
            "0.0331053, 0.0325226, 0.0310734, 0.0278799, 0.0221786, 0.0148451, 0.00841924" \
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
            "0.0173024, 0.0174199, 0.0176019, 0.0177843, 0.017899, 0.0179493, 0.017955", \
            "0.016939, 0.017104, 0.0174135, 0.0177924, 0.0180741, 0.0182128, 0.0182546", \
            "0.0165009, 0.0166473, 0.0169755, 0.017511, 0.0180386, 0.0183566, 0.0184832", \
            "0.0165514, 0.0166073, 0.0167622, 0.017138, 0.0177359, 0.0182601, 0.0185323", \
            "0.018628, 0.018559, 0.0184141, 0.0181973, 0.018112, 0.0183142, 0.0185577", \
            "0.0267116, 0.0265115, 0.0260299, 0.0250003, 0.0232749, 0.0213366, 0.0199852", \
            "0.051729, 0.0513829, 0.0505152, 0.0485219, 0.0446173, 0.0383074, 0.0308009" \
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
            "0.00116522, 0.001203, 0.00125817, 0.00130086, 0.00131488, 0.00129652, 0.00122039", \
            "0.00100043, 0.00105101, 0.00113673, 0.0012256, 0.00127757, 0.0012789, 0.00121101", \
            "0.000642013, 0.000714125, 0.000855373, 0.00104119, 0.00118426, 0.00123765, 0.00119245", \
            "0.0001965, 0.00026522, 0.000422476, 0.000691979, 0.000975073, 0.00113788, 0.00114768", \
            "0.000952242, 0.00092552, 0.000885879, 0.000880236, 0.000983212, 0.00110565, 0.00112009", \
            "0.00734528, 0.00710186, 0.00653093, 0.00544628, 0.00399482, 0.00273084, 0.00186525", \
            "0.0314538, 0.0309031, 0.0295329, 0.0265311, 0.021248, 0.0144777, 0.00848152" \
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
            "0.0251745, 0.0252052, 0.0252714, 0.0253807, 0.0255194, 0.0256648, 0.025791", \
            "0.0249663, 0.0250185, 0.0251267, 0.0252952, 0.0254867, 0.025659, 0.0257955", \
            "0.0245094, 0.0245814, 0.0247419, 0.0250192, 0.0253403, 0.0256007, 0.0257789", \
            "0.0242684, 0.0243113, 0.0244243, 0.0246818, 0.0250807, 0.0254669, 0.0257281", \
            "0.0260697, 0.026015, 0.0258984, 0.0257172, 0.0255864, 0.0256482, 0.0257979", \
            "0.0341496, 0.0339811, 0.0335589, 0.0326172, 0.0309443, 0.0289326, 0.0274222", \
            "0.0596436, 0.0593669, 0.058641, 0.0568733, 0.0530753, 0.0466103, 0.0387548" \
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
            "-0.000521744, -0.000419849, -0.000254265, -0.000120903, -7.19568e-05, -7.77676e-05, -0.000149047", \
            "-0.000807467, -0.000693196, -0.000489408, -0.000273269, -0.00014416, -0.000107357, -0.000160847", \
            "-0.00140555, -0.00127988, -0.00102097, -0.000652321, -0.000341294, -0.000191882, -0.000195152", \
            "-0.0021219, -0.00202461, -0.00178974, -0.00133863, -0.000786656, -0.000408484, -0.000287776", \
            "-0.00137617, -0.00139192, -0.00140633, -0.00134466, -0.00105832, -0.000650847, -0.000418174", \
            "0.00688086, 0.00663054, 0.00603659, 0.00485133, 0.00314679, 0.00161107, 0.000621774", \
            "0.0399842, 0.0393869, 0.0378898, 0.0345216, 0.0282679, 0.019566, 0.011199" \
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
            "0.034289, 0.0343196, 0.0343979, 0.0345816, 0.0348752, 0.0352213, 0.0355528", \
            "0.0340242, 0.0340517, 0.0341214, 0.0342956, 0.0345884, 0.0349355, 0.0352637", \
            "0.0337057, 0.0337313, 0.0338006, 0.0339861, 0.0342993, 0.0346637, 0.0350011", \
            "0.033795, 0.033794, 0.0338096, 0.0339153, 0.0341784, 0.0345286, 0.0348681", \
            "0.0364298, 0.0363427, 0.036135, 0.0357605, 0.0353484, 0.0351119, 0.035105", \
            "0.0474358, 0.0472216, 0.0466754, 0.0454284, 0.0431392, 0.0402085, 0.0377781", \
            "0.0823175, 0.081979, 0.081084, 0.078858, 0.0739155, 0.0651618, 0.0542129" \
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
