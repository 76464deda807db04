/* grazespan_sky130_fd_sc_hd__nand2_1_tt_m40C_1v62: written by `graze liberty sky130 tt_m40C_1v62 sky130_fd_sc_hd__nand2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__nand2_1_tt_m40C_1v62") {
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
  lu_table_template ("sky130_fd_sc_hd__nand2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536000000;
    cell_footprint : "sky130_fd_sc_hd__nand2";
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
      capacitance : 0.00238303;
      rise_capacitance : 0.00238313;
      fall_capacitance : 0.00238293;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0022975;
      rise_capacitance : 0.00231115;
      fall_capacitance : 0.00228386;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0332644, 0.0390488, 0.0512118, 0.0769767, 0.132279, 0.251718, 0.510655, 1.07243", \
          "0.0357629, 0.0416644, 0.0540401, 0.0800665, 0.135587, 0.25517, 0.514182, 1.07599", \
          "0.0423482, 0.048237, 0.0607066, 0.0869831, 0.142835, 0.262673, 0.521839, 1.08372", \
          "0.0589244, 0.0646511, 0.0769586, 0.103251, 0.159353, 0.27957, 0.539011, 1.10106", \
          "0.0963747, 0.103238, 0.115739, 0.141647, 0.197641, 0.31808, 0.577925, 1.14027", \
          "0.163973, 0.17528, 0.195636, 0.229423, 0.286023, 0.406136, 0.666123, 1.22879", \
          "0.284679, 0.303905, 0.338172, 0.394084, 0.479252, 0.607536, 0.866837, 1.42948", \
          "0.500862, 0.534297, 0.59333, 0.688411, 0.830541, 1.03351, 1.32341, 1.88468" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0291489, 0.0367048, 0.0531046, 0.0886722, 0.165911, 0.333409, 0.696929, 1.4858", \
          "0.0291492, 0.0367057, 0.0531076, 0.0886737, 0.165914, 0.333402, 0.696937, 1.48577", \
          "0.0291485, 0.0367078, 0.0531043, 0.088676, 0.165916, 0.333408, 0.696943, 1.48577", \
          "0.0294937, 0.0367077, 0.0531062, 0.0886761, 0.165919, 0.333408, 0.696934, 1.48577", \
          "0.0394608, 0.0445996, 0.0574471, 0.0893999, 0.165924, 0.333417, 0.696942, 1.48575", \
          "0.0667634, 0.0732589, 0.0853968, 0.108598, 0.171854, 0.33343, 0.696943, 1.48577", \
          "0.117624, 0.127345, 0.145198, 0.175734, 0.226431, 0.354351, 0.696956, 1.48583", \
          "0.21445, 0.22952, 0.256861, 0.302983, 0.376324, 0.491243, 0.755814, 1.48648" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0227795, 0.0263282, 0.0339161, 0.0501975, 0.085377, 0.16153, 0.326739, 0.685223", \
          "0.0250095, 0.0286241, 0.0362975, 0.0526597, 0.0878959, 0.164083, 0.329307, 0.687805", \
          "0.0304455, 0.0341254, 0.0419069, 0.058397, 0.0937532, 0.170006, 0.33526, 0.693775", \
          "0.0430499, 0.0471798, 0.0550288, 0.0716231, 0.107078, 0.183462, 0.348784, 0.707326", \
          "0.0635264, 0.0698855, 0.0816434, 0.101869, 0.137651, 0.214025, 0.379414, 0.738012", \
          "0.0940665, 0.104121, 0.122532, 0.153782, 0.203789, 0.283785, 0.448902, 0.807373", \
          "0.136416, 0.152939, 0.182754, 0.232461, 0.310359, 0.428091, 0.60738, 0.964901", \
          "0.184611, 0.212877, 0.263208, 0.345248, 0.470485, 0.654805, 0.924193, 1.32387" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0180511, 0.0225433, 0.0322997, 0.0534415, 0.0993313, 0.198811, 0.414708, 0.883203", \
          "0.0180533, 0.02255, 0.0323053, 0.0534477, 0.0993325, 0.198794, 0.414708, 0.883211", \
          "0.0180319, 0.0225443, 0.0323054, 0.0534499, 0.0993238, 0.198812, 0.414674, 0.883228", \
          "0.0217289, 0.0252419, 0.0335941, 0.0535029, 0.0993397, 0.198816, 0.414716, 0.883219", \
          "0.0336948, 0.0379678, 0.0461921, 0.061796, 0.101475, 0.198832, 0.414723, 0.883237", \
          "0.0559545, 0.061946, 0.073165, 0.093028, 0.127303, 0.207804, 0.41475, 0.883178", \
          "0.0981052, 0.106877, 0.123067, 0.151086, 0.197669, 0.274457, 0.441624, 0.883341", \
          "0.180172, 0.193344, 0.217248, 0.257987, 0.324487, 0.430469, 0.601035, 0.954563" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0430846, 0.0486952, 0.0607024, 0.0864185, 0.141818, 0.261442, 0.520597, 1.0826", \
          "0.04591, 0.0515779, 0.063658, 0.089466, 0.144935, 0.264605, 0.523792, 1.0858", \
          "0.0528995, 0.0585984, 0.0707635, 0.0967027, 0.152319, 0.272095, 0.531348, 1.09339", \
          "0.0696318, 0.0753245, 0.0875118, 0.113527, 0.169287, 0.289251, 0.548623, 1.11074", \
          "0.108858, 0.114447, 0.126515, 0.152431, 0.208194, 0.328281, 0.587841, 1.15008", \
          "0.185521, 0.194486, 0.211511, 0.241505, 0.297077, 0.416995, 0.676592, 1.23897", \
          "0.322445, 0.3374, 0.365622, 0.414722, 0.493683, 0.618876, 0.877989, 1.44022", \
          "0.567918, 0.593447, 0.64146, 0.724189, 0.855224, 1.04975, 1.33501, 1.89608" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0367044, 0.0443093, 0.0607914, 0.0964838, 0.173906, 0.341619, 0.705384, 1.49451", \
          "0.036701, 0.0443066, 0.0607933, 0.0964857, 0.173905, 0.34161, 0.705385, 1.4945", \
          "0.036707, 0.0443116, 0.0607945, 0.0964888, 0.173905, 0.341611, 0.70539, 1.49452", \
          "0.0367104, 0.0443107, 0.0607967, 0.0964926, 0.173909, 0.341622, 0.705373, 1.49452", \
          "0.041958, 0.0482862, 0.0628078, 0.0966145, 0.173908, 0.341628, 0.705391, 1.49452", \
          "0.067113, 0.073656, 0.0858573, 0.111704, 0.178133, 0.341641, 0.705377, 1.49453", \
          "0.1158, 0.125797, 0.144133, 0.175413, 0.227777, 0.360038, 0.705437, 1.49455", \
          "0.2077, 0.223619, 0.252436, 0.300268, 0.375397, 0.491558, 0.761237, 1.495" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0262922, 0.0297963, 0.0373361, 0.0535764, 0.0887277, 0.164867, 0.330068, 0.688554", \
          "0.028976, 0.0325266, 0.0401266, 0.0564241, 0.0916176, 0.16778, 0.332992, 0.691481", \
          "0.0348106, 0.0384155, 0.0460915, 0.0624782, 0.0977509, 0.173959, 0.339197, 0.6977", \
          "0.0470711, 0.0508699, 0.0586602, 0.0751853, 0.110602, 0.18692, 0.352209, 0.71074", \
          "0.0691999, 0.0743552, 0.0843232, 0.103025, 0.139021, 0.21563, 0.381159, 0.739766", \
          "0.105532, 0.113561, 0.128602, 0.15495, 0.199747, 0.279757, 0.445866, 0.804977", \
          "0.16092, 0.174331, 0.199034, 0.241026, 0.307997, 0.412958, 0.590772, 0.951154", \
          "0.236422, 0.26016, 0.303025, 0.373956, 0.483154, 0.644454, 0.884827, 1.2783" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__nand2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001085, 0.002355, 0.005109, 0.01109, 0.02406, 0.05221, 0.1133");
          values ( \
          "0.0180512, 0.0225494, 0.0323054, 0.0534461, 0.0993318, 0.198802, 0.414695, 0.883186", \
          "0.0180514, 0.0225502, 0.0322998, 0.0534386, 0.0993293, 0.198812, 0.414677, 0.883232", \
          "0.0180667, 0.0225556, 0.0323103, 0.0534499, 0.0993342, 0.198808, 0.414708, 0.883155", \
          "0.0196506, 0.0237273, 0.0328677, 0.0534709, 0.0993404, 0.198808, 0.414696, 0.883218", \
          "0.0273537, 0.0314362, 0.0399136, 0.057944, 0.100568, 0.198822, 0.414705, 0.883248", \
          "0.044215, 0.0492665, 0.0591457, 0.0780618, 0.115853, 0.204214, 0.414744, 0.883273", \
          "0.0772452, 0.0844104, 0.0979325, 0.12203, 0.164622, 0.245923, 0.431193, 0.883432", \
          "0.143011, 0.153383, 0.17288, 0.206869, 0.263297, 0.357988, 0.533701, 0.927609" \
          );
        }
      }
    }
  }
}
