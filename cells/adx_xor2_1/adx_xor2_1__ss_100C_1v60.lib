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
    cell_leakage_power : 40.5208;
    leakage_power () {
      value : 27.363;
      when : "!A&!B";
    }
    leakage_power () {
      value : 33.4909;
      when : "!A&B";
    }
    leakage_power () {
      value : 31.9154;
      when : "A&!B";
    }
    leakage_power () {
      value : 69.3139;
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
      capacitance : 0.0135992;
      direction : "input";
      fall_capacitance : 0.0140623;
      max_transition : 5.0;
      rise_capacitance : 0.013136;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0164712;
      direction : "input";
      fall_capacitance : 0.0167669;
      max_transition : 5.0;
      rise_capacitance : 0.0161755;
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
            "0.0463754, 0.046337, 0.0467152, 0.0464859, 0.0464053, 0.0441402, 0.0440411", \
            "0.0463147, 0.046551, 0.0467008, 0.0470125, 0.0455016, 0.0441877, 0.0439707", \
            "0.0463806, 0.0466616, 0.0466544, 0.0469144, 0.0449018, 0.0442461, 0.0443648", \
            "0.0463029, 0.0461221, 0.0459323, 0.0455448, 0.0449181, 0.0445254, 0.0450658", \
            "0.0471562, 0.0470728, 0.0469795, 0.0468018, 0.0466747, 0.0472037, 0.0491038", \
            "0.0540933, 0.0540754, 0.0540466, 0.053941, 0.053743, 0.0533722, 0.0711386", \
            "0.0779158, 0.0778787, 0.0777827, 0.0776008, 0.0774179, 0.0785182, 0.0900902" \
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
            "0.0306477, 0.0312207, 0.0312987, 0.0321088, 0.0312882, 0.0283652, 0.0276469", \
            "0.0304727, 0.0308576, 0.0320531, 0.0322032, 0.0307209, 0.0280562, 0.0274174", \
            "0.0297841, 0.0302248, 0.0314179, 0.0312379, 0.0282721, 0.0272302, 0.0265926", \
            "0.0290739, 0.028862, 0.0287064, 0.02836, 0.0276355, 0.0266729, 0.0259628", \
            "0.0287884, 0.0290747, 0.0290016, 0.0288743, 0.0284516, 0.0277016, 0.0270024", \
            "0.0354562, 0.0354368, 0.0355445, 0.0354561, 0.0355029, 0.0353286, 0.0334218", \
            "0.0608721, 0.060795, 0.0606218, 0.0602826, 0.0597463, 0.0593231, 0.0585565" \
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
            "-0.00377293, -0.00368261, -0.00355101, -0.0033831, -0.00325672, -0.00311872, -0.00298046", \
            "-0.00423818, -0.00406134, -0.0038661, -0.00358666, -0.00333485, -0.00312318, -0.00284413", \
            "-0.00500142, -0.0048153, -0.00451718, -0.00401141, -0.00348077, -0.00305632, -0.0026787", \
            "-0.0055869, -0.00545795, -0.00518986, -0.00467285, -0.0039361, -0.00322245, -0.00264074", \
            "-0.00420688, -0.00421227, -0.0042859, -0.00427712, -0.00435274, -0.00359859, -0.0028357", \
            "0.00412232, 0.00395166, 0.00333789, 0.00202394, -5.7091e-05, -0.000972768, -0.00206846", \
            "0.0330138, 0.0322163, 0.0310101, 0.0283288, 0.0232488, 0.0156505, 0.00863309" \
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
            "0.0268161, 0.0265555, 0.026626, 0.026781, 0.0267041, 0.0258744, 0.021338", \
            "0.0256708, 0.0265697, 0.0267064, 0.0268881, 0.0269044, 0.0261179, 0.0215455", \
            "0.0260527, 0.0263073, 0.0264604, 0.0267176, 0.0268311, 0.0261051, 0.0215397", \
            "0.0258405, 0.0263199, 0.0264524, 0.0265778, 0.026632, 0.0258888, 0.0212379", \
            "0.028882, 0.0288749, 0.0286736, 0.0283558, 0.0257526, 0.0245295, 0.0189484", \
            "0.0382526, 0.0383316, 0.0377977, 0.0362392, 0.0330424, 0.0322693, 0.016235", \
            "0.0652258, 0.0663057, 0.0654261, 0.0634159, 0.0593713, 0.0537294, 0.0450729" \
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
            "0.0610094, 0.0611242, 0.0615662, 0.0619256, 0.061623, 0.0584923, 0.0584803", \
            "0.060936, 0.0613877, 0.0617331, 0.0617062, 0.0611515, 0.0586154, 0.0584304", \
            "0.0609949, 0.061228, 0.0617014, 0.0616149, 0.0593392, 0.0586651, 0.0587323", \
            "0.0599507, 0.059688, 0.0594914, 0.0591045, 0.0584579, 0.058212, 0.0589923", \
            "0.0600136, 0.0600096, 0.0599349, 0.0597968, 0.059899, 0.0607717, 0.0629379", \
            "0.0709163, 0.0683731, 0.0708669, 0.0708254, 0.0706699, 0.0702962, 0.0932398", \
            "0.107449, 0.108236, 0.108139, 0.107929, 0.10761, 0.108805, 0.144819" \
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
            "0.027096, 0.0274377, 0.0277787, 0.0286652, 0.0286479, 0.0273062, 0.0271575", \
            "0.0264959, 0.0268093, 0.0281638, 0.0285902, 0.0286971, 0.0265666, 0.0267294", \
            "0.0255526, 0.0258159, 0.0266719, 0.0275744, 0.0257032, 0.0255683, 0.0254234", \
            "0.0250626, 0.0249966, 0.0250418, 0.0251243, 0.0251216, 0.02502, 0.0249574", \
            "0.0261117, 0.0262242, 0.0262485, 0.0263406, 0.0263561, 0.0263227, 0.0263436", \
            "0.0365235, 0.0352214, 0.036326, 0.0365214, 0.0366869, 0.0369568, 0.0355477", \
            "0.0759112, 0.0755803, 0.0753577, 0.0749418, 0.0743767, 0.0736834, 0.0722035" \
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
            "-0.0111518, -0.0109872, -0.0107437, -0.0104609, -0.0102942, -0.0101363, -0.00993437", \
            "-0.0121403, -0.0119004, -0.0115949, -0.0112262, -0.0109413, -0.0106799, -0.0102729", \
            "-0.0138443, -0.0135741, -0.0131996, -0.0125881, -0.0120149, -0.0115442, -0.0111856", \
            "-0.0154482, -0.0152745, -0.0149504, -0.0143736, -0.0134006, -0.0125721, -0.0118997", \
            "-0.0151356, -0.0151945, -0.0152068, -0.0149736, -0.0144283, -0.0135187, -0.0126334", \
            "-0.00722387, -0.00733336, -0.00785062, -0.00899166, -0.0101145, -0.0112868, -0.012102", \
            "0.0231541, 0.0222581, 0.0210939, 0.0184936, 0.0135618, 0.00634205, -0.000978189" \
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
            "0.0429036, 0.0425594, 0.0426599, 0.0427259, 0.0429157, 0.0424384, 0.0384839", \
            "0.042115, 0.0426213, 0.0427416, 0.0428345, 0.0428708, 0.0424068, 0.0384531", \
            "0.0418392, 0.0424728, 0.0426237, 0.0427633, 0.0428548, 0.0423859, 0.0384599", \
            "0.0422086, 0.0424628, 0.0425688, 0.0424844, 0.0426808, 0.0416133, 0.0380852", \
            "0.0447846, 0.0437412, 0.043026, 0.0432103, 0.0426544, 0.0415206, 0.0363899", \
            "0.0545992, 0.0549226, 0.0544124, 0.0525226, 0.0515017, 0.0487346, 0.0356799", \
            "0.0818445, 0.0839051, 0.0830942, 0.0811663, 0.0770345, 0.0719768, 0.061775" \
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
            "0.424426, 0.434671, 0.457695, 0.519536, 0.665086, 1.02995, 1.96845", \
            "0.429304, 0.438282, 0.460645, 0.526833, 0.667285, 1.03344, 1.97117", \
            "0.442919, 0.450937, 0.471357, 0.531434, 0.675059, 1.04527, 1.98503", \
            "0.481242, 0.489872, 0.512283, 0.569364, 0.714415, 1.08476, 2.02434", \
            "0.552699, 0.561984, 0.585828, 0.645538, 0.793336, 1.16395, 2.10107", \
            "0.619194, 0.629362, 0.654694, 0.717767, 0.871918, 1.25446, 2.16183", \
            "0.58425, 0.595931, 0.62422, 0.69425, 0.860856, 1.26087, 2.25286" \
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
            "0.412711, 0.422867, 0.450682, 0.543216, 0.704762, 1.13603, 2.33197", \
            "0.416995, 0.427171, 0.458244, 0.562503, 0.719246, 1.14042, 2.33631", \
            "0.429645, 0.440179, 0.477759, 0.55644, 0.702201, 1.15359, 2.34929", \
            "0.474505, 0.484876, 0.511104, 0.577864, 0.749525, 1.20141, 2.39698", \
            "0.606257, 0.616907, 0.644495, 0.713651, 0.888709, 1.3428, 2.53811", \
            "0.876649, 0.888656, 0.919273, 0.993831, 1.17472, 1.63002, 2.82659", \
            "1.42935, 1.44386, 1.48023, 1.56642, 1.7631, 2.23583, 3.44039" \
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
            "0.243522, 0.254291, 0.286018, 0.373881, 0.577543, 1.05307, 2.39268", \
            "0.243208, 0.254554, 0.287072, 0.403267, 0.572373, 1.05308, 2.39262", \
            "0.24336, 0.254698, 0.294019, 0.40983, 0.547346, 1.05312, 2.39262", \
            "0.243887, 0.254763, 0.283203, 0.356665, 0.547459, 1.05314, 2.39269", \
            "0.244033, 0.255515, 0.284643, 0.359367, 0.552461, 1.05463, 2.39274", \
            "0.226373, 0.237641, 0.266959, 0.341541, 0.534451, 1.04769, 2.38956", \
            "0.258028, 0.269299, 0.298753, 0.372502, 0.561309, 1.05695, 2.38341" \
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
            "0.222324, 0.2361, 0.273355, 0.388642, 0.651543, 1.31163, 3.111", \
            "0.22235, 0.236256, 0.278127, 0.417343, 0.630428, 1.31161, 3.11102", \
            "0.222434, 0.236909, 0.280701, 0.377754, 0.627236, 1.31165, 3.11099", \
            "0.223013, 0.236751, 0.272884, 0.369393, 0.62723, 1.3116, 3.11096", \
            "0.228836, 0.242325, 0.278007, 0.372578, 0.628214, 1.3117, 3.11096", \
            "0.237674, 0.250176, 0.283732, 0.374399, 0.626375, 1.30689, 3.1111", \
            "0.304773, 0.316905, 0.347155, 0.430701, 0.662393, 1.31977, 3.10696" \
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
            "0.139603, 0.149919, 0.17682, 0.244603, 0.418991, 0.872771, 2.06027", \
            "0.143014, 0.153416, 0.18092, 0.249611, 0.42501, 0.879577, 2.06693", \
            "0.154387, 0.165547, 0.193399, 0.264033, 0.441737, 0.898189, 2.08661", \
            "0.197048, 0.207632, 0.234895, 0.305681, 0.485329, 0.944386, 2.13494", \
            "0.291882, 0.307954, 0.346772, 0.434156, 0.618062, 1.07614, 2.26784", \
            "0.453539, 0.478254, 0.538203, 0.672803, 0.948497, 1.47464, 2.65451", \
            "0.760273, 0.797857, 0.889174, 1.09517, 1.51876, 2.32452, 3.79357" \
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
            "0.112232, 0.122512, 0.148672, 0.217337, 0.393673, 0.847234, 2.01048", \
            "0.113915, 0.12534, 0.152053, 0.221524, 0.398638, 0.852584, 2.01564", \
            "0.126705, 0.13652, 0.163998, 0.233665, 0.411813, 0.866333, 2.0291", \
            "0.166074, 0.177682, 0.203849, 0.271229, 0.448771, 0.903071, 2.06507", \
            "0.214831, 0.231826, 0.27334, 0.367791, 0.556947, 1.00069, 2.15132", \
            "0.265722, 0.290496, 0.350448, 0.486486, 0.774614, 1.34186, 2.42625", \
            "0.264037, 0.3022, 0.39423, 0.600016, 1.02201, 1.84829, 3.4207" \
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
            "0.118713, 0.131851, 0.167021, 0.257956, 0.496315, 1.12064, 2.75643", \
            "0.118499, 0.132005, 0.166975, 0.257951, 0.496314, 1.12062, 2.75644", \
            "0.118997, 0.132247, 0.166929, 0.257911, 0.496328, 1.12065, 2.75644", \
            "0.124616, 0.136685, 0.168304, 0.257488, 0.496328, 1.1206, 2.7564", \
            "0.196174, 0.209121, 0.240556, 0.31347, 0.514212, 1.12065, 2.75639", \
            "0.369096, 0.387295, 0.431053, 0.528959, 0.73937, 1.2324, 2.75685", \
            "0.761003, 0.790558, 0.861131, 1.01445, 1.31637, 1.90085, 3.1763" \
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
            "0.157669, 0.1731, 0.212368, 0.315299, 0.580646, 1.27159, 3.08019", \
            "0.157059, 0.172612, 0.21211, 0.315223, 0.580598, 1.27155, 3.0802", \
            "0.154904, 0.170442, 0.211055, 0.314541, 0.580592, 1.2716, 3.08019", \
            "0.175469, 0.187607, 0.221346, 0.315167, 0.57948, 1.27159, 3.08021", \
            "0.25052, 0.268078, 0.311037, 0.400112, 0.621199, 1.27119, 3.08022", \
            "0.397111, 0.418849, 0.471771, 0.596928, 0.872239, 1.4423, 3.10991", \
            "0.739531, 0.771648, 0.849727, 1.02285, 1.38479, 2.13746, 3.66027" \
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
            "0.492993, 0.503448, 0.525812, 0.586965, 0.731756, 1.09048, 2.02425", \
            "0.498514, 0.508422, 0.531555, 0.59065, 0.735819, 1.09569, 2.02909", \
            "0.511781, 0.520559, 0.543224, 0.602715, 0.74199, 1.10946, 2.04316", \
            "0.533417, 0.541277, 0.563538, 0.62062, 0.76508, 1.13388, 2.06849", \
            "0.579066, 0.588426, 0.612123, 0.671597, 0.819112, 1.18868, 2.12099", \
            "0.665752, 0.676027, 0.702228, 0.766802, 0.922086, 1.30171, 2.18758", \
            "0.738375, 0.750376, 0.781329, 0.856696, 1.03189, 1.43912, 2.41704" \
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
            "0.336476, 0.347005, 0.378598, 0.465438, 0.635823, 1.081, 2.28463", \
            "0.33969, 0.350707, 0.386068, 0.476333, 0.640226, 1.08431, 2.28768", \
            "0.354613, 0.365943, 0.406246, 0.47995, 0.639919, 1.09969, 2.30284", \
            "0.405057, 0.415523, 0.443454, 0.513071, 0.690464, 1.15041, 2.35379", \
            "0.531258, 0.542531, 0.570738, 0.641202, 0.819322, 1.28009, 2.48375", \
            "0.750273, 0.762566, 0.792454, 0.86576, 1.04598, 1.50765, 2.71197", \
            "1.14982, 1.16456, 1.20027, 1.2825, 1.47087, 1.93857, 3.14795" \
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
            "0.239718, 0.250655, 0.281897, 0.372418, 0.575524, 1.05193, 2.39132", \
            "0.239842, 0.25104, 0.284452, 0.393179, 0.574575, 1.05247, 2.39185", \
            "0.239754, 0.251655, 0.298501, 0.393493, 0.546034, 1.05283, 2.39246", \
            "0.241067, 0.252438, 0.281359, 0.355163, 0.546454, 1.05296, 2.39258", \
            "0.245061, 0.256029, 0.284997, 0.35934, 0.551551, 1.05416, 2.39264", \
            "0.235904, 0.247042, 0.27611, 0.349385, 0.538378, 1.04399, 2.38545", \
            "0.278959, 0.290875, 0.321054, 0.396417, 0.583451, 1.06875, 2.38087" \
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
            "0.174339, 0.188046, 0.22598, 0.327032, 0.588333, 1.27232, 3.08048", \
            "0.174184, 0.188058, 0.224829, 0.344824, 0.585998, 1.27233, 3.08052", \
            "0.174418, 0.188836, 0.225444, 0.323538, 0.583075, 1.27231, 3.08052", \
            "0.174416, 0.188096, 0.224805, 0.322311, 0.583179, 1.2723, 3.08051", \
            "0.179393, 0.192783, 0.227943, 0.324548, 0.583592, 1.27235, 3.0805", \
            "0.206669, 0.218311, 0.249676, 0.338575, 0.589644, 1.27377, 3.08087", \
            "0.286751, 0.296518, 0.323127, 0.398874, 0.627939, 1.29498, 3.08989" \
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
            "0.168187, 0.179244, 0.206428, 0.275006, 0.449447, 0.903329, 2.09089", \
            "0.17254, 0.183774, 0.211453, 0.28096, 0.456462, 0.911019, 2.09841", \
            "0.18547, 0.196404, 0.22515, 0.296195, 0.474273, 0.93078, 2.11935", \
            "0.215068, 0.226336, 0.254483, 0.326566, 0.507525, 0.967297, 2.15829", \
            "0.282439, 0.296591, 0.331326, 0.413097, 0.599388, 1.0599, 2.25293", \
            "0.39609, 0.417737, 0.470209, 0.588239, 0.833674, 1.34275, 2.53011", \
            "0.587229, 0.619908, 0.699649, 0.880709, 1.25426, 1.96615, 3.3454" \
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
            "0.15081, 0.160966, 0.187118, 0.255498, 0.432296, 0.88795, 2.05435", \
            "0.152504, 0.162934, 0.189337, 0.257849, 0.434885, 0.89064, 2.05634", \
            "0.164568, 0.174699, 0.201539, 0.270448, 0.447979, 0.903825, 2.06925", \
            "0.205156, 0.214793, 0.240839, 0.309013, 0.486106, 0.937884, 2.10609", \
            "0.283073, 0.297518, 0.333528, 0.417909, 0.599264, 1.04539, 2.19827", \
            "0.38636, 0.406556, 0.456883, 0.576481, 0.843079, 1.38617, 2.49166", \
            "0.519977, 0.549496, 0.623093, 0.794993, 1.16871, 1.94404, 3.4734" \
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
            "0.11917, 0.132368, 0.166913, 0.257946, 0.496272, 1.12065, 2.75644", \
            "0.119173, 0.13237, 0.166938, 0.25792, 0.496301, 1.12066, 2.75644", \
            "0.118579, 0.132015, 0.16704, 0.25803, 0.496195, 1.12065, 2.75645", \
            "0.122809, 0.135327, 0.168138, 0.257904, 0.496319, 1.12063, 2.75642", \
            "0.181093, 0.192192, 0.221491, 0.296985, 0.510596, 1.12064, 2.75644", \
            "0.354008, 0.367586, 0.401739, 0.483984, 0.682093, 1.20362, 2.76112", \
            "0.750142, 0.771592, 0.822882, 0.942211, 1.1972, 1.73933, 3.06975" \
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
            "0.202975, 0.217694, 0.256379, 0.357835, 0.622424, 1.31113, 3.11095", \
            "0.203003, 0.217672, 0.256556, 0.357905, 0.622524, 1.31115, 3.11099", \
            "0.201984, 0.217048, 0.255983, 0.357978, 0.622544, 1.31112, 3.11099", \
            "0.212429, 0.225265, 0.260433, 0.356747, 0.621712, 1.31107, 3.11101", \
            "0.296037, 0.311713, 0.350883, 0.430156, 0.654589, 1.3096, 3.11099", \
            "0.443519, 0.464006, 0.514878, 0.63558, 0.902622, 1.47131, 3.13224", \
            "0.786177, 0.815547, 0.887131, 1.05074, 1.4058, 2.15479, 3.67614" \
          );
        }
      }
    }
  }
}
