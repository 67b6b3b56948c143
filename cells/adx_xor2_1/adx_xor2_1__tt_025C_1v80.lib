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
  cell ("adx_xor2_1") {
    area : 46.2944;
    cell_leakage_power : 28.063;
    leakage_power () {
      value : 19.082;
      when : "!A&!B";
    }
    leakage_power () {
      value : 23.4131;
      when : "!A&B";
    }
    leakage_power () {
      value : 22.3972;
      when : "A&!B";
    }
    leakage_power () {
      value : 47.3596;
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
      capacitance : 0.0157291;
      direction : "input";
      fall_capacitance : 0.0157296;
      rise_capacitance : 0.0157286;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0172967;
      direction : "input";
      fall_capacitance : 0.0172783;
      rise_capacitance : 0.0173151;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("X") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0769143;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0681033, 0.0682975, 0.0683046, 0.0680036, 0.0670753, 0.0658455, 0.0644443", \
            "0.0679005, 0.0680601, 0.0681013, 0.067701, 0.0667878, 0.0655724, 0.0642551", \
            "0.0675984, 0.0677492, 0.0678313, 0.0673293, 0.0664505, 0.064727, 0.0641212", \
            "0.0672759, 0.0669202, 0.0667629, 0.0663202, 0.0655712, 0.0647002, 0.0644575", \
            "0.0672464, 0.0672079, 0.0671303, 0.066833, 0.0663256, 0.0661099, 0.0659315", \
            "0.0715032, 0.0722231, 0.0728013, 0.0716367, 0.0715999, 0.0746578, 0.0774113", \
            "0.085868, 0.0859836, 0.0859144, 0.0857616, 0.0854482, 0.0850646, 0.0845365" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0363216, 0.0365604, 0.0367202, 0.0366251, 0.0357289, 0.034348, 0.0319899", \
            "0.0359264, 0.0361487, 0.0363631, 0.0361195, 0.0352313, 0.0338637, 0.0315078", \
            "0.0350768, 0.0353065, 0.0355765, 0.0351758, 0.0343124, 0.0321194, 0.0306192", \
            "0.0340641, 0.0337423, 0.0336472, 0.0332849, 0.0325561, 0.0312512, 0.0297648", \
            "0.033021, 0.0332127, 0.0331971, 0.0329748, 0.0325364, 0.0314615, 0.0303222", \
            "0.0364982, 0.0353314, 0.0348398, 0.0360426, 0.0358922, 0.0346339, 0.0337679", \
            "0.0502597, 0.0506346, 0.0505318, 0.0503324, 0.0496927, 0.0494615, 0.0489415" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "-0.00659792, -0.0065163, -0.00634706, -0.00611942, -0.00589773, -0.0057489, -0.0056687", \
            "-0.00693165, -0.006796, -0.00656851, -0.00623218, -0.00585938, -0.00557093, -0.00540202", \
            "-0.0075893, -0.00743565, -0.00715587, -0.00668761, -0.00609344, -0.00556199, -0.00521899", \
            "-0.00821571, -0.00808735, -0.00784711, -0.00738932, -0.00666631, -0.00588526, -0.00529558", \
            "-0.00750625, -0.0074957, -0.00745706, -0.00734424, -0.00692582, -0.00623669, -0.00552702", \
            "-0.0023696, -0.00167397, -0.00286389, -0.00344901, -0.00415396, -0.00462494, -0.00499612", \
            "0.0148873, 0.014842, 0.0140138, 0.0123108, 0.00818398, 0.00465617, 0.00125044" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0372985, 0.0373664, 0.0374945, 0.0376185, 0.0377328, 0.037588, 0.0361381", \
            "0.0368125, 0.0370201, 0.0371974, 0.0374098, 0.0376445, 0.0375936, 0.0361887", \
            "0.036403, 0.036647, 0.0368168, 0.0370481, 0.0373839, 0.0374515, 0.0361131", \
            "0.0363898, 0.0368086, 0.036862, 0.0368946, 0.0371521, 0.0372243, 0.0358943", \
            "0.0387857, 0.0386709, 0.0384095, 0.0376667, 0.0376933, 0.0373874, 0.0356911", \
            "0.0457142, 0.0412716, 0.0453146, 0.0445891, 0.0434981, 0.0420744, 0.0361783", \
            "0.0595145, 0.0555031, 0.0547897, 0.0530851, 0.0591353, 0.0555517, 0.0507317" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0811775, 0.081526, 0.0816292, 0.0813928, 0.0804869, 0.0785045, 0.0777094", \
            "0.080958, 0.0812433, 0.0813657, 0.0810176, 0.0801298, 0.0781753, 0.0774547", \
            "0.0805119, 0.0807749, 0.0809261, 0.080473, 0.0787432, 0.0777255, 0.077175", \
            "0.0795388, 0.0790716, 0.0788802, 0.0785678, 0.0778514, 0.0770666, 0.0769595", \
            "0.0787278, 0.0787808, 0.0786611, 0.0784321, 0.0780957, 0.0778434, 0.0787581", \
            "0.0854285, 0.0854918, 0.0857447, 0.0868935, 0.0869337, 0.0927824, 0.0909268", \
            "0.107668, 0.107543, 0.107492, 0.107365, 0.10722, 0.10872, 0.107229" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0345272, 0.0347841, 0.0350872, 0.0354131, 0.0354489, 0.0347615, 0.034548", \
            "0.0340073, 0.0342577, 0.0346102, 0.0348204, 0.0348608, 0.0341699, 0.0339489", \
            "0.0332725, 0.0335317, 0.0339379, 0.0340187, 0.0334041, 0.0333766, 0.0331415", \
            "0.0326808, 0.0325117, 0.0325636, 0.0326877, 0.032744, 0.032738, 0.032491", \
            "0.0331061, 0.0332495, 0.0332851, 0.0333296, 0.0334563, 0.0334939, 0.0332597", \
            "0.0395073, 0.0396413, 0.0388458, 0.0381063, 0.0387426, 0.0377248, 0.0389633", \
            "0.06108, 0.0608205, 0.0607307, 0.0605824, 0.0605407, 0.0598355, 0.0603209" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "-0.0146362, -0.0145959, -0.0143801, -0.0140131, -0.0137125, -0.0135403, -0.0133302", \
            "-0.015757, -0.015499, -0.0152308, -0.0147643, -0.0143205, -0.014016, -0.0137678", \
            "-0.0173928, -0.0171157, -0.0167942, -0.0161917, -0.0155068, -0.0149506, -0.0145258", \
            "-0.0192096, -0.0189444, -0.0186482, -0.018014, -0.0171336, -0.0162539, -0.0155411", \
            "-0.0194517, -0.0194043, -0.0192914, -0.0189218, -0.0182873, -0.0174347, -0.0165203", \
            "-0.014858, -0.014936, -0.0151926, -0.0155566, -0.0163619, -0.0162544, -0.016454", \
            "0.00204149, 0.0016024, 0.000839411, -0.000674871, -0.00337661, -0.00687337, -0.00996468" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0561314, 0.056012, 0.0560207, 0.0561791, 0.0562686, 0.0559363, 0.0554571", \
            "0.0552748, 0.0556711, 0.055702, 0.0559023, 0.0560367, 0.0557251, 0.054306", \
            "0.0548207, 0.0553113, 0.0553519, 0.0555957, 0.0557847, 0.0554968, 0.0540907", \
            "0.0545005, 0.0553852, 0.0553554, 0.0555761, 0.0557046, 0.0553033, 0.0538589", \
            "0.0571176, 0.0569737, 0.0566067, 0.0569757, 0.056693, 0.0555524, 0.0537712", \
            "0.064445, 0.0645797, 0.0642049, 0.0636571, 0.0596844, 0.060834, 0.0546057", \
            "0.0839418, 0.0835673, 0.0829673, 0.0817068, 0.0790644, 0.0745527, 0.0700046" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "!B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.282337, 0.286724, 0.296631, 0.319059, 0.370067, 0.486809, 0.747828", \
            "0.284338, 0.288667, 0.298548, 0.321015, 0.372091, 0.488909, 0.749988", \
            "0.290692, 0.295046, 0.304993, 0.327472, 0.37867, 0.494412, 0.756649", \
            "0.307771, 0.31213, 0.32209, 0.34486, 0.396303, 0.51241, 0.774585", \
            "0.34203, 0.346671, 0.357078, 0.380611, 0.433035, 0.549821, 0.815679", \
            "0.387271, 0.392111, 0.402965, 0.427397, 0.480881, 0.598765, 0.861142", \
            "0.432584, 0.437673, 0.449416, 0.47534, 0.532016, 0.655067, 0.928774" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.268001, 0.2731, 0.284589, 0.310471, 0.368593, 0.502913, 0.818607", \
            "0.270116, 0.275246, 0.286773, 0.312585, 0.370772, 0.505163, 0.821165", \
            "0.276115, 0.281212, 0.292765, 0.318624, 0.376869, 0.511327, 0.827464", \
            "0.295005, 0.300083, 0.311724, 0.337776, 0.396346, 0.531347, 0.84764", \
            "0.344278, 0.349499, 0.361461, 0.388193, 0.44815, 0.584548, 0.901273", \
            "0.439408, 0.444925, 0.457273, 0.484722, 0.544865, 0.68367, 1.0017", \
            "0.599995, 0.606239, 0.620164, 0.650504, 0.715617, 0.856945, 1.17358" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.339311, 0.162708, 0.175628, 0.204966, 0.272369, 0.428253, 0.794505", \
            "0.156708, 0.162716, 0.175446, 0.204993, 0.272336, 0.42803, 0.79451", \
            "0.156685, 0.16239, 0.17564, 0.205075, 0.272226, 0.428128, 0.794512", \
            "0.15744, 0.162915, 0.175839, 0.205243, 0.272495, 0.42841, 0.794451", \
            "0.16187, 0.167146, 0.179676, 0.208132, 0.274227, 0.429119, 0.794126", \
            "0.150306, 0.156208, 0.169386, 0.199868, 0.270009, 0.427933, 0.795811", \
            "0.150378, 0.155966, 0.169005, 0.198299, 0.264735, 0.41974, 0.787947" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.142555, 0.149399, 0.165426, 0.20318, 0.291748, 0.499796, 0.984969", \
            "0.14255, 0.149477, 0.165526, 0.203288, 0.291885, 0.499602, 0.984809", \
            "0.142685, 0.149528, 0.165668, 0.20341, 0.291781, 0.499883, 0.986368", \
            "0.142756, 0.149702, 0.165779, 0.203493, 0.291899, 0.499432, 0.984906", \
            "0.14495, 0.151511, 0.167361, 0.20445, 0.292321, 0.499638, 0.986478", \
            "0.145292, 0.151901, 0.167542, 0.20472, 0.291463, 0.499062, 0.984828", \
            "0.159443, 0.165703, 0.179912, 0.21391, 0.295891, 0.496087, 0.978698" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0875338, 0.0924251, 0.10359, 0.12846, 0.184567, 0.312572, 0.607504", \
            "0.0899964, 0.0950353, 0.106325, 0.131659, 0.188379, 0.316939, 0.612219", \
            "0.0964842, 0.101566, 0.113102, 0.138954, 0.196535, 0.326043, 0.62206", \
            "0.115544, 0.120434, 0.131754, 0.157552, 0.215606, 0.34613, 0.643033", \
            "0.153693, 0.160309, 0.1748, 0.204927, 0.264191, 0.394255, 0.691621", \
            "0.206093, 0.215464, 0.236173, 0.278963, 0.361828, 0.513119, 0.808413", \
            "0.282092, 0.295492, 0.324561, 0.385245, 0.502807, 0.715849, 1.08474" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0762231, 0.0814502, 0.0932913, 0.120463, 0.18178, 0.321344, 0.639095", \
            "0.0779065, 0.0831602, 0.0953378, 0.122727, 0.184529, 0.324467, 0.64229", \
            "0.0844499, 0.0896031, 0.101587, 0.12896, 0.191157, 0.331735, 0.649409", \
            "0.104558, 0.109335, 0.120376, 0.146579, 0.208032, 0.348382, 0.666634", \
            "0.130841, 0.138014, 0.153826, 0.187024, 0.252237, 0.390309, 0.706312", \
            "0.165817, 0.17514, 0.195911, 0.239664, 0.327641, 0.493418, 0.803071", \
            "0.209242, 0.222726, 0.251292, 0.310684, 0.426777, 0.646007, 1.04603" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0729504, 0.0794202, 0.0937436, 0.126854, 0.203798, 0.381236, 0.79205", \
            "0.0729813, 0.0791649, 0.0938041, 0.127124, 0.203634, 0.381146, 0.791797", \
            "0.0729053, 0.0791117, 0.0938526, 0.127048, 0.203712, 0.381162, 0.791947", \
            "0.0749313, 0.0807127, 0.094276, 0.126621, 0.203748, 0.381124, 0.792303", \
            "0.104109, 0.10977, 0.122329, 0.148147, 0.213167, 0.38116, 0.791888", \
            "0.164968, 0.171851, 0.18708, 0.219378, 0.286487, 0.427277, 0.797925", \
            "0.285687, 0.29558, 0.317128, 0.360655, 0.445616, 0.604681, 0.928665" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.100442, 0.108202, 0.126068, 0.166885, 0.260043, 0.473187, 0.965804", \
            "0.100096, 0.10797, 0.125864, 0.166653, 0.26024, 0.473967, 0.964464", \
            "0.0990734, 0.106937, 0.124848, 0.166291, 0.259803, 0.473572, 0.964816", \
            "0.107357, 0.113593, 0.129454, 0.166909, 0.258732, 0.473855, 0.965719", \
            "0.145299, 0.153768, 0.167823, 0.19836, 0.276351, 0.474239, 0.965587", \
            "0.191715, 0.201121, 0.221532, 0.266486, 0.3585, 0.532751, 0.979151", \
            "0.300451, 0.31124, 0.335323, 0.387374, 0.495329, 0.711619, 1.1254" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "!A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.317459, 0.322372, 0.332494, 0.355057, 0.405979, 0.521135, 0.783536", \
            "0.320478, 0.32517, 0.335325, 0.357871, 0.40888, 0.524145, 0.786698", \
            "0.326765, 0.331464, 0.341593, 0.364237, 0.41455, 0.530671, 0.793357", \
            "0.336647, 0.340401, 0.350522, 0.373501, 0.425036, 0.541709, 0.804688", \
            "0.355444, 0.360199, 0.370646, 0.394178, 0.446901, 0.564575, 0.827721", \
            "0.400245, 0.405109, 0.41606, 0.440421, 0.493687, 0.609712, 0.87507", \
            "0.469959, 0.475323, 0.487515, 0.514406, 0.572418, 0.696464, 0.968788" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.21083, 0.216241, 0.228431, 0.255882, 0.317302, 0.457114, 0.779355", \
            "0.213531, 0.218993, 0.231229, 0.258597, 0.320063, 0.459836, 0.782006", \
            "0.221757, 0.227225, 0.239469, 0.266858, 0.32837, 0.468099, 0.790433", \
            "0.243945, 0.249325, 0.261622, 0.289084, 0.350667, 0.490565, 0.813007", \
            "0.294158, 0.299544, 0.311726, 0.339334, 0.401081, 0.541409, 0.864035", \
            "0.371472, 0.377071, 0.38971, 0.417675, 0.479723, 0.620408, 0.943016", \
            "0.484663, 0.490851, 0.504551, 0.534159, 0.597844, 0.739206, 1.06228" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.155106, 0.160698, 0.173623, 0.203451, 0.271138, 0.427573, 0.794046", \
            "0.155025, 0.160839, 0.173812, 0.203457, 0.271218, 0.427805, 0.794103", \
            "0.155085, 0.160925, 0.173884, 0.203514, 0.271295, 0.427744, 0.794411", \
            "0.155813, 0.161567, 0.174485, 0.203966, 0.27152, 0.427813, 0.794382", \
            "0.159699, 0.165431, 0.178034, 0.206856, 0.273446, 0.428681, 0.79453", \
            "0.151823, 0.157618, 0.170907, 0.200842, 0.269463, 0.426256, 0.794434", \
            "0.155588, 0.161272, 0.174123, 0.203008, 0.26879, 0.421343, 0.786213" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.111271, 0.11831, 0.134551, 0.172833, 0.26284, 0.474474, 0.96516", \
            "0.111307, 0.118179, 0.134488, 0.172937, 0.262915, 0.474554, 0.966518", \
            "0.111278, 0.118086, 0.134497, 0.172922, 0.26297, 0.47443, 0.965151", \
            "0.111301, 0.118325, 0.134475, 0.172927, 0.263133, 0.474549, 0.966135", \
            "0.112391, 0.119498, 0.135356, 0.173507, 0.263356, 0.474234, 0.965836", \
            "0.119309, 0.125859, 0.140925, 0.177279, 0.265261, 0.474805, 0.966007", \
            "0.141854, 0.147264, 0.160231, 0.193051, 0.275549, 0.479701, 0.967644" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.102953, 0.10797, 0.119223, 0.144377, 0.200557, 0.328528, 0.62337", \
            "0.106146, 0.111241, 0.122707, 0.148234, 0.204991, 0.333524, 0.628671", \
            "0.112199, 0.117356, 0.129025, 0.155119, 0.212897, 0.342417, 0.638389", \
            "0.124467, 0.12959, 0.141201, 0.167443, 0.225979, 0.356841, 0.654017", \
            "0.149196, 0.15517, 0.168398, 0.19706, 0.257329, 0.388406, 0.686397", \
            "0.184853, 0.193025, 0.210946, 0.248373, 0.322336, 0.466675, 0.765186", \
            "0.227337, 0.23892, 0.264411, 0.317526, 0.420755, 0.608953, 0.951265" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0970277, 0.102129, 0.113727, 0.140417, 0.201414, 0.340606, 0.65999", \
            "0.098861, 0.103976, 0.115662, 0.142563, 0.203657, 0.343018, 0.659595", \
            "0.105325, 0.110515, 0.122291, 0.149168, 0.210641, 0.350096, 0.666465", \
            "0.124471, 0.129379, 0.14076, 0.167147, 0.228171, 0.367568, 0.683469", \
            "0.162706, 0.168897, 0.182727, 0.212583, 0.273201, 0.410019, 0.724188", \
            "0.215568, 0.223459, 0.241259, 0.280055, 0.360472, 0.517201, 0.823104", \
            "0.296455, 0.306963, 0.330346, 0.380573, 0.483592, 0.687856, 1.07275" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.0733284, 0.0794816, 0.0939727, 0.12698, 0.203698, 0.381402, 0.792298", \
            "0.0732709, 0.0793751, 0.0939202, 0.127145, 0.2038, 0.381354, 0.792331", \
            "0.0732463, 0.0794953, 0.0939566, 0.12714, 0.20389, 0.381305, 0.792109", \
            "0.0747862, 0.0805516, 0.0945692, 0.127306, 0.203724, 0.381361, 0.791954", \
            "0.0965933, 0.101886, 0.114152, 0.141421, 0.210826, 0.382047, 0.791887", \
            "0.156398, 0.162211, 0.174655, 0.202393, 0.265676, 0.413658, 0.799024", \
            "0.281308, 0.288551, 0.304166, 0.338854, 0.410236, 0.557687, 0.891322" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143" \
          );
          values ( \
            "0.128852, 0.136316, 0.153628, 0.193569, 0.28575, 0.497605, 0.985294", \
            "0.128831, 0.136336, 0.153703, 0.193685, 0.285988, 0.497079, 0.985831", \
            "0.128149, 0.135708, 0.153093, 0.193534, 0.285402, 0.497885, 0.9853", \
            "0.131989, 0.138529, 0.15482, 0.192778, 0.28484, 0.497649, 0.984297", \
            "0.16757, 0.173099, 0.186386, 0.218932, 0.29862, 0.497484, 0.984466", \
            "0.220794, 0.229414, 0.248526, 0.290981, 0.377527, 0.551861, 0.996921", \
            "0.327104, 0.337685, 0.361038, 0.410965, 0.516172, 0.727892, 1.13821" \
          );
        }
      }
    }
  }
}
