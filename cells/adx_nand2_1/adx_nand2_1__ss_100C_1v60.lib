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
  cell ("adx_nand2_1") {
    area : 12.512;
    cell_footprint : "adx_nand2";
    cell_leakage_power : 7.9993;
    leakage_power () {
      value : 0.0151881;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0259053;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.0353242;
      when : "A&!B";
    }
    leakage_power () {
      value : 31.9208;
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
      capacitance : 0.00596947;
      direction : "input";
      fall_capacitance : 0.00596947;
      rise_capacitance : 0.00596947;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.0051739;
      direction : "input";
      fall_capacitance : 0.0051549;
      rise_capacitance : 0.0051929;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.0797193;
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "-0.00115336, -0.00107705, -0.000971155, -0.000899348, -0.000875119, -0.000888019, -0.000956998", \
            "-0.00143404, -0.00132508, -0.00114964, -0.000990139, -0.000911756, -0.000901964, -0.00096259", \
            "-0.0018707, -0.00174168, -0.00149115, -0.00119335, -0.00100049, -0.000936012, -0.00097557", \
            "-0.0019724, -0.00192031, -0.00176476, -0.0014596, -0.00115471, -0.00100215, -0.00100217", \
            "-0.000287924, -0.000436705, -0.000713308, -0.000980015, -0.00103199, -0.000982569, -0.00100339", \
            "0.00682902, 0.00640769, 0.00542632, 0.00367139, 0.00167563, 0.000270202, -0.000509605", \
            "0.0292246, 0.0285125, 0.0267088, 0.0228151, 0.0163524, 0.00917595, 0.00384238" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0133043, 0.0134396, 0.0136137, 0.0137453, 0.0138068, 0.0138238, 0.0138161", \
            "0.0129906, 0.0131674, 0.0134602, 0.0137352, 0.0138897, 0.0139489, 0.0139571", \
            "0.0126512, 0.0127948, 0.0131036, 0.0135244, 0.0138365, 0.0139843, 0.0140278", \
            "0.0128929, 0.0129184, 0.013017, 0.0132935, 0.0136733, 0.0139327, 0.0140368", \
            "0.015086, 0.0149705, 0.0147086, 0.0143217, 0.0140738, 0.0140691, 0.01407", \
            "0.0227577, 0.0224849, 0.0218043, 0.0204255, 0.0183331, 0.0164134, 0.0151484", \
            "0.0457742, 0.0453374, 0.0441902, 0.0416012, 0.0367656, 0.0295824, 0.02292" \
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "-0.000364134, -0.000289052, -0.000196028, -0.000144619, -0.000131072, -0.000147844, -0.000218281", \
            "-0.000585475, -0.000485933, -0.00033751, -0.00021754, -0.00016273, -0.000162301, -0.00022626", \
            "-0.00101988, -0.000893666, -0.00065849, -0.000398857, -0.000241032, -0.00019323, -0.000239309", \
            "-0.00137157, -0.00128182, -0.00106873, -0.000719014, -0.000409798, -0.000264099, -0.000267917", \
            "-0.000233039, -0.000299928, -0.000417022, -0.000478434, -0.000381283, -0.000274018, -0.000278922", \
            "0.00652723, 0.00616854, 0.00534389, 0.00387666, 0.00219227, 0.000971889, 0.000237929", \
            "0.0296694, 0.0289897, 0.0272505, 0.0234786, 0.0172503, 0.0102534, 0.00492775" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0176101, 0.0175489, 0.0175894, 0.0176405, 0.0177144, 0.0178065, 0.0178852", \
            "0.017072, 0.017307, 0.017356, 0.0174643, 0.017558, 0.0176619, 0.0177473", \
            "0.0168092, 0.0169783, 0.0170933, 0.0172543, 0.0174256, 0.0175657, 0.017665", \
            "0.016935, 0.01702, 0.0170613, 0.0171639, 0.0173434, 0.0175133, 0.0176333", \
            "0.0189743, 0.0189536, 0.018727, 0.0183073, 0.0179375, 0.0177661, 0.0177381", \
            "0.026822, 0.0266165, 0.0259987, 0.0246313, 0.0225959, 0.0203165, 0.0188998", \
            "0.0507145, 0.0503281, 0.0493546, 0.0469085, 0.0420939, 0.0344005, 0.0269173" \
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0789568, 0.0911038, 0.125503, 0.224026, 0.511082, 1.35273, 3.82222", \
            "0.0818385, 0.0942555, 0.129241, 0.228537, 0.516114, 1.35786, 3.82768", \
            "0.0945225, 0.10703, 0.142637, 0.243136, 0.531624, 1.37386, 3.84431", \
            "0.131633, 0.147883, 0.187874, 0.288171, 0.577505, 1.42047, 3.89056", \
            "0.185052, 0.210685, 0.274589, 0.414721, 0.712635, 1.55404, 4.0236", \
            "0.259699, 0.299147, 0.398391, 0.619608, 1.06164, 1.94309, 4.40514", \
            "0.365071, 0.424668, 0.574711, 0.91368, 1.60647, 2.92648, 5.50837" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0748637, 0.0870787, 0.121298, 0.217836, 0.498226, 1.31885, 3.72585", \
            "0.0784365, 0.0910221, 0.126071, 0.223755, 0.50473, 1.32565, 3.73361", \
            "0.0933417, 0.105581, 0.140608, 0.239458, 0.52176, 1.34304, 3.75157", \
            "0.132664, 0.149216, 0.189189, 0.286668, 0.56938, 1.39173, 3.80115", \
            "0.184022, 0.210086, 0.275452, 0.418698, 0.710826, 1.5307, 3.94096", \
            "0.259761, 0.299387, 0.397564, 0.619051, 1.0713, 1.9388, 4.33587", \
            "0.36132, 0.423092, 0.575697, 0.913652, 1.60361, 2.95186, 5.49235" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0668204, 0.0824168, 0.127999, 0.261837, 0.653038, 1.80226, 5.16993", \
            "0.0668352, 0.0825302, 0.128096, 0.261825, 0.652886, 1.8, 5.17274", \
            "0.0665347, 0.0822432, 0.12791, 0.261449, 0.653222, 1.8023, 5.17598", \
            "0.0926481, 0.104357, 0.140187, 0.262499, 0.6532, 1.80294, 5.16895", \
            "0.157072, 0.17545, 0.221818, 0.331861, 0.664753, 1.8, 5.17358", \
            "0.310746, 0.337529, 0.405911, 0.557067, 0.886635, 1.84398, 5.17625", \
            "0.656649, 0.701702, 0.814078, 1.05079, 1.51588, 2.48303, 5.29601" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0668386, 0.0836252, 0.132836, 0.277102, 0.700944, 1.94453, 5.59377", \
            "0.0667721, 0.0834554, 0.132826, 0.276983, 0.700454, 1.94299, 5.58529", \
            "0.0668497, 0.0836586, 0.132857, 0.277059, 0.699967, 1.942, 5.59022", \
            "0.102471, 0.113004, 0.14949, 0.278944, 0.701019, 1.94297, 5.58535", \
            "0.168952, 0.191006, 0.246182, 0.361097, 0.717345, 1.9429, 5.59506", \
            "0.298817, 0.332445, 0.413892, 0.603818, 0.972458, 1.99927, 5.58501", \
            "0.579809, 0.629019, 0.75708, 1.03625, 1.62437, 2.72996, 5.75263" \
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
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0978505, 0.10991, 0.144125, 0.242388, 0.529281, 1.37084, 3.84062", \
            "0.10255, 0.114839, 0.149547, 0.248415, 0.53567, 1.37731, 3.84715", \
            "0.115892, 0.128443, 0.163864, 0.26402, 0.552245, 1.39436, 3.86402", \
            "0.144216, 0.158693, 0.1972, 0.298386, 0.587994, 1.43111, 3.90164", \
            "0.184369, 0.205999, 0.260357, 0.386413, 0.685478, 1.52851, 3.99898", \
            "0.221567, 0.256516, 0.344051, 0.537679, 0.932196, 1.81097, 4.27618", \
            "0.243343, 0.294212, 0.425065, 0.725305, 1.33661, 2.51323, 5.08094" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.104629, 0.116469, 0.150489, 0.248098, 0.530399, 1.35591, 3.77883", \
            "0.10839, 0.120425, 0.154751, 0.252626, 0.535386, 1.36184, 3.78436", \
            "0.123107, 0.135217, 0.169811, 0.268295, 0.551545, 1.37786, 3.79886", \
            "0.171831, 0.184833, 0.2188, 0.316587, 0.599898, 1.42684, 3.8497", \
            "0.254218, 0.274932, 0.329515, 0.456986, 0.742889, 1.56661, 3.98886", \
            "0.384072, 0.414323, 0.495028, 0.691605, 1.11723, 1.97555, 4.38437", \
            "0.612448, 0.657801, 0.77783, 1.06612, 1.70263, 3.00869, 5.54279" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.0667744, 0.0824564, 0.12812, 0.261769, 0.653168, 1.80303, 5.17125", \
            "0.0669321, 0.0825384, 0.128121, 0.261922, 0.653196, 1.80212, 5.17375", \
            "0.0671504, 0.0825066, 0.127965, 0.261946, 0.652831, 1.80059, 5.17051", \
            "0.0824002, 0.095189, 0.135384, 0.262258, 0.653172, 1.80295, 5.17459", \
            "0.145247, 0.15946, 0.198916, 0.30927, 0.664175, 1.80272, 5.17621", \
            "0.313179, 0.329476, 0.377753, 0.501717, 0.824001, 1.83977, 5.17399", \
            "0.68124, 0.705716, 0.781347, 0.961205, 1.35838, 2.30998, 5.27753" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
          );
          index_2 ( \
            "0.0005, 0.00146756, 0.00430744, 0.0126428, 0.0371081, 0.108916, 0.319682" \
          );
          values ( \
            "0.101591, 0.118566, 0.168402, 0.315, 0.744515, 2.00731, 5.70537", \
            "0.101449, 0.118376, 0.168143, 0.315014, 0.743829, 2.00494, 5.70586", \
            "0.101459, 0.118517, 0.168359, 0.315033, 0.744926, 2.00471, 5.7092", \
            "0.122195, 0.135911, 0.178251, 0.314839, 0.744985, 2.00452, 5.70667", \
            "0.203277, 0.222789, 0.272864, 0.386822, 0.759256, 2.00755, 5.70361", \
            "0.338562, 0.369199, 0.447076, 0.631939, 1.00084, 2.0599, 5.70872", \
            "0.612392, 0.660781, 0.779105, 1.05262, 1.64457, 2.7654, 5.85686" \
          );
        }
      }
    }
  }
}
