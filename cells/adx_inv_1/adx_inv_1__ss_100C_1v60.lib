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
  cell ("adx_inv_1") {
    area : 8.7584;
    cell_footprint : "adx_inv";
    cell_leakage_power : 7.98804;
    leakage_power () {
      value : 0.0138887;
      when : "!A";
    }
    leakage_power () {
      value : 15.9622;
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
      capacitance : 0.0041947;
      direction : "input";
      fall_capacitance : 0.00419466;
      rise_capacitance : 0.00419474;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.0836084;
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
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "-0.00275114, -0.00258592, -0.00241818, -0.00234065, -0.00231765, -0.00232166, -0.00235858", \
            "-0.00313615, -0.00290584, -0.00261243, -0.00242137, -0.00234786, -0.00233417, -0.00236516", \
            "-0.00351738, -0.00331639, -0.00295092, -0.00259704, -0.00241595, -0.00235917, -0.00237499", \
            "-0.00332791, -0.00331251, -0.00316745, -0.0028262, -0.00253375, -0.00240502, -0.00239295", \
            "-0.00136624, -0.00163089, -0.00207035, -0.00241543, -0.00244123, -0.00238781, -0.0023903", \
            "0.0055402, 0.00495393, 0.00368326, 0.0016711, -0.000285612, -0.00146061, -0.00204409", \
            "0.0261677, 0.0252626, 0.0230662, 0.0186336, 0.0119393, 0.00538171, 0.00105086" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "0.00847873, 0.00868031, 0.00884828, 0.00892719, 0.00895483, 0.00895857, 0.00890986", \
            "0.00819507, 0.00840457, 0.00867572, 0.00885496, 0.00892954, 0.00894993, 0.00890277", \
            "0.00813155, 0.00823434, 0.00845906, 0.00872004, 0.00887393, 0.00893023, 0.00889345", \
            "0.00870816, 0.00865921, 0.00861617, 0.00868684, 0.00882609, 0.0089083, 0.00888479", \
            "0.0110407, 0.0108344, 0.010405, 0.00978884, 0.0092987, 0.00907659, 0.00894188", \
            "0.0182642, 0.0178899, 0.0170124, 0.0153406, 0.0129903, 0.0108922, 0.00966006", \
            "0.0391797, 0.0386405, 0.0372796, 0.034313, 0.0289582, 0.0216125, 0.015014" \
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
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "0.0419961, 0.0534633, 0.0858472, 0.181436, 0.471978, 1.36017, 4.07678", \
            "0.0459966, 0.0578927, 0.0912311, 0.187607, 0.478555, 1.36678, 4.08349", \
            "0.0621015, 0.0743377, 0.108161, 0.205717, 0.497334, 1.38596, 4.10264", \
            "0.0894714, 0.110932, 0.158345, 0.258852, 0.551156, 1.44006, 4.15712", \
            "0.129208, 0.164323, 0.243355, 0.399715, 0.706442, 1.59441, 4.31023", \
            "0.193353, 0.248009, 0.373818, 0.630315, 1.10946, 2.03716, 4.74762", \
            "0.315129, 0.395969, 0.587407, 0.989656, 1.7716, 3.19929, 5.99978" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "0.0417023, 0.0553842, 0.0932542, 0.204871, 0.544162, 1.58107, 4.75089", \
            "0.045712, 0.0593996, 0.0979753, 0.210392, 0.549846, 1.58647, 4.7571", \
            "0.0620463, 0.0757005, 0.113717, 0.22663, 0.566836, 1.60407, 4.77593", \
            "0.0814818, 0.106105, 0.160437, 0.2754, 0.615221, 1.65286, 4.82467", \
            "0.104509, 0.141446, 0.227535, 0.404598, 0.757043, 1.79205, 4.96307", \
            "0.127489, 0.183652, 0.312743, 0.586482, 1.12674, 2.195, 5.35761", \
            "0.119618, 0.206803, 0.406282, 0.8205, 1.65411, 3.26358, 6.49435" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "0.0233403, 0.0370388, 0.078778, 0.206325, 0.596365, 1.79057, 5.44638", \
            "0.0233753, 0.0369977, 0.0788097, 0.206379, 0.596577, 1.7911, 5.44506", \
            "0.0273306, 0.038606, 0.0786681, 0.206244, 0.596725, 1.79095, 5.44528", \
            "0.0520367, 0.0664449, 0.0992823, 0.208523, 0.596543, 1.79191, 5.44404", \
            "0.105429, 0.128927, 0.180113, 0.285432, 0.607461, 1.79051, 5.44309", \
            "0.226983, 0.266194, 0.35008, 0.512885, 0.83162, 1.81937, 5.44102", \
            "0.507426, 0.573413, 0.716669, 0.988809, 1.483, 2.43398, 5.50128" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "0.0335413, 0.0517944, 0.107118, 0.276302, 0.793819, 2.37681, 7.22209", \
            "0.0335549, 0.0518104, 0.107148, 0.276446, 0.794278, 2.37799, 7.22262", \
            "0.0414585, 0.055335, 0.107157, 0.276327, 0.793894, 2.37551, 7.2197", \
            "0.0721995, 0.0931891, 0.134617, 0.279555, 0.794263, 2.37789, 7.22192", \
            "0.119492, 0.151218, 0.225825, 0.3686, 0.806966, 2.37576, 7.22187", \
            "0.223327, 0.269802, 0.379353, 0.615082, 1.05458, 2.40605, 7.21868", \
            "0.454316, 0.52602, 0.69554, 1.04562, 1.75874, 3.08037, 7.27401" \
          );
        }
      }
    }
  }
}
