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
      capacitance : 0.0097196;
      direction : "input";
      fall_capacitance : 0.0097194;
      rise_capacitance : 0.00971981;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.300406;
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
            "-0.00856069, -0.00822147, -0.00759757, -0.00696684, -0.00664159, -0.00652417, -0.00650017", \
            "-0.00962026, -0.00924897, -0.00848085, -0.00751617, -0.0068821, -0.00661678, -0.00653766", \
            "-0.0104088, -0.0101477, -0.00949124, -0.00835755, -0.00732495, -0.00679696, -0.0066054", \
            "-0.0098481, -0.00983417, -0.0096648, -0.00899574, -0.00789452, -0.007075, -0.00671579", \
            "-0.00595057, -0.00625864, -0.00688919, -0.00760711, -0.00764799, -0.00714682, -0.00676989", \
            "0.00558107, 0.00491901, 0.00333297, 0.000396174, -0.00302879, -0.00514794, -0.00601406", \
            "0.0344335, 0.0334141, 0.030831, 0.0252401, 0.0159606, 0.00603758, -0.00069871" \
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
            "0.0251107, 0.0254726, 0.0260573, 0.0265774, 0.0268454, 0.0269484, 0.0269729", \
            "0.0246419, 0.0249157, 0.0254817, 0.0261943, 0.0266732, 0.0268835, 0.0269485", \
            "0.0248493, 0.0249449, 0.0252272, 0.0258117, 0.0264257, 0.0267769, 0.0269087", \
            "0.0265191, 0.026434, 0.0262805, 0.0262138, 0.0264396, 0.0267332, 0.0268851", \
            "0.0314919, 0.0312222, 0.0305969, 0.0294824, 0.0282399, 0.0274814, 0.0271576", \
            "0.043948, 0.0435065, 0.0423981, 0.0400552, 0.036246, 0.0320869, 0.029224", \
            "0.0734909, 0.0728962, 0.0713283, 0.0676806, 0.0606163, 0.0500271, 0.039298" \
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
            "0.0311438, 0.0348581, 0.0450608, 0.0727877, 0.15162, 0.382656, 1.06417", \
            "0.0336199, 0.0373866, 0.0478337, 0.0761572, 0.155532, 0.386851, 1.06842", \
            "0.0422378, 0.0461309, 0.0563698, 0.0849622, 0.165048, 0.396846, 1.0786", \
            "0.0548944, 0.0609198, 0.0757209, 0.107938, 0.188094, 0.420296, 1.10251", \
            "0.0710809, 0.0799146, 0.101933, 0.149997, 0.2443, 0.4759, 1.15776", \
            "0.0939437, 0.106663, 0.138188, 0.208109, 0.346819, 0.608129, 1.28768", \
            "0.130736, 0.148178, 0.1923, 0.291041, 0.491162, 0.870036, 1.59373" \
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
            "0.0265197, 0.030347, 0.040669, 0.0686785, 0.148706, 0.383289, 1.07552", \
            "0.0298036, 0.0334404, 0.0436754, 0.0719689, 0.152314, 0.387079, 1.07935", \
            "0.0377206, 0.0422888, 0.0527481, 0.0806602, 0.161176, 0.39621, 1.08838", \
            "0.0454757, 0.0519878, 0.0680526, 0.102874, 0.182789, 0.417652, 1.10967", \
            "0.0551253, 0.0639506, 0.0860096, 0.135725, 0.235285, 0.468507, 1.15999", \
            "0.0653623, 0.0777865, 0.108623, 0.177016, 0.318816, 0.590679, 1.27802", \
            "0.069787, 0.087535, 0.13153, 0.228286, 0.424354, 0.812923, 1.55912" \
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
            "0.0152698, 0.0193839, 0.0315408, 0.0672679, 0.172825, 0.484333, 1.40448", \
            "0.0152603, 0.0193733, 0.0314815, 0.0672484, 0.172759, 0.484432, 1.40436", \
            "0.0175044, 0.0208633, 0.0318086, 0.0672546, 0.172817, 0.484416, 1.40464", \
            "0.0294399, 0.0337541, 0.0446094, 0.0725119, 0.172816, 0.48446, 1.40454", \
            "0.0514705, 0.0579458, 0.0733037, 0.10683, 0.188363, 0.484323, 1.4046", \
            "0.0952199, 0.104603, 0.127161, 0.17443, 0.269968, 0.514062, 1.40449", \
            "0.182332, 0.196278, 0.229776, 0.299947, 0.433306, 0.697098, 1.44543" \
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
            "0.020738, 0.0255746, 0.0398499, 0.0818088, 0.205419, 0.57006, 1.64638", \
            "0.0208419, 0.0256278, 0.0398207, 0.0818233, 0.205322, 0.570058, 1.64643", \
            "0.0281401, 0.0312883, 0.0425035, 0.0818337, 0.205372, 0.569853, 1.64622", \
            "0.0413708, 0.0473842, 0.0620945, 0.092572, 0.205584, 0.569601, 1.64643", \
            "0.0604626, 0.0682093, 0.0879614, 0.132612, 0.229705, 0.570062, 1.64667", \
            "0.100328, 0.110468, 0.136279, 0.195434, 0.320451, 0.612959, 1.64626", \
            "0.176119, 0.190751, 0.227814, 0.308512, 0.47619, 0.816861, 1.70823" \
          );
        }
      }
    }
  }
}
