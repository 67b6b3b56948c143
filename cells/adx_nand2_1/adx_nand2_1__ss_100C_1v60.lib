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
      capacitance : 0.00587559;
      direction : "input";
      fall_capacitance : 0.00605481;
      max_transition : 5.0;
      rise_capacitance : 0.00569636;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00501611;
      direction : "input";
      fall_capacitance : 0.00517725;
      max_transition : 5.0;
      rise_capacitance : 0.00485497;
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
            "-0.000844074, -0.00080444, -0.000693445, -0.000642741, -0.00059725, -0.000551669, -0.000408187", \
            "-0.00127847, -0.0011689, -0.00101136, -0.000855818, -0.000756947, -0.000694254, -0.000262453", \
            "-0.00196741, -0.00179621, -0.00150745, -0.0011817, -0.000956576, -0.000833202, -0.000614642", \
            "-0.00196067, -0.00193709, -0.00174816, -0.00145946, -0.00112343, -0.000911328, -0.000669982", \
            "-0.000238661, -0.00030692, -0.000642042, -0.000923069, -0.000925906, -0.000936176, -0.000680133", \
            "0.00710707, 0.00655094, 0.00556002, 0.00379602, 0.00185194, 0.000522608, -0.000265058", \
            "0.029661, 0.0288648, 0.0270542, 0.0231499, 0.0166725, 0.00951338, 0.004538" \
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
            "0.0131202, 0.0129781, 0.0131659, 0.01323, 0.0128068, 0.00875287, -0.00327146", \
            "0.012642, 0.0128243, 0.0131143, 0.0133302, 0.012996, 0.00895839, -0.00320543", \
            "0.0123484, 0.0124882, 0.0127948, 0.0131315, 0.0129112, 0.00886656, -0.00302545", \
            "0.0126238, 0.0125512, 0.0127087, 0.0128582, 0.0126334, 0.00845454, -0.00567153", \
            "0.0148304, 0.0140459, 0.0144403, 0.0140386, 0.0137675, 0.00731698, -0.00704601", \
            "0.0217674, 0.0222426, 0.021547, 0.0201466, 0.0180358, 0.0159208, -0.0112929", \
            "0.044125, 0.0446364, 0.0434881, 0.0408764, 0.0359853, 0.0292722, 0.0217838" \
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
            "-4.0489e-05, 7.92221e-05, 5.7372e-05, 8.49898e-05, 9.7805e-05, 0.000148255, 0.000390582", \
            "-0.000507592, -0.000407726, -0.00023976, -0.000115991, -3.60434e-05, 2.01307e-05, 0.00042484", \
            "-0.00111317, -0.000951829, -0.000693853, -0.000407592, -0.000213787, -0.000103649, 9.77874e-05", \
            "-0.00145682, -0.00134295, -0.00111638, -0.000725488, -0.000380851, -0.000181909, 2.78722e-05", \
            "-0.000273245, -0.000326637, -0.000435534, -0.000436509, -0.000484147, -0.000222755, 4.30848e-05", \
            "0.00653874, 0.00621616, 0.00539411, 0.0039389, 0.00219794, 0.00121839, 0.000504506", \
            "0.0299051, 0.0292101, 0.0274728, 0.0237101, 0.0174998, 0.0106063, 0.00564514" \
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
            "0.0176767, 0.0174515, 0.0174844, 0.017505, 0.017326, 0.0141408, 0.00265058", \
            "0.0170448, 0.01718, 0.0172807, 0.0173387, 0.0171792, 0.0139805, 0.00244182", \
            "0.0167458, 0.0169005, 0.0170418, 0.01716, 0.0170437, 0.0137972, 0.0023312", \
            "0.0169145, 0.0168911, 0.01699, 0.0170504, 0.0169045, 0.0135117, 0.00180532", \
            "0.0189448, 0.0189395, 0.0186738, 0.0183662, 0.0163476, 0.0129995, 0.00104508", \
            "0.0267742, 0.0267128, 0.0260925, 0.0247168, 0.0222198, 0.0202554, -0.000908408", \
            "0.0494538, 0.0499577, 0.04897, 0.0465279, 0.041479, 0.0343358, 0.0264825" \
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
            "0.0786235, 0.0902083, 0.124609, 0.223351, 0.511276, 1.35548, 3.8329", \
            "0.0812609, 0.0929155, 0.12807, 0.227447, 0.515809, 1.36019, 3.83742", \
            "0.0934455, 0.106402, 0.141861, 0.242512, 0.531901, 1.37677, 3.85284", \
            "0.130277, 0.146653, 0.186957, 0.287762, 0.578116, 1.42378, 3.90108", \
            "0.18329, 0.209159, 0.273311, 0.414215, 0.713257, 1.5578, 4.03535", \
            "0.257454, 0.297488, 0.39744, 0.619173, 1.06276, 1.94668, 4.41698", \
            "0.363516, 0.423259, 0.573827, 0.914224, 1.60862, 2.93195, 5.52004" \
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
            "0.0741251, 0.0858841, 0.119968, 0.215787, 0.49177, 1.27849, 3.58399", \
            "0.0770196, 0.0893864, 0.124315, 0.221323, 0.498023, 1.28487, 3.58998", \
            "0.0921156, 0.104582, 0.139196, 0.237154, 0.514842, 1.30166, 3.60593", \
            "0.130916, 0.147617, 0.18797, 0.284582, 0.561904, 1.34755, 3.63533", \
            "0.1813, 0.207487, 0.273244, 0.417142, 0.709354, 1.47647, 3.76183", \
            "0.255989, 0.295658, 0.394455, 0.616516, 1.06949, 1.93592, 4.11485", \
            "0.354624, 0.416686, 0.570516, 0.909564, 1.60063, 2.94959, 5.4859" \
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
            "0.0676848, 0.0831258, 0.128535, 0.262005, 0.654305, 1.80573, 5.18554", \
            "0.0676608, 0.083137, 0.128568, 0.261992, 0.654314, 1.80574, 5.18555", \
            "0.0666003, 0.0821231, 0.128059, 0.261968, 0.654266, 1.80574, 5.18554", \
            "0.0934164, 0.105162, 0.14043, 0.262658, 0.654311, 1.80573, 5.18547", \
            "0.156939, 0.17483, 0.221636, 0.330931, 0.665435, 1.80574, 5.18552", \
            "0.307726, 0.335715, 0.4048, 0.556151, 0.886718, 1.84747, 5.18551", \
            "0.650436, 0.697338, 0.810832, 1.0496, 1.51693, 2.48515, 5.30354" \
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
            "0.0657215, 0.0823088, 0.131262, 0.27499, 0.697555, 1.93829, 5.58015", \
            "0.0655126, 0.0822532, 0.131251, 0.27499, 0.697543, 1.93829, 5.58014", \
            "0.0656776, 0.0818774, 0.130878, 0.274919, 0.697588, 1.9383, 5.58011", \
            "0.101205, 0.112891, 0.148565, 0.276952, 0.697525, 1.93829, 5.5801", \
            "0.166381, 0.188876, 0.244435, 0.359404, 0.713548, 1.93829, 5.58014", \
            "0.294281, 0.327353, 0.410727, 0.600833, 0.970325, 1.99444, 5.58009", \
            "0.570715, 0.623184, 0.751452, 1.03339, 1.62037, 2.72603, 5.73728" \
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
            "0.0985949, 0.110242, 0.144553, 0.24308, 0.530892, 1.37505, 3.85251", \
            "0.102848, 0.114606, 0.149492, 0.248612, 0.536786, 1.38108, 3.85827", \
            "0.115837, 0.128904, 0.164369, 0.264688, 0.553766, 1.39849, 3.87312", \
            "0.144071, 0.158788, 0.197261, 0.29887, 0.589393, 1.43499, 3.91286", \
            "0.184267, 0.20599, 0.260483, 0.386781, 0.686365, 1.53192, 4.00994", \
            "0.22184, 0.256733, 0.344388, 0.538171, 0.932929, 1.81339, 4.28623", \
            "0.244385, 0.295119, 0.425972, 0.726227, 1.33768, 2.51479, 5.08894" \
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
            "0.10447, 0.11623, 0.150179, 0.247549, 0.527894, 1.32664, 3.64994", \
            "0.107476, 0.119491, 0.153668, 0.251371, 0.53184, 1.33048, 3.65382", \
            "0.122909, 0.134971, 0.169599, 0.267745, 0.5485, 1.34669, 3.66779", \
            "0.171821, 0.184939, 0.21887, 0.316429, 0.596798, 1.39365, 3.71478", \
            "0.254694, 0.275431, 0.329973, 0.457222, 0.731806, 1.5278, 3.84627", \
            "0.385561, 0.415772, 0.496145, 0.692352, 1.11713, 1.97442, 4.21778", \
            "0.615101, 0.660399, 0.780021, 1.06779, 1.70341, 3.00836, 5.53897" \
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
            "0.0676719, 0.0830976, 0.128557, 0.262022, 0.654318, 1.80574, 5.1855", \
            "0.0676606, 0.0831188, 0.128554, 0.262019, 0.65431, 1.80573, 5.18554", \
            "0.0672134, 0.0827606, 0.128335, 0.261884, 0.654289, 1.80574, 5.18555", \
            "0.0829825, 0.0957612, 0.135497, 0.262813, 0.654218, 1.80574, 5.18553", \
            "0.146351, 0.160393, 0.199051, 0.309688, 0.66428, 1.80574, 5.18549", \
            "0.313852, 0.330825, 0.378238, 0.501099, 0.82388, 1.84248, 5.18555", \
            "0.678319, 0.70662, 0.781337, 0.960887, 1.35797, 2.31132, 5.29043" \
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
            "0.102921, 0.119597, 0.168881, 0.314754, 0.744218, 2.00392, 5.69978", \
            "0.102951, 0.119676, 0.168979, 0.314818, 0.744226, 2.00393, 5.69976", \
            "0.102443, 0.119508, 0.16912, 0.314992, 0.744235, 2.00395, 5.69975", \
            "0.123326, 0.136927, 0.178767, 0.315228, 0.744209, 2.00393, 5.69978", \
            "0.203454, 0.222943, 0.272802, 0.386352, 0.760311, 2.00394, 5.69977", \
            "0.337557, 0.368109, 0.447123, 0.630869, 0.999137, 2.05564, 5.69978", \
            "0.61238, 0.659643, 0.77845, 1.05282, 1.64151, 2.76324, 5.85044" \
          );
        }
      }
    }
  }
}
