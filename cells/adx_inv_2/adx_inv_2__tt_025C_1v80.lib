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
  cell ("adx_inv_2") {
    area : 13.7632;
    cell_leakage_power : 13.9991;
    leakage_power () {
      value : 0.00764521;
      when : "!A";
    }
    leakage_power () {
      value : 27.9905;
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
      capacitance : 0.00947022;
      direction : "input";
      fall_capacitance : 0.00961611;
      max_transition : 1.5;
      rise_capacitance : 0.00932433;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.331431;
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
            "0.0005, 0.00147641, 0.00435958, 0.012873, 0.0380118, 0.112242, 0.331431" \
          );
          values ( \
            "-0.00791901, -0.00771377, -0.00714695, -0.00651186, -0.00622748, -0.00612452, -0.00606699", \
            "-0.00934891, -0.0090585, -0.00830183, -0.00734562, -0.0067673, -0.00651479, -0.00640062", \
            "-0.0101997, -0.00997531, -0.00939091, -0.00823516, -0.00720698, -0.00667377, -0.00643509", \
            "-0.00958307, -0.00955908, -0.00966888, -0.00918752, -0.00790472, -0.00703328, -0.00662564", \
            "-0.00597415, -0.00628738, -0.00684353, -0.00756351, -0.00772504, -0.00717916, -0.00672089", \
            "0.00608224, 0.00538677, 0.00382664, 0.000876343, -0.00299705, -0.00512242, -0.00609962", \
            "0.0346804, 0.0336544, 0.0310801, 0.0255053, 0.0160347, 0.00601565, -0.000572378" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00147641, 0.00435958, 0.012873, 0.0380118, 0.112242, 0.331431" \
          );
          values ( \
            "0.0249791, 0.025113, 0.025605, 0.026276, 0.0265764, 0.0253111, 0.015857", \
            "0.0247943, 0.0250099, 0.0255124, 0.0263062, 0.0267404, 0.025491, 0.0160026", \
            "0.0247121, 0.0247223, 0.0248896, 0.0254981, 0.0261947, 0.0250161, 0.015453", \
            "0.0265763, 0.0265629, 0.0264211, 0.0260735, 0.0263513, 0.0248611, 0.014922", \
            "0.0314858, 0.0312054, 0.0305887, 0.0294705, 0.0284514, 0.0249035, 0.0136415", \
            "0.0415113, 0.0410505, 0.0399742, 0.0376593, 0.0362201, 0.0320382, 0.00160272", \
            "0.0676102, 0.0670185, 0.0654589, 0.0618251, 0.0605624, 0.0502894, 0.0389324" \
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
            "0.0005, 0.00147641, 0.00435958, 0.012873, 0.0380118, 0.112242, 0.331431" \
          );
          values ( \
            "0.0331896, 0.0369178, 0.0451522, 0.0728487, 0.151332, 0.382137, 1.06327", \
            "0.033772, 0.0385391, 0.0478209, 0.0760287, 0.15492, 0.385957, 1.06717", \
            "0.0419868, 0.0460447, 0.0561885, 0.0849197, 0.164651, 0.39618, 1.07761", \
            "0.0549953, 0.0601992, 0.0756342, 0.107849, 0.18801, 0.420142, 1.10189", \
            "0.0704821, 0.079503, 0.10153, 0.149767, 0.244304, 0.475901, 1.15767", \
            "0.0936728, 0.106666, 0.138067, 0.20814, 0.34688, 0.60819, 1.28766", \
            "0.130706, 0.148241, 0.192311, 0.29105, 0.49123, 0.870179, 1.59387" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00147641, 0.00435958, 0.012873, 0.0380118, 0.112242, 0.331431" \
          );
          values ( \
            "0.0276679, 0.0317805, 0.0409688, 0.069217, 0.148577, 0.379989, 1.05436", \
            "0.0304262, 0.0336664, 0.0444225, 0.0720559, 0.151779, 0.383385, 1.05764", \
            "0.0386621, 0.0426414, 0.0528392, 0.0809329, 0.160774, 0.392345, 1.06649", \
            "0.0453018, 0.0524333, 0.0681585, 0.102944, 0.182667, 0.413566, 1.08708", \
            "0.0550257, 0.0636676, 0.0858781, 0.135758, 0.234839, 0.463108, 1.13442", \
            "0.0651272, 0.0776801, 0.108523, 0.176964, 0.318724, 0.590375, 1.2268", \
            "0.069741, 0.0875101, 0.131462, 0.228219, 0.424296, 0.81249, 1.55754" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00147641, 0.00435958, 0.012873, 0.0380118, 0.112242, 0.331431" \
          );
          values ( \
            "0.0194341, 0.0211201, 0.0332079, 0.0684856, 0.173051, 0.484245, 1.40355", \
            "0.0179431, 0.0207884, 0.0330483, 0.068402, 0.172951, 0.484203, 1.40356", \
            "0.0203237, 0.0233777, 0.0331089, 0.0687274, 0.173212, 0.484265, 1.40354", \
            "0.0345068, 0.038819, 0.0468733, 0.0740914, 0.173264, 0.484221, 1.40353", \
            "0.0536925, 0.0613575, 0.0748981, 0.10822, 0.188937, 0.484215, 1.40353", \
            "0.0974973, 0.10586, 0.128347, 0.175045, 0.270068, 0.513695, 1.40356", \
            "0.182486, 0.197071, 0.230291, 0.300344, 0.433229, 0.696507, 1.44441" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00147641, 0.00435958, 0.012873, 0.0380118, 0.112242, 0.331431" \
          );
          values ( \
            "0.0214279, 0.0246988, 0.040509, 0.0819773, 0.20548, 0.569399, 1.64448", \
            "0.0222246, 0.0252138, 0.0395122, 0.0824311, 0.205528, 0.569405, 1.64451", \
            "0.0301694, 0.0334255, 0.0448183, 0.082277, 0.205521, 0.569351, 1.64449", \
            "0.0439033, 0.0508309, 0.0639095, 0.093679, 0.205723, 0.569426, 1.64448", \
            "0.0642631, 0.0711355, 0.0895118, 0.133913, 0.230483, 0.569471, 1.64452", \
            "0.101321, 0.112034, 0.136801, 0.195674, 0.320504, 0.612802, 1.64448", \
            "0.176945, 0.191251, 0.228097, 0.308456, 0.475922, 0.815708, 1.70763" \
          );
        }
      }
    }
  }
}
