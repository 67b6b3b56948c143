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
      capacitance : 0.00428799;
      direction : "input";
      fall_capacitance : 0.00428795;
      rise_capacitance : 0.00428803;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.125337;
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
            "-0.00385637, -0.00364265, -0.00339029, -0.00322608, -0.00315415, -0.00312849, -0.00312558", \
            "-0.00429658, -0.00404115, -0.00367937, -0.00337815, -0.00322105, -0.00315777, -0.00313999", \
            "-0.00461396, -0.00441685, -0.00404837, -0.00362441, -0.00334102, -0.00320878, -0.00316159", \
            "-0.00434545, -0.00432846, -0.00418871, -0.00384972, -0.00349567, -0.00328244, -0.00319288", \
            "-0.00261215, -0.00285269, -0.00320168, -0.00343646, -0.00339551, -0.00326813, -0.00319241", \
            "0.00246749, 0.00194162, 0.000939332, -0.000495144, -0.0017776, -0.00250627, -0.00286547", \
            "0.0151819, 0.0143611, 0.0126269, 0.00954658, 0.00540142, 0.0016701, -0.000763283" \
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
            "0.0105661, 0.0108266, 0.011123, 0.0113174, 0.0114069, 0.0114382, 0.0114455", \
            "0.0103074, 0.01052, 0.0108552, 0.0111635, 0.011337, 0.0114114, 0.011438", \
            "0.0103633, 0.010449, 0.0106567, 0.0109698, 0.0112293, 0.0113652, 0.0114198", \
            "0.0110787, 0.0110247, 0.010969, 0.0110164, 0.0111801, 0.0113262, 0.0114022", \
            "0.0132475, 0.0130583, 0.0126943, 0.0121841, 0.0117562, 0.0115547, 0.0114881", \
            "0.018721, 0.018392, 0.0176988, 0.0164798, 0.0148009, 0.0132441, 0.0122617", \
            "0.0317453, 0.0312807, 0.0302448, 0.028218, 0.0248377, 0.0203753, 0.0162673" \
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
            "0.0272983, 0.0333104, 0.0481647, 0.08577, 0.184748, 0.448301, 1.15177", \
            "0.0301956, 0.036361, 0.0515985, 0.0897056, 0.188958, 0.452659, 1.15615", \
            "0.0386218, 0.0454772, 0.0607166, 0.0992459, 0.198977, 0.462892, 1.16657", \
            "0.0494306, 0.0600832, 0.0816378, 0.122617, 0.222552, 0.48674, 1.19053", \
            "0.0620117, 0.0775778, 0.110021, 0.170483, 0.278685, 0.542502, 1.24599", \
            "0.0762601, 0.0987641, 0.145677, 0.234951, 0.39308, 0.673918, 1.37583", \
            "0.0925767, 0.123362, 0.189529, 0.317549, 0.550041, 0.951529, 1.68022" \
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
            "0.0274348, 0.0349876, 0.0533085, 0.099405, 0.220385, 0.542392, 1.40182", \
            "0.0305691, 0.0379248, 0.0563142, 0.102839, 0.22423, 0.546462, 1.40609", \
            "0.0392824, 0.047284, 0.0650624, 0.1115, 0.233087, 0.555672, 1.41433", \
            "0.049088, 0.0609677, 0.0856535, 0.133562, 0.254637, 0.576835, 1.437", \
            "0.0629031, 0.0790373, 0.113451, 0.180829, 0.307368, 0.628075, 1.48732", \
            "0.0830332, 0.105451, 0.152649, 0.245674, 0.420656, 0.750621, 1.60539", \
            "0.109857, 0.141826, 0.208663, 0.337401, 0.579465, 1.02458, 1.88925" \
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
            "0.0141915, 0.0211089, 0.0396285, 0.0889283, 0.220788, 0.573198, 1.51242", \
            "0.0141811, 0.0211399, 0.0397018, 0.0891296, 0.220783, 0.57335, 1.51327", \
            "0.0176787, 0.0230951, 0.0398685, 0.0890614, 0.22085, 0.573386, 1.51471", \
            "0.0295838, 0.0368457, 0.0520115, 0.0923768, 0.221129, 0.57311, 1.51502", \
            "0.0517838, 0.0624467, 0.0839713, 0.125741, 0.230896, 0.573366, 1.5127", \
            "0.0957957, 0.111318, 0.142699, 0.200627, 0.308943, 0.593652, 1.51351", \
            "0.182816, 0.206304, 0.2528, 0.338031, 0.486818, 0.764298, 1.54572" \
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
            "0.0223213, 0.032265, 0.0584706, 0.128569, 0.315914, 0.815219, 2.14821", \
            "0.0223627, 0.0322803, 0.0585685, 0.128652, 0.315333, 0.81455, 2.14627", \
            "0.0286158, 0.0359459, 0.0589904, 0.12873, 0.315946, 0.813826, 2.1499", \
            "0.0428545, 0.0538254, 0.0738746, 0.132639, 0.315879, 0.815653, 2.14649", \
            "0.061328, 0.0760203, 0.10779, 0.1675, 0.325156, 0.815661, 2.15132", \
            "0.0990942, 0.118352, 0.159532, 0.243582, 0.401407, 0.832506, 2.15004", \
            "0.172187, 0.198668, 0.255371, 0.366065, 0.584197, 0.996147, 2.17401" \
          );
        }
      }
    }
  }
}
