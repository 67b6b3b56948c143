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
  cell ("adx_nor2_1") {
    area : 18.768;
    cell_leakage_power : 10.8597;
    leakage_power () {
      value : 0.0113614;
      when : "!A&!B";
    }
    leakage_power () {
      value : 18.8064;
      when : "!A&B";
    }
    leakage_power () {
      value : 22.37;
      when : "A&!B";
    }
    leakage_power () {
      value : 2.25101;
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
      capacitance : 0.00709884;
      direction : "input";
      fall_capacitance : 0.00709882;
      rise_capacitance : 0.00709887;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00773761;
      direction : "input";
      fall_capacitance : 0.00773757;
      rise_capacitance : 0.00773766;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B)";
      max_capacitance : 0.0860695;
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
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "-0.00602404, -0.00585311, -0.00555195, -0.00520707, -0.00494657, -0.00479357, -0.00471242", \
            "-0.00647889, -0.00625883, -0.00586582, -0.00534128, -0.00488014, -0.00456128, -0.00439236", \
            "-0.00711286, -0.00690413, -0.00648816, -0.00581935, -0.00508322, -0.00451603, -0.00417381", \
            "-0.00744939, -0.00732808, -0.00705136, -0.00648512, -0.00564388, -0.00480683, -0.00422261", \
            "-0.00624262, -0.00630003, -0.00636859, -0.00626288, -0.00591156, -0.00517288, -0.00444457", \
            "-0.000654935, -0.000540499, -0.00106953, -0.00196775, -0.00330786, -0.00389244, -0.00401241", \
            "0.0154277, 0.014669, 0.0134719, 0.0114612, 0.00819121, 0.00425675, 0.000933862" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0240109, 0.0240843, 0.0241916, 0.0243482, 0.0244205, 0.0243218, 0.0233712", \
            "0.0236709, 0.0237652, 0.0239117, 0.0241493, 0.0240688, 0.0242545, 0.0233167", \
            "0.0235108, 0.0235708, 0.0236721, 0.0239284, 0.023838, 0.0236899, 0.0232083", \
            "0.0240713, 0.0240342, 0.0239232, 0.0240738, 0.0236202, 0.0234531, 0.0230272", \
            "0.0265824, 0.0248695, 0.02393, 0.025541, 0.0233642, 0.0232939, 0.0228688", \
            "0.0333469, 0.0306213, 0.0299896, 0.0282992, 0.0300841, 0.0284049, 0.0231309", \
            "0.0473762, 0.0447114, 0.048879, 0.0473754, 0.0381526, 0.0405834, 0.0354637" \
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
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "2.80575e-06, -5.26446e-05, -4.18878e-05, -2.9577e-05, 4.04525e-05, 0.000119797, 0.000223992", \
            "-0.000692781, -0.000677492, -0.000545397, -0.000505641, -0.000404589, -0.000301893, -0.000184015", \
            "-0.00143837, -0.00140716, -0.00123066, -0.00113071, -0.000944582, -0.000766408, -0.000600727", \
            "-0.00204173, -0.00201674, -0.00180782, -0.00169143, -0.00143332, -0.0011574, -0.000911878", \
            "-0.000973623, -0.00144068, -0.00110187, -0.00122657, -0.00119667, -0.00109635, -0.000962965", \
            "0.00510855, 0.00502186, 0.00461382, 0.00383085, 0.00269302, 0.00156431, 0.000469441", \
            "0.0238955, 0.0231823, 0.0223661, 0.020679, 0.0175976, 0.0134609, 0.00855081" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0353577, 0.0354269, 0.0355669, 0.0357142, 0.0358285, 0.0357781, 0.0356399", \
            "0.034835, 0.0349328, 0.0351797, 0.0354219, 0.035647, 0.0356759, 0.0355859", \
            "0.0343865, 0.0344619, 0.0347104, 0.0349852, 0.0353197, 0.0354689, 0.0354731", \
            "0.0342534, 0.0342531, 0.0344496, 0.0345869, 0.0348714, 0.0350921, 0.0352391", \
            "0.0362115, 0.0344154, 0.0359531, 0.0354696, 0.0352113, 0.0349721, 0.0346507", \
            "0.0439646, 0.0415576, 0.0408541, 0.0389925, 0.0409011, 0.0392782, 0.0358115", \
            "0.0621367, 0.059614, 0.0588327, 0.0570284, 0.0524122, 0.0547304, 0.048978" \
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
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0547448, 0.0596727, 0.0708104, 0.0956182, 0.152006, 0.283021, 0.590994", \
            "0.0576485, 0.0627056, 0.0741769, 0.0996366, 0.156756, 0.288358, 0.596596", \
            "0.0657846, 0.0708333, 0.0823519, 0.108343, 0.166449, 0.299004, 0.607891", \
            "0.0870338, 0.0926196, 0.104517, 0.130065, 0.188537, 0.322062, 0.63164", \
            "0.118268, 0.126522, 0.144294, 0.179258, 0.243459, 0.376514, 0.686625", \
            "0.164021, 0.17604, 0.201883, 0.252795, 0.346567, 0.508276, 0.817071", \
            "0.237786, 0.254736, 0.29165, 0.364615, 0.49998, 0.734158, 1.1246" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0474082, 0.0528479, 0.0654741, 0.0943368, 0.160804, 0.316085, 0.678957", \
            "0.0493255, 0.0547331, 0.067421, 0.0965782, 0.163434, 0.319011, 0.681909", \
            "0.0566554, 0.0618982, 0.0741965, 0.103143, 0.170214, 0.325403, 0.688897", \
            "0.0703425, 0.0772263, 0.0920103, 0.121259, 0.187367, 0.342165, 0.705119", \
            "0.0846258, 0.0937313, 0.113497, 0.153926, 0.230823, 0.383637, 0.744865", \
            "0.0999852, 0.112325, 0.138797, 0.192201, 0.295555, 0.484763, 0.840712", \
            "0.106132, 0.123231, 0.160568, 0.234362, 0.37249, 0.62556, 1.07827" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0335262, 0.0392131, 0.0526117, 0.0840306, 0.158173, 0.332328, 0.744114", \
            "0.0335454, 0.0392227, 0.0525513, 0.0841001, 0.158027, 0.33238, 0.744914", \
            "0.0335167, 0.0392188, 0.0525154, 0.0840926, 0.158077, 0.332325, 0.744116", \
            "0.0414268, 0.0457509, 0.0566197, 0.0849735, 0.158094, 0.332391, 0.74539", \
            "0.0692978, 0.0751317, 0.087475, 0.113477, 0.171274, 0.333137, 0.744914", \
            "0.122512, 0.13114, 0.148857, 0.18408, 0.249575, 0.381627, 0.748792", \
            "0.225159, 0.237598, 0.264642, 0.316673, 0.408232, 0.568395, 0.876896" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0670759, 0.0750506, 0.0933016, 0.136626, 0.237267, 0.473466, 1.02893", \
            "0.0664584, 0.0745096, 0.0931395, 0.136369, 0.23724, 0.472653, 1.02883", \
            "0.0666146, 0.0738904, 0.0919538, 0.135736, 0.23686, 0.472602, 1.02901", \
            "0.0844041, 0.0899425, 0.104307, 0.141157, 0.23624, 0.473363, 1.02814", \
            "0.105227, 0.115178, 0.137554, 0.179118, 0.260107, 0.475993, 1.02914", \
            "0.148549, 0.15982, 0.184047, 0.23682, 0.341985, 0.538286, 1.04008", \
            "0.243377, 0.257042, 0.288683, 0.352017, 0.477432, 0.722877, 1.18892" \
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
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0606332, 0.0639823, 0.0716249, 0.0888212, 0.12733, 0.214931, 0.418124", \
            "0.0637016, 0.0670874, 0.0747632, 0.0920179, 0.130604, 0.218256, 0.421512", \
            "0.0721829, 0.075589, 0.0833565, 0.100747, 0.139526, 0.227349, 0.430708", \
            "0.0953757, 0.0988202, 0.106299, 0.123299, 0.162108, 0.250119, 0.453643", \
            "0.132418, 0.137403, 0.148588, 0.171916, 0.217143, 0.305188, 0.50837", \
            "0.179978, 0.18725, 0.203481, 0.237484, 0.304589, 0.425893, 0.6385", \
            "0.242268, 0.252546, 0.27554, 0.323778, 0.420404, 0.598506, 0.904458" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0772886, 0.0827967, 0.0956053, 0.124651, 0.191481, 0.347059, 0.712113", \
            "0.0792201, 0.0849131, 0.0982315, 0.127608, 0.194927, 0.350798, 0.71649", \
            "0.0858341, 0.0914936, 0.104871, 0.13444, 0.202184, 0.358711, 0.724695", \
            "0.0969743, 0.103524, 0.118101, 0.147838, 0.215553, 0.372504, 0.739007", \
            "0.10915, 0.116654, 0.134346, 0.171012, 0.246044, 0.401842, 0.767921", \
            "0.1336, 0.143378, 0.164539, 0.208812, 0.298143, 0.475583, 0.839599", \
            "0.171954, 0.184866, 0.213358, 0.271976, 0.3851, 0.599607, 1.0163" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0507872, 0.0545348, 0.06342, 0.0841452, 0.132648, 0.246602, 0.515544", \
            "0.0506953, 0.0544693, 0.0633186, 0.0840272, 0.132626, 0.246844, 0.515385", \
            "0.0498165, 0.0537526, 0.0629148, 0.0838136, 0.132537, 0.246725, 0.515493", \
            "0.0563886, 0.059503, 0.0671671, 0.0857346, 0.132289, 0.246791, 0.51554", \
            "0.0887272, 0.0925761, 0.100674, 0.118137, 0.154333, 0.252807, 0.515611", \
            "0.149455, 0.154973, 0.166842, 0.190971, 0.237577, 0.324902, 0.540958", \
            "0.264488, 0.272944, 0.291159, 0.327131, 0.393792, 0.512014, 0.724364" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0696129, 0.077071, 0.0949592, 0.137211, 0.237193, 0.47263, 1.0288", \
            "0.0696497, 0.077306, 0.0950558, 0.137143, 0.23717, 0.473417, 1.02859", \
            "0.070566, 0.0780518, 0.0954448, 0.137405, 0.237365, 0.473351, 1.0295", \
            "0.0829796, 0.0889908, 0.103505, 0.141624, 0.237665, 0.472619, 1.02868", \
            "0.118086, 0.124778, 0.139583, 0.172408, 0.255876, 0.476121, 1.02846", \
            "0.173484, 0.180139, 0.19633, 0.235251, 0.323228, 0.522341, 1.03969", \
            "0.280324, 0.288101, 0.305993, 0.348268, 0.446389, 0.665574, 1.14526" \
          );
        }
      }
    }
  }
}
