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
  cell ("adx_nor2_1") {
    area : 18.768;
    cell_leakage_power : 15.922;
    leakage_power () {
      value : 0.0377126;
      when : "!A&!B";
    }
    leakage_power () {
      value : 26.9013;
      when : "!A&B";
    }
    leakage_power () {
      value : 31.8592;
      when : "A&!B";
    }
    leakage_power () {
      value : 4.88981;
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
      capacitance : 0.00686459;
      direction : "input";
      fall_capacitance : 0.00706887;
      max_transition : 5.0;
      rise_capacitance : 0.00666031;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00749865;
      direction : "input";
      fall_capacitance : 0.00772381;
      max_transition : 5.0;
      rise_capacitance : 0.0072735;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B)";
      max_capacitance : 0.175486;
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "-0.00406829, -0.00393712, -0.00370293, -0.00349203, -0.00336035, -0.00328146, -0.00318686", \
            "-0.00452584, -0.00434024, -0.00399994, -0.00363338, -0.00333402, -0.00317522, -0.0029917", \
            "-0.00547179, -0.00523936, -0.00478874, -0.00410437, -0.00347506, -0.00309181, -0.00281872", \
            "-0.00578774, -0.00570616, -0.00546243, -0.00484267, -0.0039749, -0.0032564, -0.0027935", \
            "-0.00412666, -0.00403312, -0.00424398, -0.00445392, -0.00416155, -0.00359406, -0.00295046", \
            "0.00445851, 0.00388682, 0.0031309, 0.00171434, -0.000169741, -0.00160096, -0.00199386", \
            "0.0310643, 0.0304038, 0.0290125, 0.0260262, 0.0206339, 0.0133108, 0.00637074" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0191547, 0.0189153, 0.0189929, 0.0190511, 0.019011, 0.0186356, 0.0171346", \
            "0.0185791, 0.0187632, 0.0188884, 0.0189772, 0.0190482, 0.0187056, 0.0171531", \
            "0.0183271, 0.0185462, 0.0186538, 0.0188133, 0.0189592, 0.0186533, 0.0171151", \
            "0.0189017, 0.0188422, 0.0186812, 0.0187055, 0.0185295, 0.0180483, 0.0163093", \
            "0.0216453, 0.0195908, 0.0187694, 0.0207642, 0.0201462, 0.0175907, 0.0157609", \
            "0.0294357, 0.0306723, 0.0300346, 0.0287272, 0.0265249, 0.0237475, 0.0216358", \
            "0.0558052, 0.0570119, 0.0560314, 0.0538458, 0.0495754, 0.0434802, 0.0343497" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.000914798, 0.000914718, 0.000926539, 0.00096596, 0.00102381, 0.00113475, 0.00131055", \
            "7.78398e-05, 0.000300245, 0.000312224, 0.000388283, 0.000482859, 0.0005998, 0.000929782", \
            "-0.000905526, -0.000608562, -0.000532198, -0.000363106, -0.000173245, 3.24238e-05, 0.00019317", \
            "-0.00131816, -0.00116783, -0.00109954, -0.000875565, -0.000598627, -0.000269963, 1.44434e-05", \
            "0.000225035, 0.000272293, 0.000132909, 2.32518e-05, -7.2543e-05, -0.000200251, 1.96616e-06", \
            "0.00975083, 0.00972123, 0.00913226, 0.00788762, 0.00582165, 0.00355358, 0.0020876", \
            "0.0425126, 0.0420968, 0.0409598, 0.0383235, 0.0330325, 0.0246466, 0.0156539" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0278363, 0.0275972, 0.0276572, 0.0277558, 0.0277315, 0.0276949, 0.0275682", \
            "0.0269359, 0.0272954, 0.0274614, 0.0276549, 0.0277293, 0.027668, 0.0276147", \
            "0.0265301, 0.0270088, 0.0271684, 0.0274434, 0.0276209, 0.027657, 0.027468", \
            "0.0266623, 0.0267744, 0.0268094, 0.0269868, 0.0271594, 0.0273361, 0.0274607", \
            "0.0291157, 0.0290091, 0.0287829, 0.028393, 0.0280218, 0.0268794, 0.0272644", \
            "0.0401499, 0.039783, 0.0391546, 0.0378501, 0.0356264, 0.0325857, 0.0304996", \
            "0.072147, 0.0731742, 0.072154, 0.069843, 0.0652593, 0.0572599, 0.0483464" \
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
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0849972, 0.0944826, 0.117845, 0.17698, 0.330677, 0.736807, 1.81436", \
            "0.0893535, 0.0990686, 0.123154, 0.183502, 0.338364, 0.745153, 1.82257", \
            "0.104231, 0.113599, 0.138568, 0.200962, 0.358162, 0.766578, 1.84469", \
            "0.150789, 0.162149, 0.18866, 0.250701, 0.409732, 0.820491, 1.9005", \
            "0.233201, 0.251815, 0.295238, 0.387252, 0.562876, 0.973087, 2.05435", \
            "0.384985, 0.414611, 0.483834, 0.631067, 0.914381, 1.42193, 2.49616", \
            "0.705618, 0.750886, 0.857438, 1.08663, 1.53452, 2.34921, 3.76753" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.075711, 0.0850262, 0.111095, 0.179342, 0.358077, 0.829137, 2.07211", \
            "0.0770807, 0.0874447, 0.113418, 0.1826, 0.361823, 0.833064, 2.07574", \
            "0.0896981, 0.0992748, 0.125682, 0.194384, 0.374288, 0.845889, 2.08843", \
            "0.116172, 0.130166, 0.162582, 0.232592, 0.410982, 0.880036, 2.11999", \
            "0.137809, 0.158172, 0.206636, 0.313318, 0.524981, 0.984652, 2.22101", \
            "0.1371, 0.16724, 0.238289, 0.392803, 0.708506, 1.31113, 2.56108", \
            "0.0252585, 0.0717397, 0.180965, 0.414618, 0.877117, 1.76723, 3.43359" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0566806, 0.0669006, 0.0956833, 0.172853, 0.378117, 0.923528, 2.37258", \
            "0.0566241, 0.0668305, 0.0957049, 0.172916, 0.37809, 0.923487, 2.3726", \
            "0.0554757, 0.067044, 0.0957805, 0.172589, 0.378118, 0.923507, 2.37258", \
            "0.0741119, 0.0816775, 0.104786, 0.174354, 0.37798, 0.923557, 2.37257", \
            "0.140304, 0.15266, 0.182797, 0.247059, 0.405354, 0.923544, 2.37259", \
            "0.285837, 0.306978, 0.355193, 0.454789, 0.646274, 1.05167, 2.37434", \
            "0.614068, 0.650072, 0.732186, 0.898443, 1.20217, 1.74477, 2.81704" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.102035, 0.116948, 0.155521, 0.256923, 0.5238, 1.23104, 3.10878", \
            "0.101446, 0.116473, 0.15506, 0.256829, 0.523802, 1.23106, 3.10881", \
            "0.100962, 0.114335, 0.153743, 0.25614, 0.523718, 1.23104, 3.10881", \
            "0.139515, 0.149314, 0.177835, 0.263873, 0.523224, 1.23103, 3.10878", \
            "0.18628, 0.206462, 0.255284, 0.361763, 0.574359, 1.23206, 3.1088", \
            "0.316248, 0.342219, 0.403711, 0.542236, 0.834302, 1.41713, 3.12034", \
            "0.60867, 0.648835, 0.743087, 0.941139, 1.33678, 2.13476, 3.70278" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.100796, 0.107982, 0.125215, 0.169036, 0.279635, 0.5658, 1.3193", \
            "0.104691, 0.111796, 0.129184, 0.173122, 0.283766, 0.569971, 1.32334", \
            "0.120466, 0.127256, 0.145031, 0.189352, 0.300513, 0.587019, 1.34012", \
            "0.171653, 0.178938, 0.19644, 0.240202, 0.351793, 0.638842, 1.39267", \
            "0.269241, 0.28082, 0.309031, 0.373021, 0.503974, 0.789719, 1.54286", \
            "0.421845, 0.43982, 0.484382, 0.587071, 0.801295, 1.20598, 1.97558", \
            "0.688223, 0.715213, 0.782462, 0.94004, 1.27629, 1.92902, 3.0999" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.120355, 0.12972, 0.15634, 0.224593, 0.40379, 0.877275, 2.1325", \
            "0.121753, 0.132676, 0.160097, 0.229279, 0.409162, 0.883024, 2.13788", \
            "0.133692, 0.146415, 0.173135, 0.24338, 0.424351, 0.89907, 2.15473", \
            "0.158512, 0.172365, 0.202802, 0.273883, 0.455423, 0.931557, 2.18838", \
            "0.179261, 0.196676, 0.238336, 0.333746, 0.53922, 1.01141, 2.26742", \
            "0.208881, 0.232649, 0.28995, 0.417978, 0.688777, 1.25232, 2.50522", \
            "0.202883, 0.238175, 0.323468, 0.512711, 0.89724, 1.65378, 3.18471" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.0842095, 0.0916011, 0.112189, 0.165907, 0.307831, 0.683167, 1.67983", \
            "0.0841913, 0.0913153, 0.112302, 0.165802, 0.30782, 0.683183, 1.67989", \
            "0.0832108, 0.0910741, 0.111782, 0.165756, 0.307743, 0.683267, 1.67989", \
            "0.0954369, 0.101878, 0.119626, 0.168518, 0.307625, 0.683257, 1.67986", \
            "0.172936, 0.180993, 0.201821, 0.248499, 0.353546, 0.687292, 1.67982", \
            "0.33835, 0.353031, 0.387301, 0.460955, 0.606277, 0.88797, 1.71589", \
            "0.709881, 0.735308, 0.794358, 0.919805, 1.15691, 1.58227, 2.36735" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00132795, 0.00352691, 0.00936712, 0.0248782, 0.066074, 0.175486" \
          );
          values ( \
            "0.104656, 0.11893, 0.156947, 0.257034, 0.523785, 1.23103, 3.10878", \
            "0.104885, 0.118964, 0.157006, 0.25709, 0.523783, 1.23104, 3.1088", \
            "0.106798, 0.120495, 0.157047, 0.257368, 0.523808, 1.23104, 3.10879", \
            "0.134333, 0.14394, 0.174289, 0.263656, 0.523916, 1.23107, 3.10879", \
            "0.219369, 0.231255, 0.26397, 0.347382, 0.565668, 1.23333, 3.10879", \
            "0.379191, 0.393273, 0.431935, 0.533793, 0.784981, 1.3792, 3.125", \
            "0.721846, 0.741335, 0.793555, 0.925953, 1.2365, 1.95142, 3.56853" \
          );
        }
      }
    }
  }
}
