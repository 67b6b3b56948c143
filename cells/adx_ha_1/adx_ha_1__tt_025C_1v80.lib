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
  cell ("adx_ha_1") {
    area : 71.3184;
    cell_leakage_power : 40.8115;
    leakage_power () {
      value : 30.2819;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30.0222;
      when : "!A&B";
    }
    leakage_power () {
      value : 33.6069;
      when : "A&!B";
    }
    leakage_power () {
      value : 69.3351;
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
      capacitance : 0.0222758;
      direction : "input";
      fall_capacitance : 0.0230734;
      max_transition : 1.5;
      rise_capacitance : 0.0214783;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0230113;
      direction : "input";
      fall_capacitance : 0.0229957;
      max_transition : 1.5;
      rise_capacitance : 0.0230269;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.157481;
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0598106, 0.0591095, 0.0594923, 0.0599362, 0.0601951, 0.0607534, 0.0611726", \
            "0.0589199, 0.0589786, 0.059467, 0.0599004, 0.0601745, 0.0608234, 0.0613388", \
            "0.0575737, 0.0577607, 0.0582046, 0.0586258, 0.0592432, 0.0599008, 0.0605686", \
            "0.057832, 0.0579134, 0.0585347, 0.0589653, 0.0601515, 0.0612097, 0.0622098", \
            "0.0622098, 0.0590488, 0.0624753, 0.0630292, 0.0664092, 0.0676093, 0.0689632", \
            "0.075035, 0.0698398, 0.0698191, 0.0751378, 0.0754767, 0.0760621, 0.0925864", \
            "0.102344, 0.0973274, 0.0970598, 0.0969586, 0.107077, 0.10739, 0.111286" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.00391366, 0.00423216, 0.00431355, 0.00456838, 0.0046728, 0.00479231, 0.00497677", \
            "0.00244295, 0.00242772, 0.00276068, 0.00303028, 0.00323198, 0.00329756, 0.00352907", \
            "0.00109785, 0.00118413, 0.00142296, 0.00171808, 0.00190723, 0.00204352, 0.00225076", \
            "-3.28149e-05, 7.97201e-05, 0.000282735, 0.000481703, 0.000736013, 0.000894996, 0.00110888", \
            "0.00251308, 0.00201181, 0.00255338, 0.00258189, 0.00290414, 0.00302416, 0.00323059", \
            "0.0131262, 0.0140554, 0.0139219, 0.01276, 0.0127133, 0.012855, 0.0131991", \
            "0.0453458, 0.0452746, 0.044904, 0.0443994, 0.0424991, 0.0422953, 0.0424156" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0828319, 0.0827534, 0.0830399, 0.0834446, 0.0840746, 0.0850277, 0.08586", \
            "0.0823192, 0.0828817, 0.0831613, 0.0835724, 0.0842254, 0.0853027, 0.0862018", \
            "0.0812768, 0.0818404, 0.0821002, 0.0825161, 0.0832167, 0.0845883, 0.0856516", \
            "0.0811499, 0.0821525, 0.0823315, 0.0827296, 0.0836068, 0.0857804, 0.0871974", \
            "0.0858141, 0.0858071, 0.0858947, 0.0864981, 0.0878638, 0.0920866, 0.093942", \
            "0.0994397, 0.0919447, 0.0917771, 0.0996417, 0.100193, 0.11483, 0.122727", \
            "0.127234, 0.120122, 0.119795, 0.119559, 0.134007, 0.143091, 0.138458" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "-0.00357011, -0.00348018, -0.00320681, -0.00290052, -0.00263437, -0.00234434, -0.00203365", \
            "-0.00574271, -0.00543111, -0.00515797, -0.00485049, -0.00456514, -0.00428105, -0.00396149", \
            "-0.00801634, -0.00780183, -0.00752141, -0.00721525, -0.00688106, -0.00659336, -0.00625662", \
            "-0.0103419, -0.0100577, -0.00986907, -0.00961828, -0.00925182, -0.00893982, -0.0085962", \
            "-0.00926646, -0.00919942, -0.00913676, -0.00900318, -0.00863475, -0.0082539, -0.00791017", \
            "0.000350025, 0.00137591, 0.00127471, 0.000106623, 0.000251923, 0.00068599, 0.000984285", \
            "0.0334244, 0.0337427, 0.0333995, 0.0329233, 0.0306866, 0.0305673, 0.0308062" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.120007, 0.131425, 0.154718, 0.204645, 0.322293, 0.610793, 1.34903", \
            "0.121996, 0.133532, 0.156711, 0.206662, 0.324392, 0.612947, 1.3512", \
            "0.12985, 0.141229, 0.164195, 0.214193, 0.330518, 0.62077, 1.35905", \
            "0.153638, 0.163479, 0.186329, 0.236462, 0.35312, 0.643657, 1.382", \
            "0.195548, 0.206136, 0.230743, 0.28261, 0.399929, 0.690672, 1.42901", \
            "0.256791, 0.269247, 0.295482, 0.349888, 0.473259, 0.779105, 1.48298", \
            "0.355681, 0.369947, 0.400149, 0.459369, 0.586252, 0.894397, 1.6819" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.098855, 0.107659, 0.128714, 0.174571, 0.284029, 0.566305, 1.30207", \
            "0.100932, 0.110139, 0.131135, 0.176871, 0.28635, 0.568677, 1.30447", \
            "0.108149, 0.118095, 0.13882, 0.184362, 0.293934, 0.576432, 1.31224", \
            "0.128452, 0.13864, 0.159002, 0.204266, 0.314033, 0.596653, 1.3325", \
            "0.159093, 0.168704, 0.190618, 0.237926, 0.349216, 0.631995, 1.36792", \
            "0.196852, 0.208565, 0.232756, 0.282154, 0.395465, 0.680911, 1.41686", \
            "0.238089, 0.252035, 0.28131, 0.337102, 0.455364, 0.746043, 1.48652" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0325698, 0.0392887, 0.0590109, 0.114077, 0.263263, 0.659638, 1.6961", \
            "0.0321847, 0.0396731, 0.0587226, 0.114014, 0.263221, 0.659617, 1.69609", \
            "0.0319133, 0.0401533, 0.0586218, 0.113932, 0.263237, 0.65968, 1.69607", \
            "0.0319167, 0.0405928, 0.0603669, 0.114692, 0.263378, 0.659763, 1.6961", \
            "0.0361504, 0.0449615, 0.0647655, 0.117966, 0.264317, 0.659764, 1.6961", \
            "0.0446361, 0.0521541, 0.0721649, 0.124896, 0.271037, 0.662417, 1.69617", \
            "0.0567372, 0.0651822, 0.0862177, 0.137708, 0.277504, 0.668046, 1.70024" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0375936, 0.0437371, 0.0663302, 0.127029, 0.292299, 0.729189, 1.87117", \
            "0.0372026, 0.0442632, 0.0660126, 0.127131, 0.292283, 0.729168, 1.87116", \
            "0.0358645, 0.0449477, 0.0663716, 0.127224, 0.292222, 0.729127, 1.87115", \
            "0.0357481, 0.045587, 0.0672878, 0.127572, 0.292202, 0.729149, 1.87113", \
            "0.0426008, 0.0500986, 0.0725373, 0.1324, 0.293904, 0.729188, 1.87113", \
            "0.0507854, 0.0607562, 0.0821555, 0.138961, 0.299575, 0.732433, 1.87117", \
            "0.0648334, 0.0762233, 0.100423, 0.155213, 0.31154, 0.742539, 1.87629" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.140041, 0.151779, 0.175123, 0.225618, 0.344085, 0.63339, 1.37214", \
            "0.142394, 0.154172, 0.177506, 0.228031, 0.346522, 0.635858, 1.37462", \
            "0.150656, 0.162036, 0.185394, 0.236, 0.35458, 0.643976, 1.38277", \
            "0.174914, 0.184935, 0.20839, 0.258986, 0.377817, 0.667607, 1.40668", \
            "0.225847, 0.237538, 0.261184, 0.312044, 0.431207, 0.72154, 1.46104", \
            "0.306629, 0.318828, 0.34471, 0.39854, 0.521272, 0.812921, 1.51194", \
            "0.439075, 0.453521, 0.483021, 0.540554, 0.665385, 0.972098, 1.76077" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.111945, 0.121034, 0.142258, 0.188351, 0.298515, 0.581055, 1.31689", \
            "0.114597, 0.12375, 0.144959, 0.191009, 0.301229, 0.583784, 1.31962", \
            "0.122146, 0.130993, 0.152138, 0.198367, 0.308572, 0.591222, 1.32711", \
            "0.13528, 0.144648, 0.165523, 0.211199, 0.321667, 0.604418, 1.34033", \
            "0.157373, 0.167613, 0.190098, 0.237642, 0.348906, 0.631912, 1.36791", \
            "0.182512, 0.195059, 0.220499, 0.272129, 0.386312, 0.670963, 1.40703", \
            "0.195933, 0.210837, 0.242068, 0.30199, 0.424265, 0.716347, 1.45581" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0357453, 0.0423301, 0.0608959, 0.114948, 0.263718, 0.660309, 1.69662", \
            "0.0356215, 0.0424946, 0.0606919, 0.114902, 0.263686, 0.660322, 1.69662", \
            "0.0343645, 0.0428987, 0.0611627, 0.115256, 0.263802, 0.660363, 1.69664", \
            "0.0338672, 0.0428303, 0.0624135, 0.115794, 0.264027, 0.660381, 1.69666", \
            "0.0368151, 0.0447843, 0.065597, 0.117244, 0.264447, 0.660437, 1.69665", \
            "0.0453352, 0.0537724, 0.0736231, 0.124797, 0.270077, 0.662316, 1.69678", \
            "0.0575953, 0.0661975, 0.0855126, 0.13527, 0.275344, 0.667568, 1.69992" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0376409, 0.0441119, 0.0673581, 0.127459, 0.292505, 0.729251, 1.87114", \
            "0.0374912, 0.0442974, 0.0673967, 0.127511, 0.29251, 0.729257, 1.87114", \
            "0.0380919, 0.0438652, 0.0672633, 0.127353, 0.292537, 0.729247, 1.87114", \
            "0.0359029, 0.0449866, 0.0678888, 0.127912, 0.292526, 0.729288, 1.87114", \
            "0.0419026, 0.0502292, 0.0726327, 0.131712, 0.293557, 0.729246, 1.87111", \
            "0.0500442, 0.0599081, 0.0839122, 0.140661, 0.29938, 0.731242, 1.87116", \
            "0.0659983, 0.0788957, 0.104883, 0.162269, 0.316214, 0.742856, 1.875" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.157481;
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0766555, 0.0759717, 0.076577, 0.0755579, 0.0742081, 0.0721746, 0.071721", \
            "0.0763157, 0.0765029, 0.0767646, 0.0756176, 0.0743731, 0.0724873, 0.072058", \
            "0.0758133, 0.0758277, 0.0753557, 0.074524, 0.0732834, 0.0720396, 0.0718173", \
            "0.0754945, 0.0752008, 0.0749005, 0.0742288, 0.073107, 0.0720331, 0.0722385", \
            "0.0751925, 0.075242, 0.0750373, 0.0746311, 0.0738749, 0.0733279, 0.0754317", \
            "0.0792196, 0.0797078, 0.0803767, 0.0796502, 0.0815245, 0.0822704, 0.0860449", \
            "0.0930762, 0.0930969, 0.0930116, 0.0928291, 0.0929821, 0.0925398, 0.0916213" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.029132, 0.0295196, 0.0301816, 0.0293862, 0.028366, 0.0251686, 0.0241768", \
            "0.0280574, 0.0284462, 0.0296715, 0.0294216, 0.0269434, 0.0241418, 0.023164", \
            "0.0271925, 0.0279263, 0.0297505, 0.0289146, 0.0246682, 0.0232438, 0.0222319", \
            "0.0261038, 0.0257418, 0.0254628, 0.0248012, 0.0236291, 0.0222987, 0.0212612", \
            "0.0248931, 0.0252141, 0.0250502, 0.0247211, 0.0238774, 0.0226974, 0.021444", \
            "0.0284546, 0.0272624, 0.0266634, 0.0276824, 0.026933, 0.0264882, 0.0255042", \
            "0.0417578, 0.0422364, 0.042103, 0.0418432, 0.040937, 0.0406813, 0.0400456" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.00388562, 0.00389329, 0.00416079, 0.00431548, 0.00461174, 0.0047218, 0.00488621", \
            "0.00239359, 0.00254189, 0.00280139, 0.0032015, 0.00355932, 0.00379678, 0.00397951", \
            "0.00114836, 0.00134947, 0.00172464, 0.00233968, 0.00299565, 0.00352782, 0.00386224", \
            "2.74774e-05, 0.00019924, 0.000548966, 0.00122023, 0.00211043, 0.00294433, 0.00348354", \
            "0.0025328, 0.00255118, 0.00260132, 0.0028631, 0.00348233, 0.00438079, 0.00510842", \
            "0.0131138, 0.0138957, 0.0133386, 0.011728, 0.0110267, 0.0108532, 0.0108485", \
            "0.0452212, 0.0449167, 0.0437974, 0.0412812, 0.0362936, 0.0321217, 0.0295177" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0597926, 0.058867, 0.0590339, 0.0593153, 0.059323, 0.0588497, 0.054987", \
            "0.0587387, 0.0589518, 0.0591561, 0.0594654, 0.0595612, 0.0591533, 0.0552781", \
            "0.0574971, 0.0577624, 0.0579861, 0.058372, 0.0586201, 0.0583498, 0.0545205", \
            "0.0577448, 0.0581643, 0.0582242, 0.0585007, 0.0586753, 0.0584866, 0.0546582", \
            "0.0621892, 0.0620598, 0.0617156, 0.0617237, 0.0611624, 0.0605843, 0.0564081", \
            "0.0749931, 0.0694677, 0.0684956, 0.07338, 0.0719745, 0.07036, 0.0624612", \
            "0.102359, 0.0971585, 0.0961939, 0.0936609, 0.101131, 0.0955934, 0.0909863" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0864095, 0.087134, 0.0876019, 0.0869175, 0.0855155, 0.0831838, 0.0829019", \
            "0.0870656, 0.0875853, 0.0878603, 0.087023, 0.0856193, 0.0835139, 0.0832739", \
            "0.0866495, 0.0869629, 0.0869247, 0.086134, 0.0842886, 0.0829958, 0.0829195", \
            "0.0860792, 0.0857209, 0.0854541, 0.0848956, 0.0837986, 0.0827957, 0.0832918", \
            "0.0843266, 0.0844061, 0.0842344, 0.0838168, 0.0831244, 0.0828358, 0.0845386", \
            "0.0876058, 0.0881105, 0.0875686, 0.08813, 0.0902612, 0.091307, 0.0955804", \
            "0.102488, 0.102547, 0.102465, 0.102344, 0.102498, 0.102172, 0.101106" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.027241, 0.0275487, 0.0281852, 0.0288831, 0.0288207, 0.0273749, 0.0271505", \
            "0.0261252, 0.0264392, 0.028065, 0.0273322, 0.027226, 0.0261888, 0.0259762", \
            "0.0254495, 0.0260559, 0.0286543, 0.0286014, 0.0255154, 0.0254365, 0.0251911", \
            "0.0246289, 0.0245132, 0.024552, 0.0246439, 0.0246595, 0.0245351, 0.0244086", \
            "0.024551, 0.0246766, 0.024714, 0.0247689, 0.024873, 0.0247695, 0.0245353", \
            "0.0283434, 0.0272884, 0.0282422, 0.0278615, 0.0275623, 0.0279623, 0.0279135", \
            "0.0431066, 0.043258, 0.043108, 0.0429393, 0.0422715, 0.0423135, 0.0425121" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "-0.00357898, -0.0034918, -0.003238, -0.00285737, -0.00251237, -0.00230549, -0.00206818", \
            "-0.00573507, -0.00535205, -0.00500998, -0.00457531, -0.00405671, -0.00380957, -0.00349848", \
            "-0.00791437, -0.00755473, -0.00713099, -0.00644141, -0.00564592, -0.00508514, -0.00466371", \
            "-0.0103032, -0.00988891, -0.00946706, -0.00868649, -0.00754169, -0.00661511, -0.00595874", \
            "-0.00924014, -0.00918095, -0.00890908, -0.00849926, -0.00764734, -0.00647361, -0.00556556", \
            "0.000337849, 0.000244179, -0.000101164, -0.000568438, -0.00100848, -0.00125049, -0.00071933", \
            "0.0321653, 0.0334276, 0.0323923, 0.0301376, 0.0247815, 0.0208984, 0.0184088" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.082843, 0.0828437, 0.082866, 0.0828924, 0.0830973, 0.0825368, 0.0787553", \
            "0.0823069, 0.0829985, 0.0830405, 0.0830874, 0.0833302, 0.0828015, 0.0790665", \
            "0.0812185, 0.0819919, 0.0820668, 0.0821556, 0.0824805, 0.0819677, 0.0782016", \
            "0.0810982, 0.0823681, 0.0823831, 0.0823858, 0.0826835, 0.0821147, 0.0783025", \
            "0.0857612, 0.0855964, 0.0859898, 0.0854239, 0.0847533, 0.0842234, 0.0800876", \
            "0.0994219, 0.0995972, 0.0991042, 0.0983434, 0.0967507, 0.0924191, 0.0869908", \
            "0.134943, 0.119877, 0.118788, 0.115686, 0.127737, 0.122214, 0.116789" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.342584, 0.349235, 0.366953, 0.412856, 0.526722, 0.820277, 1.57706", \
            "0.343859, 0.350504, 0.368425, 0.413516, 0.527333, 0.82194, 1.57869", \
            "0.348752, 0.354681, 0.374298, 0.417742, 0.530878, 0.827489, 1.58422", \
            "0.364231, 0.371054, 0.388365, 0.432962, 0.54749, 0.844446, 1.60109", \
            "0.3964, 0.403531, 0.421492, 0.467316, 0.583287, 0.880877, 1.62685", \
            "0.441525, 0.448837, 0.467239, 0.513409, 0.631876, 0.929142, 1.67528", \
            "0.49449, 0.502332, 0.522092, 0.571398, 0.693197, 0.996991, 1.78237" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.258826, 0.264651, 0.28383, 0.326329, 0.427831, 0.687749, 1.39692", \
            "0.261366, 0.267421, 0.292468, 0.330576, 0.429348, 0.690419, 1.39961", \
            "0.267717, 0.274661, 0.297667, 0.338003, 0.429028, 0.697232, 1.40644", \
            "0.287431, 0.293324, 0.30892, 0.348329, 0.449864, 0.718291, 1.42729", \
            "0.337062, 0.34322, 0.359389, 0.39993, 0.502925, 0.771999, 1.48079", \
            "0.429901, 0.436714, 0.45352, 0.495095, 0.599259, 0.869909, 1.57861", \
            "0.582512, 0.590252, 0.609266, 0.655142, 0.764898, 1.03676, 1.74325" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.196575, 0.205766, 0.23263, 0.291152, 0.442455, 0.837295, 1.88797", \
            "0.196612, 0.205982, 0.233551, 0.294762, 0.440608, 0.837297, 1.88797", \
            "0.196769, 0.206494, 0.239334, 0.294897, 0.438304, 0.8373, 1.88797", \
            "0.197362, 0.206324, 0.228874, 0.287249, 0.438401, 0.837308, 1.88796", \
            "0.201354, 0.209779, 0.231805, 0.289219, 0.439263, 0.837472, 1.88799", \
            "0.189627, 0.198733, 0.223052, 0.283653, 0.43712, 0.839886, 1.88812", \
            "0.182974, 0.191351, 0.214255, 0.272507, 0.42392, 0.828329, 1.88373" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.142598, 0.151018, 0.176868, 0.235984, 0.390843, 0.799945, 1.88113", \
            "0.142484, 0.151196, 0.181499, 0.24197, 0.388448, 0.799942, 1.88112", \
            "0.142435, 0.152732, 0.180102, 0.237072, 0.387448, 0.799918, 1.88113", \
            "0.142379, 0.151141, 0.173025, 0.231795, 0.387455, 0.799924, 1.88112", \
            "0.145437, 0.153585, 0.174758, 0.232735, 0.387665, 0.799917, 1.88112", \
            "0.144917, 0.152902, 0.174502, 0.232011, 0.386313, 0.800441, 1.8811", \
            "0.160273, 0.167281, 0.187067, 0.239997, 0.386968, 0.794444, 1.87713" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.087451, 0.0937314, 0.108456, 0.146702, 0.243992, 0.495441, 1.15005", \
            "0.089777, 0.0962299, 0.111305, 0.149829, 0.247625, 0.4995, 1.15431", \
            "0.0965002, 0.102944, 0.118483, 0.157852, 0.256792, 0.509656, 1.16504", \
            "0.115376, 0.121675, 0.137216, 0.176748, 0.276637, 0.530703, 1.18696", \
            "0.153429, 0.16148, 0.181087, 0.225549, 0.324855, 0.579223, 1.23619", \
            "0.20592, 0.217271, 0.245182, 0.30788, 0.43696, 0.696884, 1.35177", \
            "0.282043, 0.298257, 0.337541, 0.426219, 0.60894, 0.957239, 1.62964" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0767958, 0.0827373, 0.0987358, 0.139643, 0.245643, 0.518833, 1.21871", \
            "0.0784856, 0.0844524, 0.100743, 0.142202, 0.248483, 0.521994, 1.22186", \
            "0.0849558, 0.0906689, 0.106951, 0.14859, 0.255529, 0.529564, 1.22961", \
            "0.104451, 0.110334, 0.125731, 0.166251, 0.272703, 0.546882, 1.24681", \
            "0.130434, 0.139298, 0.160755, 0.20985, 0.315779, 0.587605, 1.28582", \
            "0.165245, 0.176735, 0.204773, 0.269714, 0.409228, 0.692481, 1.37819", \
            "0.208886, 0.224823, 0.263485, 0.350658, 0.534087, 0.905548, 1.64006" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0735612, 0.0813931, 0.100528, 0.152323, 0.286085, 0.636123, 1.54869", \
            "0.0736837, 0.0812582, 0.100538, 0.152367, 0.286197, 0.636116, 1.54872", \
            "0.0736435, 0.0809917, 0.100712, 0.152354, 0.286322, 0.636058, 1.54874", \
            "0.0759055, 0.0820262, 0.101073, 0.152102, 0.286339, 0.63602, 1.54874", \
            "0.105266, 0.111766, 0.127705, 0.168852, 0.289105, 0.636106, 1.54874", \
            "0.165267, 0.173694, 0.194268, 0.242261, 0.350729, 0.650969, 1.54871", \
            "0.284718, 0.29662, 0.326058, 0.39003, 0.522544, 0.806106, 1.58503" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.098729, 0.108545, 0.132669, 0.196282, 0.359021, 0.778465, 1.8699", \
            "0.0985369, 0.108377, 0.132434, 0.19632, 0.358944, 0.778431, 1.86992", \
            "0.0975621, 0.107553, 0.131841, 0.195781, 0.358909, 0.778453, 1.86991", \
            "0.106687, 0.114667, 0.136185, 0.195199, 0.358256, 0.778425, 1.86991", \
            "0.145167, 0.155271, 0.173929, 0.222572, 0.365608, 0.778058, 1.8699", \
            "0.191434, 0.202598, 0.230952, 0.297657, 0.438328, 0.80175, 1.86984", \
            "0.298441, 0.311994, 0.345479, 0.423396, 0.600025, 0.97191, 1.92181" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.379725, 0.387341, 0.405421, 0.451253, 0.564241, 0.859312, 1.61295", \
            "0.383275, 0.390665, 0.409463, 0.45433, 0.568493, 0.862923, 1.6168", \
            "0.390814, 0.396787, 0.415401, 0.461357, 0.573343, 0.870784, 1.62458", \
            "0.402822, 0.409164, 0.426611, 0.471537, 0.586334, 0.883181, 1.63857", \
            "0.421844, 0.429258, 0.447335, 0.493156, 0.609826, 0.907897, 1.66291", \
            "0.463907, 0.470992, 0.489455, 0.535221, 0.653735, 0.950984, 1.69575", \
            "0.525042, 0.533072, 0.553505, 0.604106, 0.726903, 1.02886, 1.81278" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.257563, 0.264015, 0.284357, 0.335063, 0.438036, 0.705173, 1.42064", \
            "0.259821, 0.26659, 0.29326, 0.333242, 0.438764, 0.707454, 1.42291", \
            "0.267596, 0.275331, 0.299711, 0.343934, 0.440847, 0.715389, 1.43085", \
            "0.289334, 0.296287, 0.313245, 0.356167, 0.463021, 0.737629, 1.45297", \
            "0.344031, 0.350862, 0.367808, 0.410808, 0.517914, 0.792757, 1.50812", \
            "0.44616, 0.453578, 0.471252, 0.514905, 0.622595, 0.897758, 1.61323", \
            "0.606865, 0.614733, 0.63431, 0.680555, 0.79051, 1.06595, 1.78146" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.194831, 0.204087, 0.230789, 0.290577, 0.441164, 0.836784, 1.88738", \
            "0.194988, 0.204274, 0.233748, 0.293577, 0.441305, 0.837121, 1.88785", \
            "0.194879, 0.205359, 0.233794, 0.290852, 0.437504, 0.837174, 1.88802", \
            "0.195609, 0.2045, 0.227314, 0.285959, 0.437712, 0.837202, 1.88803", \
            "0.198554, 0.207634, 0.229804, 0.28759, 0.438316, 0.837295, 1.88804", \
            "0.192006, 0.201379, 0.224685, 0.283602, 0.435895, 0.839126, 1.8881", \
            "0.190569, 0.199746, 0.221972, 0.279158, 0.427362, 0.825598, 1.88087" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.117611, 0.125659, 0.152299, 0.210659, 0.365695, 0.779214, 1.87018", \
            "0.117591, 0.125248, 0.158206, 0.214459, 0.36286, 0.779213, 1.87019", \
            "0.117775, 0.126733, 0.153136, 0.212611, 0.362768, 0.779213, 1.87017", \
            "0.117699, 0.12544, 0.147457, 0.205905, 0.362749, 0.779186, 1.87016", \
            "0.118481, 0.126161, 0.147971, 0.206185, 0.36283, 0.779192, 1.87018", \
            "0.127324, 0.13465, 0.154835, 0.210806, 0.364649, 0.779473, 1.87017", \
            "0.152834, 0.159695, 0.176696, 0.2273, 0.372804, 0.781494, 1.87047" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.103915, 0.110196, 0.125296, 0.163818, 0.261105, 0.512533, 1.16714", \
            "0.106484, 0.112781, 0.128153, 0.167125, 0.264979, 0.516797, 1.17159", \
            "0.113101, 0.119698, 0.135299, 0.174991, 0.27409, 0.526995, 1.18236", \
            "0.125606, 0.131562, 0.147663, 0.187739, 0.288124, 0.542455, 1.19878", \
            "0.150008, 0.157293, 0.175222, 0.218376, 0.31942, 0.574521, 1.23186", \
            "0.18541, 0.195423, 0.219625, 0.27472, 0.392963, 0.653685, 1.30961", \
            "0.2278, 0.241957, 0.276375, 0.354324, 0.515081, 0.829829, 1.5005" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0982949, 0.104244, 0.120391, 0.161561, 0.267548, 0.539711, 1.23693", \
            "0.0999316, 0.105925, 0.122141, 0.163459, 0.269566, 0.541865, 1.23904", \
            "0.106236, 0.112177, 0.128513, 0.170008, 0.276445, 0.548849, 1.24596", \
            "0.12534, 0.131031, 0.146984, 0.187939, 0.294061, 0.566295, 1.26313", \
            "0.163225, 0.170771, 0.189686, 0.234334, 0.337483, 0.607662, 1.3027", \
            "0.215745, 0.225536, 0.249856, 0.308111, 0.437933, 0.709521, 1.39698", \
            "0.296708, 0.309472, 0.341364, 0.416297, 0.583405, 0.937749, 1.6596" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0733878, 0.0815064, 0.100608, 0.152307, 0.286109, 0.63612, 1.5487", \
            "0.0732867, 0.0815177, 0.100667, 0.152301, 0.286074, 0.63612, 1.5487", \
            "0.0735427, 0.0814472, 0.100456, 0.152362, 0.286245, 0.636098, 1.54874", \
            "0.0750823, 0.0826973, 0.101426, 0.152269, 0.286088, 0.636116, 1.54873", \
            "0.0977659, 0.103409, 0.119879, 0.163452, 0.289303, 0.636124, 1.54872", \
            "0.156153, 0.163515, 0.180133, 0.222986, 0.332973, 0.648599, 1.54873", \
            "0.279878, 0.288926, 0.310696, 0.362234, 0.479552, 0.762136, 1.57901" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.129419, 0.138179, 0.16206, 0.223934, 0.384086, 0.799532, 1.88111", \
            "0.129271, 0.138047, 0.161952, 0.223897, 0.384125, 0.799536, 1.88111", \
            "0.128463, 0.137434, 0.161417, 0.223619, 0.384074, 0.799538, 1.88111", \
            "0.132582, 0.140848, 0.162663, 0.222129, 0.383598, 0.799511, 1.88111", \
            "0.168376, 0.174901, 0.193296, 0.244374, 0.388618, 0.799143, 1.88111", \
            "0.221101, 0.231409, 0.257686, 0.320342, 0.456349, 0.821911, 1.88102", \
            "0.326046, 0.33903, 0.370557, 0.446059, 0.618152, 0.984493, 1.93079" \
          );
        }
      }
    }
  }
}
