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
  cell ("adx_xnor2_1") {
    area : 53.8016;
    cell_leakage_power : 32.4072;
    leakage_power () {
      value : 19.082;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30.0146;
      when : "!A&B";
    }
    leakage_power () {
      value : 33.5887;
      when : "A&!B";
    }
    leakage_power () {
      value : 46.9435;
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
      capacitance : 0.0155943;
      direction : "input";
      fall_capacitance : 0.0155947;
      rise_capacitance : 0.0155938;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0151972;
      direction : "input";
      fall_capacitance : 0.0151788;
      rise_capacitance : 0.0152156;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (A&B)";
      max_capacitance : 0.0695901;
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0374096, 0.0374869, 0.0374944, 0.0376288, 0.0379074, 0.0382014, 0.0384626", \
            "0.0367659, 0.0370372, 0.0370424, 0.0371766, 0.0374564, 0.0377501, 0.0380116", \
            "0.0358019, 0.036125, 0.0361299, 0.036261, 0.0365403, 0.0368364, 0.037099", \
            "0.0344822, 0.0350359, 0.0350374, 0.0351642, 0.035445, 0.0357433, 0.0360084", \
            "0.0342555, 0.034538, 0.034531, 0.0346466, 0.0349381, 0.0352531, 0.0355254", \
            "0.0376418, 0.0365284, 0.0364912, 0.0364674, 0.0378825, 0.0383764, 0.0386968", \
            "0.0509928, 0.0475432, 0.0473099, 0.0512968, 0.0516207, 0.051683, 0.0520523" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0798242, 0.079836, 0.0796251, 0.0793522, 0.0791496, 0.0790623, 0.0790251", \
            "0.0792318, 0.0794556, 0.0792429, 0.0789707, 0.0787692, 0.0786851, 0.0786533", \
            "0.0787367, 0.078972, 0.0787592, 0.078485, 0.0782865, 0.0782048, 0.0781797", \
            "0.0782353, 0.078504, 0.0782893, 0.0780134, 0.0778143, 0.0777382, 0.0777161", \
            "0.0786304, 0.0786866, 0.0784693, 0.0781854, 0.0779861, 0.0779123, 0.0778838", \
            "0.0825097, 0.0826426, 0.0824307, 0.0820392, 0.0816195, 0.0816326, 0.0816053", \
            "0.0962442, 0.0920524, 0.0920127, 0.0958233, 0.0956912, 0.0954928, 0.0955877" \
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0384734, 0.0384022, 0.0386996, 0.039011, 0.0393379, 0.0396181, 0.0400604", \
            "0.0379899, 0.0380447, 0.0383521, 0.0386627, 0.0389953, 0.0392961, 0.0397993", \
            "0.0375662, 0.0376138, 0.0379623, 0.0382517, 0.0385916, 0.038949, 0.0401076", \
            "0.0373967, 0.0374168, 0.0379962, 0.0382394, 0.0386293, 0.0391722, 0.0411143", \
            "0.0399429, 0.0374351, 0.0398869, 0.0401062, 0.040791, 0.0418144, 0.0457812", \
            "0.0471186, 0.0429639, 0.0429245, 0.0469709, 0.0471979, 0.0474424, 0.0634588", \
            "0.0618855, 0.0656792, 0.0653686, 0.0574777, 0.0599955, 0.0649566, 0.0677146" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.00420018, 0.00420163, 0.0043147, 0.00452447, 0.00476315, 0.00490457, 0.00495721", \
            "0.00385537, 0.00388227, 0.00399588, 0.00420536, 0.00444647, 0.00458889, 0.00463933", \
            "0.00316727, 0.00319306, 0.00330647, 0.00350851, 0.00374934, 0.00389643, 0.00388142", \
            "0.00249879, 0.00251715, 0.00263948, 0.00280343, 0.00302788, 0.00319111, 0.00318191", \
            "0.00359011, 0.00161813, 0.00351819, 0.003494, 0.00362467, 0.00376671, 0.0037558", \
            "0.00957136, 0.0100866, 0.00986871, 0.00913715, 0.00899299, 0.00902847, 0.00857289", \
            "0.0284669, 0.0272843, 0.0269755, 0.027722, 0.0268741, 0.0256028, 0.0253018" \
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0379119, 0.0380038, 0.0380793, 0.0383273, 0.0386526, 0.0389107, 0.0391147", \
            "0.0373002, 0.0375359, 0.0376116, 0.0378597, 0.0381854, 0.0384436, 0.0386479", \
            "0.0366143, 0.0368906, 0.0369665, 0.0372147, 0.0375412, 0.0377996, 0.0380045", \
            "0.0361418, 0.0362626, 0.0363375, 0.036589, 0.0368863, 0.037175, 0.0373817", \
            "0.0362037, 0.0364648, 0.0365388, 0.0367479, 0.0370845, 0.0373844, 0.037596", \
            "0.0403016, 0.0392442, 0.0392502, 0.0404932, 0.0408904, 0.0411619, 0.0414312", \
            "0.0552727, 0.050958, 0.0553901, 0.0555573, 0.0555673, 0.0559058, 0.0562513" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0882559, 0.0883357, 0.0881254, 0.0879217, 0.0877389, 0.0876447, 0.08766", \
            "0.0877149, 0.0881133, 0.0879026, 0.0877002, 0.087518, 0.0874256, 0.0874448", \
            "0.0872933, 0.08775, 0.087538, 0.0873391, 0.087159, 0.0870695, 0.0870957", \
            "0.0867324, 0.0868712, 0.0866593, 0.0864632, 0.0862247, 0.0861956, 0.0862268", \
            "0.0856804, 0.0858299, 0.0856109, 0.085337, 0.0851584, 0.0851061, 0.0851086", \
            "0.0891776, 0.0893164, 0.0890854, 0.0885914, 0.0884071, 0.0882488, 0.0881853", \
            "0.10416, 0.101569, 0.103935, 0.103725, 0.103389, 0.103306, 0.103378" \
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.053934, 0.0537916, 0.0538464, 0.0540469, 0.0544609, 0.0549295, 0.0556162", \
            "0.0530578, 0.0534458, 0.0535022, 0.0537032, 0.0541248, 0.0546134, 0.0553615", \
            "0.0525939, 0.0530867, 0.0531375, 0.0533307, 0.0537666, 0.054312, 0.0552139", \
            "0.0521748, 0.0531492, 0.0531745, 0.0533347, 0.0538241, 0.054537, 0.0558338", \
            "0.0549422, 0.0548735, 0.0548077, 0.0549305, 0.0558772, 0.0570884, 0.0613546", \
            "0.0625981, 0.0564536, 0.0626158, 0.0625065, 0.0627398, 0.0630976, 0.0787264", \
            "0.0772784, 0.0719179, 0.0715829, 0.0712381, 0.0725494, 0.0817249, 0.0842126" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "-0.000793061, -0.0008467, -0.000749035, -0.000537424, -0.000225939, -3.94023e-06, 0.00012647", \
            "-0.00187663, -0.00172884, -0.00163197, -0.00142065, -0.0011068, -0.000884448, -0.000755638", \
            "-0.0034384, -0.00328748, -0.00319204, -0.002987, -0.00267464, -0.00244966, -0.00232121", \
            "-0.00518582, -0.00500552, -0.00492635, -0.00475025, -0.00445116, -0.00421386, -0.00407198", \
            "-0.00507187, -0.00509358, -0.00509918, -0.0050729, -0.00483017, -0.00459106, -0.00453698", \
            "0.000303401, 0.000819615, 0.000130808, -1.65723e-06, 1.69846e-05, 0.000108463, -0.000318538", \
            "0.0196213, 0.0197821, 0.0194837, 0.0190632, 0.018385, 0.0171205, 0.0168826" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "!B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.334561, 0.345562, 0.366718, 0.405839, 0.479138, 0.625879, 0.94537", \
            "0.337104, 0.348082, 0.369149, 0.408288, 0.481582, 0.628323, 0.947759", \
            "0.343322, 0.354329, 0.375415, 0.414522, 0.487801, 0.634531, 0.953937", \
            "0.362426, 0.3734, 0.394448, 0.43357, 0.506848, 0.653591, 0.973021", \
            "0.411767, 0.422687, 0.443766, 0.482878, 0.556231, 0.70303, 1.02247", \
            "0.504138, 0.515013, 0.535989, 0.575104, 0.648776, 0.795847, 1.11532", \
            "0.659555, 0.670587, 0.692048, 0.731745, 0.806054, 0.953719, 1.27323" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.400919, 0.411679, 0.431414, 0.466144, 0.529951, 0.662369, 0.958605", \
            "0.401813, 0.412984, 0.432721, 0.467447, 0.531264, 0.663579, 0.960087", \
            "0.407208, 0.418401, 0.438134, 0.472857, 0.536666, 0.668966, 0.965677", \
            "0.422645, 0.43387, 0.453582, 0.488312, 0.552119, 0.684574, 0.980899", \
            "0.45565, 0.466365, 0.486122, 0.520868, 0.58467, 0.71711, 1.01367", \
            "0.500341, 0.510714, 0.530133, 0.564532, 0.628512, 0.761062, 1.05752", \
            "0.553088, 0.562993, 0.581698, 0.615284, 0.678531, 0.810818, 1.10694" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0398511, 0.0480619, 0.0646635, 0.0994337, 0.175444, 0.350455, 0.761573", \
            "0.0397895, 0.0479437, 0.0646634, 0.0994348, 0.175364, 0.350437, 0.761384", \
            "0.0397402, 0.0480047, 0.0646712, 0.0993976, 0.175429, 0.350383, 0.761269", \
            "0.0397346, 0.0480343, 0.0646755, 0.0994116, 0.175477, 0.350447, 0.761339", \
            "0.0398684, 0.0481741, 0.0648312, 0.0995779, 0.175527, 0.350489, 0.761118", \
            "0.0393546, 0.0477245, 0.0645669, 0.0996572, 0.175912, 0.350799, 0.76133", \
            "0.0408242, 0.049412, 0.0664349, 0.101471, 0.177347, 0.351453, 0.762047" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0530049, 0.0612831, 0.0781607, 0.111405, 0.189417, 0.382708, 0.837812", \
            "0.0529163, 0.0613739, 0.0781419, 0.11178, 0.189556, 0.38305, 0.838904", \
            "0.0528849, 0.0613967, 0.0781559, 0.111433, 0.189768, 0.382962, 0.839271", \
            "0.0530721, 0.0615105, 0.0782729, 0.111761, 0.189576, 0.382394, 0.838117", \
            "0.0531987, 0.0617758, 0.0784643, 0.111914, 0.189813, 0.382401, 0.839268", \
            "0.051578, 0.0599662, 0.0768869, 0.110809, 0.189599, 0.382419, 0.839253", \
            "0.0488122, 0.0570688, 0.073841, 0.108326, 0.188083, 0.382276, 0.838252" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.141911, 0.152656, 0.173424, 0.211907, 0.283951, 0.428387, 0.736972", \
            "0.143729, 0.154412, 0.175202, 0.21365, 0.285717, 0.430186, 0.738767", \
            "0.150137, 0.160772, 0.181418, 0.219797, 0.291838, 0.436367, 0.736614", \
            "0.16906, 0.179427, 0.199716, 0.237793, 0.309912, 0.454652, 0.754873", \
            "0.202951, 0.213662, 0.23514, 0.274766, 0.347927, 0.493229, 0.792721", \
            "0.248271, 0.259176, 0.280337, 0.32025, 0.396404, 0.549433, 0.847892", \
            "0.31143, 0.324117, 0.34776, 0.39037, 0.469366, 0.623201, 0.949447" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.133248, 0.141981, 0.158931, 0.190903, 0.253159, 0.385057, 0.68145", \
            "0.135616, 0.144347, 0.161296, 0.193283, 0.255496, 0.387431, 0.683438", \
            "0.14192, 0.150645, 0.167574, 0.199537, 0.261741, 0.393564, 0.689736", \
            "0.160716, 0.169406, 0.186248, 0.218038, 0.280241, 0.412276, 0.708731", \
            "0.202812, 0.211704, 0.22889, 0.261359, 0.323823, 0.455902, 0.752354", \
            "0.265184, 0.275088, 0.293831, 0.328142, 0.392988, 0.527351, 0.82472", \
            "0.356534, 0.368472, 0.390901, 0.430699, 0.501274, 0.64083, 0.943696" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0351942, 0.0433722, 0.060174, 0.0954912, 0.172491, 0.348601, 0.760611", \
            "0.0351433, 0.0432906, 0.0601626, 0.0954127, 0.172552, 0.348463, 0.760557", \
            "0.0350814, 0.0432397, 0.0600802, 0.0954825, 0.172523, 0.348636, 0.76023", \
            "0.0348643, 0.0431238, 0.0600876, 0.0954723, 0.172623, 0.348424, 0.76075", \
            "0.0387562, 0.0475265, 0.0654307, 0.100224, 0.174976, 0.349469, 0.760779", \
            "0.0432806, 0.0516433, 0.0688405, 0.104808, 0.183202, 0.359843, 0.766716", \
            "0.0567271, 0.0653412, 0.0823273, 0.116724, 0.192159, 0.365009, 0.775321" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0363764, 0.0446008, 0.0616168, 0.098016, 0.182041, 0.379851, 0.838121", \
            "0.0363823, 0.0446819, 0.0615959, 0.098194, 0.18178, 0.379851, 0.836203", \
            "0.036333, 0.0446738, 0.0616197, 0.0980957, 0.181803, 0.379256, 0.83728", \
            "0.0363163, 0.0445743, 0.061597, 0.0981876, 0.182096, 0.379395, 0.837417", \
            "0.0391212, 0.0476554, 0.0653151, 0.101345, 0.183305, 0.380124, 0.836729", \
            "0.0476815, 0.0562307, 0.0738101, 0.109639, 0.19103, 0.384565, 0.837884", \
            "0.0627747, 0.0725721, 0.0920106, 0.128787, 0.208115, 0.39903, 0.849682" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "!A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.32234, 0.333054, 0.353864, 0.392516, 0.465217, 0.611233, 0.929869", \
            "0.325013, 0.335684, 0.356506, 0.395162, 0.467855, 0.613855, 0.932547", \
            "0.333098, 0.343782, 0.364598, 0.403258, 0.475949, 0.621972, 0.9407", \
            "0.355131, 0.365791, 0.38657, 0.425257, 0.497952, 0.643972, 0.962735", \
            "0.410113, 0.420794, 0.441603, 0.480224, 0.552925, 0.698954, 1.0177", \
            "0.514032, 0.524722, 0.545588, 0.584336, 0.65728, 0.80353, 1.1224", \
            "0.679218, 0.690211, 0.711546, 0.751041, 0.824928, 0.97191, 1.2904" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.434868, 0.445887, 0.465574, 0.500399, 0.564271, 0.696774, 0.99345", \
            "0.437932, 0.449463, 0.469178, 0.504016, 0.56791, 0.700442, 0.997248", \
            "0.445107, 0.456703, 0.476419, 0.511269, 0.575187, 0.707747, 1.00431", \
            "0.456867, 0.468068, 0.487779, 0.52267, 0.586498, 0.719186, 1.01584", \
            "0.477022, 0.488248, 0.507952, 0.542708, 0.606636, 0.739298, 1.03591", \
            "0.519253, 0.529701, 0.54915, 0.583771, 0.64771, 0.780307, 1.07651", \
            "0.580764, 0.590813, 0.609616, 0.643232, 0.706403, 0.838714, 1.13526" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0369112, 0.0451726, 0.0620193, 0.0970816, 0.173619, 0.349129, 0.760283", \
            "0.0369078, 0.0452045, 0.0620233, 0.0971045, 0.173625, 0.349129, 0.760128", \
            "0.036898, 0.045203, 0.0619904, 0.0970684, 0.173629, 0.348772, 0.759993", \
            "0.0369225, 0.0452038, 0.0620725, 0.0970879, 0.173639, 0.348908, 0.759897", \
            "0.037007, 0.0452256, 0.062125, 0.0971562, 0.173575, 0.349085, 0.760007", \
            "0.037779, 0.0460414, 0.062883, 0.0978919, 0.174304, 0.349409, 0.75982", \
            "0.0404435, 0.0489103, 0.065879, 0.100767, 0.176363, 0.349863, 0.760167" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.052886, 0.0613902, 0.0781422, 0.111685, 0.189598, 0.382281, 0.8391", \
            "0.0527249, 0.0614277, 0.0780763, 0.111551, 0.189701, 0.382474, 0.839132", \
            "0.0529988, 0.0612959, 0.0781104, 0.111589, 0.189704, 0.382335, 0.838014", \
            "0.0529794, 0.0612336, 0.0781807, 0.11171, 0.189698, 0.382682, 0.838029", \
            "0.053153, 0.0616657, 0.0782592, 0.111584, 0.189812, 0.382485, 0.838243", \
            "0.0513563, 0.0601511, 0.0771902, 0.110764, 0.189561, 0.382703, 0.838055", \
            "0.0495921, 0.0577019, 0.0747312, 0.108787, 0.18835, 0.382136, 0.838306" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.167261, 0.178188, 0.199333, 0.238451, 0.311585, 0.457155, 0.766424", \
            "0.169127, 0.180128, 0.201194, 0.240331, 0.313464, 0.45904, 0.768253", \
            "0.175596, 0.186523, 0.207621, 0.246712, 0.319843, 0.465443, 0.774698", \
            "0.194233, 0.205155, 0.225999, 0.26488, 0.33797, 0.48367, 0.793256", \
            "0.237038, 0.248253, 0.269286, 0.308139, 0.381358, 0.527327, 0.828707", \
            "0.298426, 0.309704, 0.331188, 0.371396, 0.447538, 0.599793, 0.900314", \
            "0.395062, 0.407652, 0.430911, 0.472799, 0.550342, 0.702827, 1.02884" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.147291, 0.156018, 0.172965, 0.204953, 0.267195, 0.399127, 0.695281", \
            "0.150399, 0.159118, 0.176065, 0.208064, 0.270297, 0.402241, 0.698425", \
            "0.15643, 0.165145, 0.182076, 0.214051, 0.276305, 0.408256, 0.704642", \
            "0.168859, 0.177556, 0.194429, 0.22628, 0.288523, 0.42039, 0.716852", \
            "0.196949, 0.205998, 0.223415, 0.25597, 0.318613, 0.450742, 0.747333", \
            "0.241267, 0.2515, 0.271052, 0.306708, 0.37287, 0.507378, 0.804476", \
            "0.298117, 0.31058, 0.333943, 0.375865, 0.449891, 0.592599, 0.896918" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0386796, 0.0468237, 0.063495, 0.0983033, 0.174772, 0.350235, 0.761001", \
            "0.0386855, 0.0468063, 0.0634664, 0.0983291, 0.174719, 0.350229, 0.761459", \
            "0.0386303, 0.0467953, 0.0634704, 0.0983378, 0.174646, 0.350252, 0.761547", \
            "0.0383856, 0.0466726, 0.0634312, 0.0983394, 0.174732, 0.350202, 0.761491", \
            "0.0414412, 0.0498144, 0.0662154, 0.100096, 0.175775, 0.350465, 0.761557", \
            "0.0455383, 0.0537993, 0.0708065, 0.106301, 0.183834, 0.358442, 0.765064", \
            "0.0574111, 0.0657691, 0.0818733, 0.115312, 0.189768, 0.363395, 0.774107" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0364135, 0.0446608, 0.0616566, 0.098176, 0.181792, 0.379085, 0.837117", \
            "0.0363296, 0.0446355, 0.0616149, 0.0981778, 0.181788, 0.379029, 0.837242", \
            "0.0364184, 0.0446451, 0.0616209, 0.0981007, 0.181754, 0.379055, 0.838086", \
            "0.0363596, 0.0446938, 0.06161, 0.0982568, 0.18204, 0.379257, 0.837748", \
            "0.039239, 0.0477331, 0.0650794, 0.100904, 0.183138, 0.380129, 0.83734", \
            "0.047222, 0.0568054, 0.0750784, 0.1114, 0.192126, 0.384686, 0.838844", \
            "0.0633199, 0.0735606, 0.0943386, 0.133067, 0.213361, 0.403186, 0.849894" \
          );
        }
      }
    }
  }
}
