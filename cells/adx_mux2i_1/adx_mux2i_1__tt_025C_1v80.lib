library ("adx_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "tt_025C_1v80";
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
      capacitance : 0.0102809;
      direction : "input";
      fall_capacitance : 0.0104458;
      max_transition : 1.5;
      rise_capacitance : 0.0101159;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.0101359;
      direction : "input";
      fall_capacitance : 0.0102419;
      max_transition : 1.5;
      rise_capacitance : 0.0100299;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.00832347;
      direction : "input";
      fall_capacitance : 0.0083385;
      max_transition : 1.5;
      rise_capacitance : 0.00830844;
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
            "-0.0102948, -0.0103303, -0.010447, -0.0103886, -0.0102975, -0.0101829, -0.0101076", \
            "-0.0106326, -0.0106044, -0.0105832, -0.0106239, -0.0105519, -0.0104491, -0.0103733", \
            "-0.0105763, -0.0107113, -0.0107532, -0.0107513, -0.0106112, -0.0104738, -0.0103849", \
            "-0.0100618, -0.0101865, -0.0103384, -0.0106884, -0.0106982, -0.0105845, -0.0104731", \
            "-0.00726275, -0.00638926, -0.00816869, -0.00891511, -0.00954891, -0.0100174, -0.0101888", \
            "-0.000380104, 0.000432216, -0.000423574, -0.00189621, -0.00532246, -0.00724887, -0.00857698", \
            "0.0161528, 0.0157254, 0.0145031, 0.0122776, 0.00739645, 0.00260683, -0.00205951" \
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
            "0.0187909, 0.0185253, 0.0186553, 0.0188439, 0.0192595, 0.0196749, 0.0199743", \
            "0.0187602, 0.0187328, 0.0188549, 0.0191069, 0.0194933, 0.0199205, 0.0202325", \
            "0.0188944, 0.0188734, 0.0188503, 0.0191016, 0.0194286, 0.01983, 0.0201581", \
            "0.0191956, 0.0191676, 0.0192175, 0.0193067, 0.0194357, 0.0197165, 0.0200396", \
            "0.0215257, 0.0196648, 0.0212192, 0.0207656, 0.0205261, 0.0202884, 0.020234", \
            "0.0274868, 0.024069, 0.0235201, 0.0227049, 0.024829, 0.0234289, 0.0224033", \
            "0.0398066, 0.0368258, 0.0360204, 0.0345723, 0.0380484, 0.0349927, 0.0310844" \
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
            "-0.0102934, -0.0103287, -0.0104454, -0.0103872, -0.0102962, -0.0101815, -0.0101063", \
            "-0.0106308, -0.0106026, -0.0105816, -0.0106226, -0.0105506, -0.0104478, -0.010372", \
            "-0.0105753, -0.0107102, -0.010752, -0.0107505, -0.0106104, -0.010473, -0.0103842", \
            "-0.0100608, -0.0101854, -0.0103375, -0.0106874, -0.0106971, -0.0105835, -0.0104721", \
            "-0.0072614, -0.00638894, -0.00816757, -0.00891373, -0.00954754, -0.0100162, -0.0101876", \
            "-0.00037876, 0.000432403, -0.000423403, -0.00189601, -0.00532129, -0.00724768, -0.00857576", \
            "0.0161527, 0.0157253, 0.014503, 0.0122776, 0.00739753, 0.00260791, -0.00205841" \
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
            "0.0187893, 0.0185233, 0.0186531, 0.0188421, 0.0192576, 0.0196737, 0.0199729", \
            "0.0187587, 0.0187313, 0.0188534, 0.0191055, 0.0194917, 0.019919, 0.0202309", \
            "0.0188935, 0.0188724, 0.0188494, 0.0191009, 0.0194277, 0.0198294, 0.0201567", \
            "0.0191941, 0.0191662, 0.0192159, 0.0193053, 0.0194343, 0.0197154, 0.0200382", \
            "0.0215244, 0.0196624, 0.0212181, 0.0207643, 0.0205249, 0.0202872, 0.0202327", \
            "0.0274856, 0.0240679, 0.0235191, 0.0227041, 0.0248279, 0.0234279, 0.0224029", \
            "0.0398059, 0.0368253, 0.0360197, 0.0345715, 0.0380472, 0.0349914, 0.0310826" \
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
            "-0.00553523, -0.00555584, -0.0056227, -0.00560894, -0.00555698, -0.00545895, -0.00538351", \
            "-0.00572096, -0.00577804, -0.00570892, -0.00571522, -0.00562811, -0.00555205, -0.00549009", \
            "-0.00564995, -0.00573278, -0.00585452, -0.0057974, -0.00572778, -0.0055989, -0.00550931", \
            "-0.00489085, -0.00508095, -0.00525737, -0.00547623, -0.00560858, -0.00557743, -0.00551254", \
            "-0.00199042, -0.00148958, -0.001994, -0.00371484, -0.00442615, -0.0049286, -0.00517115", \
            "0.00478134, 0.00522459, 0.00438914, 0.00295522, -4.90043e-05, -0.00203983, -0.00346471", \
            "0.0210195, 0.020248, 0.0190321, 0.0168489, 0.0127771, 0.00796417, 0.0032069" \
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
            "0.0136971, 0.0136411, 0.0138657, 0.0143732, 0.0148493, 0.0151946, 0.0154246", \
            "0.0135527, 0.0137552, 0.0139895, 0.014363, 0.0148413, 0.0151827, 0.0154671", \
            "0.0134078, 0.0135448, 0.0138258, 0.0140918, 0.0145293, 0.0149078, 0.0152117", \
            "0.014057, 0.0140194, 0.0139984, 0.0141522, 0.0144486, 0.0147933, 0.0151321", \
            "0.0160433, 0.0150925, 0.0149588, 0.0155017, 0.0153209, 0.0152017, 0.0152744", \
            "0.02175, 0.0195661, 0.0190754, 0.0183669, 0.0193169, 0.0180699, 0.0172144", \
            "0.0350575, 0.033055, 0.0323135, 0.030979, 0.0325045, 0.0295387, 0.0257556" \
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
            "-0.00553748, -0.00555669, -0.00562325, -0.00560961, -0.00555786, -0.00546028, -0.00538499", \
            "-0.00572247, -0.00577966, -0.00571039, -0.00571622, -0.00562905, -0.00555277, -0.00549079", \
            "-0.00565168, -0.00573433, -0.00585614, -0.00579884, -0.00572918, -0.00560003, -0.0055105", \
            "-0.00489159, -0.00508165, -0.00525811, -0.00547677, -0.0056093, -0.00557816, -0.00551324", \
            "-0.00199093, -0.00148984, -0.00199426, -0.00371554, -0.00442656, -0.00492923, -0.0051718", \
            "0.00478084, 0.00522419, 0.00438878, 0.00295488, -4.9752e-05, -0.00204053, -0.00346536", \
            "0.0210188, 0.0202473, 0.0190314, 0.0168483, 0.0127761, 0.0079632, 0.00320603" \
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
            "0.0136974, 0.0136409, 0.0138655, 0.0143728, 0.0148496, 0.0151952, 0.0154247", \
            "0.0135531, 0.0137555, 0.0139897, 0.0143632, 0.0148419, 0.0151832, 0.015469", \
            "0.0134085, 0.0135456, 0.0138265, 0.0140925, 0.0145302, 0.0149087, 0.0152117", \
            "0.0140572, 0.0140195, 0.0139984, 0.0141524, 0.0144489, 0.0147939, 0.0151341", \
            "0.0160436, 0.0150923, 0.0149587, 0.0155022, 0.0153214, 0.0152024, 0.0152745", \
            "0.0217502, 0.0195659, 0.0190754, 0.0183668, 0.0193174, 0.0180704, 0.0172149", \
            "0.0350573, 0.0330538, 0.0323131, 0.0309785, 0.0325047, 0.0295388, 0.0257556" \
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
            "-0.00764849, -0.00763718, -0.00776236, -0.00783522, -0.00780577, -0.00764991, -0.00752051", \
            "-0.00826745, -0.00840866, -0.00842558, -0.00848207, -0.00835614, -0.00822053, -0.00810065", \
            "-0.00871618, -0.00889754, -0.00904426, -0.00901978, -0.00891862, -0.00875081, -0.0086281", \
            "-0.00882506, -0.00900826, -0.00904687, -0.00914458, -0.00908195, -0.00894742, -0.00881681", \
            "-0.00791212, -0.00803673, -0.00808151, -0.00819891, -0.00821801, -0.00806287, -0.00790169", \
            "-0.0037858, -0.00387909, -0.00411565, -0.00430636, -0.00435204, -0.00420516, -0.00404019", \
            "0.00736814, 0.00751174, 0.00731929, 0.00707888, 0.00705537, 0.0067153, 0.00687112" \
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
            "0.0340572, 0.0338262, 0.0339278, 0.0339808, 0.0342357, 0.0345778, 0.0348944", \
            "0.0337921, 0.0337832, 0.0338367, 0.0339813, 0.0342098, 0.0345391, 0.0348676", \
            "0.0334861, 0.0335198, 0.0334585, 0.0336281, 0.0338642, 0.0341935, 0.0345105", \
            "0.0336807, 0.0338568, 0.0339577, 0.0340537, 0.0343264, 0.034671, 0.0349952", \
            "0.0355379, 0.035493, 0.0354452, 0.0355688, 0.0359144, 0.0362271, 0.0365332", \
            "0.0404923, 0.0405336, 0.0405679, 0.0405413, 0.0407184, 0.040957, 0.0414994", \
            "0.0525623, 0.0495509, 0.0495531, 0.0494866, 0.0495734, 0.0526624, 0.0529431" \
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
            "0.00882434, 0.00885647, 0.00875093, 0.00877057, 0.00891826, 0.00922752, 0.00978827", \
            "0.00876762, 0.00864488, 0.00870102, 0.0087082, 0.0089181, 0.00924151, 0.00986269", \
            "0.00863467, 0.00844056, 0.00839457, 0.00846769, 0.00873072, 0.0091769, 0.00995967", \
            "0.00941004, 0.00920799, 0.00919775, 0.0091474, 0.00958862, 0.0102464, 0.011446", \
            "0.011479, 0.0113405, 0.0111461, 0.0110752, 0.0130787, 0.0135807, 0.018529", \
            "0.0175498, 0.0170357, 0.0166747, 0.0165107, 0.0162602, 0.0165029, 0.0164038", \
            "0.0305507, 0.0291753, 0.0286238, 0.0277942, 0.027185, 0.0287375, 0.0285131" \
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
            "0.00999753, 0.0101505, 0.0103892, 0.010928, 0.01143, 0.0117323, 0.0119457", \
            "0.00931725, 0.00947501, 0.00970671, 0.0102359, 0.0107467, 0.011124, 0.0112969", \
            "0.00864395, 0.00887502, 0.00918757, 0.00957714, 0.0100897, 0.0104761, 0.010691", \
            "0.00896243, 0.00899879, 0.00914793, 0.00952767, 0.00996332, 0.0103721, 0.0106544", \
            "0.0108762, 0.0108184, 0.0108324, 0.0109863, 0.011313, 0.011648, 0.0120596", \
            "0.0161716, 0.0163947, 0.0163283, 0.0158846, 0.0158477, 0.0159701, 0.0162031", \
            "0.0302899, 0.0300497, 0.0297968, 0.0294322, 0.0289668, 0.0282599, 0.0281086" \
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
            "0.0966625, 0.104339, 0.118965, 0.144912, 0.189237, 0.269079, 0.430106", \
            "0.0965538, 0.103999, 0.118717, 0.144647, 0.189063, 0.268947, 0.42999", \
            "0.0989545, 0.105864, 0.12065, 0.146489, 0.191096, 0.271207, 0.432334", \
            "0.110423, 0.118362, 0.133486, 0.159893, 0.205425, 0.286335, 0.447772", \
            "0.122378, 0.13423, 0.155735, 0.192562, 0.249125, 0.335474, 0.498362", \
            "0.121712, 0.136778, 0.166263, 0.218998, 0.306909, 0.436987, 0.624589", \
            "0.094784, 0.114567, 0.153337, 0.224513, 0.347514, 0.547363, 0.84372" \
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
            "0.0997075, 0.106416, 0.121413, 0.150391, 0.209845, 0.339964, 0.63211", \
            "0.101379, 0.108439, 0.123347, 0.152413, 0.211802, 0.341892, 0.634094", \
            "0.107698, 0.115087, 0.129679, 0.158687, 0.21783, 0.347811, 0.640092", \
            "0.125923, 0.133495, 0.147892, 0.176528, 0.234846, 0.364287, 0.65648", \
            "0.160036, 0.168428, 0.188554, 0.223199, 0.284185, 0.411891, 0.702565", \
            "0.206872, 0.219999, 0.24597, 0.294728, 0.383241, 0.536018, 0.824002", \
            "0.284212, 0.303593, 0.341049, 0.409462, 0.531085, 0.746655, 1.1139" \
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
            "0.0370364, 0.0411895, 0.0507801, 0.0697399, 0.108329, 0.191785, 0.389423", \
            "0.0365762, 0.0416663, 0.0508929, 0.0697267, 0.108389, 0.191853, 0.389413", \
            "0.0350098, 0.0426016, 0.0511484, 0.0706652, 0.108699, 0.192146, 0.389466", \
            "0.0408085, 0.0475262, 0.0561272, 0.0742964, 0.1116, 0.193551, 0.389893", \
            "0.0686281, 0.0763029, 0.0883174, 0.107183, 0.136457, 0.205668, 0.392978", \
            "0.109791, 0.120344, 0.141213, 0.175392, 0.224352, 0.290992, 0.433634", \
            "0.192059, 0.207191, 0.236097, 0.285687, 0.365696, 0.48056, 0.645695" \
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
            "0.041305, 0.0459343, 0.0617231, 0.0953958, 0.179342, 0.375833, 0.826882", \
            "0.0410441, 0.045818, 0.0619095, 0.0953572, 0.179366, 0.3758, 0.826871", \
            "0.0404809, 0.046256, 0.0621259, 0.0953826, 0.179436, 0.37578, 0.826887", \
            "0.0399142, 0.0476438, 0.062915, 0.0963247, 0.17988, 0.37589, 0.826874", \
            "0.0558348, 0.0661184, 0.0829294, 0.115428, 0.18933, 0.377395, 0.826985", \
            "0.085018, 0.0972886, 0.121861, 0.1698, 0.258631, 0.423568, 0.83453", \
            "0.153745, 0.168898, 0.201605, 0.26309, 0.380354, 0.592879, 0.969239" \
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
            "0.0966741, 0.104353, 0.118979, 0.144931, 0.189252, 0.269097, 0.430115", \
            "0.0965635, 0.104011, 0.118729, 0.14466, 0.189076, 0.268959, 0.429997", \
            "0.0989613, 0.105871, 0.120657, 0.146498, 0.191105, 0.271214, 0.432336", \
            "0.110428, 0.118366, 0.133489, 0.159896, 0.205428, 0.286337, 0.447769", \
            "0.122377, 0.134229, 0.155734, 0.192561, 0.249124, 0.335472, 0.498355", \
            "0.121703, 0.136769, 0.166254, 0.218989, 0.306899, 0.436978, 0.624579", \
            "0.0947603, 0.114543, 0.153313, 0.224489, 0.347489, 0.547336, 0.843695" \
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
            "0.0997042, 0.106414, 0.121413, 0.150397, 0.209859, 0.33998, 0.632129", \
            "0.101377, 0.108437, 0.123346, 0.152418, 0.211816, 0.341907, 0.634112", \
            "0.107695, 0.115085, 0.129678, 0.158691, 0.217843, 0.347826, 0.64011", \
            "0.125921, 0.133493, 0.147892, 0.176533, 0.23486, 0.364303, 0.656499", \
            "0.160039, 0.168432, 0.188558, 0.223204, 0.284197, 0.41191, 0.702587", \
            "0.206884, 0.22001, 0.245982, 0.294739, 0.383253, 0.536036, 0.824026", \
            "0.284239, 0.303619, 0.341075, 0.409488, 0.531111, 0.746681, 1.11393" \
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
            "0.0370422, 0.0411848, 0.0507802, 0.0697422, 0.108329, 0.191781, 0.389414", \
            "0.0365823, 0.0416633, 0.0508934, 0.0697256, 0.108389, 0.191849, 0.389404", \
            "0.0350147, 0.0426011, 0.0511493, 0.0706651, 0.108699, 0.192143, 0.389457", \
            "0.0408064, 0.0475245, 0.0561251, 0.0742954, 0.111599, 0.193547, 0.389884", \
            "0.0686271, 0.0763016, 0.0883162, 0.107182, 0.136456, 0.205665, 0.392968", \
            "0.10979, 0.120344, 0.141213, 0.175389, 0.224351, 0.290991, 0.433629", \
            "0.192058, 0.207189, 0.236093, 0.285684, 0.365691, 0.480555, 0.645698" \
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
            "0.0413075, 0.0459379, 0.0617291, 0.0954065, 0.179354, 0.375837, 0.826889", \
            "0.0410467, 0.0458218, 0.0619153, 0.0953683, 0.179378, 0.375805, 0.826879", \
            "0.0404837, 0.0462576, 0.0621315, 0.0953935, 0.179449, 0.375785, 0.826895", \
            "0.0399147, 0.0476451, 0.0629197, 0.096339, 0.179894, 0.375895, 0.826881", \
            "0.0558334, 0.0661185, 0.0829291, 0.115433, 0.189344, 0.377406, 0.826993", \
            "0.0850146, 0.0972861, 0.12186, 0.169801, 0.258635, 0.42358, 0.834544", \
            "0.153746, 0.168901, 0.201603, 0.26309, 0.380352, 0.592879, 0.969249" \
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
            "0.0890646, 0.0962722, 0.11117, 0.136758, 0.18087, 0.260554, 0.421397", \
            "0.0878742, 0.0954951, 0.110248, 0.135939, 0.180145, 0.259903, 0.420782", \
            "0.0873699, 0.0957927, 0.110156, 0.136537, 0.181039, 0.26107, 0.422056", \
            "0.094484, 0.10378, 0.12005, 0.148192, 0.194836, 0.276084, 0.43751", \
            "0.0977515, 0.10984, 0.133456, 0.174207, 0.235883, 0.324941, 0.488346", \
            "0.0908115, 0.106249, 0.135974, 0.190795, 0.283788, 0.421829, 0.614142", \
            "0.0594486, 0.0795371, 0.11878, 0.190608, 0.315558, 0.521893, 0.82793" \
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
            "0.070349, 0.0773385, 0.089898, 0.117483, 0.175889, 0.305352, 0.597219", \
            "0.0744414, 0.0806365, 0.093472, 0.120503, 0.178871, 0.308337, 0.600309", \
            "0.0837579, 0.0891746, 0.102349, 0.128634, 0.186798, 0.316321, 0.608397", \
            "0.102932, 0.109556, 0.123038, 0.149377, 0.207026, 0.336384, 0.628613", \
            "0.131433, 0.140602, 0.1599, 0.196461, 0.259895, 0.387659, 0.678839", \
            "0.172788, 0.186263, 0.213088, 0.263256, 0.355004, 0.512595, 0.802114", \
            "0.246606, 0.266477, 0.305021, 0.375376, 0.499771, 0.719066, 1.09121" \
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
            "0.0346849, 0.0414565, 0.0508677, 0.0696808, 0.108083, 0.191776, 0.389129", \
            "0.0351334, 0.0411394, 0.0511679, 0.0695324, 0.108204, 0.191923, 0.389097", \
            "0.0378787, 0.0399017, 0.0513485, 0.0709668, 0.108577, 0.192356, 0.389283", \
            "0.0442443, 0.0516518, 0.0605887, 0.0777558, 0.113228, 0.194466, 0.389981", \
            "0.0697709, 0.0788369, 0.0927771, 0.116169, 0.145846, 0.209741, 0.393976", \
            "0.1072, 0.119241, 0.140863, 0.178077, 0.234063, 0.303781, 0.440118", \
            "0.187846, 0.203053, 0.232754, 0.283919, 0.368636, 0.492808, 0.660721" \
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
            "0.0320045, 0.04052, 0.0536153, 0.0899576, 0.176312, 0.374622, 0.826025", \
            "0.0331606, 0.0400313, 0.0534081, 0.0901471, 0.176222, 0.374676, 0.826052", \
            "0.0339917, 0.0381332, 0.053166, 0.0902719, 0.176052, 0.374727, 0.826059", \
            "0.0371878, 0.0420304, 0.0567938, 0.0918243, 0.176426, 0.374756, 0.826053", \
            "0.054438, 0.062663, 0.0828489, 0.117289, 0.189813, 0.376005, 0.826055", \
            "0.0839177, 0.0956342, 0.120933, 0.171786, 0.26299, 0.427946, 0.835152", \
            "0.15328, 0.169512, 0.202756, 0.265915, 0.384464, 0.5987, 0.974306" \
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
            "0.0890581, 0.0962664, 0.111162, 0.136747, 0.180856, 0.260536, 0.421374", \
            "0.0878712, 0.0954921, 0.110239, 0.135932, 0.180135, 0.259888, 0.42076", \
            "0.0873734, 0.0957961, 0.110154, 0.136532, 0.181031, 0.261064, 0.422037", \
            "0.0944871, 0.103783, 0.120052, 0.148191, 0.194833, 0.276077, 0.437496", \
            "0.0977506, 0.109838, 0.133454, 0.174205, 0.23588, 0.324937, 0.488335", \
            "0.0908062, 0.106243, 0.135967, 0.190787, 0.283779, 0.42182, 0.614132", \
            "0.0594337, 0.0795219, 0.118764, 0.190592, 0.31554, 0.521872, 0.827907" \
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
            "0.0703509, 0.0773393, 0.0898987, 0.117485, 0.175891, 0.305355, 0.597224", \
            "0.0744424, 0.0806372, 0.0934729, 0.120505, 0.178873, 0.30834, 0.600315", \
            "0.0837583, 0.0891752, 0.10235, 0.128636, 0.186802, 0.316325, 0.608402", \
            "0.102933, 0.109557, 0.123039, 0.14938, 0.20703, 0.336388, 0.628619", \
            "0.131436, 0.140605, 0.159902, 0.196463, 0.259898, 0.387664, 0.678846", \
            "0.172794, 0.186269, 0.213093, 0.263261, 0.355009, 0.512601, 0.802122", \
            "0.24662, 0.266491, 0.305034, 0.37539, 0.499784, 0.719079, 1.09123" \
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
            "0.0346779, 0.0414454, 0.0508575, 0.0696691, 0.108075, 0.191769, 0.389117", \
            "0.0351252, 0.0411271, 0.0511563, 0.0695243, 0.108196, 0.191915, 0.389084", \
            "0.0378679, 0.0398918, 0.0513377, 0.070958, 0.108571, 0.192348, 0.389272", \
            "0.0442431, 0.0516502, 0.0605846, 0.0777507, 0.113223, 0.194458, 0.38997", \
            "0.0697699, 0.0788333, 0.0927755, 0.116168, 0.145846, 0.209736, 0.393965", \
            "0.107198, 0.119239, 0.14086, 0.178074, 0.234057, 0.303781, 0.440112", \
            "0.187844, 0.203044, 0.232752, 0.283913, 0.368629, 0.4928, 0.660719" \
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
            "0.0320043, 0.0405205, 0.0536167, 0.0899599, 0.176313, 0.374624, 0.826029", \
            "0.0331622, 0.0400318, 0.0534097, 0.0901495, 0.176223, 0.374678, 0.826056", \
            "0.0339932, 0.038134, 0.0531676, 0.0902742, 0.176054, 0.374728, 0.826063", \
            "0.0371871, 0.042031, 0.0567955, 0.0918272, 0.176428, 0.374758, 0.826057", \
            "0.0544383, 0.0626632, 0.0828474, 0.11729, 0.189816, 0.376008, 0.826059", \
            "0.0839187, 0.0956328, 0.120931, 0.171785, 0.26299, 0.427949, 0.835157", \
            "0.153278, 0.16949, 0.202753, 0.265913, 0.384462, 0.598699, 0.974308" \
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
            "0.140298, 0.148745, 0.163135, 0.189753, 0.23451, 0.314757, 0.475849", \
            "0.143103, 0.151525, 0.165942, 0.192401, 0.237175, 0.317428, 0.478521", \
            "0.152085, 0.159911, 0.174754, 0.200806, 0.245612, 0.325857, 0.486952", \
            "0.177425, 0.184608, 0.199588, 0.225765, 0.27062, 0.350784, 0.511886", \
            "0.240642, 0.248162, 0.262623, 0.288956, 0.333684, 0.414065, 0.575307", \
            "0.324594, 0.332343, 0.346619, 0.372163, 0.416511, 0.496602, 0.657529", \
            "0.429331, 0.437283, 0.451708, 0.47806, 0.523196, 0.604504, 0.767727" \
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
            "0.155229, 0.161994, 0.176965, 0.205284, 0.264301, 0.394019, 0.686247", \
            "0.158048, 0.164972, 0.179965, 0.20826, 0.267315, 0.397114, 0.689316", \
            "0.16676, 0.174075, 0.188864, 0.217562, 0.276481, 0.406267, 0.698494", \
            "0.189309, 0.197681, 0.211755, 0.24078, 0.299727, 0.429335, 0.721624", \
            "0.229722, 0.237079, 0.251571, 0.280631, 0.339701, 0.469198, 0.761425", \
            "0.276311, 0.283226, 0.298315, 0.326695, 0.38559, 0.514828, 0.806773", \
            "0.330244, 0.337626, 0.353015, 0.382187, 0.441453, 0.571377, 0.863052" \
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
            "0.0391361, 0.0407294, 0.0519562, 0.071401, 0.108937, 0.192468, 0.389318", \
            "0.0386493, 0.0408273, 0.0521564, 0.0713035, 0.109, 0.192478, 0.389264", \
            "0.0362082, 0.0422854, 0.052702, 0.0709152, 0.109243, 0.192356, 0.389268", \
            "0.0362088, 0.0431582, 0.0519467, 0.0713786, 0.109175, 0.192129, 0.389313", \
            "0.0377226, 0.0417671, 0.0511962, 0.071442, 0.109263, 0.192654, 0.389351", \
            "0.0396376, 0.0437504, 0.0540851, 0.0719085, 0.109328, 0.191848, 0.388948", \
            "0.0424358, 0.0457649, 0.0548882, 0.0737768, 0.111389, 0.194929, 0.392179" \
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
            "0.0421319, 0.0469542, 0.0612513, 0.0965893, 0.179384, 0.375984, 0.826956", \
            "0.0422934, 0.0466028, 0.0619087, 0.0961917, 0.179517, 0.375963, 0.826936", \
            "0.0415896, 0.0466274, 0.062645, 0.0958774, 0.179637, 0.375868, 0.826883", \
            "0.0387023, 0.0479312, 0.0626215, 0.0965888, 0.179548, 0.375891, 0.82695", \
            "0.0393399, 0.0465198, 0.061991, 0.0968178, 0.179497, 0.37604, 0.826973", \
            "0.043286, 0.0480518, 0.0631556, 0.0974203, 0.179903, 0.375747, 0.826804", \
            "0.0449417, 0.0510276, 0.0659169, 0.0991083, 0.182139, 0.376936, 0.826465" \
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
            "0.145301, 0.153304, 0.16789, 0.193756, 0.237965, 0.316803, 0.471236", \
            "0.147287, 0.155059, 0.169755, 0.195553, 0.239811, 0.318672, 0.473105", \
            "0.155461, 0.162489, 0.177345, 0.203121, 0.247463, 0.326366, 0.480809", \
            "0.178048, 0.185197, 0.199999, 0.225977, 0.27048, 0.349439, 0.503956", \
            "0.224081, 0.232447, 0.247869, 0.274353, 0.319491, 0.399077, 0.547893", \
            "0.290039, 0.299131, 0.317124, 0.348648, 0.40032, 0.487658, 0.652648", \
            "0.3964, 0.407826, 0.429739, 0.468387, 0.531035, 0.630117, 0.803625" \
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
            "0.0806384, 0.0869736, 0.100604, 0.127876, 0.186478, 0.31609, 0.607728", \
            "0.0840575, 0.0904475, 0.103994, 0.131275, 0.189885, 0.319572, 0.611273", \
            "0.0936831, 0.101272, 0.113366, 0.141052, 0.199444, 0.329054, 0.620899", \
            "0.113872, 0.120936, 0.133658, 0.160825, 0.218913, 0.348595, 0.640694", \
            "0.138958, 0.145624, 0.159252, 0.18638, 0.244471, 0.374325, 0.666558", \
            "0.154469, 0.16202, 0.177662, 0.206149, 0.264473, 0.394145, 0.686849", \
            "0.132479, 0.142468, 0.161187, 0.194691, 0.255794, 0.385202, 0.678836" \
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
            "0.0360831, 0.0411385, 0.0514047, 0.0698944, 0.108387, 0.192588, 0.390197", \
            "0.0357293, 0.0415145, 0.0515306, 0.0697942, 0.108478, 0.192586, 0.390201", \
            "0.0353434, 0.0423451, 0.0515923, 0.0703185, 0.108574, 0.192504, 0.390181", \
            "0.0364374, 0.0427503, 0.0514402, 0.0705849, 0.108797, 0.192443, 0.390107", \
            "0.039293, 0.045046, 0.0556093, 0.0730327, 0.110933, 0.193675, 0.391229", \
            "0.0509129, 0.0570462, 0.0682721, 0.0881832, 0.126497, 0.20583, 0.39583", \
            "0.0686174, 0.0753992, 0.0904085, 0.114035, 0.15353, 0.229884, 0.411549" \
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
            "0.0322682, 0.0379307, 0.0537829, 0.0896952, 0.176276, 0.374724, 0.826019", \
            "0.0323206, 0.0379795, 0.0538491, 0.0896906, 0.176288, 0.374708, 0.826014", \
            "0.03155, 0.0396101, 0.0537372, 0.0894241, 0.17633, 0.374548, 0.825993", \
            "0.0306592, 0.0394471, 0.0543672, 0.0902678, 0.176415, 0.374612, 0.826026", \
            "0.039465, 0.0457543, 0.0582466, 0.0934384, 0.177898, 0.375175, 0.826042", \
            "0.0475392, 0.0533367, 0.0670558, 0.100202, 0.181373, 0.377474, 0.827305", \
            "0.0567871, 0.0670981, 0.0829689, 0.115807, 0.191904, 0.382958, 0.832279" \
          );
        }
      }
    }
  }
}
