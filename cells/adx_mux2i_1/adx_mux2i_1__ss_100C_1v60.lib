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
  cell ("adx_mux2i_1") {
    area : 22.5216;
    cell_footprint : "adx_mux2i";
    cell_leakage_power : 15.9924;
    leakage_power () {
      value : 0.0477763;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 15.997;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 0.0449378;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 31.9523;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 16.0035;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 15.9941;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 15.9753;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 31.9245;
      when : "A0&A1&S";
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
    pin ("A0") {
      capacitance : 0.0103808;
      direction : "input";
      fall_capacitance : 0.0103845;
      rise_capacitance : 0.0103771;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.0102182;
      direction : "input";
      fall_capacitance : 0.0102197;
      rise_capacitance : 0.0102167;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.00838383;
      direction : "input";
      fall_capacitance : 0.00838384;
      rise_capacitance : 0.00838382;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!A1&!S) | (!A0&!A1&S) | (!A0&A1&!S) | (A0&!A1&S)";
      max_capacitance : 0.0835295;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A0";
        when : "!A1&!S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00867634, -0.00868553, -0.0086338, -0.00847795, -0.00830044, -0.00819431, -0.00815488", \
            "-0.00866871, -0.00869948, -0.00865347, -0.00849872, -0.00831463, -0.00820155, -0.0081582", \
            "-0.00872269, -0.0087573, -0.00874273, -0.00859745, -0.00838436, -0.00823759, -0.0081744", \
            "-0.008272, -0.00840013, -0.00856376, -0.00861694, -0.00847723, -0.0083048, -0.0082086", \
            "-0.00512135, -0.00545874, -0.00608697, -0.00693063, -0.00759777, -0.00792115, -0.0080564", \
            "0.00393476, 0.00343724, 0.00236573, 0.000409258, -0.00228917, -0.00476747, -0.00642912", \
            "0.0290295, 0.0283476, 0.0268217, 0.0237185, 0.0182619, 0.0107216, 0.00328591" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0148106, 0.0148445, 0.0149599, 0.0152409, 0.0156024, 0.0158615, 0.0159891", \
            "0.0147962, 0.0148457, 0.0149581, 0.0152322, 0.0155919, 0.0158551, 0.015987", \
            "0.0148484, 0.0148756, 0.014966, 0.0151938, 0.0155305, 0.0158119, 0.015966", \
            "0.0154024, 0.0153705, 0.0153289, 0.0153307, 0.0154671, 0.0157087, 0.0159027", \
            "0.0179077, 0.0177466, 0.0174548, 0.0170081, 0.0164835, 0.016124, 0.0160299", \
            "0.0262882, 0.025935, 0.0252319, 0.0240742, 0.0223706, 0.0202029, 0.0182574", \
            "0.0513296, 0.0508636, 0.0498095, 0.0476977, 0.0441304, 0.0388371, 0.0319214" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00867447, -0.00868233, -0.00863066, -0.00847486, -0.0082974, -0.00819114, -0.00815166", \
            "-0.00866466, -0.00869612, -0.00865048, -0.00849559, -0.00831147, -0.00819836, -0.00815497", \
            "-0.00871926, -0.00875403, -0.00873926, -0.00859397, -0.00838114, -0.00823437, -0.00817118", \
            "-0.00826906, -0.00839719, -0.00856078, -0.00861378, -0.00847402, -0.00830157, -0.00820533", \
            "-0.00511876, -0.00545584, -0.00608406, -0.00692772, -0.00759469, -0.00791822, -0.00805311", \
            "0.0039385, 0.00343955, 0.00236846, 0.000413046, -0.00228623, -0.00476527, -0.00642554", \
            "0.0290314, 0.0283494, 0.0268235, 0.0237204, 0.0182642, 0.0107246, 0.0032856" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0148103, 0.0148419, 0.0149569, 0.0152375, 0.0155993, 0.0158584, 0.0159862", \
            "0.0147922, 0.0148426, 0.0149548, 0.0152292, 0.0155887, 0.0158519, 0.015984", \
            "0.0148458, 0.0148721, 0.014963, 0.0151906, 0.0155272, 0.0158086, 0.0159627", \
            "0.0153993, 0.0153664, 0.0153254, 0.0153272, 0.0154638, 0.0157055, 0.0158996", \
            "0.0179052, 0.0177429, 0.0174523, 0.0170051, 0.0164799, 0.0161216, 0.0160266", \
            "0.0262828, 0.0259323, 0.0252298, 0.0240712, 0.0223675, 0.0201994, 0.0182568", \
            "0.0513251, 0.05086, 0.0498049, 0.0476937, 0.0441264, 0.0388334, 0.0319179" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00483768, -0.00484347, -0.00479301, -0.00465072, -0.00449505, -0.00440511, -0.00437422", \
            "-0.00483601, -0.00485961, -0.00481539, -0.00467312, -0.00450942, -0.00441247, -0.00437751", \
            "-0.00485835, -0.00489681, -0.00489074, -0.004762, -0.00457251, -0.00444469, -0.00439204", \
            "-0.00418522, -0.00433819, -0.00454536, -0.00465957, -0.00458871, -0.00447304, -0.00440875", \
            "-0.000877937, -0.00122097, -0.00187581, -0.00279298, -0.00356244, -0.00398972, -0.00420401", \
            "0.00819324, 0.00770842, 0.00666206, 0.00470254, 0.00192406, -0.000677605, -0.00246047", \
            "0.0333639, 0.032681, 0.0311598, 0.0280814, 0.0226383, 0.0150148, 0.00743505" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0108431, 0.0109771, 0.0112586, 0.0116546, 0.0119766, 0.0121494, 0.0122226", \
            "0.0108278, 0.0109696, 0.0112392, 0.0116253, 0.0119537, 0.0121374, 0.0122176", \
            "0.0108757, 0.0109728, 0.0111741, 0.0114979, 0.0118391, 0.0120727, 0.0121885", \
            "0.0113342, 0.0113304, 0.0113483, 0.0114416, 0.0116574, 0.011923, 0.0121098", \
            "0.013501, 0.0133655, 0.0131274, 0.012774, 0.01239, 0.0121738, 0.0121631", \
            "0.0215243, 0.0212083, 0.0205714, 0.0195007, 0.017919, 0.0159431, 0.0141944", \
            "0.0464579, 0.046008, 0.044994, 0.0429754, 0.0395277, 0.0343562, 0.027618" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A0&S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.0048391, -0.00484486, -0.00479411, -0.00465175, -0.00449577, -0.0044059, -0.00437492", \
            "-0.00483727, -0.00486119, -0.00481678, -0.00467428, -0.00451035, -0.00441326, -0.00437823", \
            "-0.00486005, -0.0048985, -0.00489224, -0.00476323, -0.00457349, -0.00444553, -0.00439276", \
            "-0.00418633, -0.00433931, -0.00454637, -0.00466051, -0.00458953, -0.00447379, -0.00440946", \
            "-0.000878745, -0.00122171, -0.00187473, -0.00279413, -0.0035631, -0.00399068, -0.00420419", \
            "0.00819222, 0.00770673, 0.00666043, 0.00470105, 0.00192344, -0.000673558, -0.00246116", \
            "0.0333603, 0.032678, 0.0311563, 0.0280779, 0.0226346, 0.0150123, 0.0074328" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0108434, 0.0109778, 0.0112592, 0.0116553, 0.0119774, 0.0121502, 0.0122233", \
            "0.0108281, 0.0109702, 0.0112399, 0.0116261, 0.0119545, 0.0121382, 0.0122182", \
            "0.010876, 0.0109733, 0.011175, 0.0114984, 0.01184, 0.0120735, 0.0121894", \
            "0.0113346, 0.0113312, 0.011349, 0.0114423, 0.0116581, 0.0119238, 0.0121107", \
            "0.0135017, 0.0133674, 0.0131281, 0.0127746, 0.0123907, 0.012174, 0.0121638", \
            "0.0215235, 0.0212083, 0.0205717, 0.019501, 0.0179187, 0.0159426, 0.0141987", \
            "0.0464558, 0.0460044, 0.0449922, 0.0429739, 0.0395269, 0.0343548, 0.0276181" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00628998, -0.00635421, -0.00639626, -0.00630523, -0.00609836, -0.00593416, -0.00585716", \
            "-0.00658037, -0.00667321, -0.00671347, -0.00662149, -0.00641704, -0.00625378, -0.00617767", \
            "-0.00708657, -0.00714938, -0.00718515, -0.00709457, -0.00689513, -0.0067347, -0.00665772", \
            "-0.00728033, -0.00733635, -0.00737078, -0.00729339, -0.00710524, -0.00693917, -0.00685334", \
            "-0.00599821, -0.00607752, -0.00615701, -0.00613281, -0.00596039, -0.00576197, -0.00563705", \
            "-0.000199625, -0.000298642, -0.000423594, -0.000460452, -0.000336163, -0.000141056, 1.39272e-05", \
            "0.0185067, 0.0183654, 0.0181599, 0.0180085, 0.0180295, 0.0181618, 0.0183126" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0267309, 0.0267463, 0.0268071, 0.0269789, 0.0272605, 0.0275342, 0.027701", \
            "0.0264595, 0.0265194, 0.0265805, 0.0267536, 0.027036, 0.0273103, 0.0274776", \
            "0.0262818, 0.0262995, 0.0263622, 0.0265392, 0.0268213, 0.0270928, 0.0272618", \
            "0.026534, 0.0265477, 0.0266061, 0.0267814, 0.0270583, 0.0273204, 0.0274901", \
            "0.0284452, 0.028442, 0.0284713, 0.0285987, 0.0288369, 0.0290829, 0.0292598", \
            "0.0349237, 0.0349031, 0.0348932, 0.0349509, 0.0351249, 0.0353387, 0.0354966", \
            "0.0544376, 0.054376, 0.0542832, 0.0542027, 0.0542209, 0.0543409, 0.0544876" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.00690917, 0.00689301, 0.00694247, 0.00711259, 0.00729515, 0.00741024, 0.00746668", \
            "0.00670481, 0.00665012, 0.0066966, 0.00686569, 0.0070515, 0.00715603, 0.00719228", \
            "0.00650843, 0.00648147, 0.00651916, 0.00668151, 0.00687319, 0.00698801, 0.00703148", \
            "0.00685176, 0.00681342, 0.00681497, 0.0069498, 0.00716497, 0.00732811, 0.00740364", \
            "0.00935523, 0.00922941, 0.00906578, 0.009005, 0.00912012, 0.00931905, 0.00941436", \
            "0.0173826, 0.0171391, 0.0167178, 0.0162335, 0.0161197, 0.0158632, 0.0168603", \
            "0.0411531, 0.0407303, 0.039873, 0.0385071, 0.0370494, 0.0361809, 0.0355046" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.00797867, 0.00812623, 0.00843907, 0.00886875, 0.00918187, 0.00932351, 0.00937399", \
            "0.00762324, 0.00777002, 0.00808174, 0.00851556, 0.00883434, 0.00897636, 0.00902606", \
            "0.00714882, 0.00728499, 0.00756918, 0.00798467, 0.00832977, 0.00849562, 0.00855325", \
            "0.00720694, 0.00727234, 0.00743178, 0.00773561, 0.00810487, 0.00836206, 0.00847528", \
            "0.00924583, 0.00923093, 0.00923294, 0.00931733, 0.00954293, 0.00981991, 0.0100044", \
            "0.0167289, 0.0166266, 0.0164532, 0.0162277, 0.0160552, 0.0160979, 0.0162143", \
            "0.0390122, 0.0387723, 0.0383628, 0.0377422, 0.0369375, 0.0361948, 0.0357983" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A1&!S";
        sdf_cond : "!A1&!S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.170532, 0.185557, 0.216414, 0.274991, 0.387562, 0.631346, 1.23096", \
            "0.169659, 0.184703, 0.215554, 0.274168, 0.386792, 0.630625, 1.23035", \
            "0.173542, 0.188487, 0.219288, 0.278024, 0.39097, 0.634956, 1.23481", \
            "0.207289, 0.222606, 0.254031, 0.314043, 0.428519, 0.673343, 1.27342", \
            "0.25875, 0.284125, 0.33517, 0.425701, 0.567447, 0.819592, 1.41919", \
            "0.285565, 0.322838, 0.401599, 0.551957, 0.807284, 1.20297, 1.85018", \
            "0.257497, 0.308786, 0.421581, 0.645614, 1.05524, 1.74508, 2.84213" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.16349, 0.178157, 0.209765, 0.277707, 0.434918, 0.827765, 1.83059", \
            "0.165846, 0.180738, 0.212326, 0.280196, 0.437396, 0.830211, 1.83263", \
            "0.176557, 0.191164, 0.222578, 0.290149, 0.447202, 0.839767, 1.84312", \
            "0.218238, 0.232785, 0.263774, 0.330072, 0.48579, 0.877955, 1.88114", \
            "0.297008, 0.319122, 0.366088, 0.456872, 0.623854, 1.01184, 2.01304", \
            "0.405738, 0.439355, 0.510817, 0.653675, 0.929612, 1.42361, 2.41725", \
            "0.579949, 0.632901, 0.74579, 0.968068, 1.38682, 2.16925, 3.55634" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0535187, 0.063652, 0.0858552, 0.133539, 0.245668, 0.537402, 1.32044", \
            "0.0535997, 0.0637659, 0.0859384, 0.13358, 0.245721, 0.537745, 1.31987", \
            "0.0538555, 0.0641656, 0.0864708, 0.134173, 0.245968, 0.537299, 1.31978", \
            "0.0644371, 0.073621, 0.0938999, 0.139606, 0.248862, 0.538314, 1.32075", \
            "0.135932, 0.150783, 0.177889, 0.219731, 0.298158, 0.55147, 1.32071", \
            "0.26852, 0.295557, 0.347184, 0.435798, 0.565472, 0.779349, 1.38359", \
            "0.563815, 0.606284, 0.690275, 0.847567, 1.10169, 1.48275, 2.12013" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0581272, 0.0716684, 0.104214, 0.187957, 0.413872, 1.00931, 2.53936", \
            "0.0579599, 0.0715636, 0.104106, 0.187743, 0.413916, 1.0073, 2.53904", \
            "0.0583459, 0.0717631, 0.104334, 0.18787, 0.413965, 1.00781, 2.5395", \
            "0.0620005, 0.0752799, 0.107464, 0.189657, 0.414226, 1.00779, 2.53649", \
            "0.101757, 0.121909, 0.165009, 0.246388, 0.438415, 1.00903, 2.53913", \
            "0.194746, 0.222223, 0.285452, 0.419923, 0.677563, 1.16, 2.54849", \
            "0.427571, 0.467336, 0.560338, 0.753971, 1.13499, 1.85384, 3.10797" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&!S";
        sdf_cond : "A1&!S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.170645, 0.185647, 0.216494, 0.275073, 0.387638, 0.631376, 1.23095", \
            "0.169726, 0.184788, 0.215633, 0.274239, 0.386865, 0.630671, 1.23038", \
            "0.173603, 0.18851, 0.219301, 0.278072, 0.39102, 0.634979, 1.23485", \
            "0.207307, 0.222605, 0.254043, 0.314074, 0.428528, 0.673325, 1.27335", \
            "0.258724, 0.284282, 0.335171, 0.425679, 0.567415, 0.819567, 1.4191", \
            "0.2857, 0.322867, 0.401721, 0.551911, 0.807209, 1.20295, 1.85006", \
            "0.257144, 0.308458, 0.421164, 0.645164, 1.05478, 1.74471, 2.84094" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.163535, 0.178158, 0.209785, 0.277742, 0.435001, 0.827797, 1.83061", \
            "0.165817, 0.180713, 0.212324, 0.280255, 0.43749, 0.830356, 1.83296", \
            "0.176555, 0.19117, 0.222616, 0.29022, 0.447299, 0.84001, 1.84314", \
            "0.218207, 0.232778, 0.263796, 0.33016, 0.485844, 0.878052, 1.88144", \
            "0.297018, 0.319167, 0.366114, 0.456921, 0.623982, 1.01228, 2.01306", \
            "0.405944, 0.439648, 0.510926, 0.653793, 0.929712, 1.42375, 2.41763", \
            "0.5803, 0.633385, 0.746123, 0.968431, 1.387, 2.1696, 3.55669" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0534849, 0.063653, 0.0858588, 0.133568, 0.245754, 0.537296, 1.32037", \
            "0.0536057, 0.0637232, 0.0859395, 0.133588, 0.245707, 0.537703, 1.31942", \
            "0.0538867, 0.0642004, 0.0864448, 0.134201, 0.24595, 0.537266, 1.32034", \
            "0.0644284, 0.0736233, 0.0939098, 0.139496, 0.248861, 0.538268, 1.32065", \
            "0.136063, 0.150511, 0.177866, 0.21972, 0.298273, 0.551266, 1.32077", \
            "0.270626, 0.295761, 0.346931, 0.436367, 0.565427, 0.779682, 1.38404", \
            "0.564324, 0.606531, 0.690298, 0.847442, 1.10158, 1.48274, 2.12059" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0580151, 0.0716966, 0.104307, 0.187712, 0.413876, 1.0091, 2.53959", \
            "0.0580035, 0.0717341, 0.104314, 0.187911, 0.413871, 1.00677, 2.53704", \
            "0.0583503, 0.0717011, 0.104173, 0.18796, 0.413882, 1.00657, 2.53916", \
            "0.0618583, 0.0754942, 0.107239, 0.189974, 0.41421, 1.00784, 2.53711", \
            "0.101306, 0.121951, 0.164961, 0.246425, 0.438517, 1.00931, 2.53947", \
            "0.192789, 0.221885, 0.285506, 0.419633, 0.677842, 1.15932, 2.55018", \
            "0.427472, 0.466655, 0.560321, 0.753931, 1.13388, 1.85389, 3.10631" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A0&S";
        sdf_cond : "!A0&S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.161294, 0.176501, 0.207566, 0.266188, 0.378687, 0.62236, 1.22203", \
            "0.158667, 0.173973, 0.205023, 0.263756, 0.376337, 0.620064, 1.21956", \
            "0.159412, 0.174602, 0.205969, 0.265156, 0.37828, 0.622224, 1.22198", \
            "0.185712, 0.203008, 0.236899, 0.29912, 0.414888, 0.660042, 1.25993", \
            "0.214288, 0.242214, 0.299045, 0.399435, 0.550639, 0.80569, 1.40527", \
            "0.222247, 0.260623, 0.342001, 0.501116, 0.772825, 1.18261, 1.83533", \
            "0.181514, 0.234182, 0.348044, 0.575074, 0.994468, 1.70753, 2.81901" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.111533, 0.123972, 0.151999, 0.215988, 0.371048, 0.762756, 1.76416", \
            "0.116316, 0.128863, 0.156783, 0.220722, 0.375812, 0.767659, 1.77024", \
            "0.132564, 0.144679, 0.172119, 0.235489, 0.39083, 0.783194, 1.78554", \
            "0.178943, 0.19244, 0.220387, 0.2828, 0.436873, 0.829518, 1.832", \
            "0.245286, 0.267185, 0.314444, 0.408459, 0.581667, 0.970729, 1.97213", \
            "0.338368, 0.372185, 0.444852, 0.591705, 0.875895, 1.38195, 2.37881", \
            "0.498598, 0.553013, 0.668421, 0.895317, 1.32129, 2.1137, 3.51381" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0539763, 0.0643048, 0.0864678, 0.134218, 0.245772, 0.537521, 1.31961", \
            "0.054207, 0.0644389, 0.0866878, 0.134333, 0.246047, 0.537917, 1.32056", \
            "0.0550401, 0.0656923, 0.0878708, 0.135208, 0.246235, 0.537774, 1.3206", \
            "0.0748874, 0.0837939, 0.10236, 0.144386, 0.250971, 0.539184, 1.3207", \
            "0.14559, 0.163255, 0.19463, 0.239695, 0.312119, 0.554899, 1.32167", \
            "0.268862, 0.296722, 0.354494, 0.454582, 0.594191, 0.801548, 1.38957", \
            "0.560924, 0.601441, 0.68883, 0.850826, 1.12103, 1.51711, 2.14599" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0457115, 0.0583742, 0.0912286, 0.178942, 0.410446, 1.00688, 2.53462", \
            "0.045708, 0.0583678, 0.0911377, 0.179086, 0.410442, 1.00693, 2.53486", \
            "0.0458818, 0.0585896, 0.0915864, 0.179099, 0.41036, 1.00675, 2.53728", \
            "0.0573543, 0.0685723, 0.097903, 0.181138, 0.410576, 1.00577, 2.5328", \
            "0.0953998, 0.116643, 0.162381, 0.250752, 0.441534, 1.00626, 2.5353", \
            "0.186399, 0.216293, 0.283183, 0.423264, 0.687464, 1.16914, 2.55109", \
            "0.417255, 0.460282, 0.557523, 0.756684, 1.14259, 1.86668, 3.11904" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A0&S";
        sdf_cond : "A0&S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.161306, 0.176504, 0.207571, 0.266178, 0.378666, 0.62231, 1.22178", \
            "0.158687, 0.173969, 0.205016, 0.26374, 0.376309, 0.620003, 1.21941", \
            "0.15941, 0.174597, 0.205959, 0.265137, 0.378247, 0.622155, 1.22174", \
            "0.185754, 0.203013, 0.236862, 0.299106, 0.41486, 0.659984, 1.25984", \
            "0.214217, 0.242118, 0.299468, 0.399196, 0.550621, 0.805593, 1.40515", \
            "0.221848, 0.260547, 0.341904, 0.50102, 0.77219, 1.18252, 1.8352", \
            "0.181276, 0.233721, 0.347751, 0.574816, 0.994108, 1.7071, 2.81869" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.111576, 0.123951, 0.151997, 0.216002, 0.371153, 0.763153, 1.7653", \
            "0.11634, 0.128808, 0.156804, 0.220713, 0.375813, 0.767831, 1.76957", \
            "0.132566, 0.144705, 0.172124, 0.235554, 0.390757, 0.783196, 1.78588", \
            "0.178964, 0.192444, 0.220392, 0.282811, 0.437035, 0.829622, 1.83259", \
            "0.245307, 0.267193, 0.314468, 0.408475, 0.581685, 0.970726, 1.97162", \
            "0.338597, 0.372233, 0.444914, 0.591775, 0.876012, 1.38204, 2.37903", \
            "0.498772, 0.553154, 0.66854, 0.895578, 1.32145, 2.11392, 3.51404" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0539418, 0.0642968, 0.0864752, 0.134221, 0.245757, 0.537506, 1.32006", \
            "0.0541536, 0.0644084, 0.0866666, 0.134241, 0.246001, 0.537843, 1.32034", \
            "0.0550125, 0.065663, 0.0878432, 0.135176, 0.246232, 0.537715, 1.32038", \
            "0.0749648, 0.0837788, 0.102376, 0.144366, 0.251033, 0.539157, 1.32062", \
            "0.14538, 0.163274, 0.194945, 0.240022, 0.31228, 0.555198, 1.32155", \
            "0.267884, 0.296681, 0.354461, 0.454551, 0.594221, 0.801323, 1.38942", \
            "0.56076, 0.599696, 0.688709, 0.85066, 1.12083, 1.51702, 2.146" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0456666, 0.0582464, 0.0911867, 0.17902, 0.410419, 1.00557, 2.53392", \
            "0.0455691, 0.0583053, 0.0912421, 0.178919, 0.41045, 1.00704, 2.5357", \
            "0.0457753, 0.0586221, 0.0915408, 0.179098, 0.410435, 1.00588, 2.5363", \
            "0.0572347, 0.0685941, 0.0978966, 0.181092, 0.410581, 1.00737, 2.53596", \
            "0.0953929, 0.116676, 0.162346, 0.250733, 0.441209, 1.00642, 2.5359", \
            "0.187346, 0.216914, 0.283016, 0.423256, 0.687418, 1.16706, 2.54979", \
            "0.417522, 0.459363, 0.557334, 0.756854, 1.14405, 1.86672, 3.11926" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A0&A1";
        sdf_cond : "!A0&A1";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.246571, 0.261883, 0.293299, 0.352924, 0.466598, 0.710823, 1.31075", \
            "0.250178, 0.265437, 0.296879, 0.356498, 0.470139, 0.714369, 1.31414", \
            "0.26498, 0.280375, 0.311733, 0.37122, 0.484817, 0.729077, 1.32888", \
            "0.32023, 0.33561, 0.366814, 0.426118, 0.539672, 0.783942, 1.38372", \
            "0.471157, 0.485975, 0.516462, 0.575125, 0.688744, 0.933276, 1.53357", \
            "0.690855, 0.705812, 0.736587, 0.795844, 0.910157, 1.15552, 1.75495", \
            "1.07041, 1.08624, 1.11859, 1.18047, 1.29888, 1.55274, 2.16897" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.247488, 0.262149, 0.293597, 0.360931, 0.51765, 0.910358, 1.91351", \
            "0.251831, 0.266782, 0.298186, 0.36558, 0.52217, 0.915007, 1.91744", \
            "0.268518, 0.283164, 0.314603, 0.381996, 0.53869, 0.931267, 1.93379", \
            "0.317839, 0.332492, 0.363903, 0.431318, 0.587902, 0.980383, 1.98357", \
            "0.40081, 0.415547, 0.447098, 0.514387, 0.670865, 1.06331, 2.06628", \
            "0.480814, 0.49604, 0.528367, 0.596637, 0.753398, 1.1452, 2.14747", \
            "0.518648, 0.535207, 0.569839, 0.640811, 0.80244, 1.20432, 2.21251" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0563717, 0.0669115, 0.0891426, 0.136243, 0.247099, 0.538057, 1.32067", \
            "0.0563077, 0.0668988, 0.0891042, 0.136233, 0.24707, 0.538195, 1.32061", \
            "0.0561882, 0.0667551, 0.0889712, 0.13614, 0.247042, 0.537823, 1.31969", \
            "0.0559354, 0.0663442, 0.0886362, 0.135989, 0.246623, 0.537588, 1.32029", \
            "0.0565358, 0.0667457, 0.0885604, 0.135891, 0.24714, 0.538185, 1.32032", \
            "0.0584957, 0.0689518, 0.0907394, 0.137963, 0.248242, 0.538233, 1.3191", \
            "0.0658566, 0.0761542, 0.0985297, 0.145733, 0.257849, 0.555007, 1.34099" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0590427, 0.0729195, 0.105103, 0.188636, 0.414066, 1.00777, 2.5397", \
            "0.0593173, 0.0727763, 0.105258, 0.188639, 0.413976, 1.00684, 2.53376", \
            "0.0591969, 0.0727519, 0.105294, 0.188625, 0.414127, 1.00713, 2.53354", \
            "0.059185, 0.0728498, 0.105358, 0.188431, 0.414148, 1.00647, 2.53467", \
            "0.0605313, 0.0743175, 0.106592, 0.189425, 0.414244, 1.00733, 2.53787", \
            "0.0634698, 0.0771291, 0.109869, 0.192382, 0.415043, 1.00679, 2.53967", \
            "0.0713292, 0.0860473, 0.119282, 0.201141, 0.427494, 1.02385, 2.54353" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A0&!A1";
        sdf_cond : "A0&!A1";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.238941, 0.254051, 0.285088, 0.343869, 0.456589, 0.7, 1.29809", \
            "0.241525, 0.256523, 0.287591, 0.346454, 0.459244, 0.702939, 1.30222", \
            "0.255338, 0.270348, 0.301322, 0.36016, 0.473038, 0.71677, 1.3161", \
            "0.303711, 0.318719, 0.349483, 0.40832, 0.521449, 0.76544, 1.36486", \
            "0.41375, 0.430849, 0.465004, 0.528904, 0.646003, 0.891363, 1.49084", \
            "0.568901, 0.590561, 0.634368, 0.714538, 0.853542, 1.11763, 1.72268", \
            "0.857005, 0.887509, 0.949882, 1.06365, 1.25287, 1.56455, 2.19297" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.126792, 0.139128, 0.167221, 0.231404, 0.386653, 0.777965, 1.78047", \
            "0.132562, 0.144925, 0.173028, 0.237203, 0.392537, 0.784271, 1.78632", \
            "0.150299, 0.162548, 0.19044, 0.254502, 0.409994, 0.801814, 1.80414", \
            "0.196362, 0.208574, 0.235933, 0.299304, 0.454813, 0.847413, 1.84962", \
            "0.258558, 0.272564, 0.302329, 0.367166, 0.523169, 0.915891, 1.919", \
            "0.300853, 0.319397, 0.357017, 0.42885, 0.585982, 0.980267, 1.98449", \
            "0.212763, 0.236701, 0.287521, 0.387189, 0.574313, 0.979133, 1.99572" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.053594, 0.0639959, 0.0860745, 0.13366, 0.245753, 0.537974, 1.32041", \
            "0.0536933, 0.0640221, 0.08608, 0.133694, 0.245575, 0.537408, 1.32069", \
            "0.053597, 0.0639828, 0.08616, 0.133873, 0.245752, 0.537891, 1.32011", \
            "0.0539258, 0.0641888, 0.0864861, 0.134242, 0.245642, 0.537397, 1.32074", \
            "0.0684035, 0.0790818, 0.101533, 0.147146, 0.253312, 0.539894, 1.32051", \
            "0.0995294, 0.112835, 0.139993, 0.190453, 0.295552, 0.568731, 1.32856", \
            "0.183908, 0.20205, 0.238831, 0.300338, 0.404409, 0.649629, 1.36431" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0446404, 0.0573667, 0.0906356, 0.178615, 0.409695, 1.00512, 2.53865", \
            "0.0446341, 0.057486, 0.0906908, 0.178712, 0.409704, 1.00753, 2.53867", \
            "0.0447569, 0.0575867, 0.0907895, 0.178916, 0.410391, 1.00636, 2.53862", \
            "0.0477674, 0.06013, 0.0923483, 0.17933, 0.410425, 1.00666, 2.53589", \
            "0.0596873, 0.0722489, 0.102882, 0.186073, 0.413065, 1.00562, 2.53382", \
            "0.0824787, 0.0986768, 0.13086, 0.205698, 0.422316, 1.01216, 2.53736", \
            "0.119578, 0.14109, 0.188341, 0.279865, 0.481607, 1.04506, 2.55924" \
          );
        }
      }
    }
  }
}
