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
  cell ("adx_ha_1") {
    area : 71.3184;
    cell_footprint : "adx_ha";
    cell_leakage_power : 40.8115;
    leakage_power () {
      value : 30.2819;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30.0222;
      when : "!A&B";
    }
    leakage_power () {
      value : 33.6069;
      when : "A&!B";
    }
    leakage_power () {
      value : 69.3351;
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
      capacitance : 0.0224427;
      direction : "input";
      fall_capacitance : 0.0223015;
      rise_capacitance : 0.0225839;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0239668;
      direction : "input";
      fall_capacitance : 0.0239505;
      rise_capacitance : 0.0239832;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.125588;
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0624758, 0.0626913, 0.0631147, 0.0636054, 0.0639013, 0.0640331, 0.064091", \
            "0.061643, 0.0618447, 0.0622474, 0.0627169, 0.0630225, 0.0631608, 0.0632202", \
            "0.0608904, 0.0610578, 0.0614095, 0.0618418, 0.0621656, 0.0623193, 0.0623858", \
            "0.0612789, 0.0613812, 0.0616464, 0.0620502, 0.0624422, 0.0626588, 0.0627509", \
            "0.0654535, 0.0654655, 0.0655767, 0.0658854, 0.0662911, 0.0665787, 0.0667153", \
            "0.0783075, 0.0782142, 0.0781546, 0.0782724, 0.0785701, 0.0789063, 0.0790932", \
            "0.110815, 0.110602, 0.110302, 0.11014, 0.110223, 0.110461, 0.110675" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.00269284, 0.00281967, 0.00309029, 0.00337136, 0.00347552, 0.00348423, 0.00349317", \
            "0.00198299, 0.00210647, 0.00236777, 0.00264973, 0.00275985, 0.00277028, 0.00277968", \
            "0.000831076, 0.00094077, 0.00117051, 0.0014439, 0.00158051, 0.00160966, 0.00162468", \
            "0.000170469, 0.000212062, 0.000335367, 0.000551253, 0.000733789, 0.000809724, 0.000846568", \
            "0.00243295, 0.00239983, 0.00239002, 0.00246518, 0.00261282, 0.00272328, 0.00278274", \
            "0.0130838, 0.0129707, 0.0127962, 0.0126336, 0.0125901, 0.0126366, 0.0126889", \
            "0.043868, 0.0436534, 0.0432829, 0.0427613, 0.0422598, 0.0420117, 0.0419558" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0837804, 0.083874, 0.0841513, 0.0846861, 0.0852065, 0.0855726, 0.0858351", \
            "0.0831105, 0.0832043, 0.0834774, 0.0839679, 0.0844905, 0.0848581, 0.0851207", \
            "0.0824702, 0.0825526, 0.0828007, 0.0832392, 0.0837668, 0.0841419, 0.084408", \
            "0.0828462, 0.0828939, 0.0830979, 0.0834795, 0.0840095, 0.0844178, 0.0847036", \
            "0.0870436, 0.0870193, 0.0870795, 0.0873331, 0.0878087, 0.0882578, 0.0885797", \
            "0.100567, 0.100442, 0.100325, 0.100367, 0.100663, 0.101095, 0.101452", \
            "0.13516, 0.134925, 0.1346, 0.134359, 0.134368, 0.134643, 0.134998" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "-0.00490737, -0.00476907, -0.00444518, -0.00401762, -0.0037236, -0.0035603, -0.00345505", \
            "-0.00605467, -0.00593477, -0.00563142, -0.00520881, -0.00491349, -0.00475033, -0.00464532", \
            "-0.00808677, -0.00797126, -0.00770125, -0.00730573, -0.00700322, -0.00683368, -0.00672864", \
            "-0.0100379, -0.00996816, -0.00977492, -0.00943641, -0.00912168, -0.00892598, -0.0088101", \
            "-0.00918827, -0.00918578, -0.00911859, -0.00890851, -0.00862424, -0.00840149, -0.00826775", \
            "0.000426789, 0.000331037, 0.00019946, 0.000135429, 0.000245845, 0.000418322, 0.000548657", \
            "0.0320161, 0.0318065, 0.0314499, 0.0309696, 0.0305385, 0.0304148, 0.0304379" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.120144, 0.130964, 0.15439, 0.204523, 0.322755, 0.625536, 1.41395", \
            "0.122451, 0.133181, 0.156544, 0.206693, 0.324961, 0.627719, 1.41631", \
            "0.130455, 0.141066, 0.164224, 0.214339, 0.332725, 0.635611, 1.4244", \
            "0.153143, 0.163468, 0.186248, 0.236371, 0.355214, 0.658433, 1.44735", \
            "0.195223, 0.206387, 0.230593, 0.282448, 0.402049, 0.705639, 1.4949", \
            "0.257165, 0.26942, 0.295302, 0.349657, 0.473141, 0.77928, 1.56852", \
            "0.355741, 0.37036, 0.4, 0.459164, 0.586097, 0.89444, 1.68721" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0973147, 0.107005, 0.128133, 0.174051, 0.284053, 0.566801, 1.30336", \
            "0.0997257, 0.109397, 0.130496, 0.17643, 0.286364, 0.56905, 1.30582", \
            "0.107536, 0.117129, 0.13808, 0.183984, 0.294086, 0.576611, 1.31284", \
            "0.128107, 0.137465, 0.158092, 0.203857, 0.314179, 0.597173, 1.33403", \
            "0.158151, 0.168208, 0.189976, 0.237494, 0.349057, 0.63203, 1.36909", \
            "0.196781, 0.208317, 0.232287, 0.281695, 0.395255, 0.680851, 1.41793", \
            "0.238098, 0.252189, 0.28118, 0.336879, 0.45517, 0.746017, 1.4866" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0277103, 0.0362684, 0.0576474, 0.113454, 0.263049, 0.659883, 1.69801", \
            "0.0277207, 0.0362401, 0.0576451, 0.113458, 0.263241, 0.660045, 1.69855", \
            "0.0277644, 0.0363312, 0.0577389, 0.113493, 0.26341, 0.660011, 1.69845", \
            "0.0279824, 0.0365407, 0.0580902, 0.113727, 0.263306, 0.659932, 1.6985", \
            "0.0330607, 0.0419286, 0.0634246, 0.117143, 0.264022, 0.660478, 1.69805", \
            "0.0401352, 0.0492094, 0.070215, 0.124032, 0.271071, 0.663267, 1.69696", \
            "0.053107, 0.063093, 0.084612, 0.136525, 0.277394, 0.668243, 1.70224" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0324408, 0.0418098, 0.0651261, 0.12667, 0.292436, 0.730354, 1.87403", \
            "0.0324882, 0.0418256, 0.0651458, 0.126834, 0.292627, 0.729687, 1.87466", \
            "0.0324817, 0.0417709, 0.0652932, 0.126921, 0.292062, 0.729233, 1.87249", \
            "0.0333892, 0.0427452, 0.0659149, 0.127053, 0.292452, 0.730604, 1.87489", \
            "0.0378447, 0.0474711, 0.0708165, 0.131591, 0.294082, 0.729827, 1.87468", \
            "0.0468125, 0.0569051, 0.079732, 0.137827, 0.299496, 0.73347, 1.87487", \
            "0.06139, 0.073246, 0.098164, 0.15482, 0.311841, 0.744169, 1.87668" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.140563, 0.151441, 0.174933, 0.225569, 0.344632, 0.648252, 1.43758", \
            "0.143083, 0.153964, 0.17746, 0.228121, 0.347236, 0.650853, 1.44014", \
            "0.151333, 0.162169, 0.185579, 0.236214, 0.355386, 0.659099, 1.4484", \
            "0.174528, 0.185174, 0.208334, 0.258883, 0.378222, 0.68223, 1.47144", \
            "0.226373, 0.237465, 0.261147, 0.311855, 0.431529, 0.735675, 1.52552", \
            "0.306805, 0.319029, 0.344714, 0.398329, 0.521158, 0.826855, 1.61675", \
            "0.439423, 0.453901, 0.483013, 0.540361, 0.66526, 0.973151, 1.76597" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.110244, 0.120053, 0.141408, 0.187803, 0.298317, 0.581012, 1.31736", \
            "0.113409, 0.123202, 0.144531, 0.190961, 0.301482, 0.584588, 1.32085", \
            "0.119987, 0.129769, 0.151033, 0.197395, 0.308031, 0.591149, 1.32731", \
            "0.133905, 0.143539, 0.164586, 0.210815, 0.321474, 0.604793, 1.34152", \
            "0.156591, 0.16707, 0.18948, 0.237239, 0.348742, 0.632195, 1.36888", \
            "0.182588, 0.194778, 0.22022, 0.271691, 0.386175, 0.670882, 1.40821", \
            "0.196055, 0.210995, 0.241951, 0.301783, 0.424121, 0.716293, 1.45608" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0305497, 0.0388046, 0.0596256, 0.114651, 0.263691, 0.660557, 1.6979", \
            "0.0305627, 0.0388196, 0.0596222, 0.114522, 0.263832, 0.661059, 1.69757", \
            "0.0305387, 0.038884, 0.0596608, 0.114528, 0.263789, 0.661115, 1.69755", \
            "0.0304836, 0.0389427, 0.0598149, 0.114707, 0.263982, 0.660977, 1.69784", \
            "0.0342666, 0.0427861, 0.0629102, 0.116293, 0.264454, 0.660695, 1.69903", \
            "0.042076, 0.050741, 0.070846, 0.123614, 0.269757, 0.662783, 1.69783", \
            "0.055059, 0.064014, 0.083979, 0.134007, 0.27517, 0.667882, 1.70143" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0329577, 0.0422965, 0.0655986, 0.127107, 0.292486, 0.729133, 1.87157", \
            "0.0329065, 0.0422796, 0.0657245, 0.127158, 0.292278, 0.730477, 1.87295", \
            "0.0329757, 0.0422953, 0.0657701, 0.127217, 0.292562, 0.730469, 1.87248", \
            "0.0334716, 0.042792, 0.0661153, 0.127414, 0.292433, 0.730464, 1.87462", \
            "0.0380623, 0.0478609, 0.0709644, 0.130904, 0.293724, 0.730562, 1.87359", \
            "0.0471853, 0.0580555, 0.0821276, 0.140094, 0.299133, 0.732495, 1.87505", \
            "0.063179, 0.075761, 0.10281, 0.161314, 0.315919, 0.744675, 1.87725" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.121445;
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0764659, 0.0763275, 0.0759904, 0.0752512, 0.0739961, 0.072577, 0.0715376", \
            "0.0760888, 0.0759543, 0.0756239, 0.0749009, 0.0736676, 0.0722706, 0.0712477", \
            "0.0756115, 0.0754791, 0.075164, 0.0744722, 0.0732763, 0.0719003, 0.0708813", \
            "0.0751628, 0.0750485, 0.0747623, 0.0741318, 0.0730353, 0.0717113, 0.0706894", \
            "0.0753459, 0.0752724, 0.0750814, 0.0746382, 0.0737926, 0.0726269, 0.0716058", \
            "0.0793108, 0.0792717, 0.0791696, 0.0789245, 0.0783827, 0.0774648, 0.0764502", \
            "0.0930189, 0.0929838, 0.0929018, 0.0927194, 0.0923635, 0.0917122, 0.0907364" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0281968, 0.0280862, 0.0277922, 0.0270812, 0.0258334, 0.0245143, 0.0236768", \
            "0.0277509, 0.0276404, 0.0273472, 0.0266421, 0.0254048, 0.0240945, 0.0232613", \
            "0.0269162, 0.0268077, 0.0265191, 0.0258341, 0.0246266, 0.0233306, 0.0224939", \
            "0.0259353, 0.025837, 0.0255842, 0.0249869, 0.0238866, 0.0226183, 0.0217463", \
            "0.0255993, 0.0255442, 0.0253999, 0.0250422, 0.0242669, 0.0231453, 0.0222092", \
            "0.0290229, 0.0289935, 0.0289208, 0.0287442, 0.0283194, 0.0274698, 0.0264748", \
            "0.0425046, 0.0424451, 0.0423115, 0.0420581, 0.041663, 0.0410186, 0.0400351" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.00270261, 0.0028194, 0.00303039, 0.00329875, 0.00350351, 0.00360763, 0.00364466", \
            "0.00201912, 0.00216747, 0.00245641, 0.00287042, 0.00325238, 0.00347921, 0.00357901", \
            "0.00088504, 0.00105682, 0.00142224, 0.00202977, 0.00269018, 0.00315636, 0.00338585", \
            "0.000242576, 0.000380228, 0.000702798, 0.00134554, 0.00224177, 0.00301018, 0.00345131", \
            "0.00247617, 0.00248855, 0.0025577, 0.0028173, 0.00345004, 0.00428917, 0.00491414", \
            "0.0130464, 0.0128416, 0.0123942, 0.0116401, 0.0108739, 0.0106007, 0.0107364", \
            "0.04375, 0.0432833, 0.0421806, 0.0398699, 0.036116, 0.032005, 0.029006" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0624732, 0.0625775, 0.0627698, 0.0630179, 0.0632444, 0.0633966, 0.063475", \
            "0.0616416, 0.0617764, 0.062032, 0.062412, 0.062768, 0.0630078, 0.0631277", \
            "0.0608729, 0.0609939, 0.0612545, 0.0616949, 0.0621934, 0.0625647, 0.062759", \
            "0.0612502, 0.061307, 0.0614302, 0.0617085, 0.0621682, 0.0626048, 0.0628722", \
            "0.0654297, 0.065361, 0.0652216, 0.0650184, 0.0648859, 0.0649292, 0.0650293", \
            "0.0782706, 0.0780637, 0.0775971, 0.0766424, 0.0751457, 0.0735491, 0.0723722", \
            "0.110785, 0.110449, 0.109639, 0.107841, 0.104436, 0.0994151, 0.0941221" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0877415, 0.0876296, 0.0873481, 0.0866933, 0.0854782, 0.083992, 0.0828618", \
            "0.087267, 0.0871576, 0.0868808, 0.0862348, 0.0850277, 0.0835473, 0.0824204", \
            "0.0868065, 0.0866988, 0.0864281, 0.0857981, 0.0846087, 0.0831251, 0.081987", \
            "0.085942, 0.085842, 0.0855884, 0.0850137, 0.0839355, 0.0825556, 0.0814586", \
            "0.0846932, 0.0846273, 0.0844583, 0.0840635, 0.0832956, 0.0822113, 0.0812601", \
            "0.0877161, 0.0876808, 0.0875943, 0.0873754, 0.0869156, 0.0861147, 0.0852383", \
            "0.102499, 0.102462, 0.102383, 0.102202, 0.101868, 0.10128, 0.100438" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0263578, 0.0263868, 0.0264451, 0.0265135, 0.0265215, 0.0264688, 0.0264142", \
            "0.0258912, 0.0259214, 0.025981, 0.0260535, 0.0260638, 0.0260095, 0.0259514", \
            "0.025222, 0.0252521, 0.0253127, 0.0253911, 0.0254089, 0.0253503, 0.0252809", \
            "0.0245407, 0.0245675, 0.0246249, 0.0247074, 0.0247476, 0.0246962, 0.0246153", \
            "0.0246984, 0.0247144, 0.0247542, 0.0248306, 0.0249137, 0.0249125, 0.0248374", \
            "0.0285918, 0.0285854, 0.0285798, 0.0285893, 0.0286404, 0.02868, 0.0286249", \
            "0.043337, 0.0432663, 0.0431157, 0.0428656, 0.0425937, 0.0424098, 0.0422736" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "-0.00480396, -0.00463739, -0.00432178, -0.00391218, -0.00359024, -0.00337839, -0.00325317", \
            "-0.00596295, -0.00577224, -0.00538924, -0.00484962, -0.00436608, -0.00404192, -0.00385985", \
            "-0.0080075, -0.00779347, -0.00733991, -0.00660744, -0.00583093, -0.00526958, -0.00495866", \
            "-0.00995529, -0.00977505, -0.0093572, -0.00855028, -0.00746102, -0.00654071, -0.00599619", \
            "-0.00913331, -0.00906819, -0.00889213, -0.00842638, -0.00752421, -0.00644349, -0.00566109", \
            "0.00040434, 0.000249145, -9.13242e-05, -0.00063978, -0.00110293, -0.00107569, -0.000760309", \
            "0.0319142, 0.0314814, 0.0304582, 0.0283027, 0.024745, 0.0207892, 0.0178517" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0838923, 0.0839247, 0.0840011, 0.0841303, 0.0843103, 0.0845116, 0.0847086", \
            "0.0831764, 0.0832274, 0.0833311, 0.0835061, 0.0837334, 0.0839676, 0.0841798", \
            "0.0824983, 0.0825534, 0.0826775, 0.0829003, 0.0831944, 0.0834835, 0.0837285", \
            "0.0828475, 0.0828664, 0.0829169, 0.0830504, 0.0832931, 0.0835758, 0.0838256", \
            "0.0870456, 0.0869729, 0.0868167, 0.0865465, 0.0862485, 0.086086, 0.0860774", \
            "0.100563, 0.100361, 0.0998857, 0.0988959, 0.0972479, 0.095367, 0.0939428", \
            "0.135157, 0.134828, 0.134021, 0.132166, 0.128523, 0.122974, 0.117045" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.342509, 0.349044, 0.366121, 0.410132, 0.524162, 0.823323, 1.61072", \
            "0.343844, 0.35044, 0.367558, 0.411704, 0.525788, 0.825086, 1.61249", \
            "0.349197, 0.355882, 0.372958, 0.417247, 0.531518, 0.830917, 1.61836", \
            "0.364353, 0.371123, 0.388451, 0.433103, 0.547878, 0.847506, 1.63484", \
            "0.396566, 0.403496, 0.421524, 0.467255, 0.583525, 0.883985, 1.67135", \
            "0.441629, 0.448733, 0.467131, 0.513424, 0.632833, 0.935715, 1.72324", \
            "0.494593, 0.502243, 0.521986, 0.571333, 0.693125, 0.997103, 1.78315" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.258425, 0.264431, 0.279778, 0.318806, 0.419888, 0.688201, 1.39831", \
            "0.260845, 0.266838, 0.282165, 0.321214, 0.422376, 0.690895, 1.40074", \
            "0.267315, 0.273314, 0.288666, 0.327841, 0.428988, 0.697697, 1.40721", \
            "0.286903, 0.292929, 0.308566, 0.348039, 0.449791, 0.718464, 1.42823", \
            "0.336571, 0.342931, 0.359071, 0.399727, 0.502949, 0.772112, 1.48194", \
            "0.429465, 0.43618, 0.453079, 0.494668, 0.599027, 0.870027, 1.57934", \
            "0.582056, 0.589645, 0.608738, 0.654784, 0.764728, 1.0369, 1.744" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.196361, 0.205342, 0.228146, 0.286604, 0.438308, 0.837389, 1.88956", \
            "0.196493, 0.205387, 0.228172, 0.286567, 0.438224, 0.837509, 1.88869", \
            "0.196731, 0.205468, 0.228211, 0.286553, 0.438328, 0.837551, 1.88841", \
            "0.197096, 0.205873, 0.228599, 0.286804, 0.438262, 0.8374, 1.88933", \
            "0.200732, 0.209223, 0.231405, 0.28887, 0.439233, 0.837553, 1.88953", \
            "0.189091, 0.198458, 0.222876, 0.283341, 0.437227, 0.840578, 1.8891", \
            "0.182572, 0.191288, 0.214056, 0.272374, 0.424274, 0.828777, 1.88502" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.142035, 0.150391, 0.172823, 0.231794, 0.387917, 0.800073, 1.88294", \
            "0.142073, 0.150403, 0.172758, 0.23188, 0.388037, 0.801663, 1.8846", \
            "0.142177, 0.150574, 0.172813, 0.231914, 0.387862, 0.801619, 1.88233", \
            "0.14225, 0.150716, 0.173099, 0.231833, 0.387973, 0.801035, 1.88453", \
            "0.144537, 0.152814, 0.174533, 0.232695, 0.388254, 0.801468, 1.88179", \
            "0.144416, 0.152315, 0.173906, 0.232052, 0.386767, 0.800756, 1.88517", \
            "0.159457, 0.166845, 0.186605, 0.239808, 0.387095, 0.796171, 1.87781" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0874618, 0.0934455, 0.108651, 0.14693, 0.244258, 0.495885, 1.15077", \
            "0.0899413, 0.0960584, 0.11157, 0.150425, 0.248511, 0.500575, 1.15563", \
            "0.096422, 0.102625, 0.118426, 0.158027, 0.257245, 0.510269, 1.16575", \
            "0.115428, 0.121416, 0.136959, 0.176675, 0.276765, 0.53103, 1.18751", \
            "0.153501, 0.161544, 0.181064, 0.225463, 0.324892, 0.579342, 1.23644", \
            "0.205998, 0.217471, 0.24526, 0.307845, 0.436971, 0.696927, 1.35194", \
            "0.28205, 0.298284, 0.337491, 0.426212, 0.608767, 0.957295, 1.62999" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0757656, 0.0822027, 0.0984449, 0.14063, 0.248092, 0.524092, 1.2409", \
            "0.0773845, 0.0837522, 0.100427, 0.143122, 0.251186, 0.527585, 1.24451", \
            "0.0839522, 0.0903799, 0.106665, 0.149516, 0.258136, 0.535117, 1.25217", \
            "0.104246, 0.110095, 0.125389, 0.166664, 0.274818, 0.551764, 1.26918", \
            "0.13041, 0.139202, 0.160655, 0.209919, 0.31704, 0.592424, 1.30928", \
            "0.165325, 0.176799, 0.204922, 0.269872, 0.40963, 0.693595, 1.40544", \
            "0.208871, 0.224843, 0.263535, 0.350777, 0.53426, 0.906463, 1.64166" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.072729, 0.0803653, 0.100248, 0.151882, 0.286192, 0.636243, 1.54965", \
            "0.0727269, 0.0803713, 0.100208, 0.151748, 0.286207, 0.63652, 1.54963", \
            "0.0725917, 0.0802219, 0.100142, 0.151942, 0.286217, 0.636285, 1.54936", \
            "0.0744563, 0.0815066, 0.100226, 0.151652, 0.286203, 0.636427, 1.54977", \
            "0.103494, 0.110425, 0.126942, 0.168206, 0.288963, 0.63635, 1.54924", \
            "0.164231, 0.1729, 0.193722, 0.241452, 0.350614, 0.651095, 1.54906", \
            "0.284807, 0.296958, 0.32557, 0.389924, 0.522678, 0.806354, 1.58599" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.100435, 0.110133, 0.135218, 0.198903, 0.361527, 0.780112, 1.87361", \
            "0.100193, 0.10992, 0.135104, 0.198966, 0.361568, 0.77918, 1.87384", \
            "0.099135, 0.108928, 0.134321, 0.198445, 0.361544, 0.780402, 1.87404", \
            "0.107355, 0.115536, 0.137629, 0.197259, 0.360447, 0.780793, 1.87384", \
            "0.145042, 0.155307, 0.173737, 0.223531, 0.366903, 0.780612, 1.87068", \
            "0.19119, 0.202606, 0.230774, 0.298233, 0.439482, 0.804108, 1.87358", \
            "0.298399, 0.312383, 0.345287, 0.423921, 0.601092, 0.97276, 1.92614" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.38106, 0.38771, 0.404961, 0.449128, 0.56302, 0.861478, 1.64784", \
            "0.384277, 0.391037, 0.408301, 0.452592, 0.566602, 0.865212, 1.65182", \
            "0.391748, 0.398446, 0.415865, 0.460274, 0.574406, 0.873115, 1.65979", \
            "0.403673, 0.410421, 0.427872, 0.472627, 0.587421, 0.886719, 1.6737", \
            "0.423318, 0.430316, 0.448428, 0.494252, 0.610757, 0.91159, 1.69927", \
            "0.464249, 0.471414, 0.489859, 0.53559, 0.654956, 0.957874, 1.74609", \
            "0.525178, 0.533152, 0.553539, 0.604085, 0.726809, 1.02897, 1.8133" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.25667, 0.263499, 0.280892, 0.323688, 0.430587, 0.705588, 1.42176", \
            "0.259272, 0.266145, 0.283431, 0.32625, 0.433207, 0.708182, 1.42431", \
            "0.267028, 0.274005, 0.291288, 0.334165, 0.44106, 0.716044, 1.43152", \
            "0.288726, 0.295651, 0.312981, 0.355855, 0.462905, 0.737965, 1.45408", \
            "0.343362, 0.350249, 0.367526, 0.410482, 0.517756, 0.79298, 1.50896", \
            "0.445717, 0.452811, 0.470673, 0.514369, 0.62228, 0.897863, 1.61362", \
            "0.606308, 0.614261, 0.633854, 0.680225, 0.790167, 1.066, 1.78183" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.194749, 0.203539, 0.226486, 0.285243, 0.437325, 0.83735, 1.88878", \
            "0.194548, 0.203546, 0.226534, 0.285332, 0.437512, 0.837685, 1.88876", \
            "0.194839, 0.203635, 0.226507, 0.285422, 0.437476, 0.837742, 1.88883", \
            "0.195218, 0.204043, 0.226937, 0.28562, 0.437533, 0.837736, 1.88938", \
            "0.198205, 0.207065, 0.229372, 0.287463, 0.438479, 0.83786, 1.88863", \
            "0.19159, 0.200943, 0.224576, 0.28352, 0.435855, 0.839498, 1.88876", \
            "0.190563, 0.199486, 0.221657, 0.278882, 0.427578, 0.826154, 1.88233" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.116869, 0.125164, 0.14695, 0.205707, 0.363039, 0.779243, 1.87385", \
            "0.116705, 0.124998, 0.147053, 0.205638, 0.362748, 0.780005, 1.87396", \
            "0.116849, 0.125084, 0.14705, 0.205697, 0.362978, 0.77951, 1.87064", \
            "0.116854, 0.125075, 0.146959, 0.205607, 0.363066, 0.780281, 1.8736", \
            "0.117528, 0.125698, 0.14759, 0.205991, 0.362883, 0.780639, 1.87028", \
            "0.126276, 0.133689, 0.154069, 0.210584, 0.365024, 0.780033, 1.87204", \
            "0.152542, 0.159037, 0.176483, 0.226841, 0.37306, 0.783202, 1.8712" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.103614, 0.10972, 0.12518, 0.163714, 0.261133, 0.512713, 1.16762", \
            "0.106711, 0.112928, 0.128657, 0.16771, 0.265771, 0.517814, 1.17285", \
            "0.11272, 0.11904, 0.135067, 0.174952, 0.274235, 0.527202, 1.18299", \
            "0.125088, 0.13132, 0.147264, 0.187501, 0.288085, 0.542485, 1.19923", \
            "0.149748, 0.157013, 0.175046, 0.218186, 0.319319, 0.574644, 1.23229", \
            "0.185337, 0.195316, 0.219568, 0.274667, 0.392924, 0.653708, 1.31006", \
            "0.227776, 0.241934, 0.27636, 0.354309, 0.515063, 0.829928, 1.50086" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0977468, 0.103971, 0.12003, 0.161369, 0.267562, 0.542417, 1.25689", \
            "0.099572, 0.105808, 0.121995, 0.163533, 0.269936, 0.544989, 1.25946", \
            "0.105994, 0.112232, 0.128465, 0.170169, 0.276902, 0.552224, 1.26674", \
            "0.125084, 0.131087, 0.146796, 0.187915, 0.294286, 0.569191, 1.28407", \
            "0.163144, 0.170722, 0.189573, 0.234249, 0.337869, 0.611073, 1.32417", \
            "0.215802, 0.225525, 0.249839, 0.308074, 0.437896, 0.714266, 1.42145", \
            "0.296726, 0.309505, 0.341275, 0.416245, 0.583351, 0.937847, 1.6607" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0728124, 0.0804458, 0.100216, 0.151754, 0.286255, 0.636316, 1.54946", \
            "0.0728233, 0.0804493, 0.100243, 0.151977, 0.286164, 0.636364, 1.55001", \
            "0.0728827, 0.0804761, 0.10025, 0.151915, 0.286279, 0.63653, 1.54976", \
            "0.0743707, 0.0816006, 0.100696, 0.152043, 0.286303, 0.636559, 1.54967", \
            "0.0960282, 0.102493, 0.119172, 0.16326, 0.289289, 0.636192, 1.54982", \
            "0.155635, 0.162764, 0.17994, 0.222945, 0.332674, 0.649006, 1.54971", \
            "0.279866, 0.288843, 0.310733, 0.362465, 0.479768, 0.763045, 1.5799" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.128807, 0.137954, 0.161687, 0.223711, 0.384668, 0.80114, 1.88446", \
            "0.128715, 0.137843, 0.161784, 0.223743, 0.384697, 0.801249, 1.8845", \
            "0.12791, 0.137227, 0.161272, 0.223437, 0.384661, 0.799684, 1.88442", \
            "0.131668, 0.139981, 0.162098, 0.222038, 0.384155, 0.800958, 1.88425", \
            "0.16739, 0.174142, 0.192679, 0.24408, 0.388819, 0.800344, 1.88448", \
            "0.220101, 0.230729, 0.256937, 0.320563, 0.456399, 0.820498, 1.88429", \
            "0.326131, 0.339034, 0.370242, 0.446092, 0.618609, 0.985762, 1.93437" \
          );
        }
      }
    }
  }
}
