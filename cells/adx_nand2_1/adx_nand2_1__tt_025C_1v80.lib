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
  cell ("adx_nand2_1") {
    area : 12.512;
    cell_footprint : "adx_nand2";
    cell_leakage_power : 5.6061;
    leakage_power () {
      value : 0.0069304;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00753232;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0181375;
      when : "A&!B";
    }
    leakage_power () {
      value : 22.3918;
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
      capacitance : 0.00608429;
      direction : "input";
      fall_capacitance : 0.00608425;
      rise_capacitance : 0.00608432;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00529396;
      direction : "input";
      fall_capacitance : 0.00528482;
      rise_capacitance : 0.0053031;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.121813;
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
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "-0.00192329, -0.00182051, -0.00166626, -0.00152936, -0.00145391, -0.00142509, -0.00142699", \
            "-0.00227672, -0.00214319, -0.00192115, -0.00168358, -0.00152697, -0.00145621, -0.00144024", \
            "-0.00270102, -0.00256081, -0.00229443, -0.00194509, -0.00166417, -0.00151632, -0.00146454", \
            "-0.00274431, -0.00268151, -0.00251524, -0.00220029, -0.00184221, -0.00160467, -0.00150143", \
            "-0.00136296, -0.00147919, -0.00166351, -0.00178977, -0.00172341, -0.00158056, -0.00149486", \
            "0.00365503, 0.00328774, 0.00253314, 0.0013373, 0.000127545, -0.00065475, -0.00107163", \
            "0.0170739, 0.0164386, 0.0150103, 0.0122663, 0.00826531, 0.00431927, 0.00153985" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0166021, 0.0168143, 0.0171299, 0.0174239, 0.0176023, 0.0176832, 0.0177094", \
            "0.0162105, 0.0164245, 0.0168095, 0.0172614, 0.0175869, 0.0177518, 0.0178145", \
            "0.0159478, 0.016095, 0.0164145, 0.0169236, 0.0174136, 0.0177131, 0.0178447", \
            "0.0163277, 0.0163556, 0.0164563, 0.0167368, 0.0171955, 0.0175964, 0.0178145", \
            "0.0183326, 0.0182359, 0.0180359, 0.0177622, 0.0176235, 0.017721, 0.017859", \
            "0.0240257, 0.0237943, 0.0232846, 0.0223081, 0.0208858, 0.0195449, 0.0187185", \
            "0.038112, 0.037752, 0.0369144, 0.0351721, 0.0320694, 0.0277414, 0.0235279" \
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
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "-0.000907564, -0.000811341, -0.000677148, -0.000575811, -0.000526557, -0.000509645, -0.000516308", \
            "-0.00120985, -0.00108661, -0.000892616, -0.000705021, -0.000589681, -0.000539727, -0.000532426", \
            "-0.00168201, -0.00154027, -0.00128153, -0.00096174, -0.000719541, -0.000597109, -0.000557547", \
            "-0.00198842, -0.00188719, -0.00166287, -0.00129769, -0.000928397, -0.000697066, -0.000599645", \
            "-0.00105849, -0.0010979, -0.00114283, -0.00109926, -0.000909902, -0.000711133, -0.000607215", \
            "0.00358369, 0.00330547, 0.00272576, 0.00179992, 0.000838222, 0.00020294, -0.000172213", \
            "0.0173593, 0.0167739, 0.0154573, 0.0129344, 0.00921366, 0.00542207, 0.00265794" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.022061, 0.0221041, 0.0221821, 0.0222891, 0.0224007, 0.022501, 0.0225836", \
            "0.0217044, 0.021771, 0.0218938, 0.0220625, 0.0222256, 0.0223548, 0.0224496", \
            "0.0213911, 0.0214568, 0.0215946, 0.0218164, 0.022054, 0.0222388, 0.0223614", \
            "0.021627, 0.0216391, 0.0216754, 0.0217888, 0.0219825, 0.0221779, 0.0223186", \
            "0.023541, 0.023447, 0.0232527, 0.0229439, 0.0226347, 0.0224771, 0.0224424", \
            "0.0293723, 0.0291668, 0.0286836, 0.0277104, 0.026191, 0.0245997, 0.0234936", \
            "0.0441004, 0.0437828, 0.0430127, 0.0413013, 0.0380634, 0.0333837, 0.028704" \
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
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0463149, 0.0522888, 0.0674832, 0.106218, 0.206864, 0.470994, 1.166", \
            "0.0486353, 0.0547208, 0.0701795, 0.109323, 0.210293, 0.47457, 1.16967", \
            "0.05611, 0.0621918, 0.0777993, 0.117374, 0.218814, 0.483411, 1.17866", \
            "0.0721248, 0.079989, 0.0980471, 0.13774, 0.23941, 0.504303, 1.19966", \
            "0.0905378, 0.102011, 0.128391, 0.18278, 0.28938, 0.553714, 1.24885", \
            "0.109561, 0.125953, 0.163923, 0.242679, 0.392399, 0.671602, 1.36438", \
            "0.124117, 0.147068, 0.200357, 0.312124, 0.527711, 0.916983, 1.63814" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0489132, 0.0560164, 0.0736464, 0.117548, 0.230335, 0.525375, 1.30095", \
            "0.0513743, 0.0584246, 0.0763147, 0.120846, 0.234223, 0.529414, 1.3055", \
            "0.0598752, 0.0666552, 0.0841624, 0.128854, 0.242808, 0.538764, 1.31474", \
            "0.0789097, 0.0873577, 0.106413, 0.149982, 0.263686, 0.560013, 1.33622", \
            "0.104259, 0.116122, 0.143513, 0.20082, 0.315935, 0.610751, 1.38693", \
            "0.144278, 0.160337, 0.197472, 0.276899, 0.433241, 0.734497, 1.50642", \
            "0.207965, 0.230858, 0.283137, 0.392306, 0.607091, 1.01232, 1.79358" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.037712, 0.0453564, 0.0654173, 0.117804, 0.255376, 0.617549, 1.57133", \
            "0.0377155, 0.0453279, 0.0653407, 0.11781, 0.255384, 0.617712, 1.57151", \
            "0.0379713, 0.0452462, 0.0653574, 0.117745, 0.255372, 0.61772, 1.57138", \
            "0.0516904, 0.0575313, 0.0729409, 0.119436, 0.255395, 0.617492, 1.5711", \
            "0.0770284, 0.0855641, 0.105395, 0.149147, 0.263894, 0.617622, 1.571", \
            "0.129844, 0.141532, 0.1677, 0.222923, 0.338777, 0.638814, 1.57085", \
            "0.232971, 0.249876, 0.287674, 0.364393, 0.511397, 0.808666, 1.6105" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.043423, 0.0527957, 0.0774447, 0.142529, 0.313776, 0.764917, 1.95301", \
            "0.0434351, 0.0528055, 0.0774474, 0.142537, 0.313834, 0.765022, 1.95244", \
            "0.0438065, 0.052874, 0.0775457, 0.142577, 0.313853, 0.764951, 1.95308", \
            "0.0600414, 0.0665202, 0.0857671, 0.143985, 0.313712, 0.764781, 1.95326", \
            "0.0874838, 0.0983346, 0.123238, 0.17404, 0.320961, 0.764504, 1.95127", \
            "0.132872, 0.146748, 0.180058, 0.252555, 0.394352, 0.781702, 1.95237", \
            "0.219221, 0.238758, 0.282272, 0.37703, 0.571741, 0.945447, 1.98317" \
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
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0573328, 0.0632572, 0.0783264, 0.116891, 0.217385, 0.481433, 1.17631", \
            "0.0604745, 0.066514, 0.0818196, 0.120737, 0.221514, 0.485679, 1.18062", \
            "0.0669454, 0.0730763, 0.0886845, 0.128137, 0.229422, 0.493916, 1.18902", \
            "0.0777616, 0.0848618, 0.102052, 0.1422, 0.244046, 0.508979, 1.20445", \
            "0.0905072, 0.100119, 0.122463, 0.17104, 0.277462, 0.542497, 1.23795", \
            "0.0972002, 0.111413, 0.144085, 0.212218, 0.345071, 0.622264, 1.31645", \
            "0.086027, 0.105622, 0.151769, 0.25005, 0.438638, 0.785312, 1.50273" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0689544, 0.0755772, 0.0926986, 0.136638, 0.250431, 0.548384, 1.33143", \
            "0.0714599, 0.0781816, 0.0954579, 0.139652, 0.253641, 0.551639, 1.33481", \
            "0.0795289, 0.0862623, 0.103591, 0.147988, 0.26225, 0.560515, 1.34408", \
            "0.102381, 0.108841, 0.125721, 0.169612, 0.283732, 0.58195, 1.36509", \
            "0.14054, 0.149973, 0.172815, 0.223652, 0.336647, 0.633267, 1.41597", \
            "0.200063, 0.212634, 0.243274, 0.313354, 0.459095, 0.757906, 1.53612", \
            "0.3025, 0.319479, 0.360555, 0.453463, 0.651032, 1.04163, 1.82383" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0378162, 0.0454095, 0.06542, 0.117722, 0.25542, 0.617659, 1.57121", \
            "0.0378011, 0.0454477, 0.0654317, 0.117803, 0.2554, 0.617648, 1.57112", \
            "0.0381251, 0.0455818, 0.0653935, 0.117814, 0.25542, 0.617433, 1.57149", \
            "0.0467556, 0.0528588, 0.0701011, 0.119209, 0.255434, 0.617642, 1.57149", \
            "0.0725091, 0.0790862, 0.095875, 0.1392, 0.262051, 0.617573, 1.57133", \
            "0.130572, 0.138167, 0.157123, 0.202624, 0.314614, 0.633835, 1.57139", \
            "0.247001, 0.256761, 0.280731, 0.337042, 0.462037, 0.756003, 1.6032" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636" \
          );
          values ( \
            "0.0681923, 0.077711, 0.102904, 0.16921, 0.344537, 0.805412, 2.02001", \
            "0.0682098, 0.0776894, 0.102884, 0.169315, 0.344508, 0.806212, 2.01951", \
            "0.0681251, 0.0777314, 0.102901, 0.169194, 0.344452, 0.806226, 2.02023", \
            "0.0770967, 0.0851366, 0.107352, 0.169722, 0.344488, 0.80597, 2.02108", \
            "0.109993, 0.119636, 0.141985, 0.194448, 0.350217, 0.806184, 2.02093", \
            "0.158826, 0.171684, 0.203209, 0.272587, 0.416719, 0.821452, 2.01965", \
            "0.24534, 0.262712, 0.304187, 0.396994, 0.591271, 0.976249, 2.04893" \
          );
        }
      }
    }
  }
}
