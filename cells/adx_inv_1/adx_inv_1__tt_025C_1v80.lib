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
  cell ("adx_inv_1") {
    area : 8.7584;
    cell_footprint : "adx_inv";
    cell_leakage_power : 5.60031;
    leakage_power () {
      value : 0.00382995;
      when : "!A";
    }
    leakage_power () {
      value : 11.1968;
      when : "A";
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
      capacitance : 0.00428787;
      direction : "input";
      fall_capacitance : 0.00428783;
      rise_capacitance : 0.00428791;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.125458;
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
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "-0.00385665, -0.00364268, -0.00339024, -0.00322613, -0.00315425, -0.00312853, -0.00312559", \
            "-0.00429624, -0.00404083, -0.00367983, -0.00337791, -0.00322107, -0.00315775, -0.00313999", \
            "-0.00461414, -0.00441687, -0.00404864, -0.00362473, -0.0033411, -0.00320891, -0.00316159", \
            "-0.00434595, -0.00432727, -0.00418862, -0.00385198, -0.00349588, -0.00328246, -0.00319285", \
            "-0.00261607, -0.00285103, -0.00320103, -0.00343613, -0.00339504, -0.00326814, -0.00319224", \
            "0.00246859, 0.0019416, 0.000939306, -0.000494183, -0.00177688, -0.00250635, -0.00286629", \
            "0.0151814, 0.0143647, 0.0126274, 0.00954613, 0.00540789, 0.00167292, -0.000763327" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0105662, 0.0108265, 0.0111231, 0.0113178, 0.0114073, 0.0114416, 0.0114466", \
            "0.0103071, 0.0105197, 0.0108552, 0.011164, 0.0113392, 0.011415, 0.011436", \
            "0.0103618, 0.0104483, 0.0106568, 0.0109707, 0.0112299, 0.0113669, 0.0114167", \
            "0.0110798, 0.0110249, 0.010969, 0.011016, 0.0111809, 0.0113286, 0.0113985", \
            "0.0132484, 0.0130579, 0.0126946, 0.0121856, 0.011759, 0.0115579, 0.0114842", \
            "0.0187221, 0.0183914, 0.0176988, 0.0164799, 0.0148077, 0.0132485, 0.0122579", \
            "0.0317426, 0.0312781, 0.0302444, 0.0282186, 0.0248367, 0.0203739, 0.0162607" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0272856, 0.0333127, 0.0481607, 0.0857784, 0.184726, 0.448272, 1.15181", \
            "0.0302076, 0.0363604, 0.0515999, 0.0897017, 0.188979, 0.452603, 1.15619", \
            "0.0386241, 0.0454762, 0.0607185, 0.0992523, 0.19897, 0.462906, 1.16657", \
            "0.0494467, 0.0600445, 0.0816362, 0.122615, 0.222529, 0.486738, 1.19042", \
            "0.0619614, 0.0775575, 0.110034, 0.170485, 0.278693, 0.542489, 1.24609", \
            "0.0763196, 0.0987689, 0.145684, 0.234945, 0.392998, 0.673958, 1.37588", \
            "0.09264, 0.12365, 0.189806, 0.317536, 0.550199, 0.951472, 1.68019" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0274482, 0.0349876, 0.053306, 0.0993776, 0.220466, 0.542172, 1.40194", \
            "0.0305764, 0.0379231, 0.0563038, 0.102803, 0.224185, 0.546428, 1.40575", \
            "0.0392784, 0.0472795, 0.0650498, 0.111499, 0.233069, 0.555537, 1.41433", \
            "0.0490905, 0.060966, 0.0856534, 0.133588, 0.254679, 0.577071, 1.43712", \
            "0.062962, 0.0790189, 0.113455, 0.180832, 0.307339, 0.628105, 1.48739", \
            "0.0831132, 0.105463, 0.152647, 0.245646, 0.420659, 0.750709, 1.60611", \
            "0.109843, 0.141758, 0.208643, 0.337379, 0.579451, 1.02463, 1.88859" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0141909, 0.0211261, 0.0395953, 0.0891012, 0.220685, 0.572629, 1.51375", \
            "0.0141787, 0.0211355, 0.039701, 0.0891584, 0.220845, 0.572383, 1.51388", \
            "0.0176637, 0.0230914, 0.0397812, 0.0891821, 0.220938, 0.573483, 1.51475", \
            "0.0295871, 0.0368419, 0.0519991, 0.0923803, 0.221023, 0.572845, 1.512", \
            "0.0516272, 0.062446, 0.0838673, 0.125736, 0.230696, 0.573402, 1.51399", \
            "0.0956252, 0.111304, 0.142703, 0.20061, 0.309093, 0.592734, 1.51419", \
            "0.183271, 0.20543, 0.253222, 0.338038, 0.487289, 0.764442, 1.54414" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0223184, 0.0322707, 0.0584842, 0.128557, 0.31532, 0.815566, 2.14773", \
            "0.0223635, 0.0322815, 0.0585442, 0.128597, 0.315801, 0.816025, 2.14997", \
            "0.0286123, 0.0359605, 0.0590623, 0.128739, 0.315893, 0.815122, 2.1499", \
            "0.0428278, 0.0538136, 0.0739163, 0.132739, 0.315916, 0.815164, 2.14824", \
            "0.0615361, 0.0759509, 0.107901, 0.167561, 0.325324, 0.81534, 2.15113", \
            "0.0992481, 0.118542, 0.159619, 0.243904, 0.402191, 0.832643, 2.14714", \
            "0.172615, 0.198689, 0.255556, 0.365806, 0.583968, 0.996111, 2.17348" \
          );
        }
      }
    }
  }
}
