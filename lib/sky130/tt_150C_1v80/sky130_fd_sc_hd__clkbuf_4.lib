/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_150C_1v80: written by `graze liberty sky130 tt_150C_1v80 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_150C_1v80") {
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
      capacitance : 0.00241414;
      rise_capacitance : 0.00241473;
      fall_capacitance : 0.00241355;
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
          "0.0901613, 0.09308, 0.0997538, 0.113834, 0.142644, 0.206179, 0.364182, 0.774065", \
          "0.0920255, 0.0949491, 0.10162, 0.115701, 0.144521, 0.20806, 0.366062, 0.775942", \
          "0.0964335, 0.09935, 0.106019, 0.120091, 0.148917, 0.212463, 0.370462, 0.780344", \
          "0.106918, 0.109837, 0.116503, 0.130561, 0.159328, 0.222879, 0.380914, 0.790804", \
          "0.131849, 0.134746, 0.141368, 0.155333, 0.183984, 0.247482, 0.405571, 0.815534", \
          "0.175356, 0.178678, 0.186227, 0.201678, 0.231742, 0.295762, 0.453673, 0.86363", \
          "0.231089, 0.234966, 0.24394, 0.26258, 0.297164, 0.364116, 0.522374, 0.931936", \
          "0.299681, 0.304158, 0.314674, 0.337126, 0.379696, 0.454706, 0.614668, 1.02391" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0247319, 0.0269909, 0.0323379, 0.0446973, 0.0753306, 0.158412, 0.385213, 0.982981", \
          "0.0247646, 0.0270013, 0.0323266, 0.0446996, 0.0753283, 0.158425, 0.385231, 0.982991", \
          "0.0247628, 0.027028, 0.0323192, 0.0447085, 0.0753348, 0.158425, 0.385243, 0.982959", \
          "0.0247678, 0.0270054, 0.0323569, 0.0447201, 0.0753613, 0.15843, 0.385243, 0.982942", \
          "0.0249983, 0.0272795, 0.0326015, 0.0449968, 0.0755579, 0.158507, 0.385255, 0.983012", \
          "0.0315191, 0.0339211, 0.0393571, 0.0512765, 0.0799166, 0.160149, 0.385373, 0.983031", \
          "0.0420552, 0.0448074, 0.0512065, 0.0645442, 0.0922325, 0.166995, 0.387397, 0.983234", \
          "0.058777, 0.061636, 0.068812, 0.084979, 0.115628, 0.184277, 0.393395, 0.985192" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.100974, 0.10382, 0.110433, 0.124652, 0.153436, 0.21412, 0.360191, 0.737473", \
          "0.103109, 0.105953, 0.11257, 0.126792, 0.155587, 0.216274, 0.362338, 0.739609", \
          "0.108117, 0.11096, 0.117566, 0.131773, 0.160566, 0.22126, 0.367319, 0.744612", \
          "0.119924, 0.122765, 0.129366, 0.143553, 0.172301, 0.232956, 0.379045, 0.756361", \
          "0.147674, 0.150503, 0.157069, 0.171169, 0.199828, 0.26054, 0.406693, 0.784087", \
          "0.203203, 0.206244, 0.213268, 0.228151, 0.257752, 0.318841, 0.464864, 0.842125", \
          "0.281948, 0.285513, 0.293771, 0.311176, 0.344918, 0.410223, 0.557709, 0.934149", \
          "0.391383, 0.395521, 0.405191, 0.425787, 0.465826, 0.539108, 0.689979, 1.06646" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0232722, 0.0254258, 0.030476, 0.0419133, 0.0685187, 0.137826, 0.328372, 0.835779", \
          "0.0232637, 0.0254171, 0.0304952, 0.0419087, 0.0685152, 0.137828, 0.328371, 0.835792", \
          "0.0232803, 0.0254158, 0.0304998, 0.0419187, 0.0685293, 0.13783, 0.328364, 0.835827", \
          "0.0232846, 0.0254205, 0.0305023, 0.041956, 0.0685571, 0.137864, 0.328379, 0.835821", \
          "0.0233253, 0.025483, 0.0305913, 0.0421121, 0.0687293, 0.137917, 0.328352, 0.835823", \
          "0.0283985, 0.0305389, 0.0355632, 0.0467146, 0.0722177, 0.13933, 0.328604, 0.835863", \
          "0.0397932, 0.0421439, 0.0476687, 0.0597008, 0.0851573, 0.148752, 0.332039, 0.83615", \
          "0.056757, 0.059298, 0.06554, 0.079219, 0.106863, 0.16752, 0.340652, 0.839193" \
          );
        }
      }
    }
  }
}
