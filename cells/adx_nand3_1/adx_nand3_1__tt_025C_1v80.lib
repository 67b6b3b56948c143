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
  cell ("adx_nand3_1") {
    area : 20.0192;
    cell_leakage_power : 4.91565;
    leakage_power () {
      value : 0.0103088;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.0104111;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.0105166;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.011316;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.0264591;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.0272232;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.042734;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 39.1862;
      when : "A&B&C";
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
      capacitance : 0.00672892;
      direction : "input";
      fall_capacitance : 0.00687778;
      max_transition : 1.5;
      rise_capacitance : 0.00658006;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00674392;
      direction : "input";
      fall_capacitance : 0.00691906;
      max_transition : 1.5;
      rise_capacitance : 0.00656878;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00762797;
      direction : "input";
      fall_capacitance : 0.00779122;
      max_transition : 1.5;
      rise_capacitance : 0.00746472;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C) | (!A&!B&C) | (!A&B&!C) | (!A&B&C) | (A&!B&!C) | (A&!B&C) | (A&B&!C)";
      max_capacitance : 0.146494;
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.000880697, 0.000923476, 0.0010146, 0.00108289, 0.00113636, 0.00120234, 0.00126686", \
            "0.000306391, 0.00040914, 0.000599085, 0.000773935, 0.000917426, 0.00102299, 0.00111314", \
            "-4.85669e-05, 3.21449e-05, 0.000218272, 0.000514427, 0.000759022, 0.000942619, 0.00107369", \
            "-0.00018455, -0.000148428, -2.9792e-05, 0.000232868, 0.000542192, 0.000815904, 0.000999544", \
            "0.0010624, 0.00101746, 0.00085421, 0.000734198, 0.000712649, 0.000870754, 0.0010113", \
            "0.00607842, 0.00594844, 0.005323, 0.00419296, 0.00301612, 0.00196308, 0.00155617", \
            "0.0204822, 0.0198191, 0.018607, 0.0161712, 0.0123353, 0.00819218, 0.00512897" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0218292, 0.0217718, 0.0221165, 0.0224779, 0.0226306, 0.0224764, 0.020858", \
            "0.021304, 0.0215222, 0.0219354, 0.022488, 0.0228165, 0.0227761, 0.0211919", \
            "0.0206858, 0.0208608, 0.0212369, 0.0218887, 0.022479, 0.0227107, 0.0212757", \
            "0.0208991, 0.020954, 0.0210942, 0.0215632, 0.0221077, 0.0225339, 0.0212566", \
            "0.0228007, 0.0227501, 0.0226347, 0.022377, 0.0222312, 0.022405, 0.0210779", \
            "0.028631, 0.0272745, 0.0267059, 0.0273265, 0.0261434, 0.0239394, 0.0215236", \
            "0.0424037, 0.0407897, 0.0400447, 0.0381033, 0.0385598, 0.0344579, 0.0301798" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.00144375, 0.00145192, 0.0015013, 0.00148501, 0.00149788, 0.00151656, 0.00159177", \
            "0.000815674, 0.00090729, 0.000997292, 0.0011305, 0.00123486, 0.00132204, 0.00139704", \
            "0.000320652, 0.00044982, 0.000656554, 0.000893146, 0.0011183, 0.00127301, 0.00138885", \
            "6.3655e-05, 0.000129548, 0.000264019, 0.000551434, 0.00087107, 0.00112785, 0.00128557", \
            "0.00047135, 0.000483314, 0.000512856, 0.000610265, 0.000812192, 0.00103413, 0.00123824", \
            "0.00466925, 0.00450531, 0.0041117, 0.0034637, 0.00269044, 0.00202689, 0.00170749", \
            "0.018607, 0.0181253, 0.0170802, 0.0149968, 0.0117196, 0.00805086, 0.00529623" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0320355, 0.0317547, 0.0318041, 0.031906, 0.0319694, 0.0319536, 0.03077", \
            "0.031419, 0.0315949, 0.0316995, 0.0319152, 0.0320632, 0.0320776, 0.0309045", \
            "0.0306341, 0.0308316, 0.0309952, 0.031326, 0.0316352, 0.0317891, 0.0306805", \
            "0.0303533, 0.0305816, 0.0306757, 0.0309797, 0.0313409, 0.0316346, 0.0298652", \
            "0.0319311, 0.0318619, 0.0317124, 0.0317227, 0.0316342, 0.0312683, 0.0297763", \
            "0.037589, 0.0375871, 0.0372392, 0.0366512, 0.0355095, 0.0336329, 0.030497", \
            "0.0533281, 0.0497474, 0.0489893, 0.0510408, 0.0483361, 0.0441313, 0.0396262" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "-0.000652417, -0.000530887, -0.000395089, -0.000297032, -0.000321766, -0.000253692, -0.0002732", \
            "-0.00138514, -0.00129382, -0.00109276, -0.000796473, -0.000593716, -0.000480281, -0.000467716", \
            "-0.00226994, -0.00208708, -0.00179241, -0.00135296, -0.000911012, -0.000631814, -0.000538382", \
            "-0.00318541, -0.00304522, -0.0027488, -0.00218167, -0.00151677, -0.000992741, -0.000750371", \
            "-0.00246933, -0.00245101, -0.00242858, -0.00228956, -0.00187612, -0.00140653, -0.000908944", \
            "0.00280661, 0.0028688, 0.00243225, 0.00149255, 0.000635875, -0.000237758, -0.000426022", \
            "0.0216625, 0.0211736, 0.0200428, 0.0177028, 0.0137551, 0.00892391, 0.00513131" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0438589, 0.0433853, 0.0433905, 0.0433869, 0.0434118, 0.0426926, 0.0334157", \
            "0.0427745, 0.0431513, 0.043172, 0.0431821, 0.043236, 0.0425141, 0.0332556", \
            "0.042002, 0.0424199, 0.0424447, 0.0424944, 0.0426016, 0.0419107, 0.0325816", \
            "0.0417965, 0.042336, 0.0423519, 0.0423404, 0.0424357, 0.0417394, 0.0322793", \
            "0.0442271, 0.04413, 0.0438885, 0.0434192, 0.0431766, 0.039716, 0.0320924", \
            "0.0520275, 0.0494576, 0.0488044, 0.050717, 0.0492871, 0.0450014, 0.0329243", \
            "0.0740399, 0.0685813, 0.0677845, 0.0657398, 0.0670785, 0.061138, 0.054969" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0520001, 0.0574719, 0.0695537, 0.10255, 0.186227, 0.401615, 0.956086", \
            "0.0547091, 0.0599249, 0.0721966, 0.10515, 0.18907, 0.404656, 0.959201", \
            "0.0618565, 0.0670953, 0.0799981, 0.112847, 0.197362, 0.413105, 0.967814", \
            "0.07953, 0.0852185, 0.0997598, 0.132213, 0.216983, 0.432954, 0.987832", \
            "0.0992067, 0.10799, 0.12886, 0.173763, 0.263818, 0.479293, 1.03391", \
            "0.116883, 0.129834, 0.159685, 0.224543, 0.351907, 0.589533, 1.14179", \
            "0.119998, 0.137879, 0.180226, 0.272261, 0.455285, 0.791664, 1.39791" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0687565, 0.0761244, 0.0926585, 0.133871, 0.23671, 0.499107, 1.16992", \
            "0.0707944, 0.0781137, 0.0950777, 0.137028, 0.240619, 0.50346, 1.17446", \
            "0.0789789, 0.0857173, 0.102509, 0.144696, 0.249307, 0.513256, 1.1849", \
            "0.101443, 0.107748, 0.123991, 0.165278, 0.26963, 0.534329, 1.20658", \
            "0.136675, 0.146214, 0.168813, 0.217903, 0.321126, 0.584239, 1.25609", \
            "0.192343, 0.205174, 0.235757, 0.3036, 0.441245, 0.707131, 1.37382", \
            "0.289801, 0.307644, 0.349662, 0.441184, 0.627822, 0.9881, 1.67624" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0589847, 0.0667056, 0.0845292, 0.13066, 0.247396, 0.547829, 1.32148", \
            "0.0589749, 0.0663286, 0.0841998, 0.130387, 0.247434, 0.547807, 1.3215", \
            "0.0580731, 0.0648139, 0.0830252, 0.12981, 0.247487, 0.547783, 1.32151", \
            "0.0691881, 0.0750073, 0.0894406, 0.131145, 0.247114, 0.547749, 1.32152", \
            "0.0956132, 0.101932, 0.120433, 0.160365, 0.257959, 0.547607, 1.32147", \
            "0.150213, 0.159576, 0.180882, 0.227991, 0.332881, 0.579852, 1.32148", \
            "0.260216, 0.273636, 0.302895, 0.366516, 0.493825, 0.755654, 1.39328" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0665237, 0.0762292, 0.0996453, 0.160635, 0.318294, 0.725144, 1.77363", \
            "0.0666762, 0.076146, 0.0996828, 0.160667, 0.318295, 0.725137, 1.77363", \
            "0.0669083, 0.0757192, 0.0997691, 0.16072, 0.318366, 0.725124, 1.77364", \
            "0.0754782, 0.0827949, 0.103843, 0.160759, 0.318389, 0.725091, 1.77364", \
            "0.10901, 0.118261, 0.138238, 0.185517, 0.324561, 0.725135, 1.77364", \
            "0.156333, 0.169008, 0.197416, 0.261974, 0.3921, 0.745115, 1.77361", \
            "0.246718, 0.26216, 0.299055, 0.381943, 0.558352, 0.902938, 1.81423" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0771418, 0.0819413, 0.0946181, 0.12685, 0.210631, 0.425939, 0.980401", \
            "0.07981, 0.084466, 0.0975209, 0.129841, 0.213887, 0.429228, 0.983759", \
            "0.0871097, 0.0916985, 0.105302, 0.138225, 0.222526, 0.438137, 0.992759", \
            "0.0981552, 0.103757, 0.118171, 0.152165, 0.237174, 0.45322, 1.00811", \
            "0.112895, 0.120711, 0.13872, 0.179751, 0.270215, 0.486485, 1.04154", \
            "0.122403, 0.133623, 0.160049, 0.217327, 0.33204, 0.565928, 1.11973", \
            "0.105875, 0.121825, 0.15979, 0.243133, 0.408288, 0.712346, 1.30646" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.103753, 0.110004, 0.126207, 0.166989, 0.270282, 0.533601, 1.20664", \
            "0.105974, 0.112452, 0.128748, 0.169892, 0.273503, 0.53701, 1.21011", \
            "0.112979, 0.119617, 0.136088, 0.177683, 0.281898, 0.545929, 1.21931", \
            "0.133992, 0.140517, 0.156787, 0.198139, 0.302488, 0.567011, 1.23767", \
            "0.183259, 0.190946, 0.209532, 0.251867, 0.354453, 0.616278, 1.28756", \
            "0.2606, 0.270969, 0.296221, 0.355013, 0.480289, 0.742366, 1.40661", \
            "0.394755, 0.408357, 0.441749, 0.519201, 0.688601, 1.03044, 1.71047" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0610262, 0.0676678, 0.0849314, 0.130488, 0.247475, 0.547789, 1.32151", \
            "0.061325, 0.0676361, 0.0850419, 0.130338, 0.247498, 0.547764, 1.32151", \
            "0.0617305, 0.0676404, 0.0855172, 0.130707, 0.247456, 0.547683, 1.32151", \
            "0.0686358, 0.074292, 0.089794, 0.132439, 0.2476, 0.547744, 1.32152", \
            "0.0944092, 0.100457, 0.116404, 0.153664, 0.25704, 0.547946, 1.32151", \
            "0.154377, 0.161412, 0.177498, 0.217044, 0.314663, 0.572493, 1.32163", \
            "0.282294, 0.290127, 0.309406, 0.356227, 0.463232, 0.710966, 1.37475" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.103464, 0.112194, 0.135848, 0.196689, 0.354467, 0.76206, 1.81292", \
            "0.103365, 0.112308, 0.135758, 0.196674, 0.354467, 0.762087, 1.81294", \
            "0.103147, 0.112382, 0.13556, 0.196607, 0.354456, 0.762055, 1.81292", \
            "0.105153, 0.113949, 0.13584, 0.196378, 0.354392, 0.762105, 1.81292", \
            "0.136161, 0.143287, 0.161993, 0.213423, 0.357952, 0.762074, 1.81294", \
            "0.193263, 0.204346, 0.230088, 0.289149, 0.418036, 0.777955, 1.81296", \
            "0.285441, 0.299911, 0.33402, 0.41378, 0.58474, 0.928443, 1.85019" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0921401, 0.0979104, 0.110576, 0.14379, 0.227574, 0.442934, 0.99743", \
            "0.0947043, 0.100248, 0.113234, 0.146517, 0.2308, 0.446429, 1.00104", \
            "0.101005, 0.106429, 0.119806, 0.153443, 0.238706, 0.454858, 1.00977", \
            "0.110682, 0.116201, 0.130441, 0.165221, 0.250967, 0.468119, 1.02357", \
            "0.124645, 0.130875, 0.146975, 0.184878, 0.27346, 0.490843, 1.04681", \
            "0.131237, 0.140367, 0.161832, 0.209957, 0.313681, 0.542121, 1.09612", \
            "0.1146, 0.127686, 0.158796, 0.227634, 0.366092, 0.638636, 1.22038" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0878871, 0.0925369, 0.104391, 0.133915, 0.20641, 0.386626, 0.826079", \
            "0.0902809, 0.0950699, 0.106915, 0.136527, 0.209029, 0.38926, 0.828591", \
            "0.0981322, 0.102944, 0.114841, 0.144587, 0.217246, 0.3975, 0.836589", \
            "0.120175, 0.12484, 0.136626, 0.16612, 0.238689, 0.418781, 0.857404", \
            "0.166986, 0.172945, 0.186965, 0.219639, 0.291379, 0.46326, 0.906837", \
            "0.236774, 0.244464, 0.26336, 0.30795, 0.404993, 0.593693, 1.02449", \
            "0.352288, 0.362458, 0.387132, 0.445346, 0.574197, 0.842083, 1.35204" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0602446, 0.0678816, 0.0852033, 0.130749, 0.247433, 0.54784, 1.32148", \
            "0.060655, 0.0678573, 0.0851234, 0.130583, 0.247469, 0.547798, 1.32151", \
            "0.061181, 0.0681196, 0.0851709, 0.130481, 0.247506, 0.547755, 1.32152", \
            "0.0635776, 0.0706591, 0.0874364, 0.131455, 0.247452, 0.54781, 1.3215", \
            "0.0827244, 0.0891021, 0.104847, 0.144149, 0.252935, 0.547788, 1.32151", \
            "0.136142, 0.142056, 0.156769, 0.195627, 0.295559, 0.566383, 1.3219", \
            "0.264675, 0.270297, 0.285517, 0.325352, 0.424439, 0.675565, 1.36725" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0972168, 0.102689, 0.118849, 0.160582, 0.267986, 0.546369, 1.26597", \
            "0.0970475, 0.102723, 0.118975, 0.160486, 0.267972, 0.546381, 1.26596", \
            "0.0961476, 0.102559, 0.118887, 0.160189, 0.267898, 0.546342, 1.26597", \
            "0.0994029, 0.106054, 0.121077, 0.160356, 0.267637, 0.546426, 1.26597", \
            "0.133719, 0.13853, 0.151538, 0.184781, 0.278845, 0.546508, 1.26596", \
            "0.192165, 0.200215, 0.218487, 0.262584, 0.35503, 0.588669, 1.26794", \
            "0.294778, 0.305509, 0.330844, 0.389306, 0.516362, 0.772649, 1.3627" \
          );
        }
      }
    }
  }
}
