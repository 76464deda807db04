/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_125C_1v80: written by `graze liberty sky130 tt_125C_1v80 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_125C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_125C_1v80") {
    process : 1;
    temperature : 125;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_125C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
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
      capacitance : 0.00240712;
      rise_capacitance : 0.00240746;
      fall_capacitance : 0.00240679;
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
          "0.0904688, 0.0934158, 0.100114, 0.11422, 0.143202, 0.207784, 0.369352, 0.789981", \
          "0.0924087, 0.0953562, 0.102056, 0.116168, 0.145155, 0.209741, 0.371301, 0.791912", \
          "0.0969722, 0.0999162, 0.106609, 0.120708, 0.149706, 0.214295, 0.375871, 0.79649", \
          "0.107797, 0.110741, 0.117435, 0.131521, 0.160459, 0.225055, 0.386653, 0.807269", \
          "0.133502, 0.136427, 0.143079, 0.15708, 0.185915, 0.250465, 0.412134, 0.832834", \
          "0.179459, 0.18286, 0.1905, 0.205974, 0.236129, 0.301091, 0.462623, 0.883369", \
          "0.239721, 0.243778, 0.25303, 0.271992, 0.306676, 0.374377, 0.536161, 0.956534", \
          "0.316658, 0.321356, 0.332337, 0.35564, 0.398687, 0.474061, 0.637069, 1.05713" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0245005, 0.0267103, 0.0319451, 0.0443047, 0.0754083, 0.160353, 0.392024, 1.00358", \
          "0.0245133, 0.0267168, 0.0319538, 0.0442901, 0.07541, 0.160351, 0.391992, 1.00356", \
          "0.0245152, 0.0267045, 0.0319615, 0.0443176, 0.0754064, 0.160354, 0.391996, 1.00361", \
          "0.024508, 0.0267321, 0.0319635, 0.0443387, 0.0754365, 0.160356, 0.392032, 1.00357", \
          "0.0247035, 0.026935, 0.0322251, 0.0445894, 0.0756196, 0.160419, 0.392036, 1.00361", \
          "0.0312215, 0.0335807, 0.0388573, 0.0505844, 0.0795786, 0.161808, 0.392151, 1.00357", \
          "0.041903, 0.0446023, 0.0510397, 0.0639833, 0.0914714, 0.168178, 0.393899, 1.00383", \
          "0.058279, 0.061288, 0.068759, 0.084949, 0.114626, 0.184145, 0.399042, 1.00555" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0983575, 0.1012, 0.107777, 0.121817, 0.150098, 0.209984, 0.354822, 0.730326", \
          "0.100555, 0.1034, 0.109982, 0.124025, 0.152315, 0.212207, 0.357046, 0.732542", \
          "0.1057, 0.108536, 0.11511, 0.12914, 0.157428, 0.21733, 0.362169, 0.737663", \
          "0.117773, 0.120608, 0.127174, 0.141184, 0.169428, 0.229285, 0.374148, 0.749669", \
          "0.146017, 0.148838, 0.155368, 0.169291, 0.197456, 0.257381, 0.402315, 0.777924", \
          "0.20201, 0.205084, 0.212132, 0.22695, 0.25614, 0.3165, 0.461323, 0.836848", \
          "0.280757, 0.284417, 0.292794, 0.310419, 0.343952, 0.408504, 0.554795, 0.929558", \
          "0.387203, 0.391497, 0.401436, 0.422549, 0.46294, 0.535741, 0.685266, 1.06011" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0225927, 0.0246948, 0.0296112, 0.0407125, 0.0668358, 0.135372, 0.323849, 0.826677", \
          "0.0226007, 0.0246961, 0.0296322, 0.0407174, 0.0668226, 0.135369, 0.323844, 0.826649", \
          "0.0226019, 0.0246926, 0.0296302, 0.0407251, 0.0668225, 0.135363, 0.323857, 0.826639", \
          "0.0225971, 0.0247112, 0.0296377, 0.0407526, 0.0668814, 0.135396, 0.323817, 0.826684", \
          "0.0226528, 0.0247801, 0.029736, 0.0409193, 0.0670355, 0.135454, 0.323842, 0.826709", \
          "0.0277471, 0.0298437, 0.0347644, 0.0455744, 0.0704968, 0.136796, 0.324019, 0.826734", \
          "0.0390842, 0.0414263, 0.0469386, 0.0586884, 0.0834618, 0.146014, 0.327335, 0.827061", \
          "0.056049, 0.058661, 0.064931, 0.078646, 0.105522, 0.164505, 0.335698, 0.830042" \
          );
        }
      }
    }
  }
}
