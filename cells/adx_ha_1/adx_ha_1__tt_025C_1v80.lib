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
  cell ("adx_ha_1") {
    area : 71.3184;
    cell_leakage_power : 40.8071;
    leakage_power () {
      value : 30.2819;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30.022;
      when : "!A&B";
    }
    leakage_power () {
      value : 33.6033;
      when : "A&!B";
    }
    leakage_power () {
      value : 69.3214;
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
      capacitance : 0.0196684;
      direction : "input";
      fall_capacitance : 0.0203218;
      max_transition : 1.5;
      rise_capacitance : 0.019015;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0220703;
      direction : "input";
      fall_capacitance : 0.0220629;
      max_transition : 1.5;
      rise_capacitance : 0.0220777;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.157481;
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
            "0.056043, 0.0555872, 0.0560515, 0.0564349, 0.0568091, 0.0571894, 0.0575912", \
            "0.0552586, 0.0554224, 0.0559042, 0.0562783, 0.0567022, 0.0571545, 0.0576391", \
            "0.054315, 0.0544666, 0.0549373, 0.0553086, 0.055897, 0.0565367, 0.0571891", \
            "0.0546876, 0.054772, 0.0550265, 0.0558385, 0.0569605, 0.0579982, 0.0589887", \
            "0.0592097, 0.0555476, 0.0595073, 0.0599306, 0.0631942, 0.064447, 0.0658116", \
            "0.0719582, 0.0670397, 0.0670039, 0.0720718, 0.0737001, 0.0729288, 0.0935737", \
            "0.0994113, 0.0949196, 0.0946429, 0.0945297, 0.103569, 0.104513, 0.110021" \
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
            "0.00203057, 0.00210288, 0.00239046, 0.00257925, 0.00274956, 0.00289115, 0.00308688", \
            "0.000888176, 0.000959987, 0.00124589, 0.00145776, 0.00159469, 0.00172084, 0.00195816", \
            "-0.000204693, -0.00013146, 4.08751e-05, 0.000282248, 0.000456719, 0.000594115, 0.000825547", \
            "-0.00103197, -0.000954173, -0.00076342, -0.000569325, -0.000337095, -0.000179029, 5.16373e-05", \
            "0.00174396, 0.00146454, 0.00179258, 0.0017932, 0.00209117, 0.00219819, 0.002414", \
            "0.0125536, 0.0133058, 0.0131732, 0.0121404, 0.0121067, 0.0121831, 0.0125863", \
            "0.044226, 0.0439471, 0.0435516, 0.0430379, 0.0415825, 0.0412908, 0.0414489" \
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
            "0.082179, 0.0820436, 0.0822958, 0.0826666, 0.0833098, 0.0842711, 0.0851553", \
            "0.081481, 0.082143, 0.0823905, 0.0827631, 0.0834403, 0.0845179, 0.0854534", \
            "0.0805091, 0.0812329, 0.0814518, 0.0818347, 0.0825673, 0.0839317, 0.0850475", \
            "0.0804118, 0.0816248, 0.0817691, 0.0821241, 0.0830495, 0.0852185, 0.0866716", \
            "0.0852566, 0.0852304, 0.0853047, 0.0858481, 0.0873506, 0.0915471, 0.0934553", \
            "0.0988447, 0.091166, 0.0909918, 0.0990871, 0.0996237, 0.114056, 0.122012", \
            "0.126427, 0.119466, 0.119148, 0.118909, 0.133017, 0.141937, 0.137418" \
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
            "-0.0070913, -0.00696914, -0.00670536, -0.00643863, -0.00623878, -0.0059563, -0.0056846", \
            "-0.0089854, -0.00869951, -0.00843364, -0.00816389, -0.00793646, -0.00766931, -0.00738716", \
            "-0.011101, -0.0109306, -0.0106716, -0.0103964, -0.0101124, -0.00985354, -0.00954615", \
            "-0.013165, -0.0129174, -0.0127369, -0.0125155, -0.0122116, -0.011929, -0.0116192", \
            "-0.0119016, -0.0118372, -0.0117777, -0.011673, -0.0113839, -0.0110441, -0.0107447", \
            "-0.00212719, -0.00110818, -0.00123209, -0.00244721, -0.00236027, -0.0019308, -0.00169405", \
            "0.0305985, 0.0308382, 0.0304916, 0.0299932, 0.0277972, 0.0276808, 0.0278154" \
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
            "0.11475, 0.124866, 0.148558, 0.198523, 0.314592, 0.604757, 1.34309", \
            "0.117211, 0.127637, 0.151292, 0.201213, 0.317371, 0.607573, 1.34593", \
            "0.125015, 0.136202, 0.159352, 0.209277, 0.325629, 0.615934, 1.3543", \
            "0.147712, 0.158896, 0.181518, 0.231575, 0.348284, 0.638809, 1.37722", \
            "0.187751, 0.19945, 0.224118, 0.276121, 0.393496, 0.684226, 1.4226", \
            "0.249134, 0.261115, 0.287455, 0.341984, 0.464861, 0.770541, 1.45062", \
            "0.345426, 0.360478, 0.390239, 0.449999, 0.577079, 0.884652, 1.66809" \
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
            "0.0919781, 0.101448, 0.12242, 0.167704, 0.277439, 0.559729, 1.2955", \
            "0.0949345, 0.103921, 0.124883, 0.170341, 0.280098, 0.562422, 1.29821", \
            "0.103159, 0.111773, 0.132659, 0.178422, 0.288134, 0.57054, 1.30637", \
            "0.122399, 0.131599, 0.15262, 0.198436, 0.308204, 0.590734, 1.32662", \
            "0.150982, 0.161959, 0.183847, 0.231012, 0.342235, 0.624884, 1.36081", \
            "0.188418, 0.19996, 0.224452, 0.274389, 0.387532, 0.672629, 1.40857", \
            "0.227358, 0.241861, 0.271019, 0.327397, 0.446184, 0.737229, 1.47732" \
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
            "0.031063, 0.0384154, 0.0594947, 0.113713, 0.262441, 0.65864, 1.69502", \
            "0.0317864, 0.0377803, 0.0593204, 0.113616, 0.262469, 0.658628, 1.69502", \
            "0.0319673, 0.0381064, 0.0588271, 0.11351, 0.262465, 0.65859, 1.69501", \
            "0.0315651, 0.0399304, 0.0583023, 0.113414, 0.262401, 0.658618, 1.69498", \
            "0.0373035, 0.0449671, 0.0638127, 0.117461, 0.263464, 0.658792, 1.69503", \
            "0.0402782, 0.0509421, 0.0711752, 0.123582, 0.269359, 0.661143, 1.69512", \
            "0.0533804, 0.0641883, 0.0853464, 0.135945, 0.275961, 0.665913, 1.69857" \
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
            "0.0350458, 0.0436279, 0.0662391, 0.126507, 0.291252, 0.728184, 1.87014", \
            "0.0360591, 0.0429089, 0.0662286, 0.126419, 0.291299, 0.728186, 1.87014", \
            "0.0367188, 0.0419072, 0.0660444, 0.126224, 0.291332, 0.728174, 1.87015", \
            "0.036067, 0.04424, 0.0664899, 0.12667, 0.291383, 0.728155, 1.87014", \
            "0.0396814, 0.0499752, 0.0719047, 0.130577, 0.293072, 0.728212, 1.87015", \
            "0.0488394, 0.057556, 0.07945, 0.137905, 0.298241, 0.730989, 1.87015", \
            "0.0618744, 0.0731641, 0.0972992, 0.154666, 0.311117, 0.741578, 1.87486" \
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
            "0.13668, 0.14806, 0.171745, 0.222218, 0.34071, 0.630146, 1.36902", \
            "0.139112, 0.150752, 0.17433, 0.224817, 0.343344, 0.632786, 1.37167", \
            "0.147242, 0.159213, 0.18255, 0.233096, 0.351726, 0.641265, 1.38017", \
            "0.17144, 0.182227, 0.205647, 0.25627, 0.375139, 0.665058, 1.40423", \
            "0.222398, 0.233771, 0.257825, 0.308733, 0.427917, 0.71835, 1.45792", \
            "0.301468, 0.314695, 0.340555, 0.394426, 0.516943, 0.808667, 1.50784", \
            "0.433903, 0.448304, 0.478089, 0.535792, 0.660689, 0.96715, 1.7556" \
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
            "0.106842, 0.117158, 0.138465, 0.184359, 0.294608, 0.577157, 1.31299", \
            "0.109298, 0.119966, 0.14125, 0.187153, 0.2974, 0.579967, 1.31581", \
            "0.117771, 0.127361, 0.148619, 0.194559, 0.30499, 0.587633, 1.32351", \
            "0.130587, 0.141201, 0.162169, 0.207965, 0.318285, 0.60103, 1.33693", \
            "0.152896, 0.164142, 0.186751, 0.234293, 0.345504, 0.628435, 1.36444", \
            "0.17795, 0.190675, 0.21645, 0.268208, 0.3827, 0.667065, 1.40307", \
            "0.189515, 0.204931, 0.236346, 0.296876, 0.419746, 0.712386, 1.45167" \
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
            "0.0351203, 0.040184, 0.0610321, 0.114404, 0.262965, 0.659265, 1.69558", \
            "0.035193, 0.0406264, 0.0608863, 0.114388, 0.262945, 0.659247, 1.69557", \
            "0.0348948, 0.0417992, 0.0600308, 0.114216, 0.262806, 0.6593, 1.69555", \
            "0.0337157, 0.0423971, 0.0612695, 0.114838, 0.263031, 0.659363, 1.69559", \
            "0.0360313, 0.0444063, 0.0643789, 0.116055, 0.263404, 0.659409, 1.69557", \
            "0.0453852, 0.0532146, 0.0721396, 0.123646, 0.268759, 0.661271, 1.69573", \
            "0.0567289, 0.0650511, 0.0845985, 0.133481, 0.273961, 0.665875, 1.69854" \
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
            "0.0343238, 0.0446359, 0.0667133, 0.126905, 0.291484, 0.72824, 1.87011", \
            "0.0344692, 0.0448048, 0.0666767, 0.126937, 0.291467, 0.728238, 1.87011", \
            "0.0354237, 0.0441844, 0.066804, 0.1269, 0.291559, 0.728252, 1.87012", \
            "0.0341526, 0.0449385, 0.066913, 0.127217, 0.29146, 0.728245, 1.8701", \
            "0.0387877, 0.0501327, 0.0718041, 0.130464, 0.292688, 0.728241, 1.87011", \
            "0.0499731, 0.060431, 0.0835188, 0.139633, 0.298291, 0.730039, 1.87015", \
            "0.0630185, 0.0758151, 0.103487, 0.160994, 0.315706, 0.742235, 1.87381" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.157481;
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
            "0.0657787, 0.0653954, 0.0658359, 0.064895, 0.0638201, 0.06221, 0.061895", \
            "0.065655, 0.065767, 0.0658697, 0.0650563, 0.0638559, 0.0624335, 0.0621221", \
            "0.0655353, 0.0654966, 0.0651011, 0.0643865, 0.0633105, 0.0623855, 0.0622669", \
            "0.0655, 0.0652442, 0.0650016, 0.0643887, 0.0634219, 0.0626596, 0.062957", \
            "0.0660175, 0.065968, 0.0657689, 0.0653607, 0.0647154, 0.0645368, 0.0657848", \
            "0.0704914, 0.071138, 0.0718943, 0.0711023, 0.0734899, 0.0748395, 0.0773195", \
            "0.0843725, 0.0843228, 0.084244, 0.0840857, 0.0837439, 0.0841322, 0.082876" \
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
            "0.0334038, 0.0338172, 0.0344489, 0.0334683, 0.0322839, 0.0299796, 0.0292809", \
            "0.0327629, 0.0331748, 0.034055, 0.0336236, 0.0315756, 0.0293554, 0.0286195", \
            "0.0320826, 0.0330377, 0.0338028, 0.0330559, 0.0298044, 0.0286047, 0.0277776", \
            "0.0314482, 0.0310074, 0.0308147, 0.0301995, 0.029168, 0.0280341, 0.0272989", \
            "0.0305027, 0.0308815, 0.0307293, 0.0304533, 0.029702, 0.028672, 0.0277885", \
            "0.0342825, 0.0330347, 0.0324145, 0.0334866, 0.0326908, 0.0324248, 0.0318573", \
            "0.0474277, 0.0476143, 0.0475168, 0.047689, 0.0475424, 0.0467506, 0.0464333" \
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
            "0.00199253, 0.0020536, 0.00221897, 0.00247745, 0.00273645, 0.00286646, 0.00302994", \
            "0.000952486, 0.00110874, 0.00137285, 0.00177909, 0.0021312, 0.00237946, 0.00260462", \
            "-0.000128338, 7.42214e-05, 0.000447232, 0.00108951, 0.00171819, 0.0022415, 0.00262033", \
            "-0.000943758, -0.000782984, -0.000446308, 0.000219256, 0.00107276, 0.00186538, 0.00242849", \
            "0.00181287, 0.00182286, 0.00185854, 0.00207913, 0.00265655, 0.00349754, 0.00422822", \
            "0.0125354, 0.0131763, 0.0126191, 0.0110234, 0.010272, 0.00977789, 0.0100961", \
            "0.0440852, 0.043546, 0.0424089, 0.039924, 0.0352832, 0.0312358, 0.0286695" \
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
            "0.0560119, 0.055571, 0.0557077, 0.0559083, 0.0560508, 0.0552584, 0.052266", \
            "0.0551868, 0.0554487, 0.055642, 0.0559347, 0.0561345, 0.0553974, 0.0524096", \
            "0.0542787, 0.0545934, 0.0548017, 0.0551749, 0.0553218, 0.054896, 0.0519642", \
            "0.0545728, 0.0550843, 0.0551068, 0.0553725, 0.0554183, 0.0550416, 0.0521375", \
            "0.0591674, 0.059009, 0.0585845, 0.0586108, 0.0578735, 0.0571772, 0.0540678", \
            "0.0719209, 0.0665732, 0.0654401, 0.0702329, 0.0688366, 0.0643504, 0.0602837", \
            "0.099388, 0.0946897, 0.09366, 0.0908374, 0.0975224, 0.0923769, 0.0875782" \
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
            "0.0819857, 0.0826553, 0.0831641, 0.0824528, 0.0810886, 0.0787405, 0.0785527", \
            "0.0825775, 0.0831055, 0.0833342, 0.0824596, 0.081108, 0.0790479, 0.0790024", \
            "0.0822618, 0.0825977, 0.0825498, 0.0817556, 0.0798273, 0.0787297, 0.0786841", \
            "0.0817619, 0.081403, 0.0811129, 0.080525, 0.0794286, 0.0786406, 0.0791408", \
            "0.0804064, 0.0803846, 0.0802562, 0.0798079, 0.0791768, 0.0791267, 0.0806762", \
            "0.0840967, 0.0847613, 0.0840683, 0.084787, 0.0846034, 0.0890264, 0.0918031", \
            "0.0991705, 0.0992218, 0.0991292, 0.0989163, 0.099308, 0.098242, 0.0975213" \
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
            "0.0269257, 0.0271725, 0.0280517, 0.0281617, 0.0280524, 0.0269648, 0.0267108", \
            "0.0258986, 0.0261762, 0.027748, 0.0267516, 0.026634, 0.0258979, 0.0256744", \
            "0.0252853, 0.0258655, 0.0280389, 0.0280179, 0.0253375, 0.0251485, 0.0249329", \
            "0.0246326, 0.0245544, 0.0245968, 0.0246746, 0.0246665, 0.0244687, 0.0242269", \
            "0.0246574, 0.0247291, 0.0248138, 0.024876, 0.0248918, 0.0247584, 0.0245377", \
            "0.0285544, 0.0274712, 0.0284445, 0.0280009, 0.0283667, 0.0279413, 0.0280427", \
            "0.043357, 0.0434439, 0.0433036, 0.0430709, 0.0425059, 0.0426722, 0.0428172" \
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
            "-0.00706099, -0.00694606, -0.00664859, -0.00618354, -0.00588787, -0.00565461, -0.00540887", \
            "-0.00892888, -0.00858409, -0.00820211, -0.00766084, -0.00720025, -0.00691992, -0.00660496", \
            "-0.0110084, -0.010638, -0.0101816, -0.00941285, -0.00867598, -0.00809008, -0.0076415", \
            "-0.0131113, -0.0127573, -0.0123178, -0.011523, -0.0103752, -0.00943502, -0.00877615", \
            "-0.0118499, -0.0117318, -0.0115678, -0.0111563, -0.010239, -0.00912451, -0.00826722", \
            "-0.00214634, -0.00227135, -0.00263961, -0.00317005, -0.00386156, -0.00385688, -0.00332762", \
            "0.0293265, 0.03053, 0.0294923, 0.0256257, 0.0220909, 0.0181246, 0.0156693" \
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
            "0.0821852, 0.0821809, 0.0821934, 0.0823682, 0.08239, 0.0822286, 0.0800171", \
            "0.0814471, 0.0823091, 0.0823426, 0.0825454, 0.0826022, 0.0824559, 0.0802461", \
            "0.0804304, 0.0814044, 0.0814676, 0.0817122, 0.0818235, 0.0817196, 0.0795363", \
            "0.0803304, 0.0818933, 0.0818927, 0.0818369, 0.0821449, 0.0820403, 0.0798211", \
            "0.0851986, 0.0857896, 0.0855316, 0.0848434, 0.0847808, 0.084252, 0.0804843", \
            "0.0988293, 0.0990798, 0.0985651, 0.0978169, 0.0940069, 0.0912366, 0.087439", \
            "0.134014, 0.119205, 0.118012, 0.130823, 0.127142, 0.12117, 0.116178" \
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
            "0.326203, 0.332864, 0.35127, 0.397303, 0.5117, 0.806227, 1.56021", \
            "0.328435, 0.334974, 0.352836, 0.39842, 0.513985, 0.8086, 1.56225", \
            "0.334861, 0.340997, 0.359638, 0.40451, 0.519078, 0.815445, 1.56934", \
            "0.352116, 0.358726, 0.376369, 0.421466, 0.536931, 0.833531, 1.5872", \
            "0.384667, 0.391733, 0.409894, 0.455931, 0.572434, 0.86921, 1.62209", \
            "0.429482, 0.436611, 0.455239, 0.501905, 0.619609, 0.914586, 1.65864", \
            "0.481706, 0.48935, 0.509302, 0.559103, 0.681264, 0.985648, 1.7716" \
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
            "0.24664, 0.253124, 0.27419, 0.318885, 0.427494, 0.707959, 1.46854", \
            "0.24966, 0.256293, 0.283137, 0.324749, 0.429986, 0.711132, 1.47172", \
            "0.257442, 0.265068, 0.289464, 0.33148, 0.430628, 0.719103, 1.47967", \
            "0.278736, 0.285141, 0.301654, 0.343786, 0.452943, 0.741539, 1.50185", \
            "0.327375, 0.334403, 0.351443, 0.394883, 0.50547, 0.794588, 1.55451", \
            "0.414619, 0.421687, 0.439692, 0.484082, 0.595623, 0.886175, 1.64604", \
            "0.554287, 0.562169, 0.582178, 0.630892, 0.748142, 1.04041, 1.79857" \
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
            "0.197147, 0.206493, 0.231666, 0.292958, 0.441537, 0.837889, 1.8887", \
            "0.19733, 0.206428, 0.236485, 0.296736, 0.442296, 0.837868, 1.8887", \
            "0.197533, 0.207838, 0.2361, 0.292234, 0.438827, 0.837841, 1.88869", \
            "0.197741, 0.206778, 0.229469, 0.287715, 0.438867, 0.837839, 1.88867", \
            "0.200926, 0.210065, 0.232283, 0.289616, 0.439723, 0.838008, 1.8887", \
            "0.187542, 0.197345, 0.221465, 0.282883, 0.436898, 0.83957, 1.88885", \
            "0.180901, 0.189827, 0.212465, 0.271359, 0.423733, 0.828897, 1.88438" \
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
            "0.148285, 0.157057, 0.183448, 0.251966, 0.415104, 0.857972, 2.02164", \
            "0.148383, 0.157584, 0.18673, 0.251907, 0.414257, 0.857973, 2.02162", \
            "0.148443, 0.158554, 0.188621, 0.247615, 0.41327, 0.857949, 2.02164", \
            "0.148537, 0.157821, 0.181343, 0.244836, 0.413312, 0.857926, 2.02163", \
            "0.15063, 0.159334, 0.183204, 0.2458, 0.413505, 0.857926, 2.02162", \
            "0.148937, 0.157897, 0.180902, 0.244051, 0.411567, 0.858137, 2.02163", \
            "0.161364, 0.168989, 0.190602, 0.249091, 0.410703, 0.852416, 2.01797" \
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
            "0.0826144, 0.0882819, 0.103952, 0.14281, 0.241857, 0.498109, 1.16531", \
            "0.0849848, 0.0910386, 0.106712, 0.146073, 0.245695, 0.502366, 1.16976", \
            "0.0916852, 0.0981399, 0.113888, 0.15411, 0.254967, 0.512629, 1.18058", \
            "0.11125, 0.117309, 0.133083, 0.173397, 0.275114, 0.533898, 1.20265", \
            "0.147724, 0.156364, 0.176699, 0.222444, 0.323678, 0.582664, 1.25206", \
            "0.197405, 0.209635, 0.238581, 0.303494, 0.435764, 0.70051, 1.36781", \
            "0.267951, 0.285089, 0.326285, 0.418506, 0.606335, 0.961389, 1.64559" \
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
            "0.0739185, 0.0807226, 0.0979002, 0.141829, 0.255808, 0.547805, 1.30088", \
            "0.0758139, 0.0825929, 0.100055, 0.144582, 0.258878, 0.551015, 1.30416", \
            "0.0824453, 0.0888788, 0.106272, 0.150964, 0.265727, 0.558634, 1.31196", \
            "0.101945, 0.108323, 0.124941, 0.168452, 0.28279, 0.575794, 1.32911", \
            "0.127525, 0.136977, 0.159958, 0.212102, 0.325292, 0.616175, 1.36801", \
            "0.163041, 0.175361, 0.205137, 0.273711, 0.420532, 0.715247, 1.46038", \
            "0.209354, 0.22633, 0.267286, 0.358988, 0.550871, 0.939848, 1.71757" \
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
            "0.0688198, 0.076604, 0.0967123, 0.148775, 0.2858, 0.643282, 1.5757", \
            "0.0685934, 0.0766757, 0.096586, 0.148909, 0.285758, 0.643221, 1.57569", \
            "0.0681528, 0.076598, 0.0963348, 0.149056, 0.285929, 0.643313, 1.57567", \
            "0.0707254, 0.0784167, 0.0966913, 0.148851, 0.285962, 0.643336, 1.57569", \
            "0.0995444, 0.107157, 0.123842, 0.165731, 0.28868, 0.643266, 1.57566", \
            "0.158097, 0.167768, 0.189335, 0.238866, 0.350292, 0.657675, 1.5757", \
            "0.276011, 0.289151, 0.319715, 0.386339, 0.522552, 0.812103, 1.61023" \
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
            "0.103346, 0.114024, 0.140222, 0.208368, 0.382655, 0.833356, 2.00702", \
            "0.103053, 0.113819, 0.140055, 0.208404, 0.382661, 0.83334, 2.00701", \
            "0.101832, 0.11267, 0.139333, 0.207899, 0.382589, 0.833352, 2.00701", \
            "0.11133, 0.120137, 0.143407, 0.20704, 0.382022, 0.833337, 2.007", \
            "0.148611, 0.159842, 0.179347, 0.232486, 0.387827, 0.833092, 2.00702", \
            "0.191425, 0.203498, 0.234269, 0.30672, 0.457645, 0.854898, 2.00701", \
            "0.295692, 0.310374, 0.346022, 0.42953, 0.618416, 1.01649, 2.05022" \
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
            "0.373592, 0.381329, 0.399627, 0.444801, 0.558322, 0.853019, 1.60262", \
            "0.377501, 0.385143, 0.404084, 0.448418, 0.562846, 0.857012, 1.60671", \
            "0.384944, 0.391064, 0.4094, 0.455462, 0.567836, 0.862978, 1.61447", \
            "0.396161, 0.402316, 0.419844, 0.464859, 0.579943, 0.875614, 1.62772", \
            "0.414032, 0.421296, 0.439508, 0.485532, 0.60199, 0.898814, 1.65042", \
            "0.454738, 0.461953, 0.480467, 0.526411, 0.644845, 0.938219, 1.68046", \
            "0.513011, 0.521304, 0.541812, 0.592477, 0.715483, 1.01756, 1.80088" \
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
            "0.249181, 0.256841, 0.278774, 0.331582, 0.442025, 0.728584, 1.49453", \
            "0.251479, 0.258828, 0.288234, 0.330503, 0.443469, 0.73095, 1.4969", \
            "0.259957, 0.268595, 0.294923, 0.341722, 0.445299, 0.739225, 1.50514", \
            "0.282616, 0.289496, 0.308013, 0.353576, 0.467922, 0.76194, 1.52773", \
            "0.337048, 0.343999, 0.362505, 0.408092, 0.522774, 0.817033, 1.58283", \
            "0.435223, 0.442656, 0.461674, 0.507963, 0.62335, 0.917929, 1.68388", \
            "0.589094, 0.597209, 0.617718, 0.666814, 0.783698, 1.07848, 1.84445" \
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
            "0.195244, 0.203784, 0.230707, 0.293205, 0.439962, 0.837065, 1.8879", \
            "0.195408, 0.204074, 0.235195, 0.292588, 0.441996, 0.837465, 1.88823", \
            "0.195363, 0.205239, 0.236125, 0.291792, 0.438222, 0.837712, 1.88862", \
            "0.196057, 0.20467, 0.227738, 0.286437, 0.438302, 0.837676, 1.88867", \
            "0.199543, 0.207862, 0.230484, 0.288452, 0.43924, 0.837949, 1.88869", \
            "0.191023, 0.199861, 0.224065, 0.283301, 0.435727, 0.839019, 1.88877", \
            "0.189512, 0.197809, 0.221001, 0.27823, 0.426786, 0.825517, 1.88107" \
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
            "0.121189, 0.130365, 0.158688, 0.218702, 0.388147, 0.834036, 2.0073", \
            "0.121157, 0.130305, 0.16442, 0.22567, 0.387068, 0.834035, 2.0073", \
            "0.121496, 0.130313, 0.156278, 0.22278, 0.385968, 0.834044, 2.0073", \
            "0.121789, 0.130314, 0.153728, 0.216709, 0.385946, 0.834022, 2.00726", \
            "0.122559, 0.130964, 0.154312, 0.217013, 0.386023, 0.834028, 2.0073", \
            "0.130932, 0.138695, 0.160998, 0.221402, 0.387584, 0.834268, 2.00729", \
            "0.156116, 0.163424, 0.18217, 0.236913, 0.395067, 0.835994, 2.00758" \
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
            "0.100812, 0.106904, 0.122796, 0.162247, 0.261504, 0.517826, 1.18505", \
            "0.103293, 0.109267, 0.125571, 0.165465, 0.265318, 0.522039, 1.18945", \
            "0.109938, 0.11628, 0.132556, 0.173226, 0.274381, 0.532203, 1.20022", \
            "0.122031, 0.128272, 0.144742, 0.185657, 0.288043, 0.547295, 1.21625", \
            "0.145486, 0.152811, 0.171418, 0.215504, 0.318671, 0.578616, 1.24852", \
            "0.178092, 0.188393, 0.213455, 0.269926, 0.390422, 0.655926, 1.32435", \
            "0.214006, 0.228723, 0.26437, 0.344503, 0.50838, 0.827969, 1.51057" \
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
            "0.100719, 0.106978, 0.12438, 0.168539, 0.282233, 0.574945, 1.32852", \
            "0.102274, 0.108588, 0.126046, 0.17035, 0.284222, 0.576993, 1.33056", \
            "0.108286, 0.11462, 0.132153, 0.176759, 0.290836, 0.583813, 1.33738", \
            "0.126954, 0.133191, 0.150211, 0.194328, 0.308149, 0.60103, 1.35443", \
            "0.165166, 0.173177, 0.193211, 0.240364, 0.351435, 0.642163, 1.38899", \
            "0.219527, 0.229857, 0.255419, 0.316685, 0.45282, 0.74124, 1.48302", \
            "0.305656, 0.319178, 0.352316, 0.430519, 0.605053, 0.975583, 1.74116" \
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
            "0.068821, 0.0767678, 0.0966952, 0.148916, 0.285747, 0.643239, 1.57569", \
            "0.0689207, 0.0766829, 0.0967298, 0.148866, 0.285748, 0.643228, 1.57569", \
            "0.0687141, 0.076774, 0.0965925, 0.149029, 0.285907, 0.643312, 1.57567", \
            "0.0709022, 0.0775515, 0.0973403, 0.148715, 0.285739, 0.64327, 1.57566", \
            "0.0929393, 0.0998718, 0.115986, 0.160655, 0.288958, 0.643261, 1.57569", \
            "0.151753, 0.158137, 0.176062, 0.219923, 0.332144, 0.655504, 1.5757", \
            "0.273481, 0.282322, 0.305029, 0.358349, 0.477935, 0.767007, 1.60484" \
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
            "0.137049, 0.147213, 0.172441, 0.238822, 0.410829, 0.857671, 2.02162", \
            "0.136948, 0.147051, 0.17232, 0.238782, 0.410782, 0.85763, 2.02162", \
            "0.136097, 0.146289, 0.171858, 0.238546, 0.410789, 0.857656, 2.02162", \
            "0.139772, 0.149191, 0.172663, 0.23703, 0.41039, 0.857633, 2.02162", \
            "0.174694, 0.181826, 0.201908, 0.257592, 0.414347, 0.857469, 2.02161", \
            "0.225168, 0.236445, 0.265057, 0.33327, 0.478917, 0.876555, 2.0216", \
            "0.327123, 0.340584, 0.374464, 0.455065, 0.639633, 1.03247, 2.06266" \
          );
        }
      }
    }
  }
}
