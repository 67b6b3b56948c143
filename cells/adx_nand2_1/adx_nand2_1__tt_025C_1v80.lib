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
  cell ("adx_nand2_1") {
    area : 12.512;
    cell_footprint : "adx_nand2";
    cell_leakage_power : 5.6061;
    leakage_power () {
      value : 0.0069304;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00753232;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0181375;
      when : "A&!B";
    }
    leakage_power () {
      value : 22.3918;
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
      capacitance : 0.0060843;
      direction : "input";
      fall_capacitance : 0.00608431;
      rise_capacitance : 0.0060843;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00529391;
      direction : "input";
      fall_capacitance : 0.00528472;
      rise_capacitance : 0.0053031;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.121691;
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
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "-0.00192515, -0.00182218, -0.00166757, -0.00153012, -0.00145424, -0.00142523, -0.00142706", \
            "-0.00228247, -0.00214775, -0.00192473, -0.00168548, -0.00152778, -0.00145652, -0.00144033", \
            "-0.00270754, -0.0025666, -0.00229937, -0.00194768, -0.00166631, -0.00151678, -0.00146477", \
            "-0.00275271, -0.00268874, -0.00252277, -0.00220577, -0.00184585, -0.00160671, -0.00150202", \
            "-0.00136675, -0.00148442, -0.0016682, -0.00179759, -0.00173376, -0.00158753, -0.0014988", \
            "0.00364089, 0.00328074, 0.00252666, 0.00133421, 0.000118443, -0.000665053, -0.00107584", \
            "0.0170498, 0.0164154, 0.014989, 0.0122535, 0.00825275, 0.00430567, 0.00152915" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0165987, 0.0168114, 0.0171282, 0.0174238, 0.0176029, 0.0176841, 0.0177103", \
            "0.0162055, 0.01642, 0.0168055, 0.0172593, 0.0175863, 0.0177516, 0.0178145", \
            "0.0159421, 0.016089, 0.0164089, 0.0169193, 0.017412, 0.0177122, 0.0178442", \
            "0.0163223, 0.0163495, 0.016449, 0.0167301, 0.0171913, 0.0175943, 0.0178134", \
            "0.0183228, 0.018224, 0.0180228, 0.0177515, 0.0176152, 0.017715, 0.0178564", \
            "0.0240114, 0.0237831, 0.0232716, 0.0222931, 0.0208738, 0.0195325, 0.0187098", \
            "0.0380903, 0.0377326, 0.0368968, 0.0351497, 0.0320508, 0.0277187, 0.0235057" \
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
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "-0.000908703, -0.000812473, -0.000678051, -0.000576412, -0.000526856, -0.000509852, -0.00051643", \
            "-0.00121237, -0.00108903, -0.000894772, -0.000706299, -0.00059027, -0.000539997, -0.000532559", \
            "-0.0016854, -0.00154336, -0.00128368, -0.000963176, -0.000720108, -0.000597417, -0.000557603", \
            "-0.00199193, -0.00189086, -0.00166654, -0.00129981, -0.000929656, -0.000697183, -0.00059976", \
            "-0.00106243, -0.0011014, -0.00114595, -0.00110359, -0.000912382, -0.000711928, -0.000607302", \
            "0.00357385, 0.00329766, 0.00272245, 0.00180016, 0.000837375, 0.000201673, -0.000173286", \
            "0.0173361, 0.0167531, 0.0154386, 0.0129229, 0.00921293, 0.00541699, 0.00265284" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0220598, 0.0221031, 0.0221815, 0.0222885, 0.0224003, 0.0225003, 0.0225828", \
            "0.0217026, 0.0217694, 0.0218931, 0.0220614, 0.0222255, 0.0223544, 0.022449", \
            "0.0213867, 0.0214525, 0.0215913, 0.0218137, 0.0220532, 0.0222388, 0.0223616", \
            "0.021623, 0.0216316, 0.0216705, 0.0217843, 0.0219791, 0.022177, 0.0223182", \
            "0.023528, 0.0234359, 0.0232433, 0.0229337, 0.0226284, 0.0224733, 0.0224406", \
            "0.0293576, 0.0291507, 0.02867, 0.0276956, 0.0261781, 0.0245885, 0.0234861", \
            "0.0440828, 0.0437664, 0.0429973, 0.0412819, 0.0380452, 0.0333608, 0.028682" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0463157, 0.0522858, 0.0674877, 0.106232, 0.206846, 0.470961, 1.16592", \
            "0.0486505, 0.0547212, 0.0701803, 0.109344, 0.210293, 0.474564, 1.1695", \
            "0.0561396, 0.0622113, 0.0778228, 0.117377, 0.218855, 0.483415, 1.1786", \
            "0.0721253, 0.0799928, 0.0980612, 0.137773, 0.239476, 0.504347, 1.1997", \
            "0.0905434, 0.101979, 0.128449, 0.182812, 0.289456, 0.553862, 1.2489", \
            "0.109498, 0.125929, 0.163637, 0.242693, 0.39248, 0.671687, 1.36461", \
            "0.124028, 0.147118, 0.200353, 0.312367, 0.527767, 0.916991, 1.63838" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0489313, 0.0560085, 0.0736439, 0.117577, 0.230408, 0.525471, 1.30119", \
            "0.0513833, 0.0584688, 0.0763327, 0.120873, 0.234301, 0.52959, 1.30574", \
            "0.0598627, 0.0666331, 0.0841969, 0.128896, 0.242817, 0.538704, 1.3148", \
            "0.0789333, 0.0873589, 0.106407, 0.150011, 0.263833, 0.559985, 1.33661", \
            "0.104271, 0.116108, 0.143501, 0.200812, 0.316031, 0.610704, 1.38718", \
            "0.144239, 0.160322, 0.197454, 0.27687, 0.433193, 0.734262, 1.50587", \
            "0.207912, 0.231031, 0.283095, 0.392343, 0.60705, 1.0121, 1.79422" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0378048, 0.0454199, 0.0654533, 0.117815, 0.255419, 0.617374, 1.57155", \
            "0.037731, 0.0454047, 0.0653581, 0.11769, 0.255297, 0.617276, 1.57149", \
            "0.0379202, 0.0452886, 0.0653962, 0.117917, 0.255334, 0.617391, 1.57076", \
            "0.0517264, 0.057489, 0.0730376, 0.11935, 0.255406, 0.617565, 1.57139", \
            "0.0771037, 0.0856202, 0.105408, 0.149103, 0.263891, 0.617835, 1.57128", \
            "0.129757, 0.141879, 0.167595, 0.222806, 0.338748, 0.63869, 1.57146", \
            "0.233242, 0.249888, 0.287947, 0.36415, 0.511336, 0.808502, 1.60951" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0434479, 0.0527553, 0.0774849, 0.14254, 0.313617, 0.764311, 1.95312", \
            "0.043451, 0.0528097, 0.0775607, 0.142651, 0.313785, 0.765142, 1.95151", \
            "0.0438827, 0.0529196, 0.0775779, 0.142685, 0.314277, 0.765571, 1.95157", \
            "0.0599696, 0.0666065, 0.0857922, 0.144134, 0.313795, 0.765002, 1.95184", \
            "0.0875351, 0.0983374, 0.12311, 0.17392, 0.321395, 0.765857, 1.95199", \
            "0.132757, 0.146828, 0.179985, 0.252518, 0.394366, 0.783564, 1.9549", \
            "0.219085, 0.238373, 0.282097, 0.37671, 0.571412, 0.94604, 1.98303" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0573506, 0.0632559, 0.0783411, 0.116881, 0.217379, 0.481401, 1.17638", \
            "0.0604741, 0.0665236, 0.0818607, 0.120763, 0.221522, 0.48567, 1.18061", \
            "0.066968, 0.0731165, 0.0887067, 0.128167, 0.229436, 0.493851, 1.189", \
            "0.0777817, 0.0848897, 0.102062, 0.14219, 0.244072, 0.50888, 1.20432", \
            "0.0905649, 0.100178, 0.122495, 0.171074, 0.277396, 0.54241, 1.23783", \
            "0.0972884, 0.111508, 0.14417, 0.212296, 0.345074, 0.622147, 1.31608", \
            "0.086214, 0.105814, 0.151918, 0.250184, 0.438745, 0.785287, 1.50245" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0689531, 0.075586, 0.0927034, 0.136659, 0.250476, 0.548282, 1.33185", \
            "0.0714545, 0.0782097, 0.0954656, 0.139693, 0.253637, 0.551762, 1.33512", \
            "0.0795567, 0.0862778, 0.103612, 0.147955, 0.262256, 0.560707, 1.34339", \
            "0.102389, 0.108851, 0.125723, 0.169698, 0.283817, 0.581862, 1.36516", \
            "0.140518, 0.149974, 0.172826, 0.223652, 0.336756, 0.633497, 1.41623", \
            "0.20011, 0.212615, 0.243232, 0.313296, 0.459067, 0.757667, 1.53601", \
            "0.302516, 0.319503, 0.360569, 0.453403, 0.650902, 1.04141, 1.82399" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.037843, 0.0454561, 0.0654816, 0.117671, 0.255223, 0.617834, 1.57081", \
            "0.0378833, 0.045465, 0.0654892, 0.117852, 0.255409, 0.617877, 1.57147", \
            "0.0381659, 0.0456426, 0.0655067, 0.117839, 0.255242, 0.617551, 1.57107", \
            "0.0466646, 0.0528106, 0.0700721, 0.119326, 0.255367, 0.617629, 1.57038", \
            "0.0724562, 0.0789834, 0.0958231, 0.139098, 0.261946, 0.617397, 1.57136", \
            "0.130661, 0.138254, 0.156913, 0.202525, 0.314953, 0.634151, 1.57144", \
            "0.246731, 0.256729, 0.280856, 0.337001, 0.461934, 0.756098, 1.60324" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0681164, 0.0776928, 0.102927, 0.169092, 0.344574, 0.80661, 2.02206", \
            "0.0681523, 0.0777172, 0.102859, 0.169091, 0.34456, 0.806653, 2.02191", \
            "0.0680425, 0.0776078, 0.102898, 0.169434, 0.344421, 0.806065, 2.02212", \
            "0.0769883, 0.0851108, 0.107279, 0.169589, 0.344863, 0.806043, 2.02221", \
            "0.109979, 0.119465, 0.141916, 0.194363, 0.350476, 0.805257, 2.02227", \
            "0.158672, 0.171721, 0.203311, 0.27251, 0.417082, 0.821865, 2.02184", \
            "0.245623, 0.263013, 0.304265, 0.396587, 0.590921, 0.975828, 2.04954" \
          );
        }
      }
    }
  }
}
