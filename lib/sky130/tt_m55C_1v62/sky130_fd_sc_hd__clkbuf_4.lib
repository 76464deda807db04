/* grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m55C_1v62: written by `graze liberty sky130 tt_m55C_1v62 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_tt_m55C_1v62") {
  /* model extrapolation: tt_m55C_1v62 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_temperature : -55;
  nom_voltage : 1.62;
  operating_conditions ("tt_m55C_1v62") {
    process : 1;
    temperature : -55;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m55C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__clkbuf_4_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
    index_2 ("0.0005, 0.0009025, 0.001305, 0.002355, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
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
      capacitance : 0.00218673;
      rise_capacitance : 0.00218693;
      fall_capacitance : 0.00218654;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0009025, 0.001305, 0.002355, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0997433, 0.101481, 0.103147, 0.107238, 0.111063, 0.128892, 0.170319, 0.273425, 0.539587, 1.23204", \
          "0.102455, 0.10419, 0.105857, 0.109948, 0.113772, 0.131601, 0.173038, 0.276164, 0.542318, 1.23476", \
          "0.108604, 0.11034, 0.112007, 0.116097, 0.119922, 0.13775, 0.179191, 0.282339, 0.548501, 1.24092", \
          "0.122653, 0.12439, 0.126054, 0.130141, 0.133963, 0.151757, 0.193128, 0.296304, 0.56253, 1.25496", \
          "0.154875, 0.156594, 0.158249, 0.16231, 0.166111, 0.183815, 0.225056, 0.328199, 0.594626, 1.2872", \
          "0.223232, 0.225045, 0.226779, 0.231006, 0.234932, 0.252966, 0.294228, 0.397252, 0.663774, 1.35656", \
          "0.284105, 0.286109, 0.287999, 0.292571, 0.296765, 0.315616, 0.357544, 0.460668, 0.726976, 1.41983", \
          "0.335178, 0.337346, 0.339407, 0.344331, 0.348807, 0.368502, 0.411038, 0.514252, 0.780471, 1.47323", \
          "0.509198, 0.512116, 0.514873, 0.521345, 0.527152, 0.55107, 0.597159, 0.700714, 0.966501, 1.65886" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0009025, 0.001305, 0.002355, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0246617, 0.0261608, 0.0276388, 0.0314642, 0.0352553, 0.0548933, 0.107354, 0.248257, 0.618998, 1.58606", \
          "0.0246726, 0.0261612, 0.0276379, 0.0314629, 0.035249, 0.0548883, 0.107358, 0.248264, 0.618999, 1.58602", \
          "0.0246647, 0.0261514, 0.027645, 0.031474, 0.035254, 0.054903, 0.107366, 0.248264, 0.618995, 1.58606", \
          "0.0246782, 0.0261742, 0.0276609, 0.031469, 0.0352649, 0.0549093, 0.107373, 0.248266, 0.618997, 1.58603", \
          "0.0247188, 0.0262232, 0.0277024, 0.0315471, 0.0353233, 0.054988, 0.107407, 0.248277, 0.618997, 1.58606", \
          "0.0272796, 0.0287122, 0.0301268, 0.0337815, 0.0374041, 0.0564029, 0.107928, 0.248325, 0.618998, 1.58607", \
          "0.0317299, 0.033059, 0.0344272, 0.0379015, 0.0414156, 0.0597447, 0.110058, 0.248962, 0.619029, 1.58608", \
          "0.0360459, 0.0373521, 0.0386221, 0.0420502, 0.0453844, 0.0631012, 0.112045, 0.249918, 0.619354, 1.58611", \
          "0.053674, 0.05507, 0.056358, 0.059767, 0.06292, 0.078759, 0.122691, 0.254125, 0.621357, 1.58681" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0009025, 0.001305, 0.002355, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.153146, 0.15478, 0.156334, 0.160075, 0.163471, 0.177984, 0.205898, 0.262317, 0.393073, 0.727314", \
          "0.156392, 0.158027, 0.159581, 0.163326, 0.166724, 0.181248, 0.209171, 0.265594, 0.396356, 0.730557", \
          "0.163905, 0.165541, 0.167092, 0.170837, 0.174234, 0.18876, 0.216702, 0.273143, 0.403908, 0.73812", \
          "0.181465, 0.183096, 0.184646, 0.188383, 0.191777, 0.206278, 0.234178, 0.290577, 0.421343, 0.755548", \
          "0.222208, 0.223838, 0.225387, 0.229119, 0.232508, 0.246981, 0.274869, 0.331271, 0.461939, 0.79615", \
          "0.315834, 0.317461, 0.319002, 0.322714, 0.326087, 0.3405, 0.368368, 0.424904, 0.555673, 0.889777", \
          "0.422302, 0.423937, 0.425483, 0.429186, 0.43256, 0.446991, 0.474897, 0.531526, 0.662356, 0.996421", \
          "0.524566, 0.526315, 0.527979, 0.53197, 0.535579, 0.550743, 0.57927, 0.636193, 0.76698, 1.10102", \
          "0.922489, 0.924854, 0.927056, 0.932306, 0.937034, 0.95664, 0.991901, 1.05518, 1.18844, 1.52177" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0009025, 0.001305, 0.002355, 0.003405, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0282734, 0.029192, 0.0300863, 0.0323083, 0.0344199, 0.0443953, 0.0676689, 0.126351, 0.286885, 0.72073", \
          "0.0282668, 0.0291869, 0.0300843, 0.0323096, 0.0344266, 0.0443898, 0.0676653, 0.126367, 0.286886, 0.720731", \
          "0.0282708, 0.0291912, 0.0300838, 0.032312, 0.0344235, 0.0443955, 0.0676526, 0.126359, 0.286867, 0.720735", \
          "0.0282773, 0.0291968, 0.0300969, 0.032311, 0.0344345, 0.0444105, 0.0676713, 0.126369, 0.286875, 0.72072", \
          "0.0282927, 0.029201, 0.0301024, 0.0323335, 0.0344492, 0.0444575, 0.0677245, 0.126376, 0.28689, 0.720655", \
          "0.0283542, 0.029291, 0.0301919, 0.0324531, 0.034585, 0.0446157, 0.0679124, 0.126484, 0.2869, 0.720674", \
          "0.028847, 0.0297693, 0.0306695, 0.0328893, 0.035016, 0.0450163, 0.0681945, 0.126644, 0.286977, 0.720805", \
          "0.033009, 0.033875, 0.034716, 0.036845, 0.038837, 0.04821, 0.070268, 0.127511, 0.28716, 0.720826", \
          "0.051301, 0.052307, 0.053264, 0.055627, 0.057844, 0.068209, 0.08999, 0.142223, 0.293278, 0.721588" \
          );
        }
      }
    }
  }
}
