/* redly_sc7 at tt_025C_1v80: characterised by redly from ngspice runs on Magic-extracted netlists */
library (redly_sc7__tt_025C_1v80) {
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
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  default_operating_conditions : tt_025C_1v80;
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
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25.0;
    voltage : 1.8;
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
    cell_leakage_power : 0.172773;
    leakage_power () {
      when : "!A";
      value : 0.00535887;
    }
    leakage_power () {
      when : "A";
      value : 0.340187;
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
      capacitance : 0.00217965;
      rise_capacitance : 0.00216992;
      fall_capacitance : 0.00218939;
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
            "0.0217883, 0.0415271, 0.108458, 0.317168, 0.763936, 1.50856", \
            "0.0310569, 0.0504948, 0.11809, 0.32696, 0.773898, 1.51857", \
            "0.0574029, 0.0907955, 0.163356, 0.371661, 0.818696, 1.56348", \
            "0.0964149, 0.145485, 0.256866, 0.472885, 0.918618, 1.66302", \
            "0.147763, 0.209807, 0.360292, 0.63678, 1.08016, 1.82286", \
            "0.228669, 0.305485, 0.494942, 0.86825, 1.3674, 2.10571" \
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
            "0.0216502, 0.047995, 0.148954, 0.463095, 1.13773, 2.26219", \
            "0.0254712, 0.0495709, 0.148622, 0.463184, 1.13775, 2.26217", \
            "0.0494673, 0.0735198, 0.153466, 0.463223, 1.13777, 2.26219", \
            "0.0739495, 0.115668, 0.203881, 0.469505, 1.13772, 2.26218", \
            "0.107577, 0.160089, 0.286698, 0.531916, 1.1413, 2.26219", \
            "0.160548, 0.224498, 0.389639, 0.692033, 1.22114, 2.26576" \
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
            "0.0130329, 0.0226169, 0.0567437, 0.161627, 0.38671, 0.761814", \
            "0.0187965, 0.0309933, 0.0652604, 0.170292, 0.395322, 0.770432", \
            "0.0214225, 0.0471657, 0.100284, 0.207901, 0.432887, 0.808002", \
            "0.0125852, 0.0516983, 0.13729, 0.288916, 0.516336, 0.891227", \
            "-0.0140891, 0.0389874, 0.156199, 0.369551, 0.649862, 1.02431", \
            "-0.0716737, -0.00215075, 0.153937, 0.440933, 0.82397, 1.25868" \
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
            "0.00927342, 0.0233618, 0.0688783, 0.208992, 0.511707, 1.01697", \
            "0.0235078, 0.0261449, 0.067976, 0.208755, 0.511766, 1.01693", \
            "0.0350269, 0.0514076, 0.0862065, 0.21009, 0.511682, 1.01698", \
            "0.0585448, 0.0841379, 0.139951, 0.250017, 0.515757, 1.01694", \
            "0.0934756, 0.126905, 0.202171, 0.346709, 0.574958, 1.02547", \
            "0.147565, 0.192135, 0.290594, 0.479481, 0.744104, 1.12547" \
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
            "0.00523521, 0.00587394, 0.00614844, 0.00623034, 0.0061254, 0.0061344", \
            "0.00518443, 0.00525778, 0.00571932, 0.00589428, 0.0059202, 0.0059418", \
            "0.00629714, 0.00593048, 0.00576, 0.00589068, 0.005994, 0.0060444", \
            "0.00802701, 0.007564, 0.00684432, 0.00634518, 0.0062352, 0.0062334", \
            "0.0112981, 0.0104288, 0.00912708, 0.00768474, 0.0069156, 0.0066078", \
            "0.0173923, 0.0159971, 0.0137597, 0.0110516, 0.0089856, 0.0078534" \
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
            "-0.00134643, -0.000878893, -0.000681484, -0.000638316, -0.000557892, -0.000550949", \
            "-0.00106592, -0.00100797, -0.000683141, -0.00057829, -0.000546739, -0.000532982", \
            "-0.000880335, -0.000863118, -0.000784796, -0.000632196, -0.000571883, -0.000546462", \
            "0.000731916, 4.87453e-05, -0.000470461, -0.000550877, -0.000537057, -0.00052675", \
            "0.00411696, 0.0027704, 0.00100537, 0.000142484, -0.000128025, -0.000239015", \
            "0.0102415, 0.0082496, 0.00484686, 0.00215282, 0.00104767, 0.000522632" \
          );
        }
      }
    }
  }
  cell (redly_sc7__inv_2) {
    area : 3.2844;
    cell_footprint : "inv";
    cell_leakage_power : 0.345545;
    leakage_power () {
      when : "!A";
      value : 0.0107163;
    }
    leakage_power () {
      when : "A";
      value : 0.680373;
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
      capacitance : 0.00411859;
      rise_capacitance : 0.00411269;
      fall_capacitance : 0.0041245;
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
            "0.0190936, 0.0394068, 0.107567, 0.318728, 0.771298, 1.5256", \
            "0.0283617, 0.0483421, 0.116996, 0.328484, 0.781163, 1.53551", \
            "0.0519173, 0.0876877, 0.162147, 0.373086, 0.82589, 1.58029", \
            "0.0881392, 0.14029, 0.254603, 0.474004, 0.925511, 1.67956", \
            "0.137663, 0.203079, 0.356707, 0.637101, 1.08651, 1.83889", \
            "0.21629, 0.297127, 0.490036, 0.867473, 1.3725, 2.12071" \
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
            "0.0155131, 0.0450889, 0.14852, 0.471748, 1.16471, 2.31967", \
            "0.0230788, 0.0475919, 0.148605, 0.471763, 1.16471, 2.31967", \
            "0.0455143, 0.0720202, 0.153756, 0.471759, 1.16467, 2.31969", \
            "0.0670785, 0.111536, 0.204265, 0.478244, 1.16471, 2.31969", \
            "0.0980321, 0.154981, 0.285439, 0.54003, 1.16808, 2.31969", \
            "0.151639, 0.217168, 0.386767, 0.698274, 1.24694, 2.323" \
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
            "0.0118549, 0.0220372, 0.0560334, 0.161582, 0.388114, 0.765649", \
            "0.0154309, 0.0300744, 0.0644738, 0.170202, 0.39668, 0.774216", \
            "0.0168343, 0.0446964, 0.0992043, 0.20776, 0.434179, 0.811719", \
            "0.00557078, 0.047465, 0.135231, 0.288487, 0.517484, 0.894809", \
            "-0.0236784, 0.0330395, 0.153166, 0.368581, 0.650666, 1.02763", \
            "-0.0840708, -0.00999678, 0.149682, 0.43925, 0.824359, 1.26135" \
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
            "0.00739283, 0.0217225, 0.0685635, 0.211471, 0.520763, 1.0367", \
            "0.0229933, 0.0256731, 0.0677308, 0.211536, 0.520664, 1.03668", \
            "0.0342307, 0.0493105, 0.0862985, 0.212772, 0.520775, 1.03672", \
            "0.0543467, 0.0817008, 0.138899, 0.252835, 0.524673, 1.03669", \
            "0.0876592, 0.123225, 0.200696, 0.348412, 0.583667, 1.04509", \
            "0.140865, 0.187933, 0.288601, 0.480284, 0.751054, 1.14452" \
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
            "0.00890233, 0.00996588, 0.0107215, 0.0108846, 0.0107262, 0.0107424", \
            "0.0090072, 0.0089523, 0.00994572, 0.010278, 0.010332, 0.0103716", \
            "0.0112707, 0.0105602, 0.0100933, 0.0103392, 0.010521, 0.0106056", \
            "0.0148489, 0.0137831, 0.0123077, 0.0112662, 0.0110286, 0.011007", \
            "0.0215836, 0.0196061, 0.0168565, 0.0139302, 0.0123912, 0.011772", \
            "0.0339061, 0.0308354, 0.0261346, 0.020619, 0.0164844, 0.0142434" \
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
            "-0.00312426, -0.00250391, -0.00225841, -0.00219397, -0.00206615, -0.002054", \
            "-0.0030731, -0.00281122, -0.00233827, -0.00215559, -0.00210031, -0.00207635", \
            "-0.00259958, -0.00266823, -0.00250529, -0.00223864, -0.00213219, -0.00208721", \
            "0.000902482, -0.000699406, -0.00185767, -0.00205052, -0.00204489, -0.00203472", \
            "0.00782694, 0.00488137, 0.00114309, -0.000643766, -0.00120653, -0.00144032", \
            "0.0202527, 0.0159687, 0.0088895, 0.00336458, 0.00112813, 7.43573e-05" \
          );
        }
      }
    }
  }
  cell (redly_sc7__inv_4) {
    area : 5.474;
    cell_footprint : "inv";
    cell_leakage_power : 0.691083;
    leakage_power () {
      when : "!A";
      value : 0.0214259;
    }
    leakage_power () {
      when : "A";
      value : 1.36074;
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
      capacitance : 0.00806137;
      rise_capacitance : 0.00807141;
      fall_capacitance : 0.00805133;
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
            "0.0208065, 0.0415781, 0.112028, 0.329694, 0.79599, 1.57319", \
            "0.0297647, 0.0507132, 0.121836, 0.339969, 0.806478, 1.58372", \
            "0.0539653, 0.0901024, 0.166131, 0.383616, 0.850133, 1.62745", \
            "0.0909518, 0.143368, 0.2592, 0.484007, 0.949384, 1.72634", \
            "0.141141, 0.206783, 0.36243, 0.647021, 1.10974, 1.88508", \
            "0.220391, 0.301628, 0.496868, 0.879828, 1.3947, 2.16583" \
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
            "0.0176028, 0.0470892, 0.15334, 0.485232, 1.1973, 2.38408", \
            "0.0237073, 0.0482629, 0.153556, 0.485359, 1.19731, 2.3841", \
            "0.0465907, 0.0728608, 0.157624, 0.485311, 1.19727, 2.38409", \
            "0.0687137, 0.112935, 0.207316, 0.490943, 1.19732, 2.3841", \
            "0.100411, 0.156833, 0.289503, 0.550929, 1.19985, 2.3841", \
            "0.153894, 0.219523, 0.391695, 0.708375, 1.27513, 2.38625" \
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
            "0.0132607, 0.0235912, 0.0588521, 0.167955, 0.401675, 0.791341", \
            "0.0193987, 0.031967, 0.0673609, 0.176379, 0.410126, 0.799761", \
            "0.0191887, 0.0471067, 0.102328, 0.213771, 0.447539, 0.837163", \
            "0.00860098, 0.0507291, 0.139422, 0.295004, 0.530648, 0.920092", \
            "-0.0198332, 0.0371126, 0.158597, 0.377066, 0.663711, 1.05264", \
            "-0.0793713, -0.00495613, 0.156572, 0.450209, 0.841244, 1.2858" \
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
            "0.00863147, 0.0222826, 0.0710751, 0.220696, 0.542615, 1.08008", \
            "0.0227537, 0.0263451, 0.0712307, 0.220584, 0.542696, 1.08006", \
            "0.0340762, 0.050148, 0.0888834, 0.221317, 0.542675, 1.08004", \
            "0.0549469, 0.0830865, 0.141986, 0.260112, 0.546014, 1.08005", \
            "0.0890136, 0.125246, 0.203823, 0.355252, 0.602474, 1.08695", \
            "0.142353, 0.190182, 0.292293, 0.487964, 0.767382, 1.18226" \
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
            "0.0186631, 0.0199811, 0.0215593, 0.0219132, 0.021726, 0.021762", \
            "0.0179572, 0.0181922, 0.020489, 0.0212238, 0.0213768, 0.021456", \
            "0.0226267, 0.0211405, 0.0204043, 0.0209214, 0.0212904, 0.021456", \
            "0.0297227, 0.0275989, 0.02466, 0.0227286, 0.0223182, 0.022302", \
            "0.0430117, 0.0390694, 0.0336312, 0.0279342, 0.0250146, 0.023868", \
            "0.0673146, 0.0612275, 0.0519066, 0.041058, 0.0330534, 0.028782" \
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
            "-0.00557989, -0.00452705, -0.00406269, -0.00395312, -0.00376754, -0.00374407", \
            "-0.00618667, -0.00541908, -0.00446479, -0.00408816, -0.00397404, -0.00392402", \
            "-0.00501964, -0.00519554, -0.0047833, -0.00421169, -0.00398869, -0.00389507", \
            "0.00178977, -0.00131905, -0.00352393, -0.00384163, -0.00379528, -0.00375862", \
            "0.0153468, 0.00957607, 0.00232429, -0.00108547, -0.00213003, -0.00255535", \
            "0.0397469, 0.0313528, 0.0174895, 0.00678274, 0.00247925, 0.000461891" \
          );
        }
      }
    }
  }
  cell (redly_sc7__inv_8) {
    area : 9.8532;
    cell_footprint : "inv";
    cell_leakage_power : 1.38215;
    leakage_power () {
      when : "!A";
      value : 0.0428422;
    }
    leakage_power () {
      when : "A";
      value : 2.72146;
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
      capacitance : 0.0159916;
      rise_capacitance : 0.0159905;
      fall_capacitance : 0.0159926;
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
            "0.0243317, 0.0456314, 0.118642, 0.342949, 0.823331, 1.62391", \
            "0.0329948, 0.0552146, 0.128391, 0.353152, 0.833628, 1.63424", \
            "0.0577751, 0.0940685, 0.171779, 0.395951, 0.876517, 1.67719", \
            "0.0961738, 0.148299, 0.265296, 0.496166, 0.975686, 1.77606", \
            "0.147322, 0.212648, 0.369586, 0.65851, 1.13559, 1.93458", \
            "0.227802, 0.308638, 0.5053, 0.893142, 1.41925, 2.21458" \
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
            "0.0181179, 0.0497004, 0.160522, 0.506966, 1.25016, 2.48889", \
            "0.0242167, 0.050262, 0.160415, 0.507025, 1.25018, 2.4889", \
            "0.0469703, 0.0738773, 0.164212, 0.50694, 1.25015, 2.48888", \
            "0.0702362, 0.115257, 0.212193, 0.511878, 1.25016, 2.48891", \
            "0.103567, 0.158902, 0.294085, 0.569393, 1.25194, 2.4889", \
            "0.156485, 0.22291, 0.396545, 0.722868, 1.32296, 2.49017" \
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
            "0.0167253, 0.0278611, 0.064155, 0.17664, 0.417533, 0.819052", \
            "0.021709, 0.0351228, 0.0720485, 0.184275, 0.425208, 0.826743", \
            "0.0240744, 0.0511553, 0.107045, 0.221501, 0.462381, 0.863899", \
            "0.0142933, 0.0562739, 0.145144, 0.302638, 0.545165, 0.94657", \
            "-0.0133783, 0.0435387, 0.165664, 0.386349, 0.677451, 1.07862", \
            "-0.071576, 0.00269813, 0.16518, 0.461687, 0.857557, 1.31038" \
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
            "0.00947782, 0.0236166, 0.0759118, 0.235866, 0.579945, 1.15406", \
            "0.0171334, 0.0276369, 0.0763168, 0.235791, 0.579962, 1.15401", \
            "0.0336163, 0.0500607, 0.0923182, 0.23622, 0.579895, 1.15405", \
            "0.0575896, 0.0840649, 0.145291, 0.273421, 0.582627, 1.15401", \
            "0.0909954, 0.127147, 0.207249, 0.365877, 0.636599, 1.15971", \
            "0.145741, 0.193251, 0.295969, 0.49746, 0.795116, 1.25069" \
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
            "0.038646, 0.0401886, 0.043146, 0.0438426, 0.043668, 0.043722", \
            "0.0363911, 0.0379762, 0.041652, 0.0429876, 0.04329, 0.043434", \
            "0.0455229, 0.0423027, 0.0413046, 0.0423234, 0.042966, 0.043254", \
            "0.0600379, 0.0555793, 0.0498618, 0.0465426, 0.045918, 0.0459", \
            "0.0866392, 0.0784822, 0.0677628, 0.0572706, 0.052254, 0.050346", \
            "0.135007, 0.122706, 0.104117, 0.0834966, 0.069102, 0.061758" \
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
            "-0.0105051, -0.00871036, -0.00761575, -0.00745085, -0.00720437, -0.00716526", \
            "-0.0124316, -0.0112723, -0.00916816, -0.00847238, -0.008264, -0.00816899", \
            "-0.00910748, -0.0101696, -0.00926446, -0.00814955, -0.00772187, -0.0075395", \
            "0.00375502, -0.00222997, -0.0064782, -0.00695696, -0.00678463, -0.00666797", \
            "0.030089, 0.0191407, 0.00513727, -0.00119736, -0.00296714, -0.00362576", \
            "0.0781753, 0.0623374, 0.0355316, 0.0150734, 0.00716261, 0.00363424" \
          );
        }
      }
    }
  }
  cell (redly_sc7__buf_2) {
    area : 5.474;
    cell_footprint : "buf";
    cell_leakage_power : 0.691084;
    leakage_power () {
      when : "!A";
      value : 0.691081;
    }
    leakage_power () {
      when : "A";
      value : 0.691087;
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
      capacitance : 0.0040143;
      rise_capacitance : 0.00400101;
      fall_capacitance : 0.00402759;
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
            "0.0373881, 0.0578336, 0.125666, 0.336698, 0.78937, 1.54383", \
            "0.0445179, 0.0650544, 0.132887, 0.34422, 0.79685, 1.5513", \
            "0.0566968, 0.0794111, 0.148105, 0.359276, 0.811916, 1.56636", \
            "0.0583485, 0.0831665, 0.152512, 0.364219, 0.816907, 1.57135", \
            "0.0435597, 0.0715674, 0.143445, 0.355979, 0.809059, 1.56345", \
            "0.00198025, 0.0348651, 0.111777, 0.328199, 0.782093, 1.53672" \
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
            "0.0227761, 0.0460085, 0.149385, 0.472239, 1.16477, 2.31911", \
            "0.0220037, 0.0473789, 0.149509, 0.472371, 1.16483, 2.3191", \
            "0.0307414, 0.0536476, 0.150073, 0.472281, 1.16482, 2.3191", \
            "0.0332933, 0.0558585, 0.151778, 0.472867, 1.1648, 2.31911", \
            "0.0373369, 0.0607398, 0.155237, 0.474197, 1.16544, 2.31921", \
            "0.0460559, 0.0713022, 0.162513, 0.47915, 1.16725, 2.31983" \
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
            "0.0424916, 0.0569034, 0.0944892, 0.199862, 0.426492, 0.804351", \
            "0.0542896, 0.0673208, 0.104339, 0.209981, 0.436659, 0.814525", \
            "0.085663, 0.101671, 0.141541, 0.247742, 0.474366, 0.852234", \
            "0.131115, 0.150474, 0.193636, 0.301797, 0.528721, 0.906497", \
            "0.189237, 0.210843, 0.257542, 0.366872, 0.594473, 0.972535", \
            "0.275988, 0.302049, 0.354749, 0.467822, 0.695334, 1.07395" \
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
            "0.0198023, 0.0278709, 0.0723531, 0.21286, 0.522228, 1.03825", \
            "0.0160748, 0.02944, 0.0712897, 0.212749, 0.522116, 1.03821", \
            "0.0264861, 0.0337212, 0.0741285, 0.21324, 0.522212, 1.03825", \
            "0.0280393, 0.0406402, 0.0783092, 0.21519, 0.522754, 1.03823", \
            "0.0302442, 0.0457913, 0.0836583, 0.216622, 0.524073, 1.03914", \
            "0.0378125, 0.0537752, 0.0918064, 0.220743, 0.524959, 1.04035" \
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
            "0.00560563, 0.00633024, 0.00706014, 0.0071892, 0.0073386, 0.007362", \
            "0.00476836, 0.00521298, 0.00594036, 0.0061182, 0.0061686, 0.006192", \
            "0.00724034, 0.00744102, 0.00739044, 0.0076338, 0.0076932, 0.0077184", \
            "0.00915124, 0.00931068, 0.00945, 0.0095688, 0.0096624, 0.0096966", \
            "0.0160618, 0.0157864, 0.015525, 0.0155682, 0.0156312, 0.0156672", \
            "0.0286848, 0.0281936, 0.0272749, 0.0266706, 0.0265716, 0.0265518" \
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
            "0.0187114, 0.0190705, 0.0187848, 0.0187603, 0.0185384, 0.0185431", \
            "0.018304, 0.0185049, 0.018299, 0.0182983, 0.018243, 0.0182497", \
            "0.0198142, 0.0196875, 0.0201721, 0.0203546, 0.0204023, 0.0204296", \
            "0.0230794, 0.0230519, 0.0233174, 0.0234819, 0.0235651, 0.0235948", \
            "0.0294871, 0.0291807, 0.029385, 0.02948, 0.0295294, 0.029556", \
            "0.041891, 0.0411435, 0.0407727, 0.0406757, 0.0406737, 0.040673" \
          );
        }
      }
    }
  }
  cell (redly_sc7__buf_4) {
    area : 7.6636;
    cell_footprint : "buf";
    cell_leakage_power : 1.03662;
    leakage_power () {
      when : "!A";
      value : 1.37145;
    }
    leakage_power () {
      when : "A";
      value : 0.701786;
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
      capacitance : 0.00399316;
      rise_capacitance : 0.00400147;
      fall_capacitance : 0.00398484;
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
            "0.0479234, 0.0695493, 0.139986, 0.358477, 0.826662, 1.60694", \
            "0.0555468, 0.0774762, 0.147905, 0.366389, 0.834595, 1.61488", \
            "0.0754608, 0.0997693, 0.170728, 0.389338, 0.857538, 1.63784", \
            "0.0862352, 0.112638, 0.185309, 0.404005, 0.872243, 1.65254", \
            "0.080563, 0.110932, 0.185822, 0.404786, 0.873307, 1.65355", \
            "0.0506476, 0.0854283, 0.165801, 0.387438, 0.856311, 1.63671" \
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
            "0.0258596, 0.0503455, 0.155333, 0.489941, 1.2073, 2.40314", \
            "0.0235024, 0.0495873, 0.155294, 0.489939, 1.2073, 2.40314", \
            "0.0334618, 0.0557194, 0.156066, 0.489871, 1.20731, 2.40312", \
            "0.0376852, 0.0611623, 0.157606, 0.490435, 1.20729, 2.40314", \
            "0.0414804, 0.0665153, 0.161248, 0.491294, 1.20789, 2.40315", \
            "0.0495795, 0.077172, 0.168953, 0.495067, 1.20916, 2.40377" \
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
            "0.057975, 0.0755736, 0.116739, 0.22673, 0.460984, 0.851406", \
            "0.0698205, 0.0857914, 0.127156, 0.237265, 0.471529, 0.861952", \
            "0.109169, 0.126786, 0.168929, 0.279578, 0.513821, 0.904273", \
            "0.165288, 0.186927, 0.234354, 0.34735, 0.58155, 0.971906", \
            "0.23158, 0.25623, 0.308557, 0.423728, 0.658812, 1.04909", \
            "0.328569, 0.356871, 0.4159, 0.535521, 0.770414, 1.16138" \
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
            "0.0207856, 0.0352963, 0.079272, 0.224157, 0.547279, 1.08729", \
            "0.0229696, 0.0338504, 0.0789311, 0.223958, 0.547413, 1.08725", \
            "0.0273213, 0.035727, 0.079455, 0.224488, 0.547359, 1.08727", \
            "0.0313347, 0.0445069, 0.0860981, 0.226892, 0.547555, 1.08727", \
            "0.037765, 0.0519667, 0.0930261, 0.22972, 0.549127, 1.08786", \
            "0.0447932, 0.0611668, 0.103276, 0.234385, 0.550402, 1.0892" \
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
            "0.0152874, 0.016115, 0.0175903, 0.0179154, 0.0181188, 0.018162", \
            "0.0148138, 0.0153211, 0.0166817, 0.0170334, 0.017136, 0.017172", \
            "0.0166102, 0.01649, 0.0158279, 0.017235, 0.017415, 0.017478", \
            "0.0190935, 0.0184732, 0.018931, 0.0192186, 0.019458, 0.019548", \
            "0.0254572, 0.0244298, 0.0241776, 0.0243936, 0.0246024, 0.024714", \
            "0.0378297, 0.0368064, 0.035325, 0.034758, 0.0347904, 0.034848" \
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
            "0.0276793, 0.0287293, 0.0289372, 0.0290412, 0.0288592, 0.0288837", \
            "0.0272129, 0.027848, 0.0281831, 0.0283507, 0.0283558, 0.0283894", \
            "0.0282175, 0.0283019, 0.0291137, 0.029524, 0.0298679, 0.0299232", \
            "0.0320285, 0.0317318, 0.0322799, 0.0325955, 0.0327645, 0.032841", \
            "0.0389398, 0.037831, 0.0378556, 0.0381969, 0.0383762, 0.0384604", \
            "0.0519323, 0.0496177, 0.0489127, 0.0489593, 0.0490847, 0.049154" \
          );
        }
      }
    }
  }
  cell (redly_sc7__tiehi_1) {
    area : 9.8532;
    cell_footprint : "tiehi";
    cell_leakage_power : 2.83289e-06;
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
    cell_leakage_power : 3.1225e-08;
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
    cell_leakage_power : -2.18263e-06;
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
    cell_leakage_power : 2.10379e-06;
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
