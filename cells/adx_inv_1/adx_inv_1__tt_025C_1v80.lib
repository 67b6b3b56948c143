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
  cell ("adx_inv_1") {
    area : 8.7584;
    cell_leakage_power : 5.60031;
    leakage_power () {
      value : 0.00382995;
      when : "!A";
    }
    leakage_power () {
      value : 11.1968;
      when : "A";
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
      capacitance : 0.00428799;
      direction : "input";
      fall_capacitance : 0.00428795;
      rise_capacitance : 0.00428803;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.12546;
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
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "-0.00384499, -0.00363705, -0.00338469, -0.00322051, -0.0031431, -0.00310729, -0.00307494", \
            "-0.00429068, -0.00403555, -0.00367377, -0.00337258, -0.00320999, -0.00313661, -0.00308945", \
            "-0.00460699, -0.00441125, -0.00404277, -0.00361832, -0.00332964, -0.00318798, -0.00311113", \
            "-0.00433985, -0.00432286, -0.00418322, -0.00384688, -0.00348454, -0.0032613, -0.00314282", \
            "-0.00261054, -0.00284907, -0.00319654, -0.00342526, -0.00338787, -0.00324861, -0.00314331", \
            "0.002676, 0.00215212, 0.00114812, -0.000294679, -0.00176021, -0.00246148, -0.00282017", \
            "0.0154379, 0.0144064, 0.0127664, 0.00969153, 0.00544774, 0.00170811, -0.000656922" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0105661, 0.0108265, 0.0111228, 0.0113014, 0.0113555, 0.0110033, 0.00947786", \
            "0.010307, 0.01052, 0.010855, 0.0111442, 0.0112829, 0.0109641, 0.00944892", \
            "0.010363, 0.010449, 0.0106565, 0.0109393, 0.0111623, 0.010886, 0.00938134", \
            "0.0110787, 0.0110247, 0.0109685, 0.0109209, 0.0110757, 0.0107672, 0.00924741", \
            "0.0132252, 0.0130203, 0.0125558, 0.0121838, 0.0114647, 0.0107549, 0.00903958", \
            "0.0177309, 0.0174005, 0.0166999, 0.0151367, 0.0146447, 0.0132406, 0.00893749", \
            "0.0305273, 0.0312803, 0.0277917, 0.0256556, 0.0248362, 0.0201401, 0.0162471" \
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
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0272983, 0.0333104, 0.0481647, 0.0857792, 0.184734, 0.448355, 1.15179", \
            "0.0301955, 0.036361, 0.0515985, 0.0897049, 0.188987, 0.452696, 1.15626", \
            "0.0386312, 0.0454772, 0.0607166, 0.0992428, 0.198955, 0.462969, 1.16674", \
            "0.0494306, 0.0600832, 0.0816383, 0.122615, 0.222556, 0.486792, 1.19089", \
            "0.0619154, 0.0776907, 0.109901, 0.170483, 0.278688, 0.542456, 1.24611", \
            "0.076418, 0.0987832, 0.145428, 0.234954, 0.393018, 0.673918, 1.37611", \
            "0.0927539, 0.123658, 0.189512, 0.317529, 0.550073, 0.951368, 1.68022" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0274348, 0.0349876, 0.0533085, 0.0994019, 0.220409, 0.54099, 1.39455", \
            "0.0306132, 0.0379248, 0.0563142, 0.102835, 0.224127, 0.544918, 1.39782", \
            "0.0392854, 0.047284, 0.0650624, 0.111496, 0.232965, 0.554095, 1.40707", \
            "0.049088, 0.0609677, 0.0856538, 0.133574, 0.254641, 0.575506, 1.42866", \
            "0.0629199, 0.0790061, 0.11347, 0.180829, 0.30701, 0.625801, 1.4782", \
            "0.0829627, 0.105511, 0.152657, 0.245659, 0.420645, 0.750621, 1.59304", \
            "0.109712, 0.142014, 0.208627, 0.337396, 0.579515, 1.02449, 1.88855" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0141915, 0.0211089, 0.0396285, 0.0891478, 0.221043, 0.572839, 1.51458", \
            "0.0141813, 0.0211399, 0.0397018, 0.0891374, 0.220864, 0.573392, 1.51325", \
            "0.0176752, 0.0230951, 0.0398685, 0.0890391, 0.220849, 0.57266, 1.51353", \
            "0.0295838, 0.0368457, 0.0520161, 0.0923808, 0.220898, 0.572831, 1.51221", \
            "0.0516486, 0.0625858, 0.0839959, 0.125741, 0.230877, 0.573427, 1.51372", \
            "0.0954931, 0.111309, 0.142548, 0.20044, 0.3088, 0.593652, 1.51322", \
            "0.183023, 0.205392, 0.252934, 0.338077, 0.486907, 0.764768, 1.54572" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284" \
          );
          values ( \
            "0.0223213, 0.032265, 0.0584706, 0.128568, 0.315679, 0.815118, 2.14794", \
            "0.0223627, 0.0322803, 0.0585685, 0.128682, 0.315773, 0.814966, 2.14607", \
            "0.0286107, 0.0359459, 0.0589904, 0.128744, 0.315877, 0.815189, 2.14752", \
            "0.0428545, 0.0538254, 0.0738438, 0.132747, 0.315398, 0.814569, 2.14749", \
            "0.0613248, 0.075992, 0.107874, 0.1675, 0.32551, 0.815142, 2.14819", \
            "0.0997348, 0.118489, 0.159537, 0.243757, 0.401646, 0.832506, 2.14724", \
            "0.172663, 0.199234, 0.255357, 0.366086, 0.583826, 0.994699, 2.17328" \
          );
        }
      }
    }
  }
}
