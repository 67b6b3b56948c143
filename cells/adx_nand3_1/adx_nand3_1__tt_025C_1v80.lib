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
      capacitance : 0.00677083;
      direction : "input";
      fall_capacitance : 0.00677083;
      rise_capacitance : 0.00677083;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00683849;
      direction : "input";
      fall_capacitance : 0.00682154;
      rise_capacitance : 0.00685545;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00769751;
      direction : "input";
      fall_capacitance : 0.00768325;
      rise_capacitance : 0.00771177;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C) | (!A&!B&C) | (!A&B&!C) | (!A&B&C) | (A&!B&!C) | (A&!B&C) | (A&B&!C)";
      max_capacitance : 0.119261;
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
            "0.000579053, 0.000636473, 0.000732753, 0.000837775, 0.000908947, 0.000938972, 0.000933437", \
            "0.00029175, 0.000368543, 0.000508264, 0.000685201, 0.000827228, 0.000900342, 0.000914942", \
            "-8.80227e-05, 2.73796e-06, 0.000181213, 0.00044217, 0.000685986, 0.000833025, 0.000885478", \
            "-0.000208444, -0.000151468, -1.84202e-05, 0.000226636, 0.000527141, 0.000745329, 0.000845829", \
            "0.00100976, 0.000940204, 0.000825007, 0.000722216, 0.00073699, 0.000823481, 0.00087273", \
            "0.0060404, 0.00576201, 0.00516632, 0.00414083, 0.00294933, 0.00202699, 0.00145603", \
            "0.0201992, 0.01967, 0.0184581, 0.016039, 0.0122363, 0.00805926, 0.00480905" \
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
            "0.0216764, 0.0218773, 0.0222159, 0.0226021, 0.022887, 0.023035, 0.023094", \
            "0.0211844, 0.0214013, 0.0218242, 0.022417, 0.0229412, 0.0232489, 0.0233847", \
            "0.020782, 0.0209476, 0.0213182, 0.0219714, 0.0227281, 0.0232754, 0.0235509", \
            "0.0209576, 0.0210246, 0.0212017, 0.0216235, 0.0223444, 0.0230759, 0.0235359", \
            "0.0227944, 0.0227425, 0.0226479, 0.0225469, 0.02264, 0.0230507, 0.0235001", \
            "0.0286411, 0.0284772, 0.0280977, 0.0273386, 0.0261717, 0.0250368, 0.0244112", \
            "0.0437101, 0.0434237, 0.0427541, 0.0413057, 0.0385928, 0.034517, 0.0302225" \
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
            "0.00095337, 0.00100559, 0.00108564, 0.00116064, 0.00120574, 0.00122175, 0.00121006", \
            "0.000722773, 0.000790818, 0.000907429, 0.00104147, 0.00114184, 0.0011905, 0.00119388", \
            "0.000313882, 0.00040179, 0.000570259, 0.000803409, 0.00101032, 0.00112851, 0.00116601", \
            "-0.000103904, -2.17605e-05, 0.000155318, 0.000452053, 0.000782084, 0.00101254, 0.00111422", \
            "0.000457907, 0.000454612, 0.000470258, 0.000560097, 0.000764583, 0.000977856, 0.00109565", \
            "0.0046373, 0.00445314, 0.00406266, 0.00338334, 0.00259012, 0.0019869, 0.00159844", \
            "0.0184301, 0.0179718, 0.016927, 0.0148479, 0.0115682, 0.00787698, 0.00494012" \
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
            "0.0318792, 0.0319283, 0.0320248, 0.0321694, 0.0323349, 0.0324898, 0.0326226", \
            "0.0315018, 0.0315789, 0.0317328, 0.031972, 0.0322331, 0.0324514, 0.0326137", \
            "0.03095, 0.0310387, 0.0312291, 0.0315651, 0.031979, 0.0323293, 0.0325664", \
            "0.0307587, 0.0308083, 0.0309337, 0.0312091, 0.0316586, 0.0321323, 0.0324771", \
            "0.0322665, 0.0322292, 0.0321534, 0.0320572, 0.0320539, 0.0322434, 0.0325034", \
            "0.0380426, 0.0378981, 0.0375591, 0.0368607, 0.0357166, 0.0344642, 0.0336146", \
            "0.0534532, 0.0532071, 0.0526067, 0.0512521, 0.0485717, 0.04439, 0.0398156" \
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
            "-0.00126459, -0.00113599, -0.000916994, -0.000701347, -0.000587622, -0.000542376, -0.000541394", \
            "-0.00166033, -0.00151614, -0.00125416, -0.00094192, -0.000714625, -0.000598539, -0.000564629", \
            "-0.00233524, -0.00218301, -0.00187715, -0.00142319, -0.000992271, -0.000728122, -0.000619496", \
            "-0.00305803, -0.00293574, -0.00265941, -0.00214742, -0.00150077, -0.000996561, -0.000739449", \
            "-0.00256541, -0.00255087, -0.00249435, -0.00229564, -0.00183777, -0.00127363, -0.000885121", \
            "0.00276354, 0.00257813, 0.00216988, 0.00144294, 0.000555777, -2.87413e-05, -0.000288135", \
            "0.0214832, 0.0209962, 0.0198697, 0.0175495, 0.0136432, 0.00887099, 0.00488224" \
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
            "0.0436309, 0.043664, 0.0437461, 0.0439159, 0.0441859, 0.0445051, 0.0448178", \
            "0.0432726, 0.0433088, 0.0433911, 0.0435678, 0.0438499, 0.0441785, 0.0444956", \
            "0.0428863, 0.0429229, 0.0430088, 0.0432052, 0.043526, 0.0438898, 0.0442269", \
            "0.0430162, 0.0430219, 0.043047, 0.043157, 0.043406, 0.0437485, 0.0440859", \
            "0.0452818, 0.0452022, 0.0450292, 0.0447468, 0.0444465, 0.0442872, 0.0443129", \
            "0.0532007, 0.0530089, 0.0525488, 0.0515773, 0.0499302, 0.0479193, 0.0462897", \
            "0.0743159, 0.0740073, 0.0732474, 0.0714979, 0.067925, 0.062179, 0.0555675" \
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
            "0.0513281, 0.0564447, 0.069405, 0.102403, 0.186463, 0.402013, 0.956814", \
            "0.0538722, 0.0590596, 0.072187, 0.10539, 0.189698, 0.405392, 0.96032", \
            "0.0614223, 0.0665025, 0.0796481, 0.113063, 0.197709, 0.413692, 0.968702", \
            "0.0790922, 0.0851582, 0.0995965, 0.132346, 0.216988, 0.433245, 0.988372", \
            "0.0992363, 0.108156, 0.129085, 0.173781, 0.263795, 0.479336, 1.03425", \
            "0.116824, 0.129568, 0.159742, 0.22449, 0.351903, 0.589486, 1.14204", \
            "0.11954, 0.137379, 0.179771, 0.272054, 0.455205, 0.791518, 1.39786" \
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
            "0.0685607, 0.0754568, 0.0924399, 0.133948, 0.237377, 0.501486, 1.1798", \
            "0.0706395, 0.0775976, 0.0948222, 0.137184, 0.241761, 0.506401, 1.18545", \
            "0.0785558, 0.085271, 0.10219, 0.144694, 0.25023, 0.51583, 1.19547", \
            "0.101297, 0.107693, 0.123762, 0.165195, 0.270405, 0.536542, 1.21703", \
            "0.136551, 0.146149, 0.168762, 0.217843, 0.321926, 0.586845, 1.26707", \
            "0.192367, 0.205255, 0.235787, 0.303611, 0.441277, 0.710888, 1.38639", \
            "0.28961, 0.307537, 0.349697, 0.441188, 0.627842, 0.988254, 1.67735" \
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
            "0.0585706, 0.0656315, 0.0838854, 0.130133, 0.247306, 0.548095, 1.32275", \
            "0.0582159, 0.065443, 0.0837796, 0.130067, 0.247355, 0.548052, 1.32259", \
            "0.0569696, 0.0640396, 0.0828858, 0.12969, 0.247185, 0.548176, 1.3222", \
            "0.0679519, 0.0735912, 0.0887957, 0.130715, 0.246817, 0.547919, 1.322", \
            "0.0934772, 0.100902, 0.119304, 0.159626, 0.257908, 0.547716, 1.32252", \
            "0.149001, 0.158327, 0.180025, 0.228012, 0.33292, 0.580062, 1.32279", \
            "0.260911, 0.273677, 0.303156, 0.366399, 0.494249, 0.756861, 1.39397" \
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
            "0.0663837, 0.0755239, 0.0992706, 0.160345, 0.31876, 0.725115, 1.77688", \
            "0.0663778, 0.0754029, 0.099231, 0.160525, 0.318389, 0.72519, 1.77618", \
            "0.0661053, 0.0753496, 0.0992717, 0.16062, 0.318461, 0.725305, 1.77531", \
            "0.0744763, 0.0820758, 0.102918, 0.160563, 0.31873, 0.726365, 1.77837", \
            "0.108149, 0.117185, 0.137674, 0.184993, 0.324714, 0.725199, 1.77647", \
            "0.156508, 0.16847, 0.197355, 0.261906, 0.392581, 0.745382, 1.77857", \
            "0.247526, 0.262785, 0.299499, 0.382078, 0.559629, 0.903747, 1.8201" \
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
            "0.0756703, 0.080893, 0.0939464, 0.126799, 0.21073, 0.426146, 0.980964", \
            "0.0786639, 0.0839324, 0.0971166, 0.130221, 0.214341, 0.429901, 0.984736", \
            "0.0855662, 0.0909013, 0.104298, 0.137789, 0.222317, 0.438082, 0.993135", \
            "0.0975001, 0.103533, 0.117881, 0.152048, 0.237064, 0.453306, 1.0086", \
            "0.112581, 0.120166, 0.138374, 0.179464, 0.270116, 0.486607, 1.04196", \
            "0.122187, 0.133498, 0.159899, 0.217237, 0.331956, 0.566013, 1.12014", \
            "0.105818, 0.121746, 0.159662, 0.243029, 0.408161, 0.712305, 1.3067" \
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
            "0.103673, 0.110081, 0.126285, 0.167217, 0.270716, 0.53473, 1.21417", \
            "0.106075, 0.112541, 0.129035, 0.170337, 0.274219, 0.538855, 1.21831", \
            "0.113088, 0.119643, 0.136259, 0.17797, 0.282492, 0.547666, 1.22728", \
            "0.134012, 0.140426, 0.156719, 0.198215, 0.302806, 0.568311, 1.24875", \
            "0.18332, 0.190957, 0.209503, 0.25182, 0.35469, 0.619035, 1.29855", \
            "0.260661, 0.271029, 0.296259, 0.355056, 0.480334, 0.744082, 1.41902", \
            "0.394734, 0.408364, 0.441765, 0.519187, 0.688595, 1.0306, 1.7111" \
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
            "0.0602681, 0.0671683, 0.0848267, 0.130401, 0.247275, 0.54818, 1.32249", \
            "0.0603109, 0.0671389, 0.0848887, 0.130436, 0.247299, 0.548135, 1.32195", \
            "0.0605676, 0.0673949, 0.0849616, 0.130486, 0.247179, 0.548158, 1.32254", \
            "0.0673901, 0.0733872, 0.0896065, 0.132333, 0.247367, 0.548064, 1.32242", \
            "0.0933255, 0.0994586, 0.115133, 0.153328, 0.256787, 0.548343, 1.32262", \
            "0.15408, 0.160655, 0.176873, 0.217109, 0.314783, 0.573081, 1.32262", \
            "0.282724, 0.290392, 0.309614, 0.35592, 0.463775, 0.712201, 1.37633" \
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
            "0.102446, 0.111626, 0.135257, 0.196533, 0.354459, 0.762451, 1.81345", \
            "0.10252, 0.11155, 0.135385, 0.196477, 0.354429, 0.762448, 1.81325", \
            "0.102451, 0.111526, 0.135357, 0.196284, 0.354542, 0.762389, 1.81293", \
            "0.10442, 0.11301, 0.135585, 0.196544, 0.354441, 0.762334, 1.8133", \
            "0.135399, 0.142712, 0.161581, 0.213459, 0.357887, 0.76287, 1.81428", \
            "0.192563, 0.203579, 0.229811, 0.28903, 0.418496, 0.778585, 1.81475", \
            "0.285735, 0.300066, 0.334232, 0.414737, 0.58572, 0.929018, 1.85196" \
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
            "0.0907167, 0.0961643, 0.109677, 0.143075, 0.227233, 0.442799, 0.997649", \
            "0.0936161, 0.0991753, 0.112859, 0.146616, 0.231199, 0.447014, 1.00199", \
            "0.0995214, 0.105034, 0.118963, 0.153232, 0.238587, 0.454928, 1.01012", \
            "0.110219, 0.1159, 0.129992, 0.164635, 0.250821, 0.468032, 1.02387", \
            "0.12352, 0.130107, 0.146236, 0.18439, 0.273278, 0.490882, 1.04715", \
            "0.13077, 0.139873, 0.161485, 0.209751, 0.313572, 0.542241, 1.09637", \
            "0.114449, 0.127536, 0.158733, 0.227493, 0.366004, 0.638684, 1.22069" \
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
            "0.0878502, 0.092573, 0.104456, 0.134016, 0.207219, 0.390746, 0.858858", \
            "0.0904576, 0.0952064, 0.107171, 0.136834, 0.210083, 0.393663, 0.861331", \
            "0.0983786, 0.103164, 0.115152, 0.14495, 0.218347, 0.401861, 0.870317", \
            "0.120173, 0.124826, 0.136652, 0.166226, 0.23951, 0.423086, 0.891178", \
            "0.167206, 0.17298, 0.187065, 0.21969, 0.292105, 0.47434, 0.941738", \
            "0.236947, 0.244692, 0.263427, 0.307877, 0.404998, 0.599365, 1.06204", \
            "0.352241, 0.362311, 0.387063, 0.445406, 0.574173, 0.842272, 1.35252" \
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
            "0.0601455, 0.0670642, 0.0847295, 0.130427, 0.247376, 0.548089, 1.32257", \
            "0.060244, 0.0670831, 0.0846887, 0.130433, 0.24738, 0.548089, 1.32277", \
            "0.0603434, 0.0672785, 0.0849529, 0.130446, 0.247283, 0.548202, 1.32182", \
            "0.0634984, 0.0697435, 0.086669, 0.130975, 0.2473, 0.548173, 1.32269", \
            "0.0821844, 0.0881539, 0.103657, 0.143828, 0.252762, 0.548126, 1.32262", \
            "0.135582, 0.141408, 0.156403, 0.195325, 0.295686, 0.566633, 1.32274", \
            "0.264788, 0.27038, 0.285829, 0.325218, 0.425004, 0.676068, 1.36752" \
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
            "0.0961198, 0.102356, 0.118597, 0.160369, 0.268134, 0.54648, 1.26744", \
            "0.0960994, 0.102414, 0.118407, 0.160289, 0.268145, 0.546492, 1.26772", \
            "0.0953965, 0.101855, 0.118325, 0.160239, 0.267801, 0.546487, 1.26657", \
            "0.0987289, 0.10454, 0.119769, 0.160033, 0.267625, 0.54677, 1.26766", \
            "0.132296, 0.138034, 0.150553, 0.184482, 0.278468, 0.546465, 1.26748", \
            "0.19144, 0.198956, 0.218548, 0.26226, 0.355005, 0.585799, 1.26785", \
            "0.294476, 0.30517, 0.330817, 0.389341, 0.517025, 0.773519, 1.36529" \
          );
        }
      }
    }
  }
}
