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
  cell ("adx_ha_1") {
    area : 71.3184;
    cell_leakage_power : 58.6395;
    leakage_power () {
      value : 43.3285;
      when : "!A&!B";
    }
    leakage_power () {
      value : 42.924;
      when : "!A&B";
    }
    leakage_power () {
      value : 47.9026;
      when : "A&!B";
    }
    leakage_power () {
      value : 100.403;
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
      capacitance : 0.0223281;
      direction : "input";
      fall_capacitance : 0.0223282;
      rise_capacitance : 0.0223279;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0234739;
      direction : "input";
      fall_capacitance : 0.0234297;
      rise_capacitance : 0.023518;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.0814389;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0470184, 0.0473984, 0.0484818, 0.0480498, 0.0483038, 0.0487483, 0.0495365", \
            "0.046469, 0.0466483, 0.0470711, 0.0474769, 0.0477627, 0.0483778, 0.049144", \
            "0.0446641, 0.045807, 0.046187, 0.0466012, 0.0469834, 0.0478658, 0.0487981", \
            "0.0453027, 0.0458, 0.0460834, 0.0465778, 0.0473467, 0.0490016, 0.0503381", \
            "0.0500181, 0.0503301, 0.0504407, 0.0508316, 0.0558097, 0.0583602, 0.0592786", \
            "0.0677317, 0.0678714, 0.0677638, 0.0678628, 0.0691127, 0.070567, 0.0983266", \
            "0.122286, 0.11976, 0.119314, 0.118947, 0.118976, 0.121464, 0.150149" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.00297771, 0.00340415, 0.0048345, 0.00357988, 0.00368614, 0.00391897, 0.00465874", \
            "0.00252048, 0.00258517, 0.00282839, 0.00306931, 0.00317758, 0.00336535, 0.00415094", \
            "0.00120811, 0.00147154, 0.00168952, 0.00193645, 0.00205836, 0.00225154, 0.00303927", \
            "0.000477731, 0.000574836, 0.000692248, 0.000924216, 0.00109436, 0.00131634, 0.00212379", \
            "0.00353693, 0.00354468, 0.00351338, 0.00366696, 0.00349307, 0.00384663, 0.0047337", \
            "0.0196964, 0.0196912, 0.0194446, 0.0191781, 0.0190084, 0.0194072, 0.0195149", \
            "0.0736676, 0.0731509, 0.0726276, 0.071841, 0.0710118, 0.0709294, 0.0707141" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0653038, 0.0654119, 0.0658939, 0.0664103, 0.0670444, 0.0679032, 0.0689629", \
            "0.0629837, 0.064834, 0.0653226, 0.0658482, 0.0665116, 0.0674355, 0.0685624", \
            "0.0616882, 0.0641047, 0.0645919, 0.0651262, 0.0658899, 0.0670133, 0.0683378", \
            "0.0629982, 0.0640243, 0.0645368, 0.0651027, 0.0662385, 0.0679328, 0.0697861", \
            "0.0679026, 0.0689692, 0.0690446, 0.0696482, 0.0722488, 0.0761965, 0.0784046", \
            "0.0867752, 0.0873248, 0.0871941, 0.0872339, 0.08787, 0.0895864, 0.114731", \
            "0.138348, 0.141254, 0.140822, 0.140457, 0.140458, 0.144291, 0.161545" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "-0.00266116, -0.00256203, -0.00224825, -0.00194514, -0.00168949, -0.00131363, -0.000431452", \
            "-0.00381078, -0.00341826, -0.00310525, -0.00279921, -0.00254226, -0.00216683, -0.00128419", \
            "-0.00574427, -0.00526548, -0.00496739, -0.00466327, -0.00440052, -0.00402238, -0.0031377", \
            "-0.00756008, -0.00736869, -0.00713142, -0.00685141, -0.00656511, -0.00616375, -0.00526678", \
            "-0.00599762, -0.00581123, -0.00577535, -0.00585391, -0.00553988, -0.00512971, -0.00416212", \
            "0.00930233, 0.00935232, 0.00914547, 0.0089583, 0.00919651, 0.00950306, 0.0097108", \
            "0.0656508, 0.0648402, 0.0643312, 0.0636031, 0.0628632, 0.0624956, 0.0630415" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.19123, 0.21257, 0.264353, 0.391543, 0.743091, 1.74989, 4.6315", \
            "0.194868, 0.216166, 0.267941, 0.395245, 0.746851, 1.74143, 4.63475", \
            "0.208968, 0.230291, 0.281693, 0.409057, 0.760921, 1.75581, 4.64955", \
            "0.258127, 0.278554, 0.329148, 0.456882, 0.809694, 1.80442, 4.69764", \
            "0.351837, 0.374558, 0.42941, 0.563353, 0.912766, 1.89358, 4.77855", \
            "0.487821, 0.514368, 0.57564, 0.716866, 1.08335, 2.13421, 4.81411", \
            "0.690276, 0.725169, 0.801865, 0.966111, 1.35668, 2.42347, 5.44859" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.165956, 0.184963, 0.2298, 0.33765, 0.635615, 1.51415, 4.12113", \
            "0.168818, 0.187778, 0.232564, 0.340488, 0.638702, 1.51776, 4.12447", \
            "0.182095, 0.200947, 0.245477, 0.353407, 0.651557, 1.53063, 4.13855", \
            "0.227682, 0.246079, 0.29004, 0.398038, 0.69694, 1.57615, 4.1847", \
            "0.307625, 0.328438, 0.376407, 0.48946, 0.791306, 1.67078, 4.27934", \
            "0.425648, 0.452269, 0.510413, 0.633292, 0.943474, 1.83004, 4.43889", \
            "0.590632, 0.625804, 0.703574, 0.85738, 1.19272, 2.11191, 4.73676" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0463218, 0.0640469, 0.114255, 0.265764, 0.72719, 2.10847, 6.20654", \
            "0.0463084, 0.064063, 0.114195, 0.265672, 0.727569, 2.10852, 6.20429", \
            "0.0463006, 0.0641155, 0.114234, 0.26561, 0.72714, 2.10726, 6.20682", \
            "0.0469237, 0.0646822, 0.114989, 0.266017, 0.72773, 2.10849, 6.20602", \
            "0.0589715, 0.0773214, 0.127188, 0.274492, 0.728922, 2.10856, 6.20221", \
            "0.0793267, 0.0980164, 0.147385, 0.290236, 0.74136, 2.11344, 6.2066", \
            "0.118707, 0.141967, 0.196226, 0.337506, 0.774695, 2.12784, 6.21165" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0527087, 0.0700967, 0.118861, 0.264648, 0.710975, 2.05429, 6.03866", \
            "0.0526109, 0.0700834, 0.118603, 0.264634, 0.711845, 2.05299, 6.039", \
            "0.0526985, 0.070089, 0.118868, 0.264673, 0.710819, 2.05231, 6.03889", \
            "0.0542244, 0.0717036, 0.119887, 0.264904, 0.712298, 2.05375, 6.03672", \
            "0.0665289, 0.084264, 0.131712, 0.27452, 0.714566, 2.05374, 6.03298", \
            "0.0923325, 0.113169, 0.161143, 0.29463, 0.728812, 2.06277, 6.03805", \
            "0.136397, 0.162884, 0.224452, 0.358012, 0.779525, 2.10545, 6.05307" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.222414, 0.243719, 0.295768, 0.424694, 0.77838, 1.78665, 4.69044", \
            "0.225308, 0.247425, 0.29952, 0.428488, 0.782225, 1.79043, 4.69409", \
            "0.240113, 0.262288, 0.314249, 0.44325, 0.797095, 1.8052, 4.709", \
            "0.291468, 0.312437, 0.363736, 0.492647, 0.847081, 1.85586, 4.75981", \
            "0.410982, 0.433436, 0.487351, 0.619165, 0.97431, 1.97085, 4.86583", \
            "0.596149, 0.622433, 0.682308, 0.821223, 1.1869, 2.23991, 4.99733", \
            "0.911795, 0.944156, 1.01685, 1.17202, 1.55139, 2.6145, 5.68098" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.187328, 0.206487, 0.251791, 0.360562, 0.659227, 1.53864, 4.14621", \
            "0.192121, 0.211279, 0.25659, 0.365441, 0.664145, 1.54352, 4.15221", \
            "0.205695, 0.224851, 0.270041, 0.378907, 0.677859, 1.55688, 4.16453", \
            "0.239461, 0.258327, 0.303068, 0.411874, 0.711232, 1.59058, 4.198", \
            "0.302354, 0.32401, 0.373592, 0.48737, 0.788662, 1.66765, 4.27678", \
            "0.381454, 0.4092, 0.471044, 0.60053, 0.913975, 1.79801, 4.40753", \
            "0.45412, 0.490809, 0.573216, 0.739049, 1.08822, 2.01412, 4.63729" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0497551, 0.0671659, 0.116815, 0.267469, 0.728956, 2.10936, 6.20484", \
            "0.0497149, 0.0673513, 0.117079, 0.267738, 0.729134, 2.10942, 6.20713", \
            "0.0497813, 0.0672948, 0.116929, 0.267581, 0.729109, 2.10973, 6.20172", \
            "0.0497867, 0.0673781, 0.117374, 0.267526, 0.729161, 2.10852, 6.20772", \
            "0.0596381, 0.077395, 0.126574, 0.272803, 0.729378, 2.10813, 6.20685", \
            "0.0802146, 0.0979374, 0.145574, 0.287853, 0.740443, 2.11226, 6.20476", \
            "0.116281, 0.135719, 0.184966, 0.322711, 0.761351, 2.12616, 6.21282" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0536446, 0.0711625, 0.119513, 0.264981, 0.711065, 2.05444, 6.03501", \
            "0.0536892, 0.0712187, 0.119566, 0.265133, 0.71106, 2.05356, 6.0338", \
            "0.053618, 0.0710298, 0.119808, 0.265185, 0.711906, 2.05483, 6.03936", \
            "0.0543721, 0.0719172, 0.120118, 0.265327, 0.712184, 2.05302, 6.03518", \
            "0.0660999, 0.0847126, 0.13281, 0.27321, 0.713269, 2.0541, 6.03822", \
            "0.0921333, 0.114823, 0.16691, 0.301663, 0.729866, 2.05759, 6.03859", \
            "0.138714, 0.166949, 0.234388, 0.376026, 0.793256, 2.1083, 6.04589" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0654775;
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.060181, 0.0607498, 0.0610521, 0.0620898, 0.060788, 0.0573424, 0.0574014", \
            "0.060254, 0.0606397, 0.0611559, 0.0618628, 0.0605793, 0.0571731, 0.0572986", \
            "0.0600034, 0.0603878, 0.0612153, 0.0615043, 0.0577134, 0.056917, 0.0572645", \
            "0.059541, 0.0593829, 0.0590957, 0.0584377, 0.0574033, 0.0568523, 0.0577221", \
            "0.0594321, 0.0594794, 0.0593753, 0.0590275, 0.0585542, 0.0594486, 0.0612942", \
            "0.0658752, 0.0658562, 0.0658073, 0.0657116, 0.0654687, 0.0650531, 0.0846378", \
            "0.0885927, 0.0905109, 0.0884191, 0.0881623, 0.0890175, 0.0899739, 0.0942843" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0217636, 0.0225341, 0.0231608, 0.0246776, 0.0233718, 0.0191091, 0.0188689", \
            "0.0218361, 0.0224471, 0.0233296, 0.0243883, 0.02309, 0.0188291, 0.0185911", \
            "0.021221, 0.0218664, 0.0231113, 0.0236063, 0.019, 0.0180707, 0.0177845", \
            "0.0203382, 0.0201588, 0.0198746, 0.0192085, 0.0181512, 0.0172329, 0.016907", \
            "0.0199278, 0.0200766, 0.0200067, 0.019668, 0.0189291, 0.0179009, 0.0175779", \
            "0.0261746, 0.0261385, 0.0260374, 0.0262, 0.0259683, 0.0255621, 0.0234404", \
            "0.0514205, 0.0521541, 0.0510828, 0.0505878, 0.0496179, 0.0494687, 0.0489169" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.00297401, 0.00308856, 0.00327894, 0.00347465, 0.0036502, 0.00387596, 0.00453189", \
            "0.00237667, 0.00263819, 0.00291079, 0.00325183, 0.00355945, 0.00385147, 0.00453483", \
            "0.00137422, 0.00159242, 0.00195879, 0.00257482, 0.0031319, 0.00363654, 0.00439453", \
            "0.000522973, 0.000735844, 0.00106252, 0.00175893, 0.00266797, 0.00343194, 0.00436183", \
            "0.00360089, 0.00361423, 0.00356139, 0.00337981, 0.00386635, 0.00489371, 0.00606173", \
            "0.0196368, 0.0194765, 0.0187139, 0.0169763, 0.0152044, 0.0146289, 0.0141278", \
            "0.0737886, 0.0727294, 0.0711389, 0.0673484, 0.0602926, 0.0518795, 0.0460665" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0469368, 0.0470092, 0.047112, 0.0471988, 0.0470399, 0.0442401, 0.0310112", \
            "0.0456014, 0.0464941, 0.0466834, 0.0468806, 0.0468031, 0.0440178, 0.0307759", \
            "0.0454472, 0.0457092, 0.0459197, 0.0462707, 0.0460038, 0.0435565, 0.0302796", \
            "0.04519, 0.0457381, 0.045803, 0.045921, 0.0457241, 0.0421348, 0.0280823", \
            "0.0502808, 0.0502526, 0.0500167, 0.0483704, 0.0462945, 0.0415805, 0.0268527", \
            "0.0676725, 0.0676854, 0.0670068, 0.0648869, 0.0624323, 0.060545, 0.0279782", \
            "0.117623, 0.119599, 0.118434, 0.115552, 0.109541, 0.102788, 0.0931112" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0681321, 0.0692513, 0.0698436, 0.0710715, 0.0668749, 0.0659626, 0.0662093", \
            "0.0682952, 0.0690642, 0.0698259, 0.0706769, 0.0665019, 0.0656144, 0.0659267", \
            "0.0681866, 0.0688385, 0.0698659, 0.0702521, 0.0661386, 0.0653003, 0.0658478", \
            "0.0674663, 0.0672931, 0.0670786, 0.0664774, 0.0654757, 0.0649304, 0.0660282", \
            "0.0660482, 0.0661904, 0.0660584, 0.065802, 0.065429, 0.0662059, 0.0687994", \
            "0.072594, 0.0725734, 0.0725197, 0.0724524, 0.0722312, 0.0923318, 0.0910189", \
            "0.098119, 0.0980744, 0.0979376, 0.0976648, 0.0984879, 0.0994966, 0.104192" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0209027, 0.0214344, 0.0220939, 0.0239521, 0.0214007, 0.0213652, 0.0214263", \
            "0.0207401, 0.0211713, 0.0220483, 0.0235713, 0.0210193, 0.0209799, 0.0210383", \
            "0.0202065, 0.0206753, 0.0218653, 0.0229472, 0.0203971, 0.0203461, 0.0203562", \
            "0.0196018, 0.0195771, 0.0196411, 0.019696, 0.0197044, 0.019656, 0.0196489", \
            "0.0197997, 0.0199545, 0.0199828, 0.0200942, 0.0201179, 0.0200339, 0.0200374", \
            "0.0265748, 0.0265504, 0.0264907, 0.026605, 0.0267039, 0.0246352, 0.0257439", \
            "0.054494, 0.0543643, 0.0540588, 0.053486, 0.0525448, 0.052179, 0.0522232" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "-0.00263548, -0.00238578, -0.00216008, -0.00184338, -0.00163676, -0.00126487, -0.000559997", \
            "-0.003572, -0.00319588, -0.00289797, -0.00245059, -0.002121, -0.00173381, -0.00095937", \
            "-0.0054013, -0.00499273, -0.00458114, -0.00387519, -0.00326807, -0.0027145, -0.00186895", \
            "-0.00737522, -0.00708384, -0.00667957, -0.00583057, -0.00474925, -0.00386113, -0.00284264", \
            "-0.00588771, -0.00597807, -0.00599193, -0.00547405, -0.0046935, -0.00352387, -0.0022364", \
            "0.00925547, 0.00917802, 0.00852179, 0.00701018, 0.00560483, 0.00540536, 0.00504227", \
            "0.0655324, 0.064426, 0.0628783, 0.0591836, 0.0522642, 0.0433161, 0.0380556" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.065254, 0.0655273, 0.0655333, 0.065704, 0.0655626, 0.0637159, 0.0497631", \
            "0.0643026, 0.064972, 0.0650008, 0.065206, 0.0650824, 0.0623899, 0.0492455", \
            "0.0635016, 0.0642941, 0.0643551, 0.0646266, 0.0645431, 0.0618223, 0.048627", \
            "0.0638898, 0.0643289, 0.0643312, 0.0644189, 0.0644009, 0.0615612, 0.0482441", \
            "0.0685954, 0.0675229, 0.0665933, 0.0674453, 0.065989, 0.0618919, 0.0476135", \
            "0.086743, 0.0871794, 0.0865113, 0.0837673, 0.0815601, 0.079806, 0.0483709", \
            "0.138336, 0.141124, 0.140027, 0.137194, 0.130828, 0.122404, 0.113409" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.564595, 0.580108, 0.619857, 0.736435, 1.08319, 2.11178, 5.1031", \
            "0.568409, 0.582126, 0.62196, 0.73869, 1.08563, 2.11433, 5.10577", \
            "0.577929, 0.591642, 0.631726, 0.748668, 1.09527, 2.12457, 5.10424", \
            "0.609755, 0.62348, 0.663995, 0.781935, 1.1298, 2.15924, 5.13854", \
            "0.678892, 0.693503, 0.736018, 0.857992, 1.20924, 2.23018, 5.20098", \
            "0.756361, 0.771953, 0.816969, 0.944371, 1.30126, 2.34664, 5.15945", \
            "0.752587, 0.769676, 0.818514, 0.954717, 1.32925, 2.38957, 5.4768" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.424078, 0.435727, 0.469197, 0.565774, 0.85318, 1.72154, 4.31638", \
            "0.427991, 0.439581, 0.4731, 0.56969, 0.857098, 1.72544, 4.32151", \
            "0.439177, 0.450725, 0.484363, 0.58103, 0.868578, 1.73667, 4.33422", \
            "0.482644, 0.494437, 0.528366, 0.626186, 0.914629, 1.78321, 4.3796", \
            "0.616731, 0.629201, 0.665031, 0.76623, 1.05759, 1.92658, 4.51977", \
            "0.895788, 0.910025, 0.950158, 1.05867, 1.35447, 2.22329, 4.81513", \
            "1.45118, 1.46922, 1.51834, 1.64464, 1.96336, 2.84836, 5.43653" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.687731, 0.33971, 0.393307, 0.549205, 1.01331, 2.40418, 6.53885", \
            "0.321814, 0.339836, 0.393364, 0.549314, 1.01317, 2.4044, 6.53843", \
            "0.321908, 0.339925, 0.393292, 0.54944, 1.01317, 2.40409, 6.53931", \
            "0.323119, 0.340935, 0.39418, 0.54969, 1.01339, 2.40287, 6.53677", \
            "0.330077, 0.348807, 0.40244, 0.556367, 1.0151, 2.40314, 6.53902", \
            "0.299024, 0.317264, 0.370928, 0.52961, 1.0022, 2.40051, 6.53881", \
            "0.321496, 0.339365, 0.393011, 0.548117, 1.00292, 2.38158, 6.52588" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.21909, 0.235282, 0.282775, 0.426772, 0.861912, 2.17058, 6.0569", \
            "0.219318, 0.235311, 0.283042, 0.426782, 0.862139, 2.17022, 6.05324", \
            "0.219431, 0.235274, 0.283085, 0.42634, 0.861773, 2.17034, 6.04733", \
            "0.219899, 0.235838, 0.283135, 0.426137, 0.862119, 2.16696, 6.05196", \
            "0.227278, 0.242753, 0.288513, 0.429337, 0.862538, 2.16992, 6.05693", \
            "0.239757, 0.253629, 0.297079, 0.431445, 0.858201, 2.16767, 6.05512", \
            "0.315236, 0.327523, 0.367869, 0.490635, 0.887427, 2.16559, 6.04012" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.149572, 0.162077, 0.198187, 0.301961, 0.605234, 1.50226, 4.16239", \
            "0.15307, 0.165892, 0.202743, 0.307797, 0.612158, 1.50961, 4.17066", \
            "0.164014, 0.177143, 0.215024, 0.322281, 0.629191, 1.52841, 4.18918", \
            "0.205294, 0.217951, 0.255335, 0.36352, 0.67332, 1.57528, 4.23795", \
            "0.303741, 0.322323, 0.37267, 0.496565, 0.804503, 1.70706, 4.37135", \
            "0.47232, 0.500946, 0.578359, 0.767913, 1.18319, 2.09669, 4.75324", \
            "0.794128, 0.837549, 0.955583, 1.2451, 1.88011, 3.1659, 5.87116" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.117834, 0.129514, 0.16357, 0.264183, 0.559864, 1.41591, 3.90807", \
            "0.119951, 0.132398, 0.167257, 0.268846, 0.565316, 1.42102, 3.91422", \
            "0.131841, 0.143867, 0.178758, 0.281297, 0.577045, 1.43453, 3.92551", \
            "0.172153, 0.185254, 0.218339, 0.318578, 0.6139, 1.46267, 3.94634", \
            "0.222414, 0.241854, 0.29497, 0.42515, 0.71541, 1.54993, 4.02542", \
            "0.272757, 0.30124, 0.378378, 0.56975, 1.00444, 1.92761, 4.2686", \
            "0.265571, 0.310069, 0.428987, 0.716347, 1.34892, 2.68628, 5.42748" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.127337, 0.143335, 0.190619, 0.331344, 0.746952, 1.9809, 5.64994", \
            "0.127327, 0.143208, 0.190576, 0.330871, 0.746886, 1.98272, 5.64853", \
            "0.127247, 0.143232, 0.190569, 0.331059, 0.74686, 1.98179, 5.64958", \
            "0.132039, 0.146338, 0.190953, 0.331274, 0.746927, 1.98102, 5.64471", \
            "0.205439, 0.220323, 0.261829, 0.372009, 0.749531, 1.98186, 5.64833", \
            "0.381338, 0.402952, 0.458986, 0.59819, 0.933297, 2.00528, 5.64723", \
            "0.780424, 0.813435, 0.903594, 1.11527, 1.56864, 2.57562, 5.72263" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.151852, 0.169592, 0.221907, 0.374881, 0.821358, 2.13933, 6.0447", \
            "0.151718, 0.169548, 0.221937, 0.375113, 0.821394, 2.13831, 6.04332", \
            "0.150624, 0.168511, 0.221223, 0.374886, 0.821453, 2.13724, 6.04449", \
            "0.170651, 0.184885, 0.229761, 0.372615, 0.820421, 2.13764, 6.04211", \
            "0.251595, 0.271406, 0.325301, 0.447164, 0.838819, 2.13912, 6.04194", \
            "0.404431, 0.428412, 0.495798, 0.672508, 1.07965, 2.20202, 6.04542", \
            "0.755607, 0.79258, 0.888474, 1.13067, 1.68156, 2.90705, 6.23396" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.61865, 0.635815, 0.676583, 0.793373, 1.1386, 2.16882, 5.16289", \
            "0.626233, 0.641809, 0.682416, 0.799352, 1.14493, 2.17571, 5.17026", \
            "0.641382, 0.656582, 0.697314, 0.814605, 1.1603, 2.19137, 5.17559", \
            "0.668105, 0.681715, 0.722563, 0.841195, 1.18969, 2.22185, 5.20622", \
            "0.717533, 0.732697, 0.775277, 0.897722, 1.25031, 2.27765, 5.23947", \
            "0.808503, 0.824398, 0.870245, 0.998382, 1.35283, 2.33503, 5.2287", \
            "0.850219, 0.868372, 0.919967, 1.06172, 1.44059, 2.49728, 5.5779" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.408784, 0.421911, 0.458801, 0.562485, 0.85974, 1.73816, 4.34208", \
            "0.412512, 0.425615, 0.462619, 0.566222, 0.863426, 1.74147, 4.3473", \
            "0.427142, 0.440314, 0.477263, 0.581079, 0.878571, 1.75615, 4.36154", \
            "0.476835, 0.490005, 0.526986, 0.631026, 0.928677, 1.80641, 4.41171", \
            "0.624457, 0.637443, 0.674838, 0.779361, 1.07767, 1.95642, 4.56139", \
            "0.916493, 0.931113, 0.971979, 1.08101, 1.38135, 2.25997, 4.86512", \
            "1.46636, 1.48465, 1.53428, 1.65823, 1.97046, 2.85544, 5.4598" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.319373, 0.337292, 0.39084, 0.547445, 1.01156, 2.40261, 6.53749", \
            "0.319259, 0.337527, 0.390876, 0.547714, 1.01255, 2.40364, 6.53814", \
            "0.319374, 0.337454, 0.391137, 0.547868, 1.01285, 2.40429, 6.53914", \
            "0.320375, 0.338203, 0.391797, 0.54821, 1.01293, 2.40365, 6.5352", \
            "0.330676, 0.348861, 0.400324, 0.553055, 1.01423, 2.40443, 6.53925", \
            "0.31054, 0.328581, 0.380712, 0.535666, 0.999448, 2.39621, 6.53889", \
            "0.346074, 0.364239, 0.416984, 0.568587, 1.01127, 2.37476, 6.51631" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.180135, 0.195742, 0.24263, 0.386032, 0.824283, 2.13944, 6.04515", \
            "0.180534, 0.195758, 0.243051, 0.386357, 0.823709, 2.13877, 6.03829", \
            "0.180183, 0.195749, 0.242567, 0.386063, 0.825187, 2.13852, 6.0415", \
            "0.180464, 0.195737, 0.242606, 0.386249, 0.825069, 2.13794, 6.04061", \
            "0.184197, 0.199263, 0.245021, 0.386962, 0.824765, 2.14055, 6.03841", \
            "0.217865, 0.230483, 0.270741, 0.402452, 0.829237, 2.13857, 6.04592", \
            "0.309513, 0.320098, 0.353555, 0.466301, 0.86045, 2.14939, 6.04603" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.17552, 0.188276, 0.224839, 0.328905, 0.632103, 1.5289, 4.18947", \
            "0.180514, 0.193528, 0.2307, 0.335898, 0.640238, 1.53736, 4.19848", \
            "0.192776, 0.206096, 0.244274, 0.351788, 0.658604, 1.55752, 4.21884", \
            "0.22277, 0.235888, 0.274101, 0.38332, 0.693963, 1.5958, 4.25846", \
            "0.292539, 0.309063, 0.354813, 0.474647, 0.786888, 1.69107, 4.35552", \
            "0.412745, 0.438043, 0.506437, 0.674188, 1.05552, 1.97398, 4.63232", \
            "0.620767, 0.658964, 0.762911, 1.01999, 1.58322, 2.74863, 5.45646" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.151694, 0.163337, 0.197951, 0.299183, 0.594946, 1.45529, 3.93597", \
            "0.154143, 0.166004, 0.200794, 0.302321, 0.598373, 1.45244, 3.93864", \
            "0.165597, 0.177564, 0.212591, 0.314603, 0.610942, 1.46496, 3.95064", \
            "0.206399, 0.217757, 0.251803, 0.352921, 0.648618, 1.50161, 3.9852", \
            "0.284427, 0.301206, 0.347893, 0.467476, 0.75694, 1.59512, 4.06926", \
            "0.384529, 0.408087, 0.473987, 0.646081, 1.05578, 1.96136, 4.30516", \
            "0.507145, 0.542033, 0.638058, 0.884459, 1.46235, 2.74618, 5.4577" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.127257, 0.143219, 0.190612, 0.33117, 0.747065, 1.98272, 5.64874", \
            "0.12727, 0.143282, 0.190667, 0.331306, 0.747115, 1.98266, 5.64026", \
            "0.127337, 0.143346, 0.190664, 0.331345, 0.747151, 1.98096, 5.6486", \
            "0.130496, 0.145548, 0.191313, 0.331322, 0.747697, 1.98242, 5.64995", \
            "0.18804, 0.201637, 0.241578, 0.35975, 0.751158, 1.98311, 5.64721", \
            "0.363604, 0.379319, 0.424915, 0.547193, 0.886055, 2.00637, 5.64762", \
            "0.763995, 0.789107, 0.856152, 1.02732, 1.42765, 2.4352, 5.72615" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.196164, 0.213218, 0.264164, 0.415421, 0.858476, 2.16995, 6.05464", \
            "0.196125, 0.213257, 0.264349, 0.41531, 0.859326, 2.17024, 6.05112", \
            "0.195323, 0.212587, 0.264065, 0.415397, 0.857871, 2.17051, 6.05163", \
            "0.205402, 0.220726, 0.267089, 0.412554, 0.857964, 2.17071, 6.04923", \
            "0.291765, 0.309323, 0.358262, 0.475722, 0.87071, 2.16873, 6.05182", \
            "0.445846, 0.469002, 0.533542, 0.70464, 1.10207, 2.22828, 6.04811", \
            "0.795264, 0.827783, 0.919741, 1.15122, 1.6989, 2.9189, 6.23558" \
          );
        }
      }
    }
  }
}
