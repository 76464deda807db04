/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_150C_1v62: written by `graze liberty sky130 tt_150C_1v62 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_150C_1v62") {
  /* model extrapolation: tt_150C_1v62 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.62;
  operating_conditions ("tt_150C_1v62") {
    process : 1;
    temperature : 150;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_150C_1v62";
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
      capacitance : 0.00239148;
      rise_capacitance : 0.00239189;
      fall_capacitance : 0.00239107;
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
          "0.104971, 0.108424, 0.116238, 0.132568, 0.165815, 0.23936, 0.422973, 0.900848", \
          "0.107125, 0.110577, 0.118393, 0.134729, 0.167986, 0.241535, 0.425148, 0.903026", \
          "0.112152, 0.115605, 0.123413, 0.139734, 0.172996, 0.246564, 0.430172, 0.908056", \
          "0.123945, 0.127396, 0.135207, 0.151519, 0.184729, 0.258307, 0.441944, 0.919802", \
          "0.151789, 0.155226, 0.163005, 0.179246, 0.212366, 0.285922, 0.469627, 0.947582", \
          "0.208562, 0.212426, 0.220987, 0.238259, 0.272133, 0.345829, 0.529491, 1.00751", \
          "0.29073, 0.295548, 0.306361, 0.327792, 0.366496, 0.443077, 0.627074, 1.10468", \
          "0.406002, 0.411854, 0.425287, 0.452736, 0.50132, 0.58582, 0.771024, 1.24853" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0288054, 0.0312749, 0.0372156, 0.0512867, 0.0866872, 0.183198, 0.446556, 1.14201", \
          "0.0288085, 0.0312898, 0.0372046, 0.0512863, 0.0866829, 0.183212, 0.446557, 1.142", \
          "0.0288157, 0.031294, 0.0372084, 0.0512934, 0.0866884, 0.183215, 0.446563, 1.142", \
          "0.0288084, 0.0312888, 0.0372339, 0.0513152, 0.0867001, 0.183215, 0.446545, 1.14201", \
          "0.0288783, 0.0313698, 0.0373322, 0.0514604, 0.0868351, 0.183257, 0.446572, 1.14201", \
          "0.0347046, 0.037133, 0.0428205, 0.0559181, 0.089373, 0.183981, 0.446605, 1.14201", \
          "0.0472997, 0.0503205, 0.0571248, 0.0708917, 0.101798, 0.1904, 0.448097, 1.14206", \
          "0.065972, 0.069708, 0.078296, 0.095709, 0.127318, 0.206772, 0.453393, 1.14372" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.115156, 0.118433, 0.125988, 0.142053, 0.174404, 0.24303, 0.409122, 0.839832", \
          "0.117478, 0.120756, 0.128316, 0.144387, 0.176746, 0.24538, 0.411471, 0.84217", \
          "0.122886, 0.126162, 0.133713, 0.149771, 0.182119, 0.250765, 0.416864, 0.847576", \
          "0.135464, 0.138738, 0.146284, 0.162321, 0.194648, 0.263242, 0.429348, 0.860061", \
          "0.164713, 0.167975, 0.175487, 0.191446, 0.223692, 0.292364, 0.458571, 0.889358", \
          "0.227256, 0.230689, 0.238547, 0.254984, 0.287575, 0.356449, 0.522701, 0.953481", \
          "0.318193, 0.322401, 0.331923, 0.3516, 0.388946, 0.462072, 0.629602, 1.05957", \
          "0.433443, 0.438547, 0.450267, 0.474598, 0.52005, 0.601933, 0.773295, 1.20369" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0259924, 0.028369, 0.033956, 0.0467064, 0.0769118, 0.156101, 0.373257, 0.952138", \
          "0.0259948, 0.0283546, 0.0339655, 0.04671, 0.0769244, 0.15612, 0.373234, 0.952145", \
          "0.0259943, 0.0283655, 0.0339648, 0.0467151, 0.076913, 0.156105, 0.373257, 0.952098", \
          "0.0260044, 0.0283858, 0.0339953, 0.0467327, 0.0769512, 0.156124, 0.373276, 0.95218", \
          "0.0260307, 0.0284232, 0.0340336, 0.0468527, 0.0770806, 0.156176, 0.373285, 0.952168", \
          "0.0298263, 0.032161, 0.0376174, 0.0498966, 0.0789388, 0.156866, 0.373395, 0.952145", \
          "0.0425015, 0.0450948, 0.0511418, 0.0640665, 0.0925397, 0.166011, 0.376177, 0.952303", \
          "0.062402, 0.065433, 0.072508, 0.087549, 0.117099, 0.185951, 0.385692, 0.95558" \
          );
        }
      }
    }
  }
}
