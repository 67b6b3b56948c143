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
    cell_footprint : "adx_xor2";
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
      capacitance : 0.0153031;
      direction : "input";
      fall_capacitance : 0.0152457;
      rise_capacitance : 0.0153605;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0169672;
      direction : "input";
      fall_capacitance : 0.0169589;
      rise_capacitance : 0.0169756;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0760602;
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
            "0.054092, 0.0539933, 0.0537436, 0.053203, 0.0522995, 0.0512912, 0.0505459", \
            "0.0538866, 0.0537899, 0.0535452, 0.0530124, 0.0521176, 0.0511201, 0.0503841", \
            "0.0535601, 0.053463, 0.0532221, 0.0527041, 0.0518337, 0.0508363, 0.0500928", \
            "0.0530469, 0.0529632, 0.0527668, 0.0523165, 0.0515368, 0.0505867, 0.049831", \
            "0.053393, 0.0533538, 0.0532518, 0.0530065, 0.0524941, 0.0517199, 0.0509683", \
            "0.05998, 0.0599568, 0.0599053, 0.0597809, 0.0595139, 0.0590041, 0.0582896", \
            "0.0847714, 0.0847224, 0.0846073, 0.0843696, 0.0839945, 0.083538, 0.0829284" \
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
            "0.0287135, 0.0286615, 0.028505, 0.0280552, 0.0270959, 0.0259101, 0.0250635", \
            "0.0283847, 0.0283327, 0.0281759, 0.0277282, 0.0267769, 0.0256007, 0.0247596", \
            "0.0275425, 0.0274885, 0.0273296, 0.0268877, 0.0259611, 0.0248055, 0.0239693", \
            "0.0263993, 0.0263467, 0.0262049, 0.0258317, 0.0250384, 0.0239607, 0.0231097", \
            "0.0263691, 0.0263444, 0.0262853, 0.026123, 0.0257059, 0.0249172, 0.0240554", \
            "0.0327729, 0.0327473, 0.0326884, 0.0325758, 0.0323655, 0.0319246, 0.0311567", \
            "0.0584105, 0.0583232, 0.0581307, 0.0577298, 0.0570697, 0.0563879, 0.0556458" \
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
            "-0.00481878, -0.00474326, -0.00460745, -0.00444488, -0.00433473, -0.00429184, -0.00430753", \
            "-0.0050079, -0.00490446, -0.00470425, -0.00442821, -0.00418617, -0.00405376, -0.00402635", \
            "-0.00561667, -0.00548402, -0.00519763, -0.00473246, -0.00423098, -0.00388626, -0.0037448", \
            "-0.00632096, -0.0062201, -0.00597422, -0.00546889, -0.00472719, -0.00407432, -0.00371486", \
            "-0.00517704, -0.00521057, -0.00525216, -0.00523995, -0.00494844, -0.00436828, -0.00386044", \
            "0.00300524, 0.00275298, 0.00217341, 0.00103049, -0.000612758, -0.00207894, -0.00286579", \
            "0.0313109, 0.0308231, 0.0296391, 0.0269837, 0.0219426, 0.0146383, 0.00729918" \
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
            "0.0320994, 0.0321554, 0.0322538, 0.0323827, 0.0325046, 0.0325852, 0.0326091", \
            "0.0318755, 0.0319621, 0.0321259, 0.0323534, 0.0325658, 0.0327018, 0.0327518", \
            "0.0315344, 0.0316257, 0.0318178, 0.0321337, 0.0324772, 0.0327167, 0.0328209", \
            "0.031677, 0.0317116, 0.0318033, 0.0320088, 0.0323389, 0.0326493, 0.032821", \
            "0.0341886, 0.0341042, 0.033936, 0.0336431, 0.0333202, 0.0331334, 0.0330569", \
            "0.0438051, 0.0435881, 0.0430792, 0.041996, 0.0401228, 0.0377363, 0.0356392", \
            "0.0733986, 0.0730443, 0.072183, 0.0701902, 0.0661856, 0.0595365, 0.0509987" \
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
            "0.0642173, 0.0641323, 0.0639113, 0.0634014, 0.0624781, 0.0613581, 0.0604824", \
            "0.063954, 0.0638706, 0.0636561, 0.0631581, 0.0622483, 0.0611434, 0.0602784", \
            "0.0635095, 0.0634281, 0.0632213, 0.0627471, 0.0618694, 0.0607837, 0.0599296", \
            "0.0623916, 0.0623231, 0.0621465, 0.0617423, 0.0610093, 0.0600777, 0.0593153", \
            "0.0623654, 0.0623306, 0.062252, 0.0620384, 0.0616099, 0.060964, 0.0603279", \
            "0.0728747, 0.0728588, 0.0728178, 0.0727151, 0.0725026, 0.0720754, 0.0714708", \
            "0.111177, 0.111136, 0.11104, 0.110835, 0.110532, 0.110134, 0.10957" \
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
            "0.0276719, 0.0277044, 0.0277666, 0.0278433, 0.0278763, 0.0278556, 0.0278117", \
            "0.0271661, 0.0271991, 0.0272628, 0.027343, 0.027378, 0.0273543, 0.0273066", \
            "0.0264008, 0.026434, 0.0265, 0.0265871, 0.0266274, 0.026595, 0.0265336", \
            "0.0257093, 0.025738, 0.0257977, 0.0258948, 0.0259712, 0.0259603, 0.0258937", \
            "0.0270256, 0.0270458, 0.0270883, 0.0271793, 0.0273077, 0.0273807, 0.0273496", \
            "0.0373987, 0.0373872, 0.0373679, 0.0373541, 0.0373835, 0.0374528, 0.0374688", \
            "0.0760783, 0.0759719, 0.0757482, 0.0753133, 0.0747121, 0.0741905, 0.0739214" \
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
            "-0.0107321, -0.0106188, -0.0104089, -0.0101492, -0.00995091, -0.00982277, -0.00978405", \
            "-0.0113939, -0.0112572, -0.0109928, -0.0106303, -0.0103108, -0.0101016, -0.0100234", \
            "-0.0128156, -0.0126527, -0.0123095, -0.011758, -0.0111799, -0.0107692, -0.0105841", \
            "-0.0145294, -0.0143938, -0.0140737, -0.0134407, -0.0125489, -0.0117787, -0.0113554", \
            "-0.014328, -0.0143152, -0.0142611, -0.0140546, -0.0135099, -0.012705, -0.0120651", \
            "-0.00655259, -0.0067707, -0.00726413, -0.00823655, -0.00960811, -0.0107651, -0.0113549", \
            "0.0231162, 0.022644, 0.0214911, 0.0189008, 0.0139577, 0.0067368, -0.000597385" \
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
            "0.0442822, 0.0442988, 0.0443338, 0.0443976, 0.0444935, 0.0446094, 0.0447251", \
            "0.044015, 0.0440419, 0.0440955, 0.0441877, 0.0443103, 0.0444429, 0.0445668", \
            "0.0436878, 0.0437243, 0.0438033, 0.0439424, 0.0441234, 0.0443018, 0.0444494", \
            "0.0438102, 0.0438203, 0.043852, 0.0439306, 0.0440764, 0.0442536, 0.0444097", \
            "0.046264, 0.0461855, 0.0460061, 0.0456758, 0.0452416, 0.0448843, 0.044701", \
            "0.0562802, 0.056075, 0.0555809, 0.0544936, 0.0525063, 0.049871, 0.0474997", \
            "0.0875968, 0.0872724, 0.0864631, 0.0845464, 0.0804572, 0.0732515, 0.0638379" \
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
            "0.454537, 0.462922, 0.484516, 0.540013, 0.683214, 1.05724, 2.0421", \
            "0.457264, 0.46564, 0.487263, 0.542849, 0.686155, 1.06028, 2.04522", \
            "0.468428, 0.476806, 0.498556, 0.554385, 0.697839, 1.07194, 2.05674", \
            "0.504042, 0.512637, 0.534704, 0.591125, 0.73546, 1.10994, 2.09469", \
            "0.578474, 0.587653, 0.611308, 0.670524, 0.818194, 1.19444, 2.17919", \
            "0.651169, 0.661118, 0.686337, 0.749173, 0.903079, 1.28457, 2.27029", \
            "0.620836, 0.632025, 0.660243, 0.729773, 0.896045, 1.29456, 2.29265" \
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
            "0.440223, 0.450068, 0.475323, 0.538618, 0.700628, 1.12963, 2.26981", \
            "0.443657, 0.453492, 0.478757, 0.542125, 0.704159, 1.13326, 2.2735", \
            "0.45388, 0.463749, 0.488948, 0.552415, 0.714715, 1.14399, 2.28412", \
            "0.495869, 0.505747, 0.531169, 0.5952, 0.758648, 1.18851, 2.32917", \
            "0.62952, 0.63989, 0.666479, 0.732938, 0.899938, 1.33252, 2.47242", \
            "0.916601, 0.928289, 0.957862, 1.02976, 1.20238, 1.6357, 2.777", \
            "1.49988, 1.51432, 1.55022, 1.63456, 1.82511, 2.27654, 3.42432" \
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
            "0.243742, 0.254844, 0.28346, 0.356824, 0.547777, 1.05413, 2.39438", \
            "0.243893, 0.254935, 0.283353, 0.356938, 0.547797, 1.05394, 2.39502", \
            "0.243924, 0.255011, 0.283453, 0.35697, 0.54788, 1.05414, 2.394", \
            "0.245031, 0.25592, 0.284302, 0.357454, 0.548029, 1.0537, 2.39502", \
            "0.248585, 0.259781, 0.288622, 0.362727, 0.554197, 1.05542, 2.39487", \
            "0.231957, 0.243206, 0.271986, 0.345916, 0.537882, 1.04953, 2.39322", \
            "0.264177, 0.275434, 0.304188, 0.377112, 0.564557, 1.05829, 2.38498" \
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
            "0.219626, 0.232938, 0.267488, 0.359066, 0.603618, 1.2544, 2.96874", \
            "0.219864, 0.232972, 0.267504, 0.358828, 0.60351, 1.25442, 2.96869", \
            "0.219971, 0.233112, 0.267526, 0.359195, 0.603529, 1.25431, 2.9688", \
            "0.220492, 0.233634, 0.26796, 0.359239, 0.60327, 1.25449, 2.96766", \
            "0.228664, 0.241087, 0.274017, 0.362912, 0.604233, 1.25448, 2.9688", \
            "0.240466, 0.252414, 0.28364, 0.368061, 0.603765, 1.24998, 2.9688", \
            "0.310433, 0.321911, 0.351907, 0.430322, 0.646754, 1.2654, 2.96223" \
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
            "0.14982, 0.16015, 0.186541, 0.253671, 0.426132, 0.874899, 2.04919", \
            "0.153276, 0.16385, 0.190791, 0.258928, 0.432531, 0.882141, 2.05687", \
            "0.164224, 0.174995, 0.202719, 0.272542, 0.448388, 0.899835, 2.07556", \
            "0.205602, 0.216029, 0.243257, 0.313297, 0.491106, 0.945282, 2.12296", \
            "0.30422, 0.31965, 0.357063, 0.442229, 0.623286, 1.07644, 2.25468", \
            "0.473, 0.496282, 0.553889, 0.684795, 0.955067, 1.47469, 2.64101", \
            "0.794612, 0.830649, 0.918318, 1.11748, 1.53205, 2.32548, 3.77975" \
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
            "0.118962, 0.12893, 0.154635, 0.22078, 0.390608, 0.830902, 1.98122", \
            "0.121649, 0.131793, 0.158067, 0.224999, 0.395658, 0.836293, 1.98702", \
            "0.132821, 0.142749, 0.169074, 0.236722, 0.408561, 0.850209, 2.00057", \
            "0.173006, 0.183841, 0.208305, 0.27337, 0.444844, 0.887166, 2.03849", \
            "0.223705, 0.239634, 0.279209, 0.369639, 0.557119, 0.995686, 2.14497", \
            "0.274453, 0.297896, 0.355214, 0.486043, 0.765322, 1.31524, 2.46085", \
            "0.268595, 0.305043, 0.393198, 0.591258, 1.00085, 1.80514, 3.33836" \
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
            "0.12803, 0.141314, 0.175855, 0.265793, 0.501254, 1.11804, 2.73412", \
            "0.127993, 0.141306, 0.175728, 0.265832, 0.501219, 1.11811, 2.73434", \
            "0.127994, 0.141323, 0.175854, 0.265843, 0.501083, 1.11815, 2.73415", \
            "0.132597, 0.144537, 0.176789, 0.265571, 0.501092, 1.11815, 2.73439", \
            "0.206166, 0.21831, 0.24943, 0.319493, 0.518675, 1.11774, 2.73411", \
            "0.382652, 0.4003, 0.442138, 0.537569, 0.74446, 1.23045, 2.7351", \
            "0.782099, 0.810206, 0.876851, 1.02448, 1.32073, 1.89837, 3.15745" \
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
            "0.157757, 0.172199, 0.210453, 0.308449, 0.560904, 1.21829, 2.94196", \
            "0.157533, 0.172244, 0.210237, 0.308349, 0.560927, 1.2171, 2.94203", \
            "0.155639, 0.170415, 0.209192, 0.307966, 0.56086, 1.21852, 2.94105", \
            "0.17395, 0.185873, 0.218132, 0.307871, 0.559932, 1.21861, 2.94093", \
            "0.253907, 0.269974, 0.310184, 0.393757, 0.600074, 1.2175, 2.94206", \
            "0.4063, 0.426808, 0.476268, 0.595012, 0.856352, 1.39776, 2.95772", \
            "0.758128, 0.789294, 0.860683, 1.0252, 1.3743, 2.09775, 3.54307" \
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
            "0.506308, 0.514792, 0.53652, 0.59208, 0.734878, 1.10784, 2.09124", \
            "0.510962, 0.519406, 0.541171, 0.596928, 0.739887, 1.11311, 2.09689", \
            "0.523633, 0.532166, 0.553971, 0.609891, 0.753169, 1.1266, 2.11057", \
            "0.5463, 0.554939, 0.577131, 0.633737, 0.778214, 1.15283, 2.13752", \
            "0.594996, 0.604091, 0.627662, 0.686889, 0.834763, 1.21194, 2.19761", \
            "0.685132, 0.695473, 0.72147, 0.785705, 0.940753, 1.3199, 2.30433", \
            "0.762777, 0.774875, 0.805435, 0.879963, 1.05427, 1.46003, 2.45728" \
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
            "0.344718, 0.355052, 0.381307, 0.447638, 0.616599, 1.05598, 2.20583", \
            "0.348373, 0.358674, 0.385009, 0.451389, 0.620446, 1.05959, 2.20947", \
            "0.363036, 0.373404, 0.3997, 0.46617, 0.635317, 1.07439, 2.22394", \
            "0.41241, 0.422669, 0.448997, 0.515575, 0.685062, 1.12437, 2.27432", \
            "0.542862, 0.553388, 0.580129, 0.647249, 0.817259, 1.25762, 2.4072", \
            "0.771516, 0.783158, 0.811868, 0.882014, 1.05412, 1.49462, 2.64556", \
            "1.18615, 1.20029, 1.2351, 1.31526, 1.4969, 1.94408, 3.09959" \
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
            "0.241002, 0.251922, 0.280781, 0.354679, 0.546342, 1.05325, 2.39373", \
            "0.241095, 0.252143, 0.280761, 0.354877, 0.546644, 1.05372, 2.39443", \
            "0.241202, 0.252136, 0.280967, 0.354799, 0.546758, 1.05395, 2.39391", \
            "0.242481, 0.253469, 0.282045, 0.355651, 0.547113, 1.05397, 2.39481", \
            "0.247589, 0.258565, 0.287418, 0.361323, 0.55194, 1.055, 2.39406", \
            "0.239353, 0.250743, 0.279438, 0.351852, 0.540614, 1.04563, 2.38993", \
            "0.280511, 0.292314, 0.322444, 0.397302, 0.583867, 1.06834, 2.38224" \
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
            "0.171678, 0.184821, 0.219773, 0.312805, 0.561112, 1.21833, 2.94148", \
            "0.171742, 0.184798, 0.21975, 0.312789, 0.561356, 1.21705, 2.94183", \
            "0.171729, 0.184774, 0.219736, 0.312746, 0.561355, 1.21722, 2.94165", \
            "0.171754, 0.184908, 0.219802, 0.3128, 0.561181, 1.21713, 2.9409", \
            "0.176652, 0.189371, 0.223391, 0.314876, 0.561622, 1.21821, 2.94161", \
            "0.205516, 0.216439, 0.246256, 0.330432, 0.568341, 1.21908, 2.94134", \
            "0.28689, 0.296263, 0.321697, 0.393084, 0.608109, 1.24122, 2.95113" \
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
            "0.174926, 0.185423, 0.212194, 0.279606, 0.452042, 0.900764, 2.07482", \
            "0.180033, 0.190736, 0.218004, 0.286319, 0.459833, 0.909267, 2.08354", \
            "0.19233, 0.203315, 0.231284, 0.301377, 0.477198, 0.92844, 2.10396", \
            "0.22226, 0.23308, 0.260973, 0.331993, 0.510788, 0.9654, 2.14291", \
            "0.292132, 0.305814, 0.339674, 0.419917, 0.603758, 1.05931, 2.23916", \
            "0.412501, 0.433309, 0.484266, 0.599585, 0.841494, 1.34561, 2.52006", \
            "0.620622, 0.652127, 0.729418, 0.905901, 1.2729, 1.97731, 3.34422" \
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
            "0.150707, 0.160318, 0.185402, 0.250367, 0.419486, 0.859328, 2.0076", \
            "0.153355, 0.163001, 0.188258, 0.253579, 0.422861, 0.86279, 2.01108", \
            "0.164957, 0.174741, 0.200199, 0.265928, 0.435792, 0.876069, 2.02452", \
            "0.205941, 0.215244, 0.23989, 0.304816, 0.474111, 0.914315, 2.06301", \
            "0.284294, 0.298179, 0.332643, 0.413817, 0.589624, 1.02551, 2.17075", \
            "0.384614, 0.403957, 0.452602, 0.568531, 0.826729, 1.35366, 2.48948", \
            "0.507302, 0.536049, 0.607236, 0.774354, 1.13883, 1.89389, 3.38548" \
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
            "0.12817, 0.141373, 0.175668, 0.265679, 0.501305, 1.11783, 2.73379", \
            "0.128191, 0.141364, 0.175624, 0.265579, 0.501322, 1.11812, 2.73432", \
            "0.128209, 0.141281, 0.175612, 0.265809, 0.501215, 1.11823, 2.73395", \
            "0.13126, 0.143497, 0.176544, 0.265901, 0.501136, 1.11827, 2.73378", \
            "0.188787, 0.200279, 0.229476, 0.303677, 0.515543, 1.11811, 2.73431", \
            "0.364397, 0.378017, 0.411139, 0.492232, 0.687736, 1.20252, 2.73893", \
            "0.765269, 0.785505, 0.836572, 0.952664, 1.20393, 1.74043, 3.0528" \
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
            "0.195939, 0.210219, 0.247138, 0.344245, 0.597059, 1.25301, 2.968", \
            "0.196239, 0.210454, 0.247483, 0.344577, 0.597119, 1.25382, 2.96859", \
            "0.195601, 0.20993, 0.247129, 0.344666, 0.597052, 1.25384, 2.96855", \
            "0.205909, 0.218454, 0.252023, 0.343358, 0.596242, 1.25378, 2.96671", \
            "0.292618, 0.307206, 0.344127, 0.419327, 0.630842, 1.25203, 2.9688", \
            "0.447474, 0.466494, 0.514339, 0.629586, 0.883574, 1.42248, 2.98182", \
            "0.797449, 0.825253, 0.893813, 1.04961, 1.39194, 2.11172, 3.5579" \
          );
        }
      }
    }
  }
}
