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
  cell ("adx_nand3_1") {
    area : 20.0192;
    cell_leakage_power : 4.91561;
    leakage_power () {
      value : 0.0102992;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.0104047;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.0105102;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.0113064;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.0264496;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.0272137;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.0427212;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 39.186;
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
      capacitance : 0.00659617;
      direction : "input";
      fall_capacitance : 0.00673622;
      max_transition : 1.5;
      rise_capacitance : 0.00645611;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00642936;
      direction : "input";
      fall_capacitance : 0.00660144;
      max_transition : 1.5;
      rise_capacitance : 0.00625728;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.0075285;
      direction : "input";
      fall_capacitance : 0.00768533;
      max_transition : 1.5;
      rise_capacitance : 0.00737167;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C) | (!A&!B&C) | (!A&B&!C) | (!A&B&C) | (A&!B&!C) | (A&!B&C) | (A&B&!C)";
      max_capacitance : 0.146494;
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.000858775, 0.000903231, 0.000998667, 0.00108138, 0.00112376, 0.00118477, 0.00124271", \
            "0.000289557, 0.000396815, 0.000582831, 0.000773257, 0.000913473, 0.0010154, 0.00109671", \
            "-6.85332e-05, 1.38144e-05, 0.000204613, 0.000509312, 0.000751581, 0.000932542, 0.00105501", \
            "-0.000221558, -0.000183384, -6.31274e-05, 0.000213442, 0.00052529, 0.000801344, 0.000978561", \
            "0.00101925, 0.00076165, 0.000809446, 0.000666922, 0.000642062, 0.000828799, 0.000976453", \
            "0.00595501, 0.00580808, 0.00516222, 0.00404231, 0.00288328, 0.00181226, 0.00146473", \
            "0.0200875, 0.0194166, 0.0181831, 0.0157125, 0.0119073, 0.0078487, 0.00489874" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0207947, 0.0207838, 0.0211084, 0.0214996, 0.0215533, 0.02114, 0.0181762", \
            "0.0202837, 0.0205068, 0.0209182, 0.0214863, 0.0217175, 0.0214001, 0.0184671", \
            "0.0197223, 0.0198986, 0.0202768, 0.0209224, 0.0214014, 0.0213373, 0.0185388", \
            "0.0199622, 0.0200201, 0.0201722, 0.020634, 0.0210703, 0.0211756, 0.0184984", \
            "0.0218126, 0.0213538, 0.0216637, 0.0214496, 0.0212052, 0.0210349, 0.0182666", \
            "0.0275442, 0.0262244, 0.0256923, 0.0261897, 0.0250287, 0.0223849, 0.0184689", \
            "0.0410734, 0.0394558, 0.0386972, 0.0368155, 0.0370625, 0.0330028, 0.0288588" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.00116462, 0.00116843, 0.00124138, 0.00123931, 0.00125345, 0.0012695, 0.00131559", \
            "0.000567751, 0.000664193, 0.000753937, 0.000900068, 0.00100597, 0.00108112, 0.0011281", \
            "5.59694e-05, 0.000194414, 0.000411754, 0.000653449, 0.000878558, 0.00102731, 0.00111149", \
            "-0.000224908, -0.000152071, -8.27428e-06, 0.000297787, 0.000624852, 0.000855522, 0.00102592", \
            "0.000157322, 0.000175973, 0.000213359, 0.000331499, 0.000544693, 0.000765621, 0.000971044", \
            "0.0043117, 0.00414763, 0.00375435, 0.00311792, 0.00237154, 0.0017092, 0.00140522", \
            "0.0181436, 0.0176531, 0.0165954, 0.0145033, 0.0112352, 0.007621, 0.00492935" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0317435, 0.0314728, 0.0314956, 0.0315765, 0.0315707, 0.0313819, 0.0278324", \
            "0.0311451, 0.0313357, 0.0314118, 0.0315938, 0.0316632, 0.031478, 0.0279363", \
            "0.0304499, 0.0306614, 0.0307916, 0.0310774, 0.0312821, 0.031211, 0.0277059", \
            "0.0301791, 0.0304412, 0.030513, 0.0307872, 0.0310399, 0.0304887, 0.0276303", \
            "0.0317282, 0.0316502, 0.0314828, 0.0314969, 0.031344, 0.0304886, 0.0275274", \
            "0.0373123, 0.0373165, 0.0369474, 0.0363491, 0.035188, 0.033008, 0.0281149", \
            "0.0529252, 0.0493611, 0.0485828, 0.050551, 0.047766, 0.0434956, 0.039066" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "-0.00107705, -0.000938579, -0.000732208, -0.000594641, -0.000537851, -0.000556711, -0.000519516", \
            "-0.00176711, -0.00165297, -0.00139094, -0.0010636, -0.000859986, -0.000759357, -0.000682997", \
            "-0.00264267, -0.00244631, -0.00213815, -0.0016469, -0.0011958, -0.000922397, -0.000802642", \
            "-0.00360839, -0.0034418, -0.00310082, -0.00248702, -0.00179371, -0.00126372, -0.00098464", \
            "-0.00300265, -0.00297211, -0.00292999, -0.0027463, -0.00227378, -0.00162818, -0.00118278", \
            "0.00214616, 0.00220779, 0.00158529, 0.000913921, 0.000138553, -0.000728554, -0.000853457", \
            "0.0208463, 0.020356, 0.0192328, 0.0169113, 0.0130454, 0.00830083, 0.00465741" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0447546, 0.0442483, 0.0442425, 0.0441933, 0.0445329, 0.0425177, 0.0367722", \
            "0.0436077, 0.0440383, 0.0440436, 0.0440041, 0.04387, 0.0423373, 0.0365826", \
            "0.0428583, 0.0433394, 0.0433447, 0.0433336, 0.0432369, 0.0417209, 0.0323807", \
            "0.0425963, 0.0432338, 0.0432348, 0.0431624, 0.0430565, 0.0415249, 0.0321097", \
            "0.0449757, 0.0448717, 0.0446131, 0.0440857, 0.0436898, 0.0417881, 0.0319911", \
            "0.0526768, 0.0499564, 0.0523901, 0.0513489, 0.0499396, 0.0444164, 0.0273687", \
            "0.0746692, 0.0690488, 0.0681986, 0.0660427, 0.0674296, 0.0613058, 0.0552238" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0528229, 0.0586449, 0.0720294, 0.107196, 0.197683, 0.429538, 1.02663", \
            "0.0555327, 0.0610799, 0.0746613, 0.109869, 0.200655, 0.432674, 1.02982", \
            "0.0626391, 0.068186, 0.0823089, 0.117876, 0.208861, 0.441236, 1.03852", \
            "0.0806173, 0.086648, 0.102004, 0.137325, 0.228417, 0.461143, 1.05863", \
            "0.101392, 0.110821, 0.132835, 0.179986, 0.275345, 0.507446, 1.1048", \
            "0.122015, 0.135446, 0.167078, 0.234666, 0.367715, 0.618002, 1.2129", \
            "0.131733, 0.150548, 0.194791, 0.290746, 0.481053, 0.831108, 1.46984" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0665128, 0.0737224, 0.0901983, 0.131603, 0.234037, 0.495262, 1.16027", \
            "0.0683178, 0.0757625, 0.0926439, 0.13471, 0.237853, 0.499495, 1.16466", \
            "0.0766214, 0.0836552, 0.100333, 0.142541, 0.246629, 0.5093, 1.17502", \
            "0.0991575, 0.105743, 0.12196, 0.163301, 0.267093, 0.53039, 1.19663", \
            "0.13264, 0.142421, 0.165612, 0.215331, 0.31836, 0.580198, 1.24586", \
            "0.18538, 0.198571, 0.229778, 0.29868, 0.437818, 0.701869, 1.36249", \
            "0.275624, 0.29415, 0.337422, 0.430807, 0.619828, 0.982784, 1.67259" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.064562, 0.071895, 0.0913323, 0.141701, 0.268579, 0.594679, 1.435", \
            "0.0642585, 0.0712834, 0.0913289, 0.141558, 0.268533, 0.594697, 1.43502", \
            "0.0629211, 0.0696374, 0.0904946, 0.141144, 0.268485, 0.594688, 1.43503", \
            "0.073425, 0.07942, 0.0961549, 0.141804, 0.268076, 0.59467, 1.43503", \
            "0.0986416, 0.107015, 0.126284, 0.1691, 0.27712, 0.594554, 1.43499", \
            "0.152911, 0.162885, 0.185909, 0.237292, 0.350517, 0.621908, 1.43501", \
            "0.265059, 0.278151, 0.310048, 0.377494, 0.512431, 0.794115, 1.49552" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0630294, 0.0727207, 0.0954623, 0.156627, 0.314526, 0.721375, 1.76992", \
            "0.0628405, 0.0727108, 0.0956016, 0.156653, 0.314541, 0.721362, 1.76991", \
            "0.0626191, 0.0725021, 0.0958937, 0.156835, 0.31451, 0.721405, 1.76989", \
            "0.0723462, 0.0793377, 0.100517, 0.157081, 0.314595, 0.72141, 1.76989", \
            "0.105737, 0.114521, 0.135413, 0.18238, 0.321081, 0.72139, 1.76991", \
            "0.153332, 0.165312, 0.194744, 0.258972, 0.389517, 0.742629, 1.76992", \
            "0.245144, 0.261206, 0.298602, 0.382139, 0.558611, 0.902022, 1.81123" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0800543, 0.084961, 0.0992021, 0.134201, 0.22432, 0.456195, 1.05324", \
            "0.0825619, 0.0874145, 0.101949, 0.137282, 0.227476, 0.459523, 1.05662", \
            "0.089433, 0.09432, 0.109251, 0.145164, 0.235824, 0.468158, 1.0654", \
            "0.099836, 0.105969, 0.121657, 0.158424, 0.249665, 0.482454, 1.07995", \
            "0.114531, 0.122878, 0.141767, 0.184896, 0.28106, 0.513888, 1.11152", \
            "0.125337, 0.137006, 0.164155, 0.223124, 0.342037, 0.589421, 1.18559", \
            "0.1127, 0.128925, 0.16761, 0.2527, 0.421588, 0.734998, 1.36351" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.102036, 0.108199, 0.124466, 0.165222, 0.268306, 0.530864, 1.19396", \
            "0.10446, 0.11084, 0.12717, 0.168191, 0.271562, 0.534264, 1.19737", \
            "0.111802, 0.118362, 0.134758, 0.176236, 0.280159, 0.543268, 1.20651", \
            "0.132846, 0.139405, 0.155659, 0.19696, 0.301004, 0.562218, 1.2279", \
            "0.181886, 0.189566, 0.20819, 0.250578, 0.353009, 0.612736, 1.27775", \
            "0.258449, 0.268894, 0.294125, 0.352985, 0.478438, 0.739424, 1.39617", \
            "0.390343, 0.404058, 0.437464, 0.514986, 0.684594, 1.02707, 1.70774" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0662672, 0.0735367, 0.0928142, 0.141906, 0.26846, 0.5947, 1.43503", \
            "0.0663654, 0.0738665, 0.0928526, 0.141823, 0.268386, 0.594657, 1.43503", \
            "0.0664905, 0.074224, 0.0928892, 0.1417, 0.268334, 0.594588, 1.43501", \
            "0.0735977, 0.079836, 0.0974942, 0.143672, 0.268501, 0.594655, 1.43503", \
            "0.0987605, 0.106212, 0.122379, 0.163275, 0.277048, 0.594774, 1.43503", \
            "0.160482, 0.167291, 0.184482, 0.226377, 0.331357, 0.61611, 1.43502", \
            "0.290849, 0.298766, 0.318069, 0.366473, 0.479323, 0.746511, 1.48048" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.102788, 0.111133, 0.135204, 0.195974, 0.35377, 0.761455, 1.81236", \
            "0.102729, 0.111345, 0.13516, 0.195999, 0.353763, 0.761469, 1.81235", \
            "0.102563, 0.111535, 0.135014, 0.195972, 0.353788, 0.761433, 1.81236", \
            "0.104758, 0.11327, 0.135377, 0.195767, 0.353767, 0.761417, 1.81237", \
            "0.135478, 0.142625, 0.161501, 0.212914, 0.357358, 0.761467, 1.81236", \
            "0.193241, 0.204215, 0.230055, 0.288982, 0.417836, 0.777881, 1.81233", \
            "0.287862, 0.301963, 0.336812, 0.416278, 0.586855, 0.929494, 1.85003" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0980246, 0.103539, 0.118137, 0.153909, 0.244236, 0.476278, 1.07337", \
            "0.10023, 0.105599, 0.120589, 0.156735, 0.247462, 0.479776, 1.07698", \
            "0.106061, 0.11139, 0.126637, 0.163406, 0.255007, 0.487976, 1.08551", \
            "0.114714, 0.121346, 0.136571, 0.173669, 0.266569, 0.500481, 1.09863", \
            "0.128111, 0.134436, 0.151583, 0.191868, 0.286602, 0.520971, 1.11974", \
            "0.134625, 0.14369, 0.165641, 0.215392, 0.323671, 0.566348, 1.16281", \
            "0.118109, 0.131346, 0.162625, 0.231996, 0.372628, 0.655872, 1.27326" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0879546, 0.0926523, 0.104637, 0.134355, 0.207563, 0.384809, 0.834518", \
            "0.0904067, 0.0952488, 0.107214, 0.13701, 0.209313, 0.387448, 0.837117", \
            "0.098327, 0.103201, 0.115236, 0.145123, 0.217543, 0.395611, 0.834748", \
            "0.120345, 0.125076, 0.136988, 0.166644, 0.238969, 0.416844, 0.855664", \
            "0.167527, 0.173518, 0.187527, 0.22012, 0.291424, 0.467791, 0.905346", \
            "0.237548, 0.245239, 0.264179, 0.30861, 0.405602, 0.590773, 1.00702", \
            "0.352917, 0.362999, 0.387539, 0.445464, 0.573901, 0.84141, 1.35153" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0663243, 0.0734565, 0.0927144, 0.141853, 0.268454, 0.594653, 1.43502", \
            "0.066299, 0.0735186, 0.0927646, 0.141819, 0.268377, 0.594652, 1.43503", \
            "0.0665929, 0.0738743, 0.0929002, 0.141763, 0.26829, 0.594592, 1.43501", \
            "0.0690401, 0.0757233, 0.0938471, 0.142392, 0.268522, 0.594678, 1.43503", \
            "0.0872522, 0.0934438, 0.110426, 0.153761, 0.272745, 0.594624, 1.43501", \
            "0.140496, 0.145954, 0.162107, 0.202853, 0.31232, 0.610379, 1.43513", \
            "0.270132, 0.27571, 0.291487, 0.332677, 0.438391, 0.712391, 1.47421" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.099594, 0.10518, 0.121473, 0.16291, 0.270261, 0.548534, 1.26801", \
            "0.0993315, 0.105298, 0.121539, 0.162773, 0.270247, 0.548538, 1.26802", \
            "0.0982036, 0.104902, 0.121287, 0.162517, 0.270146, 0.548468, 1.26803", \
            "0.101309, 0.108021, 0.123143, 0.162634, 0.269806, 0.54853, 1.26803", \
            "0.13585, 0.140456, 0.153441, 0.186887, 0.281136, 0.548437, 1.26801", \
            "0.196486, 0.204302, 0.222872, 0.265897, 0.357444, 0.593024, 1.27195", \
            "0.304426, 0.314832, 0.340101, 0.397423, 0.522744, 0.776945, 1.36559" \
          );
        }
      }
    }
  }
}
