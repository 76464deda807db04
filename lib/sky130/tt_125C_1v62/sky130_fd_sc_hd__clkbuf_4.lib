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
      capacitance : 0.00235392;
      rise_capacitance : 0.00235428;
      fall_capacitance : 0.00235356;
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
          "0.103307, 0.106714, 0.114435, 0.130652, 0.164112, 0.23932, 0.428276, 0.918851", \
          "0.105526, 0.108935, 0.116653, 0.132873, 0.166344, 0.241559, 0.430515, 0.921075", \
          "0.110657, 0.114063, 0.121778, 0.137987, 0.171465, 0.2467, 0.435661, 0.926216", \
          "0.12261, 0.126018, 0.133731, 0.149928, 0.183353, 0.258599, 0.447584, 0.938138", \
          "0.150602, 0.153999, 0.161679, 0.177801, 0.211135, 0.286356, 0.475438, 0.96608", \
          "0.206903, 0.210738, 0.219199, 0.236335, 0.270402, 0.345756, 0.534827, 1.02557", \
          "0.285789, 0.290727, 0.301631, 0.322881, 0.361396, 0.439256, 0.628565, 1.11896", \
          "0.387447, 0.393682, 0.407706, 0.435567, 0.483955, 0.568907, 0.758848, 1.24913" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.027919, 0.0303424, 0.0363012, 0.0506663, 0.0872025, 0.186814, 0.45678, 1.16584", \
          "0.0279164, 0.0303608, 0.0363191, 0.0506574, 0.0871924, 0.186807, 0.456758, 1.16588", \
          "0.0279326, 0.030377, 0.0363249, 0.0506717, 0.0872125, 0.186808, 0.456791, 1.16588", \
          "0.0279272, 0.0303875, 0.0363277, 0.0506746, 0.0872277, 0.186806, 0.45679, 1.16583", \
          "0.0280112, 0.0304336, 0.0364563, 0.0508312, 0.0873334, 0.186845, 0.456781, 1.16588", \
          "0.0338782, 0.0362028, 0.041782, 0.0550963, 0.0897146, 0.187488, 0.45683, 1.16591", \
          "0.0470565, 0.0499165, 0.0563335, 0.0695848, 0.101183, 0.193233, 0.458082, 1.16594", \
          "0.066619, 0.070429, 0.078813, 0.09522, 0.126, 0.208083, 0.462737, 1.16745" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.12153, 0.12486, 0.13247, 0.148427, 0.180185, 0.246727, 0.406283, 0.818168", \
          "0.12401, 0.127343, 0.134955, 0.150922, 0.182687, 0.249232, 0.408783, 0.820719", \
          "0.129766, 0.133098, 0.140704, 0.156652, 0.188418, 0.254976, 0.414539, 0.826427", \
          "0.143166, 0.146493, 0.154095, 0.170034, 0.201771, 0.26826, 0.427834, 0.839732", \
          "0.174305, 0.177624, 0.185202, 0.201075, 0.232742, 0.299305, 0.458917, 0.870903", \
          "0.243799, 0.247226, 0.254951, 0.270949, 0.302711, 0.369418, 0.529146, 0.9411", \
          "0.355905, 0.36015, 0.369776, 0.38924, 0.425509, 0.495929, 0.656624, 1.0679", \
          "0.513865, 0.519222, 0.531396, 0.556155, 0.601233, 0.680728, 0.845424, 1.25702" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0267318, 0.0290425, 0.0344309, 0.0466654, 0.0756082, 0.151078, 0.357995, 0.909202", \
          "0.026737, 0.029048, 0.0344234, 0.0466758, 0.0756273, 0.151099, 0.358, 0.909208", \
          "0.0267319, 0.0290344, 0.0344365, 0.046682, 0.0756272, 0.151086, 0.357981, 0.909248", \
          "0.0267373, 0.0290473, 0.034455, 0.0467014, 0.0756402, 0.15111, 0.357997, 0.909262", \
          "0.0267772, 0.0290867, 0.0344949, 0.0468017, 0.0757705, 0.151139, 0.358006, 0.909275", \
          "0.0293079, 0.0315474, 0.0367083, 0.0485136, 0.0768393, 0.151546, 0.358078, 0.909294", \
          "0.0421486, 0.0447161, 0.0504658, 0.0626016, 0.0894256, 0.159593, 0.360335, 0.909308", \
          "0.062964, 0.06599, 0.073059, 0.087471, 0.115285, 0.179892, 0.370046, 0.912331" \
          );
        }
      }
    }
  }
}
