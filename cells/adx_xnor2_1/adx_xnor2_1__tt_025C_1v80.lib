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
  cell ("adx_xnor2_1") {
    area : 53.8016;
    cell_footprint : "adx_xnor2";
    cell_leakage_power : 32.4072;
    leakage_power () {
      value : 19.082;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30.0146;
      when : "!A&B";
    }
    leakage_power () {
      value : 33.5887;
      when : "A&!B";
    }
    leakage_power () {
      value : 46.9435;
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
      capacitance : 0.0154203;
      direction : "input";
      fall_capacitance : 0.0152838;
      rise_capacitance : 0.0155569;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0152239;
      direction : "input";
      fall_capacitance : 0.0152153;
      rise_capacitance : 0.0152326;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (A&B)";
      max_capacitance : 0.0695901;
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0375015, 0.0374662, 0.0374712, 0.0376094, 0.0379068, 0.0382165, 0.0384741", \
            "0.0370754, 0.0370411, 0.0370456, 0.0371827, 0.0374588, 0.0377677, 0.0380249", \
            "0.0361948, 0.0361591, 0.0361651, 0.0363028, 0.0365528, 0.0368587, 0.0371145", \
            "0.0351422, 0.0351083, 0.0351016, 0.035232, 0.0354783, 0.0357791, 0.036032", \
            "0.0347154, 0.0346689, 0.0346604, 0.0347767, 0.0350215, 0.0353199, 0.0355685", \
            "0.0379855, 0.0379446, 0.0379376, 0.0380589, 0.0383127, 0.038608, 0.038845", \
            "0.0513702, 0.0513119, 0.0512747, 0.0513465, 0.0515612, 0.0518312, 0.0520672" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0799222, 0.0797932, 0.0795887, 0.0793507, 0.0791718, 0.0791028, 0.0791198", \
            "0.0795636, 0.0794328, 0.0792269, 0.0789798, 0.0787935, 0.0787275, 0.0787502", \
            "0.0791096, 0.0789773, 0.078769, 0.0785166, 0.078326, 0.0782587, 0.0782861", \
            "0.0786789, 0.0785449, 0.0783354, 0.0780766, 0.0778799, 0.0778094, 0.077836", \
            "0.0789273, 0.0787875, 0.0785737, 0.0783014, 0.0780857, 0.0780036, 0.0780265", \
            "0.0827281, 0.0825996, 0.0823944, 0.0821439, 0.0819576, 0.081903, 0.0819413", \
            "0.0963371, 0.0962141, 0.0960241, 0.0957921, 0.0955974, 0.0955354, 0.0955738" \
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0413886, 0.0414529, 0.0416186, 0.0419354, 0.0423039, 0.0425533, 0.0426951", \
            "0.0410936, 0.0411345, 0.0413008, 0.0416085, 0.0419577, 0.0422091, 0.0423525", \
            "0.0407509, 0.0407885, 0.0409305, 0.0412235, 0.0415503, 0.0418087, 0.0419572", \
            "0.0409393, 0.0409266, 0.0410124, 0.0412544, 0.0415825, 0.0418784, 0.0420629", \
            "0.0431678, 0.0431265, 0.0431164, 0.0432306, 0.0434917, 0.043799, 0.0440265", \
            "0.05029, 0.0501827, 0.0500627, 0.0500144, 0.0501346, 0.0503876, 0.0506524", \
            "0.0688812, 0.0686716, 0.0683584, 0.0680363, 0.0678777, 0.0679204, 0.0680973" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0041517, 0.00418101, 0.00428062, 0.00449106, 0.00472165, 0.00485789, 0.00491843", \
            "0.00383581, 0.00386364, 0.00396143, 0.00417209, 0.00440632, 0.00454433, 0.00460407", \
            "0.00315074, 0.00317791, 0.00327276, 0.00347618, 0.00371048, 0.00385566, 0.00391705", \
            "0.00250977, 0.00253093, 0.00260783, 0.00277346, 0.00299399, 0.00316021, 0.00324117", \
            "0.00356464, 0.00352807, 0.00349876, 0.00352202, 0.00363231, 0.00377974, 0.0038852", \
            "0.00952121, 0.00941644, 0.00925569, 0.00907201, 0.00894442, 0.00892556, 0.00897596", \
            "0.0272965, 0.0271069, 0.0267986, 0.026357, 0.025847, 0.0254293, 0.0252028" \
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0379711, 0.0379754, 0.0380508, 0.0382713, 0.0386125, 0.0389043, 0.0390904", \
            "0.0375263, 0.0375271, 0.0376045, 0.0378246, 0.0381475, 0.0384388, 0.0386246", \
            "0.0369152, 0.0369048, 0.0369818, 0.0371985, 0.0375101, 0.0377988, 0.0379831", \
            "0.0362979, 0.0362954, 0.0363722, 0.0365907, 0.0368986, 0.0371833, 0.0373658", \
            "0.036549, 0.0365547, 0.0366198, 0.0368325, 0.0371365, 0.0374149, 0.0375942", \
            "0.0405576, 0.0405415, 0.0405829, 0.0407581, 0.0410452, 0.0413238, 0.0415118", \
            "0.0554737, 0.0554147, 0.0553782, 0.0554652, 0.055698, 0.0559656, 0.0561687" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0886458, 0.0885171, 0.088316, 0.0880829, 0.0879091, 0.0878526, 0.0878783", \
            "0.0884433, 0.0883134, 0.0881081, 0.087866, 0.0876913, 0.0876366, 0.0876657", \
            "0.0881192, 0.0879899, 0.0877822, 0.0875349, 0.087355, 0.0872987, 0.0873314", \
            "0.0873005, 0.0871695, 0.0869606, 0.086708, 0.0865203, 0.0864599, 0.0864928", \
            "0.0862098, 0.0860785, 0.0858659, 0.0855989, 0.0853882, 0.085315, 0.0853398", \
            "0.089305, 0.0891787, 0.0889737, 0.0887213, 0.0885278, 0.088468, 0.088502", \
            "0.104165, 0.104043, 0.103844, 0.103591, 0.10336, 0.103273, 0.103299" \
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
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0542069, 0.054192, 0.0542494, 0.0544707, 0.0548344, 0.0551504, 0.0553728", \
            "0.0538969, 0.0538827, 0.0539359, 0.0541459, 0.054498, 0.0548144, 0.0550366", \
            "0.0535844, 0.053564, 0.0536202, 0.0538172, 0.0541441, 0.0544619, 0.0546868", \
            "0.0537588, 0.0537262, 0.0537455, 0.0539074, 0.0542062, 0.0545378, 0.054786", \
            "0.0559666, 0.0558983, 0.0558359, 0.0558875, 0.0561058, 0.0564342, 0.0567167", \
            "0.0633943, 0.063268, 0.0631018, 0.0629914, 0.0630562, 0.0632994, 0.0635907", \
            "0.0829732, 0.0827528, 0.0824243, 0.0820737, 0.0818675, 0.0818799, 0.0820813" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "-0.000888078, -0.000853221, -0.000724463, -0.000455069, -0.000134826, 9.40846e-05, 0.000233688", \
            "-0.00173348, -0.00170277, -0.00158864, -0.001331, -0.00101199, -0.000783543, -0.000645461", \
            "-0.00325413, -0.00322335, -0.00311786, -0.00287163, -0.00255757, -0.00233029, -0.00219374", \
            "-0.00491671, -0.00489597, -0.0048083, -0.00459766, -0.00430781, -0.00407073, -0.00392296", \
            "-0.00489021, -0.00491226, -0.00490881, -0.0048169, -0.00461469, -0.00439243, -0.0042247", \
            "0.000427024, 0.00033215, 0.000200131, 8.12416e-05, 4.90932e-05, 0.000133954, 0.000262489", \
            "0.0187223, 0.0185407, 0.0182447, 0.017834, 0.0173795, 0.01705, 0.016917" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!B";
        sdf_cond : "!B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.334648, 0.345649, 0.366734, 0.405835, 0.479137, 0.625895, 0.945345", \
            "0.337089, 0.348073, 0.369169, 0.408308, 0.481583, 0.62832, 0.947827", \
            "0.34336, 0.354334, 0.375394, 0.414513, 0.487797, 0.634544, 0.953979", \
            "0.362387, 0.373398, 0.394471, 0.433568, 0.506849, 0.653588, 0.973017", \
            "0.411782, 0.422696, 0.443806, 0.482894, 0.556229, 0.703033, 1.02243", \
            "0.50412, 0.514941, 0.53597, 0.575122, 0.648779, 0.795849, 1.11547", \
            "0.659559, 0.670556, 0.692017, 0.731773, 0.806076, 0.953706, 1.27323" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.401177, 0.4119, 0.431595, 0.4663, 0.530097, 0.662425, 0.958948", \
            "0.402478, 0.413186, 0.432895, 0.46761, 0.531382, 0.663745, 0.960274", \
            "0.407866, 0.41857, 0.438297, 0.473025, 0.536813, 0.669212, 0.96602", \
            "0.423257, 0.43398, 0.45371, 0.488436, 0.552229, 0.684684, 0.981455", \
            "0.455785, 0.46647, 0.486228, 0.520971, 0.584744, 0.71721, 1.01393", \
            "0.500399, 0.51091, 0.530304, 0.564691, 0.628609, 0.76123, 1.058", \
            "0.553261, 0.563259, 0.581883, 0.615432, 0.678648, 0.810954, 1.10701" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0397044, 0.0480045, 0.0646576, 0.0993784, 0.175443, 0.350493, 0.760936", \
            "0.0397238, 0.0479391, 0.0646121, 0.0994042, 0.17544, 0.350436, 0.760822", \
            "0.0398376, 0.0480174, 0.0646213, 0.0994402, 0.175335, 0.350472, 0.761088", \
            "0.039772, 0.0480487, 0.0646839, 0.0994099, 0.175415, 0.350425, 0.761121", \
            "0.0398752, 0.0481652, 0.06482, 0.0995631, 0.175527, 0.350499, 0.761171", \
            "0.039373, 0.047662, 0.064575, 0.099675, 0.175916, 0.35084, 0.761669", \
            "0.040722, 0.049378, 0.06644, 0.101572, 0.17739, 0.351452, 0.762064" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0529009, 0.0615101, 0.0783109, 0.111467, 0.189729, 0.382453, 0.838158", \
            "0.0528921, 0.061441, 0.0783379, 0.111701, 0.189713, 0.382401, 0.838104", \
            "0.0528989, 0.0614401, 0.0781764, 0.111395, 0.189599, 0.383066, 0.838949", \
            "0.0528106, 0.0614231, 0.0782748, 0.111546, 0.189771, 0.382331, 0.839425", \
            "0.0532001, 0.0614472, 0.0783146, 0.111647, 0.189567, 0.382521, 0.839023", \
            "0.051482, 0.059913, 0.07677, 0.11082, 0.189478, 0.382449, 0.838474", \
            "0.048821, 0.057095, 0.073711, 0.108286, 0.187944, 0.382274, 0.837851" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "B";
        sdf_cond : "B";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.142364, 0.153124, 0.174056, 0.212765, 0.285078, 0.430627, 0.74917", \
            "0.144152, 0.154868, 0.175795, 0.214493, 0.286816, 0.432375, 0.750791", \
            "0.150506, 0.161173, 0.181972, 0.220548, 0.292879, 0.438493, 0.757001", \
            "0.169304, 0.17971, 0.200099, 0.238379, 0.310739, 0.456617, 0.7754", \
            "0.203129, 0.21392, 0.235352, 0.27509, 0.348449, 0.495036, 0.814045", \
            "0.248398, 0.259359, 0.28053, 0.3205, 0.396674, 0.549792, 0.871948", \
            "0.311728, 0.32435, 0.347937, 0.390652, 0.46961, 0.623425, 0.950345" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.133257, 0.141985, 0.158926, 0.190924, 0.253114, 0.385059, 0.681428", \
            "0.135617, 0.144337, 0.161289, 0.193285, 0.255502, 0.387359, 0.68382", \
            "0.141916, 0.150644, 0.167575, 0.199536, 0.261749, 0.39366, 0.68984", \
            "0.160717, 0.169414, 0.186246, 0.218039, 0.280246, 0.412276, 0.708608", \
            "0.202813, 0.211686, 0.22889, 0.261359, 0.323857, 0.455961, 0.752548", \
            "0.265184, 0.275089, 0.293838, 0.328132, 0.392972, 0.527361, 0.8247", \
            "0.356412, 0.368422, 0.39089, 0.430695, 0.501273, 0.640942, 0.943763" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0355693, 0.0437509, 0.060579, 0.0959321, 0.173006, 0.34888, 0.759996", \
            "0.035568, 0.0437444, 0.0605535, 0.0959038, 0.172852, 0.348876, 0.760101", \
            "0.0354446, 0.0436765, 0.0605496, 0.0958914, 0.172975, 0.348701, 0.759681", \
            "0.035116, 0.0434287, 0.0604591, 0.0959854, 0.172799, 0.348824, 0.759807", \
            "0.0387325, 0.047665, 0.0656145, 0.100484, 0.175338, 0.349416, 0.759994", \
            "0.0432108, 0.0517254, 0.0688576, 0.104859, 0.18332, 0.359924, 0.764667", \
            "0.056723, 0.065366, 0.082376, 0.116904, 0.19218, 0.365244, 0.775746" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0364106, 0.0446913, 0.0616594, 0.0981887, 0.181759, 0.379841, 0.837388", \
            "0.0363941, 0.0446505, 0.0616146, 0.098161, 0.181729, 0.379711, 0.837567", \
            "0.0363742, 0.0446122, 0.0616297, 0.0980994, 0.181804, 0.378939, 0.837158", \
            "0.0363133, 0.044554, 0.0615966, 0.0981825, 0.182095, 0.3794, 0.837573", \
            "0.0391254, 0.0475786, 0.0653217, 0.10135, 0.183621, 0.380221, 0.8377", \
            "0.0475028, 0.0562197, 0.073777, 0.109641, 0.190983, 0.384374, 0.839108", \
            "0.062566, 0.072789, 0.092153, 0.128932, 0.208115, 0.399071, 0.850156" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "!A";
        sdf_cond : "!A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.322345, 0.333088, 0.353858, 0.392516, 0.465216, 0.611234, 0.929877", \
            "0.325005, 0.335686, 0.356508, 0.395162, 0.467863, 0.613872, 0.932539", \
            "0.333176, 0.343833, 0.364595, 0.403261, 0.475947, 0.621934, 0.940702", \
            "0.355111, 0.365791, 0.386582, 0.42526, 0.497952, 0.643973, 0.962735", \
            "0.410078, 0.420775, 0.441577, 0.480233, 0.552928, 0.698965, 1.01771", \
            "0.514043, 0.524721, 0.545589, 0.584317, 0.657276, 0.803527, 1.12243", \
            "0.679199, 0.690236, 0.71149, 0.751012, 0.82494, 0.971909, 1.2904" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.436063, 0.446791, 0.466504, 0.501211, 0.565027, 0.697411, 0.993969", \
            "0.439679, 0.450369, 0.470084, 0.504809, 0.568624, 0.701019, 0.997855", \
            "0.447125, 0.457818, 0.477516, 0.51225, 0.576085, 0.708552, 1.00533", \
            "0.458814, 0.469501, 0.489234, 0.523946, 0.587776, 0.720229, 1.01699", \
            "0.478689, 0.489448, 0.509183, 0.543933, 0.607733, 0.740037, 1.03702", \
            "0.519671, 0.530214, 0.549669, 0.58424, 0.648148, 0.780682, 1.07758", \
            "0.580845, 0.590895, 0.609678, 0.643305, 0.706455, 0.838771, 1.13563" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0369619, 0.0451575, 0.0620087, 0.0971351, 0.173561, 0.349123, 0.760209", \
            "0.0369595, 0.0452376, 0.0619917, 0.0971718, 0.173609, 0.349048, 0.760167", \
            "0.0369147, 0.0451643, 0.0620104, 0.0970802, 0.17366, 0.349076, 0.75999", \
            "0.0369029, 0.0452034, 0.0620361, 0.0970881, 0.173631, 0.348913, 0.759897", \
            "0.0370071, 0.0452752, 0.062138, 0.097162, 0.173698, 0.348849, 0.760617", \
            "0.037726, 0.04604, 0.06288, 0.097875, 0.174154, 0.34941, 0.759905", \
            "0.040468, 0.048836, 0.065826, 0.100705, 0.176446, 0.349841, 0.76016" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0528512, 0.0614169, 0.0778934, 0.111626, 0.189516, 0.382978, 0.838735", \
            "0.0527612, 0.061373, 0.0781021, 0.111632, 0.189682, 0.383038, 0.839123", \
            "0.0527434, 0.0614555, 0.0780812, 0.111473, 0.189676, 0.382339, 0.839417", \
            "0.0528411, 0.0613582, 0.0779998, 0.111687, 0.189711, 0.383031, 0.839068", \
            "0.0528644, 0.0614757, 0.0783473, 0.111718, 0.189653, 0.38294, 0.839137", \
            "0.051311, 0.059976, 0.07694, 0.111037, 0.189619, 0.383112, 0.839143", \
            "0.049591, 0.057842, 0.074631, 0.108859, 0.188364, 0.38207, 0.839136" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "A";
        sdf_cond : "A";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.167384, 0.178237, 0.19936, 0.238478, 0.311654, 0.458198, 0.777314", \
            "0.169158, 0.180103, 0.201242, 0.240354, 0.31354, 0.460083, 0.779285", \
            "0.175651, 0.186555, 0.207679, 0.246742, 0.319926, 0.46649, 0.785725", \
            "0.194317, 0.20516, 0.226068, 0.26492, 0.338077, 0.484723, 0.804118", \
            "0.237113, 0.248301, 0.269315, 0.308223, 0.381452, 0.528415, 0.848066", \
            "0.298481, 0.309665, 0.331207, 0.371387, 0.447584, 0.599846, 0.921151", \
            "0.39485, 0.40753, 0.430909, 0.472773, 0.550359, 0.702827, 1.02927" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.147287, 0.156018, 0.172956, 0.204955, 0.267222, 0.399069, 0.695228", \
            "0.150399, 0.159119, 0.176064, 0.208062, 0.270305, 0.402222, 0.698344", \
            "0.156422, 0.165138, 0.182074, 0.214051, 0.276311, 0.408131, 0.704281", \
            "0.168876, 0.177546, 0.19442, 0.226259, 0.288493, 0.420396, 0.716638", \
            "0.196938, 0.205993, 0.223413, 0.255961, 0.318598, 0.450786, 0.747317", \
            "0.241256, 0.251505, 0.271054, 0.306709, 0.372845, 0.507446, 0.804434", \
            "0.29819, 0.310573, 0.333937, 0.375864, 0.449892, 0.592607, 0.896713" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0386414, 0.0469166, 0.0634794, 0.0983219, 0.174735, 0.349844, 0.761214", \
            "0.0386664, 0.0468569, 0.0634531, 0.0983122, 0.174603, 0.35019, 0.76079", \
            "0.0386703, 0.0468201, 0.0634994, 0.0983396, 0.174748, 0.350193, 0.760928", \
            "0.0384852, 0.0467733, 0.0634068, 0.098348, 0.174835, 0.350166, 0.761509", \
            "0.0415351, 0.0498126, 0.0662307, 0.100217, 0.175742, 0.350389, 0.761509", \
            "0.04577, 0.053966, 0.070929, 0.106275, 0.18384, 0.358166, 0.763108", \
            "0.057756, 0.065792, 0.081995, 0.115286, 0.189935, 0.363231, 0.774581" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901" \
          );
          values ( \
            "0.0364107, 0.044654, 0.0616223, 0.0981235, 0.182012, 0.378993, 0.836649", \
            "0.036406, 0.0446337, 0.0616164, 0.0981766, 0.181737, 0.378908, 0.837007", \
            "0.0364135, 0.0446308, 0.0616229, 0.0980906, 0.181793, 0.379151, 0.836439", \
            "0.0364203, 0.0446895, 0.0617302, 0.0981667, 0.181798, 0.379187, 0.836474", \
            "0.0392391, 0.0477542, 0.0650445, 0.100891, 0.183242, 0.380184, 0.837698", \
            "0.0475541, 0.0566478, 0.075109, 0.111586, 0.192047, 0.384465, 0.838046", \
            "0.063465, 0.073571, 0.094348, 0.133076, 0.213411, 0.403183, 0.849499" \
          );
        }
      }
    }
  }
}
