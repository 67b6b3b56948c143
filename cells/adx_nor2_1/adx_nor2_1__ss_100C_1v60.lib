library ("adx_ss_100C_1v60") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "ss_100C_1v60";
  default_max_transition : 1.5;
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
  cell ("adx_nor2_1") {
    area : 18.768;
    cell_leakage_power : 15.922;
    leakage_power () {
      value : 0.0377126;
      when : "!A&!B";
    }
    leakage_power () {
      value : 26.9013;
      when : "!A&B";
    }
    leakage_power () {
      value : 31.8592;
      when : "A&!B";
    }
    leakage_power () {
      value : 4.88981;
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
      capacitance : 0.00695025;
      direction : "input";
      fall_capacitance : 0.00695021;
      rise_capacitance : 0.00695029;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00756234;
      direction : "input";
      fall_capacitance : 0.00756231;
      rise_capacitance : 0.00756237;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B)";
      max_capacitance : 0.0815054;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "-0.00433808, -0.00419961, -0.00395778, -0.00373995, -0.00360436, -0.00351473, -0.00340058", \
            "-0.00470431, -0.00449969, -0.00414031, -0.0037408, -0.0034276, -0.00324153, -0.00308525", \
            "-0.00538102, -0.00516679, -0.00472666, -0.00407796, -0.00346085, -0.00306364, -0.00280373", \
            "-0.00579747, -0.00569137, -0.00541637, -0.0048105, -0.00396454, -0.00325049, -0.00278569", \
            "-0.0041174, -0.00402936, -0.00424528, -0.00444252, -0.00415276, -0.00358842, -0.00294572", \
            "0.00447323, 0.0039045, 0.00314624, 0.0017276, -0.00012332, -0.00157719, -0.00197924", \
            "0.0310943, 0.0304398, 0.0290447, 0.0260544, 0.0206543, 0.0133356, 0.0064035" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0190205, 0.019063, 0.0191407, 0.0191964, 0.0191347, 0.0187193, 0.0170693", \
            "0.0186506, 0.0188178, 0.018956, 0.0190244, 0.0190766, 0.0186825, 0.0170336", \
            "0.0183346, 0.018569, 0.0187176, 0.0188115, 0.0189509, 0.0185893, 0.0169432", \
            "0.0189098, 0.0188552, 0.0186504, 0.0186718, 0.0184281, 0.017902, 0.0160738", \
            "0.021645, 0.019572, 0.0186753, 0.0207685, 0.0201516, 0.0172711, 0.0154122", \
            "0.0294021, 0.0306843, 0.0300465, 0.0287392, 0.0265662, 0.0237039, 0.021633", \
            "0.0557956, 0.0570415, 0.0560571, 0.0538601, 0.049588, 0.0435038, 0.0337832" \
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.000557267, 0.000556208, 0.000560373, 0.00061562, 0.000685948, 0.00080703, 0.00098005", \
            "-9.14686e-05, 0.000136509, 0.000154403, 0.000230803, 0.000319962, 0.000452697, 0.000631135", \
            "-0.000831665, -0.000543935, -0.000482064, -0.000326333, -0.00014914, 4.55533e-05, 0.000255036", \
            "-0.00131909, -0.00116204, -0.00109713, -0.000883634, -0.000592908, -0.00027642, 5.47141e-06", \
            "0.000221188, 0.000273722, 0.000128082, 2.54424e-05, -6.53189e-05, -0.000192929, -5.55117e-07", \
            "0.00976471, 0.00973574, 0.00914641, 0.00789917, 0.00583585, 0.00357396, 0.00209474", \
            "0.0425468, 0.0421387, 0.0409998, 0.0383566, 0.0330592, 0.0246719, 0.0156846" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0276602, 0.0277109, 0.0277848, 0.0278674, 0.0278297, 0.0276722, 0.0274622", \
            "0.0270425, 0.0273916, 0.0275347, 0.0277118, 0.0277458, 0.0276287, 0.0274405", \
            "0.0264658, 0.0269579, 0.0271235, 0.0273913, 0.0275399, 0.0275154, 0.0273853", \
            "0.0266603, 0.0267759, 0.0268225, 0.0269815, 0.027114, 0.027233, 0.0272423", \
            "0.0291206, 0.029011, 0.0287852, 0.0283953, 0.0280234, 0.0265406, 0.0268939", \
            "0.0401615, 0.0397974, 0.0391699, 0.0378635, 0.0356326, 0.0324967, 0.0304745", \
            "0.072149, 0.0732187, 0.0721913, 0.0698742, 0.0652794, 0.0569591, 0.04836" \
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0851724, 0.0944998, 0.118048, 0.177373, 0.331247, 0.737725, 1.81587", \
            "0.0894946, 0.099178, 0.123612, 0.184287, 0.339375, 0.746502, 1.82511", \
            "0.103987, 0.113737, 0.138718, 0.201234, 0.358569, 0.767297, 1.84655", \
            "0.150882, 0.162223, 0.188681, 0.250698, 0.409798, 0.820701, 1.90167", \
            "0.233218, 0.251695, 0.295355, 0.387231, 0.56284, 0.973203, 2.05499", \
            "0.38456, 0.413948, 0.483727, 0.630914, 0.914269, 1.42156, 2.49633", \
            "0.705132, 0.749835, 0.85638, 1.08565, 1.53248, 2.34828, 3.76743" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0745921, 0.0847265, 0.111037, 0.179363, 0.358471, 0.829712, 2.07367", \
            "0.0769805, 0.0872603, 0.114074, 0.182957, 0.362453, 0.83426, 2.07743", \
            "0.0890454, 0.0990551, 0.125408, 0.194643, 0.374603, 0.846543, 2.09029", \
            "0.115962, 0.129849, 0.162468, 0.232588, 0.411037, 0.8808, 2.12214", \
            "0.137738, 0.158165, 0.206634, 0.313325, 0.524988, 0.985318, 2.22251", \
            "0.13622, 0.167081, 0.238121, 0.392749, 0.708429, 1.31135, 2.56285", \
            "0.0237832, 0.0708929, 0.180834, 0.414367, 0.876821, 1.76714, 3.43432" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0550191, 0.0659708, 0.0952128, 0.172463, 0.378536, 0.924758, 2.37679", \
            "0.0550562, 0.0658993, 0.095146, 0.172504, 0.378807, 0.925339, 2.37606", \
            "0.0550562, 0.0660442, 0.0950671, 0.172689, 0.37849, 0.923805, 2.37371", \
            "0.0730312, 0.0807562, 0.103842, 0.174208, 0.378309, 0.92543, 2.37639", \
            "0.13948, 0.152202, 0.181884, 0.246722, 0.405635, 0.925388, 2.37595", \
            "0.287582, 0.307451, 0.356028, 0.455309, 0.646804, 1.05411, 2.37731", \
            "0.616112, 0.651965, 0.73372, 0.899254, 1.20346, 1.74563, 2.82361" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.10226, 0.116932, 0.155506, 0.256934, 0.524237, 1.23183, 3.11192", \
            "0.101531, 0.116365, 0.155079, 0.257038, 0.524737, 1.23282, 3.11378", \
            "0.100466, 0.114433, 0.15361, 0.256302, 0.523843, 1.23241, 3.11332", \
            "0.139247, 0.148535, 0.177335, 0.263847, 0.523157, 1.23322, 3.11369", \
            "0.186983, 0.207147, 0.255575, 0.362115, 0.575037, 1.23436, 3.11096", \
            "0.318655, 0.34428, 0.404475, 0.543326, 0.835228, 1.41987, 3.12669", \
            "0.614745, 0.65195, 0.74546, 0.942602, 1.33887, 2.13792, 3.70903" \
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.101437, 0.108234, 0.125589, 0.169311, 0.279931, 0.566148, 1.31984", \
            "0.105772, 0.112609, 0.130026, 0.173858, 0.284585, 0.570847, 1.3245", \
            "0.120972, 0.127919, 0.145563, 0.189777, 0.300901, 0.587471, 1.34122", \
            "0.172373, 0.179402, 0.196511, 0.240269, 0.351808, 0.638845, 1.39288", \
            "0.269614, 0.281004, 0.309232, 0.373119, 0.503919, 0.789581, 1.54265", \
            "0.421677, 0.439749, 0.484307, 0.586862, 0.801086, 1.20573, 1.97541", \
            "0.687013, 0.714208, 0.781893, 0.939689, 1.27572, 1.92837, 3.09931" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.119153, 0.129578, 0.156167, 0.224875, 0.404356, 0.878185, 2.13378", \
            "0.121429, 0.133258, 0.160327, 0.229754, 0.409925, 0.884177, 2.14113", \
            "0.13338, 0.145704, 0.173068, 0.243451, 0.424703, 0.899592, 2.15595", \
            "0.157956, 0.171778, 0.202612, 0.273826, 0.455669, 0.932316, 2.18915", \
            "0.179026, 0.19634, 0.238177, 0.333651, 0.539231, 1.01187, 2.26877", \
            "0.208653, 0.232727, 0.289965, 0.417912, 0.688873, 1.25268, 2.50716", \
            "0.203049, 0.238242, 0.323322, 0.512645, 0.897251, 1.65412, 3.18548" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0826803, 0.0905716, 0.111155, 0.165389, 0.307705, 0.683533, 1.68021", \
            "0.0825164, 0.0905347, 0.111328, 0.165436, 0.307766, 0.683666, 1.68156", \
            "0.0819922, 0.0901111, 0.110916, 0.165449, 0.307783, 0.683871, 1.68154", \
            "0.0941063, 0.100709, 0.118383, 0.167758, 0.307596, 0.68357, 1.68149", \
            "0.171945, 0.180612, 0.20158, 0.248002, 0.353906, 0.687825, 1.6816", \
            "0.339155, 0.353695, 0.387834, 0.460816, 0.606888, 0.888991, 1.71787", \
            "0.710838, 0.735118, 0.795596, 0.919937, 1.1577, 1.58343, 2.36862" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.10485, 0.11924, 0.157015, 0.257193, 0.524249, 1.2325, 3.11322", \
            "0.105332, 0.119519, 0.15689, 0.257455, 0.523996, 1.23227, 3.11341", \
            "0.106539, 0.12015, 0.157436, 0.257573, 0.524806, 1.23189, 3.11352", \
            "0.133587, 0.14345, 0.173758, 0.263972, 0.524427, 1.23356, 3.11365", \
            "0.219769, 0.230885, 0.263902, 0.347444, 0.565961, 1.23514, 3.11306", \
            "0.380651, 0.39401, 0.432992, 0.534972, 0.785693, 1.38031, 3.13084", \
            "0.724182, 0.744724, 0.795837, 0.927198, 1.23912, 1.95692, 3.57449" \
          );
        }
      }
    }
  }
}
