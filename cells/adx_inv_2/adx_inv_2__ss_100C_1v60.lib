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
      capacitance : 0.00950646;
      direction : "input";
      fall_capacitance : 0.0095064;
      rise_capacitance : 0.00950653;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.202775;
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
            "-0.00598515, -0.00573056, -0.00525077, -0.00488031, -0.00473127, -0.00464958, -0.00444579", \
            "-0.00695685, -0.00661514, -0.00592146, -0.00520649, -0.00484646, -0.00468983, -0.00446224", \
            "-0.00790697, -0.00764478, -0.00695503, -0.00588533, -0.00515838, -0.00481155, -0.00451177", \
            "-0.00750108, -0.00749578, -0.00733711, -0.00661242, -0.00568525, -0.00501678, -0.0045834", \
            "-0.00278431, -0.00312183, -0.00389882, -0.00509371, -0.00538783, -0.00514413, -0.00466081", \
            "0.013114, 0.00990093, 0.0101656, 0.00618377, 0.0010739, -0.00239425, -0.00390489", \
            "0.0601531, 0.0590147, 0.0558728, 0.0482211, 0.0339609, 0.0170474, 0.00491051" \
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
            "0.0199282, 0.0202379, 0.0206416, 0.0208765, 0.020553, 0.014846, -0.0127587", \
            "0.019392, 0.0196713, 0.0201943, 0.020666, 0.0204569, 0.0147198, -0.012935", \
            "0.0193284, 0.0194457, 0.0197838, 0.0203193, 0.0188884, 0.0110969, -0.0179267", \
            "0.0206905, 0.0206046, 0.0203542, 0.0204577, 0.0177112, 0.00959116, -0.0195967", \
            "0.0247707, 0.0244857, 0.0237226, 0.0237009, 0.0219008, 0.00447318, -0.030457", \
            "0.0408568, 0.033962, 0.0407098, 0.037592, 0.0322726, 0.0243029, -0.0593291", \
            "0.0901626, 0.0885569, 0.0865846, 0.0814995, 0.0707118, 0.0545376, 0.0316862" \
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
            "0.0475557, 0.0544099, 0.0757124, 0.142145, 0.360232, 1.08868, 3.52669", \
            "0.0507916, 0.0579114, 0.0799745, 0.147641, 0.366522, 1.09532, 3.53426", \
            "0.0666364, 0.073493, 0.0955274, 0.164474, 0.384754, 1.11429, 3.55335", \
            "0.0972018, 0.109191, 0.14172, 0.216631, 0.437843, 1.16808, 3.60741", \
            "0.145413, 0.165074, 0.218429, 0.341181, 0.593342, 1.32246, 3.76181", \
            "0.235888, 0.266214, 0.349879, 0.545778, 0.955197, 1.76814, 4.20117", \
            "0.434396, 0.478833, 0.603013, 0.904269, 1.55467, 2.8523, 5.46074" \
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
            "0.0389335, 0.0456668, 0.0659312, 0.129511, 0.337799, 1.01891, 3.26878", \
            "0.0432961, 0.0499049, 0.0704839, 0.134712, 0.343484, 1.02474, 3.27471", \
            "0.05847, 0.0664056, 0.0865597, 0.150887, 0.355909, 1.02971, 3.27543", \
            "0.0732504, 0.0864945, 0.121872, 0.199893, 0.401347, 1.07339, 3.31782", \
            "0.0855278, 0.105294, 0.15959, 0.28908, 0.55048, 1.19385, 3.41857", \
            "0.0779574, 0.108014, 0.191764, 0.388287, 0.81622, 1.64275, 3.70626", \
            "-0.0127232, 0.0350263, 0.163878, 0.467456, 1.11985, 2.47738, 5.09635" \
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
            "0.0248338, 0.0326198, 0.0589707, 0.14687, 0.440904, 1.42693, 4.72359", \
            "0.0248057, 0.0326211, 0.0589188, 0.14683, 0.441375, 1.42766, 4.73156", \
            "0.0272875, 0.0340265, 0.0589526, 0.146879, 0.440959, 1.42747, 4.72795", \
            "0.051631, 0.0601455, 0.0833264, 0.153328, 0.441424, 1.42703, 4.72825", \
            "0.104847, 0.118747, 0.154599, 0.23776, 0.467173, 1.42617, 4.72633", \
            "0.227097, 0.24967, 0.308383, 0.439045, 0.712357, 1.48734, 4.73065", \
            "0.509327, 0.54683, 0.646178, 0.865083, 1.29608, 2.16638, 4.83888" \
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
            "0.0304837, 0.0390262, 0.0677012, 0.163338, 0.483325, 1.55344, 5.13641", \
            "0.0304919, 0.0389875, 0.0676692, 0.163279, 0.482495, 1.55286, 5.13733", \
            "0.0403266, 0.0459533, 0.069656, 0.163291, 0.4833, 1.55363, 5.13402", \
            "0.068912, 0.0802485, 0.109411, 0.179594, 0.482765, 1.55368, 5.13152", \
            "0.117049, 0.133782, 0.179544, 0.285892, 0.532614, 1.55358, 5.13565", \
            "0.224812, 0.252298, 0.317902, 0.481117, 0.829619, 1.66971, 5.13576", \
            "0.466183, 0.502496, 0.61139, 0.865406, 1.40553, 2.49982, 5.37622" \
          );
        }
      }
    }
  }
}
