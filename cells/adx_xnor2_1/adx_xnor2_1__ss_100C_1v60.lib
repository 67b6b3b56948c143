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
  cell ("adx_xnor2_1") {
    area : 53.8016;
    cell_leakage_power : 46.6466;
    leakage_power () {
      value : 27.3661;
      when : "!A&!B";
    }
    leakage_power () {
      value : 42.9002;
      when : "!A&B";
    }
    leakage_power () {
      value : 47.8629;
      when : "A&!B";
    }
    leakage_power () {
      value : 68.4573;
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
      capacitance : 0.0129292;
      direction : "input";
      fall_capacitance : 0.0133759;
      max_transition : 5.0;
      rise_capacitance : 0.0124826;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0137089;
      direction : "input";
      fall_capacitance : 0.0137067;
      max_transition : 5.0;
      rise_capacitance : 0.0137111;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (A&B)";
      max_capacitance : 0.146494;
      max_transition : 5.0;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0339589, 0.034553, 0.0345846, 0.0347944, 0.0350883, 0.0354046, 0.0355906", \
            "0.0334046, 0.0340763, 0.0341342, 0.0343451, 0.034631, 0.0349493, 0.0354186", \
            "0.0329203, 0.0332683, 0.0333102, 0.033531, 0.0338253, 0.0341197, 0.034536", \
            "0.0319325, 0.0324651, 0.0325482, 0.0327565, 0.0330586, 0.0333586, 0.0337421", \
            "0.0327827, 0.0328555, 0.0329069, 0.0331528, 0.0334784, 0.0337947, 0.0341637", \
            "0.039201, 0.0386262, 0.0392155, 0.03954, 0.0399536, 0.0404338, 0.0402938", \
            "0.0640291, 0.0639814, 0.0639221, 0.063983, 0.0646192, 0.0644054, 0.0647141" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0517128, 0.0516904, 0.0514973, 0.0512995, 0.0512088, 0.0512016, 0.0501076", \
            "0.0514321, 0.0517961, 0.0516032, 0.0514039, 0.0512933, 0.0513114, 0.0499402", \
            "0.0516093, 0.0517353, 0.0515458, 0.0513464, 0.0512365, 0.0512325, 0.0501025", \
            "0.0514103, 0.0514778, 0.0513116, 0.0511178, 0.0510097, 0.0510092, 0.0498318", \
            "0.0524199, 0.0523188, 0.0521235, 0.051938, 0.0518443, 0.0518378, 0.0502316", \
            "0.0590044, 0.0588954, 0.0587442, 0.0586088, 0.0585823, 0.0587196, 0.0553646", \
            "0.0823504, 0.0822753, 0.0820976, 0.0818851, 0.0828444, 0.0827063, 0.0828981" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.029712, 0.0294027, 0.0295813, 0.0299166, 0.0301827, 0.0305822, 0.031116", \
            "0.028308, 0.029501, 0.0296933, 0.0300077, 0.030288, 0.0306941, 0.0312838", \
            "0.0277184, 0.0293754, 0.0295376, 0.0298646, 0.0301678, 0.0306998, 0.0314483", \
            "0.0287298, 0.0294099, 0.0295203, 0.0298882, 0.0302922, 0.031276, 0.0328054", \
            "0.031511, 0.032064, 0.0320779, 0.0334046, 0.0353987, 0.0378941, 0.038707", \
            "0.0417022, 0.0418861, 0.0417293, 0.0413613, 0.0417941, 0.0434547, 0.043076", \
            "0.0693286, 0.0712186, 0.0707968, 0.0703126, 0.0699835, 0.0720365, 0.0721429" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.00179372, 0.00183519, 0.00191736, 0.00212843, 0.00229432, 0.00244473, 0.00268443", \
            "0.00127019, 0.00144125, 0.0015435, 0.00173113, 0.0019145, 0.00206367, 0.00244215", \
            "0.000446444, 0.000726003, 0.000814514, 0.00100566, 0.00119545, 0.00134907, 0.00171674", \
            "0.000119293, 0.000237127, 0.000296762, 0.000458512, 0.000660824, 0.000838731, 0.00115098", \
            "0.00187229, 0.00192055, 0.00187943, 0.00172238, 0.00192759, 0.00211612, 0.0024894", \
            "0.0112359, 0.0112081, 0.0109877, 0.010611, 0.0105748, 0.010488, 0.0109839", \
            "0.0425557, 0.0419896, 0.0415688, 0.0409181, 0.0401251, 0.0395039, 0.0393115" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0321344, 0.0325546, 0.0326806, 0.0329574, 0.0332422, 0.0334621, 0.033705", \
            "0.0318003, 0.032035, 0.0321589, 0.0324373, 0.0327229, 0.0329408, 0.0333462", \
            "0.0310603, 0.0313043, 0.0314091, 0.0316819, 0.0319794, 0.0321994, 0.0323781", \
            "0.0305442, 0.0307107, 0.0308446, 0.0311101, 0.0314067, 0.0316298, 0.0318472", \
            "0.0312165, 0.0312864, 0.0314402, 0.0317045, 0.0320034, 0.0322397, 0.0324515", \
            "0.0381515, 0.0381328, 0.0381966, 0.0384522, 0.038839, 0.0391747, 0.0390846", \
            "0.0660595, 0.0659614, 0.0659155, 0.0659634, 0.0661592, 0.0661546, 0.066388" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0622962, 0.0630244, 0.0628365, 0.0626576, 0.0625766, 0.0626263, 0.0619807", \
            "0.0628089, 0.0631702, 0.0629882, 0.0628159, 0.0627321, 0.0627816, 0.0619332", \
            "0.0627792, 0.0631798, 0.0629898, 0.0628114, 0.0627312, 0.0627855, 0.0619574", \
            "0.0619975, 0.0622221, 0.0620754, 0.0619004, 0.0618209, 0.0618813, 0.0611599", \
            "0.0616512, 0.0615887, 0.061447, 0.0612521, 0.0611638, 0.0612094, 0.0596917", \
            "0.0684431, 0.0683441, 0.0681673, 0.0680181, 0.0679842, 0.0680582, 0.0655606", \
            "0.0949334, 0.0948537, 0.0946304, 0.0943928, 0.0942073, 0.0951927, 0.0953892" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0429698, 0.0431016, 0.0432016, 0.0435318, 0.0439898, 0.0445117, 0.0455347", \
            "0.0406112, 0.0431074, 0.043201, 0.0435403, 0.0439528, 0.0445398, 0.0455565", \
            "0.0422621, 0.0429899, 0.0430746, 0.0434021, 0.0438509, 0.044511, 0.0457123", \
            "0.0414, 0.0427002, 0.043088, 0.0434098, 0.0439357, 0.0448739, 0.0466642", \
            "0.0454218, 0.0457256, 0.0456806, 0.0458901, 0.0468758, 0.0497666, 0.0519531", \
            "0.0555939, 0.0560208, 0.0558405, 0.055716, 0.0559298, 0.0574566, 0.0572778", \
            "0.0833386, 0.0863533, 0.0859504, 0.085476, 0.0851458, 0.0866947, 0.0897362" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "-0.0033989, -0.00333061, -0.00323593, -0.00300993, -0.00277559, -0.00259194, -0.00219057", \
            "-0.00442012, -0.00404044, -0.00394881, -0.00372266, -0.00351985, -0.00330493, -0.00287401", \
            "-0.00570421, -0.00555591, -0.00545453, -0.00523767, -0.00503007, -0.00481204, -0.00446568", \
            "-0.00728642, -0.00712445, -0.0070012, -0.00680249, -0.00658654, -0.00635252, -0.00604632", \
            "-0.00650066, -0.00647646, -0.00648439, -0.00639601, -0.00634718, -0.0061072, -0.00569918", \
            "0.00227902, 0.00227527, 0.00208213, 0.00186298, 0.00180738, 0.00177054, 0.00233764", \
            "0.034932, 0.0342871, 0.0338714, 0.0332587, 0.0325326, 0.0319843, 0.0317657" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.528482, 0.550803, 0.598024, 0.694442, 0.898909, 1.38351, 2.61656", \
            "0.533115, 0.555481, 0.602706, 0.699095, 0.903561, 1.38816, 2.62115", \
            "0.545926, 0.568338, 0.615877, 0.712161, 0.916623, 1.40124, 2.63403", \
            "0.591805, 0.61433, 0.661631, 0.757997, 0.962471, 1.44708, 2.67995", \
            "0.724812, 0.747243, 0.79479, 0.891227, 1.0959, 1.58054, 2.81329", \
            "0.988434, 1.01119, 1.05888, 1.15634, 1.36255, 1.84956, 3.08294", \
            "1.52707, 1.55164, 1.6023, 1.70427, 1.91575, 2.40329, 3.63655" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.61962, 0.644502, 0.688468, 0.770072, 0.937719, 1.34196, 2.36394", \
            "0.621955, 0.647266, 0.691201, 0.772839, 0.940504, 1.34477, 2.36575", \
            "0.636928, 0.659741, 0.703539, 0.785231, 0.952818, 1.35698, 2.37844", \
            "0.671958, 0.695069, 0.738935, 0.820568, 0.988195, 1.39234, 2.41396", \
            "0.742235, 0.764561, 0.808585, 0.890409, 1.05812, 1.46204, 2.47998", \
            "0.812071, 0.832981, 0.874823, 0.95477, 1.1222, 1.52696, 2.53037", \
            "0.805412, 0.827402, 0.870222, 0.951914, 1.12215, 1.52954, 2.56243" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.066698, 0.0825194, 0.121927, 0.212372, 0.442096, 1.05601, 2.67207", \
            "0.0666753, 0.0824798, 0.121905, 0.212365, 0.44208, 1.056, 2.67202", \
            "0.0657989, 0.0835486, 0.12124, 0.212362, 0.442256, 1.05603, 2.67206", \
            "0.0662803, 0.0829895, 0.121565, 0.212522, 0.442134, 1.05598, 2.67209", \
            "0.0662638, 0.0839429, 0.121632, 0.212646, 0.442351, 1.05604, 2.67205", \
            "0.0671968, 0.0836934, 0.123595, 0.214679, 0.4448, 1.05879, 2.67294", \
            "0.0786937, 0.0966626, 0.135299, 0.226331, 0.453287, 1.05914, 2.67439" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0873735, 0.103221, 0.137675, 0.214858, 0.430574, 1.02907, 2.5993", \
            "0.0871571, 0.102604, 0.137554, 0.214846, 0.430613, 1.02904, 2.59926", \
            "0.0859912, 0.103832, 0.137119, 0.215135, 0.430649, 1.02911, 2.59926", \
            "0.0870123, 0.103693, 0.137693, 0.214856, 0.430577, 1.02909, 2.59928", \
            "0.0876174, 0.103567, 0.137744, 0.215642, 0.43075, 1.02911, 2.59929", \
            "0.0790056, 0.0973347, 0.131, 0.211246, 0.42956, 1.02955, 2.60038", \
            "0.0863002, 0.103962, 0.137593, 0.216171, 0.435258, 1.03369, 2.5996" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.220637, 0.242569, 0.28926, 0.383679, 0.584901, 1.05661, 2.22921", \
            "0.222693, 0.24601, 0.292707, 0.387152, 0.588435, 1.06017, 2.23311", \
            "0.235052, 0.258543, 0.304799, 0.399264, 0.600591, 1.07238, 2.2449", \
            "0.276139, 0.297591, 0.343071, 0.437225, 0.638993, 1.11099, 2.26901", \
            "0.343645, 0.365727, 0.413138, 0.512455, 0.719509, 1.18451, 2.34719", \
            "0.42875, 0.452929, 0.502732, 0.604183, 0.818093, 1.31571, 2.55321", \
            "0.48922, 0.519578, 0.581621, 0.700197, 0.935989, 1.45379, 2.70537" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.210024, 0.22747, 0.264152, 0.338453, 0.501128, 0.902449, 1.93347", \
            "0.213531, 0.231092, 0.267797, 0.342103, 0.504805, 0.906131, 1.937", \
            "0.225676, 0.243274, 0.27989, 0.354042, 0.516795, 0.91818, 1.94904", \
            "0.268308, 0.285834, 0.322225, 0.396105, 0.559039, 0.960573, 1.99157", \
            "0.373687, 0.392377, 0.430893, 0.507962, 0.673432, 1.07534, 2.10657", \
            "0.556802, 0.579927, 0.626508, 0.714061, 0.889784, 1.30012, 2.33376", \
            "0.893475, 0.923564, 0.985152, 1.09886, 1.30343, 1.74478, 2.81405" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0592198, 0.0768207, 0.114724, 0.206397, 0.438119, 1.05367, 2.67016", \
            "0.0589596, 0.0769745, 0.114816, 0.206512, 0.438095, 1.05368, 2.67019", \
            "0.0604393, 0.0757622, 0.115229, 0.206694, 0.438044, 1.05367, 2.67019", \
            "0.0602657, 0.0758248, 0.115307, 0.206871, 0.438132, 1.05365, 2.67016", \
            "0.0665393, 0.083192, 0.1249, 0.219692, 0.446801, 1.05564, 2.67022", \
            "0.0826615, 0.099807, 0.137889, 0.229997, 0.461058, 1.07605, 2.67743", \
            "0.12332, 0.143469, 0.185204, 0.27787, 0.506805, 1.10557, 2.70255" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0599807, 0.073742, 0.10918, 0.193871, 0.419594, 1.02391, 2.59658", \
            "0.060217, 0.073923, 0.109216, 0.193918, 0.419653, 1.02389, 2.59659", \
            "0.0578587, 0.0747857, 0.109071, 0.194251, 0.419796, 1.02395, 2.59659", \
            "0.05896, 0.0748382, 0.109337, 0.194417, 0.41986, 1.02395, 2.59657", \
            "0.0675744, 0.0841609, 0.119255, 0.203003, 0.423947, 1.02435, 2.59659", \
            "0.0910808, 0.108921, 0.147103, 0.229612, 0.445125, 1.03688, 2.59953", \
            "0.134651, 0.159287, 0.207215, 0.298629, 0.508247, 1.09856, 2.64671" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.511328, 0.533279, 0.579939, 0.675171, 0.877847, 1.36046, 2.59175", \
            "0.514784, 0.536701, 0.583282, 0.678547, 0.881217, 1.36383, 2.59486", \
            "0.530285, 0.5523, 0.59904, 0.694234, 0.896903, 1.37952, 2.61026", \
            "0.581473, 0.603433, 0.65009, 0.745339, 0.948021, 1.43064, 2.66179", \
            "0.728563, 0.750594, 0.797328, 0.892511, 1.09527, 1.57798, 2.80906", \
            "1.01686, 1.03918, 1.08657, 1.1828, 1.38671, 1.87003, 3.10126", \
            "1.56668, 1.59086, 1.64151, 1.74199, 1.95112, 2.43634, 3.66588" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.687979, 0.713311, 0.75707, 0.838793, 1.00642, 1.41081, 2.43622", \
            "0.695797, 0.719519, 0.763312, 0.84508, 1.01276, 1.41727, 2.44202", \
            "0.710148, 0.734465, 0.778306, 0.86004, 1.02786, 1.43245, 2.45712", \
            "0.735231, 0.758926, 0.8029, 0.884732, 1.05258, 1.45732, 2.48284", \
            "0.785876, 0.808431, 0.852624, 0.934445, 1.10234, 1.50684, 2.52569", \
            "0.87126, 0.892277, 0.934176, 1.01401, 1.18133, 1.58658, 2.59712", \
            "0.908576, 0.930881, 0.974357, 1.05631, 1.22429, 1.62903, 2.66142" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0626906, 0.0791366, 0.11787, 0.208697, 0.438875, 1.05354, 2.67018", \
            "0.0628696, 0.0784689, 0.117871, 0.208685, 0.438853, 1.05356, 2.67019", \
            "0.0621072, 0.0791245, 0.117034, 0.208592, 0.439039, 1.0536, 2.67018", \
            "0.0625176, 0.0793181, 0.117839, 0.208678, 0.438921, 1.05356, 2.67017", \
            "0.0622026, 0.0794601, 0.117279, 0.208787, 0.439138, 1.05362, 2.67018", \
            "0.0655154, 0.0828499, 0.121257, 0.211557, 0.440494, 1.05399, 2.67019", \
            "0.0780788, 0.094459, 0.132837, 0.223875, 0.448723, 1.05495, 2.66774" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0856895, 0.103463, 0.136583, 0.214876, 0.430317, 1.02875, 2.59872", \
            "0.0859827, 0.103368, 0.136649, 0.214987, 0.430417, 1.02892, 2.59899", \
            "0.0870631, 0.103432, 0.137484, 0.214661, 0.43042, 1.02903, 2.59923", \
            "0.0860552, 0.103764, 0.13714, 0.214961, 0.430531, 1.02906, 2.59926", \
            "0.0877815, 0.10297, 0.138002, 0.215107, 0.430623, 1.02903, 2.59929", \
            "0.0801973, 0.0981784, 0.131794, 0.211515, 0.429968, 1.03009, 2.60021", \
            "0.0873835, 0.104431, 0.139016, 0.216564, 0.432456, 1.03007, 2.59948" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.269715, 0.291898, 0.339199, 0.435549, 0.639652, 1.11739, 2.28751", \
            "0.268846, 0.294079, 0.34131, 0.437664, 0.64156, 1.11947, 2.28979", \
            "0.283659, 0.306095, 0.353549, 0.449798, 0.653736, 1.13167, 2.30152", \
            "0.32322, 0.34559, 0.392624, 0.488556, 0.692621, 1.17088, 2.34104", \
            "0.414712, 0.437385, 0.485969, 0.585459, 0.791893, 1.26619, 2.43963", \
            "0.546711, 0.571044, 0.620532, 0.721598, 0.935169, 1.43349, 2.67085", \
            "0.732009, 0.76134, 0.820215, 0.932613, 1.16039, 1.66884, 2.91845" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.238382, 0.256042, 0.29276, 0.366933, 0.529736, 0.931045, 1.9619", \
            "0.243154, 0.260758, 0.297413, 0.371642, 0.534414, 0.935741, 1.96647", \
            "0.256239, 0.273794, 0.310496, 0.38486, 0.547642, 0.948939, 1.97918", \
            "0.286748, 0.304299, 0.340793, 0.414854, 0.577772, 0.979254, 2.01034", \
            "0.363203, 0.382406, 0.421865, 0.499712, 0.665068, 1.06697, 2.09812", \
            "0.496597, 0.520322, 0.568932, 0.660981, 0.841736, 1.25316, 2.28607", \
            "0.714179, 0.74581, 0.809458, 0.928777, 1.1456, 1.59863, 2.67574" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0653803, 0.0812603, 0.120466, 0.2112, 0.441562, 1.05613, 2.67222", \
            "0.064931, 0.0809331, 0.120345, 0.211198, 0.44151, 1.05616, 2.67221", \
            "0.0646098, 0.0821503, 0.120078, 0.210996, 0.441734, 1.05615, 2.67222", \
            "0.0645236, 0.0819903, 0.120259, 0.211219, 0.441766, 1.05614, 2.67222", \
            "0.0698094, 0.0878905, 0.128269, 0.219623, 0.445694, 1.05709, 2.67229", \
            "0.0843698, 0.100637, 0.138837, 0.230224, 0.461308, 1.07508, 2.67711", \
            "0.12008, 0.138914, 0.178019, 0.265695, 0.492304, 1.094, 2.70135" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0590012, 0.074792, 0.109124, 0.194165, 0.419801, 1.02395, 2.59653", \
            "0.0579423, 0.0748005, 0.109064, 0.194215, 0.419787, 1.02395, 2.5966", \
            "0.0602106, 0.0739181, 0.109219, 0.193888, 0.419626, 1.02389, 2.59659", \
            "0.0583888, 0.0749469, 0.109289, 0.194381, 0.419831, 1.02395, 2.59656", \
            "0.068255, 0.0828609, 0.118632, 0.2024, 0.423187, 1.02422, 2.59658", \
            "0.090275, 0.109679, 0.150678, 0.236274, 0.450269, 1.03669, 2.59848", \
            "0.135465, 0.161711, 0.211819, 0.310819, 0.52702, 1.11408, 2.65348" \
          );
        }
      }
    }
  }
}
