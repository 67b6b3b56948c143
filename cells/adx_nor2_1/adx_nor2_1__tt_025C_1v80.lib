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
  cell ("adx_nor2_1") {
    area : 18.768;
    cell_leakage_power : 10.8588;
    leakage_power () {
      value : 0.0113594;
      when : "!A&!B";
    }
    leakage_power () {
      value : 18.8064;
      when : "!A&B";
    }
    leakage_power () {
      value : 22.3664;
      when : "A&!B";
    }
    leakage_power () {
      value : 2.25101;
      when : "A&B";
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
      capacitance : 0.00695339;
      direction : "input";
      fall_capacitance : 0.0071495;
      max_transition : 1.5;
      rise_capacitance : 0.00675728;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00745339;
      direction : "input";
      fall_capacitance : 0.00765322;
      max_transition : 1.5;
      rise_capacitance : 0.00725356;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B)";
      max_capacitance : 0.0860695;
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
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "-0.00613937, -0.00597955, -0.0056995, -0.00544468, -0.00508928, -0.0049459, -0.00486578", \
            "-0.00683041, -0.00659504, -0.00620564, -0.00572062, -0.00528172, -0.00500539, -0.00486142", \
            "-0.0075791, -0.00735316, -0.00690178, -0.00619796, -0.00544959, -0.00488083, -0.00452594", \
            "-0.00814639, -0.0080095, -0.00767147, -0.00698999, -0.00608602, -0.00524965, -0.00467125", \
            "-0.00661576, -0.00669056, -0.00672916, -0.00667883, -0.006287, -0.00557406, -0.0048589", \
            "-0.00107753, -0.000983642, -0.00151894, -0.00242046, -0.00377397, -0.00433775, -0.0044093", \
            "0.0147461, 0.0139721, 0.0129218, 0.010909, 0.00757303, 0.00364115, 0.000372105" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0237698, 0.0235693, 0.0237206, 0.023836, 0.0239014, 0.023817, 0.0234415", \
            "0.0234032, 0.0234783, 0.0236158, 0.0238865, 0.0240002, 0.0239465, 0.023587", \
            "0.0231028, 0.0231576, 0.0232308, 0.0235304, 0.0237315, 0.0237461, 0.0234317", \
            "0.0237789, 0.0237037, 0.0235413, 0.023693, 0.0237442, 0.0236885, 0.0233656", \
            "0.0262293, 0.0243834, 0.0259218, 0.0251564, 0.0246577, 0.0240726, 0.0234508", \
            "0.0329187, 0.0301892, 0.0295317, 0.0278578, 0.0296525, 0.028034, 0.0246138", \
            "0.0467788, 0.0442334, 0.0434628, 0.0417975, 0.0440168, 0.0399431, 0.03489" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "-0.000880328, -0.000922612, -0.000947394, -0.000988094, -0.000920788, -0.000877446, -0.000813029", \
            "-0.00188978, -0.00179297, -0.00173034, -0.00170254, -0.001644, -0.00158038, -0.00150573", \
            "-0.00267511, -0.00256192, -0.00249957, -0.00235285, -0.00222172, -0.00206703, -0.00193291", \
            "-0.00312934, -0.00310633, -0.00294093, -0.00284137, -0.00264179, -0.00246566, -0.00228551", \
            "-0.00209455, -0.00206563, -0.0022442, -0.00235735, -0.0024003, -0.00236705, -0.00228505", \
            "0.00389696, 0.00390344, 0.00348073, 0.00262435, 0.00144646, 0.000290203, -0.000715936", \
            "0.0226073, 0.0219803, 0.021163, 0.0194701, 0.0165192, 0.0120788, 0.00714145" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0369804, 0.0366779, 0.0367809, 0.0369581, 0.037069, 0.0371344, 0.0370638", \
            "0.0362933, 0.0365414, 0.0367237, 0.0369313, 0.0371613, 0.037206, 0.0371726", \
            "0.0355047, 0.0357251, 0.0359816, 0.0362475, 0.0366191, 0.0368149, 0.0368994", \
            "0.0355316, 0.0355198, 0.035793, 0.035931, 0.0362767, 0.0365703, 0.0368097", \
            "0.0375217, 0.0374481, 0.0372697, 0.0367472, 0.0365533, 0.0364161, 0.0365832", \
            "0.0452881, 0.0427668, 0.0420605, 0.0437611, 0.0422542, 0.0407155, 0.0392886", \
            "0.0634235, 0.0609047, 0.0601126, 0.0583079, 0.0603466, 0.0560716, 0.0505363" \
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
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0539757, 0.0586909, 0.0692429, 0.0941324, 0.150289, 0.281208, 0.588904", \
            "0.0570209, 0.061614, 0.0728038, 0.0980049, 0.15481, 0.2862, 0.594189", \
            "0.0647389, 0.0694528, 0.0811947, 0.106857, 0.164775, 0.297161, 0.605799", \
            "0.0852333, 0.0912086, 0.103237, 0.128802, 0.187205, 0.320597, 0.630088", \
            "0.115617, 0.123815, 0.141929, 0.177579, 0.242253, 0.375278, 0.685235", \
            "0.158946, 0.171468, 0.197695, 0.249752, 0.344391, 0.506936, 0.815682", \
            "0.228038, 0.24581, 0.283559, 0.358217, 0.495079, 0.731111, 1.12314" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0475771, 0.0540882, 0.0665857, 0.0971861, 0.166616, 0.32966, 0.711879", \
            "0.0491311, 0.0562341, 0.0684355, 0.099473, 0.169121, 0.332326, 0.714624", \
            "0.0565563, 0.0624714, 0.0747257, 0.105776, 0.175813, 0.339318, 0.721769", \
            "0.0707512, 0.078279, 0.0935611, 0.123787, 0.193089, 0.356332, 0.738656", \
            "0.0845694, 0.0942092, 0.114799, 0.156929, 0.236968, 0.398105, 0.778594", \
            "0.101202, 0.114157, 0.141444, 0.196766, 0.303577, 0.499085, 0.875619", \
            "0.111048, 0.128977, 0.167273, 0.243237, 0.385136, 0.645651, 1.11224" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0339232, 0.0393933, 0.0523393, 0.0828223, 0.156252, 0.330291, 0.741472", \
            "0.0342496, 0.0390668, 0.0521424, 0.0827002, 0.156247, 0.330159, 0.741482", \
            "0.0339853, 0.0384459, 0.0517423, 0.0822994, 0.156077, 0.330235, 0.741427", \
            "0.0411589, 0.0446296, 0.0556244, 0.083567, 0.15587, 0.330326, 0.741444", \
            "0.0689019, 0.0748363, 0.0870293, 0.112537, 0.169273, 0.330893, 0.741443", \
            "0.119159, 0.128199, 0.14691, 0.18177, 0.247773, 0.378836, 0.745959", \
            "0.219369, 0.232767, 0.26111, 0.313915, 0.406303, 0.566362, 0.873242" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0716092, 0.0788435, 0.0986066, 0.144054, 0.249649, 0.497898, 1.08285", \
            "0.0706088, 0.0785311, 0.0984074, 0.14397, 0.249622, 0.497893, 1.08285", \
            "0.0717978, 0.0788646, 0.0971937, 0.143235, 0.249424, 0.497904, 1.08283", \
            "0.0894118, 0.095079, 0.109776, 0.148173, 0.248551, 0.497888, 1.08284", \
            "0.10881, 0.120228, 0.14296, 0.185442, 0.271193, 0.49964, 1.08286", \
            "0.149212, 0.160763, 0.186851, 0.242454, 0.353124, 0.559008, 1.09104", \
            "0.2404, 0.255346, 0.288884, 0.354928, 0.486234, 0.742386, 1.23344" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0590552, 0.0625495, 0.0705084, 0.0877936, 0.126435, 0.214164, 0.417431", \
            "0.061997, 0.0655602, 0.0733869, 0.090816, 0.129498, 0.217238, 0.420518", \
            "0.0708403, 0.0744372, 0.0820102, 0.0995853, 0.13848, 0.226381, 0.429742", \
            "0.0943304, 0.0978962, 0.10571, 0.122625, 0.16152, 0.249602, 0.453114", \
            "0.131681, 0.136778, 0.147762, 0.171454, 0.216839, 0.30492, 0.508131", \
            "0.179321, 0.187069, 0.202974, 0.237119, 0.304409, 0.425822, 0.638348", \
            "0.24179, 0.251704, 0.274477, 0.323052, 0.419941, 0.598264, 0.904412" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0814521, 0.0860312, 0.0998967, 0.129494, 0.199822, 0.362999, 0.746518", \
            "0.0827556, 0.0879917, 0.102262, 0.13258, 0.203087, 0.366555, 0.750266", \
            "0.0885412, 0.0938289, 0.108224, 0.138918, 0.20997, 0.374169, 0.758449", \
            "0.0982416, 0.104556, 0.120052, 0.151056, 0.222375, 0.387082, 0.771951", \
            "0.110128, 0.118158, 0.135517, 0.173303, 0.250967, 0.414304, 0.798547", \
            "0.134788, 0.14459, 0.16597, 0.210784, 0.301915, 0.484906, 0.866144", \
            "0.173866, 0.186971, 0.215561, 0.274514, 0.388705, 0.60675, 1.03558" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0530033, 0.0569076, 0.0657077, 0.0856013, 0.134018, 0.247554, 0.516063", \
            "0.0525179, 0.0572975, 0.0651969, 0.0858309, 0.134066, 0.247447, 0.516084", \
            "0.0520217, 0.0565788, 0.0640252, 0.085917, 0.133916, 0.247549, 0.516081", \
            "0.0587764, 0.0620706, 0.0693382, 0.0883289, 0.133453, 0.247682, 0.515993", \
            "0.0913862, 0.0947534, 0.103494, 0.120542, 0.155425, 0.253814, 0.515996", \
            "0.151522, 0.157164, 0.168942, 0.192933, 0.239152, 0.325768, 0.541183", \
            "0.267448, 0.275757, 0.294216, 0.329995, 0.396476, 0.513716, 0.724863" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00117928, 0.0027814, 0.00656009, 0.0154724, 0.0364924, 0.0860695" \
          );
          values ( \
            "0.0732239, 0.0813809, 0.0997175, 0.14451, 0.249831, 0.497825, 1.08288", \
            "0.0737652, 0.0815316, 0.0997074, 0.144415, 0.249857, 0.497803, 1.08288", \
            "0.0751665, 0.0824244, 0.100292, 0.144578, 0.249825, 0.497857, 1.08286", \
            "0.0870879, 0.0938052, 0.109095, 0.149058, 0.250346, 0.497809, 1.08288", \
            "0.123648, 0.1296, 0.14508, 0.179172, 0.267676, 0.501058, 1.08285", \
            "0.178107, 0.184525, 0.201253, 0.240666, 0.333123, 0.544017, 1.09191", \
            "0.284669, 0.292586, 0.310691, 0.353894, 0.454653, 0.682302, 1.18997" \
          );
        }
      }
    }
  }
}
