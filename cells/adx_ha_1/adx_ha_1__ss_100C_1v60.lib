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
  cell ("adx_ha_1") {
    area : 71.3184;
    cell_footprint : "adx_ha";
    cell_leakage_power : 58.6395;
    leakage_power () {
      value : 43.3285;
      when : "!A&!B";
    }
    leakage_power () {
      value : 42.924;
      when : "!A&B";
    }
    leakage_power () {
      value : 47.9026;
      when : "A&!B";
    }
    leakage_power () {
      value : 100.403;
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
      capacitance : 0.0220892;
      direction : "input";
      fall_capacitance : 0.0220143;
      rise_capacitance : 0.0221642;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0235481;
      direction : "input";
      fall_capacitance : 0.0235325;
      rise_capacitance : 0.0235636;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.081468;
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0494706, 0.0496876, 0.0501405, 0.0505892, 0.0507866, 0.0508399, 0.0508032", \
            "0.0489344, 0.049142, 0.0495674, 0.0500115, 0.050216, 0.0502712, 0.0502356", \
            "0.0481532, 0.0483372, 0.0487156, 0.0491338, 0.0493561, 0.0494197, 0.0493867", \
            "0.0483006, 0.0484092, 0.0486914, 0.0491034, 0.0494168, 0.0495299, 0.0495164", \
            "0.0529559, 0.0529631, 0.0530723, 0.0533765, 0.053745, 0.0539354, 0.0539565", \
            "0.070508, 0.070397, 0.0702973, 0.0703756, 0.0706394, 0.0708757, 0.0709419", \
            "0.124126, 0.12384, 0.123397, 0.12302, 0.122954, 0.123106, 0.123198" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.00287524, 0.00299445, 0.00324271, 0.00343492, 0.00347028, 0.00347827, 0.00349242", \
            "0.00236871, 0.00248594, 0.00273034, 0.00292491, 0.00296293, 0.00297142, 0.00298552", \
            "0.00126911, 0.00137428, 0.00159366, 0.00179395, 0.00184993, 0.00186843, 0.00187921", \
            "0.000438602, 0.000478381, 0.000599359, 0.000785584, 0.000902212, 0.000949793, 0.00097197", \
            "0.00344339, 0.00340234, 0.00337132, 0.00342456, 0.0035357, 0.0036119, 0.0036438", \
            "0.0194481, 0.0193037, 0.0190586, 0.0187915, 0.0186781, 0.0186893, 0.0187007", \
            "0.0722363, 0.0719485, 0.0714247, 0.0706404, 0.0698172, 0.069367, 0.0692192" \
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0657192, 0.0658465, 0.0662277, 0.0668349, 0.0673102, 0.0676385, 0.0678668", \
            "0.0652423, 0.0653664, 0.0656948, 0.0662795, 0.0667552, 0.0670831, 0.0673114", \
            "0.0646314, 0.0647485, 0.0650554, 0.0655804, 0.0660599, 0.0663919, 0.0666207", \
            "0.0648348, 0.0649109, 0.0651538, 0.0656144, 0.0661258, 0.0664888, 0.0667302", \
            "0.069511, 0.069497, 0.0695718, 0.0698581, 0.0703638, 0.0707785, 0.0710515", \
            "0.087884, 0.087758, 0.0876235, 0.087649, 0.0879397, 0.0883566, 0.0886652", \
            "0.144198, 0.143923, 0.143492, 0.143113, 0.143043, 0.143263, 0.14357" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "-0.00275641, -0.0026292, -0.00232712, -0.00197886, -0.00176602, -0.00164278, -0.00160688", \
            "-0.00357753, -0.00346831, -0.00317718, -0.00282981, -0.0026166, -0.00249405, -0.00245901", \
            "-0.00537099, -0.00526727, -0.00501017, -0.00467631, -0.00445812, -0.00434011, -0.00431039", \
            "-0.00737969, -0.00731553, -0.00712727, -0.00683062, -0.00659457, -0.00646087, -0.00643395", \
            "-0.00589393, -0.00590576, -0.00586047, -0.00568146, -0.00545706, -0.00530436, -0.00526882", \
            "0.00922003, 0.00908709, 0.00888066, 0.00869427, 0.00870837, 0.00880182, 0.00882283", \
            "0.0640403, 0.0637655, 0.0632598, 0.0625287, 0.0617962, 0.0614465, 0.0613386" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.19127, 0.21262, 0.264389, 0.391646, 0.746802, 1.79515, 4.90649", \
            "0.194902, 0.216186, 0.267962, 0.395254, 0.750546, 1.79897, 4.91033", \
            "0.209254, 0.230305, 0.281691, 0.409068, 0.764539, 1.81307, 4.92294", \
            "0.258268, 0.278627, 0.329182, 0.45696, 0.813474, 1.86237, 4.97339", \
            "0.351828, 0.374586, 0.429456, 0.563427, 0.92172, 1.97132, 5.08208", \
            "0.487662, 0.514401, 0.575746, 0.716909, 1.08353, 2.13926, 5.25072", \
            "0.691035, 0.725063, 0.801904, 0.966066, 1.35662, 2.42329, 5.54327" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.165976, 0.18496, 0.229798, 0.337657, 0.635902, 1.51483, 4.12113", \
            "0.168819, 0.187779, 0.232564, 0.34049, 0.638774, 1.51708, 4.12447", \
            "0.182115, 0.200945, 0.245468, 0.353399, 0.651564, 1.5306, 4.13855", \
            "0.227685, 0.246062, 0.290039, 0.398041, 0.69671, 1.57618, 4.1847", \
            "0.307629, 0.328455, 0.376425, 0.489458, 0.791304, 1.67088, 4.27934", \
            "0.42569, 0.452244, 0.510353, 0.63328, 0.9434, 1.83032, 4.43885", \
            "0.590789, 0.625737, 0.703585, 0.857385, 1.1928, 2.11217, 4.73676" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0462792, 0.0638697, 0.114182, 0.265514, 0.727274, 2.10723, 6.20652", \
            "0.0463172, 0.0640031, 0.114084, 0.265819, 0.727193, 2.10834, 6.20683", \
            "0.0463518, 0.0639394, 0.114124, 0.265784, 0.72745, 2.10808, 6.2051", \
            "0.046853, 0.0646498, 0.11491, 0.26578, 0.727796, 2.10725, 6.20218", \
            "0.058898, 0.07726, 0.12741, 0.274379, 0.728765, 2.10694, 6.2043", \
            "0.079284, 0.098197, 0.147197, 0.290187, 0.74139, 2.1113, 6.20598", \
            "0.119124, 0.141662, 0.195971, 0.338178, 0.774807, 2.12847, 6.21372" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0526373, 0.070206, 0.118648, 0.264183, 0.712279, 2.05372, 6.03727", \
            "0.052615, 0.070084, 0.118599, 0.26463, 0.712313, 2.05295, 6.03932", \
            "0.0525586, 0.0700741, 0.118835, 0.264663, 0.710826, 2.05481, 6.04359", \
            "0.0542824, 0.0716842, 0.119816, 0.264918, 0.711052, 2.0543, 6.04686", \
            "0.066768, 0.084393, 0.131734, 0.274441, 0.713941, 2.05556, 6.03747", \
            "0.092324, 0.113173, 0.161135, 0.294644, 0.729096, 2.05938, 6.04018", \
            "0.136574, 0.163731, 0.224696, 0.357851, 0.7784, 2.10688, 6.05714" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.222477, 0.243758, 0.295783, 0.424737, 0.78212, 1.83221, 4.94316", \
            "0.226169, 0.247466, 0.299543, 0.428555, 0.785985, 1.8361, 4.94715", \
            "0.241164, 0.262342, 0.314288, 0.443319, 0.800899, 1.85091, 4.96204", \
            "0.291636, 0.312508, 0.363795, 0.492729, 0.850797, 1.90107, 5.01245", \
            "0.411082, 0.433501, 0.487417, 0.619292, 0.978291, 2.02945, 5.14203", \
            "0.596043, 0.622402, 0.682325, 0.821225, 1.18695, 2.24245, 5.35517", \
            "0.911349, 0.944277, 1.0169, 1.17207, 1.55144, 2.61466, 5.73442" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.187321, 0.206502, 0.251789, 0.36055, 0.65943, 1.53864, 4.14621", \
            "0.192132, 0.211301, 0.256593, 0.36537, 0.664298, 1.5434, 4.15221", \
            "0.205699, 0.224845, 0.270012, 0.378908, 0.677757, 1.55677, 4.16453", \
            "0.239455, 0.258306, 0.303075, 0.411831, 0.711078, 1.59061, 4.198", \
            "0.30232, 0.324013, 0.373591, 0.487357, 0.788798, 1.66809, 4.27678", \
            "0.381442, 0.409233, 0.471068, 0.600531, 0.913939, 1.79832, 4.40748", \
            "0.454136, 0.490821, 0.573232, 0.739051, 1.0882, 2.01391, 4.63729" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0499009, 0.0672945, 0.116965, 0.267741, 0.729206, 2.1085, 6.20262", \
            "0.0498596, 0.0671824, 0.11685, 0.267476, 0.729323, 2.10862, 6.20501", \
            "0.0498557, 0.0671987, 0.117117, 0.267628, 0.729364, 2.10791, 6.20285", \
            "0.0497539, 0.0674243, 0.117316, 0.267689, 0.729329, 2.10772, 6.20211", \
            "0.059675, 0.077254, 0.126716, 0.272812, 0.729705, 2.10802, 6.20715", \
            "0.080062, 0.098016, 0.145144, 0.287677, 0.74073, 2.11194, 6.20756", \
            "0.116125, 0.136559, 0.185289, 0.323018, 0.761005, 2.12652, 6.20997" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.053499, 0.0710781, 0.11953, 0.264746, 0.711829, 2.05661, 6.03313", \
            "0.0536054, 0.0710242, 0.119584, 0.264843, 0.711886, 2.056, 6.04626", \
            "0.0536619, 0.0711826, 0.119771, 0.265284, 0.711388, 2.05444, 6.04191", \
            "0.0542155, 0.0719091, 0.120051, 0.265239, 0.711513, 2.0566, 6.03176", \
            "0.0659285, 0.084802, 0.13277, 0.27318, 0.714226, 2.05395, 6.04575", \
            "0.091849, 0.114794, 0.166993, 0.302089, 0.730157, 2.06057, 6.0478", \
            "0.139066, 0.167612, 0.234444, 0.375885, 0.793462, 2.11042, 6.04566" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.0654673;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0605155, 0.0603918, 0.0600532, 0.0592787, 0.0580715, 0.0569657, 0.0562822", \
            "0.0602678, 0.0601464, 0.0598149, 0.0590524, 0.0578618, 0.0567742, 0.0561012", \
            "0.0598612, 0.0597445, 0.0594272, 0.0586972, 0.05753, 0.0564465, 0.0557755", \
            "0.0592886, 0.0591892, 0.0589161, 0.0582818, 0.0572203, 0.0561588, 0.055472", \
            "0.0594865, 0.0594387, 0.0592958, 0.0589326, 0.0581848, 0.0572349, 0.0565146", \
            "0.0657778, 0.0657544, 0.0656898, 0.0655267, 0.0651253, 0.0643766, 0.0635722", \
            "0.0897681, 0.0897195, 0.0895956, 0.0893382, 0.0889635, 0.088415, 0.0875798" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0223208, 0.0222167, 0.0219109, 0.0211554, 0.0200233, 0.019159, 0.0187989", \
            "0.022029, 0.0219256, 0.02162, 0.0208687, 0.0197422, 0.0188818, 0.0185233", \
            "0.0212517, 0.0211527, 0.0208497, 0.0201187, 0.0190159, 0.0181578, 0.0177909", \
            "0.0202259, 0.0201384, 0.0198887, 0.0192651, 0.0182423, 0.0173638, 0.0169508", \
            "0.0203623, 0.0203244, 0.0202128, 0.0198977, 0.0191893, 0.0183107, 0.0177651", \
            "0.0267316, 0.026699, 0.0266187, 0.0264497, 0.0260722, 0.0253186, 0.0245484", \
            "0.051674, 0.0515767, 0.0513349, 0.0508425, 0.0501342, 0.0493657, 0.0483926" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.00287453, 0.00296387, 0.00312938, 0.0033035, 0.00339325, 0.00340513, 0.00331951", \
            "0.00238856, 0.00251365, 0.00276309, 0.00307975, 0.003302, 0.0033835, 0.00332352", \
            "0.00130641, 0.00146791, 0.00183656, 0.00240608, 0.0029155, 0.00316996, 0.00318616", \
            "0.000489682, 0.000613082, 0.000940836, 0.0016226, 0.00246752, 0.00302827, 0.00319915", \
            "0.00345788, 0.00341849, 0.00336532, 0.00345731, 0.00396875, 0.00463297, 0.00496818", \
            "0.0193914, 0.0190865, 0.0183245, 0.0168085, 0.0149242, 0.0137125, 0.0132075", \
            "0.0721176, 0.0715279, 0.0699338, 0.0661466, 0.0591368, 0.0505169, 0.0437359" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0494585, 0.0495247, 0.0496462, 0.0497991, 0.0499234, 0.0499865, 0.0499656", \
            "0.0489054, 0.0490086, 0.0492161, 0.049482, 0.0496926, 0.049798, 0.0497923", \
            "0.0481225, 0.0482317, 0.0484824, 0.0488756, 0.049236, 0.0494277, 0.0494578", \
            "0.0482677, 0.0483072, 0.0484293, 0.0487258, 0.0491205, 0.0493964, 0.0494764", \
            "0.0529184, 0.052817, 0.0526002, 0.0522403, 0.0519432, 0.0518282, 0.0517554", \
            "0.070462, 0.0702007, 0.0695182, 0.0680074, 0.0655519, 0.0629516, 0.0611613", \
            "0.124095, 0.123671, 0.122527, 0.119626, 0.113757, 0.104766, 0.0954035" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0691461, 0.0690485, 0.0687684, 0.0680729, 0.0668794, 0.0657216, 0.0650205", \
            "0.0687513, 0.0686542, 0.0683786, 0.0676905, 0.0665034, 0.0653504, 0.0646519", \
            "0.0683544, 0.0682594, 0.0679899, 0.0673165, 0.0661273, 0.0649573, 0.0642471", \
            "0.0674502, 0.0673636, 0.0671218, 0.0665339, 0.0654798, 0.0643842, 0.0636924", \
            "0.0663264, 0.0662863, 0.0661668, 0.0658561, 0.0651997, 0.0643597, 0.0637326", \
            "0.0725423, 0.0725188, 0.0724605, 0.072314, 0.0719732, 0.0713348, 0.0706635", \
            "0.0994149, 0.0993669, 0.0992431, 0.0989814, 0.098587, 0.0980371, 0.0972957" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0211742, 0.0212005, 0.0212501, 0.0212861, 0.0212534, 0.0211918, 0.0211105", \
            "0.0207884, 0.0208153, 0.0208672, 0.0209064, 0.0208729, 0.0208081, 0.0207245", \
            "0.0201631, 0.0201906, 0.0202462, 0.0202928, 0.0202588, 0.0201809, 0.0200846", \
            "0.0194665, 0.0194912, 0.0195453, 0.01961, 0.019597, 0.019509, 0.0193963", \
            "0.0199413, 0.0199558, 0.0199941, 0.0200722, 0.0201326, 0.0200803, 0.0199574", \
            "0.0266779, 0.0266557, 0.0266121, 0.0265683, 0.0265645, 0.0265365, 0.0263999", \
            "0.0539363, 0.0538096, 0.0535046, 0.0529326, 0.0522518, 0.0517724, 0.0514707" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "-0.00266968, -0.00253043, -0.00226429, -0.00197305, -0.00177493, -0.00167549, -0.00174141", \
            "-0.00349998, -0.00333323, -0.00299698, -0.00257618, -0.0022583, -0.00209834, -0.0021397", \
            "-0.00530876, -0.00511055, -0.00466552, -0.00399207, -0.00339941, -0.00307279, -0.00304643", \
            "-0.00731873, -0.00715463, -0.00672993, -0.00587628, -0.00486364, -0.00420486, -0.00401249", \
            "-0.00586946, -0.00585332, -0.00576995, -0.00542704, -0.00461465, -0.00374381, -0.00334134", \
            "0.00917163, 0.00891087, 0.00825946, 0.00697455, 0.00545245, 0.00455145, 0.00414571", \
            "0.0639241, 0.0633539, 0.0618053, 0.0581112, 0.051215, 0.0426579, 0.0357853" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0658488, 0.0658791, 0.0659495, 0.0660874, 0.0662924, 0.066524, 0.066723", \
            "0.0652908, 0.0653327, 0.0654269, 0.0655964, 0.0658262, 0.0660705, 0.0662742", \
            "0.0646313, 0.0646852, 0.0648107, 0.0650405, 0.0653296, 0.0656097, 0.0658293", \
            "0.0648193, 0.0648372, 0.0648935, 0.0650562, 0.0653251, 0.0656153, 0.0658374", \
            "0.069493, 0.0694026, 0.0691847, 0.0687939, 0.0683864, 0.0681908, 0.068179", \
            "0.0878591, 0.0876127, 0.086947, 0.0854149, 0.082804, 0.0799586, 0.0780338", \
            "0.144185, 0.143797, 0.142704, 0.139893, 0.133708, 0.123885, 0.113667" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.566798, 0.58029, 0.620111, 0.736712, 1.08345, 2.1254, 5.23685", \
            "0.568924, 0.582398, 0.622184, 0.738969, 1.08586, 2.12803, 5.23919", \
            "0.578271, 0.591815, 0.631757, 0.748819, 1.09603, 2.13821, 5.24972", \
            "0.609776, 0.623578, 0.66406, 0.782348, 1.13065, 2.17309, 5.28425", \
            "0.679104, 0.693754, 0.736177, 0.858287, 1.21056, 2.25426, 5.36498", \
            "0.756801, 0.772211, 0.817241, 0.944594, 1.30173, 2.34776, 5.45765", \
            "0.752965, 0.769909, 0.818765, 0.955189, 1.32965, 2.39012, 5.49569" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.424141, 0.435728, 0.469111, 0.565774, 0.852988, 1.72136, 4.31638", \
            "0.427938, 0.439534, 0.472987, 0.569679, 0.857139, 1.72545, 4.32151", \
            "0.439134, 0.450726, 0.48434, 0.581118, 0.86856, 1.737, 4.33422", \
            "0.482691, 0.494338, 0.528425, 0.626133, 0.914608, 1.78286, 4.3796", \
            "0.61677, 0.629222, 0.665124, 0.766208, 1.05775, 1.92659, 4.51977", \
            "0.895857, 0.910105, 0.950233, 1.05868, 1.35443, 2.22324, 4.81513", \
            "1.45133, 1.46914, 1.51832, 1.64468, 1.96335, 2.84834, 5.43653" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.322037, 0.339988, 0.39329, 0.54935, 1.01318, 2.40391, 6.53546", \
            "0.322056, 0.33986, 0.393373, 0.549285, 1.01304, 2.40321, 6.53886", \
            "0.322258, 0.339886, 0.393499, 0.549292, 1.01316, 2.40417, 6.5366", \
            "0.323319, 0.340938, 0.394191, 0.549696, 1.01327, 2.40283, 6.5388", \
            "0.330281, 0.348413, 0.402732, 0.55643, 1.01509, 2.40369, 6.5392", \
            "0.298563, 0.317078, 0.371334, 0.529398, 1.00238, 2.39894, 6.5385", \
            "0.321498, 0.339436, 0.39322, 0.548082, 1.00291, 2.38294, 6.52602" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.219287, 0.235284, 0.282764, 0.426721, 0.860987, 2.17035, 6.0569", \
            "0.219213, 0.23525, 0.282784, 0.426776, 0.862032, 2.17056, 6.05324", \
            "0.219241, 0.235265, 0.282851, 0.426608, 0.861697, 2.17048, 6.04733", \
            "0.21993, 0.235471, 0.283294, 0.426464, 0.861031, 2.1704, 6.0523", \
            "0.227534, 0.242889, 0.288804, 0.429239, 0.862506, 2.16934, 6.05693", \
            "0.239834, 0.253816, 0.296801, 0.430816, 0.85889, 2.1679, 6.05602", \
            "0.315108, 0.327467, 0.368315, 0.490388, 0.887015, 2.16547, 6.04013" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.14957, 0.162086, 0.198192, 0.301997, 0.605241, 1.50198, 4.16249", \
            "0.153084, 0.165891, 0.202741, 0.307773, 0.612257, 1.50959, 4.16992", \
            "0.164011, 0.17714, 0.215025, 0.322265, 0.629178, 1.52804, 4.18959", \
            "0.20531, 0.217973, 0.255331, 0.363538, 0.673321, 1.57509, 4.23778", \
            "0.30375, 0.322319, 0.37266, 0.496562, 0.804503, 1.7067, 4.37079", \
            "0.472319, 0.500898, 0.578363, 0.767943, 1.18313, 2.09661, 4.75244", \
            "0.794129, 0.837566, 0.955312, 1.2451, 1.87977, 3.1659, 5.87116" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.11776, 0.129888, 0.164739, 0.267303, 0.566221, 1.44557, 4.05174", \
            "0.120424, 0.13285, 0.168392, 0.27201, 0.571666, 1.45137, 4.05709", \
            "0.131719, 0.144029, 0.179731, 0.284334, 0.585111, 1.46577, 4.07114", \
            "0.172314, 0.185416, 0.218779, 0.320897, 0.621844, 1.50333, 4.11019", \
            "0.222633, 0.242049, 0.295339, 0.427033, 0.732062, 1.60948, 4.21576", \
            "0.27329, 0.30169, 0.378715, 0.570228, 1.00603, 1.93032, 4.52201", \
            "0.26618, 0.310945, 0.429336, 0.71666, 1.34947, 2.68739, 5.43481" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.127332, 0.143296, 0.190614, 0.33117, 0.746735, 1.98057, 5.64334", \
            "0.127236, 0.143211, 0.190633, 0.331369, 0.746587, 1.98061, 5.65084", \
            "0.127256, 0.143279, 0.190564, 0.331594, 0.746736, 1.98224, 5.64326", \
            "0.132029, 0.146336, 0.190957, 0.331099, 0.746738, 1.98043, 5.64361", \
            "0.205346, 0.220332, 0.261971, 0.371834, 0.749239, 1.9815, 5.64403", \
            "0.38196, 0.402552, 0.458939, 0.598315, 0.932786, 2.00517, 5.64376", \
            "0.780442, 0.813428, 0.903553, 1.11527, 1.56865, 2.57568, 5.72264" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.1557, 0.173692, 0.226715, 0.379713, 0.823886, 2.14286, 6.05006", \
            "0.155538, 0.173699, 0.226758, 0.379748, 0.823736, 2.14273, 6.04198", \
            "0.153979, 0.172312, 0.225841, 0.379707, 0.824459, 2.13864, 6.03878", \
            "0.172792, 0.187552, 0.233029, 0.377006, 0.824763, 2.13941, 6.05642", \
            "0.25213, 0.272054, 0.326494, 0.447966, 0.837517, 2.13957, 6.05518", \
            "0.404176, 0.428659, 0.496796, 0.673285, 1.08052, 2.20484, 6.0467", \
            "0.754036, 0.792722, 0.890559, 1.13057, 1.68304, 2.9092, 6.22201" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.622754, 0.636611, 0.676651, 0.793383, 1.13936, 2.17947, 5.28866", \
            "0.6284, 0.642231, 0.682335, 0.799355, 1.14567, 2.18627, 5.29582", \
            "0.643416, 0.657076, 0.697327, 0.814602, 1.16116, 2.20194, 5.31209", \
            "0.669722, 0.68372, 0.724352, 0.842876, 1.19106, 2.23289, 5.34359", \
            "0.719896, 0.734515, 0.777038, 0.899224, 1.25216, 2.29691, 5.40841", \
            "0.808782, 0.824678, 0.870524, 0.998619, 1.35301, 2.39802, 5.5094", \
            "0.850414, 0.86843, 0.920191, 1.06177, 1.4405, 2.49736, 5.59718" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.408729, 0.421863, 0.458763, 0.562461, 0.859794, 1.73814, 4.34208", \
            "0.412403, 0.425624, 0.462606, 0.566226, 0.863459, 1.74168, 4.3473", \
            "0.427159, 0.440273, 0.477338, 0.581088, 0.878635, 1.75628, 4.36154", \
            "0.47686, 0.49, 0.526974, 0.631044, 0.928681, 1.80629, 4.41171", \
            "0.624427, 0.63741, 0.674864, 0.779333, 1.07753, 1.95629, 4.5614", \
            "0.916435, 0.931054, 0.971887, 1.08096, 1.3814, 2.25997, 4.86512", \
            "1.46638, 1.48475, 1.5343, 1.65828, 1.97042, 2.85555, 5.4598" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.319153, 0.33716, 0.390652, 0.547267, 1.01205, 2.40285, 6.53572", \
            "0.319376, 0.337208, 0.390926, 0.547544, 1.01264, 2.40362, 6.53736", \
            "0.318918, 0.337433, 0.39114, 0.547628, 1.01291, 2.40427, 6.53883", \
            "0.320387, 0.33815, 0.391653, 0.548144, 1.01295, 2.40437, 6.534", \
            "0.330592, 0.348681, 0.400163, 0.55293, 1.01419, 2.40427, 6.5365", \
            "0.310458, 0.327964, 0.381232, 0.535739, 0.99936, 2.39803, 6.53744", \
            "0.345969, 0.363851, 0.417293, 0.568588, 1.01123, 2.37646, 6.51584" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.180257, 0.195636, 0.242684, 0.386384, 0.824534, 2.13917, 6.04515", \
            "0.180418, 0.195767, 0.243063, 0.38624, 0.823636, 2.1392, 6.03829", \
            "0.180168, 0.195627, 0.243032, 0.386151, 0.824913, 2.13796, 6.0415", \
            "0.180507, 0.195829, 0.24267, 0.386047, 0.825098, 2.13849, 6.04061", \
            "0.184158, 0.199306, 0.24517, 0.387244, 0.823909, 2.14002, 6.03841", \
            "0.217819, 0.230511, 0.270785, 0.402284, 0.829356, 2.13858, 6.0465", \
            "0.309325, 0.319858, 0.353858, 0.465882, 0.861567, 2.14965, 6.04603" \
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
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.175512, 0.188277, 0.22484, 0.328892, 0.632043, 1.52898, 4.18908", \
            "0.180514, 0.193528, 0.23071, 0.335896, 0.640232, 1.53763, 4.19823", \
            "0.192779, 0.206093, 0.244278, 0.351781, 0.658628, 1.5574, 4.21856", \
            "0.222781, 0.2359, 0.274097, 0.383321, 0.693883, 1.59573, 4.25819", \
            "0.292529, 0.309058, 0.354812, 0.474645, 0.786751, 1.69091, 4.35518", \
            "0.412753, 0.438053, 0.506433, 0.674188, 1.05553, 1.9741, 4.63299", \
            "0.620761, 0.658962, 0.762922, 1.01997, 1.58312, 2.74862, 5.45646" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.151621, 0.163358, 0.197938, 0.299185, 0.596527, 1.47446, 4.07515", \
            "0.154278, 0.166, 0.20081, 0.302349, 0.60011, 1.47798, 4.07869", \
            "0.165592, 0.177577, 0.212613, 0.314644, 0.612882, 1.4909, 4.09175", \
            "0.206413, 0.217825, 0.251828, 0.353001, 0.650949, 1.5288, 4.13019", \
            "0.284413, 0.301258, 0.347995, 0.467693, 0.763736, 1.63811, 4.23724", \
            "0.384603, 0.408246, 0.474031, 0.646088, 1.05628, 1.96194, 4.54528", \
            "0.50703, 0.541935, 0.638147, 0.884486, 1.46236, 2.74845, 5.46436" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.127263, 0.143223, 0.190615, 0.331296, 0.746516, 1.98115, 5.64549", \
            "0.127271, 0.143311, 0.190582, 0.331319, 0.747644, 1.98028, 5.64568", \
            "0.127336, 0.143309, 0.190665, 0.331344, 0.74771, 1.98221, 5.64535", \
            "0.130502, 0.145463, 0.191357, 0.331319, 0.746682, 1.98212, 5.6458", \
            "0.188091, 0.201653, 0.2416, 0.359848, 0.75092, 1.98219, 5.64985", \
            "0.3634, 0.37948, 0.424902, 0.547217, 0.886182, 2.00648, 5.64017", \
            "0.763793, 0.789216, 0.856568, 1.02734, 1.42745, 2.4348, 5.72616" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.196186, 0.213251, 0.264379, 0.41525, 0.859823, 2.16874, 6.04961", \
            "0.196174, 0.213289, 0.264289, 0.415314, 0.859649, 2.17141, 6.05069", \
            "0.195364, 0.212695, 0.263863, 0.415373, 0.859693, 2.16714, 6.05119", \
            "0.205477, 0.220622, 0.267092, 0.4122, 0.859436, 2.16925, 6.04906", \
            "0.291668, 0.309229, 0.358211, 0.475905, 0.87013, 2.17094, 6.04871", \
            "0.445626, 0.468276, 0.534249, 0.705649, 1.10181, 2.22916, 6.05168", \
            "0.795461, 0.829198, 0.920383, 1.15223, 1.69768, 2.91707, 6.23026" \
          );
        }
      }
    }
  }
}
