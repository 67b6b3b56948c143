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
  cell ("adx_nand2_1") {
    area : 12.512;
    cell_footprint : "adx_nand2";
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
      capacitance : 0.00596877;
      direction : "input";
      fall_capacitance : 0.00596875;
      rise_capacitance : 0.0059688;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00518453;
      direction : "input";
      fall_capacitance : 0.0051768;
      rise_capacitance : 0.00519227;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.0797372;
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "-0.00115337, -0.00107708, -0.000971147, -0.000899374, -0.00087496, -0.000887426, -0.000956054", \
            "-0.00143439, -0.00132567, -0.00114945, -0.000990193, -0.000911616, -0.000901671, -0.000962095", \
            "-0.0018707, -0.00174211, -0.00149138, -0.00119285, -0.00100078, -0.000935828, -0.000975242", \
            "-0.00197269, -0.00191995, -0.00176558, -0.00146015, -0.00115448, -0.00100178, -0.00100189", \
            "-0.000287065, -0.00043712, -0.000713801, -0.000982414, -0.00103021, -0.000981357, -0.0010034", \
            "0.00682979, 0.00640768, 0.00542438, 0.0036722, 0.00167641, 0.000271846, -0.00050905", \
            "0.0292229, 0.0285117, 0.0267092, 0.0228143, 0.0163542, 0.00917763, 0.00384399" \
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
            "0.0133043, 0.0134397, 0.0136138, 0.0137454, 0.0138092, 0.0138302, 0.0138079", \
            "0.0129909, 0.0131674, 0.0134602, 0.0137354, 0.0138907, 0.0139509, 0.0139408", \
            "0.0126529, 0.0127948, 0.0131036, 0.0135247, 0.0138367, 0.0139832, 0.0140061", \
            "0.0128926, 0.0129183, 0.0130164, 0.0132934, 0.013673, 0.0139283, 0.0140094", \
            "0.015088, 0.0149709, 0.0147093, 0.0143214, 0.0140706, 0.0140545, 0.0140636", \
            "0.0227619, 0.0224845, 0.0218054, 0.0204249, 0.0183317, 0.0163081, 0.0150402", \
            "0.0457568, 0.0453196, 0.0441784, 0.0415856, 0.0367208, 0.0295762, 0.0224151" \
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
            "-0.000364071, -0.000289093, -0.000196072, -0.000144602, -0.000130988, -0.000147527, -0.000217607", \
            "-0.000585252, -0.000485942, -0.000337509, -0.000217486, -0.00016271, -0.000162118, -0.000225919", \
            "-0.00101952, -0.000893648, -0.000658724, -0.00039891, -0.000241004, -0.000193143, -0.000239087", \
            "-0.00137136, -0.00128167, -0.00106897, -0.000719516, -0.000410074, -0.000263945, -0.000267726", \
            "-0.000233113, -0.000302629, -0.000417574, -0.000478417, -0.000381005, -0.000274417, -0.000278717", \
            "0.00652636, 0.00616834, 0.00534069, 0.00387686, 0.00219209, 0.000971905, 0.000238281", \
            "0.0296714, 0.0289891, 0.0272463, 0.0234766, 0.0172537, 0.0102555, 0.00492861" \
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
            "0.0175028, 0.0175326, 0.0175927, 0.0176846, 0.0177897, 0.0178903, 0.017956", \
            "0.0172318, 0.0172779, 0.0173735, 0.0175005, 0.0176327, 0.0177433, 0.0178098", \
            "0.0169189, 0.0169788, 0.0171096, 0.0173073, 0.0174999, 0.0176432, 0.0177226", \
            "0.0170678, 0.0170778, 0.0171203, 0.0172437, 0.0174305, 0.0175958, 0.0176872", \
            "0.0191891, 0.0190817, 0.0188397, 0.0184375, 0.0180461, 0.0178524, 0.0177849", \
            "0.0270614, 0.0268221, 0.0262079, 0.0248473, 0.0226553, 0.0203939, 0.0189129", \
            "0.0509737, 0.0506088, 0.0496165, 0.0471784, 0.0421498, 0.0344739, 0.0267291" \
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
            "0.078974, 0.0910998, 0.125511, 0.224036, 0.511123, 1.35272, 3.82294", \
            "0.0818241, 0.0942511, 0.129259, 0.22855, 0.51606, 1.35787, 3.82768", \
            "0.0944929, 0.107035, 0.142666, 0.243143, 0.531687, 1.37388, 3.8443", \
            "0.131727, 0.147859, 0.187875, 0.288176, 0.577508, 1.4205, 3.89055", \
            "0.185114, 0.210752, 0.274663, 0.414746, 0.712571, 1.55422, 4.0238", \
            "0.259475, 0.299507, 0.398287, 0.619402, 1.06155, 1.94294, 4.40515", \
            "0.365555, 0.425126, 0.57428, 0.913776, 1.60598, 2.92599, 5.50837" \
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
            "0.0747759, 0.0870762, 0.121271, 0.217924, 0.498299, 1.31944, 3.72608", \
            "0.078396, 0.0910134, 0.126057, 0.223791, 0.504597, 1.32561, 3.73533", \
            "0.0933596, 0.105573, 0.140585, 0.239401, 0.521775, 1.34379, 3.75159", \
            "0.132653, 0.149211, 0.189184, 0.286677, 0.569327, 1.39217, 3.80272", \
            "0.184032, 0.210095, 0.27546, 0.418712, 0.711012, 1.53117, 3.94105", \
            "0.260029, 0.299301, 0.39762, 0.61906, 1.0713, 1.9389, 4.33872", \
            "0.361719, 0.422957, 0.575767, 0.913617, 1.60355, 2.95183, 5.49368" \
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
            "0.0668273, 0.0824271, 0.128214, 0.261636, 0.653283, 1.80192, 5.17587", \
            "0.0667722, 0.0823985, 0.12825, 0.261816, 0.653266, 1.80028, 5.17258", \
            "0.0663813, 0.0822417, 0.127948, 0.261701, 0.652965, 1.80283, 5.1768", \
            "0.092571, 0.10425, 0.140138, 0.262688, 0.653137, 1.804, 5.16897", \
            "0.157076, 0.175359, 0.22177, 0.331463, 0.664899, 1.80198, 5.16833", \
            "0.310774, 0.337729, 0.405691, 0.556995, 0.886171, 1.84567, 5.17628", \
            "0.655851, 0.701707, 0.813526, 1.0503, 1.51698, 2.48369, 5.296" \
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
            "0.0667337, 0.0836213, 0.132833, 0.276787, 0.700864, 1.94453, 5.58741", \
            "0.0668167, 0.0835446, 0.132853, 0.276704, 0.700804, 1.94282, 5.59491", \
            "0.0668517, 0.0836559, 0.132846, 0.276975, 0.700265, 1.94192, 5.586", \
            "0.102614, 0.113145, 0.149493, 0.278884, 0.700575, 1.94056, 5.59434", \
            "0.169146, 0.191429, 0.246291, 0.361214, 0.717197, 1.94289, 5.59486", \
            "0.29961, 0.331173, 0.414422, 0.604066, 0.972337, 2.0027, 5.59444", \
            "0.581207, 0.631499, 0.756507, 1.03804, 1.62634, 2.73008, 5.75675" \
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
            "0.0978407, 0.109888, 0.144139, 0.242374, 0.529274, 1.37101, 3.84065", \
            "0.10255, 0.114843, 0.14955, 0.248413, 0.535693, 1.37728, 3.84715", \
            "0.115894, 0.128405, 0.163877, 0.264012, 0.55225, 1.39436, 3.86401", \
            "0.144207, 0.158718, 0.197209, 0.298426, 0.587989, 1.43108, 3.90159", \
            "0.184427, 0.206074, 0.260359, 0.386449, 0.685471, 1.52846, 3.999", \
            "0.22163, 0.256466, 0.344095, 0.537707, 0.932184, 1.81085, 4.27618", \
            "0.243452, 0.294165, 0.425112, 0.725316, 1.3366, 2.51317, 5.08094" \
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
            "0.104621, 0.116467, 0.150487, 0.247987, 0.530401, 1.35662, 3.78107", \
            "0.108407, 0.1204, 0.154738, 0.252606, 0.535327, 1.36191, 3.78394", \
            "0.123114, 0.13522, 0.16983, 0.268296, 0.551637, 1.37834, 3.80124", \
            "0.171824, 0.184819, 0.218822, 0.316708, 0.600022, 1.42685, 3.85046", \
            "0.254156, 0.274933, 0.329479, 0.456989, 0.742867, 1.56684, 3.98819", \
            "0.384151, 0.414254, 0.494897, 0.691604, 1.11721, 1.97573, 4.38605", \
            "0.612291, 0.658094, 0.777794, 1.06628, 1.70277, 3.00874, 5.54211" \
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
            "0.0668204, 0.0824998, 0.128106, 0.261419, 0.653218, 1.80168, 5.1718", \
            "0.0668189, 0.0824254, 0.128264, 0.261891, 0.653379, 1.80154, 5.17372", \
            "0.0671526, 0.0825901, 0.128017, 0.261463, 0.653061, 1.80028, 5.17054", \
            "0.0823697, 0.0949891, 0.135372, 0.26252, 0.653243, 1.80322, 5.17393", \
            "0.14524, 0.159378, 0.198992, 0.309424, 0.663605, 1.80287, 5.17649", \
            "0.313321, 0.330402, 0.378009, 0.501395, 0.824151, 1.83946, 5.17403", \
            "0.680594, 0.708193, 0.78045, 0.960872, 1.35772, 2.30927, 5.27753" \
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
            "0.101611, 0.118562, 0.16841, 0.314509, 0.744532, 2.00433, 5.70431", \
            "0.101592, 0.118546, 0.16823, 0.314995, 0.744774, 2.00393, 5.70829", \
            "0.101366, 0.118553, 0.168331, 0.315026, 0.744294, 2.00659, 5.70507", \
            "0.122343, 0.135934, 0.17794, 0.315448, 0.744958, 2.00405, 5.70617", \
            "0.20295, 0.222776, 0.272543, 0.386778, 0.759455, 2.00689, 5.70644", \
            "0.338291, 0.369251, 0.447827, 0.631537, 1.00018, 2.0607, 5.70628", \
            "0.611654, 0.660341, 0.779842, 1.05282, 1.64388, 2.76553, 5.86274" \
          );
        }
      }
    }
  }
}
