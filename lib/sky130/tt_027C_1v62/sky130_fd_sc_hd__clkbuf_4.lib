/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_027C_1v62: written by `graze liberty sky130 tt_027C_1v62 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_027C_1v62") {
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
  nom_temperature : 27;
  nom_voltage : 1.62;
  operating_conditions ("tt_027C_1v62") {
    process : 1;
    temperature : 27;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_027C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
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
      capacitance : 0.00226197;
      rise_capacitance : 0.00226231;
      fall_capacitance : 0.00226164;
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
          "0.101941, 0.105285, 0.11295, 0.129541, 0.165738, 0.252007, 0.472892, 1.04721", \
          "0.104442, 0.107784, 0.11545, 0.132043, 0.168244, 0.254526, 0.475411, 1.04972", \
          "0.110135, 0.113477, 0.121143, 0.137734, 0.173949, 0.260243, 0.481133, 1.05542", \
          "0.123239, 0.126582, 0.134242, 0.150808, 0.186968, 0.273286, 0.494215, 1.06853", \
          "0.153494, 0.156822, 0.164444, 0.180932, 0.21698, 0.303278, 0.524348, 1.09876", \
          "0.216459, 0.220064, 0.22817, 0.245251, 0.281612, 0.367883, 0.589032, 1.16359", \
          "0.311659, 0.31633, 0.326472, 0.346466, 0.385571, 0.472859, 0.693897, 1.26831", \
          "0.440713, 0.44725, 0.461261, 0.487865, 0.534285, 0.624867, 0.845458, 1.41966" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0255292, 0.0281285, 0.0346183, 0.0509454, 0.0938102, 0.210485, 0.52138, 1.33367", \
          "0.0255172, 0.0281319, 0.0346186, 0.050942, 0.0938237, 0.21049, 0.521376, 1.3337", \
          "0.0255543, 0.0281317, 0.034633, 0.0509523, 0.0938198, 0.210498, 0.521382, 1.33369", \
          "0.0255702, 0.0281614, 0.0346462, 0.0509749, 0.0938321, 0.210499, 0.521384, 1.33372", \
          "0.0256162, 0.0282298, 0.03473, 0.0510567, 0.0939055, 0.210514, 0.521379, 1.33368", \
          "0.0297323, 0.0321015, 0.0381406, 0.0536101, 0.0950886, 0.210716, 0.521405, 1.33372", \
          "0.0420482, 0.0444177, 0.0500702, 0.064124, 0.102454, 0.213894, 0.522065, 1.33375", \
          "0.064217, 0.067049, 0.073537, 0.087297, 0.120944, 0.222611, 0.524736, 1.33495" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.134868, 0.138142, 0.145488, 0.160566, 0.190107, 0.251178, 0.395727, 0.767631", \
          "0.137782, 0.141055, 0.148406, 0.163492, 0.193044, 0.25412, 0.398665, 0.770575", \
          "0.144511, 0.147783, 0.155128, 0.170213, 0.199778, 0.260865, 0.405412, 0.777319", \
          "0.160177, 0.163443, 0.170784, 0.185848, 0.215372, 0.276397, 0.420962, 0.792854", \
          "0.196431, 0.199696, 0.207023, 0.222047, 0.251534, 0.312608, 0.457113, 0.829078", \
          "0.279713, 0.282965, 0.290251, 0.305207, 0.334668, 0.395863, 0.540555, 0.91252", \
          "0.445633, 0.44965, 0.458496, 0.475837, 0.507938, 0.571087, 0.716026, 1.08765", \
          "0.722554, 0.728129, 0.740258, 0.763524, 0.804077, 0.875098, 1.02352, 1.39507" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0271048, 0.0290824, 0.0337563, 0.044602, 0.0705213, 0.13735, 0.320173, 0.809721", \
          "0.0270969, 0.0290778, 0.0337532, 0.0446017, 0.0705324, 0.137344, 0.320177, 0.809722", \
          "0.0271025, 0.0290908, 0.0337663, 0.0446067, 0.0705216, 0.13736, 0.32018, 0.809635", \
          "0.0271082, 0.0290921, 0.0337689, 0.0446197, 0.0705424, 0.137347, 0.320171, 0.809655", \
          "0.0271188, 0.0291171, 0.0338036, 0.0446838, 0.0706176, 0.137394, 0.320177, 0.809719", \
          "0.0273723, 0.0293818, 0.0341006, 0.0449808, 0.0709256, 0.137492, 0.320237, 0.809757", \
          "0.038156, 0.040122, 0.044674, 0.054725, 0.07857, 0.141674, 0.321104, 0.809837", \
          "0.060295, 0.062713, 0.068166, 0.079315, 0.102295, 0.159659, 0.329484, 0.81163" \
          );
        }
      }
    }
  }
}
