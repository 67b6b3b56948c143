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
  cell ("adx_xnor2_1") {
    area : 53.8016;
    cell_leakage_power : 46.6547;
    leakage_power () {
      value : 27.3662;
      when : "!A&!B";
    }
    leakage_power () {
      value : 42.9003;
      when : "!A&B";
    }
    leakage_power () {
      value : 47.8694;
      when : "A&!B";
    }
    leakage_power () {
      value : 68.483;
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
      capacitance : 0.0151617;
      direction : "input";
      fall_capacitance : 0.0157152;
      max_transition : 5.0;
      rise_capacitance : 0.0146082;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0144034;
      direction : "input";
      fall_capacitance : 0.0143913;
      max_transition : 5.0;
      rise_capacitance : 0.0144156;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (A&B)";
      max_capacitance : 0.146494;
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0292938, 0.0298346, 0.0299453, 0.0301958, 0.0304987, 0.0308056, 0.0309814", \
            "0.0285301, 0.0291682, 0.0292645, 0.0295053, 0.0298232, 0.0301293, 0.0306653", \
            "0.0276715, 0.027987, 0.0281099, 0.0283616, 0.0286677, 0.0289733, 0.0293827", \
            "0.0266318, 0.0268851, 0.0269494, 0.0272024, 0.0275254, 0.0278622, 0.0281691", \
            "0.0267134, 0.0267898, 0.0268566, 0.0271088, 0.027501, 0.0278307, 0.0281651", \
            "0.0329419, 0.0329368, 0.0329766, 0.0333011, 0.0338013, 0.0342362, 0.0341576", \
            "0.0582062, 0.0581667, 0.058111, 0.0581982, 0.0584174, 0.058673, 0.0588906" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0626104, 0.0625006, 0.0623421, 0.0621853, 0.0621082, 0.0621411, 0.0611201", \
            "0.0620006, 0.0625996, 0.0624458, 0.0622874, 0.0622116, 0.0622491, 0.0608808", \
            "0.0621744, 0.0624179, 0.0622699, 0.0621066, 0.0620315, 0.0620748, 0.0609254", \
            "0.0616461, 0.0617736, 0.0615975, 0.0614314, 0.0613703, 0.061439, 0.0603045", \
            "0.0619447, 0.0618901, 0.0616985, 0.0615596, 0.0615294, 0.0616033, 0.0600049", \
            "0.0681298, 0.0680187, 0.0678715, 0.0677787, 0.0678407, 0.0679922, 0.0653988", \
            "0.0913683, 0.0912439, 0.0910483, 0.0908699, 0.0907593, 0.0920403, 0.0922186" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0302978, 0.0296978, 0.0299434, 0.030295, 0.030593, 0.031, 0.031609", \
            "0.0289179, 0.0298938, 0.030139, 0.0304942, 0.0307928, 0.0312266, 0.0318235", \
            "0.0284336, 0.0297384, 0.0299693, 0.0303018, 0.0306325, 0.0311957, 0.0319822", \
            "0.029123, 0.0296338, 0.0297778, 0.0301682, 0.0306008, 0.0316234, 0.0331862", \
            "0.0321682, 0.0322118, 0.0322486, 0.0324221, 0.0358758, 0.0383347, 0.0390814", \
            "0.0419955, 0.0421238, 0.0419715, 0.0416834, 0.0420843, 0.0438408, 0.0432819", \
            "0.0704416, 0.0717736, 0.0713546, 0.0708702, 0.0705586, 0.0727757, 0.0727229" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.00429949, 0.00431704, 0.00445359, 0.00467055, 0.0048609, 0.00500192, 0.0052118", \
            "0.00352262, 0.00379517, 0.0039087, 0.00412882, 0.00431381, 0.00445932, 0.00483988", \
            "0.00240512, 0.00282208, 0.00296391, 0.00315878, 0.00336614, 0.00351628, 0.00385772", \
            "0.00201813, 0.00217447, 0.00223008, 0.0024208, 0.00264538, 0.00282337, 0.00311399", \
            "0.00371458, 0.00371733, 0.00366983, 0.00369164, 0.00373, 0.00393804, 0.00429705", \
            "0.0129599, 0.0129478, 0.012731, 0.0123451, 0.0123252, 0.0122524, 0.012743", \
            "0.0448686, 0.0442071, 0.0437619, 0.0431152, 0.0423258, 0.0417162, 0.0414732" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0300883, 0.0305104, 0.0306597, 0.0309653, 0.0312835, 0.0315485, 0.0317939", \
            "0.0296736, 0.0299336, 0.0300845, 0.0303834, 0.0307035, 0.0309722, 0.031403", \
            "0.0288096, 0.0291133, 0.029244, 0.0295493, 0.0298779, 0.0301416, 0.0303448", \
            "0.0282272, 0.0284608, 0.0285906, 0.0288946, 0.029223, 0.0294742, 0.0297107", \
            "0.0288046, 0.0288883, 0.0290605, 0.0293578, 0.029699, 0.0299678, 0.0301931", \
            "0.0356477, 0.0356624, 0.0358237, 0.0360997, 0.0364846, 0.0368539, 0.0367661", \
            "0.0634758, 0.0634474, 0.0633907, 0.0634928, 0.0637134, 0.063847, 0.0640126" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0680892, 0.0689544, 0.0687818, 0.0686341, 0.0685855, 0.0686863, 0.0680001", \
            "0.068658, 0.0690729, 0.0688944, 0.0687459, 0.0686992, 0.0687985, 0.0679228", \
            "0.068601, 0.069059, 0.0688901, 0.0687384, 0.0686927, 0.0687956, 0.0679201", \
            "0.0677668, 0.0680816, 0.0679056, 0.0677541, 0.0677135, 0.0678039, 0.0671212", \
            "0.0671231, 0.0670668, 0.0669566, 0.0667901, 0.0667414, 0.0668267, 0.0657231", \
            "0.0736205, 0.0735135, 0.0734073, 0.0732696, 0.0732365, 0.0733498, 0.0708692", \
            "0.099973, 0.09985, 0.0996363, 0.0994252, 0.0992675, 0.100317, 0.100507" \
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
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0414416, 0.0415613, 0.0417013, 0.0420646, 0.0424886, 0.043035, 0.0440376", \
            "0.0395438, 0.0415635, 0.0416918, 0.0420642, 0.0424856, 0.0430611, 0.0440696", \
            "0.0408224, 0.041415, 0.0415382, 0.0419006, 0.0423538, 0.0430027, 0.044176", \
            "0.040097, 0.0410946, 0.0414402, 0.0417741, 0.0423304, 0.0432486, 0.0450307", \
            "0.0437152, 0.0439654, 0.043935, 0.044167, 0.0452718, 0.0481685, 0.0503011", \
            "0.0539874, 0.0543491, 0.0541819, 0.0540802, 0.0541795, 0.0559181, 0.055679", \
            "0.0820318, 0.0851581, 0.0847638, 0.084293, 0.0839854, 0.0856597, 0.0874115" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.000584131, 0.000643696, 0.000767374, 0.00102964, 0.00126971, 0.00151806, 0.00196588", \
            "-0.000709269, -0.000176471, -5.78369e-05, 0.000210017, 0.000442575, 0.000690823, 0.00119765", \
            "-0.00206648, -0.00185304, -0.00175266, -0.00149904, -0.00124934, -0.00099728, -0.000607721", \
            "-0.00385903, -0.00362811, -0.00345728, -0.00322833, -0.00297438, -0.00270323, -0.00229743", \
            "-0.0030968, -0.00304451, -0.00303898, -0.00292292, -0.00287072, -0.00258746, -0.00212501", \
            "0.00565581, 0.0056944, 0.00550716, 0.00529578, 0.00516304, 0.00525229, 0.00588185", \
            "0.0388086, 0.0381367, 0.0377149, 0.0371019, 0.0363904, 0.0358614, 0.0357387" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.552801, 0.57437, 0.620546, 0.715311, 0.917893, 1.40165, 2.63459", \
            "0.556799, 0.578357, 0.624517, 0.719271, 0.921852, 1.40561, 2.63863", \
            "0.567484, 0.589195, 0.635545, 0.730169, 0.932764, 1.41652, 2.64933", \
            "0.610052, 0.631813, 0.678068, 0.772701, 0.975292, 1.45907, 2.6919", \
            "0.744514, 0.766207, 0.812537, 0.907316, 1.11017, 1.594, 2.82665", \
            "1.02598, 1.04801, 1.09474, 1.19037, 1.39413, 1.87922, 3.11237", \
            "1.59734, 1.62124, 1.67148, 1.77218, 1.98196, 2.46858, 3.70008" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.656519, 0.680312, 0.723134, 0.803296, 0.969192, 1.37237, 2.39402", \
            "0.657293, 0.681507, 0.724293, 0.804475, 0.970378, 1.37353, 2.39433", \
            "0.669326, 0.691464, 0.734299, 0.814396, 0.980361, 1.38357, 2.40447", \
            "0.702042, 0.723702, 0.766469, 0.846645, 1.01256, 1.41577, 2.43695", \
            "0.77229, 0.794024, 0.836908, 0.917095, 1.08314, 1.4862, 2.50354", \
            "0.848928, 0.869359, 0.910314, 0.988774, 1.15417, 1.55668, 2.56544", \
            "0.848962, 0.870126, 0.91239, 0.993025, 1.16055, 1.56689, 2.59844" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0669732, 0.0833291, 0.121324, 0.211165, 0.441213, 1.05688, 2.67385", \
            "0.0670927, 0.0831359, 0.121336, 0.211161, 0.441176, 1.05686, 2.67389", \
            "0.0667009, 0.0835562, 0.120645, 0.210972, 0.441395, 1.05692, 2.67388", \
            "0.0666698, 0.083371, 0.120366, 0.211161, 0.441411, 1.05692, 2.67385", \
            "0.0670719, 0.0841709, 0.121433, 0.211388, 0.441528, 1.05694, 2.67387", \
            "0.0680721, 0.0848337, 0.12294, 0.213469, 0.442788, 1.05841, 2.67446", \
            "0.0804686, 0.0973843, 0.135592, 0.226565, 0.451949, 1.05914, 2.67335" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0887545, 0.103666, 0.137334, 0.214286, 0.42991, 1.02957, 2.60058", \
            "0.0883701, 0.104162, 0.136886, 0.214354, 0.429946, 1.02958, 2.60051", \
            "0.0888408, 0.104205, 0.137696, 0.214048, 0.429942, 1.02954, 2.60056", \
            "0.088335, 0.104387, 0.136969, 0.214393, 0.429963, 1.02958, 2.60051", \
            "0.088928, 0.105657, 0.138642, 0.214622, 0.430092, 1.02955, 2.60052", \
            "0.0823481, 0.0987974, 0.131914, 0.210529, 0.428066, 1.02842, 2.60091", \
            "0.0893458, 0.102897, 0.137227, 0.215584, 0.433695, 1.0327, 2.59841" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.230447, 0.251683, 0.297249, 0.390454, 0.590085, 1.06096, 2.23329", \
            "0.231459, 0.254504, 0.300013, 0.393233, 0.592901, 1.0638, 2.23656", \
            "0.242787, 0.265709, 0.311205, 0.404276, 0.604045, 1.07501, 2.24726", \
            "0.284155, 0.304962, 0.349597, 0.442306, 0.642543, 1.11382, 2.27157", \
            "0.353919, 0.375482, 0.422384, 0.520825, 0.725866, 1.18986, 2.3524", \
            "0.438388, 0.462052, 0.511543, 0.611982, 0.824769, 1.32227, 2.56053", \
            "0.494948, 0.524436, 0.585662, 0.703258, 0.937481, 1.45357, 2.70534" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.225799, 0.24331, 0.280031, 0.354472, 0.517366, 0.918776, 1.94978", \
            "0.22897, 0.246504, 0.283226, 0.357622, 0.520547, 0.921961, 1.95276", \
            "0.240199, 0.25751, 0.294007, 0.368499, 0.531429, 0.932861, 1.96372", \
            "0.28132, 0.298548, 0.334753, 0.408989, 0.572036, 0.973671, 2.00474", \
            "0.388957, 0.407414, 0.445742, 0.522979, 0.688504, 1.0905, 2.12175", \
            "0.57794, 0.600804, 0.647157, 0.734428, 0.909685, 1.32, 2.35387", \
            "0.928732, 0.958648, 1.01968, 1.13311, 1.33686, 1.77571, 2.84229" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0610973, 0.0761451, 0.114762, 0.20566, 0.437701, 1.05495, 2.67229", \
            "0.0611135, 0.0760657, 0.114567, 0.205576, 0.437733, 1.05496, 2.67227", \
            "0.0602723, 0.0771483, 0.114663, 0.205783, 0.437545, 1.05501, 2.67229", \
            "0.0597979, 0.0771123, 0.11506, 0.206051, 0.437623, 1.055, 2.67228", \
            "0.0676702, 0.0856807, 0.125455, 0.219476, 0.446159, 1.05669, 2.67233", \
            "0.0850088, 0.101724, 0.140017, 0.230816, 0.461793, 1.07795, 2.67938", \
            "0.127295, 0.147625, 0.189363, 0.280119, 0.507158, 1.10609, 2.70532" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0628156, 0.0762498, 0.111305, 0.195895, 0.421606, 1.02575, 2.5984", \
            "0.0626536, 0.0767382, 0.111244, 0.195948, 0.421654, 1.02577, 2.59835", \
            "0.0618204, 0.0764765, 0.111104, 0.196102, 0.421578, 1.0258, 2.59836", \
            "0.0614389, 0.0767338, 0.111228, 0.196321, 0.421642, 1.0258, 2.59839", \
            "0.0703412, 0.0861783, 0.121408, 0.205036, 0.425648, 1.02616, 2.59837", \
            "0.0953355, 0.113269, 0.150374, 0.232109, 0.446767, 1.03892, 2.60149", \
            "0.142791, 0.163851, 0.212171, 0.302691, 0.509772, 1.09714, 2.64607" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.52189, 0.543256, 0.588941, 0.682716, 0.883866, 1.36599, 2.59742", \
            "0.525159, 0.546518, 0.592279, 0.686011, 0.88717, 1.36929, 2.60048", \
            "0.540703, 0.562024, 0.607609, 0.701433, 0.902584, 1.3847, 2.6156", \
            "0.591125, 0.612493, 0.658225, 0.751937, 0.95309, 1.4352, 2.66649", \
            "0.739728, 0.761052, 0.806628, 0.900444, 1.10169, 1.5839, 2.81509", \
            "1.03862, 1.06035, 1.10675, 1.20153, 1.40375, 1.88636, 3.11773", \
            "1.60568, 1.62892, 1.6787, 1.77821, 1.98613, 2.4707, 3.69999" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.705072, 0.729604, 0.772267, 0.852418, 1.01844, 1.42178, 2.44659", \
            "0.71231, 0.735266, 0.777952, 0.858149, 1.02423, 1.4277, 2.45189", \
            "0.726951, 0.7502, 0.793003, 0.873241, 1.03939, 1.44303, 2.46716", \
            "0.753017, 0.776259, 0.818947, 0.899189, 1.06542, 1.46909, 2.49415", \
            "0.805144, 0.826999, 0.870083, 0.95044, 1.11662, 1.52014, 2.54187", \
            "0.896269, 0.916788, 0.957938, 1.03654, 1.20205, 1.60573, 2.61559", \
            "0.942362, 0.964064, 1.00684, 1.08768, 1.2541, 1.65768, 2.68912" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0632117, 0.0795698, 0.116914, 0.207717, 0.438753, 1.05497, 2.67225", \
            "0.0623989, 0.0799124, 0.117086, 0.207797, 0.438708, 1.05495, 2.67232", \
            "0.0634502, 0.0796346, 0.117718, 0.207973, 0.438592, 1.05493, 2.67232", \
            "0.063238, 0.0795346, 0.11688, 0.207726, 0.438753, 1.05497, 2.67232", \
            "0.063681, 0.0799475, 0.118004, 0.208201, 0.43868, 1.05495, 2.67227", \
            "0.0662583, 0.083617, 0.121236, 0.210889, 0.439889, 1.05496, 2.67229", \
            "0.0789586, 0.0946918, 0.134015, 0.223792, 0.448751, 1.05605, 2.66939" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0880832, 0.104724, 0.137402, 0.21377, 0.429538, 1.02916, 2.60002", \
            "0.0876295, 0.104769, 0.137414, 0.213833, 0.429675, 1.02938, 2.60024", \
            "0.0888108, 0.103758, 0.137455, 0.214003, 0.429816, 1.02949, 2.60047", \
            "0.0881925, 0.10478, 0.137637, 0.213954, 0.429781, 1.0295, 2.60051", \
            "0.0894072, 0.10434, 0.137927, 0.214622, 0.42997, 1.02955, 2.60056", \
            "0.0835745, 0.0995292, 0.132527, 0.211013, 0.428958, 1.02997, 2.60129", \
            "0.0907936, 0.105806, 0.139981, 0.216616, 0.431913, 1.03024, 2.59977" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.270535, 0.292029, 0.338159, 0.432812, 0.63472, 1.11158, 2.28107", \
            "0.269325, 0.294048, 0.340143, 0.434783, 0.636692, 1.11353, 2.28331", \
            "0.284175, 0.30591, 0.352128, 0.446705, 0.648672, 1.12555, 2.29477", \
            "0.32396, 0.345603, 0.391361, 0.48556, 0.687673, 1.1649, 2.33449", \
            "0.416403, 0.438363, 0.485744, 0.583532, 0.78794, 1.26108, 2.43406", \
            "0.54588, 0.569536, 0.61819, 0.717858, 0.929658, 1.42691, 2.66404", \
            "0.720184, 0.748887, 0.807055, 0.918792, 1.14466, 1.65159, 2.90131" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.249698, 0.266991, 0.303567, 0.378111, 0.54103, 0.942411, 1.97331", \
            "0.25403, 0.27142, 0.308085, 0.382612, 0.54556, 0.946937, 1.97764", \
            "0.266784, 0.284252, 0.320843, 0.395193, 0.558234, 0.959666, 1.98997", \
            "0.297071, 0.314369, 0.350854, 0.425194, 0.588263, 0.989824, 2.02096", \
            "0.374518, 0.393468, 0.432679, 0.510457, 0.675826, 1.0779, 2.10912", \
            "0.513674, 0.536952, 0.584949, 0.676477, 0.856614, 1.26781, 2.30093", \
            "0.748664, 0.779233, 0.842003, 0.960404, 1.17594, 1.62664, 2.701" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0654557, 0.0809788, 0.119377, 0.209595, 0.440506, 1.05698, 2.67395", \
            "0.0651521, 0.0804769, 0.119187, 0.20961, 0.440615, 1.05699, 2.67399", \
            "0.0645369, 0.0817649, 0.119148, 0.209565, 0.440617, 1.05693, 2.67399", \
            "0.0644131, 0.0816253, 0.119308, 0.209758, 0.440619, 1.05694, 2.67399", \
            "0.0710784, 0.0881694, 0.127826, 0.218396, 0.444495, 1.05784, 2.67405", \
            "0.0864509, 0.102048, 0.139812, 0.229806, 0.460725, 1.07572, 2.67875", \
            "0.12403, 0.142435, 0.179727, 0.267037, 0.492275, 1.09428, 2.70282" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494" \
          );
          values ( \
            "0.0621376, 0.0761882, 0.111177, 0.196012, 0.421535, 1.02579, 2.59838", \
            "0.0626446, 0.0759983, 0.111299, 0.195799, 0.42147, 1.02576, 2.59836", \
            "0.0613628, 0.0773637, 0.111471, 0.196224, 0.421683, 1.0258, 2.59838", \
            "0.0626753, 0.0760703, 0.111482, 0.195939, 0.42152, 1.02577, 2.5984", \
            "0.0705276, 0.0866574, 0.121832, 0.204634, 0.425185, 1.02613, 2.59838", \
            "0.0941529, 0.112252, 0.153202, 0.238179, 0.451453, 1.03848, 2.60047", \
            "0.140771, 0.165984, 0.215463, 0.313201, 0.527614, 1.11256, 2.65251" \
          );
        }
      }
    }
  }
}
