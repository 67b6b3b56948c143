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
            "-0.001954, -0.00185105, -0.00169646, -0.00155901, -0.00148314, -0.00145408, -0.00145583", \
            "-0.00231133, -0.00217662, -0.00195362, -0.00171438, -0.00155666, -0.00148536, -0.0014691", \
            "-0.00272971, -0.00259074, -0.00232826, -0.00197658, -0.0016952, -0.00154563, -0.00149354", \
            "-0.00276325, -0.00270043, -0.00253734, -0.0022264, -0.00187473, -0.00163556, -0.00153079", \
            "-0.00137289, -0.00149051, -0.00167524, -0.00180812, -0.00175049, -0.00161638, -0.00152757", \
            "0.00363389, 0.00327351, 0.00251914, 0.00132649, 0.000111336, -0.000678793, -0.00110017", \
            "0.0170421, 0.0164076, 0.0149811, 0.0122452, 0.00823547, 0.00428633, 0.00151264" \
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
            "0.0164961, 0.0167097, 0.0170277, 0.0173247, 0.0175097, 0.0175946, 0.0176275", \
            "0.0161229, 0.0163402, 0.0167311, 0.0171899, 0.0175212, 0.0176891, 0.0177584", \
            "0.0158862, 0.016033, 0.0163538, 0.0168658, 0.0173601, 0.0176619, 0.0178002", \
            "0.0162877, 0.0163126, 0.0164075, 0.0166852, 0.0171458, 0.0175498, 0.017775", \
            "0.0183026, 0.0182017, 0.017997, 0.0177191, 0.0175751, 0.0176739, 0.0178205", \
            "0.0239968, 0.0237677, 0.0232544, 0.022272, 0.0208448, 0.0194952, 0.0186765", \
            "0.0380782, 0.0377201, 0.0368839, 0.0351351, 0.0320318, 0.0276918, 0.0234766" \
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
            "-0.000937564, -0.000841346, -0.000706948, -0.000605301, -0.000555739, -0.000538707, -0.00054519", \
            "-0.00124123, -0.00111791, -0.000923671, -0.000735196, -0.000619158, -0.000568845, -0.000561318", \
            "-0.0017034, -0.00156282, -0.00130727, -0.000992073, -0.000748991, -0.000626264, -0.000586363", \
            "-0.00200206, -0.00190044, -0.00167742, -0.00131632, -0.000958133, -0.000726031, -0.000628519", \
            "-0.00107069, -0.00111009, -0.00115319, -0.0011112, -0.00092372, -0.000738504, -0.000636062", \
            "0.00356562, 0.0032893, 0.00271353, 0.00179031, 0.00082601, 0.000192166, -0.000191436", \
            "0.0173329, 0.0167498, 0.0154352, 0.0129193, 0.00920196, 0.00539302, 0.00263407" \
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
            "0.0217395, 0.0217939, 0.0218928, 0.0220294, 0.0221738, 0.0222953, 0.0223986", \
            "0.0214086, 0.0214889, 0.0216344, 0.0218316, 0.022026, 0.0221761, 0.0222906", \
            "0.0211071, 0.0211836, 0.0213435, 0.0215952, 0.0218628, 0.0220706, 0.0222151", \
            "0.0213413, 0.0213597, 0.0214186, 0.0215641, 0.0217904, 0.0220128, 0.0221758", \
            "0.0232373, 0.0231538, 0.0229828, 0.0227074, 0.0224351, 0.0223082, 0.0222993", \
            "0.02904, 0.0288344, 0.0283657, 0.0274409, 0.0259785, 0.0244185, 0.0233433", \
            "0.0437488, 0.043434, 0.042669, 0.0409653, 0.0378042, 0.0331857, 0.0285363" \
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
