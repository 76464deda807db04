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
      capacitance : 0.00231155;
      rise_capacitance : 0.00231202;
      fall_capacitance : 0.00231108;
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
          "0.0856439, 0.0884656, 0.0949075, 0.108768, 0.138664, 0.209006, 0.388425, 0.854778", \
          "0.0878365, 0.090657, 0.0971007, 0.110963, 0.140862, 0.211212, 0.390638, 0.856977", \
          "0.092865, 0.0956839, 0.102123, 0.115988, 0.145893, 0.216261, 0.395683, 0.862026", \
          "0.104555, 0.107377, 0.113814, 0.12765, 0.157489, 0.227864, 0.407328, 0.873674", \
          "0.131704, 0.13451, 0.140912, 0.154678, 0.184417, 0.254746, 0.434338, 0.900804", \
          "0.179813, 0.183135, 0.190467, 0.205419, 0.236091, 0.306588, 0.486107, 0.952668", \
          "0.240288, 0.244669, 0.254224, 0.272715, 0.306764, 0.378593, 0.558158, 1.02445", \
          "0.301658, 0.307416, 0.320206, 0.344876, 0.387446, 0.464196, 0.643175, 1.10932" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0219506, 0.0240612, 0.0293538, 0.0425625, 0.0772642, 0.172148, 0.426216, 1.09078", \
          "0.021939, 0.0240656, 0.0293564, 0.0425834, 0.0772709, 0.172154, 0.426234, 1.09077", \
          "0.0219623, 0.0240766, 0.0293532, 0.0425738, 0.0772781, 0.17215, 0.426235, 1.09081", \
          "0.0219706, 0.0240711, 0.0293843, 0.0426101, 0.077299, 0.172162, 0.426241, 1.0908", \
          "0.0221854, 0.0243005, 0.0295843, 0.0428017, 0.0774032, 0.172187, 0.426244, 1.09083", \
          "0.0285967, 0.0305659, 0.0353616, 0.0474303, 0.0801342, 0.172946, 0.426275, 1.09079", \
          "0.0406735, 0.0429983, 0.0481938, 0.0595891, 0.0889231, 0.176882, 0.427326, 1.09097", \
          "0.059239, 0.062251, 0.069093, 0.082515, 0.109775, 0.187791, 0.430032, 1.0922" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.108138, 0.110996, 0.117425, 0.130617, 0.15649, 0.210075, 0.337105, 0.664086", \
          "0.110751, 0.113613, 0.120043, 0.133241, 0.159129, 0.212716, 0.339733, 0.666716", \
          "0.116835, 0.119692, 0.126118, 0.139314, 0.165211, 0.218811, 0.345837, 0.672832", \
          "0.13109, 0.133946, 0.140365, 0.153538, 0.179385, 0.232953, 0.359996, 0.68701", \
          "0.164297, 0.167155, 0.173552, 0.186671, 0.212472, 0.266068, 0.39313, 0.720197", \
          "0.238305, 0.241306, 0.247974, 0.261348, 0.287325, 0.341081, 0.468193, 0.795315", \
          "0.364751, 0.368597, 0.377165, 0.393949, 0.424128, 0.481141, 0.609289, 0.935846", \
          "0.564153, 0.569162, 0.580362, 0.602559, 0.641494, 0.7073, 0.838974, 1.16548" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001305, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0230434, 0.0248392, 0.0289873, 0.0384334, 0.0609764, 0.119569, 0.280183, 0.710027", \
          "0.0230485, 0.0248487, 0.0289978, 0.0384266, 0.0609782, 0.119573, 0.280222, 0.710042", \
          "0.0230564, 0.0248453, 0.0289869, 0.0384416, 0.0609926, 0.119587, 0.280165, 0.71014", \
          "0.0230602, 0.0248537, 0.0289957, 0.0384539, 0.0610191, 0.119593, 0.280227, 0.710136", \
          "0.0230732, 0.0248737, 0.0290464, 0.0385545, 0.0611339, 0.119613, 0.280242, 0.710045", \
          "0.0257454, 0.0274704, 0.0313725, 0.0403371, 0.0621689, 0.120072, 0.280343, 0.710183", \
          "0.0374116, 0.039495, 0.0441072, 0.0533797, 0.0734548, 0.127284, 0.282643, 0.710309", \
          "0.056635, 0.059226, 0.06517, 0.076851, 0.098045, 0.146325, 0.291372, 0.713016" \
          );
        }
      }
    }
  }
}
