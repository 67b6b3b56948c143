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
  cell ("adx_inv_2") {
    area : 13.7632;
    cell_leakage_power : 19.964;
    leakage_power () {
      value : 0.0253363;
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
      capacitance : 0.00946631;
      direction : "input";
      fall_capacitance : 0.00970487;
      max_transition : 5.0;
      rise_capacitance : 0.00922775;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.704966;
      max_transition : 5.0;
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
            "-0.00556512, -0.00536546, -0.00487755, -0.00455426, -0.00442867, -0.004354, -0.00430709", \
            "-0.00678448, -0.00639925, -0.00568907, -0.00504054, -0.00469773, -0.00454622, -0.00389552", \
            "-0.00809862, -0.0078488, -0.00708899, -0.00592922, -0.00517029, -0.00481146, -0.00446134", \
            "-0.00742928, -0.00744224, -0.00732523, -0.0066157, -0.00569435, -0.00501842, -0.00458776", \
            "-0.0027857, -0.00311226, -0.00389542, -0.00509802, -0.00540206, -0.00515162, -0.00464411", \
            "0.0130981, 0.00989432, 0.0101458, 0.00616942, 0.00105504, -0.00242107, -0.00391546", \
            "0.0599162, 0.0589544, 0.0558128, 0.0481739, 0.0339296, 0.0170146, 0.00487547" \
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
            "0.0200358, 0.0199968, 0.0204236, 0.0206702, 0.0204577, 0.0149565, -0.0119827", \
            "0.0191884, 0.0194636, 0.0200515, 0.0205942, 0.020483, 0.01496, -0.012142", \
            "0.0193424, 0.0194154, 0.0196811, 0.020262, 0.0191368, 0.011444, -0.0167159", \
            "0.0206672, 0.0206068, 0.0204332, 0.0204227, 0.0182918, 0.0100634, -0.0185968", \
            "0.0247814, 0.0244957, 0.02375, 0.0237002, 0.0221095, 0.00536523, -0.0290834", \
            "0.0408916, 0.0342528, 0.0406924, 0.0375757, 0.0322676, 0.0247804, -0.0569372", \
            "0.0867201, 0.0884736, 0.0865202, 0.0814619, 0.0706883, 0.0544965, 0.0328781" \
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
            "0.0476659, 0.0554426, 0.0758906, 0.141866, 0.359748, 1.08786, 3.52563", \
            "0.0508127, 0.0585273, 0.0798457, 0.146882, 0.365425, 1.09379, 3.53144", \
            "0.0664624, 0.0733932, 0.0953268, 0.164248, 0.384331, 1.11338, 3.55004", \
            "0.0967025, 0.109037, 0.141541, 0.216586, 0.437703, 1.16788, 3.60572", \
            "0.14553, 0.165281, 0.218313, 0.34115, 0.593351, 1.32252, 3.76086", \
            "0.236235, 0.26665, 0.349928, 0.546067, 0.955433, 1.76825, 4.20025", \
            "0.435219, 0.479619, 0.603914, 0.905438, 1.55545, 2.85234, 5.46007" \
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
            "0.0412379, 0.0463624, 0.0662945, 0.129511, 0.337404, 1.01791, 3.26615", \
            "0.044099, 0.0498754, 0.0701866, 0.134001, 0.342513, 1.02291, 3.27089", \
            "0.0589531, 0.0665337, 0.0868322, 0.150716, 0.355334, 1.02841, 3.27052", \
            "0.0732416, 0.086579, 0.121861, 0.199916, 0.401052, 1.07238, 3.31422", \
            "0.0853697, 0.105218, 0.159569, 0.289059, 0.550462, 1.19286, 3.41485", \
            "0.0783774, 0.108923, 0.191798, 0.388375, 0.816123, 1.64263, 3.70298", \
            "-0.0121102, 0.0351412, 0.164005, 0.467734, 1.11992, 2.47695, 5.09332" \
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
            "0.0273664, 0.0354199, 0.0598989, 0.147097, 0.440809, 1.42536, 4.72243", \
            "0.0274604, 0.0349803, 0.0592889, 0.147196, 0.44087, 1.42536, 4.72243", \
            "0.0292796, 0.0362719, 0.0603585, 0.147351, 0.440922, 1.42534, 4.72239", \
            "0.0537066, 0.0625992, 0.0845775, 0.153389, 0.440891, 1.42533, 4.72242", \
            "0.106037, 0.1202, 0.155116, 0.238019, 0.466179, 1.42536, 4.72241", \
            "0.227477, 0.249847, 0.308414, 0.438696, 0.711672, 1.48554, 4.7224", \
            "0.508398, 0.545981, 0.645433, 0.865118, 1.29532, 2.165, 4.83186" \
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
            "0.0324686, 0.0391401, 0.0682935, 0.163525, 0.482589, 1.55146, 5.13093", \
            "0.0323284, 0.0387376, 0.0677221, 0.163158, 0.482542, 1.5515, 5.13096", \
            "0.0426892, 0.047366, 0.0712028, 0.163501, 0.482614, 1.55149, 5.13098", \
            "0.0716773, 0.0819903, 0.1106, 0.179832, 0.482612, 1.55147, 5.13097", \
            "0.118303, 0.134624, 0.180389, 0.285896, 0.531399, 1.55146, 5.13098", \
            "0.223735, 0.249079, 0.317375, 0.481011, 0.828814, 1.66784, 5.13094", \
            "0.461365, 0.501186, 0.611549, 0.865061, 1.40388, 2.49754, 5.36408" \
          );
        }
      }
    }
  }
}
