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
  cell ("adx_nand2_1") {
    area : 12.512;
    cell_leakage_power : 5.6061;
    leakage_power () {
      value : 0.00693041;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00753226;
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
      capacitance : 0.006025;
      direction : "input";
      fall_capacitance : 0.00618456;
      max_transition : 1.5;
      rise_capacitance : 0.00586544;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00513669;
      direction : "input";
      fall_capacitance : 0.00529647;
      max_transition : 1.5;
      rise_capacitance : 0.00497691;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.166636;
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
            "-0.00160665, -0.00139474, -0.00133713, -0.00121869, -0.00119163, -0.001116, -0.00107246", \
            "-0.00226827, -0.00210933, -0.0018455, -0.00160918, -0.00145463, -0.00137391, -0.0013162", \
            "-0.00263086, -0.00250385, -0.00222971, -0.00186788, -0.00157007, -0.00141058, -0.00131406", \
            "-0.00267813, -0.00267192, -0.00254662, -0.00226598, -0.00184124, -0.0015716, -0.00141776", \
            "-0.00134804, -0.00146533, -0.00172586, -0.00176687, -0.00175654, -0.0015781, -0.00143011", \
            "0.00367882, 0.00355457, 0.00278582, 0.00137303, 0.000148648, -0.000592013, -0.00105352", \
            "0.0174097, 0.0167104, 0.0152734, 0.0125117, 0.00831395, 0.00432072, 0.00169617" \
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
            "0.0163636, 0.0162166, 0.0165719, 0.0168673, 0.0169476, 0.0163151, 0.0128264", \
            "0.0159107, 0.0161293, 0.0165478, 0.016967, 0.0171649, 0.016584, 0.0131062", \
            "0.0154258, 0.0155786, 0.0159234, 0.016416, 0.0168398, 0.0163916, 0.0129594", \
            "0.0160268, 0.016002, 0.0160456, 0.0162898, 0.0166843, 0.0162909, 0.0128665", \
            "0.0180022, 0.0178255, 0.0175737, 0.0173838, 0.0170847, 0.0162464, 0.0125763", \
            "0.0237106, 0.0223319, 0.0217779, 0.0219484, 0.0205093, 0.0191588, 0.0124522", \
            "0.0364227, 0.0346957, 0.0338362, 0.0319758, 0.0316688, 0.0273403, 0.0230996" \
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
            "-0.000619641, -0.000693738, -0.000459526, -0.000281583, -0.0002995, -0.00028922, -0.000226258", \
            "-0.00128338, -0.00110949, -0.000868133, -0.00068101, -0.000542615, -0.00049118, -0.000427685", \
            "-0.00175372, -0.00159534, -0.00127701, -0.000928606, -0.000671258, -0.00053352, -0.000435609", \
            "-0.00192821, -0.00186808, -0.00164926, -0.00125419, -0.000906525, -0.00067097, -0.000518886", \
            "-0.00114263, -0.00120894, -0.00119688, -0.0011461, -0.00097007, -0.000737692, -0.000562266", \
            "0.00350395, 0.00340042, 0.0028319, 0.00176508, 0.000830731, 0.000242843, -0.000150311", \
            "0.0174917, 0.0167613, 0.0154501, 0.0129351, 0.0092099, 0.00544552, 0.00282022" \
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
            "0.0223743, 0.0219928, 0.022045, 0.0221655, 0.0221998, 0.0214152, 0.0192387", \
            "0.0218727, 0.0219087, 0.0219438, 0.0220896, 0.0222056, 0.02141, 0.0192291", \
            "0.0212266, 0.0212972, 0.0214041, 0.0216304, 0.021677, 0.021077, 0.018914", \
            "0.0214881, 0.0214717, 0.0214682, 0.0216502, 0.0216583, 0.0210474, 0.018885", \
            "0.0234316, 0.0227985, 0.0232207, 0.0226784, 0.0222074, 0.0212018, 0.0188421", \
            "0.0291731, 0.0277828, 0.0272191, 0.0275691, 0.0260718, 0.0245374, 0.0194068", \
            "0.0425991, 0.0410189, 0.0402236, 0.0382937, 0.0378674, 0.0332181, 0.0286283" \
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
            "0.0461755, 0.0525781, 0.0670376, 0.105962, 0.207025, 0.472518, 1.17115", \
            "0.0481437, 0.0550782, 0.069556, 0.108733, 0.210135, 0.475754, 1.17443", \
            "0.0555471, 0.0620404, 0.0775731, 0.117071, 0.218911, 0.484815, 1.18364", \
            "0.0717489, 0.0794365, 0.097662, 0.13774, 0.239857, 0.506114, 1.20516", \
            "0.089223, 0.100991, 0.127589, 0.182572, 0.28989, 0.555787, 1.25476", \
            "0.108647, 0.125225, 0.163317, 0.242623, 0.393134, 0.673707, 1.37056", \
            "0.123368, 0.146542, 0.200236, 0.312685, 0.529159, 0.919891, 1.6443" \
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
            "0.0482829, 0.0562132, 0.0732326, 0.116792, 0.228765, 0.520292, 1.28023", \
            "0.0509401, 0.0585586, 0.0758939, 0.119933, 0.232339, 0.524079, 1.28406", \
            "0.0590374, 0.0662786, 0.08375, 0.127792, 0.241159, 0.533362, 1.29355", \
            "0.0782437, 0.086546, 0.105679, 0.149015, 0.262265, 0.554644, 1.31486", \
            "0.102746, 0.114707, 0.142221, 0.199952, 0.314293, 0.604777, 1.36392", \
            "0.142106, 0.158367, 0.19576, 0.275459, 0.43217, 0.733363, 1.4792", \
            "0.204829, 0.227931, 0.280665, 0.390215, 0.605454, 1.01067, 1.79205" \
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
            "0.0379826, 0.0471981, 0.065897, 0.118879, 0.256899, 0.620938, 1.57994", \
            "0.0385506, 0.0471076, 0.0658034, 0.11892, 0.256902, 0.620932, 1.57994", \
            "0.0402035, 0.0463803, 0.0661363, 0.118904, 0.256925, 0.620866, 1.57993", \
            "0.0529768, 0.0589167, 0.0744986, 0.120538, 0.256884, 0.620935, 1.57991", \
            "0.0793098, 0.0870164, 0.106446, 0.150381, 0.265426, 0.620902, 1.57994", \
            "0.130347, 0.141755, 0.168162, 0.223691, 0.339551, 0.641598, 1.57993", \
            "0.231972, 0.249117, 0.287436, 0.364212, 0.512058, 0.810618, 1.61821" \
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
            "0.0432895, 0.0514373, 0.0770506, 0.141518, 0.312523, 0.762803, 1.94873", \
            "0.0435646, 0.0514417, 0.0770343, 0.1415, 0.312526, 0.762801, 1.94873", \
            "0.0446349, 0.0523469, 0.0768189, 0.141328, 0.312499, 0.762793, 1.94872", \
            "0.0602473, 0.0674287, 0.0848728, 0.143177, 0.312397, 0.762765, 1.9487", \
            "0.0879222, 0.0983689, 0.123206, 0.173244, 0.320476, 0.7628, 1.94873", \
            "0.131723, 0.146099, 0.179321, 0.25137, 0.392964, 0.780073, 1.94871", \
            "0.217301, 0.236538, 0.280691, 0.375212, 0.569711, 0.943029, 1.97872" \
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
            "0.0589924, 0.0639784, 0.07915, 0.117531, 0.218372, 0.483733, 1.18234", \
            "0.0615363, 0.0665262, 0.0821044, 0.120867, 0.221965, 0.487452, 1.18612", \
            "0.0680471, 0.0734358, 0.0894279, 0.128843, 0.230509, 0.496325, 1.19512", \
            "0.0788101, 0.0851667, 0.102174, 0.14274, 0.244915, 0.51115, 1.21019", \
            "0.0907074, 0.100423, 0.122776, 0.171335, 0.27808, 0.544329, 1.24344", \
            "0.0974296, 0.111577, 0.144283, 0.212503, 0.345508, 0.623528, 1.32113", \
            "0.0865011, 0.106096, 0.152189, 0.250482, 0.439199, 0.786148, 1.50639" \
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
            "0.0690259, 0.0757364, 0.0926973, 0.136535, 0.250047, 0.543946, 1.31671", \
            "0.0714923, 0.0783634, 0.0954746, 0.139416, 0.253051, 0.546923, 1.31968", \
            "0.079577, 0.086321, 0.103598, 0.147764, 0.261291, 0.55574, 1.32857", \
            "0.102533, 0.10898, 0.125908, 0.169665, 0.282995, 0.577317, 1.35009", \
            "0.140682, 0.15032, 0.173063, 0.223819, 0.33582, 0.628234, 1.40012", \
            "0.200563, 0.213246, 0.243668, 0.313655, 0.459206, 0.757686, 1.51808", \
            "0.303468, 0.32054, 0.361452, 0.454086, 0.651301, 1.04135, 1.82338" \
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
            "0.0399511, 0.0463982, 0.0667099, 0.118571, 0.256798, 0.620961, 1.5799", \
            "0.0394816, 0.0467278, 0.0666871, 0.118348, 0.256704, 0.620976, 1.57992", \
            "0.039103, 0.0473122, 0.0666516, 0.118641, 0.256757, 0.620977, 1.57994", \
            "0.0483885, 0.0540779, 0.0715296, 0.119873, 0.256691, 0.620979, 1.57993", \
            "0.0742293, 0.0813943, 0.0967043, 0.140117, 0.263378, 0.620967, 1.57991", \
            "0.132098, 0.139739, 0.158224, 0.203116, 0.315406, 0.63683, 1.57993", \
            "0.247877, 0.25765, 0.281358, 0.337541, 0.462657, 0.757422, 1.61116" \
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
            "0.0689982, 0.0792701, 0.103715, 0.169899, 0.344644, 0.805529, 2.01901", \
            "0.06902, 0.0791828, 0.103861, 0.169972, 0.344667, 0.805528, 2.01901", \
            "0.0694804, 0.0788137, 0.104077, 0.16995, 0.344676, 0.805481, 2.019", \
            "0.0793066, 0.0858069, 0.10892, 0.170442, 0.344646, 0.805512, 2.01898", \
            "0.111553, 0.120978, 0.142526, 0.195116, 0.35071, 0.80549, 2.01901", \
            "0.159453, 0.172647, 0.203434, 0.272884, 0.416772, 0.820693, 2.01901", \
            "0.245805, 0.262776, 0.30423, 0.396984, 0.590562, 0.974945, 2.04668" \
          );
        }
      }
    }
  }
}
