/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m40C_1v62: written by `graze liberty sky130 tt_m40C_1v62 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m40C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_m40C_1v62") {
    process : 1;
    temperature : -40;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m40C_1v62";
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
      capacitance : 0.00221398;
      rise_capacitance : 0.00221419;
      fall_capacitance : 0.00221376;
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
          "0.101519, 0.104891, 0.112701, 0.1301, 0.169911, 0.268339, 0.52245, 1.18558", \
          "0.104213, 0.107583, 0.115395, 0.132794, 0.172614, 0.271055, 0.525167, 1.18829", \
          "0.110329, 0.113701, 0.121513, 0.13891, 0.178736, 0.277206, 0.531313, 1.19443", \
          "0.124333, 0.127703, 0.135506, 0.152877, 0.192641, 0.291132, 0.545299, 1.20842", \
          "0.156521, 0.159873, 0.167631, 0.184919, 0.224556, 0.323006, 0.577364, 1.24061", \
          "0.225518, 0.229045, 0.237105, 0.254724, 0.294414, 0.392767, 0.64721, 1.31066", \
          "0.338818, 0.343118, 0.352617, 0.372188, 0.413459, 0.512126, 0.766275, 1.42967", \
          "0.513926, 0.519779, 0.53247, 0.556901, 0.602566, 0.7021, 0.955789, 1.6188" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0246698, 0.0275019, 0.0347332, 0.0533249, 0.102953, 0.237157, 0.591768, 1.51985", \
          "0.0246739, 0.027487, 0.0347273, 0.0533135, 0.102947, 0.237159, 0.591755, 1.51984", \
          "0.0246794, 0.0274941, 0.0347179, 0.0533164, 0.102949, 0.237167, 0.591771, 1.51984", \
          "0.0246818, 0.0275241, 0.0347471, 0.0533361, 0.102959, 0.23716, 0.591769, 1.51985", \
          "0.0247027, 0.027555, 0.0348058, 0.0534195, 0.103005, 0.237179, 0.591756, 1.51986", \
          "0.0274302, 0.0301052, 0.0370149, 0.0549, 0.103556, 0.237246, 0.59178, 1.51986", \
          "0.0370498, 0.0395659, 0.0458838, 0.0624267, 0.108361, 0.239049, 0.592112, 1.51984", \
          "0.055804, 0.058538, 0.064902, 0.07994, 0.120488, 0.244033, 0.594238, 1.5207" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.139164, 0.142252, 0.149193, 0.163436, 0.191266, 0.248713, 0.384276, 0.733447", \
          "0.142315, 0.145405, 0.15235, 0.166601, 0.194442, 0.251898, 0.387455, 0.736632", \
          "0.149593, 0.152681, 0.159622, 0.173876, 0.201733, 0.259194, 0.39475, 0.74392", \
          "0.166521, 0.169605, 0.176535, 0.190767, 0.218586, 0.276009, 0.411575, 0.760754", \
          "0.205669, 0.208748, 0.215665, 0.229859, 0.257664, 0.31511, 0.450572, 0.799761", \
          "0.295531, 0.298591, 0.305465, 0.319596, 0.347392, 0.40499, 0.540556, 0.889698", \
          "0.48798, 0.491506, 0.499299, 0.514882, 0.544248, 0.602804, 0.738479, 1.08744", \
          "0.836612, 0.841368, 0.851771, 0.872124, 0.908462, 0.973739, 1.11219, 1.46075" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0262273, 0.0280376, 0.0323988, 0.0425714, 0.0667732, 0.128514, 0.297401, 0.752293", \
          "0.0262277, 0.0280417, 0.0323964, 0.0425713, 0.0667627, 0.128525, 0.297404, 0.752305", \
          "0.0262274, 0.0280436, 0.0323963, 0.0425711, 0.0667705, 0.128499, 0.297382, 0.752327", \
          "0.0262381, 0.0280478, 0.0324073, 0.0425885, 0.0667735, 0.128507, 0.297405, 0.752329", \
          "0.0262489, 0.0280652, 0.0324254, 0.0426414, 0.0668515, 0.128526, 0.297421, 0.752317", \
          "0.0263595, 0.0281825, 0.0325901, 0.0428579, 0.0670404, 0.128617, 0.297424, 0.752354", \
          "0.033603, 0.035359, 0.039542, 0.049083, 0.071704, 0.130902, 0.297903, 0.752305", \
          "0.052744, 0.054746, 0.059394, 0.069827, 0.092167, 0.146456, 0.3047, 0.75357" \
          );
        }
      }
    }
  }
}
