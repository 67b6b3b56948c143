library ("adx_ss_100C_1v60") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "ss_100C_1v60";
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
      value : 0.0477877;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 15.9969;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 0.0449491;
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
      value : 15.994;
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
      capacitance : 0.00986096;
      direction : "input";
      fall_capacitance : 0.0100096;
      max_transition : 5.0;
      rise_capacitance : 0.00971231;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.00975375;
      direction : "input";
      fall_capacitance : 0.009863;
      max_transition : 5.0;
      rise_capacitance : 0.0096445;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.00766612;
      direction : "input";
      fall_capacitance : 0.00785119;
      max_transition : 5.0;
      rise_capacitance : 0.00748106;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!A1&!S) | (!A0&!A1&S) | (!A0&A1&!S) | (A0&!A1&S)";
      max_capacitance : 0.14268;
      max_transition : 5.0;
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
            "-0.00689826, -0.00690894, -0.00687934, -0.0067472, -0.0065663, -0.00644725, -0.00636045", \
            "-0.00692395, -0.00703003, -0.00697818, -0.00683221, -0.00667309, -0.00655266, -0.00644246", \
            "-0.00694226, -0.00716123, -0.00714926, -0.00703395, -0.00683003, -0.00667222, -0.00654883", \
            "-0.00658746, -0.00669942, -0.00685848, -0.00701506, -0.00689208, -0.00672206, -0.00658453", \
            "-0.003386, -0.00383354, -0.0044571, -0.00530693, -0.00596605, -0.00632032, -0.00642056", \
            "0.00565539, 0.0050444, 0.00396435, 0.00201395, -0.000650827, -0.00311586, -0.00468397", \
            "0.0313635, 0.0303357, 0.0287774, 0.0256434, 0.0201803, 0.0124772, 0.00502416" \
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
            "0.0128688, 0.0127056, 0.0127944, 0.0130776, 0.0134102, 0.0136416, 0.0137777", \
            "0.0126805, 0.0127721, 0.0129211, 0.0131722, 0.0135019, 0.0137405, 0.0138573", \
            "0.0126232, 0.0128724, 0.0129475, 0.0131727, 0.0134864, 0.0137434, 0.0139272", \
            "0.0132973, 0.0132864, 0.0132181, 0.0133027, 0.0134306, 0.013655, 0.0138269", \
            "0.0157895, 0.0157343, 0.0154466, 0.0150069, 0.0144696, 0.0141125, 0.0140006", \
            "0.0240133, 0.0238778, 0.0231919, 0.0220529, 0.0203602, 0.0182021, 0.0162188", \
            "0.0467945, 0.0478961, 0.0468613, 0.0447881, 0.0412649, 0.0368267, 0.0300781" \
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
            "-0.00689536, -0.00690558, -0.00687677, -0.00674445, -0.0065635, -0.00644448, -0.00635757", \
            "-0.00692037, -0.0070261, -0.00697477, -0.00682901, -0.00667, -0.00654958, -0.00643936", \
            "-0.00693982, -0.00715733, -0.00714614, -0.00703075, -0.00682696, -0.00666923, -0.00654597", \
            "-0.006584, -0.006696, -0.00685501, -0.00701126, -0.0068887, -0.00671878, -0.00658138", \
            "-0.0033831, -0.00382995, -0.00445344, -0.00530379, -0.00596282, -0.00631696, -0.0064173", \
            "0.00565808, 0.0050469, 0.00396701, 0.00201672, -0.000647867, -0.00311275, -0.00468096", \
            "0.0313634, 0.0303368, 0.0287792, 0.0256461, 0.0201814, 0.0124796, 0.00502704" \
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
            "0.0128656, 0.0127021, 0.0127915, 0.0130747, 0.0134079, 0.0136388, 0.0137761", \
            "0.0126773, 0.0127684, 0.0129176, 0.0131685, 0.0134983, 0.0137373, 0.0138541", \
            "0.0126216, 0.0128682, 0.0129441, 0.013169, 0.0134831, 0.0137401, 0.0139244", \
            "0.0132939, 0.0132831, 0.0132149, 0.0132989, 0.0134272, 0.0136516, 0.0138246", \
            "0.0157868, 0.0157306, 0.0154431, 0.0150037, 0.0144665, 0.0141092, 0.0139976", \
            "0.0240096, 0.0238743, 0.0231885, 0.0220495, 0.0203569, 0.018199, 0.016214", \
            "0.0467924, 0.0478921, 0.0468573, 0.0447841, 0.041261, 0.0368219, 0.0300738" \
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
            "-0.00397645, -0.0039908, -0.00391832, -0.00381534, -0.00366869, -0.00355021, -0.0034207", \
            "-0.00400587, -0.00407341, -0.00402762, -0.00386653, -0.0037088, -0.00359011, -0.00345389", \
            "-0.00396168, -0.00412291, -0.00409752, -0.00398896, -0.00381141, -0.00365744, -0.0034985", \
            "-0.00333059, -0.00346888, -0.00368774, -0.00385298, -0.00379856, -0.00366946, -0.00350893", \
            "4.16003e-05, 0.000368485, -0.000282696, -0.00195712, -0.00270635, -0.00316592, -0.00329581", \
            "0.00949029, 0.0085799, 0.00751629, 0.00555149, 0.0028212, 0.000234605, -0.00135577", \
            "0.0348094, 0.0339373, 0.0323802, 0.0292627, 0.0237971, 0.0161064, 0.00853696" \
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
            "0.00974135, 0.00977828, 0.0100153, 0.0104042, 0.0107002, 0.0108743, 0.0110343", \
            "0.00960749, 0.00978395, 0.0100578, 0.0104286, 0.0107418, 0.0109246, 0.0110643", \
            "0.00952882, 0.00980426, 0.00999005, 0.0102986, 0.0106155, 0.0108492, 0.0110347", \
            "0.010131, 0.0100955, 0.0100918, 0.0102577, 0.0104585, 0.0107219, 0.0109369", \
            "0.0122821, 0.0108911, 0.010562, 0.0116396, 0.0112514, 0.0110323, 0.0110488", \
            "0.0192803, 0.0200957, 0.0194632, 0.018397, 0.0168339, 0.0148656, 0.0131795", \
            "0.0437149, 0.0443534, 0.0433516, 0.041351, 0.0379201, 0.0333839, 0.0268585" \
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
            "-0.00397816, -0.00399213, -0.0039196, -0.00381672, -0.00367002, -0.00355149, -0.00342178", \
            "-0.00400678, -0.00407446, -0.00402846, -0.00386752, -0.00370978, -0.00359102, -0.00345483", \
            "-0.0039627, -0.00412394, -0.00409846, -0.00399005, -0.00381242, -0.00365835, -0.00349947", \
            "-0.00333101, -0.00346926, -0.00368798, -0.00385355, -0.00379941, -0.00367029, -0.00350973", \
            "4.13498e-05, 0.000368104, -0.000283032, -0.001958, -0.00270717, -0.00316662, -0.00329661", \
            "0.00948912, 0.00857805, 0.00751454, 0.0055499, 0.00281982, 0.000233483, -0.00135688", \
            "0.0348061, 0.0339341, 0.0323771, 0.0292597, 0.0237946, 0.0161037, 0.00853501" \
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
            "0.0097417, 0.00977884, 0.0100156, 0.0104048, 0.0107009, 0.0108751, 0.0110353", \
            "0.00960697, 0.0097839, 0.0100581, 0.0104293, 0.0107424, 0.0109253, 0.011065", \
            "0.00952901, 0.00980434, 0.00999005, 0.0102989, 0.0106162, 0.01085, 0.0110356", \
            "0.0101308, 0.0100954, 0.0100918, 0.0102581, 0.0104589, 0.0107223, 0.0109381", \
            "0.0122821, 0.0108906, 0.0105616, 0.0116402, 0.011252, 0.0110329, 0.0110502", \
            "0.0192798, 0.0200957, 0.0194634, 0.0183972, 0.0168342, 0.0148659, 0.0131813", \
            "0.0437122, 0.0443505, 0.0433489, 0.0413482, 0.0379177, 0.0333823, 0.0268585" \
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
            "-0.00608346, -0.00615386, -0.00617469, -0.00609565, -0.00588891, -0.00570086, -0.00555632", \
            "-0.00630174, -0.00654498, -0.00654128, -0.00644917, -0.00626211, -0.00607618, -0.0058576", \
            "-0.00668448, -0.00705381, -0.00709371, -0.00698946, -0.00678069, -0.00660037, -0.00641474", \
            "-0.00688899, -0.00709024, -0.00714518, -0.00706352, -0.00686075, -0.00666848, -0.00649131", \
            "-0.00568915, -0.00577186, -0.00570971, -0.00562581, -0.00564382, -0.00543339, -0.00521805", \
            "0.000204834, 0.000132977, 4.7547e-05, -2.34434e-05, 0.000123484, 0.000298902, 0.000646336", \
            "0.0193613, 0.019047, 0.0188998, 0.0187675, 0.0188011, 0.0189187, 0.0191371" \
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
            "0.0248172, 0.0246402, 0.0246933, 0.0248589, 0.0251182, 0.0253971, 0.0254981", \
            "0.0241316, 0.0245046, 0.0245429, 0.0247111, 0.0249765, 0.0252253, 0.0254084", \
            "0.0238081, 0.0243454, 0.0244391, 0.0245959, 0.0248546, 0.0251012, 0.0252534", \
            "0.0245199, 0.0247118, 0.0247884, 0.024952, 0.0252026, 0.0254402, 0.0256582", \
            "0.0266629, 0.0266424, 0.0264981, 0.0265229, 0.0270043, 0.0272621, 0.0274533", \
            "0.0331443, 0.0331133, 0.0331306, 0.0331696, 0.0333376, 0.0335569, 0.0337001", \
            "0.0515683, 0.0521904, 0.0520373, 0.0519992, 0.0520206, 0.0521455, 0.0527136" \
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
            "0.00814893, 0.00795323, 0.00798387, 0.00814971, 0.00845091, 0.0090008, 0.00950238", \
            "0.00802341, 0.00777869, 0.0078376, 0.00797984, 0.00827957, 0.00889386, 0.00954939", \
            "0.00811702, 0.0077241, 0.00774048, 0.00791718, 0.00831898, 0.00913112, 0.00992133", \
            "0.00837845, 0.0081639, 0.0081593, 0.00826115, 0.00907269, 0.010515, 0.0117552", \
            "0.0108434, 0.0105603, 0.0104103, 0.0109668, 0.0151515, 0.0204379, 0.0196312", \
            "0.0186723, 0.0184454, 0.0180482, 0.0175848, 0.0173123, 0.0299581, 0.0191291", \
            "0.0411112, 0.0415979, 0.040752, 0.0394354, 0.0380314, 0.0374517, 0.0498118" \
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
            "0.00633521, 0.00643718, 0.00673002, 0.0071207, 0.00740152, 0.00755954, 0.00773066", \
            "0.00587442, 0.00606237, 0.00631729, 0.00672099, 0.00701525, 0.00717994, 0.00738212", \
            "0.00529358, 0.00540223, 0.00570465, 0.00608055, 0.00640805, 0.00659899, 0.00680803", \
            "0.00548651, 0.00551187, 0.00568317, 0.00596713, 0.00630814, 0.00657262, 0.00677629", \
            "0.00760518, 0.0075613, 0.00755739, 0.00760201, 0.00781813, 0.00810413, 0.00836497", \
            "0.0150027, 0.014933, 0.0147391, 0.0145021, 0.0143202, 0.0143561, 0.0145471", \
            "0.037404, 0.0370826, 0.0366578, 0.0360422, 0.0352312, 0.0344857, 0.0341885" \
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
            "0.165419, 0.180489, 0.211521, 0.269708, 0.381436, 0.62431, 1.22324", \
            "0.16487, 0.1801, 0.211046, 0.269231, 0.381093, 0.624004, 1.22298", \
            "0.169273, 0.184362, 0.215386, 0.27372, 0.385857, 0.628948, 1.22815", \
            "0.203164, 0.21889, 0.250411, 0.310278, 0.424068, 0.667986, 1.26741", \
            "0.250487, 0.276618, 0.329047, 0.420509, 0.563105, 0.814836, 1.41383", \
            "0.270822, 0.309092, 0.389554, 0.542096, 0.7995, 1.19702, 1.84498", \
            "0.233278, 0.286694, 0.401854, 0.628671, 1.04197, 1.73613, 2.83425" \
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
            "0.156277, 0.170495, 0.202051, 0.26933, 0.425901, 0.817895, 1.8191", \
            "0.156848, 0.173064, 0.204798, 0.271988, 0.428573, 0.820581, 1.82171", \
            "0.167923, 0.18456, 0.215754, 0.282892, 0.439203, 0.83134, 1.83268", \
            "0.21167, 0.226535, 0.257429, 0.323798, 0.47878, 0.870562, 1.87211", \
            "0.28815, 0.310763, 0.358343, 0.450202, 0.618292, 1.00595, 2.00497", \
            "0.391674, 0.426198, 0.499, 0.643742, 0.921708, 1.41784, 2.4105", \
            "0.555374, 0.610439, 0.726685, 0.952716, 1.37511, 2.1605, 3.55012" \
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
            "0.052265, 0.0614008, 0.0836541, 0.131228, 0.242206, 0.533921, 1.31611", \
            "0.0524053, 0.062625, 0.0840222, 0.130922, 0.242407, 0.533941, 1.31602", \
            "0.0524351, 0.0626489, 0.0842854, 0.131421, 0.242554, 0.533942, 1.31609", \
            "0.0641116, 0.073405, 0.0922399, 0.136826, 0.245527, 0.534812, 1.31608", \
            "0.130393, 0.146508, 0.17421, 0.217441, 0.295286, 0.547555, 1.31705", \
            "0.254263, 0.282749, 0.337678, 0.428829, 0.560822, 0.776635, 1.38014", \
            "0.538901, 0.582865, 0.671768, 0.832762, 1.09073, 1.47668, 2.11746" \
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
            "0.055749, 0.0690983, 0.101908, 0.184841, 0.410403, 1.0039, 2.53077", \
            "0.0566987, 0.0695935, 0.101853, 0.184756, 0.410384, 1.00388, 2.53078", \
            "0.0563992, 0.0699674, 0.101733, 0.185077, 0.41056, 1.0039, 2.53078", \
            "0.0608368, 0.0739104, 0.104926, 0.187035, 0.411035, 1.00392, 2.53074", \
            "0.0986651, 0.118133, 0.162404, 0.244637, 0.436082, 1.00489, 2.53077", \
            "0.183279, 0.213478, 0.278906, 0.415623, 0.674842, 1.15576, 2.54098", \
            "0.404281, 0.448405, 0.546943, 0.744644, 1.12909, 1.85004, 3.09948" \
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
            "0.16551, 0.180574, 0.211602, 0.269792, 0.381515, 0.624361, 1.22324", \
            "0.164942, 0.180171, 0.211122, 0.269309, 0.381163, 0.624046, 1.22297", \
            "0.169325, 0.184414, 0.215442, 0.273775, 0.385904, 0.628966, 1.22812", \
            "0.203184, 0.218908, 0.250429, 0.310295, 0.424076, 0.667964, 1.26733", \
            "0.250466, 0.276596, 0.329025, 0.420487, 0.563083, 0.814785, 1.41373", \
            "0.270705, 0.308975, 0.389434, 0.541975, 0.799381, 1.19691, 1.84485", \
            "0.232932, 0.286336, 0.401498, 0.6283, 1.04158, 1.73573, 2.83391" \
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
            "0.156266, 0.170484, 0.202057, 0.269381, 0.425972, 0.817978, 1.81922", \
            "0.156839, 0.173054, 0.204805, 0.272036, 0.428644, 0.820663, 1.82184", \
            "0.167921, 0.184556, 0.215766, 0.282947, 0.439281, 0.831427, 1.83281", \
            "0.211671, 0.226541, 0.257449, 0.323859, 0.478868, 0.87066, 1.87225", \
            "0.288185, 0.310798, 0.358381, 0.450251, 0.618398, 1.00606, 2.00512", \
            "0.391791, 0.426319, 0.499118, 0.643861, 0.92183, 1.418, 2.41069", \
            "0.555737, 0.610792, 0.727032, 0.953058, 1.37545, 2.16083, 3.55044" \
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
            "0.0522973, 0.0614375, 0.0836615, 0.131232, 0.242183, 0.533875, 1.316", \
            "0.0523999, 0.0626117, 0.0840147, 0.130915, 0.242388, 0.533894, 1.31591", \
            "0.0524279, 0.0626347, 0.0842766, 0.131427, 0.242534, 0.533895, 1.31598", \
            "0.0641015, 0.0733898, 0.0922276, 0.136819, 0.245505, 0.534765, 1.31597", \
            "0.130386, 0.1465, 0.174205, 0.217435, 0.295276, 0.547505, 1.31694", \
            "0.254247, 0.282721, 0.33766, 0.428806, 0.560824, 0.776648, 1.38006", \
            "0.538811, 0.582799, 0.671685, 0.832686, 1.09066, 1.47667, 2.11755" \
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
            "0.0557578, 0.0691162, 0.101949, 0.184907, 0.410438, 1.00393, 2.53086", \
            "0.0567132, 0.0696111, 0.101898, 0.184822, 0.410414, 1.00392, 2.53087", \
            "0.0564097, 0.0699892, 0.101777, 0.185138, 0.410593, 1.00394, 2.53087", \
            "0.0608425, 0.0739251, 0.104964, 0.187102, 0.411074, 1.00396, 2.53083", \
            "0.098666, 0.118145, 0.162411, 0.244675, 0.436153, 1.00493, 2.53087", \
            "0.183299, 0.21346, 0.278891, 0.41562, 0.674853, 1.15581, 2.54108", \
            "0.404256, 0.448345, 0.546907, 0.744622, 1.12906, 1.85002, 3.09951" \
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
            "0.154097, 0.169544, 0.200297, 0.258483, 0.370154, 0.612849, 1.21165", \
            "0.152508, 0.167641, 0.198756, 0.257032, 0.36874, 0.611487, 1.21047", \
            "0.154286, 0.169443, 0.200816, 0.25961, 0.371843, 0.614833, 1.21393", \
            "0.180679, 0.198718, 0.232898, 0.295143, 0.410155, 0.654345, 1.25362", \
            "0.205999, 0.234561, 0.292762, 0.39413, 0.54664, 0.801248, 1.40015", \
            "0.209221, 0.248604, 0.331806, 0.491969, 0.765422, 1.17757, 1.83083", \
            "0.162929, 0.216998, 0.333548, 0.563052, 0.984348, 1.69844, 2.81312" \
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
            "0.108309, 0.120927, 0.148295, 0.211961, 0.366449, 0.757659, 1.75848", \
            "0.111921, 0.125678, 0.152919, 0.216465, 0.371064, 0.762389, 1.76311", \
            "0.128921, 0.142104, 0.16894, 0.23176, 0.386455, 0.778048, 1.77903", \
            "0.174846, 0.188537, 0.216834, 0.279331, 0.433039, 0.824841, 1.8263", \
            "0.238646, 0.260366, 0.308202, 0.403866, 0.578092, 0.966444, 1.96614", \
            "0.327087, 0.362026, 0.436138, 0.584573, 0.870487, 1.37792, 2.3738", \
            "0.479348, 0.535836, 0.654302, 0.884649, 1.31348, 2.10795, 3.50934" \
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
            "0.0528052, 0.0634233, 0.0847948, 0.131503, 0.242443, 0.533996, 1.31597", \
            "0.053152, 0.0625723, 0.084563, 0.131787, 0.242314, 0.533964, 1.316", \
            "0.0540617, 0.0634735, 0.0856653, 0.132764, 0.242736, 0.534096, 1.31595", \
            "0.0737741, 0.08296, 0.100631, 0.142147, 0.247679, 0.535468, 1.31613", \
            "0.138285, 0.157753, 0.191116, 0.237679, 0.310189, 0.551363, 1.3172", \
            "0.254309, 0.284695, 0.344408, 0.446791, 0.589148, 0.798431, 1.38639", \
            "0.535791, 0.580412, 0.671631, 0.838375, 1.11055, 1.51038, 2.14209" \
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
            "0.0452398, 0.0577435, 0.0896118, 0.176928, 0.407405, 1.0025, 2.52938", \
            "0.0447882, 0.0576924, 0.0896602, 0.176943, 0.407388, 1.0025, 2.52939", \
            "0.0453621, 0.056759, 0.0899615, 0.176715, 0.407516, 1.00248, 2.52938", \
            "0.0574581, 0.0689775, 0.0972823, 0.179238, 0.407532, 1.0025, 2.52935", \
            "0.0922616, 0.113841, 0.160323, 0.249154, 0.439532, 1.00298, 2.52934", \
            "0.178929, 0.209676, 0.277875, 0.419343, 0.685193, 1.16514, 2.54121", \
            "0.399503, 0.446563, 0.547812, 0.749528, 1.13765, 1.86175, 3.11061" \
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
            "0.154106, 0.169549, 0.2003, 0.258481, 0.37014, 0.612801, 1.21155", \
            "0.152509, 0.167639, 0.19875, 0.257021, 0.368715, 0.611429, 1.21036", \
            "0.154292, 0.169443, 0.200808, 0.259594, 0.371812, 0.614769, 1.21381", \
            "0.180687, 0.198724, 0.232899, 0.295135, 0.41013, 0.654285, 1.25351", \
            "0.205981, 0.234535, 0.292734, 0.394101, 0.546613, 0.801187, 1.40004", \
            "0.20914, 0.248521, 0.33172, 0.491872, 0.765313, 1.17747, 1.83069", \
            "0.162703, 0.216773, 0.33332, 0.562805, 0.984064, 1.69812, 2.81282" \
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
            "0.108309, 0.120927, 0.1483, 0.211974, 0.366463, 0.757681, 1.75853", \
            "0.111923, 0.125677, 0.152925, 0.216479, 0.37108, 0.762412, 1.76316", \
            "0.128925, 0.142107, 0.168948, 0.231775, 0.386473, 0.778074, 1.77908", \
            "0.17485, 0.188541, 0.216844, 0.279351, 0.43306, 0.82487, 1.82636", \
            "0.238664, 0.260389, 0.308222, 0.403885, 0.578125, 0.966482, 1.9662", \
            "0.327153, 0.362093, 0.436203, 0.584635, 0.870548, 1.37799, 2.37388", \
            "0.479553, 0.536037, 0.654503, 0.884845, 1.31367, 2.10812, 3.5095" \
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
            "0.0527863, 0.0634094, 0.084782, 0.131491, 0.242413, 0.533942, 1.31586", \
            "0.053132, 0.0625546, 0.0845461, 0.131771, 0.242285, 0.533909, 1.31589", \
            "0.0540348, 0.0634475, 0.085639, 0.132742, 0.242706, 0.53404, 1.31584", \
            "0.0737664, 0.0829516, 0.100617, 0.142126, 0.247647, 0.535411, 1.31602", \
            "0.138272, 0.157745, 0.191105, 0.237673, 0.310175, 0.551308, 1.31709", \
            "0.254285, 0.284667, 0.34438, 0.446751, 0.589128, 0.798429, 1.38631", \
            "0.535734, 0.580334, 0.671542, 0.838283, 1.11043, 1.5103, 2.14212" \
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
            "0.0452415, 0.0577515, 0.0896227, 0.176936, 0.407411, 1.00252, 2.52943", \
            "0.0447913, 0.0576992, 0.0896716, 0.176952, 0.407395, 1.00252, 2.52944", \
            "0.045363, 0.0567645, 0.0899752, 0.176724, 0.407522, 1.0025, 2.52943", \
            "0.0574573, 0.0689806, 0.0972949, 0.179252, 0.407538, 1.00252, 2.5294", \
            "0.0922574, 0.113842, 0.160321, 0.249161, 0.439548, 1.003, 2.52939", \
            "0.178917, 0.209662, 0.27786, 0.419332, 0.685187, 1.16515, 2.54126", \
            "0.399436, 0.44654, 0.547789, 0.749485, 1.13761, 1.8617, 3.11059" \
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
            "0.2266, 0.241797, 0.273321, 0.332486, 0.445151, 0.688356, 1.28763", \
            "0.2304, 0.245662, 0.27723, 0.336356, 0.448981, 0.692183, 1.29163", \
            "0.246578, 0.262072, 0.293455, 0.352475, 0.465086, 0.708294, 1.30744", \
            "0.303978, 0.319476, 0.350496, 0.4094, 0.522025, 0.765308, 1.36458", \
            "0.450119, 0.465214, 0.495358, 0.553631, 0.66617, 0.909736, 1.50943", \
            "0.658564, 0.673825, 0.704422, 0.763347, 0.876835, 1.12144, 1.7213", \
            "1.0233, 1.03986, 1.07225, 1.13385, 1.25136, 1.50455, 2.12159" \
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
            "0.230667, 0.244967, 0.276407, 0.343157, 0.499235, 0.891292, 1.89305", \
            "0.23233, 0.249407, 0.28085, 0.347618, 0.503689, 0.89574, 1.89767", \
            "0.249843, 0.26702, 0.298267, 0.365187, 0.521193, 0.913251, 1.91479", \
            "0.301132, 0.315771, 0.34719, 0.413963, 0.570029, 0.962039, 1.96385", \
            "0.377689, 0.392565, 0.423687, 0.490628, 0.646363, 1.03824, 2.03999", \
            "0.45004, 0.465253, 0.49754, 0.565271, 0.721521, 1.11258, 2.11431", \
            "0.475808, 0.492046, 0.52661, 0.597051, 0.758342, 1.1607, 2.16917" \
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
            "0.0552006, 0.0646615, 0.0868047, 0.133577, 0.243087, 0.534219, 1.31597", \
            "0.0547536, 0.0646148, 0.086778, 0.133543, 0.243133, 0.534196, 1.31603", \
            "0.0543114, 0.065169, 0.0865787, 0.132895, 0.243417, 0.534117, 1.31603", \
            "0.0540393, 0.0651142, 0.0865748, 0.132902, 0.243339, 0.534122, 1.31602", \
            "0.0559033, 0.0656481, 0.0857297, 0.132536, 0.243244, 0.534064, 1.31603", \
            "0.0571496, 0.0674811, 0.0887112, 0.134773, 0.245081, 0.534978, 1.31566", \
            "0.0678552, 0.0761792, 0.0989087, 0.144214, 0.254532, 0.551985, 1.33968" \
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
            "0.0582504, 0.0709299, 0.102606, 0.185421, 0.410691, 1.00388, 2.53088", \
            "0.0588188, 0.0709439, 0.102494, 0.18539, 0.410698, 1.00389, 2.53087", \
            "0.058134, 0.0707545, 0.102172, 0.185543, 0.410723, 1.00394, 2.53087", \
            "0.0574585, 0.0707989, 0.103043, 0.185494, 0.41065, 1.00391, 2.53088", \
            "0.0586352, 0.0724006, 0.103956, 0.186162, 0.410787, 1.00391, 2.53085", \
            "0.0622388, 0.0744884, 0.106817, 0.188991, 0.41175, 1.00283, 2.53029", \
            "0.0725694, 0.0846841, 0.116968, 0.19892, 0.425195, 1.01987, 2.53675" \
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
            "0.232565, 0.247729, 0.278483, 0.336971, 0.448086, 0.682033, 1.24317", \
            "0.234796, 0.249806, 0.280785, 0.339309, 0.450433, 0.684371, 1.24615", \
            "0.249411, 0.264602, 0.295818, 0.35421, 0.465365, 0.699283, 1.26013", \
            "0.297617, 0.312452, 0.343243, 0.401811, 0.513209, 0.747238, 1.3083", \
            "0.403609, 0.420484, 0.4549, 0.518747, 0.634643, 0.863844, 1.42108", \
            "0.554628, 0.576295, 0.620194, 0.70004, 0.838082, 1.09836, 1.70406", \
            "0.840979, 0.871351, 0.934212, 1.04911, 1.23711, 1.54739, 2.17284" \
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
            "0.12317, 0.135924, 0.163435, 0.226904, 0.381516, 0.772581, 1.77355", \
            "0.128465, 0.141226, 0.168694, 0.232165, 0.386851, 0.777967, 1.77886", \
            "0.147156, 0.159229, 0.186848, 0.250213, 0.405011, 0.796285, 1.79716", \
            "0.192187, 0.204858, 0.232246, 0.295105, 0.450093, 0.841987, 1.84337", \
            "0.252648, 0.266941, 0.297062, 0.361828, 0.517463, 0.909708, 1.91149", \
            "0.289473, 0.308307, 0.346511, 0.419228, 0.576831, 0.970861, 1.97414", \
            "0.191288, 0.215811, 0.267831, 0.369256, 0.56017, 0.967617, 1.98398" \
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
            "0.0534362, 0.0634708, 0.0848278, 0.131357, 0.242421, 0.534934, 1.31661", \
            "0.0535963, 0.063052, 0.08469, 0.131434, 0.242303, 0.534989, 1.31658", \
            "0.0525283, 0.0625932, 0.0840639, 0.131311, 0.242736, 0.5351, 1.31654", \
            "0.0538101, 0.0632677, 0.0850335, 0.131884, 0.242489, 0.535043, 1.3166", \
            "0.0665296, 0.077637, 0.0992441, 0.144724, 0.250455, 0.53839, 1.31705", \
            "0.0942694, 0.108224, 0.135398, 0.18514, 0.289832, 0.563443, 1.32507", \
            "0.173801, 0.192608, 0.23128, 0.292357, 0.395659, 0.640375, 1.35766" \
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
            "0.0439268, 0.0559327, 0.0893747, 0.176713, 0.407455, 1.00247, 2.52943", \
            "0.0439391, 0.0559254, 0.0893917, 0.176728, 0.40745, 1.00247, 2.52941", \
            "0.0454212, 0.0567469, 0.08941, 0.176452, 0.407527, 1.00251, 2.52941", \
            "0.0479416, 0.0596007, 0.0914827, 0.177455, 0.40749, 1.00249, 2.52942", \
            "0.0583871, 0.0715386, 0.102666, 0.184096, 0.410405, 1.00308, 2.5294", \
            "0.0794663, 0.0969862, 0.128875, 0.204262, 0.420421, 1.00951, 2.53174", \
            "0.11775, 0.139573, 0.185252, 0.279689, 0.483036, 1.04275, 2.55521" \
          );
        }
      }
    }
  }
}
