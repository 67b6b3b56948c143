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
  cell ("adx_nor3_1") {
    area : 37.536;
    cell_footprint : "adx_nor3";
    cell_leakage_power : 19.0799;
    leakage_power () {
      value : 0.0506782;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 39.2494;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 40.2878;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 7.09789;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 47.6954;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 7.33586;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 7.33238;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 3.58963;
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
      capacitance : 0.00929612;
      direction : "input";
      fall_capacitance : 0.00929606;
      rise_capacitance : 0.00929619;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00939199;
      direction : "input";
      fall_capacitance : 0.00939188;
      rise_capacitance : 0.00939209;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.0101801;
      direction : "input";
      fall_capacitance : 0.0101801;
      rise_capacitance : 0.0101802;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      max_capacitance : 0.0760739;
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "-0.00592646, -0.00578, -0.00551005, -0.00516619, -0.00491048, -0.00478397, -0.00475532", \
            "-0.00630216, -0.00612543, -0.00577936, -0.00526897, -0.00478212, -0.00446114, -0.00432191", \
            "-0.00711034, -0.00692216, -0.00652282, -0.00582322, -0.00495396, -0.00423186, -0.00382531", \
            "-0.00791626, -0.00778774, -0.00748838, -0.00685573, -0.00578892, -0.0045922, -0.00372516", \
            "-0.00709182, -0.00709264, -0.00707222, -0.00694463, -0.00647002, -0.00545677, -0.0042669", \
            "0.000249192, 5.53842e-05, -0.000365252, -0.00116377, -0.0023369, -0.00341578, -0.00373787", \
            "0.0269185, 0.0265113, 0.0255784, 0.0235882, 0.0198479, 0.0141639, 0.00776935" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0305479, 0.0305669, 0.0306, 0.0306415, 0.0306774, 0.0306988, 0.0307062", \
            "0.0303798, 0.0304113, 0.0304694, 0.0305492, 0.0306244, 0.0306734, 0.0306952", \
            "0.030204, 0.0302382, 0.0303073, 0.0304165, 0.0305373, 0.030628, 0.0306754", \
            "0.0305143, 0.0305121, 0.0305168, 0.0305383, 0.030587, 0.0306452, 0.0306842", \
            "0.0330079, 0.0329156, 0.0327252, 0.032378, 0.0319047, 0.0314384, 0.0311015", \
            "0.0422143, 0.0419996, 0.0415237, 0.0405448, 0.0388588, 0.0365896, 0.0343181", \
            "0.0704114, 0.0700728, 0.0692988, 0.0675924, 0.0642288, 0.0586017, 0.0510763" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.00131357, 0.0013283, 0.0013604, 0.00142057, 0.00151037, 0.00160378, 0.00165995", \
            "0.00120786, 0.00122844, 0.00127207, 0.00135292, 0.00146755, 0.00158195, 0.00165077", \
            "0.000779843, 0.000819111, 0.000876205, 0.00100456, 0.00121142, 0.00143773, 0.00158127", \
            "-0.000293978, -0.000246912, -0.000138737, 8.89803e-05, 0.000471791, 0.00094085, 0.00131645", \
            "-0.000338011, -0.000332473, -0.000310984, -0.000252617, -3.98037e-05, 0.000397146, 0.00091011", \
            "0.00638977, 0.00626809, 0.00599201, 0.00542167, 0.00444063, 0.00323692, 0.00231867", \
            "0.0343191, 0.034035, 0.0333644, 0.0318587, 0.0287747, 0.0234602, 0.0165348" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0427686, 0.0427786, 0.042796, 0.0428188, 0.0428388, 0.0428509, 0.0428538", \
            "0.0426334, 0.042654, 0.0426918, 0.0427448, 0.0427959, 0.0428297, 0.0428441", \
            "0.0424034, 0.0424339, 0.0424942, 0.0425903, 0.0426975, 0.0427786, 0.0428208", \
            "0.0422138, 0.0422355, 0.0422841, 0.042381, 0.0425277, 0.0426743, 0.0427697", \
            "0.0434655, 0.0434243, 0.0433359, 0.0431925, 0.0430279, 0.0429214, 0.0428824", \
            "0.0525625, 0.0523758, 0.0519611, 0.0511033, 0.049627, 0.0476702, 0.0457701", \
            "0.0834536, 0.0831385, 0.0824089, 0.0807939, 0.0775495, 0.071957, 0.0642575" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.00815776, 0.00816691, 0.00818352, 0.00822378, 0.00833012, 0.00854169, 0.00877636", \
            "0.00761258, 0.00762215, 0.00763924, 0.00767994, 0.00778757, 0.00799805, 0.00823168", \
            "0.00711949, 0.00708742, 0.00712541, 0.00710804, 0.00714612, 0.00725529, 0.00746938", \
            "0.0063053, 0.0063199, 0.00635521, 0.0064212, 0.00653278, 0.00664731, 0.00677837", \
            "0.00687429, 0.00686208, 0.00682893, 0.00676325, 0.00667267, 0.00664352, 0.00667003", \
            "0.0154748, 0.0153476, 0.0150467, 0.0144029, 0.0132092, 0.0114724, 0.0096376", \
            "0.0518621, 0.0515548, 0.0508251, 0.0491632, 0.0456769, 0.0393972, 0.0305342" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0556446, 0.0556617, 0.055692, 0.0557325, 0.0557692, 0.0557921, 0.0558007", \
            "0.0554023, 0.0554361, 0.0555, 0.0555924, 0.0556855, 0.0557496, 0.0557804", \
            "0.0549992, 0.0550451, 0.0551397, 0.0552981, 0.055489, 0.0556435, 0.0557308", \
            "0.0546026, 0.0546364, 0.0547129, 0.0548687, 0.0551221, 0.0554031, 0.0556059", \
            "0.0551385, 0.0551251, 0.0551009, 0.0550739, 0.0550944, 0.0552342, 0.0554532", \
            "0.0648519, 0.0646753, 0.0642925, 0.0634917, 0.0621132, 0.0602785, 0.0584906", \
            "0.105104, 0.104779, 0.10402, 0.102321, 0.0988476, 0.0926996, 0.0838688" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.183235, 0.194704, 0.221866, 0.284839, 0.432085, 0.786055, 1.64699", \
            "0.185933, 0.197725, 0.225615, 0.290287, 0.439883, 0.795786, 1.65819", \
            "0.196422, 0.208329, 0.236767, 0.303336, 0.456869, 0.816834, 1.68196", \
            "0.241335, 0.252641, 0.280059, 0.345879, 0.501366, 0.866279, 1.73578", \
            "0.374879, 0.389457, 0.422124, 0.493753, 0.644549, 1.00744, 1.87991", \
            "0.64052, 0.662366, 0.713422, 0.822666, 1.04245, 1.4519, 2.30871", \
            "1.23083, 1.26468, 1.34176, 1.51096, 1.84646, 2.4702, 3.57931" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0880487, 0.0956365, 0.114734, 0.162829, 0.283831, 0.578014, 1.29419", \
            "0.0914066, 0.0991706, 0.118174, 0.166497, 0.287662, 0.582464, 1.29824", \
            "0.10469, 0.111809, 0.130585, 0.17828, 0.29918, 0.594373, 1.31063", \
            "0.138529, 0.147793, 0.16935, 0.2152, 0.332624, 0.627229, 1.34256", \
            "0.160563, 0.174719, 0.207378, 0.278944, 0.425006, 0.71997, 1.43268", \
            "0.123083, 0.144814, 0.194049, 0.300624, 0.516406, 0.931256, 1.69585", \
            "-0.143625, -0.109923, -0.032858, 0.13099, 0.45749, 1.06784, 2.18408" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.130051, 0.143034, 0.175049, 0.252866, 0.443375, 0.907817, 2.04394", \
            "0.129989, 0.143081, 0.174912, 0.252923, 0.443383, 0.90739, 2.04418", \
            "0.130035, 0.143045, 0.174787, 0.252603, 0.443391, 0.908063, 2.04299", \
            "0.129918, 0.142414, 0.174676, 0.253059, 0.443039, 0.908413, 2.04214", \
            "0.19554, 0.206594, 0.230823, 0.290059, 0.453932, 0.908437, 2.04288", \
            "0.374342, 0.391619, 0.42787, 0.507443, 0.66937, 1.01961, 2.04863", \
            "0.772184, 0.798668, 0.858096, 0.984236, 1.22863, 1.67621, 2.52608" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.17949, 0.193598, 0.226688, 0.306184, 0.492401, 0.93168, 1.9924", \
            "0.178254, 0.192, 0.225832, 0.305428, 0.492155, 0.933028, 1.9924", \
            "0.173201, 0.186856, 0.221143, 0.302059, 0.490894, 0.932714, 1.99224", \
            "0.200812, 0.211935, 0.239264, 0.307892, 0.484492, 0.931338, 1.99001", \
            "0.266171, 0.282642, 0.320371, 0.406819, 0.551245, 0.941541, 1.98942", \
            "0.427195, 0.446179, 0.486244, 0.579921, 0.781828, 1.18797, 2.08437", \
            "0.810237, 0.837396, 0.89822, 1.03334, 1.29832, 1.81123, 2.82581" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.231857, 0.23975, 0.258719, 0.304042, 0.411746, 0.668849, 1.28949", \
            "0.237748, 0.245668, 0.264742, 0.310216, 0.418119, 0.675396, 1.29614", \
            "0.253155, 0.261236, 0.28063, 0.326689, 0.43548, 0.693602, 1.3149", \
            "0.299458, 0.30764, 0.327303, 0.374144, 0.484421, 0.744552, 1.36758", \
            "0.449205, 0.458143, 0.479132, 0.52651, 0.63497, 0.894935, 1.51907", \
            "0.755982, 0.769814, 0.802566, 0.876646, 1.0348, 1.34553, 1.96593", \
            "1.37185, 1.39312, 1.44315, 1.55723, 1.8018, 2.28596, 3.17837" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.177593, 0.186458, 0.207957, 0.259016, 0.381089, 0.675608, 1.39131", \
            "0.180811, 0.190023, 0.211575, 0.262985, 0.385251, 0.679647, 1.3955", \
            "0.192097, 0.201328, 0.223203, 0.274704, 0.397523, 0.692649, 1.40829", \
            "0.216258, 0.225891, 0.248594, 0.301286, 0.42468, 0.720328, 1.43647", \
            "0.226241, 0.23945, 0.269973, 0.338482, 0.485426, 0.787865, 1.50345", \
            "0.202589, 0.220466, 0.262374, 0.354738, 0.548412, 0.937293, 1.70335", \
            "0.020204, 0.046452, 0.10752, 0.242447, 0.520641, 1.05716, 2.07387" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.191211, 0.201381, 0.22568, 0.283913, 0.424686, 0.766612, 1.60136", \
            "0.191281, 0.201342, 0.225619, 0.283729, 0.424685, 0.76651, 1.60122", \
            "0.191604, 0.201411, 0.225653, 0.283699, 0.424778, 0.766424, 1.60137", \
            "0.19089, 0.201034, 0.225207, 0.283871, 0.424698, 0.766605, 1.60053", \
            "0.238929, 0.246663, 0.265997, 0.313868, 0.437349, 0.766352, 1.60084", \
            "0.436286, 0.447792, 0.473615, 0.53272, 0.655002, 0.910968, 1.63105", \
            "0.858025, 0.876273, 0.919669, 1.01329, 1.20319, 1.55908, 2.21967" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.210237, 0.222283, 0.251169, 0.322587, 0.499626, 0.93189, 1.99137", \
            "0.210516, 0.222454, 0.251239, 0.322683, 0.499603, 0.933291, 1.99222", \
            "0.210747, 0.222311, 0.251271, 0.322526, 0.499054, 0.931728, 1.9901", \
            "0.227926, 0.238642, 0.264491, 0.330353, 0.501316, 0.932585, 1.9905", \
            "0.327778, 0.338056, 0.36415, 0.419864, 0.561075, 0.953232, 1.98952", \
            "0.526355, 0.536272, 0.564702, 0.631594, 0.796447, 1.16691, 2.07839", \
            "0.963962, 0.980802, 1.01613, 1.10107, 1.29978, 1.74088, 2.70265" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.192331, 0.198763, 0.214225, 0.250516, 0.333596, 0.523556, 0.966791", \
            "0.195959, 0.202451, 0.217902, 0.254155, 0.337304, 0.527244, 0.970482", \
            "0.210199, 0.216702, 0.232254, 0.268566, 0.3518, 0.5419, 0.985225", \
            "0.258963, 0.265385, 0.280898, 0.317202, 0.400494, 0.590912, 1.03452", \
            "0.410397, 0.417459, 0.434388, 0.472343, 0.55288, 0.740217, 1.18308", \
            "0.682023, 0.693265, 0.719127, 0.77834, 0.905495, 1.15701, 1.62157", \
            "1.17881, 1.19539, 1.23412, 1.32346, 1.5179, 1.91121, 2.64521" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.225267, 0.234315, 0.255803, 0.307166, 0.429284, 0.723839, 1.43946", \
            "0.229349, 0.238708, 0.260643, 0.312332, 0.434866, 0.72962, 1.44535", \
            "0.242545, 0.251916, 0.274172, 0.326389, 0.449922, 0.745322, 1.46213", \
            "0.270976, 0.280434, 0.302931, 0.355583, 0.479687, 0.776346, 1.49376", \
            "0.288298, 0.300636, 0.328857, 0.392803, 0.531106, 0.829451, 1.54724", \
            "0.268088, 0.283428, 0.319521, 0.400071, 0.572809, 0.933828, 1.68209", \
            "0.162749, 0.184498, 0.235148, 0.348133, 0.584188, 1.04811, 1.96207" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.19435, 0.20139, 0.219396, 0.261297, 0.360881, 0.59921, 1.17428", \
            "0.19368, 0.201123, 0.218854, 0.260841, 0.360644, 0.598877, 1.17373", \
            "0.192641, 0.200027, 0.217691, 0.259978, 0.360167, 0.59909, 1.17465", \
            "0.185936, 0.193537, 0.211237, 0.255079, 0.358295, 0.598726, 1.17461", \
            "0.249391, 0.255244, 0.268234, 0.300459, 0.383784, 0.602513, 1.17443", \
            "0.461657, 0.471334, 0.491234, 0.536835, 0.629867, 0.811379, 1.25995", \
            "0.928297, 0.943742, 0.977274, 1.05007, 1.19826, 1.47287, 1.97275" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.210487, 0.222273, 0.251358, 0.32271, 0.498922, 0.933051, 1.99072", \
            "0.210812, 0.222402, 0.251397, 0.322595, 0.499009, 0.933582, 1.99189", \
            "0.211702, 0.223344, 0.252184, 0.32309, 0.499699, 0.933527, 1.99029", \
            "0.219429, 0.230424, 0.257478, 0.326213, 0.50058, 0.932996, 1.99209", \
            "0.304616, 0.313505, 0.33525, 0.389881, 0.540051, 0.945085, 1.99169", \
            "0.509785, 0.519056, 0.540083, 0.599777, 0.750011, 1.11859, 2.06147", \
            "0.970833, 0.981744, 1.00687, 1.07334, 1.238, 1.63742, 2.58585" \
          );
        }
      }
    }
  }
}
