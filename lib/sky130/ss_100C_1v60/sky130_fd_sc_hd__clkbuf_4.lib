/* grazespan_sky130_fd_sc_hd__clkbuf_4_ss_100C_1v60: written by `graze liberty sky130 ss_100C_1v60 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_ss_100C_1v60") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map ("VPWR", 1.6);
  voltage_map ("VPB", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__clkbuf_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
  }
  cell ("sky130_fd_sc_hd__clkbuf_4") {
    area : 7.5072000000;
    cell_footprint : "sky130_fd_sc_hd__clkbuf";
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00228229;
      rise_capacitance : 0.00228265;
      fall_capacitance : 0.00228194;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.14387, 0.148216, 0.158089, 0.178947, 0.222307, 0.32075, 0.5692, 1.21627", \
          "0.146422, 0.150769, 0.160644, 0.181506, 0.224876, 0.323328, 0.571778, 1.21883", \
          "0.152263, 0.156608, 0.166478, 0.187336, 0.230726, 0.329196, 0.577629, 1.22469", \
          "0.165756, 0.1701, 0.17997, 0.200814, 0.24416, 0.342654, 0.591124, 1.23817", \
          "0.197044, 0.201385, 0.211239, 0.232029, 0.275299, 0.373781, 0.622328, 1.26944", \
          "0.268989, 0.273341, 0.28319, 0.303956, 0.347195, 0.445741, 0.694412, 1.34168", \
          "0.397883, 0.403396, 0.415459, 0.439347, 0.485623, 0.585608, 0.834201, 1.48144", \
          "0.589982, 0.59767, 0.614323, 0.645892, 0.700857, 0.806134, 1.05557, 1.70231" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0344635, 0.0375553, 0.0451428, 0.0636647, 0.110876, 0.238931, 0.585008, 1.49591", \
          "0.0344792, 0.0375606, 0.0451305, 0.0636718, 0.110868, 0.238918, 0.584994, 1.49592", \
          "0.03449, 0.0375522, 0.0451508, 0.0636743, 0.110868, 0.238925, 0.58499, 1.49592", \
          "0.0345048, 0.0375617, 0.045151, 0.0636896, 0.110874, 0.238922, 0.584992, 1.49591", \
          "0.0345458, 0.0376173, 0.0451896, 0.0637529, 0.110942, 0.238939, 0.585012, 1.49591", \
          "0.0356305, 0.0385935, 0.0460708, 0.0644106, 0.111308, 0.239037, 0.585004, 1.4959", \
          "0.0491935, 0.0520111, 0.0587826, 0.0754856, 0.118889, 0.24195, 0.585251, 1.49594", \
          "0.074267, 0.077685, 0.085139, 0.101339, 0.140289, 0.253752, 0.589166, 1.49684" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.154745, 0.158861, 0.168269, 0.188156, 0.228511, 0.315798, 0.529561, 1.08461", \
          "0.15763, 0.161744, 0.171157, 0.191053, 0.23142, 0.318712, 0.532473, 1.08751", \
          "0.164244, 0.168357, 0.177764, 0.197651, 0.238032, 0.325336, 0.539092, 1.09412", \
          "0.179448, 0.183559, 0.192965, 0.212844, 0.2532, 0.340424, 0.554187, 1.10921", \
          "0.21432, 0.218425, 0.227812, 0.247634, 0.287938, 0.375249, 0.588933, 1.14403", \
          "0.293962, 0.298043, 0.307357, 0.327057, 0.367276, 0.454722, 0.668752, 1.22383", \
          "0.451319, 0.456118, 0.466777, 0.488519, 0.530993, 0.619818, 0.833937, 1.38893", \
          "0.697864, 0.704396, 0.71868, 0.746585, 0.796713, 0.892122, 1.10867, 1.66328" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0328169, 0.0355798, 0.0422569, 0.0580434, 0.0967169, 0.198803, 0.477118, 1.21628", \
          "0.0328173, 0.0355927, 0.0422524, 0.0580522, 0.0967175, 0.198806, 0.477118, 1.21628", \
          "0.0328245, 0.0355908, 0.0422602, 0.0580396, 0.0967162, 0.198797, 0.477105, 1.21628", \
          "0.0328331, 0.0356013, 0.0422746, 0.0580726, 0.0967295, 0.198803, 0.477114, 1.21625", \
          "0.0328426, 0.0356094, 0.0423076, 0.0581304, 0.0968035, 0.198835, 0.477126, 1.21628", \
          "0.0330649, 0.035876, 0.0425993, 0.0584925, 0.0970627, 0.198929, 0.477116, 1.21627", \
          "0.04335, 0.046024, 0.052319, 0.067124, 0.103537, 0.201816, 0.477472, 1.21635", \
          "0.066807, 0.069959, 0.077024, 0.091661, 0.125274, 0.216955, 0.48377, 1.21751" \
          );
        }
      }
    }
  }
}
