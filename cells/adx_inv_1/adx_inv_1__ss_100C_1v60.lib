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
      capacitance : 0.00419471;
      direction : "input";
      fall_capacitance : 0.00419467;
      rise_capacitance : 0.00419476;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.083523;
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
            "-0.00275279, -0.00258709, -0.00241886, -0.00234093, -0.00231776, -0.00232168, -0.00235845", \
            "-0.00314162, -0.00291096, -0.00261453, -0.00242223, -0.00234824, -0.00233424, -0.00236503", \
            "-0.00352415, -0.00332347, -0.00295403, -0.00259813, -0.00241702, -0.0023595, -0.00237492", \
            "-0.00333269, -0.00331809, -0.00317201, -0.002832, -0.00253524, -0.0024067, -0.00239329", \
            "-0.00137439, -0.0016358, -0.00207337, -0.00241929, -0.0024492, -0.0023902, -0.00239402", \
            "0.00552059, 0.00493691, 0.00367092, 0.00166215, -0.000296301, -0.00147283, -0.00205343", \
            "0.0261278, 0.0252251, 0.0230353, 0.0186103, 0.0119218, 0.00535955, 0.00103284" \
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
            "0.00847658, 0.00867867, 0.00884789, 0.00892696, 0.00895478, 0.00895857, 0.00890938", \
            "0.00819387, 0.00840267, 0.00867462, 0.00885456, 0.00892939, 0.00894976, 0.00890229", \
            "0.00812634, 0.0082292, 0.00845594, 0.00871824, 0.00887325, 0.00893007, 0.00889297", \
            "0.00870344, 0.0086525, 0.00861004, 0.00868295, 0.00882413, 0.0089075, 0.00888398", \
            "0.011034, 0.0108255, 0.010395, 0.00977897, 0.00929312, 0.00907419, 0.00894043", \
            "0.0182505, 0.0178767, 0.0170001, 0.0153295, 0.0129755, 0.0108821, 0.00965573", \
            "0.0391421, 0.0386068, 0.037253, 0.0342952, 0.0289344, 0.0215757, 0.0149951" \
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
            "0.0420213, 0.0534512, 0.0858598, 0.181416, 0.471976, 1.36012, 4.07625", \
            "0.0460202, 0.0579271, 0.0912542, 0.187656, 0.478563, 1.36683, 4.08332", \
            "0.0621608, 0.0743856, 0.108199, 0.20575, 0.497419, 1.38602, 4.10254", \
            "0.0895394, 0.110959, 0.158373, 0.258919, 0.551256, 1.44037, 4.15673", \
            "0.129132, 0.16415, 0.243459, 0.399834, 0.70665, 1.59484, 4.31111", \
            "0.193674, 0.247871, 0.373591, 0.630507, 1.10959, 2.03771, 4.74908", \
            "0.315163, 0.395807, 0.587891, 0.98935, 1.77222, 3.1996, 6.00098" \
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
            "0.0417858, 0.0554302, 0.0932588, 0.204852, 0.544245, 1.58124, 4.75063", \
            "0.0457849, 0.0594261, 0.0979627, 0.210397, 0.550155, 1.58626, 4.75877", \
            "0.0620395, 0.0757263, 0.11379, 0.226722, 0.566731, 1.60408, 4.77504", \
            "0.0815536, 0.106109, 0.160456, 0.275477, 0.615587, 1.65273, 4.8252", \
            "0.104445, 0.141427, 0.227533, 0.404639, 0.757235, 1.79244, 4.96414", \
            "0.127612, 0.183578, 0.31274, 0.586601, 1.12671, 2.19488, 5.35852", \
            "0.11992, 0.206546, 0.406253, 0.820584, 1.65381, 3.26332, 6.49573" \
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
            "0.0233808, 0.0369463, 0.078619, 0.206254, 0.596733, 1.79007, 5.44552", \
            "0.0233557, 0.0369951, 0.0786172, 0.206364, 0.596578, 1.7893, 5.43931", \
            "0.0273323, 0.0385659, 0.078746, 0.206682, 0.597251, 1.79072, 5.43933", \
            "0.0518848, 0.0663899, 0.0992949, 0.208398, 0.596012, 1.79192, 5.44463", \
            "0.105787, 0.128851, 0.180176, 0.284838, 0.608006, 1.79239, 5.44046", \
            "0.228285, 0.26621, 0.350314, 0.513189, 0.830652, 1.82021, 5.4481", \
            "0.50862, 0.574384, 0.715953, 0.988351, 1.48286, 2.43378, 5.50374" \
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
            "0.0336386, 0.0517369, 0.107234, 0.276438, 0.794608, 2.37854, 7.22146", \
            "0.0336454, 0.0516999, 0.107193, 0.27648, 0.794268, 2.3778, 7.21944", \
            "0.0414159, 0.055351, 0.107202, 0.276591, 0.794078, 2.37842, 7.21007", \
            "0.0722007, 0.0931104, 0.134666, 0.280302, 0.794636, 2.37454, 7.2235", \
            "0.11973, 0.15107, 0.226029, 0.368533, 0.807338, 2.37866, 7.22554", \
            "0.223369, 0.270292, 0.379513, 0.615553, 1.05377, 2.40564, 7.22438", \
            "0.453888, 0.526187, 0.694493, 1.04556, 1.7598, 3.08293, 7.29001" \
          );
        }
      }
    }
  }
}
