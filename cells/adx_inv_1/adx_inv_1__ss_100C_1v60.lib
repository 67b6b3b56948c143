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
  cell ("adx_inv_1") {
    area : 8.7584;
    cell_footprint : "adx_inv";
    cell_leakage_power : 7.98804;
    leakage_power () {
      value : 0.0138887;
      when : "!A";
    }
    leakage_power () {
      value : 15.9622;
      when : "A";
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
      capacitance : 0.0041952;
      direction : "input";
      fall_capacitance : 0.00419517;
      rise_capacitance : 0.00419522;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.0835499;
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
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "-0.00275274, -0.00258697, -0.00241885, -0.00234094, -0.00231775, -0.00232169, -0.00235848", \
            "-0.00314162, -0.00291083, -0.00261454, -0.00242226, -0.00234818, -0.00233426, -0.00236506", \
            "-0.003524, -0.00332347, -0.00295437, -0.00259896, -0.00241706, -0.00235951, -0.00237495", \
            "-0.0033343, -0.00331883, -0.00317298, -0.00283195, -0.00253717, -0.00240658, -0.00239332", \
            "-0.00137491, -0.00163571, -0.00207191, -0.00241938, -0.00245006, -0.00238929, -0.00239405", \
            "0.00552043, 0.00493577, 0.00367266, 0.00166169, -0.00030108, -0.00147594, -0.00205347", \
            "0.0261275, 0.0252271, 0.0230344, 0.018612, 0.0119187, 0.00535595, 0.00103286" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "0.00847654, 0.00867883, 0.00884794, 0.00892658, 0.00895285, 0.00895683, 0.00893777", \
            "0.00819122, 0.0084019, 0.00867442, 0.00885399, 0.00892744, 0.00895017, 0.00893702", \
            "0.00812722, 0.00822907, 0.0084557, 0.0087181, 0.0088723, 0.00893197, 0.00893067", \
            "0.00870325, 0.00865283, 0.00861027, 0.00868243, 0.00882275, 0.00891, 0.00892403", \
            "0.0110353, 0.0108257, 0.0103948, 0.00977919, 0.00929088, 0.00907694, 0.00898329", \
            "0.0182516, 0.017877, 0.017, 0.0153285, 0.012975, 0.0108926, 0.00970523", \
            "0.039159, 0.0386209, 0.0372626, 0.0343, 0.0289344, 0.0215835, 0.015088" \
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
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "0.0420224, 0.0534747, 0.0858562, 0.181438, 0.47198, 1.36014, 4.07625", \
            "0.0460201, 0.0579303, 0.0912579, 0.187647, 0.478521, 1.36678, 4.08332", \
            "0.0621439, 0.0743627, 0.108198, 0.205767, 0.497432, 1.386, 4.10254", \
            "0.0896129, 0.110895, 0.158364, 0.258922, 0.551351, 1.44027, 4.15668", \
            "0.129027, 0.164364, 0.243239, 0.399834, 0.706678, 1.59441, 4.31111", \
            "0.193201, 0.248142, 0.37374, 0.630536, 1.10954, 2.03777, 4.74908", \
            "0.314454, 0.395505, 0.587163, 0.99093, 1.77198, 3.19988, 6.00098" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "0.0417821, 0.0554137, 0.0932937, 0.204871, 0.544092, 1.58123, 4.75114", \
            "0.0457498, 0.0594036, 0.0979778, 0.210389, 0.550124, 1.58628, 4.75602", \
            "0.0620686, 0.0757337, 0.113767, 0.226707, 0.56701, 1.60408, 4.77351", \
            "0.0815548, 0.10612, 0.160461, 0.275409, 0.615532, 1.65318, 4.82559", \
            "0.10459, 0.141429, 0.227532, 0.404636, 0.757245, 1.79255, 4.96369", \
            "0.12744, 0.183811, 0.312817, 0.586515, 1.12669, 2.19473, 5.35677", \
            "0.12, 0.206781, 0.406448, 0.82057, 1.65376, 3.26327, 6.49544" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "0.0233808, 0.0370235, 0.0786604, 0.206678, 0.596656, 1.79094, 5.44552", \
            "0.0233541, 0.0370053, 0.0788068, 0.206691, 0.597411, 1.78982, 5.43926", \
            "0.0273573, 0.038601, 0.0788327, 0.206681, 0.596003, 1.79001, 5.43941", \
            "0.0520585, 0.0665355, 0.0991955, 0.208457, 0.596046, 1.78936, 5.44439", \
            "0.105755, 0.12907, 0.180421, 0.284838, 0.607889, 1.79175, 5.44051", \
            "0.228957, 0.26596, 0.350344, 0.512966, 0.830978, 1.82011, 5.4481", \
            "0.513407, 0.572333, 0.717511, 0.989075, 1.48269, 2.43452, 5.50374" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "0.0336441, 0.0516924, 0.107102, 0.276571, 0.794834, 2.3786, 7.22275", \
            "0.0336551, 0.051805, 0.107251, 0.2765, 0.794541, 2.37786, 7.21788", \
            "0.0416036, 0.0553866, 0.107234, 0.27671, 0.793867, 2.37843, 7.2175", \
            "0.0722011, 0.0931122, 0.134789, 0.279733, 0.794812, 2.37861, 7.22559", \
            "0.119282, 0.150675, 0.225907, 0.368368, 0.807746, 2.37708, 7.22393", \
            "0.223806, 0.27031, 0.379349, 0.615525, 1.0545, 2.408, 7.22338", \
            "0.453394, 0.526805, 0.695377, 1.04552, 1.75873, 3.08358, 7.28361" \
          );
        }
      }
    }
  }
}
