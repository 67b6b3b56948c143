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
  cell ("adx_xor2_1") {
    area : 46.2944;
    cell_leakage_power : 28.063;
    leakage_power () {
      value : 19.082;
      when : "!A&!B";
    }
    leakage_power () {
      value : 23.4131;
      when : "!A&B";
    }
    leakage_power () {
      value : 22.3972;
      when : "A&!B";
    }
    leakage_power () {
      value : 47.3596;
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
      capacitance : 0.0154813;
      direction : "input";
      fall_capacitance : 0.0160386;
      max_transition : 1.5;
      rise_capacitance : 0.0149241;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.017112;
      direction : "input";
      fall_capacitance : 0.0174626;
      max_transition : 1.5;
      rise_capacitance : 0.0167614;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0769143;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0683231, 0.0678503, 0.0679288, 0.0674244, 0.0664351, 0.0651463, 0.0639508", \
            "0.0680116, 0.0681691, 0.0682317, 0.0673785, 0.0661158, 0.0651245, 0.0643531", \
            "0.0675733, 0.0676814, 0.0668912, 0.0663061, 0.0653468, 0.0646672, 0.0641212", \
            "0.0672917, 0.0669301, 0.0667804, 0.0663208, 0.0655603, 0.0646987, 0.0644373", \
            "0.0672552, 0.067212, 0.0671105, 0.0668124, 0.0663093, 0.0660913, 0.0659205", \
            "0.0714985, 0.0722327, 0.0728192, 0.0716328, 0.0715972, 0.0746644, 0.0774268", \
            "0.0858269, 0.0859423, 0.0858663, 0.0857281, 0.0854026, 0.0850115, 0.0844873" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0370994, 0.0373344, 0.0371974, 0.0376073, 0.0369291, 0.0359803, 0.0327171", \
            "0.036152, 0.0363698, 0.0374304, 0.0376221, 0.0357012, 0.0332305, 0.0317769", \
            "0.0352137, 0.0355539, 0.0373378, 0.0368752, 0.0359784, 0.0322678, 0.0308418", \
            "0.0340416, 0.033716, 0.0336222, 0.0332557, 0.0325287, 0.0312504, 0.0298513", \
            "0.0329427, 0.0331314, 0.0331222, 0.0329025, 0.0324665, 0.0314504, 0.0303545", \
            "0.0365142, 0.0353722, 0.0349324, 0.0360808, 0.0359408, 0.0349095, 0.0341265", \
            "0.0502329, 0.0506116, 0.0505158, 0.0503167, 0.0496799, 0.0494528, 0.0489361" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "-0.00592065, -0.00591584, -0.00574029, -0.00561281, -0.00542466, -0.00526079, -0.00508306", \
            "-0.00680531, -0.00668804, -0.00648806, -0.00617004, -0.00583488, -0.00557435, -0.00543103", \
            "-0.0074941, -0.00733291, -0.00704648, -0.0065637, -0.00600655, -0.00546086, -0.00510455", \
            "-0.0082924, -0.00815762, -0.00789874, -0.00741073, -0.00668938, -0.00590409, -0.00531175", \
            "-0.00749129, -0.00747662, -0.00744176, -0.00735248, -0.00693319, -0.006242, -0.00552704", \
            "-0.00237766, -0.00167863, -0.00287321, -0.00345551, -0.00416102, -0.00464105, -0.00501179", \
            "0.0148796, 0.0148436, 0.0140132, 0.0123099, 0.00817292, 0.00464206, 0.00122479" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.037483, 0.036801, 0.0369263, 0.0371334, 0.0372426, 0.0371424, 0.0358023", \
            "0.0369263, 0.0371188, 0.0372837, 0.0374746, 0.0376941, 0.0376546, 0.0363386", \
            "0.0363196, 0.0365607, 0.0367343, 0.0369649, 0.0372966, 0.0373952, 0.0361613", \
            "0.0363745, 0.036775, 0.0368214, 0.0368738, 0.0371563, 0.0372784, 0.0360636", \
            "0.0387737, 0.0386683, 0.0384236, 0.0377777, 0.0377999, 0.0375337, 0.0359487", \
            "0.045714, 0.0413421, 0.0453081, 0.0445872, 0.0434918, 0.0420639, 0.0368064", \
            "0.0596062, 0.0557142, 0.0550141, 0.0533865, 0.0591197, 0.0555286, 0.0507415" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0811132, 0.0810232, 0.0813083, 0.0809145, 0.0798185, 0.0777602, 0.0770539", \
            "0.0810293, 0.0813042, 0.0817666, 0.0806778, 0.079693, 0.0782329, 0.0775642", \
            "0.080384, 0.0807851, 0.0802629, 0.0798305, 0.0786526, 0.0776039, 0.0770756", \
            "0.07965, 0.0791645, 0.078962, 0.0786533, 0.0779294, 0.0771406, 0.0770413", \
            "0.0787324, 0.0787813, 0.078656, 0.0784442, 0.0780867, 0.0778394, 0.0787621", \
            "0.0854273, 0.0854834, 0.0857484, 0.0868939, 0.086931, 0.0927927, 0.0909509", \
            "0.107615, 0.10749, 0.10743, 0.107314, 0.107148, 0.108662, 0.107187" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0352646, 0.0355171, 0.036032, 0.0353849, 0.0355905, 0.0354887, 0.0353298", \
            "0.0343184, 0.034559, 0.0350571, 0.0351972, 0.0351445, 0.0344657, 0.034313", \
            "0.0332249, 0.0339821, 0.0344192, 0.0346302, 0.0334077, 0.0333599, 0.0332049", \
            "0.0327564, 0.0325814, 0.0326237, 0.0327466, 0.0327977, 0.0328058, 0.0326427", \
            "0.03303, 0.0331723, 0.0332089, 0.0332483, 0.0333851, 0.0334556, 0.0333283", \
            "0.0395327, 0.0396647, 0.0388964, 0.038279, 0.038917, 0.0382599, 0.0392886", \
            "0.061054, 0.0607983, 0.0607095, 0.0605619, 0.0605239, 0.0599291, 0.0603286" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "-0.0137365, -0.0136274, -0.0134245, -0.0132099, -0.0129277, -0.0129388, -0.012725", \
            "-0.0155017, -0.015249, -0.0149818, -0.0145326, -0.0140896, -0.0138127, -0.013631", \
            "-0.0173285, -0.0170682, -0.0167546, -0.0161251, -0.0155123, -0.0149288, -0.0145008", \
            "-0.0192737, -0.0190013, -0.0186849, -0.0180371, -0.0171496, -0.0162393, -0.0155399", \
            "-0.0194108, -0.0193635, -0.0192431, -0.0188775, -0.0182684, -0.0174282, -0.016509", \
            "-0.0148506, -0.0149262, -0.0151905, -0.0155507, -0.0163576, -0.0162623, -0.0164549", \
            "0.00202084, 0.00322364, 0.00245329, 0.000896866, -0.00338243, -0.00687436, -0.00996975" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0561207, 0.0553537, 0.0553668, 0.0554961, 0.0558505, 0.0555758, 0.0551151", \
            "0.0553516, 0.0557496, 0.0557682, 0.0559563, 0.0560828, 0.0558239, 0.0545071", \
            "0.0548384, 0.0553128, 0.0553541, 0.0555707, 0.055752, 0.0555253, 0.0542351", \
            "0.0545015, 0.0553755, 0.0553502, 0.0555806, 0.0557117, 0.0553978, 0.0540655", \
            "0.0571252, 0.0569888, 0.056649, 0.0569646, 0.0566888, 0.0557119, 0.0540344", \
            "0.0644433, 0.0645637, 0.0641973, 0.063646, 0.0601556, 0.0608247, 0.0552663", \
            "0.0839255, 0.0717533, 0.0709728, 0.0690324, 0.0790486, 0.0746645, 0.0699948" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.282573, 0.286939, 0.296938, 0.322201, 0.372545, 0.488997, 0.751185", \
            "0.284321, 0.288797, 0.299245, 0.322543, 0.373987, 0.487585, 0.749611", \
            "0.29038, 0.294301, 0.306408, 0.328027, 0.380222, 0.494013, 0.756088", \
            "0.30772, 0.312177, 0.322021, 0.344814, 0.396302, 0.512358, 0.774414", \
            "0.342165, 0.346914, 0.357154, 0.380697, 0.433199, 0.549978, 0.815698", \
            "0.387565, 0.392136, 0.403077, 0.427651, 0.481095, 0.598991, 0.86133", \
            "0.432599, 0.437974, 0.449486, 0.4756, 0.532251, 0.655316, 0.929102" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.268026, 0.273363, 0.286403, 0.318762, 0.375427, 0.509788, 0.818233", \
            "0.270423, 0.275735, 0.290882, 0.323387, 0.379077, 0.505048, 0.820708", \
            "0.27634, 0.281723, 0.301813, 0.329453, 0.383363, 0.511169, 0.82694", \
            "0.295489, 0.300709, 0.311946, 0.338147, 0.396634, 0.531338, 0.847291", \
            "0.344532, 0.349735, 0.361712, 0.388257, 0.448111, 0.584363, 0.900923", \
            "0.439975, 0.445306, 0.45781, 0.485073, 0.545121, 0.683765, 1.00158", \
            "0.600361, 0.606806, 0.620471, 0.650972, 0.715911, 0.857008, 1.17354" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.157349, 0.163376, 0.178838, 0.218506, 0.280341, 0.431281, 0.793854", \
            "0.157492, 0.163421, 0.183517, 0.212536, 0.277317, 0.428182, 0.793891", \
            "0.157703, 0.163384, 0.188689, 0.213448, 0.279093, 0.428136, 0.793906", \
            "0.158009, 0.16386, 0.176683, 0.205772, 0.272638, 0.428169, 0.793916", \
            "0.162422, 0.167945, 0.180492, 0.208697, 0.274418, 0.429047, 0.794023", \
            "0.150955, 0.156977, 0.170023, 0.20052, 0.270136, 0.427909, 0.795232", \
            "0.151191, 0.15663, 0.16936, 0.19861, 0.264949, 0.41967, 0.787723" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.142847, 0.149819, 0.167808, 0.214656, 0.29346, 0.500651, 0.984156", \
            "0.14299, 0.149816, 0.170584, 0.212264, 0.29382, 0.499, 0.984163", \
            "0.14313, 0.150475, 0.174206, 0.209304, 0.296219, 0.49899, 0.984151", \
            "0.143428, 0.150025, 0.165952, 0.203534, 0.291482, 0.498937, 0.984119", \
            "0.145329, 0.152059, 0.167889, 0.204479, 0.292067, 0.499086, 0.984147", \
            "0.146135, 0.152552, 0.16775, 0.205132, 0.291486, 0.498347, 0.984412", \
            "0.160442, 0.165967, 0.180074, 0.214059, 0.295692, 0.495614, 0.978573" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0874983, 0.0926475, 0.103584, 0.128212, 0.184312, 0.312213, 0.606929", \
            "0.089812, 0.0951361, 0.106093, 0.131225, 0.187664, 0.316039, 0.611022", \
            "0.0965428, 0.101853, 0.112948, 0.138839, 0.196188, 0.325605, 0.62136", \
            "0.115493, 0.120687, 0.131711, 0.157691, 0.215562, 0.345962, 0.642755", \
            "0.153687, 0.160289, 0.174776, 0.204949, 0.264213, 0.39425, 0.691487", \
            "0.2063, 0.215574, 0.236148, 0.278881, 0.361822, 0.513138, 0.808455", \
            "0.282574, 0.295833, 0.324894, 0.385343, 0.502842, 0.715893, 1.08481" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0771635, 0.0820964, 0.0937543, 0.120513, 0.18149, 0.320983, 0.638249", \
            "0.0788559, 0.0838181, 0.0957469, 0.122817, 0.184293, 0.324027, 0.641359", \
            "0.0852772, 0.0900085, 0.101947, 0.128963, 0.190846, 0.331168, 0.648859", \
            "0.104734, 0.109546, 0.120786, 0.146807, 0.207964, 0.348229, 0.665912", \
            "0.130857, 0.138133, 0.153868, 0.187217, 0.252329, 0.390013, 0.705712", \
            "0.165831, 0.175246, 0.195902, 0.239638, 0.327633, 0.49341, 0.802498", \
            "0.209707, 0.222761, 0.251281, 0.31062, 0.426795, 0.645919, 1.04584" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0738119, 0.080318, 0.0945726, 0.127448, 0.203992, 0.381159, 0.791714", \
            "0.0739246, 0.0802258, 0.0945172, 0.127326, 0.203917, 0.381238, 0.791711", \
            "0.0738892, 0.0799991, 0.0943519, 0.127093, 0.203717, 0.381289, 0.791665", \
            "0.0761563, 0.0812364, 0.0948326, 0.126615, 0.203721, 0.381281, 0.791632", \
            "0.105522, 0.110529, 0.122483, 0.148415, 0.213368, 0.381287, 0.791699", \
            "0.165622, 0.172388, 0.187721, 0.219931, 0.286282, 0.426752, 0.797419", \
            "0.285229, 0.295086, 0.316795, 0.360818, 0.445216, 0.604396, 0.92821" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.100329, 0.108475, 0.126306, 0.166928, 0.260052, 0.47319, 0.964263", \
            "0.0999971, 0.108243, 0.125994, 0.166672, 0.260029, 0.473122, 0.964301", \
            "0.0987493, 0.10713, 0.125154, 0.166142, 0.259771, 0.473134, 0.964287", \
            "0.107455, 0.114187, 0.130047, 0.16679, 0.258413, 0.472943, 0.96429", \
            "0.145651, 0.154236, 0.16827, 0.198822, 0.276453, 0.474067, 0.964205", \
            "0.191836, 0.200717, 0.221629, 0.266637, 0.358583, 0.532527, 0.977748", \
            "0.298927, 0.309827, 0.334515, 0.38699, 0.494944, 0.710939, 1.12467" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.317638, 0.322493, 0.332754, 0.356902, 0.407421, 0.521165, 0.783402", \
            "0.320341, 0.325192, 0.336592, 0.359278, 0.411138, 0.523975, 0.786339", \
            "0.326583, 0.331153, 0.34113, 0.364923, 0.414615, 0.530514, 0.793034", \
            "0.336764, 0.340476, 0.350699, 0.373686, 0.425175, 0.541818, 0.80466", \
            "0.355426, 0.360204, 0.370719, 0.394264, 0.447058, 0.564681, 0.82769", \
            "0.400132, 0.405202, 0.416012, 0.440507, 0.493792, 0.6098, 0.875091", \
            "0.469819, 0.475356, 0.487467, 0.514463, 0.572473, 0.696534, 0.968828" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.211502, 0.217166, 0.232567, 0.270771, 0.323991, 0.457084, 0.779028", \
            "0.214108, 0.219621, 0.239713, 0.26994, 0.33033, 0.459578, 0.781511", \
            "0.222582, 0.228051, 0.255342, 0.278303, 0.328388, 0.467976, 0.789897", \
            "0.245052, 0.249999, 0.262516, 0.289523, 0.350885, 0.490682, 0.812685", \
            "0.295102, 0.300388, 0.312473, 0.339863, 0.401343, 0.541399, 0.863619", \
            "0.372287, 0.378003, 0.390282, 0.41836, 0.480177, 0.620492, 0.943041", \
            "0.485267, 0.49147, 0.505063, 0.534639, 0.59815, 0.739313, 1.06219" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.155391, 0.161332, 0.176729, 0.214959, 0.278886, 0.427552, 0.79341", \
            "0.155372, 0.161543, 0.181061, 0.211457, 0.277773, 0.427706, 0.793694", \
            "0.155367, 0.162715, 0.186809, 0.212521, 0.271497, 0.427704, 0.793782", \
            "0.156524, 0.161662, 0.174799, 0.204415, 0.271821, 0.427841, 0.793801", \
            "0.160607, 0.166034, 0.178453, 0.207284, 0.273633, 0.428567, 0.793983", \
            "0.15254, 0.158419, 0.171411, 0.201135, 0.26977, 0.426112, 0.793936", \
            "0.156355, 0.161211, 0.174276, 0.203292, 0.269014, 0.421426, 0.785543" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.111528, 0.118555, 0.136391, 0.183363, 0.264288, 0.473911, 0.964562", \
            "0.111457, 0.118656, 0.1399, 0.177079, 0.265704, 0.473867, 0.964556", \
            "0.11124, 0.119199, 0.150674, 0.17514, 0.262912, 0.473921, 0.964534", \
            "0.111745, 0.118625, 0.134564, 0.173036, 0.262862, 0.473992, 0.964505", \
            "0.112722, 0.120167, 0.136098, 0.173568, 0.263206, 0.473965, 0.964529", \
            "0.119722, 0.126747, 0.141969, 0.177314, 0.26561, 0.474593, 0.96477", \
            "0.142676, 0.147831, 0.160353, 0.193651, 0.275745, 0.479364, 0.966073" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.103361, 0.10803, 0.119612, 0.144484, 0.200617, 0.328384, 0.623116", \
            "0.105927, 0.110923, 0.122476, 0.147688, 0.204348, 0.33263, 0.627601", \
            "0.112607, 0.117943, 0.129493, 0.155312, 0.212891, 0.34235, 0.638088", \
            "0.125031, 0.12992, 0.141809, 0.167748, 0.226165, 0.356874, 0.653787", \
            "0.14945, 0.155317, 0.168646, 0.197254, 0.257448, 0.38831, 0.686128", \
            "0.184914, 0.193122, 0.211029, 0.24843, 0.322397, 0.466628, 0.764836", \
            "0.227437, 0.239051, 0.26449, 0.317588, 0.420896, 0.609, 0.951073" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0975691, 0.102436, 0.113976, 0.140542, 0.201334, 0.340311, 0.659439", \
            "0.0992304, 0.104166, 0.115847, 0.142493, 0.203472, 0.342565, 0.658691", \
            "0.105616, 0.110511, 0.122341, 0.149053, 0.21026, 0.349561, 0.665735", \
            "0.124825, 0.129511, 0.141104, 0.167295, 0.228127, 0.367199, 0.683144", \
            "0.162822, 0.168988, 0.182915, 0.212669, 0.273354, 0.409966, 0.723889", \
            "0.215458, 0.223446, 0.241252, 0.280026, 0.36046, 0.517168, 0.823019", \
            "0.296565, 0.307016, 0.330377, 0.380654, 0.483673, 0.687821, 1.07255" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0736422, 0.0804234, 0.0945939, 0.127594, 0.204071, 0.38116, 0.79169", \
            "0.0734795, 0.0804607, 0.0946582, 0.127556, 0.204044, 0.381138, 0.791711", \
            "0.073769, 0.0804532, 0.0946736, 0.127452, 0.203921, 0.381264, 0.791702", \
            "0.0754067, 0.0815401, 0.0950789, 0.127765, 0.204072, 0.381193, 0.791715", \
            "0.0980048, 0.102817, 0.114654, 0.142158, 0.211188, 0.38198, 0.791715", \
            "0.156568, 0.162496, 0.175076, 0.202524, 0.26563, 0.413626, 0.798292", \
            "0.280397, 0.287824, 0.303613, 0.33853, 0.409807, 0.556793, 0.890066" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.129355, 0.13623, 0.153462, 0.193793, 0.285671, 0.497004, 0.983981", \
            "0.129214, 0.136077, 0.153467, 0.193815, 0.285729, 0.497034, 0.984013", \
            "0.128503, 0.135589, 0.153087, 0.193542, 0.285661, 0.497038, 0.983999", \
            "0.132616, 0.139182, 0.155207, 0.192921, 0.284636, 0.496846, 0.983991", \
            "0.168369, 0.173883, 0.186731, 0.219019, 0.298449, 0.49689, 0.983838", \
            "0.221296, 0.229552, 0.248945, 0.290964, 0.377615, 0.551047, 0.995416", \
            "0.326446, 0.33681, 0.36006, 0.410454, 0.515531, 0.72687, 1.13776" \
          );
        }
      }
    }
  }
}
