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
  cell ("adx_inv_2") {
    area : 13.7632;
    cell_footprint : "adx_inv";
    cell_leakage_power : 19.964;
    leakage_power () {
      value : 0.0253365;
      when : "!A";
    }
    leakage_power () {
      value : 39.9027;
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
      capacitance : 0.0095053;
      direction : "input";
      fall_capacitance : 0.00950515;
      rise_capacitance : 0.00950545;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.202766;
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
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "-0.00602346, -0.00574901, -0.00526967, -0.00490948, -0.00478547, -0.00477155, -0.00484913", \
            "-0.00697067, -0.00662927, -0.00593623, -0.00523366, -0.00489949, -0.00481073, -0.00486506", \
            "-0.00791841, -0.00765612, -0.00696649, -0.00590706, -0.00517318, -0.0049036, -0.00489682", \
            "-0.00751192, -0.00750657, -0.00734222, -0.00663876, -0.00564574, -0.00508929, -0.00496287", \
            "-0.00304592, -0.00338537, -0.0041623, -0.0051619, -0.00543208, -0.00513424, -0.00499789", \
            "0.0126936, 0.0119687, 0.0100282, 0.00603631, 0.000937298, -0.00253937, -0.00411939", \
            "0.0596678, 0.0585764, 0.0554299, 0.0477614, 0.0334723, 0.0164455, 0.0042559" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "0.0199307, 0.0202403, 0.0206434, 0.020891, 0.0209851, 0.0210093, 0.0209526", \
            "0.0193939, 0.0196739, 0.0201977, 0.0206839, 0.0209137, 0.0209861, 0.0209397", \
            "0.0193358, 0.019454, 0.0197922, 0.020351, 0.020768, 0.0209373, 0.0209221", \
            "0.0207033, 0.0206263, 0.0204865, 0.0204757, 0.0207094, 0.0209011, 0.0209093", \
            "0.0260739, 0.0257904, 0.0250656, 0.0237149, 0.0222791, 0.0214719, 0.0210948", \
            "0.0425643, 0.042081, 0.0407269, 0.0376114, 0.0323177, 0.0266837, 0.0231283", \
            "0.0901819, 0.089516, 0.0875433, 0.0824472, 0.071671, 0.054608, 0.0373824" \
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
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "0.04755, 0.0544065, 0.0757065, 0.142148, 0.360239, 1.08877, 3.52792", \
            "0.0507762, 0.057895, 0.0799544, 0.147623, 0.366473, 1.09527, 3.53419", \
            "0.0666251, 0.0734711, 0.0955001, 0.164436, 0.384719, 1.1143, 3.55362", \
            "0.0972283, 0.109261, 0.141694, 0.216578, 0.437643, 1.16817, 3.60763", \
            "0.145466, 0.165101, 0.21841, 0.341112, 0.593226, 1.32249, 3.76161", \
            "0.235912, 0.266419, 0.349422, 0.545868, 0.955195, 1.76798, 4.20005", \
            "0.434435, 0.478846, 0.603183, 0.905025, 1.555, 2.85195, 5.46011" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "0.0389229, 0.0456673, 0.0659522, 0.129512, 0.338973, 1.03917, 3.38314", \
            "0.0432429, 0.0498783, 0.0704583, 0.134747, 0.344717, 1.04476, 3.3894", \
            "0.0584708, 0.0664121, 0.0865266, 0.15085, 0.361343, 1.06185, 3.40547", \
            "0.0732209, 0.0864872, 0.121866, 0.199876, 0.40968, 1.1104, 3.45433", \
            "0.0854579, 0.10529, 0.159614, 0.289067, 0.551063, 1.24899, 3.592", \
            "0.07819, 0.10877, 0.191681, 0.388294, 0.816268, 1.64958, 3.984", \
            "-0.012162, 0.035215, 0.164027, 0.467554, 1.11999, 2.47761, 5.11325" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "0.0247887, 0.0326632, 0.0589229, 0.146828, 0.44119, 1.42667, 4.72475", \
            "0.0248241, 0.0326639, 0.0589416, 0.146773, 0.441055, 1.42744, 4.72969", \
            "0.027322, 0.0340328, 0.0589436, 0.146748, 0.441168, 1.42658, 4.72638", \
            "0.0516303, 0.0601514, 0.0833287, 0.153098, 0.441111, 1.42768, 4.72789", \
            "0.104883, 0.118667, 0.154629, 0.237777, 0.466475, 1.42662, 4.72642", \
            "0.22699, 0.249628, 0.308431, 0.439049, 0.712436, 1.48719, 4.72799", \
            "0.50928, 0.546549, 0.646035, 0.865465, 1.29637, 2.16674, 4.83558" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00167431, 0.00560664, 0.0187745, 0.0628688, 0.210524, 0.704966" \
          );
          values ( \
            "0.0304151, 0.0389902, 0.0676307, 0.163246, 0.483048, 1.55369, 5.13868", \
            "0.030439, 0.0390201, 0.0676336, 0.163305, 0.482776, 1.55223, 5.13686", \
            "0.0403185, 0.0459539, 0.0695753, 0.163239, 0.482685, 1.5527, 5.13445", \
            "0.0690707, 0.0802769, 0.109345, 0.179472, 0.48299, 1.55246, 5.13338", \
            "0.116965, 0.133482, 0.179617, 0.285936, 0.531583, 1.5537, 5.1387", \
            "0.223998, 0.249853, 0.318045, 0.481765, 0.83012, 1.66581, 5.1387", \
            "0.465105, 0.503008, 0.612197, 0.866068, 1.40602, 2.50105, 5.3609" \
          );
        }
      }
    }
  }
}
