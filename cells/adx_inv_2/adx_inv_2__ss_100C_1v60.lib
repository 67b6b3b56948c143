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
      max_capacitance : 0.203039;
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
            "-0.00602572, -0.00575061, -0.00527066, -0.00491003, -0.00478585, -0.00477205, -0.00484977", \
            "-0.00697714, -0.00663506, -0.00594145, -0.00523615, -0.00490028, -0.00481109, -0.00486528", \
            "-0.00792692, -0.00766473, -0.00697501, -0.00591399, -0.00517657, -0.00490471, -0.00489701", \
            "-0.0075216, -0.00751438, -0.00735342, -0.0066521, -0.00565679, -0.00509349, -0.00496379", \
            "-0.00305737, -0.00339523, -0.00417124, -0.00517355, -0.00544816, -0.00514717, -0.00500555", \
            "0.0126677, 0.0119444, 0.0100056, 0.00602737, 0.00091627, -0.00256317, -0.00413847", \
            "0.0595952, 0.0585053, 0.0553662, 0.0477145, 0.0334509, 0.0164089, 0.0042252" \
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
            "0.0199282, 0.0202385, 0.020643, 0.0208908, 0.0209811, 0.0210015, 0.0209781", \
            "0.0193874, 0.0196712, 0.0201959, 0.020683, 0.0209121, 0.0209851, 0.0209786", \
            "0.0193284, 0.0194459, 0.0197866, 0.0203485, 0.0207658, 0.0209388, 0.020968", \
            "0.0206973, 0.020618, 0.0204783, 0.0204686, 0.020706, 0.0209072, 0.020965", \
            "0.0260623, 0.0257789, 0.0250539, 0.0236983, 0.0222779, 0.0215067, 0.0211808", \
            "0.0425377, 0.0420614, 0.0407109, 0.0375944, 0.0322933, 0.0266652, 0.0233617", \
            "0.0901646, 0.0894985, 0.0875219, 0.0824396, 0.0716671, 0.05456, 0.0373865" \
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
            "0.0475557, 0.0544056, 0.0757077, 0.142143, 0.360204, 1.08866, 3.52764", \
            "0.0507902, 0.0579113, 0.0799636, 0.147644, 0.366446, 1.09524, 3.53391", \
            "0.0666364, 0.0734888, 0.0955266, 0.164475, 0.384772, 1.11425, 3.55341", \
            "0.0971247, 0.109249, 0.14171, 0.21665, 0.437788, 1.16822, 3.6078", \
            "0.145565, 0.165079, 0.218426, 0.341181, 0.593385, 1.32251, 3.76197", \
            "0.2358, 0.266189, 0.34973, 0.54589, 0.955362, 1.76828, 4.20091", \
            "0.434878, 0.478948, 0.603402, 0.904709, 1.55476, 2.8523, 5.46074" \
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
            "0.0389335, 0.0456482, 0.065935, 0.129455, 0.339055, 1.03867, 3.38175", \
            "0.0432953, 0.0499041, 0.0704889, 0.134724, 0.344773, 1.04454, 3.38626", \
            "0.05847, 0.0664057, 0.0865657, 0.150899, 0.361393, 1.06149, 3.40608", \
            "0.073258, 0.086494, 0.121871, 0.199899, 0.409813, 1.11051, 3.45473", \
            "0.0855392, 0.105309, 0.159635, 0.289049, 0.551072, 1.249, 3.59073", \
            "0.0780754, 0.108862, 0.191698, 0.388283, 0.816211, 1.65014, 3.98249", \
            "-0.0125837, 0.0352818, 0.163868, 0.467471, 1.11991, 2.47742, 5.11473" \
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
            "0.0248338, 0.0326218, 0.0589742, 0.146845, 0.441191, 1.4278, 4.72978", \
            "0.0248074, 0.0326224, 0.0589816, 0.146852, 0.441233, 1.42753, 4.7338", \
            "0.0272875, 0.034035, 0.0589534, 0.147052, 0.4419, 1.42682, 4.7285", \
            "0.0516883, 0.0601066, 0.0833354, 0.153285, 0.441775, 1.42704, 4.73009", \
            "0.104961, 0.118617, 0.154598, 0.23774, 0.467446, 1.4289, 4.72981", \
            "0.227586, 0.249636, 0.308185, 0.438901, 0.71249, 1.48761, 4.72965", \
            "0.509725, 0.547011, 0.645503, 0.865182, 1.29629, 2.16638, 4.83888" \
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
            "0.0304837, 0.0390411, 0.0677033, 0.16321, 0.482546, 1.554, 5.13411", \
            "0.0304914, 0.0389859, 0.0676876, 0.16327, 0.482756, 1.55371, 5.13231", \
            "0.0403266, 0.0459621, 0.0696181, 0.163355, 0.482489, 1.55191, 5.13265", \
            "0.0689187, 0.0801304, 0.109415, 0.179794, 0.482542, 1.55204, 5.13253", \
            "0.117185, 0.133758, 0.179403, 0.285847, 0.532249, 1.55168, 5.13838", \
            "0.224716, 0.249349, 0.31745, 0.481277, 0.829354, 1.66685, 5.13273", \
            "0.465164, 0.50233, 0.6118, 0.865825, 1.40555, 2.49987, 5.35949" \
          );
        }
      }
    }
  }
}
