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
  cell ("adx_nor3_1") {
    area : 37.536;
    cell_leakage_power : 12.5945;
    leakage_power () {
      value : 0.0151424;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 27.4666;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 28.1785;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 3.30284;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 33.5036;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 3.37761;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 3.37606;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 1.53571;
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
      capacitance : 0.00926989;
      direction : "input";
      fall_capacitance : 0.00953356;
      max_transition : 1.5;
      rise_capacitance : 0.00900622;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0090023;
      direction : "input";
      fall_capacitance : 0.00913372;
      max_transition : 1.5;
      rise_capacitance : 0.00887089;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.0100209;
      direction : "input";
      fall_capacitance : 0.0102558;
      max_transition : 1.5;
      rise_capacitance : 0.00978594;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      max_capacitance : 0.052195;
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
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "-0.00918427, -0.00901427, -0.00868842, -0.00827222, -0.00779994, -0.00740311, -0.00720878", \
            "-0.00981664, -0.0096079, -0.00923071, -0.00865276, -0.00799052, -0.00741505, -0.00704569", \
            "-0.0106327, -0.0104271, -0.0100251, -0.00934758, -0.00840908, -0.00744122, -0.00666518", \
            "-0.0111863, -0.0110471, -0.0107498, -0.0101774, -0.00920563, -0.007956, -0.00677999", \
            "-0.0106249, -0.0105877, -0.0104833, -0.0102345, -0.00967306, -0.00863053, -0.00731392", \
            "-0.00634405, -0.00645489, -0.00667841, -0.00703413, -0.00741245, -0.00765225, -0.00716839", \
            "0.00801664, 0.00764251, 0.00702043, 0.00571633, 0.00390973, 0.00122421, -0.00131235" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0383668, 0.0379828, 0.0382196, 0.0382545, 0.0379823, 0.0380926, 0.0376071", \
            "0.0367906, 0.0379332, 0.0382188, 0.0382587, 0.038005, 0.0381596, 0.0376894", \
            "0.036212, 0.0376067, 0.0379114, 0.037955, 0.0376961, 0.037935, 0.0374889", \
            "0.0355827, 0.037902, 0.0382983, 0.0381499, 0.0376192, 0.0378995, 0.0373957", \
            "0.0390754, 0.0388069, 0.0400396, 0.0394475, 0.0379233, 0.0383299, 0.0374686", \
            "0.0461869, 0.0468942, 0.0464771, 0.045646, 0.0449119, 0.0392299, 0.0382227", \
            "0.063621, 0.0633206, 0.0627624, 0.053149, 0.0597525, 0.0560884, 0.0523364" \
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
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "-0.00019287, -0.000225322, -0.000204487, -0.000112517, -0.000114123, -2.59146e-05, 4.83512e-05", \
            "-0.00081108, -0.000581373, -0.00055645, -0.000461147, -0.000436273, -0.000347591, -0.000266198", \
            "-0.00118262, -0.00108926, -0.00104482, -0.000887243, -0.000754906, -0.000525433, -0.000345802", \
            "-0.0023117, -0.00217523, -0.00208125, -0.00185951, -0.00159967, -0.00118128, -0.00078388", \
            "-0.00271006, -0.00269392, -0.00265552, -0.00246001, -0.0022642, -0.00185027, -0.00128154", \
            "0.000438547, 0.000493234, 0.000368111, 0.000159244, -0.000594788, -0.00078471, -0.000702029", \
            "0.0146116, 0.0139841, 0.0135016, 0.0131326, 0.0117326, 0.00921265, 0.00658784" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0569359, 0.0566488, 0.0566416, 0.0567853, 0.0566578, 0.0567363, 0.0565031", \
            "0.0541455, 0.0567754, 0.0567936, 0.0569776, 0.0568677, 0.0569667, 0.0567446", \
            "0.0558384, 0.0563545, 0.0563723, 0.0566303, 0.0565598, 0.0567443, 0.0565663", \
            "0.0552855, 0.0560456, 0.056049, 0.0563481, 0.0562449, 0.0565213, 0.056396", \
            "0.0567029, 0.056609, 0.056395, 0.0567533, 0.0561752, 0.0555774, 0.0554509", \
            "0.062738, 0.0627504, 0.0624815, 0.0619781, 0.0566176, 0.0554372, 0.0557259", \
            "0.0800554, 0.0717739, 0.0709447, 0.0783497, 0.0765037, 0.0731544, 0.0696441" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.00513958, 0.00528786, 0.00528912, 0.0052843, 0.00540119, 0.00546592, 0.00561343", \
            "0.00387095, 0.00430785, 0.00431199, 0.00431422, 0.00442003, 0.00449917, 0.00465541", \
            "0.00274007, 0.00321646, 0.00322421, 0.00324331, 0.00338162, 0.00348797, 0.00367686", \
            "0.00179822, 0.00238036, 0.00239078, 0.00240197, 0.00256266, 0.00269951, 0.00292631", \
            "0.00205906, 0.00203787, 0.0019978, 0.00225958, 0.00217352, 0.00242305, 0.00259173", \
            "0.00661354, 0.00692163, 0.00674559, 0.00641272, 0.00471069, 0.00442237, 0.00414749", \
            "0.025803, 0.0251152, 0.024649, 0.0237044, 0.0222539, 0.0194992, 0.0153646" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0766286, 0.076671, 0.0766927, 0.0767143, 0.0769104, 0.0768763, 0.0768182", \
            "0.0752055, 0.0764679, 0.0765249, 0.0766024, 0.0768795, 0.076891, 0.0768652", \
            "0.074359, 0.075705, 0.0757948, 0.0758975, 0.0762736, 0.0763883, 0.0764597", \
            "0.0738065, 0.0755002, 0.0755441, 0.0756097, 0.0760018, 0.0761635, 0.0763512", \
            "0.0751286, 0.0750515, 0.0748639, 0.075461, 0.074922, 0.0755374, 0.0756969", \
            "0.081604, 0.0815008, 0.0812761, 0.0808515, 0.0759782, 0.0747437, 0.0752726", \
            "0.103449, 0.103536, 0.103034, 0.102031, 0.099984, 0.0968874, 0.0924125" \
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
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.105777, 0.111603, 0.12363, 0.148565, 0.199688, 0.306867, 0.536464", \
            "0.107945, 0.11387, 0.126001, 0.15138, 0.203368, 0.311555, 0.541975", \
            "0.114691, 0.120614, 0.132743, 0.158572, 0.211747, 0.321922, 0.554196", \
            "0.136192, 0.141695, 0.153397, 0.178746, 0.232051, 0.34363, 0.577969", \
            "0.18807, 0.194556, 0.207492, 0.233596, 0.284966, 0.395391, 0.630397", \
            "0.270547, 0.279494, 0.298131, 0.335021, 0.40419, 0.526888, 0.757988", \
            "0.409514, 0.422546, 0.449158, 0.501908, 0.60019, 0.772953, 1.06415" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0568689, 0.061011, 0.069216, 0.0912731, 0.139884, 0.247022, 0.476525", \
            "0.0595739, 0.0634598, 0.0720196, 0.093612, 0.142429, 0.249415, 0.479121", \
            "0.0671906, 0.0707499, 0.0799141, 0.100609, 0.148873, 0.25603, 0.485828", \
            "0.0847755, 0.0896938, 0.100254, 0.119765, 0.165545, 0.271613, 0.501123", \
            "0.101563, 0.108215, 0.122298, 0.150357, 0.205068, 0.308666, 0.535888", \
            "0.114714, 0.123874, 0.142728, 0.180272, 0.252161, 0.38376, 0.618828", \
            "0.102221, 0.115066, 0.141603, 0.193759, 0.291383, 0.466359, 0.775856" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.0705649, 0.0769537, 0.0902564, 0.119677, 0.183395, 0.322142, 0.623712", \
            "0.0703802, 0.0770795, 0.0903883, 0.119649, 0.183337, 0.322044, 0.623726", \
            "0.0700833, 0.0771444, 0.090472, 0.119683, 0.183185, 0.32203, 0.623649", \
            "0.0700307, 0.0768088, 0.0903022, 0.119587, 0.183, 0.322133, 0.623679", \
            "0.0923862, 0.0968906, 0.107102, 0.131083, 0.187167, 0.321988, 0.623618", \
            "0.152943, 0.159172, 0.173274, 0.200154, 0.252771, 0.359855, 0.629625", \
            "0.271185, 0.280947, 0.301324, 0.340004, 0.410861, 0.535836, 0.763144" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.134119, 0.142255, 0.160029, 0.198399, 0.278556, 0.445726, 0.796006", \
            "0.132789, 0.141225, 0.159108, 0.197489, 0.277987, 0.445636, 0.795943", \
            "0.130845, 0.138744, 0.156174, 0.194811, 0.275997, 0.444815, 0.795902", \
            "0.143975, 0.150504, 0.165864, 0.19958, 0.273977, 0.441331, 0.795557", \
            "0.187479, 0.197233, 0.207491, 0.234306, 0.298525, 0.447162, 0.791127", \
            "0.21462, 0.224741, 0.244751, 0.287784, 0.373935, 0.518602, 0.824436", \
            "0.327464, 0.338922, 0.361841, 0.408409, 0.498691, 0.674313, 1.00305" \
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
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.147255, 0.15122, 0.159942, 0.178578, 0.217989, 0.301245, 0.478519", \
            "0.150853, 0.154856, 0.163688, 0.182368, 0.221851, 0.305193, 0.482533", \
            "0.159599, 0.163732, 0.172737, 0.191605, 0.23137, 0.315062, 0.49271", \
            "0.180334, 0.184565, 0.193649, 0.212799, 0.253036, 0.337444, 0.51587", \
            "0.235044, 0.239003, 0.247603, 0.266359, 0.306424, 0.390961, 0.569918", \
            "0.340751, 0.346667, 0.358502, 0.383414, 0.432451, 0.524225, 0.701076", \
            "0.508783, 0.516925, 0.533853, 0.568914, 0.638576, 0.769038, 1.00014" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.124757, 0.1293, 0.141114, 0.165002, 0.215368, 0.322857, 0.553235", \
            "0.125076, 0.131788, 0.143458, 0.167388, 0.218072, 0.325637, 0.556149", \
            "0.131352, 0.137208, 0.148961, 0.173102, 0.224175, 0.332072, 0.562894", \
            "0.141645, 0.147606, 0.159391, 0.184252, 0.23508, 0.343622, 0.574689", \
            "0.150777, 0.157192, 0.171178, 0.200467, 0.258059, 0.366936, 0.59758", \
            "0.163615, 0.171398, 0.187568, 0.221085, 0.286796, 0.414989, 0.656615", \
            "0.169085, 0.179082, 0.200102, 0.242847, 0.325828, 0.480447, 0.767092" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.124473, 0.129843, 0.140215, 0.164206, 0.214345, 0.323057, 0.558485", \
            "0.124193, 0.129903, 0.140356, 0.164141, 0.214224, 0.323167, 0.558501", \
            "0.124744, 0.129971, 0.140753, 0.163903, 0.214496, 0.32327, 0.558474", \
            "0.124706, 0.12965, 0.140699, 0.163702, 0.214579, 0.323264, 0.558367", \
            "0.135034, 0.139601, 0.149293, 0.1697, 0.21697, 0.32297, 0.5584", \
            "0.205343, 0.209781, 0.219701, 0.239927, 0.279059, 0.363769, 0.570528", \
            "0.34377, 0.3506, 0.364316, 0.392438, 0.44567, 0.543563, 0.722591" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.162286, 0.169055, 0.183989, 0.217305, 0.289864, 0.44928, 0.796218", \
            "0.162296, 0.169149, 0.184094, 0.217324, 0.289916, 0.449319, 0.796187", \
            "0.162836, 0.16966, 0.184495, 0.217561, 0.290052, 0.449368, 0.796197", \
            "0.171395, 0.177055, 0.19077, 0.221483, 0.291811, 0.449672, 0.796274", \
            "0.211883, 0.216697, 0.227335, 0.252957, 0.314837, 0.460995, 0.797015", \
            "0.280195, 0.286182, 0.299318, 0.329328, 0.394797, 0.523203, 0.830317", \
            "0.414572, 0.420959, 0.434552, 0.46501, 0.532054, 0.67753, 0.980467" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.109542, 0.112643, 0.119488, 0.134035, 0.163854, 0.224188, 0.347089", \
            "0.11195, 0.115091, 0.122016, 0.136527, 0.166377, 0.226697, 0.349591", \
            "0.120089, 0.123299, 0.130325, 0.144751, 0.174646, 0.234947, 0.357845", \
            "0.142693, 0.145944, 0.152896, 0.167153, 0.196802, 0.257117, 0.380089", \
            "0.201687, 0.20488, 0.211926, 0.225549, 0.253246, 0.311832, 0.434292", \
            "0.295132, 0.299662, 0.309412, 0.329006, 0.367682, 0.439486, 0.566031", \
            "0.429304, 0.435621, 0.448706, 0.47612, 0.530595, 0.633806, 0.81693" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.1563, 0.162348, 0.17364, 0.197621, 0.248472, 0.356317, 0.587334", \
            "0.15649, 0.164781, 0.176382, 0.200571, 0.251801, 0.359843, 0.591059", \
            "0.161972, 0.170472, 0.182295, 0.206689, 0.258496, 0.367082, 0.598895", \
            "0.170603, 0.180568, 0.191565, 0.216449, 0.268685, 0.377774, 0.610351", \
            "0.18097, 0.187281, 0.200226, 0.22896, 0.282465, 0.392718, 0.625443", \
            "0.188055, 0.195886, 0.210061, 0.240046, 0.298312, 0.418249, 0.654941", \
            "0.201534, 0.209833, 0.227211, 0.262773, 0.332936, 0.466676, 0.724671" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.124016, 0.128188, 0.13544, 0.150935, 0.185121, 0.257235, 0.411801", \
            "0.123222, 0.127331, 0.134293, 0.14997, 0.184665, 0.256989, 0.411687", \
            "0.121506, 0.125304, 0.132034, 0.148799, 0.183615, 0.256483, 0.41145", \
            "0.117609, 0.120847, 0.128269, 0.145198, 0.180601, 0.255264, 0.411155", \
            "0.138469, 0.141241, 0.14731, 0.160506, 0.190307, 0.257346, 0.409635", \
            "0.216689, 0.220712, 0.227418, 0.24245, 0.270599, 0.323969, 0.44622", \
            "0.368124, 0.373297, 0.383724, 0.404312, 0.443301, 0.514225, 0.640612" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00108496, 0.00235427, 0.00510857, 0.0110852, 0.0240539, 0.052195" \
          );
          values ( \
            "0.162774, 0.16949, 0.184465, 0.217229, 0.29014, 0.449348, 0.796258", \
            "0.163134, 0.169686, 0.184559, 0.217379, 0.290138, 0.449314, 0.796248", \
            "0.163998, 0.170269, 0.185093, 0.217824, 0.290213, 0.449286, 0.79623", \
            "0.168924, 0.174416, 0.188486, 0.220137, 0.291269, 0.449636, 0.79628", \
            "0.197282, 0.202536, 0.214355, 0.240778, 0.305466, 0.455165, 0.796634", \
            "0.262007, 0.26626, 0.277725, 0.304242, 0.366584, 0.500777, 0.819066", \
            "0.397169, 0.402416, 0.413151, 0.437786, 0.495486, 0.629628, 0.931191" \
          );
        }
      }
    }
  }
}
