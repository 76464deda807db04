/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_125C_1v62: written by `graze liberty sky130 tt_125C_1v62 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_125C_1v62") {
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
  nom_temperature : 125;
  nom_voltage : 1.62;
  operating_conditions ("tt_125C_1v62") {
    process : 1;
    temperature : 125;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_125C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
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
      capacitance : 0.00236902;
      rise_capacitance : 0.00236925;
      fall_capacitance : 0.0023688;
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
          "0.104814, 0.108253, 0.116029, 0.132348, 0.165905, 0.241178, 0.4303, 0.922795", \
          "0.107041, 0.110477, 0.118259, 0.134583, 0.168146, 0.243431, 0.432543, 0.925042", \
          "0.112207, 0.115643, 0.123417, 0.139724, 0.173301, 0.248595, 0.437726, 0.930199", \
          "0.124267, 0.127704, 0.135477, 0.151776, 0.185297, 0.260608, 0.449748, 0.942253", \
          "0.1526, 0.156026, 0.163771, 0.179998, 0.213431, 0.288718, 0.47795, 0.970509", \
          "0.210674, 0.214519, 0.223019, 0.240205, 0.274296, 0.349689, 0.538921, 1.03158", \
          "0.294592, 0.299535, 0.310476, 0.331825, 0.370463, 0.448394, 0.637841, 1.13014", \
          "0.409119, 0.41531, 0.429333, 0.457309, 0.505877, 0.590969, 0.781182, 1.27338" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0282046, 0.0306554, 0.0365773, 0.0508815, 0.087283, 0.186786, 0.457198, 1.16998", \
          "0.0282115, 0.0306576, 0.0365907, 0.0508714, 0.0872857, 0.186769, 0.457201, 1.16994", \
          "0.0282191, 0.0306596, 0.0365756, 0.0508848, 0.087286, 0.186771, 0.457205, 1.16996", \
          "0.0282317, 0.0306755, 0.0366029, 0.0509025, 0.0872984, 0.186781, 0.457202, 1.16998", \
          "0.0282747, 0.030736, 0.0366936, 0.0510256, 0.0874187, 0.186809, 0.457208, 1.16998", \
          "0.0339717, 0.0363058, 0.0418533, 0.0551183, 0.0896262, 0.187404, 0.457226, 1.16996", \
          "0.0471244, 0.049992, 0.0564201, 0.0696632, 0.101221, 0.19311, 0.458505, 1.17", \
          "0.066527, 0.070253, 0.078674, 0.095183, 0.12596, 0.207939, 0.46316, 1.17161" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.116984, 0.120273, 0.127808, 0.143693, 0.175484, 0.242726, 0.405198, 0.826329", \
          "0.119419, 0.12271, 0.130248, 0.14614, 0.177941, 0.245189, 0.407659, 0.828824", \
          "0.125076, 0.128364, 0.135896, 0.151774, 0.183567, 0.250833, 0.413299, 0.834459", \
          "0.138211, 0.1415, 0.149026, 0.164887, 0.196655, 0.26386, 0.426326, 0.84751", \
          "0.168697, 0.171973, 0.179468, 0.195259, 0.226953, 0.294238, 0.456782, 0.878044", \
          "0.235347, 0.238785, 0.246563, 0.26265, 0.294562, 0.362027, 0.524688, 0.945919", \
          "0.337717, 0.34196, 0.351603, 0.371165, 0.407738, 0.479149, 0.642892, 1.0634", \
          "0.474491, 0.479838, 0.491932, 0.516761, 0.562046, 0.642401, 0.809969, 1.2309" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0259804, 0.02829, 0.0336987, 0.0460459, 0.0754556, 0.152536, 0.3639, 0.927679", \
          "0.0259883, 0.0282834, 0.0337033, 0.0460406, 0.0754581, 0.152531, 0.363917, 0.927601", \
          "0.0259917, 0.0282912, 0.0337087, 0.046038, 0.0754593, 0.152537, 0.363909, 0.927678", \
          "0.025994, 0.0283031, 0.0337256, 0.0460795, 0.0754716, 0.152555, 0.363914, 0.927654", \
          "0.0260308, 0.0283289, 0.033778, 0.0461973, 0.0755982, 0.15259, 0.363917, 0.92769", \
          "0.0292354, 0.0314799, 0.0366581, 0.0485217, 0.0769923, 0.153106, 0.364001, 0.927644", \
          "0.0420048, 0.0445717, 0.0503853, 0.0626857, 0.0899984, 0.161513, 0.366449, 0.927808", \
          "0.062558, 0.065601, 0.072685, 0.08723, 0.115406, 0.181476, 0.375942, 0.930912" \
          );
        }
      }
    }
  }
}
