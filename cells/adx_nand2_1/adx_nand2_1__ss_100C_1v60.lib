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
      capacitance : 0.00596947;
      direction : "input";
      fall_capacitance : 0.00596947;
      rise_capacitance : 0.00596947;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00517136;
      direction : "input";
      fall_capacitance : 0.0051498;
      rise_capacitance : 0.00519291;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.0797403;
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
            "-0.00112091, -0.00105313, -0.000947315, -0.000871025, -0.000823697, -0.000782, -0.00061283", \
            "-0.00141809, -0.00130125, -0.00112579, -0.000962462, -0.000861267, -0.000797233, -0.000619337", \
            "-0.00185473, -0.0017182, -0.00146774, -0.00116768, -0.000953421, -0.000834346, -0.000633734", \
            "-0.00194846, -0.00195269, -0.00174672, -0.00145373, -0.00111974, -0.000910583, -0.000664172", \
            "-0.000248943, -0.000324572, -0.000710752, -0.000918282, -0.000920621, -0.000932506, -0.000693464", \
            "0.00708303, 0.00653553, 0.00555195, 0.00379814, 0.00186503, 0.000540078, -0.000256207", \
            "0.0296477, 0.0288624, 0.0270622, 0.0231677, 0.0167028, 0.00955429, 0.00458996" \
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
            "0.0133042, 0.0134394, 0.0136105, 0.0136604, 0.0132049, 0.00914999, -0.00290096", \
            "0.0129901, 0.0131672, 0.0134568, 0.0136445, 0.0132703, 0.00922649, -0.00282112", \
            "0.012651, 0.0127941, 0.013098, 0.0134126, 0.0131687, 0.00913176, -0.0029107", \
            "0.0128927, 0.0127422, 0.0129824, 0.0130635, 0.0128327, 0.00868739, -0.00336738", \
            "0.0150883, 0.0142604, 0.013614, 0.0143149, 0.0140478, 0.0074336, -0.00687554", \
            "0.0219633, 0.0224856, 0.0218034, 0.0204227, 0.0183243, 0.0161853, -0.01141", \
            "0.0443431, 0.0448915, 0.0437448, 0.0411468, 0.0362215, 0.0295159, 0.0220437" \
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
            "-0.000331664, -0.000265114, -0.000164137, -0.000105156, -6.48539e-05, -2.44679e-05, 0.000138225", \
            "-0.000569515, -0.000461978, -0.000305608, -0.00017832, -9.69956e-05, -3.98596e-05, 0.00012949", \
            "-0.00100427, -0.000869648, -0.000626845, -0.000360033, -0.000176648, -7.31314e-05, 0.000115169", \
            "-0.00134746, -0.00125808, -0.0010368, -0.000683234, -0.000350781, -0.000150921, 8.33302e-05", \
            "-0.000193515, -0.000253087, -0.000368733, -0.000398632, -0.000448384, -0.00018916, 6.2187e-05", \
            "0.00662152, 0.00629617, 0.00546811, 0.00400421, 0.00224743, 0.00125826, 0.000537946", \
            "0.0301343, 0.0293133, 0.0275697, 0.0238001, 0.0175772, 0.0107001, 0.00569203" \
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
            "0.017507, 0.0174618, 0.0175239, 0.0175486, 0.0173523, 0.0141608, 0.00261707", \
            "0.0170719, 0.0171897, 0.0172889, 0.0173527, 0.0171763, 0.0139686, 0.00241237", \
            "0.0166969, 0.0168507, 0.0169977, 0.0171326, 0.017006, 0.0137597, 0.00217488", \
            "0.0168502, 0.0168437, 0.0169408, 0.0169945, 0.0168327, 0.013442, 0.00178266", \
            "0.0188836, 0.0188645, 0.0186063, 0.0183046, 0.0159097, 0.0128309, 0.000868529", \
            "0.0267022, 0.0266429, 0.0260233, 0.0246536, 0.0218594, 0.0201845, -0.00139325", \
            "0.0509009, 0.0499058, 0.0489099, 0.0464655, 0.0413625, 0.034304, 0.0263293" \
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
            "0.0789568, 0.0911086, 0.125508, 0.224025, 0.511097, 1.35252, 3.82264", \
            "0.0818404, 0.0942246, 0.129264, 0.228522, 0.51616, 1.35776, 3.8277", \
            "0.0945225, 0.10703, 0.142675, 0.243156, 0.531746, 1.37409, 3.84405", \
            "0.131633, 0.147884, 0.187863, 0.288167, 0.5776, 1.42051, 3.8916", \
            "0.185022, 0.210894, 0.274414, 0.414732, 0.712615, 1.55429, 4.02447", \
            "0.259394, 0.299087, 0.398064, 0.619483, 1.0616, 1.94294, 4.40561", \
            "0.365205, 0.425541, 0.574089, 0.913267, 1.60642, 2.92648, 5.50837" \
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
            "0.0748637, 0.0871528, 0.12126, 0.21745, 0.493746, 1.28236, 3.59167", \
            "0.0784462, 0.0910654, 0.125994, 0.223274, 0.500251, 1.28906, 3.59805", \
            "0.0933417, 0.105637, 0.140551, 0.238819, 0.516961, 1.30525, 3.61613", \
            "0.132664, 0.149169, 0.189167, 0.285897, 0.563809, 1.35115, 3.66059", \
            "0.184117, 0.210182, 0.275432, 0.418712, 0.710897, 1.47948, 3.77006", \
            "0.260069, 0.299361, 0.397562, 0.619053, 1.0713, 1.93833, 4.12416", \
            "0.36114, 0.422987, 0.575742, 0.91377, 1.60355, 2.952, 5.49093" \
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
            "0.0668204, 0.0823802, 0.128189, 0.261506, 0.653457, 1.8026, 5.17581", \
            "0.066744, 0.082424, 0.128259, 0.261414, 0.653096, 1.80242, 5.17591", \
            "0.0665347, 0.0822506, 0.128073, 0.261943, 0.652315, 1.80277, 5.16843", \
            "0.0926481, 0.104308, 0.139962, 0.262625, 0.653143, 1.80138, 5.17179", \
            "0.157114, 0.175438, 0.221673, 0.331852, 0.664586, 1.80306, 5.17284", \
            "0.310822, 0.337706, 0.406312, 0.556777, 0.886305, 1.84569, 5.16999", \
            "0.655733, 0.701234, 0.813219, 1.05021, 1.51594, 2.48303, 5.29601" \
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
            "0.0668386, 0.0835724, 0.132827, 0.276723, 0.700764, 1.94031, 5.58261", \
            "0.0668422, 0.0836823, 0.132657, 0.277124, 0.70073, 1.94266, 5.58306", \
            "0.0668497, 0.0836494, 0.132656, 0.277071, 0.700868, 1.94354, 5.58815", \
            "0.102471, 0.113192, 0.149462, 0.278894, 0.700425, 1.94056, 5.5841", \
            "0.168994, 0.191412, 0.246112, 0.360899, 0.716311, 1.94265, 5.58626", \
            "0.299792, 0.330796, 0.41382, 0.603844, 0.972508, 2.00013, 5.5903", \
            "0.580684, 0.631372, 0.756443, 1.03769, 1.62508, 2.72944, 5.75671" \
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
            "0.0978516, 0.109902, 0.144129, 0.242386, 0.529368, 1.37089, 3.84053", \
            "0.10255, 0.114819, 0.149549, 0.248423, 0.535757, 1.37741, 3.84763", \
            "0.115902, 0.128435, 0.163885, 0.264032, 0.552248, 1.39419, 3.86455", \
            "0.144217, 0.158707, 0.197196, 0.29843, 0.588056, 1.43121, 3.9016", \
            "0.184365, 0.206023, 0.260309, 0.386413, 0.685447, 1.52859, 3.99929", \
            "0.221591, 0.256518, 0.344069, 0.537682, 0.932188, 1.811, 4.27591", \
            "0.24333, 0.294211, 0.425151, 0.725339, 1.33659, 2.51323, 5.08094" \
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
            "0.104621, 0.116469, 0.150489, 0.247939, 0.528468, 1.32905, 3.65539", \
            "0.10839, 0.120428, 0.154724, 0.252544, 0.533348, 1.33356, 3.66005", \
            "0.123101, 0.135221, 0.169814, 0.268134, 0.549207, 1.34863, 3.67733", \
            "0.171822, 0.184831, 0.218799, 0.316561, 0.597349, 1.39579, 3.72185", \
            "0.254152, 0.274895, 0.329487, 0.456986, 0.732198, 1.52924, 3.85347", \
            "0.384014, 0.414492, 0.494984, 0.69157, 1.1168, 1.9755, 4.22291", \
            "0.612536, 0.65775, 0.777835, 1.06645, 1.70282, 3.00874, 5.54205" \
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
            "0.0667825, 0.0824778, 0.128228, 0.261702, 0.652997, 1.80338, 5.17618", \
            "0.0669321, 0.0825097, 0.128269, 0.261916, 0.65293, 1.80066, 5.17529", \
            "0.0671591, 0.0824534, 0.127961, 0.261706, 0.653814, 1.80315, 5.17517", \
            "0.0823596, 0.095129, 0.135362, 0.262707, 0.652992, 1.80217, 5.17122", \
            "0.145089, 0.159595, 0.198982, 0.30927, 0.66361, 1.80342, 5.17609", \
            "0.313506, 0.329482, 0.377982, 0.501634, 0.82418, 1.83946, 5.17484", \
            "0.681088, 0.705073, 0.780174, 0.961258, 1.35824, 2.30998, 5.27753" \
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
            "0.10161, 0.118566, 0.1684, 0.314744, 0.744466, 2.00645, 5.70709", \
            "0.101449, 0.118371, 0.168147, 0.315016, 0.745486, 2.00555, 5.70642", \
            "0.101451, 0.118519, 0.168343, 0.314832, 0.744304, 2.00557, 5.70177", \
            "0.121993, 0.135807, 0.178251, 0.31548, 0.744399, 2.00525, 5.70755", \
            "0.202969, 0.223304, 0.272568, 0.386822, 0.761891, 2.00513, 5.69948", \
            "0.338971, 0.369267, 0.446951, 0.63207, 0.99978, 2.05969, 5.70425", \
            "0.611888, 0.65858, 0.779107, 1.05226, 1.64531, 2.76536, 5.86056" \
          );
        }
      }
    }
  }
}
