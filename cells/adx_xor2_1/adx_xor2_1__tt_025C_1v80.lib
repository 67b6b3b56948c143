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
            "0.0682696, 0.0681458, 0.0678814, 0.0673685, 0.0664542, 0.0653697, 0.0641731", \
            "0.0677501, 0.0678217, 0.0675651, 0.0670645, 0.0661663, 0.0649928, 0.0639184", \
            "0.0675317, 0.0674432, 0.0671972, 0.0667146, 0.0658477, 0.0646914, 0.063691", \
            "0.0669942, 0.0670464, 0.0668318, 0.0664098, 0.065628, 0.0645434, 0.0634868", \
            "0.0673081, 0.0673567, 0.0672105, 0.066928, 0.0663574, 0.0654844, 0.0644997", \
            "0.0715628, 0.0715662, 0.0714865, 0.0713337, 0.0710003, 0.0704033, 0.0695739", \
            "0.0858206, 0.0857839, 0.085713, 0.0855722, 0.085391, 0.0853416, 0.0846799" \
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
            "0.0364648, 0.0363986, 0.0362372, 0.0358497, 0.0349716, 0.0337498, 0.0323209", \
            "0.0357832, 0.0358906, 0.0357286, 0.0353436, 0.034473, 0.0331502, 0.0318576", \
            "0.0350037, 0.0349611, 0.0347984, 0.0344174, 0.0335704, 0.0322772, 0.0311125", \
            "0.0337764, 0.0338589, 0.0337076, 0.03337, 0.0326247, 0.0314444, 0.0302103", \
            "0.0332978, 0.0333689, 0.0332788, 0.033089, 0.0326355, 0.0318026, 0.0307053", \
            "0.0366571, 0.0366758, 0.0366219, 0.0365433, 0.0363292, 0.0358885, 0.03507", \
            "0.0503182, 0.0502667, 0.0501637, 0.0499626, 0.0496261, 0.0492244, 0.0487579" \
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
            "-0.00664607, -0.00655013, -0.00637644, -0.00611658, -0.00593467, -0.00578277, -0.00574363", \
            "-0.00695414, -0.00682984, -0.00660237, -0.00626459, -0.00590217, -0.00562911, -0.00547607", \
            "-0.00760825, -0.00746946, -0.00718859, -0.00671468, -0.00613456, -0.00560771, -0.00528796", \
            "-0.00823291, -0.00812004, -0.00788099, -0.00741869, -0.00670305, -0.00593378, -0.005354", \
            "-0.00754092, -0.00752777, -0.00748287, -0.00733098, -0.00693012, -0.00625123, -0.00555551", \
            "-0.00242564, -0.00259404, -0.00293365, -0.00351819, -0.00424634, -0.00476478, -0.00485465", \
            "0.0136382, 0.0132558, 0.0124332, 0.010811, 0.00804523, 0.00441644, 0.00101436" \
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
            "0.0372748, 0.0373565, 0.037501, 0.0377892, 0.0378497, 0.0380374, 0.0380173", \
            "0.0369037, 0.0370121, 0.0371981, 0.0374718, 0.0377567, 0.0379675, 0.0380995", \
            "0.0365521, 0.0366428, 0.0368259, 0.0371447, 0.0375253, 0.0379006, 0.038103", \
            "0.0367613, 0.0368194, 0.0368998, 0.0370772, 0.0373818, 0.0377527, 0.0380619", \
            "0.0389351, 0.0388832, 0.03877, 0.0385861, 0.0383949, 0.0383072, 0.0383504", \
            "0.0458196, 0.0456521, 0.0452969, 0.0446075, 0.0434697, 0.0420211, 0.040684", \
            "0.0635099, 0.0632348, 0.0626455, 0.061402, 0.0590887, 0.0554046, 0.050756" \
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
            "0.0811581, 0.0812852, 0.0810553, 0.0806107, 0.0797388, 0.0785202, 0.0773337", \
            "0.080547, 0.0808865, 0.0806624, 0.0802303, 0.0793766, 0.0781789, 0.0770131", \
            "0.080125, 0.0803348, 0.0801204, 0.0796648, 0.0788849, 0.0777202, 0.0765855", \
            "0.0790064, 0.0792446, 0.0790541, 0.0786524, 0.0779803, 0.0769639, 0.0759544", \
            "0.0788147, 0.078916, 0.0787928, 0.0785611, 0.078073, 0.077327, 0.076491", \
            "0.0854414, 0.0854536, 0.0853788, 0.0852503, 0.0849681, 0.0844641, 0.0837605", \
            "0.107515, 0.107471, 0.107415, 0.107297, 0.107218, 0.106812, 0.107133" \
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
            "0.0345034, 0.0346279, 0.0346826, 0.0347724, 0.0348252, 0.0348274, 0.0348048", \
            "0.0338056, 0.0340274, 0.0340842, 0.0341786, 0.0342364, 0.0342393, 0.034213", \
            "0.0330794, 0.0332345, 0.0332935, 0.0333748, 0.0334592, 0.0334655, 0.0334461", \
            "0.0323998, 0.0325669, 0.0326197, 0.0327028, 0.0328144, 0.0328545, 0.032848", \
            "0.0332021, 0.0333283, 0.0333693, 0.0334653, 0.0335924, 0.0337247, 0.0337736", \
            "0.0395483, 0.0395945, 0.039606, 0.0396685, 0.0397614, 0.0399095, 0.0400465", \
            "0.060796, 0.0606904, 0.0606011, 0.0604516, 0.0602178, 0.0603988, 0.0602073" \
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
            "-0.0146843, -0.014489, -0.0142727, -0.0139814, -0.013687, -0.0135001, -0.0132789", \
            "-0.0156779, -0.0153927, -0.0151246, -0.0147329, -0.0142954, -0.0139752, -0.0137599", \
            "-0.0173136, -0.0170094, -0.016688, -0.0161604, -0.0154816, -0.0149079, -0.014514", \
            "-0.0191201, -0.0188347, -0.0185378, -0.0179537, -0.017107, -0.0161908, -0.0155117", \
            "-0.0194152, -0.019253, -0.0191349, -0.0188296, -0.0182335, -0.0173397, -0.0164529", \
            "-0.0148396, -0.0149488, -0.0152093, -0.0156289, -0.0161349, -0.0163819, -0.0162341", \
            "0.00171949, 0.00137567, 0.000612238, -0.000902118, -0.00350336, -0.00695746, -0.0102191" \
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
            "0.0561087, 0.0562475, 0.0562711, 0.0563026, 0.0564157, 0.0565176, 0.0567966", \
            "0.0556341, 0.0559101, 0.0559574, 0.0560275, 0.0561872, 0.0563262, 0.056465", \
            "0.0552696, 0.0555617, 0.0556239, 0.0557275, 0.0559439, 0.0561439, 0.0563272", \
            "0.0553779, 0.0556821, 0.0556947, 0.0557797, 0.0558914, 0.0560974, 0.056281", \
            "0.0575545, 0.0577225, 0.0575809, 0.0573746, 0.0570639, 0.0567937, 0.0566648", \
            "0.0648118, 0.064704, 0.0643401, 0.0636597, 0.0624392, 0.0608084, 0.0592143", \
            "0.083592, 0.0833736, 0.082774, 0.081515, 0.0790697, 0.0750787, 0.0699448" \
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
            "0.282488, 0.28669, 0.296546, 0.318976, 0.369951, 0.486759, 0.75685", \
            "0.284248, 0.288635, 0.298525, 0.320978, 0.371996, 0.488791, 0.759137", \
            "0.290692, 0.294984, 0.304907, 0.327417, 0.378597, 0.495478, 0.765952", \
            "0.307727, 0.312167, 0.322106, 0.344898, 0.396366, 0.513497, 0.783914", \
            "0.342109, 0.346659, 0.357086, 0.380624, 0.433109, 0.551092, 0.821766", \
            "0.387294, 0.39207, 0.402992, 0.42738, 0.48098, 0.600656, 0.873031", \
            "0.432592, 0.437693, 0.449428, 0.475342, 0.532016, 0.655028, 0.928708" \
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
            "0.267953, 0.273096, 0.284565, 0.310412, 0.368592, 0.502912, 0.818859", \
            "0.270155, 0.275249, 0.28677, 0.312639, 0.370777, 0.505154, 0.821179", \
            "0.276056, 0.281133, 0.292737, 0.318609, 0.376786, 0.511199, 0.827528", \
            "0.295026, 0.300061, 0.311714, 0.337769, 0.396359, 0.53129, 0.847692", \
            "0.344271, 0.349472, 0.361441, 0.38816, 0.448146, 0.584404, 0.901176", \
            "0.439459, 0.444924, 0.457308, 0.48478, 0.544878, 0.683661, 1.00162", \
            "0.600022, 0.606226, 0.620168, 0.650503, 0.715617, 0.856865, 1.17362" \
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
            "0.156833, 0.162617, 0.175537, 0.204986, 0.272401, 0.428282, 0.79427", \
            "0.156754, 0.162718, 0.175605, 0.205028, 0.272362, 0.428044, 0.794319", \
            "0.156701, 0.162578, 0.175627, 0.205084, 0.272286, 0.428041, 0.793987", \
            "0.157377, 0.163002, 0.175687, 0.205225, 0.272452, 0.428321, 0.794364", \
            "0.161819, 0.16724, 0.179674, 0.208119, 0.274321, 0.428964, 0.794288", \
            "0.150393, 0.156174, 0.169321, 0.199737, 0.2701, 0.427717, 0.795337", \
            "0.150337, 0.155919, 0.168958, 0.198299, 0.264735, 0.419774, 0.788021" \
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
            "0.142492, 0.149433, 0.165351, 0.203194, 0.291735, 0.499787, 0.984679", \
            "0.142562, 0.149377, 0.165517, 0.203366, 0.291766, 0.499779, 0.986262", \
            "0.142557, 0.149383, 0.165652, 0.203388, 0.291856, 0.49964, 0.98529", \
            "0.142884, 0.149671, 0.165877, 0.203526, 0.291894, 0.498987, 0.985631", \
            "0.144761, 0.15154, 0.167399, 0.204536, 0.292293, 0.499861, 0.986298", \
            "0.145288, 0.151901, 0.16752, 0.204466, 0.291607, 0.499151, 0.98655", \
            "0.159672, 0.165739, 0.179929, 0.213951, 0.295891, 0.496617, 0.979685" \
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
            "0.0875338, 0.0924318, 0.103573, 0.128456, 0.184558, 0.312531, 0.607421", \
            "0.0899711, 0.0950198, 0.106376, 0.131662, 0.188386, 0.316934, 0.612166", \
            "0.0964661, 0.101563, 0.113092, 0.138953, 0.196525, 0.326055, 0.622012", \
            "0.115548, 0.120437, 0.131761, 0.157532, 0.215599, 0.346114, 0.643055", \
            "0.15376, 0.160328, 0.174785, 0.204912, 0.26417, 0.394248, 0.691565", \
            "0.206092, 0.215429, 0.235956, 0.278886, 0.361845, 0.513129, 0.808557", \
            "0.282371, 0.295398, 0.324432, 0.384726, 0.50281, 0.715854, 1.08481" \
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
            "0.0762231, 0.0814231, 0.0932931, 0.120479, 0.18174, 0.322016, 0.644793", \
            "0.0779143, 0.0832066, 0.095267, 0.122752, 0.18451, 0.325152, 0.64834", \
            "0.0844625, 0.0895349, 0.101587, 0.12891, 0.19123, 0.332331, 0.655928", \
            "0.104551, 0.109334, 0.120384, 0.146535, 0.20808, 0.34925, 0.67307", \
            "0.130848, 0.138007, 0.153825, 0.187077, 0.252406, 0.391148, 0.71349", \
            "0.165806, 0.175167, 0.195925, 0.239661, 0.327635, 0.493444, 0.814072", \
            "0.20924, 0.22271, 0.251308, 0.310694, 0.426831, 0.645963, 1.04605" \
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
            "0.0729504, 0.0794255, 0.0937077, 0.126857, 0.20364, 0.381154, 0.791926", \
            "0.0731275, 0.0792791, 0.0937519, 0.127185, 0.203681, 0.381171, 0.791897", \
            "0.0729863, 0.0793494, 0.0938437, 0.126819, 0.203843, 0.381298, 0.792136", \
            "0.0749435, 0.0806792, 0.0942651, 0.126755, 0.203752, 0.38121, 0.791964", \
            "0.104078, 0.109742, 0.122189, 0.147976, 0.213174, 0.381073, 0.792267", \
            "0.164977, 0.171881, 0.187299, 0.219545, 0.286317, 0.427199, 0.797974", \
            "0.285272, 0.295778, 0.317115, 0.36081, 0.445612, 0.604776, 0.929293" \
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
            "0.100442, 0.108234, 0.12607, 0.166933, 0.260338, 0.473051, 0.964323", \
            "0.100085, 0.107964, 0.125851, 0.166805, 0.260306, 0.474063, 0.965878", \
            "0.0990264, 0.106902, 0.124853, 0.166314, 0.259948, 0.474083, 0.965201", \
            "0.107343, 0.11389, 0.129477, 0.16676, 0.258826, 0.473334, 0.965522", \
            "0.145367, 0.153611, 0.167787, 0.198354, 0.276437, 0.473978, 0.966288", \
            "0.191734, 0.201024, 0.221624, 0.26648, 0.358507, 0.533318, 0.975984", \
            "0.299084, 0.311395, 0.335478, 0.387422, 0.495194, 0.712098, 1.1253" \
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
            "0.317459, 0.322099, 0.332015, 0.354563, 0.405535, 0.522003, 0.791598", \
            "0.31995, 0.324821, 0.334798, 0.357368, 0.408439, 0.52501, 0.794779", \
            "0.326166, 0.331016, 0.341008, 0.363596, 0.41488, 0.531633, 0.801758", \
            "0.33577, 0.340766, 0.35085, 0.373703, 0.425457, 0.54278, 0.813367", \
            "0.355631, 0.360395, 0.370825, 0.3945, 0.447252, 0.565733, 0.837036", \
            "0.400262, 0.405109, 0.416103, 0.440572, 0.49389, 0.61296, 0.885413", \
            "0.469938, 0.475346, 0.487563, 0.514426, 0.572411, 0.696468, 0.968788" \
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
            "0.21083, 0.216192, 0.228454, 0.255912, 0.317298, 0.457109, 0.779355", \
            "0.213525, 0.218995, 0.231215, 0.258595, 0.320066, 0.459835, 0.782022", \
            "0.221756, 0.227159, 0.239431, 0.26687, 0.328414, 0.468271, 0.790579", \
            "0.243944, 0.249295, 0.261632, 0.289022, 0.35063, 0.490523, 0.812744", \
            "0.294146, 0.299528, 0.311819, 0.339299, 0.401077, 0.541346, 0.863906", \
            "0.371441, 0.377071, 0.389697, 0.417732, 0.479759, 0.620296, 0.94335", \
            "0.484647, 0.490857, 0.504561, 0.534159, 0.597863, 0.739203, 1.06228" \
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
            "0.155106, 0.16059, 0.173759, 0.20346, 0.271146, 0.427499, 0.793769", \
            "0.154934, 0.160709, 0.173869, 0.203477, 0.271223, 0.427678, 0.794051", \
            "0.155222, 0.160716, 0.173889, 0.203526, 0.271257, 0.427711, 0.794305", \
            "0.155832, 0.161551, 0.174471, 0.203957, 0.271499, 0.42783, 0.793794", \
            "0.159785, 0.1652, 0.177817, 0.206876, 0.273275, 0.428668, 0.794206", \
            "0.151786, 0.157618, 0.170908, 0.200692, 0.269351, 0.426089, 0.794609", \
            "0.155592, 0.161334, 0.1741, 0.203317, 0.268806, 0.421548, 0.786213" \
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
            "0.111271, 0.118294, 0.134592, 0.172739, 0.262879, 0.474485, 0.965159", \
            "0.111271, 0.118115, 0.134557, 0.17293, 0.262893, 0.474546, 0.966541", \
            "0.111278, 0.118276, 0.134553, 0.172935, 0.263129, 0.473947, 0.96604", \
            "0.111304, 0.118312, 0.13443, 0.172888, 0.262912, 0.474215, 0.966406", \
            "0.112662, 0.11949, 0.135404, 0.173349, 0.263362, 0.474531, 0.964984", \
            "0.119558, 0.125859, 0.140929, 0.177213, 0.265524, 0.475541, 0.964783", \
            "0.141634, 0.147293, 0.160295, 0.193053, 0.275489, 0.479649, 0.967644" \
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
            "0.102953, 0.107996, 0.119231, 0.14435, 0.200565, 0.328496, 0.623443", \
            "0.106125, 0.111246, 0.122724, 0.148237, 0.20499, 0.333505, 0.628727", \
            "0.112194, 0.117345, 0.129072, 0.155147, 0.212897, 0.342447, 0.638355", \
            "0.124492, 0.12959, 0.141218, 0.167462, 0.225995, 0.356892, 0.653936", \
            "0.149205, 0.155178, 0.168414, 0.197053, 0.257335, 0.388405, 0.68628", \
            "0.184844, 0.193036, 0.210941, 0.248363, 0.322334, 0.466667, 0.765089", \
            "0.22734, 0.238933, 0.264414, 0.317533, 0.42075, 0.608956, 0.951245" \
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
            "0.0970277, 0.102124, 0.113721, 0.140333, 0.201351, 0.34126, 0.6633", \
            "0.0988673, 0.103991, 0.115761, 0.142561, 0.203713, 0.343864, 0.665527", \
            "0.105368, 0.110478, 0.122283, 0.149204, 0.210653, 0.350911, 0.672853", \
            "0.124489, 0.129395, 0.140757, 0.167152, 0.228294, 0.368445, 0.690268", \
            "0.162718, 0.168911, 0.182756, 0.212572, 0.273193, 0.411124, 0.731561", \
            "0.215525, 0.223489, 0.241261, 0.28005, 0.360562, 0.517183, 0.833344", \
            "0.296567, 0.306943, 0.330294, 0.380574, 0.483637, 0.687868, 1.07273" \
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
            "0.0733284, 0.0794392, 0.0939733, 0.127118, 0.203788, 0.381352, 0.791887", \
            "0.0733257, 0.0794657, 0.0938316, 0.126976, 0.203707, 0.381421, 0.792061", \
            "0.0732237, 0.0795267, 0.0937453, 0.126996, 0.203896, 0.381178, 0.792164", \
            "0.0746553, 0.080716, 0.09451, 0.127313, 0.20376, 0.381203, 0.792323", \
            "0.0965518, 0.101561, 0.114081, 0.14146, 0.210817, 0.382115, 0.792283", \
            "0.156375, 0.16196, 0.174358, 0.202738, 0.265602, 0.413595, 0.799073", \
            "0.281269, 0.288307, 0.304175, 0.338829, 0.410255, 0.557466, 0.891438" \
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
            "0.128852, 0.136322, 0.153621, 0.193729, 0.285962, 0.497868, 0.985896", \
            "0.128835, 0.136274, 0.15358, 0.193568, 0.286015, 0.497596, 0.984945", \
            "0.128164, 0.135735, 0.153163, 0.193474, 0.285935, 0.497896, 0.984238", \
            "0.131744, 0.138787, 0.154378, 0.192764, 0.284619, 0.497674, 0.985053", \
            "0.167589, 0.173029, 0.186407, 0.218986, 0.298754, 0.497589, 0.984783", \
            "0.220843, 0.229434, 0.248876, 0.29102, 0.377471, 0.551393, 0.994841", \
            "0.327454, 0.337711, 0.360648, 0.410584, 0.516228, 0.727829, 1.13951" \
          );
        }
      }
    }
  }
}
