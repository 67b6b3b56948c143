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
  cell ("adx_xor2_1") {
    area : 46.2944;
    cell_leakage_power : 40.5289;
    leakage_power () {
      value : 27.3632;
      when : "!A&!B";
    }
    leakage_power () {
      value : 33.4912;
      when : "!A&B";
    }
    leakage_power () {
      value : 31.9221;
      when : "A&!B";
    }
    leakage_power () {
      value : 69.3392;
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
      capacitance : 0.0155525;
      direction : "input";
      fall_capacitance : 0.0155528;
      rise_capacitance : 0.0155522;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0169132;
      direction : "input";
      fall_capacitance : 0.0168886;
      rise_capacitance : 0.0169377;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0760456;
      max_transition : 1.5;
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0538124, 0.0542155, 0.0543476, 0.0546572, 0.054102, 0.0513968, 0.0510899", \
            "0.0538241, 0.0541164, 0.0543306, 0.0548848, 0.0539215, 0.0512456, 0.0510112", \
            "0.0536184, 0.0538887, 0.0542392, 0.0545769, 0.0518591, 0.0510211, 0.0509725", \
            "0.0531931, 0.0529717, 0.0527623, 0.0523306, 0.0515866, 0.0509642, 0.0514582", \
            "0.053296, 0.0532646, 0.0531667, 0.0529775, 0.0527606, 0.0530146, 0.0550782", \
            "0.0599184, 0.0599367, 0.0598907, 0.0598147, 0.0596267, 0.0592674, 0.0776482", \
            "0.0837244, 0.0836748, 0.0835655, 0.0833299, 0.0843075, 0.0843458, 0.0939144" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0282444, 0.0288171, 0.0291478, 0.029836, 0.0293374, 0.0257828, 0.0247318", \
            "0.0282436, 0.0286092, 0.0290611, 0.0300377, 0.0290139, 0.0254645, 0.0244175", \
            "0.0275015, 0.0278731, 0.0285036, 0.0291663, 0.0258532, 0.0246352, 0.023593", \
            "0.0264674, 0.0262592, 0.0261001, 0.0257254, 0.0249, 0.0237506, 0.0226819", \
            "0.0258664, 0.02614, 0.0260563, 0.025901, 0.025417, 0.0245302, 0.0234506", \
            "0.03245, 0.0325569, 0.0324933, 0.0324457, 0.0323147, 0.0320133, 0.0294674", \
            "0.0583432, 0.0582583, 0.0580588, 0.0576594, 0.0570442, 0.0562502, 0.0550756" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "-0.00474923, -0.00465711, -0.00452211, -0.0043437, -0.00420758, -0.00409095, -0.00394098", \
            "-0.00501604, -0.00481943, -0.00461944, -0.00432767, -0.0040595, -0.00385366, -0.00366014", \
            "-0.00557535, -0.0054032, -0.00511813, -0.00463508, -0.004109, -0.00372998, -0.00338443", \
            "-0.00630526, -0.00616319, -0.00589978, -0.0053789, -0.0046203, -0.00394318, -0.00337057", \
            "-0.00508968, -0.0050852, -0.005132, -0.00567583, -0.00519173, -0.00434812, -0.00362165", \
            "0.00316425, 0.00300382, 0.00242713, 0.00128517, -0.000955621, -0.00171671, -0.00298014", \
            "0.0325941, 0.0316807, 0.0304982, 0.0278546, 0.0228148, 0.0151468, 0.00805274" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0295496, 0.0296115, 0.0296834, 0.0297703, 0.0297164, 0.0289355, 0.0234088", \
            "0.0285717, 0.0294157, 0.0295528, 0.0297371, 0.0297686, 0.0290297, 0.0234964", \
            "0.0288182, 0.0290559, 0.0292229, 0.029498, 0.0296488, 0.028317, 0.0234308", \
            "0.0285732, 0.0290111, 0.0291554, 0.0293185, 0.0294082, 0.0279866, 0.0230654", \
            "0.0314906, 0.0314883, 0.0313072, 0.0289201, 0.0285045, 0.0273742, 0.0202479", \
            "0.0409336, 0.0410024, 0.0404924, 0.0394012, 0.0359046, 0.0350935, 0.016422", \
            "0.0678064, 0.0692449, 0.0683778, 0.0663848, 0.0623673, 0.0568795, 0.0480983" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0636187, 0.0642374, 0.0644659, 0.0648199, 0.0642524, 0.0614562, 0.0612955", \
            "0.0636579, 0.0641126, 0.0644005, 0.0649987, 0.0640263, 0.0612667, 0.0611912", \
            "0.063391, 0.0637936, 0.0642052, 0.064587, 0.061763, 0.0609746, 0.0611302", \
            "0.0624083, 0.0621375, 0.0619516, 0.0615793, 0.0609082, 0.0605098, 0.0613218", \
            "0.0621311, 0.0621432, 0.062074, 0.061954, 0.0619876, 0.0634096, 0.065077", \
            "0.0728332, 0.0727313, 0.0727751, 0.072759, 0.0726369, 0.0724059, 0.0962168", \
            "0.109213, 0.110077, 0.109981, 0.109782, 0.109493, 0.110662, 0.110182" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0274738, 0.0278725, 0.0283141, 0.0294248, 0.0299293, 0.0278106, 0.0276065", \
            "0.0271216, 0.0274593, 0.0280155, 0.0294403, 0.0294291, 0.027304, 0.0270948", \
            "0.0264278, 0.0267834, 0.0275197, 0.0286682, 0.0266289, 0.0265275, 0.0263054", \
            "0.0258153, 0.0257296, 0.0257794, 0.0258784, 0.0259081, 0.0258448, 0.0256085", \
            "0.0267883, 0.0269035, 0.0269229, 0.0270228, 0.0270678, 0.0268885, 0.0268799", \
            "0.037202, 0.0370558, 0.0369677, 0.0371801, 0.0373451, 0.0375728, 0.0356266", \
            "0.076546, 0.0762309, 0.0760064, 0.0755816, 0.0749872, 0.0743129, 0.0745029" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "-0.0107243, -0.0105693, -0.0103382, -0.0101355, -0.00990142, -0.00974101, -0.00946438", \
            "-0.0114757, -0.011216, -0.0109288, -0.0106214, -0.0102642, -0.0100225, -0.00970583", \
            "-0.0129183, -0.0126301, -0.012261, -0.011759, -0.01114, -0.0106966, -0.0102714", \
            "-0.0146114, -0.0144222, -0.0141182, -0.0134692, -0.0125728, -0.0117235, -0.0110956", \
            "-0.014394, -0.0144619, -0.0144676, -0.0142187, -0.0136736, -0.0127269, -0.011854", \
            "-0.00656002, -0.00663695, -0.00713373, -0.00826224, -0.0099635, -0.0104396, -0.0115202", \
            "0.0242485, 0.0233391, 0.0221845, 0.0196007, 0.0146674, 0.00744333, -3.98409e-05" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0438073, 0.0439205, 0.0440085, 0.0439862, 0.044099, 0.0432095, 0.0389013", \
            "0.0432287, 0.0436594, 0.0437676, 0.0437713, 0.0439102, 0.0430191, 0.0386956", \
            "0.0427886, 0.0433223, 0.0434601, 0.0435044, 0.0437034, 0.0428108, 0.0384542", \
            "0.0430987, 0.0433202, 0.043293, 0.0433833, 0.0433191, 0.0425656, 0.0367579", \
            "0.0456083, 0.0446826, 0.0440228, 0.0441678, 0.0435969, 0.0424708, 0.0360266", \
            "0.0555022, 0.0557824, 0.0552822, 0.0534886, 0.0497691, 0.0496509, 0.0318586", \
            "0.0829573, 0.0851866, 0.0843788, 0.0824587, 0.0783411, 0.0732784, 0.0623919" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "!B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.452155, 0.462268, 0.484038, 0.539665, 0.682884, 1.05248, 1.99555", \
            "0.456563, 0.465153, 0.48691, 0.542527, 0.685889, 1.05554, 1.99855", \
            "0.468096, 0.476404, 0.498231, 0.554045, 0.697014, 1.06728, 2.01029", \
            "0.503712, 0.512269, 0.534327, 0.59072, 0.734715, 1.1052, 2.04779", \
            "0.578062, 0.587387, 0.610903, 0.670225, 0.817427, 1.18893, 2.12887", \
            "0.651042, 0.660819, 0.686108, 0.748956, 0.902699, 1.28424, 2.19647", \
            "0.621069, 0.632075, 0.660317, 0.729809, 0.895944, 1.29459, 2.28755" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.440122, 0.450064, 0.47519, 0.538647, 0.700695, 1.12991, 2.2697", \
            "0.44357, 0.453438, 0.478729, 0.54211, 0.704188, 1.13328, 2.27348", \
            "0.453827, 0.463728, 0.488934, 0.552329, 0.714641, 1.14424, 2.28371", \
            "0.495831, 0.505743, 0.531135, 0.59521, 0.758666, 1.18863, 2.32882", \
            "0.629652, 0.639997, 0.666481, 0.733046, 0.90013, 1.33288, 2.47325", \
            "0.916945, 0.928652, 0.958142, 1.02994, 1.20256, 1.63629, 2.77803", \
            "1.50045, 1.51487, 1.55069, 1.63486, 1.82527, 2.27668, 3.42454" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.545089, 0.254996, 0.283299, 0.356757, 0.547863, 1.05409, 2.39505", \
            "0.24349, 0.254971, 0.283213, 0.356987, 0.547913, 1.0543, 2.39459", \
            "0.243542, 0.255065, 0.28334, 0.357055, 0.547895, 1.05419, 2.39483", \
            "0.244647, 0.255823, 0.284123, 0.357554, 0.547879, 1.05431, 2.39453", \
            "0.248248, 0.259396, 0.288467, 0.362765, 0.554069, 1.05571, 2.39372", \
            "0.231565, 0.242885, 0.271702, 0.34569, 0.537764, 1.0498, 2.39268", \
            "0.263543, 0.274974, 0.303686, 0.377006, 0.563903, 1.05862, 2.38594" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.219546, 0.232981, 0.267179, 0.359301, 0.603774, 1.25463, 2.96871", \
            "0.219919, 0.233012, 0.267582, 0.359318, 0.603863, 1.25347, 2.96827", \
            "0.219955, 0.233172, 0.267567, 0.35897, 0.603369, 1.25432, 2.96976", \
            "0.220678, 0.233534, 0.26808, 0.359562, 0.603721, 1.25349, 2.96812", \
            "0.228437, 0.240968, 0.273673, 0.363126, 0.605008, 1.25465, 2.96954", \
            "0.240622, 0.252374, 0.283581, 0.368026, 0.603687, 1.24981, 2.96693", \
            "0.310869, 0.322147, 0.351629, 0.43032, 0.646695, 1.26592, 2.96441" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.149872, 0.160215, 0.186582, 0.253696, 0.426157, 0.874966, 2.04924", \
            "0.153292, 0.163866, 0.190819, 0.258972, 0.432618, 0.882294, 2.05668", \
            "0.164292, 0.17502, 0.202746, 0.272577, 0.448439, 0.900001, 2.0757", \
            "0.205606, 0.216056, 0.243306, 0.313335, 0.491225, 0.945401, 2.12315", \
            "0.304136, 0.319398, 0.357177, 0.442286, 0.623401, 1.07658, 2.25528", \
            "0.473026, 0.496597, 0.554482, 0.684799, 0.95525, 1.47477, 2.64115", \
            "0.795431, 0.830255, 0.917819, 1.11739, 1.53135, 2.32525, 3.77967" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.118909, 0.128583, 0.15376, 0.219047, 0.387283, 0.821067, 1.92539", \
            "0.120955, 0.131584, 0.1572, 0.223262, 0.392341, 0.826423, 1.93103", \
            "0.132876, 0.142661, 0.16843, 0.235101, 0.405304, 0.835447, 1.94318", \
            "0.172886, 0.183659, 0.208035, 0.272581, 0.442091, 0.871502, 1.97861", \
            "0.223355, 0.239553, 0.278971, 0.367983, 0.550724, 0.975207, 2.06274", \
            "0.274163, 0.297912, 0.354963, 0.485824, 0.764307, 1.31397, 2.3337", \
            "0.267326, 0.304616, 0.393293, 0.591375, 1.00052, 1.80456, 3.33348" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.128322, 0.141443, 0.175636, 0.265837, 0.500959, 1.11822, 2.7336", \
            "0.128226, 0.141432, 0.175762, 0.265893, 0.500993, 1.11833, 2.73768", \
            "0.128269, 0.14145, 0.175965, 0.26593, 0.501037, 1.11836, 2.73357", \
            "0.132754, 0.14446, 0.176531, 0.265532, 0.501261, 1.11882, 2.7335", \
            "0.206206, 0.218599, 0.249126, 0.319932, 0.519563, 1.11865, 2.73541", \
            "0.383058, 0.400314, 0.442735, 0.537138, 0.744343, 1.23193, 2.73872", \
            "0.782788, 0.810647, 0.877348, 1.02404, 1.31972, 1.89741, 3.16108" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.154676, 0.16924, 0.207096, 0.305367, 0.558321, 1.21821, 2.9401", \
            "0.154637, 0.169451, 0.206998, 0.305379, 0.558145, 1.21751, 2.94213", \
            "0.153242, 0.167639, 0.205964, 0.304971, 0.559047, 1.21788, 2.94122", \
            "0.172244, 0.184132, 0.216348, 0.305575, 0.557679, 1.21793, 2.94043", \
            "0.252562, 0.269119, 0.309294, 0.393532, 0.601891, 1.21781, 2.94029", \
            "0.405988, 0.425514, 0.47606, 0.594386, 0.855859, 1.39771, 2.98048", \
            "0.761105, 0.786305, 0.860301, 1.02532, 1.37286, 2.09845, 3.54923" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "!A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.503826, 0.514049, 0.536183, 0.591919, 0.734758, 1.10226, 2.03954", \
            "0.509352, 0.518972, 0.540936, 0.5968, 0.73978, 1.10757, 2.04523", \
            "0.522242, 0.531832, 0.553818, 0.609799, 0.75206, 1.12093, 2.05885", \
            "0.545151, 0.552978, 0.575159, 0.632043, 0.776336, 1.14658, 2.08449", \
            "0.593354, 0.602719, 0.626329, 0.685578, 0.833179, 1.20157, 2.1405", \
            "0.685021, 0.695207, 0.721239, 0.78545, 0.940533, 1.31958, 2.21138", \
            "0.763104, 0.775175, 0.805723, 0.880226, 1.05442, 1.46009, 2.45736" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.344737, 0.355086, 0.381303, 0.447694, 0.616569, 1.05578, 2.20602", \
            "0.348266, 0.358766, 0.384991, 0.451424, 0.620382, 1.05965, 2.20978", \
            "0.363089, 0.373449, 0.399794, 0.46623, 0.63525, 1.07431, 2.22458", \
            "0.412367, 0.422733, 0.44898, 0.515652, 0.685055, 1.12443, 2.2745", \
            "0.542938, 0.553457, 0.580232, 0.647361, 0.817407, 1.25772, 2.40792", \
            "0.771807, 0.783518, 0.812271, 0.882304, 1.05431, 1.49483, 2.64591", \
            "1.18656, 1.20075, 1.23544, 1.31558, 1.49713, 1.94417, 3.09932" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.241218, 0.252215, 0.280704, 0.354503, 0.546402, 1.05336, 2.39333", \
            "0.241076, 0.252015, 0.280894, 0.35488, 0.546477, 1.05377, 2.39449", \
            "0.241271, 0.252318, 0.280932, 0.354868, 0.546802, 1.05378, 2.39484", \
            "0.242217, 0.253715, 0.282062, 0.355664, 0.547029, 1.05415, 2.39426", \
            "0.247632, 0.258958, 0.287485, 0.361149, 0.551987, 1.0553, 2.39382", \
            "0.238714, 0.250747, 0.278944, 0.35199, 0.540617, 1.04536, 2.38811", \
            "0.280664, 0.292107, 0.321832, 0.397056, 0.583291, 1.06793, 2.38234" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.171776, 0.184709, 0.219759, 0.312566, 0.560789, 1.21734, 2.94305", \
            "0.171556, 0.184723, 0.219729, 0.312933, 0.560995, 1.21763, 2.94335", \
            "0.171764, 0.184909, 0.220001, 0.312597, 0.560828, 1.21727, 2.94321", \
            "0.171787, 0.185201, 0.219739, 0.312866, 0.560934, 1.21753, 2.94326", \
            "0.176915, 0.189494, 0.223183, 0.31489, 0.562356, 1.21869, 2.94214", \
            "0.205344, 0.215946, 0.246152, 0.330147, 0.568729, 1.22039, 2.9428", \
            "0.287067, 0.296046, 0.321674, 0.393233, 0.608894, 1.24067, 2.95026" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.174879, 0.185406, 0.212149, 0.279605, 0.452057, 0.900624, 2.07466", \
            "0.180017, 0.190762, 0.217979, 0.286304, 0.45985, 0.909235, 2.08375", \
            "0.192387, 0.203291, 0.231285, 0.301395, 0.477217, 0.928459, 2.10412", \
            "0.222281, 0.233158, 0.261084, 0.332041, 0.510797, 0.965375, 2.14284", \
            "0.292211, 0.305878, 0.339715, 0.419942, 0.60367, 1.0592, 2.23881", \
            "0.41268, 0.433562, 0.484433, 0.599775, 0.841563, 1.3453, 2.51962", \
            "0.620943, 0.652465, 0.729738, 0.906255, 1.27327, 1.97747, 3.34383" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.150733, 0.16036, 0.185374, 0.250443, 0.419221, 0.851739, 1.96355", \
            "0.153244, 0.163054, 0.188337, 0.253689, 0.422639, 0.855075, 1.96699", \
            "0.164991, 0.174834, 0.200287, 0.266011, 0.435628, 0.868088, 1.97955", \
            "0.205934, 0.215242, 0.239911, 0.304704, 0.473332, 0.90582, 2.00548", \
            "0.284313, 0.298143, 0.33259, 0.413691, 0.587761, 1.01393, 2.10567", \
            "0.3847, 0.404127, 0.452661, 0.568355, 0.826432, 1.35346, 2.37734", \
            "0.5078, 0.536273, 0.60734, 0.774476, 1.13827, 1.89337, 3.37906" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.128228, 0.14132, 0.175959, 0.265852, 0.501442, 1.11853, 2.73767", \
            "0.128298, 0.141082, 0.175977, 0.266091, 0.501495, 1.11839, 2.73602", \
            "0.128101, 0.141296, 0.175928, 0.265672, 0.501463, 1.11855, 2.73449", \
            "0.131321, 0.143502, 0.176502, 0.265842, 0.501507, 1.11841, 2.73673", \
            "0.188871, 0.200131, 0.22932, 0.303718, 0.51527, 1.11866, 2.73685", \
            "0.364827, 0.378092, 0.411304, 0.492037, 0.687989, 1.20168, 2.74153", \
            "0.765934, 0.78629, 0.836501, 0.952115, 1.20354, 1.7399, 3.053" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.196131, 0.210223, 0.247244, 0.344468, 0.596204, 1.25281, 2.96799", \
            "0.196063, 0.210385, 0.247468, 0.344679, 0.596364, 1.25308, 2.9695", \
            "0.195577, 0.209874, 0.247204, 0.344671, 0.597422, 1.25301, 2.96888", \
            "0.206047, 0.218507, 0.251863, 0.343384, 0.596557, 1.25194, 2.96939", \
            "0.292377, 0.307346, 0.343932, 0.419052, 0.631412, 1.25215, 2.96699", \
            "0.446336, 0.465939, 0.514794, 0.62918, 0.882568, 1.42359, 3.00012", \
            "0.797788, 0.824471, 0.892294, 1.04968, 1.39123, 2.11191, 3.55907" \
          );
        }
      }
    }
  }
}
