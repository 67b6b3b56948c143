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
  cell ("adx_xor2_1") {
    area : 46.2944;
    cell_footprint : "adx_xor2";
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
      capacitance : 0.0155505;
      direction : "input";
      fall_capacitance : 0.0154169;
      rise_capacitance : 0.0156841;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0173251;
      direction : "input";
      fall_capacitance : 0.0173163;
      rise_capacitance : 0.0173338;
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
            "0.0681458, 0.0680319, 0.0677844, 0.0672804, 0.0664074, 0.065261, 0.0641933", \
            "0.0678235, 0.0677141, 0.0674714, 0.0669793, 0.0661215, 0.0649886, 0.0639331", \
            "0.0674464, 0.0673382, 0.0670997, 0.0666172, 0.0657882, 0.0646746, 0.0636191", \
            "0.0670722, 0.0669784, 0.0667662, 0.0663395, 0.0655755, 0.0645307, 0.0634882", \
            "0.0673969, 0.0673355, 0.0671994, 0.0669054, 0.0663394, 0.0654716, 0.0644953", \
            "0.0716635, 0.0716294, 0.0715506, 0.0713774, 0.071036, 0.0704071, 0.069549", \
            "0.0859133, 0.0858795, 0.0858103, 0.085666, 0.0853965, 0.0849555, 0.0842568" \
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
            "0.0364463, 0.0363891, 0.0362411, 0.035859, 0.0350117, 0.0337049, 0.0324191", \
            "0.0359466, 0.0358891, 0.0357403, 0.0353585, 0.0345205, 0.0332276, 0.0319525", \
            "0.0350247, 0.0349645, 0.0348153, 0.0344383, 0.0336208, 0.0323586, 0.0310986", \
            "0.0339393, 0.0338823, 0.0337427, 0.0334078, 0.0326888, 0.0315343, 0.0303082", \
            "0.0334734, 0.0334382, 0.0333547, 0.0331614, 0.0327289, 0.0318989, 0.0308124", \
            "0.0368637, 0.0368405, 0.0367945, 0.0366943, 0.0364888, 0.0360292, 0.0352029", \
            "0.0506753, 0.0506232, 0.0505188, 0.0503269, 0.0500313, 0.0496244, 0.0490012" \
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
            "-0.00664691, -0.00655149, -0.00638176, -0.00615281, -0.00594031, -0.00580518, -0.00573568", \
            "-0.00695373, -0.00683097, -0.00660307, -0.00626533, -0.00590155, -0.00562591, -0.00546773", \
            "-0.00761055, -0.00747044, -0.00718919, -0.00672017, -0.00613419, -0.00561461, -0.00528055", \
            "-0.00823265, -0.00811981, -0.00788005, -0.0074175, -0.00670331, -0.00592997, -0.00534669", \
            "-0.00753817, -0.0075261, -0.00748227, -0.00732863, -0.00692816, -0.00625125, -0.00554467", \
            "-0.00241942, -0.00258921, -0.00292954, -0.00351209, -0.00423981, -0.00475418, -0.00483993", \
            "0.0136536, 0.0132701, 0.0124492, 0.0108233, 0.00805845, 0.00443457, 0.00104371" \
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
            "0.0403555, 0.0404448, 0.0405982, 0.0408074, 0.0410183, 0.0411863, 0.0412959", \
            "0.03999, 0.0401003, 0.0403035, 0.040607, 0.0409398, 0.0412078, 0.0413781", \
            "0.0396544, 0.0397523, 0.0399482, 0.0402833, 0.0407159, 0.0411114, 0.0413775", \
            "0.0399127, 0.039951, 0.0400462, 0.0402432, 0.0405847, 0.0409971, 0.0413329", \
            "0.0421185, 0.0420574, 0.0419502, 0.0417806, 0.041613, 0.0415619, 0.0416243", \
            "0.0490403, 0.0488679, 0.0485139, 0.0478327, 0.0467137, 0.0452865, 0.0439578", \
            "0.066781, 0.066508, 0.06591, 0.0646686, 0.0623627, 0.0587008, 0.0540265" \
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
            "0.0814903, 0.0813941, 0.081177, 0.0807167, 0.0798598, 0.0786356, 0.0774153", \
            "0.0810917, 0.0809982, 0.0807883, 0.080339, 0.0795002, 0.078295, 0.0770929", \
            "0.0805232, 0.0804315, 0.0802255, 0.0797965, 0.0789947, 0.0778281, 0.0766536", \
            "0.0794685, 0.0793853, 0.0792012, 0.0788136, 0.0781053, 0.0770804, 0.0760233", \
            "0.0790488, 0.0789987, 0.0788785, 0.0786257, 0.0781374, 0.0773832, 0.0765256", \
            "0.0854928, 0.0854671, 0.0854047, 0.0852584, 0.0849727, 0.0844499, 0.083717", \
            "0.107536, 0.107515, 0.107457, 0.107328, 0.107124, 0.106748, 0.106153" \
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
            "0.0345835, 0.0346195, 0.0346865, 0.0347806, 0.0348568, 0.034875, 0.0348597", \
            "0.0339872, 0.0340233, 0.0340925, 0.0341906, 0.0342711, 0.0342891, 0.0342694", \
            "0.0331985, 0.0332344, 0.0333039, 0.0334057, 0.0334951, 0.0335161, 0.0334882", \
            "0.0325508, 0.0325825, 0.0326455, 0.032748, 0.0328596, 0.0329117, 0.0328922", \
            "0.0333595, 0.033381, 0.0334301, 0.033521, 0.0336604, 0.0337844, 0.0338232", \
            "0.039725, 0.0397309, 0.0397468, 0.0397893, 0.0398797, 0.0400147, 0.0401103", \
            "0.061023, 0.0609769, 0.0608875, 0.0607392, 0.0605666, 0.0604534, 0.0604281" \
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
            "-0.0147228, -0.0145903, -0.0143478, -0.0140095, -0.0136933, -0.0134681, -0.0133139", \
            "-0.0156394, -0.0154837, -0.0151908, -0.0147544, -0.0142975, -0.0139412, -0.0137039", \
            "-0.0172536, -0.0170811, -0.0167374, -0.0161685, -0.0154756, -0.0148698, -0.0144561", \
            "-0.0190028, -0.0188589, -0.0185482, -0.0179644, -0.0170847, -0.016157, -0.0154572", \
            "-0.0192832, -0.019231, -0.0191011, -0.0188014, -0.0181905, -0.0172874, -0.0163965", \
            "-0.0147181, -0.0148499, -0.0151066, -0.0155428, -0.016045, -0.0162949, -0.0161631", \
            "0.00186405, 0.00150971, 0.000748563, -0.000764154, -0.00336561, -0.00681989, -0.0101138" \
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
            "0.0564572, 0.0564786, 0.0565209, 0.05659, 0.0566832, 0.05679, 0.0568974", \
            "0.0561112, 0.0561454, 0.0562114, 0.0563181, 0.0564559, 0.0565999, 0.0567301", \
            "0.0557685, 0.0558074, 0.0558879, 0.056027, 0.0562192, 0.0564216, 0.0565947", \
            "0.0559632, 0.0559739, 0.0560023, 0.0560687, 0.0561957, 0.0563719, 0.0565469", \
            "0.0580946, 0.0580313, 0.0579005, 0.0576745, 0.057374, 0.0570955, 0.0569319", \
            "0.0652593, 0.0650919, 0.0647328, 0.0640221, 0.0627958, 0.0611396, 0.0594964", \
            "0.0840765, 0.0838064, 0.0832079, 0.0819505, 0.0795185, 0.0755089, 0.0702639" \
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
            "0.282627, 0.286855, 0.296749, 0.319087, 0.370165, 0.486931, 0.757336", \
            "0.284531, 0.288754, 0.298649, 0.32108, 0.372173, 0.489022, 0.75947", \
            "0.290822, 0.295142, 0.30502, 0.327581, 0.37875, 0.495683, 0.766133", \
            "0.307885, 0.31227, 0.322214, 0.344976, 0.396496, 0.513674, 0.784174", \
            "0.342182, 0.346747, 0.357208, 0.380711, 0.433211, 0.551262, 0.822046", \
            "0.387341, 0.392148, 0.403194, 0.427465, 0.481118, 0.60079, 0.873303", \
            "0.432732, 0.437878, 0.4496, 0.475538, 0.532159, 0.655212, 0.929058" \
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
            "0.267971, 0.273098, 0.284614, 0.310413, 0.368586, 0.502751, 0.818869", \
            "0.270152, 0.275246, 0.286747, 0.312586, 0.370755, 0.504998, 0.820978", \
            "0.276033, 0.28113, 0.292755, 0.318579, 0.376843, 0.511218, 0.827212", \
            "0.295028, 0.300051, 0.311729, 0.337776, 0.396361, 0.531287, 0.847632", \
            "0.344253, 0.349542, 0.361457, 0.388199, 0.448055, 0.58442, 0.901217", \
            "0.439428, 0.444924, 0.457253, 0.484723, 0.544873, 0.683619, 1.00165", \
            "0.600014, 0.606238, 0.620154, 0.65054, 0.715621, 0.856945, 1.17358" \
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
            "0.156885, 0.162625, 0.175475, 0.205023, 0.272384, 0.428246, 0.794366", \
            "0.156863, 0.162429, 0.175343, 0.205018, 0.272251, 0.428069, 0.794389", \
            "0.157057, 0.162601, 0.175668, 0.205028, 0.272315, 0.428248, 0.794372", \
            "0.157342, 0.162803, 0.17572, 0.205214, 0.272517, 0.428098, 0.794372", \
            "0.161688, 0.167281, 0.17953, 0.208176, 0.274365, 0.429015, 0.794145", \
            "0.150338, 0.155994, 0.169351, 0.199835, 0.270026, 0.427914, 0.795392", \
            "0.150508, 0.1561, 0.168986, 0.198307, 0.264848, 0.419739, 0.788207" \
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
            "0.142545, 0.149441, 0.165474, 0.203191, 0.291741, 0.499706, 0.984752", \
            "0.142572, 0.14948, 0.165472, 0.20329, 0.291421, 0.499411, 0.984386", \
            "0.142506, 0.149385, 0.165627, 0.20314, 0.291839, 0.499687, 0.984906", \
            "0.142903, 0.149643, 0.165707, 0.203493, 0.291895, 0.498992, 0.984826", \
            "0.144802, 0.151661, 0.167381, 0.204525, 0.292375, 0.499905, 0.984433", \
            "0.14535, 0.151901, 0.167543, 0.204721, 0.29172, 0.499151, 0.984824", \
            "0.159494, 0.165687, 0.180095, 0.213759, 0.29571, 0.496075, 0.978695" \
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
            "0.0875289, 0.0924194, 0.103583, 0.128442, 0.18455, 0.312549, 0.607373", \
            "0.0899865, 0.0949849, 0.106322, 0.13168, 0.18838, 0.316949, 0.612193", \
            "0.0964747, 0.101568, 0.113113, 0.138932, 0.196534, 0.326056, 0.622008", \
            "0.115546, 0.120432, 0.131755, 0.157523, 0.215598, 0.34612, 0.643073", \
            "0.153693, 0.160325, 0.17478, 0.204918, 0.264181, 0.394239, 0.691497", \
            "0.20624, 0.21543, 0.235964, 0.278882, 0.361841, 0.513133, 0.808488", \
            "0.282085, 0.295689, 0.324522, 0.384802, 0.5028, 0.715821, 1.08477" \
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
            "0.076174, 0.0814057, 0.0935931, 0.120969, 0.182908, 0.323514, 0.646248", \
            "0.077805, 0.0833061, 0.095357, 0.123267, 0.185675, 0.326653, 0.649627", \
            "0.0843979, 0.0896177, 0.101711, 0.129481, 0.192204, 0.333786, 0.657361", \
            "0.104529, 0.109323, 0.120447, 0.146922, 0.208905, 0.350313, 0.674289", \
            "0.13093, 0.138073, 0.153913, 0.18722, 0.252705, 0.392058, 0.714709", \
            "0.165938, 0.175302, 0.196005, 0.239769, 0.327828, 0.493784, 0.8147", \
            "0.209623, 0.222671, 0.251273, 0.310779, 0.426889, 0.646157, 1.04645" \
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
            "0.0731683, 0.0794187, 0.0938247, 0.127071, 0.203759, 0.3812, 0.792123", \
            "0.0730989, 0.079416, 0.0938733, 0.127079, 0.203655, 0.381226, 0.792172", \
            "0.0729571, 0.0791255, 0.0938295, 0.127038, 0.203827, 0.381296, 0.792001", \
            "0.0749423, 0.0806889, 0.0942736, 0.126788, 0.203635, 0.38121, 0.792142", \
            "0.103977, 0.109767, 0.122122, 0.148201, 0.213188, 0.381097, 0.792325", \
            "0.165029, 0.172062, 0.187266, 0.21979, 0.286461, 0.427239, 0.798321", \
            "0.285675, 0.295266, 0.317032, 0.361054, 0.445613, 0.604703, 0.928813" \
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
            "0.102058, 0.109917, 0.12761, 0.168486, 0.261412, 0.474631, 0.965229", \
            "0.101714, 0.109505, 0.127323, 0.168538, 0.261499, 0.474181, 0.96546", \
            "0.100095, 0.108296, 0.126294, 0.16789, 0.261355, 0.474336, 0.966472", \
            "0.107893, 0.114942, 0.13039, 0.16801, 0.259945, 0.474087, 0.965563", \
            "0.145824, 0.154144, 0.168161, 0.198876, 0.277184, 0.474941, 0.965848", \
            "0.191967, 0.201216, 0.221908, 0.26682, 0.359192, 0.533967, 0.97825", \
            "0.299882, 0.311656, 0.335627, 0.387444, 0.4956, 0.71183, 1.1256" \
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
            "0.318397, 0.322664, 0.332603, 0.35507, 0.406007, 0.522367, 0.792061", \
            "0.321042, 0.325391, 0.335305, 0.35788, 0.40889, 0.525371, 0.795234", \
            "0.327341, 0.331718, 0.341635, 0.364235, 0.415422, 0.532052, 0.801997", \
            "0.33721, 0.341682, 0.351682, 0.374538, 0.426154, 0.543315, 0.813748", \
            "0.356462, 0.361056, 0.371478, 0.395018, 0.447735, 0.566112, 0.837335", \
            "0.400346, 0.405181, 0.416162, 0.440631, 0.493994, 0.61311, 0.885507", \
            "0.470031, 0.475371, 0.487537, 0.514512, 0.572448, 0.696517, 0.969036" \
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
            "0.210842, 0.216217, 0.228478, 0.255861, 0.317304, 0.457056, 0.779255", \
            "0.213527, 0.218989, 0.2312, 0.258596, 0.320064, 0.459847, 0.781955", \
            "0.221692, 0.227221, 0.239468, 0.266859, 0.328367, 0.468274, 0.790524", \
            "0.243952, 0.249391, 0.26158, 0.289024, 0.350632, 0.490629, 0.812855", \
            "0.294159, 0.299573, 0.311782, 0.339334, 0.401081, 0.54138, 0.86373", \
            "0.371436, 0.377095, 0.389707, 0.417692, 0.479731, 0.620307, 0.94312", \
            "0.484652, 0.490858, 0.504561, 0.534159, 0.597863, 0.739228, 1.06229" \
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
            "0.155029, 0.160796, 0.173806, 0.203417, 0.271178, 0.427552, 0.793754", \
            "0.15509, 0.160693, 0.173741, 0.203502, 0.271256, 0.427755, 0.793739", \
            "0.155111, 0.160824, 0.173896, 0.203484, 0.271269, 0.427741, 0.794039", \
            "0.155657, 0.161362, 0.174356, 0.203901, 0.271522, 0.42767, 0.794114", \
            "0.159808, 0.165382, 0.177851, 0.20683, 0.273385, 0.428658, 0.794442", \
            "0.151916, 0.157626, 0.170977, 0.200813, 0.269394, 0.426094, 0.794675", \
            "0.155501, 0.161006, 0.173877, 0.203198, 0.268908, 0.421665, 0.786156" \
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
            "0.111137, 0.118224, 0.134567, 0.172951, 0.262804, 0.474559, 0.966515", \
            "0.111272, 0.118244, 0.134559, 0.17293, 0.26287, 0.474537, 0.965863", \
            "0.111226, 0.118121, 0.134485, 0.172923, 0.262987, 0.473955, 0.966421", \
            "0.111319, 0.118086, 0.134569, 0.172893, 0.26286, 0.474434, 0.965211", \
            "0.112407, 0.119366, 0.1355, 0.173526, 0.263345, 0.474426, 0.96559", \
            "0.119569, 0.126019, 0.140926, 0.177231, 0.265241, 0.475536, 0.966804", \
            "0.141622, 0.147294, 0.160305, 0.193054, 0.275492, 0.479471, 0.967641" \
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
            "0.102938, 0.107942, 0.119253, 0.144355, 0.200551, 0.328538, 0.623433", \
            "0.106146, 0.111242, 0.122725, 0.148235, 0.205008, 0.333523, 0.628721", \
            "0.112194, 0.117348, 0.129068, 0.155147, 0.212892, 0.342399, 0.638385", \
            "0.124493, 0.129594, 0.141225, 0.167457, 0.225985, 0.356893, 0.653887", \
            "0.149206, 0.155169, 0.168432, 0.19706, 0.257333, 0.388403, 0.686295", \
            "0.184831, 0.193027, 0.210952, 0.248372, 0.322336, 0.466657, 0.765133", \
            "0.227325, 0.238934, 0.264416, 0.317517, 0.420775, 0.608952, 0.951238" \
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
            "0.0971155, 0.102227, 0.113817, 0.140444, 0.201411, 0.341364, 0.663204", \
            "0.0988697, 0.104071, 0.115822, 0.142603, 0.203788, 0.343782, 0.665922", \
            "0.105367, 0.110573, 0.122382, 0.149301, 0.210657, 0.350998, 0.673192", \
            "0.124516, 0.12943, 0.140781, 0.167311, 0.228164, 0.368271, 0.690585", \
            "0.162723, 0.168935, 0.182783, 0.212578, 0.27325, 0.411099, 0.731913", \
            "0.215513, 0.223454, 0.241306, 0.280038, 0.360558, 0.517181, 0.833253", \
            "0.296583, 0.307059, 0.330286, 0.380543, 0.483575, 0.687847, 1.07275" \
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
            "0.0733246, 0.0795583, 0.0939345, 0.127104, 0.203649, 0.381409, 0.791895", \
            "0.0732708, 0.0794847, 0.0939205, 0.127018, 0.203676, 0.381372, 0.792149", \
            "0.0732335, 0.079525, 0.0938879, 0.127023, 0.203893, 0.381343, 0.792118", \
            "0.0747895, 0.080679, 0.0944911, 0.127083, 0.203778, 0.381232, 0.792341", \
            "0.0965378, 0.10183, 0.113987, 0.14142, 0.210862, 0.382143, 0.792265", \
            "0.15605, 0.162207, 0.174762, 0.202356, 0.265654, 0.413639, 0.798866", \
            "0.280623, 0.288538, 0.304025, 0.338885, 0.40987, 0.55754, 0.890982" \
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
            "0.128831, 0.136379, 0.153487, 0.19335, 0.285852, 0.498034, 0.986207", \
            "0.128903, 0.136298, 0.153436, 0.193737, 0.286033, 0.497783, 0.98544", \
            "0.128181, 0.135742, 0.153033, 0.193606, 0.285662, 0.497418, 0.985195", \
            "0.131799, 0.138632, 0.154707, 0.192884, 0.284728, 0.49763, 0.985701", \
            "0.167622, 0.173045, 0.186393, 0.218872, 0.298795, 0.497653, 0.985504", \
            "0.220762, 0.229352, 0.248966, 0.291242, 0.377477, 0.551795, 0.995116", \
            "0.327498, 0.337846, 0.361149, 0.411237, 0.516587, 0.72831, 1.13961" \
          );
        }
      }
    }
  }
}
