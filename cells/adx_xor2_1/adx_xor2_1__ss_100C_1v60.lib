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
  cell ("adx_xor2_1") {
    area : 46.2944;
    cell_leakage_power : 40.5289;
    leakage_power () {
      value : 27.3632;
      when : "!A&!B";
    }
    leakage_power () {
      value : 33.4912;
      when : "!A&B";
    }
    leakage_power () {
      value : 31.9221;
      when : "A&!B";
    }
    leakage_power () {
      value : 69.3392;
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
      capacitance : 0.0152944;
      direction : "input";
      fall_capacitance : 0.0158486;
      max_transition : 5.0;
      rise_capacitance : 0.0147401;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0167731;
      direction : "input";
      fall_capacitance : 0.0170876;
      max_transition : 5.0;
      rise_capacitance : 0.0164585;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.161753;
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0539181, 0.0537232, 0.0541397, 0.0548858, 0.0540123, 0.0510355, 0.0508802", \
            "0.053655, 0.053976, 0.0541062, 0.0544987, 0.0521493, 0.0510987, 0.0507648", \
            "0.0536312, 0.0539162, 0.0539723, 0.0542613, 0.0518762, 0.0510509, 0.0510672", \
            "0.0531704, 0.0529498, 0.0527419, 0.052311, 0.0515702, 0.0509458, 0.0514362", \
            "0.0532906, 0.053252, 0.0531547, 0.0529778, 0.0527661, 0.0530248, 0.0550962", \
            "0.059891, 0.0599163, 0.0598653, 0.0597864, 0.059593, 0.0592264, 0.0776466", \
            "0.0836773, 0.0836256, 0.0835163, 0.0832861, 0.0842315, 0.0842525, 0.0938397" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0288773, 0.0294448, 0.0296139, 0.0305667, 0.030359, 0.0264219, 0.0252984", \
            "0.0285036, 0.0288775, 0.0299691, 0.0315257, 0.029281, 0.0257238, 0.024953", \
            "0.0274683, 0.0279124, 0.0293716, 0.0300976, 0.0258537, 0.0246154, 0.0237607", \
            "0.0264625, 0.0262539, 0.0260942, 0.0257191, 0.0248956, 0.0237668, 0.0228174", \
            "0.0258525, 0.0261262, 0.0260422, 0.0258876, 0.0254167, 0.024563, 0.023627", \
            "0.0324359, 0.0325447, 0.0324808, 0.0324371, 0.0323095, 0.0320118, 0.030004", \
            "0.0583042, 0.0582173, 0.0580139, 0.0576173, 0.0570091, 0.0562447, 0.0553972" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "-0.00420682, -0.00412406, -0.00402683, -0.0038471, -0.00371864, -0.0036219, -0.00354029", \
            "-0.0047893, -0.00460488, -0.00442766, -0.00415853, -0.0039101, -0.00375224, -0.00347986", \
            "-0.00563942, -0.00545864, -0.00516118, -0.00467283, -0.00413102, -0.0037511, -0.00339157", \
            "-0.00633483, -0.00618552, -0.00590987, -0.00538317, -0.00462672, -0.00394579, -0.003374", \
            "-0.00509054, -0.00508339, -0.00513027, -0.00508578, -0.00519973, -0.00435627, -0.00361896", \
            "0.0031543, 0.00299605, 0.00241669, 0.00127578, -0.000970581, -0.00173258, -0.00299454", \
            "0.0325666, 0.0316515, 0.0304696, 0.027829, 0.0227958, 0.015121, 0.00802144" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0296584, 0.0291416, 0.0292145, 0.0293762, 0.0293363, 0.028584, 0.0231875", \
            "0.0284491, 0.029277, 0.0294126, 0.0296011, 0.0296529, 0.0283408, 0.0234943", \
            "0.0288197, 0.0290503, 0.0292127, 0.0294828, 0.0296388, 0.0283655, 0.0235791", \
            "0.0285743, 0.0290081, 0.029145, 0.029292, 0.0294218, 0.0280542, 0.0232153", \
            "0.0314944, 0.0314862, 0.0313048, 0.0310207, 0.0287648, 0.0275631, 0.0205301", \
            "0.0409261, 0.0409913, 0.040478, 0.0393865, 0.0361941, 0.035103, 0.0170633", \
            "0.0679364, 0.069224, 0.0683608, 0.0663766, 0.0623615, 0.0569532, 0.0483318" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0636282, 0.0637328, 0.0641459, 0.0638822, 0.0642138, 0.0610379, 0.0609587", \
            "0.0634566, 0.063936, 0.0642218, 0.0643365, 0.063329, 0.061092, 0.0607874", \
            "0.0635022, 0.0637018, 0.0642934, 0.0642325, 0.0618957, 0.0611006, 0.0611194", \
            "0.0623925, 0.0621194, 0.0619331, 0.0615586, 0.060887, 0.060511, 0.0613253", \
            "0.0621139, 0.0621395, 0.0620704, 0.0619459, 0.0619838, 0.0634237, 0.0650877", \
            "0.0727947, 0.0726994, 0.0727426, 0.0727259, 0.072607, 0.0723787, 0.0962291", \
            "0.109216, 0.110006, 0.109906, 0.109709, 0.109411, 0.110571, 0.110109" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0279984, 0.0283925, 0.0286532, 0.0294853, 0.0295052, 0.0283434, 0.0281831", \
            "0.0273788, 0.0277538, 0.0292268, 0.0299086, 0.0295918, 0.027572, 0.0278465", \
            "0.026376, 0.0267266, 0.0277169, 0.0283528, 0.0266067, 0.0265051, 0.0264053", \
            "0.0258299, 0.0257438, 0.0257928, 0.0258947, 0.0259295, 0.0258944, 0.0258012", \
            "0.0267885, 0.0269043, 0.0269249, 0.0270258, 0.0270922, 0.0269866, 0.0271384", \
            "0.0371877, 0.0370402, 0.0369568, 0.0371695, 0.037338, 0.0375737, 0.0362554", \
            "0.0764848, 0.0761688, 0.0759446, 0.0755277, 0.074948, 0.0742907, 0.0744364" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "-0.010119, -0.00996222, -0.00974882, -0.00952829, -0.00931568, -0.00917325, -0.00894523", \
            "-0.0111515, -0.0108971, -0.0106128, -0.0103366, -0.0100104, -0.0097832, -0.00935392", \
            "-0.0129352, -0.0126461, -0.0122918, -0.0117502, -0.0111791, -0.0107019, -0.010275", \
            "-0.0146021, -0.01442, -0.014147, -0.0135147, -0.0125968, -0.0117207, -0.0111094", \
            "-0.0144064, -0.014479, -0.0144848, -0.0142164, -0.013666, -0.0127202, -0.0118435", \
            "-0.00656963, -0.00664392, -0.00713875, -0.00827002, -0.00928957, -0.0104425, -0.0115206", \
            "0.0242146, 0.0233024, 0.0221518, 0.0195712, 0.0146484, 0.00743195, -5.29682e-05" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.0438394, 0.0434148, 0.0435096, 0.0434871, 0.0437721, 0.0429153, 0.0391327", \
            "0.0430537, 0.0434794, 0.0435914, 0.0435963, 0.0437363, 0.0428944, 0.0386654", \
            "0.0427982, 0.0433474, 0.0434895, 0.04353, 0.043559, 0.0428759, 0.0386351", \
            "0.0430829, 0.0433011, 0.0432762, 0.0433547, 0.0433407, 0.0425966, 0.0369105", \
            "0.045608, 0.0446996, 0.0440833, 0.0442501, 0.0437382, 0.042614, 0.0363", \
            "0.0554929, 0.055773, 0.0552726, 0.0535129, 0.0523809, 0.0496501, 0.0325297", \
            "0.0830781, 0.0851772, 0.0843726, 0.0824552, 0.0783411, 0.0732538, 0.0628425" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.452257, 0.462322, 0.484133, 0.545185, 0.690381, 1.05368, 1.99494", \
            "0.455938, 0.464713, 0.486875, 0.555996, 0.692476, 1.0547, 1.99652", \
            "0.467611, 0.475484, 0.496476, 0.55539, 0.696888, 1.06683, 2.00889", \
            "0.503666, 0.512262, 0.534375, 0.590781, 0.73473, 1.10506, 2.04711", \
            "0.578287, 0.587501, 0.611173, 0.670466, 0.817695, 1.18909, 2.12874", \
            "0.651375, 0.661053, 0.686393, 0.749319, 0.903099, 1.28463, 2.19674", \
            "0.621227, 0.632706, 0.661002, 0.730424, 0.896529, 1.29497, 2.28788" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.439983, 0.449734, 0.477345, 0.567372, 0.727003, 1.12888, 2.26833", \
            "0.443512, 0.453294, 0.48385, 0.591612, 0.73558, 1.13257, 2.27207", \
            "0.453795, 0.463975, 0.498427, 0.581856, 0.714451, 1.14348, 2.28291", \
            "0.495865, 0.505915, 0.531191, 0.595156, 0.75851, 1.18822, 2.32764", \
            "0.629893, 0.640284, 0.666767, 0.733124, 0.900088, 1.33232, 2.47162", \
            "0.91741, 0.929021, 0.95856, 1.03024, 1.20289, 1.63617, 2.77672", \
            "1.50116, 1.51536, 1.55123, 1.63531, 1.82583, 2.27685, 3.42389" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.543938, 0.254744, 0.285336, 0.38889, 0.576871, 1.05319, 2.39251", \
            "0.2438, 0.254979, 0.291749, 0.393155, 0.568963, 1.05326, 2.39245", \
            "0.243946, 0.255996, 0.293521, 0.404524, 0.547718, 1.05328, 2.39251", \
            "0.244951, 0.255902, 0.284124, 0.35731, 0.547915, 1.0533, 2.39248", \
            "0.248525, 0.259549, 0.288387, 0.362553, 0.553992, 1.05467, 2.39252", \
            "0.23155, 0.242958, 0.271664, 0.34558, 0.537353, 1.04905, 2.39022", \
            "0.26403, 0.275856, 0.304344, 0.377656, 0.564362, 1.05763, 2.38348" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.219495, 0.232786, 0.26971, 0.386925, 0.632694, 1.25262, 2.96409", \
            "0.219625, 0.233069, 0.271783, 0.416102, 0.611863, 1.25263, 2.96411", \
            "0.220135, 0.233567, 0.282853, 0.394527, 0.602926, 1.25263, 2.96407", \
            "0.22077, 0.233704, 0.267956, 0.359174, 0.602876, 1.25264, 2.96408", \
            "0.228611, 0.240889, 0.274008, 0.36276, 0.60397, 1.25275, 2.9641", \
            "0.240206, 0.252121, 0.283328, 0.367767, 0.603426, 1.24838, 2.9643", \
            "0.309769, 0.321857, 0.351031, 0.429888, 0.646602, 1.26367, 2.95926" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.149694, 0.160134, 0.186344, 0.253509, 0.425825, 0.874401, 2.04803", \
            "0.152882, 0.163615, 0.190333, 0.258288, 0.431607, 0.880908, 2.05434", \
            "0.164333, 0.174912, 0.202692, 0.272343, 0.448114, 0.899346, 2.07395", \
            "0.205786, 0.216034, 0.243414, 0.313345, 0.491193, 0.945208, 2.12209", \
            "0.304375, 0.319643, 0.357076, 0.442263, 0.623341, 1.07648, 2.25469", \
            "0.473349, 0.49697, 0.554616, 0.685141, 0.95532, 1.47475, 2.64108", \
            "0.795811, 0.831623, 0.919269, 1.11866, 1.53269, 2.32612, 3.77981" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.119273, 0.12836, 0.153749, 0.218749, 0.386854, 0.820059, 1.92341", \
            "0.121008, 0.131206, 0.156891, 0.222832, 0.391732, 0.821022, 1.92843", \
            "0.132812, 0.142851, 0.168496, 0.23476, 0.404785, 0.834392, 1.9417", \
            "0.173347, 0.183808, 0.208328, 0.272473, 0.441789, 0.87077, 1.97754", \
            "0.223439, 0.239489, 0.278927, 0.369214, 0.55075, 0.974757, 2.0619", \
            "0.274576, 0.297982, 0.355141, 0.485863, 0.764204, 1.31375, 2.3329", \
            "0.269471, 0.305677, 0.393421, 0.591398, 1.00076, 1.80421, 3.33274" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.128262, 0.141509, 0.175601, 0.265569, 0.500842, 1.11716, 2.7317", \
            "0.128388, 0.141579, 0.17557, 0.265568, 0.500868, 1.11715, 2.73172", \
            "0.12826, 0.141269, 0.175898, 0.265734, 0.50089, 1.11717, 2.73169", \
            "0.133107, 0.144895, 0.176982, 0.265477, 0.500824, 1.11713, 2.73173", \
            "0.206243, 0.218133, 0.24918, 0.319668, 0.518441, 1.11717, 2.73172", \
            "0.381916, 0.399623, 0.441592, 0.53664, 0.743224, 1.22919, 2.73233", \
            "0.78039, 0.808548, 0.875717, 1.02379, 1.31951, 1.89612, 3.15468" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.154999, 0.169492, 0.20707, 0.305268, 0.558075, 1.21585, 2.93704", \
            "0.154672, 0.169362, 0.206933, 0.305108, 0.558074, 1.21588, 2.93706", \
            "0.15271, 0.167444, 0.206179, 0.304712, 0.558065, 1.21586, 2.93706", \
            "0.172058, 0.18419, 0.216174, 0.30547, 0.556939, 1.21581, 2.93707", \
            "0.25261, 0.268918, 0.308784, 0.392491, 0.600999, 1.21606, 2.93707", \
            "0.403855, 0.424075, 0.474392, 0.593288, 0.855041, 1.39472, 2.97709", \
            "0.753274, 0.784052, 0.857606, 1.0237, 1.37133, 2.09311, 3.54173" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.503696, 0.513785, 0.536453, 0.598477, 0.742476, 1.10182, 2.03872", \
            "0.508669, 0.518591, 0.541009, 0.60299, 0.745896, 1.10662, 2.04313", \
            "0.522, 0.531005, 0.552748, 0.615518, 0.751939, 1.12052, 2.05746", \
            "0.545011, 0.553069, 0.575303, 0.632092, 0.776369, 1.14646, 2.08403", \
            "0.593474, 0.602657, 0.626208, 0.685607, 0.833196, 1.20142, 2.13995", \
            "0.685053, 0.695321, 0.721284, 0.785591, 0.940616, 1.3197, 2.21146", \
            "0.763113, 0.775106, 0.805754, 0.880416, 1.05459, 1.46022, 2.45755" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.344871, 0.35532, 0.384935, 0.478693, 0.630095, 1.05546, 2.20447", \
            "0.348157, 0.358577, 0.39325, 0.482908, 0.631471, 1.05871, 2.20743", \
            "0.363217, 0.373703, 0.411582, 0.492305, 0.63497, 1.07387, 2.22234", \
            "0.412741, 0.423161, 0.449401, 0.515715, 0.685116, 1.12417, 2.273", \
            "0.543379, 0.553728, 0.58062, 0.647603, 0.817475, 1.25733, 2.4064", \
            "0.772251, 0.783923, 0.812563, 0.882666, 1.05458, 1.49505, 2.64476", \
            "1.18702, 1.20126, 1.23602, 1.31606, 1.49759, 1.94437, 3.09941" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.240826, 0.252005, 0.28343, 0.369831, 0.575629, 1.05232, 2.39128", \
            "0.240895, 0.252066, 0.284458, 0.393166, 0.573666, 1.05287, 2.392", \
            "0.241285, 0.253584, 0.297738, 0.393244, 0.546561, 1.053, 2.39249", \
            "0.242592, 0.253616, 0.282047, 0.355637, 0.546939, 1.05314, 2.39255", \
            "0.247368, 0.258421, 0.287023, 0.361109, 0.5518, 1.05426, 2.39258", \
            "0.239166, 0.250191, 0.278919, 0.351646, 0.540059, 1.04495, 2.38594", \
            "0.281049, 0.292388, 0.323219, 0.397326, 0.583234, 1.06734, 2.38037" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.171973, 0.184861, 0.220741, 0.317193, 0.577079, 1.21659, 2.93739", \
            "0.171923, 0.184897, 0.221731, 0.332846, 0.575332, 1.2166, 2.93739", \
            "0.17173, 0.185104, 0.223411, 0.329143, 0.560641, 1.21658, 2.93735", \
            "0.172046, 0.18491, 0.219889, 0.312677, 0.560756, 1.21659, 2.93737", \
            "0.176763, 0.189262, 0.223482, 0.314854, 0.561246, 1.21663, 2.93738", \
            "0.205235, 0.21629, 0.246127, 0.330183, 0.567707, 1.21804, 2.93776", \
            "0.286586, 0.296098, 0.321309, 0.393261, 0.608413, 1.23986, 2.94715" \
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
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.175375, 0.18565, 0.212438, 0.279756, 0.451992, 0.900486, 2.07416", \
            "0.17979, 0.190325, 0.217548, 0.285763, 0.458989, 0.908149, 2.08162", \
            "0.192452, 0.203493, 0.231307, 0.301269, 0.476921, 0.927996, 2.1023", \
            "0.222724, 0.233381, 0.261291, 0.332141, 0.510773, 0.965107, 2.14218", \
            "0.292402, 0.305985, 0.339806, 0.419992, 0.603604, 1.05881, 2.23803", \
            "0.412874, 0.433759, 0.484622, 0.599925, 0.841663, 1.34498, 2.51864", \
            "0.621352, 0.652875, 0.7301, 0.906663, 1.27365, 1.97757, 3.34355" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.150779, 0.160416, 0.185299, 0.250237, 0.418929, 0.85122, 1.9616", \
            "0.152526, 0.162444, 0.187565, 0.252674, 0.421655, 0.853978, 1.9639", \
            "0.164888, 0.174523, 0.199988, 0.265634, 0.43441, 0.867347, 1.97688", \
            "0.206182, 0.215285, 0.239968, 0.304796, 0.47295, 0.905223, 2.00335", \
            "0.284347, 0.298135, 0.332622, 0.413684, 0.587785, 1.01372, 2.10511", \
            "0.384946, 0.404368, 0.452938, 0.568534, 0.826706, 1.35323, 2.37632", \
            "0.508073, 0.536838, 0.607863, 0.774734, 1.1388, 1.89337, 3.37844" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.128299, 0.141126, 0.175875, 0.265623, 0.500939, 1.11712, 2.73173", \
            "0.128225, 0.141157, 0.175891, 0.265649, 0.500943, 1.11715, 2.73173", \
            "0.128592, 0.141695, 0.175723, 0.265561, 0.500913, 1.11712, 2.73174", \
            "0.131392, 0.14365, 0.176832, 0.265825, 0.500834, 1.11713, 2.7317", \
            "0.188949, 0.200318, 0.229275, 0.303652, 0.515019, 1.11719, 2.73174", \
            "0.363712, 0.376856, 0.41024, 0.49122, 0.686871, 1.2008, 2.73661", \
            "0.763645, 0.784142, 0.834536, 0.951294, 1.20259, 1.73839, 3.04889" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00131004, 0.0034324, 0.00899314, 0.0235627, 0.0617361, 0.161753" \
          );
          values ( \
            "0.195979, 0.209997, 0.247285, 0.344077, 0.596186, 1.25174, 2.96408", \
            "0.195942, 0.210098, 0.24739, 0.344259, 0.596246, 1.25176, 2.96409", \
            "0.195524, 0.209886, 0.247002, 0.344147, 0.596396, 1.2518, 2.96409", \
            "0.206157, 0.218496, 0.251949, 0.343266, 0.595517, 1.25172, 2.96408", \
            "0.292013, 0.306666, 0.343276, 0.419022, 0.630812, 1.25057, 2.96404", \
            "0.445495, 0.464685, 0.512883, 0.627734, 0.881907, 1.42035, 2.99791", \
            "0.794415, 0.822726, 0.890787, 1.04821, 1.3894, 2.10783, 3.55575" \
          );
        }
      }
    }
  }
}
