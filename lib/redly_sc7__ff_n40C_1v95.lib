/* redly_sc7 at ff_n40C_1v95: characterised by redly from ngspice runs on Magic-extracted netlists */
library (redly_sc7__ff_n40C_1v95) {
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
  nom_temperature : -40.0;
  nom_voltage : 1.95;
  default_operating_conditions : ff_n40C_1v95;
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
  voltage_map (VPWR, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.95);
  voltage_map (VNB, 0);
  operating_conditions (ff_n40C_1v95) {
    process : 1;
    temperature : -40.0;
    voltage : 1.95;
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
    cell_leakage_power : 0.0377513;
    leakage_power () {
      when : "!A";
      value : 0.00393765;
    }
    leakage_power () {
      when : "A";
      value : 0.071565;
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
      capacitance : 0.00219954;
      rise_capacitance : 0.00220723;
      fall_capacitance : 0.00219185;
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
            "0.0173896, 0.0349588, 0.0913918, 0.267237, 0.643863, 1.27156", \
            "0.0267167, 0.0433965, 0.100195, 0.276353, 0.65312, 1.28085", \
            "0.0524576, 0.0804177, 0.144107, 0.318444, 0.694863, 1.32258", \
            "0.0992029, 0.136596, 0.22975, 0.416263, 0.78956, 1.41596", \
            "0.166896, 0.213118, 0.329863, 0.570892, 0.945308, 1.56785", \
            "0.278516, 0.335952, 0.477125, 0.782441, 1.22543, 1.84031" \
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
            "0.0159072, 0.0413593, 0.125378, 0.392318, 0.964605, 1.9186", \
            "0.0252818, 0.0432409, 0.125851, 0.392231, 0.964584, 1.91858", \
            "0.0436362, 0.0670624, 0.133232, 0.392334, 0.9646, 1.91861", \
            "0.0647729, 0.0985065, 0.183656, 0.40597, 0.964602, 1.9186", \
            "0.0980524, 0.13645, 0.247283, 0.475473, 0.978479, 1.9186", \
            "0.155483, 0.198872, 0.327754, 0.615884, 1.07826, 1.9386" \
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
            "0.00985302, 0.0170289, 0.0419388, 0.118851, 0.283783, 0.558681", \
            "0.0101215, 0.0233697, 0.049415, 0.126278, 0.291178, 0.566062", \
            "0.0054265, 0.0267561, 0.0733861, 0.159183, 0.323962, 0.598806", \
            "-0.0217916, 0.0107529, 0.0832551, 0.216396, 0.396879, 0.67141", \
            "-0.0745345, -0.0308502, 0.0674285, 0.249879, 0.497136, 0.787714", \
            "-0.174115, -0.118196, 0.0110945, 0.252803, 0.584247, 0.968507" \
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
            "0.00750706, 0.0175576, 0.0511388, 0.152168, 0.372441, 0.739852", \
            "0.0194025, 0.0258542, 0.0523361, 0.152482, 0.372484, 0.73992", \
            "0.0317146, 0.044039, 0.0770326, 0.158097, 0.372483, 0.739932", \
            "0.0564969, 0.0763551, 0.121936, 0.215641, 0.391084, 0.739967", \
            "0.0902003, 0.117107, 0.179775, 0.302292, 0.480357, 0.778038", \
            "0.147877, 0.183344, 0.264213, 0.419631, 0.648659, 0.931478" \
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
            "0.00591554, 0.00651499, 0.00702605, 0.00717581, 0.0073164, 0.00709995", \
            "0.00600142, 0.00573926, 0.00645528, 0.00672906, 0.00685425, 0.006825", \
            "0.0084325, 0.00792143, 0.00710658, 0.00694805, 0.006981, 0.00701805", \
            "0.0128211, 0.011901, 0.0104495, 0.00875765, 0.0079287, 0.0076089", \
            "0.0205622, 0.0190269, 0.0165247, 0.0132029, 0.0106548, 0.0092586", \
            "0.0345158, 0.0323218, 0.0282888, 0.0228879, 0.0176845, 0.01404" \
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
            "-0.00168886, -0.00121028, -0.000991983, -0.000925807, -0.000910365, -0.000792057", \
            "-0.000993702, -0.00116434, -0.000978953, -0.000854753, -0.000821853, -0.00081017", \
            "-0.000278901, -0.000752893, -0.000883071, -0.000861034, -0.000829413, -0.000815775", \
            "0.00390209, 0.00228983, 0.000267961, -0.000442359, -0.000630453, -0.000704024", \
            "0.0117814, 0.00920357, 0.00466225, 0.00135644, 0.000349707, -7.37765e-05", \
            "0.0255756, 0.0221327, 0.0150406, 0.00668569, 0.00311922, 0.00166556" \
          );
        }
      }
    }
  }
  cell (redly_sc7__inv_2) {
    area : 3.2844;
    cell_footprint : "inv";
    cell_leakage_power : 0.0755027;
    leakage_power () {
      when : "!A";
      value : 0.00787521;
    }
    leakage_power () {
      when : "A";
      value : 0.14313;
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
      capacitance : 0.00416531;
      rise_capacitance : 0.00418762;
      fall_capacitance : 0.00414299;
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
            "0.015881, 0.0332886, 0.0908714, 0.269683, 0.652627, 1.29079", \
            "0.0247587, 0.0421378, 0.0997503, 0.278958, 0.662034, 1.30026", \
            "0.0488009, 0.0780428, 0.143553, 0.320802, 0.70346, 1.3416", \
            "0.0939617, 0.133059, 0.22828, 0.418085, 0.797709, 1.43459", \
            "0.160442, 0.208969, 0.327649, 0.571845, 0.952592, 1.58573", \
            "0.270688, 0.330827, 0.474366, 0.782679, 1.23098, 1.85666" \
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
            "0.0138557, 0.0388575, 0.126599, 0.401865, 0.992833, 1.97781", \
            "0.0254443, 0.0410114, 0.126691, 0.4019, 0.992789, 1.97781", \
            "0.0382017, 0.065016, 0.134406, 0.401901, 0.992808, 1.9778", \
            "0.0597788, 0.0947452, 0.184285, 0.415514, 0.992771, 1.97778", \
            "0.0921653, 0.132891, 0.246686, 0.484001, 1.00621, 1.97779", \
            "0.14973, 0.194655, 0.326294, 0.622523, 1.1046, 1.9969" \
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
            "0.00923867, 0.0164649, 0.0416536, 0.119169, 0.285456, 0.562586", \
            "0.00904712, 0.0222231, 0.0491035, 0.126587, 0.292815, 0.569937", \
            "0.00162488, 0.0249858, 0.0726925, 0.159412, 0.325524, 0.602604", \
            "-0.0271215, 0.00762382, 0.0818459, 0.216238, 0.398196, 0.675004", \
            "-0.0815051, -0.0351342, 0.0652521, 0.249326, 0.498109, 0.790885", \
            "-0.182946, -0.124144, 0.00784378, 0.251676, 0.584922, 0.971159" \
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
            "0.0065377, 0.0155792, 0.0514313, 0.155608, 0.381917, 0.760078", \
            "0.0157106, 0.022761, 0.0525666, 0.155722, 0.381804, 0.760124", \
            "0.0307036, 0.0428205, 0.0773614, 0.161322, 0.381851, 0.760131", \
            "0.0516405, 0.0743242, 0.121557, 0.218048, 0.400517, 0.760151", \
            "0.0863577, 0.115238, 0.17876, 0.303765, 0.488971, 0.797798", \
            "0.143864, 0.180706, 0.263193, 0.420505, 0.654357, 0.949572" \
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
            "0.010281, 0.0110089, 0.0122797, 0.012597, 0.0128388, 0.0124722", \
            "0.0106538, 0.0100025, 0.011286, 0.0118463, 0.0120666, 0.0120412", \
            "0.0154777, 0.0144425, 0.0126491, 0.012326, 0.0123552, 0.012402", \
            "0.0244185, 0.0223722, 0.0193288, 0.0158945, 0.0142564, 0.0136129", \
            "0.040046, 0.0366746, 0.0314204, 0.0246597, 0.0195877, 0.0168558", \
            "0.0679774, 0.0633069, 0.0548882, 0.0438321, 0.0333742, 0.0261865" \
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
            "-0.00390782, -0.00318433, -0.00292572, -0.00282688, -0.00280506, -0.00261717", \
            "-0.00311867, -0.00326136, -0.00298208, -0.00278193, -0.00272881, -0.0027099", \
            "-0.00114452, -0.00243301, -0.00277984, -0.00276038, -0.00271783, -0.00269896", \
            "0.00739064, 0.00389943, -0.00040793, -0.00189404, -0.00229523, -0.00245474", \
            "0.0233084, 0.0178228, 0.00845711, 0.0017196, -0.000314188, -0.00116775", \
            "0.0509742, 0.0437759, 0.0292535, 0.0123293, 0.00515952, 0.00226762" \
          );
        }
      }
    }
  }
  cell (redly_sc7__inv_4) {
    area : 5.474;
    cell_footprint : "inv";
    cell_leakage_power : 0.151022;
    leakage_power () {
      when : "!A";
      value : 0.0157684;
    }
    leakage_power () {
      when : "A";
      value : 0.286276;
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
      capacitance : 0.00820931;
      rise_capacitance : 0.00819858;
      fall_capacitance : 0.00822003;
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
            "0.0172679, 0.0352418, 0.0949272, 0.279727, 0.675093, 1.33403", \
            "0.0260874, 0.0444775, 0.104712, 0.289511, 0.685017, 1.344", \
            "0.050816, 0.0804785, 0.147261, 0.330439, 0.725626, 1.38455", \
            "0.0967662, 0.136123, 0.232903, 0.427391, 0.81962, 1.47736", \
            "0.163602, 0.212425, 0.333158, 0.581949, 0.974027, 1.6281", \
            "0.274058, 0.334889, 0.4808, 0.79504, 1.2519, 1.89824" \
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
            "0.0136757, 0.0397887, 0.130582, 0.414408, 1.0229, 2.03727", \
            "0.0246105, 0.042504, 0.130788, 0.414305, 1.0229, 2.03728", \
            "0.040229, 0.0666729, 0.138327, 0.414235, 1.02289, 2.03728", \
            "0.0616605, 0.0970839, 0.18773, 0.426858, 1.02286, 2.03727", \
            "0.0940601, 0.135008, 0.250979, 0.494035, 1.03446, 2.03728", \
            "0.151731, 0.197427, 0.331523, 0.633196, 1.12997, 2.05345" \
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
            "0.0104271, 0.0180854, 0.0445002, 0.124905, 0.297586, 0.585533", \
            "0.0110435, 0.0239538, 0.0517349, 0.132218, 0.304862, 0.592807", \
            "0.00447516, 0.0274304, 0.0758946, 0.164942, 0.33751, 0.625413", \
            "-0.0237396, 0.0110601, 0.0862833, 0.223102, 0.410073, 0.697711", \
            "-0.0775119, -0.0309265, 0.0710158, 0.258554, 0.512092, 0.813376", \
            "-0.178087, -0.118577, 0.0154137, 0.263587, 0.603253, 0.99718" \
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
            "0.00644653, 0.0162791, 0.0537844, 0.163824, 0.402304, 0.800641", \
            "0.018988, 0.0227354, 0.0544224, 0.163592, 0.402383, 0.800615", \
            "0.0309782, 0.0433431, 0.0798237, 0.168759, 0.402396, 0.800604", \
            "0.0538412, 0.075888, 0.124323, 0.224687, 0.419118, 0.800556", \
            "0.0872884, 0.116506, 0.182036, 0.310575, 0.504899, 0.834827", \
            "0.144882, 0.182288, 0.266806, 0.427958, 0.670079, 0.981909" \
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
            "0.0213069, 0.022136, 0.0247358, 0.0254007, 0.0258005, 0.02535", \
            "0.0215867, 0.0206244, 0.0236594, 0.0246519, 0.0250672, 0.025038", \
            "0.0309939, 0.0287602, 0.0254982, 0.0249834, 0.0250965, 0.0252135", \
            "0.0485605, 0.0444278, 0.0383955, 0.0318806, 0.0288775, 0.027729", \
            "0.0791872, 0.0724831, 0.0620685, 0.0488709, 0.0392457, 0.0341835", \
            "0.133893, 0.124672, 0.108003, 0.0862466, 0.0660036, 0.0523575" \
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
            "-0.00714357, -0.00590922, -0.00529099, -0.00513825, -0.00510292, -0.00483928", \
            "-0.00656744, -0.00642901, -0.00569271, -0.00526806, -0.00515373, -0.00511317", \
            "-0.00234187, -0.00474412, -0.00528191, -0.00517711, -0.00506366, -0.00501571", \
            "0.0143113, 0.00751785, -0.00073273, -0.00347246, -0.00418275, -0.00445788", \
            "0.0453145, 0.0346234, 0.0163775, 0.00355386, -0.00026324, -0.00184961", \
            "0.099303, 0.0852651, 0.0568573, 0.0240856, 0.0104786, 0.00498075" \
          );
        }
      }
    }
  }
  cell (redly_sc7__inv_8) {
    area : 9.8532;
    cell_footprint : "inv";
    cell_leakage_power : 0.302008;
    leakage_power () {
      when : "!A";
      value : 0.0314943;
    }
    leakage_power () {
      when : "A";
      value : 0.572522;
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
      capacitance : 0.0162228;
      rise_capacitance : 0.0162111;
      fall_capacitance : 0.0162344;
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
            "0.0214004, 0.0394486, 0.101478, 0.29277, 0.702046, 1.38412", \
            "0.0290366, 0.0490256, 0.110922, 0.302335, 0.711707, 1.39383", \
            "0.0546299, 0.0847438, 0.152933, 0.342975, 0.752057, 1.43412", \
            "0.101736, 0.141211, 0.23946, 0.439695, 0.846343, 1.52746", \
            "0.169609, 0.218509, 0.340759, 0.594399, 1.00049, 1.6785", \
            "0.28132, 0.342026, 0.489485, 0.809544, 1.27683, 1.9482" \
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
            "0.015082, 0.0415946, 0.137358, 0.435629, 1.07496, 2.14066", \
            "0.0224187, 0.0439391, 0.137483, 0.435645, 1.07495, 2.14065", \
            "0.0420972, 0.0672624, 0.144067, 0.435626, 1.07493, 2.14066", \
            "0.063115, 0.0988965, 0.192256, 0.446518, 1.07495, 2.14064", \
            "0.0971456, 0.136594, 0.255431, 0.510917, 1.08462, 2.14065", \
            "0.154762, 0.200744, 0.336602, 0.647678, 1.17495, 2.15365" \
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
            "0.0133917, 0.0220002, 0.0497993, 0.133171, 0.312576, 0.611699", \
            "0.016116, 0.0276829, 0.0563073, 0.139912, 0.319345, 0.618475", \
            "0.00909898, 0.0316675, 0.080839, 0.172255, 0.351661, 0.650767", \
            "-0.0183447, 0.01692, 0.0925617, 0.231192, 0.423734, 0.722761", \
            "-0.0710162, -0.0241567, 0.0787746, 0.268588, 0.52649, 0.837665", \
            "-0.170343, -0.110788, 0.0247084, 0.276274, 0.62095, 1.02225" \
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
            "0.00726637, 0.0182265, 0.0576479, 0.179092, 0.440229, 0.876087", \
            "0.0149963, 0.023841, 0.0593092, 0.178794, 0.440263, 0.876049", \
            "0.0308212, 0.0448994, 0.0828382, 0.183448, 0.440255, 0.876058", \
            "0.0554997, 0.0764414, 0.12769, 0.235955, 0.455361, 0.876099", \
            "0.0892058, 0.119307, 0.184742, 0.319958, 0.536287, 0.907084", \
            "0.147657, 0.185293, 0.270355, 0.436457, 0.695123, 1.04622" \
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
            "0.0442931, 0.044804, 0.0495515, 0.0508248, 0.051441, 0.0509925", \
            "0.0435675, 0.0432563, 0.0477165, 0.0498596, 0.050583, 0.050622", \
            "0.062511, 0.0583099, 0.0519558, 0.0513923, 0.051675, 0.05187", \
            "0.0980575, 0.0892162, 0.0774872, 0.0662006, 0.0614835, 0.0597675", \
            "0.15895, 0.145131, 0.124428, 0.100158, 0.083889, 0.0758355", \
            "0.267088, 0.248689, 0.215415, 0.173979, 0.137923, 0.115108" \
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
            "-0.0135545, -0.0114848, -0.0100277, -0.00983457, -0.0097884, -0.00944592", \
            "-0.0129306, -0.0133534, -0.011711, -0.0108807, -0.0106576, -0.0105775", \
            "-0.00385995, -0.00889533, -0.00995145, -0.00965554, -0.00940399, -0.00929844", \
            "0.0283949, 0.0153156, -0.000403149, -0.00535739, -0.00646302, -0.00684315", \
            "0.0884953, 0.0682215, 0.0333986, 0.0093381, 0.00260192, -6.00144e-06", \
            "0.194865, 0.168233, 0.113562, 0.0513053, 0.0259368, 0.0162391" \
          );
        }
      }
    }
  }
  cell (redly_sc7__buf_2) {
    area : 5.474;
    cell_footprint : "buf";
    cell_leakage_power : 0.151015;
    leakage_power () {
      when : "!A";
      value : 0.151015;
    }
    leakage_power () {
      when : "A";
      value : 0.151015;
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
      capacitance : 0.00406379;
      rise_capacitance : 0.00406433;
      fall_capacitance : 0.00406324;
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
            "0.0294921, 0.0459758, 0.103615, 0.282178, 0.665047, 1.30324", \
            "0.0347372, 0.0520061, 0.108902, 0.286809, 0.669595, 1.30776", \
            "0.0348051, 0.0543348, 0.112403, 0.290759, 0.673536, 1.31167", \
            "0.0186351, 0.0392028, 0.0981857, 0.276861, 0.659738, 1.29786", \
            "-0.023912, 0.000115099, 0.0623827, 0.243391, 0.626438, 1.26449", \
            "-0.106219, -0.0794295, -0.0128966, 0.173524, 0.559367, 1.19738" \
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
            "0.0168242, 0.0397337, 0.127158, 0.402224, 0.992565, 1.97679", \
            "0.0201513, 0.0402934, 0.126818, 0.402218, 0.99259, 1.9768", \
            "0.0286742, 0.047643, 0.128567, 0.402282, 0.992571, 1.97681", \
            "0.0304824, 0.0501283, 0.130257, 0.402987, 0.992795, 1.9768", \
            "0.0355368, 0.0564708, 0.134945, 0.405518, 0.993414, 1.97704", \
            "0.040405, 0.0641966, 0.142913, 0.414612, 0.997873, 1.9779" \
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
            "0.0353686, 0.0440973, 0.0733291, 0.150701, 0.31703, 0.594437", \
            "0.0420812, 0.0538991, 0.0809989, 0.158716, 0.325042, 0.602453", \
            "0.0732688, 0.0853959, 0.116702, 0.195098, 0.361465, 0.638845", \
            "0.122741, 0.13728, 0.170673, 0.250916, 0.417742, 0.695056", \
            "0.191724, 0.209603, 0.246926, 0.328768, 0.495538, 0.773394", \
            "0.304943, 0.3253, 0.369029, 0.456151, 0.623777, 0.901461" \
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
            "0.0136623, 0.0206401, 0.0545591, 0.156631, 0.383014, 0.761242", \
            "0.0115408, 0.0207642, 0.0555935, 0.156354, 0.383047, 0.761165", \
            "0.020239, 0.028207, 0.0574718, 0.157189, 0.382948, 0.761197", \
            "0.0249437, 0.0323439, 0.0623022, 0.15893, 0.383816, 0.761264", \
            "0.0257701, 0.0377322, 0.0669196, 0.161163, 0.384645, 0.762188", \
            "0.0321231, 0.0457091, 0.0763732, 0.166743, 0.38609, 0.762928" \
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
            "0.00528327, 0.00616044, 0.00736125, 0.00759915, 0.0076596, 0.00787215", \
            "0.00617813, 0.00625112, 0.00692991, 0.0070317, 0.0070551, 0.0070629", \
            "0.00823861, 0.00911216, 0.0088376, 0.00912405, 0.0087399, 0.0087555", \
            "0.0177977, 0.0171514, 0.0167162, 0.0165828, 0.0165984, 0.0165984", \
            "0.0330921, 0.0320258, 0.0307952, 0.0300125, 0.0298174, 0.0297531", \
            "0.0620012, 0.060614, 0.0582621, 0.0554912, 0.0544713, 0.0541339" \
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
            "0.0216487, 0.0220912, 0.0213728, 0.0213369, 0.0212086, 0.0210114", \
            "0.0211433, 0.0220418, 0.02148, 0.0212862, 0.0211335, 0.0211988", \
            "0.0254233, 0.0255581, 0.0257611, 0.0259475, 0.0258554, 0.0258675", \
            "0.033986, 0.0335798, 0.0338319, 0.0338713, 0.0338959, 0.0339013", \
            "0.0496895, 0.0486866, 0.0482516, 0.0480435, 0.0479591, 0.0479212", \
            "0.0785836, 0.0764615, 0.0748153, 0.0736542, 0.0733422, 0.0731743" \
          );
        }
      }
    }
  }
  cell (redly_sc7__buf_4) {
    area : 7.6636;
    cell_footprint : "buf";
    cell_leakage_power : 0.2265;
    leakage_power () {
      when : "!A";
      value : 0.29413;
    }
    leakage_power () {
      when : "A";
      value : 0.158871;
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
      capacitance : 0.00407528;
      rise_capacitance : 0.0040654;
      fall_capacitance : 0.00408516;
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
            "0.0365083, 0.0546807, 0.115027, 0.300353, 0.69769, 1.35988", \
            "0.0428193, 0.0616315, 0.121151, 0.306422, 0.703772, 1.36597", \
            "0.0511862, 0.0714806, 0.13162, 0.316829, 0.714098, 1.37629", \
            "0.0422965, 0.0643281, 0.125625, 0.310796, 0.708014, 1.37016", \
            "0.0090914, 0.0336354, 0.0977001, 0.283963, 0.681337, 1.34339", \
            "-0.0656257, -0.0374589, 0.0315079, 0.222057, 0.621133, 1.2832" \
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
            "0.020353, 0.0427049, 0.132525, 0.418632, 1.03267, 2.05617", \
            "0.0205313, 0.0426608, 0.13246, 0.418658, 1.03268, 2.05616", \
            "0.0290598, 0.0482801, 0.133348, 0.418679, 1.03268, 2.05615", \
            "0.0318574, 0.0530264, 0.135826, 0.419197, 1.03277, 2.05616", \
            "0.036472, 0.0581349, 0.14016, 0.421079, 1.03329, 2.05636", \
            "0.0433732, 0.0684454, 0.148346, 0.428298, 1.03661, 2.05697" \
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
            "0.0453092, 0.0586772, 0.0913401, 0.173153, 0.346195, 0.634866", \
            "0.0557639, 0.0688715, 0.101092, 0.183037, 0.356237, 0.644883", \
            "0.091965, 0.106306, 0.139953, 0.222728, 0.395771, 0.684437", \
            "0.14689, 0.164659, 0.202514, 0.287577, 0.460903, 0.749448", \
            "0.22391, 0.242925, 0.284635, 0.372007, 0.545538, 0.834411", \
            "0.343887, 0.365783, 0.413869, 0.506697, 0.680719, 0.969563" \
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
            "0.0195118, 0.0259179, 0.060764, 0.167042, 0.406617, 0.80731", \
            "0.0146453, 0.0258799, 0.0618836, 0.167254, 0.406411, 0.807383", \
            "0.023765, 0.0310778, 0.0626587, 0.167566, 0.406633, 0.807294", \
            "0.0256908, 0.0373734, 0.0687288, 0.170163, 0.407203, 0.807337", \
            "0.0313434, 0.0424073, 0.0743842, 0.173011, 0.408162, 0.808211", \
            "0.0361914, 0.0509856, 0.0851658, 0.178701, 0.409646, 0.80892" \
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
            "0.016192, 0.0167378, 0.0192329, 0.0198237, 0.0199816, 0.0202215", \
            "0.015271, 0.0156452, 0.0177821, 0.0184353, 0.0186283, 0.0187005", \
            "0.0213248, 0.0202599, 0.0196502, 0.0202878, 0.0204594, 0.020514", \
            "0.0279345, 0.0264956, 0.0260286, 0.0262724, 0.0264342, 0.0265005", \
            "0.0445407, 0.0428058, 0.040523, 0.0396279, 0.0394641, 0.0394485", \
            "0.0741394, 0.0717707, 0.0677157, 0.0642993, 0.0632288, 0.0628875" \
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
            "0.0323382, 0.0332415, 0.0332025, 0.0332968, 0.0334825, 0.0330168", \
            "0.0324106, 0.0328366, 0.0326219, 0.0327366, 0.0328062, 0.0327025", \
            "0.0358808, 0.0353987, 0.0362066, 0.0365857, 0.0369063, 0.0369566", \
            "0.0461963, 0.0443925, 0.0442293, 0.0443017, 0.0443968, 0.0444243", \
            "0.0624948, 0.058935, 0.0580464, 0.0580207, 0.0580244, 0.0580293", \
            "0.0925757, 0.0875396, 0.0842714, 0.0833428, 0.0830392, 0.0829171" \
          );
        }
      }
    }
  }
  cell (redly_sc7__tiehi_1) {
    area : 9.8532;
    cell_footprint : "tiehi";
    cell_leakage_power : 1.45068e-05;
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
    cell_leakage_power : -7.27284e-08;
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
    cell_leakage_power : 6.4356e-07;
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
    cell_leakage_power : -5.06518e-06;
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
