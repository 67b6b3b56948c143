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
  cell ("adx_ha_1") {
    area : 71.3184;
    cell_footprint : "adx_ha";
    cell_leakage_power : 58.6395;
    leakage_power () {
      value : 43.3285;
      when : "!A&!B";
    }
    leakage_power () {
      value : 42.924;
      when : "!A&B";
    }
    leakage_power () {
      value : 47.9026;
      when : "A&!B";
    }
    leakage_power () {
      value : 100.403;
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
      capacitance : 0.0220895;
      direction : "input";
      fall_capacitance : 0.0220147;
      rise_capacitance : 0.0221642;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0235484;
      direction : "input";
      fall_capacitance : 0.0235331;
      rise_capacitance : 0.0235638;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.0814429;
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0494765, 0.0496965, 0.0501469, 0.0505935, 0.0507895, 0.0508422, 0.0508051", \
            "0.0489368, 0.0491492, 0.0495729, 0.0500154, 0.0502203, 0.0502747, 0.0502387", \
            "0.0481615, 0.0483455, 0.0487241, 0.0491403, 0.0493618, 0.0494252, 0.0493915", \
            "0.0483146, 0.0484224, 0.0487032, 0.0491154, 0.0494278, 0.0495382, 0.0495224", \
            "0.0529752, 0.052985, 0.0530903, 0.0533922, 0.0537574, 0.0539496, 0.0539699", \
            "0.0705339, 0.070416, 0.070309, 0.0703874, 0.0706497, 0.0708882, 0.0709525", \
            "0.124197, 0.123903, 0.123443, 0.123046, 0.122975, 0.123152, 0.123241" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.00287867, 0.00299698, 0.00324416, 0.00343573, 0.00347073, 0.0034785, 0.00349244", \
            "0.00237564, 0.0024918, 0.00273404, 0.00292855, 0.00296621, 0.00297437, 0.00298862", \
            "0.00127729, 0.00138258, 0.00160051, 0.00179979, 0.00185718, 0.00187266, 0.00188597", \
            "0.000458183, 0.000497541, 0.000615089, 0.000799891, 0.000914723, 0.000961952, 0.00098355", \
            "0.00345749, 0.00341449, 0.00338284, 0.00343433, 0.00354459, 0.00361971, 0.00365082", \
            "0.0194777, 0.0193343, 0.019089, 0.0188139, 0.0187026, 0.0187255, 0.0187368", \
            "0.0723221, 0.072035, 0.0715164, 0.070729, 0.0698745, 0.0694448, 0.0693652" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.065733, 0.0658573, 0.066235, 0.0668405, 0.0673144, 0.0676418, 0.0678695", \
            "0.0652493, 0.0653747, 0.0657029, 0.0662835, 0.0667574, 0.0670853, 0.0673126", \
            "0.0646399, 0.0647565, 0.0650638, 0.0655866, 0.0660639, 0.0663952, 0.0666233", \
            "0.0648396, 0.0649261, 0.0651666, 0.0656209, 0.066133, 0.0664933, 0.066736", \
            "0.0695289, 0.0695162, 0.069589, 0.069874, 0.0703749, 0.0707903, 0.071063", \
            "0.0879031, 0.0877752, 0.0876383, 0.0876646, 0.0879531, 0.0883685, 0.0886788", \
            "0.144252, 0.143975, 0.143538, 0.143143, 0.14307, 0.143307, 0.143613" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "-0.00275311, -0.00262669, -0.00232562, -0.00197844, -0.00176586, -0.00164271, -0.00160723", \
            "-0.00357312, -0.00346353, -0.00317403, -0.00282779, -0.00261497, -0.00249288, -0.00245766", \
            "-0.00536633, -0.00526282, -0.00500595, -0.00467295, -0.00445672, -0.00433655, -0.00430721", \
            "-0.00737106, -0.0073059, -0.0071207, -0.00682567, -0.00658942, -0.00645639, -0.00642925", \
            "-0.00588602, -0.00589615, -0.00585277, -0.00567487, -0.00545359, -0.00530103, -0.00526613", \
            "0.00924037, 0.0091109, 0.00890415, 0.00871059, 0.00872747, 0.00882596, 0.00885015", \
            "0.0641234, 0.06385, 0.0633474, 0.0626164, 0.061857, 0.0615263, 0.0614851" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.191315, 0.212682, 0.264466, 0.391663, 0.746749, 1.79503, 4.90523", \
            "0.194948, 0.216243, 0.268017, 0.395342, 0.750412, 1.79878, 4.90938", \
            "0.209286, 0.230329, 0.281711, 0.409087, 0.76444, 1.81288, 4.92364", \
            "0.258313, 0.278652, 0.329212, 0.456962, 0.813347, 1.86237, 4.97311", \
            "0.351824, 0.374594, 0.429487, 0.563523, 0.921869, 1.97154, 5.08287", \
            "0.487583, 0.514241, 0.575606, 0.716835, 1.08355, 2.13911, 5.25041", \
            "0.689957, 0.724537, 0.801384, 0.965674, 1.35653, 2.42319, 5.54251" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.165994, 0.184994, 0.22984, 0.337736, 0.635916, 1.51469, 4.12152", \
            "0.168838, 0.187811, 0.232625, 0.340523, 0.638544, 1.51725, 4.12552", \
            "0.182116, 0.200972, 0.245533, 0.353468, 0.651709, 1.53021, 4.13851", \
            "0.227682, 0.246089, 0.290048, 0.397997, 0.696837, 1.57577, 4.18285", \
            "0.307503, 0.32834, 0.376362, 0.489378, 0.791326, 1.67042, 4.27825", \
            "0.425456, 0.452014, 0.510186, 0.633171, 0.943368, 1.82975, 4.4382", \
            "0.590395, 0.625392, 0.703344, 0.857197, 1.19268, 2.11201, 4.7369" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0464101, 0.0639466, 0.114234, 0.265656, 0.727608, 2.10847, 6.20556", \
            "0.0464787, 0.0639939, 0.114253, 0.265473, 0.727438, 2.10843, 6.2038", \
            "0.0464377, 0.0640369, 0.114351, 0.265579, 0.727387, 2.10842, 6.20505", \
            "0.0469342, 0.0647192, 0.114952, 0.265864, 0.727353, 2.1083, 6.2026", \
            "0.059096, 0.077355, 0.127273, 0.274479, 0.728708, 2.10808, 6.20298", \
            "0.079183, 0.098188, 0.147471, 0.290297, 0.741639, 2.11307, 6.20505", \
            "0.118495, 0.141848, 0.19578, 0.337931, 0.774987, 2.12889, 6.21375" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0526677, 0.0701868, 0.118654, 0.264414, 0.711756, 2.05363, 6.03312", \
            "0.0527316, 0.0701829, 0.118754, 0.264414, 0.711357, 2.05229, 6.03723", \
            "0.0526221, 0.0702262, 0.118818, 0.264452, 0.710991, 2.05179, 6.03792", \
            "0.0544011, 0.0716164, 0.119753, 0.264783, 0.711797, 2.05226, 6.03243", \
            "0.066554, 0.084424, 0.131952, 0.274058, 0.714517, 2.05165, 6.03515", \
            "0.092008, 0.113083, 0.161402, 0.294564, 0.728914, 2.05934, 6.04053", \
            "0.136642, 0.163326, 0.224903, 0.358168, 0.77889, 2.10552, 6.04683" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.222491, 0.243795, 0.295839, 0.424778, 0.78213, 1.83212, 4.94337", \
            "0.226202, 0.247497, 0.299573, 0.428556, 0.78602, 1.83587, 4.94745", \
            "0.241135, 0.262371, 0.314286, 0.443296, 0.800876, 1.85099, 4.96233", \
            "0.291645, 0.312516, 0.363793, 0.492721, 0.850842, 1.90129, 5.01297", \
            "0.411074, 0.433489, 0.487426, 0.619317, 0.978348, 2.02961, 5.14157", \
            "0.595907, 0.622258, 0.682231, 0.821171, 1.18686, 2.24242, 5.3551", \
            "0.911386, 0.943928, 1.01649, 1.17178, 1.55134, 2.61469, 5.7342" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.187363, 0.206546, 0.251857, 0.360669, 0.659439, 1.53846, 4.14636", \
            "0.192155, 0.211333, 0.256638, 0.365494, 0.664234, 1.5431, 4.1515", \
            "0.205731, 0.224866, 0.27007, 0.378933, 0.677825, 1.55693, 4.1641", \
            "0.239474, 0.258321, 0.303083, 0.411866, 0.711064, 1.59015, 4.19796", \
            "0.302244, 0.323932, 0.373562, 0.487399, 0.788685, 1.6678, 4.27635", \
            "0.381225, 0.408985, 0.470844, 0.600448, 0.913929, 1.79805, 4.40566", \
            "0.454068, 0.490533, 0.57293, 0.738893, 1.08827, 2.01386, 4.63825" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0498868, 0.0673896, 0.11703, 0.267702, 0.728988, 2.10833, 6.20637", \
            "0.049926, 0.0673867, 0.117054, 0.267629, 0.72917, 2.10945, 6.20597", \
            "0.0498998, 0.0673957, 0.11705, 0.267713, 0.729115, 2.10883, 6.20764", \
            "0.0498012, 0.0674538, 0.117218, 0.267771, 0.728959, 2.1094, 6.20741", \
            "0.059692, 0.077376, 0.126744, 0.27264, 0.72973, 2.10911, 6.20752", \
            "0.080071, 0.097891, 0.145798, 0.287933, 0.74068, 2.11215, 6.20697", \
            "0.115926, 0.13627, 0.185385, 0.322923, 0.761197, 2.12591, 6.21042" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0535355, 0.071108, 0.119514, 0.264884, 0.711954, 2.05359, 6.03855", \
            "0.0535626, 0.0712085, 0.119591, 0.264762, 0.71159, 2.052, 6.04101", \
            "0.0536104, 0.0712043, 0.119599, 0.2648, 0.711152, 2.05347, 6.03387", \
            "0.0543381, 0.0719067, 0.120169, 0.265165, 0.711178, 2.05214, 6.03566", \
            "0.0661104, 0.084854, 0.132798, 0.273068, 0.713206, 2.05106, 6.0385", \
            "0.092134, 0.114936, 0.167167, 0.301813, 0.729945, 2.05645, 6.03354", \
            "0.139225, 0.167541, 0.234547, 0.376245, 0.79323, 2.11058, 6.04701" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0654607;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0605282, 0.0604072, 0.060069, 0.0592912, 0.0580791, 0.0569686, 0.0562822", \
            "0.0602799, 0.0601617, 0.0598297, 0.0590633, 0.0578685, 0.056776, 0.0561003", \
            "0.0598697, 0.0597565, 0.0594393, 0.0587065, 0.0575345, 0.0564469, 0.0557733", \
            "0.0592931, 0.0591973, 0.0589251, 0.0582864, 0.057224, 0.0561609, 0.0554737", \
            "0.0594984, 0.0594495, 0.0593091, 0.0589417, 0.0581992, 0.0572462, 0.0565251", \
            "0.0657928, 0.0657703, 0.0657075, 0.0655407, 0.0651418, 0.0643909, 0.0635849", \
            "0.0898115, 0.0897629, 0.0896326, 0.0893673, 0.0889928, 0.0884487, 0.0876111" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0223259, 0.0222228, 0.0219164, 0.021159, 0.0200247, 0.0191596, 0.0187998", \
            "0.0220361, 0.0219332, 0.0216274, 0.0208745, 0.0197461, 0.0188849, 0.0185266", \
            "0.0212636, 0.0211618, 0.0208601, 0.0201266, 0.0190197, 0.0181625, 0.0177969", \
            "0.0202351, 0.0201485, 0.0198963, 0.019273, 0.0182482, 0.0173677, 0.0169553", \
            "0.0203701, 0.0203336, 0.0202248, 0.0199093, 0.0191919, 0.0183138, 0.0177673", \
            "0.0267461, 0.026713, 0.0266323, 0.0264623, 0.0260812, 0.0253274, 0.0245554", \
            "0.0517198, 0.0516242, 0.0513865, 0.0508895, 0.0501682, 0.0493975, 0.0484574" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.00287839, 0.00296839, 0.00313501, 0.00330843, 0.00339752, 0.0034083, 0.00332322", \
            "0.00239498, 0.00251921, 0.00276983, 0.00308548, 0.00330744, 0.00338708, 0.00332818", \
            "0.00131588, 0.00147626, 0.00184323, 0.00241298, 0.0029222, 0.003177, 0.00319152", \
            "0.000507069, 0.000632327, 0.000955667, 0.00163882, 0.00248115, 0.00304112, 0.00321301", \
            "0.00347014, 0.00343182, 0.00338133, 0.00347232, 0.00398162, 0.004646, 0.00497904", \
            "0.0194178, 0.0191167, 0.0183523, 0.0168326, 0.0149527, 0.0137406, 0.0132349", \
            "0.0722005, 0.0716093, 0.0700093, 0.0662061, 0.0591798, 0.0505783, 0.0438027" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0494644, 0.0495324, 0.0496544, 0.0498043, 0.0499294, 0.0499937, 0.0499716", \
            "0.0489102, 0.0490142, 0.0492215, 0.0494859, 0.0496998, 0.049804, 0.049798", \
            "0.0481312, 0.0482415, 0.0484936, 0.0488845, 0.0492406, 0.0494329, 0.049465", \
            "0.0482861, 0.0483236, 0.0484487, 0.0487367, 0.0491328, 0.0494104, 0.04949", \
            "0.0529372, 0.0528414, 0.0526191, 0.0522596, 0.0519611, 0.051841, 0.0517674", \
            "0.0704881, 0.0702174, 0.069536, 0.0680279, 0.0655699, 0.0629721, 0.0611754", \
            "0.12416, 0.123738, 0.122563, 0.119667, 0.113812, 0.10483, 0.0954867" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0691596, 0.0690647, 0.0687838, 0.0680839, 0.0668864, 0.0657251, 0.0650221", \
            "0.0687616, 0.0686673, 0.0683914, 0.0676995, 0.0665077, 0.0653512, 0.0646508", \
            "0.0683655, 0.0682728, 0.0680022, 0.0673265, 0.0661326, 0.0649597, 0.0642476", \
            "0.0674532, 0.0673702, 0.0671275, 0.066538, 0.0654825, 0.0643855, 0.0636927", \
            "0.0663423, 0.066304, 0.0661819, 0.065864, 0.0652148, 0.0643715, 0.0637405", \
            "0.0725643, 0.0725423, 0.0724807, 0.0723313, 0.0719924, 0.0713465, 0.0706777", \
            "0.0994544, 0.0994028, 0.0992812, 0.0990142, 0.09862, 0.0980636, 0.0973219" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0211763, 0.0212028, 0.0212527, 0.0212879, 0.0212545, 0.0211925, 0.0211113", \
            "0.0207921, 0.0208194, 0.0208715, 0.0209093, 0.0208753, 0.0208101, 0.0207267", \
            "0.0201669, 0.0201952, 0.0202502, 0.0202965, 0.0202614, 0.0201833, 0.0200877", \
            "0.0194719, 0.0194971, 0.0195509, 0.0196148, 0.0196014, 0.0195139, 0.0194017", \
            "0.0199497, 0.0199639, 0.0200022, 0.0200792, 0.0201379, 0.0200854, 0.0199618", \
            "0.0266914, 0.0266701, 0.0266271, 0.0265804, 0.0265763, 0.0265469, 0.026411", \
            "0.0539939, 0.0538674, 0.0535594, 0.052981, 0.0522892, 0.0518104, 0.0515452" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "-0.00266623, -0.00252726, -0.00226002, -0.00196745, -0.00177002, -0.00167082, -0.0017368", \
            "-0.00349601, -0.00332917, -0.00299196, -0.00257052, -0.00225378, -0.00209154, -0.00213379", \
            "-0.00530284, -0.00510493, -0.00465878, -0.0039856, -0.00339346, -0.00306835, -0.00304131", \
            "-0.00730962, -0.00714481, -0.00672133, -0.00586902, -0.00485451, -0.00419692, -0.00400444", \
            "-0.00586098, -0.00584394, -0.00575979, -0.00541616, -0.00460561, -0.00373363, -0.00333614", \
            "0.00919449, 0.00893441, 0.00828151, 0.00699501, 0.00547123, 0.00457367, 0.00416683", \
            "0.0640062, 0.0634336, 0.0618812, 0.0581694, 0.0512558, 0.0427094, 0.0358359" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0658568, 0.0658881, 0.0659585, 0.0660958, 0.0662997, 0.0665312, 0.0667307", \
            "0.0652972, 0.0653378, 0.0654331, 0.0656022, 0.0658313, 0.0660753, 0.0662805", \
            "0.0646373, 0.0646932, 0.0648165, 0.0650471, 0.0653357, 0.0656143, 0.0658343", \
            "0.0648207, 0.0648434, 0.0649049, 0.0650652, 0.0653305, 0.0656178, 0.0658453", \
            "0.0695124, 0.0694228, 0.0692083, 0.0688154, 0.0684049, 0.0682067, 0.0681963", \
            "0.0878777, 0.087631, 0.0869721, 0.0854397, 0.0828175, 0.0799753, 0.0780533", \
            "0.144244, 0.143855, 0.142756, 0.139929, 0.133759, 0.123935, 0.113735" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "!B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.5673, 0.580901, 0.620429, 0.736903, 1.08363, 2.12563, 5.23687", \
            "0.569295, 0.582845, 0.622525, 0.739118, 1.08602, 2.12817, 5.23967", \
            "0.578588, 0.592172, 0.632042, 0.749013, 1.09616, 2.13837, 5.2498", \
            "0.610059, 0.623894, 0.664366, 0.782471, 1.13077, 2.1732, 5.28459", \
            "0.679287, 0.693943, 0.736411, 0.858438, 1.2106, 2.25426, 5.3652", \
            "0.756674, 0.77228, 0.817401, 0.944701, 1.30171, 2.34761, 5.4575", \
            "0.752726, 0.769641, 0.818609, 0.954885, 1.32958, 2.38981, 5.49528" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.424218, 0.435774, 0.469249, 0.565781, 0.853113, 1.72173, 4.31813", \
            "0.428065, 0.439618, 0.473154, 0.569657, 0.857107, 1.7254, 4.32213", \
            "0.439252, 0.450853, 0.484424, 0.581116, 0.868758, 1.73725, 4.33383", \
            "0.482692, 0.494426, 0.528467, 0.626221, 0.914649, 1.7831, 4.3792", \
            "0.61655, 0.629056, 0.664988, 0.766086, 1.05753, 1.92616, 4.5207", \
            "0.895434, 0.909759, 0.949908, 1.05849, 1.35413, 2.2228, 4.81599", \
            "1.4507, 1.46865, 1.51794, 1.64441, 1.96316, 2.84791, 5.43552" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.321805, 0.339886, 0.393202, 0.549373, 1.01332, 2.40434, 6.53819", \
            "0.321813, 0.339958, 0.39321, 0.549414, 1.01324, 2.40431, 6.53878", \
            "0.322052, 0.340208, 0.393376, 0.549363, 1.01325, 2.40433, 6.53788", \
            "0.323263, 0.341275, 0.394208, 0.549736, 1.01311, 2.40363, 6.53883", \
            "0.33058, 0.348803, 0.402688, 0.556557, 1.01507, 2.40407, 6.53673", \
            "0.299043, 0.317268, 0.371514, 0.529699, 1.00231, 2.40033, 6.53886", \
            "0.321771, 0.340029, 0.393604, 0.548195, 1.00313, 2.38309, 6.5255" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.21905, 0.235215, 0.28295, 0.426416, 0.861747, 2.16895, 6.05271", \
            "0.219277, 0.235239, 0.282935, 0.426287, 0.861631, 2.16962, 6.05419", \
            "0.219402, 0.235359, 0.283018, 0.426354, 0.861661, 2.16928, 6.05431", \
            "0.219873, 0.235798, 0.283269, 0.426476, 0.86163, 2.16889, 6.05265", \
            "0.227477, 0.242954, 0.288818, 0.429046, 0.86172, 2.16956, 6.05293", \
            "0.239833, 0.254002, 0.296964, 0.430977, 0.858698, 2.16672, 6.05454", \
            "0.314821, 0.327827, 0.368441, 0.490375, 0.888113, 2.1663, 6.04081" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.149564, 0.162074, 0.19818, 0.301961, 0.60522, 1.50206, 4.16268", \
            "0.153048, 0.165876, 0.202698, 0.307753, 0.612168, 1.50964, 4.17051", \
            "0.163988, 0.177118, 0.21499, 0.322239, 0.629159, 1.52819, 4.18962", \
            "0.205289, 0.217942, 0.255329, 0.363467, 0.673321, 1.57512, 4.23755", \
            "0.303679, 0.322287, 0.372634, 0.496546, 0.804415, 1.70683, 4.37101", \
            "0.472243, 0.500858, 0.578317, 0.76794, 1.18336, 2.09644, 4.75255", \
            "0.793855, 0.837499, 0.955356, 1.24547, 1.88113, 3.16593, 5.87104" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.117817, 0.129752, 0.164743, 0.267289, 0.566137, 1.4454, 4.05132", \
            "0.120433, 0.132783, 0.168397, 0.272004, 0.571576, 1.45125, 4.0573", \
            "0.131707, 0.14391, 0.179693, 0.284287, 0.585002, 1.46552, 4.07194", \
            "0.172359, 0.185411, 0.218759, 0.320824, 0.621985, 1.503, 4.10989", \
            "0.222601, 0.242053, 0.295297, 0.426984, 0.731776, 1.60983, 4.21493", \
            "0.273273, 0.301458, 0.378504, 0.570089, 1.00605, 1.92987, 4.52153", \
            "0.266382, 0.310515, 0.429057, 0.716396, 1.34934, 2.68779, 5.43447" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.127281, 0.143231, 0.190717, 0.330936, 0.746759, 1.98112, 5.64369", \
            "0.127304, 0.143231, 0.19069, 0.33111, 0.746841, 1.98101, 5.64357", \
            "0.127183, 0.143252, 0.190693, 0.331129, 0.746886, 1.98107, 5.64346", \
            "0.131864, 0.146242, 0.190847, 0.330844, 0.746794, 1.98115, 5.64364", \
            "0.205248, 0.220275, 0.261818, 0.371717, 0.749355, 1.98096, 5.64343", \
            "0.381772, 0.402832, 0.458914, 0.598348, 0.93324, 2.00426, 5.64358", \
            "0.780514, 0.813962, 0.903333, 1.11544, 1.56891, 2.57298, 5.7204" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.155744, 0.173774, 0.226477, 0.379429, 0.823981, 2.13743, 6.04392", \
            "0.155588, 0.173705, 0.226706, 0.379636, 0.82403, 2.13753, 6.04488", \
            "0.154004, 0.172325, 0.225786, 0.379317, 0.824259, 2.13724, 6.04569", \
            "0.172929, 0.187536, 0.232901, 0.376347, 0.824122, 2.13842, 6.04296", \
            "0.252429, 0.272276, 0.326362, 0.448252, 0.837279, 2.13856, 6.04038", \
            "0.404277, 0.428652, 0.496237, 0.673492, 1.08107, 2.20224, 6.04479", \
            "0.755737, 0.793041, 0.88948, 1.13043, 1.68235, 2.90996, 6.23036" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "!A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.623047, 0.636817, 0.676781, 0.793506, 1.13947, 2.17954, 5.2888", \
            "0.628695, 0.642503, 0.682576, 0.799488, 1.14579, 2.18633, 5.29622", \
            "0.643435, 0.657266, 0.697472, 0.814722, 1.16128, 2.20203, 5.31223", \
            "0.669971, 0.683986, 0.724678, 0.842993, 1.1912, 2.23301, 5.34365", \
            "0.720145, 0.734754, 0.777236, 0.899355, 1.25233, 2.29702, 5.40854", \
            "0.808931, 0.824762, 0.870599, 0.998708, 1.353, 2.39797, 5.50958", \
            "0.849898, 0.868017, 0.919725, 1.06163, 1.44051, 2.49735, 5.59695" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.408895, 0.421933, 0.458901, 0.562476, 0.859916, 1.7377, 4.34325", \
            "0.412537, 0.42556, 0.462593, 0.566217, 0.863672, 1.7416, 4.34748", \
            "0.427218, 0.440295, 0.477332, 0.581046, 0.878483, 1.75621, 4.36204", \
            "0.476935, 0.489949, 0.527076, 0.631003, 0.928561, 1.80664, 4.41235", \
            "0.62421, 0.637463, 0.674755, 0.779218, 1.07767, 1.95608, 4.56065", \
            "0.916078, 0.930752, 0.971584, 1.0807, 1.38113, 2.26016, 4.86535", \
            "1.46576, 1.48422, 1.53382, 1.65791, 1.97021, 2.85504, 5.46059" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.319179, 0.337398, 0.390824, 0.547417, 1.01198, 2.40263, 6.53665", \
            "0.319434, 0.337585, 0.390991, 0.547642, 1.01255, 2.40359, 6.53652", \
            "0.319469, 0.337614, 0.391092, 0.547781, 1.01279, 2.40391, 6.53656", \
            "0.320442, 0.33848, 0.391798, 0.54822, 1.01294, 2.40393, 6.53831", \
            "0.330863, 0.34868, 0.400215, 0.553092, 1.01415, 2.40389, 6.5384", \
            "0.310178, 0.328459, 0.381253, 0.535782, 0.999598, 2.39758, 6.53591", \
            "0.345925, 0.364604, 0.417304, 0.568797, 1.01118, 2.37663, 6.51741" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.180262, 0.195825, 0.242784, 0.386304, 0.824624, 2.13858, 6.04229", \
            "0.180296, 0.195841, 0.242774, 0.386295, 0.824607, 2.13802, 6.03924", \
            "0.18017, 0.195732, 0.24276, 0.386284, 0.824589, 2.13853, 6.04043", \
            "0.180305, 0.195839, 0.242777, 0.386216, 0.823949, 2.13738, 6.04127", \
            "0.18432, 0.199319, 0.245298, 0.387304, 0.824739, 2.13793, 6.04523", \
            "0.217964, 0.230816, 0.270845, 0.402114, 0.828495, 2.13921, 6.04146", \
            "0.309677, 0.320237, 0.354049, 0.466134, 0.860908, 2.14939, 6.04238" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.175503, 0.188275, 0.224854, 0.328906, 0.632151, 1.5289, 4.18928", \
            "0.180502, 0.193514, 0.230715, 0.335912, 0.640191, 1.5375, 4.19824", \
            "0.192748, 0.206063, 0.244273, 0.351783, 0.658533, 1.5574, 4.21858", \
            "0.222759, 0.235887, 0.274065, 0.383314, 0.693937, 1.59579, 4.25858", \
            "0.292462, 0.308993, 0.354772, 0.474615, 0.78677, 1.6908, 4.35561", \
            "0.412601, 0.437907, 0.50633, 0.674158, 1.0556, 1.97413, 4.63293", \
            "0.620647, 0.658867, 0.762902, 1.01994, 1.58339, 2.749, 5.45683" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.151601, 0.163362, 0.197972, 0.299191, 0.596598, 1.47426, 4.0737", \
            "0.154184, 0.165986, 0.200795, 0.302334, 0.59986, 1.47773, 4.07733", \
            "0.16561, 0.177518, 0.212581, 0.314623, 0.612798, 1.49068, 4.09112", \
            "0.206416, 0.217747, 0.251769, 0.352942, 0.650822, 1.52877, 4.12852", \
            "0.284412, 0.301227, 0.347954, 0.467628, 0.763612, 1.63792, 4.2365", \
            "0.384476, 0.408025, 0.473851, 0.645955, 1.05619, 1.96167, 4.54467", \
            "0.506828, 0.541536, 0.637788, 0.884206, 1.46204, 2.74888, 5.46311" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.127282, 0.143259, 0.19068, 0.331136, 0.746939, 1.98105, 5.64233", \
            "0.127323, 0.143318, 0.190618, 0.331126, 0.746798, 1.98086, 5.64238", \
            "0.127343, 0.143321, 0.190643, 0.331119, 0.746635, 1.98106, 5.6441", \
            "0.130393, 0.145518, 0.191324, 0.331079, 0.746717, 1.98092, 5.6436", \
            "0.187967, 0.201627, 0.241869, 0.359292, 0.750751, 1.98105, 5.64424", \
            "0.363431, 0.379608, 0.424907, 0.54718, 0.886493, 2.00534, 5.644", \
            "0.764118, 0.788646, 0.856502, 1.0274, 1.42792, 2.43544, 5.72024" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.196214, 0.21331, 0.264204, 0.414925, 0.858614, 2.16964, 6.05423", \
            "0.196201, 0.213274, 0.264188, 0.415017, 0.859027, 2.16971, 6.05437", \
            "0.195361, 0.212658, 0.263941, 0.41505, 0.858119, 2.16926, 6.04955", \
            "0.205559, 0.220742, 0.266976, 0.412364, 0.858198, 2.16925, 6.05406", \
            "0.291664, 0.309467, 0.35841, 0.475489, 0.869418, 2.16805, 6.05437", \
            "0.445696, 0.46899, 0.534016, 0.705279, 1.10238, 2.22747, 6.05086", \
            "0.795067, 0.829079, 0.921291, 1.15195, 1.69933, 2.91887, 6.22784" \
          );
        }
      }
    }
  }
}
