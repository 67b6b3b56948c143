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
      capacitance : 0.015592;
      direction : "input";
      fall_capacitance : 0.0155932;
      rise_capacitance : 0.0155907;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0151972;
      direction : "input";
      fall_capacitance : 0.0151788;
      rise_capacitance : 0.0152156;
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
            "0.0373755, 0.0374708, 0.0376054, 0.0376111, 0.0378987, 0.0381778, 0.0384078", \
            "0.0369169, 0.0370482, 0.0370533, 0.0371869, 0.0374477, 0.0377268, 0.0379574", \
            "0.0359986, 0.0362827, 0.0361659, 0.0364181, 0.0366544, 0.0368136, 0.0370535", \
            "0.034975, 0.0350763, 0.0350775, 0.0352051, 0.0354606, 0.0357379, 0.0359818", \
            "0.0345322, 0.0345956, 0.0345893, 0.0347049, 0.0349677, 0.0352551, 0.0354969", \
            "0.0377792, 0.0377817, 0.0377746, 0.0378927, 0.0381421, 0.0384693, 0.0387434", \
            "0.0510161, 0.0509551, 0.0509147, 0.0508694, 0.0510828, 0.0517332, 0.0520222" \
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
            "0.0798048, 0.0798489, 0.0797761, 0.0793638, 0.0791734, 0.0790784, 0.0790797", \
            "0.0794141, 0.0794995, 0.079288, 0.0790147, 0.0787952, 0.0787012, 0.0787079", \
            "0.0789264, 0.079166, 0.0788318, 0.0786795, 0.0784334, 0.0782222, 0.0782451", \
            "0.0785444, 0.0785802, 0.0783661, 0.078091, 0.0778659, 0.0777719, 0.0778027", \
            "0.078785, 0.0787796, 0.078562, 0.0782822, 0.0780487, 0.0779543, 0.0779809", \
            "0.0826031, 0.0825213, 0.0823174, 0.0820564, 0.08184, 0.0818135, 0.0818981", \
            "0.0962111, 0.0960931, 0.0959055, 0.0956581, 0.0954637, 0.0955322, 0.0955924" \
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
            "0.0384601, 0.0385109, 0.0386815, 0.0390018, 0.0393065, 0.0394905, 0.0395956", \
            "0.0379749, 0.0381667, 0.0383372, 0.0386482, 0.0389567, 0.0391449, 0.0392486", \
            "0.0377523, 0.0378301, 0.0379509, 0.0382407, 0.0385542, 0.0387446, 0.0388531", \
            "0.0378544, 0.0378976, 0.0380002, 0.0382392, 0.0385582, 0.0388079, 0.0389625", \
            "0.0401212, 0.0400882, 0.0400763, 0.0401893, 0.0404447, 0.0407393, 0.0409616", \
            "0.0472141, 0.0471048, 0.0469833, 0.0469345, 0.0470598, 0.0475086, 0.0477307", \
            "0.0657576, 0.0655578, 0.0652378, 0.0649171, 0.0647646, 0.0651289, 0.0650642" \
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
            "0.00416092, 0.00418602, 0.00428069, 0.00449466, 0.00472318, 0.00485196, 0.00490466", \
            "0.00383192, 0.00386445, 0.00396269, 0.00417236, 0.00440425, 0.0045393, 0.00459125", \
            "0.0031516, 0.00319029, 0.00327355, 0.00347637, 0.00371218, 0.00384866, 0.00390473", \
            "0.00250676, 0.00253113, 0.00260754, 0.00277344, 0.00299142, 0.00315291, 0.00322613", \
            "0.00356133, 0.00352725, 0.00349742, 0.00352058, 0.00362862, 0.00376893, 0.00386928", \
            "0.00951554, 0.00941094, 0.00925142, 0.00906798, 0.008939, 0.00890301, 0.00895349", \
            "0.0272839, 0.0270954, 0.0267875, 0.0263463, 0.0258361, 0.0253977, 0.025192" \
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
            "0.0378814, 0.0379836, 0.0380796, 0.0382944, 0.0386091, 0.0388796, 0.0390582", \
            "0.0374082, 0.0375361, 0.0376116, 0.0378275, 0.038142, 0.0384127, 0.0385915", \
            "0.0367575, 0.0369094, 0.0369683, 0.0372004, 0.0374982, 0.0377696, 0.037949", \
            "0.0361769, 0.0362857, 0.0363618, 0.0365761, 0.0368885, 0.0371573, 0.0373374", \
            "0.0364191, 0.0365009, 0.0365748, 0.0367873, 0.0370969, 0.0373705, 0.0375581", \
            "0.0404063, 0.0404253, 0.0404655, 0.0406426, 0.0409222, 0.041231, 0.0414552", \
            "0.0552533, 0.0551304, 0.0550925, 0.055181, 0.0554128, 0.0559104, 0.056151" \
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
            "0.0882366, 0.0883681, 0.0882049, 0.0879362, 0.0877391, 0.0876874, 0.0877455", \
            "0.0879988, 0.0881953, 0.087985, 0.0877153, 0.0875191, 0.0874707, 0.0875327", \
            "0.0876211, 0.087878, 0.0876259, 0.0873973, 0.0871621, 0.0871181, 0.0871895", \
            "0.0868752, 0.0870112, 0.0867987, 0.0865268, 0.0863251, 0.0862727, 0.0863517", \
            "0.0859333, 0.085954, 0.0857385, 0.0854594, 0.0852366, 0.0851694, 0.0852289", \
            "0.0892441, 0.0891466, 0.0889422, 0.0886814, 0.0884585, 0.0883986, 0.0884503", \
            "0.10413, 0.103984, 0.103788, 0.103533, 0.103305, 0.1033, 0.103316" \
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
            "0.0538998, 0.0539523, 0.0540074, 0.0542086, 0.0544912, 0.054855, 0.0551493", \
            "0.053041, 0.0536099, 0.0536667, 0.0538682, 0.0541536, 0.0545195, 0.0548187", \
            "0.0530786, 0.0533172, 0.0533671, 0.0535617, 0.0538446, 0.0541868, 0.0544748", \
            "0.0533047, 0.0534659, 0.0534932, 0.0536526, 0.0539274, 0.0542773, 0.0545767", \
            "0.0555326, 0.0555861, 0.0555211, 0.0555694, 0.0557791, 0.0561456, 0.0565265", \
            "0.0629535, 0.062885, 0.0627177, 0.0626088, 0.0626727, 0.063109, 0.0635162", \
            "0.0825097, 0.082286, 0.0819564, 0.0816056, 0.0814721, 0.0815505, 0.0819471" \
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
            "-0.000840763, -0.000771083, -0.000672146, -0.000461446, -0.000224315, -6.38915e-06, 0.000134065", \
            "-0.00190008, -0.00165345, -0.00155686, -0.00134521, -0.00110535, -0.000885728, -0.000746273", \
            "-0.0033477, -0.00317766, -0.00308286, -0.00287693, -0.00263736, -0.00242732, -0.00228611", \
            "-0.00499628, -0.00486592, -0.00478592, -0.00460729, -0.00437978, -0.00416486, -0.00402404", \
            "-0.00498318, -0.00493857, -0.00493965, -0.00486929, -0.00471668, -0.00451874, -0.00433264", \
            "0.000314753, 0.000249129, 0.000117336, -1.55306e-05, -7.62816e-05, -3.25129e-05, 0.000133429", \
            "0.0185723, 0.0183915, 0.0180957, 0.0176854, 0.0172463, 0.0168939, 0.016846" \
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
            "0.334561, 0.345583, 0.366713, 0.405843, 0.479138, 0.625894, 0.945269", \
            "0.337086, 0.348089, 0.369158, 0.408289, 0.481585, 0.628319, 0.947724", \
            "0.343317, 0.35432, 0.375384, 0.414514, 0.4878, 0.634546, 0.954021", \
            "0.362362, 0.373382, 0.394463, 0.43356, 0.506845, 0.653585, 0.973068", \
            "0.411729, 0.422702, 0.443762, 0.482879, 0.556226, 0.703035, 1.02254", \
            "0.504126, 0.515023, 0.53598, 0.575106, 0.648782, 0.795848, 1.1154", \
            "0.659528, 0.670595, 0.692004, 0.731753, 0.80607, 0.953742, 1.27323" \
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
            "0.400919, 0.411699, 0.43146, 0.466165, 0.529963, 0.662384, 0.958855", \
            "0.402286, 0.413013, 0.43273, 0.467469, 0.531254, 0.663682, 0.960343", \
            "0.40766, 0.418453, 0.438155, 0.47291, 0.53672, 0.669121, 0.965621", \
            "0.423137, 0.433871, 0.453607, 0.488328, 0.552149, 0.684568, 0.981214", \
            "0.455623, 0.466359, 0.486124, 0.520877, 0.584671, 0.71707, 1.0137", \
            "0.50028, 0.510777, 0.530188, 0.564586, 0.628419, 0.761043, 1.05802", \
            "0.553143, 0.563095, 0.581701, 0.615281, 0.678513, 0.810812, 1.10707" \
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
            "0.0398511, 0.0480262, 0.064611, 0.0994331, 0.175444, 0.350494, 0.761119", \
            "0.0397274, 0.0480445, 0.0646141, 0.0994353, 0.175444, 0.350414, 0.761107", \
            "0.0397456, 0.0479831, 0.0646603, 0.099381, 0.175401, 0.350487, 0.760911", \
            "0.039858, 0.0480617, 0.0646758, 0.0994091, 0.175393, 0.35042, 0.761001", \
            "0.0398372, 0.0482306, 0.0648256, 0.099585, 0.175528, 0.350493, 0.760937", \
            "0.0393671, 0.0477184, 0.0645476, 0.099624, 0.175963, 0.350836, 0.76098", \
            "0.0408009, 0.0494255, 0.0664472, 0.101475, 0.177405, 0.351304, 0.761823" \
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
            "0.0530049, 0.0613425, 0.0782782, 0.111584, 0.189434, 0.382306, 0.838257", \
            "0.0530028, 0.0613692, 0.0782737, 0.111762, 0.189719, 0.382769, 0.838778", \
            "0.0528804, 0.0613666, 0.0781856, 0.111506, 0.189623, 0.382291, 0.838096", \
            "0.0528855, 0.0613489, 0.0781231, 0.11175, 0.18974, 0.382775, 0.838862", \
            "0.0531333, 0.0616447, 0.0783845, 0.111934, 0.18984, 0.382153, 0.838546", \
            "0.0513639, 0.0601082, 0.0766717, 0.110751, 0.189497, 0.382363, 0.839226", \
            "0.0489636, 0.0571163, 0.073731, 0.108326, 0.187982, 0.382276, 0.837024" \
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
            "0.141923, 0.152614, 0.173432, 0.211905, 0.283991, 0.429308, 0.747245", \
            "0.143729, 0.15441, 0.175165, 0.213666, 0.285759, 0.43117, 0.7493", \
            "0.150157, 0.160838, 0.181419, 0.219788, 0.291883, 0.437301, 0.755666", \
            "0.16908, 0.17944, 0.199757, 0.237791, 0.309956, 0.455616, 0.774162", \
            "0.202947, 0.213802, 0.235131, 0.274801, 0.347989, 0.494371, 0.813183", \
            "0.248275, 0.259173, 0.280333, 0.320281, 0.396399, 0.549413, 0.871176", \
            "0.311617, 0.324095, 0.347742, 0.390461, 0.469375, 0.623216, 0.95003" \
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
            "0.133248, 0.141982, 0.158934, 0.190926, 0.253158, 0.38505, 0.681446", \
            "0.135616, 0.144343, 0.161286, 0.193278, 0.255525, 0.387406, 0.683393", \
            "0.141915, 0.150645, 0.167582, 0.199538, 0.261753, 0.393596, 0.689921", \
            "0.160716, 0.169414, 0.186248, 0.218041, 0.280232, 0.412254, 0.708727", \
            "0.202812, 0.211695, 0.228889, 0.261353, 0.323809, 0.455985, 0.752542", \
            "0.265197, 0.275088, 0.293833, 0.328129, 0.392988, 0.527395, 0.82473", \
            "0.356401, 0.368446, 0.390891, 0.430699, 0.501268, 0.640928, 0.943869" \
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
            "0.0351289, 0.0433245, 0.0601803, 0.0954762, 0.172515, 0.348627, 0.760521", \
            "0.0351433, 0.0433349, 0.0601291, 0.09549, 0.172573, 0.3486, 0.760418", \
            "0.0350823, 0.0432816, 0.0600814, 0.095448, 0.172589, 0.348579, 0.760492", \
            "0.0349025, 0.0431317, 0.0601513, 0.0955048, 0.172359, 0.348534, 0.760477", \
            "0.0387305, 0.0474882, 0.0654562, 0.100282, 0.175042, 0.349562, 0.760579", \
            "0.043224, 0.051653, 0.0688178, 0.10481, 0.183287, 0.359968, 0.765126", \
            "0.0566158, 0.0652674, 0.0822911, 0.116891, 0.192017, 0.365015, 0.775477" \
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
            "0.0363779, 0.0445998, 0.0616317, 0.098147, 0.182065, 0.379858, 0.837528", \
            "0.0363823, 0.0446086, 0.0616145, 0.0981416, 0.181741, 0.378925, 0.83604", \
            "0.0363736, 0.0446792, 0.0616522, 0.0980947, 0.181791, 0.378974, 0.836956", \
            "0.0363165, 0.0445076, 0.0616037, 0.0981873, 0.181969, 0.379865, 0.837696", \
            "0.0391275, 0.0476611, 0.0652981, 0.101346, 0.183399, 0.37957, 0.837711", \
            "0.0473867, 0.0562301, 0.0738038, 0.109645, 0.191046, 0.38501, 0.839355", \
            "0.0624502, 0.0723521, 0.0921481, 0.129034, 0.208054, 0.39848, 0.848984" \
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
            "0.32234, 0.333042, 0.35387, 0.392523, 0.46521, 0.611234, 0.929861", \
            "0.325006, 0.335701, 0.356498, 0.395159, 0.467855, 0.613855, 0.932592", \
            "0.333108, 0.343831, 0.364599, 0.403255, 0.475952, 0.621973, 0.940703", \
            "0.355131, 0.365791, 0.386608, 0.425265, 0.497953, 0.643972, 0.962735", \
            "0.41007, 0.420777, 0.441586, 0.480226, 0.552927, 0.698968, 1.01771", \
            "0.513984, 0.524725, 0.54559, 0.584334, 0.657283, 0.803543, 1.12237", \
            "0.679226, 0.690221, 0.711509, 0.751017, 0.824941, 0.97186, 1.29043" \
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
            "0.434868, 0.445979, 0.465755, 0.500483, 0.564353, 0.696911, 0.993823", \
            "0.438454, 0.449635, 0.469355, 0.504093, 0.56798, 0.70058, 0.997225", \
            "0.445624, 0.457006, 0.476637, 0.511441, 0.575264, 0.707925, 1.00464", \
            "0.457175, 0.468463, 0.488177, 0.522903, 0.586814, 0.71948, 1.01648", \
            "0.477518, 0.48856, 0.508296, 0.543034, 0.606872, 0.739522, 1.03658", \
            "0.519324, 0.529872, 0.549319, 0.583892, 0.647795, 0.780364, 1.07742", \
            "0.580764, 0.590836, 0.609625, 0.643239, 0.706412, 0.838798, 1.13554" \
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
            "0.0369112, 0.0452294, 0.0620202, 0.0970701, 0.173553, 0.349126, 0.760232", \
            "0.0369054, 0.0451643, 0.0620081, 0.097125, 0.173625, 0.349099, 0.760556", \
            "0.036947, 0.0451601, 0.0619901, 0.0971028, 0.173666, 0.348829, 0.759985", \
            "0.0369233, 0.0452033, 0.0620015, 0.0971302, 0.173641, 0.348779, 0.759897", \
            "0.0370143, 0.0452735, 0.0620603, 0.0971543, 0.173645, 0.348848, 0.759989", \
            "0.0377155, 0.0460221, 0.0628502, 0.097876, 0.174304, 0.349373, 0.759937", \
            "0.0403633, 0.0488962, 0.0658629, 0.100702, 0.176443, 0.349848, 0.759618" \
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
            "0.052886, 0.0613504, 0.078081, 0.111656, 0.189653, 0.382509, 0.838946", \
            "0.0528993, 0.0613043, 0.0781548, 0.111524, 0.189695, 0.382286, 0.837934", \
            "0.0529487, 0.0614259, 0.0780908, 0.111562, 0.189703, 0.382276, 0.837971", \
            "0.0529696, 0.0614977, 0.0779962, 0.111526, 0.189534, 0.382278, 0.838845", \
            "0.0531199, 0.061621, 0.0783169, 0.111722, 0.189797, 0.382528, 0.838845", \
            "0.0513126, 0.0600681, 0.0771608, 0.110934, 0.189634, 0.382208, 0.83919", \
            "0.0495917, 0.0577013, 0.0746009, 0.108776, 0.188478, 0.381865, 0.838628" \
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
            "0.167261, 0.178212, 0.199368, 0.238456, 0.311621, 0.458079, 0.776848", \
            "0.169127, 0.180142, 0.201243, 0.24033, 0.313508, 0.459946, 0.778667", \
            "0.175618, 0.186556, 0.207652, 0.246716, 0.319886, 0.46643, 0.785502", \
            "0.194266, 0.20516, 0.226016, 0.264892, 0.33802, 0.484688, 0.803987", \
            "0.237072, 0.248277, 0.269267, 0.308161, 0.381427, 0.528358, 0.847807", \
            "0.298336, 0.309666, 0.331176, 0.371397, 0.447538, 0.599772, 0.920915", \
            "0.394869, 0.407663, 0.430918, 0.472774, 0.550362, 0.702831, 1.02932" \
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
            "0.147291, 0.156018, 0.172954, 0.204955, 0.267224, 0.399007, 0.69527", \
            "0.150399, 0.159119, 0.176065, 0.208066, 0.270304, 0.402151, 0.698619", \
            "0.156424, 0.165146, 0.182074, 0.214055, 0.276323, 0.408219, 0.704447", \
            "0.168858, 0.177554, 0.194418, 0.226285, 0.288491, 0.420456, 0.716599", \
            "0.196939, 0.205994, 0.223414, 0.25597, 0.318629, 0.450791, 0.747323", \
            "0.241268, 0.251509, 0.271056, 0.306708, 0.37287, 0.507439, 0.804218", \
            "0.29817, 0.310576, 0.333943, 0.375863, 0.449913, 0.592608, 0.896896" \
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
            "0.0386796, 0.0468591, 0.0634778, 0.0983224, 0.174745, 0.350143, 0.760786", \
            "0.0386855, 0.0468236, 0.0634723, 0.0982961, 0.174659, 0.350034, 0.761232", \
            "0.0386843, 0.046835, 0.0634415, 0.0983382, 0.174701, 0.349823, 0.761131", \
            "0.0383751, 0.0466641, 0.0634498, 0.0983431, 0.174715, 0.350089, 0.760771", \
            "0.0414547, 0.0497454, 0.0662021, 0.100181, 0.175753, 0.350228, 0.761581", \
            "0.0457083, 0.0539867, 0.070847, 0.106301, 0.183834, 0.358471, 0.763571", \
            "0.0573618, 0.0656454, 0.0817787, 0.115428, 0.189936, 0.363392, 0.774164" \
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
            "0.0364135, 0.0446601, 0.0616161, 0.0981759, 0.182034, 0.37931, 0.8368", \
            "0.0363296, 0.0446341, 0.0616107, 0.0981936, 0.181759, 0.378909, 0.837499", \
            "0.0363415, 0.0446514, 0.0616155, 0.0980904, 0.181756, 0.378939, 0.836971", \
            "0.0363299, 0.044626, 0.0617375, 0.0981752, 0.181851, 0.379017, 0.836303", \
            "0.0392229, 0.0477548, 0.0650688, 0.100886, 0.183405, 0.380175, 0.837698", \
            "0.0472314, 0.0567907, 0.0750011, 0.111454, 0.192125, 0.384554, 0.837665", \
            "0.0634069, 0.0735066, 0.094334, 0.133068, 0.213855, 0.40318, 0.849906" \
          );
        }
      }
    }
  }
}
