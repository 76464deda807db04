/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_027C_1v80: written by `graze liberty sky130 tt_027C_1v80 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_027C_1v80") {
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
  nom_voltage : 1.8;
  operating_conditions ("tt_027C_1v80") {
    process : 1;
    temperature : 27;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_027C_1v80";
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
      capacitance : 0.0023247;
      rise_capacitance : 0.00232479;
      fall_capacitance : 0.00232461;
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
          "0.0867298, 0.0895629, 0.0960259, 0.109911, 0.139772, 0.209979, 0.389191, 0.856444", \
          "0.0889321, 0.0917652, 0.0982273, 0.112116, 0.141984, 0.212203, 0.391411, 0.858661", \
          "0.093995, 0.0968263, 0.103286, 0.117173, 0.147049, 0.217273, 0.396491, 0.863741", \
          "0.105791, 0.108622, 0.115081, 0.128943, 0.158756, 0.228978, 0.408238, 0.875518", \
          "0.133276, 0.136094, 0.142519, 0.156314, 0.186022, 0.256212, 0.43559, 0.902943", \
          "0.183121, 0.186462, 0.193817, 0.208787, 0.239417, 0.309755, 0.489069, 0.956511", \
          "0.247887, 0.252276, 0.261873, 0.280464, 0.314541, 0.386275, 0.565611, 1.0328", \
          "0.320008, 0.325793, 0.338567, 0.363323, 0.406004, 0.482781, 0.661575, 1.12861" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0221029, 0.0241847, 0.0294423, 0.0425566, 0.077045, 0.171652, 0.425618, 1.09213", \
          "0.022084, 0.0241918, 0.0294236, 0.0425519, 0.077044, 0.171649, 0.425635, 1.0921", \
          "0.0220955, 0.0241807, 0.0294481, 0.0425557, 0.0770575, 0.171644, 0.425632, 1.09214", \
          "0.0220928, 0.0242098, 0.0294642, 0.0425817, 0.0770748, 0.171649, 0.425632, 1.09217", \
          "0.0222956, 0.0243836, 0.0296658, 0.0427774, 0.077159, 0.171668, 0.425628, 1.09217", \
          "0.0287022, 0.0306123, 0.0353545, 0.0473769, 0.07986, 0.172414, 0.425686, 1.09218", \
          "0.0407581, 0.0430287, 0.0482754, 0.0596487, 0.0887657, 0.176399, 0.426676, 1.09229", \
          "0.059095, 0.062212, 0.068986, 0.082498, 0.10962, 0.187419, 0.429452, 1.09355" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.103288, 0.106089, 0.1124, 0.12544, 0.151231, 0.20523, 0.334428, 0.668597", \
          "0.105869, 0.10867, 0.114984, 0.128031, 0.153832, 0.207838, 0.33703, 0.671216", \
          "0.111857, 0.114655, 0.120962, 0.134011, 0.159821, 0.213833, 0.343027, 0.677221", \
          "0.125866, 0.128661, 0.13496, 0.147983, 0.173747, 0.227735, 0.356964, 0.691138", \
          "0.15844, 0.161229, 0.167502, 0.180464, 0.206181, 0.26021, 0.389454, 0.723695", \
          "0.22957, 0.232559, 0.23921, 0.252645, 0.278689, 0.33292, 0.462215, 0.796486", \
          "0.346542, 0.350376, 0.35893, 0.37578, 0.406112, 0.463734, 0.594144, 0.927926", \
          "0.524998, 0.529983, 0.541113, 0.563317, 0.602426, 0.668711, 0.802451, 1.1362" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0221633, 0.02394, 0.0280779, 0.0376144, 0.0605489, 0.120408, 0.284534, 0.724022", \
          "0.0221608, 0.0239344, 0.0280786, 0.0376176, 0.0605342, 0.120389, 0.284566, 0.724017", \
          "0.0221611, 0.0239429, 0.0280797, 0.0376326, 0.0605532, 0.120407, 0.284569, 0.724068", \
          "0.0221722, 0.0239504, 0.0281001, 0.0376454, 0.0605783, 0.120406, 0.284543, 0.724116", \
          "0.0222004, 0.0239831, 0.0281597, 0.0377404, 0.0606884, 0.120465, 0.284566, 0.724115", \
          "0.0255254, 0.0272569, 0.0311804, 0.0401452, 0.0620969, 0.121012, 0.284661, 0.724085", \
          "0.0371729, 0.0392467, 0.0438949, 0.0532299, 0.0736441, 0.128471, 0.287093, 0.724217", \
          "0.056171, 0.058773, 0.064676, 0.076435, 0.097913, 0.147091, 0.295481, 0.727094" \
          );
        }
      }
    }
  }
}
