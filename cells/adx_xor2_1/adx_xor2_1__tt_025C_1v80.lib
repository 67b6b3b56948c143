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
    cell_footprint : "adx_xor2";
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
      capacitance : 0.0155505;
      direction : "input";
      fall_capacitance : 0.0154168;
      rise_capacitance : 0.0156841;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0173251;
      direction : "input";
      fall_capacitance : 0.0173162;
      rise_capacitance : 0.017334;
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
            "0.0681656, 0.0680521, 0.067804, 0.0672977, 0.0664221, 0.0652699, 0.0641981", \
            "0.0678381, 0.0677315, 0.0674915, 0.0669953, 0.0661336, 0.0649956, 0.0639359", \
            "0.0674594, 0.067354, 0.0671155, 0.06663, 0.0657989, 0.064683, 0.0636229", \
            "0.0670763, 0.0669856, 0.0667774, 0.0663447, 0.065583, 0.0645367, 0.0634883", \
            "0.0674084, 0.0673493, 0.0672117, 0.0669166, 0.0663547, 0.0654852, 0.0645055", \
            "0.0716817, 0.0716485, 0.0715686, 0.0713981, 0.0710511, 0.0704268, 0.069568", \
            "0.085938, 0.0859039, 0.0858337, 0.0856913, 0.0854261, 0.0849778, 0.08428" \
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
            "0.0364538, 0.0363974, 0.0362498, 0.0358665, 0.0350175, 0.0337088, 0.0324212", \
            "0.0359571, 0.0358997, 0.0357513, 0.0353698, 0.0345294, 0.0332343, 0.0319575", \
            "0.0350355, 0.0349766, 0.0348263, 0.0344491, 0.0336308, 0.0323664, 0.031105", \
            "0.0339517, 0.0338947, 0.033754, 0.0334179, 0.0326984, 0.031541, 0.0303122", \
            "0.0334876, 0.0334524, 0.0333696, 0.033176, 0.0327377, 0.0319039, 0.030817", \
            "0.0368738, 0.0368522, 0.0368061, 0.0367068, 0.0364981, 0.0360342, 0.0352053", \
            "0.0507053, 0.0506524, 0.0505495, 0.050358, 0.0500568, 0.0496449, 0.0490239" \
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
            "-0.00664671, -0.0065511, -0.0063814, -0.0061527, -0.00594059, -0.00580569, -0.0057368", \
            "-0.00694963, -0.00682829, -0.006601, -0.00626386, -0.00590125, -0.00562702, -0.00546949", \
            "-0.0076031, -0.00746303, -0.00718424, -0.00671478, -0.00613137, -0.00561334, -0.00528084", \
            "-0.00822256, -0.00811208, -0.00787154, -0.00740924, -0.00669527, -0.00592647, -0.00534415", \
            "-0.00752787, -0.00751581, -0.00747248, -0.00731753, -0.00691724, -0.00623964, -0.00553939", \
            "-0.00240854, -0.00257927, -0.00291991, -0.00350001, -0.00423032, -0.00473906, -0.00482375", \
            "0.0136736, 0.013291, 0.0124656, 0.0108411, 0.00807268, 0.00445142, 0.00106368" \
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
            "0.0403571, 0.040446, 0.0405997, 0.0408072, 0.041018, 0.0411856, 0.0412951", \
            "0.0399923, 0.0401024, 0.0403051, 0.0406084, 0.0409408, 0.0412082, 0.041378", \
            "0.0396579, 0.0397556, 0.0399507, 0.0402857, 0.0407176, 0.0411124, 0.0413781", \
            "0.0399188, 0.0399564, 0.0400526, 0.0402494, 0.0405899, 0.0410001, 0.041335", \
            "0.0421295, 0.0420709, 0.0419606, 0.0417897, 0.0416218, 0.0415689, 0.0416291", \
            "0.0490533, 0.0488822, 0.048526, 0.0478487, 0.0467284, 0.0452965, 0.0439665", \
            "0.0668036, 0.0665269, 0.0659267, 0.0646864, 0.0623801, 0.0587219, 0.0540504" \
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
            "0.081507, 0.0814118, 0.0811944, 0.0807315, 0.0798708, 0.078643, 0.0774199", \
            "0.0811055, 0.0810153, 0.0808029, 0.0803524, 0.0795098, 0.0783015, 0.0770959", \
            "0.0805359, 0.0804477, 0.0802408, 0.0798087, 0.0790048, 0.0778344, 0.076657", \
            "0.079475, 0.0793939, 0.0792093, 0.0788217, 0.0781115, 0.0770849, 0.0760264", \
            "0.0790699, 0.0790176, 0.0789014, 0.0786425, 0.0781531, 0.0773981, 0.07654", \
            "0.08551, 0.0854808, 0.0854215, 0.0852769, 0.0849871, 0.0844637, 0.0837358", \
            "0.107563, 0.107533, 0.107479, 0.107354, 0.107142, 0.106775, 0.10618" \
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
            "0.034587, 0.0346232, 0.0346896, 0.0347841, 0.0348593, 0.0348771, 0.0348614", \
            "0.033991, 0.0340285, 0.034097, 0.034195, 0.0342751, 0.034293, 0.0342731", \
            "0.0332037, 0.0332408, 0.0333096, 0.0334119, 0.0335012, 0.0335218, 0.0334936", \
            "0.0325613, 0.032593, 0.0326546, 0.0327574, 0.0328687, 0.0329203, 0.0329013", \
            "0.0333723, 0.0333938, 0.0334409, 0.0335344, 0.0336707, 0.0337961, 0.0338345", \
            "0.0397408, 0.0397479, 0.0397633, 0.0398033, 0.0398926, 0.0400261, 0.0401222", \
            "0.061062, 0.0610152, 0.0609232, 0.0607711, 0.060595, 0.0604789, 0.0604653" \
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
            "-0.0147228, -0.0145898, -0.014347, -0.0140079, -0.0136929, -0.0134689, -0.0133154", \
            "-0.0156382, -0.015482, -0.0151888, -0.014752, -0.0142963, -0.0139411, -0.0137048", \
            "-0.0172499, -0.0170764, -0.0167338, -0.0161656, -0.0154736, -0.0148685, -0.0144562", \
            "-0.0189993, -0.0188516, -0.0185422, -0.0179595, -0.0170821, -0.0161559, -0.0154575", \
            "-0.0192787, -0.0192259, -0.019099, -0.018796, -0.0181873, -0.0172859, -0.0163967", \
            "-0.0147112, -0.0148456, -0.0151017, -0.0155372, -0.0160451, -0.0162958, -0.0161649", \
            "0.00188569, 0.00153265, 0.00076623, -0.000753892, -0.00335719, -0.00681426, -0.0101035" \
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
            "0.056458, 0.0564807, 0.0565227, 0.0565911, 0.0566845, 0.0567909, 0.0568986", \
            "0.056111, 0.0561452, 0.0562112, 0.0563177, 0.0564555, 0.0565994, 0.0567298", \
            "0.0557695, 0.0558108, 0.0558888, 0.0560289, 0.0562202, 0.0564219, 0.0565942", \
            "0.0559651, 0.0559765, 0.0560032, 0.0560708, 0.0561979, 0.0563724, 0.0565469", \
            "0.0581048, 0.0580412, 0.0579088, 0.0576849, 0.0573801, 0.0570997, 0.0569351", \
            "0.0652697, 0.0651034, 0.0647477, 0.0640417, 0.0628101, 0.0611478, 0.0595046", \
            "0.0840929, 0.08382, 0.0832197, 0.0819678, 0.0795384, 0.0755329, 0.070287" \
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
            "0.28276, 0.287053, 0.296882, 0.31926, 0.370282, 0.487028, 0.757377", \
            "0.284657, 0.288935, 0.298784, 0.321222, 0.372289, 0.489106, 0.759512", \
            "0.29095, 0.295271, 0.305155, 0.327676, 0.378866, 0.495768, 0.76615", \
            "0.307939, 0.312304, 0.322371, 0.345075, 0.39662, 0.513767, 0.784194", \
            "0.342286, 0.346865, 0.357255, 0.380753, 0.433288, 0.551303, 0.821964", \
            "0.387443, 0.392273, 0.403204, 0.427604, 0.481161, 0.600869, 0.873262", \
            "0.432638, 0.437788, 0.44951, 0.475484, 0.53209, 0.655206, 0.928988" \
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
            "0.268012, 0.273118, 0.284675, 0.310513, 0.368601, 0.502792, 0.818822", \
            "0.270154, 0.275259, 0.286815, 0.312672, 0.370755, 0.50507, 0.821137", \
            "0.276105, 0.28119, 0.292783, 0.31862, 0.376879, 0.511283, 0.82743", \
            "0.295019, 0.300145, 0.311742, 0.337765, 0.396404, 0.531372, 0.847526", \
            "0.344248, 0.349492, 0.361412, 0.388158, 0.448047, 0.584463, 0.901315", \
            "0.439301, 0.444812, 0.457209, 0.484676, 0.544818, 0.683542, 1.0016", \
            "0.599783, 0.606041, 0.619984, 0.650417, 0.715514, 0.856779, 1.17341" \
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
            "0.156873, 0.162549, 0.175533, 0.205, 0.272373, 0.42826, 0.7943", \
            "0.156749, 0.162483, 0.175508, 0.205003, 0.272336, 0.428242, 0.794268", \
            "0.156944, 0.162537, 0.17546, 0.205035, 0.272296, 0.428205, 0.794146", \
            "0.157408, 0.162923, 0.175927, 0.205263, 0.27248, 0.428186, 0.794311", \
            "0.161933, 0.167243, 0.179663, 0.208242, 0.274258, 0.429083, 0.794202", \
            "0.150287, 0.156151, 0.169533, 0.199913, 0.270109, 0.427905, 0.795758", \
            "0.150526, 0.156209, 0.169172, 0.198401, 0.264887, 0.419873, 0.788149" \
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
            "0.142474, 0.149432, 0.165551, 0.20314, 0.291678, 0.499118, 0.985444", \
            "0.14252, 0.149477, 0.165583, 0.203262, 0.291701, 0.499276, 0.985735", \
            "0.142621, 0.149538, 0.16562, 0.203157, 0.29172, 0.499182, 0.985629", \
            "0.142846, 0.149729, 0.165726, 0.203202, 0.291465, 0.499592, 0.984974", \
            "0.144918, 0.151701, 0.167325, 0.204367, 0.292182, 0.499694, 0.985476", \
            "0.145273, 0.151903, 0.167649, 0.204637, 0.291359, 0.498848, 0.985442", \
            "0.159551, 0.165854, 0.179907, 0.213651, 0.295455, 0.495484, 0.979362" \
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
            "0.0875221, 0.0924372, 0.103534, 0.128439, 0.184553, 0.312551, 0.607461", \
            "0.0899841, 0.0949954, 0.106341, 0.131662, 0.188363, 0.316913, 0.612187", \
            "0.0964675, 0.101548, 0.113076, 0.13892, 0.196502, 0.326038, 0.622025", \
            "0.115532, 0.120429, 0.131732, 0.157517, 0.215557, 0.346062, 0.642997", \
            "0.153749, 0.160342, 0.174769, 0.204908, 0.264161, 0.394196, 0.691483", \
            "0.206242, 0.215477, 0.236146, 0.278934, 0.361791, 0.513111, 0.808433", \
            "0.28222, 0.295421, 0.324583, 0.384993, 0.502587, 0.715687, 1.08479" \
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
            "0.0760862, 0.081385, 0.0935446, 0.120982, 0.182842, 0.323423, 0.646234", \
            "0.0778591, 0.0831303, 0.0954504, 0.123212, 0.185625, 0.326647, 0.649807", \
            "0.0842864, 0.089558, 0.10163, 0.129368, 0.192167, 0.333734, 0.657293", \
            "0.104563, 0.109325, 0.120412, 0.146759, 0.208837, 0.350336, 0.674153", \
            "0.130959, 0.138114, 0.153938, 0.187231, 0.252708, 0.391978, 0.714456", \
            "0.16596, 0.175292, 0.196001, 0.23982, 0.32785, 0.493794, 0.814595", \
            "0.20954, 0.222536, 0.251286, 0.310659, 0.426903, 0.646242, 1.04659" \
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
            "0.0729893, 0.0792891, 0.0938332, 0.127044, 0.203711, 0.381304, 0.792116", \
            "0.0729519, 0.0792546, 0.0936367, 0.126962, 0.203788, 0.381257, 0.792155", \
            "0.0729509, 0.07922, 0.0937708, 0.126871, 0.203779, 0.381314, 0.792272", \
            "0.074697, 0.0805671, 0.0939822, 0.12647, 0.20373, 0.381322, 0.792217", \
            "0.104049, 0.109766, 0.12227, 0.147843, 0.213033, 0.38134, 0.792223", \
            "0.164786, 0.171603, 0.187213, 0.219477, 0.286323, 0.427343, 0.79802", \
            "0.285201, 0.29543, 0.316894, 0.360734, 0.445313, 0.605064, 0.929064" \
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
            "0.101776, 0.109598, 0.127575, 0.168519, 0.261573, 0.47412, 0.965023", \
            "0.101422, 0.109193, 0.127405, 0.168383, 0.261589, 0.474424, 0.965514", \
            "0.100076, 0.108158, 0.126374, 0.167642, 0.261397, 0.474355, 0.965482", \
            "0.108068, 0.114724, 0.130329, 0.168006, 0.259888, 0.474169, 0.965565", \
            "0.145982, 0.154413, 0.16821, 0.198767, 0.277033, 0.475037, 0.965486", \
            "0.192155, 0.201376, 0.221966, 0.266646, 0.359012, 0.533382, 0.977017", \
            "0.299998, 0.311324, 0.335597, 0.387532, 0.496224, 0.712523, 1.12685" \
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
            "0.318456, 0.322811, 0.332666, 0.355172, 0.40608, 0.522437, 0.792134", \
            "0.321199, 0.325538, 0.335414, 0.35797, 0.408977, 0.525435, 0.79529", \
            "0.32741, 0.331776, 0.341717, 0.364356, 0.415506, 0.532115, 0.802089", \
            "0.337356, 0.341751, 0.351813, 0.374655, 0.426238, 0.543402, 0.813795", \
            "0.356582, 0.361113, 0.371543, 0.395123, 0.447824, 0.566202, 0.837405", \
            "0.400445, 0.405344, 0.416311, 0.440758, 0.494065, 0.613167, 0.885608", \
            "0.469949, 0.475372, 0.487568, 0.514442, 0.572446, 0.696549, 0.969052" \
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
            "0.210787, 0.216265, 0.228526, 0.255923, 0.317318, 0.457124, 0.779396", \
            "0.213559, 0.218957, 0.231272, 0.258658, 0.320084, 0.459877, 0.782199", \
            "0.221758, 0.227156, 0.239475, 0.266925, 0.328372, 0.46822, 0.790352", \
            "0.243935, 0.249371, 0.261595, 0.289028, 0.350608, 0.490569, 0.812869", \
            "0.294106, 0.299525, 0.311768, 0.339273, 0.401017, 0.541294, 0.863907", \
            "0.371299, 0.37696, 0.389589, 0.417595, 0.479672, 0.620152, 0.943037", \
            "0.484499, 0.490659, 0.504316, 0.534002, 0.59769, 0.739026, 1.06221" \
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
            "0.155025, 0.160772, 0.173781, 0.203431, 0.271086, 0.427551, 0.793694", \
            "0.155155, 0.160825, 0.173807, 0.203482, 0.271248, 0.427712, 0.794086", \
            "0.155132, 0.160764, 0.173857, 0.203511, 0.271275, 0.427684, 0.794191", \
            "0.155721, 0.161355, 0.174335, 0.203936, 0.271434, 0.427803, 0.794064", \
            "0.159871, 0.165392, 0.177989, 0.206837, 0.273308, 0.428586, 0.794151", \
            "0.152023, 0.157637, 0.170807, 0.200804, 0.269491, 0.426063, 0.794354", \
            "0.155514, 0.161125, 0.174051, 0.203141, 0.269029, 0.421561, 0.786092" \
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
            "0.11111, 0.118167, 0.134347, 0.172811, 0.262926, 0.474193, 0.965688", \
            "0.111174, 0.118085, 0.134341, 0.1728, 0.262999, 0.473905, 0.965591", \
            "0.11109, 0.11813, 0.134339, 0.172795, 0.262853, 0.474127, 0.964922", \
            "0.111043, 0.118146, 0.134345, 0.172808, 0.263015, 0.474029, 0.965872", \
            "0.112401, 0.119318, 0.135488, 0.173331, 0.263196, 0.474017, 0.965614", \
            "0.119526, 0.125822, 0.140971, 0.17731, 0.265266, 0.475041, 0.966019", \
            "0.14183, 0.147254, 0.160356, 0.193126, 0.2756, 0.479472, 0.967173" \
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
            "0.102952, 0.107963, 0.119242, 0.144381, 0.200555, 0.328537, 0.623378", \
            "0.106147, 0.111234, 0.122705, 0.148243, 0.205003, 0.333494, 0.628714", \
            "0.11218, 0.117339, 0.129048, 0.155119, 0.212886, 0.342436, 0.638369", \
            "0.12446, 0.129567, 0.141195, 0.167449, 0.225986, 0.356881, 0.654008", \
            "0.14917, 0.155155, 0.168415, 0.197081, 0.257364, 0.388443, 0.686454", \
            "0.184759, 0.192912, 0.210851, 0.248289, 0.322289, 0.466762, 0.765301", \
            "0.227194, 0.238782, 0.26426, 0.317388, 0.420653, 0.608902, 0.951355" \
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
            "0.0970899, 0.102139, 0.113717, 0.140364, 0.201383, 0.341316, 0.663164", \
            "0.0989077, 0.104027, 0.115763, 0.142515, 0.203733, 0.343818, 0.665791", \
            "0.105332, 0.110518, 0.122276, 0.149199, 0.210605, 0.350942, 0.673115", \
            "0.124497, 0.129385, 0.140778, 0.16722, 0.228158, 0.368345, 0.690548", \
            "0.162751, 0.168947, 0.18277, 0.212588, 0.273198, 0.411218, 0.7318", \
            "0.215496, 0.223452, 0.241329, 0.280113, 0.360591, 0.517203, 0.833211", \
            "0.296358, 0.306855, 0.330214, 0.38055, 0.483676, 0.687962, 1.07296" \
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
            "0.0732617, 0.0794726, 0.0938869, 0.12707, 0.203705, 0.381356, 0.792228", \
            "0.0732083, 0.0794754, 0.0938072, 0.127073, 0.203737, 0.381358, 0.792215", \
            "0.0732488, 0.0794498, 0.0938838, 0.127031, 0.203798, 0.381242, 0.792201", \
            "0.0746564, 0.0806977, 0.0945007, 0.127181, 0.203793, 0.381327, 0.792188", \
            "0.0965809, 0.101724, 0.114114, 0.141552, 0.21069, 0.38216, 0.79219", \
            "0.156334, 0.162086, 0.174665, 0.202774, 0.265581, 0.413799, 0.798902", \
            "0.280876, 0.28806, 0.304241, 0.338558, 0.410179, 0.55755, 0.891117" \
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
            "0.128818, 0.136289, 0.153618, 0.193584, 0.285664, 0.497574, 0.985112", \
            "0.128787, 0.13629, 0.153572, 0.19364, 0.28582, 0.497356, 0.985249", \
            "0.128002, 0.135663, 0.153118, 0.193417, 0.285713, 0.497402, 0.984785", \
            "0.131887, 0.138593, 0.154652, 0.192658, 0.284694, 0.497119, 0.98535", \
            "0.167756, 0.173206, 0.18654, 0.218743, 0.298537, 0.497129, 0.985121", \
            "0.220844, 0.229673, 0.248982, 0.291176, 0.377623, 0.551398, 0.99477", \
            "0.327128, 0.337537, 0.360735, 0.410994, 0.516116, 0.728107, 1.13929" \
          );
        }
      }
    }
  }
}
