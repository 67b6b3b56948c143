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
  cell ("adx_ha_1") {
    area : 71.3184;
    cell_leakage_power : 58.6316;
    leakage_power () {
      value : 43.3283;
      when : "!A&!B";
    }
    leakage_power () {
      value : 42.924;
      when : "!A&B";
    }
    leakage_power () {
      value : 47.896;
      when : "A&!B";
    }
    leakage_power () {
      value : 100.378;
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
      capacitance : 0.0193624;
      direction : "input";
      fall_capacitance : 0.0200283;
      max_transition : 5.0;
      rise_capacitance : 0.0186964;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.021589;
      direction : "input";
      fall_capacitance : 0.0215475;
      max_transition : 5.0;
      rise_capacitance : 0.0216304;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.341807;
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0441445, 0.0440605, 0.0442957, 0.0446432, 0.0448834, 0.0453635, 0.0459829", \
            "0.0435347, 0.043685, 0.0440608, 0.0444258, 0.0446987, 0.0452816, 0.0456845", \
            "0.041921, 0.0431402, 0.043475, 0.04384, 0.0441952, 0.0450394, 0.0457322", \
            "0.0427674, 0.0433019, 0.0435741, 0.0441534, 0.0451939, 0.0463346, 0.0474957", \
            "0.0476171, 0.043997, 0.048093, 0.0484621, 0.0531878, 0.0557466, 0.0572282", \
            "0.065307, 0.0654976, 0.065404, 0.0654731, 0.0666341, 0.0680174, 0.095467", \
            "0.11433, 0.117116, 0.116684, 0.116317, 0.116306, 0.118439, 0.151675" \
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
            "0.00236645, 0.00281281, 0.00268196, 0.00287628, 0.00300459, 0.00333035, 0.00451256", \
            "0.0016806, 0.00172282, 0.00192997, 0.0021257, 0.00225924, 0.00258381, 0.00442706", \
            "0.000161579, 0.000375717, 0.000559088, 0.000772961, 0.000924773, 0.00130685, 0.00271076", \
            "-0.000325639, -0.000227755, -0.000126575, 5.95335e-05, 0.000267011, 0.000638713, 0.0018154", \
            "0.00305212, 0.00302464, 0.00300276, 0.00313666, 0.00323172, 0.00356488, 0.00490175", \
            "0.0193329, 0.0193191, 0.019066, 0.0187892, 0.0186476, 0.0190759, 0.0202487", \
            "0.073008, 0.0723613, 0.0718391, 0.0710497, 0.0702332, 0.070233, 0.0708257" \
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
            "0.064076, 0.064125, 0.0646203, 0.0651315, 0.0657898, 0.066732, 0.0678438", \
            "0.0618914, 0.0639301, 0.0644174, 0.0649163, 0.0655997, 0.0665918, 0.0674286", \
            "0.0608614, 0.0635254, 0.0640232, 0.0645496, 0.0653378, 0.0664672, 0.0678704", \
            "0.0624091, 0.0635432, 0.0640794, 0.0646069, 0.0657437, 0.0674582, 0.0693262", \
            "0.067479, 0.0682957, 0.0687512, 0.0692334, 0.071848, 0.0757965, 0.0781904", \
            "0.0863808, 0.0869795, 0.0868448, 0.0868568, 0.0874686, 0.0891539, 0.114209", \
            "0.136225, 0.140485, 0.140062, 0.139692, 0.139653, 0.143323, 0.160566" \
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
            "-0.00454781, -0.00444417, -0.00417197, -0.00392344, -0.00368807, -0.00323117, -0.00210969", \
            "-0.0059022, -0.00559547, -0.00532477, -0.00505872, -0.00482209, -0.00432587, -0.00234898", \
            "-0.00808027, -0.00774212, -0.00747533, -0.00721658, -0.00695998, -0.00653643, -0.00498317", \
            "-0.00980266, -0.0096505, -0.00945217, -0.00920924, -0.00892804, -0.00854989, -0.00750691", \
            "-0.00806426, -0.00801942, -0.00791262, -0.00788647, -0.00759367, -0.00715017, -0.0057568", \
            "0.00732516, 0.00732851, 0.00711366, 0.00691154, 0.00710017, 0.00740016, 0.00856252", \
            "0.0633423, 0.0624515, 0.0619414, 0.0611988, 0.0604648, 0.060046, 0.0610145" \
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
            "0.179491, 0.200835, 0.252317, 0.378891, 0.730106, 1.72444, 4.6175", \
            "0.183384, 0.20473, 0.256214, 0.382927, 0.734231, 1.72877, 4.62178", \
            "0.199088, 0.220337, 0.271407, 0.398297, 0.74985, 1.74436, 4.63643", \
            "0.248007, 0.268603, 0.319219, 0.446422, 0.795255, 1.79344, 4.68501", \
            "0.337733, 0.360872, 0.41585, 0.549244, 0.898606, 1.87943, 4.73858", \
            "0.470901, 0.497582, 0.55923, 0.700158, 1.06533, 2.11535, 4.79586", \
            "0.667845, 0.702324, 0.779806, 0.944874, 1.33623, 2.40252, 5.4086" \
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
            "0.153495, 0.172432, 0.217006, 0.324264, 0.622005, 1.49997, 4.10595", \
            "0.156558, 0.175415, 0.220023, 0.327346, 0.625113, 1.50309, 4.10968", \
            "0.170692, 0.189698, 0.234047, 0.34165, 0.639521, 1.51754, 4.12228", \
            "0.215908, 0.234752, 0.279051, 0.386826, 0.685103, 1.56327, 4.16787", \
            "0.294179, 0.315286, 0.363454, 0.476053, 0.777273, 1.65568, 4.26168", \
            "0.408768, 0.435675, 0.494346, 0.617638, 0.927496, 1.81257, 4.41827", \
            "0.567737, 0.603163, 0.682116, 0.836495, 1.17307, 2.0935, 4.71682" \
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
            "0.0473334, 0.0638896, 0.113165, 0.263875, 0.725061, 2.10385, 6.19665", \
            "0.047439, 0.0636154, 0.113036, 0.26389, 0.725069, 2.10385, 6.19673", \
            "0.0470286, 0.0638774, 0.113287, 0.263763, 0.72506, 2.10386, 6.19673", \
            "0.04804, 0.0647059, 0.113918, 0.264208, 0.72514, 2.10384, 6.19665", \
            "0.0580291, 0.076612, 0.125877, 0.27207, 0.726243, 2.10383, 6.19665", \
            "0.077165, 0.0964694, 0.144926, 0.287039, 0.737336, 2.10821, 6.1967", \
            "0.116485, 0.139005, 0.193791, 0.335397, 0.772388, 2.12336, 6.20356" \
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
            "0.0529278, 0.0696732, 0.117625, 0.262877, 0.70912, 2.04866, 6.02778", \
            "0.0529032, 0.0692029, 0.117901, 0.262858, 0.709138, 2.04868, 6.02779", \
            "0.0530513, 0.0700177, 0.117937, 0.262568, 0.709125, 2.0487, 6.02774", \
            "0.05556, 0.0714981, 0.119536, 0.263116, 0.70917, 2.04867, 6.0278", \
            "0.0656972, 0.0843757, 0.130573, 0.271789, 0.711768, 2.0487, 6.02782", \
            "0.0892499, 0.110746, 0.15892, 0.292682, 0.726112, 2.05482, 6.02781", \
            "0.133008, 0.160679, 0.221936, 0.35534, 0.776782, 2.10258, 6.04213" \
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
            "0.214695, 0.236298, 0.288382, 0.417002, 0.770532, 1.77836, 4.68098", \
            "0.217383, 0.239485, 0.291523, 0.420189, 0.77374, 1.78189, 4.68425", \
            "0.233091, 0.25554, 0.307445, 0.43614, 0.789834, 1.79763, 4.67747", \
            "0.285027, 0.306203, 0.357636, 0.486296, 0.840539, 1.84893, 4.73019", \
            "0.40297, 0.425746, 0.479695, 0.611419, 0.966351, 1.96257, 4.85677", \
            "0.586476, 0.613126, 0.67322, 0.811905, 1.17682, 2.22915, 4.98635", \
            "0.899389, 0.932252, 1.00538, 1.16106, 1.5406, 2.60288, 5.66878" \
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
            "0.179341, 0.198732, 0.243953, 0.352506, 0.65089, 1.52908, 4.1353", \
            "0.184057, 0.203399, 0.248604, 0.357122, 0.655537, 1.53372, 4.13942", \
            "0.198661, 0.217818, 0.263061, 0.371537, 0.670087, 1.54807, 4.15299", \
            "0.232361, 0.251551, 0.296363, 0.40506, 0.70383, 1.58215, 4.18754", \
            "0.294852, 0.31686, 0.366842, 0.480484, 0.781222, 1.65981, 4.26579", \
            "0.371445, 0.399477, 0.462128, 0.592288, 0.905753, 1.78908, 4.39483", \
            "0.43915, 0.476338, 0.56009, 0.727314, 1.07799, 2.00466, 4.62793" \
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
            "0.0507086, 0.0669873, 0.11555, 0.265961, 0.726751, 2.10513, 6.19776", \
            "0.0504867, 0.066855, 0.115711, 0.265951, 0.726765, 2.10511, 6.19772", \
            "0.0505181, 0.0675944, 0.116321, 0.265798, 0.726751, 2.10513, 6.19774", \
            "0.050609, 0.0673598, 0.116012, 0.266078, 0.726705, 2.10513, 6.19775", \
            "0.0603037, 0.0762956, 0.125296, 0.270697, 0.72718, 2.10512, 6.19772", \
            "0.0790157, 0.0965197, 0.143679, 0.285184, 0.737356, 2.10847, 6.19802", \
            "0.114697, 0.134215, 0.183876, 0.320711, 0.758024, 2.12093, 6.20422" \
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
            "0.0534098, 0.0709265, 0.118742, 0.263166, 0.70929, 2.04865, 6.02773", \
            "0.0530365, 0.0710221, 0.118525, 0.26327, 0.709273, 2.04866, 6.02777", \
            "0.0541466, 0.0703733, 0.118916, 0.263509, 0.7093, 2.04864, 6.02773", \
            "0.05512, 0.0718075, 0.11968, 0.26351, 0.709368, 2.04866, 6.02774", \
            "0.0654317, 0.0847014, 0.131754, 0.271014, 0.710922, 2.0487, 6.02779", \
            "0.0906517, 0.113543, 0.165866, 0.300373, 0.727324, 2.05268, 6.02776", \
            "0.137307, 0.165531, 0.233232, 0.374975, 0.791816, 2.10706, 6.04091" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.341807;
      max_transition : 5.0;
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
            "0.0517622, 0.0517578, 0.0523189, 0.05326, 0.0497424, 0.0491896, 0.0495131", \
            "0.0516962, 0.0520136, 0.0525178, 0.053036, 0.049828, 0.0492054, 0.0493952", \
            "0.051807, 0.052207, 0.0526421, 0.0532029, 0.049831, 0.0493702, 0.0498258", \
            "0.0516702, 0.051508, 0.0512699, 0.050688, 0.0498386, 0.0496659, 0.0507266", \
            "0.0523179, 0.0523315, 0.0521878, 0.0518896, 0.0517475, 0.0529102, 0.0555925", \
            "0.059135, 0.059203, 0.0590725, 0.0589555, 0.0586576, 0.0800242, 0.0775723", \
            "0.082047, 0.0820064, 0.0819094, 0.0816966, 0.0827453, 0.083405, 0.0881496" \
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
            "0.0259179, 0.0267086, 0.0273011, 0.0285366, 0.0243417, 0.0237283, 0.0239644", \
            "0.0257289, 0.0264378, 0.0282907, 0.0285659, 0.0239671, 0.0234018, 0.0239177", \
            "0.0250732, 0.0256517, 0.0277361, 0.0272765, 0.0231182, 0.022393, 0.0229771", \
            "0.0245189, 0.024296, 0.0240805, 0.0234957, 0.0226204, 0.0218425, 0.0220561", \
            "0.0244537, 0.0246207, 0.0244962, 0.0242009, 0.0235645, 0.0228473, 0.0228521", \
            "0.0307832, 0.0300124, 0.0306859, 0.030762, 0.0308168, 0.0281989, 0.029502", \
            "0.0554701, 0.0553893, 0.055182, 0.0547793, 0.0539901, 0.054294, 0.0542188" \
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
            "0.00236091, 0.00247278, 0.0026471, 0.00284024, 0.00301488, 0.00326547, 0.00407101", \
            "0.00155917, 0.00179058, 0.00206038, 0.00237043, 0.00267226, 0.00306808, 0.0043199", \
            "0.000284698, 0.000515394, 0.000895781, 0.00152468, 0.00212394, 0.0026765, 0.00324011", \
            "-0.000287662, -9.02853e-05, 0.000237366, 0.000917842, 0.00180413, 0.00261037, 0.0035188", \
            "0.00309386, 0.00309531, 0.00300941, 0.00283483, 0.00342645, 0.00430979, 0.00579606", \
            "0.0192627, 0.019076, 0.0182666, 0.016483, 0.0143322, 0.0140243, 0.0136683", \
            "0.0728627, 0.0719027, 0.0702842, 0.0664621, 0.0593714, 0.0510936, 0.0452962" \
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
            "0.0440887, 0.0437286, 0.0438324, 0.0439896, 0.0438021, 0.0416573, 0.0300127", \
            "0.0426155, 0.0435634, 0.0437546, 0.0439455, 0.0438417, 0.0417466, 0.0300867", \
            "0.0427803, 0.043053, 0.043246, 0.0435713, 0.043574, 0.0414635, 0.0298353", \
            "0.042655, 0.0432487, 0.0432831, 0.0433411, 0.043094, 0.0404298, 0.0294369", \
            "0.047911, 0.0478878, 0.0476242, 0.0458584, 0.0451852, 0.0406468, 0.0295369", \
            "0.0652459, 0.0652776, 0.0645669, 0.0623631, 0.0587472, 0.0580039, 0.0300456", \
            "0.115369, 0.116911, 0.115725, 0.112814, 0.106799, 0.0998576, 0.0903384" \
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
            "0.0639456, 0.065107, 0.0657936, 0.0671038, 0.0627533, 0.0619008, 0.0625885", \
            "0.0644933, 0.0652874, 0.0660554, 0.0667598, 0.0626904, 0.061912, 0.0623187", \
            "0.0648214, 0.0653794, 0.066493, 0.0665277, 0.062761, 0.0620442, 0.0629266", \
            "0.0640934, 0.0639162, 0.063677, 0.0630693, 0.0620946, 0.0618107, 0.0630402", \
            "0.0630934, 0.063156, 0.0630413, 0.0627342, 0.0624416, 0.0635938, 0.066699", \
            "0.0699346, 0.069908, 0.069851, 0.0697538, 0.069475, 0.0691122, 0.0880301", \
            "0.0956552, 0.0956054, 0.0954706, 0.0951782, 0.0961779, 0.097167, 0.101329" \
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
            "0.0214219, 0.0218878, 0.0223914, 0.0238253, 0.0218175, 0.0218222, 0.0218816", \
            "0.0209176, 0.0214235, 0.0234831, 0.0239871, 0.0211122, 0.0212883, 0.022107", \
            "0.0200965, 0.0204401, 0.0227164, 0.0225882, 0.020228, 0.0201384, 0.0207336", \
            "0.019619, 0.0196028, 0.0196598, 0.0196993, 0.0196835, 0.0195934, 0.0200716", \
            "0.0199753, 0.020082, 0.0201493, 0.0202263, 0.0202509, 0.0201563, 0.0203182", \
            "0.0267827, 0.0267652, 0.0267199, 0.0267572, 0.0269416, 0.0272595, 0.0268173", \
            "0.0547302, 0.0546032, 0.054302, 0.0537517, 0.052888, 0.0525003, 0.0527676" \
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
            "-0.00451811, -0.00427555, -0.00395678, -0.00369187, -0.0034491, -0.00302011, -0.00245834", \
            "-0.00572112, -0.00537216, -0.00499808, -0.00459346, -0.0042605, -0.0037895, -0.00223534", \
            "-0.00782814, -0.00744659, -0.00700926, -0.00628994, -0.0056175, -0.0050952, -0.00407826", \
            "-0.0096631, -0.00940478, -0.00902944, -0.00818306, -0.00707629, -0.00616571, -0.00532333", \
            "-0.00799029, -0.00806712, -0.0080696, -0.00760493, -0.00673352, -0.00565286, -0.00409874", \
            "0.00727357, 0.00714643, 0.00646563, 0.00494459, 0.00347195, 0.00325098, 0.00310867", \
            "0.0631139, 0.062031, 0.0604678, 0.0567616, 0.0498726, 0.0411926, 0.0357525" \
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
            "0.0640348, 0.0643152, 0.0644257, 0.0644962, 0.0646338, 0.0630892, 0.0526375", \
            "0.0633592, 0.0641297, 0.0642647, 0.0643613, 0.0644411, 0.0622831, 0.0518212", \
            "0.0628655, 0.0637847, 0.0638345, 0.064113, 0.0642392, 0.0620271, 0.0521675", \
            "0.0634312, 0.0639001, 0.0638881, 0.0639519, 0.0639186, 0.061888, 0.050011", \
            "0.0682627, 0.0670452, 0.06604, 0.0669976, 0.0664337, 0.0627324, 0.0501044", \
            "0.086339, 0.086819, 0.0861342, 0.0832593, 0.081052, 0.079547, 0.054796", \
            "0.137864, 0.140332, 0.139232, 0.136386, 0.13, 0.122568, 0.113164" \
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
            "0.530219, 0.545991, 0.586833, 0.707738, 1.05353, 2.08014, 5.02035", \
            "0.534879, 0.549122, 0.590479, 0.713345, 1.05672, 2.08276, 5.02339", \
            "0.547318, 0.560555, 0.601377, 0.720833, 1.06924, 2.09557, 5.03475", \
            "0.58261, 0.596666, 0.637547, 0.756749, 1.10656, 2.12819, 5.07148", \
            "0.651447, 0.666106, 0.708893, 0.831368, 1.18259, 2.19786, 5.11062", \
            "0.723815, 0.739482, 0.784841, 0.912725, 1.27117, 2.23835, 5.1106", \
            "0.71597, 0.733216, 0.782441, 0.919561, 1.29554, 2.35724, 5.44201" \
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
            "0.398432, 0.410239, 0.449534, 0.576403, 0.848766, 1.76032, 4.48024", \
            "0.403022, 0.415157, 0.459598, 0.592193, 0.853401, 1.76495, 4.48475", \
            "0.416387, 0.429161, 0.480329, 0.588087, 0.867416, 1.77859, 4.49802", \
            "0.463086, 0.475143, 0.510673, 0.613145, 0.916389, 1.82754, 4.54682", \
            "0.594777, 0.607867, 0.645114, 0.750734, 1.0566, 1.96763, 4.685", \
            "0.857881, 0.872462, 0.913974, 1.02696, 1.3376, 2.24882, 4.96507", \
            "1.38327, 1.40181, 1.45173, 1.58115, 1.91263, 2.8411, 5.55428" \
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
            "0.321488, 0.339094, 0.394607, 0.579017, 1.0128, 2.4027, 6.53329", \
            "0.321246, 0.339689, 0.403018, 0.57639, 1.01282, 2.40268, 6.53331", \
            "0.321009, 0.340567, 0.401096, 0.57966, 1.01283, 2.40268, 6.53325", \
            "0.32173, 0.33994, 0.393464, 0.54933, 1.01284, 2.40266, 6.53336", \
            "0.324574, 0.343095, 0.397696, 0.556089, 1.01458, 2.40277, 6.5333", \
            "0.293106, 0.311732, 0.366532, 0.525779, 1.00051, 2.39643, 6.53336", \
            "0.316069, 0.334551, 0.388499, 0.544714, 1.00167, 2.38117, 6.52012" \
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
            "0.221575, 0.238598, 0.291801, 0.458244, 0.899144, 2.27242, 6.34982", \
            "0.221563, 0.238769, 0.288617, 0.485517, 0.899145, 2.27242, 6.3499", \
            "0.222013, 0.239769, 0.296303, 0.458546, 0.899097, 2.27242, 6.34982", \
            "0.222088, 0.238701, 0.289102, 0.440507, 0.899122, 2.27239, 6.3498", \
            "0.227582, 0.243855, 0.293398, 0.44279, 0.899462, 2.27243, 6.34983", \
            "0.236721, 0.251952, 0.298117, 0.442426, 0.895253, 2.26971, 6.34979", \
            "0.308267, 0.321275, 0.363833, 0.494409, 0.919506, 2.2709, 6.34332" \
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
            "0.139335, 0.151944, 0.188326, 0.293361, 0.600026, 1.50706, 4.19778", \
            "0.142758, 0.155529, 0.192728, 0.298821, 0.606503, 1.51389, 4.20465", \
            "0.15416, 0.167616, 0.205846, 0.31411, 0.624377, 1.53336, 4.22339", \
            "0.196727, 0.209539, 0.247184, 0.356206, 0.669272, 1.58092, 4.27285", \
            "0.291285, 0.310692, 0.362818, 0.489613, 0.801041, 1.71327, 4.40708", \
            "0.452571, 0.482477, 0.562906, 0.757685, 1.17984, 2.10326, 4.78917", \
            "0.7586, 0.804218, 0.926863, 1.22551, 1.87376, 3.17372, 5.90788" \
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
            "0.111475, 0.123824, 0.159959, 0.265472, 0.575166, 1.47596, 4.09639", \
            "0.113246, 0.126742, 0.163512, 0.270118, 0.580474, 1.48121, 4.10137", \
            "0.126086, 0.138194, 0.175106, 0.282892, 0.594169, 1.49534, 4.11415", \
            "0.16534, 0.179335, 0.214634, 0.320053, 0.629329, 1.5251, 4.15004", \
            "0.213852, 0.234428, 0.290306, 0.426399, 0.737228, 1.61503, 4.23349", \
            "0.26429, 0.294278, 0.374865, 0.573599, 1.02055, 1.98126, 4.46503", \
            "0.261863, 0.308145, 0.43158, 0.729244, 1.38039, 2.75579, 5.59669" \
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
            "0.118068, 0.134353, 0.182374, 0.324167, 0.744986, 1.99404, 5.70134", \
            "0.118001, 0.134219, 0.182305, 0.324157, 0.744974, 1.99403, 5.70139", \
            "0.118411, 0.134546, 0.182212, 0.324064, 0.744996, 1.99402, 5.70139", \
            "0.124127, 0.13873, 0.183016, 0.324025, 0.744974, 1.99404, 5.70138", \
            "0.195617, 0.21137, 0.253927, 0.36585, 0.747633, 1.99406, 5.70132", \
            "0.36814, 0.390182, 0.448741, 0.591648, 0.931628, 2.01693, 5.70128", \
            "0.759265, 0.795525, 0.889682, 1.10807, 1.56852, 2.58363, 5.77489" \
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
            "0.155627, 0.174311, 0.228539, 0.388564, 0.856235, 2.23776, 6.33645", \
            "0.155106, 0.173975, 0.228384, 0.388477, 0.856224, 2.23776, 6.33645", \
            "0.153344, 0.171905, 0.227723, 0.388417, 0.856222, 2.23778, 6.33644", \
            "0.174511, 0.189066, 0.236025, 0.386222, 0.855964, 2.23776, 6.33641", \
            "0.249552, 0.270864, 0.328569, 0.458155, 0.86961, 2.23773, 6.3365", \
            "0.396251, 0.422361, 0.493987, 0.679795, 1.1088, 2.29344, 6.33657", \
            "0.738226, 0.777345, 0.881494, 1.13242, 1.70656, 2.98386, 6.50124" \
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
            "0.601326, 0.61859, 0.660624, 0.781438, 1.12206, 2.1487, 5.09368", \
            "0.609241, 0.625105, 0.666173, 0.785343, 1.12861, 2.15488, 5.10087", \
            "0.624815, 0.639433, 0.679989, 0.800384, 1.1445, 2.17172, 5.11671", \
            "0.650476, 0.664046, 0.704964, 0.823747, 1.1728, 2.19777, 5.14718", \
            "0.698331, 0.713453, 0.756161, 0.87848, 1.23091, 2.25189, 5.17099", \
            "0.784649, 0.80065, 0.846734, 0.975178, 1.32993, 2.3738, 5.18424", \
            "0.820022, 0.837963, 0.890254, 1.03244, 1.41204, 2.46873, 5.54734" \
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
            "0.393667, 0.406953, 0.450921, 0.586188, 0.865168, 1.78445, 4.51226", \
            "0.396891, 0.410415, 0.461152, 0.577255, 0.868567, 1.78757, 4.51565", \
            "0.412438, 0.426937, 0.482763, 0.599228, 0.884324, 1.80298, 4.52947", \
            "0.463583, 0.476853, 0.515661, 0.62438, 0.935716, 1.85474, 4.58189", \
            "0.609553, 0.623411, 0.662475, 0.771597, 1.08386, 2.00318, 4.72924", \
            "0.892427, 0.907716, 0.949946, 1.06356, 1.37772, 2.29794, 5.0246", \
            "1.42809, 1.44666, 1.49753, 1.62462, 1.94918, 2.87495, 5.60221" \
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
            "0.317587, 0.335851, 0.393373, 0.576197, 1.01117, 2.40099, 6.53132", \
            "0.317766, 0.336274, 0.397924, 0.575516, 1.01184, 2.4016, 6.53189", \
            "0.31754, 0.337339, 0.408983, 0.573489, 1.01218, 2.4024, 6.53281", \
            "0.318918, 0.33738, 0.390884, 0.547808, 1.01243, 2.40262, 6.53318", \
            "0.326598, 0.345106, 0.399528, 0.552779, 1.0137, 2.40269, 6.53318", \
            "0.305366, 0.323464, 0.377114, 0.532482, 0.997447, 2.39527, 6.53328", \
            "0.34183, 0.360891, 0.414967, 0.566586, 1.00944, 2.37362, 6.51312" \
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
            "0.181857, 0.198327, 0.249471, 0.431489, 0.858948, 2.23851, 6.33668", \
            "0.181652, 0.198067, 0.254523, 0.406417, 0.858966, 2.23853, 6.33663", \
            "0.182076, 0.198559, 0.253774, 0.415313, 0.85896, 2.23851, 6.33667", \
            "0.18194, 0.198363, 0.247575, 0.398653, 0.858914, 2.23848, 6.33668", \
            "0.18607, 0.201766, 0.250061, 0.399544, 0.859075, 2.2385, 6.33667", \
            "0.218443, 0.231626, 0.274004, 0.412994, 0.862627, 2.23903, 6.33663", \
            "0.308258, 0.320029, 0.354914, 0.472787, 0.892605, 2.24923, 6.33829" \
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
            "0.168867, 0.182001, 0.219383, 0.324843, 0.631612, 1.53879, 4.22949", \
            "0.172988, 0.186553, 0.224518, 0.331084, 0.638857, 1.54622, 4.23707", \
            "0.185855, 0.199331, 0.238226, 0.347314, 0.657697, 1.56642, 4.25581", \
            "0.215508, 0.229084, 0.267851, 0.378493, 0.692776, 1.60496, 4.29821", \
            "0.282776, 0.299877, 0.346782, 0.46868, 0.784655, 1.69893, 4.39385", \
            "0.396115, 0.422318, 0.492732, 0.663896, 1.05001, 1.97861, 4.66742", \
            "0.586715, 0.626287, 0.73358, 0.996506, 1.56791, 2.74403, 5.48069" \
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
            "0.152033, 0.164345, 0.200742, 0.306831, 0.617415, 1.52069, 4.14177", \
            "0.153512, 0.166202, 0.202743, 0.309139, 0.619866, 1.51823, 4.14423", \
            "0.165364, 0.177764, 0.214604, 0.321647, 0.632784, 1.53049, 4.15493", \
            "0.205666, 0.217441, 0.253407, 0.35962, 0.669376, 1.56731, 4.17872", \
            "0.2832, 0.300756, 0.349499, 0.473886, 0.78033, 1.66315, 4.26438", \
            "0.386119, 0.410675, 0.478816, 0.656672, 1.07949, 2.0207, 4.52763", \
            "0.519189, 0.555052, 0.654488, 0.907834, 1.5011, 2.82266, 5.63455" \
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
            "0.118524, 0.134462, 0.182128, 0.324078, 0.744984, 1.99403, 5.70139", \
            "0.118562, 0.134583, 0.182167, 0.324064, 0.744992, 1.99407, 5.70134", \
            "0.11797, 0.134328, 0.182362, 0.324041, 0.74495, 1.99407, 5.70134", \
            "0.122233, 0.137432, 0.182917, 0.324163, 0.744932, 1.99404, 5.70132", \
            "0.180497, 0.193939, 0.234537, 0.353144, 0.749047, 1.99405, 5.70138", \
            "0.353215, 0.369684, 0.41575, 0.540219, 0.88408, 2.01814, 5.70138", \
            "0.748898, 0.774576, 0.844077, 1.01905, 1.42402, 2.44298, 5.77713" \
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
            "0.203427, 0.221242, 0.274206, 0.432006, 0.897112, 2.27235, 6.34987", \
            "0.203323, 0.221169, 0.274331, 0.432114, 0.897145, 2.27236, 6.34988", \
            "0.202101, 0.22017, 0.273882, 0.432008, 0.897186, 2.27237, 6.34988", \
            "0.212342, 0.227931, 0.276538, 0.429483, 0.896951, 2.27236, 6.34988", \
            "0.295746, 0.314569, 0.365627, 0.489962, 0.906605, 2.27228, 6.3498", \
            "0.442791, 0.467609, 0.536256, 0.715848, 1.13274, 2.32389, 6.34983", \
            "0.784957, 0.820319, 0.91664, 1.15707, 1.72631, 2.99789, 6.50913" \
          );
        }
      }
    }
  }
}
