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
  cell ("adx_xnor2_1") {
    area : 53.8016;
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
      capacitance : 0.015355;
      direction : "input";
      fall_capacitance : 0.0159137;
      max_transition : 1.5;
      rise_capacitance : 0.0147964;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.014736;
      direction : "input";
      fall_capacitance : 0.0147259;
      max_transition : 1.5;
      rise_capacitance : 0.0147461;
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
            "0.0382916, 0.0383378, 0.0383146, 0.0384329, 0.0387076, 0.039024, 0.0392605", \
            "0.0369463, 0.0372794, 0.0372695, 0.0374247, 0.0376556, 0.03794, 0.0382007", \
            "0.0359374, 0.036252, 0.0363101, 0.0364414, 0.0367189, 0.0370051, 0.0372611", \
            "0.0344419, 0.0350446, 0.0349996, 0.0351409, 0.0354013, 0.0356958, 0.035962", \
            "0.034155, 0.0344074, 0.0344536, 0.0345604, 0.0348602, 0.0351722, 0.0354404", \
            "0.0376627, 0.0365571, 0.0365137, 0.0364972, 0.0378923, 0.0383841, 0.0387018", \
            "0.0509845, 0.0475171, 0.0512231, 0.0512865, 0.0516218, 0.0516796, 0.0520474" \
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
            "0.0800583, 0.0792256, 0.0789601, 0.0787139, 0.0785101, 0.0784368, 0.0784474", \
            "0.0793036, 0.0795609, 0.0793689, 0.0790633, 0.0788631, 0.0787838, 0.0787942", \
            "0.0787252, 0.0789127, 0.0787283, 0.0784572, 0.078256, 0.0781687, 0.0781934", \
            "0.0782287, 0.0785196, 0.0783323, 0.0780209, 0.0778304, 0.0777593, 0.0778021", \
            "0.0786465, 0.0786913, 0.0784275, 0.0781612, 0.0779639, 0.0778998, 0.0779443", \
            "0.0824768, 0.0826145, 0.0823825, 0.0823536, 0.0817894, 0.0818037, 0.0818426", \
            "0.0962394, 0.0922858, 0.0960152, 0.0957972, 0.0956646, 0.0954684, 0.0955758" \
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
            "0.0386996, 0.0379071, 0.0380336, 0.0383684, 0.0387068, 0.038952, 0.0393979", \
            "0.0380918, 0.0381638, 0.0384919, 0.0387826, 0.0391043, 0.0394054, 0.0399118", \
            "0.0375858, 0.0375784, 0.0379262, 0.0382037, 0.0385315, 0.0388856, 0.0400347", \
            "0.0373927, 0.037429, 0.0380389, 0.0382601, 0.0386321, 0.0391666, 0.0411192", \
            "0.03994, 0.0400955, 0.0398736, 0.0401035, 0.0407691, 0.0417667, 0.0457412", \
            "0.047066, 0.0429979, 0.0429986, 0.0469832, 0.0471949, 0.0474118, 0.0634354", \
            "0.0619355, 0.0582991, 0.0579908, 0.0577415, 0.0602512, 0.0648893, 0.0676469" \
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
            "0.00499216, 0.00487436, 0.00501481, 0.00522405, 0.00553186, 0.00569171, 0.00582635", \
            "0.0040751, 0.00409395, 0.00413721, 0.00437909, 0.00460163, 0.00481203, 0.00488755", \
            "0.00328115, 0.00334871, 0.00346002, 0.00362727, 0.0038573, 0.00404456, 0.0042124", \
            "0.00246048, 0.00245581, 0.00251756, 0.00272564, 0.00294397, 0.00314446, 0.00334493", \
            "0.00369195, 0.00362464, 0.0035045, 0.00351544, 0.00369813, 0.00389653, 0.00414486", \
            "0.00953603, 0.0101073, 0.0099352, 0.00912114, 0.00900732, 0.00901941, 0.00941007", \
            "0.0284737, 0.0284869, 0.0281616, 0.0277311, 0.027391, 0.025583, 0.0253943" \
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
            "0.0383674, 0.0384849, 0.0386026, 0.0388368, 0.0391516, 0.0394022, 0.0396034", \
            "0.0374225, 0.0377041, 0.0378149, 0.0380372, 0.0383535, 0.0386033, 0.0388046", \
            "0.0367225, 0.0369495, 0.0370499, 0.0372865, 0.037622, 0.0378788, 0.0380795", \
            "0.0360844, 0.0362331, 0.0362956, 0.0365495, 0.0368312, 0.0371155, 0.0373214", \
            "0.0361705, 0.0363892, 0.0365047, 0.0367076, 0.0370528, 0.0373462, 0.0375579", \
            "0.0403303, 0.0392701, 0.0392747, 0.0405157, 0.0409075, 0.0411781, 0.0414475", \
            "0.0552076, 0.0509926, 0.0553882, 0.05557, 0.0555584, 0.0558851, 0.0562331" \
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
            "0.087582, 0.0876654, 0.0874993, 0.0872536, 0.0870495, 0.0870084, 0.0872376", \
            "0.0877839, 0.088149, 0.0879543, 0.0877588, 0.0875745, 0.0874791, 0.0875704", \
            "0.0872315, 0.0877041, 0.0874451, 0.0872763, 0.0870954, 0.087009, 0.0870718", \
            "0.0868651, 0.0869654, 0.0867453, 0.086579, 0.0863358, 0.0863097, 0.0863687", \
            "0.0857087, 0.0857923, 0.0855964, 0.0853305, 0.0851475, 0.0851039, 0.0851613", \
            "0.0891287, 0.0892527, 0.0890348, 0.0885492, 0.0883986, 0.0884595, 0.0884609", \
            "0.104088, 0.101754, 0.103899, 0.103672, 0.103338, 0.10327, 0.103354" \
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
            "0.0534265, 0.0532242, 0.0533196, 0.0535196, 0.0539293, 0.0544261, 0.055098", \
            "0.0531929, 0.0535932, 0.0535957, 0.0538022, 0.0542189, 0.0547031, 0.0554531", \
            "0.052601, 0.0531311, 0.0531794, 0.0533621, 0.0537669, 0.0543145, 0.0552409", \
            "0.0522648, 0.0532165, 0.053195, 0.0533543, 0.053836, 0.0545535, 0.0558544", \
            "0.054916, 0.0548471, 0.0548312, 0.0549441, 0.0558724, 0.0570643, 0.0613413", \
            "0.0625631, 0.0565387, 0.0626083, 0.0625009, 0.0627266, 0.0630812, 0.0787268", \
            "0.0773726, 0.0720819, 0.0717401, 0.0714044, 0.0727027, 0.081664, 0.0841667" \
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
            "-0.000130772, -0.000228544, -9.64968e-05, 0.000119169, 0.000361095, 0.000655574, 0.000920161", \
            "-0.00158029, -0.00147682, -0.00134785, -0.00112625, -0.000827411, -0.000624685, -0.000372083", \
            "-0.00331734, -0.00314894, -0.00311701, -0.00288723, -0.00260506, -0.00234374, -0.00211503", \
            "-0.00521757, -0.00508828, -0.00499862, -0.00478428, -0.00448675, -0.00420953, -0.00396654", \
            "-0.00497837, -0.00504249, -0.00510695, -0.00506336, -0.00477171, -0.00447949, -0.00416823", \
            "0.000325895, 0.000815517, 0.000141276, 1.54022e-05, 3.60998e-05, 0.000119028, 0.000498812", \
            "0.0196194, 0.019757, 0.0194611, 0.0190493, 0.0187054, 0.0170987, 0.0169613" \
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
            "0.334576, 0.345427, 0.366747, 0.405895, 0.479179, 0.625839, 0.945175", \
            "0.337036, 0.348165, 0.369434, 0.408556, 0.481777, 0.628434, 0.947771", \
            "0.343131, 0.354449, 0.375597, 0.414741, 0.487934, 0.6346, 0.953938", \
            "0.362272, 0.373696, 0.394791, 0.433946, 0.507158, 0.653827, 0.973162", \
            "0.411903, 0.42253, 0.443866, 0.483028, 0.556369, 0.703096, 1.02244", \
            "0.504103, 0.515123, 0.536227, 0.575415, 0.649067, 0.796085, 1.11551", \
            "0.659834, 0.670606, 0.692157, 0.732064, 0.806392, 0.95396, 1.27345" \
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
            "0.400983, 0.412043, 0.431835, 0.466622, 0.530494, 0.662674, 0.958813", \
            "0.401718, 0.413291, 0.433089, 0.46788, 0.53176, 0.663936, 0.960103", \
            "0.406686, 0.41827, 0.438066, 0.472857, 0.536735, 0.668926, 0.965125", \
            "0.422385, 0.433988, 0.453773, 0.488571, 0.552379, 0.684659, 0.980857", \
            "0.455605, 0.466484, 0.486348, 0.521284, 0.585098, 0.717339, 1.01349", \
            "0.500182, 0.51108, 0.530469, 0.564891, 0.628936, 0.76141, 1.05737", \
            "0.553119, 0.563607, 0.582307, 0.615894, 0.679067, 0.811263, 1.10711" \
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
            "0.0433971, 0.0506179, 0.0670274, 0.100969, 0.175668, 0.350218, 0.760578", \
            "0.0437818, 0.0510277, 0.0670783, 0.101047, 0.175847, 0.350256, 0.760587", \
            "0.0439553, 0.0511741, 0.0670766, 0.101064, 0.175942, 0.350272, 0.76059", \
            "0.0441216, 0.0512355, 0.0670269, 0.101046, 0.176039, 0.350282, 0.76059", \
            "0.0429989, 0.0506396, 0.0670429, 0.100935, 0.175712, 0.350189, 0.760566", \
            "0.0429609, 0.049351, 0.0660778, 0.100956, 0.176533, 0.350618, 0.760701", \
            "0.0428825, 0.0520677, 0.0686247, 0.102307, 0.177652, 0.351146, 0.76124" \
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
            "0.0551917, 0.0649807, 0.0800304, 0.112694, 0.190054, 0.382191, 0.837558", \
            "0.0552181, 0.0649108, 0.0801418, 0.11269, 0.190072, 0.3822, 0.837557", \
            "0.0552404, 0.0649362, 0.0801242, 0.112701, 0.190072, 0.382196, 0.837557", \
            "0.0554836, 0.0652461, 0.0794752, 0.112783, 0.19006, 0.382159, 0.837559", \
            "0.0556687, 0.0654418, 0.079259, 0.112874, 0.190286, 0.382291, 0.837555", \
            "0.0541323, 0.0624642, 0.078126, 0.112086, 0.18974, 0.38238, 0.837577", \
            "0.0520066, 0.0609572, 0.0754514, 0.109628, 0.188346, 0.381391, 0.836542" \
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
            "0.141452, 0.152674, 0.173462, 0.211964, 0.28395, 0.428257, 0.736575", \
            "0.143225, 0.154462, 0.175193, 0.213733, 0.285727, 0.430059, 0.738388", \
            "0.149556, 0.160632, 0.18123, 0.21968, 0.291688, 0.436057, 0.736167", \
            "0.168824, 0.179475, 0.199735, 0.237882, 0.309966, 0.454572, 0.754683", \
            "0.202994, 0.213937, 0.235334, 0.274936, 0.348135, 0.493361, 0.792783", \
            "0.248413, 0.259057, 0.280332, 0.320415, 0.396601, 0.549577, 0.847976", \
            "0.311583, 0.323992, 0.347572, 0.390513, 0.469556, 0.623343, 0.949498" \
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
            "0.134337, 0.142404, 0.159515, 0.191328, 0.253323, 0.384845, 0.680785", \
            "0.136586, 0.144581, 0.16168, 0.193598, 0.255573, 0.387063, 0.683018", \
            "0.142936, 0.150947, 0.16802, 0.199999, 0.261972, 0.393463, 0.689452", \
            "0.161793, 0.169839, 0.186776, 0.218648, 0.280585, 0.412164, 0.708251", \
            "0.203665, 0.21208, 0.229412, 0.261773, 0.324185, 0.45607, 0.752149", \
            "0.265127, 0.2753, 0.294168, 0.328491, 0.393379, 0.527505, 0.824522", \
            "0.356289, 0.368322, 0.390842, 0.430822, 0.501495, 0.640987, 0.943612" \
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
            "0.0398391, 0.0462175, 0.0622071, 0.0969167, 0.173089, 0.348556, 0.7597", \
            "0.0396363, 0.046369, 0.0620434, 0.0968221, 0.173124, 0.348564, 0.759682", \
            "0.0391534, 0.0464627, 0.0617926, 0.0967017, 0.173132, 0.348557, 0.75994", \
            "0.0382178, 0.0464417, 0.061616, 0.0967008, 0.173143, 0.34853, 0.759931", \
            "0.0428053, 0.0494173, 0.0665426, 0.101384, 0.175716, 0.349506, 0.760131", \
            "0.0460912, 0.054361, 0.0708806, 0.105952, 0.183528, 0.359774, 0.765742", \
            "0.0599196, 0.0679916, 0.084063, 0.118314, 0.192714, 0.364965, 0.775149" \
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
            "0.0412711, 0.0469027, 0.0635335, 0.0984257, 0.182327, 0.37902, 0.836067", \
            "0.0415213, 0.0466898, 0.0637906, 0.0984869, 0.182294, 0.379053, 0.83606", \
            "0.0416381, 0.0470446, 0.0639626, 0.0987587, 0.182242, 0.379078, 0.83605", \
            "0.0414728, 0.047097, 0.0640625, 0.0989788, 0.182236, 0.379095, 0.836036", \
            "0.0445449, 0.0501445, 0.0665853, 0.102368, 0.183735, 0.379425, 0.836074", \
            "0.0513466, 0.0582235, 0.0764014, 0.110655, 0.191224, 0.38437, 0.837757", \
            "0.0656083, 0.0753076, 0.0935454, 0.129957, 0.208481, 0.398554, 0.848275" \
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
            "0.322116, 0.333138, 0.353927, 0.392664, 0.465322, 0.611251, 0.929859", \
            "0.32446, 0.335536, 0.356312, 0.395048, 0.467705, 0.613627, 0.932233", \
            "0.332869, 0.343515, 0.36435, 0.403111, 0.475798, 0.621722, 0.940328", \
            "0.355639, 0.365803, 0.386695, 0.425459, 0.498161, 0.644084, 0.962691", \
            "0.410673, 0.420841, 0.441723, 0.480481, 0.553187, 0.699129, 1.01775", \
            "0.514383, 0.52496, 0.545918, 0.584648, 0.65761, 0.803795, 1.12253", \
            "0.679344, 0.690159, 0.711625, 0.75132, 0.825226, 0.9721, 1.29066" \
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
            "0.434903, 0.445754, 0.465636, 0.500741, 0.564648, 0.696904, 0.993171", \
            "0.437717, 0.449449, 0.469241, 0.504202, 0.568114, 0.700462, 0.996815", \
            "0.4447, 0.456731, 0.476505, 0.511416, 0.575373, 0.707726, 1.00417", \
            "0.45704, 0.467946, 0.487866, 0.523089, 0.586935, 0.719376, 1.01587", \
            "0.47693, 0.488424, 0.508225, 0.543057, 0.60699, 0.739476, 1.03592", \
            "0.519165, 0.529897, 0.549249, 0.584128, 0.648133, 0.780543, 1.07658", \
            "0.581095, 0.590903, 0.609922, 0.643835, 0.706975, 0.839035, 1.13546" \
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
            "0.0408251, 0.0482749, 0.0636442, 0.0982925, 0.174275, 0.348962, 0.759656", \
            "0.0410022, 0.0482278, 0.0637548, 0.0983639, 0.174276, 0.348957, 0.75966", \
            "0.0394961, 0.048454, 0.0634556, 0.0978069, 0.174206, 0.348961, 0.75963", \
            "0.0396885, 0.0481067, 0.0642023, 0.0981333, 0.174004, 0.348869, 0.759561", \
            "0.0396167, 0.0481939, 0.0642027, 0.098135, 0.174043, 0.34889, 0.759557", \
            "0.0406616, 0.0475043, 0.0648783, 0.0987366, 0.174629, 0.34915, 0.759603", \
            "0.0428155, 0.0517434, 0.0680275, 0.101358, 0.176757, 0.349942, 0.75931" \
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
            "0.0559209, 0.0649599, 0.0795447, 0.112494, 0.190071, 0.382186, 0.837384", \
            "0.0554414, 0.0651941, 0.078874, 0.112674, 0.190061, 0.382162, 0.837505", \
            "0.0553842, 0.0650822, 0.0795456, 0.112682, 0.189946, 0.382146, 0.837549", \
            "0.0567248, 0.0647074, 0.0800835, 0.112772, 0.190118, 0.382314, 0.837531", \
            "0.0555895, 0.0653805, 0.0792449, 0.112857, 0.190145, 0.382173, 0.837556", \
            "0.053424, 0.0627537, 0.0784449, 0.112183, 0.189985, 0.38233, 0.837551", \
            "0.053977, 0.0594084, 0.0774792, 0.11009, 0.18883, 0.382047, 0.837431" \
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
            "0.167195, 0.177983, 0.199235, 0.238522, 0.311658, 0.457094, 0.766196", \
            "0.169072, 0.179713, 0.200981, 0.240262, 0.313404, 0.458847, 0.767942", \
            "0.175521, 0.186022, 0.207271, 0.246494, 0.319631, 0.465099, 0.774205", \
            "0.194414, 0.204803, 0.22588, 0.264911, 0.338036, 0.483641, 0.792955", \
            "0.237171, 0.248261, 0.269423, 0.308368, 0.381509, 0.527389, 0.828556", \
            "0.298002, 0.309542, 0.331247, 0.371557, 0.447743, 0.599949, 0.900349", \
            "0.394768, 0.407236, 0.430699, 0.472837, 0.550514, 0.702967, 1.02892" \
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
            "0.148167, 0.156743, 0.173804, 0.205366, 0.267497, 0.399138, 0.695028", \
            "0.150551, 0.159401, 0.176417, 0.208, 0.270079, 0.401771, 0.697653", \
            "0.157692, 0.166103, 0.183174, 0.214742, 0.276878, 0.408524, 0.704431", \
            "0.169261, 0.178679, 0.195357, 0.227044, 0.289054, 0.420825, 0.716786", \
            "0.197789, 0.206542, 0.224164, 0.256493, 0.319085, 0.45089, 0.746959", \
            "0.241241, 0.251884, 0.271422, 0.307024, 0.373255, 0.507471, 0.804257", \
            "0.298135, 0.310416, 0.333896, 0.375981, 0.450153, 0.592732, 0.896695" \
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
            "0.0412944, 0.0499936, 0.0652834, 0.0988362, 0.175207, 0.350062, 0.760783", \
            "0.040736, 0.0499782, 0.0653019, 0.0988364, 0.175144, 0.350048, 0.760787", \
            "0.0403144, 0.0498843, 0.0652665, 0.0991351, 0.175084, 0.350024, 0.760789", \
            "0.0406987, 0.0496569, 0.0653897, 0.0992926, 0.175078, 0.349988, 0.760781", \
            "0.0433853, 0.0526661, 0.0679471, 0.101741, 0.176299, 0.350453, 0.761074", \
            "0.0493597, 0.0568967, 0.0727813, 0.107668, 0.184232, 0.358269, 0.76427", \
            "0.0610673, 0.0682798, 0.0841469, 0.116976, 0.190455, 0.363215, 0.773791" \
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
            "0.0400049, 0.0477801, 0.0627136, 0.0989319, 0.182314, 0.378916, 0.836071", \
            "0.0393811, 0.0479651, 0.0625174, 0.0991033, 0.182289, 0.378914, 0.836069", \
            "0.0403746, 0.0476268, 0.0629239, 0.098822, 0.182325, 0.378944, 0.836071", \
            "0.0382986, 0.0481555, 0.0632877, 0.0995386, 0.18213, 0.379041, 0.836051", \
            "0.0432251, 0.0504904, 0.0664287, 0.101988, 0.183304, 0.379456, 0.836012", \
            "0.0505963, 0.0600113, 0.0770887, 0.112327, 0.192316, 0.383954, 0.837217", \
            "0.0665722, 0.076755, 0.0954013, 0.134358, 0.214107, 0.402587, 0.84906" \
          );
        }
      }
    }
  }
}
