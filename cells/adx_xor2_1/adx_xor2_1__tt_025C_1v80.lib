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
  cell ("adx_xor2_1") {
    area : 46.2944;
    cell_leakage_power : 28.0587;
    leakage_power () {
      value : 19.082;
      when : "!A&!B";
    }
    leakage_power () {
      value : 23.4131;
      when : "!A&B";
    }
    leakage_power () {
      value : 22.3936;
      when : "A&!B";
    }
    leakage_power () {
      value : 47.3459;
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
      capacitance : 0.0137881;
      direction : "input";
      fall_capacitance : 0.0142475;
      max_transition : 1.5;
      rise_capacitance : 0.0133287;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0167549;
      direction : "input";
      fall_capacitance : 0.0169911;
      max_transition : 1.5;
      rise_capacitance : 0.0165187;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0769143;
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
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0587554, 0.0585212, 0.0586314, 0.0580977, 0.0569747, 0.0559136, 0.0553901", \
            "0.0586454, 0.058736, 0.058685, 0.0580273, 0.057096, 0.05616, 0.0555412", \
            "0.0585517, 0.0585139, 0.0580388, 0.0574726, 0.0565942, 0.0560309, 0.0555482", \
            "0.0585549, 0.0582892, 0.0581337, 0.0577256, 0.0570431, 0.0562468, 0.0560795", \
            "0.059294, 0.0591851, 0.0590726, 0.0587759, 0.0583072, 0.0578552, 0.0586039", \
            "0.0639558, 0.0647716, 0.065376, 0.0641714, 0.0642035, 0.0649616, 0.0682596", \
            "0.0782653, 0.078296, 0.0782242, 0.0781187, 0.0778703, 0.0779841, 0.0769669" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0394404, 0.0396811, 0.0395774, 0.0406299, 0.038811, 0.0367309, 0.0355319", \
            "0.0388798, 0.039106, 0.0398881, 0.0398359, 0.0381612, 0.0362439, 0.0350422", \
            "0.0381655, 0.0385065, 0.0394516, 0.0390088, 0.038163, 0.0355215, 0.0343199", \
            "0.0374146, 0.0370691, 0.0369845, 0.036622, 0.0359568, 0.0349119, 0.0337059", \
            "0.0365275, 0.0367576, 0.0367648, 0.03657, 0.0361871, 0.0354167, 0.0342778", \
            "0.0403436, 0.0391725, 0.0387189, 0.0399066, 0.03981, 0.0393822, 0.0384612", \
            "0.0538935, 0.0542046, 0.0541178, 0.0540848, 0.0535094, 0.0532409, 0.0530747" \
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
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "-0.00537323, -0.00533045, -0.00514919, -0.00505883, -0.00486563, -0.0046973, -0.00456412", \
            "-0.00602951, -0.00590279, -0.00569873, -0.0053761, -0.0050342, -0.00477988, -0.00458636", \
            "-0.0067459, -0.00658163, -0.00629573, -0.00580999, -0.00523895, -0.00470612, -0.00432058", \
            "-0.00735343, -0.0072263, -0.00697968, -0.00649759, -0.00579701, -0.00503737, -0.00443365", \
            "-0.00643464, -0.0064269, -0.00640267, -0.00632745, -0.00595256, -0.00530528, -0.00458408", \
            "-0.00124996, -0.000735088, -0.00179607, -0.00242762, -0.00318712, -0.00369644, -0.00394819", \
            "0.0154341, 0.0151517, 0.0143049, 0.0126003, 0.00889362, 0.00535606, 0.00200497" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0339152, 0.0335615, 0.0336734, 0.0338422, 0.0339231, 0.0337468, 0.0330831", \
            "0.0334196, 0.0336584, 0.0338178, 0.0339745, 0.0341604, 0.0340394, 0.0334107", \
            "0.032914, 0.0332029, 0.0333684, 0.0335577, 0.0338516, 0.0338604, 0.0333311", \
            "0.0329345, 0.0334329, 0.0334527, 0.0334296, 0.0336631, 0.033684, 0.0332319", \
            "0.0354118, 0.0352824, 0.0349798, 0.0341705, 0.0341911, 0.0338622, 0.0332488", \
            "0.042271, 0.0380681, 0.0418731, 0.0411088, 0.0399967, 0.0385473, 0.0344625", \
            "0.0562107, 0.0527492, 0.0520048, 0.0502225, 0.0552242, 0.0516411, 0.0469438" \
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
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0776866, 0.0774086, 0.0779468, 0.0776538, 0.0765117, 0.0744475, 0.0738511", \
            "0.0777501, 0.0780136, 0.0781718, 0.077398, 0.0763906, 0.0749401, 0.0744485", \
            "0.0772049, 0.077578, 0.0771116, 0.0766294, 0.0756077, 0.0744332, 0.0741533", \
            "0.0764615, 0.0760162, 0.0758, 0.0754562, 0.0747383, 0.0740216, 0.0742532", \
            "0.0759348, 0.0759319, 0.0757935, 0.07558, 0.0752299, 0.0751365, 0.0754652", \
            "0.0828499, 0.0828742, 0.0833144, 0.0846472, 0.0847703, 0.0859797, 0.0900256", \
            "0.105161, 0.105038, 0.104967, 0.104833, 0.104616, 0.106718, 0.104126" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0341056, 0.0343001, 0.0346883, 0.0341048, 0.0342593, 0.0342128, 0.0339523", \
            "0.0331184, 0.0333198, 0.0335297, 0.0335322, 0.0337747, 0.0332021, 0.0329477", \
            "0.0321019, 0.0329638, 0.0331085, 0.0332932, 0.0333271, 0.0321645, 0.0318986", \
            "0.0317315, 0.0316029, 0.0316423, 0.0317484, 0.0317694, 0.0317117, 0.0314293", \
            "0.0321613, 0.0323058, 0.0323453, 0.0323697, 0.0324712, 0.0324631, 0.0324118", \
            "0.0386037, 0.0387186, 0.0379212, 0.0372086, 0.0378413, 0.0381231, 0.0380736", \
            "0.0600496, 0.059849, 0.0597659, 0.0596275, 0.0595752, 0.0589138, 0.0594714" \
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
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "-0.0153251, -0.0152641, -0.0150389, -0.0146522, -0.0143348, -0.014102, -0.0139567", \
            "-0.0166566, -0.0164236, -0.0160693, -0.0156499, -0.0151895, -0.0149004, -0.0147158", \
            "-0.0184475, -0.0181962, -0.017813, -0.0172004, -0.0165698, -0.0159312, -0.0155145", \
            "-0.0202257, -0.0199894, -0.0196097, -0.0190121, -0.0181242, -0.0171488, -0.0164952", \
            "-0.0202793, -0.0202399, -0.0200642, -0.0197906, -0.0191894, -0.0182876, -0.0174086", \
            "-0.0156457, -0.0157446, -0.0160255, -0.0164368, -0.0169478, -0.0174151, -0.0172469", \
            "0.000839669, 0.00199951, 0.00122593, -0.0019559, -0.00445993, -0.00800741, -0.0110952" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0550346, 0.0542535, 0.0544016, 0.0544161, 0.0547705, 0.054755, 0.0538132", \
            "0.0541175, 0.0546249, 0.0548124, 0.0548444, 0.0549574, 0.0549623, 0.0540384", \
            "0.0536062, 0.0542133, 0.0544255, 0.0544812, 0.0546468, 0.0547028, 0.0537995", \
            "0.053174, 0.0542724, 0.0544961, 0.054486, 0.0545953, 0.0546173, 0.053665", \
            "0.0559234, 0.0557569, 0.0562311, 0.0557996, 0.0555018, 0.0550703, 0.0537231", \
            "0.0631971, 0.0633838, 0.063006, 0.0624681, 0.0613046, 0.0577236, 0.0551881", \
            "0.0823511, 0.0701937, 0.0693425, 0.0799021, 0.0776498, 0.0728559, 0.0684616" \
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
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.270399, 0.274675, 0.285228, 0.309506, 0.361208, 0.476326, 0.739384", \
            "0.272729, 0.277117, 0.288624, 0.311107, 0.363754, 0.478887, 0.741917", \
            "0.279877, 0.284123, 0.295804, 0.318271, 0.370747, 0.48635, 0.749364", \
            "0.29838, 0.30278, 0.313127, 0.336137, 0.38819, 0.505482, 0.76839", \
            "0.332421, 0.337066, 0.347788, 0.371384, 0.424254, 0.542052, 0.804632", \
            "0.375908, 0.380819, 0.391952, 0.416649, 0.470666, 0.589448, 0.852473", \
            "0.420878, 0.425861, 0.437871, 0.464025, 0.521054, 0.644429, 0.918806" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.255358, 0.260695, 0.275252, 0.31041, 0.370341, 0.506417, 0.845732", \
            "0.258331, 0.26358, 0.280152, 0.31502, 0.373752, 0.509445, 0.848775", \
            "0.265487, 0.271524, 0.292126, 0.320177, 0.378847, 0.516983, 0.856316", \
            "0.285923, 0.291027, 0.303542, 0.330982, 0.393784, 0.538831, 0.878216", \
            "0.334555, 0.340086, 0.352651, 0.381133, 0.445133, 0.591507, 0.931403", \
            "0.423507, 0.429256, 0.442552, 0.471814, 0.536178, 0.684489, 1.02557", \
            "0.570828, 0.577115, 0.591869, 0.623815, 0.692979, 0.844394, 1.18462" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.158576, 0.163832, 0.179106, 0.218149, 0.279784, 0.428759, 0.794285", \
            "0.158548, 0.163668, 0.184909, 0.213668, 0.279146, 0.42877, 0.794265", \
            "0.158434, 0.165292, 0.187499, 0.218431, 0.279913, 0.428761, 0.79423", \
            "0.158574, 0.163723, 0.176618, 0.20617, 0.273365, 0.428756, 0.794211", \
            "0.163175, 0.16806, 0.180612, 0.209195, 0.2753, 0.42957, 0.794426", \
            "0.149569, 0.154998, 0.168728, 0.199073, 0.27003, 0.427712, 0.795216", \
            "0.149048, 0.155273, 0.168021, 0.197562, 0.264164, 0.419279, 0.788241" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.14868, 0.156302, 0.174943, 0.224355, 0.308701, 0.533515, 1.05629", \
            "0.148533, 0.156363, 0.178703, 0.219306, 0.312408, 0.533507, 1.05629", \
            "0.148549, 0.156164, 0.178149, 0.216739, 0.312873, 0.533552, 1.05629", \
            "0.148928, 0.156414, 0.173563, 0.214345, 0.309628, 0.533611, 1.05627", \
            "0.150871, 0.158426, 0.175395, 0.215185, 0.310032, 0.533671, 1.05629", \
            "0.149846, 0.156927, 0.173692, 0.214421, 0.308608, 0.532342, 1.0564", \
            "0.161396, 0.168218, 0.183544, 0.220844, 0.310527, 0.529162, 1.05064" \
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
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.082722, 0.087351, 0.0989974, 0.124073, 0.181163, 0.31145, 0.61184", \
            "0.08507, 0.0898936, 0.101686, 0.127109, 0.184709, 0.315487, 0.616147", \
            "0.0917595, 0.0969874, 0.108756, 0.134757, 0.193316, 0.325189, 0.626575", \
            "0.111376, 0.116221, 0.127896, 0.154009, 0.212946, 0.345764, 0.648108", \
            "0.147967, 0.155076, 0.170007, 0.2013, 0.26199, 0.394314, 0.697061", \
            "0.197767, 0.207878, 0.229356, 0.273653, 0.35896, 0.513346, 0.814174", \
            "0.268489, 0.282599, 0.313056, 0.376095, 0.497443, 0.715634, 1.09097" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.074152, 0.0798104, 0.0921391, 0.120981, 0.186506, 0.335798, 0.67803", \
            "0.0760453, 0.0816835, 0.0942876, 0.123458, 0.189208, 0.338932, 0.681291", \
            "0.0826786, 0.0880004, 0.100568, 0.129648, 0.195944, 0.346177, 0.688931", \
            "0.102221, 0.107453, 0.119454, 0.147431, 0.212961, 0.363179, 0.706076", \
            "0.12794, 0.135661, 0.152567, 0.188076, 0.257188, 0.404644, 0.746009", \
            "0.163623, 0.173736, 0.195696, 0.24197, 0.33469, 0.508865, 0.843664", \
            "0.210181, 0.224089, 0.254394, 0.31695, 0.438623, 0.667871, 1.08625" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0690223, 0.0752727, 0.0897389, 0.123771, 0.201913, 0.382884, 0.802207", \
            "0.0687951, 0.0753996, 0.0899289, 0.123761, 0.201889, 0.382945, 0.802252", \
            "0.0683516, 0.0753693, 0.0899699, 0.123686, 0.201775, 0.382977, 0.802287", \
            "0.0708913, 0.0774176, 0.0907507, 0.123247, 0.201624, 0.382955, 0.802278", \
            "0.0998682, 0.106241, 0.118884, 0.145378, 0.211445, 0.383001, 0.802277", \
            "0.158419, 0.166643, 0.182084, 0.215799, 0.283997, 0.428134, 0.807496", \
            "0.276539, 0.287364, 0.310071, 0.35617, 0.443216, 0.606032, 0.937265" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.104462, 0.113362, 0.132651, 0.17634, 0.276191, 0.505168, 1.03321", \
            "0.104082, 0.113077, 0.132217, 0.17616, 0.276276, 0.505061, 1.03324", \
            "0.102772, 0.111768, 0.131186, 0.175504, 0.276053, 0.505084, 1.03321", \
            "0.112105, 0.119367, 0.135886, 0.176118, 0.274602, 0.504911, 1.03322", \
            "0.149287, 0.158647, 0.173309, 0.206279, 0.291041, 0.505259, 1.0332", \
            "0.191838, 0.20147, 0.224113, 0.272925, 0.372246, 0.560377, 1.04258", \
            "0.296176, 0.308065, 0.334758, 0.390562, 0.505983, 0.737076, 1.18335" \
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
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.315691, 0.320627, 0.330961, 0.354538, 0.405644, 0.51934, 0.778176", \
            "0.318606, 0.323536, 0.334651, 0.357526, 0.409462, 0.522387, 0.781384", \
            "0.324712, 0.3293, 0.339035, 0.362906, 0.414329, 0.528782, 0.787966", \
            "0.333994, 0.337598, 0.347788, 0.370974, 0.422579, 0.539071, 0.798471", \
            "0.351192, 0.355897, 0.366583, 0.39016, 0.442995, 0.560328, 0.824578", \
            "0.393705, 0.398626, 0.409886, 0.434368, 0.48787, 0.605159, 0.864475", \
            "0.461558, 0.466794, 0.479398, 0.506353, 0.564712, 0.688988, 0.961654" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.207992, 0.214378, 0.230877, 0.271161, 0.329445, 0.471565, 0.816292", \
            "0.210629, 0.21694, 0.238022, 0.269954, 0.334439, 0.474105, 0.818806", \
            "0.219454, 0.225388, 0.253426, 0.278033, 0.341128, 0.482656, 0.827312", \
            "0.242414, 0.247884, 0.261142, 0.290122, 0.355985, 0.505631, 0.850314", \
            "0.290316, 0.296476, 0.309209, 0.338946, 0.404788, 0.554858, 0.899819", \
            "0.362926, 0.368617, 0.38247, 0.412417, 0.478858, 0.629145, 0.974501", \
            "0.468904, 0.475248, 0.489802, 0.520937, 0.588974, 0.739985, 1.08573" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.1557, 0.161166, 0.177265, 0.211455, 0.278464, 0.427942, 0.793755", \
            "0.155648, 0.161572, 0.18134, 0.213331, 0.27865, 0.428172, 0.79405", \
            "0.155726, 0.162804, 0.18772, 0.212282, 0.278743, 0.42826, 0.794191", \
            "0.156989, 0.162414, 0.175407, 0.205076, 0.272333, 0.42837, 0.794292", \
            "0.161515, 0.16644, 0.179077, 0.208069, 0.27447, 0.429263, 0.794318", \
            "0.152077, 0.157361, 0.170937, 0.200916, 0.269794, 0.426409, 0.794011", \
            "0.15545, 0.161539, 0.174333, 0.203482, 0.269122, 0.421414, 0.785948" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.116209, 0.123927, 0.141864, 0.190146, 0.281836, 0.505999, 1.03353", \
            "0.116103, 0.123982, 0.1447, 0.185888, 0.278456, 0.505979, 1.03352", \
            "0.116214, 0.123868, 0.155065, 0.186786, 0.280055, 0.505913, 1.03349", \
            "0.1166, 0.123818, 0.140857, 0.182365, 0.278983, 0.505956, 1.03348", \
            "0.117616, 0.125435, 0.142595, 0.18317, 0.279467, 0.505968, 1.0335", \
            "0.125295, 0.132031, 0.147799, 0.186621, 0.281354, 0.506628, 1.0337", \
            "0.14663, 0.152587, 0.166688, 0.201701, 0.291234, 0.511096, 1.03506" \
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
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.100249, 0.105101, 0.116943, 0.142535, 0.199859, 0.330173, 0.63058", \
            "0.10276, 0.107635, 0.11974, 0.145647, 0.203524, 0.334363, 0.635051", \
            "0.109463, 0.114394, 0.126734, 0.153098, 0.211986, 0.344021, 0.645498", \
            "0.121425, 0.126589, 0.138636, 0.16526, 0.224873, 0.358156, 0.660816", \
            "0.144911, 0.150919, 0.164703, 0.193895, 0.255514, 0.388877, 0.692372", \
            "0.177591, 0.186024, 0.204551, 0.243008, 0.318582, 0.465391, 0.769162", \
            "0.213627, 0.225693, 0.252072, 0.30679, 0.412477, 0.603766, 0.951156" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0998756, 0.105088, 0.117709, 0.145998, 0.211341, 0.360746, 0.701396", \
            "0.101534, 0.106729, 0.119469, 0.147848, 0.213351, 0.362899, 0.703573", \
            "0.107627, 0.112795, 0.125674, 0.154144, 0.219972, 0.369707, 0.710458", \
            "0.126431, 0.1314, 0.144024, 0.172026, 0.237516, 0.387105, 0.727703", \
            "0.164758, 0.171302, 0.186089, 0.217727, 0.282204, 0.429602, 0.768317", \
            "0.219236, 0.227743, 0.246482, 0.287266, 0.371822, 0.535631, 0.867775", \
            "0.305519, 0.31655, 0.341027, 0.393329, 0.500873, 0.71426, 1.11658" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0693475, 0.0750898, 0.0896181, 0.123765, 0.201921, 0.382841, 0.802201", \
            "0.0692249, 0.0753012, 0.0898125, 0.123811, 0.201924, 0.382921, 0.80224", \
            "0.069027, 0.0754925, 0.0900306, 0.123818, 0.201848, 0.382981, 0.802286", \
            "0.0711633, 0.0763557, 0.0902447, 0.123892, 0.201935, 0.382945, 0.802272", \
            "0.093091, 0.0990372, 0.110781, 0.138541, 0.209, 0.383651, 0.802229", \
            "0.152105, 0.157221, 0.170458, 0.198992, 0.263016, 0.41476, 0.808652", \
            "0.273954, 0.281447, 0.298229, 0.33339, 0.406535, 0.556824, 0.898428" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.137256, 0.145323, 0.163687, 0.206457, 0.305096, 0.532218, 1.05619", \
            "0.136904, 0.14521, 0.16359, 0.206508, 0.305139, 0.532269, 1.05618", \
            "0.136038, 0.144544, 0.163037, 0.206221, 0.305045, 0.532244, 1.05619", \
            "0.139719, 0.147627, 0.164686, 0.20537, 0.304103, 0.532104, 1.05618", \
            "0.174759, 0.180393, 0.194806, 0.229832, 0.316169, 0.531468, 1.05611", \
            "0.225439, 0.234781, 0.255466, 0.301305, 0.392576, 0.58239, 1.06385", \
            "0.327514, 0.338703, 0.363528, 0.417038, 0.529636, 0.756018, 1.1995" \
          );
        }
      }
    }
  }
}
