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
  cell ("adx_nor3_1") {
    area : 37.536;
    cell_leakage_power : 19.0799;
    leakage_power () {
      value : 0.0506779;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 39.2494;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 40.2878;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 7.09789;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 47.6954;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 7.33586;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 7.33238;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 3.58962;
      when : "A&B&C";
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
      capacitance : 0.00920512;
      direction : "input";
      fall_capacitance : 0.00941644;
      max_transition : 5.0;
      rise_capacitance : 0.00899381;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00927894;
      direction : "input";
      fall_capacitance : 0.00953262;
      max_transition : 5.0;
      rise_capacitance : 0.00902525;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.0100627;
      direction : "input";
      fall_capacitance : 0.0103116;
      max_transition : 5.0;
      rise_capacitance : 0.00981375;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      max_capacitance : 0.106059;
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "-0.0056216, -0.00546821, -0.00521355, -0.00490694, -0.00459883, -0.00445299, -0.00436195", \
            "-0.00616306, -0.00591104, -0.00557966, -0.00508075, -0.00461086, -0.00428533, -0.00408616", \
            "-0.00707682, -0.00686403, -0.00646742, -0.00574674, -0.00488648, -0.00412115, -0.00365568", \
            "-0.00788446, -0.00774483, -0.00744784, -0.00679739, -0.00572941, -0.00449938, -0.00353291", \
            "-0.0070264, -0.00707984, -0.0071232, -0.00683904, -0.00653997, -0.00544789, -0.00412166", \
            "0.000376664, 0.000630117, 7.04622e-05, -0.00105457, -0.00216549, -0.00315128, -0.00323122", \
            "0.0276098, 0.0270912, 0.0261245, 0.0241723, 0.0201026, 0.0148096, 0.00835875" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0305032, 0.0303725, 0.0303812, 0.030462, 0.0303006, 0.0296671, 0.0256179", \
            "0.0280114, 0.0303291, 0.0303518, 0.0304338, 0.0303099, 0.0296915, 0.0256051", \
            "0.0294446, 0.0301811, 0.030211, 0.0303156, 0.0301996, 0.0295787, 0.0253786", \
            "0.0300906, 0.0303978, 0.0303163, 0.0303419, 0.0300512, 0.0293104, 0.0262837", \
            "0.0326791, 0.0314057, 0.0307849, 0.0323582, 0.0299213, 0.0287293, 0.0251472", \
            "0.0415407, 0.0369968, 0.0364777, 0.0397392, 0.038774, 0.0365378, 0.0342548", \
            "0.0682622, 0.068693, 0.0692782, 0.0662111, 0.0599429, 0.0585747, 0.0509764" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.00171269, 0.00185979, 0.00185965, 0.00179949, 0.00188186, 0.00195968, 0.00212155", \
            "0.00111227, 0.00145411, 0.00146991, 0.00154983, 0.00159092, 0.00170808, 0.00191246", \
            "0.000274752, 0.000646142, 0.000713621, 0.000888446, 0.00109346, 0.00137092, 0.00168038", \
            "-0.000758704, -0.000491214, -0.000383147, -8.92448e-05, 0.000336262, 0.000901178, 0.00140245", \
            "-0.000804701, -0.000808339, -0.000811221, -0.000797096, -0.00035405, 0.000185936, 0.000932638", \
            "0.00608245, 0.00582931, 0.00554934, 0.00518523, 0.00430058, 0.00331621, 0.0026205", \
            "0.0344342, 0.0289765, 0.0337189, 0.0319168, 0.0284861, 0.0238243, 0.0167477" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0426278, 0.042457, 0.0424532, 0.0424828, 0.0424854, 0.0422346, 0.0414498", \
            "0.0413407, 0.0424499, 0.0424731, 0.0425347, 0.0424665, 0.0423254, 0.0415368", \
            "0.0408728, 0.0423019, 0.0423356, 0.0424349, 0.0424109, 0.0422977, 0.041562", \
            "0.0413448, 0.0420585, 0.0420689, 0.0421744, 0.0421431, 0.0420637, 0.0412745", \
            "0.0432193, 0.0430865, 0.0427436, 0.0417475, 0.0420522, 0.0410544, 0.0400506", \
            "0.0528376, 0.0523486, 0.0518826, 0.0513343, 0.049761, 0.0477034, 0.0457017", \
            "0.0819136, 0.0766608, 0.0824836, 0.0799311, 0.0740636, 0.0720218, 0.0639051" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0078491, 0.00849525, 0.00849146, 0.00860227, 0.00867358, 0.0089243, 0.00919285", \
            "0.00643544, 0.00768302, 0.00767806, 0.00778165, 0.00785958, 0.00810954, 0.00847965", \
            "0.00517126, 0.00639584, 0.00657192, 0.0067132, 0.00682475, 0.0071207, 0.0074411", \
            "0.00453597, 0.00535434, 0.0055657, 0.00557248, 0.0059056, 0.00630902, 0.00673523", \
            "0.00502717, 0.00499027, 0.00490342, 0.00528014, 0.00540982, 0.00592026, 0.00639046", \
            "0.014266, 0.0130075, 0.0125396, 0.012731, 0.0120545, 0.0107535, 0.00966774", \
            "0.0511522, 0.0508621, 0.0501334, 0.0484736, 0.0449898, 0.0376869, 0.0308731" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0544441, 0.054838, 0.0548528, 0.0548636, 0.0550059, 0.0551838, 0.0548792", \
            "0.0525519, 0.0548379, 0.0548889, 0.0550228, 0.0550854, 0.0550955, 0.054932", \
            "0.0519613, 0.0545707, 0.0547723, 0.0549824, 0.055118, 0.0552394, 0.0549312", \
            "0.0529385, 0.054073, 0.0542451, 0.0542916, 0.0545659, 0.0547532, 0.0547176", \
            "0.0550487, 0.0549239, 0.0545896, 0.0546006, 0.0539238, 0.0539955, 0.0540485", \
            "0.065982, 0.0615802, 0.0608742, 0.0643887, 0.0626958, 0.0602472, 0.0584607", \
            "0.104449, 0.10474, 0.103979, 0.10228, 0.0988005, 0.0889385, 0.0840344" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.182864, 0.19438, 0.221468, 0.284376, 0.431615, 0.785312, 1.64581", \
            "0.185701, 0.197439, 0.225229, 0.289602, 0.438905, 0.794452, 1.65602", \
            "0.196295, 0.208264, 0.236609, 0.303121, 0.456522, 0.816416, 1.68085", \
            "0.241346, 0.252608, 0.279993, 0.345802, 0.501289, 0.866102, 1.73534", \
            "0.374999, 0.389374, 0.422334, 0.493727, 0.64451, 1.00727, 1.87975", \
            "0.640907, 0.66301, 0.713698, 0.823131, 1.04262, 1.45198, 2.30851", \
            "1.23142, 1.26538, 1.34298, 1.51124, 1.84686, 2.47082, 3.5801" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.0878885, 0.0961298, 0.114843, 0.162726, 0.283075, 0.573362, 1.25665", \
            "0.0909858, 0.0990755, 0.11782, 0.166055, 0.286657, 0.576916, 1.25991", \
            "0.105484, 0.112278, 0.130683, 0.177891, 0.298486, 0.588759, 1.27072", \
            "0.138819, 0.148283, 0.169976, 0.215246, 0.33187, 0.620496, 1.31061", \
            "0.160569, 0.174727, 0.207396, 0.278977, 0.422348, 0.707569, 1.38994", \
            "0.123761, 0.145249, 0.194397, 0.30077, 0.516468, 0.931155, 1.69565", \
            "-0.142024, -0.10863, -0.0326871, 0.131358, 0.457892, 1.0681, 2.18362" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.130196, 0.143108, 0.175062, 0.252726, 0.44282, 0.907272, 2.04145", \
            "0.130036, 0.142962, 0.175038, 0.252793, 0.442869, 0.90727, 2.04148", \
            "0.130283, 0.143287, 0.174913, 0.252732, 0.442746, 0.907274, 2.04148", \
            "0.130064, 0.14289, 0.174651, 0.252812, 0.44287, 0.907197, 2.04147", \
            "0.195327, 0.206186, 0.23097, 0.289543, 0.453669, 0.907231, 2.04149", \
            "0.373602, 0.389839, 0.42694, 0.506816, 0.668333, 1.01818, 2.04713", \
            "0.769654, 0.796019, 0.857855, 0.983537, 1.22768, 1.6758, 2.52292" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.179661, 0.193813, 0.226737, 0.306131, 0.492313, 0.931009, 1.98841", \
            "0.177934, 0.192171, 0.225462, 0.305324, 0.492112, 0.931026, 1.98842", \
            "0.172892, 0.186806, 0.220822, 0.301705, 0.490299, 0.930812, 1.98839", \
            "0.201418, 0.212321, 0.239399, 0.308265, 0.484121, 0.929281, 1.98842", \
            "0.265316, 0.281303, 0.319705, 0.406749, 0.55238, 0.942944, 1.98737", \
            "0.425009, 0.443463, 0.484995, 0.578555, 0.780641, 1.18713, 2.08068", \
            "0.804602, 0.83317, 0.897898, 1.03135, 1.29608, 1.80948, 2.82052" \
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.231397, 0.239212, 0.258218, 0.30362, 0.41133, 0.668391, 1.28889", \
            "0.236857, 0.24472, 0.263801, 0.309334, 0.417196, 0.674396, 1.29496", \
            "0.252828, 0.260839, 0.280239, 0.326325, 0.435101, 0.693147, 1.31426", \
            "0.299363, 0.30748, 0.327201, 0.374118, 0.484369, 0.744519, 1.36744", \
            "0.449118, 0.458013, 0.479057, 0.52652, 0.635016, 0.895034, 1.51923", \
            "0.756145, 0.770118, 0.80267, 0.876867, 1.03493, 1.3457, 1.96604", \
            "1.37245, 1.39371, 1.44323, 1.55762, 1.80203, 2.28633, 3.17847" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.174702, 0.184327, 0.205481, 0.25683, 0.378911, 0.672928, 1.38437", \
            "0.176381, 0.187675, 0.209065, 0.260538, 0.382639, 0.677079, 1.38858", \
            "0.187626, 0.198858, 0.220643, 0.272399, 0.394947, 0.689918, 1.40145", \
            "0.211056, 0.222751, 0.245499, 0.298306, 0.421756, 0.71724, 1.42895", \
            "0.222735, 0.235938, 0.266223, 0.334537, 0.482133, 0.782542, 1.48944", \
            "0.202876, 0.220703, 0.262216, 0.354456, 0.547838, 0.936527, 1.7027", \
            "0.0206456, 0.0467855, 0.1077, 0.242636, 0.520771, 1.05709, 2.07291" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.191767, 0.201666, 0.225573, 0.283898, 0.424451, 0.766306, 1.5999", \
            "0.191717, 0.201658, 0.225542, 0.28388, 0.424434, 0.766312, 1.5999", \
            "0.191772, 0.201348, 0.225785, 0.283964, 0.424568, 0.766246, 1.5999", \
            "0.191371, 0.20138, 0.225333, 0.283775, 0.424555, 0.766345, 1.59993", \
            "0.238992, 0.246568, 0.265826, 0.313682, 0.437239, 0.766201, 1.59992", \
            "0.43554, 0.447064, 0.473447, 0.532158, 0.654237, 0.9099, 1.62901", \
            "0.856185, 0.874773, 0.919835, 1.013, 1.20243, 1.55828, 2.21847" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.209815, 0.221803, 0.250826, 0.32223, 0.498853, 0.931678, 1.98841", \
            "0.209924, 0.221809, 0.25076, 0.3222, 0.498831, 0.931692, 1.9884", \
            "0.210236, 0.221919, 0.25086, 0.322451, 0.498796, 0.931671, 1.98843", \
            "0.230594, 0.239621, 0.265481, 0.330866, 0.50098, 0.93186, 1.98842", \
            "0.330412, 0.340925, 0.366777, 0.422873, 0.561737, 0.953363, 1.98852", \
            "0.524309, 0.53567, 0.563256, 0.631505, 0.795477, 1.16653, 2.07822", \
            "0.962087, 0.97669, 1.01348, 1.09995, 1.29794, 1.73869, 2.7004" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.192006, 0.198412, 0.213971, 0.250313, 0.333409, 0.523363, 0.966543", \
            "0.195162, 0.201512, 0.217107, 0.253464, 0.336546, 0.526498, 0.969716", \
            "0.209723, 0.216427, 0.231837, 0.268161, 0.351441, 0.541509, 0.984717", \
            "0.258862, 0.265211, 0.280751, 0.317143, 0.400476, 0.590888, 1.03446", \
            "0.410165, 0.4173, 0.434169, 0.472232, 0.55293, 0.740332, 1.18325", \
            "0.682254, 0.693383, 0.719279, 0.778577, 0.905734, 1.15729, 1.62173", \
            "1.17973, 1.196, 1.23466, 1.3241, 1.51855, 1.91178, 2.64571" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.214463, 0.227633, 0.249147, 0.30111, 0.423268, 0.718739, 1.43509", \
            "0.212165, 0.231756, 0.253384, 0.305937, 0.428591, 0.72443, 1.44102", \
            "0.22435, 0.244339, 0.267448, 0.320118, 0.443711, 0.740359, 1.4574", \
            "0.254141, 0.270272, 0.293997, 0.346502, 0.471957, 0.770108, 1.48873", \
            "0.273842, 0.285576, 0.31404, 0.380128, 0.519866, 0.821286, 1.54059", \
            "0.266124, 0.280917, 0.316759, 0.397546, 0.569621, 0.929963, 1.67974", \
            "0.162914, 0.184373, 0.235002, 0.348059, 0.584169, 1.0479, 1.96129" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.194746, 0.201881, 0.219578, 0.261422, 0.360944, 0.598783, 1.17352", \
            "0.194215, 0.201098, 0.219024, 0.260976, 0.36063, 0.598708, 1.17353", \
            "0.192538, 0.200038, 0.217526, 0.259952, 0.360304, 0.598666, 1.17349", \
            "0.186234, 0.19332, 0.211927, 0.255198, 0.35834, 0.5982, 1.17343", \
            "0.249498, 0.255577, 0.268206, 0.300426, 0.383654, 0.601764, 1.17326", \
            "0.461298, 0.470483, 0.491153, 0.536303, 0.629298, 0.810576, 1.25835", \
            "0.928287, 0.942904, 0.976763, 1.05038, 1.19752, 1.47175, 1.9727" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "0.210414, 0.222004, 0.250941, 0.322478, 0.498876, 0.931613, 1.98841", \
            "0.211458, 0.222382, 0.251166, 0.322571, 0.498896, 0.931643, 1.98845", \
            "0.212798, 0.223157, 0.251791, 0.322751, 0.498946, 0.931692, 1.98844", \
            "0.225243, 0.233174, 0.259352, 0.327044, 0.500124, 0.931757, 1.98844", \
            "0.314606, 0.323526, 0.345212, 0.397146, 0.543876, 0.944487, 1.98848", \
            "0.510601, 0.52034, 0.543309, 0.601767, 0.752276, 1.12003, 2.06132", \
            "0.967946, 0.978508, 1.00484, 1.0713, 1.23649, 1.63493, 2.58166" \
          );
        }
      }
    }
  }
}
