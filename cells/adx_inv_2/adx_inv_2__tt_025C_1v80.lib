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
      capacitance : 0.00971993;
      direction : "input";
      fall_capacitance : 0.00971994;
      rise_capacitance : 0.00971993;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.30016;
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
            "-0.00856536, -0.0082255, -0.00760048, -0.00696869, -0.00664215, -0.00652456, -0.00650021", \
            "-0.00962814, -0.00925738, -0.0084882, -0.00752122, -0.00688412, -0.00661753, -0.00653812", \
            "-0.0104173, -0.0101572, -0.00950189, -0.00836715, -0.00733136, -0.00679929, -0.00660634", \
            "-0.0098588, -0.00984657, -0.00968102, -0.00901068, -0.00790709, -0.00708169, -0.00671821", \
            "-0.00596309, -0.0062736, -0.0068996, -0.00762036, -0.0076703, -0.00715971, -0.0067785", \
            "0.00555813, 0.00489534, 0.00332048, 0.000383252, -0.0030432, -0.00516887, -0.0060249", \
            "0.0343868, 0.0333689, 0.0307917, 0.0252104, 0.0159409, 0.00601117, -0.000719646" \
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
            "0.0251072, 0.0254683, 0.026055, 0.0265763, 0.0268449, 0.0269398, 0.0269743", \
            "0.0246388, 0.0249118, 0.0254781, 0.0261921, 0.0266719, 0.0268801, 0.026947", \
            "0.0248387, 0.0249373, 0.0252233, 0.0258078, 0.0264233, 0.0267732, 0.0269117", \
            "0.0265114, 0.026425, 0.0262723, 0.0262074, 0.0264335, 0.0267283, 0.0268905", \
            "0.0314782, 0.0312091, 0.030584, 0.0294708, 0.0282221, 0.0274741, 0.0271677", \
            "0.0439254, 0.0434887, 0.0423825, 0.0400388, 0.0362254, 0.0320884, 0.0292517", \
            "0.0734652, 0.0728743, 0.0713074, 0.0676669, 0.0605899, 0.0499872, 0.0394756" \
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
            "0.031153, 0.0348554, 0.0450641, 0.0727895, 0.1516, 0.382585, 1.06404", \
            "0.033632, 0.0373935, 0.0478459, 0.0761671, 0.155532, 0.386871, 1.06841", \
            "0.0422551, 0.0461402, 0.0563825, 0.0849928, 0.165082, 0.396843, 1.07868", \
            "0.0549314, 0.0609252, 0.0757392, 0.107955, 0.188149, 0.420395, 1.10245", \
            "0.0709696, 0.079948, 0.101946, 0.150001, 0.244332, 0.475982, 1.15783", \
            "0.0939133, 0.106784, 0.138295, 0.208169, 0.34681, 0.608188, 1.28773", \
            "0.130641, 0.148266, 0.192357, 0.290707, 0.49101, 0.87, 1.5939" \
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
            "0.0265365, 0.0303278, 0.040668, 0.0687034, 0.148669, 0.383351, 1.07567", \
            "0.0297962, 0.033442, 0.0436914, 0.0719824, 0.152303, 0.387018, 1.07944", \
            "0.0377074, 0.0422837, 0.0527511, 0.0806979, 0.161205, 0.396244, 1.08829", \
            "0.0454751, 0.0519851, 0.0680566, 0.102879, 0.182767, 0.417593, 1.11011", \
            "0.0551428, 0.0639669, 0.0860146, 0.135727, 0.235268, 0.468666, 1.15986", \
            "0.0652685, 0.0777544, 0.108687, 0.177036, 0.31877, 0.590598, 1.27817", \
            "0.0695101, 0.0874934, 0.131542, 0.22826, 0.424325, 0.812759, 1.55911" \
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
            "0.0152589, 0.0193516, 0.0315468, 0.0672679, 0.17276, 0.484831, 1.40455", \
            "0.0152539, 0.0193792, 0.0315323, 0.067303, 0.172772, 0.484332, 1.40442", \
            "0.0174631, 0.0208645, 0.0318307, 0.0673142, 0.172953, 0.484636, 1.40441", \
            "0.0293952, 0.0337022, 0.0446141, 0.0726232, 0.172716, 0.484399, 1.40518", \
            "0.0516346, 0.0579151, 0.0733125, 0.106694, 0.18854, 0.484369, 1.40638", \
            "0.0954008, 0.104749, 0.127176, 0.17447, 0.269894, 0.514024, 1.40546", \
            "0.182969, 0.196247, 0.230244, 0.300024, 0.433325, 0.696903, 1.44767" \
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
            "0.0207616, 0.0255928, 0.0398639, 0.0818716, 0.205307, 0.569771, 1.64591", \
            "0.020887, 0.0256396, 0.0398779, 0.0817655, 0.205439, 0.570183, 1.64623", \
            "0.0281544, 0.0313363, 0.0425405, 0.08192, 0.205486, 0.569803, 1.64712", \
            "0.0414078, 0.0473895, 0.0620791, 0.092723, 0.205571, 0.569578, 1.64617", \
            "0.060489, 0.0681722, 0.0879181, 0.132491, 0.230005, 0.569804, 1.64572", \
            "0.0999309, 0.110747, 0.135971, 0.195267, 0.320351, 0.613795, 1.64747", \
            "0.17727, 0.191268, 0.227878, 0.308254, 0.475987, 0.816071, 1.71037" \
          );
        }
      }
    }
  }
}
