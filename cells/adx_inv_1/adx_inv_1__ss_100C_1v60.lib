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
  cell ("adx_inv_1") {
    area : 8.7584;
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
      capacitance : 0.00417451;
      direction : "input";
      fall_capacitance : 0.0043072;
      max_transition : 5.0;
      rise_capacitance : 0.00404181;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.409708;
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
            "0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708" \
          );
          values ( \
            "-0.00252717, -0.0022713, -0.00212314, -0.00210166, -0.00207037, -0.00201286, -0.00191406", \
            "-0.00302504, -0.00278834, -0.0024947, -0.00230013, -0.00221165, -0.00213674, -0.00176515", \
            "-0.00350611, -0.00334579, -0.00297674, -0.00259381, -0.00239186, -0.00227854, -0.00208579", \
            "-0.00332686, -0.00327738, -0.00317491, -0.00281146, -0.00251016, -0.00232773, -0.00214981", \
            "-0.00136846, -0.00152489, -0.00196654, -0.00240131, -0.00240142, -0.00232114, -0.00214064", \
            "0.00569019, 0.00414845, 0.00372074, 0.00171176, -0.000237189, -0.00132876, -0.00182728", \
            "0.0262587, 0.0253966, 0.023209, 0.0187917, 0.0121031, 0.00553328, 0.0014708" \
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
            "0.00855236, 0.00859683, 0.0087401, 0.00880923, 0.0086326, 0.00723313, 0.00336126", \
            "0.00808132, 0.00829758, 0.00862216, 0.00880431, 0.0086678, 0.00726602, 0.00331875", \
            "0.00813123, 0.00819887, 0.00842841, 0.00868938, 0.00860117, 0.00720427, 0.00339664", \
            "0.00868402, 0.0086646, 0.00860204, 0.00865574, 0.00847131, 0.00697103, 0.00303254", \
            "0.0110302, 0.0103122, 0.00986072, 0.00978092, 0.0092826, 0.00641949, 0.00169761", \
            "0.0175874, 0.0146717, 0.0169876, 0.0153154, 0.0129601, 0.0108758, -9.59199e-05", \
            "0.0378167, 0.0382024, 0.0368563, 0.0339027, 0.0285886, 0.0216238, 0.0150851" \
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
            "0.042904, 0.0541003, 0.0856148, 0.181062, 0.471402, 1.35911, 4.07441", \
            "0.0465772, 0.058132, 0.0905851, 0.186753, 0.477453, 1.36528, 4.0804", \
            "0.0618821, 0.0742469, 0.108109, 0.205445, 0.496932, 1.38505, 4.09823", \
            "0.0892626, 0.110669, 0.158171, 0.258933, 0.551283, 1.43996, 4.15418", \
            "0.129129, 0.164507, 0.243512, 0.399886, 0.706844, 1.59495, 4.31004", \
            "0.193913, 0.248732, 0.374553, 0.630867, 1.11001, 2.03796, 4.74898", \
            "0.315899, 0.397089, 0.58839, 0.991214, 1.77256, 3.20066, 6.00088" \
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
            "0.0432612, 0.0564902, 0.0934169, 0.204602, 0.541624, 1.56562, 4.69854", \
            "0.0462216, 0.0596628, 0.0975842, 0.209613, 0.546925, 1.57099, 4.7038", \
            "0.0623369, 0.0758045, 0.113655, 0.226348, 0.563974, 1.5879, 4.71919", \
            "0.0815669, 0.106187, 0.160477, 0.275387, 0.612029, 1.63532, 4.76694", \
            "0.104777, 0.141436, 0.227504, 0.404645, 0.75695, 1.76864, 4.89384", \
            "0.127691, 0.183764, 0.312872, 0.586591, 1.12662, 2.19424, 5.26599", \
            "0.120158, 0.206961, 0.406499, 0.82082, 1.65395, 3.26269, 6.49126" \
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
            "0.026373, 0.0394593, 0.0792087, 0.206521, 0.596059, 1.78849, 5.43645", \
            "0.0265458, 0.0393667, 0.0791973, 0.206501, 0.596048, 1.78849, 5.43674", \
            "0.0288935, 0.0399993, 0.0794707, 0.206367, 0.59605, 1.78848, 5.43676", \
            "0.0547766, 0.0680868, 0.10014, 0.208469, 0.595981, 1.78849, 5.43677", \
            "0.106796, 0.129847, 0.180429, 0.28472, 0.606339, 1.7885, 5.43676", \
            "0.227163, 0.265726, 0.349709, 0.512197, 0.829931, 1.81627, 5.43665", \
            "0.505321, 0.57238, 0.715976, 0.987574, 1.48119, 2.43131, 5.49521" \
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
            "0.0345367, 0.0513998, 0.10772, 0.276206, 0.793004, 2.37378, 7.20941", \
            "0.0350348, 0.0520339, 0.10773, 0.2762, 0.793006, 2.37379, 7.20952", \
            "0.043228, 0.0575941, 0.10746, 0.276325, 0.792953, 2.37378, 7.20958", \
            "0.073855, 0.0945542, 0.135663, 0.279581, 0.793025, 2.3738, 7.20957", \
            "0.120152, 0.151608, 0.225544, 0.368224, 0.804986, 2.3738, 7.20954", \
            "0.221651, 0.26914, 0.378883, 0.613701, 1.05265, 2.40267, 7.2096", \
            "0.449277, 0.524162, 0.693931, 1.04399, 1.75543, 3.0736, 7.26641" \
          );
        }
      }
    }
  }
}
