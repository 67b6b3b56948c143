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
  cell ("adx_nor3_1") {
    area : 37.536;
    cell_footprint : "adx_nor3";
    cell_leakage_power : 19.0799;
    leakage_power () {
      value : 0.0506782;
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
      value : 3.58963;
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
      capacitance : 0.00929612;
      direction : "input";
      fall_capacitance : 0.00929603;
      rise_capacitance : 0.0092962;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00939197;
      direction : "input";
      fall_capacitance : 0.0093919;
      rise_capacitance : 0.00939203;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.0101802;
      direction : "input";
      fall_capacitance : 0.0101801;
      rise_capacitance : 0.0101803;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C)";
      max_capacitance : 0.0760507;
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
            "0.0005, 0.00122105, 0.00298191, 0.00728212, 0.0177836, 0.0434293, 0.106059" \
          );
          values ( \
            "-0.0059268, -0.00578027, -0.00551032, -0.00516645, -0.00491122, -0.00478488, -0.00475617", \
            "-0.00629802, -0.00612179, -0.00577638, -0.00526781, -0.00478243, -0.00446271, -0.00432375", \
            "-0.007101, -0.00691292, -0.00651372, -0.00581647, -0.00495069, -0.00423179, -0.00382677", \
            "-0.00790548, -0.00777687, -0.00747751, -0.00684569, -0.005777, -0.00458591, -0.00372218", \
            "-0.00708012, -0.00707925, -0.00705985, -0.00693028, -0.00645616, -0.00544665, -0.0042551", \
            "0.000259991, 6.5235e-05, -0.000354398, -0.00115407, -0.00232402, -0.00339506, -0.003721", \
            "0.0269475, 0.026538, 0.0256049, 0.0236092, 0.0198624, 0.0141811, 0.00779912" \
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
            "0.0305486, 0.0305678, 0.0306005, 0.0306419, 0.0306775, 0.0306989, 0.0307062", \
            "0.0303802, 0.030412, 0.0304698, 0.0305495, 0.0306246, 0.0306734, 0.0306953", \
            "0.0302064, 0.0302407, 0.0303092, 0.0304174, 0.0305378, 0.0306284, 0.0306756", \
            "0.0305178, 0.0305182, 0.0305208, 0.0305429, 0.03059, 0.0306469, 0.030685", \
            "0.0330091, 0.0329145, 0.0327307, 0.0323843, 0.031909, 0.0314425, 0.0311052", \
            "0.0422187, 0.0420037, 0.0415296, 0.0405486, 0.0388665, 0.0366013, 0.0343277", \
            "0.070436, 0.0700946, 0.0693232, 0.0676127, 0.0642456, 0.0586183, 0.0511" \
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
            "0.00131403, 0.00132948, 0.00136157, 0.00142215, 0.00151147, 0.00160435, 0.00166017", \
            "0.00120973, 0.00123047, 0.00127413, 0.00135487, 0.00146866, 0.00158251, 0.00165099", \
            "0.000750847, 0.000785709, 0.000859281, 0.000998323, 0.0012143, 0.00143931, 0.00158188", \
            "-0.000289477, -0.000239854, -0.000130178, 9.64984e-05, 0.000480557, 0.000946452, 0.00131959", \
            "-0.000325996, -0.00031878, -0.000297975, -0.000234505, -2.61513e-05, 0.00040695, 0.000917966", \
            "0.00639593, 0.00627739, 0.00600303, 0.00543263, 0.00445443, 0.00325034, 0.00233677", \
            "0.0343528, 0.0340662, 0.0333959, 0.0318859, 0.0287942, 0.0234772, 0.0165605" \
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
            "0.0427689, 0.0427789, 0.0427964, 0.0428189, 0.042839, 0.0428511, 0.0428538", \
            "0.0426336, 0.0426545, 0.0426921, 0.0427449, 0.042796, 0.0428299, 0.0428442", \
            "0.0424047, 0.0424351, 0.0424954, 0.0425912, 0.0426982, 0.0427791, 0.0428211", \
            "0.0422159, 0.0422375, 0.042286, 0.0423828, 0.0425293, 0.042675, 0.04277", \
            "0.0434689, 0.0434279, 0.0433429, 0.0431991, 0.0430329, 0.0429234, 0.0428826", \
            "0.052578, 0.0523805, 0.0519703, 0.0511141, 0.0496384, 0.0476837, 0.045779", \
            "0.0834801, 0.0831663, 0.0824355, 0.0808184, 0.0775685, 0.0719766, 0.0642836" \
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
            "0.00816164, 0.00817043, 0.00818665, 0.00822685, 0.00833369, 0.00854419, 0.00877816", \
            "0.00761791, 0.00762638, 0.00764405, 0.00768561, 0.00779186, 0.00800228, 0.00823504", \
            "0.00704786, 0.0070575, 0.007072, 0.00710256, 0.00715187, 0.00723395, 0.00747291", \
            "0.00630832, 0.00632689, 0.0063607, 0.00643307, 0.00653785, 0.00665478, 0.00678198", \
            "0.00688708, 0.00687294, 0.00683964, 0.00678041, 0.00668483, 0.00665168, 0.00667871", \
            "0.0154898, 0.0153611, 0.0150616, 0.0144184, 0.0132208, 0.0114934, 0.00965566", \
            "0.0519098, 0.0516017, 0.0508702, 0.0492045, 0.0457087, 0.0394203, 0.0305648" \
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
            "0.0556451, 0.0556621, 0.0556924, 0.0557323, 0.0557693, 0.0557921, 0.0558006", \
            "0.0554023, 0.0554362, 0.0555, 0.0555925, 0.0556855, 0.0557496, 0.0557804", \
            "0.055, 0.0550464, 0.0551405, 0.0552992, 0.05549, 0.0556441, 0.055731", \
            "0.0546033, 0.0546371, 0.0547136, 0.0548698, 0.0551232, 0.0554039, 0.0556066", \
            "0.0551454, 0.0551316, 0.0551048, 0.0550787, 0.0550975, 0.0552365, 0.0554548", \
            "0.0648681, 0.0646939, 0.0643082, 0.0635097, 0.0621299, 0.0602908, 0.0584976", \
            "0.105141, 0.104813, 0.104058, 0.102357, 0.0988822, 0.0927288, 0.0838949" \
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
            "0.183175, 0.194677, 0.221856, 0.284782, 0.432081, 0.786022, 1.64694", \
            "0.185896, 0.197708, 0.225623, 0.290237, 0.439877, 0.795786, 1.65786", \
            "0.196394, 0.208291, 0.236723, 0.303277, 0.456775, 0.816808, 1.68163", \
            "0.241274, 0.252587, 0.279972, 0.345769, 0.50123, 0.865981, 1.73543", \
            "0.374943, 0.389341, 0.422305, 0.493789, 0.644441, 1.00722, 1.87963", \
            "0.640343, 0.662483, 0.713068, 0.82276, 1.04234, 1.45173, 2.30838", \
            "1.23092, 1.26471, 1.3421, 1.50985, 1.84604, 2.47019, 3.57963" \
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
            "0.0879631, 0.0955582, 0.114534, 0.162774, 0.283608, 0.578286, 1.29381", \
            "0.0914437, 0.0990249, 0.118067, 0.166337, 0.28753, 0.582391, 1.29781", \
            "0.104543, 0.111887, 0.13042, 0.177958, 0.299179, 0.59434, 1.3102", \
            "0.13853, 0.147808, 0.169354, 0.21516, 0.332374, 0.626893, 1.34293", \
            "0.16041, 0.174511, 0.207363, 0.278904, 0.424944, 0.719808, 1.43259", \
            "0.123179, 0.144425, 0.193997, 0.300435, 0.516326, 0.931375, 1.69616", \
            "-0.14358, -0.110569, -0.033335, 0.13092, 0.457497, 1.06807, 2.18445" \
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
            "0.12999, 0.14309, 0.174925, 0.25293, 0.443234, 0.908414, 2.04359", \
            "0.129997, 0.143107, 0.174884, 0.252715, 0.443343, 0.908421, 2.04379", \
            "0.129989, 0.143128, 0.175005, 0.252845, 0.443232, 0.90827, 2.04409", \
            "0.129878, 0.142788, 0.175003, 0.252882, 0.443017, 0.90838, 2.04423", \
            "0.195727, 0.206647, 0.231052, 0.290192, 0.45425, 0.908143, 2.04391", \
            "0.374633, 0.39092, 0.427756, 0.507542, 0.669298, 1.0203, 2.04911", \
            "0.770976, 0.798268, 0.858103, 0.984652, 1.22898, 1.67688, 2.52663" \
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
            "0.179589, 0.193344, 0.226579, 0.305991, 0.492719, 0.932285, 1.99011", \
            "0.177898, 0.191973, 0.225663, 0.305214, 0.492388, 0.932116, 1.98973", \
            "0.172951, 0.186881, 0.221059, 0.301854, 0.49091, 0.931906, 1.99073", \
            "0.200899, 0.211719, 0.239, 0.307953, 0.484395, 0.929706, 1.99141", \
            "0.265842, 0.28209, 0.320734, 0.407084, 0.550895, 0.940858, 1.99055", \
            "0.427548, 0.445794, 0.486904, 0.579965, 0.781435, 1.18834, 2.08204", \
            "0.810114, 0.837965, 0.899674, 1.03305, 1.29835, 1.81142, 2.82453" \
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
            "0.231871, 0.239764, 0.258716, 0.304068, 0.411772, 0.668899, 1.28954", \
            "0.237755, 0.245651, 0.264709, 0.310206, 0.418109, 0.675396, 1.29617", \
            "0.253133, 0.261194, 0.280564, 0.326652, 0.435429, 0.693561, 1.31491", \
            "0.299419, 0.307587, 0.327272, 0.374087, 0.484314, 0.744443, 1.36746", \
            "0.449248, 0.45812, 0.47913, 0.526439, 0.634885, 0.894812, 1.51893", \
            "0.755845, 0.769746, 0.802429, 0.876588, 1.03464, 1.34546, 1.96569", \
            "1.37195, 1.39288, 1.44305, 1.55701, 1.80144, 2.28577, 3.17812" \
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
            "0.177474, 0.186483, 0.208003, 0.259036, 0.381032, 0.675469, 1.39099", \
            "0.180955, 0.190019, 0.211636, 0.262964, 0.385135, 0.67967, 1.39555", \
            "0.192157, 0.201296, 0.223139, 0.274801, 0.3975, 0.69237, 1.40838", \
            "0.216183, 0.225887, 0.248605, 0.30123, 0.424601, 0.720173, 1.43638", \
            "0.226122, 0.239274, 0.269934, 0.338418, 0.485302, 0.787788, 1.50337", \
            "0.20232, 0.220043, 0.262061, 0.354557, 0.548286, 0.937346, 1.70366", \
            "0.019664, 0.045802, 0.107016, 0.242098, 0.520428, 1.05709, 2.07423" \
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
            "0.191574, 0.201522, 0.225583, 0.28388, 0.424739, 0.766699, 1.60125", \
            "0.191591, 0.201511, 0.225582, 0.283904, 0.424692, 0.766921, 1.60134", \
            "0.191388, 0.201514, 0.225589, 0.283913, 0.424721, 0.766834, 1.60138", \
            "0.191211, 0.201193, 0.225422, 0.283864, 0.424742, 0.766739, 1.60076", \
            "0.238963, 0.24665, 0.265728, 0.313745, 0.43752, 0.766679, 1.60127", \
            "0.435989, 0.447445, 0.473902, 0.532578, 0.65489, 0.911221, 1.63099", \
            "0.85722, 0.876665, 0.919206, 1.0139, 1.20348, 1.55939, 2.22002" \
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
            "0.209873, 0.221664, 0.250899, 0.32248, 0.499092, 0.932607, 1.99089", \
            "0.21, 0.221661, 0.250809, 0.322302, 0.498819, 0.932622, 1.98946", \
            "0.210247, 0.221921, 0.251009, 0.322489, 0.499111, 0.932196, 1.99076", \
            "0.22761, 0.238132, 0.26408, 0.330079, 0.501031, 0.93235, 1.99106", \
            "0.32743, 0.338107, 0.36407, 0.420007, 0.560485, 0.952592, 1.99069", \
            "0.525982, 0.53727, 0.56421, 0.632097, 0.796033, 1.16726, 2.07948", \
            "0.965472, 0.980285, 1.01641, 1.1017, 1.29977, 1.74102, 2.705" \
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
            "0.192296, 0.198755, 0.214243, 0.250524, 0.333627, 0.523599, 0.966821", \
            "0.195887, 0.20241, 0.217881, 0.254149, 0.337292, 0.527258, 0.970515", \
            "0.210212, 0.216679, 0.232197, 0.268546, 0.351786, 0.541841, 0.985185", \
            "0.258901, 0.265344, 0.280784, 0.317077, 0.400398, 0.590716, 1.03433", \
            "0.410269, 0.417457, 0.434286, 0.472291, 0.552784, 0.740053, 1.18283", \
            "0.681962, 0.693039, 0.719011, 0.778286, 0.90542, 1.15704, 1.62139", \
            "1.1789, 1.19521, 1.23409, 1.32333, 1.51798, 1.91121, 2.64527" \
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
            "0.225257, 0.234227, 0.255841, 0.30716, 0.429257, 0.723711, 1.43955", \
            "0.229496, 0.238697, 0.260502, 0.312285, 0.434909, 0.729767, 1.4458", \
            "0.242705, 0.251908, 0.274211, 0.326451, 0.449912, 0.74551, 1.46193", \
            "0.270886, 0.280412, 0.302888, 0.355483, 0.479599, 0.77621, 1.49343", \
            "0.288423, 0.300592, 0.328928, 0.392748, 0.531142, 0.829645, 1.5468", \
            "0.267625, 0.283083, 0.319404, 0.400143, 0.572777, 0.933767, 1.68235", \
            "0.162202, 0.183682, 0.234513, 0.347765, 0.583986, 1.04817, 1.9624" \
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
            "0.19448, 0.201711, 0.219046, 0.261206, 0.360863, 0.599013, 1.17446", \
            "0.193874, 0.20105, 0.21875, 0.260838, 0.360707, 0.598918, 1.17443", \
            "0.192289, 0.199949, 0.217383, 0.25994, 0.360245, 0.598955, 1.17443", \
            "0.185833, 0.193454, 0.211354, 0.255027, 0.358496, 0.598599, 1.17443", \
            "0.249511, 0.255338, 0.268211, 0.300545, 0.383823, 0.602275, 1.17419", \
            "0.462072, 0.471107, 0.491467, 0.536784, 0.62977, 0.811431, 1.25917", \
            "0.929045, 0.943622, 0.97728, 1.05078, 1.19811, 1.47251, 1.97346" \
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
            "0.210018, 0.221875, 0.250754, 0.322515, 0.499196, 0.932208, 1.98989", \
            "0.210559, 0.222335, 0.25095, 0.322611, 0.499138, 0.932505, 1.98908", \
            "0.211203, 0.22286, 0.251746, 0.322862, 0.499226, 0.931784, 1.98991", \
            "0.219466, 0.230238, 0.25721, 0.325934, 0.500095, 0.93202, 1.99109", \
            "0.304631, 0.313603, 0.335385, 0.389985, 0.539755, 0.94375, 1.99121", \
            "0.509533, 0.518715, 0.540795, 0.599554, 0.750598, 1.11897, 2.06341", \
            "0.970582, 0.98058, 1.00768, 1.07302, 1.23815, 1.63754, 2.58507" \
          );
        }
      }
    }
  }
}
