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
      capacitance : 0.0103763;
      direction : "input";
      fall_capacitance : 0.0103768;
      rise_capacitance : 0.0103759;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.0102166;
      direction : "input";
      fall_capacitance : 0.0102168;
      rise_capacitance : 0.0102164;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.00838286;
      direction : "input";
      fall_capacitance : 0.00838285;
      rise_capacitance : 0.00838286;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!A1&!S) | (!A0&!A1&S) | (!A0&A1&!S) | (A0&!A1&S)";
      max_capacitance : 0.0835911;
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
            "-0.00867783, -0.00868515, -0.00863376, -0.00847787, -0.00830034, -0.00819434, -0.0081549", \
            "-0.00868788, -0.00869929, -0.00865359, -0.00849889, -0.00831454, -0.00820157, -0.00815822", \
            "-0.00872541, -0.00875743, -0.00874318, -0.00859749, -0.00838463, -0.00823763, -0.00817438", \
            "-0.0082732, -0.00840043, -0.00856431, -0.00861715, -0.00847688, -0.00830488, -0.00820851", \
            "-0.00512491, -0.00546003, -0.00608776, -0.00693136, -0.00759695, -0.00792202, -0.00805631", \
            "0.00393443, 0.00343553, 0.00236514, 0.00040937, -0.00228922, -0.00476982, -0.00642901", \
            "0.0290271, 0.0283471, 0.0268212, 0.0237193, 0.01826, 0.0107216, 0.00328269" \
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
            "0.0148129, 0.014845, 0.01496, 0.0152407, 0.0156026, 0.0158618, 0.0159871", \
            "0.0148158, 0.0148453, 0.014958, 0.0152323, 0.0155918, 0.0158549, 0.0159833", \
            "0.0148506, 0.0148759, 0.0149657, 0.0151939, 0.0155303, 0.0158116, 0.0159622", \
            "0.0154034, 0.0153693, 0.0153278, 0.0153298, 0.0154668, 0.0157087, 0.015899", \
            "0.0179096, 0.0177462, 0.0174542, 0.0170083, 0.0164845, 0.0161252, 0.0160266", \
            "0.0262855, 0.025935, 0.0252315, 0.0240747, 0.0223706, 0.0202157, 0.0182563", \
            "0.0513071, 0.0508428, 0.0497923, 0.0476853, 0.0441236, 0.0388348, 0.0319155" \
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
            "-0.00867453, -0.00868192, -0.00863063, -0.00847479, -0.00829729, -0.00819117, -0.00815169", \
            "-0.00868455, -0.00869581, -0.00865044, -0.00849559, -0.00831139, -0.00819838, -0.00815499", \
            "-0.00872189, -0.00875461, -0.00873991, -0.00859434, -0.0083814, -0.00823441, -0.00817114", \
            "-0.00827068, -0.0083974, -0.00856133, -0.00861401, -0.00847365, -0.00830165, -0.00820533", \
            "-0.00512218, -0.00545743, -0.00608304, -0.00692891, -0.00759398, -0.00791864, -0.00805329", \
            "0.00393798, 0.00343801, 0.00236792, 0.00041223, -0.00228735, -0.00476684, -0.00642586", \
            "0.0290284, 0.0283492, 0.0268229, 0.0237213, 0.0182622, 0.0107246, 0.00328851" \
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
            "0.01481, 0.014842, 0.0149569, 0.0152375, 0.0155994, 0.0158587, 0.0159839", \
            "0.0148123, 0.0148425, 0.0149547, 0.0152291, 0.0155886, 0.0158517, 0.0159802", \
            "0.0148484, 0.014872, 0.0149623, 0.0151907, 0.0155271, 0.0158084, 0.0159591", \
            "0.0154, 0.0153667, 0.0153248, 0.0153266, 0.0154636, 0.0157054, 0.0158959", \
            "0.0179068, 0.017743, 0.0174512, 0.0170053, 0.0164815, 0.0161221, 0.0160233", \
            "0.0262822, 0.0259318, 0.0252288, 0.0240716, 0.0223676, 0.0202127, 0.0182534", \
            "0.0513027, 0.0508385, 0.049788, 0.0476811, 0.0441195, 0.0388311, 0.0319115" \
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
            "-0.00483864, -0.00484326, -0.00479283, -0.00465057, -0.00449474, -0.00440511, -0.00437423", \
            "-0.00484962, -0.00485932, -0.00481533, -0.00467301, -0.00450952, -0.00441236, -0.00437758", \
            "-0.0048604, -0.00489737, -0.00489075, -0.00476189, -0.00457245, -0.00444472, -0.00439195", \
            "-0.00418615, -0.00433819, -0.00454457, -0.00465945, -0.00458906, -0.00447294, -0.00440873", \
            "-0.000878083, -0.00121865, -0.00187599, -0.00279397, -0.00356163, -0.00398935, -0.00420344", \
            "0.00819138, 0.00770838, 0.00666123, 0.00470505, 0.00192482, -0.000679329, -0.00246024", \
            "0.0333632, 0.0326818, 0.0311567, 0.0280808, 0.0226361, 0.0150172, 0.00743436" \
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
            "0.0108435, 0.0109768, 0.0112583, 0.0116544, 0.0119765, 0.0121495, 0.012219", \
            "0.0108409, 0.0109694, 0.0112388, 0.011625, 0.0119536, 0.0121375, 0.012214", \
            "0.0108773, 0.0109722, 0.0111742, 0.0114974, 0.0118391, 0.0120728, 0.012185", \
            "0.0113346, 0.0113301, 0.0113476, 0.0114412, 0.0116576, 0.0119234, 0.0121062", \
            "0.0135005, 0.0133656, 0.013126, 0.0127736, 0.0123911, 0.0121744, 0.0121604", \
            "0.0215225, 0.0212082, 0.0205713, 0.0194993, 0.0179212, 0.0159539, 0.0141935", \
            "0.0464328, 0.0459824, 0.0449746, 0.0429599, 0.0395178, 0.0343518, 0.0276122" \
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
            "-0.00484011, -0.00484465, -0.004794, -0.00465164, -0.00449562, -0.00440589, -0.00437493", \
            "-0.00485129, -0.00486091, -0.00481655, -0.00467415, -0.00451034, -0.00441316, -0.0043783", \
            "-0.00486241, -0.00489869, -0.00489218, -0.0047632, -0.00457339, -0.00444554, -0.00439271", \
            "-0.00418736, -0.00433836, -0.00454569, -0.00466044, -0.0045899, -0.0044737, -0.00440942", \
            "-0.000879602, -0.00122043, -0.00187694, -0.00279483, -0.00356039, -0.0039901, -0.00420462", \
            "0.00818969, 0.00770636, 0.00665962, 0.00470145, 0.00192382, -0.000674673, -0.00246073", \
            "0.0333592, 0.0326757, 0.0311531, 0.0280773, 0.0226331, 0.015015, 0.00743342" \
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
            "0.0108442, 0.0109775, 0.011259, 0.0116551, 0.0119773, 0.0121503, 0.01222", \
            "0.0108417, 0.0109699, 0.0112394, 0.0116259, 0.0119543, 0.0121383, 0.0122148", \
            "0.0108778, 0.0109729, 0.0111748, 0.0114982, 0.0118399, 0.0120737, 0.0121857", \
            "0.0113358, 0.0113309, 0.0113485, 0.011442, 0.0116583, 0.0119241, 0.0121072", \
            "0.0135013, 0.0133664, 0.0131267, 0.0127743, 0.0123918, 0.0121752, 0.0121611", \
            "0.0215249, 0.0212084, 0.0205715, 0.0194995, 0.0179217, 0.0159544, 0.0141942", \
            "0.0464302, 0.0459807, 0.0449728, 0.0429581, 0.0395164, 0.0343511, 0.0276115" \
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
            "-0.00629193, -0.0063541, -0.00639628, -0.00630529, -0.00609834, -0.0059342, -0.00585722", \
            "-0.00661277, -0.00667346, -0.00671301, -0.00662157, -0.00641658, -0.006254, -0.00617754", \
            "-0.00709156, -0.0071489, -0.00718462, -0.0070945, -0.00689465, -0.00673401, -0.00665843", \
            "-0.00728372, -0.00733608, -0.00737036, -0.0072928, -0.00710573, -0.00693929, -0.00685313", \
            "-0.00599868, -0.00607635, -0.00615597, -0.00613172, -0.00596062, -0.00576172, -0.00563707", \
            "-0.000199377, -0.000297944, -0.000423863, -0.000460361, -0.00033596, -0.000140635, 1.36119e-05", \
            "0.0185064, 0.0183652, 0.0181609, 0.0180082, 0.018029, 0.0181614, 0.0183124" \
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
            "0.0267344, 0.0267463, 0.0268072, 0.0269789, 0.0272604, 0.0275348, 0.0277005", \
            "0.0265075, 0.0265193, 0.0265805, 0.0267538, 0.0270355, 0.0273102, 0.0274753", \
            "0.0262883, 0.0262999, 0.0263625, 0.0265388, 0.026821, 0.0270922, 0.027258", \
            "0.026537, 0.026547, 0.0266062, 0.0267814, 0.0270583, 0.0273199, 0.0274866", \
            "0.0284445, 0.0284424, 0.0284713, 0.0285991, 0.0288373, 0.0290834, 0.0292571", \
            "0.0349248, 0.034905, 0.0348951, 0.0349528, 0.0351254, 0.0353395, 0.0355037", \
            "0.0544194, 0.0543599, 0.0542701, 0.0541921, 0.0542136, 0.054341, 0.0544708" \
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
            "0.006909, 0.0068922, 0.00694206, 0.00711203, 0.00729504, 0.00739195, 0.00742222", \
            "0.00666704, 0.00665015, 0.00669666, 0.00686546, 0.00705006, 0.00714887, 0.00718016", \
            "0.00650185, 0.00648105, 0.0065187, 0.00668034, 0.0068702, 0.00697649, 0.00701241", \
            "0.00685028, 0.00681224, 0.00681601, 0.0069486, 0.00715792, 0.00730174, 0.0073641", \
            "0.00935461, 0.00922903, 0.0090677, 0.00900183, 0.00910147, 0.00923723, 0.00931357", \
            "0.0173778, 0.0171338, 0.0167117, 0.0162277, 0.0159371, 0.015857, 0.0158414", \
            "0.0411266, 0.0407058, 0.0398504, 0.038486, 0.0370278, 0.0360147, 0.0354446" \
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
            "0.00797872, 0.00812613, 0.00843917, 0.00886869, 0.0091818, 0.00932541, 0.0093755", \
            "0.00762332, 0.00776988, 0.0080816, 0.00851534, 0.00883468, 0.00897659, 0.00902261", \
            "0.00714824, 0.00728445, 0.00756868, 0.00798452, 0.00833015, 0.00849581, 0.00855067", \
            "0.00720646, 0.00727222, 0.00743162, 0.00773526, 0.00810488, 0.00836232, 0.00847159", \
            "0.00924738, 0.00923094, 0.00923257, 0.00931749, 0.00954415, 0.00982183, 0.0100012", \
            "0.0167265, 0.0166265, 0.0164526, 0.0162274, 0.0160698, 0.0160976, 0.0162255", \
            "0.0390104, 0.0387706, 0.0383614, 0.0377399, 0.0369357, 0.0361964, 0.0357905" \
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
            "0.170489, 0.185552, 0.216413, 0.274972, 0.387561, 0.631311, 1.23094", \
            "0.169695, 0.184734, 0.215559, 0.27415, 0.386793, 0.630583, 1.23045", \
            "0.17353, 0.188409, 0.219246, 0.27803, 0.390975, 0.634928, 1.23469", \
            "0.207289, 0.22257, 0.25401, 0.314052, 0.428505, 0.673354, 1.27341", \
            "0.258961, 0.284249, 0.335649, 0.425642, 0.567435, 0.819634, 1.41922", \
            "0.286082, 0.322958, 0.401321, 0.55236, 0.807838, 1.20286, 1.85014", \
            "0.258075, 0.309445, 0.421065, 0.644748, 1.05492, 1.74745, 2.84124" \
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
            "0.163533, 0.178155, 0.209787, 0.277689, 0.434987, 0.827793, 1.82962", \
            "0.166122, 0.180719, 0.212325, 0.280184, 0.437316, 0.830025, 1.83235", \
            "0.176581, 0.191159, 0.222602, 0.290156, 0.44725, 0.840236, 1.84275", \
            "0.218209, 0.23277, 0.26379, 0.330108, 0.485775, 0.878153, 1.8814", \
            "0.296977, 0.319144, 0.366109, 0.456884, 0.623938, 1.01224, 2.01196", \
            "0.405886, 0.439455, 0.510735, 0.653705, 0.929589, 1.42361, 2.41702", \
            "0.579879, 0.633114, 0.745679, 0.967899, 1.38664, 2.16912, 3.55635" \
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
            "0.0535494, 0.0637195, 0.0858538, 0.133672, 0.245427, 0.537561, 1.32066", \
            "0.0535839, 0.0637382, 0.0859377, 0.13362, 0.245782, 0.537526, 1.32034", \
            "0.0538834, 0.0642373, 0.0864519, 0.134186, 0.245947, 0.537779, 1.3205", \
            "0.0644362, 0.0737622, 0.0939665, 0.139718, 0.248884, 0.53821, 1.32075", \
            "0.136401, 0.150412, 0.177564, 0.21969, 0.29798, 0.551122, 1.32083", \
            "0.270047, 0.295557, 0.347649, 0.436539, 0.565052, 0.779114, 1.3834", \
            "0.568985, 0.607827, 0.691644, 0.847774, 1.10133, 1.48273, 2.1208" \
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
            "0.0579873, 0.0717116, 0.104042, 0.187743, 0.413844, 1.00874, 2.5362", \
            "0.0582324, 0.0716935, 0.10419, 0.18785, 0.413886, 1.00744, 2.53701", \
            "0.058343, 0.0718372, 0.104392, 0.187989, 0.41399, 1.0089, 2.53502", \
            "0.0619933, 0.0753851, 0.107417, 0.189946, 0.414398, 1.00677, 2.5361", \
            "0.101578, 0.122007, 0.164985, 0.246254, 0.438617, 1.00853, 2.53544", \
            "0.192875, 0.222025, 0.285678, 0.420546, 0.678008, 1.15807, 2.54798", \
            "0.428044, 0.465514, 0.560027, 0.753084, 1.13435, 1.8531, 3.10755" \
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
            "0.170553, 0.185632, 0.216495, 0.275055, 0.387636, 0.631367, 1.23096", \
            "0.169765, 0.184744, 0.215643, 0.274213, 0.386866, 0.630627, 1.23044", \
            "0.173517, 0.188552, 0.219299, 0.278086, 0.391025, 0.634951, 1.23464", \
            "0.207289, 0.222555, 0.254027, 0.314077, 0.42852, 0.673348, 1.27335", \
            "0.259077, 0.284115, 0.335622, 0.425686, 0.567457, 0.819589, 1.41911", \
            "0.285978, 0.322841, 0.401244, 0.552138, 0.806872, 1.20278, 1.84998", \
            "0.257195, 0.308512, 0.420701, 0.644389, 1.05453, 1.74622, 2.84099" \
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
            "0.163523, 0.178151, 0.209795, 0.277741, 0.435064, 0.827879, 1.8298", \
            "0.166105, 0.180711, 0.212327, 0.280256, 0.437408, 0.830052, 1.83317", \
            "0.176586, 0.191175, 0.22262, 0.290189, 0.447317, 0.840337, 1.84289", \
            "0.218215, 0.232775, 0.26381, 0.330167, 0.485868, 0.878281, 1.88152", \
            "0.297011, 0.319148, 0.366146, 0.456941, 0.624033, 1.01241, 2.01231", \
            "0.405945, 0.439576, 0.510911, 0.653826, 0.929712, 1.42377, 2.41712", \
            "0.580243, 0.633479, 0.746021, 0.968243, 1.38699, 2.1694, 3.55667" \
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
            "0.0535588, 0.0637242, 0.085859, 0.133675, 0.245423, 0.537463, 1.32058", \
            "0.0535803, 0.0638132, 0.0859399, 0.133683, 0.245766, 0.537521, 1.32017", \
            "0.0538298, 0.0642136, 0.0863738, 0.134176, 0.245932, 0.537736, 1.32038", \
            "0.0646898, 0.0737204, 0.0939387, 0.139616, 0.248809, 0.538341, 1.32065", \
            "0.13647, 0.151021, 0.177428, 0.219773, 0.297936, 0.550908, 1.32045", \
            "0.269545, 0.295674, 0.347796, 0.436499, 0.565699, 0.779365, 1.38326", \
            "0.568913, 0.606071, 0.691591, 0.847744, 1.10126, 1.48228, 2.12035" \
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
            "0.0579874, 0.0717251, 0.104066, 0.187799, 0.413882, 1.00876, 2.53651", \
            "0.0582485, 0.0717496, 0.104253, 0.187954, 0.413963, 1.0072, 2.54056", \
            "0.058388, 0.0718247, 0.104419, 0.188162, 0.414013, 1.00898, 2.53513", \
            "0.0619904, 0.0755157, 0.107352, 0.190027, 0.414454, 1.00698, 2.53593", \
            "0.101533, 0.121814, 0.164979, 0.24641, 0.438726, 1.00913, 2.53633", \
            "0.192877, 0.22202, 0.285591, 0.420538, 0.678014, 1.15907, 2.54729", \
            "0.427956, 0.465485, 0.559965, 0.752847, 1.13387, 1.85342, 3.10822" \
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
            "0.161275, 0.176522, 0.207579, 0.26617, 0.378682, 0.622322, 1.22203", \
            "0.158675, 0.173863, 0.205029, 0.263736, 0.376342, 0.620011, 1.21973", \
            "0.159385, 0.174695, 0.205969, 0.265171, 0.378268, 0.622224, 1.22201", \
            "0.185745, 0.202926, 0.236875, 0.299122, 0.414886, 0.660018, 1.26001", \
            "0.214231, 0.242167, 0.299348, 0.399187, 0.550705, 0.805701, 1.40534", \
            "0.221772, 0.260635, 0.341925, 0.500853, 0.772569, 1.1828, 1.83534", \
            "0.181894, 0.234196, 0.347986, 0.575468, 0.994661, 1.70739, 2.81961" \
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
            "0.11155, 0.123974, 0.152024, 0.216009, 0.371255, 0.763191, 1.76545", \
            "0.116439, 0.128838, 0.156789, 0.220752, 0.376006, 0.767724, 1.76934", \
            "0.132542, 0.144696, 0.172118, 0.235524, 0.390773, 0.783232, 1.78581", \
            "0.178942, 0.192439, 0.220424, 0.282805, 0.436907, 0.829212, 1.83275", \
            "0.245296, 0.267182, 0.314427, 0.408479, 0.581678, 0.970413, 1.97151", \
            "0.33821, 0.372269, 0.444961, 0.591733, 0.875927, 1.38198, 2.3784", \
            "0.498538, 0.552945, 0.668568, 0.895339, 1.32126, 2.11378, 3.51399" \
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
            "0.0540135, 0.0642949, 0.0864973, 0.134278, 0.246046, 0.537999, 1.31983", \
            "0.0540194, 0.064544, 0.0866936, 0.134408, 0.245858, 0.537701, 1.32059", \
            "0.0550505, 0.0656325, 0.0878709, 0.135287, 0.246586, 0.537736, 1.32024", \
            "0.0751898, 0.0838043, 0.10231, 0.144368, 0.251049, 0.539248, 1.32067", \
            "0.145341, 0.163321, 0.194994, 0.240194, 0.312597, 0.555225, 1.32092", \
            "0.268918, 0.296727, 0.354174, 0.454362, 0.594, 0.801451, 1.38963", \
            "0.558001, 0.601154, 0.688817, 0.851846, 1.12048, 1.5171, 2.14541" \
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
            "0.0456574, 0.0583643, 0.0913362, 0.178871, 0.409935, 1.00771, 2.53883", \
            "0.045642, 0.0583136, 0.0912524, 0.17913, 0.410167, 1.00546, 2.53407", \
            "0.0457927, 0.0586464, 0.0914562, 0.179044, 0.410332, 1.00637, 2.53861", \
            "0.0574752, 0.0686221, 0.0978182, 0.18103, 0.410568, 1.00502, 2.53846", \
            "0.095401, 0.116528, 0.162096, 0.250785, 0.441298, 1.00544, 2.53518", \
            "0.186896, 0.216786, 0.283256, 0.423058, 0.687781, 1.16941, 2.54689", \
            "0.419759, 0.461687, 0.557929, 0.756735, 1.14316, 1.86662, 3.1195" \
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
            "0.161276, 0.176525, 0.207566, 0.266168, 0.378663, 0.622267, 1.22178", \
            "0.158682, 0.173854, 0.205026, 0.263726, 0.376312, 0.619944, 1.21961", \
            "0.159311, 0.174665, 0.205956, 0.265142, 0.378233, 0.622159, 1.22189", \
            "0.185743, 0.202951, 0.236828, 0.299099, 0.414866, 0.659959, 1.25988", \
            "0.214164, 0.242184, 0.299347, 0.399156, 0.550622, 0.805664, 1.40524", \
            "0.221715, 0.260391, 0.341833, 0.500911, 0.77256, 1.1826, 1.83521", \
            "0.181583, 0.234038, 0.347747, 0.575304, 0.994332, 1.70742, 2.81953" \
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
            "0.111554, 0.123988, 0.152033, 0.216016, 0.37127, 0.763215, 1.76549", \
            "0.116485, 0.128827, 0.156821, 0.220748, 0.376008, 0.76774, 1.76949", \
            "0.132577, 0.144711, 0.17215, 0.23553, 0.390774, 0.783243, 1.78586", \
            "0.178954, 0.192462, 0.220429, 0.28282, 0.436941, 0.829275, 1.83279", \
            "0.245315, 0.267207, 0.314444, 0.408498, 0.58171, 0.970522, 1.97172", \
            "0.338315, 0.372393, 0.445029, 0.591789, 0.875987, 1.38205, 2.37863", \
            "0.498729, 0.553445, 0.668859, 0.895496, 1.32153, 2.11421, 3.51415" \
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
            "0.0540009, 0.0642758, 0.0864691, 0.134257, 0.245991, 0.537943, 1.32001", \
            "0.0541628, 0.064532, 0.0866817, 0.134382, 0.245962, 0.537703, 1.32049", \
            "0.0550719, 0.0655846, 0.0878464, 0.135265, 0.246551, 0.537637, 1.32015", \
            "0.0746692, 0.0837174, 0.102299, 0.144695, 0.250937, 0.539157, 1.3206", \
            "0.145178, 0.163246, 0.194977, 0.240189, 0.312616, 0.55479, 1.32086", \
            "0.269056, 0.296874, 0.354144, 0.454484, 0.594156, 0.801431, 1.38921", \
            "0.558316, 0.60153, 0.688733, 0.851751, 1.1203, 1.5171, 2.1452" \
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
            "0.0457024, 0.0582932, 0.0913506, 0.178881, 0.409938, 1.00774, 2.5389", \
            "0.0457468, 0.0583791, 0.0913754, 0.179191, 0.410364, 1.00546, 2.53453", \
            "0.0458224, 0.0585682, 0.0916395, 0.17907, 0.41036, 1.00632, 2.53866", \
            "0.0573748, 0.0686354, 0.097734, 0.181017, 0.410573, 1.00515, 2.53877", \
            "0.0953903, 0.116256, 0.162117, 0.250795, 0.441238, 1.00575, 2.53596", \
            "0.187082, 0.216751, 0.283237, 0.423026, 0.687775, 1.16953, 2.54741", \
            "0.419702, 0.459842, 0.557738, 0.756097, 1.14309, 1.866, 3.11956" \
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
            "0.246499, 0.261874, 0.293295, 0.352911, 0.466605, 0.710845, 1.31074", \
            "0.250166, 0.265423, 0.296866, 0.356475, 0.470137, 0.714356, 1.31407", \
            "0.26497, 0.280363, 0.311709, 0.371206, 0.48481, 0.729081, 1.32897", \
            "0.320218, 0.335505, 0.366849, 0.426104, 0.539643, 0.783961, 1.38384", \
            "0.471232, 0.485976, 0.516469, 0.575148, 0.688726, 0.933282, 1.53353", \
            "0.690946, 0.705821, 0.736607, 0.795836, 0.910153, 1.1555, 1.75489", \
            "1.0705, 1.0862, 1.11861, 1.18046, 1.29888, 1.55275, 2.16896" \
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
            "0.247526, 0.262149, 0.293574, 0.360926, 0.517565, 0.910457, 1.91349", \
            "0.252163, 0.266773, 0.298199, 0.365581, 0.522193, 0.915104, 1.91778", \
            "0.26856, 0.283167, 0.314613, 0.381949, 0.538742, 0.931366, 1.93391", \
            "0.317868, 0.332491, 0.363911, 0.431298, 0.587878, 0.980793, 1.98327", \
            "0.400806, 0.415554, 0.447095, 0.514406, 0.670931, 1.06359, 2.06592", \
            "0.480872, 0.496055, 0.528406, 0.596673, 0.753442, 1.14526, 2.14749", \
            "0.518685, 0.535299, 0.569898, 0.640871, 0.802443, 1.20447, 2.21168" \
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
            "0.0562877, 0.0668485, 0.0891377, 0.136268, 0.247135, 0.537959, 1.32068", \
            "0.056323, 0.0669047, 0.0889785, 0.136236, 0.247045, 0.538168, 1.32043", \
            "0.0562099, 0.0666214, 0.0889284, 0.136032, 0.247029, 0.538007, 1.31982", \
            "0.0558606, 0.0664164, 0.0886542, 0.135964, 0.246975, 0.537986, 1.32056", \
            "0.056464, 0.066738, 0.088666, 0.135938, 0.247152, 0.538198, 1.32057", \
            "0.058783, 0.068944, 0.09099, 0.137967, 0.248655, 0.538332, 1.31912", \
            "0.065886, 0.076036, 0.098422, 0.145812, 0.257849, 0.555066, 1.34113" \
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
            "0.0592965, 0.0728887, 0.105127, 0.188738, 0.414151, 1.00748, 2.5364", \
            "0.059186, 0.0728754, 0.105149, 0.188647, 0.414153, 1.00749, 2.53479", \
            "0.0592766, 0.0728543, 0.105017, 0.188685, 0.413787, 1.0067, 2.53446", \
            "0.059306, 0.0728471, 0.105116, 0.188697, 0.414109, 1.00816, 2.53363", \
            "0.060549, 0.074245, 0.106491, 0.189396, 0.414023, 1.0088, 2.53466", \
            "0.063499, 0.077207, 0.109827, 0.192188, 0.415039, 1.00664, 2.54009", \
            "0.071443, 0.085886, 0.119092, 0.201429, 0.42792, 1.02121, 2.53898" \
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
            "0.238901, 0.254018, 0.285059, 0.343881, 0.45662, 0.70036, 1.30019", \
            "0.241377, 0.256605, 0.287605, 0.346477, 0.459267, 0.703023, 1.30272", \
            "0.255285, 0.270407, 0.301332, 0.360198, 0.473074, 0.716937, 1.31678", \
            "0.303889, 0.318725, 0.34947, 0.408335, 0.521472, 0.765543, 1.36537", \
            "0.413836, 0.430803, 0.465087, 0.528953, 0.646041, 0.891504, 1.49154", \
            "0.569219, 0.590591, 0.634267, 0.714667, 0.853626, 1.11773, 1.7244", \
            "0.857869, 0.887264, 0.9493, 1.06403, 1.25274, 1.56468, 2.19313" \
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
            "0.126877, 0.139174, 0.167227, 0.2314, 0.386633, 0.778079, 1.77998", \
            "0.132635, 0.144936, 0.17301, 0.237257, 0.392511, 0.784239, 1.78553", \
            "0.150297, 0.162558, 0.190432, 0.254504, 0.410002, 0.801943, 1.80288", \
            "0.196363, 0.20856, 0.235888, 0.29931, 0.45489, 0.847469, 1.84974", \
            "0.258573, 0.272576, 0.302321, 0.367128, 0.523163, 0.915901, 1.91935", \
            "0.300825, 0.31944, 0.357021, 0.42885, 0.585956, 0.980267, 1.9848", \
            "0.212752, 0.236675, 0.287523, 0.387193, 0.574317, 0.978951, 1.99543" \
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
            "0.0537644, 0.0639706, 0.0860158, 0.133746, 0.245812, 0.537988, 1.32073", \
            "0.0536932, 0.0638975, 0.0860756, 0.133807, 0.24581, 0.537979, 1.3206", \
            "0.0537803, 0.0639517, 0.0861275, 0.133848, 0.245624, 0.537717, 1.32061", \
            "0.0537389, 0.064196, 0.0864839, 0.134121, 0.245972, 0.538006, 1.32063", \
            "0.068416, 0.079133, 0.101389, 0.147327, 0.253276, 0.539953, 1.32083", \
            "0.099331, 0.11305, 0.140175, 0.189979, 0.295787, 0.56878, 1.32974", \
            "0.183111, 0.202449, 0.238612, 0.300075, 0.404323, 0.648584, 1.36422" \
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
            "0.0445642, 0.057347, 0.0906294, 0.178646, 0.410388, 1.00541, 2.53576", \
            "0.0446498, 0.0573381, 0.0907009, 0.178626, 0.410023, 1.00724, 2.53445", \
            "0.0446969, 0.0574656, 0.0907765, 0.178911, 0.410358, 1.00733, 2.53273", \
            "0.0478336, 0.0600322, 0.0922654, 0.179426, 0.409675, 1.00629, 2.53383", \
            "0.0596937, 0.0721873, 0.102915, 0.18603, 0.412715, 1.00563, 2.5354", \
            "0.082845, 0.098845, 0.130856, 0.205867, 0.422358, 1.01213, 2.54105", \
            "0.119605, 0.141079, 0.188214, 0.279863, 0.481591, 1.04399, 2.55982" \
          );
        }
      }
    }
  }
}
