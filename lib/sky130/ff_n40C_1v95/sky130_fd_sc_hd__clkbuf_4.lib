/* grazespan_sky130_fd_sc_hd__clkbuf_4_ff_n40C_1v95: written by `graze liberty sky130 ff_n40C_1v95 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_ff_n40C_1v95") {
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
  nom_temperature : -40;
  nom_voltage : 1.95;
  operating_conditions ("ff_n40C_1v95") {
    process : 1;
    temperature : -40;
    voltage : 1.95;
  }
  default_operating_conditions : "ff_n40C_1v95";
  voltage_map ("VPWR", 1.95);
  voltage_map ("VPB", 1.95);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__clkbuf_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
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
      capacitance : 0.00234083;
      rise_capacitance : 0.0023411;
      fall_capacitance : 0.00234057;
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
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0593444, 0.0615759, 0.0667153, 0.0780488, 0.103649, 0.166341, 0.32773, 0.747359", \
          "0.0612291, 0.0634627, 0.0685973, 0.079932, 0.105535, 0.16823, 0.329613, 0.749253", \
          "0.065586, 0.0678214, 0.0729583, 0.0842937, 0.109883, 0.172572, 0.333986, 0.753604", \
          "0.0758439, 0.0780773, 0.0832067, 0.0944917, 0.120001, 0.182669, 0.344146, 0.763818", \
          "0.0968645, 0.0992646, 0.104648, 0.116149, 0.141592, 0.20411, 0.365654, 0.785451", \
          "0.121423, 0.124389, 0.130979, 0.144202, 0.170821, 0.233332, 0.394663, 0.814482", \
          "0.139282, 0.142878, 0.151066, 0.167588, 0.198005, 0.261196, 0.421971, 0.841644", \
          "0.128017, 0.13213, 0.141873, 0.162559, 0.200632, 0.269248, 0.428939, 0.847807" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0169016, 0.0186608, 0.0231417, 0.034673, 0.0661063, 0.152436, 0.381571, 0.979655", \
          "0.0169003, 0.0186643, 0.0231354, 0.0346903, 0.0661098, 0.152425, 0.381547, 0.979661", \
          "0.0169049, 0.0186434, 0.0231323, 0.0346832, 0.0661261, 0.152446, 0.381571, 0.979613", \
          "0.0169037, 0.0186811, 0.0231535, 0.0347523, 0.0661359, 0.152452, 0.38158, 0.979642", \
          "0.0193949, 0.021038, 0.0252183, 0.0361264, 0.0667015, 0.152505, 0.381585, 0.979656", \
          "0.0260138, 0.0279166, 0.0322312, 0.0423173, 0.0703014, 0.153588, 0.381726, 0.979665", \
          "0.0357035, 0.0380419, 0.0434707, 0.0544721, 0.0796165, 0.156825, 0.382529, 0.979979", \
          "0.050508, 0.05318, 0.059766, 0.073743, 0.100183, 0.168118, 0.3843, 0.980787" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0875749, 0.0898683, 0.0950363, 0.105439, 0.124879, 0.163281, 0.251036, 0.474943", \
          "0.0897173, 0.09201, 0.0971795, 0.107589, 0.127036, 0.165444, 0.253203, 0.477118", \
          "0.0948734, 0.0971662, 0.102328, 0.112727, 0.132174, 0.170588, 0.25835, 0.482262", \
          "0.107313, 0.109599, 0.114757, 0.125126, 0.144536, 0.182953, 0.270745, 0.494657", \
          "0.136906, 0.139187, 0.144322, 0.15466, 0.174039, 0.212468, 0.300276, 0.524235", \
          "0.196797, 0.199346, 0.205104, 0.216676, 0.237488, 0.276712, 0.364513, 0.588412", \
          "0.291968, 0.294969, 0.30189, 0.31618, 0.342053, 0.386311, 0.476139, 0.699822", \
          "0.446154, 0.449636, 0.457779, 0.47508, 0.507661, 0.562322, 0.658984, 0.882338" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0195461, 0.0210455, 0.0243653, 0.031173, 0.0463369, 0.0854642, 0.193605, 0.487303", \
          "0.0195467, 0.0210503, 0.0243676, 0.0311831, 0.0463496, 0.0854617, 0.193605, 0.487226", \
          "0.0195488, 0.0210474, 0.0243717, 0.0311768, 0.0463498, 0.0854667, 0.193569, 0.487189", \
          "0.0195548, 0.0210597, 0.0243752, 0.0311973, 0.0464003, 0.0854737, 0.193611, 0.487237", \
          "0.0195981, 0.0211003, 0.0244445, 0.0313248, 0.0465031, 0.0855294, 0.193626, 0.487331", \
          "0.0247535, 0.0262785, 0.0297641, 0.0366015, 0.050641, 0.0875595, 0.194112, 0.48741", \
          "0.035466, 0.0371242, 0.0411498, 0.0496987, 0.0648563, 0.0984153, 0.198774, 0.488344", \
          "0.052286, 0.053955, 0.058268, 0.068449, 0.087643, 0.1218, 0.211738, 0.491737" \
          );
        }
      }
    }
  }
}
