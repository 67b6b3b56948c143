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
  cell ("adx_mux2i_1") {
    area : 22.5216;
    cell_leakage_power : 15.9924;
    leakage_power () {
      value : 0.0477763;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 15.997;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 0.0449378;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 31.9523;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 16.0035;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 15.9941;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 15.9753;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 31.9245;
      when : "A0&A1&S";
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
    pin ("A0") {
      capacitance : 0.0102898;
      direction : "input";
      fall_capacitance : 0.0104516;
      max_transition : 5.0;
      rise_capacitance : 0.0101281;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("A1") {
      capacitance : 0.0101408;
      direction : "input";
      fall_capacitance : 0.0102604;
      max_transition : 5.0;
      rise_capacitance : 0.0100211;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("S") {
      capacitance : 0.00829297;
      direction : "input";
      fall_capacitance : 0.00849581;
      max_transition : 5.0;
      rise_capacitance : 0.00809013;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A0&!A1&!S) | (!A0&!A1&S) | (!A0&A1&!S) | (A0&!A1&S)";
      max_capacitance : 0.14268;
      max_transition : 5.0;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A0";
        when : "!A1&!S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00843478, -0.00842765, -0.00841643, -0.00827014, -0.00806755, -0.00794091, -0.0078471", \
            "-0.00839427, -0.00857555, -0.00852182, -0.00837109, -0.00819626, -0.0080661, -0.0079447", \
            "-0.00841899, -0.00872234, -0.00872438, -0.00859717, -0.0083747, -0.00819976, -0.00807422", \
            "-0.00812509, -0.00825448, -0.00852771, -0.00859208, -0.00845296, -0.00826392, -0.00811142", \
            "-0.00492979, -0.00542165, -0.00604925, -0.00690957, -0.0075572, -0.00788413, -0.00796086", \
            "0.00412634, 0.00348163, 0.00241315, 0.000459387, -0.00222525, -0.00469637, -0.00624499", \
            "0.0299546, 0.0288056, 0.0272798, 0.0241806, 0.0187298, 0.0109221, 0.00345018" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0148842, 0.0146658, 0.0147696, 0.0150637, 0.0154258, 0.0156831, 0.0158341", \
            "0.0145735, 0.0147643, 0.0148956, 0.0151665, 0.0155259, 0.0157927, 0.0159194", \
            "0.0145169, 0.0148312, 0.0149415, 0.0151737, 0.0155117, 0.0157942, 0.0159832", \
            "0.0152354, 0.0152281, 0.0152906, 0.0152861, 0.0154399, 0.0156905, 0.015883", \
            "0.0177156, 0.0177167, 0.017427, 0.0169976, 0.0164719, 0.0161129, 0.0160352", \
            "0.025997, 0.0259152, 0.0252141, 0.0240553, 0.022354, 0.0202016, 0.0182396", \
            "0.0484139, 0.0498176, 0.0487704, 0.0466679, 0.0431064, 0.0388107, 0.0320609" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        when : "A1&!S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00843141, -0.00842394, -0.00841347, -0.00826688, -0.00806451, -0.00793787, -0.00784392", \
            "-0.00839078, -0.00857142, -0.00851834, -0.00836797, -0.0081932, -0.00806298, -0.0079415", \
            "-0.0084165, -0.00871816, -0.00872104, -0.00859374, -0.00837146, -0.00819664, -0.00807136", \
            "-0.00812178, -0.00825123, -0.00852408, -0.00858816, -0.0084496, -0.00826067, -0.00810834", \
            "-0.00492702, -0.00541805, -0.00604552, -0.00690643, -0.00755398, -0.00788078, -0.00795762", \
            "0.00412886, 0.003484, 0.00241565, 0.000461987, -0.00222234, -0.00469331, -0.006242", \
            "0.0299534, 0.0288061, 0.0272803, 0.0241814, 0.0187309, 0.0109244, 0.00345302" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0148808, 0.0146618, 0.0147662, 0.0150605, 0.0154227, 0.0156799, 0.0158325", \
            "0.0145705, 0.0147603, 0.0148921, 0.0151629, 0.0155224, 0.0157893, 0.0159162", \
            "0.0145151, 0.0148273, 0.014938, 0.0151698, 0.0155085, 0.0157911, 0.01598", \
            "0.0152324, 0.0152248, 0.0152869, 0.0152823, 0.0154365, 0.0156871, 0.0158789", \
            "0.0177131, 0.0177132, 0.0174234, 0.0169944, 0.0164688, 0.0161097, 0.0160322", \
            "0.0259932, 0.0259119, 0.0252108, 0.0240519, 0.0223507, 0.0201969, 0.0182364", \
            "0.0484115, 0.049813, 0.0487658, 0.0466636, 0.0431023, 0.0388075, 0.0320568" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "!A0&S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00469768, -0.00471086, -0.00464464, -0.00454131, -0.00437362, -0.00424069, -0.00410438", \
            "-0.00469075, -0.00479525, -0.00474858, -0.00458962, -0.00442278, -0.00429115, -0.00414646", \
            "-0.00464771, -0.00486422, -0.00483128, -0.00472952, -0.00453798, -0.00437027, -0.00420102", \
            "-0.00409538, -0.00421824, -0.0044333, -0.00461194, -0.00454232, -0.00438998, -0.00421413", \
            "-0.000714074, -0.000235251, -0.00181941, -0.00273442, -0.00347592, -0.00390864, -0.00401498", \
            "0.00879614, 0.00781741, 0.00677262, 0.00481586, 0.00207115, -0.000522394, -0.00209451", \
            "0.034067, 0.0331502, 0.0316275, 0.0285541, 0.0231165, 0.0153748, 0.0078041" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0109054, 0.0109046, 0.011162, 0.0115798, 0.0119091, 0.0120999, 0.0122567", \
            "0.0107067, 0.0109343, 0.0112063, 0.0116108, 0.0119576, 0.0121568, 0.0123031", \
            "0.0106341, 0.0109316, 0.0111459, 0.0114759, 0.011823, 0.0120779, 0.0122765", \
            "0.0112464, 0.0112203, 0.0112321, 0.0114278, 0.0116516, 0.0119407, 0.0121755", \
            "0.0133981, 0.0117999, 0.013129, 0.0127989, 0.0124267, 0.0122137, 0.0122642", \
            "0.0202827, 0.0212547, 0.0206183, 0.0195466, 0.0179856, 0.0160301, 0.0143738", \
            "0.0446399, 0.0454334, 0.0444297, 0.0424208, 0.0389784, 0.0345184, 0.0279526" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        when : "A0&S";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.00469978, -0.00471259, -0.00464626, -0.00454309, -0.00437534, -0.00424232, -0.00410576", \
            "-0.00469219, -0.00479662, -0.00474976, -0.00459096, -0.00442397, -0.00429232, -0.00414758", \
            "-0.00464904, -0.00486544, -0.00483238, -0.00473083, -0.00453925, -0.00437141, -0.00420206", \
            "-0.00409594, -0.00421869, -0.00443365, -0.00461251, -0.0045432, -0.00439086, -0.00421486", \
            "-0.000714402, -0.000235606, -0.00181995, -0.00273531, -0.00347675, -0.00390936, -0.00401579", \
            "0.00879485, 0.00781562, 0.00677088, 0.00481424, 0.00206974, -0.000523536, -0.00209562", \
            "0.0340637, 0.0331469, 0.0316243, 0.028551, 0.0231139, 0.0153721, 0.00780211" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0109058, 0.0109053, 0.0111623, 0.0115805, 0.0119099, 0.0121007, 0.0122574", \
            "0.0107063, 0.010935, 0.0112065, 0.0116111, 0.0119582, 0.0121575, 0.012304", \
            "0.0106345, 0.0109315, 0.0111459, 0.0114764, 0.0118236, 0.0120786, 0.0122772", \
            "0.0112463, 0.0112202, 0.0112321, 0.011428, 0.011652, 0.0119412, 0.0121748", \
            "0.0133981, 0.0117994, 0.0131293, 0.0127997, 0.0124275, 0.0122144, 0.0122656", \
            "0.0202821, 0.0212547, 0.0206183, 0.0195468, 0.0179858, 0.0160305, 0.0143738", \
            "0.0446374, 0.0454305, 0.0444269, 0.0424182, 0.038976, 0.0345184, 0.0279521" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "-0.0059916, -0.00603362, -0.00610878, -0.005996, -0.00576118, -0.00556563, -0.00544187", \
            "-0.00614821, -0.00651379, -0.0065437, -0.00646054, -0.00624354, -0.00603955, -0.0058004", \
            "-0.00707485, -0.00716453, -0.00719902, -0.00708098, -0.00687587, -0.00667835, -0.00645371", \
            "-0.00699789, -0.0072879, -0.00733808, -0.00723114, -0.00702995, -0.00682794, -0.00664429", \
            "-0.00592392, -0.00578698, -0.005838, -0.00579261, -0.00588635, -0.00566586, -0.00542776", \
            "-0.000119833, -0.000166517, -0.000343824, -0.000377608, -0.000183315, -1.9641e-05, 0.000348288", \
            "0.0189339, 0.0187541, 0.0185174, 0.0183659, 0.0183789, 0.018516, 0.0188067" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0268561, 0.0266343, 0.0267248, 0.0268834, 0.0271565, 0.0274564, 0.027628", \
            "0.0259355, 0.0264658, 0.0265192, 0.0266997, 0.0269792, 0.0272518, 0.0274784", \
            "0.0261709, 0.0262747, 0.0263397, 0.0265107, 0.0267886, 0.027062, 0.027237", \
            "0.0261828, 0.0265323, 0.026618, 0.0267781, 0.0270567, 0.0273236, 0.0275453", \
            "0.0284039, 0.0281775, 0.0281531, 0.0281531, 0.0288003, 0.0290896, 0.0293048", \
            "0.0349103, 0.0349125, 0.0348639, 0.0349281, 0.0351159, 0.0353432, 0.0355076", \
            "0.0533493, 0.0538512, 0.0538311, 0.053718, 0.0537398, 0.0538837, 0.054422" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.00703221, 0.00679795, 0.00682435, 0.00701869, 0.00734382, 0.0079124, 0.00843946", \
            "0.00697402, 0.0065949, 0.00666091, 0.00680675, 0.00713998, 0.00777722, 0.00843843", \
            "0.00706619, 0.00648618, 0.00650752, 0.0066948, 0.00712043, 0.00795302, 0.00875363", \
            "0.00717408, 0.00688214, 0.00686416, 0.00697806, 0.00783787, 0.00930226, 0.0105429", \
            "0.00939398, 0.00926336, 0.00908966, 0.00981427, 0.0140781, 0.0193379, 0.0184486", \
            "0.0174406, 0.017187, 0.0167677, 0.01628, 0.0159968, 0.0289491, 0.0178531", \
            "0.0398501, 0.0403888, 0.039541, 0.0381792, 0.0367197, 0.0361352, 0.0384115" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.00829393, 0.00840467, 0.00873976, 0.00916368, 0.00947044, 0.00963168, 0.00980304", \
            "0.00778984, 0.00797536, 0.00825502, 0.00869852, 0.00901842, 0.00918517, 0.00938432", \
            "0.00700527, 0.0071562, 0.00747408, 0.00788761, 0.00824539, 0.00844344, 0.00867286", \
            "0.00718578, 0.00723105, 0.00743649, 0.00774479, 0.0081191, 0.008404, 0.00860088", \
            "0.00928949, 0.00925159, 0.00927651, 0.0093323, 0.00956369, 0.00988406, 0.0101801", \
            "0.0167669, 0.0166717, 0.0165032, 0.0162762, 0.0161218, 0.0161644, 0.0164125", \
            "0.0393224, 0.038974, 0.0385665, 0.0379414, 0.0371423, 0.0364213, 0.0360222" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A1&!S";
        sdf_cond : "!A1&!S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.169948, 0.184883, 0.215741, 0.274384, 0.386964, 0.63061, 1.22986", \
            "0.169167, 0.184159, 0.215278, 0.273894, 0.386459, 0.630146, 1.22944", \
            "0.173239, 0.188082, 0.219127, 0.277944, 0.390828, 0.634693, 1.23425", \
            "0.206864, 0.222257, 0.253918, 0.313989, 0.428467, 0.673191, 1.27294", \
            "0.259016, 0.284605, 0.335533, 0.425997, 0.567574, 0.819763, 1.41911", \
            "0.286131, 0.323237, 0.402035, 0.552851, 0.808217, 1.20362, 1.85038", \
            "0.258391, 0.309814, 0.422272, 0.646011, 1.05647, 1.74776, 2.84251" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.163495, 0.178008, 0.209765, 0.277687, 0.434646, 0.826885, 1.82827", \
            "0.163469, 0.180587, 0.212204, 0.280124, 0.437056, 0.829371, 1.83066", \
            "0.173924, 0.191086, 0.222913, 0.290266, 0.447124, 0.83954, 1.84117", \
            "0.2179, 0.232349, 0.263988, 0.330181, 0.485655, 0.877656, 1.87941", \
            "0.296846, 0.319085, 0.366143, 0.4569, 0.623949, 1.01167, 2.01091", \
            "0.405894, 0.439435, 0.510817, 0.65371, 0.929558, 1.42343, 2.41575", \
            "0.580202, 0.633101, 0.745803, 0.968016, 1.3867, 2.16891, 3.5559" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0566227, 0.0657921, 0.087397, 0.134577, 0.245702, 0.53735, 1.31887", \
            "0.055508, 0.0652347, 0.0872624, 0.134712, 0.245731, 0.537289, 1.3189", \
            "0.0562505, 0.0658348, 0.0879064, 0.135203, 0.245801, 0.537362, 1.31887", \
            "0.0660481, 0.0750563, 0.0949018, 0.140458, 0.248881, 0.538194, 1.31896", \
            "0.137021, 0.150963, 0.177904, 0.220264, 0.297839, 0.550791, 1.31992", \
            "0.26739, 0.294367, 0.347059, 0.435758, 0.564793, 0.778027, 1.38224", \
            "0.562656, 0.604058, 0.68933, 0.84645, 1.10061, 1.48193, 2.11854" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0609847, 0.0735897, 0.104575, 0.187921, 0.413357, 1.00647, 2.53332", \
            "0.0595431, 0.073746, 0.10504, 0.188086, 0.413381, 1.00649, 2.53332", \
            "0.0613439, 0.0732514, 0.105075, 0.18821, 0.413346, 1.00645, 2.53334", \
            "0.0636382, 0.0765071, 0.108243, 0.190144, 0.413846, 1.00646, 2.53333", \
            "0.101522, 0.123195, 0.165197, 0.246633, 0.437909, 1.00749, 2.5333", \
            "0.192802, 0.221693, 0.285172, 0.419293, 0.676587, 1.15675, 2.54327", \
            "0.422553, 0.46451, 0.558836, 0.752212, 1.13309, 1.85177, 3.10011" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A1&!S";
        sdf_cond : "A1&!S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.170025, 0.184969, 0.215821, 0.274472, 0.387045, 0.630665, 1.22986", \
            "0.169244, 0.184234, 0.215353, 0.273972, 0.386533, 0.630193, 1.22943", \
            "0.173295, 0.188137, 0.219181, 0.278, 0.390879, 0.634717, 1.23423", \
            "0.206885, 0.222276, 0.253937, 0.314007, 0.428478, 0.673174, 1.27287", \
            "0.258996, 0.284584, 0.335513, 0.425978, 0.567553, 0.819716, 1.41901", \
            "0.286018, 0.323124, 0.401919, 0.552734, 0.8081, 1.20352, 1.85025", \
            "0.258048, 0.309464, 0.421907, 0.645636, 1.05608, 1.74738, 2.84217" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.163484, 0.177997, 0.209771, 0.277736, 0.434723, 0.82697, 1.82839", \
            "0.163461, 0.180576, 0.212211, 0.280175, 0.437134, 0.829456, 1.83079", \
            "0.173921, 0.191081, 0.222924, 0.290318, 0.447205, 0.839631, 1.8413", \
            "0.217901, 0.232354, 0.264005, 0.330239, 0.485745, 0.877757, 1.87955", \
            "0.296882, 0.319121, 0.366181, 0.45695, 0.624054, 1.01178, 2.01107", \
            "0.406016, 0.439555, 0.51094, 0.653831, 0.929682, 1.42359, 2.41594", \
            "0.580564, 0.633453, 0.746157, 0.968364, 1.38704, 2.16923, 3.55622" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.056629, 0.0658093, 0.0874073, 0.134571, 0.245687, 0.537305, 1.31877", \
            "0.0555387, 0.0652486, 0.0872735, 0.134717, 0.245712, 0.537245, 1.31879", \
            "0.0562672, 0.0658384, 0.0879098, 0.135204, 0.245781, 0.537317, 1.31877", \
            "0.0660352, 0.0750384, 0.0948995, 0.140454, 0.248862, 0.538147, 1.31885", \
            "0.137013, 0.150956, 0.177893, 0.22026, 0.297828, 0.550745, 1.31982", \
            "0.267377, 0.294343, 0.347033, 0.435745, 0.564792, 0.778043, 1.38216", \
            "0.562599, 0.604001, 0.689246, 0.84637, 1.10055, 1.48192, 2.11862" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0609942, 0.0736124, 0.104626, 0.187987, 0.413392, 1.00651, 2.53341", \
            "0.0595525, 0.0737673, 0.105082, 0.188153, 0.413418, 1.00653, 2.5334", \
            "0.0613559, 0.0732698, 0.105122, 0.188281, 0.413381, 1.00648, 2.53343", \
            "0.0636435, 0.0765201, 0.108288, 0.190222, 0.413887, 1.0065, 2.53342", \
            "0.101527, 0.123196, 0.165208, 0.246677, 0.437976, 1.00753, 2.53339", \
            "0.192813, 0.221692, 0.285171, 0.419299, 0.676598, 1.15681, 2.54335", \
            "0.422544, 0.464489, 0.55879, 0.752162, 1.13304, 1.85174, 3.10013" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A0&S";
        sdf_cond : "!A0&S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.160303, 0.17562, 0.206874, 0.265437, 0.377908, 0.621434, 1.22054", \
            "0.158397, 0.173841, 0.204722, 0.263508, 0.376123, 0.619685, 1.21896", \
            "0.15917, 0.17447, 0.205648, 0.264946, 0.378074, 0.621883, 1.22127", \
            "0.185609, 0.202697, 0.236755, 0.298988, 0.414778, 0.659801, 1.25939", \
            "0.214344, 0.242481, 0.299447, 0.399478, 0.550822, 0.80583, 1.40511", \
            "0.222259, 0.260613, 0.342422, 0.501211, 0.773168, 1.18345, 1.83556", \
            "0.182444, 0.235131, 0.349082, 0.576326, 0.995907, 1.70835, 2.82019" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.112466, 0.124204, 0.152185, 0.216038, 0.370826, 0.762231, 1.76316", \
            "0.115483, 0.128908, 0.156709, 0.220488, 0.375349, 0.76689, 1.76776", \
            "0.13179, 0.145428, 0.172302, 0.235464, 0.390576, 0.782438, 1.78353", \
            "0.178809, 0.192234, 0.22043, 0.282918, 0.436762, 0.828856, 1.83049", \
            "0.245354, 0.266338, 0.314438, 0.408483, 0.581712, 0.970132, 1.97005", \
            "0.33843, 0.372324, 0.444872, 0.591672, 0.875883, 1.3818, 2.37748", \
            "0.498906, 0.553014, 0.668548, 0.895446, 1.32138, 2.11368, 3.51341" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0554233, 0.0659504, 0.087402, 0.134933, 0.246205, 0.537224, 1.3188", \
            "0.0569781, 0.0668265, 0.0882322, 0.134939, 0.246213, 0.537376, 1.31874", \
            "0.0583461, 0.0677968, 0.0893741, 0.135963, 0.246626, 0.537506, 1.31881", \
            "0.0753929, 0.0853332, 0.103799, 0.145562, 0.251381, 0.538912, 1.3189", \
            "0.146021, 0.163401, 0.195174, 0.240456, 0.312491, 0.554457, 1.31999", \
            "0.266566, 0.295586, 0.353654, 0.453893, 0.593443, 0.800244, 1.38838", \
            "0.55525, 0.597569, 0.686586, 0.850232, 1.12011, 1.51611, 2.14403" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0481696, 0.0604731, 0.0916899, 0.17917, 0.409798, 1.00475, 2.53158", \
            "0.0480141, 0.0604995, 0.0917818, 0.179221, 0.40979, 1.00476, 2.53161", \
            "0.0477745, 0.0597647, 0.0923338, 0.179347, 0.409666, 1.00473, 2.53161", \
            "0.0597113, 0.0703639, 0.0986064, 0.181411, 0.409937, 1.00476, 2.5316", \
            "0.0976773, 0.118526, 0.162959, 0.250684, 0.440919, 1.0052, 2.5316", \
            "0.185856, 0.215665, 0.282565, 0.422241, 0.686718, 1.16615, 2.54322", \
            "0.414507, 0.457954, 0.556604, 0.755129, 1.14082, 1.86332, 3.1117" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A0&S";
        sdf_cond : "A0&S";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.160309, 0.175623, 0.206875, 0.265431, 0.377888, 0.62138, 1.22043", \
            "0.158398, 0.173834, 0.204715, 0.263495, 0.376096, 0.619624, 1.21884", \
            "0.159169, 0.174464, 0.205636, 0.264924, 0.378037, 0.621812, 1.22115", \
            "0.185616, 0.202703, 0.236757, 0.29898, 0.414753, 0.659741, 1.25927", \
            "0.214318, 0.242453, 0.299418, 0.399449, 0.550796, 0.80577, 1.405", \
            "0.222179, 0.26053, 0.342334, 0.501112, 0.773062, 1.18335, 1.83543", \
            "0.182221, 0.234911, 0.348848, 0.576074, 0.995619, 1.70802, 2.81989" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.112467, 0.124202, 0.152189, 0.216049, 0.370839, 0.762252, 1.7632", \
            "0.115487, 0.128909, 0.156715, 0.220502, 0.375365, 0.766914, 1.7678", \
            "0.131796, 0.145431, 0.17231, 0.235479, 0.390593, 0.782464, 1.78358", \
            "0.178814, 0.192239, 0.22044, 0.282937, 0.436783, 0.828885, 1.83054", \
            "0.245373, 0.266359, 0.314456, 0.408502, 0.581745, 0.970169, 1.97011", \
            "0.338498, 0.372388, 0.444936, 0.591733, 0.875944, 1.38187, 2.37756", \
            "0.499108, 0.553218, 0.668745, 0.895638, 1.32157, 2.11386, 3.51358" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0554065, 0.0659304, 0.0873846, 0.134914, 0.246174, 0.537167, 1.31869", \
            "0.0569519, 0.0668054, 0.0882123, 0.134921, 0.246179, 0.537322, 1.31863", \
            "0.0583149, 0.067768, 0.0893485, 0.135942, 0.24659, 0.537451, 1.3187", \
            "0.0753864, 0.0853246, 0.103784, 0.145541, 0.251345, 0.538856, 1.3188", \
            "0.146009, 0.163386, 0.195166, 0.240453, 0.31248, 0.554402, 1.31989", \
            "0.266539, 0.295557, 0.35362, 0.453859, 0.593423, 0.800245, 1.3883", \
            "0.555194, 0.597515, 0.686518, 0.850131, 1.12, 1.51604, 2.14406" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0481712, 0.0604827, 0.0916992, 0.179177, 0.409804, 1.00477, 2.53162", \
            "0.0480164, 0.060509, 0.0917914, 0.179228, 0.409797, 1.00477, 2.53165", \
            "0.0477797, 0.0597729, 0.0923452, 0.179357, 0.409672, 1.00474, 2.53166", \
            "0.0597101, 0.070365, 0.0986163, 0.181425, 0.409945, 1.00477, 2.53165", \
            "0.0976762, 0.118522, 0.162958, 0.250691, 0.440935, 1.00522, 2.53164", \
            "0.185833, 0.215667, 0.28256, 0.422231, 0.686711, 1.16616, 2.54326", \
            "0.414474, 0.457932, 0.556558, 0.755093, 1.14078, 1.86328, 3.11169" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A0&A1";
        sdf_cond : "!A0&A1";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.246318, 0.261437, 0.293042, 0.35275, 0.466425, 0.710564, 1.31028", \
            "0.249573, 0.264784, 0.29644, 0.356094, 0.469716, 0.713848, 1.31357", \
            "0.264583, 0.280078, 0.311412, 0.371018, 0.484625, 0.728754, 1.3282", \
            "0.32015, 0.335525, 0.366591, 0.426023, 0.539581, 0.783753, 1.38331", \
            "0.47117, 0.486197, 0.516475, 0.575346, 0.68889, 0.933375, 1.53341", \
            "0.691112, 0.705724, 0.736637, 0.795977, 0.910269, 1.15547, 1.75535", \
            "1.07058, 1.08556, 1.11832, 1.18058, 1.29925, 1.5529, 2.16947" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.247869, 0.262494, 0.294062, 0.361244, 0.517675, 0.910008, 1.91195", \
            "0.24841, 0.26642, 0.297977, 0.3652, 0.521626, 0.913955, 1.91626", \
            "0.268472, 0.283564, 0.314792, 0.38218, 0.53857, 0.930947, 1.93271", \
            "0.317931, 0.332938, 0.364548, 0.431744, 0.588193, 0.980455, 1.98242", \
            "0.401255, 0.416109, 0.447662, 0.514904, 0.671132, 1.06332, 2.06522", \
            "0.481348, 0.496663, 0.528852, 0.597174, 0.753717, 1.14496, 2.1468", \
            "0.519176, 0.536131, 0.570965, 0.642012, 0.80321, 1.20449, 2.21262" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0590235, 0.0689356, 0.0907641, 0.13736, 0.24709, 0.537661, 1.31875", \
            "0.0584773, 0.0688082, 0.0907321, 0.137344, 0.247014, 0.537649, 1.31883", \
            "0.0582164, 0.0688104, 0.0902251, 0.136568, 0.247179, 0.537477, 1.31883", \
            "0.0590139, 0.0685222, 0.0900936, 0.136566, 0.247041, 0.537565, 1.31874", \
            "0.0594361, 0.0690212, 0.0897117, 0.136711, 0.247092, 0.537644, 1.31882", \
            "0.0617202, 0.071184, 0.0926529, 0.139133, 0.248711, 0.537983, 1.31804", \
            "0.069968, 0.0814833, 0.101334, 0.148139, 0.259124, 0.554794, 1.34081" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0621763, 0.0741219, 0.105919, 0.188775, 0.413551, 1.00648, 2.53343", \
            "0.062093, 0.0740987, 0.105944, 0.188698, 0.413562, 1.0065, 2.53339", \
            "0.0614142, 0.0748994, 0.106102, 0.188854, 0.413602, 1.00654, 2.53339", \
            "0.0620165, 0.0741538, 0.106205, 0.188895, 0.413518, 1.0065, 2.53343", \
            "0.0633721, 0.0760988, 0.107361, 0.189795, 0.413707, 1.00659, 2.53341", \
            "0.064817, 0.079451, 0.110801, 0.192548, 0.414697, 1.00535, 2.53274", \
            "0.0767364, 0.092112, 0.122097, 0.202738, 0.427555, 1.02093, 2.5383" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A0&!A1";
        sdf_cond : "A0&!A1";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.238832, 0.253952, 0.28508, 0.343963, 0.455807, 0.690394, 1.25173", \
            "0.240425, 0.255741, 0.286667, 0.345653, 0.457568, 0.692131, 1.2542", \
            "0.255026, 0.269894, 0.301033, 0.359987, 0.471901, 0.706465, 1.26748", \
            "0.303697, 0.318805, 0.349446, 0.408425, 0.520621, 0.755294, 1.31656", \
            "0.413756, 0.43072, 0.465186, 0.529079, 0.645139, 0.87479, 1.43228", \
            "0.569414, 0.590915, 0.634522, 0.714674, 0.853712, 1.11519, 1.72127", \
            "0.857864, 0.8881, 0.950121, 1.06408, 1.25301, 1.56487, 2.19235" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.127299, 0.140027, 0.16753, 0.231581, 0.386376, 0.777611, 1.77861", \
            "0.132493, 0.145225, 0.172708, 0.236772, 0.39164, 0.782926, 1.78383", \
            "0.150781, 0.163328, 0.19073, 0.254437, 0.409672, 0.801129, 1.80202", \
            "0.19662, 0.209066, 0.236248, 0.299548, 0.454774, 0.84696, 1.84842", \
            "0.258814, 0.273064, 0.302718, 0.367485, 0.523347, 0.915852, 1.91782", \
            "0.300953, 0.319485, 0.357204, 0.429085, 0.586077, 0.980071, 1.98345", \
            "0.212723, 0.236899, 0.287546, 0.387277, 0.574469, 0.979024, 1.99451" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0554151, 0.0660874, 0.0873304, 0.134287, 0.246172, 0.538444, 1.31941", \
            "0.056088, 0.0664485, 0.0876767, 0.134375, 0.246156, 0.538426, 1.31946", \
            "0.0566485, 0.0656266, 0.0875639, 0.13491, 0.245948, 0.53834, 1.31946", \
            "0.0561102, 0.0666507, 0.0880616, 0.134762, 0.246347, 0.538486, 1.31942", \
            "0.0698018, 0.0800077, 0.102809, 0.147852, 0.253724, 0.541742, 1.31984", \
            "0.0995825, 0.114294, 0.140828, 0.190807, 0.29553, 0.568576, 1.32842", \
            "0.183589, 0.203954, 0.239654, 0.300943, 0.404363, 0.647647, 1.36264" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00128293, 0.0032918, 0.00844629, 0.021672, 0.0556071, 0.14268" \
          );
          values ( \
            "0.0463642, 0.0590081, 0.0912256, 0.178996, 0.409686, 1.00477, 2.53166", \
            "0.0464456, 0.0590836, 0.0912792, 0.179018, 0.409691, 1.00477, 2.53166", \
            "0.0462275, 0.0580041, 0.0915986, 0.178978, 0.409668, 1.00473, 2.53166", \
            "0.0506966, 0.0614614, 0.0931807, 0.179707, 0.409745, 1.00477, 2.53161", \
            "0.0624181, 0.0745657, 0.104341, 0.186468, 0.412688, 1.00525, 2.53165", \
            "0.0850562, 0.0991255, 0.131596, 0.206347, 0.421915, 1.01176, 2.53409", \
            "0.123755, 0.144571, 0.190725, 0.280452, 0.480959, 1.04228, 2.55689" \
          );
        }
      }
    }
  }
}
