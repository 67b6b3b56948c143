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
  cell ("adx_nand3_1") {
    area : 20.0192;
    cell_footprint : "adx_nand3";
    cell_leakage_power : 7.01416;
    leakage_power () {
      value : 0.0183694;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 0.0207142;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 0.0220018;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 0.0367896;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 0.0372699;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 0.0509181;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 0.0669934;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 55.8602;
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
      capacitance : 0.00662629;
      direction : "input";
      fall_capacitance : 0.00662627;
      rise_capacitance : 0.00662632;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00667908;
      direction : "input";
      fall_capacitance : 0.00663918;
      rise_capacitance : 0.00671899;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00750872;
      direction : "input";
      fall_capacitance : 0.0074717;
      rise_capacitance : 0.00754573;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C) | (!A&!B&C) | (!A&B&!C) | (!A&B&C) | (A&!B&!C) | (A&!B&C) | (A&B&!C)";
      max_capacitance : 0.0772739;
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
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.000894074, 0.000934471, 0.00100025, 0.00106074, 0.00108736, 0.00107467, 0.0010004", \
            "0.000669278, 0.000728129, 0.000834658, 0.000957711, 0.00103746, 0.00105251, 0.000990047", \
            "0.000283509, 0.0003622, 0.000521066, 0.000743429, 0.000926034, 0.00100356, 0.000969074", \
            "9.77844e-05, 0.000144734, 0.000263542, 0.000493037, 0.000756903, 0.000917778, 0.000929549", \
            "0.00163588, 0.00153964, 0.0013534, 0.00112367, 0.00100747, 0.000992742, 0.000942049", \
            "0.00900503, 0.00868205, 0.00792347, 0.00647537, 0.00454129, 0.00287425, 0.00178523", \
            "0.0331069, 0.0325234, 0.0310726, 0.0278789, 0.0221758, 0.014846, 0.00841724" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.0173024, 0.0174198, 0.0176019, 0.0177842, 0.0178979, 0.0179441, 0.017949", \
            "0.0169378, 0.017104, 0.0174136, 0.0177924, 0.0180731, 0.0182097, 0.0182564", \
            "0.0164999, 0.0166475, 0.0169755, 0.0175111, 0.0180383, 0.0183554, 0.0184902", \
            "0.0165526, 0.0166075, 0.016762, 0.0171377, 0.0177357, 0.0182605, 0.0185426", \
            "0.0186286, 0.0185585, 0.0184141, 0.0181974, 0.0181133, 0.0183182, 0.0185753", \
            "0.0267078, 0.0265119, 0.0260291, 0.0250011, 0.0232751, 0.0213628, 0.0200358", \
            "0.0517447, 0.0514045, 0.0505313, 0.0485473, 0.0446597, 0.0383129, 0.0311335" \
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
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.00116519, 0.00120309, 0.00125818, 0.00130087, 0.00131489, 0.00129626, 0.0012198", \
            "0.000999741, 0.00105103, 0.00113659, 0.00122568, 0.00127755, 0.00127883, 0.00121069", \
            "0.000640329, 0.000714094, 0.000855228, 0.0010411, 0.00118427, 0.0012376, 0.00119227", \
            "0.000195564, 0.000265268, 0.000422919, 0.000691901, 0.000975054, 0.00113784, 0.00114749", \
            "0.000951399, 0.00092671, 0.000886838, 0.000880582, 0.000982998, 0.00110563, 0.00111966", \
            "0.00734582, 0.00710116, 0.00653, 0.00544645, 0.0039952, 0.00273117, 0.00186373", \
            "0.0314529, 0.0309031, 0.0295372, 0.0265335, 0.021247, 0.0144785, 0.00847934" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.0250925, 0.0252348, 0.0252839, 0.0253313, 0.0254331, 0.0255502, 0.0256715", \
            "0.0247702, 0.0250314, 0.0251239, 0.0252545, 0.0254006, 0.0255485, 0.0256829", \
            "0.0242532, 0.0245875, 0.0247086, 0.0249561, 0.0252394, 0.0254876, 0.0256697", \
            "0.0240072, 0.0242552, 0.0243661, 0.0246024, 0.0249724, 0.0253501, 0.0256188", \
            "0.0257935, 0.0258725, 0.025741, 0.0255688, 0.0254418, 0.0255107, 0.0256885", \
            "0.0337714, 0.0336943, 0.0332701, 0.0323176, 0.0306786, 0.0287571, 0.0273183", \
            "0.0592314, 0.0589538, 0.0582258, 0.0564538, 0.0526903, 0.0464989, 0.0387532" \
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
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "-0.000521798, -0.000419754, -0.000254254, -0.000120883, -7.20817e-05, -7.77742e-05, -0.0001523", \
            "-0.000808443, -0.000693184, -0.000489424, -0.000273233, -0.000144276, -0.000108219, -0.000164132", \
            "-0.0014056, -0.00128018, -0.00102128, -0.000652419, -0.000341073, -0.000192853, -0.000198569", \
            "-0.00212212, -0.00202475, -0.00179001, -0.00133889, -0.000786679, -0.000409529, -0.000291558", \
            "-0.00137636, -0.00139186, -0.00140664, -0.00134461, -0.00105865, -0.000651785, -0.000423134", \
            "0.00688219, 0.00663101, 0.00603556, 0.00485321, 0.00314396, 0.00160228, 0.000611779", \
            "0.0399823, 0.039388, 0.0378902, 0.0345173, 0.0282647, 0.0195624, 0.0112003" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.0340673, 0.0344359, 0.0348107, 0.0345781, 0.0347626, 0.0353314, 0.0353218", \
            "0.0334116, 0.0341483, 0.0341583, 0.0342361, 0.0344351, 0.034714, 0.0350114", \
            "0.0331871, 0.0337712, 0.0338027, 0.0339127, 0.0341003, 0.0344178, 0.0347424", \
            "0.0331972, 0.0337159, 0.0337154, 0.0337831, 0.0339511, 0.034261, 0.0346328", \
            "0.0357672, 0.0361308, 0.0359282, 0.0354725, 0.0349968, 0.0348256, 0.0349778", \
            "0.0467434, 0.0467149, 0.0461746, 0.0448688, 0.0425026, 0.0401453, 0.0382533", \
            "0.0815092, 0.0811173, 0.0802199, 0.0779877, 0.0730524, 0.0649238, 0.0540178" \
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
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.0907116, 0.100754, 0.128144, 0.202607, 0.406029, 0.965072, 2.50494", \
            "0.0937993, 0.10402, 0.131757, 0.206694, 0.410569, 0.969897, 2.50995", \
            "0.106157, 0.116386, 0.144391, 0.22008, 0.424801, 0.984527, 2.52491", \
            "0.145918, 0.157794, 0.187532, 0.261759, 0.466929, 1.02749, 2.56796", \
            "0.202889, 0.221376, 0.268583, 0.373657, 0.592563, 1.15093, 2.69045", \
            "0.268829, 0.297577, 0.370917, 0.535501, 0.871727, 1.51416, 3.04381", \
            "0.320185, 0.363833, 0.474495, 0.726429, 1.24942, 2.2444, 4.0768" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.105056, 0.116243, 0.145724, 0.224054, 0.436376, 1.01794, 2.61914", \
            "0.108275, 0.11981, 0.150336, 0.2303, 0.443858, 1.02657, 2.62784", \
            "0.122355, 0.133682, 0.164165, 0.245279, 0.460927, 1.04458, 2.64828", \
            "0.170107, 0.182354, 0.211784, 0.291465, 0.507286, 1.09309, 2.69753", \
            "0.24599, 0.265675, 0.314874, 0.42469, 0.648306, 1.23145, 2.83541", \
            "0.368693, 0.398311, 0.471745, 0.639883, 0.990162, 1.64302, 3.23585", \
            "0.584443, 0.63058, 0.744191, 0.998215, 1.52256, 2.55159, 4.41089" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.105172, 0.119036, 0.156797, 0.259688, 0.540543, 1.31288, 3.4409", \
            "0.104716, 0.118708, 0.156703, 0.259595, 0.540277, 1.31415, 3.44205", \
            "0.10248, 0.117057, 0.155752, 0.259456, 0.540616, 1.31299, 3.44417", \
            "0.121744, 0.132854, 0.164837, 0.259636, 0.540435, 1.31357, 3.44066", \
            "0.186914, 0.202024, 0.239905, 0.331667, 0.565301, 1.31264, 3.44011", \
            "0.35087, 0.371833, 0.422168, 0.538551, 0.793993, 1.41868, 3.43916", \
            "0.724961, 0.758659, 0.83957, 1.0164, 1.37192, 2.09034, 3.79514" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.101256, 0.116648, 0.158949, 0.275297, 0.597703, 1.48268, 3.92168", \
            "0.101237, 0.116593, 0.158884, 0.275443, 0.597542, 1.4837, 3.92826", \
            "0.101159, 0.11655, 0.158908, 0.275255, 0.597061, 1.48433, 3.92856", \
            "0.12104, 0.132896, 0.168272, 0.276049, 0.597482, 1.48272, 3.92762", \
            "0.203483, 0.220346, 0.262891, 0.352602, 0.621146, 1.48244, 3.92464", \
            "0.344614, 0.368739, 0.433152, 0.58174, 0.88181, 1.58965, 3.92988", \
            "0.64658, 0.681315, 0.773743, 0.988971, 1.44983, 2.34067, 4.27621" \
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
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.134046, 0.144178, 0.171599, 0.245831, 0.449089, 1.00796, 2.54775", \
            "0.138034, 0.148305, 0.175999, 0.250628, 0.454213, 1.01322, 2.55285", \
            "0.151233, 0.161739, 0.189887, 0.26534, 0.469694, 1.02927, 2.56938", \
            "0.181437, 0.193088, 0.222696, 0.299342, 0.504952, 1.0654, 2.6059", \
            "0.226706, 0.242951, 0.283669, 0.379713, 0.599396, 1.16031, 2.70118", \
            "0.265216, 0.291791, 0.357844, 0.506802, 0.810497, 1.43624, 2.97259", \
            "0.255876, 0.294801, 0.393534, 0.623761, 1.10161, 2.00521, 3.75994" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.157048, 0.167745, 0.196854, 0.275313, 0.488466, 1.07083, 2.6726", \
            "0.161269, 0.172167, 0.201589, 0.280528, 0.494085, 1.07715, 2.68073", \
            "0.174655, 0.185734, 0.215609, 0.295549, 0.509993, 1.09384, 2.69698", \
            "0.221462, 0.232304, 0.261842, 0.341574, 0.556581, 1.14179, 2.74637", \
            "0.334372, 0.349903, 0.389802, 0.48407, 0.698557, 1.28048, 2.88294", \
            "0.514765, 0.537789, 0.597728, 0.743772, 1.06461, 1.6949, 3.28623", \
            "0.850097, 0.884103, 0.972689, 1.18621, 1.66039, 2.64156, 4.46656" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.107065, 0.120766, 0.157875, 0.260171, 0.540297, 1.31294, 3.43965", \
            "0.107284, 0.120779, 0.157902, 0.260124, 0.540324, 1.31238, 3.43818", \
            "0.107499, 0.120904, 0.158097, 0.25978, 0.540499, 1.31361, 3.44068", \
            "0.119323, 0.131051, 0.165164, 0.261734, 0.540493, 1.31316, 3.4411", \
            "0.182294, 0.194692, 0.227932, 0.314839, 0.5611, 1.3137, 3.44176", \
            "0.362114, 0.375675, 0.412259, 0.506859, 0.744009, 1.39456, 3.44071", \
            "0.779842, 0.798208, 0.851479, 0.980364, 1.27492, 1.94164, 3.70249" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.152125, 0.167769, 0.209934, 0.32688, 0.649287, 1.53752, 3.98403", \
            "0.152257, 0.167657, 0.209976, 0.326856, 0.649357, 1.53841, 3.98374", \
            "0.152293, 0.167687, 0.209782, 0.326836, 0.649067, 1.53696, 3.98599", \
            "0.159058, 0.173206, 0.212282, 0.326658, 0.648964, 1.53656, 3.9833", \
            "0.245855, 0.260279, 0.296952, 0.386466, 0.665939, 1.53734, 3.98469", \
            "0.400717, 0.424077, 0.484328, 0.623484, 0.910795, 1.63105, 3.98417", \
            "0.697151, 0.731922, 0.820059, 1.02861, 1.48306, 2.3681, 4.32211" \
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
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.159359, 0.170017, 0.198277, 0.273276, 0.476768, 1.03597, 2.57587", \
            "0.163608, 0.174478, 0.203086, 0.278766, 0.482929, 1.04243, 2.58244", \
            "0.175899, 0.186812, 0.215861, 0.292863, 0.498621, 1.0591, 2.59944", \
            "0.204106, 0.215154, 0.244425, 0.322288, 0.529993, 1.09244, 2.63391", \
            "0.246991, 0.260668, 0.296304, 0.38482, 0.600223, 1.16301, 2.70555", \
            "0.281312, 0.302858, 0.357061, 0.481602, 0.752938, 1.36091, 2.89636", \
            "0.293698, 0.324951, 0.405199, 0.593391, 0.98978, 1.78058, 3.47373" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.129332, 0.137364, 0.158906, 0.215598, 0.364975, 0.766247, 1.85918", \
            "0.133213, 0.141298, 0.162883, 0.219643, 0.369142, 0.76966, 1.86332", \
            "0.147929, 0.156048, 0.177764, 0.234768, 0.384447, 0.785261, 1.87865", \
            "0.19717, 0.204824, 0.225919, 0.282596, 0.432212, 0.833248, 1.92678", \
            "0.300517, 0.312374, 0.343079, 0.416487, 0.57491, 0.973704, 2.06416", \
            "0.453191, 0.470718, 0.51554, 0.626822, 0.877704, 1.37947, 2.46501", \
            "0.711687, 0.736754, 0.802393, 0.963539, 1.32867, 2.102, 3.59368" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.106882, 0.120497, 0.157535, 0.26002, 0.540697, 1.31346, 3.4438", \
            "0.10706, 0.120434, 0.157721, 0.260058, 0.540776, 1.31305, 3.44133", \
            "0.10722, 0.120641, 0.15768, 0.260145, 0.540417, 1.31351, 3.4414", \
            "0.112357, 0.124939, 0.160237, 0.260556, 0.540758, 1.3133, 3.44142", \
            "0.159014, 0.171296, 0.204397, 0.294955, 0.553463, 1.3141, 3.44375", \
            "0.321507, 0.333572, 0.367164, 0.457028, 0.699293, 1.37967, 3.44524", \
            "0.751381, 0.765055, 0.804808, 0.909293, 1.17289, 1.83525, 3.67752" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974" \
          );
          values ( \
            "0.139801, 0.150458, 0.178996, 0.258155, 0.476594, 1.08094, 2.74694", \
            "0.139851, 0.150185, 0.179097, 0.258268, 0.476393, 1.08002, 2.74333", \
            "0.139009, 0.149666, 0.178745, 0.258177, 0.476392, 1.08079, 2.74646", \
            "0.148478, 0.157859, 0.183836, 0.25877, 0.47681, 1.07975, 2.74578", \
            "0.236327, 0.24724, 0.275454, 0.338494, 0.515248, 1.0805, 2.74403", \
            "0.398854, 0.416037, 0.460391, 0.565752, 0.789418, 1.25841, 2.75889", \
            "0.724497, 0.750857, 0.818908, 0.977831, 1.32331, 2.01901, 3.33723" \
          );
        }
      }
    }
  }
}
