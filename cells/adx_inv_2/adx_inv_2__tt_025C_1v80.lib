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
      max_capacitance : 0.300363;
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
            "-0.00853691, -0.00821151, -0.00758649, -0.00695458, -0.00662239, -0.00649562, -0.00642654", \
            "-0.00961416, -0.00924339, -0.00847421, -0.00750726, -0.00686442, -0.00658974, -0.00646493", \
            "-0.0104024, -0.0101432, -0.00948789, -0.00835318, -0.00731241, -0.0067736, -0.00653512", \
            "-0.0098448, -0.00983258, -0.00966702, -0.00899706, -0.00788973, -0.0070642, -0.0066522", \
            "-0.0059484, -0.00625792, -0.00688966, -0.00769291, -0.007719, -0.00717694, -0.00672295", \
            "0.00606506, 0.00540202, 0.00382462, 0.000886329, -0.00298703, -0.00510238, -0.00608838", \
            "0.0346804, 0.0334811, 0.0310883, 0.02551, 0.0160518, 0.00604559, -0.000544293" \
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
            "0.0251072, 0.0254683, 0.0260548, 0.0265743, 0.0267535, 0.0251246, 0.0153708", \
            "0.0246386, 0.0249117, 0.0254779, 0.0261895, 0.0265715, 0.0250052, 0.0152324", \
            "0.0248416, 0.0249372, 0.025223, 0.0258036, 0.0262959, 0.0247619, 0.0149134", \
            "0.0265114, 0.0264249, 0.0262721, 0.0261866, 0.0262029, 0.0243431, 0.0142067", \
            "0.0314028, 0.0311188, 0.0304325, 0.0285778, 0.0272725, 0.023865, 0.0127048", \
            "0.0414628, 0.0410267, 0.0399206, 0.0374605, 0.036224, 0.0318917, -0.000398474", \
            "0.0674812, 0.0728742, 0.0653215, 0.0616616, 0.0605905, 0.0494423, 0.038664" \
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
            "0.031153, 0.0348554, 0.0450641, 0.072784, 0.151623, 0.382671, 1.06417", \
            "0.0336341, 0.0373935, 0.0478459, 0.0761641, 0.155558, 0.386872, 1.06833", \
            "0.0422568, 0.0461402, 0.0563825, 0.0849931, 0.165084, 0.396871, 1.07843", \
            "0.0549314, 0.0609252, 0.0757392, 0.107954, 0.188148, 0.420454, 1.10255", \
            "0.0709978, 0.0798977, 0.101955, 0.150006, 0.244334, 0.476009, 1.158", \
            "0.0940606, 0.106675, 0.138383, 0.208165, 0.346775, 0.608195, 1.28796", \
            "0.1306, 0.148222, 0.19248, 0.290695, 0.491199, 0.869906, 1.59411" \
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
            "0.0265365, 0.0303278, 0.040668, 0.0687034, 0.148585, 0.380325, 1.05563", \
            "0.0298111, 0.033442, 0.0436914, 0.0719733, 0.152236, 0.384053, 1.05903", \
            "0.0377201, 0.0422837, 0.0527511, 0.0806749, 0.161113, 0.392945, 1.06736", \
            "0.0454751, 0.0519851, 0.0680566, 0.102878, 0.182614, 0.413963, 1.08838", \
            "0.0551516, 0.0639538, 0.0860115, 0.135714, 0.234789, 0.463237, 1.13547", \
            "0.0653589, 0.0778138, 0.108634, 0.177002, 0.318778, 0.590485, 1.22799", \
            "0.0695359, 0.0876535, 0.131537, 0.228302, 0.424337, 0.812572, 1.5585" \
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
            "0.0152589, 0.0193516, 0.0315468, 0.0672892, 0.172781, 0.484232, 1.40585", \
            "0.0152629, 0.0193792, 0.0315323, 0.0672652, 0.172737, 0.484902, 1.40563", \
            "0.0175137, 0.0208645, 0.0318307, 0.0673279, 0.172773, 0.484593, 1.40512", \
            "0.0293952, 0.0337022, 0.0446141, 0.07262, 0.172756, 0.48459, 1.40579", \
            "0.0515315, 0.0579637, 0.0732685, 0.10675, 0.188462, 0.484543, 1.40578", \
            "0.0952999, 0.104857, 0.12722, 0.174482, 0.269922, 0.514012, 1.40538", \
            "0.182291, 0.196882, 0.230075, 0.300019, 0.433224, 0.6973, 1.44698" \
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
            "0.0207616, 0.0255928, 0.0398639, 0.0818764, 0.205238, 0.570053, 1.64675", \
            "0.0208701, 0.0256396, 0.0398779, 0.0818246, 0.205478, 0.570178, 1.64679", \
            "0.0281271, 0.0313363, 0.0425405, 0.0819317, 0.205466, 0.569989, 1.64717", \
            "0.0414078, 0.0473895, 0.0620791, 0.0927178, 0.205564, 0.570206, 1.64489", \
            "0.0606042, 0.0681092, 0.0879889, 0.132565, 0.230074, 0.569973, 1.64567", \
            "0.100335, 0.110296, 0.136008, 0.195216, 0.320126, 0.613936, 1.64633", \
            "0.177142, 0.190596, 0.227877, 0.308265, 0.476059, 0.816391, 1.71212" \
          );
        }
      }
    }
  }
}
