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
  cell ("adx_inv_2") {
    area : 13.7632;
    cell_footprint : "adx_inv";
    cell_leakage_power : 13.9991;
    leakage_power () {
      value : 0.007645;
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
      capacitance : 0.00971952;
      direction : "input";
      fall_capacitance : 0.0097194;
      rise_capacitance : 0.00971964;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.300044;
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
            "-0.00856578, -0.00822531, -0.00760066, -0.00696868, -0.00664231, -0.00652447, -0.00650025", \
            "-0.00962822, -0.009258, -0.00848892, -0.00752122, -0.00688413, -0.00661749, -0.00653793", \
            "-0.0104176, -0.0101578, -0.00950178, -0.00836719, -0.00733138, -0.00679931, -0.00660602", \
            "-0.009859, -0.00984665, -0.0096808, -0.00901083, -0.00790713, -0.00708334, -0.00671861", \
            "-0.00596172, -0.00627278, -0.0069028, -0.00761987, -0.00766872, -0.0071579, -0.00677887", \
            "0.00555825, 0.00489545, 0.00331934, 0.000385448, -0.00304317, -0.00516583, -0.00602561", \
            "0.0343868, 0.0333689, 0.0307915, 0.0252098, 0.0159415, 0.00600746, -0.000723062" \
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
            "0.0251064, 0.0254682, 0.0260549, 0.0265763, 0.0268448, 0.0269482, 0.0269726", \
            "0.0246392, 0.0249107, 0.0254775, 0.0261916, 0.0266725, 0.0268833, 0.0269481", \
            "0.0248401, 0.0249375, 0.0252223, 0.0258076, 0.0264239, 0.0267762, 0.0269083", \
            "0.0265109, 0.0264239, 0.0262708, 0.0262066, 0.0264349, 0.0267312, 0.0268844", \
            "0.0314777, 0.0312088, 0.0305835, 0.0294707, 0.0282287, 0.0274737, 0.0271547", \
            "0.0439268, 0.043487, 0.0423821, 0.0400389, 0.0362248, 0.0320662, 0.0292109", \
            "0.073445, 0.0728537, 0.0712941, 0.067658, 0.0605898, 0.0499868, 0.0392554" \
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
            "0.0311474, 0.0348625, 0.0450629, 0.0727898, 0.151617, 0.382618, 1.0641", \
            "0.0336347, 0.0373914, 0.0478448, 0.0761612, 0.155548, 0.38687, 1.06844", \
            "0.042256, 0.046138, 0.0563891, 0.0849923, 0.165081, 0.39687, 1.07858", \
            "0.0548538, 0.0609182, 0.0757362, 0.107957, 0.188154, 0.42042, 1.10248", \
            "0.0709956, 0.0798944, 0.101961, 0.150031, 0.244333, 0.47594, 1.158", \
            "0.0939155, 0.106792, 0.138382, 0.208129, 0.346839, 0.60825, 1.28784", \
            "0.130648, 0.148289, 0.192402, 0.290864, 0.491135, 0.869899, 1.59394" \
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
            "0.0265385, 0.0303265, 0.0406569, 0.0686863, 0.148737, 0.383393, 1.0757", \
            "0.0298045, 0.0334337, 0.0436924, 0.0719808, 0.152356, 0.386966, 1.0792", \
            "0.0377109, 0.0422776, 0.0527565, 0.0806694, 0.161157, 0.396243, 1.08869", \
            "0.0454758, 0.0519782, 0.0680566, 0.10288, 0.182807, 0.417737, 1.11004", \
            "0.0551158, 0.0639371, 0.0860086, 0.135724, 0.235268, 0.46869, 1.15985", \
            "0.0653212, 0.0778013, 0.108641, 0.177003, 0.318762, 0.590647, 1.27837", \
            "0.069839, 0.087472, 0.131619, 0.228261, 0.424305, 0.812751, 1.55902" \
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
            "0.0152709, 0.0193853, 0.0315414, 0.0672747, 0.17276, 0.484605, 1.40495", \
            "0.0152561, 0.019377, 0.0315444, 0.0672774, 0.172893, 0.484297, 1.40443", \
            "0.0174875, 0.0208799, 0.0318369, 0.0673056, 0.172849, 0.484443, 1.40398", \
            "0.0294126, 0.0337109, 0.0446449, 0.0724868, 0.172783, 0.484388, 1.40507", \
            "0.0515593, 0.0579274, 0.0732662, 0.106781, 0.18844, 0.484498, 1.40427", \
            "0.0953165, 0.104738, 0.127218, 0.174503, 0.269879, 0.514151, 1.40514", \
            "0.182896, 0.196426, 0.230173, 0.299933, 0.433302, 0.697226, 1.44582" \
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
            "0.0207899, 0.0256119, 0.0398702, 0.0818005, 0.205512, 0.570695, 1.64811", \
            "0.0208797, 0.0256767, 0.0398758, 0.081801, 0.205535, 0.569364, 1.64671", \
            "0.0281432, 0.0313369, 0.0425507, 0.0818248, 0.205521, 0.570521, 1.64824", \
            "0.0414141, 0.0474221, 0.0621107, 0.092709, 0.205777, 0.570579, 1.64808", \
            "0.0602871, 0.0682001, 0.0878819, 0.132526, 0.22982, 0.570572, 1.64482", \
            "0.100295, 0.110715, 0.136173, 0.195507, 0.320267, 0.614019, 1.64807", \
            "0.176422, 0.191203, 0.227603, 0.30835, 0.476038, 0.816181, 1.7091" \
          );
        }
      }
    }
  }
}
