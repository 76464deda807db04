/* grazespan_sky130_fd_sc_hd__clkbuf_4_ff_n40C_1v95: written by `graze liberty sky130 ff_n40C_1v95 sky130_fd_sc_hd__clkbuf_4`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__clkbuf_4_ff_n40C_1v95") {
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
  nom_voltage : 1.95;
  operating_conditions ("ff_n40C_1v95") {
    process : 1;
    temperature : -40;
    voltage : 1.95;
  }
  default_operating_conditions : "ff_n40C_1v95";
  voltage_map ("VPWR", 1.95);
  voltage_map ("VPB", 1.95);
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
      capacitance : 0.00235258;
      rise_capacitance : 0.00235274;
      fall_capacitance : 0.00235241;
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
          "0.059965, 0.0622051, 0.0673511, 0.078683, 0.104237, 0.166828, 0.328213, 0.749138", \
          "0.0618648, 0.0641031, 0.0692508, 0.0805826, 0.106136, 0.168737, 0.330113, 0.751027", \
          "0.066264, 0.0685039, 0.07365, 0.0849861, 0.110529, 0.173133, 0.334527, 0.755449", \
          "0.0766385, 0.0788798, 0.0840193, 0.0953089, 0.120767, 0.183351, 0.344809, 0.765785", \
          "0.098265, 0.100665, 0.106048, 0.117535, 0.142921, 0.205349, 0.366871, 0.787968", \
          "0.124585, 0.127553, 0.134145, 0.147411, 0.174002, 0.236434, 0.397742, 0.818837", \
          "0.146912, 0.150492, 0.158682, 0.175239, 0.205689, 0.268856, 0.42959, 0.850536", \
          "0.14726, 0.151348, 0.161062, 0.181741, 0.219911, 0.288535, 0.448266, 0.868443" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0169652, 0.018724, 0.0231541, 0.0346161, 0.0658311, 0.15198, 0.3811, 0.981074", \
          "0.0169772, 0.0187095, 0.0231266, 0.0346217, 0.0658425, 0.151987, 0.381099, 0.981065", \
          "0.016968, 0.0187326, 0.0231602, 0.0346135, 0.0658541, 0.151978, 0.381103, 0.98109", \
          "0.016985, 0.0187412, 0.0231697, 0.0346692, 0.065883, 0.151992, 0.381081, 0.981058", \
          "0.0194118, 0.0210257, 0.0251662, 0.0359979, 0.0664073, 0.152064, 0.381117, 0.981082", \
          "0.0259985, 0.0279084, 0.0322094, 0.0421953, 0.0700347, 0.153136, 0.381241, 0.981108", \
          "0.0355814, 0.0379481, 0.0433799, 0.0544155, 0.0794503, 0.156425, 0.382054, 0.981325", \
          "0.050336, 0.052986, 0.05957, 0.073539, 0.09991, 0.167688, 0.383925, 0.982206" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0838654, 0.0861113, 0.0911693, 0.10138, 0.120624, 0.159147, 0.248213, 0.476909", \
          "0.0859799, 0.0882269, 0.0932851, 0.103502, 0.122753, 0.161283, 0.250358, 0.479052", \
          "0.0910552, 0.0932983, 0.0983558, 0.108564, 0.127816, 0.166348, 0.25542, 0.484116", \
          "0.10327, 0.105507, 0.110551, 0.120734, 0.139944, 0.178488, 0.267589, 0.496287", \
          "0.132267, 0.1345, 0.139522, 0.149659, 0.168838, 0.207388, 0.296517, 0.525241", \
          "0.188851, 0.19138, 0.197115, 0.208637, 0.229443, 0.268969, 0.358105, 0.586771", \
          "0.276198, 0.279187, 0.286071, 0.300353, 0.326167, 0.370596, 0.461687, 0.690195", \
          "0.414123, 0.417588, 0.425692, 0.44294, 0.475421, 0.530055, 0.627558, 0.855613" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001308, 0.003419, 0.008942, 0.02338, 0.06115, 0.1599, 0.4182");
          values ( \
          "0.0187756, 0.0202411, 0.0234989, 0.0302697, 0.0456688, 0.0856151, 0.196261, 0.496536", \
          "0.0187803, 0.0202397, 0.0234973, 0.0302743, 0.0456673, 0.0856037, 0.196249, 0.496447", \
          "0.0187772, 0.0202421, 0.0235069, 0.0302828, 0.0456693, 0.0856229, 0.196269, 0.49645", \
          "0.0187857, 0.0202559, 0.0235091, 0.0303034, 0.0456908, 0.0856278, 0.19627, 0.496496", \
          "0.0188592, 0.0203331, 0.0236382, 0.0304599, 0.0458303, 0.0857088, 0.196298, 0.496467", \
          "0.0244097, 0.0259401, 0.029404, 0.0362355, 0.0504337, 0.0880967, 0.196786, 0.496571", \
          "0.0349979, 0.0366581, 0.0406855, 0.0491737, 0.0644793, 0.0986971, 0.201442, 0.497455", \
          "0.051501, 0.053171, 0.057497, 0.067631, 0.08699, 0.121384, 0.213595, 0.50052" \
          );
        }
      }
    }
  }
}
