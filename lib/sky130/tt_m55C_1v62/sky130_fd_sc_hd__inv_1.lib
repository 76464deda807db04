/* grazespan_sky130_fd_sc_hd__inv_1_tt_m55C_1v62: written by `graze liberty sky130 tt_m55C_1v62 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_m55C_1v62") {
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
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.004909, 0.01051, 0.02251, 0.0482, 0.1032");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__inv";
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
      capacitance : 0.00229077;
      rise_capacitance : 0.00229102;
      fall_capacitance : 0.00229052;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.004909, 0.01051, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.0330463, 0.0364255, 0.0397549, 0.0467639, 0.0536715, 0.0827339, 0.144173, 0.275195, 0.555324, 1.15488", \
          "0.0355451, 0.0389361, 0.0422842, 0.0493617, 0.0563411, 0.0856534, 0.147361, 0.278575, 0.558817, 1.15844", \
          "0.0427526, 0.0460832, 0.049389, 0.0564074, 0.063366, 0.0927686, 0.154758, 0.286271, 0.56672, 1.16646", \
          "0.0606222, 0.0638752, 0.067115, 0.0740172, 0.0808885, 0.110105, 0.172101, 0.30391, 0.584679, 1.18463", \
          "0.101376, 0.105146, 0.10864, 0.115399, 0.122158, 0.151057, 0.212762, 0.344503, 0.62556, 1.22584", \
          "0.178642, 0.18484, 0.190567, 0.201601, 0.211406, 0.245234, 0.306413, 0.437714, 0.718595, 1.31909", \
          "0.323516, 0.334049, 0.343728, 0.36227, 0.378612, 0.434141, 0.517431, 0.650489, 0.930627, 1.53076", \
          "0.466536, 0.48119, 0.494627, 0.520253, 0.542751, 0.618585, 0.730801, 0.891775, 1.17117, 1.77066", \
          "0.598135, 0.616541, 0.633378, 0.665385, 0.69339, 0.787322, 0.925146, 1.12078, 1.41239, 2.01116" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.004909, 0.01051, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.0286659, 0.0330122, 0.0373612, 0.0466684, 0.0559751, 0.0958175, 0.181123, 0.363878, 0.755112, 1.59271", \
          "0.0286687, 0.0330122, 0.0373605, 0.04667, 0.0559762, 0.0958183, 0.18112, 0.363882, 0.755109, 1.59267", \
          "0.0286705, 0.0330168, 0.0373636, 0.0466682, 0.0559746, 0.0958189, 0.181119, 0.363878, 0.755112, 1.59272", \
          "0.0286969, 0.0330174, 0.0373636, 0.046675, 0.055974, 0.0958197, 0.181124, 0.363884, 0.7551, 1.5927", \
          "0.0364532, 0.0395792, 0.0428907, 0.050434, 0.0584459, 0.0958387, 0.181127, 0.363876, 0.755112, 1.59269", \
          "0.0612449, 0.0649359, 0.068398, 0.0751495, 0.0811658, 0.109136, 0.183562, 0.363889, 0.75513, 1.59267", \
          "0.107788, 0.113276, 0.118414, 0.128361, 0.137249, 0.168689, 0.223967, 0.374554, 0.755155, 1.59273", \
          "0.154286, 0.161344, 0.167874, 0.18062, 0.191985, 0.231702, 0.294537, 0.4179, 0.761412, 1.59273", \
          "0.197827, 0.206139, 0.213901, 0.228888, 0.242269, 0.288969, 0.362237, 0.479619, 0.788474, 1.59277" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.004909, 0.01051, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.0120535, 0.0130288, 0.0139903, 0.0160306, 0.018052, 0.0266381, 0.0449194, 0.0840118, 0.167653, 0.346725", \
          "0.014669, 0.0156598, 0.0166344, 0.0187003, 0.0207369, 0.029354, 0.0476594, 0.0867692, 0.170424, 0.349485", \
          "0.0207178, 0.0217684, 0.0227528, 0.0248335, 0.0268852, 0.0355383, 0.053883, 0.0930124, 0.176679, 0.355727", \
          "0.0308437, 0.0325585, 0.0341496, 0.0372447, 0.0400098, 0.0496997, 0.0680138, 0.107141, 0.190819, 0.369889", \
          "0.0461647, 0.0489014, 0.0514421, 0.0563703, 0.0607715, 0.0760675, 0.0998227, 0.139301, 0.222875, 0.401909", \
          "0.0684581, 0.0729406, 0.0770775, 0.0850592, 0.0921437, 0.116573, 0.153977, 0.209493, 0.295697, 0.474373", \
          "0.0971843, 0.104868, 0.111904, 0.125355, 0.137171, 0.177244, 0.237289, 0.324698, 0.450692, 0.639262", \
          "0.113766, 0.124694, 0.134637, 0.153472, 0.169927, 0.224935, 0.305831, 0.421785, 0.586842, 0.82285", \
          "0.12113, 0.135065, 0.147725, 0.171612, 0.19236, 0.261057, 0.360658, 0.501574, 0.700143, 0.981921" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.004909, 0.01051, 0.02251, 0.0482, 0.1032");
          values ( \
          "0.00807107, 0.00928325, 0.0104936, 0.0130885, 0.0156791, 0.026771, 0.0505521, 0.101477, 0.210503, 0.443955", \
          "0.00807188, 0.00927741, 0.0104945, 0.0130872, 0.0156743, 0.0267789, 0.0505534, 0.10149, 0.210559, 0.444067", \
          "0.00927194, 0.0102441, 0.0112677, 0.0135512, 0.0159358, 0.0267907, 0.0505452, 0.101469, 0.21057, 0.444046", \
          "0.0148254, 0.0159379, 0.0169983, 0.0190648, 0.0208913, 0.029413, 0.0509194, 0.10148, 0.210501, 0.444065", \
          "0.0248702, 0.0265143, 0.0280651, 0.0310818, 0.0338198, 0.0435637, 0.0604349, 0.10375, 0.21059, 0.444083", \
          "0.0435244, 0.0459905, 0.0482965, 0.0527779, 0.0568141, 0.0710391, 0.0937479, 0.129669, 0.218329, 0.44411", \
          "0.0801267, 0.0837831, 0.0871638, 0.0937597, 0.0996902, 0.120542, 0.153741, 0.204965, 0.283098, 0.466686", \
          "0.118436, 0.123068, 0.127334, 0.135594, 0.143038, 0.169109, 0.210673, 0.274934, 0.372608, 0.533229", \
          "0.1552, 0.160733, 0.165768, 0.17544, 0.184066, 0.214269, 0.262471, 0.337212, 0.450909, 0.622434" \
          );
        }
      }
    }
  }
}
