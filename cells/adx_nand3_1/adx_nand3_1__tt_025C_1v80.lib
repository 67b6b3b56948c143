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
      max_capacitance : 0.119356;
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
            "0.000579115, 0.000636483, 0.000732833, 0.000837808, 0.000908949, 0.000938928, 0.000933338", \
            "0.000291576, 0.000368434, 0.000508139, 0.000685173, 0.000827204, 0.000900317, 0.000914904", \
            "-8.83205e-05, 2.93541e-06, 0.000181357, 0.000441274, 0.000685911, 0.000832861, 0.000885395", \
            "-0.000208706, -0.000151193, -1.93306e-05, 0.000226771, 0.000526838, 0.000745171, 0.000845899", \
            "0.00100956, 0.00094025, 0.000824613, 0.00072188, 0.000736086, 0.000820921, 0.000871835", \
            "0.00604425, 0.00576409, 0.00516291, 0.00413965, 0.00294726, 0.00202576, 0.00145748", \
            "0.0201995, 0.0196703, 0.0184582, 0.0160382, 0.012232, 0.00805813, 0.00481126" \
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
            "0.0216765, 0.0218773, 0.0222159, 0.0226022, 0.0228854, 0.0230279, 0.0230834", \
            "0.0211836, 0.0214015, 0.0218243, 0.0224168, 0.0229409, 0.0232457, 0.023381", \
            "0.0207807, 0.0209482, 0.0213182, 0.0219713, 0.0227278, 0.0232736, 0.0235515", \
            "0.0209527, 0.0210235, 0.0212017, 0.0216232, 0.022344, 0.023074, 0.0235357", \
            "0.0227886, 0.0227437, 0.0226475, 0.0225465, 0.0226384, 0.0230477, 0.0234997", \
            "0.0286368, 0.0284748, 0.0280969, 0.0273383, 0.0261674, 0.0250327, 0.0244129", \
            "0.0437121, 0.0434278, 0.0427567, 0.0413087, 0.0385773, 0.0345184, 0.0302302" \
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
            "0.000953379, 0.00100564, 0.00108563, 0.00116068, 0.00120575, 0.00122173, 0.00120999", \
            "0.000722493, 0.000790945, 0.000907358, 0.00104157, 0.00114184, 0.00119043, 0.00119384", \
            "0.000313516, 0.00040189, 0.000570667, 0.000803407, 0.00101031, 0.00112853, 0.00116598", \
            "-0.000103857, -2.15423e-05, 0.000155168, 0.000452251, 0.000781985, 0.00101248, 0.0011142", \
            "0.000456947, 0.000455517, 0.000471219, 0.000560031, 0.000764673, 0.000978087, 0.00109558", \
            "0.00463894, 0.00445304, 0.00406034, 0.00338286, 0.00258828, 0.00198595, 0.00159789", \
            "0.0184303, 0.0179738, 0.0169315, 0.0148534, 0.0115657, 0.00787759, 0.00493828" \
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
            "0.0318976, 0.0319735, 0.0320306, 0.0321404, 0.0322563, 0.0323854, 0.0325108", \
            "0.0313098, 0.0316064, 0.031722, 0.0319279, 0.0321644, 0.0323506, 0.0325087", \
            "0.030712, 0.0310383, 0.0311938, 0.0315032, 0.0318978, 0.0322322, 0.0324626", \
            "0.0305839, 0.0307632, 0.0308587, 0.0311182, 0.0315612, 0.0320266, 0.0323741", \
            "0.0320563, 0.0321383, 0.032042, 0.0319422, 0.0319219, 0.0321205, 0.0323941", \
            "0.0377364, 0.0376697, 0.0373243, 0.0366572, 0.0355294, 0.0343159, 0.0334908", \
            "0.0530373, 0.052873, 0.0522697, 0.0509116, 0.0482591, 0.0441498, 0.0396709" \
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
            "-0.00126464, -0.00113593, -0.000917014, -0.000701267, -0.00058763, -0.000542954, -0.00054422", \
            "-0.0016606, -0.00151597, -0.00125416, -0.00094202, -0.000714627, -0.000599211, -0.00056657", \
            "-0.00233533, -0.0021832, -0.00187706, -0.0014229, -0.000992296, -0.000728487, -0.000620881", \
            "-0.00305793, -0.00293582, -0.0026594, -0.0021474, -0.00150056, -0.000996979, -0.000740991", \
            "-0.00256588, -0.0025512, -0.00249442, -0.00229582, -0.00183805, -0.00127442, -0.000887064", \
            "0.00276077, 0.00257519, 0.00216987, 0.00144031, 0.000555798, -2.83367e-05, -0.000290674", \
            "0.0214863, 0.0209997, 0.0198704, 0.0175456, 0.0136454, 0.00886828, 0.00487676" \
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
            "0.0436948, 0.0436886, 0.0438354, 0.0438426, 0.0440349, 0.0442508, 0.0445248", \
            "0.0426479, 0.0433743, 0.0434004, 0.0435433, 0.0436584, 0.0438963, 0.0442103", \
            "0.0425064, 0.0428919, 0.0430454, 0.0431202, 0.0432925, 0.0436288, 0.0439537", \
            "0.0424277, 0.0429653, 0.042964, 0.0429761, 0.0431905, 0.0434586, 0.0438112", \
            "0.0445959, 0.0449965, 0.0448161, 0.0444798, 0.0441097, 0.0439462, 0.0440511", \
            "0.0525728, 0.0526193, 0.0521596, 0.0511672, 0.0494123, 0.0475013, 0.0460656", \
            "0.073551, 0.0732399, 0.0724775, 0.0707178, 0.06711, 0.0616317, 0.0555957" \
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
            "0.0513228, 0.0564354, 0.0694532, 0.102424, 0.18645, 0.401942, 0.956672", \
            "0.0538869, 0.0589905, 0.0721714, 0.105393, 0.189708, 0.405336, 0.96035", \
            "0.0614233, 0.0664986, 0.0796048, 0.113072, 0.197683, 0.41367, 0.968706", \
            "0.0790823, 0.0851703, 0.0995836, 0.132333, 0.21698, 0.433155, 0.988391", \
            "0.0992821, 0.108189, 0.129081, 0.173793, 0.263755, 0.479381, 1.03429", \
            "0.116794, 0.129528, 0.159699, 0.22449, 0.35188, 0.5895, 1.14203", \
            "0.119557, 0.137377, 0.179828, 0.271839, 0.455203, 0.791526, 1.3979" \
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
            "0.0685654, 0.0754641, 0.0924418, 0.133891, 0.237521, 0.50153, 1.18015", \
            "0.0706389, 0.0775949, 0.0948302, 0.137159, 0.241771, 0.506441, 1.18529", \
            "0.0785394, 0.0852724, 0.102259, 0.144769, 0.250217, 0.515918, 1.19463", \
            "0.101311, 0.107682, 0.12376, 0.165195, 0.27028, 0.536785, 1.21678", \
            "0.136507, 0.14616, 0.168763, 0.217846, 0.321938, 0.586858, 1.26618", \
            "0.192288, 0.205259, 0.23577, 0.303617, 0.441283, 0.710892, 1.38599", \
            "0.289647, 0.307447, 0.349623, 0.441202, 0.62784, 0.988264, 1.67735" \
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
            "0.0586007, 0.0657213, 0.0840036, 0.130024, 0.24726, 0.548125, 1.32203", \
            "0.0581227, 0.0654401, 0.0836767, 0.130061, 0.247284, 0.54814, 1.32271", \
            "0.0569367, 0.0641717, 0.0828678, 0.129575, 0.247178, 0.548064, 1.32184", \
            "0.0680247, 0.073705, 0.0888648, 0.130734, 0.24677, 0.54817, 1.32196", \
            "0.093509, 0.100905, 0.119292, 0.159718, 0.258063, 0.547541, 1.32224", \
            "0.14897, 0.158228, 0.180056, 0.228003, 0.332835, 0.579983, 1.32276", \
            "0.260921, 0.273693, 0.303129, 0.366551, 0.494251, 0.75658, 1.39403" \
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
            "0.066271, 0.0754463, 0.0993896, 0.160621, 0.318706, 0.72584, 1.77466", \
            "0.0663295, 0.0754888, 0.0992362, 0.160625, 0.31833, 0.725768, 1.77465", \
            "0.0662159, 0.0754981, 0.0992903, 0.160436, 0.318706, 0.725596, 1.77699", \
            "0.0745194, 0.0822794, 0.102988, 0.160441, 0.318781, 0.725721, 1.77559", \
            "0.108028, 0.117153, 0.137669, 0.185084, 0.324525, 0.725719, 1.77735", \
            "0.156559, 0.168672, 0.197382, 0.261518, 0.39261, 0.745682, 1.7764", \
            "0.248792, 0.263247, 0.299589, 0.382402, 0.559637, 0.904757, 1.81794" \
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
            "0.0756871, 0.0808922, 0.0939329, 0.126819, 0.210734, 0.426173, 0.980972", \
            "0.0786807, 0.0838904, 0.0970997, 0.130184, 0.214319, 0.429937, 0.984768", \
            "0.0855565, 0.0909257, 0.104305, 0.137782, 0.222321, 0.438087, 0.993136", \
            "0.0975173, 0.103526, 0.11789, 0.152026, 0.237069, 0.453311, 1.00852", \
            "0.112594, 0.120171, 0.138354, 0.179458, 0.270148, 0.486599, 1.04202", \
            "0.122249, 0.133496, 0.159912, 0.217231, 0.33197, 0.566031, 1.12026", \
            "0.105818, 0.121746, 0.15964, 0.242965, 0.408146, 0.712355, 1.30666" \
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
            "0.103679, 0.110082, 0.126275, 0.167254, 0.270643, 0.534861, 1.21435", \
            "0.106043, 0.112535, 0.129023, 0.170343, 0.274179, 0.538737, 1.21802", \
            "0.113055, 0.119612, 0.136255, 0.177922, 0.282462, 0.547646, 1.22652", \
            "0.134007, 0.140385, 0.156777, 0.198215, 0.302799, 0.568466, 1.24799", \
            "0.183307, 0.190947, 0.209499, 0.251805, 0.354731, 0.619107, 1.29847", \
            "0.260661, 0.270982, 0.29626, 0.355062, 0.480334, 0.74406, 1.41851", \
            "0.394815, 0.408397, 0.441725, 0.519167, 0.688576, 1.03062, 1.71138" \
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
            "0.0602779, 0.0671336, 0.084904, 0.130431, 0.247373, 0.548139, 1.32251", \
            "0.0602194, 0.0671889, 0.0847985, 0.130424, 0.247237, 0.548004, 1.32255", \
            "0.0605666, 0.0673912, 0.0849372, 0.130477, 0.247197, 0.548106, 1.32255", \
            "0.0675902, 0.0735735, 0.0896107, 0.132403, 0.247374, 0.548066, 1.32167", \
            "0.0934212, 0.0993814, 0.115137, 0.153323, 0.256922, 0.548308, 1.3227", \
            "0.153896, 0.160721, 0.176959, 0.217239, 0.314793, 0.572638, 1.32288", \
            "0.282651, 0.290241, 0.309772, 0.356213, 0.463385, 0.71205, 1.37626" \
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
            "0.102496, 0.111668, 0.135245, 0.196445, 0.354519, 0.763109, 1.81347", \
            "0.102434, 0.111617, 0.135375, 0.196468, 0.354502, 0.762714, 1.81476", \
            "0.102398, 0.111553, 0.13536, 0.196564, 0.354436, 0.76243, 1.81543", \
            "0.104309, 0.113017, 0.135525, 0.196547, 0.35445, 0.762123, 1.81416", \
            "0.135423, 0.142571, 0.161746, 0.213341, 0.357988, 0.762481, 1.81385", \
            "0.192582, 0.203419, 0.229864, 0.289047, 0.418564, 0.778525, 1.8132", \
            "0.285958, 0.299957, 0.333993, 0.414672, 0.585456, 0.930037, 1.85279" \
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
            "0.0907002, 0.0961444, 0.109693, 0.143086, 0.22723, 0.442805, 0.997591", \
            "0.0936117, 0.0991739, 0.112871, 0.146607, 0.231198, 0.447032, 1.00179", \
            "0.0995168, 0.105057, 0.118971, 0.153242, 0.238594, 0.454906, 1.01025", \
            "0.110215, 0.115921, 0.129994, 0.164637, 0.250824, 0.468057, 1.02395", \
            "0.123537, 0.130106, 0.146235, 0.184422, 0.273247, 0.490842, 1.04721", \
            "0.130781, 0.139896, 0.161493, 0.209787, 0.313573, 0.542215, 1.09649", \
            "0.114444, 0.127525, 0.158733, 0.227497, 0.366003, 0.638676, 1.22064" \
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
            "0.0878346, 0.0925602, 0.104468, 0.13405, 0.207213, 0.390574, 0.857638", \
            "0.0904625, 0.0952148, 0.107178, 0.136808, 0.21009, 0.393459, 0.861227", \
            "0.0983822, 0.103149, 0.115153, 0.144936, 0.21831, 0.402102, 0.869909", \
            "0.120172, 0.124815, 0.13664, 0.166213, 0.239501, 0.423185, 0.890826", \
            "0.16718, 0.172958, 0.187077, 0.219675, 0.292158, 0.474569, 0.9413", \
            "0.237015, 0.244571, 0.263542, 0.307943, 0.405043, 0.599434, 1.06212", \
            "0.352303, 0.362308, 0.387183, 0.445406, 0.574151, 0.842352, 1.35243" \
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
            "0.0601685, 0.0670677, 0.0846736, 0.130414, 0.247374, 0.547957, 1.32272", \
            "0.0602445, 0.067091, 0.0847233, 0.130382, 0.2473, 0.548083, 1.32227", \
            "0.0604369, 0.0672849, 0.0849019, 0.13045, 0.247289, 0.54809, 1.32269", \
            "0.06349, 0.0698707, 0.086604, 0.131006, 0.247244, 0.548194, 1.32261", \
            "0.0822069, 0.0880962, 0.103654, 0.143774, 0.252613, 0.548285, 1.32267", \
            "0.135353, 0.141389, 0.156449, 0.195381, 0.295648, 0.566548, 1.32305", \
            "0.264795, 0.270397, 0.285765, 0.325439, 0.42452, 0.676147, 1.36844" \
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
            "0.0960016, 0.102381, 0.11844, 0.160318, 0.267935, 0.546535, 1.26776", \
            "0.0960672, 0.102382, 0.118409, 0.160353, 0.268063, 0.546747, 1.26604", \
            "0.0954423, 0.101853, 0.118295, 0.159975, 0.268062, 0.546651, 1.26632", \
            "0.0987077, 0.104504, 0.119817, 0.160078, 0.267987, 0.547096, 1.26741", \
            "0.132311, 0.137966, 0.150515, 0.184394, 0.278313, 0.547, 1.26745", \
            "0.191256, 0.199085, 0.218258, 0.262244, 0.355115, 0.585796, 1.26683", \
            "0.294959, 0.305081, 0.331363, 0.389766, 0.516985, 0.773573, 1.36501" \
          );
        }
      }
    }
  }
}
