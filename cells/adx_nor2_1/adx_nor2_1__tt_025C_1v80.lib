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
  cell ("adx_nor2_1") {
    area : 18.768;
    cell_footprint : "adx_nor2";
    cell_leakage_power : 10.8597;
    leakage_power () {
      value : 0.0113614;
      when : "!A&!B";
    }
    leakage_power () {
      value : 18.8064;
      when : "!A&B";
    }
    leakage_power () {
      value : 22.37;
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
      capacitance : 0.0070986;
      direction : "input";
      fall_capacitance : 0.00709857;
      rise_capacitance : 0.00709862;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00774556;
      direction : "input";
      fall_capacitance : 0.00774552;
      rise_capacitance : 0.00774561;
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
            "-0.00604373, -0.00586176, -0.00556153, -0.00522355, -0.00496975, -0.00482793, -0.00476496", \
            "-0.00648204, -0.00626293, -0.00587095, -0.00535547, -0.00489618, -0.0045958, -0.0044453", \
            "-0.00711482, -0.00690525, -0.00648878, -0.00582965, -0.00509574, -0.00453913, -0.0042245", \
            "-0.00744862, -0.00732694, -0.00704886, -0.00649104, -0.00564891, -0.00482293, -0.0042673", \
            "-0.00624352, -0.00629212, -0.00633114, -0.00626251, -0.00587773, -0.00516557, -0.00447452", \
            "-0.000671457, -0.000937681, -0.00146755, -0.00233425, -0.00332343, -0.00392869, -0.00400034", \
            "0.0149487, 0.0144555, 0.0134019, 0.0113894, 0.00813451, 0.00418398, 0.000841431" \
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
            "0.0240132, 0.0240952, 0.0242216, 0.0243598, 0.0244632, 0.0245214, 0.0245476", \
            "0.0236796, 0.0237779, 0.0239482, 0.0241635, 0.0243495, 0.0244653, 0.0245223", \
            "0.0235271, 0.0235944, 0.0237303, 0.023949, 0.0241918, 0.0243762, 0.0244793", \
            "0.0241263, 0.024112, 0.024097, 0.0241206, 0.0242198, 0.0243555, 0.0244598", \
            "0.0266014, 0.0264873, 0.0262518, 0.0258588, 0.0253852, 0.0249998, 0.0247736", \
            "0.0333899, 0.0331561, 0.032667, 0.031744, 0.030282, 0.0284754, 0.0268464", \
            "0.0499844, 0.0496399, 0.0488944, 0.0473892, 0.0446998, 0.0406112, 0.035618" \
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
            "-0.000141138, -0.00012736, -9.84922e-05, -4.26804e-05, 4.14863e-05, 0.000137389, 0.000223408", \
            "-0.000616703, -0.00059492, -0.000557765, -0.000497197, -0.000394663, -0.00027939, -0.000182434", \
            "-0.00126893, -0.0012327, -0.00116355, -0.00105027, -0.000901797, -0.000734848, -0.000595154", \
            "-0.00174291, -0.00171503, -0.00165127, -0.00151546, -0.00131548, -0.00109432, -0.00089597", \
            "-0.000683847, -0.000719265, -0.000792761, -0.000889742, -0.0009565, -0.000956573, -0.000899463", \
            "0.00541711, 0.00523143, 0.00483255, 0.00407422, 0.00292942, 0.00166277, 0.000615968", \
            "0.0239651, 0.0235957, 0.0227756, 0.0210874, 0.0180213, 0.0135246, 0.00860261" \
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
            "0.0354511, 0.0355419, 0.0356873, 0.035856, 0.0359919, 0.0360728, 0.0361114", \
            "0.0349939, 0.0351025, 0.0352955, 0.0355624, 0.0358141, 0.0359816, 0.0360682", \
            "0.0345711, 0.0346586, 0.0348361, 0.0351359, 0.0355018, 0.0358021, 0.03598", \
            "0.0344152, 0.0344556, 0.0345493, 0.0347467, 0.0350902, 0.0354965, 0.035808", \
            "0.0360265, 0.0359658, 0.0358548, 0.0356871, 0.035552, 0.0355826, 0.0357606", \
            "0.0436385, 0.0434323, 0.0429988, 0.0421724, 0.0408553, 0.0392469, 0.0378423", \
            "0.064085, 0.0637575, 0.0630431, 0.0615729, 0.0588725, 0.0546175, 0.0491779" \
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
            "0.0547153, 0.0596465, 0.0707817, 0.0956139, 0.151977, 0.283016, 0.590881", \
            "0.0576147, 0.0626799, 0.0741382, 0.0996139, 0.156718, 0.288327, 0.596565", \
            "0.0657744, 0.0707947, 0.082323, 0.108312, 0.166388, 0.298919, 0.607729", \
            "0.0870273, 0.092618, 0.104506, 0.13004, 0.188473, 0.321961, 0.631578", \
            "0.118281, 0.126582, 0.144271, 0.179248, 0.243441, 0.376412, 0.686413", \
            "0.163987, 0.176005, 0.201845, 0.252838, 0.346508, 0.508284, 0.816867", \
            "0.237773, 0.254884, 0.291613, 0.364752, 0.499999, 0.734085, 1.12479" \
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
            "0.0473572, 0.0527738, 0.0654286, 0.0942753, 0.160863, 0.316211, 0.681243", \
            "0.0492166, 0.0547351, 0.0674324, 0.0965934, 0.163488, 0.319106, 0.684396", \
            "0.056644, 0.0618301, 0.074083, 0.103099, 0.170165, 0.326056, 0.691517", \
            "0.0703695, 0.0772443, 0.0920124, 0.121167, 0.187405, 0.342966, 0.708383", \
            "0.0845339, 0.0937106, 0.113524, 0.153923, 0.231076, 0.384934, 0.748817", \
            "0.0999698, 0.112307, 0.138781, 0.192191, 0.295561, 0.484783, 0.847674", \
            "0.106026, 0.123476, 0.160569, 0.234324, 0.372442, 0.625618, 1.07845" \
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
            "0.033557, 0.0392147, 0.0525918, 0.0839672, 0.157993, 0.332665, 0.744564", \
            "0.0335581, 0.0392441, 0.0526013, 0.083999, 0.158068, 0.332628, 0.744637", \
            "0.0334917, 0.0392318, 0.0525968, 0.0839114, 0.15801, 0.332482, 0.744517", \
            "0.0414308, 0.045763, 0.0566524, 0.0849275, 0.157959, 0.332506, 0.74472", \
            "0.0692549, 0.0751241, 0.0876109, 0.113513, 0.171178, 0.333053, 0.744326", \
            "0.122129, 0.130833, 0.148825, 0.184073, 0.249558, 0.381632, 0.748726", \
            "0.224804, 0.237513, 0.264632, 0.316767, 0.408503, 0.568343, 0.876557" \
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
            "0.0669322, 0.0748973, 0.0933791, 0.136511, 0.236945, 0.472974, 1.02762", \
            "0.0663357, 0.0743667, 0.0930714, 0.136289, 0.23692, 0.473031, 1.02871", \
            "0.0665568, 0.0739193, 0.0918057, 0.135714, 0.236916, 0.472989, 1.02866", \
            "0.084287, 0.0898513, 0.10416, 0.141037, 0.23612, 0.473023, 1.02863", \
            "0.105186, 0.115321, 0.137697, 0.179277, 0.259645, 0.475353, 1.02873", \
            "0.148535, 0.15964, 0.184151, 0.236912, 0.342186, 0.537753, 1.03845", \
            "0.242531, 0.257544, 0.288399, 0.3521, 0.477693, 0.72266, 1.18814" \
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
            "0.0606364, 0.0639837, 0.0716251, 0.0888171, 0.127329, 0.214931, 0.418157", \
            "0.0636977, 0.0670714, 0.0747572, 0.0920134, 0.130595, 0.218252, 0.421512", \
            "0.0721641, 0.0755678, 0.0833179, 0.100722, 0.139491, 0.227317, 0.430685", \
            "0.0953688, 0.0988127, 0.106275, 0.123266, 0.162055, 0.250049, 0.453546", \
            "0.132349, 0.137401, 0.148536, 0.171872, 0.217124, 0.305124, 0.508264", \
            "0.180013, 0.18729, 0.203347, 0.237467, 0.3045, 0.425844, 0.638406", \
            "0.242606, 0.252674, 0.275354, 0.323728, 0.420374, 0.598474, 0.904512" \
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
            "0.0779466, 0.0835888, 0.0964543, 0.125516, 0.192228, 0.347658, 0.712732", \
            "0.0802716, 0.0859998, 0.099018, 0.128489, 0.195685, 0.351427, 0.716723", \
            "0.0872791, 0.0929457, 0.105934, 0.135563, 0.203148, 0.359462, 0.725275", \
            "0.0992258, 0.10565, 0.119562, 0.149281, 0.216749, 0.373514, 0.739769", \
            "0.110042, 0.117948, 0.135329, 0.17214, 0.247088, 0.402796, 0.768577", \
            "0.133546, 0.143256, 0.164585, 0.208893, 0.298345, 0.475952, 0.840161", \
            "0.171644, 0.184737, 0.213282, 0.271903, 0.385021, 0.599679, 1.01664" \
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
            "0.0507914, 0.0546022, 0.0634359, 0.0840731, 0.132633, 0.246765, 0.51553", \
            "0.0506727, 0.0545164, 0.0633889, 0.0841007, 0.13264, 0.246752, 0.515548", \
            "0.049833, 0.0538248, 0.0629526, 0.0838983, 0.13259, 0.246812, 0.515405", \
            "0.0563335, 0.0595258, 0.0671507, 0.0858428, 0.13242, 0.246736, 0.515546", \
            "0.0888002, 0.0925546, 0.100813, 0.1181, 0.154585, 0.252665, 0.515562", \
            "0.149081, 0.154791, 0.166752, 0.190957, 0.23752, 0.324991, 0.540826", \
            "0.264304, 0.272714, 0.290667, 0.327093, 0.393767, 0.512025, 0.724271" \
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
            "0.0694319, 0.0769666, 0.0948626, 0.137054, 0.237062, 0.472733, 1.02849", \
            "0.0697885, 0.0771639, 0.0949392, 0.137135, 0.23707, 0.47304, 1.02838", \
            "0.0704454, 0.0776904, 0.0952676, 0.137273, 0.237155, 0.472617, 1.02866", \
            "0.0816188, 0.0876636, 0.102777, 0.141111, 0.237687, 0.472644, 1.02869", \
            "0.117285, 0.123659, 0.138736, 0.171623, 0.255513, 0.476454, 1.02874", \
            "0.173357, 0.179989, 0.196229, 0.23481, 0.323302, 0.522049, 1.03794", \
            "0.280447, 0.287576, 0.305887, 0.348347, 0.446749, 0.665112, 1.14429" \
          );
        }
      }
    }
  }
}
