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
  cell ("adx_nand2_1") {
    area : 12.512;
    cell_footprint : "adx_nand2";
    cell_leakage_power : 5.6061;
    leakage_power () {
      value : 0.0069304;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00753232;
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
      capacitance : 0.00608453;
      direction : "input";
      fall_capacitance : 0.00608457;
      rise_capacitance : 0.00608449;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00528588;
      direction : "input";
      fall_capacitance : 0.00526848;
      rise_capacitance : 0.00530329;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.121681;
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
            "-0.00192508, -0.00182209, -0.00166758, -0.00153008, -0.00145422, -0.00142531, -0.00142725", \
            "-0.00228264, -0.00214811, -0.00192464, -0.00168552, -0.00152779, -0.00145657, -0.00144046", \
            "-0.00270649, -0.00256678, -0.00229867, -0.00194895, -0.00166544, -0.00151702, -0.00146487", \
            "-0.00275284, -0.0026889, -0.00252073, -0.00220548, -0.0018454, -0.00160663, -0.00150209", \
            "-0.00136904, -0.00148435, -0.00166923, -0.00179949, -0.00173244, -0.00158576, -0.00149885", \
            "0.00364089, 0.00327766, 0.00252485, 0.00133276, 0.000115771, -0.000666579, -0.00108107", \
            "0.0170501, 0.0164157, 0.014989, 0.0122531, 0.00825009, 0.00430241, 0.00152214" \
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
            "0.0165986, 0.0168114, 0.0171283, 0.0174236, 0.0176023, 0.0176775, 0.0177042", \
            "0.016195, 0.01642, 0.0168056, 0.0172593, 0.0175856, 0.0177487, 0.0178133", \
            "0.0159418, 0.016089, 0.0164092, 0.0169191, 0.017411, 0.0177109, 0.0178454", \
            "0.0163226, 0.0163494, 0.0164484, 0.0167297, 0.01719, 0.0175931, 0.0178162", \
            "0.0183235, 0.018224, 0.0180227, 0.0177506, 0.0176143, 0.0177142, 0.0178614", \
            "0.0240117, 0.0237826, 0.0232715, 0.0222912, 0.0208676, 0.0195345, 0.0187204", \
            "0.0380912, 0.0377358, 0.0368982, 0.0351505, 0.0320454, 0.0277176, 0.0235448" \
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
            "-0.000908668, -0.000812436, -0.000678048, -0.000576374, -0.000526827, -0.000509864, -0.000516526", \
            "-0.00121247, -0.00108909, -0.000894842, -0.000706235, -0.000590287, -0.000540049, -0.000532604", \
            "-0.00168542, -0.00154336, -0.00128365, -0.000963199, -0.000720173, -0.000597377, -0.000557668", \
            "-0.00199302, -0.00189008, -0.00166661, -0.00130014, -0.000929638, -0.000697433, -0.000599805", \
            "-0.00106209, -0.00110178, -0.00114572, -0.00110318, -0.000912183, -0.00071196, -0.000607346", \
            "0.00357653, 0.0032989, 0.00272397, 0.00179737, 0.000836506, 0.000198919, -0.000173259", \
            "0.0173367, 0.0167535, 0.0154384, 0.0129242, 0.0092094, 0.00542173, 0.00265233" \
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
            "0.022126, 0.0221061, 0.0221892, 0.0222624, 0.0223323, 0.0224214, 0.0225071", \
            "0.021636, 0.0217553, 0.0218862, 0.0220241, 0.0221668, 0.0222795, 0.0223779", \
            "0.0212847, 0.0214582, 0.0215654, 0.0217629, 0.0219871, 0.0221671, 0.0222915", \
            "0.0214478, 0.0215966, 0.0216105, 0.0217107, 0.021901, 0.0220995, 0.0222461", \
            "0.023331, 0.0233153, 0.0231548, 0.0228439, 0.0225235, 0.0223849, 0.0223685", \
            "0.029169, 0.0289595, 0.0284747, 0.0275344, 0.0260319, 0.0244843, 0.0234077", \
            "0.0438194, 0.0435022, 0.0427306, 0.0410638, 0.0379863, 0.0333154, 0.0285995" \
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
            "0.0463317, 0.0522975, 0.0674705, 0.10623, 0.206837, 0.470959, 1.1658", \
            "0.0486494, 0.0547417, 0.0701938, 0.10934, 0.210314, 0.474546, 1.16952", \
            "0.0561224, 0.0622197, 0.0778214, 0.117391, 0.218837, 0.483425, 1.17848", \
            "0.0721144, 0.0799972, 0.0980626, 0.137771, 0.239467, 0.504381, 1.19968", \
            "0.0905115, 0.102115, 0.128458, 0.182818, 0.289428, 0.553792, 1.24889", \
            "0.109497, 0.125891, 0.163714, 0.242671, 0.392464, 0.671759, 1.36466", \
            "0.124091, 0.147164, 0.20034, 0.312378, 0.527731, 0.916841, 1.63842" \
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
            "0.0488735, 0.0559804, 0.0736579, 0.117569, 0.23032, 0.525433, 1.3002", \
            "0.0513799, 0.0584581, 0.0763331, 0.120865, 0.234298, 0.529532, 1.30555", \
            "0.0599054, 0.0666849, 0.0841988, 0.128894, 0.242853, 0.538858, 1.31474", \
            "0.0789259, 0.0873695, 0.106406, 0.150012, 0.26376, 0.560111, 1.33605", \
            "0.104272, 0.116108, 0.143502, 0.200812, 0.31603, 0.610812, 1.38687", \
            "0.14424, 0.16038, 0.197459, 0.276865, 0.433192, 0.734276, 1.5066", \
            "0.207952, 0.230839, 0.283101, 0.392262, 0.607026, 1.01209, 1.79426" \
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
            "0.0377768, 0.0453433, 0.065301, 0.117855, 0.255422, 0.617435, 1.57097", \
            "0.0377333, 0.0454009, 0.0654238, 0.117865, 0.255245, 0.617689, 1.57152", \
            "0.0380047, 0.0452531, 0.0653948, 0.117804, 0.255278, 0.617315, 1.57105", \
            "0.051733, 0.0574778, 0.0729229, 0.11925, 0.25524, 0.617784, 1.57135", \
            "0.0769676, 0.0855868, 0.105376, 0.149094, 0.26406, 0.617703, 1.57122", \
            "0.129759, 0.141587, 0.167728, 0.222977, 0.33875, 0.638251, 1.57164", \
            "0.232968, 0.249985, 0.287945, 0.364154, 0.511338, 0.808641, 1.61003" \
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
            "0.0433556, 0.0528281, 0.0775121, 0.142636, 0.314251, 0.764464, 1.95447", \
            "0.0433748, 0.0527925, 0.0775669, 0.142636, 0.313891, 0.765246, 1.95186", \
            "0.0438241, 0.0528695, 0.0775865, 0.142691, 0.314064, 0.764825, 1.95178", \
            "0.0599799, 0.0665885, 0.0858884, 0.144134, 0.314088, 0.764703, 1.95472", \
            "0.0875923, 0.0983516, 0.123097, 0.173921, 0.321435, 0.765344, 1.95173", \
            "0.133055, 0.146618, 0.180019, 0.252381, 0.394339, 0.78325, 1.95051", \
            "0.219791, 0.239077, 0.282235, 0.377235, 0.571628, 0.945548, 1.98119" \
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
            "0.0573315, 0.0632684, 0.0783339, 0.116891, 0.217375, 0.481405, 1.17632", \
            "0.0604862, 0.0665427, 0.0818565, 0.120762, 0.221527, 0.485646, 1.18053", \
            "0.0669901, 0.0731162, 0.0886999, 0.128154, 0.229438, 0.493855, 1.18894", \
            "0.0778014, 0.0848637, 0.102063, 0.142213, 0.244069, 0.508977, 1.20432", \
            "0.0905484, 0.100184, 0.122496, 0.171065, 0.277418, 0.542395, 1.23782", \
            "0.0972876, 0.111494, 0.144169, 0.212307, 0.345083, 0.622053, 1.31617", \
            "0.086209, 0.105819, 0.151919, 0.250184, 0.438777, 0.785304, 1.50241" \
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
            "0.0689635, 0.0755985, 0.0927201, 0.136658, 0.25031, 0.548242, 1.33163", \
            "0.0714485, 0.0782031, 0.0955006, 0.139702, 0.253633, 0.551648, 1.33429", \
            "0.0795296, 0.0862987, 0.103621, 0.148044, 0.262393, 0.560682, 1.34346", \
            "0.10239, 0.108845, 0.125743, 0.169676, 0.283735, 0.582044, 1.36585", \
            "0.140516, 0.149972, 0.172808, 0.223645, 0.336767, 0.633137, 1.41568", \
            "0.200081, 0.212648, 0.243218, 0.313293, 0.459069, 0.757741, 1.53563", \
            "0.302615, 0.319483, 0.360553, 0.453343, 0.651013, 1.0414, 1.82415" \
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
            "0.0378607, 0.0454496, 0.0654724, 0.117786, 0.255217, 0.617615, 1.5701", \
            "0.0378737, 0.0453994, 0.065489, 0.117795, 0.255295, 0.617544, 1.57116", \
            "0.0381563, 0.0456377, 0.0653905, 0.11771, 0.255316, 0.617537, 1.57163", \
            "0.0466684, 0.0528705, 0.0700066, 0.119302, 0.255349, 0.617812, 1.57027", \
            "0.0725082, 0.0789913, 0.0958094, 0.139092, 0.261782, 0.61738, 1.57148", \
            "0.130492, 0.138259, 0.157024, 0.202516, 0.314944, 0.634129, 1.57089", \
            "0.246506, 0.256642, 0.280865, 0.336958, 0.462243, 0.755072, 1.60334" \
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
            "0.0681295, 0.0777113, 0.102919, 0.169208, 0.344181, 0.806605, 2.02046", \
            "0.068171, 0.077684, 0.102902, 0.169108, 0.344554, 0.806626, 2.02209", \
            "0.0680971, 0.0776716, 0.102928, 0.169094, 0.344525, 0.806664, 2.02203", \
            "0.0770404, 0.0851529, 0.107304, 0.169644, 0.344574, 0.805458, 2.01906", \
            "0.109978, 0.119552, 0.141995, 0.194332, 0.35019, 0.806386, 2.02223", \
            "0.158663, 0.17156, 0.203249, 0.272703, 0.41682, 0.82149, 2.02233", \
            "0.245142, 0.262929, 0.304265, 0.396551, 0.590746, 0.974939, 2.04884" \
          );
        }
      }
    }
  }
}
