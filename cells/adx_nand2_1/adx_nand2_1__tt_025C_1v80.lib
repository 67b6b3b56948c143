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
  cell ("adx_nand2_1") {
    area : 12.512;
    cell_leakage_power : 5.6061;
    leakage_power () {
      value : 0.0069304;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00753232;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0181375;
      when : "A&!B";
    }
    leakage_power () {
      value : 22.3918;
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
      capacitance : 0.00608453;
      direction : "input";
      fall_capacitance : 0.00608457;
      rise_capacitance : 0.00608449;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00528588;
      direction : "input";
      fall_capacitance : 0.00526848;
      rise_capacitance : 0.00530329;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.121749;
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
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "-0.00190231, -0.00181094, -0.00165636, -0.0015133, -0.00143508, -0.00139122, -0.00134827", \
            "-0.00227112, -0.00213692, -0.00191346, -0.00166877, -0.00150906, -0.00142313, -0.00136205", \
            "-0.0026953, -0.00255558, -0.0022875, -0.00193217, -0.00164856, -0.00148526, -0.00138761", \
            "-0.00274164, -0.00267758, -0.0025099, -0.00221913, -0.00183322, -0.00157892, -0.00142772", \
            "-0.00135224, -0.00149781, -0.00173456, -0.00178975, -0.00175422, -0.00157469, -0.00143188", \
            "0.00366903, 0.00353234, 0.002567, 0.00137677, 0.000160555, -0.000577012, -0.00104082", \
            "0.0173904, 0.0166887, 0.0150785, 0.012521, 0.00833813, 0.0043586, 0.00172433" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0165986, 0.0168113, 0.0171273, 0.0174204, 0.0174443, 0.0167418, 0.0132925", \
            "0.0162054, 0.0164198, 0.0168046, 0.0172555, 0.0174199, 0.0167936, 0.0133695", \
            "0.0159418, 0.0160888, 0.0164069, 0.0169144, 0.017223, 0.0167138, 0.0133349", \
            "0.0163226, 0.0163489, 0.0164385, 0.0164298, 0.0169335, 0.0164933, 0.0131474", \
            "0.0183234, 0.0180353, 0.0174566, 0.0176352, 0.0170279, 0.0163052, 0.0127877", \
            "0.0240113, 0.0226071, 0.0232719, 0.0222921, 0.0208569, 0.0195205, 0.0124757", \
            "0.0366737, 0.0348945, 0.0368982, 0.0319472, 0.0320485, 0.0274009, 0.0234628" \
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
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "-0.000885903, -0.000801281, -0.000666821, -0.000559627, -0.000499264, -0.000476275, -0.000425818", \
            "-0.00120127, -0.00107789, -0.000883745, -0.000689613, -0.000562792, -0.000507065, -0.000442289", \
            "-0.00167423, -0.00153224, -0.00127251, -0.000946463, -0.000703151, -0.000565926, -0.000468158", \
            "-0.00198182, -0.00187989, -0.00165554, -0.00128295, -0.00091688, -0.000669833, -0.000512056", \
            "-0.0010453, -0.00110754, -0.00112259, -0.00109298, -0.000928764, -0.000697878, -0.000524649", \
            "0.00360145, 0.00348715, 0.00290982, 0.00183306, 0.000881251, 0.000288992, -0.000106987", \
            "0.0175866, 0.0168509, 0.0155319, 0.0130122, 0.00928033, 0.00550533, 0.002865" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0221259, 0.0220371, 0.022074, 0.0221808, 0.0222515, 0.0213295, 0.0192027", \
            "0.0216359, 0.0216838, 0.0217669, 0.0219404, 0.0220653, 0.0211571, 0.0190422", \
            "0.0212846, 0.021335, 0.0214349, 0.0216725, 0.0216468, 0.0209914, 0.0189049", \
            "0.0214477, 0.0214432, 0.0214319, 0.021596, 0.0214693, 0.0208226, 0.0187644", \
            "0.023331, 0.0225505, 0.0231061, 0.0224762, 0.0216688, 0.0208197, 0.0186527", \
            "0.0290783, 0.027664, 0.0270048, 0.0274791, 0.0259871, 0.0244632, 0.0190463", \
            "0.0424687, 0.0408216, 0.040023, 0.0377401, 0.0377902, 0.0330719, 0.0285529" \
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
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0463317, 0.052301, 0.0674857, 0.106224, 0.206864, 0.470972, 1.16592", \
            "0.0486484, 0.0547412, 0.070184, 0.109344, 0.210309, 0.474523, 1.16952", \
            "0.0561224, 0.0622159, 0.077822, 0.11741, 0.218842, 0.483433, 1.1786", \
            "0.0721144, 0.0799958, 0.0980617, 0.137778, 0.239487, 0.504361, 1.19963", \
            "0.0905115, 0.101938, 0.128399, 0.182815, 0.289449, 0.553811, 1.24912", \
            "0.109796, 0.125889, 0.163835, 0.242655, 0.392464, 0.671759, 1.36476", \
            "0.124046, 0.147097, 0.200278, 0.312107, 0.527747, 0.916841, 1.63821" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0488735, 0.056031, 0.0736588, 0.117538, 0.2299, 0.522105, 1.28359", \
            "0.051358, 0.0584345, 0.0762789, 0.120835, 0.233878, 0.525956, 1.28793", \
            "0.0599054, 0.0667102, 0.084198, 0.128885, 0.242438, 0.535101, 1.29718", \
            "0.0789259, 0.0873818, 0.106401, 0.149743, 0.263313, 0.556361, 1.31816", \
            "0.104272, 0.116114, 0.143484, 0.2008, 0.315153, 0.60634, 1.36673", \
            "0.144244, 0.160315, 0.197457, 0.27687, 0.433192, 0.734276, 1.48239", \
            "0.207898, 0.230965, 0.283156, 0.39227, 0.607102, 1.0119, 1.79424" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0377768, 0.0454044, 0.0654439, 0.117859, 0.255265, 0.617613, 1.57131", \
            "0.0377288, 0.0454007, 0.0652877, 0.117856, 0.255297, 0.617754, 1.57196", \
            "0.0380047, 0.0452706, 0.0653977, 0.117766, 0.255407, 0.617587, 1.5705", \
            "0.051733, 0.0574886, 0.0729662, 0.119263, 0.255418, 0.617766, 1.57189", \
            "0.0769676, 0.0855657, 0.105445, 0.149183, 0.263811, 0.617711, 1.57174", \
            "0.130204, 0.141673, 0.16783, 0.22298, 0.33875, 0.638251, 1.57082", \
            "0.233613, 0.249893, 0.287801, 0.364096, 0.511084, 0.808338, 1.61099" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0433556, 0.0527828, 0.0775217, 0.142491, 0.314144, 0.764762, 1.95307", \
            "0.043441, 0.0528242, 0.0775775, 0.142673, 0.313665, 0.765397, 1.95119", \
            "0.0438241, 0.0528448, 0.077586, 0.142675, 0.314092, 0.76536, 1.95123", \
            "0.0599799, 0.066601, 0.0857991, 0.144079, 0.313663, 0.764247, 1.95083", \
            "0.0875923, 0.0982269, 0.123126, 0.17408, 0.321958, 0.764225, 1.95296", \
            "0.13298, 0.146827, 0.180049, 0.252519, 0.394339, 0.78325, 1.95117", \
            "0.220486, 0.238604, 0.282101, 0.377286, 0.57115, 0.944958, 1.98116" \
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
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0573315, 0.0632547, 0.0783322, 0.116891, 0.217381, 0.481399, 1.17616", \
            "0.0604862, 0.0665366, 0.0818577, 0.120764, 0.221519, 0.485689, 1.18047", \
            "0.0669901, 0.073121, 0.0886961, 0.12815, 0.229451, 0.49389, 1.18881", \
            "0.0778014, 0.0848839, 0.102057, 0.142177, 0.24406, 0.508938, 1.20435", \
            "0.0905484, 0.100186, 0.122503, 0.171068, 0.277409, 0.542397, 1.2379", \
            "0.097305, 0.111517, 0.144187, 0.212298, 0.345068, 0.622037, 1.31618", \
            "0.086218, 0.105826, 0.151918, 0.250182, 0.43876, 0.785301, 1.50241" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0689635, 0.0755773, 0.092722, 0.136648, 0.250325, 0.544566, 1.31913", \
            "0.0714485, 0.0782032, 0.0954602, 0.139694, 0.253614, 0.548247, 1.32167", \
            "0.0795296, 0.0862556, 0.103618, 0.147988, 0.261848, 0.556943, 1.33095", \
            "0.10239, 0.108852, 0.125742, 0.169633, 0.283182, 0.578135, 1.35205", \
            "0.140516, 0.149993, 0.172812, 0.223634, 0.335892, 0.62897, 1.40156", \
            "0.200065, 0.21267, 0.243225, 0.313282, 0.459071, 0.757841, 1.52014", \
            "0.30262, 0.319554, 0.360562, 0.453378, 0.650912, 1.04139, 1.82414" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0378607, 0.0454836, 0.0654495, 0.117773, 0.255375, 0.61777, 1.57153", \
            "0.0378737, 0.0454356, 0.0654943, 0.117856, 0.255441, 0.617743, 1.57153", \
            "0.0381563, 0.0456691, 0.0653699, 0.117754, 0.255242, 0.617762, 1.5715", \
            "0.0466684, 0.0528279, 0.0700045, 0.119339, 0.255374, 0.617722, 1.5715", \
            "0.0725082, 0.0790846, 0.0958098, 0.139115, 0.261935, 0.617671, 1.57125", \
            "0.130423, 0.13824, 0.156955, 0.202458, 0.314781, 0.634131, 1.57184", \
            "0.246941, 0.256617, 0.280796, 0.337055, 0.462261, 0.755617, 1.60334" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0681295, 0.077732, 0.102908, 0.169156, 0.344413, 0.805664, 2.02047", \
            "0.068171, 0.0776995, 0.102861, 0.169143, 0.344606, 0.806521, 2.02039", \
            "0.0680971, 0.0776456, 0.102926, 0.169297, 0.344654, 0.805657, 2.02019", \
            "0.0770404, 0.0850563, 0.107242, 0.169804, 0.344656, 0.805842, 2.01879", \
            "0.109978, 0.119547, 0.141961, 0.194381, 0.350877, 0.806455, 2.0202", \
            "0.158728, 0.171536, 0.203306, 0.272516, 0.416556, 0.822086, 2.02048", \
            "0.245276, 0.262797, 0.3043, 0.396915, 0.590793, 0.975663, 2.04915" \
          );
        }
      }
    }
  }
}
