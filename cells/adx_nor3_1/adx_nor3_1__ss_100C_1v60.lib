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
      capacitance : 0.00928912;
      direction : "input";
      fall_capacitance : 0.00928091;
      rise_capacitance : 0.00929732;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0093678;
      direction : "input";
      fall_capacitance : 0.00935737;
      rise_capacitance : 0.00937823;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.0101425;
      direction : "input";
      fall_capacitance : 0.0101369;
      rise_capacitance : 0.0101481;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      max_capacitance : 0.0760514;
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
            "-0.00592655, -0.00578007, -0.00551006, -0.0051661, -0.00491043, -0.00478396, -0.00475575", \
            "-0.00630215, -0.00612522, -0.00577938, -0.00526914, -0.0047821, -0.00446118, -0.00432217", \
            "-0.00711028, -0.00692217, -0.00652284, -0.00582204, -0.00495376, -0.00423198, -0.0038255", \
            "-0.00791635, -0.00778759, -0.00748845, -0.00685566, -0.00578878, -0.0045922, -0.00372528", \
            "-0.00709189, -0.00709439, -0.0070742, -0.0069448, -0.00647013, -0.00545718, -0.00426702", \
            "0.000250048, 5.63878e-05, -0.000365273, -0.00116409, -0.00233712, -0.00341774, -0.00374003", \
            "0.0269174, 0.0265105, 0.025578, 0.0235888, 0.019847, 0.0141621, 0.00777109" \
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
            "0.0304399, 0.0305672, 0.0306, 0.0306414, 0.0306768, 0.0306942, 0.0306866", \
            "0.0303489, 0.0304115, 0.0304696, 0.0305493, 0.0306238, 0.0306707, 0.0306845", \
            "0.0301619, 0.0302385, 0.030308, 0.0304166, 0.0305372, 0.0306273, 0.0306703", \
            "0.0304897, 0.0305127, 0.0305169, 0.0305385, 0.0305871, 0.0306443, 0.0306825", \
            "0.033005, 0.0329175, 0.0327255, 0.0323783, 0.0319035, 0.0314369, 0.0311018", \
            "0.0422127, 0.0419973, 0.0415228, 0.040545, 0.0388566, 0.0365839, 0.034344", \
            "0.0704182, 0.0700885, 0.0693097, 0.0676004, 0.0642338, 0.0586129, 0.0510775" \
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
            "0.00116173, 0.00143799, 0.00146435, 0.00149326, 0.0015308, 0.00158518, 0.00163454", \
            "0.00111681, 0.00134702, 0.00136931, 0.00142002, 0.00149573, 0.0015685, 0.00162989", \
            "0.00057407, 0.000836158, 0.000916642, 0.00104835, 0.00124094, 0.0014264, 0.00156582", \
            "-0.000488415, -0.000283068, -0.00016233, 5.51122e-05, 0.000452539, 0.000924744, 0.00129812", \
            "-0.000400747, -0.000377893, -0.00036233, -0.000293108, -0.000108721, 0.000334635, 0.000883363", \
            "0.00618725, 0.00616039, 0.00589235, 0.00532609, 0.00435763, 0.00318162, 0.00228594", \
            "0.0341189, 0.0338355, 0.0331646, 0.031675, 0.028573, 0.0233073, 0.0165264" \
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
            "0.0424094, 0.0427187, 0.0427411, 0.0427676, 0.0427939, 0.0428174, 0.0428253", \
            "0.0424497, 0.0426014, 0.0426384, 0.0426948, 0.0427552, 0.0427999, 0.042824", \
            "0.0422063, 0.0423831, 0.0424473, 0.0425461, 0.0426613, 0.0427522, 0.0428083", \
            "0.042126, 0.0421907, 0.0422426, 0.0423394, 0.0424939, 0.0426513, 0.0427575", \
            "0.0435089, 0.0434565, 0.0433647, 0.0432134, 0.0430399, 0.0429193, 0.0428751", \
            "0.0527648, 0.0524988, 0.0520725, 0.051204, 0.0497031, 0.0477108, 0.0457854", \
            "0.0836577, 0.0833438, 0.0826133, 0.0809817, 0.077754, 0.0721213, 0.064274" \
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
            "0.00734747, 0.00835393, 0.00835145, 0.00839214, 0.00849219, 0.00862104, 0.00878554", \
            "0.00704674, 0.00779339, 0.00779215, 0.00783548, 0.00793939, 0.00807166, 0.00823867", \
            "0.00636473, 0.00706663, 0.00707392, 0.00712012, 0.00713152, 0.00730679, 0.0074788", \
            "0.00562575, 0.00629814, 0.006318, 0.00635966, 0.006484, 0.00659267, 0.00678857", \
            "0.0063251, 0.00678895, 0.00674664, 0.00668149, 0.00661034, 0.00652116, 0.00656384", \
            "0.01505, 0.0151758, 0.01487, 0.014228, 0.01304, 0.0113227, 0.00954608", \
            "0.0514019, 0.051122, 0.0504174, 0.0487542, 0.0452864, 0.0390773, 0.0302687" \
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
            "0.0544372, 0.0553932, 0.0554218, 0.055481, 0.0555633, 0.0556408, 0.0557077", \
            "0.0546199, 0.0551713, 0.055233, 0.0553434, 0.0554812, 0.055599, 0.0556874", \
            "0.0544309, 0.0548402, 0.0549336, 0.0551035, 0.0552888, 0.0555041, 0.0556449", \
            "0.054249, 0.0545083, 0.0545842, 0.0547389, 0.0550079, 0.0552951, 0.0555371", \
            "0.0551723, 0.055116, 0.0550864, 0.0550493, 0.0550595, 0.0551857, 0.0554106", \
            "0.0652893, 0.0649112, 0.0645231, 0.0637038, 0.0622795, 0.0603744, 0.0585245", \
            "0.105602, 0.105251, 0.104467, 0.102768, 0.099271, 0.0930564, 0.0841339" \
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
            "0.183204, 0.1947, 0.221877, 0.284876, 0.432118, 0.786042, 1.64688", \
            "0.185926, 0.197731, 0.225653, 0.29028, 0.439878, 0.795747, 1.65805", \
            "0.196412, 0.208321, 0.236768, 0.303324, 0.456856, 0.816831, 1.68171", \
            "0.241318, 0.25261, 0.280068, 0.345803, 0.501358, 0.866156, 1.73566", \
            "0.374879, 0.389233, 0.422231, 0.493774, 0.644553, 1.0074, 1.87995", \
            "0.640267, 0.662897, 0.713179, 0.822669, 1.04242, 1.45194, 2.30883", \
            "1.23067, 1.26401, 1.34277, 1.51075, 1.84608, 2.46985, 3.57994" \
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
            "0.0878988, 0.0955643, 0.114508, 0.162833, 0.283706, 0.578055, 1.29313", \
            "0.0914855, 0.0991753, 0.118236, 0.166307, 0.287452, 0.582344, 1.29826", \
            "0.10463, 0.11198, 0.130562, 0.178201, 0.299376, 0.594382, 1.31034", \
            "0.13855, 0.147786, 0.169336, 0.215219, 0.332595, 0.62719, 1.34317", \
            "0.160534, 0.174759, 0.207444, 0.278951, 0.424989, 0.719896, 1.43219", \
            "0.123288, 0.144508, 0.194092, 0.300636, 0.516375, 0.931251, 1.69579", \
            "-0.143415, -0.109082, -0.0332233, 0.130912, 0.457448, 1.06778, 2.18422" \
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
            "0.129925, 0.143021, 0.175028, 0.252962, 0.443373, 0.907711, 2.04357", \
            "0.129729, 0.143053, 0.174907, 0.253008, 0.44329, 0.907783, 2.04364", \
            "0.13, 0.142984, 0.174802, 0.252575, 0.443079, 0.907813, 2.04282", \
            "0.129616, 0.142715, 0.174681, 0.252902, 0.442945, 0.908331, 2.04425", \
            "0.195541, 0.206436, 0.230871, 0.289536, 0.453948, 0.90828, 2.04416", \
            "0.375231, 0.390754, 0.427301, 0.507446, 0.669299, 1.02004, 2.0492", \
            "0.771919, 0.798101, 0.857797, 0.983895, 1.22908, 1.67661, 2.52695" \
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
            "0.179688, 0.193654, 0.227003, 0.306167, 0.492853, 0.932766, 1.99037", \
            "0.178199, 0.191958, 0.22573, 0.305507, 0.492777, 0.932653, 1.99115", \
            "0.173098, 0.18716, 0.221338, 0.301921, 0.49077, 0.932298, 1.99225", \
            "0.201228, 0.211986, 0.23939, 0.308173, 0.484774, 0.930538, 1.99081", \
            "0.26601, 0.282495, 0.320596, 0.40702, 0.55133, 0.941514, 1.98942", \
            "0.427714, 0.445616, 0.485846, 0.57992, 0.781972, 1.18803, 2.08436", \
            "0.810837, 0.835699, 0.897942, 1.03285, 1.29793, 1.81114, 2.82325" \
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
            "0.231867, 0.23972, 0.25872, 0.304042, 0.411747, 0.66885, 1.2895", \
            "0.237755, 0.245657, 0.264739, 0.310221, 0.418133, 0.675399, 1.29614", \
            "0.253147, 0.261219, 0.280606, 0.326684, 0.435483, 0.693601, 1.3149", \
            "0.299446, 0.30764, 0.327341, 0.374141, 0.484399, 0.744551, 1.36757", \
            "0.44925, 0.458166, 0.479146, 0.526503, 0.634944, 0.894949, 1.51915", \
            "0.755967, 0.769813, 0.802673, 0.876652, 1.03478, 1.34551, 1.96585", \
            "1.37214, 1.39306, 1.4433, 1.55727, 1.80152, 2.28589, 3.17801" \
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
            "0.174218, 0.185127, 0.206799, 0.257845, 0.380061, 0.674798, 1.39082", \
            "0.178274, 0.18889, 0.210353, 0.261865, 0.384204, 0.67886, 1.39494", \
            "0.189257, 0.200043, 0.222021, 0.273732, 0.396571, 0.691636, 1.40763", \
            "0.213079, 0.224238, 0.247052, 0.299828, 0.423537, 0.719338, 1.43572", \
            "0.225249, 0.238319, 0.268987, 0.33759, 0.484459, 0.787085, 1.50334", \
            "0.202527, 0.22044, 0.262318, 0.354607, 0.548201, 0.937018, 1.70319", \
            "0.020297, 0.0465621, 0.107537, 0.242433, 0.52063, 1.05708, 2.07394" \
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
            "0.191288, 0.201218, 0.225685, 0.283912, 0.424704, 0.766624, 1.60124", \
            "0.191261, 0.201534, 0.225611, 0.283881, 0.424776, 0.766916, 1.60129", \
            "0.191431, 0.201333, 0.22568, 0.283791, 0.424774, 0.766708, 1.60137", \
            "0.191218, 0.201215, 0.225479, 0.283883, 0.424659, 0.766598, 1.60023", \
            "0.238977, 0.246468, 0.265731, 0.313756, 0.437616, 0.76656, 1.60137", \
            "0.436033, 0.447685, 0.473829, 0.532756, 0.654944, 0.91139, 1.6307", \
            "0.857582, 0.876354, 0.91934, 1.01396, 1.20371, 1.55939, 2.21983" \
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
            "0.210126, 0.222027, 0.251056, 0.322367, 0.499614, 0.931956, 1.992", \
            "0.210237, 0.222129, 0.251113, 0.322676, 0.499631, 0.933568, 1.98936", \
            "0.210641, 0.222392, 0.251241, 0.322664, 0.49897, 0.933562, 1.99049", \
            "0.229471, 0.238934, 0.264887, 0.330853, 0.501474, 0.93218, 1.99036", \
            "0.328011, 0.339296, 0.364594, 0.420631, 0.56119, 0.952457, 1.99207", \
            "0.52518, 0.537057, 0.564829, 0.632047, 0.796775, 1.1672, 2.08016", \
            "0.965071, 0.980801, 1.01608, 1.10131, 1.29996, 1.74088, 2.70384" \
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
            "0.192308, 0.198788, 0.21431, 0.250533, 0.333605, 0.523555, 0.966786", \
            "0.195952, 0.202409, 0.217887, 0.254114, 0.337256, 0.527269, 0.970483", \
            "0.210199, 0.216733, 0.232236, 0.268568, 0.3518, 0.541901, 0.985231", \
            "0.259015, 0.265437, 0.280865, 0.317131, 0.400479, 0.590896, 1.03453", \
            "0.410325, 0.417478, 0.434315, 0.472302, 0.552884, 0.740212, 1.18309", \
            "0.682174, 0.693255, 0.719193, 0.778315, 0.905487, 1.15701, 1.62157", \
            "1.17897, 1.19521, 1.23391, 1.32354, 1.51803, 1.91125, 2.64521" \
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
            "0.214024, 0.230466, 0.252126, 0.303513, 0.426115, 0.721338, 1.43799", \
            "0.220557, 0.234956, 0.256821, 0.308589, 0.43179, 0.727458, 1.44374", \
            "0.234845, 0.248671, 0.270768, 0.323281, 0.446612, 0.742995, 1.46017", \
            "0.263185, 0.277612, 0.300031, 0.352771, 0.477194, 0.773792, 1.49158", \
            "0.281649, 0.297895, 0.326229, 0.390244, 0.528992, 0.827209, 1.54534", \
            "0.266989, 0.282822, 0.318771, 0.399494, 0.571969, 0.932884, 1.68129", \
            "0.162824, 0.184576, 0.235165, 0.347928, 0.584188, 1.04812, 1.96174" \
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
            "0.194498, 0.201538, 0.219001, 0.261285, 0.360804, 0.599221, 1.1743", \
            "0.19386, 0.200943, 0.218722, 0.260818, 0.360627, 0.599212, 1.17414", \
            "0.192358, 0.199992, 0.217719, 0.25998, 0.360174, 0.599086, 1.17466", \
            "0.185842, 0.193066, 0.21145, 0.255079, 0.358293, 0.598723, 1.17457", \
            "0.249583, 0.255356, 0.268251, 0.300727, 0.38404, 0.602547, 1.17443", \
            "0.462389, 0.47134, 0.491709, 0.536809, 0.629881, 0.811386, 1.25875", \
            "0.929078, 0.943889, 0.977397, 1.05073, 1.19767, 1.47276, 1.97278" \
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
            "0.210856, 0.22235, 0.251161, 0.322799, 0.49937, 0.932789, 1.9922", \
            "0.210998, 0.22237, 0.251014, 0.32256, 0.499151, 0.932864, 1.99071", \
            "0.211979, 0.223312, 0.252085, 0.322959, 0.499121, 0.933246, 1.98872", \
            "0.221362, 0.231182, 0.258106, 0.326456, 0.500442, 0.933341, 1.99048", \
            "0.309197, 0.315091, 0.337091, 0.391162, 0.540965, 0.94548, 1.98934", \
            "0.511502, 0.520291, 0.54163, 0.600177, 0.750659, 1.11907, 2.0633", \
            "0.970991, 0.982209, 1.00654, 1.07344, 1.23852, 1.63849, 2.58246" \
          );
        }
      }
    }
  }
}
