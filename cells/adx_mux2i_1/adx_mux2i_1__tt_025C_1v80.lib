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
  cell ("adx_mux2i_1") {
    area : 22.5216;
    cell_leakage_power : 11.2113;
    leakage_power () {
      value : 0.0242617;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 11.2173;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 0.021022;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 22.4062;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 11.2133;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 11.2141;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 11.2006;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 22.3938;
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
      capacitance : 0.0103851;
      direction : "input";
      fall_capacitance : 0.0103863;
      rise_capacitance : 0.010384;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.0102462;
      direction : "input";
      fall_capacitance : 0.0102467;
      rise_capacitance : 0.0102457;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.00855633;
      direction : "input";
      fall_capacitance : 0.00855633;
      rise_capacitance : 0.00855633;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!A1&!S) | (!A0&!A1&S) | (!A0&A1&!S) | (A0&!A1&S)";
      max_capacitance : 0.0686745;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A0";
        when : "!A1&!S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "-0.0106325, -0.010661, -0.0106867, -0.0106701, -0.0105711, -0.0104671, -0.0104002", \
            "-0.0106401, -0.0106882, -0.0107211, -0.0107098, -0.0106023, -0.0104862, -0.0104103", \
            "-0.0106499, -0.0107208, -0.0107892, -0.010813, -0.0106937, -0.0105451, -0.0104414", \
            "-0.0100019, -0.0101598, -0.0103814, -0.0106636, -0.010682, -0.0105761, -0.0104666", \
            "-0.00724027, -0.00639118, -0.00692862, -0.00889853, -0.00955919, -0.0100178, -0.0101931", \
            "-0.000369964, 0.00045008, -0.000419532, -0.00189044, -0.00531295, -0.00723061, -0.00855958", \
            "0.0161716, 0.0157416, 0.0145161, 0.0110516, 0.00741999, 0.00262388, -0.00202852" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0187679, 0.018765, 0.0188434, 0.0190909, 0.0194631, 0.0198314, 0.0200396", \
            "0.018749, 0.0187661, 0.0188409, 0.0190824, 0.0194415, 0.0198097, 0.0200249", \
            "0.0188051, 0.0188151, 0.0188701, 0.0190747, 0.0193733, 0.0197315, 0.0199695", \
            "0.0193524, 0.0193137, 0.0192596, 0.019338, 0.0193726, 0.0196119, 0.0198489", \
            "0.0215263, 0.0194933, 0.018897, 0.0207972, 0.0199924, 0.0199901, 0.0199416", \
            "0.0274933, 0.0240505, 0.0234631, 0.0222636, 0.0248386, 0.0234442, 0.0215937", \
            "0.0397948, 0.036746, 0.0359337, 0.0402405, 0.0380708, 0.0350143, 0.03109" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "-0.0106312, -0.0106595, -0.0106852, -0.0106689, -0.0105699, -0.0104659, -0.0103991", \
            "-0.0106386, -0.0106866, -0.0107195, -0.0107086, -0.010601, -0.0104851, -0.0104091", \
            "-0.0106484, -0.0107193, -0.0107878, -0.0108118, -0.0106925, -0.0105439, -0.0104403", \
            "-0.010001, -0.0101586, -0.0103802, -0.0106624, -0.0106807, -0.010575, -0.0104654", \
            "-0.00723896, -0.00639085, -0.00692827, -0.00889713, -0.00955777, -0.0100166, -0.0101921", \
            "-0.000368768, 0.000450362, -0.000416661, -0.00189228, -0.00531188, -0.00722966, -0.00855828", \
            "0.0161704, 0.0157333, 0.0145162, 0.0110523, 0.00742062, 0.00262497, -0.00202772" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0187678, 0.0187655, 0.0188421, 0.0190896, 0.0194619, 0.0198298, 0.0200382", \
            "0.018748, 0.0187658, 0.0188396, 0.0190811, 0.0194403, 0.0198084, 0.0200234", \
            "0.0188057, 0.0188137, 0.0188689, 0.0190739, 0.019372, 0.0197304, 0.0199688", \
            "0.0193505, 0.0193125, 0.0192581, 0.0193368, 0.0193719, 0.0196122, 0.0198494", \
            "0.0215253, 0.0194911, 0.0188947, 0.0207959, 0.0199903, 0.0199895, 0.0199426", \
            "0.0274895, 0.0240486, 0.0234608, 0.0222638, 0.0248365, 0.0234432, 0.0215911", \
            "0.0397961, 0.0367531, 0.0359338, 0.0402392, 0.0380689, 0.0350114, 0.0310875" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "-0.00569783, -0.00572762, -0.00574382, -0.00571233, -0.00564245, -0.00555508, -0.00549325", \
            "-0.00571782, -0.00575584, -0.0057804, -0.00574991, -0.00567284, -0.00557351, -0.00550239", \
            "-0.00567295, -0.00574172, -0.0058104, -0.00581251, -0.00574071, -0.0056178, -0.00552617", \
            "-0.00485026, -0.00502063, -0.00526677, -0.00548965, -0.00563532, -0.00558798, -0.00551745", \
            "-0.00200286, -0.00147314, -0.00201375, -0.00371451, -0.0044233, -0.00493172, -0.00517664", \
            "0.0047994, 0.0052314, 0.00440615, 0.00296527, -4.17113e-05, -0.00202699, -0.00344957", \
            "0.0210394, 0.0202559, 0.0190411, 0.0168556, 0.012797, 0.00798077, 0.00322967" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0135726, 0.0136818, 0.0139494, 0.0143725, 0.0148386, 0.0151419, 0.0152735", \
            "0.0135545, 0.0136759, 0.0139265, 0.0143259, 0.0147878, 0.015105, 0.0152515", \
            "0.0136348, 0.0137196, 0.0138985, 0.0142015, 0.0146275, 0.0149755, 0.0151727", \
            "0.0141327, 0.0141287, 0.0141415, 0.0141865, 0.0144615, 0.0147608, 0.0150121", \
            "0.0160214, 0.0150316, 0.0146408, 0.0155033, 0.0149011, 0.0149376, 0.0149902", \
            "0.0217558, 0.0195502, 0.0190579, 0.0180841, 0.0193037, 0.0180819, 0.0164328", \
            "0.0350631, 0.0330136, 0.0322698, 0.0308863, 0.0325248, 0.029558, 0.0257586" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A0&S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "-0.00569951, -0.00572899, -0.005745, -0.00571328, -0.00564341, -0.00555585, -0.00549396", \
            "-0.00571945, -0.00575736, -0.00578174, -0.00575099, -0.00567382, -0.00557434, -0.00550313", \
            "-0.00567442, -0.005743, -0.00581154, -0.00581346, -0.00574164, -0.00561861, -0.0055269", \
            "-0.004851, -0.00502134, -0.00526745, -0.00549015, -0.00563602, -0.00558868, -0.00551811", \
            "-0.00200337, -0.00147338, -0.00201395, -0.00371522, -0.00442368, -0.00493233, -0.00517726", \
            "0.00479943, 0.00523099, 0.00440762, 0.00296494, -4.26792e-05, -0.00202766, -0.00345037", \
            "0.0210376, 0.0202644, 0.0190406, 0.016855, 0.012796, 0.00798, 0.00323148" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0135728, 0.0136824, 0.0139498, 0.0143728, 0.0148391, 0.0151425, 0.0152742", \
            "0.0135548, 0.0136763, 0.0139267, 0.0143262, 0.0147884, 0.015105, 0.0152519", \
            "0.0136351, 0.0137202, 0.0138989, 0.014202, 0.0146288, 0.0149763, 0.0151734", \
            "0.0141331, 0.0141282, 0.0141415, 0.0141872, 0.0144611, 0.0147624, 0.0150138", \
            "0.0160217, 0.015031, 0.0146402, 0.015504, 0.0149015, 0.014938, 0.014991", \
            "0.0217561, 0.0195505, 0.0190559, 0.0180854, 0.0193052, 0.0180824, 0.0164334", \
            "0.0350637, 0.0330066, 0.0322702, 0.0308833, 0.0325251, 0.0295586, 0.0257595" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "-0.00793832, -0.00803505, -0.00814314, -0.00818276, -0.00807989, -0.0079177, -0.00779133", \
            "-0.00831611, -0.00843125, -0.00853659, -0.00857473, -0.00847431, -0.00831495, -0.00818948", \
            "-0.00876783, -0.00889777, -0.00899908, -0.00903753, -0.00894239, -0.00878756, -0.00866194", \
            "-0.00882158, -0.00905539, -0.00915462, -0.00920194, -0.00912524, -0.00896847, -0.00883575", \
            "-0.00784023, -0.00794735, -0.0080887, -0.00818233, -0.00822584, -0.00806747, -0.00790165", \
            "-0.00381725, -0.00396835, -0.00416766, -0.00433957, -0.00435275, -0.00419378, -0.00403165", \
            "0.00737647, 0.0075643, 0.00732385, 0.00709447, 0.00664431, 0.00670825, 0.00687657" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.033991, 0.033987, 0.0340138, 0.0341316, 0.034382, 0.034702, 0.0349456", \
            "0.0336635, 0.0337042, 0.0337315, 0.0338505, 0.0341033, 0.0344226, 0.0346662", \
            "0.0334682, 0.0335314, 0.0335591, 0.0336797, 0.0339358, 0.0342514, 0.0344906", \
            "0.0336969, 0.0338881, 0.0339114, 0.0340287, 0.0342852, 0.0345868, 0.034816", \
            "0.0355938, 0.0355795, 0.035579, 0.0355857, 0.0359059, 0.0361866, 0.0364087", \
            "0.0405138, 0.0405062, 0.0404908, 0.0405298, 0.0406756, 0.040943, 0.0406971", \
            "0.052572, 0.0494983, 0.0494321, 0.0493772, 0.0524718, 0.0526284, 0.0526751" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.00898981, 0.00896627, 0.00889526, 0.00893279, 0.00910861, 0.00941963, 0.0099711", \
            "0.00877129, 0.00871514, 0.00863293, 0.00866655, 0.00886018, 0.00920624, 0.00982548", \
            "0.00872784, 0.00866849, 0.0085514, 0.00857477, 0.00882207, 0.00926233, 0.0100532", \
            "0.00936388, 0.00929217, 0.00900627, 0.00900646, 0.0094756, 0.0101432, 0.011344", \
            "0.0114569, 0.0113252, 0.0111519, 0.0110566, 0.0130657, 0.0135598, 0.0185045", \
            "0.0175472, 0.0169958, 0.0166612, 0.0165361, 0.0162679, 0.0165048, 0.0164072", \
            "0.030525, 0.0291262, 0.0285481, 0.027708, 0.0292679, 0.0287466, 0.0285255" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.00965892, 0.00979947, 0.0101065, 0.0105887, 0.0110512, 0.0113248, 0.0114203", \
            "0.00922795, 0.00937254, 0.009675, 0.0101535, 0.0106205, 0.0108999, 0.0109961", \
            "0.00879442, 0.00892734, 0.00919876, 0.00963606, 0.0100979, 0.0104117, 0.0105342", \
            "0.00894983, 0.00901768, 0.00917466, 0.00947338, 0.00985312, 0.0102313, 0.0104364", \
            "0.0107259, 0.0107225, 0.0107437, 0.0108413, 0.0108489, 0.0112955, 0.0114562", \
            "0.0162077, 0.0163867, 0.0162724, 0.0158944, 0.015836, 0.0159333, 0.0161939", \
            "0.0302854, 0.0300755, 0.0298119, 0.0294319, 0.0286874, 0.0282692, 0.0281268" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0976238, 0.105301, 0.119865, 0.145654, 0.189873, 0.269785, 0.430908", \
            "0.0969788, 0.10463, 0.1192, 0.14501, 0.189272, 0.269213, 0.430347", \
            "0.0988395, 0.106463, 0.120953, 0.146838, 0.19127, 0.271372, 0.432599", \
            "0.110786, 0.118725, 0.133652, 0.160205, 0.20559, 0.286434, 0.447971", \
            "0.122865, 0.134272, 0.155728, 0.192694, 0.24923, 0.335496, 0.498396", \
            "0.121919, 0.136879, 0.166318, 0.218854, 0.306534, 0.436868, 0.624494", \
            "0.0947284, 0.114691, 0.153296, 0.224299, 0.347251, 0.54652, 0.843333" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0988589, 0.106121, 0.120854, 0.150069, 0.209835, 0.340104, 0.63253", \
            "0.100747, 0.108173, 0.12288, 0.152072, 0.211761, 0.342021, 0.634712", \
            "0.107014, 0.114413, 0.129074, 0.15809, 0.217625, 0.347809, 0.64059", \
            "0.12583, 0.133153, 0.14755, 0.176071, 0.234761, 0.364288, 0.657092", \
            "0.159738, 0.168333, 0.187341, 0.222972, 0.284036, 0.41196, 0.70299", \
            "0.206868, 0.220142, 0.246039, 0.294692, 0.383243, 0.536052, 0.824417", \
            "0.28426, 0.303585, 0.341087, 0.40949, 0.531114, 0.746735, 1.1141" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0319557, 0.037522, 0.0480181, 0.0679199, 0.107099, 0.191572, 0.389637", \
            "0.0319648, 0.0374523, 0.0480996, 0.0679713, 0.107141, 0.191764, 0.389929", \
            "0.0324314, 0.0379597, 0.0485257, 0.0684935, 0.107373, 0.191831, 0.389328", \
            "0.0389865, 0.043956, 0.05364, 0.072386, 0.110213, 0.193233, 0.38993", \
            "0.0664951, 0.073961, 0.0867387, 0.10621, 0.13593, 0.205024, 0.393018", \
            "0.109469, 0.120103, 0.14063, 0.174621, 0.223735, 0.291173, 0.43454", \
            "0.192856, 0.207015, 0.23587, 0.285829, 0.365507, 0.480584, 0.646252" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.036356, 0.0435767, 0.0593547, 0.0948784, 0.1792, 0.376471, 0.828596", \
            "0.0363387, 0.0436638, 0.05934, 0.0949209, 0.178947, 0.375957, 0.828599", \
            "0.0364184, 0.0437053, 0.0594557, 0.0950536, 0.179291, 0.37575, 0.826924", \
            "0.0376711, 0.045036, 0.0606642, 0.0959522, 0.179681, 0.376386, 0.827071", \
            "0.0529124, 0.0628164, 0.0815393, 0.114437, 0.188983, 0.37791, 0.827438", \
            "0.0836923, 0.0954855, 0.120126, 0.169224, 0.258516, 0.423956, 0.836352", \
            "0.153831, 0.169319, 0.20112, 0.262741, 0.380105, 0.593232, 0.971611" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0976375, 0.105319, 0.119878, 0.145668, 0.189888, 0.269798, 0.430914", \
            "0.0969898, 0.104639, 0.119211, 0.145022, 0.189295, 0.269225, 0.430353", \
            "0.0988479, 0.106471, 0.12096, 0.146844, 0.191278, 0.271379, 0.432602", \
            "0.110789, 0.118733, 0.133621, 0.160206, 0.205594, 0.286437, 0.447966", \
            "0.122864, 0.134282, 0.155729, 0.192691, 0.249242, 0.33549, 0.498404", \
            "0.121862, 0.136872, 0.166248, 0.218874, 0.306523, 0.436834, 0.624484", \
            "0.0946783, 0.114417, 0.153276, 0.224083, 0.347249, 0.546591, 0.843077" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0988594, 0.106136, 0.120855, 0.150066, 0.209855, 0.340195, 0.632722", \
            "0.100748, 0.108174, 0.122886, 0.152083, 0.211771, 0.342056, 0.634795", \
            "0.107025, 0.114411, 0.129072, 0.15808, 0.217632, 0.347809, 0.640517", \
            "0.12583, 0.13316, 0.14756, 0.176053, 0.234742, 0.364466, 0.657112", \
            "0.159744, 0.168325, 0.187345, 0.222971, 0.284047, 0.411998, 0.703077", \
            "0.206837, 0.220106, 0.246048, 0.2947, 0.383251, 0.536069, 0.824372", \
            "0.284187, 0.3036, 0.340996, 0.409474, 0.531126, 0.746719, 1.11413" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.031956, 0.0375098, 0.048019, 0.0679219, 0.107098, 0.191592, 0.389653", \
            "0.0319747, 0.0374551, 0.0480998, 0.0679723, 0.107082, 0.191767, 0.38992", \
            "0.0324197, 0.0379596, 0.0485266, 0.0684928, 0.107372, 0.191827, 0.3893", \
            "0.038938, 0.0439664, 0.0536775, 0.072383, 0.110208, 0.193192, 0.389974", \
            "0.0664933, 0.0739664, 0.0867341, 0.106207, 0.135927, 0.205018, 0.393308", \
            "0.109348, 0.120098, 0.140654, 0.174605, 0.223756, 0.291175, 0.434538", \
            "0.192845, 0.207356, 0.23587, 0.285833, 0.365729, 0.480555, 0.646321" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0364227, 0.0436384, 0.0593596, 0.0948101, 0.179233, 0.375784, 0.827362", \
            "0.0363107, 0.0436619, 0.0593489, 0.0949543, 0.178966, 0.375824, 0.827911", \
            "0.036393, 0.0437077, 0.0593091, 0.0950088, 0.179314, 0.375863, 0.827541", \
            "0.03768, 0.0448958, 0.0606813, 0.0959173, 0.179466, 0.376551, 0.828168", \
            "0.0526861, 0.0627379, 0.0815346, 0.114432, 0.189035, 0.377841, 0.828392", \
            "0.0836183, 0.0953421, 0.120313, 0.169205, 0.258527, 0.424044, 0.83646", \
            "0.153634, 0.169008, 0.200819, 0.263147, 0.380756, 0.59348, 0.970207" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0893474, 0.0971632, 0.111805, 0.137619, 0.181703, 0.261382, 0.422297", \
            "0.0877131, 0.0955428, 0.110232, 0.136106, 0.180268, 0.260017, 0.421003", \
            "0.0879312, 0.0957772, 0.110616, 0.13679, 0.181311, 0.261325, 0.422401", \
            "0.0950579, 0.104146, 0.120538, 0.148614, 0.195027, 0.276279, 0.437779", \
            "0.0978803, 0.110151, 0.133604, 0.174171, 0.235991, 0.324975, 0.48843", \
            "0.0908054, 0.106112, 0.135977, 0.190657, 0.28361, 0.421617, 0.614047", \
            "0.0592037, 0.079167, 0.11865, 0.190331, 0.315408, 0.521575, 0.827503" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0692052, 0.0756228, 0.0890469, 0.11665, 0.175532, 0.305355, 0.597556", \
            "0.0726098, 0.0791193, 0.0924477, 0.119965, 0.178807, 0.308687, 0.600724", \
            "0.0816614, 0.0880125, 0.101099, 0.128238, 0.186867, 0.316705, 0.608965", \
            "0.102742, 0.109444, 0.122554, 0.14912, 0.206972, 0.336672, 0.62941", \
            "0.131319, 0.140402, 0.159689, 0.196263, 0.2597, 0.387837, 0.679379", \
            "0.172757, 0.186336, 0.21304, 0.263272, 0.355002, 0.512613, 0.80258", \
            "0.246654, 0.266432, 0.304993, 0.375372, 0.499793, 0.719139, 1.09139" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0318758, 0.0375021, 0.0480868, 0.0680736, 0.107122, 0.191606, 0.389726", \
            "0.0320062, 0.0376724, 0.0483102, 0.0682425, 0.107155, 0.191386, 0.389174", \
            "0.0329066, 0.0386561, 0.0492704, 0.0691163, 0.107765, 0.191972, 0.389438", \
            "0.0437925, 0.0488084, 0.0583283, 0.0758952, 0.112193, 0.193995, 0.390377", \
            "0.0672868, 0.0761489, 0.0916464, 0.114724, 0.144673, 0.209724, 0.394104", \
            "0.106491, 0.1178, 0.13981, 0.178023, 0.233597, 0.303768, 0.441057", \
            "0.18858, 0.203043, 0.232951, 0.283826, 0.368913, 0.492968, 0.660934" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.029552, 0.0364679, 0.0522864, 0.089515, 0.176375, 0.374747, 0.827412", \
            "0.0294911, 0.0363805, 0.0523234, 0.0895288, 0.17638, 0.374798, 0.827203", \
            "0.0296282, 0.0366337, 0.0524445, 0.089602, 0.176406, 0.37528, 0.827579", \
            "0.0349884, 0.0411332, 0.0556072, 0.0909237, 0.176545, 0.375117, 0.827211", \
            "0.0508041, 0.060968, 0.0806993, 0.116214, 0.18989, 0.376283, 0.826935", \
            "0.082528, 0.0948067, 0.120473, 0.171356, 0.26326, 0.428364, 0.836577", \
            "0.153225, 0.16923, 0.202006, 0.2661, 0.385063, 0.598904, 0.976267" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0893245, 0.0971497, 0.111799, 0.137609, 0.181686, 0.261367, 0.42227", \
            "0.087709, 0.0955393, 0.110227, 0.136098, 0.180257, 0.260003, 0.420982", \
            "0.0879524, 0.095779, 0.110618, 0.136782, 0.181303, 0.261313, 0.422382", \
            "0.095061, 0.104148, 0.120543, 0.148646, 0.195023, 0.276272, 0.437767", \
            "0.0978809, 0.110144, 0.133596, 0.174162, 0.235988, 0.324975, 0.488413", \
            "0.0907599, 0.106121, 0.136081, 0.190649, 0.28361, 0.421612, 0.614037", \
            "0.0592677, 0.0792292, 0.118648, 0.190333, 0.315379, 0.521675, 0.827748" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0691968, 0.075632, 0.0890493, 0.116653, 0.175538, 0.305347, 0.597622", \
            "0.0726218, 0.0791208, 0.0924381, 0.119968, 0.178812, 0.308625, 0.600992", \
            "0.0816711, 0.0880099, 0.1011, 0.128227, 0.186882, 0.316729, 0.608973", \
            "0.102744, 0.109454, 0.122556, 0.149125, 0.207006, 0.336695, 0.628947", \
            "0.131321, 0.140395, 0.159706, 0.196257, 0.259704, 0.387858, 0.679358", \
            "0.172764, 0.186398, 0.213032, 0.263281, 0.355009, 0.512623, 0.802599", \
            "0.246421, 0.266488, 0.305005, 0.375387, 0.499813, 0.719128, 1.09142" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0319594, 0.0374929, 0.0480735, 0.0680642, 0.107085, 0.191633, 0.389705", \
            "0.0319897, 0.0376618, 0.0482996, 0.0682343, 0.107155, 0.191412, 0.389151", \
            "0.0328703, 0.0386453, 0.0492614, 0.0691088, 0.10776, 0.191964, 0.389427", \
            "0.0437909, 0.048806, 0.0583286, 0.0758593, 0.112186, 0.193995, 0.39048", \
            "0.0672913, 0.0761388, 0.0916399, 0.114717, 0.144673, 0.209829, 0.394161", \
            "0.106418, 0.11783, 0.139799, 0.178019, 0.233573, 0.303771, 0.441023", \
            "0.188187, 0.203411, 0.232952, 0.283799, 0.368919, 0.493039, 0.661076" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0295514, 0.0364233, 0.0522774, 0.0895197, 0.176372, 0.374896, 0.826728", \
            "0.0295582, 0.0364051, 0.0523451, 0.0893935, 0.17638, 0.375292, 0.827209", \
            "0.02962, 0.036632, 0.0524505, 0.0895888, 0.176194, 0.375312, 0.827587", \
            "0.0349817, 0.0410559, 0.0556101, 0.0909039, 0.176496, 0.375052, 0.827516", \
            "0.0508033, 0.0608307, 0.0807351, 0.116213, 0.189895, 0.376077, 0.826544", \
            "0.0824895, 0.0946598, 0.120311, 0.171216, 0.263237, 0.428447, 0.836371", \
            "0.153062, 0.169286, 0.202124, 0.266132, 0.385071, 0.599069, 0.976313" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.140852, 0.148717, 0.163545, 0.189884, 0.234711, 0.314952, 0.476117", \
            "0.143574, 0.151443, 0.16626, 0.192583, 0.237382, 0.317613, 0.478801", \
            "0.152263, 0.160114, 0.174925, 0.2012, 0.245952, 0.326165, 0.487318", \
            "0.177679, 0.185387, 0.200176, 0.226346, 0.271038, 0.351228, 0.512411", \
            "0.240553, 0.248113, 0.262671, 0.288715, 0.333467, 0.413814, 0.57514", \
            "0.324677, 0.332205, 0.346417, 0.37193, 0.416247, 0.496283, 0.657312", \
            "0.429786, 0.437464, 0.451941, 0.477874, 0.522953, 0.604276, 0.767585" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.153658, 0.161096, 0.175736, 0.204505, 0.263802, 0.393791, 0.686486", \
            "0.156669, 0.164252, 0.178898, 0.207661, 0.266977, 0.397044, 0.689555", \
            "0.165901, 0.173479, 0.188121, 0.216905, 0.276224, 0.406275, 0.698763", \
            "0.18881, 0.19644, 0.211055, 0.239847, 0.299137, 0.429194, 0.72183", \
            "0.228809, 0.236244, 0.250872, 0.279662, 0.338959, 0.468904, 0.761424", \
            "0.274835, 0.28233, 0.297091, 0.325856, 0.384949, 0.514432, 0.806659", \
            "0.329202, 0.336957, 0.352105, 0.381349, 0.440904, 0.571027, 0.863117" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0334244, 0.0391499, 0.0498338, 0.0695946, 0.108151, 0.191825, 0.389877", \
            "0.033357, 0.0390894, 0.0497902, 0.0696028, 0.108125, 0.191845, 0.389357", \
            "0.0334214, 0.0390003, 0.0496629, 0.069457, 0.108055, 0.192022, 0.389868", \
            "0.0330388, 0.0386953, 0.0494678, 0.0692868, 0.107964, 0.192005, 0.389849", \
            "0.0337633, 0.039331, 0.0498752, 0.0698697, 0.108475, 0.192212, 0.389564", \
            "0.0354729, 0.0405789, 0.0508283, 0.0700451, 0.108189, 0.19162, 0.388944", \
            "0.0369697, 0.0422241, 0.0524871, 0.0718728, 0.110229, 0.194491, 0.392704" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0371153, 0.0442659, 0.059897, 0.0955199, 0.179177, 0.376107, 0.828587", \
            "0.0370821, 0.0442742, 0.0598921, 0.095402, 0.179437, 0.376726, 0.828125", \
            "0.0370866, 0.0442878, 0.0600413, 0.0954681, 0.179455, 0.376012, 0.827952", \
            "0.0371451, 0.0443677, 0.0600723, 0.0954887, 0.179281, 0.376067, 0.828774", \
            "0.0373053, 0.0447163, 0.0604853, 0.0959489, 0.179717, 0.376693, 0.828466", \
            "0.038065, 0.0454315, 0.0612069, 0.0964235, 0.17974, 0.376309, 0.828365", \
            "0.0401318, 0.0476158, 0.0635134, 0.098765, 0.181842, 0.376875, 0.826616" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.145359, 0.153079, 0.16774, 0.193678, 0.237833, 0.31666, 0.471207", \
            "0.147391, 0.155051, 0.169722, 0.195638, 0.239831, 0.31866, 0.473179", \
            "0.155436, 0.16315, 0.177728, 0.203663, 0.247865, 0.326731, 0.481292", \
            "0.177942, 0.185603, 0.20012, 0.226002, 0.270315, 0.349287, 0.503913", \
            "0.224475, 0.23254, 0.247781, 0.274309, 0.319303, 0.39883, 0.547741", \
            "0.289921, 0.299278, 0.317188, 0.348518, 0.400254, 0.48745, 0.652571", \
            "0.396495, 0.408157, 0.429962, 0.468518, 0.53114, 0.629998, 0.803639" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0796439, 0.0861604, 0.0996198, 0.127424, 0.186315, 0.316054, 0.608133", \
            "0.0835379, 0.0900163, 0.103489, 0.131278, 0.190168, 0.319856, 0.611871", \
            "0.0932001, 0.0996316, 0.112975, 0.140615, 0.199502, 0.329416, 0.62165", \
            "0.113621, 0.119979, 0.133041, 0.160163, 0.218769, 0.348786, 0.641208", \
            "0.137723, 0.144527, 0.158072, 0.185451, 0.244092, 0.374219, 0.666912", \
            "0.153817, 0.161866, 0.177076, 0.205641, 0.264046, 0.394028, 0.687028", \
            "0.132558, 0.142239, 0.161016, 0.194485, 0.255486, 0.38503, 0.679193" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.032483, 0.0380066, 0.0483924, 0.0681545, 0.107283, 0.191883, 0.390627", \
            "0.0324869, 0.0380109, 0.048475, 0.0681598, 0.10736, 0.191895, 0.390439", \
            "0.0325876, 0.0380553, 0.0484835, 0.0682625, 0.107336, 0.191966, 0.390049", \
            "0.032686, 0.0381703, 0.0486423, 0.068465, 0.107492, 0.192117, 0.390312", \
            "0.037181, 0.0427684, 0.0529292, 0.0718357, 0.109514, 0.193158, 0.391128", \
            "0.0475696, 0.0539114, 0.065916, 0.0867906, 0.125028, 0.205796, 0.395685", \
            "0.0664599, 0.0743847, 0.0887006, 0.112999, 0.153053, 0.229901, 0.411778" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113573, 0.00257976, 0.0058598, 0.0133103, 0.0302337, 0.0686745" \
          );
          values ( \
            "0.0288482, 0.0358701, 0.0518846, 0.0893035, 0.176331, 0.375235, 0.827685", \
            "0.0289171, 0.0359203, 0.0518849, 0.0893122, 0.176333, 0.374994, 0.827672", \
            "0.0289951, 0.0359829, 0.0519051, 0.0893268, 0.176342, 0.375462, 0.827619", \
            "0.0303518, 0.0371889, 0.0528084, 0.0897619, 0.176304, 0.374749, 0.827586", \
            "0.0347479, 0.0415554, 0.0566754, 0.0925617, 0.177938, 0.37568, 0.82629", \
            "0.043133, 0.0502916, 0.0652005, 0.0986803, 0.180963, 0.377403, 0.828792", \
            "0.0549291, 0.0641059, 0.0817763, 0.115084, 0.191086, 0.383451, 0.83416" \
          );
        }
      }
    }
  }
}
