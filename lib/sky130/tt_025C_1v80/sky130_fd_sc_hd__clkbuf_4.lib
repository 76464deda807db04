/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_025C_1v80: written by `graze liberty sky130 tt_025C_1v80 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_025C_1v80") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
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
      capacitance : 0.00232323;
      rise_capacitance : 0.00232368;
      fall_capacitance : 0.00232279;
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
          "0.0866439, 0.0894737, 0.0959323, 0.109817, 0.13971, 0.210074, 0.389745, 0.858206", \
          "0.088851, 0.0916814, 0.0981365, 0.112026, 0.141926, 0.212303, 0.391975, 0.860431", \
          "0.0939245, 0.0967529, 0.103208, 0.117095, 0.147003, 0.217386, 0.39706, 0.865512", \
          "0.105739, 0.10857, 0.115023, 0.128885, 0.158728, 0.229115, 0.408834, 0.877312", \
          "0.133268, 0.136082, 0.142504, 0.156295, 0.18604, 0.256389, 0.436221, 0.904803", \
          "0.183224, 0.186554, 0.193898, 0.208856, 0.239508, 0.309993, 0.489772, 0.95842", \
          "0.248219, 0.252621, 0.262192, 0.280742, 0.314817, 0.386672, 0.566472, 1.03486", \
          "0.32067, 0.326438, 0.339236, 0.363979, 0.406619, 0.483434, 0.662681, 1.13091" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0220203, 0.0241488, 0.0293969, 0.0425428, 0.0771138, 0.171975, 0.426505, 1.09449", \
          "0.0220386, 0.0241391, 0.0293941, 0.0425362, 0.0771285, 0.171972, 0.426533, 1.09448", \
          "0.0220589, 0.024128, 0.0293784, 0.0425507, 0.0771312, 0.171965, 0.426539, 1.09446", \
          "0.0220707, 0.0241561, 0.0294012, 0.0425652, 0.0771372, 0.171976, 0.426544, 1.09453", \
          "0.0222405, 0.0243595, 0.0295818, 0.04276, 0.0772638, 0.171991, 0.426539, 1.09448", \
          "0.0285853, 0.0305289, 0.0352667, 0.0473251, 0.079884, 0.172732, 0.426558, 1.09454", \
          "0.0406371, 0.0429823, 0.0481612, 0.0594497, 0.088729, 0.176656, 0.427622, 1.09461", \
          "0.059097, 0.062116, 0.0689, 0.082357, 0.10961, 0.187565, 0.430335, 1.09589" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.103427, 0.106221, 0.112521, 0.125539, 0.151279, 0.205158, 0.334021, 0.667317", \
          "0.106014, 0.108811, 0.115115, 0.128137, 0.153887, 0.20777, 0.33663, 0.669947", \
          "0.112022, 0.114814, 0.121111, 0.134135, 0.159894, 0.213785, 0.342654, 0.675956", \
          "0.12607, 0.128861, 0.135149, 0.148147, 0.17386, 0.227729, 0.356618, 0.689926", \
          "0.158735, 0.161514, 0.167782, 0.180722, 0.206389, 0.260293, 0.38921, 0.72258", \
          "0.230192, 0.233162, 0.239799, 0.253197, 0.279173, 0.333279, 0.462251, 0.795676", \
          "0.348071, 0.351934, 0.36047, 0.377268, 0.407477, 0.464965, 0.595067, 0.927964", \
          "0.528451, 0.533455, 0.544583, 0.566801, 0.605774, 0.671919, 0.805338, 1.13815" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0221428, 0.0239155, 0.0280551, 0.0375523, 0.0604283, 0.120072, 0.283714, 0.721984", \
          "0.0221455, 0.0239114, 0.0280459, 0.0375508, 0.0604149, 0.120099, 0.283747, 0.721927", \
          "0.0221547, 0.0239213, 0.0280416, 0.0375637, 0.0604332, 0.120098, 0.283764, 0.721923", \
          "0.0221566, 0.0239286, 0.0280689, 0.03758, 0.0604513, 0.120096, 0.283758, 0.721998", \
          "0.022184, 0.0239524, 0.0281229, 0.0376857, 0.0605567, 0.120169, 0.283758, 0.722013", \
          "0.0254663, 0.0271748, 0.0310928, 0.0400216, 0.0619595, 0.120685, 0.283857, 0.72204", \
          "0.0370907, 0.0391922, 0.043779, 0.0530856, 0.0733893, 0.128137, 0.286304, 0.722175", \
          "0.056169, 0.058744, 0.06461, 0.076321, 0.097607, 0.146819, 0.29469, 0.724929" \
          );
        }
      }
    }
  }
}
