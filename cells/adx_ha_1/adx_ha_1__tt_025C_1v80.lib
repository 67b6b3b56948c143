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
      capacitance : 0.0226205;
      direction : "input";
      fall_capacitance : 0.0226209;
      rise_capacitance : 0.0226202;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0239228;
      direction : "input";
      fall_capacitance : 0.0238883;
      rise_capacitance : 0.0239573;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.125705;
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
            "0.0594842, 0.0597844, 0.0601072, 0.0605502, 0.0608139, 0.0613616, 0.0617904", \
            "0.0586417, 0.0587176, 0.0592192, 0.059666, 0.0599512, 0.0606137, 0.0611127", \
            "0.0576953, 0.0578611, 0.0583538, 0.0587905, 0.0594277, 0.060086, 0.0607484", \
            "0.0578316, 0.0579367, 0.0585393, 0.0589853, 0.0601861, 0.0612448, 0.0622474", \
            "0.0621876, 0.0589901, 0.0624515, 0.0630076, 0.0663969, 0.0676276, 0.0689805", \
            "0.07504, 0.0697757, 0.0697401, 0.0713369, 0.0755078, 0.0761272, 0.0926464", \
            "0.102276, 0.0970336, 0.0967454, 0.107037, 0.107143, 0.107499, 0.111419" \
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
            "0.00276508, 0.00307162, 0.00314096, 0.00342029, 0.00354808, 0.00351346, 0.00361995", \
            "0.00208937, 0.00213749, 0.00241955, 0.0026976, 0.00283131, 0.00279642, 0.00290496", \
            "0.000862519, 0.000971664, 0.00122242, 0.00149194, 0.00158854, 0.00162428, 0.00174066", \
            "0.000193923, 0.000236221, 0.000384273, 0.000593219, 0.00070684, 0.000800866, 0.000949194", \
            "0.00247775, 0.00183076, 0.00245593, 0.00244708, 0.00242141, 0.00264429, 0.00285303", \
            "0.0131616, 0.0140617, 0.0138803, 0.0134429, 0.0127133, 0.0128487, 0.012582", \
            "0.0453571, 0.0452889, 0.0449239, 0.0430287, 0.0425267, 0.0423335, 0.0423444" \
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
            "0.0835245, 0.0834354, 0.0837074, 0.0841287, 0.0847806, 0.0857324, 0.0865651", \
            "0.0821526, 0.0826961, 0.0829697, 0.0833974, 0.0840712, 0.085142, 0.0860429", \
            "0.0813378, 0.081957, 0.0822119, 0.0826365, 0.083365, 0.0847386, 0.0858019", \
            "0.0811711, 0.0821717, 0.0823708, 0.0827847, 0.083672, 0.0858375, 0.0872514", \
            "0.0858363, 0.0858079, 0.0858739, 0.0864866, 0.0878793, 0.092121, 0.0939739", \
            "0.0994566, 0.0918421, 0.0916818, 0.0996502, 0.100224, 0.114866, 0.122765", \
            "0.127172, 0.134599, 0.134278, 0.134045, 0.134075, 0.143162, 0.138521" \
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
            "-0.00473368, -0.00470428, -0.00443928, -0.00410901, -0.00379305, -0.00369688, -0.00345001", \
            "-0.00614144, -0.00589818, -0.00563625, -0.00530559, -0.00498594, -0.00489075, -0.00464295", \
            "-0.00821899, -0.00798072, -0.007738, -0.00742006, -0.00708923, -0.00699079, -0.00673462", \
            "-0.0102445, -0.0100328, -0.00985902, -0.00959101, -0.00923535, -0.00911732, -0.00883602", \
            "-0.00934398, -0.00934192, -0.00928728, -0.00918411, -0.00880313, -0.00867468, -0.00832687", \
            "0.000312253, 0.00135268, 0.00121765, 7.36041e-05, 0.000218352, -0.000148095, 0.000176632", \
            "0.0334593, 0.0319813, 0.0316255, 0.0311437, 0.030713, 0.0301511, 0.0307351" \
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
            "0.120075, 0.130895, 0.154321, 0.204477, 0.322337, 0.611104, 1.34977", \
            "0.122355, 0.133114, 0.156494, 0.206668, 0.324559, 0.613258, 1.35196", \
            "0.130369, 0.141001, 0.164183, 0.214321, 0.330742, 0.621176, 1.35987", \
            "0.153024, 0.163366, 0.186168, 0.236325, 0.353177, 0.643897, 1.38275", \
            "0.19516, 0.206172, 0.23054, 0.282356, 0.399737, 0.690653, 1.42944", \
            "0.257041, 0.269389, 0.295293, 0.34959, 0.473109, 0.779002, 1.48309", \
            "0.355903, 0.370381, 0.399989, 0.459139, 0.58608, 0.894383, 1.68177" \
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
            "0.0973065, 0.107005, 0.128109, 0.17406, 0.284052, 0.566773, 1.3028", \
            "0.0997332, 0.109408, 0.130495, 0.176398, 0.28645, 0.56905, 1.30536", \
            "0.10753, 0.117121, 0.138083, 0.183984, 0.294109, 0.576646, 1.31266", \
            "0.128104, 0.13748, 0.15809, 0.203859, 0.314184, 0.597153, 1.33312", \
            "0.158145, 0.168206, 0.189974, 0.237495, 0.349056, 0.632243, 1.36911", \
            "0.196774, 0.208319, 0.232283, 0.281692, 0.395255, 0.680747, 1.41751", \
            "0.238087, 0.252188, 0.281178, 0.336878, 0.455168, 0.746005, 1.48654" \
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
            "0.0277458, 0.0362863, 0.0576409, 0.113515, 0.263241, 0.660386, 1.69839", \
            "0.0277688, 0.0362768, 0.0576466, 0.11351, 0.26334, 0.660269, 1.69773", \
            "0.0277729, 0.0363233, 0.0576575, 0.113628, 0.263343, 0.660281, 1.69712", \
            "0.0280204, 0.0366438, 0.0581039, 0.113924, 0.263316, 0.660275, 1.6974", \
            "0.0330488, 0.0419902, 0.0633665, 0.117111, 0.264067, 0.660536, 1.69782", \
            "0.0401357, 0.0492247, 0.0702683, 0.124018, 0.271025, 0.662685, 1.69847", \
            "0.053496, 0.0631505, 0.0846507, 0.136504, 0.277422, 0.668184, 1.70239" \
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
            "0.0324923, 0.0418108, 0.0652147, 0.126791, 0.292452, 0.729675, 1.87425", \
            "0.0324975, 0.0417692, 0.0651776, 0.126901, 0.292491, 0.729532, 1.87426", \
            "0.0324922, 0.0418127, 0.0652142, 0.126926, 0.292621, 0.730092, 1.87408", \
            "0.0334159, 0.0426469, 0.0659407, 0.127218, 0.292625, 0.730715, 1.87397", \
            "0.0376958, 0.0475117, 0.0708159, 0.13151, 0.294115, 0.730569, 1.8722", \
            "0.0467865, 0.0568457, 0.0798295, 0.137843, 0.299499, 0.732509, 1.87134", \
            "0.0609146, 0.0732535, 0.0981772, 0.154826, 0.311839, 0.744213, 1.87607" \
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
            "0.140582, 0.15143, 0.174927, 0.225527, 0.344198, 0.633664, 1.37304", \
            "0.14306, 0.153969, 0.177444, 0.228088, 0.34678, 0.636256, 1.3756", \
            "0.151271, 0.162121, 0.185545, 0.236169, 0.354919, 0.64446, 1.38374", \
            "0.174375, 0.185148, 0.20829, 0.258805, 0.377806, 0.667762, 1.40704", \
            "0.226261, 0.237389, 0.261077, 0.311777, 0.431094, 0.721523, 1.46131", \
            "0.306761, 0.318972, 0.344694, 0.39831, 0.521114, 0.812908, 1.51216", \
            "0.439292, 0.45403, 0.483038, 0.540369, 0.66526, 0.972097, 1.76084" \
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
            "0.110241, 0.120056, 0.141408, 0.187813, 0.298321, 0.581322, 1.31736", \
            "0.1134, 0.123193, 0.144546, 0.190957, 0.301461, 0.584587, 1.32107", \
            "0.120003, 0.129769, 0.151036, 0.197434, 0.308013, 0.591047, 1.32703", \
            "0.133894, 0.143539, 0.164583, 0.210843, 0.321504, 0.604607, 1.34107", \
            "0.156589, 0.167084, 0.189486, 0.237243, 0.348757, 0.632163, 1.36881", \
            "0.182557, 0.194783, 0.220221, 0.271683, 0.386201, 0.670938, 1.40763", \
            "0.196049, 0.210956, 0.241956, 0.30178, 0.424077, 0.71631, 1.45612" \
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
            "0.0305103, 0.0388711, 0.0595875, 0.114478, 0.263697, 0.661194, 1.6975", \
            "0.0304819, 0.038791, 0.0596252, 0.114632, 0.263798, 0.661155, 1.6974", \
            "0.0304963, 0.0389029, 0.0596283, 0.11467, 0.263963, 0.661077, 1.6976", \
            "0.0304646, 0.0389174, 0.0597817, 0.114797, 0.26392, 0.661113, 1.69915", \
            "0.0343207, 0.0427609, 0.062929, 0.116162, 0.264408, 0.661068, 1.69905", \
            "0.0422273, 0.0507561, 0.0708662, 0.123505, 0.270034, 0.662594, 1.69912", \
            "0.0556542, 0.0638883, 0.0839662, 0.134152, 0.27516, 0.667731, 1.70203" \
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
            "0.0329633, 0.042299, 0.0655916, 0.127143, 0.292562, 0.729204, 1.87388", \
            "0.0329681, 0.0423451, 0.0656545, 0.127079, 0.292388, 0.730138, 1.87276", \
            "0.0329694, 0.0423093, 0.0657675, 0.127101, 0.292311, 0.730731, 1.87417", \
            "0.0334933, 0.0427661, 0.0660415, 0.127345, 0.292841, 0.730099, 1.87425", \
            "0.0380418, 0.0478269, 0.0710658, 0.130847, 0.294067, 0.729925, 1.87277", \
            "0.0475698, 0.058155, 0.0819369, 0.140096, 0.299146, 0.732687, 1.87142", \
            "0.0631786, 0.0759048, 0.103255, 0.161173, 0.316342, 0.74469, 1.87849" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.121459;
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
            "0.0764664, 0.0766905, 0.0767353, 0.0761821, 0.0748467, 0.0726923, 0.0721336", \
            "0.0762154, 0.0764002, 0.0765325, 0.0758306, 0.0745175, 0.0724032, 0.0719366", \
            "0.0758392, 0.0760466, 0.0761294, 0.0753953, 0.0733452, 0.0720794, 0.071807", \
            "0.0754521, 0.0751623, 0.0748676, 0.074204, 0.0730897, 0.0720236, 0.0722075", \
            "0.0752022, 0.0752774, 0.0750782, 0.0746626, 0.0739095, 0.0733547, 0.0754502", \
            "0.079225, 0.0797109, 0.0803726, 0.079652, 0.0815188, 0.0822541, 0.0860218", \
            "0.0931077, 0.0863719, 0.0930472, 0.0928678, 0.0930222, 0.0925785, 0.0916348" \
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
            "0.0280112, 0.0284165, 0.0287099, 0.0282639, 0.0268973, 0.0242749, 0.0231478", \
            "0.0277274, 0.028105, 0.0285006, 0.0278212, 0.0264664, 0.0238502, 0.0227256", \
            "0.0270132, 0.0274327, 0.0277294, 0.0269825, 0.0244961, 0.0230506, 0.0219202", \
            "0.0261299, 0.0257675, 0.0254901, 0.0248312, 0.0236573, 0.0222966, 0.0211228", \
            "0.0249781, 0.0253009, 0.025136, 0.0248069, 0.0239511, 0.0227258, 0.0212909", \
            "0.0284294, 0.0272138, 0.0265468, 0.0276021, 0.0266877, 0.0262417, 0.0251542", \
            "0.041769, 0.0391872, 0.0421195, 0.0418564, 0.0409109, 0.0406663, 0.0400187" \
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
            "0.00277679, 0.0028719, 0.00308398, 0.00336653, 0.00358131, 0.00373367, 0.00387335", \
            "0.00205049, 0.0022192, 0.00251003, 0.00293817, 0.00333102, 0.00360678, 0.00380524", \
            "0.000912898, 0.00110781, 0.0014738, 0.00209764, 0.00276628, 0.00328049, 0.0036088", \
            "0.00026395, 0.000429449, 0.000751472, 0.00141243, 0.00231269, 0.00312808, 0.00366886", \
            "0.00251869, 0.00253409, 0.00259279, 0.00287749, 0.00349171, 0.00438556, 0.00511197", \
            "0.0131228, 0.0138934, 0.0133314, 0.0117387, 0.0110392, 0.0108674, 0.0108619", \
            "0.0452392, 0.0449056, 0.0437915, 0.0412831, 0.0363052, 0.0321443, 0.0295654" \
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
            "0.0594279, 0.0595104, 0.0596642, 0.0598727, 0.0598529, 0.0593273, 0.0553014", \
            "0.0584699, 0.0587071, 0.0589288, 0.0592649, 0.0593629, 0.0589201, 0.0549201", \
            "0.0576446, 0.0579184, 0.0581345, 0.0585464, 0.0587657, 0.0584384, 0.0544713", \
            "0.0577385, 0.0581735, 0.0582384, 0.0585208, 0.0586392, 0.0583654, 0.0543934", \
            "0.0621285, 0.0619904, 0.0616113, 0.0616369, 0.0609578, 0.0603572, 0.0560701", \
            "0.0749871, 0.0693594, 0.0682988, 0.0733588, 0.0719697, 0.0703483, 0.0619777", \
            "0.102246, 0.0968634, 0.0958652, 0.093136, 0.101167, 0.0953456, 0.0909912" \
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
            "0.0872553, 0.0878581, 0.0881659, 0.0877376, 0.0864138, 0.0838708, 0.0835423", \
            "0.0870447, 0.0875213, 0.0878838, 0.08726, 0.0859518, 0.0834453, 0.0832178", \
            "0.0867651, 0.0871915, 0.087429, 0.0867562, 0.0844057, 0.0830725, 0.0830702", \
            "0.086002, 0.0856257, 0.0853603, 0.0848136, 0.0837256, 0.0827123, 0.0831742", \
            "0.0843365, 0.0844507, 0.0842709, 0.0838541, 0.0831656, 0.0828587, 0.0845469", \
            "0.0876094, 0.0881086, 0.0875696, 0.0881297, 0.0902516, 0.0912857, 0.0955417", \
            "0.10254, 0.1026, 0.102519, 0.102345, 0.10255, 0.102198, 0.101104" \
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
            "0.0262845, 0.0265948, 0.0270122, 0.0272731, 0.0272273, 0.0264318, 0.0260643", \
            "0.0259067, 0.0262057, 0.0267084, 0.0268113, 0.0267689, 0.0259697, 0.0255957", \
            "0.0253054, 0.0256373, 0.0260884, 0.0261366, 0.0253891, 0.0252987, 0.0249083", \
            "0.024681, 0.0245651, 0.0246101, 0.024698, 0.0247133, 0.024554, 0.024204", \
            "0.0245505, 0.0246709, 0.0247005, 0.0247528, 0.0248504, 0.0246922, 0.0243236", \
            "0.0283326, 0.0272442, 0.0282247, 0.0277787, 0.0273018, 0.0277002, 0.0275472", \
            "0.0431202, 0.0432713, 0.0431244, 0.0428666, 0.0422375, 0.0422891, 0.0424738" \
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
            "-0.004693, -0.00454718, -0.00426679, -0.0039255, -0.00358139, -0.00337373, -0.00313287", \
            "-0.00608023, -0.00569281, -0.00534424, -0.0048687, -0.00436073, -0.00403983, -0.00374003", \
            "-0.00814547, -0.00773236, -0.00730931, -0.0066327, -0.00582964, -0.00526944, -0.00484277", \
            "-0.0101682, -0.00984958, -0.00936602, -0.00860252, -0.00747543, -0.00655563, -0.00588951", \
            "-0.00929543, -0.00923494, -0.00896983, -0.00853988, -0.00765805, -0.00648985, -0.00557601", \
            "0.000294328, 0.000201018, -0.000142627, -0.000604121, -0.00103098, -0.00127343, -0.000746283", \
            "0.0321958, 0.0334361, 0.0324055, 0.0301441, 0.0247974, 0.0209126, 0.018352" \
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
            "0.0835064, 0.083514, 0.0835416, 0.0835511, 0.0837562, 0.083114, 0.0792267", \
            "0.082109, 0.0828029, 0.0828616, 0.0829168, 0.0831729, 0.0825484, 0.0786568", \
            "0.0812925, 0.0821017, 0.0821809, 0.0822772, 0.082607, 0.0820072, 0.0781156", \
            "0.0810626, 0.0820902, 0.0823475, 0.0823356, 0.0826356, 0.0819688, 0.0780336", \
            "0.0857843, 0.0856022, 0.0860269, 0.0854441, 0.0846407, 0.0841115, 0.0798684", \
            "0.0994284, 0.0996209, 0.0991168, 0.0983608, 0.0967687, 0.0918923, 0.0865341", \
            "0.134998, 0.119579, 0.118464, 0.115079, 0.127725, 0.12218, 0.116796" \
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
            "0.342271, 0.348952, 0.366044, 0.410096, 0.524025, 0.820396, 1.57747", \
            "0.343667, 0.35043, 0.3675, 0.41159, 0.525649, 0.822118, 1.57924", \
            "0.349007, 0.355688, 0.372914, 0.41715, 0.531224, 0.827945, 1.58525", \
            "0.364302, 0.371019, 0.388339, 0.432923, 0.547513, 0.844582, 1.60152", \
            "0.396292, 0.403347, 0.421327, 0.467061, 0.583144, 0.880766, 1.62707", \
            "0.441389, 0.448602, 0.467039, 0.513181, 0.63158, 0.928945, 1.67539", \
            "0.49434, 0.502089, 0.521861, 0.571242, 0.692949, 0.99676, 1.78203" \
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
            "0.258425, 0.264401, 0.279736, 0.318766, 0.419791, 0.688238, 1.39804", \
            "0.260848, 0.266803, 0.282187, 0.321257, 0.422376, 0.690894, 1.40077", \
            "0.267317, 0.273281, 0.288697, 0.327834, 0.429036, 0.697654, 1.40755", \
            "0.286883, 0.292938, 0.30852, 0.348043, 0.449787, 0.71848, 1.42769", \
            "0.336535, 0.342946, 0.35909, 0.399741, 0.50294, 0.772075, 1.48163", \
            "0.429489, 0.436183, 0.453081, 0.494712, 0.599, 0.869908, 1.57953", \
            "0.582044, 0.589666, 0.608769, 0.654787, 0.764689, 1.0369, 1.74358" \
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
            "0.415362, 0.205347, 0.228129, 0.286711, 0.438208, 0.837522, 1.88943", \
            "0.196487, 0.205298, 0.228111, 0.286652, 0.438234, 0.837604, 1.88937", \
            "0.19654, 0.205439, 0.228185, 0.286711, 0.438253, 0.837571, 1.8892", \
            "0.196998, 0.205732, 0.228577, 0.286848, 0.438359, 0.837406, 1.88938", \
            "0.200664, 0.209249, 0.231451, 0.288846, 0.439229, 0.837865, 1.88918", \
            "0.188954, 0.198212, 0.222871, 0.283518, 0.43709, 0.840182, 1.88909", \
            "0.182424, 0.190987, 0.213875, 0.272285, 0.424131, 0.828812, 1.88408" \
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
            "0.142037, 0.150424, 0.17275, 0.231665, 0.387728, 0.800387, 1.8851", \
            "0.142075, 0.15041, 0.172816, 0.231806, 0.388036, 0.801678, 1.88439", \
            "0.142176, 0.150438, 0.172871, 0.231913, 0.387547, 0.801784, 1.8845", \
            "0.142229, 0.150639, 0.172875, 0.231915, 0.387994, 0.801777, 1.88257", \
            "0.144472, 0.152738, 0.174574, 0.232696, 0.388256, 0.801134, 1.88241", \
            "0.144393, 0.152268, 0.173934, 0.231945, 0.386866, 0.800462, 1.88249", \
            "0.159499, 0.166859, 0.186545, 0.239802, 0.387566, 0.796127, 1.87864" \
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
            "0.0874538, 0.0934417, 0.10865, 0.146918, 0.244259, 0.495828, 1.15075", \
            "0.0899431, 0.0960576, 0.11157, 0.150426, 0.248511, 0.500595, 1.15583", \
            "0.0964219, 0.102624, 0.118436, 0.158027, 0.257245, 0.51027, 1.16591", \
            "0.11543, 0.121406, 0.136955, 0.176664, 0.27675, 0.531025, 1.1875", \
            "0.153496, 0.161544, 0.181066, 0.225463, 0.324895, 0.579326, 1.2367", \
            "0.205994, 0.217474, 0.245245, 0.307841, 0.436973, 0.696993, 1.35214", \
            "0.282049, 0.298286, 0.337491, 0.426275, 0.608752, 0.957149, 1.62983" \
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
            "0.0758068, 0.0821349, 0.0981791, 0.139589, 0.245885, 0.519516, 1.21952", \
            "0.0774597, 0.0838002, 0.100197, 0.1421, 0.248948, 0.522901, 1.22351", \
            "0.0840556, 0.0903278, 0.106527, 0.148562, 0.255916, 0.530379, 1.23063", \
            "0.10431, 0.110126, 0.125317, 0.166051, 0.272798, 0.547389, 1.24733", \
            "0.130389, 0.139157, 0.160534, 0.209612, 0.3157, 0.588026, 1.28669", \
            "0.165219, 0.176677, 0.204786, 0.269663, 0.409196, 0.692685, 1.37894", \
            "0.20837, 0.224494, 0.263423, 0.350644, 0.534011, 0.905629, 1.64019" \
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
            "0.0727389, 0.0803781, 0.100228, 0.151915, 0.286173, 0.63645, 1.54977", \
            "0.0727262, 0.080372, 0.100255, 0.151753, 0.286096, 0.636184, 1.54968", \
            "0.0726346, 0.0802233, 0.100199, 0.15195, 0.286217, 0.636373, 1.54965", \
            "0.0744471, 0.0814579, 0.100217, 0.151657, 0.286206, 0.63626, 1.55024", \
            "0.103592, 0.110539, 0.126971, 0.168206, 0.288962, 0.636317, 1.5495", \
            "0.164351, 0.172883, 0.193551, 0.241512, 0.350569, 0.651222, 1.5496", \
            "0.284988, 0.296966, 0.32557, 0.389879, 0.522647, 0.806646, 1.58629" \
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
            "0.0985092, 0.10802, 0.132756, 0.196367, 0.358987, 0.77881, 1.87152", \
            "0.0982881, 0.107875, 0.132713, 0.196251, 0.359156, 0.779044, 1.87005", \
            "0.09745, 0.107113, 0.132068, 0.196173, 0.359286, 0.779065, 1.87137", \
            "0.106172, 0.114133, 0.13587, 0.195258, 0.358982, 0.779857, 1.87105", \
            "0.144436, 0.154611, 0.172973, 0.222359, 0.366, 0.779279, 1.87311", \
            "0.190853, 0.202423, 0.230535, 0.297477, 0.438489, 0.80233, 1.87293", \
            "0.299139, 0.313307, 0.345462, 0.423936, 0.600433, 0.97225, 1.92275" \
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
            "0.379688, 0.387177, 0.404886, 0.449088, 0.562991, 0.859553, 1.61369", \
            "0.383412, 0.390659, 0.408264, 0.452557, 0.566566, 0.863284, 1.61752", \
            "0.390874, 0.398196, 0.415769, 0.460216, 0.573541, 0.87111, 1.62548", \
            "0.402751, 0.409057, 0.426513, 0.471443, 0.586288, 0.883259, 1.63909", \
            "0.421752, 0.429112, 0.447212, 0.493096, 0.609746, 0.907913, 1.66322", \
            "0.463794, 0.470835, 0.489271, 0.535084, 0.653593, 0.950939, 1.6961", \
            "0.525009, 0.533127, 0.55355, 0.60397, 0.726768, 1.02877, 1.81272" \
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
            "0.256723, 0.263553, 0.280876, 0.323707, 0.430624, 0.705568, 1.4214", \
            "0.259238, 0.26606, 0.283433, 0.326282, 0.433209, 0.70817, 1.42405", \
            "0.2671, 0.273889, 0.291288, 0.334157, 0.441142, 0.716075, 1.43149", \
            "0.288745, 0.29569, 0.312984, 0.355881, 0.462958, 0.737979, 1.45346", \
            "0.343376, 0.350247, 0.367527, 0.410479, 0.517752, 0.792955, 1.50882", \
            "0.445716, 0.452802, 0.47066, 0.514406, 0.622293, 0.897896, 1.61393", \
            "0.606313, 0.614203, 0.633773, 0.680204, 0.790172, 1.06575, 1.78138" \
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
            "0.19457, 0.203652, 0.226345, 0.285295, 0.437351, 0.836895, 1.88864", \
            "0.194773, 0.203658, 0.226556, 0.285282, 0.437472, 0.837418, 1.8893", \
            "0.194607, 0.203652, 0.226537, 0.285414, 0.437575, 0.837404, 1.88931", \
            "0.195141, 0.204167, 0.226985, 0.285726, 0.43767, 0.837756, 1.88923", \
            "0.198467, 0.207181, 0.22944, 0.287548, 0.438436, 0.8375, 1.8893", \
            "0.1918, 0.201276, 0.224455, 0.283599, 0.435901, 0.839295, 1.88923", \
            "0.19062, 0.199427, 0.221776, 0.278959, 0.427443, 0.826002, 1.88213" \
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
            "0.116704, 0.125055, 0.147057, 0.205726, 0.362755, 0.780429, 1.87383", \
            "0.116847, 0.125155, 0.147083, 0.205726, 0.362729, 0.779282, 1.87416", \
            "0.116815, 0.125153, 0.14705, 0.205674, 0.362723, 0.77929, 1.87055", \
            "0.116857, 0.125071, 0.146943, 0.205702, 0.362613, 0.779519, 1.87169", \
            "0.117535, 0.125706, 0.147589, 0.205982, 0.362976, 0.780722, 1.87104", \
            "0.126276, 0.133662, 0.154163, 0.210459, 0.364989, 0.780791, 1.87045", \
            "0.152479, 0.159107, 0.176909, 0.226848, 0.372825, 0.782772, 1.87323" \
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
            "0.103615, 0.109713, 0.125178, 0.163716, 0.261131, 0.512735, 1.16761", \
            "0.106711, 0.11293, 0.128648, 0.167714, 0.265771, 0.517917, 1.17294", \
            "0.112715, 0.119037, 0.135065, 0.174949, 0.27421, 0.527249, 1.1829", \
            "0.125085, 0.131308, 0.147262, 0.1875, 0.288076, 0.542592, 1.1992", \
            "0.149759, 0.157012, 0.17504, 0.218189, 0.31933, 0.574626, 1.2323", \
            "0.185339, 0.19532, 0.219568, 0.274667, 0.392923, 0.653701, 1.31002", \
            "0.227777, 0.241934, 0.27635, 0.354304, 0.51507, 0.829939, 1.50085" \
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
            "0.0977509, 0.103964, 0.120031, 0.161352, 0.267577, 0.540088, 1.23754", \
            "0.0995402, 0.105798, 0.121988, 0.163514, 0.269943, 0.542524, 1.24055", \
            "0.105963, 0.11222, 0.12845, 0.170149, 0.276844, 0.549683, 1.24749", \
            "0.125026, 0.131045, 0.146767, 0.187885, 0.294164, 0.566827, 1.26436", \
            "0.163135, 0.170706, 0.189553, 0.234225, 0.337427, 0.608098, 1.30388", \
            "0.215827, 0.225515, 0.249836, 0.308057, 0.43789, 0.709699, 1.39803", \
            "0.29673, 0.309498, 0.341241, 0.41627, 0.583325, 0.937787, 1.66033" \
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
            "0.0728264, 0.0804644, 0.100233, 0.151757, 0.286314, 0.636219, 1.54991", \
            "0.0728356, 0.0804494, 0.100213, 0.151895, 0.286166, 0.636499, 1.55003", \
            "0.0728169, 0.0804756, 0.100258, 0.151975, 0.286068, 0.636359, 1.55006", \
            "0.0743927, 0.0815965, 0.100758, 0.151948, 0.28627, 0.636176, 1.54988", \
            "0.0961437, 0.102518, 0.119154, 0.163218, 0.289304, 0.63636, 1.54944", \
            "0.155568, 0.162652, 0.179942, 0.222937, 0.332653, 0.648972, 1.55004", \
            "0.280347, 0.288881, 0.310709, 0.362464, 0.479777, 0.76305, 1.5801" \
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
            "0.128796, 0.137881, 0.161786, 0.223644, 0.384672, 0.80082, 1.88149", \
            "0.128665, 0.137776, 0.161758, 0.223884, 0.384587, 0.800654, 1.88453", \
            "0.127912, 0.1372, 0.161227, 0.223651, 0.384546, 0.801019, 1.8842", \
            "0.131675, 0.139879, 0.162098, 0.222028, 0.383691, 0.800888, 1.88422", \
            "0.167408, 0.174122, 0.192541, 0.244242, 0.38919, 0.800602, 1.88457", \
            "0.220014, 0.230712, 0.257182, 0.320694, 0.456731, 0.823088, 1.88447", \
            "0.326371, 0.33882, 0.370598, 0.446026, 0.61879, 0.98511, 1.9326" \
          );
        }
      }
    }
  }
}
