library ("adx_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "tt_025C_1v80";
  default_max_transition : 1.5;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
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
    1.8 \
  );
  voltage_map ( \
    "VPB", \
    1.8 \
  );
  voltage_map ( \
    "VGND", \
    0.0 \
  );
  voltage_map ( \
    "VNB", \
    0.0 \
  );
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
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
    cell_leakage_power : 40.8115;
    leakage_power () {
      value : 30.2819;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30.0222;
      when : "!A&B";
    }
    leakage_power () {
      value : 33.6069;
      when : "A&!B";
    }
    leakage_power () {
      value : 69.3351;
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
      capacitance : 0.0224427;
      direction : "input";
      fall_capacitance : 0.0223015;
      rise_capacitance : 0.0225839;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0239668;
      direction : "input";
      fall_capacitance : 0.0239505;
      rise_capacitance : 0.0239832;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.125588;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0610867, 0.0613322, 0.0618252, 0.0630945, 0.0636955, 0.0638793, 0.0639846", \
            "0.0607848, 0.0610237, 0.061389, 0.0622031, 0.062815, 0.0630064, 0.0631137", \
            "0.0603366, 0.0605226, 0.060836, 0.061322, 0.0619542, 0.0621637, 0.0622791", \
            "0.0608196, 0.060905, 0.06116, 0.0615889, 0.0622216, 0.0625002, 0.0626435", \
            "0.0650262, 0.0650487, 0.0651605, 0.06549, 0.0660462, 0.0664124, 0.0666061", \
            "0.0778741, 0.0777892, 0.0777377, 0.0778632, 0.0782456, 0.0787183, 0.0789787", \
            "0.110362, 0.110156, 0.109863, 0.109711, 0.109791, 0.110205, 0.110546" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.00229224, 0.00254139, 0.00300155, 0.0033145, 0.0034119, 0.00341225, 0.00340587", \
            "0.00177558, 0.00192804, 0.00227894, 0.00259277, 0.00269613, 0.00269809, 0.00269241", \
            "0.000719006, 0.000845447, 0.00111953, 0.00140981, 0.00154209, 0.00156303, 0.00156143", \
            "7.96176e-05, 0.000128537, 0.000289777, 0.000518838, 0.000697263, 0.000764601, 0.000784771", \
            "0.00236394, 0.00233186, 0.00234868, 0.00243709, 0.00258065, 0.00268112, 0.00272291", \
            "0.0130195, 0.0129076, 0.0127337, 0.0125975, 0.0125532, 0.0125913, 0.0126268", \
            "0.0438351, 0.0436209, 0.0432512, 0.0427304, 0.0422064, 0.0419602, 0.0418891" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0818085, 0.0819068, 0.0822522, 0.0838545, 0.0847938, 0.0852373, 0.0855436", \
            "0.081789, 0.0818802, 0.0821558, 0.0831328, 0.084075, 0.0845217, 0.0848289", \
            "0.0815318, 0.0816204, 0.081828, 0.0823959, 0.0833445, 0.0838027, 0.0841151", \
            "0.082061, 0.0820602, 0.0823185, 0.0827, 0.0835718, 0.0840722, 0.0844083", \
            "0.0863257, 0.0863065, 0.086371, 0.0866384, 0.0873396, 0.0878982, 0.088279", \
            "0.099836, 0.0997133, 0.0996066, 0.0996569, 0.100095, 0.100696, 0.101136", \
            "0.134383, 0.134149, 0.133831, 0.133592, 0.133605, 0.134129, 0.134642" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "-0.00577946, -0.00545514, -0.00486864, -0.00433005, -0.00397983, -0.00377731, -0.00363789", \
            "-0.00664611, -0.00649679, -0.00604418, -0.00551678, -0.00516844, -0.00496685, -0.00482799", \
            "-0.00852464, -0.00838508, -0.00804957, -0.00759167, -0.00723875, -0.00703399, -0.00689787", \
            "-0.0103931, -0.0103178, -0.0100846, -0.0096941, -0.0093383, -0.00910923, -0.00895958", \
            "-0.00951261, -0.00950595, -0.00941386, -0.00915791, -0.00883652, -0.00858093, -0.00841261", \
            "0.000182357, 8.7686e-05, -4.28469e-05, -0.000110581, 3.27592e-05, 0.000237802, 0.000404331", \
            "0.0318162, 0.0316072, 0.0312516, 0.0307734, 0.0303265, 0.0302251, 0.0302886" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.120144, 0.130964, 0.15439, 0.204523, 0.322755, 0.625536, 1.41395", \
            "0.122451, 0.133181, 0.156544, 0.206693, 0.324961, 0.627719, 1.41631", \
            "0.130455, 0.141066, 0.164224, 0.214339, 0.332725, 0.635611, 1.4244", \
            "0.153143, 0.163468, 0.186248, 0.236371, 0.355214, 0.658433, 1.44735", \
            "0.195223, 0.206387, 0.230593, 0.282448, 0.402049, 0.705639, 1.4949", \
            "0.257165, 0.26942, 0.295302, 0.349657, 0.473141, 0.77928, 1.56852", \
            "0.355741, 0.37036, 0.4, 0.459164, 0.586097, 0.89444, 1.68721" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0973147, 0.107005, 0.128133, 0.174051, 0.284053, 0.566801, 1.30336", \
            "0.0997257, 0.109397, 0.130496, 0.17643, 0.286364, 0.56905, 1.30582", \
            "0.107536, 0.117129, 0.13808, 0.183984, 0.294086, 0.576611, 1.31284", \
            "0.128107, 0.137465, 0.158092, 0.203857, 0.314179, 0.597173, 1.33403", \
            "0.158151, 0.168208, 0.189976, 0.237494, 0.349057, 0.63203, 1.36909", \
            "0.196781, 0.208317, 0.232287, 0.281695, 0.395255, 0.680851, 1.41793", \
            "0.238098, 0.252189, 0.28118, 0.336879, 0.45517, 0.746017, 1.4866" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0277103, 0.0362684, 0.0576474, 0.113454, 0.263049, 0.659883, 1.69801", \
            "0.0277207, 0.0362401, 0.0576451, 0.113458, 0.263241, 0.660045, 1.69855", \
            "0.0277644, 0.0363312, 0.0577389, 0.113493, 0.26341, 0.660011, 1.69845", \
            "0.0279824, 0.0365407, 0.0580902, 0.113727, 0.263306, 0.659932, 1.6985", \
            "0.0330607, 0.0419286, 0.0634246, 0.117143, 0.264022, 0.660478, 1.69805", \
            "0.0401352, 0.0492094, 0.070215, 0.124032, 0.271071, 0.663267, 1.69696", \
            "0.053107, 0.063093, 0.084612, 0.136525, 0.277394, 0.668243, 1.70224" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0324408, 0.0418098, 0.0651261, 0.12667, 0.292436, 0.730354, 1.87403", \
            "0.0324882, 0.0418256, 0.0651458, 0.126834, 0.292627, 0.729687, 1.87466", \
            "0.0324817, 0.0417709, 0.0652932, 0.126921, 0.292062, 0.729233, 1.87249", \
            "0.0333892, 0.0427452, 0.0659149, 0.127053, 0.292452, 0.730604, 1.87489", \
            "0.0378447, 0.0474711, 0.0708165, 0.131591, 0.294082, 0.729827, 1.87468", \
            "0.0468125, 0.0569051, 0.079732, 0.137827, 0.299496, 0.73347, 1.87487", \
            "0.06139, 0.073246, 0.098164, 0.15482, 0.311841, 0.744169, 1.87668" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.140563, 0.151441, 0.174933, 0.225569, 0.344632, 0.648252, 1.43758", \
            "0.143083, 0.153964, 0.17746, 0.228121, 0.347236, 0.650853, 1.44014", \
            "0.151333, 0.162169, 0.185579, 0.236214, 0.355386, 0.659099, 1.4484", \
            "0.174528, 0.185174, 0.208334, 0.258883, 0.378222, 0.68223, 1.47144", \
            "0.226373, 0.237465, 0.261147, 0.311855, 0.431529, 0.735675, 1.52552", \
            "0.306805, 0.319029, 0.344714, 0.398329, 0.521158, 0.826855, 1.61675", \
            "0.439423, 0.453901, 0.483013, 0.540361, 0.66526, 0.973151, 1.76597" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.110244, 0.120053, 0.141408, 0.187803, 0.298317, 0.581012, 1.31736", \
            "0.113409, 0.123202, 0.144531, 0.190961, 0.301482, 0.584588, 1.32085", \
            "0.119987, 0.129769, 0.151033, 0.197395, 0.308031, 0.591149, 1.32731", \
            "0.133905, 0.143539, 0.164586, 0.210815, 0.321474, 0.604793, 1.34152", \
            "0.156591, 0.16707, 0.18948, 0.237239, 0.348742, 0.632195, 1.36888", \
            "0.182588, 0.194778, 0.22022, 0.271691, 0.386175, 0.670882, 1.40821", \
            "0.196055, 0.210995, 0.241951, 0.301783, 0.424121, 0.716293, 1.45608" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0305497, 0.0388046, 0.0596256, 0.114651, 0.263691, 0.660557, 1.6979", \
            "0.0305627, 0.0388196, 0.0596222, 0.114522, 0.263832, 0.661059, 1.69757", \
            "0.0305387, 0.038884, 0.0596608, 0.114528, 0.263789, 0.661115, 1.69755", \
            "0.0304836, 0.0389427, 0.0598149, 0.114707, 0.263982, 0.660977, 1.69784", \
            "0.0342666, 0.0427861, 0.0629102, 0.116293, 0.264454, 0.660695, 1.69903", \
            "0.042076, 0.050741, 0.070846, 0.123614, 0.269757, 0.662783, 1.69783", \
            "0.055059, 0.064014, 0.083979, 0.134007, 0.27517, 0.667882, 1.70143" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0329577, 0.0422965, 0.0655986, 0.127107, 0.292486, 0.729133, 1.87157", \
            "0.0329065, 0.0422796, 0.0657245, 0.127158, 0.292278, 0.730477, 1.87295", \
            "0.0329757, 0.0422953, 0.0657701, 0.127217, 0.292562, 0.730469, 1.87248", \
            "0.0334716, 0.042792, 0.0661153, 0.127414, 0.292433, 0.730464, 1.87462", \
            "0.0380623, 0.0478609, 0.0709644, 0.130904, 0.293724, 0.730562, 1.87359", \
            "0.0471853, 0.0580555, 0.0821276, 0.140094, 0.299133, 0.732495, 1.87505", \
            "0.063179, 0.075761, 0.10281, 0.161314, 0.315919, 0.744675, 1.87725" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.121445;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0756941, 0.0755881, 0.0753239, 0.0747056, 0.0735787, 0.0722575, 0.0712965", \
            "0.0753162, 0.0752118, 0.0749547, 0.0743531, 0.073249, 0.0719506, 0.0710065", \
            "0.0748451, 0.0747279, 0.0744878, 0.073919, 0.0728546, 0.0715791, 0.0706397", \
            "0.0745406, 0.0744439, 0.0741653, 0.0735662, 0.0726063, 0.071387, 0.070447", \
            "0.0747926, 0.0747184, 0.0745399, 0.0741085, 0.0733489, 0.0722962, 0.0713618", \
            "0.0787974, 0.0787601, 0.0786607, 0.0784367, 0.0779146, 0.0771222, 0.0762027", \
            "0.0926185, 0.0925795, 0.0924946, 0.0923002, 0.0919182, 0.09135, 0.090483" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0273843, 0.027285, 0.0270163, 0.0263502, 0.0251597, 0.0238935, 0.0230996", \
            "0.0269336, 0.0268347, 0.0265673, 0.0259081, 0.0247293, 0.0234727, 0.0226836", \
            "0.026258, 0.0261629, 0.0258906, 0.0252446, 0.0240934, 0.0228541, 0.0220598", \
            "0.0253449, 0.0252507, 0.0250111, 0.024451, 0.0233991, 0.0221759, 0.0213481", \
            "0.0249643, 0.0249182, 0.0247857, 0.0244703, 0.023752, 0.0226926, 0.0218095", \
            "0.0282995, 0.0282754, 0.0282347, 0.0281125, 0.0277728, 0.027007, 0.0260699", \
            "0.0415255, 0.0414505, 0.0413046, 0.0411151, 0.0409407, 0.0404935, 0.0396078" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.00258866, 0.00271783, 0.00294278, 0.00322, 0.00342629, 0.00352546, 0.00354774", \
            "0.00190507, 0.00206582, 0.00236874, 0.00279158, 0.00317507, 0.00339695, 0.003482", \
            "0.000769948, 0.000954533, 0.00133423, 0.0019507, 0.00261265, 0.00307388, 0.00328862", \
            "0.000145313, 0.000279201, 0.000614116, 0.00126594, 0.00216375, 0.00292721, 0.00335362", \
            "0.00240446, 0.00241675, 0.00247906, 0.00273656, 0.00337088, 0.00420509, 0.00481539", \
            "0.0129788, 0.012769, 0.012325, 0.0115573, 0.010792, 0.010514, 0.0106353", \
            "0.0437164, 0.0432494, 0.0421458, 0.0398328, 0.0360283, 0.0319125, 0.0288994" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.061876, 0.0619935, 0.0622131, 0.0625047, 0.062781, 0.0629813, 0.0631133", \
            "0.0610394, 0.061188, 0.0614718, 0.0618965, 0.0623036, 0.0625919, 0.0627659", \
            "0.0602984, 0.0604296, 0.0607009, 0.0611739, 0.0617265, 0.0621482, 0.0623993", \
            "0.0607527, 0.0608776, 0.0609837, 0.0612369, 0.0617664, 0.062239, 0.0625893", \
            "0.0650055, 0.0649316, 0.0648017, 0.0646145, 0.0645323, 0.0646257, 0.0647857", \
            "0.0778337, 0.0776304, 0.0771698, 0.0762513, 0.0748271, 0.0732985, 0.072179", \
            "0.110327, 0.109989, 0.109179, 0.107391, 0.104074, 0.09917, 0.093941" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.086839, 0.0867596, 0.0865512, 0.086021, 0.0849429, 0.0835662, 0.0825261", \
            "0.0864085, 0.0863304, 0.0861239, 0.085597, 0.0845173, 0.083135, 0.0820903", \
            "0.0859952, 0.0859166, 0.08572, 0.0852101, 0.0841482, 0.0827549, 0.0816831", \
            "0.0852602, 0.0851677, 0.0849205, 0.0844347, 0.0834927, 0.0822136, 0.0811879", \
            "0.0841067, 0.0840478, 0.0838904, 0.083502, 0.0828453, 0.0818727, 0.0810027", \
            "0.0871739, 0.0871424, 0.0870629, 0.0868607, 0.086442, 0.0857678, 0.084984", \
            "0.102007, 0.10197, 0.101888, 0.101704, 0.101369, 0.100915, 0.100181" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.025737, 0.02578, 0.0258677, 0.0259846, 0.0260497, 0.0260506, 0.026052", \
            "0.0252681, 0.0253122, 0.0254015, 0.0255232, 0.0255912, 0.025591, 0.0255891", \
            "0.0247621, 0.0248023, 0.024883, 0.025, 0.0250701, 0.0250621, 0.0250498", \
            "0.0241603, 0.0241924, 0.0242639, 0.0243719, 0.0244566, 0.0244517, 0.0244254", \
            "0.0242984, 0.0243192, 0.0243753, 0.0244835, 0.0246145, 0.0246652, 0.0246493", \
            "0.0281823, 0.0281834, 0.0281919, 0.0282343, 0.0283392, 0.0284398, 0.0284434", \
            "0.0429523, 0.0428776, 0.0427056, 0.042396, 0.0422339, 0.0421449, 0.0420874" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "-0.00526783, -0.00507349, -0.00471225, -0.0042452, -0.00386887, -0.00361573, -0.00345975", \
            "-0.00641468, -0.00619741, -0.0057717, -0.00517811, -0.00464292, -0.00427871, -0.00406624", \
            "-0.00844145, -0.00820276, -0.00771022, -0.0069291, -0.00610511, -0.00550554, -0.00516477", \
            "-0.0103108, -0.0101241, -0.00969235, -0.00886715, -0.00773371, -0.00677648, -0.00620227", \
            "-0.00944715, -0.00937889, -0.0091959, -0.00871998, -0.00779794, -0.0066805, -0.00586766", \
            "0.000157001, -2.07367e-06, -0.000362894, -0.000935723, -0.0013731, -0.00131307, -0.000967206", \
            "0.0317138, 0.0312808, 0.0302568, 0.0280993, 0.0244881, 0.020544, 0.017641" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0830698, 0.0831155, 0.0832211, 0.0833995, 0.0836388, 0.0838924, 0.0841324", \
            "0.0823474, 0.0824123, 0.0825458, 0.0827716, 0.0830598, 0.0833477, 0.0836032", \
            "0.0816536, 0.0817235, 0.0818796, 0.0821567, 0.0825158, 0.0828612, 0.0831511", \
            "0.0820575, 0.0820744, 0.0821198, 0.0822866, 0.0826298, 0.0829732, 0.0832463", \
            "0.0863246, 0.0862558, 0.0861124, 0.0858743, 0.0856382, 0.0855387, 0.0855847", \
            "0.0998276, 0.0996259, 0.099166, 0.0982312, 0.0966744, 0.0948766, 0.0935141", \
            "0.13437, 0.134039, 0.133229, 0.131398, 0.127871, 0.122471, 0.116624" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.342509, 0.349044, 0.366121, 0.410132, 0.524162, 0.823323, 1.61072", \
            "0.343844, 0.35044, 0.367558, 0.411704, 0.525788, 0.825086, 1.61249", \
            "0.349197, 0.355882, 0.372958, 0.417247, 0.531518, 0.830917, 1.61836", \
            "0.364353, 0.371123, 0.388451, 0.433103, 0.547878, 0.847506, 1.63484", \
            "0.396566, 0.403496, 0.421524, 0.467255, 0.583525, 0.883985, 1.67135", \
            "0.441629, 0.448733, 0.467131, 0.513424, 0.632833, 0.935715, 1.72324", \
            "0.494593, 0.502243, 0.521986, 0.571333, 0.693125, 0.997103, 1.78315" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.258425, 0.264431, 0.279778, 0.318806, 0.419888, 0.688201, 1.39831", \
            "0.260845, 0.266838, 0.282165, 0.321214, 0.422376, 0.690895, 1.40074", \
            "0.267315, 0.273314, 0.288666, 0.327841, 0.428988, 0.697697, 1.40721", \
            "0.286903, 0.292929, 0.308566, 0.348039, 0.449791, 0.718464, 1.42823", \
            "0.336571, 0.342931, 0.359071, 0.399727, 0.502949, 0.772112, 1.48194", \
            "0.429465, 0.43618, 0.453079, 0.494668, 0.599027, 0.870027, 1.57934", \
            "0.582056, 0.589645, 0.608738, 0.654784, 0.764728, 1.0369, 1.744" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.196361, 0.205342, 0.228146, 0.286604, 0.438308, 0.837389, 1.88956", \
            "0.196493, 0.205387, 0.228172, 0.286567, 0.438224, 0.837509, 1.88869", \
            "0.196731, 0.205468, 0.228211, 0.286553, 0.438328, 0.837551, 1.88841", \
            "0.197096, 0.205873, 0.228599, 0.286804, 0.438262, 0.8374, 1.88933", \
            "0.200732, 0.209223, 0.231405, 0.28887, 0.439233, 0.837553, 1.88953", \
            "0.189091, 0.198458, 0.222876, 0.283341, 0.437227, 0.840578, 1.8891", \
            "0.182572, 0.191288, 0.214056, 0.272374, 0.424274, 0.828777, 1.88502" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.142035, 0.150391, 0.172823, 0.231794, 0.387917, 0.800073, 1.88294", \
            "0.142073, 0.150403, 0.172758, 0.23188, 0.388037, 0.801663, 1.8846", \
            "0.142177, 0.150574, 0.172813, 0.231914, 0.387862, 0.801619, 1.88233", \
            "0.14225, 0.150716, 0.173099, 0.231833, 0.387973, 0.801035, 1.88453", \
            "0.144537, 0.152814, 0.174533, 0.232695, 0.388254, 0.801468, 1.88179", \
            "0.144416, 0.152315, 0.173906, 0.232052, 0.386767, 0.800756, 1.88517", \
            "0.159457, 0.166845, 0.186605, 0.239808, 0.387095, 0.796171, 1.87781" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0874618, 0.0934455, 0.108651, 0.14693, 0.244258, 0.495885, 1.15077", \
            "0.0899413, 0.0960584, 0.11157, 0.150425, 0.248511, 0.500575, 1.15563", \
            "0.096422, 0.102625, 0.118426, 0.158027, 0.257245, 0.510269, 1.16575", \
            "0.115428, 0.121416, 0.136959, 0.176675, 0.276765, 0.53103, 1.18751", \
            "0.153501, 0.161544, 0.181064, 0.225463, 0.324892, 0.579342, 1.23644", \
            "0.205998, 0.217471, 0.24526, 0.307845, 0.436971, 0.696927, 1.35194", \
            "0.28205, 0.298284, 0.337491, 0.426212, 0.608767, 0.957295, 1.62999" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0757656, 0.0822027, 0.0984449, 0.14063, 0.248092, 0.524092, 1.2409", \
            "0.0773845, 0.0837522, 0.100427, 0.143122, 0.251186, 0.527585, 1.24451", \
            "0.0839522, 0.0903799, 0.106665, 0.149516, 0.258136, 0.535117, 1.25217", \
            "0.104246, 0.110095, 0.125389, 0.166664, 0.274818, 0.551764, 1.26918", \
            "0.13041, 0.139202, 0.160655, 0.209919, 0.31704, 0.592424, 1.30928", \
            "0.165325, 0.176799, 0.204922, 0.269872, 0.40963, 0.693595, 1.40544", \
            "0.208871, 0.224843, 0.263535, 0.350777, 0.53426, 0.906463, 1.64166" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.072729, 0.0803653, 0.100248, 0.151882, 0.286192, 0.636243, 1.54965", \
            "0.0727269, 0.0803713, 0.100208, 0.151748, 0.286207, 0.63652, 1.54963", \
            "0.0725917, 0.0802219, 0.100142, 0.151942, 0.286217, 0.636285, 1.54936", \
            "0.0744563, 0.0815066, 0.100226, 0.151652, 0.286203, 0.636427, 1.54977", \
            "0.103494, 0.110425, 0.126942, 0.168206, 0.288963, 0.63635, 1.54924", \
            "0.164231, 0.1729, 0.193722, 0.241452, 0.350614, 0.651095, 1.54906", \
            "0.284807, 0.296958, 0.32557, 0.389924, 0.522678, 0.806354, 1.58599" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.100435, 0.110133, 0.135218, 0.198903, 0.361527, 0.780112, 1.87361", \
            "0.100193, 0.10992, 0.135104, 0.198966, 0.361568, 0.77918, 1.87384", \
            "0.099135, 0.108928, 0.134321, 0.198445, 0.361544, 0.780402, 1.87404", \
            "0.107355, 0.115536, 0.137629, 0.197259, 0.360447, 0.780793, 1.87384", \
            "0.145042, 0.155307, 0.173737, 0.223531, 0.366903, 0.780612, 1.87068", \
            "0.19119, 0.202606, 0.230774, 0.298233, 0.439482, 0.804108, 1.87358", \
            "0.298399, 0.312383, 0.345287, 0.423921, 0.601092, 0.97276, 1.92614" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.38106, 0.38771, 0.404961, 0.449128, 0.56302, 0.861478, 1.64784", \
            "0.384277, 0.391037, 0.408301, 0.452592, 0.566602, 0.865212, 1.65182", \
            "0.391748, 0.398446, 0.415865, 0.460274, 0.574406, 0.873115, 1.65979", \
            "0.403673, 0.410421, 0.427872, 0.472627, 0.587421, 0.886719, 1.6737", \
            "0.423318, 0.430316, 0.448428, 0.494252, 0.610757, 0.91159, 1.69927", \
            "0.464249, 0.471414, 0.489859, 0.53559, 0.654956, 0.957874, 1.74609", \
            "0.525178, 0.533152, 0.553539, 0.604085, 0.726809, 1.02897, 1.8133" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.25667, 0.263499, 0.280892, 0.323688, 0.430587, 0.705588, 1.42176", \
            "0.259272, 0.266145, 0.283431, 0.32625, 0.433207, 0.708182, 1.42431", \
            "0.267028, 0.274005, 0.291288, 0.334165, 0.44106, 0.716044, 1.43152", \
            "0.288726, 0.295651, 0.312981, 0.355855, 0.462905, 0.737965, 1.45408", \
            "0.343362, 0.350249, 0.367526, 0.410482, 0.517756, 0.79298, 1.50896", \
            "0.445717, 0.452811, 0.470673, 0.514369, 0.62228, 0.897863, 1.61362", \
            "0.606308, 0.614261, 0.633854, 0.680225, 0.790167, 1.066, 1.78183" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.194749, 0.203539, 0.226486, 0.285243, 0.437325, 0.83735, 1.88878", \
            "0.194548, 0.203546, 0.226534, 0.285332, 0.437512, 0.837685, 1.88876", \
            "0.194839, 0.203635, 0.226507, 0.285422, 0.437476, 0.837742, 1.88883", \
            "0.195218, 0.204043, 0.226937, 0.28562, 0.437533, 0.837736, 1.88938", \
            "0.198205, 0.207065, 0.229372, 0.287463, 0.438479, 0.83786, 1.88863", \
            "0.19159, 0.200943, 0.224576, 0.28352, 0.435855, 0.839498, 1.88876", \
            "0.190563, 0.199486, 0.221657, 0.278882, 0.427578, 0.826154, 1.88233" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.116869, 0.125164, 0.14695, 0.205707, 0.363039, 0.779243, 1.87385", \
            "0.116705, 0.124998, 0.147053, 0.205638, 0.362748, 0.780005, 1.87396", \
            "0.116849, 0.125084, 0.14705, 0.205697, 0.362978, 0.77951, 1.87064", \
            "0.116854, 0.125075, 0.146959, 0.205607, 0.363066, 0.780281, 1.8736", \
            "0.117528, 0.125698, 0.14759, 0.205991, 0.362883, 0.780639, 1.87028", \
            "0.126276, 0.133689, 0.154069, 0.210584, 0.365024, 0.780033, 1.87204", \
            "0.152542, 0.159037, 0.176483, 0.226841, 0.37306, 0.783202, 1.8712" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.103614, 0.10972, 0.12518, 0.163714, 0.261133, 0.512713, 1.16762", \
            "0.106711, 0.112928, 0.128657, 0.16771, 0.265771, 0.517814, 1.17285", \
            "0.11272, 0.11904, 0.135067, 0.174952, 0.274235, 0.527202, 1.18299", \
            "0.125088, 0.13132, 0.147264, 0.187501, 0.288085, 0.542485, 1.19923", \
            "0.149748, 0.157013, 0.175046, 0.218186, 0.319319, 0.574644, 1.23229", \
            "0.185337, 0.195316, 0.219568, 0.274667, 0.392924, 0.653708, 1.31006", \
            "0.227776, 0.241934, 0.27636, 0.354309, 0.515063, 0.829928, 1.50086" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0977468, 0.103971, 0.12003, 0.161369, 0.267562, 0.542417, 1.25689", \
            "0.099572, 0.105808, 0.121995, 0.163533, 0.269936, 0.544989, 1.25946", \
            "0.105994, 0.112232, 0.128465, 0.170169, 0.276902, 0.552224, 1.26674", \
            "0.125084, 0.131087, 0.146796, 0.187915, 0.294286, 0.569191, 1.28407", \
            "0.163144, 0.170722, 0.189573, 0.234249, 0.337869, 0.611073, 1.32417", \
            "0.215802, 0.225525, 0.249839, 0.308074, 0.437896, 0.714266, 1.42145", \
            "0.296726, 0.309505, 0.341275, 0.416245, 0.583351, 0.937847, 1.6607" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0728124, 0.0804458, 0.100216, 0.151754, 0.286255, 0.636316, 1.54946", \
            "0.0728233, 0.0804493, 0.100243, 0.151977, 0.286164, 0.636364, 1.55001", \
            "0.0728827, 0.0804761, 0.10025, 0.151915, 0.286279, 0.63653, 1.54976", \
            "0.0743707, 0.0816006, 0.100696, 0.152043, 0.286303, 0.636559, 1.54967", \
            "0.0960282, 0.102493, 0.119172, 0.16326, 0.289289, 0.636192, 1.54982", \
            "0.155635, 0.162764, 0.17994, 0.222945, 0.332674, 0.649006, 1.54971", \
            "0.279866, 0.288843, 0.310733, 0.362465, 0.479768, 0.763045, 1.5799" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.128807, 0.137954, 0.161687, 0.223711, 0.384668, 0.80114, 1.88446", \
            "0.128715, 0.137843, 0.161784, 0.223743, 0.384697, 0.801249, 1.8845", \
            "0.12791, 0.137227, 0.161272, 0.223437, 0.384661, 0.799684, 1.88442", \
            "0.131668, 0.139981, 0.162098, 0.222038, 0.384155, 0.800958, 1.88425", \
            "0.16739, 0.174142, 0.192679, 0.24408, 0.388819, 0.800344, 1.88448", \
            "0.220101, 0.230729, 0.256937, 0.320563, 0.456399, 0.820498, 1.88429", \
            "0.326131, 0.339034, 0.370242, 0.446092, 0.618609, 0.985762, 1.93437" \
          );
        }
      }
    }
  }
}
