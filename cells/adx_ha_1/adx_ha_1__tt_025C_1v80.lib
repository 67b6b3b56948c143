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
  cell ("adx_ha_1") {
    area : 71.3184;
    cell_footprint : "adx_ha";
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
      capacitance : 0.0226205;
      direction : "input";
      fall_capacitance : 0.0226209;
      rise_capacitance : 0.0226202;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0239228;
      direction : "input";
      fall_capacitance : 0.0238883;
      rise_capacitance : 0.0239573;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.125656;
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
            "0.0594537, 0.0596826, 0.0600917, 0.0605313, 0.060748, 0.0608186, 0.0608742", \
            "0.0585024, 0.0587942, 0.0592009, 0.0596437, 0.0598667, 0.059956, 0.0600178", \
            "0.0576803, 0.0579821, 0.0583423, 0.0587652, 0.059013, 0.0591119, 0.0592215", \
            "0.0581492, 0.058271, 0.0585419, 0.0589489, 0.0592774, 0.0594419, 0.0595498", \
            "0.0622965, 0.0623094, 0.0624332, 0.0627363, 0.0631361, 0.0634017, 0.0635723", \
            "0.075097, 0.0750197, 0.074949, 0.0750757, 0.0756913, 0.0757217, 0.0762064", \
            "0.107578, 0.107355, 0.107068, 0.106911, 0.107033, 0.107307, 0.107659" \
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
            "0.00269461, 0.00283089, 0.00309389, 0.0033733, 0.00347744, 0.00347021, 0.00346262", \
            "0.00198046, 0.00210726, 0.00236922, 0.0026486, 0.00275533, 0.00275629, 0.00274842", \
            "0.000827877, 0.000941903, 0.00117511, 0.00144277, 0.00157572, 0.00159432, 0.00162096", \
            "0.000168578, 0.000213305, 0.000335461, 0.000549621, 0.000726706, 0.000796412, 0.000818105", \
            "0.00243075, 0.00239916, 0.00238833, 0.00246147, 0.00260364, 0.00270771, 0.00275093", \
            "0.0130775, 0.0129661, 0.0127916, 0.012629, 0.012558, 0.0126267, 0.0126513", \
            "0.0438533, 0.0436416, 0.0432705, 0.0427486, 0.0422466, 0.0419945, 0.041936" \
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
            "0.0834903, 0.083686, 0.0844934, 0.0843742, 0.084841, 0.0852675, 0.0856048", \
            "0.0821358, 0.0829506, 0.0832232, 0.0836451, 0.0841207, 0.0845424, 0.0848981", \
            "0.0818486, 0.0823095, 0.0828477, 0.0829778, 0.0833857, 0.0838385, 0.0841967", \
            "0.0820896, 0.0825753, 0.0827718, 0.0831501, 0.0836043, 0.0841269, 0.0845084", \
            "0.0863092, 0.0866402, 0.0866994, 0.0869538, 0.0873569, 0.08798, 0.0884234", \
            "0.0999308, 0.0999047, 0.0997887, 0.0998384, 0.100157, 0.101017, 0.101516", \
            "0.134437, 0.134204, 0.133885, 0.133743, 0.133774, 0.134427, 0.134959" \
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
            "-0.00480415, -0.0046438, -0.00415328, -0.0040477, -0.00380744, -0.00365092, -0.00354177", \
            "-0.00617608, -0.00583765, -0.00557654, -0.00524473, -0.00499992, -0.00485458, -0.00473276", \
            "-0.00814095, -0.0078862, -0.00752728, -0.00732351, -0.00710105, -0.00693283, -0.00681531", \
            "-0.010153, -0.00993376, -0.00976006, -0.00948656, -0.00923952, -0.00902611, -0.00889541", \
            "-0.00931405, -0.00919133, -0.00913578, -0.00897417, -0.00877173, -0.00851572, -0.0083531", \
            "0.000309513, 0.000241572, 0.000110495, 3.25563e-05, 8.0456e-05, 0.000268054, 0.000445326", \
            "0.0318543, 0.0316455, 0.0312891, 0.0308238, 0.0303938, 0.0303361, 0.0303987" \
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
            "0.120075, 0.130888, 0.154324, 0.204491, 0.322727, 0.624953, 1.41104", \
            "0.12237, 0.133117, 0.156496, 0.206685, 0.324961, 0.627157, 1.41343", \
            "0.130369, 0.141015, 0.164177, 0.214336, 0.332716, 0.635304, 1.42436", \
            "0.153053, 0.163393, 0.186194, 0.236354, 0.355153, 0.658297, 1.44614", \
            "0.195186, 0.206282, 0.230557, 0.282386, 0.401951, 0.705369, 1.49351", \
            "0.257156, 0.269418, 0.295283, 0.349596, 0.473043, 0.779299, 1.56719", \
            "0.356077, 0.370325, 0.399983, 0.459158, 0.586072, 0.894389, 1.68719" \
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
            "0.0973065, 0.106993, 0.128126, 0.174046, 0.284064, 0.566752, 1.30346", \
            "0.0997297, 0.109387, 0.13048, 0.176388, 0.286447, 0.569217, 1.30588", \
            "0.10753, 0.117135, 0.138078, 0.183967, 0.29411, 0.57692, 1.31307", \
            "0.128104, 0.137463, 0.158094, 0.203851, 0.31417, 0.597048, 1.33404", \
            "0.158143, 0.168218, 0.189974, 0.237491, 0.349009, 0.632242, 1.36911", \
            "0.196752, 0.208318, 0.232279, 0.281695, 0.395255, 0.680939, 1.41775", \
            "0.238089, 0.252196, 0.281178, 0.336877, 0.455183, 0.746043, 1.48675" \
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
            "0.0277458, 0.0362494, 0.0576788, 0.113495, 0.263281, 0.660508, 1.69852", \
            "0.0277493, 0.0362764, 0.0576443, 0.113541, 0.263233, 0.660298, 1.69774", \
            "0.0277729, 0.0363687, 0.0577584, 0.11362, 0.263357, 0.660342, 1.69749", \
            "0.0279892, 0.0366675, 0.0581126, 0.113913, 0.263437, 0.660432, 1.69723", \
            "0.0331258, 0.0419354, 0.0633327, 0.117104, 0.264153, 0.660384, 1.69799", \
            "0.0401979, 0.0492177, 0.0702569, 0.123965, 0.271088, 0.662881, 1.69794", \
            "0.0532234, 0.0630121, 0.0847299, 0.136656, 0.277237, 0.668184, 1.70244" \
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
            "0.0324923, 0.0417862, 0.0651648, 0.126896, 0.29256, 0.730115, 1.87465", \
            "0.0324505, 0.0417846, 0.0652471, 0.126894, 0.292339, 0.730536, 1.87485", \
            "0.0324922, 0.0418329, 0.0652961, 0.126927, 0.292585, 0.730606, 1.87242", \
            "0.0333361, 0.0427307, 0.0658982, 0.127056, 0.292548, 0.729955, 1.87488", \
            "0.0377915, 0.0474212, 0.0708358, 0.131589, 0.294017, 0.730353, 1.87467", \
            "0.0468068, 0.0568744, 0.0798325, 0.137828, 0.299499, 0.733635, 1.87361", \
            "0.0611682, 0.0732132, 0.0980882, 0.15478, 0.311851, 0.744011, 1.88037" \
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
            "0.140582, 0.151461, 0.17493, 0.225557, 0.344587, 0.647864, 1.43521", \
            "0.14306, 0.153952, 0.177456, 0.228107, 0.34717, 0.650182, 1.43783", \
            "0.151358, 0.162129, 0.185559, 0.236195, 0.355301, 0.658754, 1.44642", \
            "0.174484, 0.185175, 0.208305, 0.258832, 0.378179, 0.681935, 1.4705", \
            "0.226303, 0.237429, 0.261101, 0.311822, 0.431436, 0.735629, 1.52456", \
            "0.306793, 0.318962, 0.344718, 0.398313, 0.521114, 0.826486, 1.61537", \
            "0.439437, 0.453935, 0.483002, 0.540364, 0.665256, 0.973119, 1.76562" \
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
            "0.110241, 0.120056, 0.141399, 0.187813, 0.29832, 0.581301, 1.31716", \
            "0.1134, 0.123206, 0.144547, 0.190938, 0.301472, 0.584587, 1.32108", \
            "0.11999, 0.129769, 0.15105, 0.197405, 0.307983, 0.591147, 1.32731", \
            "0.133894, 0.143539, 0.164584, 0.210832, 0.321478, 0.604444, 1.34104", \
            "0.156591, 0.167082, 0.189486, 0.237243, 0.34878, 0.631855, 1.36913", \
            "0.182606, 0.194786, 0.220224, 0.271676, 0.386201, 0.670978, 1.40788", \
            "0.196131, 0.211, 0.241952, 0.301777, 0.424071, 0.716345, 1.45608" \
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
            "0.0305103, 0.0388344, 0.0596346, 0.114619, 0.263785, 0.660959, 1.69868", \
            "0.0304819, 0.0389024, 0.0596267, 0.114466, 0.263871, 0.66086, 1.69905", \
            "0.030524, 0.0389092, 0.0596384, 0.114663, 0.263956, 0.661104, 1.69852", \
            "0.0304737, 0.0388773, 0.0597847, 0.114673, 0.263977, 0.661015, 1.69831", \
            "0.0342887, 0.0426836, 0.0629282, 0.116277, 0.264472, 0.661155, 1.69744", \
            "0.0421302, 0.0507835, 0.070954, 0.123487, 0.270034, 0.662812, 1.69824", \
            "0.05506, 0.0638358, 0.0839077, 0.133975, 0.275137, 0.667596, 1.7022" \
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
            "0.0329633, 0.0422968, 0.065645, 0.12714, 0.292543, 0.730605, 1.87135", \
            "0.0329681, 0.0423106, 0.0656489, 0.127188, 0.292315, 0.730425, 1.87378", \
            "0.0329726, 0.0423089, 0.0656692, 0.127211, 0.292919, 0.730452, 1.8725", \
            "0.0334938, 0.0427876, 0.0660372, 0.127351, 0.292791, 0.729708, 1.87351", \
            "0.0380644, 0.0478198, 0.071062, 0.130876, 0.293432, 0.729538, 1.87504", \
            "0.0472625, 0.0581059, 0.0821329, 0.140098, 0.299146, 0.732021, 1.87364", \
            "0.0629946, 0.0757655, 0.102788, 0.161358, 0.316348, 0.744506, 1.87714" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.121433;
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
            "0.0764356, 0.0764941, 0.0762436, 0.0753648, 0.0740531, 0.0725886, 0.0715478", \
            "0.0760432, 0.0761147, 0.0757648, 0.0750131, 0.0737224, 0.0722812, 0.0712602", \
            "0.07555, 0.0756328, 0.0752961, 0.0746827, 0.0733435, 0.0719165, 0.0708935", \
            "0.0751374, 0.0751837, 0.0748914, 0.0742433, 0.0730973, 0.0717375, 0.0707068", \
            "0.0753122, 0.07536, 0.0751639, 0.0747168, 0.0738429, 0.0726548, 0.071654", \
            "0.0792757, 0.0792967, 0.0791819, 0.0789441, 0.0784088, 0.0775044, 0.0765324", \
            "0.0930119, 0.0929753, 0.0928964, 0.0927162, 0.0925342, 0.0921195, 0.0912296" \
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
            "0.0279771, 0.0281421, 0.0280157, 0.0270732, 0.0257583, 0.0243811, 0.0235051", \
            "0.0275126, 0.0276897, 0.0273669, 0.0266292, 0.0253264, 0.0239591, 0.0230882", \
            "0.0266264, 0.0268167, 0.0265014, 0.0259845, 0.0245413, 0.0231842, 0.0223264", \
            "0.0256789, 0.0258324, 0.0255558, 0.0249301, 0.0237727, 0.0224684, 0.0215824", \
            "0.0253172, 0.0254698, 0.0253058, 0.024932, 0.0241139, 0.0229748, 0.022027", \
            "0.0286693, 0.028762, 0.0286754, 0.0285097, 0.028071, 0.0272423, 0.0262757", \
            "0.0418718, 0.0418133, 0.041681, 0.0415328, 0.0410428, 0.0405934, 0.0397504" \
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
            "0.0027063, 0.00282683, 0.00304914, 0.00330088, 0.00350293, 0.00360179, 0.00362803", \
            "0.00201906, 0.00216949, 0.00245877, 0.00287141, 0.00325113, 0.00347542, 0.00356459", \
            "0.000882406, 0.001057, 0.00142541, 0.00202995, 0.00269669, 0.00314864, 0.00337096", \
            "0.000240757, 0.000380203, 0.000703489, 0.0013469, 0.00224038, 0.0030042, 0.00343429", \
            "0.00247274, 0.00248817, 0.00255435, 0.00281426, 0.00344648, 0.00428202, 0.00489968", \
            "0.01304, 0.0128377, 0.0123901, 0.0116365, 0.0108658, 0.0105902, 0.0107173", \
            "0.0437373, 0.0432714, 0.0421625, 0.0398583, 0.0360994, 0.0319946, 0.0289788" \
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
            "0.0593975, 0.0595033, 0.0596949, 0.0598672, 0.0600294, 0.0601147, 0.0601713", \
            "0.058564, 0.058695, 0.0589333, 0.0592633, 0.0595531, 0.0597238, 0.0598272", \
            "0.0577887, 0.0579093, 0.0581496, 0.058547, 0.0590021, 0.059288, 0.0594705", \
            "0.05812, 0.0581785, 0.0582917, 0.0585511, 0.0589488, 0.0593305, 0.0595781", \
            "0.0622704, 0.0622087, 0.0620551, 0.0618328, 0.061659, 0.0616535, 0.0617532", \
            "0.0750664, 0.0748669, 0.0743923, 0.0734312, 0.0719, 0.0702645, 0.0691152", \
            "0.107552, 0.107218, 0.106411, 0.104603, 0.10117, 0.0961918, 0.0909072" \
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
            "0.0872245, 0.0875455, 0.0872368, 0.0865647, 0.0853106, 0.0838204, 0.0827482", \
            "0.0867509, 0.0870653, 0.0867636, 0.0861031, 0.0848613, 0.0833798, 0.0823138", \
            "0.0862864, 0.0865816, 0.0862899, 0.0858705, 0.0844673, 0.0829794, 0.081893", \
            "0.0853442, 0.0856747, 0.0854493, 0.0848729, 0.0837788, 0.0824252, 0.0813835", \
            "0.0842987, 0.0844891, 0.0843446, 0.0839569, 0.0831783, 0.0821127, 0.0812205", \
            "0.0876496, 0.0876373, 0.0875741, 0.0873564, 0.086888, 0.0861046, 0.0852854", \
            "0.10247, 0.102444, 0.102352, 0.102174, 0.101919, 0.101701, 0.100935" \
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
            "0.026254, 0.0264183, 0.026461, 0.026512, 0.0264914, 0.026422, 0.0263677", \
            "0.0257777, 0.0259496, 0.0259944, 0.0260494, 0.0260325, 0.025962, 0.0259046", \
            "0.0250829, 0.0252621, 0.0253092, 0.0254537, 0.0253761, 0.0253019, 0.0252455", \
            "0.0243556, 0.0245548, 0.0246149, 0.0246865, 0.024704, 0.024648, 0.0245845", \
            "0.024513, 0.0246678, 0.0247147, 0.024786, 0.0248548, 0.0248578, 0.0248045", \
            "0.028439, 0.0284658, 0.0284768, 0.0284951, 0.0285465, 0.0286065, 0.0285852", \
            "0.0431038, 0.0430336, 0.0428832, 0.042626, 0.0425405, 0.0422221, 0.0421902" \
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
            "-0.00476349, -0.00453526, -0.00422781, -0.00358132, -0.00359708, -0.00342459, -0.00331108", \
            "-0.00600272, -0.00568031, -0.00530355, -0.00482919, -0.0043764, -0.00408812, -0.00391768", \
            "-0.00806601, -0.00772175, -0.00727032, -0.00659381, -0.0058437, -0.00531531, -0.00501598", \
            "-0.0100734, -0.00975007, -0.00932434, -0.00853676, -0.00748764, -0.00659487, -0.00605737", \
            "-0.00926466, -0.00908291, -0.00891884, -0.00846012, -0.00757611, -0.00649738, -0.00572245", \
            "0.000288447, 0.000157539, -0.000180931, -0.000721469, -0.00118653, -0.00114536, -0.000823762", \
            "0.031751, 0.0313211, 0.0302905, 0.0281479, 0.0245994, 0.0206632, 0.0177705" \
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
            "0.0834724, 0.0836752, 0.0837746, 0.0845575, 0.0839913, 0.0841749, 0.0843853", \
            "0.0825664, 0.0829665, 0.0830964, 0.0831862, 0.0834135, 0.0836305, 0.083858", \
            "0.081849, 0.082271, 0.0824232, 0.0825616, 0.0828622, 0.0831373, 0.0834032", \
            "0.0820765, 0.0825202, 0.0826143, 0.0827337, 0.0829315, 0.0832114, 0.0834938", \
            "0.086306, 0.0865801, 0.0863978, 0.086138, 0.0858295, 0.0857153, 0.0857414", \
            "0.0999263, 0.0998188, 0.0993321, 0.0983721, 0.0967514, 0.0949528, 0.0936089", \
            "0.134435, 0.134106, 0.133296, 0.13143, 0.127809, 0.122394, 0.116688" \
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
            "0.342271, 0.348896, 0.366055, 0.409974, 0.5239, 0.822965, 1.60918", \
            "0.343655, 0.350299, 0.367398, 0.411477, 0.525518, 0.824691, 1.61096", \
            "0.34895, 0.355647, 0.372846, 0.417069, 0.531308, 0.830571, 1.61754", \
            "0.364209, 0.371044, 0.388358, 0.432979, 0.547698, 0.847245, 1.63433", \
            "0.396404, 0.403346, 0.421337, 0.467124, 0.583346, 0.883642, 1.67062", \
            "0.441435, 0.448671, 0.467033, 0.513294, 0.632667, 0.935396, 1.72257", \
            "0.494316, 0.502111, 0.52182, 0.571229, 0.692946, 0.996764, 1.78216" \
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
            "0.258425, 0.264385, 0.279777, 0.318805, 0.419796, 0.688203, 1.39821", \
            "0.260867, 0.266817, 0.282183, 0.321206, 0.422322, 0.690843, 1.4006", \
            "0.267315, 0.273264, 0.288728, 0.327769, 0.429094, 0.697688, 1.40742", \
            "0.286914, 0.292951, 0.308523, 0.348035, 0.44979, 0.718414, 1.4276", \
            "0.336572, 0.342905, 0.359063, 0.399742, 0.502973, 0.772227, 1.4815", \
            "0.429499, 0.436185, 0.453076, 0.494711, 0.59897, 0.869894, 1.57954", \
            "0.582057, 0.589663, 0.608761, 0.654794, 0.764725, 1.03683, 1.74344" \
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
            "0.415362, 0.205197, 0.228057, 0.286661, 0.438286, 0.837429, 1.88891", \
            "0.196424, 0.205178, 0.228196, 0.286733, 0.43813, 0.837484, 1.88938", \
            "0.196603, 0.205435, 0.228215, 0.286654, 0.438253, 0.83756, 1.88954", \
            "0.19707, 0.205748, 0.228585, 0.286956, 0.438348, 0.837758, 1.88914", \
            "0.200666, 0.20926, 0.231473, 0.288965, 0.439255, 0.837892, 1.88865", \
            "0.188891, 0.198221, 0.222731, 0.283474, 0.437155, 0.840081, 1.88961", \
            "0.182133, 0.191313, 0.213772, 0.272302, 0.424147, 0.828854, 1.88455" \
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
            "0.142037, 0.1504, 0.172824, 0.231874, 0.387695, 0.800087, 1.88156", \
            "0.142044, 0.150372, 0.172812, 0.231711, 0.387399, 0.801014, 1.88236", \
            "0.142169, 0.150455, 0.172787, 0.23183, 0.387824, 0.801685, 1.88224", \
            "0.142383, 0.150646, 0.172878, 0.231783, 0.38798, 0.801791, 1.88499", \
            "0.144546, 0.152763, 0.174489, 0.232743, 0.388195, 0.800075, 1.8853", \
            "0.144402, 0.152248, 0.173934, 0.231828, 0.386917, 0.800533, 1.88343", \
            "0.159499, 0.166851, 0.186499, 0.2398, 0.387197, 0.794672, 1.87862" \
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
            "0.0874538, 0.0934434, 0.10865, 0.146924, 0.244277, 0.495854, 1.15059", \
            "0.0899439, 0.0960577, 0.111575, 0.150427, 0.248511, 0.500596, 1.15573", \
            "0.0964197, 0.102625, 0.118434, 0.158041, 0.257242, 0.510267, 1.16582", \
            "0.115431, 0.121418, 0.136966, 0.17668, 0.276718, 0.530985, 1.18751", \
            "0.153495, 0.161544, 0.181072, 0.225457, 0.324896, 0.579385, 1.2366", \
            "0.20599, 0.217457, 0.24524, 0.307845, 0.436973, 0.697009, 1.35196", \
            "0.282057, 0.298248, 0.337486, 0.426263, 0.608847, 0.957172, 1.62979" \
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
            "0.0758068, 0.0821059, 0.0981877, 0.13959, 0.246116, 0.521685, 1.23779", \
            "0.0775121, 0.0838301, 0.1002, 0.142099, 0.249183, 0.524858, 1.24178", \
            "0.0840973, 0.0902758, 0.106523, 0.148576, 0.25617, 0.532631, 1.24892", \
            "0.104311, 0.110118, 0.125318, 0.166044, 0.273108, 0.549905, 1.26687", \
            "0.130365, 0.139161, 0.160541, 0.209632, 0.31606, 0.590977, 1.30742", \
            "0.165198, 0.176711, 0.204774, 0.269659, 0.409196, 0.69266, 1.404", \
            "0.208361, 0.224714, 0.263423, 0.350638, 0.534011, 0.906012, 1.64117" \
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
            "0.0727389, 0.0803769, 0.100232, 0.151982, 0.286207, 0.636319, 1.54899", \
            "0.0727272, 0.0803715, 0.100248, 0.151885, 0.286206, 0.636437, 1.54979", \
            "0.0726362, 0.0802766, 0.100196, 0.151992, 0.286217, 0.636102, 1.55006", \
            "0.0744689, 0.0815152, 0.100224, 0.151794, 0.286122, 0.636524, 1.5498", \
            "0.103589, 0.110467, 0.127001, 0.168192, 0.288953, 0.636238, 1.54991", \
            "0.164301, 0.172776, 0.193787, 0.241451, 0.350569, 0.651301, 1.54958", \
            "0.284645, 0.296884, 0.325672, 0.389853, 0.52267, 0.806606, 1.58555" \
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
            "0.0985092, 0.108023, 0.13282, 0.196217, 0.359325, 0.778992, 1.87384", \
            "0.0982995, 0.107874, 0.132673, 0.196305, 0.359256, 0.778462, 1.87307", \
            "0.097465, 0.107111, 0.132073, 0.195836, 0.359181, 0.778673, 1.8706", \
            "0.106185, 0.114205, 0.135849, 0.195347, 0.358843, 0.778937, 1.8702", \
            "0.144471, 0.154626, 0.172996, 0.22223, 0.36572, 0.77937, 1.87388", \
            "0.190893, 0.202189, 0.230625, 0.297684, 0.438489, 0.803327, 1.87209", \
            "0.299108, 0.313349, 0.34584, 0.424046, 0.600395, 0.97183, 1.9236" \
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
            "0.379688, 0.386941, 0.404259, 0.448454, 0.56245, 0.861028, 1.64637", \
            "0.383059, 0.390269, 0.407605, 0.451933, 0.566044, 0.864772, 1.65032", \
            "0.390271, 0.397585, 0.41494, 0.459811, 0.573779, 0.872668, 1.65894", \
            "0.401517, 0.409289, 0.426834, 0.471676, 0.586613, 0.886188, 1.67301", \
            "0.421752, 0.429329, 0.447454, 0.493414, 0.610042, 0.911094, 1.69873", \
            "0.463863, 0.471178, 0.489471, 0.535334, 0.654699, 0.957704, 1.74559", \
            "0.525068, 0.533028, 0.553538, 0.604028, 0.726764, 1.02884, 1.81259" \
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
            "0.256723, 0.263498, 0.280889, 0.323652, 0.430621, 0.70533, 1.42171", \
            "0.259245, 0.266043, 0.283446, 0.326285, 0.433196, 0.708178, 1.42418", \
            "0.267064, 0.273951, 0.291263, 0.334171, 0.441144, 0.716086, 1.43227", \
            "0.288793, 0.295687, 0.312927, 0.355824, 0.462964, 0.737942, 1.45398", \
            "0.343376, 0.350242, 0.367531, 0.410479, 0.517732, 0.792762, 1.50901", \
            "0.445721, 0.452786, 0.470689, 0.514412, 0.622264, 0.897889, 1.61392", \
            "0.606239, 0.614208, 0.633814, 0.680228, 0.790184, 1.06585, 1.78131" \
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
            "0.19457, 0.203662, 0.226339, 0.285318, 0.437253, 0.836904, 1.88783", \
            "0.194697, 0.203643, 0.226529, 0.285402, 0.437522, 0.837236, 1.88881", \
            "0.194776, 0.203568, 0.2266, 0.285236, 0.437604, 0.837425, 1.88908", \
            "0.195183, 0.204157, 0.227002, 0.285543, 0.43762, 0.837298, 1.88938", \
            "0.198467, 0.207164, 0.229636, 0.287424, 0.438495, 0.837543, 1.88873", \
            "0.191906, 0.201237, 0.224602, 0.283528, 0.43582, 0.839611, 1.88937", \
            "0.190609, 0.199262, 0.22175, 0.278945, 0.427377, 0.826016, 1.88204" \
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
            "0.116704, 0.125167, 0.147022, 0.20561, 0.362897, 0.780644, 1.8741", \
            "0.116854, 0.12516, 0.147, 0.20573, 0.362563, 0.779511, 1.8743", \
            "0.116851, 0.125019, 0.147081, 0.205705, 0.362816, 0.780331, 1.87287", \
            "0.116813, 0.125064, 0.147071, 0.205631, 0.362728, 0.779265, 1.87419", \
            "0.117535, 0.125862, 0.147506, 0.205982, 0.36317, 0.780187, 1.87058", \
            "0.12625, 0.133576, 0.154171, 0.210472, 0.3651, 0.780882, 1.87431", \
            "0.152236, 0.159079, 0.176641, 0.22684, 0.372909, 0.783115, 1.87121" \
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
            "0.103615, 0.109722, 0.125177, 0.163716, 0.26113, 0.5128, 1.16763", \
            "0.106711, 0.112932, 0.128654, 0.167714, 0.265771, 0.517907, 1.17285", \
            "0.112717, 0.119036, 0.135068, 0.174945, 0.274219, 0.527278, 1.18294", \
            "0.125075, 0.131312, 0.14726, 0.187503, 0.288089, 0.542594, 1.19924", \
            "0.149754, 0.157012, 0.175041, 0.21819, 0.319333, 0.57462, 1.23225", \
            "0.185336, 0.195317, 0.21957, 0.274663, 0.392921, 0.653706, 1.31007", \
            "0.227779, 0.241933, 0.276364, 0.354315, 0.515051, 0.829932, 1.50074" \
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
            "0.0977509, 0.103958, 0.120021, 0.161363, 0.267615, 0.542535, 1.25612", \
            "0.0995835, 0.1058, 0.121972, 0.163508, 0.269966, 0.545014, 1.25928", \
            "0.105967, 0.112212, 0.128458, 0.17016, 0.276891, 0.552058, 1.26584", \
            "0.125035, 0.131057, 0.146774, 0.187903, 0.294279, 0.569443, 1.28384", \
            "0.163132, 0.170713, 0.189554, 0.234237, 0.337877, 0.611079, 1.3243", \
            "0.215828, 0.225537, 0.24983, 0.308057, 0.437885, 0.713889, 1.42125", \
            "0.296729, 0.309466, 0.341271, 0.416254, 0.583339, 0.937839, 1.66047" \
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
            "0.0728264, 0.0804432, 0.100228, 0.151814, 0.286319, 0.6366, 1.5494", \
            "0.072828, 0.0804569, 0.100208, 0.151859, 0.286167, 0.636386, 1.55001", \
            "0.0728169, 0.0804746, 0.100322, 0.151812, 0.286064, 0.636192, 1.5498", \
            "0.0743542, 0.0816136, 0.100783, 0.152028, 0.286326, 0.636177, 1.54966", \
            "0.0961266, 0.102518, 0.119172, 0.16326, 0.289315, 0.636367, 1.54959", \
            "0.155604, 0.162637, 0.179807, 0.22278, 0.332645, 0.649014, 1.54957", \
            "0.28019, 0.288986, 0.310569, 0.362204, 0.47987, 0.763282, 1.58015" \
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
            "0.128796, 0.137876, 0.161676, 0.22376, 0.384337, 0.800962, 1.88172", \
            "0.128681, 0.137752, 0.161647, 0.223716, 0.38461, 0.80099, 1.88394", \
            "0.127914, 0.137165, 0.161285, 0.223662, 0.384329, 0.800706, 1.88321", \
            "0.131664, 0.139921, 0.162142, 0.222076, 0.384234, 0.800846, 1.88467", \
            "0.16744, 0.174116, 0.192573, 0.24408, 0.389081, 0.800492, 1.88472", \
            "0.220031, 0.230739, 0.257217, 0.320738, 0.456366, 0.820561, 1.88187", \
            "0.325987, 0.338936, 0.370223, 0.446192, 0.618963, 0.985724, 1.93439" \
          );
        }
      }
    }
  }
}
