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
      capacitance : 0.00662547;
      direction : "input";
      fall_capacitance : 0.00662542;
      rise_capacitance : 0.00662552;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00670387;
      direction : "input";
      fall_capacitance : 0.00668953;
      rise_capacitance : 0.00671821;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("C") {
      capacitance : 0.00753204;
      direction : "input";
      fall_capacitance : 0.00751926;
      rise_capacitance : 0.00754483;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B&!C) | (!A&!B&C) | (!A&B&!C) | (!A&B&C) | (A&!B&!C) | (A&!B&C) | (A&B&!C)";
      max_capacitance : 0.07727;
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
            "0.000894677, 0.000935032, 0.00100058, 0.001061, 0.00108753, 0.00107498, 0.00100102", \
            "0.000671896, 0.00073028, 0.000836085, 0.000958372, 0.0010378, 0.0010528, 0.000990238", \
            "0.000287937, 0.00036635, 0.000524398, 0.000745306, 0.000926823, 0.00100396, 0.000969153", \
            "0.000104638, 0.000152193, 0.000271377, 0.000496591, 0.000760757, 0.000918515, 0.000929792", \
            "0.0016406, 0.00154461, 0.00135917, 0.00113139, 0.00101851, 0.00100167, 0.000944738", \
            "0.00901953, 0.00869442, 0.0079332, 0.0064824, 0.00455415, 0.00288832, 0.00179692", \
            "0.0331455, 0.0325611, 0.0311069, 0.0279072, 0.022193, 0.0148674, 0.0084454" \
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
            "0.0173038, 0.0174209, 0.017602, 0.0177835, 0.0178979, 0.0179482, 0.0179542", \
            "0.0169427, 0.0171072, 0.0174158, 0.0177931, 0.0180739, 0.0182125, 0.0182543", \
            "0.0165075, 0.0166529, 0.0169808, 0.0175146, 0.0180401, 0.0183576, 0.0184842", \
            "0.0165588, 0.0166135, 0.0167676, 0.0171439, 0.0177403, 0.0182622, 0.0185334", \
            "0.018639, 0.0185691, 0.018426, 0.0182077, 0.0181204, 0.0183194, 0.0185602", \
            "0.0267263, 0.0265234, 0.026043, 0.025016, 0.0232895, 0.0213524, 0.0199962", \
            "0.0517611, 0.0514133, 0.0505433, 0.0485425, 0.0446403, 0.0383396, 0.0308407" \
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
            "0.00116566, 0.00120345, 0.0012585, 0.00130111, 0.00131499, 0.00129652, 0.00122017", \
            "0.0010017, 0.00105231, 0.00113754, 0.00122622, 0.00127789, 0.00127896, 0.00121076", \
            "0.000644212, 0.000716507, 0.00085696, 0.00104216, 0.00118486, 0.00123785, 0.00119224", \
            "0.000198638, 0.000267711, 0.000425341, 0.000693972, 0.000975988, 0.00113827, 0.00114757", \
            "0.00095452, 0.000928689, 0.000887756, 0.000882048, 0.000984584, 0.00110666, 0.00111972", \
            "0.0073565, 0.00710919, 0.00653389, 0.00544676, 0.00399477, 0.00273264, 0.00186466", \
            "0.0314886, 0.0309384, 0.0295619, 0.026552, 0.0212569, 0.0144864, 0.00849073" \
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
            "0.0251747, 0.0252065, 0.0252718, 0.0253807, 0.0255197, 0.0256648, 0.0257913", \
            "0.0249671, 0.0250198, 0.0251279, 0.0252966, 0.025486, 0.0256585, 0.0257953", \
            "0.0245126, 0.0245851, 0.024746, 0.0250225, 0.0253408, 0.025601, 0.0257787", \
            "0.0242744, 0.0243185, 0.0244309, 0.0246866, 0.0250838, 0.0254683, 0.0257284", \
            "0.0260771, 0.0260237, 0.025908, 0.0257272, 0.0255942, 0.0256525, 0.0257998", \
            "0.0341635, 0.0339949, 0.033574, 0.032635, 0.0309577, 0.028948, 0.0274317", \
            "0.0596733, 0.0593955, 0.0586605, 0.0568964, 0.0531019, 0.0466426, 0.0387909" \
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
            "-0.000521559, -0.000419474, -0.000253878, -0.000120571, -7.1855e-05, -7.77711e-05, -0.000149308", \
            "-0.000805672, -0.000691369, -0.000487642, -0.000272085, -0.0001436, -0.000107158, -0.000161036", \
            "-0.001403, -0.00127769, -0.00101852, -0.000649979, -0.000339817, -0.000191279, -0.000195368", \
            "-0.00212078, -0.00202329, -0.00178841, -0.00133692, -0.000785459, -0.000407747, -0.000287745", \
            "-0.0013722, -0.00138893, -0.00140432, -0.00134349, -0.00105655, -0.000649306, -0.000417709", \
            "0.00689138, 0.0066402, 0.00604227, 0.00485343, 0.00314473, 0.00161404, 0.000621063", \
            "0.0400186, 0.039425, 0.0379227, 0.0345443, 0.0282715, 0.0195682, 0.0112088" \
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
            "0.0342895, 0.03432, 0.034402, 0.0345835, 0.034877, 0.035222, 0.0355541", \
            "0.0340242, 0.0340523, 0.0341226, 0.0342967, 0.034589, 0.0349348, 0.0352645", \
            "0.0337061, 0.0337346, 0.0338045, 0.0339866, 0.0343, 0.0346624, 0.0350005", \
            "0.0337996, 0.0338002, 0.033814, 0.0339204, 0.0341812, 0.0345289, 0.0348676", \
            "0.0364391, 0.0363545, 0.036146, 0.0357711, 0.0353556, 0.0351156, 0.0351063", \
            "0.0474461, 0.0472327, 0.046688, 0.0454497, 0.0431587, 0.0402272, 0.0377906", \
            "0.0823531, 0.0820115, 0.0811099, 0.0788824, 0.0739434, 0.0651996, 0.054264" \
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
            "0.0906943, 0.100769, 0.12814, 0.20256, 0.406009, 0.96512, 2.50498", \
            "0.0937911, 0.103987, 0.131717, 0.206659, 0.410548, 0.969843, 2.50989", \
            "0.106142, 0.116362, 0.144303, 0.220005, 0.424739, 0.984633, 2.52489", \
            "0.145901, 0.157785, 0.187517, 0.261697, 0.466798, 1.02733, 2.56786", \
            "0.202689, 0.22166, 0.268436, 0.37353, 0.59245, 1.15082, 2.69062", \
            "0.268388, 0.297686, 0.370241, 0.53561, 0.871532, 1.51403, 3.04409", \
            "0.319781, 0.363864, 0.473803, 0.72632, 1.24876, 2.24481, 4.07661" \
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
            "0.104975, 0.116212, 0.145732, 0.22411, 0.436315, 1.01832, 2.61993", \
            "0.108242, 0.119776, 0.150273, 0.230186, 0.443651, 1.02644, 2.62856", \
            "0.12222, 0.133585, 0.164203, 0.245265, 0.460773, 1.04491, 2.64803", \
            "0.170053, 0.182323, 0.211736, 0.291342, 0.50726, 1.09276, 2.69722", \
            "0.245941, 0.265685, 0.314895, 0.424672, 0.648193, 1.23127, 2.83539", \
            "0.368857, 0.39829, 0.47174, 0.639937, 0.990265, 1.64299, 3.23551", \
            "0.58499, 0.630584, 0.743884, 0.998313, 1.52269, 2.5521, 4.4118" \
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
            "0.105008, 0.118888, 0.156949, 0.259734, 0.540635, 1.31247, 3.44048", \
            "0.104597, 0.118672, 0.156609, 0.25974, 0.540538, 1.31252, 3.44055", \
            "0.102542, 0.11694, 0.155766, 0.259553, 0.540681, 1.31295, 3.44061", \
            "0.121742, 0.132806, 0.16473, 0.259531, 0.54055, 1.31291, 3.44009", \
            "0.186989, 0.201688, 0.239571, 0.332041, 0.564413, 1.31294, 3.43997", \
            "0.350957, 0.371266, 0.422363, 0.538478, 0.795155, 1.41883, 3.43965", \
            "0.724513, 0.758551, 0.83936, 1.01677, 1.3723, 2.09047, 3.79057" \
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
            "0.101143, 0.116441, 0.15866, 0.275136, 0.597164, 1.48211, 3.92717", \
            "0.101093, 0.116428, 0.158696, 0.275218, 0.597165, 1.48268, 3.92654", \
            "0.101028, 0.116393, 0.158636, 0.275214, 0.597025, 1.48423, 3.92806", \
            "0.12081, 0.132587, 0.168004, 0.275542, 0.597011, 1.48417, 3.92518", \
            "0.203446, 0.220682, 0.262715, 0.352978, 0.619747, 1.4838, 3.92849", \
            "0.343343, 0.368352, 0.433323, 0.582288, 0.881618, 1.58714, 3.92705", \
            "0.641791, 0.679584, 0.773858, 0.990069, 1.44933, 2.34135, 4.27079" \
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
            "0.133992, 0.144167, 0.171578, 0.245811, 0.449099, 1.00807, 2.54794", \
            "0.138012, 0.148268, 0.175963, 0.250615, 0.454172, 1.01334, 2.55312", \
            "0.15123, 0.161707, 0.189857, 0.265285, 0.469665, 1.02924, 2.56954", \
            "0.181382, 0.193062, 0.222696, 0.299292, 0.504896, 1.06553, 2.60625", \
            "0.226638, 0.24284, 0.283619, 0.379642, 0.599561, 1.16051, 2.70152", \
            "0.264882, 0.291491, 0.357562, 0.506561, 0.810357, 1.43654, 2.9734", \
            "0.255509, 0.294327, 0.39308, 0.623348, 1.1012, 2.005, 3.76034" \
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
            "0.157066, 0.167782, 0.196837, 0.275381, 0.488342, 1.07124, 2.6746", \
            "0.161298, 0.172172, 0.201573, 0.280569, 0.493997, 1.07693, 2.68073", \
            "0.174651, 0.18569, 0.215565, 0.295448, 0.509933, 1.09379, 2.6978", \
            "0.2214, 0.232245, 0.26177, 0.341521, 0.556617, 1.1416, 2.74624", \
            "0.33431, 0.349864, 0.389816, 0.484043, 0.698492, 1.2806, 2.88371", \
            "0.514734, 0.537792, 0.597697, 0.74383, 1.06473, 1.69461, 3.28513", \
            "0.849743, 0.884175, 0.972485, 1.18626, 1.66094, 2.6419, 4.46664" \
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
            "0.107083, 0.120611, 0.157834, 0.259971, 0.540635, 1.31266, 3.44053", \
            "0.107124, 0.120657, 0.157776, 0.260056, 0.540681, 1.31257, 3.44013", \
            "0.107338, 0.12067, 0.157814, 0.259878, 0.540667, 1.3128, 3.43874", \
            "0.119208, 0.131181, 0.164997, 0.261749, 0.540714, 1.31286, 3.43882", \
            "0.182514, 0.194811, 0.22778, 0.315038, 0.561045, 1.31269, 3.44014", \
            "0.362089, 0.375788, 0.412931, 0.507497, 0.74372, 1.39349, 3.44065", \
            "0.77896, 0.799142, 0.851926, 0.981272, 1.27577, 1.94157, 3.70211" \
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
            "0.152329, 0.167642, 0.209971, 0.32658, 0.648666, 1.53794, 3.98477", \
            "0.152385, 0.167698, 0.210025, 0.326737, 0.649087, 1.53754, 3.98321", \
            "0.15235, 0.167552, 0.209847, 0.326585, 0.649157, 1.53715, 3.98309", \
            "0.15923, 0.173118, 0.212323, 0.32678, 0.64885, 1.5371, 3.98377", \
            "0.245871, 0.260499, 0.296794, 0.386671, 0.666172, 1.53772, 3.98268", \
            "0.401354, 0.424317, 0.484478, 0.623909, 0.911065, 1.63122, 3.98403", \
            "0.696797, 0.732338, 0.821404, 1.02929, 1.48371, 2.36851, 4.31918" \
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
            "0.159331, 0.170012, 0.198322, 0.273279, 0.476844, 1.03601, 2.57584", \
            "0.163679, 0.174464, 0.203083, 0.278749, 0.482963, 1.0425, 2.58243", \
            "0.175866, 0.186779, 0.215881, 0.292842, 0.498603, 1.05896, 2.59949", \
            "0.204092, 0.215109, 0.244456, 0.322226, 0.530055, 1.09247, 2.63377", \
            "0.246819, 0.260634, 0.296222, 0.384831, 0.600325, 1.16321, 2.70567", \
            "0.281126, 0.302745, 0.356855, 0.481463, 0.752903, 1.36132, 2.89697", \
            "0.293354, 0.324762, 0.404816, 0.593054, 0.989473, 1.78069, 3.47425" \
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
            "0.12935, 0.137389, 0.158918, 0.215623, 0.365, 0.766001, 1.86173", \
            "0.133243, 0.1413, 0.162878, 0.219684, 0.369043, 0.770267, 1.86632", \
            "0.147876, 0.155989, 0.1777, 0.234744, 0.384388, 0.785599, 1.88139", \
            "0.197129, 0.20477, 0.225852, 0.282492, 0.432071, 0.833497, 1.92958", \
            "0.300486, 0.312361, 0.343052, 0.416487, 0.574837, 0.97359, 2.06775", \
            "0.453167, 0.470487, 0.515558, 0.626754, 0.877831, 1.38009, 2.46786", \
            "0.710982, 0.736164, 0.802054, 0.963418, 1.32868, 2.1023, 3.59428" \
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
            "0.106898, 0.120353, 0.15758, 0.259889, 0.540517, 1.31301, 3.44053", \
            "0.106956, 0.120452, 0.157652, 0.259996, 0.540634, 1.31297, 3.44055", \
            "0.107189, 0.120542, 0.157724, 0.259955, 0.540663, 1.31254, 3.44058", \
            "0.112355, 0.124811, 0.160214, 0.26052, 0.54058, 1.31259, 3.44009", \
            "0.159121, 0.171175, 0.204532, 0.295032, 0.553649, 1.31285, 3.44035", \
            "0.321401, 0.333432, 0.367025, 0.457349, 0.698971, 1.37995, 3.44136", \
            "0.75116, 0.765483, 0.804522, 0.909275, 1.17246, 1.83606, 3.67457" \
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
            "0.140026, 0.150514, 0.179267, 0.258348, 0.476489, 1.08071, 2.74444", \
            "0.139943, 0.150436, 0.179225, 0.258213, 0.476774, 1.07983, 2.74567", \
            "0.138968, 0.1497, 0.178819, 0.258009, 0.476738, 1.08078, 2.74422", \
            "0.148334, 0.157758, 0.183898, 0.258596, 0.476661, 1.08083, 2.74556", \
            "0.236605, 0.247569, 0.27551, 0.338352, 0.514686, 1.08118, 2.7453", \
            "0.399101, 0.416747, 0.46104, 0.566186, 0.789433, 1.25801, 2.75426", \
            "0.724268, 0.751705, 0.819525, 0.978668, 1.32366, 2.01892, 3.33627" \
          );
        }
      }
    }
  }
}
