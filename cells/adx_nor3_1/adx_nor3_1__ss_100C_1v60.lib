library ("adx_ss_100C_1v60") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "ss_100C_1v60";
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
    cell_leakage_power : 19.0735;
    leakage_power () {
      value : 0.0506784;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 39.249;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 40.272;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 7.09774;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 47.6618;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 7.33563;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 7.33178;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 3.58954;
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
      capacitance : 0.00907431;
      direction : "input";
      fall_capacitance : 0.00927144;
      max_transition : 5.0;
      rise_capacitance : 0.00887719;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00886585;
      direction : "input";
      fall_capacitance : 0.00908744;
      max_transition : 5.0;
      rise_capacitance : 0.00864425;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00977957;
      direction : "input";
      fall_capacitance : 0.0100102;
      max_transition : 5.0;
      rise_capacitance : 0.00954894;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      max_capacitance : 0.106059;
      max_transition : 5.0;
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
            "-0.00676504, -0.00659704, -0.00629998, -0.00596086, -0.00562947, -0.00546477, -0.00535979", \
            "-0.0072081, -0.00700502, -0.00664102, -0.0061296, -0.00562314, -0.0052713, -0.00503", \
            "-0.00810856, -0.00789277, -0.00748624, -0.00675182, -0.00586245, -0.00507544, -0.00456166", \
            "-0.00878608, -0.00864902, -0.00835555, -0.0077145, -0.00662765, -0.00539878, -0.00443934", \
            "-0.00786093, -0.00787984, -0.00788578, -0.00774677, -0.00730643, -0.00623842, -0.00495288", \
            "-0.00051375, -0.000665547, -0.000757181, -0.00199179, -0.00313328, -0.00407675, -0.00409955", \
            "0.0261198, 0.0256109, 0.0246771, 0.022688, 0.0186322, 0.0133192, 0.00703147" \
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
            "0.0300416, 0.0300268, 0.0301046, 0.0300863, 0.0300418, 0.0295646, 0.0272426", \
            "0.0290878, 0.0299638, 0.030063, 0.0300382, 0.0300389, 0.0295807, 0.0272445", \
            "0.0286506, 0.0297912, 0.0297876, 0.0298958, 0.0299335, 0.0294816, 0.0271015", \
            "0.0294788, 0.0299723, 0.0298275, 0.0298661, 0.0298496, 0.0292851, 0.0267371", \
            "0.0321605, 0.0304124, 0.029589, 0.0302156, 0.0286586, 0.0276628, 0.0242644", \
            "0.0409358, 0.0415664, 0.0355634, 0.0389857, 0.0382492, 0.0360585, 0.0338194", \
            "0.0671959, 0.0676098, 0.0668273, 0.0651217, 0.0588047, 0.0575991, 0.0499848" \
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
            "0.000637211, 0.00078745, 0.000783515, 0.000805942, 0.000815198, 0.000890211, 0.000930392", \
            "0.00016077, 0.000449982, 0.000459914, 0.000505936, 0.000543754, 0.000627472, 0.000802891", \
            "-0.000388864, -0.000191477, -0.00013557, -4.12538e-06, 0.000149904, 0.000357318, 0.00058961", \
            "-0.00151509, -0.00130589, -0.00115971, -0.000952554, -0.00053949, -7.02155e-05, 0.000356115", \
            "-0.00151251, -0.00162139, -0.00161894, -0.00145313, -0.00122331, -0.000696357, -4.89392e-05", \
            "0.00492288, 0.0047119, 0.00443952, 0.00404094, 0.00317278, 0.00221403, 0.00156753", \
            "0.0324827, 0.0272434, 0.031669, 0.0300125, 0.0267038, 0.022027, 0.0151647" \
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
            "0.0439601, 0.0441845, 0.04418, 0.0442136, 0.0441178, 0.0439244, 0.0434003", \
            "0.042172, 0.0441959, 0.0442145, 0.044277, 0.0442069, 0.0440218, 0.043504", \
            "0.043225, 0.0440392, 0.0440789, 0.0441862, 0.0441532, 0.0439982, 0.0435296", \
            "0.0423041, 0.0435948, 0.0437546, 0.04372, 0.0438508, 0.0437392, 0.0433067", \
            "0.0448997, 0.0441201, 0.0436483, 0.0438447, 0.0429197, 0.0427751, 0.0424271", \
            "0.0540632, 0.0534215, 0.0529227, 0.0526049, 0.051081, 0.0491804, 0.0473157", \
            "0.0825378, 0.0772331, 0.083237, 0.0805854, 0.0746582, 0.0729579, 0.0646345" \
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
            "0.00500517, 0.00549555, 0.0055869, 0.00558493, 0.00570693, 0.00587, 0.006064", \
            "0.00376762, 0.00471557, 0.00480563, 0.0047983, 0.00492595, 0.00509158, 0.00542552", \
            "0.00315067, 0.00372856, 0.00383221, 0.00383762, 0.00399266, 0.00418661, 0.00442142", \
            "0.00245304, 0.00284299, 0.00284294, 0.00296781, 0.00318571, 0.0034479, 0.00377875", \
            "0.0029412, 0.00253006, 0.00285058, 0.00272206, 0.00297118, 0.00320238, 0.00350501", \
            "0.0114115, 0.0105534, 0.010111, 0.00999766, 0.00920272, 0.00795186, 0.00667266", \
            "0.0478317, 0.0474949, 0.0467618, 0.0450934, 0.0416008, 0.0353115, 0.0272781" \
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
            "0.0578799, 0.0589554, 0.0590899, 0.0590711, 0.0592699, 0.059274, 0.0592947", \
            "0.0551333, 0.0589014, 0.059099, 0.059138, 0.0593389, 0.0593793, 0.0593353", \
            "0.0570327, 0.0586868, 0.0589144, 0.0590128, 0.0593101, 0.0594401, 0.0593144", \
            "0.0573578, 0.0581806, 0.0582099, 0.0584644, 0.05879, 0.0590084, 0.0590995", \
            "0.0589037, 0.0580683, 0.0585936, 0.0578905, 0.0580467, 0.0580516, 0.0583729", \
            "0.0696171, 0.0641736, 0.0633184, 0.0676512, 0.0661702, 0.0642769, 0.0627468", \
            "0.107862, 0.108195, 0.107436, 0.105743, 0.102275, 0.0957286, 0.0879785" \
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
            "0.175237, 0.186858, 0.214368, 0.277641, 0.425098, 0.778859, 1.63938", \
            "0.177926, 0.189804, 0.217903, 0.282659, 0.432192, 0.787867, 1.64938", \
            "0.188996, 0.200978, 0.229537, 0.296175, 0.449794, 0.809775, 1.67409", \
            "0.235276, 0.246666, 0.274041, 0.339902, 0.49536, 0.860047, 1.72912", \
            "0.367238, 0.381906, 0.41551, 0.488095, 0.639451, 1.00218, 1.87435", \
            "0.623402, 0.646231, 0.698298, 0.810281, 1.03309, 1.44583, 2.30314", \
            "1.18607, 1.22129, 1.30166, 1.47448, 1.8174, 2.4504, 3.56849" \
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
            "0.0853347, 0.0934571, 0.113693, 0.165546, 0.297375, 0.615821, 1.3755", \
            "0.0887037, 0.0963813, 0.116693, 0.169014, 0.300929, 0.619541, 1.37909", \
            "0.102894, 0.110455, 0.129935, 0.181144, 0.312865, 0.631645, 1.39063", \
            "0.136714, 0.146659, 0.169972, 0.218534, 0.346161, 0.663835, 1.42097", \
            "0.160566, 0.175597, 0.210209, 0.285798, 0.437958, 0.746293, 1.48951", \
            "0.132317, 0.154919, 0.206603, 0.317993, 0.543725, 0.979227, 1.79405", \
            "-0.108222, -0.0730995, 0.00655098, 0.177374, 0.516209, 1.1499, 2.31669" \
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
            "0.121011, 0.133975, 0.165458, 0.243069, 0.433111, 0.897368, 2.03159", \
            "0.121078, 0.134002, 0.165541, 0.242969, 0.433093, 0.897311, 2.0316", \
            "0.120554, 0.133619, 0.165455, 0.243183, 0.433098, 0.897323, 2.03161", \
            "0.121084, 0.13332, 0.165441, 0.243058, 0.43307, 0.897393, 2.03161", \
            "0.186068, 0.197252, 0.22255, 0.280689, 0.443873, 0.897387, 2.03157", \
            "0.360781, 0.377655, 0.41582, 0.497022, 0.659974, 1.00934, 2.03725", \
            "0.753559, 0.781276, 0.843971, 0.974137, 1.22224, 1.67262, 2.51806" \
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
            "0.197769, 0.213263, 0.24993, 0.337398, 0.542309, 1.02251, 2.17775", \
            "0.195766, 0.211362, 0.248482, 0.336381, 0.541928, 1.02246, 2.17778", \
            "0.190841, 0.205881, 0.243168, 0.332313, 0.540103, 1.02229, 2.17774", \
            "0.218593, 0.230862, 0.261089, 0.337701, 0.532239, 1.02069, 2.17774", \
            "0.279536, 0.29766, 0.34162, 0.433842, 0.594547, 1.02792, 2.17699", \
            "0.430764, 0.450374, 0.495746, 0.597765, 0.818618, 1.2575, 2.2531", \
            "0.80612, 0.835683, 0.90258, 1.0449, 1.32514, 1.87571, 2.97142" \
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
            "0.232324, 0.240225, 0.259337, 0.304954, 0.412988, 0.670451, 1.2913", \
            "0.238037, 0.245976, 0.265144, 0.310866, 0.419004, 0.676578, 1.29741", \
            "0.254755, 0.262706, 0.282166, 0.328381, 0.437324, 0.695605, 1.31684", \
            "0.301819, 0.310049, 0.329823, 0.37684, 0.487168, 0.747395, 1.37035", \
            "0.451963, 0.460985, 0.481958, 0.529137, 0.637968, 0.89826, 1.52249", \
            "0.75855, 0.77256, 0.805222, 0.879496, 1.0377, 1.34836, 1.96901", \
            "1.36357, 1.38487, 1.4348, 1.54976, 1.79554, 2.28252, 3.17782" \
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
            "0.186573, 0.198579, 0.221921, 0.278017, 0.410944, 0.731645, 1.50829", \
            "0.187997, 0.201771, 0.225374, 0.281716, 0.414904, 0.735804, 1.5125", \
            "0.199876, 0.212202, 0.235813, 0.292906, 0.426831, 0.748128, 1.52496", \
            "0.220904, 0.233652, 0.259067, 0.316319, 0.451701, 0.77378, 1.55117", \
            "0.23582, 0.248866, 0.281022, 0.353967, 0.510618, 0.836107, 1.6107", \
            "0.225163, 0.243476, 0.286187, 0.381535, 0.582747, 0.991508, 1.80934", \
            "0.070191, 0.096762, 0.158793, 0.296588, 0.581633, 1.13503, 2.19609" \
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
            "0.194234, 0.204331, 0.228243, 0.286933, 0.428053, 0.770345, 1.60432", \
            "0.194181, 0.204328, 0.228235, 0.286895, 0.428087, 0.770344, 1.60432", \
            "0.194372, 0.204089, 0.228504, 0.287052, 0.428032, 0.770316, 1.60432", \
            "0.193822, 0.204096, 0.228214, 0.286815, 0.428171, 0.770313, 1.60432", \
            "0.239524, 0.247455, 0.266622, 0.315329, 0.439887, 0.770206, 1.60426", \
            "0.438127, 0.449708, 0.476376, 0.53509, 0.65695, 0.912752, 1.63319", \
            "0.866193, 0.884657, 0.92963, 1.02296, 1.21249, 1.56739, 2.22484" \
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
            "0.236362, 0.249087, 0.280522, 0.358331, 0.550656, 1.02328, 2.17777", \
            "0.236364, 0.249059, 0.280485, 0.358301, 0.55065, 1.02327, 2.17774", \
            "0.236857, 0.249415, 0.280691, 0.358268, 0.550682, 1.02326, 2.17779", \
            "0.256364, 0.266385, 0.294172, 0.366087, 0.552649, 1.02341, 2.17779", \
            "0.359583, 0.371452, 0.398611, 0.454238, 0.609566, 1.04171, 2.17783", \
            "0.551891, 0.563639, 0.592965, 0.665818, 0.84229, 1.24204, 2.25559", \
            "0.994129, 1.00911, 1.04736, 1.13553, 1.34281, 1.81323, 2.85389" \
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
            "0.188962, 0.195414, 0.211309, 0.248253, 0.332334, 0.523622, 0.968127", \
            "0.192069, 0.198595, 0.214521, 0.25136, 0.335512, 0.526792, 0.971349", \
            "0.206982, 0.21377, 0.229513, 0.266444, 0.350693, 0.542062, 0.986393", \
            "0.256983, 0.263392, 0.279185, 0.316028, 0.400205, 0.591792, 1.03653", \
            "0.410043, 0.417221, 0.434193, 0.472413, 0.553311, 0.741524, 1.18555", \
            "0.683108, 0.694271, 0.720342, 0.779914, 0.907488, 1.15929, 1.62375", \
            "1.17608, 1.19261, 1.23139, 1.32116, 1.51627, 1.91078, 2.64641" \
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
            "0.228892, 0.245446, 0.269915, 0.325909, 0.460373, 0.782179, 1.56201", \
            "0.225508, 0.249206, 0.273906, 0.330568, 0.465603, 0.787834, 1.56782", \
            "0.24372, 0.261451, 0.286926, 0.343876, 0.479748, 0.802973, 1.5836", \
            "0.269758, 0.285082, 0.309476, 0.368267, 0.505197, 0.829949, 1.61231", \
            "0.284766, 0.295138, 0.327744, 0.395465, 0.546438, 0.872759, 1.65628", \
            "0.276013, 0.290896, 0.3276, 0.410775, 0.589245, 0.968442, 1.77142", \
            "0.179379, 0.201111, 0.251949, 0.366297, 0.606011, 1.08053, 2.03009" \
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
            "0.199995, 0.207075, 0.224877, 0.266929, 0.366901, 0.605185, 1.18019", \
            "0.199133, 0.205991, 0.224028, 0.266309, 0.366498, 0.605028, 1.18022", \
            "0.196771, 0.204359, 0.222014, 0.264853, 0.365843, 0.60486, 1.18022", \
            "0.189764, 0.196804, 0.215496, 0.259224, 0.363474, 0.604354, 1.1802", \
            "0.252759, 0.259014, 0.271505, 0.30406, 0.388078, 0.607218, 1.17984", \
            "0.468642, 0.477569, 0.498438, 0.543524, 0.636022, 0.816394, 1.26448", \
            "0.949329, 0.964107, 0.997835, 1.07085, 1.21654, 1.48793, 1.98425" \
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
            "0.237023, 0.249314, 0.28057, 0.358221, 0.5507, 1.02327, 2.17782", \
            "0.238056, 0.249674, 0.280821, 0.358357, 0.550724, 1.02328, 2.17779", \
            "0.238485, 0.250489, 0.281482, 0.358812, 0.550733, 1.02326, 2.17777", \
            "0.249381, 0.259379, 0.288357, 0.362421, 0.551715, 1.02333, 2.17776", \
            "0.336879, 0.348229, 0.368953, 0.427873, 0.590606, 1.03344, 2.17782", \
            "0.532832, 0.543504, 0.567424, 0.629267, 0.791434, 1.19249, 2.23936", \
            "0.998903, 1.00967, 1.03615, 1.10393, 1.27507, 1.69824, 2.72397" \
          );
        }
      }
    }
  }
}
