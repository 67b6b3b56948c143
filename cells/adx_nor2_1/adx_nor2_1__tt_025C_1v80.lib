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
      capacitance : 0.00704822;
      direction : "input";
      fall_capacitance : 0.00725383;
      max_transition : 1.5;
      rise_capacitance : 0.00684261;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00764489;
      direction : "input";
      fall_capacitance : 0.00785722;
      max_transition : 1.5;
      rise_capacitance : 0.00743256;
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
            "-0.00557903, -0.00543136, -0.00517223, -0.00495126, -0.0047025, -0.00448108, -0.00441189", \
            "-0.00633962, -0.00611267, -0.00573836, -0.00526673, -0.00484627, -0.00454972, -0.00442881", \
            "-0.00712557, -0.0068944, -0.00644094, -0.0057559, -0.00499666, -0.00444213, -0.00408737", \
            "-0.00770278, -0.00756221, -0.00722767, -0.00655189, -0.00565688, -0.00483046, -0.00424352", \
            "-0.00624409, -0.00631483, -0.00632822, -0.0062721, -0.00591943, -0.00518501, -0.00444854", \
            "-0.000675243, -0.000546903, -0.00107246, -0.00197239, -0.00332021, -0.00390987, -0.00402514", \
            "0.0154083, 0.0146628, 0.0136158, 0.0116004, 0.00819842, 0.00423733, 0.000904239" \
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
            "0.0241294, 0.0239006, 0.0240571, 0.0241612, 0.024236, 0.0241974, 0.023423", \
            "0.0237522, 0.0238277, 0.0239751, 0.0242321, 0.0241914, 0.0243495, 0.0235792", \
            "0.0234311, 0.023487, 0.0235738, 0.0238553, 0.0238685, 0.023811, 0.0233853", \
            "0.024116, 0.0240545, 0.0239246, 0.0240366, 0.023759, 0.0236827, 0.0232811", \
            "0.0265595, 0.0249877, 0.0262535, 0.0255888, 0.0239226, 0.0237821, 0.0232403", \
            "0.0333402, 0.0306546, 0.0300354, 0.0285272, 0.0301322, 0.0284133, 0.0239232", \
            "0.0474188, 0.0448174, 0.0440549, 0.0424341, 0.0446704, 0.040563, 0.035494" \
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
            "0.000503426, 0.000444598, 0.000416502, 0.00039521, 0.000465916, 0.000533644, 0.000626074", \
            "-0.000607531, -0.000577813, -0.00041027, -0.000387011, -0.000293188, -0.000181874, -0.000102741", \
            "-0.00147952, -0.00143469, -0.00123864, -0.00107276, -0.00089903, -0.000699091, -0.000521712", \
            "-0.00199111, -0.00196825, -0.00175731, -0.00163662, -0.00138439, -0.00114432, -0.000908741", \
            "-0.000962188, -0.000896425, -0.00109993, -0.00120566, -0.00120096, -0.00109447, -0.00096237", \
            "0.005103, 0.00502747, 0.00460694, 0.00383603, 0.00268459, 0.00154751, 0.000456586", \
            "0.0238808, 0.0231739, 0.0223612, 0.0206743, 0.0179488, 0.013446, 0.00852683" \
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
            "0.0355753, 0.0352602, 0.0353635, 0.0355556, 0.0357345, 0.0357488, 0.0356982", \
            "0.0349197, 0.0350619, 0.0353035, 0.035512, 0.0357444, 0.0358197, 0.035791", \
            "0.0341542, 0.0342428, 0.0345543, 0.0348352, 0.0351931, 0.0354144, 0.035514", \
            "0.0342991, 0.0342956, 0.0344793, 0.0346197, 0.0349443, 0.0352457, 0.0354812", \
            "0.0362069, 0.0360953, 0.0359812, 0.0355376, 0.0353097, 0.0351657, 0.0350481", \
            "0.0439651, 0.0415977, 0.0409422, 0.0393169, 0.0409538, 0.0392867, 0.0366168", \
            "0.0621719, 0.059732, 0.0589574, 0.0572177, 0.0589746, 0.0547096, 0.0490736" \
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
            "0.0554647, 0.0600143, 0.0707702, 0.0954642, 0.151589, 0.282474, 0.59017", \
            "0.0584034, 0.0629357, 0.0742479, 0.099336, 0.156118, 0.287476, 0.595466", \
            "0.0660524, 0.0707443, 0.082501, 0.108143, 0.16607, 0.298455, 0.607089", \
            "0.0869016, 0.0926173, 0.104453, 0.129995, 0.18842, 0.321856, 0.631373", \
            "0.118182, 0.126267, 0.143988, 0.179155, 0.243444, 0.37648, 0.686483", \
            "0.163989, 0.175964, 0.201726, 0.252819, 0.346593, 0.508339, 0.816946", \
            "0.237923, 0.255066, 0.291801, 0.365051, 0.500234, 0.734339, 1.12497" \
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
            "0.0478259, 0.0540378, 0.0658542, 0.0946717, 0.160879, 0.315856, 0.67817", \
            "0.0495835, 0.056197, 0.0677457, 0.097012, 0.163344, 0.318507, 0.68087", \
            "0.0567903, 0.0624394, 0.0739681, 0.103406, 0.169973, 0.325018, 0.687953", \
            "0.0711404, 0.0781778, 0.0926967, 0.121529, 0.187388, 0.342023, 0.704776", \
            "0.0846212, 0.0938283, 0.11353, 0.153977, 0.230969, 0.383487, 0.744489", \
            "0.099995, 0.112475, 0.138732, 0.192231, 0.295541, 0.484714, 0.840189", \
            "0.106312, 0.123671, 0.160707, 0.234354, 0.372501, 0.625518, 1.07806" \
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
            "0.0362518, 0.0410475, 0.0542709, 0.0848216, 0.158485, 0.332458, 0.743712", \
            "0.0362588, 0.0406758, 0.0539261, 0.0846234, 0.158397, 0.332328, 0.743699", \
            "0.0358102, 0.0400064, 0.0534243, 0.0842885, 0.158116, 0.332521, 0.743611", \
            "0.0425301, 0.0462277, 0.0580529, 0.0860082, 0.158291, 0.332543, 0.743699", \
            "0.071202, 0.0775431, 0.0893083, 0.114317, 0.17158, 0.333099, 0.743698", \
            "0.123415, 0.131874, 0.149566, 0.184487, 0.249838, 0.380741, 0.748148", \
            "0.224515, 0.237789, 0.264672, 0.316646, 0.408334, 0.567835, 0.874924" \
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
            "0.0677699, 0.0748323, 0.0930613, 0.136864, 0.236979, 0.472514, 1.02745", \
            "0.0670833, 0.074382, 0.093005, 0.13665, 0.236981, 0.472521, 1.02745", \
            "0.0682459, 0.0744051, 0.0919476, 0.135803, 0.236901, 0.472491, 1.02745", \
            "0.0862055, 0.0910457, 0.105045, 0.141158, 0.23625, 0.472495, 1.02745", \
            "0.106184, 0.116941, 0.138401, 0.17964, 0.260195, 0.47514, 1.02743", \
            "0.148645, 0.160355, 0.184984, 0.236868, 0.342127, 0.537284, 1.03865", \
            "0.240845, 0.256436, 0.288167, 0.352004, 0.477341, 0.721449, 1.18628" \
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
            "0.0599988, 0.0634973, 0.0713341, 0.088554, 0.12706, 0.214653, 0.417812", \
            "0.0629247, 0.0664729, 0.0741788, 0.0915285, 0.130101, 0.217719, 0.420895", \
            "0.0716309, 0.0751592, 0.0826969, 0.100204, 0.13901, 0.226811, 0.430088", \
            "0.0948336, 0.0984132, 0.106173, 0.123095, 0.161932, 0.249948, 0.453405", \
            "0.131972, 0.136993, 0.147999, 0.171674, 0.217067, 0.305173, 0.508357", \
            "0.17961, 0.18734, 0.203198, 0.237276, 0.304515, 0.425951, 0.638548", \
            "0.24272, 0.252699, 0.275446, 0.323888, 0.420622, 0.598733, 0.904715" \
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
            "0.0793649, 0.0839375, 0.0965948, 0.12482, 0.191317, 0.346602, 0.71159", \
            "0.0810235, 0.0858461, 0.0992479, 0.12767, 0.194772, 0.350245, 0.715415", \
            "0.0873678, 0.0921057, 0.105823, 0.134321, 0.202205, 0.358351, 0.723951", \
            "0.0978784, 0.103839, 0.118473, 0.14824, 0.215665, 0.372293, 0.73856", \
            "0.10981, 0.117603, 0.13447, 0.171261, 0.246146, 0.401808, 0.767269", \
            "0.133909, 0.143627, 0.16476, 0.208889, 0.29823, 0.475581, 0.83914", \
            "0.171897, 0.184976, 0.213469, 0.272024, 0.385115, 0.599515, 1.01605" \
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
            "0.0523911, 0.0566174, 0.0650456, 0.0850938, 0.133387, 0.246829, 0.515264", \
            "0.0519075, 0.0568726, 0.0645506, 0.0853203, 0.133424, 0.246721, 0.515285", \
            "0.0518711, 0.0561862, 0.0637456, 0.0853637, 0.133273, 0.24684, 0.515281", \
            "0.0583673, 0.0614912, 0.0690219, 0.0877646, 0.132842, 0.246972, 0.515194", \
            "0.0908594, 0.0941792, 0.102836, 0.11996, 0.154765, 0.253118, 0.515201", \
            "0.15041, 0.155891, 0.167779, 0.191799, 0.238107, 0.324924, 0.540348", \
            "0.264517, 0.272919, 0.291185, 0.32723, 0.394046, 0.511839, 0.723576" \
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
            "0.0691155, 0.0773171, 0.095169, 0.13725, 0.237225, 0.472575, 1.02737", \
            "0.0694233, 0.0776652, 0.0952371, 0.137369, 0.237203, 0.4726, 1.02741", \
            "0.0708082, 0.078756, 0.0957028, 0.13769, 0.237163, 0.472611, 1.02744", \
            "0.0830215, 0.0897375, 0.10448, 0.141908, 0.237882, 0.4726, 1.02741", \
            "0.119705, 0.125058, 0.140283, 0.172999, 0.256236, 0.476108, 1.02741", \
            "0.173981, 0.1806, 0.19657, 0.235387, 0.323591, 0.521917, 1.03787", \
            "0.279705, 0.287247, 0.305657, 0.348146, 0.446048, 0.66421, 1.1425" \
          );
        }
      }
    }
  }
}
