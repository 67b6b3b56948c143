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
      capacitance : 0.0041952;
      direction : "input";
      fall_capacitance : 0.00419517;
      rise_capacitance : 0.00419522;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.0835929;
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
            "-0.00273651, -0.00257907, -0.0024109, -0.00232501, -0.00228723, -0.00224128, -0.00211495", \
            "-0.00313342, -0.00290284, -0.00260657, -0.00240633, -0.00231784, -0.00225395, -0.00212159", \
            "-0.00351602, -0.00331549, -0.00294702, -0.00258236, -0.0023869, -0.00227948, -0.00213159", \
            "-0.00332561, -0.00331025, -0.00317281, -0.00283856, -0.00250925, -0.00232794, -0.00215028", \
            "-0.00135496, -0.00152534, -0.00196583, -0.00239666, -0.00239491, -0.00231763, -0.00215209", \
            "0.00570419, 0.00415403, 0.00373513, 0.00172486, -0.000221233, -0.00131639, -0.00182131", \
            "0.0262837, 0.0254313, 0.0232905, 0.0188164, 0.0121292, 0.00556314, 0.00149566" \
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
            "0.00847651, 0.00867886, 0.00884249, 0.00890822, 0.00864108, 0.00715468, 0.00282254", \
            "0.00819421, 0.00840242, 0.00866729, 0.00883319, 0.00860168, 0.00712105, 0.00279238", \
            "0.00812718, 0.00822874, 0.00843782, 0.00868757, 0.0085032, 0.00702598, 0.00270373", \
            "0.00870103, 0.00863777, 0.00835636, 0.00807411, 0.00829478, 0.00676995, 0.00245777", \
            "0.0110352, 0.0103057, 0.00973662, 0.0097066, 0.00927448, 0.0060984, 0.00178768", \
            "0.0175663, 0.0144824, 0.0169998, 0.0153286, 0.0129623, 0.0108498, -0.00120943", \
            "0.0376897, 0.0382372, 0.0372613, 0.0339178, 0.0284912, 0.0215416, 0.0149468" \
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
            "0.0420224, 0.0534571, 0.0858636, 0.181443, 0.471976, 1.3603, 4.07581", \
            "0.0459923, 0.05791, 0.0912585, 0.187643, 0.478602, 1.36662, 4.08315", \
            "0.0621439, 0.0743797, 0.108194, 0.205743, 0.497484, 1.38608, 4.10208", \
            "0.0894759, 0.11092, 0.158391, 0.258943, 0.551291, 1.44054, 4.15768", \
            "0.129027, 0.164217, 0.243121, 0.399832, 0.706764, 1.59498, 4.31107", \
            "0.193363, 0.248377, 0.37386, 0.630514, 1.10961, 2.03777, 4.74907", \
            "0.315512, 0.396251, 0.587348, 0.989466, 1.77214, 3.19988, 6.00098" \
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
            "0.0417821, 0.055427, 0.0932723, 0.204872, 0.542278, 1.56741, 4.704", \
            "0.0457682, 0.0594301, 0.0980006, 0.2104, 0.548158, 1.57337, 4.70769", \
            "0.0620686, 0.0757135, 0.113747, 0.226659, 0.564702, 1.58997, 4.72591", \
            "0.081545, 0.106092, 0.160451, 0.273727, 0.612606, 1.63716, 4.77314", \
            "0.10459, 0.141578, 0.227575, 0.404634, 0.757373, 1.76999, 4.90576", \
            "0.127733, 0.183536, 0.312719, 0.586506, 1.12667, 2.19459, 5.27091", \
            "0.119834, 0.206926, 0.40619, 0.820473, 1.65382, 3.26316, 6.49514" \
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
            "0.0233808, 0.0369245, 0.0788077, 0.206655, 0.596749, 1.79019, 5.44604", \
            "0.0233761, 0.0369575, 0.078643, 0.206152, 0.597116, 1.7915, 5.44816", \
            "0.0273573, 0.0385629, 0.0788308, 0.206347, 0.596801, 1.79023, 5.44782", \
            "0.0520268, 0.0665277, 0.0994121, 0.208811, 0.597241, 1.79187, 5.4382", \
            "0.105755, 0.129034, 0.180351, 0.285124, 0.607076, 1.78963, 5.44302", \
            "0.228728, 0.26675, 0.349562, 0.513024, 0.830793, 1.82011, 5.44257", \
            "0.509402, 0.574952, 0.716671, 0.988926, 1.48239, 2.43452, 5.50374" \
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
            "0.0336441, 0.0517067, 0.107187, 0.276701, 0.79408, 2.37711, 7.21887", \
            "0.0336259, 0.0516998, 0.10729, 0.276657, 0.793753, 2.37591, 7.21461", \
            "0.0416036, 0.0553615, 0.107289, 0.276667, 0.794317, 2.37713, 7.21786", \
            "0.0722403, 0.0930693, 0.134889, 0.280471, 0.793164, 2.37717, 7.21832", \
            "0.119282, 0.151216, 0.226237, 0.368621, 0.807661, 2.37549, 7.21755", \
            "0.222354, 0.269276, 0.37957, 0.615382, 1.05365, 2.40687, 7.2183", \
            "0.455683, 0.526983, 0.694214, 1.04548, 1.7591, 3.082, 7.28275" \
          );
        }
      }
    }
  }
}
