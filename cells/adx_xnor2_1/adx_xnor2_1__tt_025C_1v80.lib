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
  cell ("adx_xnor2_1") {
    area : 53.8016;
    cell_leakage_power : 32.4028;
    leakage_power () {
      value : 19.082;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30.0146;
      when : "!A&B";
    }
    leakage_power () {
      value : 33.5851;
      when : "A&!B";
    }
    leakage_power () {
      value : 46.9296;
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
      capacitance : 0.0131263;
      direction : "input";
      fall_capacitance : 0.0135651;
      max_transition : 1.5;
      rise_capacitance : 0.0126875;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0140491;
      direction : "input";
      fall_capacitance : 0.0140472;
      max_transition : 1.5;
      rise_capacitance : 0.014051;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (A&B)";
      max_capacitance : 0.0695901;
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0443189, 0.0443992, 0.0443138, 0.0443716, 0.0445846, 0.0448544, 0.0450923", \
            "0.0433804, 0.043733, 0.0437004, 0.0437846, 0.0439911, 0.0442415, 0.0444814", \
            "0.0425178, 0.0428814, 0.0428771, 0.042953, 0.0431874, 0.0434486, 0.0436869", \
            "0.0414477, 0.0421277, 0.0421312, 0.0422041, 0.0424141, 0.0426758, 0.0429235", \
            "0.0416783, 0.0419116, 0.0419852, 0.0420484, 0.0423058, 0.0425909, 0.042809", \
            "0.0456019, 0.044251, 0.0441812, 0.0441374, 0.0456748, 0.0461704, 0.0464742", \
            "0.0593132, 0.0548282, 0.0546239, 0.059076, 0.059353, 0.0593699, 0.0597236" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.066098, 0.0656148, 0.0653789, 0.0650597, 0.0648038, 0.0646792, 0.0646991", \
            "0.0657458, 0.0658125, 0.0656271, 0.0653125, 0.0650553, 0.0649138, 0.064892", \
            "0.0655724, 0.065631, 0.0653676, 0.0650971, 0.0648357, 0.0646938, 0.064645", \
            "0.0655429, 0.0654557, 0.065315, 0.0649965, 0.0647428, 0.0646079, 0.0645873", \
            "0.0664492, 0.0663152, 0.0661127, 0.065787, 0.0655348, 0.0654056, 0.0653335", \
            "0.0707889, 0.0712314, 0.0709841, 0.070902, 0.0699792, 0.0698628, 0.0698241", \
            "0.0846823, 0.0822204, 0.0820591, 0.0840256, 0.0838432, 0.0836363, 0.0836865" \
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.038016, 0.0374377, 0.0377015, 0.0379525, 0.0382106, 0.0384617, 0.0391736", \
            "0.0375464, 0.0375741, 0.0379566, 0.0381749, 0.0384476, 0.0389646, 0.0395359", \
            "0.0372116, 0.0371873, 0.0375916, 0.0378027, 0.0381046, 0.0387952, 0.0395478", \
            "0.0370037, 0.0370093, 0.0378036, 0.0379678, 0.0383069, 0.0395602, 0.0407133", \
            "0.0396945, 0.0399425, 0.0395804, 0.0397339, 0.0404541, 0.0438187, 0.0453335", \
            "0.0467104, 0.0425938, 0.0425203, 0.0466148, 0.0467723, 0.0469669, 0.0626566", \
            "0.0615944, 0.0583821, 0.0580581, 0.0577795, 0.0598932, 0.0639734, 0.0666223" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.00184466, 0.00177943, 0.00189744, 0.00209653, 0.00228537, 0.00242497, 0.00259458", \
            "0.00123442, 0.00127522, 0.00132476, 0.00152079, 0.00171489, 0.0018765, 0.00201558", \
            "0.000508358, 0.000591936, 0.000726745, 0.000863755, 0.00107531, 0.00125415, 0.00140484", \
            "-9.30681e-05, -7.02875e-05, -3.70082e-05, 0.000130328, 0.000322052, 0.000540166, 0.000699381", \
            "0.00139951, 0.00133182, 0.00120288, 0.00119086, 0.00134388, 0.00163062, 0.0017597", \
            "0.00723778, 0.00770902, 0.00757654, 0.00682106, 0.00669354, 0.00668897, 0.00708201", \
            "0.0255634, 0.0254045, 0.0250555, 0.0246276, 0.024283, 0.022895, 0.0226877" \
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0410575, 0.0411143, 0.0411957, 0.0413899, 0.0416545, 0.0418693, 0.0420363", \
            "0.0402032, 0.0404159, 0.0405023, 0.0406989, 0.040964, 0.0411788, 0.0413462", \
            "0.0394686, 0.039697, 0.0397519, 0.0399422, 0.0402313, 0.0404554, 0.0406229", \
            "0.039013, 0.0391293, 0.0391712, 0.0393624, 0.0396013, 0.0398425, 0.0400153", \
            "0.0391124, 0.0393527, 0.0394222, 0.0395892, 0.0398848, 0.0401377, 0.0403103", \
            "0.0434417, 0.0421618, 0.0421265, 0.0435236, 0.0436799, 0.044105, 0.0443279", \
            "0.0583999, 0.0540337, 0.0584478, 0.0585598, 0.0587464, 0.0588535, 0.0591336" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0800663, 0.0801169, 0.0799334, 0.0796763, 0.079456, 0.0793123, 0.0793248", \
            "0.0803266, 0.0806259, 0.0803931, 0.0801794, 0.0799476, 0.0798096, 0.0798543", \
            "0.0798863, 0.0802663, 0.0800012, 0.0797847, 0.0795612, 0.0794293, 0.079441", \
            "0.0794781, 0.0795562, 0.0792967, 0.0790985, 0.0788128, 0.0787353, 0.0787607", \
            "0.0787482, 0.0787224, 0.0784786, 0.0781969, 0.0779621, 0.0778648, 0.0778764", \
            "0.082463, 0.0829171, 0.0826806, 0.0818095, 0.0817368, 0.0815995, 0.0815482", \
            "0.0976239, 0.0956797, 0.097366, 0.0970961, 0.0968418, 0.0966291, 0.0966664" \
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0554823, 0.0552308, 0.0552692, 0.0554045, 0.0558059, 0.0562779, 0.0569864", \
            "0.0550444, 0.0555622, 0.0555309, 0.0556484, 0.0560525, 0.056545, 0.0573187", \
            "0.0545063, 0.0552438, 0.055213, 0.0553232, 0.0557136, 0.0562552, 0.057199", \
            "0.053989, 0.0553428, 0.0552942, 0.0553756, 0.0558715, 0.0565852, 0.0579051", \
            "0.0569063, 0.0568318, 0.0567464, 0.0567886, 0.0578966, 0.0590953, 0.0633728", \
            "0.0645295, 0.0577798, 0.0646484, 0.0645086, 0.0646967, 0.0714321, 0.0804373", \
            "0.0789611, 0.073642, 0.0733079, 0.0729137, 0.0739435, 0.0831078, 0.0855072" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "-0.00512746, -0.00522343, -0.00512307, -0.00491763, -0.0046735, -0.0044788, -0.00428772", \
            "-0.00629788, -0.00623763, -0.00614874, -0.00593808, -0.005693, -0.00550154, -0.00530972", \
            "-0.00795329, -0.00781884, -0.00778414, -0.00759034, -0.00733731, -0.00713408, -0.00694709", \
            "-0.00948746, -0.00940349, -0.00935854, -0.00916281, -0.00891289, -0.00868172, -0.00847019", \
            "-0.00921051, -0.00928016, -0.00936821, -0.00934237, -0.00910299, -0.00886427, -0.00858319", \
            "-0.00390018, -0.00334956, -0.00413146, -0.0042608, -0.00428287, -0.00405232, -0.00385111", \
            "0.0149349, 0.0150825, 0.014748, 0.0143386, 0.0139817, 0.0123493, 0.0121877" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "!B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.324562, 0.336206, 0.358262, 0.398776, 0.473642, 0.621783, 0.941659", \
            "0.32799, 0.339285, 0.3614, 0.401929, 0.476798, 0.624931, 0.944808", \
            "0.335653, 0.346689, 0.368857, 0.409366, 0.484214, 0.632349, 0.952228", \
            "0.356448, 0.367642, 0.389901, 0.430284, 0.505082, 0.653228, 0.973105", \
            "0.405656, 0.417015, 0.439104, 0.479627, 0.55456, 0.702741, 1.02262", \
            "0.492327, 0.503395, 0.525552, 0.565974, 0.641305, 0.789842, 1.10983", \
            "0.632978, 0.644932, 0.667102, 0.708074, 0.783937, 0.933261, 1.25436" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.382773, 0.394216, 0.414702, 0.450626, 0.515668, 0.648596, 0.945155", \
            "0.384269, 0.396325, 0.416836, 0.452817, 0.517842, 0.650797, 0.947335", \
            "0.390755, 0.402691, 0.42323, 0.45926, 0.524273, 0.657253, 0.953779", \
            "0.407971, 0.420034, 0.440585, 0.476599, 0.541614, 0.67459, 0.97113", \
            "0.441618, 0.453206, 0.473728, 0.509664, 0.574697, 0.707633, 1.00394", \
            "0.486033, 0.49685, 0.51702, 0.552443, 0.617772, 0.751048, 1.04742", \
            "0.536942, 0.547578, 0.566963, 0.601518, 0.665919, 0.79906, 1.09583" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0440263, 0.0517226, 0.0681643, 0.101832, 0.17785, 0.351403, 0.760322", \
            "0.0430849, 0.0518308, 0.0682744, 0.10214, 0.177641, 0.351436, 0.760355", \
            "0.042341, 0.0517347, 0.0680437, 0.102568, 0.177595, 0.351517, 0.760377", \
            "0.0433207, 0.0513295, 0.0683125, 0.102873, 0.17793, 0.351567, 0.760385", \
            "0.0434082, 0.0519292, 0.0684216, 0.102146, 0.177707, 0.35144, 0.760355", \
            "0.0427604, 0.0507989, 0.066497, 0.102809, 0.178159, 0.351964, 0.760546", \
            "0.0448342, 0.0524467, 0.0688483, 0.103791, 0.179851, 0.353204, 0.762629" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.054702, 0.0641504, 0.0809401, 0.113811, 0.191228, 0.382701, 0.836982", \
            "0.0550689, 0.063716, 0.081132, 0.114001, 0.191206, 0.38272, 0.836961", \
            "0.055743, 0.0631466, 0.0812532, 0.114106, 0.191159, 0.382731, 0.836942", \
            "0.0555129, 0.0633694, 0.0812379, 0.114086, 0.191184, 0.382729, 0.836945", \
            "0.0547711, 0.0643494, 0.0811099, 0.113969, 0.191311, 0.382721, 0.836991", \
            "0.0545606, 0.0608894, 0.0783481, 0.112365, 0.19101, 0.382811, 0.837038", \
            "0.0514908, 0.0588901, 0.0765428, 0.109932, 0.189603, 0.382372, 0.836925" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.138413, 0.149943, 0.171417, 0.210863, 0.284154, 0.429748, 0.730401", \
            "0.140621, 0.152328, 0.173728, 0.213182, 0.286499, 0.429678, 0.732774", \
            "0.147292, 0.158929, 0.180264, 0.219644, 0.293005, 0.436241, 0.73936", \
            "0.16655, 0.177842, 0.198816, 0.237958, 0.31139, 0.454742, 0.757894", \
            "0.200215, 0.211134, 0.233301, 0.274042, 0.348636, 0.492258, 0.795139", \
            "0.245972, 0.257298, 0.27904, 0.319893, 0.397176, 0.551205, 0.850593", \
            "0.312276, 0.324998, 0.349094, 0.392794, 0.472915, 0.627899, 0.954549" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.125546, 0.135194, 0.152177, 0.184075, 0.246159, 0.377861, 0.673748", \
            "0.128214, 0.137728, 0.154826, 0.1866, 0.248691, 0.380449, 0.676342", \
            "0.135732, 0.144703, 0.16189, 0.193568, 0.255773, 0.387515, 0.683434", \
            "0.156037, 0.16435, 0.181423, 0.213006, 0.275182, 0.406944, 0.702944", \
            "0.196657, 0.205543, 0.223082, 0.255484, 0.318244, 0.450057, 0.746116", \
            "0.256202, 0.266206, 0.285281, 0.320128, 0.385304, 0.51968, 0.816576", \
            "0.342447, 0.35432, 0.37718, 0.4174, 0.488811, 0.629327, 0.932627" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.040158, 0.0466578, 0.0635355, 0.0984483, 0.1747, 0.349391, 0.7595", \
            "0.0402604, 0.0463952, 0.0633387, 0.0983285, 0.174744, 0.349663, 0.759492", \
            "0.0400713, 0.0466897, 0.063035, 0.0981669, 0.174734, 0.349655, 0.759474", \
            "0.0394846, 0.0467398, 0.0628602, 0.0981489, 0.17474, 0.349638, 0.759461", \
            "0.0416629, 0.0496774, 0.0671035, 0.102695, 0.177377, 0.350777, 0.759714", \
            "0.0453315, 0.0542314, 0.0704347, 0.10649, 0.184551, 0.360506, 0.765541", \
            "0.0585021, 0.0668331, 0.0835987, 0.118425, 0.193496, 0.365521, 0.77469" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0373795, 0.0471914, 0.0621961, 0.0986949, 0.181425, 0.37814, 0.83503", \
            "0.0371506, 0.0471923, 0.0615438, 0.0985573, 0.181519, 0.378086, 0.835041", \
            "0.0378996, 0.0469735, 0.0613944, 0.0983012, 0.18159, 0.378018, 0.835048", \
            "0.0389824, 0.046433, 0.0620017, 0.0980562, 0.18165, 0.378058, 0.83505", \
            "0.0411355, 0.0497124, 0.0657346, 0.101576, 0.18299, 0.378649, 0.835005", \
            "0.049882, 0.0586025, 0.0741102, 0.109978, 0.190649, 0.383517, 0.836676", \
            "0.0640533, 0.0729538, 0.0915079, 0.128431, 0.208069, 0.398745, 0.847954" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "!A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.318447, 0.330101, 0.35155, 0.391319, 0.465319, 0.612444, 0.931397", \
            "0.320843, 0.332518, 0.353966, 0.393728, 0.467723, 0.61485, 0.933803", \
            "0.329157, 0.340671, 0.362167, 0.401972, 0.476, 0.623128, 0.942081", \
            "0.352448, 0.363211, 0.384825, 0.424658, 0.498706, 0.645833, 0.964789", \
            "0.407266, 0.418096, 0.439704, 0.479529, 0.55358, 0.700723, 1.01969", \
            "0.506837, 0.51784, 0.539663, 0.579492, 0.653793, 0.801175, 1.12026", \
            "0.66422, 0.675388, 0.697701, 0.738289, 0.813401, 0.961584, 1.2808" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.428339, 0.439514, 0.460091, 0.496262, 0.561334, 0.694401, 0.991035", \
            "0.431525, 0.443244, 0.463855, 0.500021, 0.565112, 0.698268, 0.994972", \
            "0.438402, 0.45038, 0.470983, 0.507116, 0.572228, 0.705462, 1.00224", \
            "0.449431, 0.461171, 0.481716, 0.517931, 0.582942, 0.716197, 1.01304", \
            "0.46902, 0.480247, 0.500877, 0.536962, 0.602086, 0.735343, 1.03208", \
            "0.509921, 0.520297, 0.540562, 0.576273, 0.641385, 0.774561, 1.07094", \
            "0.567726, 0.578076, 0.597494, 0.63213, 0.696269, 0.829426, 1.1264" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0417405, 0.0483176, 0.0650176, 0.0997995, 0.175793, 0.349748, 0.75909", \
            "0.0417471, 0.048399, 0.0650733, 0.0998432, 0.175793, 0.349746, 0.759094", \
            "0.0412972, 0.0486101, 0.0644792, 0.0993943, 0.175725, 0.349736, 0.759053", \
            "0.0388184, 0.0488337, 0.0646063, 0.0992776, 0.175432, 0.349608, 0.759034", \
            "0.0389019, 0.0488954, 0.0646112, 0.0992277, 0.175474, 0.349637, 0.759028", \
            "0.0402542, 0.0482679, 0.0646164, 0.100094, 0.176344, 0.350019, 0.759107", \
            "0.0431144, 0.0513513, 0.0686286, 0.103448, 0.17834, 0.351101, 0.759251" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0564674, 0.0624388, 0.0810746, 0.11401, 0.191061, 0.382595, 0.836834", \
            "0.0565437, 0.0636876, 0.0806608, 0.113827, 0.191243, 0.382595, 0.836949", \
            "0.056233, 0.0643274, 0.0801141, 0.113499, 0.191266, 0.382548, 0.83701", \
            "0.055983, 0.062712, 0.0812052, 0.114081, 0.191059, 0.382703, 0.836957", \
            "0.0567975, 0.0634089, 0.0811072, 0.114158, 0.191331, 0.382682, 0.837003", \
            "0.054099, 0.0607928, 0.0791997, 0.112758, 0.190753, 0.38269, 0.836951", \
            "0.0520823, 0.0611566, 0.0757674, 0.110317, 0.189622, 0.382519, 0.837414" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.171225, 0.182247, 0.204516, 0.244954, 0.319651, 0.466645, 0.776527", \
            "0.17299, 0.184089, 0.206368, 0.246782, 0.321463, 0.468456, 0.778329", \
            "0.179266, 0.190507, 0.212735, 0.253106, 0.327759, 0.474773, 0.784648", \
            "0.197903, 0.209205, 0.231278, 0.271459, 0.346085, 0.493222, 0.803274", \
            "0.240577, 0.25225, 0.274145, 0.314402, 0.389229, 0.536606, 0.838621", \
            "0.302652, 0.314828, 0.337072, 0.378701, 0.456517, 0.609021, 0.911787", \
            "0.40412, 0.417405, 0.441601, 0.484563, 0.563596, 0.717555, 1.04444" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.142461, 0.152107, 0.169081, 0.201004, 0.263137, 0.394843, 0.690697", \
            "0.145163, 0.154791, 0.171661, 0.203709, 0.265851, 0.39753, 0.693378", \
            "0.152233, 0.16184, 0.178857, 0.210697, 0.272844, 0.404602, 0.700468", \
            "0.164997, 0.174051, 0.19081, 0.223055, 0.285193, 0.4169, 0.712831", \
            "0.19219, 0.202023, 0.219658, 0.252072, 0.315, 0.446811, 0.742908", \
            "0.234523, 0.244734, 0.264732, 0.300934, 0.367432, 0.502019, 0.79864", \
            "0.285008, 0.297592, 0.321492, 0.363907, 0.438656, 0.58225, 0.887091" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0418922, 0.050791, 0.0673091, 0.101895, 0.177188, 0.351401, 0.760599", \
            "0.0422801, 0.0506407, 0.0673997, 0.10199, 0.177286, 0.351423, 0.760582", \
            "0.0427253, 0.0503714, 0.0674851, 0.102046, 0.1774, 0.351442, 0.760555", \
            "0.0428493, 0.0505251, 0.0674677, 0.10208, 0.177449, 0.351434, 0.760554", \
            "0.0445267, 0.054135, 0.068694, 0.1032, 0.178532, 0.351778, 0.760925", \
            "0.0489264, 0.0578526, 0.0743116, 0.109269, 0.186246, 0.359934, 0.764321", \
            "0.057792, 0.0671559, 0.0836208, 0.116861, 0.191786, 0.364583, 0.774059" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.037375, 0.0471902, 0.0622195, 0.0986925, 0.181412, 0.378139, 0.835031", \
            "0.037621, 0.0470877, 0.062581, 0.0987395, 0.18132, 0.378167, 0.835019", \
            "0.0372903, 0.0472148, 0.0619501, 0.0986512, 0.181459, 0.378114, 0.835036", \
            "0.0396417, 0.046374, 0.0632235, 0.0987188, 0.181135, 0.378215, 0.834978", \
            "0.039958, 0.0500482, 0.0660554, 0.100985, 0.182871, 0.378555, 0.83505", \
            "0.0499375, 0.0591254, 0.0754101, 0.111904, 0.191961, 0.383142, 0.836125", \
            "0.0646634, 0.07386, 0.094975, 0.133182, 0.213733, 0.403101, 0.849019" \
          );
        }
      }
    }
  }
}
