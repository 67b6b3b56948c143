library ("adx_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, pf);
  default_operating_conditions : "tt_025C_1v80";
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
    cell_leakage_power : 5.6061;
    leakage_power () {
      value : 0.00693045;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.00753235;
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
      capacitance : 0.00604433;
      direction : "input";
      fall_capacitance : 0.00620511;
      max_transition : 1.5;
      rise_capacitance : 0.00588356;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.00521445;
      direction : "input";
      fall_capacitance : 0.00537566;
      max_transition : 1.5;
      rise_capacitance : 0.00505325;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A&!B) | (!A&B) | (A&!B)";
      max_capacitance : 0.166636;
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
            "-0.00159458, -0.00138505, -0.0013354, -0.00121835, -0.00118943, -0.00111518, -0.00107103", \
            "-0.00225614, -0.00209965, -0.00184239, -0.0016095, -0.00145527, -0.00137392, -0.00131553", \
            "-0.00262258, -0.00249761, -0.00222446, -0.00185549, -0.00157055, -0.00141049, -0.00131329", \
            "-0.0026834, -0.0026728, -0.0025452, -0.00226444, -0.00184075, -0.00157116, -0.00141679", \
            "-0.00135834, -0.0014741, -0.00164449, -0.00178072, -0.00175505, -0.00157686, -0.00142873", \
            "0.00364898, 0.00353023, 0.0027707, 0.00136873, 0.000151121, -0.000588755, -0.0010495", \
            "0.0173743, 0.0166823, 0.0152567, 0.0125111, 0.00832642, 0.00433681, 0.00170772" \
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
            "0.0167417, 0.0166396, 0.0169337, 0.0172232, 0.0173065, 0.016706, 0.0133699", \
            "0.0162801, 0.0164977, 0.0169107, 0.0173247, 0.0175233, 0.016976, 0.0136561", \
            "0.0157793, 0.0159324, 0.0162787, 0.0168096, 0.0171963, 0.016784, 0.013509", \
            "0.01636, 0.0163393, 0.0163883, 0.0166266, 0.0170353, 0.0166817, 0.0134224", \
            "0.0183269, 0.0181347, 0.0180202, 0.0177193, 0.0174228, 0.0166362, 0.0131394", \
            "0.0240083, 0.0226334, 0.0220885, 0.0222852, 0.0208565, 0.0195101, 0.0130408", \
            "0.0367123, 0.034991, 0.0341433, 0.0322883, 0.0320279, 0.0277008, 0.0234698" \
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
            "-0.000554497, -0.00061839, -0.000398446, -0.000233014, -0.000257045, -0.000247637, -0.000182412", \
            "-0.00121663, -0.00105233, -0.000823509, -0.000640211, -0.00050206, -0.000450232, -0.000386712", \
            "-0.0016735, -0.00152078, -0.00121572, -0.000878929, -0.000625727, -0.000488623, -0.000390505", \
            "-0.00185778, -0.00180074, -0.00159072, -0.00120347, -0.000861169, -0.000627185, -0.000475304", \
            "-0.00106941, -0.00113688, -0.00113229, -0.00109173, -0.000923252, -0.00069446, -0.000519997", \
            "0.00357673, 0.00347308, 0.00290291, 0.00182911, 0.000883809, 0.000288337, -0.000106504", \
            "0.017563, 0.0168334, 0.0155226, 0.013007, 0.00927463, 0.00549945, 0.00286664" \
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
            "0.0222814, 0.0219167, 0.0219807, 0.0221057, 0.0221472, 0.0214246, 0.0193551", \
            "0.0217786, 0.0218212, 0.0218715, 0.022025, 0.0221513, 0.0214176, 0.0193455", \
            "0.0211225, 0.0211986, 0.0213209, 0.0215557, 0.021633, 0.0210775, 0.0190253", \
            "0.0213903, 0.0213788, 0.0213893, 0.0215723, 0.0216112, 0.0210472, 0.018999", \
            "0.0233311, 0.0227391, 0.0231184, 0.0226173, 0.0221639, 0.0212027, 0.0189588", \
            "0.0290701, 0.0276892, 0.0271409, 0.0274806, 0.0259956, 0.0244563, 0.0195355", \
            "0.0424892, 0.0409048, 0.0401195, 0.0382152, 0.0377927, 0.0331642, 0.0285578" \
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
            "0.0466141, 0.0531235, 0.0674501, 0.10608, 0.206563, 0.470527, 1.16514", \
            "0.048611, 0.0555859, 0.0699718, 0.108845, 0.209655, 0.473749, 1.16841", \
            "0.05608, 0.0625992, 0.0779905, 0.117198, 0.218434, 0.482811, 1.17762", \
            "0.0725083, 0.0800114, 0.098099, 0.137896, 0.239394, 0.504116, 1.19914", \
            "0.0902166, 0.101771, 0.128143, 0.182736, 0.289445, 0.553789, 1.24872", \
            "0.109746, 0.126234, 0.163946, 0.242712, 0.392507, 0.671713, 1.36453", \
            "0.124541, 0.147481, 0.200709, 0.312476, 0.527987, 0.917251, 1.63824" \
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
            "0.0494356, 0.0570911, 0.0741252, 0.117627, 0.22963, 0.521296, 1.28192", \
            "0.0520349, 0.0594004, 0.0767658, 0.120767, 0.233213, 0.525091, 1.28576", \
            "0.0600414, 0.0670727, 0.0845606, 0.128763, 0.242019, 0.534375, 1.29527", \
            "0.0793069, 0.087575, 0.106471, 0.149791, 0.263103, 0.555673, 1.31659", \
            "0.104277, 0.116131, 0.143486, 0.200877, 0.315134, 0.605809, 1.3657", \
            "0.14426, 0.160299, 0.197437, 0.27684, 0.433169, 0.73419, 1.48112", \
            "0.208113, 0.230904, 0.28319, 0.392266, 0.607031, 1.01177, 1.79294" \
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
            "0.0382233, 0.0471561, 0.0657408, 0.118417, 0.255521, 0.617255, 1.56992", \
            "0.0387776, 0.0470463, 0.0656321, 0.118454, 0.255519, 0.617251, 1.56993", \
            "0.0402349, 0.0462916, 0.0660367, 0.118449, 0.255575, 0.617217, 1.56994", \
            "0.0527996, 0.0589306, 0.0743463, 0.120093, 0.255558, 0.617151, 1.56996", \
            "0.07956, 0.0873827, 0.106507, 0.15002, 0.264173, 0.61724, 1.56992", \
            "0.130897, 0.142093, 0.168359, 0.223459, 0.338542, 0.63818, 1.56996", \
            "0.232998, 0.250049, 0.287849, 0.364035, 0.51101, 0.807825, 1.60904" \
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
            "0.044638, 0.052647, 0.0782095, 0.142671, 0.313756, 0.764041, 1.94997", \
            "0.0448165, 0.0531034, 0.0781557, 0.142635, 0.313759, 0.764039, 1.94997", \
            "0.0454705, 0.0538123, 0.07787, 0.142503, 0.3137, 0.764018, 1.94994", \
            "0.0611382, 0.0683627, 0.086166, 0.144462, 0.313578, 0.763978, 1.94994", \
            "0.0892825, 0.0993876, 0.12447, 0.174353, 0.321574, 0.76403, 1.94996", \
            "0.133145, 0.147479, 0.180778, 0.252461, 0.39383, 0.781184, 1.94996", \
            "0.218982, 0.237998, 0.282315, 0.376556, 0.570637, 0.943891, 1.97985" \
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
            "0.0589791, 0.0639083, 0.0788972, 0.117009, 0.217243, 0.481074, 1.17566", \
            "0.0615503, 0.0664868, 0.0818992, 0.120382, 0.220871, 0.484823, 1.17946", \
            "0.0682198, 0.0735662, 0.0894015, 0.128534, 0.22958, 0.493834, 1.18861", \
            "0.0790366, 0.0853362, 0.102239, 0.142534, 0.244107, 0.508811, 1.20382", \
            "0.0908653, 0.100527, 0.122772, 0.17118, 0.277469, 0.542235, 1.23735", \
            "0.0975008, 0.111619, 0.144252, 0.212361, 0.345114, 0.62195, 1.31561", \
            "0.0862503, 0.10588, 0.152012, 0.250303, 0.438919, 0.785258, 1.50215" \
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
            "0.0690837, 0.0758, 0.0927451, 0.136563, 0.250053, 0.544136, 1.31738", \
            "0.0715073, 0.0783804, 0.0954836, 0.139415, 0.253039, 0.547101, 1.32034", \
            "0.0795506, 0.0862924, 0.10356, 0.147717, 0.261275, 0.555901, 1.32922", \
            "0.102481, 0.108934, 0.125851, 0.169586, 0.28295, 0.577463, 1.35073", \
            "0.140376, 0.150039, 0.172829, 0.223704, 0.335769, 0.628378, 1.40077", \
            "0.199926, 0.212674, 0.243153, 0.313289, 0.459038, 0.757588, 1.51878", \
            "0.302466, 0.319613, 0.360654, 0.453458, 0.650934, 1.04124, 1.82333" \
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
            "0.0399631, 0.0463027, 0.0665603, 0.118186, 0.255502, 0.617148, 1.56996", \
            "0.0394994, 0.0466829, 0.0665564, 0.117928, 0.255443, 0.617195, 1.56996", \
            "0.0390929, 0.0473208, 0.0665375, 0.118114, 0.255306, 0.617244, 1.56995", \
            "0.0482909, 0.0539767, 0.0713938, 0.11949, 0.255419, 0.617213, 1.56996", \
            "0.073813, 0.0810237, 0.0964709, 0.139761, 0.262166, 0.61718, 1.56996", \
            "0.131257, 0.13898, 0.157669, 0.202619, 0.314488, 0.63337, 1.56994", \
            "0.246593, 0.256507, 0.28048, 0.336768, 0.461792, 0.754768, 1.60162" \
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
            "0.0686331, 0.0789017, 0.103341, 0.169519, 0.344251, 0.805119, 2.01856", \
            "0.0686347, 0.0788191, 0.103476, 0.169593, 0.344276, 0.805117, 2.01856", \
            "0.0691076, 0.0784641, 0.10369, 0.169568, 0.344287, 0.80507, 2.01855", \
            "0.0790771, 0.0855073, 0.10862, 0.170068, 0.344259, 0.805105, 2.01853", \
            "0.111391, 0.120821, 0.142387, 0.194893, 0.350342, 0.80508, 2.01856", \
            "0.159159, 0.172304, 0.203076, 0.272637, 0.416554, 0.820319, 2.01856", \
            "0.245025, 0.262143, 0.303511, 0.396398, 0.59014, 0.974626, 2.04625" \
          );
        }
      }
    }
  }
}
