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
      capacitance : 0.0067711;
      direction : "input";
      fall_capacitance : 0.00677113;
      rise_capacitance : 0.00677108;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00682368;
      direction : "input";
      fall_capacitance : 0.00679167;
      rise_capacitance : 0.00685569;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00768337;
      direction : "input";
      fall_capacitance : 0.0076547;
      rise_capacitance : 0.00771204;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C) | (!A&!B&C) | (!A&B&!C) | (!A&B&C) | (A&!B&!C) | (A&!B&C) | (A&B&!C)";
      max_capacitance : 0.119338;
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
            "0.000618954, 0.000655925, 0.000762148, 0.000866697, 0.00094227, 0.0010083, 0.00108072", \
            "0.000311169, 0.000387903, 0.000537557, 0.000714028, 0.000859874, 0.000969102, 0.00106178", \
            "-6.87274e-05, 2.20222e-05, 0.000198782, 0.000469964, 0.000716344, 0.000900327, 0.00103116", \
            "-0.000189113, -0.000133186, -8.98338e-06, 0.00025314, 0.000548862, 0.000809678, 0.000988797", \
            "0.00103895, 0.000807911, 0.000851205, 0.000720542, 0.000713197, 0.000871077, 0.00100758", \
            "0.00608931, 0.00594275, 0.00533072, 0.00419854, 0.00302807, 0.00197445, 0.00156439", \
            "0.0205013, 0.0198272, 0.0186198, 0.0161783, 0.0123496, 0.00820994, 0.00514239" \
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
            "0.0216764, 0.0218756, 0.0222154, 0.0225864, 0.0226679, 0.022459, 0.0207195", \
            "0.0211835, 0.0213993, 0.0218238, 0.0223997, 0.0227105, 0.0226599, 0.0209935", \
            "0.0207805, 0.0209444, 0.0212952, 0.0219487, 0.0224691, 0.0226604, 0.0211221", \
            "0.0209521, 0.0210084, 0.0211264, 0.0215778, 0.0219942, 0.0223909, 0.0210224", \
            "0.0227884, 0.0219627, 0.022621, 0.0222379, 0.021841, 0.0221458, 0.0207689", \
            "0.0286381, 0.0272351, 0.0265565, 0.0273273, 0.0261429, 0.0231193, 0.0210144", \
            "0.0423743, 0.0407094, 0.0399456, 0.0376816, 0.0385641, 0.0344098, 0.030179" \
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
            "0.000993218, 0.00103504, 0.001115, 0.00119981, 0.00125377, 0.00130604, 0.00137294", \
            "0.000742086, 0.000820203, 0.000936583, 0.00108065, 0.00118983, 0.00127452, 0.00135643", \
            "0.000333109, 0.000431334, 0.000599664, 0.000842682, 0.0010578, 0.0012121, 0.00132782", \
            "-8.66887e-05, 7.76329e-06, 0.000184366, 0.000490838, 0.000828539, 0.00109451, 0.00127423", \
            "0.000486486, 0.000484146, 0.000496696, 0.000597831, 0.000803164, 0.00105438, 0.0012305", \
            "0.00468472, 0.00451432, 0.00412055, 0.00346123, 0.00268624, 0.00202718, 0.00170634", \
            "0.0186239, 0.01813, 0.0170822, 0.0150057, 0.0117229, 0.00805393, 0.00529096" \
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
            "0.0318975, 0.0318569, 0.0319124, 0.0320518, 0.0321048, 0.0320199, 0.0307077", \
            "0.0313097, 0.0314876, 0.0316019, 0.0318376, 0.0319863, 0.0319647, 0.0306795", \
            "0.0307118, 0.0309139, 0.031068, 0.031409, 0.0317075, 0.031818, 0.0305998", \
            "0.0304, 0.0306209, 0.0307136, 0.0310126, 0.0313338, 0.0315719, 0.0304486", \
            "0.031917, 0.0318636, 0.0317162, 0.0317353, 0.0315265, 0.0315417, 0.0294483", \
            "0.03759, 0.0375894, 0.0372456, 0.0366559, 0.035526, 0.0331306, 0.0299605", \
            "0.0533498, 0.0496567, 0.0524246, 0.0510643, 0.0483578, 0.0441304, 0.039636" \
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
            "-0.0012248, -0.00110659, -0.000887625, -0.000672758, -0.00055653, -0.000500777, -0.000513463", \
            "-0.00164101, -0.00148676, -0.00122479, -0.000913767, -0.000684549, -0.000558511, -0.000539098", \
            "-0.00231639, -0.00215379, -0.00184782, -0.00139577, -0.000964803, -0.000691936, -0.000599329", \
            "-0.00304148, -0.00290641, -0.00263013, -0.00212214, -0.0014821, -0.00097012, -0.000731984", \
            "-0.00253669, -0.00252283, -0.00246858, -0.00230259, -0.00186791, -0.00140329, -0.000910749", \
            "0.00281356, 0.00286989, 0.00244347, 0.00149928, 0.000633857, -0.000238215, -0.000427242", \
            "0.0216798, 0.0211544, 0.0200491, 0.0177066, 0.013763, 0.00892544, 0.00513147" \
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
            "0.0436947, 0.0434866, 0.0434907, 0.0434749, 0.0434927, 0.0427191, 0.0333305", \
            "0.0426477, 0.0430261, 0.0430472, 0.0430583, 0.0431037, 0.0423413, 0.0329132", \
            "0.0421003, 0.0425245, 0.0425625, 0.0426086, 0.0427084, 0.0419789, 0.0324854", \
            "0.0418843, 0.0424221, 0.042413, 0.0423854, 0.0424493, 0.0417087, 0.0320743", \
            "0.0441812, 0.0440911, 0.043881, 0.0433551, 0.0430177, 0.0392758, 0.031768", \
            "0.0520399, 0.0493974, 0.0486254, 0.0507122, 0.0492944, 0.0440828, 0.032242", \
            "0.0740638, 0.0735787, 0.067672, 0.0710552, 0.0671021, 0.0607627, 0.0549664" \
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
            "0.0513228, 0.0564527, 0.0694356, 0.102422, 0.186413, 0.402025, 0.956565", \
            "0.0538869, 0.0590587, 0.0721721, 0.105376, 0.189702, 0.405399, 0.960239", \
            "0.0614233, 0.0665069, 0.079621, 0.113065, 0.197727, 0.413662, 0.968479", \
            "0.0790823, 0.0851604, 0.0996124, 0.132363, 0.216979, 0.433222, 0.988204", \
            "0.0992821, 0.108083, 0.129097, 0.173799, 0.263741, 0.479312, 1.0341", \
            "0.117147, 0.129569, 0.159736, 0.224512, 0.351876, 0.589504, 1.14194", \
            "0.119406, 0.137393, 0.179614, 0.271675, 0.455203, 0.79156, 1.39802" \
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
            "0.0685654, 0.0754571, 0.0924207, 0.133924, 0.236965, 0.499873, 1.17092", \
            "0.0706389, 0.0775926, 0.0947971, 0.137092, 0.241288, 0.504736, 1.17674", \
            "0.0785394, 0.0852487, 0.10227, 0.14474, 0.249767, 0.513993, 1.18668", \
            "0.101311, 0.107672, 0.123732, 0.165177, 0.269891, 0.534742, 1.20758", \
            "0.136507, 0.146124, 0.168755, 0.21779, 0.321092, 0.58473, 1.25676", \
            "0.192318, 0.205206, 0.235777, 0.303622, 0.441282, 0.707496, 1.37499", \
            "0.289557, 0.307621, 0.349623, 0.441203, 0.62784, 0.988255, 1.67732" \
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
            "0.0586007, 0.0656384, 0.0838393, 0.130073, 0.247249, 0.548044, 1.32189", \
            "0.0581227, 0.0654447, 0.0836809, 0.13004, 0.247206, 0.548216, 1.32237", \
            "0.0569367, 0.0641459, 0.082903, 0.129699, 0.247336, 0.548098, 1.32183", \
            "0.0680247, 0.0735862, 0.0888962, 0.130615, 0.246845, 0.5482, 1.32214", \
            "0.093509, 0.100981, 0.119258, 0.159773, 0.258192, 0.547885, 1.32171", \
            "0.149286, 0.158115, 0.180048, 0.227992, 0.333032, 0.58022, 1.32251", \
            "0.260908, 0.27361, 0.303334, 0.366717, 0.494251, 0.756381, 1.39467" \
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
            "0.066271, 0.0754856, 0.0993759, 0.160427, 0.318767, 0.726187, 1.77676", \
            "0.0663295, 0.0755723, 0.0992018, 0.160614, 0.318659, 0.725422, 1.77385", \
            "0.0662159, 0.0754542, 0.0993424, 0.160636, 0.318526, 0.726466, 1.77358", \
            "0.0745194, 0.0822782, 0.102848, 0.16055, 0.31851, 0.726663, 1.77671", \
            "0.108028, 0.117145, 0.137674, 0.184999, 0.324942, 0.725643, 1.77594", \
            "0.156489, 0.168622, 0.197374, 0.261999, 0.392607, 0.746062, 1.77376", \
            "0.248216, 0.26266, 0.299035, 0.382328, 0.559637, 0.904363, 1.81775" \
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
            "0.0756871, 0.0808972, 0.093929, 0.126792, 0.21072, 0.426201, 0.980949", \
            "0.0786807, 0.083932, 0.0971062, 0.130199, 0.214296, 0.429947, 0.984817", \
            "0.0855565, 0.0908845, 0.104308, 0.137813, 0.222316, 0.438185, 0.992885", \
            "0.09752, 0.103535, 0.11789, 0.152044, 0.23707, 0.45331, 1.00864", \
            "0.112571, 0.120196, 0.138369, 0.179472, 0.270126, 0.486599, 1.04178", \
            "0.122215, 0.133452, 0.159912, 0.217231, 0.33197, 0.566049, 1.12023", \
            "0.105822, 0.121741, 0.159676, 0.243034, 0.408171, 0.712355, 1.30666" \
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
            "0.103679, 0.110087, 0.126272, 0.16724, 0.270648, 0.534224, 1.20826", \
            "0.106043, 0.112528, 0.129017, 0.170345, 0.27414, 0.53779, 1.21207", \
            "0.113055, 0.119651, 0.136248, 0.177936, 0.282325, 0.546872, 1.22038", \
            "0.134007, 0.140383, 0.156767, 0.198202, 0.30276, 0.567669, 1.24215", \
            "0.183323, 0.190949, 0.209511, 0.251821, 0.354464, 0.618096, 1.28837", \
            "0.260662, 0.271001, 0.296269, 0.355062, 0.480334, 0.742824, 1.40785", \
            "0.3948, 0.408399, 0.441663, 0.519147, 0.688648, 1.03062, 1.71138" \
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
            "0.0602779, 0.0671207, 0.0848048, 0.130414, 0.247289, 0.548098, 1.32217", \
            "0.0602194, 0.0671315, 0.0848103, 0.130444, 0.247284, 0.547904, 1.32269", \
            "0.0605666, 0.067363, 0.084928, 0.130366, 0.247298, 0.547891, 1.32169", \
            "0.0676071, 0.0734097, 0.0896011, 0.13227, 0.247384, 0.548065, 1.32258", \
            "0.0933726, 0.0995581, 0.11513, 0.153334, 0.256715, 0.548362, 1.32184", \
            "0.154029, 0.16052, 0.176888, 0.217239, 0.314793, 0.573123, 1.32285", \
            "0.282805, 0.290179, 0.309697, 0.355968, 0.463468, 0.71205, 1.37626" \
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
            "0.102496, 0.111688, 0.135242, 0.196484, 0.354816, 0.763058, 1.81317", \
            "0.102434, 0.111565, 0.135355, 0.196458, 0.35445, 0.762692, 1.81307", \
            "0.102398, 0.111629, 0.135331, 0.196625, 0.354481, 0.762427, 1.81532", \
            "0.104386, 0.112999, 0.135583, 0.196439, 0.354728, 0.762283, 1.81427", \
            "0.135394, 0.142528, 0.16166, 0.213348, 0.358156, 0.762543, 1.81541", \
            "0.192596, 0.203611, 0.229865, 0.289047, 0.418564, 0.77878, 1.81339", \
            "0.28594, 0.300105, 0.334436, 0.414774, 0.585705, 0.930037, 1.85279" \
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
            "0.0907002, 0.0961653, 0.109682, 0.14307, 0.227209, 0.442735, 0.997521", \
            "0.0936117, 0.0991743, 0.11289, 0.146618, 0.2312, 0.446973, 1.00193", \
            "0.0995135, 0.10507, 0.118941, 0.153227, 0.238596, 0.454926, 1.01017", \
            "0.110214, 0.115903, 0.129991, 0.164664, 0.2508, 0.46804, 1.02392", \
            "0.123535, 0.130119, 0.14624, 0.184397, 0.273276, 0.490885, 1.04701", \
            "0.130768, 0.139884, 0.161486, 0.209778, 0.313587, 0.542213, 1.09664", \
            "0.114448, 0.127533, 0.158742, 0.227494, 0.366003, 0.638677, 1.22064" \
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
            "0.0878346, 0.0925584, 0.10447, 0.133986, 0.206688, 0.387124, 0.826719", \
            "0.0904625, 0.0952166, 0.107148, 0.136773, 0.209531, 0.38988, 0.829321", \
            "0.0983695, 0.10315, 0.11516, 0.144897, 0.217735, 0.398255, 0.837974", \
            "0.120153, 0.124817, 0.136629, 0.166162, 0.238858, 0.419177, 0.858324", \
            "0.16718, 0.172954, 0.18707, 0.219596, 0.291394, 0.463534, 0.907129", \
            "0.236916, 0.24456, 0.263461, 0.307878, 0.405002, 0.593739, 1.02531", \
            "0.352293, 0.362344, 0.387178, 0.44542, 0.574151, 0.842147, 1.35243" \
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
            "0.0601685, 0.0670604, 0.0846759, 0.130428, 0.247272, 0.548206, 1.32286", \
            "0.0602445, 0.0671088, 0.0847483, 0.130355, 0.247364, 0.548219, 1.32265", \
            "0.0604267, 0.067279, 0.0849251, 0.130428, 0.247189, 0.54821, 1.32304", \
            "0.0634965, 0.0697451, 0.0866675, 0.130831, 0.247216, 0.548132, 1.32315", \
            "0.0822157, 0.0881502, 0.103652, 0.143844, 0.252761, 0.548242, 1.32186", \
            "0.135647, 0.1414, 0.156488, 0.195378, 0.295185, 0.566493, 1.32352", \
            "0.264782, 0.270387, 0.285804, 0.325394, 0.42452, 0.67609, 1.36844" \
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
            "0.0960016, 0.102334, 0.118453, 0.160307, 0.268164, 0.547133, 1.26764", \
            "0.0960672, 0.10238, 0.118598, 0.160354, 0.267721, 0.546501, 1.26781", \
            "0.0954721, 0.101854, 0.118258, 0.159993, 0.268033, 0.546455, 1.26754", \
            "0.0986204, 0.104517, 0.119802, 0.160065, 0.267805, 0.54642, 1.26772", \
            "0.132319, 0.1379, 0.150548, 0.184404, 0.27858, 0.54649, 1.26768", \
            "0.191396, 0.19935, 0.218469, 0.262271, 0.355029, 0.588749, 1.26917", \
            "0.294993, 0.305712, 0.331366, 0.389738, 0.516985, 0.773552, 1.36501" \
          );
        }
      }
    }
  }
}
