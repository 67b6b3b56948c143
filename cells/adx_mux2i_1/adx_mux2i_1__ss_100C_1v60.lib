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
      capacitance : 0.0103775;
      direction : "input";
      fall_capacitance : 0.0103796;
      rise_capacitance : 0.0103754;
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
      capacitance : 0.00838365;
      direction : "input";
      fall_capacitance : 0.00838347;
      rise_capacitance : 0.00838383;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!A1&!S) | (!A0&!A1&S) | (!A0&A1&!S) | (A0&!A1&S)";
      max_capacitance : 0.0835695;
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
            "-0.00866006, -0.00865629, -0.00861602, -0.00845759, -0.00827239, -0.00814635, -0.00805493", \
            "-0.00848838, -0.00866768, -0.00863568, -0.00847847, -0.00828664, -0.00815352, -0.00805822", \
            "-0.00842692, -0.00871575, -0.00872404, -0.00857726, -0.00836037, -0.00818964, -0.00807446", \
            "-0.00813018, -0.00825415, -0.00853403, -0.00858151, -0.00845225, -0.00826082, -0.00811271", \
            "-0.0049255, -0.00541753, -0.0060445, -0.00689938, -0.00754858, -0.00787674, -0.00796062", \
            "0.00414623, 0.00350125, 0.00242975, 0.000473272, -0.00221136, -0.00467366, -0.00622908", \
            "0.0299832, 0.0288408, 0.0273154, 0.0242131, 0.0187548, 0.0109457, 0.00348599" \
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
            "0.0148106, 0.0148273, 0.014958, 0.0152401, 0.0155929, 0.0158054, 0.015853", \
            "0.0146053, 0.0148261, 0.0149559, 0.0152312, 0.0155815, 0.0157965, 0.0158482", \
            "0.0145277, 0.0148464, 0.0149623, 0.0151821, 0.0154902, 0.0157473, 0.0158227", \
            "0.0152766, 0.0152359, 0.0153149, 0.0152747, 0.0153835, 0.0155673, 0.0157012", \
            "0.0177194, 0.0177299, 0.0174355, 0.0170083, 0.0164839, 0.0157819, 0.0157411", \
            "0.0260127, 0.0259351, 0.0252319, 0.0240739, 0.0223714, 0.020206, 0.0182512", \
            "0.0484387, 0.0498669, 0.0488123, 0.0467005, 0.0431309, 0.0388361, 0.0318305" \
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
            "-0.00865687, -0.00865242, -0.0086128, -0.00845453, -0.00826929, -0.00814329, -0.00805189", \
            "-0.00848516, -0.0086637, -0.00863234, -0.0084753, -0.00828354, -0.00815042, -0.00805517", \
            "-0.00842458, -0.00871161, -0.00872052, -0.00857377, -0.00835717, -0.00818649, -0.00807139", \
            "-0.00812709, -0.00825103, -0.00853046, -0.00857773, -0.008449, -0.00825766, -0.00810965", \
            "-0.00492266, -0.005414, -0.00604108, -0.00689638, -0.00754567, -0.00787366, -0.0079575", \
            "0.00414822, 0.00350345, 0.00243236, 0.000476947, -0.00220876, -0.00467085, -0.00622591", \
            "0.0299791, 0.0288417, 0.0273163, 0.0242147, 0.0187561, 0.0109483, 0.00348532" \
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
            "0.014807, 0.0148235, 0.0149547, 0.0152367, 0.0155898, 0.0158023, 0.0158498", \
            "0.014604, 0.0148223, 0.0149525, 0.015228, 0.0155784, 0.0157938, 0.0158451", \
            "0.0145239, 0.0148425, 0.014959, 0.0151787, 0.0154869, 0.015744, 0.0158196", \
            "0.0152734, 0.0152328, 0.0153105, 0.0152713, 0.0153805, 0.0155639, 0.015698", \
            "0.0177182, 0.0177256, 0.0174335, 0.0170055, 0.0164809, 0.0157783, 0.0157399", \
            "0.0260114, 0.0259324, 0.0252298, 0.0240709, 0.0223675, 0.0202026, 0.0182479", \
            "0.0484369, 0.0498636, 0.0488072, 0.0466977, 0.0431284, 0.0388341, 0.0318266" \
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
            "-0.0048052, -0.0048071, -0.00475532, -0.00461699, -0.00444681, -0.00431728, -0.00418261", \
            "-0.00469686, -0.00482176, -0.00477641, -0.00463929, -0.0044614, -0.00432453, -0.00418599", \
            "-0.00464055, -0.00485208, -0.00484406, -0.00472703, -0.00452439, -0.00435684, -0.00420032", \
            "-0.00407029, -0.00421914, -0.0044181, -0.00461383, -0.00454051, -0.00438517, -0.00421713", \
            "-0.000704644, -0.000235586, -0.00181342, -0.00273082, -0.00346405, -0.00390172, -0.00401209", \
            "0.00881096, 0.00783582, 0.00678987, 0.00483035, 0.00208371, -0.000501622, -0.00207704", \
            "0.0340941, 0.0331864, 0.0316631, 0.0285859, 0.0231413, 0.0154621, 0.00783455" \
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
            "0.0108593, 0.0109762, 0.0112554, 0.0116664, 0.0119803, 0.012113, 0.0121517", \
            "0.0107096, 0.0109672, 0.0112344, 0.0116366, 0.0119556, 0.0120984, 0.0121447", \
            "0.0106893, 0.0109636, 0.0111622, 0.0115068, 0.0118345, 0.0120241, 0.0121099", \
            "0.0112655, 0.0112576, 0.0112598, 0.0114279, 0.0116204, 0.0118411, 0.0120099", \
            "0.0133998, 0.0117683, 0.0131386, 0.0128059, 0.0124376, 0.0119068, 0.0119788", \
            "0.0202942, 0.0212725, 0.0206352, 0.0195642, 0.0180008, 0.0160199, 0.0143786", \
            "0.044672, 0.045489, 0.0444749, 0.0424542, 0.0390055, 0.0345786, 0.0277301" \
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
            "-0.00480665, -0.00480811, -0.00475615, -0.00461795, -0.00444772, -0.00431814, -0.00418349", \
            "-0.00469768, -0.00482292, -0.00477736, -0.00464052, -0.00446238, -0.00432544, -0.00418688", \
            "-0.00464155, -0.00485328, -0.00484502, -0.00472813, -0.00452543, -0.00435775, -0.00420122", \
            "-0.00407077, -0.00421952, -0.00441842, -0.00461434, -0.00454134, -0.00438599, -0.00421799", \
            "-0.000704746, -0.000237307, -0.00181401, -0.00273163, -0.00346476, -0.00390269, -0.00401315", \
            "0.00881094, 0.00783424, 0.00678813, 0.00482874, 0.00208166, -0.000501502, -0.00207805", \
            "0.0340908, 0.0331843, 0.0316599, 0.0285831, 0.0231388, 0.0154593, 0.00783196" \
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
            "0.0108596, 0.0109763, 0.0112557, 0.011667, 0.0119812, 0.0121138, 0.0121523", \
            "0.0107095, 0.0109672, 0.0112344, 0.0116373, 0.0119564, 0.0120988, 0.0121455", \
            "0.010689, 0.0109643, 0.0111624, 0.0115076, 0.0118355, 0.0120248, 0.0121107", \
            "0.0112659, 0.0112581, 0.0112604, 0.011428, 0.0116213, 0.0118417, 0.0120114", \
            "0.0133996, 0.0117707, 0.0131389, 0.0128067, 0.0124385, 0.011908, 0.0119815", \
            "0.0202938, 0.0212727, 0.0206354, 0.0195645, 0.0180002, 0.0160199, 0.0143793", \
            "0.0446715, 0.045483, 0.0444705, 0.0424514, 0.0390042, 0.0345768, 0.0277297" \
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
            "-0.00625749, -0.00631386, -0.00635615, -0.00625728, -0.00603469, -0.00583036, -0.00564955", \
            "-0.00628258, -0.00663858, -0.00667296, -0.00657376, -0.00635262, -0.00614999, -0.00596957", \
            "-0.00701202, -0.00710886, -0.00714415, -0.007046, -0.00683148, -0.00663074, -0.0064501", \
            "-0.00698931, -0.00729338, -0.00732765, -0.00724504, -0.00704148, -0.00683559, -0.0066459", \
            "-0.00592545, -0.00578608, -0.0058477, -0.00579523, -0.00589045, -0.00566536, -0.00543785", \
            "-0.000106096, -0.000171928, -0.000330134, -0.00036669, -0.000176586, -1.28819e-05, 0.000349427", \
            "0.0189856, 0.0187353, 0.0185294, 0.0183782, 0.0183986, 0.0185314, 0.0188238" \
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
            "0.0267309, 0.0267456, 0.0268067, 0.0269784, 0.0272555, 0.0274942, 0.0275871", \
            "0.0259645, 0.0265143, 0.02658, 0.0267531, 0.0270306, 0.027268, 0.0273616", \
            "0.026212, 0.0262994, 0.0263614, 0.0265383, 0.0268146, 0.0270451, 0.02714", \
            "0.0261749, 0.0265444, 0.0266024, 0.0267801, 0.027045, 0.0272547, 0.0273525", \
            "0.0284196, 0.0281674, 0.0281343, 0.0278062, 0.0285441, 0.0288525, 0.0290321", \
            "0.0349119, 0.0349032, 0.0348795, 0.0349371, 0.0351225, 0.0350953, 0.0354867", \
            "0.0532817, 0.0539078, 0.0538166, 0.0537338, 0.0537517, 0.0538565, 0.0544809" \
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
            "0.006928, 0.00691218, 0.00696184, 0.00713333, 0.00744299, 0.00801378, 0.0085888", \
            "0.00703847, 0.0066697, 0.00671707, 0.00688629, 0.00722101, 0.00785504, 0.00848656", \
            "0.00709697, 0.00650387, 0.00654258, 0.00670389, 0.0071267, 0.00796518, 0.00876928", \
            "0.00715235, 0.00685649, 0.00686316, 0.00698037, 0.00782837, 0.00928965, 0.0105206", \
            "0.00940234, 0.00926083, 0.0090999, 0.00981384, 0.0140696, 0.0193242, 0.0184363", \
            "0.017452, 0.0172013, 0.0167774, 0.0162957, 0.0160108, 0.028952, 0.0178299", \
            "0.0398579, 0.0404258, 0.0395663, 0.0382014, 0.0367412, 0.0361565, 0.0383998" \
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
            "0.00799496, 0.00814211, 0.00845497, 0.00888812, 0.00918469, 0.00929086, 0.00933977", \
            "0.00763129, 0.0077859, 0.00809756, 0.00853487, 0.00883501, 0.00893916, 0.00898575", \
            "0.00715543, 0.00730064, 0.00758478, 0.00800401, 0.00832315, 0.0084485, 0.00850751", \
            "0.00721854, 0.0072883, 0.00744757, 0.00775377, 0.00806474, 0.00828198, 0.00841086", \
            "0.00926978, 0.00926366, 0.00926503, 0.00924104, 0.00916012, 0.00943886, 0.00983582", \
            "0.0167713, 0.0166905, 0.0165165, 0.016291, 0.0161325, 0.0157149, 0.0163455", \
            "0.0393608, 0.0390092, 0.0386, 0.0379766, 0.0371735, 0.0364189, 0.0359484" \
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
            "0.170532, 0.185553, 0.21641, 0.274966, 0.387554, 0.631344, 1.23105", \
            "0.169666, 0.18466, 0.215565, 0.274133, 0.386791, 0.630593, 1.2302", \
            "0.173538, 0.18841, 0.219244, 0.278024, 0.390979, 0.634968, 1.23481", \
            "0.207248, 0.222615, 0.254002, 0.314016, 0.42852, 0.673345, 1.27341", \
            "0.258748, 0.284095, 0.335574, 0.425537, 0.567444, 0.819611, 1.4192", \
            "0.285885, 0.322838, 0.401599, 0.551957, 0.806993, 1.20287, 1.85018", \
            "0.257326, 0.308985, 0.421135, 0.64561, 1.0562, 1.74508, 2.84213" \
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
            "0.16349, 0.177879, 0.209729, 0.277702, 0.434926, 0.827419, 1.83043", \
            "0.163343, 0.180449, 0.212299, 0.280183, 0.437393, 0.830129, 1.8327", \
            "0.173829, 0.190879, 0.222574, 0.290114, 0.447254, 0.840003, 1.84194", \
            "0.217722, 0.232286, 0.263713, 0.330022, 0.485769, 0.87831, 1.88087", \
            "0.296841, 0.319112, 0.366109, 0.456879, 0.623859, 1.01219, 2.01251", \
            "0.405796, 0.439355, 0.510817, 0.653675, 0.929563, 1.4236, 2.41597", \
            "0.579973, 0.633149, 0.745761, 0.967948, 1.38672, 2.16905, 3.55638" \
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
            "0.0535187, 0.0636572, 0.085852, 0.133686, 0.245444, 0.537893, 1.31998", \
            "0.0534892, 0.0638201, 0.0859349, 0.133613, 0.245722, 0.537345, 1.32061", \
            "0.0536075, 0.0642241, 0.0863705, 0.134038, 0.245639, 0.537415, 1.32063", \
            "0.0648016, 0.073853, 0.0939385, 0.139446, 0.24885, 0.538299, 1.32073", \
            "0.136011, 0.150663, 0.177813, 0.21939, 0.298065, 0.551392, 1.32075", \
            "0.268707, 0.295557, 0.347184, 0.435798, 0.565662, 0.779031, 1.38359", \
            "0.566132, 0.607711, 0.691155, 0.847563, 1.1017, 1.48275, 2.12013" \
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
            "0.0581272, 0.0716841, 0.104185, 0.187807, 0.413913, 1.00777, 2.53394", \
            "0.0580224, 0.0716972, 0.104128, 0.187638, 0.413902, 1.00849, 2.53679", \
            "0.0584147, 0.071851, 0.104472, 0.18811, 0.413513, 1.00729, 2.53813", \
            "0.0620825, 0.0755114, 0.107564, 0.189908, 0.413875, 1.00849, 2.53596", \
            "0.101818, 0.121931, 0.16488, 0.246261, 0.438408, 1.0094, 2.53422", \
            "0.194751, 0.222223, 0.285452, 0.419923, 0.67723, 1.15928, 2.54893", \
            "0.428156, 0.4642, 0.560362, 0.75353, 1.13419, 1.85363, 3.10645" \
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
            "0.170688, 0.185603, 0.216491, 0.275049, 0.387635, 0.631388, 1.23103", \
            "0.169745, 0.184733, 0.215637, 0.274222, 0.386864, 0.630639, 1.2302", \
            "0.173509, 0.188463, 0.219305, 0.2781, 0.39103, 0.634983, 1.23479", \
            "0.207273, 0.222658, 0.254021, 0.314034, 0.428528, 0.673327, 1.27335", \
            "0.258732, 0.284228, 0.335623, 0.425554, 0.567452, 0.819579, 1.4191", \
            "0.285461, 0.322867, 0.401721, 0.551911, 0.807126, 1.20279, 1.85006", \
            "0.256972, 0.308728, 0.420814, 0.645045, 1.05584, 1.74471, 2.84094" \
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
            "0.163489, 0.177865, 0.209751, 0.27774, 0.43501, 0.827546, 1.83055", \
            "0.163363, 0.180438, 0.212297, 0.280233, 0.43751, 0.83029, 1.83307", \
            "0.173805, 0.190876, 0.222584, 0.290157, 0.447339, 0.840097, 1.8421", \
            "0.217723, 0.232289, 0.263759, 0.330078, 0.48572, 0.878058, 1.88099", \
            "0.296891, 0.319155, 0.366106, 0.456933, 0.623958, 1.01221, 2.01227", \
            "0.406128, 0.439648, 0.510926, 0.653793, 0.929758, 1.42374, 2.41737", \
            "0.580328, 0.633205, 0.74603, 0.968403, 1.38704, 2.16929, 3.55668" \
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
            "0.0534003, 0.0637175, 0.0858567, 0.133689, 0.245427, 0.537884, 1.31998", \
            "0.053474, 0.0638241, 0.0859378, 0.133563, 0.245709, 0.537295, 1.32046", \
            "0.0537229, 0.064225, 0.0864067, 0.134151, 0.245627, 0.537253, 1.32055", \
            "0.0647658, 0.0738332, 0.0939199, 0.139433, 0.248858, 0.538246, 1.32064", \
            "0.135738, 0.150454, 0.177664, 0.219589, 0.297963, 0.550925, 1.32061", \
            "0.268394, 0.295761, 0.346931, 0.436367, 0.565482, 0.77958, 1.38404", \
            "0.568797, 0.607823, 0.691001, 0.847352, 1.10164, 1.48274, 2.12059" \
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
            "0.0581742, 0.0716962, 0.104303, 0.187715, 0.413818, 1.00662, 2.53375", \
            "0.0582723, 0.0717175, 0.104335, 0.187702, 0.413666, 1.00815, 2.53488", \
            "0.0583114, 0.0718587, 0.104163, 0.188051, 0.413324, 1.00729, 2.53822", \
            "0.0620888, 0.075551, 0.10745, 0.1899, 0.414432, 1.00798, 2.53606", \
            "0.101761, 0.121982, 0.16521, 0.246381, 0.438308, 1.00968, 2.53635", \
            "0.193578, 0.221885, 0.285506, 0.419633, 0.677146, 1.15763, 2.54868", \
            "0.428213, 0.467361, 0.560028, 0.753925, 1.1341, 1.85413, 3.10694" \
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
            "0.161294, 0.176542, 0.207566, 0.266171, 0.378679, 0.622297, 1.22204", \
            "0.158707, 0.173968, 0.205025, 0.263747, 0.37634, 0.620064, 1.21976", \
            "0.159302, 0.174704, 0.205977, 0.26516, 0.378273, 0.622225, 1.22201", \
            "0.185716, 0.20293, 0.23686, 0.299125, 0.414884, 0.660046, 1.25991", \
            "0.2142, 0.242214, 0.299447, 0.399423, 0.550637, 0.805722, 1.40528", \
            "0.221885, 0.260603, 0.342001, 0.501116, 0.772324, 1.18263, 1.83533", \
            "0.181605, 0.234234, 0.348738, 0.575064, 0.995095, 1.70753, 2.81901" \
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
            "0.111533, 0.123789, 0.151832, 0.215971, 0.371215, 0.763173, 1.76494", \
            "0.115063, 0.128677, 0.156622, 0.220654, 0.37579, 0.767858, 1.76923", \
            "0.131186, 0.144544, 0.171933, 0.235528, 0.39081, 0.782995, 1.78559", \
            "0.178652, 0.192157, 0.220119, 0.282744, 0.436924, 0.829629, 1.83252", \
            "0.245187, 0.266348, 0.31443, 0.408467, 0.581667, 0.970569, 1.97176", \
            "0.338487, 0.372207, 0.444852, 0.591705, 0.875915, 1.38199, 2.37881", \
            "0.498669, 0.553161, 0.668402, 0.895328, 1.32131, 2.11377, 3.5138" \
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
            "0.0539763, 0.0642414, 0.0864833, 0.134269, 0.245929, 0.537955, 1.32009", \
            "0.0539504, 0.0644393, 0.0866892, 0.134241, 0.245971, 0.53783, 1.32037", \
            "0.0552165, 0.0655877, 0.0878692, 0.135293, 0.24663, 0.537761, 1.32035", \
            "0.075021, 0.0835799, 0.10215, 0.144343, 0.251017, 0.539227, 1.32069", \
            "0.145241, 0.163255, 0.194968, 0.23966, 0.312246, 0.554825, 1.32148", \
            "0.270176, 0.29666, 0.354494, 0.454582, 0.594228, 0.801455, 1.38957", \
            "0.557361, 0.601634, 0.68678, 0.850722, 1.12118, 1.51711, 2.14599" \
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
            "0.0457115, 0.0583061, 0.0912407, 0.179027, 0.409999, 1.00662, 2.53512", \
            "0.0456502, 0.0582751, 0.0911732, 0.178953, 0.410361, 1.00696, 2.53598", \
            "0.0458477, 0.0586135, 0.0914615, 0.179024, 0.410005, 1.00683, 2.53174", \
            "0.0574482, 0.0687653, 0.0978343, 0.181032, 0.410376, 1.00626, 2.53342", \
            "0.0956899, 0.116713, 0.162279, 0.250801, 0.441526, 1.00735, 2.53284", \
            "0.187256, 0.216176, 0.283183, 0.423264, 0.687754, 1.16872, 2.55109", \
            "0.418673, 0.459322, 0.557161, 0.756658, 1.14248, 1.86671, 3.11976" \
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
            "0.161306, 0.17653, 0.207564, 0.266165, 0.378661, 0.622238, 1.22194", \
            "0.158597, 0.17397, 0.205016, 0.263717, 0.376312, 0.620004, 1.21965", \
            "0.159415, 0.174683, 0.205967, 0.265141, 0.378237, 0.622157, 1.22189", \
            "0.185724, 0.202976, 0.23684, 0.29911, 0.414849, 0.65998, 1.2598", \
            "0.214158, 0.24214, 0.29936, 0.399393, 0.550616, 0.805613, 1.40516", \
            "0.221944, 0.260514, 0.341904, 0.50102, 0.772317, 1.18254, 1.8352", \
            "0.181396, 0.233716, 0.348363, 0.575345, 0.994897, 1.7071, 2.81869" \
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
            "0.111576, 0.123832, 0.151807, 0.216006, 0.371223, 0.763049, 1.76509", \
            "0.115047, 0.128726, 0.156629, 0.220711, 0.375791, 0.767936, 1.77006", \
            "0.131171, 0.144558, 0.171974, 0.235544, 0.390878, 0.783127, 1.78454", \
            "0.178643, 0.192162, 0.220114, 0.282777, 0.437011, 0.829575, 1.83183", \
            "0.245255, 0.266382, 0.314456, 0.408485, 0.581677, 0.970298, 1.97055", \
            "0.338466, 0.372274, 0.444914, 0.591775, 0.876003, 1.38203, 2.37829", \
            "0.498771, 0.553316, 0.668615, 0.895659, 1.32152, 2.11387, 3.51398" \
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
            "0.0539418, 0.0642987, 0.0864598, 0.134253, 0.245906, 0.537866, 1.31998", \
            "0.0542186, 0.0644172, 0.0866668, 0.13427, 0.245929, 0.537715, 1.32024", \
            "0.054998, 0.0656145, 0.0878423, 0.13527, 0.246544, 0.537703, 1.32028", \
            "0.0750129, 0.0835014, 0.102123, 0.14433, 0.251182, 0.539113, 1.31939", \
            "0.144966, 0.163357, 0.194977, 0.239657, 0.312478, 0.555117, 1.32148", \
            "0.268402, 0.296623, 0.354461, 0.454551, 0.594148, 0.801378, 1.38942", \
            "0.557135, 0.59993, 0.68692, 0.850513, 1.12107, 1.51702, 2.146" \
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
            "0.0456667, 0.058361, 0.091161, 0.179113, 0.409823, 1.00699, 2.53482", \
            "0.0456602, 0.0584174, 0.0911657, 0.1791, 0.410386, 1.00525, 2.53331", \
            "0.0459042, 0.0585764, 0.0915619, 0.179137, 0.410275, 1.00696, 2.53607", \
            "0.057509, 0.0686138, 0.0979386, 0.181092, 0.409966, 1.00602, 2.53597", \
            "0.0961088, 0.117021, 0.162377, 0.250807, 0.441534, 1.00699, 2.53588", \
            "0.187632, 0.216145, 0.283016, 0.423256, 0.687476, 1.1673, 2.54642", \
            "0.417808, 0.459601, 0.557414, 0.756681, 1.14311, 1.86623, 3.11763" \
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
            "0.246571, 0.261861, 0.293319, 0.352918, 0.46659, 0.710837, 1.31067", \
            "0.250171, 0.265452, 0.296863, 0.356507, 0.470139, 0.714355, 1.31432", \
            "0.265017, 0.280379, 0.31171, 0.371213, 0.484806, 0.729074, 1.32876", \
            "0.320339, 0.335491, 0.366837, 0.42612, 0.539637, 0.783951, 1.38391", \
            "0.471153, 0.485964, 0.516494, 0.575156, 0.688734, 0.933341, 1.53356", \
            "0.690941, 0.705882, 0.736581, 0.795829, 0.910171, 1.15552, 1.75495", \
            "1.07044, 1.08624, 1.11862, 1.18045, 1.29889, 1.55274, 2.16897" \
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
            "0.247488, 0.262169, 0.293563, 0.360931, 0.517658, 0.910564, 1.91352", \
            "0.2488, 0.266738, 0.298187, 0.365574, 0.522178, 0.914812, 1.91822", \
            "0.268199, 0.283161, 0.314598, 0.381966, 0.538653, 0.931238, 1.93357", \
            "0.317317, 0.332472, 0.363897, 0.431325, 0.587939, 0.980627, 1.98261", \
            "0.400784, 0.41554, 0.447056, 0.514334, 0.670798, 1.06323, 2.06636", \
            "0.480781, 0.496017, 0.528317, 0.596631, 0.753342, 1.1452, 2.14735", \
            "0.518585, 0.535251, 0.569823, 0.64081, 0.802323, 1.20435, 2.21239" \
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
            "0.0563717, 0.06686, 0.0891457, 0.136264, 0.247032, 0.538186, 1.32066", \
            "0.0563093, 0.0668472, 0.0889826, 0.136154, 0.24704, 0.538061, 1.32052", \
            "0.056395, 0.0667151, 0.0889314, 0.136017, 0.247032, 0.537814, 1.32046", \
            "0.0558766, 0.0664022, 0.0886478, 0.135987, 0.246881, 0.538162, 1.32064", \
            "0.0564667, 0.0667374, 0.0885793, 0.136005, 0.247222, 0.537853, 1.32038", \
            "0.0587874, 0.06892, 0.0908404, 0.13797, 0.248428, 0.538234, 1.3191", \
            "0.0659286, 0.0761458, 0.0984141, 0.145819, 0.257837, 0.555007, 1.34099" \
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
            "0.0590427, 0.0726386, 0.105299, 0.188633, 0.413977, 1.00917, 2.53758", \
            "0.0590953, 0.0728418, 0.105266, 0.188468, 0.413949, 1.00675, 2.53606", \
            "0.0590544, 0.072858, 0.105047, 0.188628, 0.414126, 1.00659, 2.53829", \
            "0.0592567, 0.0729589, 0.105361, 0.188465, 0.414142, 1.00706, 2.53805", \
            "0.0604309, 0.0742872, 0.106438, 0.189428, 0.414292, 1.00657, 2.53654", \
            "0.0632726, 0.0772258, 0.110078, 0.192386, 0.415109, 1.00676, 2.53651", \
            "0.0714201, 0.0859994, 0.119115, 0.201384, 0.427857, 1.02161, 2.54192" \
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
            "0.239007, 0.253993, 0.285084, 0.343858, 0.455727, 0.690479, 1.2522", \
            "0.241517, 0.256582, 0.287609, 0.346446, 0.458354, 0.693072, 1.25465", \
            "0.255395, 0.270325, 0.301308, 0.360202, 0.472124, 0.706839, 1.2683", \
            "0.303781, 0.318663, 0.34943, 0.408311, 0.520486, 0.755316, 1.31671", \
            "0.413745, 0.430807, 0.465003, 0.52889, 0.644979, 0.874662, 1.43237", \
            "0.568938, 0.590383, 0.6341, 0.714542, 0.853546, 1.11527, 1.72133", \
            "0.857034, 0.886884, 0.949223, 1.06415, 1.25285, 1.56456, 2.19266" \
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
            "0.126829, 0.139142, 0.167234, 0.231402, 0.386633, 0.778152, 1.78055", \
            "0.132635, 0.144918, 0.173025, 0.237274, 0.392534, 0.784261, 1.78629", \
            "0.150297, 0.162558, 0.190446, 0.254496, 0.409914, 0.801969, 1.80306", \
            "0.196354, 0.208573, 0.235934, 0.299303, 0.454811, 0.847293, 1.84954", \
            "0.258569, 0.272578, 0.302317, 0.367112, 0.523144, 0.916231, 1.91853", \
            "0.300917, 0.319416, 0.357037, 0.428851, 0.585886, 0.980018, 1.98449", \
            "0.212791, 0.236787, 0.287525, 0.387196, 0.574292, 0.979144, 1.99495" \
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
            "0.0536767, 0.0639656, 0.086072, 0.133633, 0.245965, 0.53888, 1.32098", \
            "0.0536775, 0.0639281, 0.0860843, 0.133682, 0.245865, 0.53905, 1.32129", \
            "0.0538122, 0.0640233, 0.0859841, 0.133861, 0.245912, 0.538777, 1.32004", \
            "0.0539248, 0.0642197, 0.0863818, 0.134051, 0.245909, 0.538513, 1.32054", \
            "0.0684015, 0.0791234, 0.101507, 0.147072, 0.253549, 0.542305, 1.32076", \
            "0.0995144, 0.11304, 0.140047, 0.1907, 0.295787, 0.569171, 1.32886", \
            "0.183876, 0.202629, 0.238975, 0.299943, 0.404511, 0.649602, 1.36447" \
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
            "0.0446037, 0.0573384, 0.0906479, 0.178641, 0.41039, 1.00551, 2.53229", \
            "0.0446683, 0.0574755, 0.0906915, 0.178745, 0.41022, 1.00683, 2.53405", \
            "0.0446718, 0.0574716, 0.0908149, 0.178917, 0.410125, 1.00668, 2.53574", \
            "0.0477795, 0.0601279, 0.0923504, 0.179317, 0.410059, 1.00691, 2.53591", \
            "0.059935, 0.0721136, 0.102914, 0.186086, 0.412862, 1.00648, 2.53398", \
            "0.0831285, 0.0986894, 0.130647, 0.205773, 0.422607, 1.01188, 2.53736", \
            "0.120093, 0.141359, 0.188554, 0.27957, 0.481299, 1.04462, 2.56143" \
          );
        }
      }
    }
  }
}
