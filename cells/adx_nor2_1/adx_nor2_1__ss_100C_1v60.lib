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
    cell_footprint : "adx_nor2";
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
      capacitance : 0.00694944;
      direction : "input";
      fall_capacitance : 0.00694938;
      rise_capacitance : 0.0069495;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00757185;
      direction : "input";
      fall_capacitance : 0.00757178;
      rise_capacitance : 0.00757192;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B)";
      max_capacitance : 0.0814985;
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
            "-0.00437034, -0.00422354, -0.00398962, -0.00377978, -0.00365994, -0.0036156, -0.00362421", \
            "-0.00472004, -0.00452322, -0.00417223, -0.00377265, -0.00348307, -0.00334224, -0.00330884", \
            "-0.00539689, -0.00519135, -0.0047585, -0.00410986, -0.00351614, -0.00316379, -0.00302683", \
            "-0.00582133, -0.00571508, -0.00543879, -0.00484226, -0.0040052, -0.00333579, -0.00299664", \
            "-0.00415743, -0.00424759, -0.00440446, -0.0045064, -0.00424862, -0.00364808, -0.00314891", \
            "0.00411226, 0.00377645, 0.00301767, 0.00159975, -0.000282672, -0.00175635, -0.00240982", \
            "0.0306145, 0.0300314, 0.0286366, 0.0256443, 0.0202456, 0.0128909, 0.00605053" \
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
            "0.0190206, 0.0190712, 0.0191446, 0.0192117, 0.0192518, 0.019269, 0.0192669", \
            "0.0187483, 0.018828, 0.0189607, 0.0191043, 0.019202, 0.0192486, 0.0192586", \
            "0.0185191, 0.0185871, 0.0187252, 0.0189246, 0.0191025, 0.0192045, 0.0192408", \
            "0.0189756, 0.0189592, 0.018947, 0.0189789, 0.0190791, 0.0191797, 0.019229", \
            "0.0217267, 0.0215953, 0.0212948, 0.0207783, 0.0201697, 0.0197131, 0.0194597", \
            "0.0309537, 0.0306837, 0.0300463, 0.0287416, 0.0265708, 0.0239169, 0.0216915", \
            "0.0582457, 0.0578457, 0.0568641, 0.054673, 0.050408, 0.0435104, 0.0349765" \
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
            "0.000493577, 0.000506123, 0.000536872, 0.000601281, 0.000693348, 0.000779247, 0.000824347", \
            "0.000107859, 0.000121438, 0.000149888, 0.000225171, 0.00033176, 0.000426539, 0.000475751", \
            "-0.00046881, -0.000453799, -0.000387505, -0.000258545, -0.000123866, 2.42887e-05, 0.000100833", \
            "-0.00098266, -0.000955356, -0.000884068, -0.000719674, -0.000496911, -0.00028415, -0.000145622", \
            "0.000570369, 0.000510635, 0.000380324, 0.000173039, -2.0136e-05, -0.000106558, -0.000130072", \
            "0.0100366, 0.00979184, 0.00920321, 0.00796319, 0.00590804, 0.00357792, 0.00176494", \
            "0.0425491, 0.0420933, 0.0409539, 0.0383129, 0.0330131, 0.0246303, 0.0151562" \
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
            "0.0277733, 0.027829, 0.0279138, 0.0279974, 0.0280509, 0.0280751, 0.028076", \
            "0.0274155, 0.0275036, 0.0276592, 0.0278415, 0.0279752, 0.0280428, 0.0280627", \
            "0.0269896, 0.0270738, 0.0272512, 0.0275272, 0.0277963, 0.0279616, 0.028029", \
            "0.0268115, 0.0268475, 0.0269384, 0.0271441, 0.0274731, 0.0277787, 0.0279477", \
            "0.0288855, 0.0287975, 0.0286053, 0.0283017, 0.0280132, 0.027926, 0.0279727", \
            "0.0398893, 0.0396226, 0.0389961, 0.037693, 0.0355045, 0.0328003, 0.0305188", \
            "0.0740797, 0.0736629, 0.0726433, 0.0703266, 0.0657449, 0.058187, 0.0483533" \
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
            "0.0851592, 0.094492, 0.118097, 0.177372, 0.331246, 0.737505, 1.81582", \
            "0.0894929, 0.0991814, 0.12359, 0.18427, 0.339433, 0.746391, 1.82481", \
            "0.103985, 0.113741, 0.138716, 0.201231, 0.358566, 0.767085, 1.84622", \
            "0.150836, 0.162212, 0.188687, 0.250686, 0.409776, 0.820511, 1.90112", \
            "0.233244, 0.251636, 0.295225, 0.387194, 0.562847, 0.973133, 2.05448", \
            "0.384388, 0.414021, 0.483304, 0.630736, 0.914203, 1.42173, 2.49628", \
            "0.70439, 0.749759, 0.856933, 1.08642, 1.53412, 2.34818, 3.76707" \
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
            "0.0745067, 0.0847354, 0.111039, 0.179327, 0.358532, 0.831785, 2.08858", \
            "0.0768669, 0.0872298, 0.113992, 0.183026, 0.362599, 0.836293, 2.09229", \
            "0.0891182, 0.0990236, 0.125404, 0.194637, 0.374746, 0.848804, 2.10464", \
            "0.116002, 0.129854, 0.162462, 0.232521, 0.41195, 0.886094, 2.14196", \
            "0.137758, 0.158204, 0.206633, 0.313316, 0.524986, 0.995413, 2.24957", \
            "0.136764, 0.166943, 0.238131, 0.392757, 0.708436, 1.31145, 2.56282", \
            "0.023891, 0.071017, 0.180952, 0.414313, 0.876858, 1.76722, 3.43774" \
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
            "0.054899, 0.0660914, 0.0951208, 0.172446, 0.37879, 0.925169, 2.37765", \
            "0.0550541, 0.0659534, 0.0950946, 0.172528, 0.377933, 0.925079, 2.37439", \
            "0.0550554, 0.0660085, 0.0950702, 0.172796, 0.378094, 0.925263, 2.37318", \
            "0.0730531, 0.0808428, 0.103973, 0.174148, 0.378664, 0.925406, 2.37279", \
            "0.139518, 0.152334, 0.182298, 0.247006, 0.406134, 0.924606, 2.37327", \
            "0.286732, 0.307458, 0.355308, 0.454698, 0.647072, 1.05295, 2.37824", \
            "0.616803, 0.651637, 0.73359, 0.898602, 1.20269, 1.74578, 2.82349" \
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
            "0.102122, 0.116971, 0.155518, 0.256946, 0.524182, 1.23251, 3.11427", \
            "0.101297, 0.116085, 0.155109, 0.256637, 0.524733, 1.23289, 3.11105", \
            "0.100447, 0.114512, 0.153571, 0.256564, 0.524146, 1.23244, 3.1137", \
            "0.139288, 0.148594, 0.177535, 0.264173, 0.524229, 1.2335, 3.11304", \
            "0.186795, 0.2071, 0.255595, 0.362105, 0.575605, 1.23433, 3.11463", \
            "0.3185, 0.344418, 0.404109, 0.543322, 0.835308, 1.41953, 3.12774", \
            "0.613086, 0.650398, 0.743233, 0.942903, 1.33913, 2.13669, 3.70261" \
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
            "0.101441, 0.108256, 0.125589, 0.169311, 0.279935, 0.566147, 1.31984", \
            "0.105765, 0.112588, 0.13003, 0.17386, 0.284581, 0.570851, 1.32456", \
            "0.120975, 0.127919, 0.145576, 0.18978, 0.300891, 0.587451, 1.34131", \
            "0.172405, 0.179419, 0.196508, 0.240274, 0.351816, 0.638866, 1.393", \
            "0.269574, 0.280987, 0.309169, 0.373112, 0.503909, 0.789573, 1.54274", \
            "0.421645, 0.439623, 0.484359, 0.586863, 0.801041, 1.20564, 1.9755", \
            "0.687571, 0.714198, 0.781768, 0.939431, 1.27612, 1.92874, 3.09957" \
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
            "0.12086, 0.13121, 0.157777, 0.226301, 0.4056, 0.87898, 2.13442", \
            "0.124076, 0.134821, 0.161972, 0.231206, 0.411223, 0.885249, 2.14109", \
            "0.137092, 0.147695, 0.175189, 0.245226, 0.426227, 0.900985, 2.15737", \
            "0.1623, 0.175124, 0.205638, 0.276295, 0.457675, 0.933611, 2.1917", \
            "0.180192, 0.197581, 0.239519, 0.334923, 0.540198, 1.01384, 2.27126", \
            "0.208678, 0.232637, 0.289883, 0.417989, 0.688993, 1.25307, 2.50668", \
            "0.202729, 0.237958, 0.323448, 0.512613, 0.897234, 1.65412, 3.18547" \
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
            "0.0825862, 0.0905873, 0.111147, 0.165387, 0.307792, 0.683638, 1.6803", \
            "0.0825497, 0.0903584, 0.111316, 0.165394, 0.307675, 0.68384, 1.68117", \
            "0.0820005, 0.0901114, 0.11096, 0.165441, 0.307611, 0.683331, 1.68035", \
            "0.0940211, 0.100681, 0.118372, 0.167801, 0.307645, 0.683393, 1.68038", \
            "0.172087, 0.180665, 0.201474, 0.24801, 0.354034, 0.687881, 1.68032", \
            "0.339242, 0.353285, 0.387837, 0.460853, 0.606879, 0.889081, 1.71589", \
            "0.71171, 0.735287, 0.794857, 0.920683, 1.15749, 1.58288, 2.36793" \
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
            "0.105163, 0.119301, 0.157008, 0.257308, 0.524238, 1.23157, 3.11363", \
            "0.105514, 0.119524, 0.156749, 0.257515, 0.524272, 1.23358, 3.11258", \
            "0.106185, 0.120045, 0.157257, 0.257303, 0.524754, 1.23301, 3.11218", \
            "0.130651, 0.141375, 0.172252, 0.263259, 0.524955, 1.23304, 3.11477", \
            "0.217645, 0.230377, 0.262647, 0.346481, 0.565848, 1.23498, 3.11487", \
            "0.38037, 0.395129, 0.432869, 0.53447, 0.785868, 1.38048, 3.12762", \
            "0.723982, 0.742596, 0.795627, 0.92774, 1.23914, 1.95586, 3.57428" \
          );
        }
      }
    }
  }
}
