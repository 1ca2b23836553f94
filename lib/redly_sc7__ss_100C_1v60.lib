/* redly_sc7 at ss_100C_1v60: characterised by redly from ngspice runs on Magic-extracted netlists */
library (redly_sc7__ss_100C_1v60) {
  delay_model : table_lookup;
  technology : cmos;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  revision : "redly";
  nom_process : 1;
  nom_temperature : 100.0;
  nom_voltage : 1.6;
  default_operating_conditions : ss_100C_1v60;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VNB, 0);
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100.0;
    voltage : 1.6;
    tree_type : balanced_tree;
  }
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.003, 0.012, 0.04, 0.1, 0.2" \
    );
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
    );
    index_2 ( \
      "0.0005, 0.003, 0.012, 0.04, 0.1, 0.2" \
    );
  }
  cell (redly_sc7__inv_1) {
    area : 3.2844;
    cell_footprint : "inv";
    cell_leakage_power : 1.03648;
    leakage_power () {
      when : "!A";
      value : 0.0175382;
    }
    leakage_power () {
      when : "A";
      value : 2.05542;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00212903;
      rise_capacitance : 0.00212479;
      fall_capacitance : 0.00213326;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.2;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.003, 0.012, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.0277605, 0.0532857, 0.139962, 0.409143, 0.986033, 1.94747", \
            "0.0374946, 0.0623083, 0.149901, 0.419413, 0.996388, 1.95786", \
            "0.06848, 0.106932, 0.195963, 0.465814, 1.043, 2.00458", \
            "0.101405, 0.166105, 0.29796, 0.569326, 1.14624, 2.10783", \
            "0.13347, 0.222313, 0.41422, 0.736299, 1.31168, 2.27267", \
            "0.17397, 0.287773, 0.549285, 1.00176, 1.60341, 2.56239" \
          );
        }
        rise_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.003, 0.012, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.0275074, 0.0622471, 0.190721, 0.592363, 1.45351, 2.88892", \
            "0.0306571, 0.0624603, 0.19065, 0.592284, 1.45349, 2.88894", \
            "0.0580223, 0.0814224, 0.192164, 0.592345, 1.45353, 2.88895", \
            "0.0934367, 0.138706, 0.233948, 0.592931, 1.45353, 2.88894", \
            "0.133597, 0.201517, 0.33492, 0.636283, 1.45349, 2.88893", \
            "0.190864, 0.282042, 0.475223, 0.791746, 1.49516, 2.88893" \
          );
        }
        cell_fall (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.003, 0.012, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.0194149, 0.0345395, 0.085729, 0.246309, 0.590403, 1.16389", \
            "0.027925, 0.0437138, 0.0958036, 0.256411, 0.600506, 1.17402", \
            "0.0480774, 0.077491, 0.139791, 0.300644, 0.644829, 1.21836", \
            "0.0672069, 0.115763, 0.217696, 0.398813, 0.7428, 1.31629", \
            "0.0809227, 0.148608, 0.292979, 0.544941, 0.899524, 1.47257", \
            "0.0880508, 0.179885, 0.377385, 0.724611, 1.17292, 1.74708" \
          );
        }
        fall_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.003, 0.012, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.0146705, 0.0363749, 0.104346, 0.322209, 0.790347, 1.57089", \
            "0.0192259, 0.0359546, 0.104953, 0.322426, 0.790435, 1.57092", \
            "0.0389282, 0.0581483, 0.111282, 0.322321, 0.790392, 1.57091", \
            "0.0665856, 0.09732, 0.164651, 0.3361, 0.790421, 1.57091", \
            "0.103511, 0.145821, 0.237572, 0.410728, 0.805068, 1.57088", \
            "0.160104, 0.216761, 0.338468, 0.56464, 0.911503, 1.59285" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.003, 0.012, 0.04, 0.1, 0.2" \
          );
          values ( \
            "0.00452586, 0.00488912, 0.00498736, 0.00500624, 0.0051664, 0.0050864", \
            "0.00420867, 0.00444482, 0.00473648, 0.00475984, 0.0048784, 0.0047936", \
            "0.00471326, 0.00454267, 0.0046432, 0.0047832, 0.004848, 0.0048768", \
            "0.0052357, 0.00509354, 0.0048456, 0.00485696, 0.0049184, 0.0049568", \
            "0.00633046, 0.00597782, 0.00550192, 0.00511872, 0.0050256, 0.0050176", \
            "0.00846085, 0.00784346, 0.00691584, 0.00596832, 0.0054496, 0.0052448" \
          );
        }
        fall_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.003, 0.012, 0.04, 0.1, 0.2" \
          );
          values ( \
            "-0.000922874, -0.000530029, -0.000406061, -0.000372514, -0.000348666, -0.000317125", \
            "-0.00094187, -0.000648662, -0.000401778, -0.00031911, -0.000280488, -0.000243794", \
            "-0.000801984, -0.00071013, -0.000525602, -0.000371755, -0.00030377, -0.000255888", \
            "-0.000412643, -0.000557574, -0.000551106, -0.000418002, -0.00032777, -0.00026875", \
            "0.000743259, 0.000282014, -0.000132014, -0.000215707, -0.00018412, -0.000146718", \
            "0.00294251, 0.00209294, 0.00103837, 0.000457317, 0.000233597, 0.000141353" \
          );
        }
      }
    }
  }
  cell (redly_sc7__inv_2) {
    area : 3.2844;
    cell_footprint : "inv";
    cell_leakage_power : 2.07017;
    leakage_power () {
      when : "!A";
      value : 0.0328309;
    }
    leakage_power () {
      when : "A";
      value : 4.1075;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00402588;
      rise_capacitance : 0.00402087;
      fall_capacitance : 0.00403089;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.4;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.0246234, 0.0501101, 0.13761, 0.40903, 0.991429, 1.96161", \
            "0.0341901, 0.0593852, 0.147539, 0.419491, 1.00169, 1.97191", \
            "0.0602778, 0.102582, 0.193588, 0.46583, 1.04823, 2.01853", \
            "0.0885347, 0.158636, 0.294757, 0.569143, 1.15129, 2.12158", \
            "0.116655, 0.211361, 0.409032, 0.73566, 1.31634, 2.28608", \
            "0.152738, 0.273536, 0.541658, 0.999694, 1.60733, 2.57514" \
          );
        }
        rise_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.0232413, 0.0581209, 0.18937, 0.599057, 1.47792, 2.94291", \
            "0.0253273, 0.0586152, 0.189192, 0.599073, 1.47795, 2.94291", \
            "0.0515131, 0.0789836, 0.190783, 0.599019, 1.47792, 2.94291", \
            "0.0839599, 0.133768, 0.23326, 0.5996, 1.47796, 2.94291", \
            "0.120222, 0.193347, 0.333219, 0.643234, 1.47796, 2.94291", \
            "0.173765, 0.270709, 0.471447, 0.797789, 1.5193, 2.94289" \
          );
        }
        cell_fall (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.0169106, 0.0322124, 0.0841151, 0.245426, 0.591075, 1.16716", \
            "0.0258132, 0.0418223, 0.0941392, 0.255435, 0.601075, 1.17718", \
            "0.0417115, 0.074131, 0.138094, 0.299653, 0.645383, 1.2215", \
            "0.0578401, 0.109782, 0.21483, 0.397747, 0.743272, 1.31935", \
            "0.0672218, 0.14037, 0.288763, 0.543347, 0.899838, 1.47548", \
            "0.0696084, 0.168592, 0.371383, 0.72202, 1.17277, 1.74969" \
          );
        }
        fall_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.0125908, 0.0335417, 0.102982, 0.323885, 0.798639, 1.59013", \
            "0.0180271, 0.0344194, 0.103491, 0.324018, 0.798559, 1.59014", \
            "0.0366523, 0.0565265, 0.109815, 0.323959, 0.798636, 1.59014", \
            "0.0623879, 0.0938405, 0.163725, 0.337901, 0.798575, 1.59013", \
            "0.0963059, 0.140757, 0.235717, 0.412701, 0.813355, 1.59011", \
            "0.149412, 0.210598, 0.335474, 0.565532, 0.919653, 1.61199" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.0076393, 0.00837632, 0.00866192, 0.0086496, 0.0089632, 0.0086512", \
            "0.00713662, 0.00758448, 0.00821088, 0.0082784, 0.0084784, 0.008344", \
            "0.00826571, 0.00794832, 0.00807008, 0.0083408, 0.0084592, 0.0085136", \
            "0.00935342, 0.00901456, 0.00850368, 0.008504, 0.0086144, 0.0086816", \
            "0.0116571, 0.0108341, 0.00982336, 0.0090368, 0.0088384, 0.0088144", \
            "0.0160277, 0.0146262, 0.0126706, 0.0107376, 0.0096912, 0.0092752" \
          );
        }
        fall_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "-0.00229093, -0.00178434, -0.00159007, -0.0015356, -0.00149122, -0.00142933", \
            "-0.00263229, -0.00206938, -0.00164091, -0.00149262, -0.00142091, -0.00134943", \
            "-0.0024513, -0.00227218, -0.00187616, -0.00158377, -0.00145573, -0.00136327", \
            "-0.00150994, -0.00188845, -0.00191182, -0.00166157, -0.0014943, -0.0013826", \
            "0.00093859, -0.000140037, -0.00104544, -0.00123652, -0.00118953, -0.00112333", \
            "0.00546262, 0.00356634, 0.00131608, 0.000103975, -0.000360989, -0.000552603" \
          );
        }
      }
    }
  }
  cell (redly_sc7__inv_4) {
    area : 5.474;
    cell_footprint : "inv";
    cell_leakage_power : 4.14032;
    leakage_power () {
      when : "!A";
      value : 0.0656658;
    }
    leakage_power () {
      when : "A";
      value : 8.21498;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00794305;
      rise_capacitance : 0.00790871;
      fall_capacitance : 0.0079774;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.8;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0258461, 0.0522371, 0.142439, 0.421207, 1.01833, 2.01349", \
            "0.0355497, 0.0615263, 0.15223, 0.431176, 1.0285, 2.02368", \
            "0.0625487, 0.105066, 0.197962, 0.477194, 1.07461, 2.0699", \
            "0.0914735, 0.16168, 0.299159, 0.580038, 1.17722, 2.1725", \
            "0.120346, 0.215196, 0.414467, 0.745897, 1.34155, 2.33627", \
            "0.157274, 0.278256, 0.548292, 1.01127, 1.6313, 2.62408" \
          );
        }
        rise_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0215592, 0.0602372, 0.19437, 0.613608, 1.51311, 3.01228", \
            "0.0265427, 0.0603641, 0.194233, 0.613727, 1.51313, 3.01228", \
            "0.0534157, 0.0800646, 0.195385, 0.61364, 1.51312, 3.01227", \
            "0.0852105, 0.135675, 0.237095, 0.614066, 1.51308, 3.01229", \
            "0.122146, 0.195322, 0.337153, 0.655865, 1.51313, 3.01228", \
            "0.175903, 0.273344, 0.475968, 0.808374, 1.55142, 3.01229" \
          );
        }
        cell_fall (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0189985, 0.0339554, 0.087569, 0.25285, 0.607, 1.1973", \
            "0.0269913, 0.0435571, 0.0972123, 0.262509, 0.616727, 1.20703", \
            "0.044196, 0.0763896, 0.141121, 0.306697, 0.660958, 1.25129", \
            "0.0606033, 0.112894, 0.218733, 0.404535, 0.758673, 1.34896", \
            "0.070815, 0.144244, 0.293706, 0.551028, 0.914911, 1.50481", \
            "0.0740376, 0.173192, 0.3776, 0.731925, 1.18808, 1.77849" \
          );
        }
        fall_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0123809, 0.0337248, 0.106678, 0.334204, 0.823167, 1.63868", \
            "0.0180008, 0.0347739, 0.106864, 0.334187, 0.823245, 1.63869", \
            "0.036426, 0.0572754, 0.113531, 0.334125, 0.82321, 1.63869", \
            "0.0634137, 0.0950178, 0.165982, 0.347268, 0.823238, 1.63869", \
            "0.0981517, 0.142429, 0.238635, 0.420572, 0.836585, 1.63867", \
            "0.151372, 0.212973, 0.338888, 0.573422, 0.940094, 1.65822" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0151584, 0.0167626, 0.0173845, 0.0174896, 0.0178688, 0.017696", \
            "0.014519, 0.0155542, 0.0165573, 0.0167408, 0.0170896, 0.016896", \
            "0.016601, 0.01594, 0.016292, 0.0168368, 0.0170752, 0.017184", \
            "0.0188008, 0.0181222, 0.0171139, 0.017152, 0.0173808, 0.01752", \
            "0.0233731, 0.0217278, 0.0197238, 0.0182, 0.0178336, 0.017792", \
            "0.0320502, 0.0292557, 0.0253686, 0.02156, 0.0195312, 0.018736" \
          );
        }
        fall_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "-0.00387824, -0.00317226, -0.00281418, -0.00271848, -0.00263232, -0.00250978", \
            "-0.00518054, -0.00399386, -0.0031195, -0.00282253, -0.00267894, -0.00253632", \
            "-0.00475878, -0.00438274, -0.00357344, -0.00297942, -0.00271904, -0.00253282", \
            "-0.00290334, -0.00364688, -0.00366254, -0.0031364, -0.00278949, -0.00256086", \
            "0.00189045, -0.000225488, -0.0019903, -0.00232763, -0.00220899, -0.00206421", \
            "0.0108347, 0.00708192, 0.00265186, 0.000298386, -0.000590461, -0.000950171" \
          );
        }
      }
    }
  }
  cell (redly_sc7__inv_8) {
    area : 9.8532;
    cell_footprint : "inv";
    cell_leakage_power : 8.28062;
    leakage_power () {
      when : "!A";
      value : 0.131314;
    }
    leakage_power () {
      when : "A";
      value : 16.4299;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0157186;
      rise_capacitance : 0.0157268;
      fall_capacitance : 0.0157105;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 1.6;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.004, 0.024, 0.096, 0.32, 0.8, 1.6" \
          );
          values ( \
            "0.0300433, 0.0571021, 0.149333, 0.434774, 1.04582, 2.0645", \
            "0.038334, 0.0658222, 0.159355, 0.445, 1.05624, 2.07481", \
            "0.0662786, 0.108936, 0.203785, 0.489566, 1.101, 2.11967", \
            "0.0961809, 0.16621, 0.304792, 0.592064, 1.20327, 2.22195", \
            "0.126138, 0.220739, 0.421054, 0.757113, 1.36709, 2.38525", \
            "0.164513, 0.284842, 0.556009, 1.0231, 1.65565, 2.67209" \
          );
        }
        rise_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.004, 0.024, 0.096, 0.32, 0.8, 1.6" \
          );
          values ( \
            "0.0231453, 0.0618698, 0.201534, 0.635568, 1.56612, 3.11716", \
            "0.0278645, 0.0627013, 0.201529, 0.635554, 1.56612, 3.11715", \
            "0.0548368, 0.0818075, 0.202503, 0.635567, 1.56612, 3.11715", \
            "0.0858846, 0.137269, 0.24278, 0.635711, 1.5661, 3.11716", \
            "0.12364, 0.197813, 0.341865, 0.675637, 1.56611, 3.11716", \
            "0.17934, 0.276156, 0.480796, 0.824683, 1.60168, 3.11717" \
          );
        }
        cell_fall (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.004, 0.024, 0.096, 0.32, 0.8, 1.6" \
          );
          values ( \
            "0.0223941, 0.0386563, 0.0932185, 0.26219, 0.624249, 1.22762", \
            "0.0295866, 0.0468778, 0.10176, 0.270957, 0.633001, 1.23636", \
            "0.0483111, 0.0803789, 0.145693, 0.314937, 0.677097, 1.2805", \
            "0.0654374, 0.117924, 0.224012, 0.412589, 0.774623, 1.37799", \
            "0.0771244, 0.149986, 0.300238, 0.55956, 0.930456, 1.5335", \
            "0.081608, 0.180317, 0.385406, 0.742172, 1.20312, 1.80646" \
          );
        }
        fall_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.004, 0.024, 0.096, 0.32, 0.8, 1.6" \
          );
          values ( \
            "0.0131659, 0.0354861, 0.111858, 0.349829, 0.861069, 1.71335", \
            "0.018056, 0.0366594, 0.111574, 0.349896, 0.861044, 1.7133", \
            "0.0367669, 0.059365, 0.118411, 0.34979, 0.86107, 1.71335", \
            "0.0639963, 0.0974023, 0.169907, 0.362083, 0.861027, 1.71332", \
            "0.099762, 0.145307, 0.242519, 0.43348, 0.87313, 1.71333", \
            "0.15531, 0.216226, 0.343246, 0.584334, 0.973887, 1.73096" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.004, 0.024, 0.096, 0.32, 0.8, 1.6" \
          );
          values ( \
            "0.0313501, 0.0335317, 0.034824, 0.0350416, 0.035616, 0.035152", \
            "0.0294512, 0.0310227, 0.0338, 0.0342656, 0.034736, 0.034512", \
            "0.0332616, 0.0318803, 0.0327728, 0.033792, 0.034224, 0.034416", \
            "0.0378723, 0.0364406, 0.0344992, 0.0346336, 0.035056, 0.035312", \
            "0.0470875, 0.0436894, 0.039736, 0.0369136, 0.036288, 0.036224", \
            "0.064483, 0.0587698, 0.0510336, 0.0437552, 0.040032, 0.038608" \
          );
        }
        fall_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.004, 0.024, 0.096, 0.32, 0.8, 1.6" \
          );
          values ( \
            "-0.00733419, -0.00587691, -0.00517174, -0.00502147, -0.0048613, -0.00461718", \
            "-0.0102802, -0.00787438, -0.00634197, -0.00581384, -0.00554533, -0.00526646", \
            "-0.00932587, -0.00870274, -0.0070188, -0.00587944, -0.00538034, -0.00501371", \
            "-0.00555974, -0.00707099, -0.0070663, -0.00600656, -0.00531584, -0.00485707", \
            "0.0036957, -0.00034308, -0.00374875, -0.00430416, -0.00400749, -0.00367928", \
            "0.0211894, 0.014187, 0.0055771, 0.00109077, -0.000510813, -0.00109958" \
          );
        }
      }
    }
  }
  cell (redly_sc7__buf_2) {
    area : 5.474;
    cell_footprint : "buf";
    cell_leakage_power : 4.14035;
    leakage_power () {
      when : "!A";
      value : 4.14035;
    }
    leakage_power () {
      when : "A";
      value : 4.14035;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00391919;
      rise_capacitance : 0.00392041;
      fall_capacitance : 0.00391796;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.4;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.0550758, 0.0804778, 0.166957, 0.438352, 1.02057, 1.99099", \
            "0.0625547, 0.0892845, 0.175998, 0.447678, 1.02989, 2.00032", \
            "0.0924496, 0.120389, 0.208148, 0.479992, 1.06229, 2.03273", \
            "0.12364, 0.154013, 0.243429, 0.515836, 1.09817, 2.06864", \
            "0.15086, 0.185081, 0.276274, 0.549166, 1.13181, 2.10226", \
            "0.175442, 0.216157, 0.311808, 0.586391, 1.16974, 2.14024" \
          );
        }
        rise_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.030806, 0.0612239, 0.189893, 0.600075, 1.47862, 2.943", \
            "0.0281935, 0.0601921, 0.190283, 0.599998, 1.4786, 2.94301", \
            "0.0359983, 0.0628167, 0.19041, 0.600028, 1.47862, 2.943", \
            "0.0403035, 0.0685907, 0.192229, 0.600476, 1.47859, 2.94301", \
            "0.0460805, 0.0736447, 0.194173, 0.601504, 1.47903, 2.94301", \
            "0.0558042, 0.0847853, 0.199896, 0.603783, 1.48018, 2.94352" \
          );
        }
        cell_fall (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.0606392, 0.0808292, 0.135451, 0.296579, 0.642421, 1.2189", \
            "0.0722229, 0.0916123, 0.145938, 0.307283, 0.653199, 1.22969", \
            "0.110612, 0.131468, 0.187479, 0.349052, 0.694969, 1.27149", \
            "0.158397, 0.183184, 0.243746, 0.407284, 0.753087, 1.32955", \
            "0.204463, 0.232974, 0.297729, 0.462461, 0.809737, 1.38605", \
            "0.260115, 0.293582, 0.364663, 0.531746, 0.879066, 1.45668" \
          );
        }
        fall_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.0245846, 0.0417559, 0.106615, 0.325847, 0.800638, 1.59239", \
            "0.0223238, 0.0423455, 0.106097, 0.325784, 0.800694, 1.59238", \
            "0.0279568, 0.0426218, 0.107605, 0.325851, 0.800654, 1.59237", \
            "0.0322502, 0.0506089, 0.11332, 0.32751, 0.800694, 1.59238", \
            "0.0368076, 0.056603, 0.117893, 0.329873, 0.80254, 1.59249", \
            "0.0446612, 0.066857, 0.126283, 0.33238, 0.804555, 1.59467" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.00528178, 0.00604128, 0.00625008, 0.0062992, 0.0063408, 0.0064016", \
            "0.00459731, 0.0053216, 0.00561552, 0.0056928, 0.0057408, 0.0058048", \
            "0.0051571, 0.00483632, 0.00520512, 0.0053408, 0.0054048, 0.005472", \
            "0.00557658, 0.0057488, 0.00598944, 0.006168, 0.0062672, 0.0063472", \
            "0.0080173, 0.00793392, 0.00809168, 0.0082784, 0.0084016, 0.0084928", \
            "0.0122886, 0.0122069, 0.0121029, 0.0121936, 0.0123056, 0.0124" \
          );
        }
        fall_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.001, 0.006, 0.024, 0.08, 0.2, 0.4" \
          );
          values ( \
            "0.0150254, 0.0153196, 0.015388, 0.01539, 0.015694, 0.0156062", \
            "0.0144416, 0.0147559, 0.0148751, 0.0149179, 0.0148633, 0.0150535", \
            "0.0147411, 0.0150624, 0.0153541, 0.015602, 0.0156778, 0.0156748", \
            "0.0157467, 0.0159801, 0.0162926, 0.0165011, 0.0166011, 0.0166859", \
            "0.017921, 0.017977, 0.0182458, 0.0184843, 0.0186104, 0.0187026", \
            "0.0221186, 0.0220502, 0.0222133, 0.0224232, 0.022552, 0.022648" \
          );
        }
      }
    }
  }
  cell (redly_sc7__buf_4) {
    area : 7.6636;
    cell_footprint : "buf";
    cell_leakage_power : 6.21049;
    leakage_power () {
      when : "!A";
      value : 8.24782;
    }
    leakage_power () {
      when : "A";
      value : 4.17315;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00393134;
      rise_capacitance : 0.00393521;
      fall_capacitance : 0.00392747;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.8;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0662493, 0.0965586, 0.186792, 0.46625, 1.06508, 2.06314", \
            "0.0772182, 0.106545, 0.19685, 0.476501, 1.07539, 2.07347", \
            "0.113383, 0.142942, 0.234162, 0.514054, 1.11302, 2.11113", \
            "0.156468, 0.190403, 0.283329, 0.563281, 1.16228, 2.1604", \
            "0.195987, 0.234355, 0.329616, 0.610028, 1.20907, 2.20715", \
            "0.236066, 0.281052, 0.381867, 0.66301, 1.26264, 2.2606" \
          );
        }
        rise_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0331106, 0.0658456, 0.196586, 0.618821, 1.52352, 3.03148", \
            "0.0330134, 0.0645972, 0.196705, 0.618757, 1.52353, 3.03149", \
            "0.0356203, 0.0669527, 0.197114, 0.618766, 1.52353, 3.03149", \
            "0.0416276, 0.0732613, 0.198994, 0.619001, 1.52353, 3.03149", \
            "0.0508201, 0.0813227, 0.20156, 0.619974, 1.52381, 3.03149", \
            "0.0621851, 0.0931467, 0.208275, 0.621824, 1.52485, 3.03186" \
          );
        }
        cell_fall (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0816931, 0.106061, 0.165669, 0.33192, 0.686655, 1.27785", \
            "0.0923009, 0.115823, 0.175642, 0.341884, 0.69677, 1.28788", \
            "0.136822, 0.161166, 0.22134, 0.387771, 0.742593, 1.33379", \
            "0.203151, 0.230823, 0.295986, 0.464005, 0.818759, 1.40993", \
            "0.266399, 0.298497, 0.369017, 0.539686, 0.895123, 1.4861", \
            "0.339822, 0.377435, 0.455727, 0.630073, 0.985929, 1.57758" \
          );
        }
        fall_transition (delay_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0293401, 0.0481275, 0.11417, 0.338549, 0.828875, 1.64692", \
            "0.0285666, 0.0479354, 0.114315, 0.338541, 0.828941, 1.64687", \
            "0.0282131, 0.048306, 0.115023, 0.338393, 0.828964, 1.64691", \
            "0.0367263, 0.0561168, 0.120009, 0.33981, 0.828922, 1.64689", \
            "0.0434267, 0.06526, 0.12826, 0.343514, 0.830205, 1.64691", \
            "0.0550006, 0.0780305, 0.13954, 0.347637, 0.832625, 1.64878" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0130174, 0.0139669, 0.0147504, 0.0149792, 0.0150672, 0.015136", \
            "0.0125552, 0.0135725, 0.0143072, 0.0146064, 0.01472, 0.0148", \
            "0.0121418, 0.011995, 0.0128533, 0.0131936, 0.0133232, 0.013408", \
            "0.0130675, 0.0133613, 0.0136733, 0.0141248, 0.0143264, 0.014448", \
            "0.0152941, 0.0150706, 0.0153994, 0.0157856, 0.0160352, 0.016176", \
            "0.019509, 0.0191819, 0.0190549, 0.0193152, 0.0195584, 0.019728" \
          );
        }
        fall_power (energy_template) {
          index_1 ( \
            "0.01, 0.04, 0.15, 0.4, 0.8, 1.5" \
          );
          index_2 ( \
            "0.002, 0.012, 0.048, 0.16, 0.4, 0.8" \
          );
          values ( \
            "0.0221701, 0.0228875, 0.0233144, 0.0234483, 0.0238198, 0.0238005", \
            "0.021867, 0.0222728, 0.0228469, 0.0230285, 0.023072, 0.0231776", \
            "0.021023, 0.0219067, 0.022555, 0.0229998, 0.0231771, 0.0232454", \
            "0.0225368, 0.0227835, 0.0233974, 0.0239314, 0.0241782, 0.024361", \
            "0.0247797, 0.0246123, 0.0250971, 0.0256363, 0.0259376, 0.0261448", \
            "0.0292298, 0.0286445, 0.0287904, 0.0292688, 0.0295894, 0.029813" \
          );
        }
      }
    }
  }
  cell (redly_sc7__tiehi_1) {
    area : 9.8532;
    cell_footprint : "tiehi";
    cell_leakage_power : 5.90083e-06;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
  cell (redly_sc7__tielo_1) {
    area : 5.474;
    cell_footprint : "tielo";
    cell_leakage_power : 3.46944e-08;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
  cell (redly_sc7__tap_1) {
    area : 1.0948;
    cell_footprint : "tap";
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
  cell (redly_sc7__fill_1) {
    area : 1.0948;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (redly_sc7__fill_2) {
    area : 2.1896;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (redly_sc7__fill_4) {
    area : 4.3792;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (redly_sc7__decap_4) {
    area : 4.3792;
    cell_footprint : "decap";
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : -4.3715e-07;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
  cell (redly_sc7__decap_8) {
    area : 8.7584;
    cell_footprint : "decap";
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 4.13558e-07;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
  }
}
