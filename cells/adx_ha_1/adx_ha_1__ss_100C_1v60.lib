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
  cell ("adx_ha_1") {
    area : 71.3184;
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
      capacitance : 0.02198;
      direction : "input";
      fall_capacitance : 0.0227653;
      max_transition : 5.0;
      rise_capacitance : 0.0211947;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0225014;
      direction : "input";
      fall_capacitance : 0.0224278;
      max_transition : 5.0;
      rise_capacitance : 0.0225751;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.341807;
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
            "0.0005, 0.00148402, 0.0044046, 0.013073, 0.0388011, 0.115163, 0.341807" \
          );
          values ( \
            "0.0471984, 0.046796, 0.0479931, 0.0474554, 0.0477098, 0.048247, 0.0490045", \
            "0.0462826, 0.0464653, 0.0468862, 0.047295, 0.0475813, 0.0481966, 0.0485104", \
            "0.044711, 0.0458414, 0.0462096, 0.0466118, 0.0469891, 0.0478581, 0.0485888", \
            "0.0453006, 0.0458019, 0.0460835, 0.04654, 0.0473054, 0.0489502, 0.0500858", \
            "0.0500042, 0.0503272, 0.0504429, 0.0508302, 0.0557859, 0.058324, 0.0592355", \
            "0.0676838, 0.0678462, 0.0677504, 0.0678307, 0.0690658, 0.0704714, 0.0982165", \
            "0.116494, 0.119703, 0.119263, 0.118895, 0.1189, 0.121284, 0.149956" \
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
            "0.00380705, 0.00423809, 0.00567334, 0.0044096, 0.00453083, 0.00474809, 0.00595871", \
            "0.0029271, 0.00300284, 0.00324038, 0.0034828, 0.00360618, 0.00390573, 0.00582821", \
            "0.00110362, 0.00135649, 0.00157845, 0.0018261, 0.00197975, 0.00237911, 0.00372357", \
            "0.000446262, 0.00055552, 0.000670597, 0.000904019, 0.0011137, 0.00142892, 0.00253428", \
            "0.00354893, 0.00354244, 0.0035186, 0.00366797, 0.00377511, 0.00410244, 0.00543064", \
            "0.0196805, 0.0196662, 0.0194218, 0.0191621, 0.0190416, 0.0194589, 0.0206051", \
            "0.0739264, 0.0730755, 0.0725524, 0.0717727, 0.0709751, 0.070875, 0.0714331" \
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
            "0.064636, 0.0647413, 0.0652408, 0.0657696, 0.0664075, 0.067317, 0.0684126", \
            "0.0627022, 0.064539, 0.0650176, 0.065543, 0.0662077, 0.0671683, 0.0679374", \
            "0.0616792, 0.0640958, 0.0645933, 0.0651307, 0.0658938, 0.0670077, 0.0682907", \
            "0.06298, 0.0639973, 0.0645064, 0.0650358, 0.0661834, 0.0678656, 0.0697022", \
            "0.0679179, 0.0689792, 0.0690445, 0.0696485, 0.072247, 0.0761733, 0.0785106", \
            "0.0867578, 0.0873062, 0.0871707, 0.0871979, 0.0878166, 0.0895205, 0.114696", \
            "0.13852, 0.141204, 0.140775, 0.140411, 0.140389, 0.144128, 0.161437" \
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
            "-0.00173249, -0.00163982, -0.00132636, -0.00102015, -0.000742998, -0.000274711, 0.00105348", \
            "-0.0033011, -0.00290634, -0.0025925, -0.0022841, -0.00201435, -0.00149243, 0.00063713", \
            "-0.00574449, -0.00527507, -0.00496965, -0.00466798, -0.00437415, -0.00388004, -0.00224942", \
            "-0.0075229, -0.00734168, -0.00710464, -0.00682463, -0.00650005, -0.00605493, -0.00495642", \
            "-0.00599085, -0.00581442, -0.00577367, -0.0057563, -0.00540092, -0.00489659, -0.0034614", \
            "0.00928167, 0.00933203, 0.00912726, 0.00894484, 0.00918948, 0.00953447, 0.0107173", \
            "0.0655852, 0.0647732, 0.0642607, 0.063529, 0.0628205, 0.0624614, 0.0634758" \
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
            "0.191416, 0.212666, 0.265964, 0.391435, 0.742694, 1.74895, 4.6299", \
            "0.194346, 0.215717, 0.267411, 0.394556, 0.745937, 1.74014, 4.63263", \
            "0.208691, 0.230086, 0.281556, 0.408783, 0.760384, 1.75463, 4.6462", \
            "0.258414, 0.278797, 0.329291, 0.456934, 0.809507, 1.80379, 4.69528", \
            "0.351726, 0.374532, 0.429596, 0.563532, 0.912813, 1.89352, 4.77806", \
            "0.487757, 0.514497, 0.57591, 0.717062, 1.08333, 2.13422, 4.81393", \
            "0.690857, 0.725407, 0.80202, 0.966443, 1.35681, 2.42335, 5.44743" \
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
            "0.166067, 0.185118, 0.23497, 0.337685, 0.635426, 1.51337, 4.11965", \
            "0.168711, 0.187754, 0.232418, 0.340186, 0.637963, 1.51592, 4.12239", \
            "0.18264, 0.201338, 0.245741, 0.353333, 0.651329, 1.5293, 4.13434", \
            "0.228058, 0.246545, 0.290395, 0.398111, 0.696555, 1.57481, 4.17898", \
            "0.307946, 0.328771, 0.376761, 0.489669, 0.791271, 1.66977, 4.27583", \
            "0.425749, 0.452403, 0.510601, 0.633504, 0.943394, 1.82943, 4.43516", \
            "0.590706, 0.625697, 0.703541, 0.857614, 1.19275, 2.11166, 4.73564" \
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
            "0.0487669, 0.065361, 0.12116, 0.265624, 0.727054, 2.10583, 6.1987", \
            "0.0490514, 0.0656942, 0.114879, 0.26559, 0.72704, 2.10585, 6.19872", \
            "0.0487267, 0.0658955, 0.115195, 0.2657, 0.727014, 2.10581, 6.1987", \
            "0.0495089, 0.0664009, 0.115745, 0.265873, 0.727086, 2.10585, 6.19869", \
            "0.0612917, 0.0793985, 0.128062, 0.274464, 0.728145, 2.10585, 6.19867", \
            "0.0810953, 0.09975, 0.147994, 0.290062, 0.741131, 2.11096, 6.19863", \
            "0.121411, 0.143932, 0.196526, 0.338205, 0.77408, 2.12722, 6.20697" \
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
            "0.0557782, 0.0715574, 0.130316, 0.264412, 0.710945, 2.05046, 6.02953", \
            "0.0554411, 0.0716723, 0.119628, 0.264349, 0.710934, 2.05047, 6.02958", \
            "0.0544617, 0.0717747, 0.119152, 0.264543, 0.710879, 2.05044, 6.02957", \
            "0.0557069, 0.0733625, 0.120179, 0.264709, 0.710895, 2.05048, 6.02948", \
            "0.0686831, 0.0861339, 0.132829, 0.274408, 0.713655, 2.0505, 6.02951", \
            "0.0928541, 0.113752, 0.16101, 0.294738, 0.72857, 2.05754, 6.02949", \
            "0.138229, 0.166808, 0.22495, 0.357503, 0.777697, 2.10342, 6.04485" \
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
            "0.222396, 0.243697, 0.295834, 0.424624, 0.778114, 1.78568, 4.68802", \
            "0.224298, 0.246522, 0.298677, 0.427502, 0.781013, 1.78892, 4.69107", \
            "0.240045, 0.262128, 0.314063, 0.442941, 0.796562, 1.80414, 4.70516", \
            "0.291359, 0.312506, 0.363863, 0.49265, 0.846909, 1.85511, 4.73621", \
            "0.411006, 0.433455, 0.48756, 0.61931, 0.974225, 1.97028, 4.8643", \
            "0.596171, 0.622347, 0.682404, 0.821327, 1.18679, 2.23943, 4.99605", \
            "0.912235, 0.944411, 1.01709, 1.17229, 1.55148, 2.61405, 5.6805" \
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
            "0.187585, 0.206682, 0.252078, 0.360621, 0.659072, 1.53722, 4.1432", \
            "0.191934, 0.211136, 0.256468, 0.365098, 0.663567, 1.54174, 4.14729", \
            "0.206344, 0.225448, 0.270461, 0.37906, 0.677649, 1.55563, 4.16057", \
            "0.240266, 0.258934, 0.303573, 0.412047, 0.710947, 1.58929, 4.1947", \
            "0.302473, 0.324246, 0.373923, 0.487568, 0.788607, 1.66725, 4.27327", \
            "0.381636, 0.40937, 0.471272, 0.600758, 0.913972, 1.7978, 4.40356", \
            "0.45419, 0.490998, 0.573138, 0.739154, 1.08832, 2.01345, 4.63674" \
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
            "0.0528344, 0.0690836, 0.118005, 0.267448, 0.728549, 2.10705, 6.19966", \
            "0.0521249, 0.0689853, 0.117919, 0.267563, 0.728509, 2.10705, 6.19965", \
            "0.0523878, 0.0685228, 0.117329, 0.267699, 0.72858, 2.10703, 6.19964", \
            "0.0519028, 0.0692086, 0.11832, 0.267571, 0.728536, 2.10699, 6.19963", \
            "0.0621671, 0.0794305, 0.127089, 0.27279, 0.729017, 2.10705, 6.1997", \
            "0.0805706, 0.0988782, 0.14586, 0.28776, 0.74017, 2.11075, 6.19996", \
            "0.118907, 0.139459, 0.187074, 0.323115, 0.760655, 2.12409, 6.20691" \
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
            "0.0565863, 0.0720946, 0.120496, 0.265043, 0.711044, 2.05039, 6.0295", \
            "0.0567428, 0.0723769, 0.120609, 0.265018, 0.711064, 2.05042, 6.02953", \
            "0.0546636, 0.0729529, 0.12009, 0.264924, 0.711049, 2.05044, 6.02946", \
            "0.056295, 0.0732572, 0.120947, 0.265304, 0.711064, 2.05044, 6.02951", \
            "0.0686513, 0.0859337, 0.133276, 0.273291, 0.712798, 2.05045, 6.02954", \
            "0.0932331, 0.115548, 0.167288, 0.301806, 0.729151, 2.05496, 6.02952", \
            "0.140456, 0.170304, 0.23496, 0.376122, 0.792055, 2.10755, 6.04298" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.341807;
      max_transition : 5.0;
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
            "0.0603058, 0.0601806, 0.0607494, 0.0614666, 0.0598742, 0.056931, 0.0571285", \
            "0.0600224, 0.0604442, 0.0609186, 0.0607923, 0.0583926, 0.0569637, 0.0569253", \
            "0.0600414, 0.0604834, 0.0610757, 0.0613547, 0.0577358, 0.0570043, 0.0573638", \
            "0.0595162, 0.059359, 0.0590725, 0.0584136, 0.0574008, 0.056809, 0.0577142", \
            "0.0594328, 0.0594843, 0.0593622, 0.0590296, 0.0585606, 0.0594536, 0.0613528", \
            "0.0658526, 0.065832, 0.0657862, 0.0656845, 0.0654285, 0.0650128, 0.0846496", \
            "0.0885538, 0.088508, 0.0883806, 0.0881222, 0.0889528, 0.0898806, 0.0942766" \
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
            "0.0226432, 0.0234067, 0.0237321, 0.0265561, 0.0231797, 0.019901, 0.0197761", \
            "0.0222131, 0.022916, 0.0248024, 0.0248203, 0.0241768, 0.0194574, 0.0196369", \
            "0.0211856, 0.0218429, 0.0243606, 0.023712, 0.0189628, 0.0180302, 0.0183248", \
            "0.0203355, 0.0201558, 0.0198705, 0.0192044, 0.0181495, 0.0172271, 0.017409", \
            "0.0199185, 0.0200684, 0.0199972, 0.0196603, 0.0189307, 0.0179823, 0.0178513", \
            "0.0261616, 0.0261258, 0.0260265, 0.0261921, 0.025968, 0.0255769, 0.024312", \
            "0.0513785, 0.0512823, 0.0510438, 0.0505542, 0.0496653, 0.0494805, 0.0491009" \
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
            "0.00380157, 0.00389653, 0.00406512, 0.00424834, 0.00440736, 0.00459278, 0.00535395", \
            "0.00278762, 0.0030349, 0.00329184, 0.00360195, 0.00388282, 0.00421842, 0.00565746", \
            "0.00125576, 0.00148529, 0.00186819, 0.00247846, 0.00305677, 0.00363091, 0.0042219", \
            "0.000479552, 0.000703387, 0.00104127, 0.00173768, 0.00265179, 0.00339514, 0.00421365", \
            "0.0036024, 0.00362053, 0.00357005, 0.00337888, 0.00386774, 0.00489534, 0.0063136", \
            "0.0196186, 0.0194578, 0.0186933, 0.0169573, 0.0151817, 0.0146256, 0.0141767", \
            "0.0737394, 0.0726642, 0.0710766, 0.0673045, 0.0602512, 0.0518018, 0.0459206" \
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
            "0.0471281, 0.0464142, 0.046516, 0.0466958, 0.0465626, 0.0438362, 0.031187", \
            "0.0454352, 0.0463105, 0.0465008, 0.0467043, 0.0466544, 0.0439268, 0.0307975", \
            "0.0454729, 0.0457301, 0.0459354, 0.046282, 0.0460496, 0.0436531, 0.029046", \
            "0.0451844, 0.0457238, 0.0457871, 0.0458939, 0.0457377, 0.0422269, 0.0282421", \
            "0.0502813, 0.0502586, 0.0500216, 0.048536, 0.0465752, 0.0418256, 0.0273617", \
            "0.0676465, 0.0676542, 0.0669699, 0.064938, 0.0625156, 0.0605397, 0.0289373", \
            "0.117758, 0.119508, 0.118344, 0.115465, 0.109519, 0.102742, 0.0932722" \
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
            "0.0674683, 0.0686125, 0.0694698, 0.0705051, 0.0662342, 0.0652694, 0.0657691", \
            "0.0679539, 0.0687746, 0.0696262, 0.0698746, 0.0661723, 0.065264, 0.0654283", \
            "0.0682296, 0.0687014, 0.0700538, 0.0698619, 0.0661774, 0.065377, 0.0660226", \
            "0.0674363, 0.0672608, 0.0670362, 0.0664458, 0.0654451, 0.0648834, 0.0658304", \
            "0.0660443, 0.0661762, 0.0660446, 0.0657701, 0.0654344, 0.0662378, 0.068856", \
            "0.0725608, 0.0725386, 0.0724902, 0.0724216, 0.0722085, 0.0923494, 0.091055", \
            "0.0980755, 0.0980253, 0.0978931, 0.0976149, 0.0984226, 0.0994544, 0.104241" \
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
            "0.0216669, 0.0222028, 0.0227746, 0.0244296, 0.0221468, 0.0221731, 0.022395", \
            "0.0211075, 0.0216828, 0.0236277, 0.0243658, 0.0213766, 0.0216155, 0.02239", \
            "0.0201702, 0.020579, 0.0231073, 0.0228053, 0.0203614, 0.0203167, 0.020815", \
            "0.0195734, 0.0195486, 0.0196113, 0.0196663, 0.0196757, 0.0196671, 0.0201618", \
            "0.0197905, 0.0199465, 0.0199745, 0.0200538, 0.020121, 0.0200956, 0.020261", \
            "0.0265643, 0.02654, 0.0264806, 0.026598, 0.0267019, 0.0251477, 0.0265927", \
            "0.0544474, 0.0543213, 0.0540146, 0.0534491, 0.0525914, 0.0521936, 0.0524099" \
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
            "-0.00171278, -0.00146732, -0.00124913, -0.000962582, -0.000755595, -0.000378558, 0.000832144", \
            "-0.00307152, -0.00269501, -0.00241642, -0.00200174, -0.0017, -0.00127766, 0.000493165", \
            "-0.00540309, -0.00499272, -0.00459366, -0.0039373, -0.00326091, -0.00270291, -0.00156258", \
            "-0.00735776, -0.0070767, -0.00671402, -0.00586035, -0.00476133, -0.00386786, -0.00298779", \
            "-0.00589371, -0.00599088, -0.00599862, -0.00546085, -0.00468307, -0.00350224, -0.00203928", \
            "0.00924222, 0.00916474, 0.008512, 0.00699026, 0.00559414, 0.00540413, 0.0051195", \
            "0.0654678, 0.0643619, 0.0628162, 0.0591312, 0.052233, 0.0432683, 0.0379502" \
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
            "0.0645877, 0.0648779, 0.0648813, 0.0650623, 0.065016, 0.0632031, 0.0495841", \
            "0.0640014, 0.0646799, 0.0647089, 0.0649009, 0.0647985, 0.062226, 0.0493834", \
            "0.0634927, 0.0642978, 0.0643561, 0.0645195, 0.0645522, 0.0619052, 0.0493308", \
            "0.0638637, 0.0642721, 0.0642764, 0.0643753, 0.0643885, 0.061619, 0.0483893", \
            "0.0686037, 0.0675388, 0.0666774, 0.0674951, 0.0661778, 0.0620945, 0.0483856", \
            "0.086728, 0.0871569, 0.0864848, 0.0838315, 0.0816481, 0.0797948, 0.0493093", \
            "0.138494, 0.141074, 0.139981, 0.137149, 0.130836, 0.12286, 0.11371" \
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
            "0.564977, 0.580234, 0.621407, 0.741878, 1.08805, 2.11414, 5.1016", \
            "0.567851, 0.582284, 0.625324, 0.746987, 1.09198, 2.11627, 5.1039", \
            "0.577859, 0.591075, 0.634688, 0.750457, 1.09494, 2.12352, 5.10163", \
            "0.609713, 0.623481, 0.663945, 0.782012, 1.12977, 2.15883, 5.13654", \
            "0.679099, 0.693809, 0.736322, 0.858256, 1.20954, 2.23027, 5.20026", \
            "0.756632, 0.772319, 0.817269, 0.944624, 1.30167, 2.34748, 5.15963", \
            "0.753129, 0.769965, 0.819032, 0.955238, 1.32977, 2.39005, 5.47765" \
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
            "0.423915, 0.435521, 0.472438, 0.602889, 0.873403, 1.7203, 4.31513", \
            "0.427784, 0.439516, 0.481486, 0.610134, 0.877081, 1.72434, 4.3189", \
            "0.439159, 0.45136, 0.500032, 0.607531, 0.868351, 1.73608, 4.33038", \
            "0.48285, 0.494479, 0.528543, 0.626243, 0.914362, 1.78223, 4.37661", \
            "0.616984, 0.629501, 0.665337, 0.766388, 1.05751, 1.92545, 4.51763", \
            "0.896395, 0.910505, 0.950565, 1.05905, 1.35455, 2.2228, 4.81366", \
            "1.4518, 1.46981, 1.51892, 1.64514, 1.96351, 2.84775, 5.43401" \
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
            "0.686519, 0.339675, 0.397836, 0.576346, 1.02651, 2.40197, 6.53211", \
            "0.321696, 0.340015, 0.400887, 0.582517, 1.02728, 2.40204, 6.53213", \
            "0.321775, 0.340779, 0.41148, 0.578847, 1.01269, 2.40199, 6.53204", \
            "0.322867, 0.341059, 0.393944, 0.549678, 1.01276, 2.40201, 6.53212", \
            "0.329712, 0.348321, 0.402428, 0.556389, 1.01443, 2.40209, 6.53213", \
            "0.298543, 0.317018, 0.371055, 0.529058, 1.00181, 2.39845, 6.53208", \
            "0.321474, 0.34001, 0.393301, 0.547426, 1.00224, 2.38076, 6.51898" \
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
            "0.219247, 0.235222, 0.285479, 0.464699, 0.859942, 2.16634, 6.04528", \
            "0.219158, 0.235514, 0.290157, 0.47709, 0.874858, 2.16635, 6.04517", \
            "0.219603, 0.235799, 0.296424, 0.443987, 0.860632, 2.1663, 6.04527", \
            "0.22, 0.235614, 0.28306, 0.426071, 0.860653, 2.16636, 6.04525", \
            "0.22781, 0.242938, 0.288612, 0.428673, 0.861105, 2.16636, 6.04518", \
            "0.239245, 0.253734, 0.296857, 0.430864, 0.857671, 2.16395, 6.04523", \
            "0.314406, 0.327085, 0.367698, 0.489894, 0.886757, 2.16418, 6.03825" \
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
            "0.149477, 0.162083, 0.198136, 0.301795, 0.604876, 1.50132, 4.16063", \
            "0.152714, 0.165646, 0.202295, 0.307018, 0.611123, 1.50799, 4.16726", \
            "0.16416, 0.177058, 0.214856, 0.322037, 0.628801, 1.5273, 4.18606", \
            "0.205462, 0.21803, 0.255358, 0.363524, 0.673214, 1.57456, 4.23529", \
            "0.303756, 0.322323, 0.372642, 0.496576, 0.804387, 1.70649, 4.36921", \
            "0.472382, 0.500955, 0.578409, 0.768064, 1.18335, 2.09618, 4.75108", \
            "0.794124, 0.837643, 0.955535, 1.24558, 1.88162, 3.1658, 5.8702" \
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
            "0.118268, 0.129324, 0.163557, 0.263857, 0.559295, 1.41443, 3.90465", \
            "0.120032, 0.132085, 0.167054, 0.268439, 0.564587, 1.41969, 3.90967", \
            "0.132005, 0.143984, 0.178703, 0.281112, 0.576479, 1.43364, 3.90813", \
            "0.172611, 0.185307, 0.218466, 0.318579, 0.61373, 1.46191, 3.94354", \
            "0.222438, 0.241897, 0.295022, 0.425203, 0.715171, 1.54873, 4.02273", \
            "0.273176, 0.301527, 0.378468, 0.569877, 1.00446, 1.92652, 4.26504", \
            "0.267329, 0.311255, 0.42914, 0.716437, 1.34925, 2.68608, 5.42434" \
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
            "0.12774, 0.143555, 0.19066, 0.330866, 0.746294, 1.97923, 5.63846", \
            "0.127838, 0.143649, 0.190685, 0.330863, 0.746277, 1.97923, 5.63845", \
            "0.127633, 0.143726, 0.191007, 0.330918, 0.746345, 1.97923, 5.63845", \
            "0.132504, 0.14707, 0.19145, 0.330825, 0.74629, 1.97923, 5.63838", \
            "0.205679, 0.220262, 0.262068, 0.371711, 0.748916, 1.9792, 5.63846", \
            "0.380975, 0.402147, 0.458496, 0.597782, 0.932497, 2.00258, 5.63842", \
            "0.778825, 0.812983, 0.903083, 1.11516, 1.56789, 2.57052, 5.71513" \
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
            "0.152279, 0.169773, 0.221732, 0.374662, 0.820482, 2.13549, 6.036", \
            "0.152077, 0.169821, 0.221869, 0.374762, 0.820497, 2.1355, 6.036", \
            "0.150522, 0.168381, 0.221262, 0.374426, 0.82047, 2.1355, 6.03601", \
            "0.170804, 0.185173, 0.229799, 0.372542, 0.820132, 2.13551, 6.03595", \
            "0.251755, 0.271214, 0.324892, 0.446829, 0.837924, 2.13539, 6.03603", \
            "0.402835, 0.427574, 0.495354, 0.671797, 1.07927, 2.19786, 6.03613", \
            "0.751795, 0.789245, 0.888306, 1.12872, 1.68004, 2.90477, 6.22115" \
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
            "0.618562, 0.635438, 0.677967, 0.796773, 1.13821, 2.16819, 5.16146", \
            "0.625552, 0.641388, 0.682738, 0.802329, 1.14403, 2.17375, 5.16818", \
            "0.641259, 0.655786, 0.696263, 0.818122, 1.15999, 2.19037, 5.1728", \
            "0.668187, 0.681816, 0.722661, 0.841217, 1.18965, 2.22151, 5.20479", \
            "0.717628, 0.732894, 0.775416, 0.89768, 1.2503, 2.27736, 5.23867", \
            "0.808674, 0.824516, 0.87045, 0.998589, 1.35302, 2.33499, 5.2279", \
            "0.8506, 0.868474, 0.920444, 1.06195, 1.44077, 2.49742, 5.57752" \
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
            "0.408808, 0.42198, 0.463641, 0.600994, 0.859555, 1.73711, 4.34139", \
            "0.411993, 0.425521, 0.473714, 0.587583, 0.862791, 1.74007, 4.34441", \
            "0.427286, 0.440204, 0.492534, 0.607391, 0.877951, 1.75491, 4.35783", \
            "0.476989, 0.490219, 0.527287, 0.631063, 0.928451, 1.80577, 4.40935", \
            "0.624836, 0.637767, 0.674972, 0.779493, 1.07763, 1.95528, 4.55755", \
            "0.917059, 0.931528, 0.972276, 1.08134, 1.3815, 2.25982, 4.86304", \
            "1.46697, 1.48518, 1.53485, 1.65883, 1.9708, 2.85503, 5.45876" \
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
            "0.318994, 0.337191, 0.395226, 0.576141, 1.01132, 2.40054, 6.53004", \
            "0.319085, 0.337313, 0.400566, 0.573627, 1.01198, 2.40136, 6.531", \
            "0.318888, 0.338172, 0.406085, 0.570577, 1.01221, 2.40202, 6.5319", \
            "0.32006, 0.338387, 0.391608, 0.548063, 1.01233, 2.40208, 6.53214", \
            "0.330363, 0.34841, 0.400249, 0.552874, 1.01353, 2.4021, 6.53207", \
            "0.309393, 0.327749, 0.380485, 0.53519, 0.999059, 2.39386, 6.53211", \
            "0.345443, 0.364232, 0.41769, 0.56829, 1.01009, 2.37435, 6.51275" \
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
            "0.180458, 0.19571, 0.245388, 0.419974, 0.823565, 2.1363, 6.03625", \
            "0.180618, 0.196448, 0.251102, 0.392103, 0.823543, 2.13624, 6.03629", \
            "0.180487, 0.197128, 0.251601, 0.410969, 0.823528, 2.13623, 6.03623", \
            "0.18054, 0.195748, 0.242548, 0.386099, 0.823552, 2.13629, 6.0362", \
            "0.184306, 0.19958, 0.245334, 0.387024, 0.823656, 2.13627, 6.0362", \
            "0.217866, 0.230695, 0.270784, 0.402048, 0.827886, 2.13681, 6.03631", \
            "0.309016, 0.320472, 0.354055, 0.465448, 0.859882, 2.14767, 6.03813" \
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
            "0.175992, 0.188514, 0.225032, 0.329004, 0.632048, 1.52848, 4.18784", \
            "0.180335, 0.193061, 0.230263, 0.335245, 0.639263, 1.53605, 4.19538", \
            "0.192865, 0.206259, 0.244324, 0.351609, 0.658188, 1.55622, 4.21385", \
            "0.223173, 0.236054, 0.274251, 0.383437, 0.693822, 1.59532, 4.25694", \
            "0.292727, 0.309234, 0.354959, 0.474711, 0.786727, 1.69044, 4.354", \
            "0.412891, 0.438173, 0.506518, 0.67425, 1.05546, 1.97355, 4.63108", \
            "0.620809, 0.658989, 0.763034, 1.02004, 1.58341, 2.74808, 5.4547" \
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
            "0.151872, 0.163529, 0.198114, 0.299238, 0.594645, 1.45405, 3.93206", \
            "0.153399, 0.165462, 0.200182, 0.30161, 0.5972, 1.45059, 3.93456", \
            "0.165565, 0.177323, 0.212411, 0.314294, 0.610377, 1.46317, 3.94528", \
            "0.206647, 0.217813, 0.251911, 0.352953, 0.648497, 1.50016, 3.9814", \
            "0.28446, 0.301228, 0.347934, 0.467558, 0.75687, 1.59423, 4.06561", \
            "0.384702, 0.408305, 0.4741, 0.646171, 1.05583, 1.96055, 4.30355", \
            "0.507306, 0.542077, 0.638294, 0.884678, 1.46251, 2.74598, 5.45459" \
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
            "0.127776, 0.143726, 0.191037, 0.330969, 0.746345, 1.97922, 5.63838", \
            "0.127624, 0.143662, 0.190998, 0.330974, 0.746356, 1.97922, 5.63844", \
            "0.127971, 0.143777, 0.190715, 0.330905, 0.74632, 1.97922, 5.63846", \
            "0.130801, 0.146034, 0.191632, 0.330901, 0.746275, 1.9792, 5.63839", \
            "0.188332, 0.202196, 0.24183, 0.359502, 0.750343, 1.97919, 5.6384", \
            "0.362907, 0.37905, 0.424252, 0.546607, 0.885784, 2.00377, 5.63841", \
            "0.762342, 0.787026, 0.855098, 1.02696, 1.42673, 2.43217, 5.71598" \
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
            "0.196531, 0.213546, 0.264351, 0.414641, 0.857713, 2.16626, 6.04523", \
            "0.196203, 0.213361, 0.264387, 0.414805, 0.857754, 2.16625, 6.04523", \
            "0.195562, 0.212935, 0.263813, 0.414767, 0.857706, 2.16624, 6.04523", \
            "0.206022, 0.221095, 0.267056, 0.412283, 0.857463, 2.16623, 6.04516", \
            "0.291737, 0.309552, 0.358376, 0.475335, 0.869923, 2.16612, 6.04522", \
            "0.444801, 0.468225, 0.533312, 0.703918, 1.1017, 2.22453, 6.04514", \
            "0.793187, 0.82728, 0.919557, 1.15034, 1.69663, 2.91736, 6.22586" \
          );
        }
      }
    }
  }
}
