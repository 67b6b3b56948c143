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
  cell ("adx_nor2_1") {
    area : 18.768;
    cell_footprint : "adx_nor2";
    cell_leakage_power : 15.922;
    leakage_power () {
      value : 0.0377126;
      when : "!A&!B";
    }
    leakage_power () {
      value : 26.9013;
      when : "!A&B";
    }
    leakage_power () {
      value : 31.8592;
      when : "A&!B";
    }
    leakage_power () {
      value : 4.88981;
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
      capacitance : 0.0069494;
      direction : "input";
      fall_capacitance : 0.00694933;
      rise_capacitance : 0.00694947;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00757183;
      direction : "input";
      fall_capacitance : 0.00757175;
      rise_capacitance : 0.0075719;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B)";
      max_capacitance : 0.0815819;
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "-0.00436948, -0.00422288, -0.00398941, -0.00378013, -0.00366063, -0.00361658, -0.00362538", \
            "-0.00471415, -0.00451835, -0.00416916, -0.00377209, -0.0034842, -0.00334414, -0.00331096", \
            "-0.00538772, -0.00518163, -0.00475019, -0.00410554, -0.00351407, -0.00316383, -0.00302791", \
            "-0.00581072, -0.00570407, -0.00542768, -0.00483201, -0.00400013, -0.00333078, -0.00299441", \
            "-0.00414765, -0.00424082, -0.00439572, -0.0044952, -0.00422986, -0.00363949, -0.00314293", \
            "0.00412583, 0.00379052, 0.00303092, 0.00161136, -0.000265726, -0.00174016, -0.00239882", \
            "0.0306524, 0.0300672, 0.0286708, 0.0256717, 0.0202626, 0.0129096, 0.00607331" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0190217, 0.0190719, 0.0191448, 0.019212, 0.019252, 0.0192691, 0.0192671", \
            "0.0187493, 0.0188284, 0.0189615, 0.0191048, 0.0192023, 0.0192487, 0.0192587", \
            "0.0185233, 0.0185903, 0.0187273, 0.0189261, 0.0191034, 0.0192049, 0.0192409", \
            "0.0189791, 0.0189636, 0.0189513, 0.0189836, 0.0190818, 0.019181, 0.0192298", \
            "0.0217315, 0.0216027, 0.0213037, 0.0207868, 0.0201758, 0.0197193, 0.0194627", \
            "0.0309652, 0.0306954, 0.0300574, 0.0287517, 0.0265841, 0.023931, 0.0217077", \
            "0.0582819, 0.0578777, 0.0568936, 0.0546945, 0.0504252, 0.0435378, 0.0350071" \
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.000495312, 0.000507496, 0.000538566, 0.000603346, 0.000695009, 0.000780613, 0.000825359", \
            "0.000109096, 0.000125532, 0.000157473, 0.000228769, 0.000334668, 0.000429043, 0.000477955", \
            "-0.000488562, -0.000453783, -0.000383211, -0.00026684, -0.000120353, 2.6615e-05, 0.000102532", \
            "-0.000975073, -0.000946554, -0.000874934, -0.000713448, -0.000490658, -0.000279382, -0.000142947", \
            "0.000581526, 0.000518728, 0.000386552, 0.000181745, -9.16897e-06, -9.74752e-05, -0.000123143", \
            "0.0100523, 0.00980971, 0.00922287, 0.00797384, 0.00592142, 0.0035949, 0.00178004", \
            "0.0425984, 0.0421439, 0.041001, 0.0383519, 0.0330412, 0.0246523, 0.0151867" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0277739, 0.0278296, 0.0279141, 0.0279978, 0.0280511, 0.0280753, 0.0280761", \
            "0.0274148, 0.0275037, 0.0276589, 0.0278414, 0.0279751, 0.0280429, 0.0280625", \
            "0.0269907, 0.027075, 0.0272523, 0.0275285, 0.0277973, 0.0279621, 0.0280295", \
            "0.0268148, 0.0268509, 0.026941, 0.0271462, 0.0274748, 0.0277797, 0.0279483", \
            "0.0288947, 0.0288062, 0.0286154, 0.0283096, 0.028018, 0.0279289, 0.0279743", \
            "0.0399062, 0.0396385, 0.0390124, 0.037708, 0.0355225, 0.0328142, 0.0305268", \
            "0.0741231, 0.0737079, 0.0726819, 0.070359, 0.0657708, 0.0582144, 0.0483838" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0851519, 0.0944795, 0.118036, 0.17735, 0.331262, 0.737608, 1.81564", \
            "0.0894492, 0.0991212, 0.12355, 0.184219, 0.339378, 0.746427, 1.82486", \
            "0.103946, 0.113696, 0.13865, 0.201173, 0.358488, 0.7671, 1.84634", \
            "0.150861, 0.162215, 0.188655, 0.250637, 0.409689, 0.82041, 1.90108", \
            "0.233205, 0.251808, 0.295224, 0.387173, 0.56274, 0.97293, 2.05408", \
            "0.384616, 0.414055, 0.483311, 0.630789, 0.91408, 1.4217, 2.49597", \
            "0.704477, 0.749898, 0.856726, 1.0856, 1.53395, 2.34861, 3.76667" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0745356, 0.0846703, 0.110974, 0.179369, 0.35848, 0.831869, 2.08833", \
            "0.0769348, 0.0871769, 0.113992, 0.182964, 0.362493, 0.836177, 2.09222", \
            "0.0890203, 0.0988955, 0.125249, 0.194547, 0.374789, 0.848892, 2.10519", \
            "0.115923, 0.129809, 0.162411, 0.232481, 0.411848, 0.885939, 2.1422", \
            "0.137517, 0.158036, 0.206634, 0.313306, 0.524995, 0.994942, 2.24879", \
            "0.13658, 0.166755, 0.238191, 0.392682, 0.708499, 1.31159, 2.56249", \
            "0.024534, 0.070974, 0.180492, 0.414284, 0.876981, 1.76761, 3.4383" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0550365, 0.0660958, 0.0952379, 0.17282, 0.378476, 0.924107, 2.37672", \
            "0.0549935, 0.0660017, 0.0952319, 0.172639, 0.378597, 0.925365, 2.37518", \
            "0.0550573, 0.066051, 0.0952846, 0.172862, 0.378145, 0.924277, 2.37495", \
            "0.0730361, 0.0809207, 0.103878, 0.173968, 0.378347, 0.924172, 2.37478", \
            "0.139334, 0.152235, 0.182285, 0.247101, 0.405858, 0.924481, 2.3748", \
            "0.285905, 0.307695, 0.35557, 0.455276, 0.647261, 1.0534, 2.37745", \
            "0.61559, 0.651313, 0.732715, 0.899234, 1.20335, 1.74605, 2.82183" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.101868, 0.11655, 0.155296, 0.256827, 0.524328, 1.23193, 3.11123", \
            "0.101312, 0.116082, 0.155108, 0.256764, 0.523939, 1.23203, 3.11292", \
            "0.100448, 0.11425, 0.153523, 0.256365, 0.524325, 1.23272, 3.11286", \
            "0.139392, 0.148844, 0.177204, 0.263865, 0.523802, 1.23262, 3.1134", \
            "0.186939, 0.206931, 0.255314, 0.362177, 0.575134, 1.23308, 3.11354", \
            "0.317836, 0.344234, 0.404466, 0.54326, 0.835684, 1.41851, 3.12391", \
            "0.612257, 0.651656, 0.745047, 0.942378, 1.33874, 2.13787, 3.70507" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.101462, 0.108232, 0.125596, 0.169325, 0.27994, 0.566162, 1.31988", \
            "0.105772, 0.112599, 0.130019, 0.173858, 0.284565, 0.570845, 1.32456", \
            "0.120966, 0.127871, 0.145502, 0.189711, 0.300824, 0.587402, 1.34131", \
            "0.172352, 0.179367, 0.196463, 0.240199, 0.351705, 0.638684, 1.39278", \
            "0.269445, 0.280927, 0.309112, 0.373055, 0.503805, 0.789398, 1.5424", \
            "0.421688, 0.439606, 0.484127, 0.586757, 0.800948, 1.20563, 1.97507", \
            "0.687244, 0.714267, 0.781861, 0.939375, 1.27576, 1.92844, 3.09934" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.120809, 0.131183, 0.157781, 0.226306, 0.405484, 0.879107, 2.1351", \
            "0.124038, 0.134684, 0.161933, 0.231229, 0.41113, 0.885104, 2.14127", \
            "0.13706, 0.147756, 0.175147, 0.245199, 0.426169, 0.900725, 2.15746", \
            "0.162276, 0.175011, 0.205632, 0.276267, 0.457669, 0.933563, 2.19145", \
            "0.180134, 0.19753, 0.239493, 0.334861, 0.540225, 1.01374, 2.27091", \
            "0.208371, 0.232404, 0.2898, 0.417874, 0.688995, 1.25325, 2.50684", \
            "0.202185, 0.237787, 0.323101, 0.512452, 0.897132, 1.65431, 3.1862" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0826057, 0.0905117, 0.111295, 0.16548, 0.307745, 0.683757, 1.68113", \
            "0.0825973, 0.0905363, 0.111304, 0.165417, 0.307765, 0.683591, 1.68084", \
            "0.0820449, 0.0901329, 0.11102, 0.165438, 0.307752, 0.683621, 1.68122", \
            "0.0941642, 0.100618, 0.118505, 0.1677, 0.307583, 0.683788, 1.68109", \
            "0.171979, 0.18073, 0.201737, 0.248191, 0.353781, 0.68798, 1.68098", \
            "0.338951, 0.353219, 0.387558, 0.461116, 0.606739, 0.889203, 1.71699", \
            "0.710902, 0.735896, 0.795353, 0.92053, 1.15789, 1.58363, 2.36853" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.104946, 0.119009, 0.156638, 0.257183, 0.523837, 1.23291, 3.11282", \
            "0.105297, 0.119273, 0.15682, 0.257284, 0.524293, 1.23188, 3.11342", \
            "0.10618, 0.119961, 0.157174, 0.257267, 0.524293, 1.23238, 3.11284", \
            "0.13079, 0.141303, 0.172323, 0.263063, 0.524485, 1.23278, 3.11119", \
            "0.21788, 0.230239, 0.262733, 0.346762, 0.565566, 1.23388, 3.11142", \
            "0.38051, 0.395031, 0.433096, 0.53512, 0.786453, 1.38068, 3.12965", \
            "0.725284, 0.743604, 0.795765, 0.927397, 1.23932, 1.95528, 3.57355" \
          );
        }
      }
    }
  }
}
