library ("adx_ss_100C_1v60") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "ss_100C_1v60";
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
  cell ("adx_nand2_1") {
    area : 12.512;
    cell_leakage_power : 7.9993;
    leakage_power () {
      value : 0.0151881;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0259053;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0353242;
      when : "A&!B";
    }
    leakage_power () {
      value : 31.9208;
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
      capacitance : 0.00589854;
      direction : "input";
      fall_capacitance : 0.00607919;
      max_transition : 5.0;
      rise_capacitance : 0.00571789;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00509622;
      direction : "input";
      fall_capacitance : 0.00525537;
      max_transition : 5.0;
      rise_capacitance : 0.00493708;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.319682;
      max_transition : 5.0;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "-0.000842475, -0.000801627, -0.000692678, -0.000641986, -0.000596693, -0.000550494, -0.000404437", \
            "-0.00126981, -0.00116558, -0.00100982, -0.00085579, -0.000756766, -0.00069345, -0.000261216", \
            "-0.00195725, -0.00178786, -0.00150445, -0.00118149, -0.000956691, -0.00083265, -0.000613718", \
            "-0.00195824, -0.00193536, -0.00174677, -0.00145914, -0.00112354, -0.00091083, -0.000652016", \
            "-0.000255589, -0.000320934, -0.000649541, -0.000925251, -0.000926424, -0.000935354, -0.000678875", \
            "0.00707222, 0.00652107, 0.00553987, 0.00378795, 0.00185181, 0.000524424, -0.000262326", \
            "0.0296227, 0.0288318, 0.027032, 0.0231434, 0.0166806, 0.00952629, 0.00454818" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0134152, 0.0132642, 0.013447, 0.0135118, 0.0130962, 0.00913055, -0.00260728", \
            "0.0129392, 0.0131163, 0.0134017, 0.0136137, 0.0132888, 0.00934174, -0.00253644", \
            "0.0126321, 0.0127737, 0.0130785, 0.0134142, 0.013205, 0.00925218, -0.0023507", \
            "0.0128948, 0.0128036, 0.0129808, 0.0131306, 0.0129242, 0.00884181, -0.00299314", \
            "0.0150794, 0.0142855, 0.0147029, 0.0143091, 0.0140441, 0.00771549, -0.00631273", \
            "0.021989, 0.0224714, 0.0217901, 0.0204086, 0.0183105, 0.0162031, -0.010487", \
            "0.0443438, 0.0448594, 0.0437212, 0.0411302, 0.0362633, 0.0295655, 0.0220938" \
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "6.73317e-06, 0.000116663, 9.1945e-05, 0.000117556, 0.000131602, 0.00018244, 0.00041605", \
            "-0.000457848, -0.000364555, -0.00020551, -8.39051e-05, -3.24805e-06, 5.37683e-05, 0.000459811", \
            "-0.00106626, -0.000910634, -0.000659336, -0.00037587, -0.000181624, -7.01448e-05, 0.000131808", \
            "-0.00139315, -0.00128623, -0.00107148, -0.000690117, -0.00034811, -0.000148642, 5.85506e-05", \
            "-0.000203475, -0.000259914, -0.00037643, -0.00039128, -0.00044543, -0.000187626, 7.71114e-05", \
            "0.00660357, 0.00628152, 0.00545906, 0.00399901, 0.00224608, 0.00125706, 0.000540731", \
            "0.0299696, 0.0292749, 0.0275378, 0.0237749, 0.0175613, 0.0106566, 0.00568586" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0176212, 0.0173999, 0.0174366, 0.0174689, 0.0173037, 0.0142069, 0.0029886", \
            "0.0169922, 0.0171193, 0.0172233, 0.0172957, 0.0171521, 0.0140416, 0.00278413", \
            "0.0166897, 0.0168332, 0.016978, 0.0171126, 0.0170143, 0.0138572, 0.00267082", \
            "0.0168471, 0.0168296, 0.0169259, 0.0170016, 0.0168733, 0.0135747, 0.0021507", \
            "0.0188735, 0.0188626, 0.0186058, 0.0182919, 0.0163418, 0.013072, 0.00140031", \
            "0.0266909, 0.0266292, 0.0260091, 0.0246389, 0.0221806, 0.020194, -0.00051276", \
            "0.0493671, 0.0498751, 0.0488869, 0.0464456, 0.0414173, 0.0342829, 0.026439" \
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0796453, 0.0913155, 0.125426, 0.223819, 0.510721, 1.35194, 3.82061", \
            "0.0823125, 0.093908, 0.128851, 0.227874, 0.515218, 1.35662, 3.82511", \
            "0.0944666, 0.10738, 0.142691, 0.242935, 0.531294, 1.37318, 3.84051", \
            "0.131674, 0.147925, 0.187861, 0.288228, 0.577517, 1.42019, 3.88871", \
            "0.185395, 0.21089, 0.274565, 0.414768, 0.712708, 1.55423, 4.02302", \
            "0.260197, 0.299832, 0.399045, 0.61973, 1.06194, 1.94314, 4.40467", \
            "0.366745, 0.425924, 0.575427, 0.914308, 1.60672, 2.92709, 5.50774" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0755488, 0.0871357, 0.121246, 0.217082, 0.493159, 1.28064, 3.58852", \
            "0.0785175, 0.090668, 0.125626, 0.222639, 0.499436, 1.28705, 3.59448", \
            "0.0933374, 0.105872, 0.140539, 0.238486, 0.516245, 1.30386, 3.6105", \
            "0.132792, 0.149298, 0.189226, 0.285847, 0.563318, 1.34979, 3.6566", \
            "0.184212, 0.210132, 0.275428, 0.418693, 0.710587, 1.47886, 3.76695", \
            "0.260287, 0.299528, 0.397692, 0.619031, 1.0712, 1.93721, 4.12061", \
            "0.361717, 0.423211, 0.575947, 0.913749, 1.60364, 2.95155, 5.48742" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0678638, 0.0832668, 0.128556, 0.261553, 0.652325, 1.79923, 5.16566", \
            "0.06789, 0.0833127, 0.128603, 0.261538, 0.652328, 1.79923, 5.16566", \
            "0.0667041, 0.0824213, 0.128174, 0.261516, 0.65225, 1.79919, 5.16568", \
            "0.0937248, 0.105354, 0.140416, 0.262208, 0.652323, 1.79923, 5.1657", \
            "0.157916, 0.175782, 0.221975, 0.330561, 0.66355, 1.79921, 5.16569", \
            "0.309507, 0.337332, 0.405563, 0.556091, 0.885247, 1.84147, 5.1657", \
            "0.653403, 0.699994, 0.812411, 1.04981, 1.51543, 2.48031, 5.28506" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.067722, 0.0842066, 0.133052, 0.276819, 0.699372, 1.94014, 5.58201", \
            "0.0676622, 0.0842141, 0.133083, 0.276814, 0.699361, 1.94014, 5.58194", \
            "0.0670942, 0.0835951, 0.132913, 0.276826, 0.699436, 1.94016, 5.58194", \
            "0.102773, 0.114147, 0.149941, 0.278678, 0.69938, 1.94014, 5.582", \
            "0.168537, 0.191375, 0.2464, 0.360833, 0.715267, 1.94016, 5.582", \
            "0.297398, 0.33029, 0.413209, 0.602853, 0.97152, 1.99608, 5.58194", \
            "0.574993, 0.626892, 0.754558, 1.0355, 1.62195, 2.7271, 5.73885" \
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0985927, 0.110085, 0.144166, 0.242269, 0.529015, 1.37019, 3.8389", \
            "0.102905, 0.114524, 0.149157, 0.247844, 0.534955, 1.37626, 3.84472", \
            "0.116098, 0.129025, 0.164237, 0.264095, 0.552114, 1.39383, 3.85957", \
            "0.144564, 0.159068, 0.197344, 0.298531, 0.588009, 1.43062, 3.89976", \
            "0.184606, 0.206205, 0.260474, 0.386513, 0.685283, 1.52793, 3.99722", \
            "0.221856, 0.256744, 0.34433, 0.537933, 0.932248, 1.81035, 4.27456", \
            "0.243796, 0.294593, 0.425542, 0.725871, 1.33722, 2.51317, 5.08009" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.104712, 0.116458, 0.15036, 0.24766, 0.528015, 1.32744, 3.6531", \
            "0.107612, 0.119614, 0.153754, 0.251414, 0.531907, 1.33123, 3.65694", \
            "0.122978, 0.135013, 0.169618, 0.267735, 0.548537, 1.34743, 3.67088", \
            "0.171785, 0.184923, 0.218853, 0.316362, 0.596799, 1.39439, 3.71791", \
            "0.254045, 0.274836, 0.329519, 0.457005, 0.73194, 1.5286, 3.84947", \
            "0.384143, 0.414471, 0.495013, 0.69155, 1.1168, 1.97429, 4.22131", \
            "0.612728, 0.658124, 0.778092, 1.06635, 1.70257, 3.00809, 5.53899" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.067884, 0.0832861, 0.128597, 0.26152, 0.652324, 1.79922, 5.16573", \
            "0.0678744, 0.0833, 0.128604, 0.261529, 0.652325, 1.79922, 5.16569", \
            "0.0674856, 0.0829583, 0.128357, 0.261476, 0.652265, 1.7992, 5.16567", \
            "0.0830358, 0.0958498, 0.135563, 0.262386, 0.652248, 1.7992, 5.1657", \
            "0.14556, 0.159816, 0.198811, 0.309406, 0.662454, 1.79921, 5.16572", \
            "0.312118, 0.329341, 0.37724, 0.500453, 0.822543, 1.83636, 5.16566", \
            "0.676042, 0.704508, 0.779639, 0.959589, 1.35662, 2.30695, 5.2714" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.102429, 0.119098, 0.168372, 0.314248, 0.743681, 2.00332, 5.6991", \
            "0.102464, 0.119178, 0.168475, 0.314306, 0.74369, 2.00333, 5.69907", \
            "0.101966, 0.119009, 0.168619, 0.314485, 0.743698, 2.00335, 5.69905", \
            "0.123121, 0.136645, 0.178375, 0.314699, 0.743674, 2.00333, 5.6991", \
            "0.203269, 0.22272, 0.272614, 0.386117, 0.759755, 2.00334, 5.69909", \
            "0.336905, 0.36753, 0.44661, 0.630482, 0.998856, 2.05509, 5.69909", \
            "0.610919, 0.658216, 0.777197, 1.05164, 1.64073, 2.76275, 5.84974" \
          );
        }
      }
    }
  }
}
