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
  cell ("adx_inv_1") {
    area : 8.7584;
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
      capacitance : 0.00421543;
      direction : "input";
      fall_capacitance : 0.00437449;
      max_transition : 1.5;
      rise_capacitance : 0.00405636;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.181284;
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
            "-0.00358272, -0.00329152, -0.0030067, -0.00275769, -0.00286526, -0.00284092, -0.00279214", \
            "-0.00419393, -0.00396547, -0.00360076, -0.00330647, -0.00315058, -0.0030811, -0.00303617", \
            "-0.0044897, -0.00429473, -0.00393287, -0.00351441, -0.00323406, -0.00309838, -0.0030231", \
            "-0.00415192, -0.00414419, -0.00416266, -0.00390658, -0.00349317, -0.00324482, -0.00311989", \
            "-0.00260602, -0.00285833, -0.00318839, -0.00341881, -0.00339253, -0.00325233, -0.00314089", \
            "0.00266994, 0.00214322, 0.00114163, -0.000302227, -0.00177368, -0.00247761, -0.00282926", \
            "0.0154182, 0.0144933, 0.0127599, 0.00968092, 0.00543091, 0.00168495, -0.00067649" \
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
            "0.0105892, 0.0105942, 0.0110048, 0.011215, 0.0112825, 0.0110914, 0.00968604", \
            "0.0103859, 0.0105588, 0.0108973, 0.0112403, 0.0113989, 0.0112333, 0.00982353", \
            "0.010238, 0.0102672, 0.0104582, 0.0108535, 0.0111196, 0.0110026, 0.00959923", \
            "0.0111182, 0.0111239, 0.0109437, 0.0110282, 0.0111826, 0.0110277, 0.00957874", \
            "0.0132579, 0.0130469, 0.0127909, 0.0121755, 0.0118701, 0.0111835, 0.00944868", \
            "0.0177406, 0.0174225, 0.0167291, 0.0157056, 0.0149314, 0.013237, 0.00955805", \
            "0.0305498, 0.0289127, 0.0278776, 0.025887, 0.0248189, 0.0205208, 0.0162694" \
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
            "0.0273733, 0.0349467, 0.0479803, 0.0855118, 0.184365, 0.447747, 1.15094", \
            "0.0303456, 0.0370104, 0.0515941, 0.0891625, 0.188268, 0.451806, 1.15504", \
            "0.0386324, 0.045326, 0.0606472, 0.0989631, 0.198457, 0.462229, 1.16556", \
            "0.049769, 0.0593956, 0.0812265, 0.122572, 0.222406, 0.486464, 1.18996", \
            "0.0614894, 0.07743, 0.109689, 0.170293, 0.278726, 0.542458, 1.24589", \
            "0.0760883, 0.0986028, 0.145776, 0.234927, 0.393094, 0.673969, 1.37577", \
            "0.0926028, 0.123832, 0.189862, 0.318184, 0.550422, 0.951969, 1.68006" \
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
            "0.0278222, 0.03694, 0.0540624, 0.0995833, 0.220126, 0.540433, 1.3927", \
            "0.0310035, 0.0390121, 0.0570115, 0.102683, 0.223483, 0.543904, 1.39621", \
            "0.0399459, 0.0473949, 0.0653467, 0.111273, 0.232501, 0.553143, 1.4055", \
            "0.0493847, 0.0609799, 0.085787, 0.133561, 0.254355, 0.574794, 1.42698", \
            "0.0626372, 0.0788852, 0.113483, 0.180885, 0.306972, 0.625409, 1.4765", \
            "0.0828603, 0.105336, 0.152663, 0.245627, 0.420618, 0.750507, 1.59214", \
            "0.11003, 0.141948, 0.208625, 0.337419, 0.579511, 1.02434, 1.88807" \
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
            "0.0186908, 0.0232031, 0.0414144, 0.0900305, 0.220952, 0.57252, 1.51161", \
            "0.0170661, 0.0221868, 0.0419261, 0.0901001, 0.220774, 0.572495, 1.51162", \
            "0.0197205, 0.024997, 0.0424342, 0.0899311, 0.221046, 0.572422, 1.5116", \
            "0.0335613, 0.0414907, 0.0536018, 0.0931317, 0.221109, 0.572528, 1.5116", \
            "0.0549781, 0.0653928, 0.0860142, 0.127006, 0.231037, 0.572532, 1.5116", \
            "0.0974292, 0.112166, 0.143443, 0.201198, 0.308791, 0.592213, 1.51162", \
            "0.181416, 0.205605, 0.253267, 0.338151, 0.486836, 0.763797, 1.54338" \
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
            "0.0238673, 0.0340113, 0.0586832, 0.129102, 0.315355, 0.813949, 2.14546", \
            "0.0232547, 0.0340117, 0.059185, 0.129033, 0.315432, 0.813974, 2.14547", \
            "0.0301979, 0.0384258, 0.060549, 0.128911, 0.315507, 0.814018, 2.14546", \
            "0.0459371, 0.0562113, 0.075252, 0.133067, 0.315524, 0.814034, 2.14545", \
            "0.0633891, 0.0789826, 0.109076, 0.167853, 0.325168, 0.814011, 2.14547", \
            "0.100897, 0.120019, 0.160409, 0.24419, 0.401699, 0.830529, 2.14545", \
            "0.172244, 0.199544, 0.255101, 0.365614, 0.582917, 0.994494, 2.16851" \
          );
        }
      }
    }
  }
}
