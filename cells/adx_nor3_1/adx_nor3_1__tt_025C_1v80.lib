library ("adx_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "tt_025C_1v80";
  default_max_transition : 1.5;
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
    cell_footprint : "adx_nor3";
    cell_leakage_power : 12.5979;
    leakage_power () {
      value : 0.0151432;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 27.4667;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 28.1871;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 3.30287;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 33.5218;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 3.37765;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 3.37621;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 1.53573;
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
      capacitance : 0.00949379;
      direction : "input";
      fall_capacitance : 0.0094937;
      rise_capacitance : 0.00949387;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00960026;
      direction : "input";
      fall_capacitance : 0.00960015;
      rise_capacitance : 0.00960037;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.010412;
      direction : "input";
      fall_capacitance : 0.010412;
      rise_capacitance : 0.010412;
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
            "-0.00822988, -0.00805473, -0.00774137, -0.00728679, -0.00683037, -0.00650768, -0.00632762", \
            "-0.00872791, -0.00853051, -0.00816289, -0.00758375, -0.00690371, -0.00632605, -0.00594615", \
            "-0.00953192, -0.00933673, -0.00895424, -0.00828636, -0.00735129, -0.00638838, -0.00564834", \
            "-0.0102071, -0.0100659, -0.0097722, -0.00919839, -0.00822973, -0.00696936, -0.00579314", \
            "-0.00972777, -0.00968863, -0.00958996, -0.0093486, -0.00879662, -0.00777562, -0.0064399", \
            "-0.0053764, -0.00548876, -0.00570211, -0.00604638, -0.00645425, -0.00664551, -0.00627876", \
            "0.0094303, 0.00911999, 0.00849247, 0.00730461, 0.00531749, 0.00261631, -0.000132024" \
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
            "0.0387076, 0.0387414, 0.0387981, 0.038876, 0.0389566, 0.0390186, 0.0390557", \
            "0.0384794, 0.0385239, 0.0386021, 0.0387169, 0.0388455, 0.038953, 0.0390218", \
            "0.0383435, 0.0383828, 0.0384556, 0.0385738, 0.0387265, 0.0388726, 0.0389771", \
            "0.0388032, 0.0388039, 0.0388074, 0.0388246, 0.0388694, 0.0389391, 0.0390074", \
            "0.041084, 0.0410063, 0.0408633, 0.0406134, 0.0402663, 0.0398911, 0.0395815", \
            "0.0478065, 0.0476286, 0.0472885, 0.0466406, 0.0455741, 0.0441168, 0.0425391", \
            "0.0647765, 0.0645052, 0.0639562, 0.0628647, 0.0608821, 0.0577294, 0.0535203" \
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
            "0.000702939, 0.000719974, 0.000752739, 0.000811182, 0.000900623, 0.00100946, 0.00111616", \
            "0.000518363, 0.000543362, 0.000590907, 0.000675702, 0.000801008, 0.00094731, 0.00108315", \
            "-2.0233e-05, 1.36047e-05, 9.21024e-05, 0.000223083, 0.000429047, 0.000694414, 0.000936431", \
            "-0.00101926, -0.000971216, -0.000873593, -0.000688909, -0.000364445, 7.53676e-05, 0.000536024", \
            "-0.00143324, -0.00140971, -0.00135468, -0.00124181, -0.000999458, -0.000566405, -6.69581e-08", \
            "0.00208608, 0.00201961, 0.00188918, 0.00165673, 0.00130849, 0.000935338, 0.000767245", \
            "0.0168255, 0.0166207, 0.0161976, 0.0153472, 0.0137897, 0.0113529, 0.00837305" \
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
            "0.054881, 0.0548995, 0.054931, 0.0549743, 0.0550199, 0.0550558, 0.0550775", \
            "0.0546758, 0.0547059, 0.0547589, 0.0548365, 0.0549247, 0.0549988, 0.0550469", \
            "0.0544091, 0.054445, 0.0545119, 0.0546202, 0.0547596, 0.0548926, 0.0549877", \
            "0.0542232, 0.0542478, 0.0542979, 0.0543931, 0.0545447, 0.0547268, 0.0548838", \
            "0.055075, 0.0550525, 0.0550099, 0.0549515, 0.0548968, 0.054892, 0.0549434", \
            "0.0608402, 0.0607049, 0.0604459, 0.0599571, 0.0591749, 0.058152, 0.0571135", \
            "0.0787186, 0.0784692, 0.0779535, 0.0769338, 0.0750719, 0.0721005, 0.0681638" \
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
            "0.00884304, 0.00885021, 0.00886369, 0.00889231, 0.00895335, 0.00908938, 0.00930703", \
            "0.0082183, 0.00822826, 0.00823681, 0.00825466, 0.00830592, 0.00844276, 0.0086609", \
            "0.00754716, 0.00755805, 0.00757037, 0.00759757, 0.0076328, 0.00770798, 0.00783743", \
            "0.00678107, 0.00679688, 0.00682429, 0.00687626, 0.00694193, 0.00703856, 0.00715456", \
            "0.00690096, 0.00689907, 0.00688745, 0.00685336, 0.0068244, 0.00685298, 0.00693924", \
            "0.011647, 0.0115657, 0.011398, 0.0110762, 0.0105245, 0.0097449, 0.00888523", \
            "0.0306539, 0.0304316, 0.0299673, 0.029026, 0.0272534, 0.0243229, 0.0203357" \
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
            "0.0717529, 0.0717832, 0.0718354, 0.0719091, 0.0719895, 0.0720547, 0.0720956", \
            "0.0714004, 0.0714467, 0.0715301, 0.0716573, 0.0718095, 0.0719436, 0.0720341", \
            "0.070939, 0.0709902, 0.071089, 0.0712574, 0.0714891, 0.0717278, 0.0719097", \
            "0.07053, 0.0705674, 0.0706437, 0.0707902, 0.0710363, 0.0713596, 0.0716673", \
            "0.0707199, 0.0707234, 0.0707341, 0.0707665, 0.0708573, 0.0710602, 0.0713683", \
            "0.0759523, 0.0758475, 0.0756418, 0.0752638, 0.0746594, 0.0738838, 0.0731456", \
            "0.0981257, 0.0978815, 0.0973829, 0.0963834, 0.09453, 0.0914971, 0.0873371" \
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
            "0.110288, 0.11595, 0.12786, 0.152592, 0.203575, 0.310767, 0.540479", \
            "0.112275, 0.118025, 0.130195, 0.155502, 0.207509, 0.315902, 0.546601", \
            "0.118609, 0.124357, 0.136593, 0.162322, 0.215572, 0.325822, 0.558208", \
            "0.139081, 0.144549, 0.156371, 0.181644, 0.235068, 0.346712, 0.581263", \
            "0.191218, 0.19737, 0.210223, 0.235933, 0.28715, 0.39763, 0.632901", \
            "0.276927, 0.285854, 0.303836, 0.339838, 0.407888, 0.529386, 0.760202", \
            "0.426293, 0.438704, 0.464439, 0.515545, 0.611249, 0.781056, 1.0688" \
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
            "0.0558138, 0.0597097, 0.0682769, 0.087594, 0.130604, 0.225197, 0.42892", \
            "0.05837, 0.0621928, 0.0708203, 0.0900873, 0.133254, 0.22784, 0.431738", \
            "0.066187, 0.0698979, 0.0782267, 0.0969771, 0.139806, 0.234445, 0.438498", \
            "0.0835683, 0.0881261, 0.0977827, 0.115768, 0.156377, 0.250155, 0.453627", \
            "0.099191, 0.105378, 0.118289, 0.144189, 0.19408, 0.287567, 0.489177", \
            "0.107106, 0.115625, 0.133385, 0.168472, 0.235415, 0.358287, 0.575432", \
            "0.082214, 0.094025, 0.118994, 0.16849, 0.260702, 0.42543, 0.713939" \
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
            "0.0752018, 0.0812936, 0.0949843, 0.124636, 0.188831, 0.328156, 0.630428", \
            "0.0750351, 0.0814698, 0.0950541, 0.124527, 0.188832, 0.32799, 0.62983", \
            "0.0751051, 0.0813905, 0.0950198, 0.124522, 0.188795, 0.327786, 0.630429", \
            "0.0749187, 0.0812306, 0.0949833, 0.124605, 0.188662, 0.327889, 0.630472", \
            "0.0966141, 0.101266, 0.111831, 0.135928, 0.192927, 0.328117, 0.630352", \
            "0.159547, 0.166078, 0.179174, 0.206111, 0.258638, 0.366038, 0.635836", \
            "0.280539, 0.29057, 0.309339, 0.346955, 0.416467, 0.540425, 0.768834" \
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
            "0.115218, 0.122552, 0.138022, 0.171455, 0.241175, 0.386963, 0.695713", \
            "0.113954, 0.121372, 0.137146, 0.170685, 0.240841, 0.387457, 0.695682", \
            "0.111939, 0.118911, 0.134289, 0.168226, 0.239136, 0.3868, 0.695643", \
            "0.125226, 0.131014, 0.144212, 0.173202, 0.237782, 0.383525, 0.694918", \
            "0.161241, 0.170526, 0.189016, 0.21056, 0.264976, 0.393178, 0.691021", \
            "0.203067, 0.212115, 0.228864, 0.265915, 0.339655, 0.470989, 0.732151", \
            "0.320543, 0.331126, 0.352341, 0.394383, 0.475002, 0.629686, 0.92253" \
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
            "0.14652, 0.150574, 0.159281, 0.177807, 0.217064, 0.300138, 0.477263", \
            "0.150217, 0.1543, 0.163046, 0.181686, 0.221082, 0.304293, 0.481523", \
            "0.158326, 0.162484, 0.171354, 0.190225, 0.230009, 0.313682, 0.491315", \
            "0.178431, 0.18261, 0.191605, 0.2107, 0.250944, 0.335381, 0.513862", \
            "0.232971, 0.236991, 0.24553, 0.264171, 0.304078, 0.388508, 0.567461", \
            "0.33891, 0.344543, 0.356567, 0.381362, 0.430283, 0.522161, 0.698761", \
            "0.51096, 0.518989, 0.535832, 0.57053, 0.6395, 0.769086, 0.999236" \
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
            "0.112388, 0.117057, 0.126991, 0.148109, 0.192601, 0.287231, 0.490719", \
            "0.114713, 0.119466, 0.129575, 0.150812, 0.195408, 0.290315, 0.493919", \
            "0.121008, 0.125743, 0.135878, 0.157219, 0.202109, 0.297127, 0.501055", \
            "0.132571, 0.137448, 0.147768, 0.169366, 0.214468, 0.309773, 0.513689", \
            "0.140833, 0.146837, 0.159502, 0.185499, 0.237858, 0.335641, 0.539419", \
            "0.147903, 0.155244, 0.170744, 0.202108, 0.26398, 0.382062, 0.602357", \
            "0.140876, 0.150557, 0.1709, 0.212089, 0.291458, 0.437817, 0.704095" \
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
            "0.122094, 0.127158, 0.138009, 0.161519, 0.211959, 0.320734, 0.555779", \
            "0.122122, 0.127216, 0.138166, 0.161512, 0.211969, 0.320737, 0.5558", \
            "0.122257, 0.127373, 0.138156, 0.161564, 0.211977, 0.32074, 0.555921", \
            "0.12208, 0.127095, 0.138029, 0.161497, 0.211919, 0.320719, 0.555737", \
            "0.133427, 0.137964, 0.147322, 0.168118, 0.214791, 0.32045, 0.555849", \
            "0.203632, 0.20845, 0.218186, 0.238309, 0.27814, 0.36248, 0.56871", \
            "0.340189, 0.34683, 0.360638, 0.388672, 0.442078, 0.540445, 0.720328" \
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
            "0.137154, 0.143062, 0.156291, 0.185576, 0.249816, 0.389867, 0.696027", \
            "0.137194, 0.143297, 0.156606, 0.185608, 0.250041, 0.390459, 0.696029", \
            "0.137362, 0.143448, 0.15671, 0.185626, 0.249861, 0.390384, 0.69565", \
            "0.145191, 0.150476, 0.162713, 0.18998, 0.251797, 0.390315, 0.695625", \
            "0.185532, 0.189856, 0.199528, 0.221763, 0.275478, 0.403268, 0.695748", \
            "0.253455, 0.259044, 0.270502, 0.297352, 0.354942, 0.469934, 0.734529", \
            "0.391368, 0.397097, 0.409855, 0.437221, 0.497016, 0.626167, 0.895315" \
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
            "0.112797, 0.115939, 0.12268, 0.136837, 0.166048, 0.225593, 0.347603", \
            "0.115495, 0.118656, 0.125409, 0.139559, 0.168768, 0.228317, 0.350352", \
            "0.123545, 0.126678, 0.133461, 0.147605, 0.176874, 0.236446, 0.358533", \
            "0.145295, 0.148427, 0.155125, 0.169209, 0.198439, 0.258054, 0.380239", \
            "0.203401, 0.206585, 0.2132, 0.226882, 0.254096, 0.312318, 0.434089", \
            "0.296499, 0.300885, 0.310302, 0.329632, 0.367943, 0.439596, 0.565755", \
            "0.43254, 0.438708, 0.451805, 0.478818, 0.532804, 0.635007, 0.817191" \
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
            "0.144108, 0.148856, 0.158948, 0.180165, 0.224777, 0.319557, 0.523313", \
            "0.146879, 0.151646, 0.161912, 0.183334, 0.228324, 0.323497, 0.527231", \
            "0.15373, 0.158629, 0.168954, 0.19062, 0.235815, 0.3315, 0.535505", \
            "0.166418, 0.171192, 0.181562, 0.203359, 0.248724, 0.344625, 0.549355", \
            "0.178134, 0.183808, 0.195814, 0.220215, 0.268676, 0.365053, 0.569714", \
            "0.182529, 0.18905, 0.202542, 0.230732, 0.28695, 0.397126, 0.609867", \
            "0.190792, 0.198859, 0.2159, 0.250529, 0.318035, 0.445289, 0.68609" \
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
            "0.120193, 0.123624, 0.130978, 0.146654, 0.180657, 0.252858, 0.407822", \
            "0.119507, 0.123008, 0.130452, 0.146429, 0.180332, 0.252719, 0.407759", \
            "0.11815, 0.121674, 0.129291, 0.145329, 0.179662, 0.25245, 0.407654", \
            "0.113942, 0.11738, 0.125181, 0.141733, 0.177405, 0.251582, 0.407482", \
            "0.134555, 0.137429, 0.143573, 0.157058, 0.186762, 0.253568, 0.406354", \
            "0.211994, 0.21528, 0.222633, 0.23717, 0.26595, 0.320051, 0.44281", \
            "0.358637, 0.363959, 0.373961, 0.394611, 0.434407, 0.506359, 0.634665" \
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
            "0.137414, 0.14373, 0.156844, 0.18602, 0.250201, 0.389995, 0.695447", \
            "0.137846, 0.143861, 0.157152, 0.186234, 0.250094, 0.39046, 0.694716", \
            "0.138184, 0.14434, 0.157444, 0.186224, 0.250333, 0.390467, 0.694969", \
            "0.141932, 0.147589, 0.160151, 0.188114, 0.251037, 0.390235, 0.694606", \
            "0.170181, 0.174758, 0.18498, 0.208965, 0.265494, 0.396929, 0.696361", \
            "0.238336, 0.243112, 0.252993, 0.27686, 0.330542, 0.447819, 0.722073", \
            "0.377151, 0.381883, 0.391793, 0.414301, 0.466537, 0.58576, 0.849316" \
          );
        }
      }
    }
  }
}
