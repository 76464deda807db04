/* grazespan_sky130_fd_sc_hd__inv_1_tt_150C_1v80: written by `graze liberty sky130 tt_150C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_150C_1v80") {
  /* model extrapolation: tt_150C_1v80 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_temperature : 150;
  nom_voltage : 1.8;
  operating_conditions ("tt_150C_1v80") {
    process : 1;
    temperature : 150;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_150C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.04004, 0.05496, 0.1203");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__inv";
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
      capacitance : 0.00255867;
      rise_capacitance : 0.00255913;
      fall_capacitance : 0.0025582;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0191016, 0.0228521, 0.0307429, 0.0474846, 0.0835943, 0.162305, 0.248364, 0.334334, 0.710818", \
          "0.0207101, 0.02448, 0.032469, 0.0493854, 0.0856492, 0.164462, 0.250557, 0.336554, 0.713045", \
          "0.0254654, 0.0291105, 0.03702, 0.0539905, 0.0904243, 0.169398, 0.255558, 0.341594, 0.71815", \
          "0.0345054, 0.0394766, 0.0485431, 0.0652372, 0.101621, 0.180716, 0.266961, 0.353042, 0.729695", \
          "0.0454599, 0.0529152, 0.0666482, 0.0899736, 0.128043, 0.206859, 0.293076, 0.379181, 0.755868", \
          "0.0592069, 0.0696933, 0.0895141, 0.124261, 0.180517, 0.267535, 0.353231, 0.439073, 0.815427", \
          "0.0773298, 0.0916776, 0.118932, 0.167766, 0.250272, 0.380668, 0.488006, 0.57725, 0.951693", \
          "0.0905045, 0.107858, 0.14081, 0.199863, 0.300795, 0.465025, 0.602468, 0.71633, 1.10771", \
          "0.100209, 0.119942, 0.157412, 0.224475, 0.339264, 0.528593, 0.689718, 0.824081, 1.26491" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0172414, 0.0223033, 0.0333947, 0.0576588, 0.110741, 0.226976, 0.354214, 0.481352, 1.03816", \
          "0.0172426, 0.0223018, 0.0333935, 0.0576639, 0.110736, 0.226978, 0.354198, 0.481343, 1.03816", \
          "0.0180956, 0.0225805, 0.0333916, 0.0576655, 0.110736, 0.22698, 0.354213, 0.481356, 1.03816", \
          "0.0267206, 0.0297532, 0.037882, 0.0588717, 0.110749, 0.226988, 0.354197, 0.481342, 1.03813", \
          "0.0399232, 0.0456885, 0.0561495, 0.0737019, 0.11654, 0.226994, 0.354203, 0.481356, 1.03817", \
          "0.060252, 0.0687763, 0.08468, 0.11162, 0.154049, 0.244431, 0.358966, 0.481623, 1.03818", \
          "0.0952903, 0.106743, 0.128882, 0.168611, 0.233661, 0.332528, 0.424757, 0.526848, 1.03997", \
          "0.129624, 0.143131, 0.169401, 0.217327, 0.299164, 0.42681, 0.530678, 0.621107, 1.07909", \
          "0.16161, 0.176631, 0.206052, 0.259924, 0.353474, 0.504221, 0.627278, 0.728702, 1.15043" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0152046, 0.0177984, 0.0232823, 0.0349829, 0.0602684, 0.115446, 0.175789, 0.236082, 0.500105", \
          "0.0170285, 0.0196762, 0.0252592, 0.0370772, 0.0624554, 0.117688, 0.178045, 0.238339, 0.502372", \
          "0.0218179, 0.0244425, 0.0300548, 0.0419696, 0.0674647, 0.122783, 0.18315, 0.243484, 0.507516", \
          "0.0293598, 0.033413, 0.0408473, 0.0535205, 0.079055, 0.134401, 0.19483, 0.255163, 0.519161", \
          "0.0390549, 0.0450275, 0.0561245, 0.0752225, 0.105918, 0.161214, 0.221558, 0.281793, 0.545756", \
          "0.0513371, 0.0600432, 0.0762368, 0.104336, 0.150236, 0.221703, 0.282888, 0.342944, 0.606295", \
          "0.0657069, 0.0782858, 0.101769, 0.142657, 0.209856, 0.31606, 0.404638, 0.478353, 0.745162", \
          "0.0746072, 0.0901265, 0.119258, 0.170213, 0.254299, 0.387749, 0.499846, 0.593604, 0.903765", \
          "0.080146, 0.097951, 0.131471, 0.190348, 0.287886, 0.44306, 0.573758, 0.68348, 1.04791" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.04004, 0.05496, 0.1203");
          values ( \
          "0.0105025, 0.0137117, 0.020776, 0.0362386, 0.0700711, 0.144187, 0.22529, 0.306344, 0.661336", \
          "0.0104996, 0.0137178, 0.0207766, 0.0362319, 0.070074, 0.144186, 0.225284, 0.306355, 0.661342", \
          "0.0116706, 0.0143757, 0.0208634, 0.0362351, 0.0700795, 0.14419, 0.225315, 0.306381, 0.661409", \
          "0.0183018, 0.0211415, 0.0262722, 0.0386029, 0.0701361, 0.144187, 0.225299, 0.306361, 0.6613", \
          "0.0295258, 0.0336165, 0.041199, 0.0544432, 0.0793789, 0.145397, 0.225335, 0.306383, 0.661391", \
          "0.0498066, 0.0556614, 0.0664457, 0.0852396, 0.116522, 0.170716, 0.237611, 0.311052, 0.661337", \
          "0.0878077, 0.0963459, 0.111994, 0.138816, 0.18306, 0.254662, 0.316239, 0.373642, 0.675215", \
          "0.125497, 0.1363, 0.156134, 0.189807, 0.244601, 0.332659, 0.408424, 0.472995, 0.736803", \
          "0.160617, 0.173235, 0.196431, 0.235948, 0.299599, 0.400792, 0.487827, 0.562034, 0.82419" \
          );
        }
      }
    }
  }
}
