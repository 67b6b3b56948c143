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
    cell_footprint : "adx_nand3";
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
      capacitance : 0.0067709;
      direction : "input";
      fall_capacitance : 0.00677081;
      rise_capacitance : 0.00677099;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00683861;
      direction : "input";
      fall_capacitance : 0.00682175;
      rise_capacitance : 0.00685548;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00769759;
      direction : "input";
      fall_capacitance : 0.00768334;
      rise_capacitance : 0.00771184;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C) | (!A&!B&C) | (!A&B&!C) | (!A&B&C) | (A&!B&!C) | (A&!B&C) | (A&B&!C)";
      max_capacitance : 0.119253;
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
            "0.000580462, 0.000637786, 0.000733639, 0.000838442, 0.000909357, 0.000939183, 0.000933578", \
            "0.000295801, 0.000371841, 0.000510539, 0.000686632, 0.00082797, 0.000900648, 0.000915062", \
            "-8.25202e-05, 7.57845e-06, 0.000185432, 0.000444377, 0.000687688, 0.000833466, 0.000885614", \
            "-0.000201865, -0.000143666, -9.38938e-06, 0.000233409, 0.000530497, 0.000746811, 0.000846197", \
            "0.00101578, 0.000945574, 0.00082954, 0.000728316, 0.000745469, 0.000826414, 0.000874382", \
            "0.00605135, 0.00577319, 0.00517169, 0.00414803, 0.00295917, 0.00203933, 0.00146469", \
            "0.0202234, 0.019694, 0.0184791, 0.016055, 0.0122453, 0.00807368, 0.00483167" \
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
            "0.0216802, 0.0218807, 0.0222179, 0.0226021, 0.0228858, 0.023034, 0.0230929", \
            "0.0211903, 0.0214061, 0.0218285, 0.0224191, 0.0229414, 0.0232485, 0.0233844", \
            "0.0207883, 0.0209548, 0.0213241, 0.0219764, 0.0227307, 0.0232763, 0.0235514", \
            "0.0209663, 0.0210298, 0.021208, 0.02163, 0.0223501, 0.0230788, 0.0235375", \
            "0.0228028, 0.0227554, 0.0226616, 0.0225575, 0.022649, 0.0230581, 0.0235039", \
            "0.0286558, 0.0284891, 0.0281149, 0.0273576, 0.0261845, 0.0250494, 0.0244233", \
            "0.0437305, 0.0434445, 0.0427732, 0.041327, 0.0386137, 0.0345422, 0.0302455" \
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
            "0.000954312, 0.00100645, 0.00108641, 0.00116117, 0.00120604, 0.00122192, 0.00121017", \
            "0.000724776, 0.000792754, 0.000908793, 0.00104255, 0.00114241, 0.00119074, 0.00119396", \
            "0.000315756, 0.00040377, 0.000572328, 0.000804583, 0.001011, 0.00112889, 0.00116613", \
            "-0.000101146, -1.87972e-05, 0.00015817, 0.000453447, 0.000783052, 0.00101287, 0.00111436", \
            "0.000460549, 0.000458491, 0.000474597, 0.000562872, 0.000766781, 0.000979432, 0.00109572", \
            "0.00464543, 0.00446086, 0.00406427, 0.00338545, 0.00258847, 0.00198767, 0.00159965", \
            "0.0184493, 0.0179896, 0.0169425, 0.0148571, 0.011567, 0.00788089, 0.00494487" \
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
            "0.0318814, 0.0319306, 0.0320263, 0.0321701, 0.0323351, 0.0324904, 0.0326223", \
            "0.0315039, 0.0315819, 0.0317355, 0.0319741, 0.0322345, 0.0324515, 0.0326139", \
            "0.0309569, 0.0310453, 0.0312345, 0.0315688, 0.0319813, 0.0323303, 0.0325666", \
            "0.0307646, 0.0308154, 0.0309403, 0.0312143, 0.0316624, 0.0321344, 0.032478", \
            "0.0322764, 0.0322398, 0.0321619, 0.0320652, 0.0320615, 0.0322487, 0.0325061", \
            "0.0380588, 0.0379146, 0.0375771, 0.0368801, 0.03573, 0.0344733, 0.0336245", \
            "0.0534719, 0.0532258, 0.0526242, 0.0512725, 0.0485932, 0.0444148, 0.0398363" \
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
            "-0.00126377, -0.00113513, -0.000916196, -0.000700651, -0.000587273, -0.00054222, -0.000541391", \
            "-0.00165741, -0.00151342, -0.00125174, -0.000940114, -0.000713609, -0.000598051, -0.000564459", \
            "-0.00233267, -0.00218016, -0.00187432, -0.00142109, -0.000991026, -0.000727366, -0.000619199", \
            "-0.0030556, -0.00293344, -0.00265713, -0.00214511, -0.00149914, -0.000995876, -0.000739057", \
            "-0.00256109, -0.00254748, -0.00249156, -0.00229275, -0.00183438, -0.00127197, -0.00088454", \
            "0.00277229, 0.00258773, 0.00218018, 0.00144516, 0.000557176, -2.42521e-05, -0.000287745", \
            "0.0215054, 0.0210161, 0.0198857, 0.0175572, 0.0136455, 0.00887469, 0.00488752" \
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
            "0.0436354, 0.0436666, 0.0437486, 0.0439198, 0.0441878, 0.0445063, 0.0448181", \
            "0.04327, 0.0433085, 0.0433923, 0.0435697, 0.0438509, 0.0441787, 0.0444954", \
            "0.0428875, 0.0429253, 0.0430118, 0.0432082, 0.0435256, 0.0438886, 0.0442261", \
            "0.0430204, 0.0430277, 0.0430527, 0.0431616, 0.0434098, 0.0437488, 0.0440859", \
            "0.045294, 0.0452142, 0.0450415, 0.0447573, 0.0444548, 0.0442921, 0.0443147", \
            "0.0532174, 0.0530215, 0.0525663, 0.0515986, 0.0499447, 0.0479333, 0.0463002", \
            "0.0743316, 0.074022, 0.0732609, 0.0715192, 0.0679489, 0.0622089, 0.0555972" \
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
            "0.0512887, 0.0564017, 0.0694027, 0.102412, 0.18645, 0.402024, 0.956753", \
            "0.0538324, 0.0589947, 0.0721412, 0.105375, 0.189669, 0.405413, 0.960277", \
            "0.0613935, 0.0664659, 0.0795577, 0.113031, 0.197677, 0.413682, 0.968569", \
            "0.0790742, 0.0851493, 0.0995733, 0.132281, 0.216952, 0.433194, 0.988311", \
            "0.0993054, 0.108227, 0.129056, 0.173761, 0.263755, 0.47927, 1.03409", \
            "0.116892, 0.129617, 0.159556, 0.224478, 0.351824, 0.589441, 1.14177", \
            "0.119465, 0.137678, 0.179682, 0.271708, 0.455116, 0.791447, 1.39777" \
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
            "0.0685336, 0.0754098, 0.0923742, 0.133905, 0.23742, 0.501441, 1.18004", \
            "0.0705801, 0.0775382, 0.0947981, 0.137137, 0.24168, 0.506316, 1.1852", \
            "0.078479, 0.0852205, 0.102239, 0.144735, 0.250179, 0.515819, 1.1952", \
            "0.1013, 0.107668, 0.123766, 0.16516, 0.270308, 0.536632, 1.21666", \
            "0.13652, 0.146147, 0.168781, 0.217853, 0.321801, 0.586595, 1.26652", \
            "0.192339, 0.205222, 0.235796, 0.303665, 0.441322, 0.710714, 1.38592", \
            "0.28967, 0.307642, 0.349695, 0.441221, 0.627884, 0.988444, 1.67686" \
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
            "0.0585507, 0.0657138, 0.0838968, 0.130017, 0.247244, 0.547968, 1.32222", \
            "0.0581779, 0.0653171, 0.0837038, 0.130007, 0.247286, 0.548042, 1.32244", \
            "0.0569414, 0.0640577, 0.0828008, 0.129663, 0.247219, 0.548032, 1.32238", \
            "0.067997, 0.0735846, 0.0888578, 0.130603, 0.246922, 0.547914, 1.32244", \
            "0.0935027, 0.100933, 0.11917, 0.159798, 0.258079, 0.547738, 1.32257", \
            "0.149035, 0.158224, 0.179871, 0.227911, 0.33289, 0.580089, 1.32264", \
            "0.260216, 0.273323, 0.303122, 0.366759, 0.494121, 0.756505, 1.39434" \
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
            "0.0663766, 0.0755515, 0.0992592, 0.160514, 0.318474, 0.725796, 1.7743", \
            "0.0663432, 0.0754287, 0.0992272, 0.160487, 0.318535, 0.725812, 1.77548", \
            "0.0662074, 0.0754555, 0.0991807, 0.160518, 0.318363, 0.725544, 1.77578", \
            "0.0744693, 0.0821571, 0.102854, 0.160446, 0.318415, 0.725848, 1.77595", \
            "0.108161, 0.117149, 0.137732, 0.184891, 0.324307, 0.72613, 1.77606", \
            "0.156373, 0.168579, 0.197669, 0.261943, 0.392291, 0.74477, 1.77601", \
            "0.247514, 0.262708, 0.299386, 0.382598, 0.559412, 0.904139, 1.81695" \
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
            "0.0756979, 0.0808789, 0.0939135, 0.126813, 0.210703, 0.426187, 0.980836", \
            "0.0786528, 0.083909, 0.0970685, 0.130198, 0.214321, 0.429925, 0.984753", \
            "0.0855514, 0.0908846, 0.104273, 0.137793, 0.2223, 0.438156, 0.993119", \
            "0.0975032, 0.103526, 0.117864, 0.152017, 0.237051, 0.453372, 1.00848", \
            "0.112508, 0.120154, 0.1383, 0.179426, 0.270157, 0.486734, 1.04205", \
            "0.122109, 0.133361, 0.159822, 0.217139, 0.331925, 0.566212, 1.12043", \
            "0.105604, 0.121556, 0.159474, 0.242864, 0.408027, 0.712312, 1.30692" \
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
            "0.103683, 0.110086, 0.126335, 0.167205, 0.270698, 0.534804, 1.2141", \
            "0.106065, 0.11258, 0.129017, 0.170304, 0.274194, 0.53872, 1.21798", \
            "0.113077, 0.119631, 0.136254, 0.177905, 0.282445, 0.54736, 1.22713", \
            "0.133981, 0.140388, 0.156723, 0.19812, 0.302759, 0.568244, 1.2484", \
            "0.183316, 0.190956, 0.2095, 0.251811, 0.35458, 0.618931, 1.29825", \
            "0.260748, 0.271031, 0.296324, 0.355134, 0.48037, 0.743917, 1.41885", \
            "0.39473, 0.408363, 0.441653, 0.519254, 0.688703, 1.03081, 1.71128" \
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
            "0.0601787, 0.0670707, 0.084819, 0.130365, 0.247251, 0.548022, 1.32253", \
            "0.060157, 0.0670948, 0.084775, 0.130337, 0.247339, 0.547951, 1.32257", \
            "0.0604475, 0.0672908, 0.084928, 0.130377, 0.247341, 0.547976, 1.32258", \
            "0.0673592, 0.0734184, 0.0895353, 0.13233, 0.247351, 0.548043, 1.32248", \
            "0.0933993, 0.0995486, 0.115154, 0.153364, 0.256817, 0.548137, 1.32249", \
            "0.15399, 0.160606, 0.177136, 0.217149, 0.314861, 0.573075, 1.32266", \
            "0.282871, 0.290421, 0.309766, 0.356224, 0.463768, 0.712106, 1.37558" \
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
            "0.102501, 0.111669, 0.135339, 0.196487, 0.3544, 0.763016, 1.81516", \
            "0.102528, 0.111623, 0.135302, 0.196497, 0.354436, 0.76291, 1.81448", \
            "0.102422, 0.111626, 0.135261, 0.1965, 0.35466, 0.762949, 1.81504", \
            "0.104454, 0.113073, 0.135614, 0.196354, 0.354584, 0.762484, 1.81367", \
            "0.135523, 0.142666, 0.161595, 0.213124, 0.357906, 0.76297, 1.81405", \
            "0.193, 0.203651, 0.229794, 0.289126, 0.418475, 0.778141, 1.81509", \
            "0.285875, 0.30026, 0.334765, 0.414395, 0.585719, 0.929741, 1.85198" \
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
            "0.0906927, 0.0961495, 0.109693, 0.143078, 0.227239, 0.442833, 0.997517", \
            "0.0936244, 0.0991457, 0.112859, 0.146596, 0.231186, 0.447036, 1.00182", \
            "0.0994635, 0.105035, 0.118932, 0.153224, 0.238584, 0.45498, 1.0102", \
            "0.110187, 0.115892, 0.129974, 0.164636, 0.25079, 0.468135, 1.0239", \
            "0.12348, 0.130097, 0.146235, 0.184398, 0.273269, 0.49093, 1.04718", \
            "0.130714, 0.139785, 0.161406, 0.209712, 0.313625, 0.542439, 1.09666", \
            "0.114306, 0.12739, 0.158599, 0.227387, 0.365939, 0.638798, 1.22091" \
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
            "0.0878505, 0.0925657, 0.104472, 0.13404, 0.207161, 0.390707, 0.85857", \
            "0.090458, 0.0952097, 0.107169, 0.136801, 0.209996, 0.393614, 0.861573", \
            "0.098352, 0.103135, 0.115142, 0.144911, 0.218295, 0.401923, 0.869915", \
            "0.120141, 0.124794, 0.136593, 0.166174, 0.23945, 0.423134, 0.890963", \
            "0.167192, 0.172962, 0.187063, 0.219682, 0.292112, 0.474465, 0.941581", \
            "0.236959, 0.244571, 0.263475, 0.307976, 0.405035, 0.59948, 1.06197", \
            "0.352265, 0.362381, 0.387132, 0.445363, 0.574217, 0.842466, 1.35286" \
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
            "0.0600155, 0.0669888, 0.0847208, 0.130315, 0.247322, 0.547967, 1.32257", \
            "0.0600914, 0.0670332, 0.0847482, 0.130344, 0.247332, 0.547968, 1.32254", \
            "0.0603314, 0.0671907, 0.0848626, 0.130374, 0.247323, 0.547935, 1.32257", \
            "0.0634141, 0.0697376, 0.0866044, 0.130941, 0.247281, 0.548009, 1.32262", \
            "0.0821395, 0.0881633, 0.103737, 0.143772, 0.252652, 0.548042, 1.32235", \
            "0.135585, 0.141416, 0.156535, 0.19523, 0.2957, 0.566799, 1.32301", \
            "0.264834, 0.27073, 0.285897, 0.325599, 0.424911, 0.676761, 1.36843" \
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
            "0.096181, 0.102468, 0.118546, 0.1603, 0.268034, 0.546774, 1.26757", \
            "0.0960638, 0.102401, 0.118599, 0.160241, 0.268021, 0.547039, 1.26679", \
            "0.0955213, 0.101872, 0.118285, 0.160189, 0.267972, 0.54706, 1.26742", \
            "0.0986894, 0.104555, 0.119704, 0.15992, 0.267933, 0.546716, 1.26705", \
            "0.132417, 0.138102, 0.150604, 0.184429, 0.278271, 0.546938, 1.26687", \
            "0.191324, 0.199372, 0.218704, 0.262228, 0.355212, 0.585993, 1.26695", \
            "0.295026, 0.305261, 0.330926, 0.389757, 0.517312, 0.77339, 1.36422" \
          );
        }
      }
    }
  }
}
