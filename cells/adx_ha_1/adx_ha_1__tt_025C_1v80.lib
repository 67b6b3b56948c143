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
  cell ("adx_ha_1") {
    area : 71.3184;
    cell_footprint : "adx_ha";
    cell_leakage_power : 40.8115;
    leakage_power () {
      value : 30.2819;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30.0222;
      when : "!A&B";
    }
    leakage_power () {
      value : 33.6069;
      when : "A&!B";
    }
    leakage_power () {
      value : 69.3351;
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
      capacitance : 0.0224429;
      direction : "input";
      fall_capacitance : 0.0223017;
      rise_capacitance : 0.022584;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("B") {
      capacitance : 0.023967;
      direction : "input";
      fall_capacitance : 0.0239505;
      rise_capacitance : 0.0239835;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B)";
      max_capacitance : 0.125711;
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0624841, 0.0627021, 0.0631232, 0.0636122, 0.0639069, 0.0640383, 0.0640959", \
            "0.0616522, 0.0618527, 0.0622588, 0.0627263, 0.0630278, 0.0631657, 0.0632258", \
            "0.0608991, 0.0610659, 0.0614218, 0.0618529, 0.0621736, 0.0623277, 0.0623938", \
            "0.0612934, 0.0613962, 0.0616583, 0.0620689, 0.0624541, 0.0626636, 0.0627622", \
            "0.0654828, 0.0654899, 0.0655978, 0.0658976, 0.0663093, 0.0666007, 0.0667333", \
            "0.0783254, 0.0782359, 0.0781708, 0.0782886, 0.0785926, 0.0789247, 0.0791149", \
            "0.11085, 0.110623, 0.110323, 0.110151, 0.110235, 0.110485, 0.110694" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.00269793, 0.00282437, 0.00309299, 0.00337342, 0.00347721, 0.00348557, 0.00349431", \
            "0.00199194, 0.00211393, 0.00237424, 0.00265459, 0.00276454, 0.00277522, 0.00278444", \
            "0.000842686, 0.000949779, 0.00117827, 0.00145123, 0.00158809, 0.00161839, 0.00163327", \
            "0.000190299, 0.000234437, 0.000351682, 0.000565362, 0.000744976, 0.000820422, 0.000857415", \
            "0.00244768, 0.00241676, 0.0024029, 0.00247705, 0.00262224, 0.00273181, 0.00279182", \
            "0.0131078, 0.0129946, 0.0128187, 0.012653, 0.0126092, 0.0126595, 0.0127105", \
            "0.0439251, 0.043713, 0.0433464, 0.0428164, 0.0423006, 0.0420692, 0.0420483" \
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
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0837922, 0.083886, 0.0841628, 0.0846937, 0.0852112, 0.0855757, 0.0858375", \
            "0.0831192, 0.083214, 0.0834888, 0.0839747, 0.0844953, 0.0848613, 0.0851239", \
            "0.0824764, 0.0825593, 0.0828118, 0.0832498, 0.0837728, 0.0841461, 0.0844126", \
            "0.0828526, 0.0829101, 0.0831057, 0.0834896, 0.0840157, 0.0844235, 0.0847104", \
            "0.0870666, 0.0870465, 0.0870998, 0.0873549, 0.0878262, 0.0882739, 0.0885965", \
            "0.10059, 0.100466, 0.100345, 0.100386, 0.100681, 0.101112, 0.101466", \
            "0.135188, 0.134955, 0.134625, 0.13438, 0.134389, 0.134663, 0.135016" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "-0.00490394, -0.004765, -0.0044432, -0.00401591, -0.00372304, -0.0035598, -0.00345479", \
            "-0.006051, -0.00593001, -0.00562789, -0.00520599, -0.00491134, -0.00474831, -0.00464386", \
            "-0.0080772, -0.0079655, -0.00769554, -0.00729899, -0.0069989, -0.00682906, -0.00672377", \
            "-0.0100284, -0.00995756, -0.00976597, -0.00942891, -0.00911661, -0.00892097, -0.00880508", \
            "-0.00917589, -0.00917436, -0.00910847, -0.00890061, -0.00861883, -0.00839784, -0.00826237", \
            "0.000445645, 0.000348434, 0.000215933, 0.000148554, 0.000259052, 0.000430411, 0.000562036", \
            "0.032064, 0.0318555, 0.0315031, 0.0310167, 0.0305713, 0.0304657, 0.0305159" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.120196, 0.131014, 0.154442, 0.204574, 0.32276, 0.62547, 1.41418", \
            "0.12246, 0.133209, 0.156582, 0.206729, 0.324982, 0.627732, 1.41639", \
            "0.1305, 0.141096, 0.164253, 0.214368, 0.332751, 0.635554, 1.42425", \
            "0.153204, 0.163486, 0.186263, 0.236403, 0.3552, 0.658369, 1.44724", \
            "0.195276, 0.206397, 0.230615, 0.282454, 0.402053, 0.70567, 1.49475", \
            "0.257198, 0.26939, 0.295279, 0.349631, 0.473153, 0.779332, 1.56862", \
            "0.355836, 0.370187, 0.399841, 0.459043, 0.586034, 0.894218, 1.68718" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0973358, 0.107029, 0.128157, 0.174097, 0.283997, 0.566751, 1.30331", \
            "0.0997628, 0.109432, 0.130517, 0.176446, 0.286391, 0.569084, 1.30569", \
            "0.107557, 0.117155, 0.138106, 0.183997, 0.29405, 0.576715, 1.31344", \
            "0.128111, 0.137491, 0.158108, 0.203862, 0.314154, 0.597135, 1.3337", \
            "0.158101, 0.168194, 0.189973, 0.237502, 0.349016, 0.632062, 1.36864", \
            "0.19663, 0.208203, 0.232217, 0.281637, 0.395175, 0.680786, 1.41728", \
            "0.237999, 0.252057, 0.281098, 0.336817, 0.455114, 0.746039, 1.48681" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0277503, 0.0362738, 0.0576799, 0.113504, 0.263327, 0.66046, 1.69811", \
            "0.0277543, 0.0362829, 0.0577046, 0.113622, 0.263336, 0.660371, 1.69853", \
            "0.0277556, 0.0363247, 0.0577453, 0.113584, 0.263357, 0.660201, 1.69849", \
            "0.0280166, 0.0366659, 0.0580691, 0.11374, 0.263327, 0.660495, 1.69787", \
            "0.0331605, 0.042022, 0.0634963, 0.117088, 0.263988, 0.660318, 1.69724", \
            "0.0402264, 0.0492587, 0.070383, 0.124124, 0.271019, 0.663206, 1.69852", \
            "0.053141, 0.063094, 0.084814, 0.136601, 0.277413, 0.668411, 1.70123" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0324603, 0.0417935, 0.0651931, 0.126673, 0.292376, 0.72992, 1.87393", \
            "0.0324071, 0.0418269, 0.0651995, 0.126778, 0.292382, 0.729969, 1.87344", \
            "0.0324245, 0.0418289, 0.0652597, 0.126738, 0.292389, 0.729647, 1.87393", \
            "0.0333908, 0.0427193, 0.0659616, 0.127111, 0.292264, 0.730086, 1.87352", \
            "0.0377737, 0.0474717, 0.0708001, 0.131417, 0.293877, 0.729644, 1.8733", \
            "0.0466787, 0.0568722, 0.0797157, 0.137869, 0.299519, 0.732956, 1.87297", \
            "0.061196, 0.073106, 0.098432, 0.154942, 0.311566, 0.743416, 1.87739" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_fall (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.140605, 0.151469, 0.17496, 0.225592, 0.34462, 0.648234, 1.43753", \
            "0.143119, 0.153983, 0.17748, 0.228142, 0.347206, 0.650832, 1.44004", \
            "0.151379, 0.162172, 0.185591, 0.236232, 0.355366, 0.659041, 1.44839", \
            "0.174546, 0.185215, 0.208363, 0.258901, 0.378251, 0.682162, 1.47162", \
            "0.226332, 0.237469, 0.261144, 0.311864, 0.431525, 0.735707, 1.52538", \
            "0.306713, 0.31901, 0.344713, 0.398323, 0.521184, 0.826876, 1.6168", \
            "0.439513, 0.45384, 0.482897, 0.540293, 0.665247, 0.973139, 1.76583" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.110274, 0.120079, 0.141436, 0.187854, 0.298269, 0.5812, 1.31776", \
            "0.113415, 0.123218, 0.144571, 0.190982, 0.30143, 0.584336, 1.32091", \
            "0.120008, 0.129785, 0.151068, 0.197459, 0.308015, 0.591062, 1.32737", \
            "0.133911, 0.14355, 0.164597, 0.210842, 0.321511, 0.604545, 1.34111", \
            "0.156564, 0.16707, 0.189486, 0.237264, 0.348744, 0.631929, 1.36885", \
            "0.182499, 0.194709, 0.220158, 0.271631, 0.386124, 0.670962, 1.40791", \
            "0.195954, 0.210854, 0.241873, 0.30169, 0.424042, 0.71644, 1.45618" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0305706, 0.0388775, 0.059632, 0.11456, 0.263716, 0.660955, 1.69904", \
            "0.0305592, 0.0388843, 0.0596627, 0.114639, 0.263896, 0.660917, 1.69837", \
            "0.0305658, 0.038914, 0.0597366, 0.1146, 0.263843, 0.660633, 1.69904", \
            "0.0304711, 0.0389026, 0.0598042, 0.114706, 0.263873, 0.660867, 1.69903", \
            "0.0343836, 0.042797, 0.062888, 0.116292, 0.264453, 0.660922, 1.69889", \
            "0.042174, 0.050802, 0.070995, 0.123674, 0.269915, 0.662282, 1.69827", \
            "0.054802, 0.063971, 0.084028, 0.134024, 0.275278, 0.667844, 1.70117" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0328647, 0.0423184, 0.0656465, 0.127094, 0.29255, 0.729693, 1.87335", \
            "0.032924, 0.0423406, 0.0656865, 0.12708, 0.292583, 0.729834, 1.87331", \
            "0.0328696, 0.0423341, 0.0657164, 0.127172, 0.292521, 0.73003, 1.87314", \
            "0.0334329, 0.0428392, 0.0661339, 0.127299, 0.292592, 0.729962, 1.87264", \
            "0.0380868, 0.0478733, 0.0710438, 0.130846, 0.293618, 0.730003, 1.87338", \
            "0.0472917, 0.0581665, 0.0820942, 0.140009, 0.299208, 0.731109, 1.8732", \
            "0.063249, 0.075836, 0.10304, 0.161456, 0.316188, 0.743066, 1.87599" \
          );
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "(!A&B) | (A&!B)";
      max_capacitance : 0.121438;
      max_transition : 1.5;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0764838, 0.076347, 0.0760087, 0.0752659, 0.0740071, 0.072583, 0.07154", \
            "0.0761023, 0.0759714, 0.0756406, 0.0749156, 0.0736773, 0.0722749, 0.071249", \
            "0.0756225, 0.0754934, 0.0751788, 0.0744843, 0.0732854, 0.0719044, 0.0708827", \
            "0.0751707, 0.0750555, 0.0747697, 0.0741388, 0.0730402, 0.0717158, 0.0706923", \
            "0.0753591, 0.0752873, 0.0750946, 0.0746509, 0.0738051, 0.0726378, 0.0716167", \
            "0.0793261, 0.0792847, 0.0791823, 0.0789359, 0.0783954, 0.0774762, 0.0764664", \
            "0.0930454, 0.0930136, 0.09293, 0.0927465, 0.0923891, 0.0917323, 0.0907587" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0282026, 0.0280925, 0.0277973, 0.0270859, 0.0258357, 0.0245151, 0.0236773", \
            "0.0277589, 0.027649, 0.0273549, 0.0266489, 0.0254095, 0.0240978, 0.0232641", \
            "0.0269251, 0.0268159, 0.0265282, 0.0258424, 0.0246332, 0.0233355, 0.022498", \
            "0.0259449, 0.0258482, 0.0255954, 0.0249953, 0.0238931, 0.0226239, 0.0217507", \
            "0.0256122, 0.0255579, 0.0254133, 0.025054, 0.0242734, 0.0231486, 0.0222129", \
            "0.0290362, 0.0290061, 0.0289313, 0.0287541, 0.0283265, 0.0274732, 0.0264783", \
            "0.0425268, 0.042468, 0.0423344, 0.0420809, 0.0416807, 0.0410389, 0.0400607" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.00271049, 0.00282606, 0.00303809, 0.00330553, 0.00350956, 0.00361123, 0.00365118", \
            "0.00202644, 0.0021768, 0.0024676, 0.00288152, 0.00325809, 0.00348561, 0.00358568", \
            "0.000894751, 0.00106494, 0.00143483, 0.00203997, 0.00269962, 0.00316322, 0.00339278", \
            "0.000264121, 0.000398039, 0.000719541, 0.00136132, 0.00225858, 0.0030268, 0.00346799", \
            "0.00249103, 0.00250567, 0.0025739, 0.00283421, 0.00346742, 0.00430537, 0.00492895", \
            "0.0130705, 0.0128629, 0.0124155, 0.0116624, 0.0108987, 0.0106256, 0.010759", \
            "0.0438044, 0.0433389, 0.0422299, 0.0399144, 0.0361516, 0.032051, 0.0290544" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0624829, 0.0625912, 0.0627824, 0.0630303, 0.0632503, 0.0634033, 0.0634846", \
            "0.0616509, 0.0617852, 0.0620466, 0.0624204, 0.0627754, 0.0630153, 0.0631361", \
            "0.0608836, 0.0610048, 0.0612674, 0.0617044, 0.0622027, 0.0625717, 0.0627647", \
            "0.0612671, 0.06132, 0.0614401, 0.0617296, 0.062183, 0.06262, 0.0628832", \
            "0.065461, 0.0653891, 0.0652443, 0.0650416, 0.0649049, 0.0649505, 0.0650443", \
            "0.0782973, 0.0780872, 0.0776143, 0.0766575, 0.0751679, 0.0735723, 0.0723909", \
            "0.110824, 0.110482, 0.109681, 0.107872, 0.104473, 0.0994469, 0.0941543" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.087755, 0.0876458, 0.0873633, 0.0867062, 0.0854873, 0.0839974, 0.082864", \
            "0.0872804, 0.0871721, 0.0868952, 0.0862461, 0.0850345, 0.0835506, 0.0824205", \
            "0.0868188, 0.0867146, 0.0864426, 0.0858098, 0.0846166, 0.0831296, 0.0819889", \
            "0.0859492, 0.0858503, 0.0855968, 0.0850203, 0.08394, 0.0825581, 0.0814589", \
            "0.0847099, 0.084645, 0.0844755, 0.084079, 0.0833068, 0.0822192, 0.0812671", \
            "0.0877324, 0.0876995, 0.0876085, 0.087392, 0.086928, 0.0861248, 0.0852482", \
            "0.102524, 0.102492, 0.10241, 0.102229, 0.101894, 0.101298, 0.100451" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0263606, 0.0263905, 0.0264484, 0.0265163, 0.0265233, 0.02647, 0.0264155", \
            "0.0258958, 0.0259267, 0.025986, 0.0260576, 0.0260674, 0.0260122, 0.0259543", \
            "0.0252274, 0.0252576, 0.0253181, 0.0253958, 0.025413, 0.0253538, 0.0252846", \
            "0.0245471, 0.0245746, 0.0246304, 0.0247134, 0.0247527, 0.0247014, 0.0246209", \
            "0.0247075, 0.0247235, 0.0247631, 0.0248386, 0.024921, 0.0249193, 0.024845", \
            "0.0286024, 0.0285955, 0.0285904, 0.0285993, 0.0286471, 0.0286863, 0.0286305", \
            "0.0433667, 0.0432961, 0.0431463, 0.0428907, 0.0426154, 0.0424297, 0.0422963" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        fall_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "-0.00479718, -0.00463211, -0.0043152, -0.00390616, -0.00358415, -0.00337307, -0.00324822", \
            "-0.005957, -0.00576482, -0.00538443, -0.00484363, -0.00436004, -0.00403467, -0.00385356", \
            "-0.00799718, -0.00778305, -0.00733098, -0.00659886, -0.0058219, -0.00526082, -0.00495282", \
            "-0.00994439, -0.00976419, -0.00935024, -0.00854194, -0.00745107, -0.00653049, -0.0059868", \
            "-0.00912243, -0.00905695, -0.00888043, -0.00841523, -0.00751253, -0.00643063, -0.00565038", \
            "0.00042759, 0.000268367, -7.05198e-05, -0.000618257, -0.00108299, -0.00105882, -0.00074412", \
            "0.0319611, 0.0315311, 0.0305034, 0.028346, 0.0247776, 0.0208254, 0.0178884" \
          );
        }
        rise_power (power_outputs_1) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.083901, 0.0839365, 0.0840121, 0.0841411, 0.0843198, 0.0845219, 0.0847187", \
            "0.0831855, 0.0832364, 0.0833398, 0.0835164, 0.0837421, 0.0839752, 0.0841877", \
            "0.0825076, 0.0825637, 0.0826856, 0.0829091, 0.0832001, 0.0834898, 0.0837317", \
            "0.0828561, 0.0828768, 0.08293, 0.0830648, 0.0832987, 0.0835814, 0.0838341", \
            "0.087069, 0.0869984, 0.0868489, 0.0865709, 0.0862798, 0.0861132, 0.0861072", \
            "0.100589, 0.100393, 0.0999169, 0.0989239, 0.0972835, 0.0953915, 0.0939663", \
            "0.135186, 0.134864, 0.134056, 0.132202, 0.12856, 0.122998, 0.117079" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.342702, 0.349299, 0.366398, 0.410341, 0.524317, 0.823438, 1.61076", \
            "0.344066, 0.350711, 0.367812, 0.411837, 0.52592, 0.825126, 1.61255", \
            "0.349345, 0.356004, 0.373176, 0.417379, 0.53164, 0.830988, 1.61846", \
            "0.364503, 0.371259, 0.388611, 0.433235, 0.548005, 0.847607, 1.63505", \
            "0.396611, 0.403583, 0.421552, 0.467379, 0.583588, 0.883927, 1.67141", \
            "0.441663, 0.44885, 0.467313, 0.513521, 0.632898, 0.93571, 1.72313", \
            "0.494459, 0.502244, 0.521942, 0.571328, 0.693099, 0.997032, 1.78279" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.258428, 0.264461, 0.279833, 0.31881, 0.419874, 0.688201, 1.39811", \
            "0.260877, 0.266872, 0.282277, 0.321275, 0.422355, 0.69079, 1.4004", \
            "0.267338, 0.273363, 0.288745, 0.327832, 0.429102, 0.697559, 1.40745", \
            "0.286925, 0.292983, 0.308576, 0.348054, 0.449703, 0.718348, 1.42778", \
            "0.336551, 0.342895, 0.359005, 0.39967, 0.502895, 0.772265, 1.48138", \
            "0.429367, 0.436053, 0.452936, 0.49457, 0.598899, 0.869903, 1.57905", \
            "0.581803, 0.589461, 0.608555, 0.654626, 0.764554, 1.03657, 1.74336" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.196406, 0.205304, 0.228005, 0.286702, 0.438199, 0.837725, 1.88913", \
            "0.196482, 0.205395, 0.228096, 0.28673, 0.438214, 0.8377, 1.88913", \
            "0.196602, 0.205504, 0.22816, 0.286785, 0.438213, 0.837797, 1.88961", \
            "0.197206, 0.205894, 0.228599, 0.287014, 0.438379, 0.837804, 1.88959", \
            "0.200741, 0.209275, 0.231448, 0.288988, 0.439222, 0.837985, 1.88948", \
            "0.189355, 0.198577, 0.222929, 0.283577, 0.437178, 0.840531, 1.88926", \
            "0.182515, 0.191346, 0.214037, 0.2724, 0.424218, 0.828624, 1.88508" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.142036, 0.150522, 0.1728, 0.231651, 0.387836, 0.800275, 1.88312", \
            "0.142049, 0.15055, 0.172876, 0.231753, 0.387721, 0.800673, 1.88291", \
            "0.142011, 0.150614, 0.1729, 0.231592, 0.38783, 0.800439, 1.88292", \
            "0.142314, 0.150803, 0.172999, 0.231795, 0.387418, 0.800192, 1.88323", \
            "0.144586, 0.152739, 0.174593, 0.232487, 0.388036, 0.801175, 1.88317", \
            "0.144339, 0.152413, 0.174031, 0.232023, 0.386708, 0.801609, 1.88353", \
            "0.159476, 0.166902, 0.186373, 0.239608, 0.38722, 0.79563, 1.87761" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0874471, 0.0934349, 0.108641, 0.146916, 0.244269, 0.495866, 1.15079", \
            "0.089935, 0.096051, 0.111564, 0.1504, 0.248454, 0.500572, 1.15581", \
            "0.0964043, 0.102612, 0.118417, 0.158024, 0.257182, 0.510216, 1.16591", \
            "0.115419, 0.121404, 0.136953, 0.176658, 0.276706, 0.530995, 1.18754", \
            "0.153479, 0.161525, 0.181054, 0.225445, 0.324864, 0.579351, 1.23663", \
            "0.20595, 0.217422, 0.245227, 0.307841, 0.436997, 0.696928, 1.35207", \
            "0.282013, 0.298237, 0.3375, 0.426233, 0.608837, 0.957265, 1.6299" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0755554, 0.0820282, 0.0984396, 0.140632, 0.248047, 0.523898, 1.24057", \
            "0.0772953, 0.0837431, 0.100403, 0.143122, 0.251105, 0.52742, 1.24405", \
            "0.0839001, 0.0901426, 0.106652, 0.149487, 0.258068, 0.534868, 1.252", \
            "0.104277, 0.110107, 0.12537, 0.166632, 0.274812, 0.55181, 1.26926", \
            "0.130416, 0.139205, 0.16065, 0.209914, 0.316999, 0.592522, 1.30901", \
            "0.165316, 0.176791, 0.204867, 0.269812, 0.409591, 0.693774, 1.40499", \
            "0.208794, 0.224692, 0.263465, 0.350703, 0.53423, 0.906491, 1.64183" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0727139, 0.0803322, 0.100224, 0.151912, 0.286208, 0.636376, 1.54996", \
            "0.0726863, 0.080338, 0.100201, 0.151909, 0.286146, 0.63648, 1.54977", \
            "0.072603, 0.0802642, 0.100183, 0.151893, 0.286224, 0.636373, 1.54996", \
            "0.0744653, 0.081445, 0.100184, 0.15171, 0.286218, 0.636471, 1.5499", \
            "0.103536, 0.110544, 0.127014, 0.168078, 0.288965, 0.636472, 1.54987", \
            "0.164315, 0.172852, 0.193594, 0.2418, 0.350524, 0.651304, 1.54963", \
            "0.284784, 0.296746, 0.32578, 0.389914, 0.522655, 0.806696, 1.58611" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.100454, 0.110176, 0.135194, 0.198933, 0.360866, 0.780109, 1.87227", \
            "0.100191, 0.109962, 0.135065, 0.198875, 0.360884, 0.779937, 1.87251", \
            "0.0991273, 0.108949, 0.134197, 0.19849, 0.360895, 0.780073, 1.87241", \
            "0.107296, 0.115516, 0.137418, 0.197188, 0.360567, 0.780142, 1.8724", \
            "0.145129, 0.155341, 0.173748, 0.22338, 0.366945, 0.779285, 1.87228", \
            "0.19115, 0.20252, 0.23086, 0.298072, 0.439055, 0.803211, 1.8724", \
            "0.298395, 0.312466, 0.345901, 0.423888, 0.600887, 0.973319, 1.9243" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.381112, 0.387792, 0.405035, 0.449242, 0.563104, 0.861532, 1.64787", \
            "0.384442, 0.391145, 0.408422, 0.452709, 0.566673, 0.865259, 1.65183", \
            "0.391896, 0.39859, 0.41591, 0.460325, 0.574473, 0.873146, 1.65985", \
            "0.403774, 0.410518, 0.427998, 0.472759, 0.587503, 0.886798, 1.67377", \
            "0.42346, 0.430496, 0.448515, 0.494408, 0.610843, 0.911638, 1.6994", \
            "0.464371, 0.471604, 0.489889, 0.53568, 0.655038, 0.957856, 1.74617", \
            "0.525136, 0.533143, 0.55358, 0.60402, 0.726826, 1.02889, 1.81327" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.256736, 0.263576, 0.280919, 0.323725, 0.430574, 0.705513, 1.42168", \
            "0.259258, 0.266119, 0.283464, 0.326289, 0.433161, 0.708108, 1.42421", \
            "0.267095, 0.27396, 0.291297, 0.334169, 0.441104, 0.715948, 1.43213", \
            "0.288805, 0.295652, 0.312991, 0.355881, 0.462897, 0.737845, 1.45397", \
            "0.343337, 0.35022, 0.367524, 0.41046, 0.517737, 0.792828, 1.5088", \
            "0.445553, 0.452685, 0.470597, 0.514298, 0.622212, 0.897679, 1.61373", \
            "0.606026, 0.613974, 0.633613, 0.680061, 0.789963, 1.06575, 1.78156" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.194809, 0.203674, 0.226454, 0.285236, 0.437422, 0.837214, 1.88867", \
            "0.194868, 0.203721, 0.226542, 0.285371, 0.437501, 0.837543, 1.88922", \
            "0.194656, 0.203686, 0.226544, 0.285336, 0.437611, 0.837703, 1.88961", \
            "0.195103, 0.204093, 0.226899, 0.28562, 0.437651, 0.837558, 1.8895", \
            "0.198369, 0.207023, 0.229502, 0.287441, 0.438512, 0.837787, 1.88958", \
            "0.191878, 0.201254, 0.224647, 0.283527, 0.436012, 0.839527, 1.88958", \
            "0.190737, 0.199622, 0.221915, 0.278942, 0.427435, 0.826035, 1.88221" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.116816, 0.125027, 0.146941, 0.205618, 0.362694, 0.780242, 1.87251", \
            "0.116818, 0.125068, 0.146904, 0.205603, 0.362607, 0.779974, 1.87252", \
            "0.116819, 0.125063, 0.147002, 0.205667, 0.362638, 0.779816, 1.87251", \
            "0.116803, 0.125069, 0.146904, 0.205622, 0.362677, 0.779356, 1.87251", \
            "0.117493, 0.125659, 0.147457, 0.205928, 0.362653, 0.779533, 1.87229", \
            "0.126264, 0.133714, 0.154228, 0.210425, 0.364554, 0.780459, 1.87233", \
            "0.152514, 0.158887, 0.176808, 0.226897, 0.37302, 0.782339, 1.87259" \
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
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.103608, 0.109726, 0.125174, 0.163709, 0.261111, 0.512701, 1.16757", \
            "0.106704, 0.112927, 0.128651, 0.167704, 0.265757, 0.517825, 1.17289", \
            "0.112707, 0.119022, 0.135049, 0.174931, 0.274197, 0.527252, 1.18287", \
            "0.125075, 0.131306, 0.147255, 0.187487, 0.288058, 0.542594, 1.19917", \
            "0.14972, 0.156996, 0.175021, 0.218165, 0.319274, 0.574591, 1.23216", \
            "0.185277, 0.195263, 0.219517, 0.274636, 0.392943, 0.653789, 1.31009", \
            "0.227693, 0.241847, 0.276305, 0.35429, 0.515092, 0.83003, 1.50088" \
          );
        }
        cell_rise (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.0977773, 0.103969, 0.120034, 0.161366, 0.267635, 0.542443, 1.25656", \
            "0.0995346, 0.105797, 0.121981, 0.163519, 0.269995, 0.544951, 1.25928", \
            "0.105939, 0.112215, 0.128458, 0.170156, 0.276894, 0.552073, 1.26635", \
            "0.125053, 0.131039, 0.146768, 0.187885, 0.294212, 0.569375, 1.28347", \
            "0.163147, 0.170728, 0.189582, 0.234233, 0.337801, 0.610828, 1.32418", \
            "0.215796, 0.225503, 0.249813, 0.308028, 0.437876, 0.714018, 1.42124", \
            "0.296641, 0.309404, 0.341198, 0.41616, 0.583253, 0.937833, 1.66048" \
          );
        }
        fall_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.072802, 0.0804483, 0.10022, 0.151902, 0.286241, 0.636423, 1.54979", \
            "0.0728174, 0.0804539, 0.100258, 0.15191, 0.286243, 0.636346, 1.54991", \
            "0.0728501, 0.0804621, 0.100229, 0.151883, 0.286244, 0.636391, 1.54992", \
            "0.0743314, 0.0815599, 0.100731, 0.151998, 0.286243, 0.636397, 1.54972", \
            "0.0959869, 0.102455, 0.119222, 0.16313, 0.289265, 0.636498, 1.54988", \
            "0.155761, 0.162606, 0.180005, 0.222923, 0.332786, 0.648979, 1.54981", \
            "0.280251, 0.28895, 0.310964, 0.362428, 0.479953, 0.763188, 1.58001" \
          );
        }
        rise_transition (del_1_7_7) {
          index_1 ( \
            "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00130421, 0.00340191, 0.00887357, 0.0231459, 0.0603741, 0.157481" \
          );
          values ( \
            "0.128817, 0.137924, 0.161722, 0.22371, 0.384154, 0.800536, 1.88321", \
            "0.128709, 0.137858, 0.16165, 0.223726, 0.384196, 0.800413, 1.88284", \
            "0.127946, 0.137162, 0.161242, 0.22355, 0.384253, 0.800539, 1.88241", \
            "0.131679, 0.140011, 0.162068, 0.221949, 0.383899, 0.800051, 1.88354", \
            "0.167485, 0.174177, 0.19252, 0.24411, 0.388656, 0.799882, 1.88333", \
            "0.22011, 0.230795, 0.257243, 0.320632, 0.456513, 0.821, 1.88253", \
            "0.326349, 0.339132, 0.370644, 0.446029, 0.619035, 0.985775, 1.93251" \
          );
        }
      }
    }
  }
}
