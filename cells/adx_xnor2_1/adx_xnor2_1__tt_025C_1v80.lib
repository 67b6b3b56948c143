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
  cell ("adx_xnor2_1") {
    area : 53.8016;
    cell_footprint : "adx_xnor2";
    cell_leakage_power : 32.4072;
    leakage_power () {
      value : 19.082;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30.0146;
      when : "!A&B";
    }
    leakage_power () {
      value : 33.5887;
      when : "A&!B";
    }
    leakage_power () {
      value : 46.9435;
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
      capacitance : 0.0154203;
      direction : "input";
      fall_capacitance : 0.0152836;
      rise_capacitance : 0.015557;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.015224;
      direction : "input";
      fall_capacitance : 0.0152153;
      rise_capacitance : 0.0152327;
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
            "0.0375162, 0.0374796, 0.0374859, 0.0376217, 0.0379182, 0.038225, 0.0384817", \
            "0.0370959, 0.0370585, 0.037064, 0.0371995, 0.0374738, 0.03778, 0.0380355", \
            "0.0362169, 0.036179, 0.0361837, 0.0363165, 0.0365689, 0.0368724, 0.0371263", \
            "0.0351585, 0.0351172, 0.0351186, 0.0352472, 0.0354927, 0.0357915, 0.0360436", \
            "0.0347269, 0.0346809, 0.0346734, 0.0347886, 0.0350368, 0.0353327, 0.0355778", \
            "0.0380112, 0.0379681, 0.0379576, 0.038073, 0.038327, 0.0386207, 0.0388526", \
            "0.0514116, 0.0513496, 0.0513052, 0.051372, 0.0515814, 0.0518531, 0.0520938" \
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
            "0.0799531, 0.0798261, 0.079622, 0.079383, 0.0791974, 0.0791232, 0.0791386", \
            "0.0795914, 0.0794639, 0.0792566, 0.0790055, 0.0788183, 0.0787449, 0.0787685", \
            "0.0791315, 0.0790039, 0.0787947, 0.0785429, 0.078347, 0.078273, 0.0783007", \
            "0.078699, 0.0785697, 0.0783584, 0.0780985, 0.0778949, 0.077821, 0.0778469", \
            "0.0789472, 0.0788144, 0.0786002, 0.0783267, 0.0781071, 0.0780189, 0.0780379", \
            "0.0827605, 0.082635, 0.0824288, 0.0821759, 0.0819803, 0.0819244, 0.0819573", \
            "0.0963758, 0.0962567, 0.0960703, 0.0958322, 0.095634, 0.0955666, 0.0956013" \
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
            "0.0413946, 0.0414524, 0.041626, 0.0419413, 0.0423086, 0.042556, 0.0426969", \
            "0.0410851, 0.0411393, 0.041306, 0.0416148, 0.0419637, 0.0422131, 0.0423552", \
            "0.040753, 0.0407963, 0.0409435, 0.0412305, 0.0415564, 0.0418128, 0.0419606", \
            "0.0409056, 0.0409254, 0.0410229, 0.0412622, 0.0415863, 0.0418862, 0.0420685", \
            "0.0431865, 0.0431461, 0.0431366, 0.0432443, 0.0435046, 0.0438178, 0.0440418", \
            "0.0503126, 0.0502038, 0.0500832, 0.0500326, 0.0501529, 0.0504054, 0.0506692", \
            "0.068917, 0.0687026, 0.0683857, 0.0680603, 0.067896, 0.0679406, 0.0681224" \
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
            "0.00416075, 0.00418799, 0.00428648, 0.00449545, 0.00472294, 0.00485877, 0.00491899", \
            "0.00384708, 0.00387261, 0.00396983, 0.00417928, 0.00441022, 0.0045477, 0.00460715", \
            "0.00316434, 0.00319075, 0.00328234, 0.00348573, 0.00371721, 0.00386119, 0.00392317", \
            "0.00252268, 0.00254249, 0.00261891, 0.00278388, 0.0030044, 0.00316836, 0.00324848", \
            "0.00358194, 0.00354361, 0.0035128, 0.00353561, 0.00364404, 0.00378718, 0.00389209", \
            "0.00954117, 0.00943645, 0.00927624, 0.00909066, 0.00896048, 0.00893787, 0.0089866", \
            "0.0273334, 0.0271461, 0.0268398, 0.0263967, 0.0258782, 0.0254577, 0.0252348" \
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
            "0.037981, 0.0379833, 0.0380615, 0.0382781, 0.0386189, 0.038909, 0.0390943", \
            "0.0375347, 0.0375374, 0.0376143, 0.0378306, 0.0381551, 0.0384446, 0.0386295", \
            "0.036912, 0.0369163, 0.036993, 0.0372091, 0.037518, 0.0378059, 0.0379893", \
            "0.0363071, 0.0363098, 0.0363866, 0.0366009, 0.0369101, 0.0371927, 0.0373737", \
            "0.0365628, 0.0365649, 0.0366375, 0.0368476, 0.0371498, 0.0374267, 0.0376048", \
            "0.0405795, 0.0405646, 0.0406056, 0.0407794, 0.0410632, 0.0413416, 0.041528", \
            "0.0555244, 0.0554565, 0.0554182, 0.0555028, 0.0557308, 0.0559968, 0.0561994" \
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
            "0.0886711, 0.088543, 0.0883428, 0.08811, 0.0879288, 0.08787, 0.0878945", \
            "0.0884654, 0.0883374, 0.0881337, 0.0878891, 0.0877109, 0.0876525, 0.0876791", \
            "0.088141, 0.0880111, 0.0878071, 0.087558, 0.087373, 0.0873142, 0.087345", \
            "0.0873151, 0.0871853, 0.086978, 0.0867241, 0.0865319, 0.0864682, 0.0864991", \
            "0.0862345, 0.0861071, 0.0858936, 0.0856283, 0.0854133, 0.0853378, 0.0853612", \
            "0.0893365, 0.0892083, 0.0890015, 0.0887476, 0.0885504, 0.0884857, 0.0885135", \
            "0.104211, 0.104089, 0.103891, 0.103635, 0.103399, 0.103307, 0.103325" \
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
            "0.0542159, 0.0542013, 0.0542569, 0.0544776, 0.05484, 0.055154, 0.0553749", \
            "0.0539012, 0.0538878, 0.0539454, 0.0541511, 0.0545016, 0.0548165, 0.0550376", \
            "0.0535921, 0.0535761, 0.0536265, 0.0538252, 0.054149, 0.0544647, 0.054689", \
            "0.0537515, 0.053727, 0.0537527, 0.0539158, 0.0542098, 0.0545425, 0.0547888", \
            "0.055987, 0.0559212, 0.0558548, 0.0559034, 0.0561191, 0.0564483, 0.0567287", \
            "0.0634192, 0.0632887, 0.0631228, 0.0630083, 0.063077, 0.0633231, 0.0636093", \
            "0.0830028, 0.0827822, 0.0824534, 0.0820918, 0.0818891, 0.0818981, 0.0820992" \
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
            "-0.000880013, -0.000845598, -0.0007184, -0.000451505, -0.000132799, 9.5152e-05, 0.00023426", \
            "-0.00172527, -0.00169254, -0.00158124, -0.00132616, -0.00100892, -0.000781247, -0.000643835", \
            "-0.00324148, -0.00321012, -0.00310529, -0.0028615, -0.00255244, -0.00232551, -0.00218967", \
            "-0.00490978, -0.00488757, -0.00480153, -0.00459286, -0.00430305, -0.00406689, -0.00392002", \
            "-0.00487731, -0.00489644, -0.0048951, -0.00480852, -0.00460945, -0.00438685, -0.00422002", \
            "0.000444161, 0.000351743, 0.000218904, 9.20201e-05, 5.86262e-05, 0.000142264, 0.000269263", \
            "0.0187536, 0.0185722, 0.0182787, 0.0178664, 0.0174049, 0.0170713, 0.0169457" \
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
            "0.334704, 0.345693, 0.366803, 0.40592, 0.479232, 0.625992, 0.945393", \
            "0.337175, 0.34814, 0.369242, 0.408364, 0.481674, 0.62843, 0.947845", \
            "0.343375, 0.354385, 0.375481, 0.414585, 0.487895, 0.634636, 0.954032", \
            "0.362433, 0.373425, 0.394517, 0.433622, 0.506931, 0.653667, 0.973129", \
            "0.41171, 0.422724, 0.443784, 0.482881, 0.556252, 0.703064, 1.02251", \
            "0.504099, 0.51496, 0.535928, 0.575025, 0.64871, 0.795811, 1.11528", \
            "0.659406, 0.670499, 0.691883, 0.73159, 0.805939, 0.95363, 1.27316" \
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
            "0.40132, 0.412022, 0.43177, 0.46651, 0.53032, 0.662605, 0.959281", \
            "0.402603, 0.413296, 0.433007, 0.467762, 0.531584, 0.663919, 0.960604", \
            "0.407994, 0.418684, 0.438382, 0.473164, 0.536977, 0.669261, 0.966011", \
            "0.423414, 0.434097, 0.453812, 0.488584, 0.552359, 0.684752, 0.98149", \
            "0.45584, 0.466529, 0.486309, 0.521075, 0.584859, 0.717194, 1.01377", \
            "0.500433, 0.5109, 0.530343, 0.564751, 0.628638, 0.761264, 1.05806", \
            "0.553169, 0.56317, 0.581859, 0.615409, 0.678625, 0.810933, 1.10698" \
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
            "0.0397282, 0.047978, 0.0647473, 0.0994022, 0.175515, 0.350401, 0.760924", \
            "0.0397522, 0.047974, 0.0647332, 0.0994554, 0.175491, 0.350408, 0.760861", \
            "0.0397123, 0.0480049, 0.0647466, 0.0994571, 0.175491, 0.350439, 0.761141", \
            "0.0397701, 0.0480003, 0.0647536, 0.0994642, 0.175506, 0.35042, 0.761303", \
            "0.0399053, 0.0481736, 0.0649072, 0.0996032, 0.175551, 0.350454, 0.761324", \
            "0.039348, 0.047702, 0.06461, 0.099574, 0.176028, 0.350797, 0.761632", \
            "0.040797, 0.049416, 0.066523, 0.101586, 0.17734, 0.351192, 0.761696" \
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
            "0.0528748, 0.0615589, 0.0782449, 0.111564, 0.189551, 0.382392, 0.838414", \
            "0.0529152, 0.0615464, 0.078092, 0.111558, 0.189581, 0.382225, 0.837733", \
            "0.0527537, 0.0615575, 0.078208, 0.111592, 0.189597, 0.382465, 0.838438", \
            "0.0528149, 0.061522, 0.0782721, 0.111533, 0.189664, 0.382392, 0.838619", \
            "0.0530737, 0.0617121, 0.0784475, 0.111716, 0.189756, 0.382436, 0.838347", \
            "0.051452, 0.060052, 0.076625, 0.110782, 0.189477, 0.382357, 0.838496", \
            "0.048643, 0.057213, 0.073849, 0.10828, 0.188006, 0.381494, 0.837522" \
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
            "0.142382, 0.15317, 0.174102, 0.212812, 0.285139, 0.430708, 0.749115", \
            "0.144198, 0.154938, 0.175836, 0.214535, 0.286874, 0.432458, 0.750848", \
            "0.150496, 0.16123, 0.182002, 0.220575, 0.292923, 0.438554, 0.757026", \
            "0.169319, 0.179758, 0.200129, 0.238395, 0.310791, 0.456664, 0.775297", \
            "0.203133, 0.214016, 0.235372, 0.275115, 0.348492, 0.495062, 0.814042", \
            "0.248444, 0.259352, 0.280501, 0.320484, 0.396695, 0.549869, 0.871884", \
            "0.311517, 0.324158, 0.347774, 0.390518, 0.469507, 0.623425, 0.950201" \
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
            "0.133278, 0.142004, 0.158965, 0.190951, 0.253188, 0.385048, 0.681185", \
            "0.135637, 0.14436, 0.161314, 0.193311, 0.255557, 0.387394, 0.683683", \
            "0.14194, 0.150664, 0.167609, 0.199557, 0.261797, 0.3937, 0.689959", \
            "0.160754, 0.169428, 0.186271, 0.21806, 0.280271, 0.412259, 0.708528", \
            "0.202803, 0.211681, 0.228897, 0.261343, 0.323846, 0.455884, 0.752345", \
            "0.2651, 0.275008, 0.293765, 0.328106, 0.392935, 0.527416, 0.824601", \
            "0.356312, 0.368298, 0.390769, 0.430629, 0.501219, 0.640866, 0.943804" \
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
            "0.0356064, 0.0437828, 0.0606717, 0.0959775, 0.172968, 0.34862, 0.760021", \
            "0.0355865, 0.0437982, 0.0606561, 0.0959865, 0.172974, 0.348819, 0.760169", \
            "0.035497, 0.0437448, 0.0606244, 0.0959807, 0.172945, 0.348866, 0.760354", \
            "0.0351482, 0.0434975, 0.0605111, 0.0959416, 0.172952, 0.348779, 0.760017", \
            "0.0387575, 0.0476704, 0.0656675, 0.100487, 0.17538, 0.349561, 0.760139", \
            "0.0432372, 0.0516593, 0.0689346, 0.104918, 0.183473, 0.359979, 0.764735", \
            "0.056365, 0.065162, 0.082397, 0.116964, 0.192169, 0.365188, 0.775607" \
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
            "0.036338, 0.0445919, 0.0616313, 0.0980845, 0.181905, 0.379169, 0.836821", \
            "0.036344, 0.0445909, 0.0615929, 0.0980485, 0.181903, 0.379299, 0.83617", \
            "0.0363324, 0.0445872, 0.0616061, 0.0980914, 0.181892, 0.379222, 0.836218", \
            "0.0363138, 0.0445698, 0.061659, 0.0981658, 0.18196, 0.379138, 0.836605", \
            "0.039184, 0.0477111, 0.0652551, 0.1013, 0.183491, 0.379668, 0.8364", \
            "0.0475443, 0.0563109, 0.073746, 0.109608, 0.190729, 0.384446, 0.838581", \
            "0.062667, 0.072636, 0.09221, 0.12902, 0.207962, 0.398732, 0.848834" \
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
            "0.322444, 0.33316, 0.353921, 0.392604, 0.465305, 0.611317, 0.929999", \
            "0.32509, 0.335817, 0.356579, 0.395253, 0.467939, 0.613955, 0.932589", \
            "0.33316, 0.343907, 0.364643, 0.403323, 0.476019, 0.622025, 0.940692", \
            "0.355182, 0.365902, 0.386654, 0.425317, 0.498016, 0.644028, 0.962677", \
            "0.410138, 0.420873, 0.441617, 0.480271, 0.55298, 0.699001, 1.01767", \
            "0.513977, 0.524702, 0.545491, 0.584259, 0.657209, 0.803481, 1.12227", \
            "0.679021, 0.690036, 0.711322, 0.750859, 0.824793, 0.971797, 1.29032" \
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
            "0.43619, 0.44687, 0.466581, 0.501338, 0.565145, 0.697507, 0.994147", \
            "0.439765, 0.450431, 0.470162, 0.504934, 0.568766, 0.701112, 0.997836", \
            "0.447201, 0.457859, 0.477597, 0.512359, 0.576196, 0.708612, 1.00532", \
            "0.458896, 0.469563, 0.489295, 0.524068, 0.587894, 0.720289, 1.01702", \
            "0.478827, 0.489548, 0.509283, 0.544069, 0.607876, 0.740274, 1.03702", \
            "0.519752, 0.530261, 0.54968, 0.58429, 0.648197, 0.78071, 1.07736", \
            "0.580808, 0.590841, 0.609651, 0.643293, 0.706444, 0.838767, 1.13539" \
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
            "0.0369623, 0.045219, 0.0620634, 0.0971535, 0.173585, 0.349078, 0.75999", \
            "0.0369482, 0.0452375, 0.0621097, 0.0971634, 0.173677, 0.349114, 0.760384", \
            "0.036927, 0.0452484, 0.0621123, 0.0971647, 0.173625, 0.349003, 0.760605", \
            "0.0369535, 0.0452372, 0.0620765, 0.097186, 0.173632, 0.349095, 0.760263", \
            "0.0369946, 0.045294, 0.0621671, 0.0972118, 0.17373, 0.349114, 0.760216", \
            "0.037774, 0.045994, 0.062942, 0.097907, 0.174285, 0.34935, 0.76065", \
            "0.040509, 0.048986, 0.065965, 0.100813, 0.176457, 0.350085, 0.760235" \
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
            "0.0528179, 0.0614607, 0.0780614, 0.111511, 0.189497, 0.382353, 0.838271", \
            "0.0527796, 0.0613419, 0.0780282, 0.111529, 0.189528, 0.382457, 0.83841", \
            "0.0528161, 0.0613408, 0.0780933, 0.111492, 0.189541, 0.382302, 0.838444", \
            "0.0528415, 0.06147, 0.0781081, 0.111628, 0.189572, 0.382456, 0.838453", \
            "0.0529953, 0.0615984, 0.0783858, 0.111743, 0.189669, 0.382441, 0.837982", \
            "0.051556, 0.06017, 0.076963, 0.111038, 0.189445, 0.382138, 0.838387", \
            "0.049339, 0.057812, 0.074664, 0.108797, 0.188289, 0.382196, 0.838414" \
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
            "0.167388, 0.178335, 0.199403, 0.238529, 0.311715, 0.458261, 0.777364", \
            "0.169245, 0.180161, 0.201268, 0.240396, 0.313591, 0.460147, 0.779274", \
            "0.175722, 0.186622, 0.207709, 0.246786, 0.319971, 0.466554, 0.785727", \
            "0.194377, 0.205236, 0.226092, 0.264962, 0.338123, 0.484837, 0.804113", \
            "0.237106, 0.248285, 0.269347, 0.308219, 0.381473, 0.528444, 0.847945", \
            "0.298462, 0.309663, 0.33113, 0.371354, 0.44758, 0.599864, 0.921105", \
            "0.394861, 0.407365, 0.430722, 0.472611, 0.550227, 0.702782, 1.02919" \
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
            "0.147319, 0.156053, 0.173003, 0.204995, 0.267246, 0.399112, 0.695386", \
            "0.150427, 0.159158, 0.176096, 0.208097, 0.270372, 0.402243, 0.698541", \
            "0.15645, 0.165167, 0.182103, 0.214072, 0.276345, 0.408237, 0.704533", \
            "0.168875, 0.177578, 0.194438, 0.2263, 0.288551, 0.420431, 0.716736", \
            "0.196933, 0.205996, 0.223436, 0.25597, 0.318637, 0.450719, 0.747161", \
            "0.241159, 0.251419, 0.270988, 0.306649, 0.372831, 0.507373, 0.804293", \
            "0.297994, 0.310423, 0.333817, 0.375757, 0.449843, 0.592519, 0.896899" \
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
            "0.0386688, 0.0469171, 0.0635286, 0.0983089, 0.174674, 0.349925, 0.761422", \
            "0.0386745, 0.0469086, 0.0635709, 0.0983518, 0.174772, 0.350153, 0.761243", \
            "0.0386293, 0.0468477, 0.0635573, 0.0983754, 0.174778, 0.350042, 0.760996", \
            "0.0384785, 0.0467565, 0.0635092, 0.0983501, 0.174708, 0.350126, 0.761442", \
            "0.0413833, 0.0497927, 0.0662184, 0.100169, 0.175838, 0.350361, 0.761296", \
            "0.045658, 0.053979, 0.070966, 0.106383, 0.183927, 0.358362, 0.763588", \
            "0.057476, 0.065703, 0.082083, 0.115291, 0.189999, 0.363341, 0.774047" \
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
            "0.0363466, 0.0445912, 0.0616353, 0.0980758, 0.181842, 0.379262, 0.836963", \
            "0.0363606, 0.0446374, 0.0616012, 0.0980781, 0.181898, 0.379205, 0.837114", \
            "0.0363801, 0.0446006, 0.0616215, 0.0980807, 0.181888, 0.379224, 0.836504", \
            "0.0363701, 0.0446557, 0.061685, 0.0981664, 0.181928, 0.379244, 0.836917", \
            "0.0393054, 0.0478339, 0.0650625, 0.100942, 0.183233, 0.3795, 0.836384", \
            "0.0474585, 0.0568075, 0.0751065, 0.111558, 0.191921, 0.384231, 0.838022", \
            "0.063277, 0.073819, 0.094472, 0.133233, 0.21368, 0.402676, 0.849893" \
          );
        }
      }
    }
  }
}
