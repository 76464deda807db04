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
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
    index_2 ("0.0005, 0.0009025, 0.001305, 0.002355, 0.003405, 0.006145, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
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
      capacitance : 0.00220005;
      rise_capacitance : 0.00220028;
      fall_capacitance : 0.00219981;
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
          index_2 ("0.0005, 0.0009025, 0.001305, 0.002355, 0.003405, 0.006145, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.100202, 0.101929, 0.103584, 0.107642, 0.111423, 0.120506, 0.128921, 0.169081, 0.268358, 0.524381, 1.19041", \
          "0.102877, 0.104605, 0.106258, 0.110314, 0.114098, 0.123181, 0.131597, 0.171766, 0.271063, 0.527076, 1.19309", \
          "0.10895, 0.110677, 0.112329, 0.116388, 0.120171, 0.129254, 0.137667, 0.177841, 0.277154, 0.533175, 1.19918", \
          "0.122834, 0.124561, 0.126215, 0.130268, 0.134047, 0.143116, 0.151514, 0.19162, 0.290964, 0.547041, 1.21306", \
          "0.154712, 0.156428, 0.15807, 0.1621, 0.165855, 0.174877, 0.183233, 0.223216, 0.322528, 0.578802, 1.24494", \
          "0.222165, 0.22398, 0.225708, 0.229921, 0.233817, 0.243076, 0.251567, 0.291618, 0.390828, 0.647183, 1.31355", \
          "0.2817, 0.283709, 0.285623, 0.290209, 0.294404, 0.30422, 0.313077, 0.353917, 0.453287, 0.70943, 1.37583", \
          "0.331191, 0.333403, 0.335499, 0.340481, 0.344981, 0.355377, 0.364604, 0.406176, 0.505683, 0.761772, 1.42807", \
          "0.496786, 0.499789, 0.502589, 0.509255, 0.515202, 0.528385, 0.539534, 0.585311, 0.685587, 0.941214, 1.60713" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0009025, 0.001305, 0.002355, 0.003405, 0.006145, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0247026, 0.0261345, 0.0275681, 0.0312704, 0.0349119, 0.0443461, 0.053783, 0.104068, 0.239522, 0.596618, 1.52826", \
          "0.0247008, 0.0261312, 0.0275703, 0.0312644, 0.0349177, 0.0443616, 0.0537848, 0.104058, 0.239524, 0.596606, 1.52827", \
          "0.0246918, 0.0261457, 0.0275749, 0.0312782, 0.0349241, 0.0443583, 0.0537876, 0.104068, 0.239521, 0.596619, 1.52826", \
          "0.0247093, 0.0261576, 0.027583, 0.0312682, 0.0349415, 0.0443734, 0.0538029, 0.104076, 0.239527, 0.596599, 1.52827", \
          "0.0247459, 0.0261875, 0.0276345, 0.0313603, 0.0349956, 0.0444377, 0.0538761, 0.104116, 0.239528, 0.596608, 1.52826", \
          "0.027569, 0.0289207, 0.0302947, 0.0338002, 0.0373076, 0.0463395, 0.05548, 0.10474, 0.239597, 0.596636, 1.52825", \
          "0.0323529, 0.0336504, 0.0349591, 0.0383074, 0.0416493, 0.0503651, 0.0591539, 0.107138, 0.240342, 0.596631, 1.5283", \
          "0.0369927, 0.0382642, 0.0395215, 0.0427912, 0.0459662, 0.0543356, 0.0627781, 0.109437, 0.241415, 0.597031, 1.52831", \
          "0.055539, 0.05688, 0.058317, 0.061592, 0.064704, 0.072513, 0.080036, 0.121339, 0.246281, 0.59909, 1.52908" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0009025, 0.001305, 0.002355, 0.003405, 0.006145, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.149111, 0.15075, 0.152309, 0.156063, 0.159469, 0.167273, 0.174055, 0.202225, 0.259479, 0.392833, 0.734222", \
          "0.152299, 0.15394, 0.1555, 0.159252, 0.162664, 0.170472, 0.177256, 0.205438, 0.262702, 0.396052, 0.737458", \
          "0.159673, 0.161313, 0.162871, 0.166625, 0.170036, 0.177843, 0.184631, 0.212829, 0.270103, 0.403467, 0.744834", \
          "0.176891, 0.178529, 0.180083, 0.183831, 0.187237, 0.195032, 0.201807, 0.229965, 0.287201, 0.420541, 0.761974", \
          "0.216806, 0.218442, 0.219998, 0.223738, 0.22714, 0.23492, 0.241678, 0.269822, 0.327064, 0.460299, 0.8017", \
          "0.308538, 0.310171, 0.311714, 0.315435, 0.318813, 0.326559, 0.333294, 0.361417, 0.418786, 0.552148, 0.893452", \
          "0.412495, 0.414123, 0.415687, 0.419427, 0.422828, 0.430606, 0.437357, 0.465558, 0.523032, 0.656496, 0.997782", \
          "0.510287, 0.512092, 0.513804, 0.517907, 0.521597, 0.52995, 0.537141, 0.566293, 0.624224, 0.757659, 1.09888", \
          "0.885939, 0.888396, 0.890685, 0.896183, 0.901067, 0.912016, 0.921281, 0.957446, 1.02208, 1.1582, 1.4988" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__clkbuf_4_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0009025, 0.001305, 0.002355, 0.003405, 0.006145, 0.008884, 0.02318, 0.06049, 0.1579, 0.4119");
          values ( \
          "0.0279035, 0.0288414, 0.0297431, 0.032, 0.0341301, 0.0393385, 0.0442403, 0.0680189, 0.128272, 0.293031, 0.7373", \
          "0.0279106, 0.0288406, 0.0297482, 0.0319996, 0.0341351, 0.0393374, 0.0442388, 0.0680163, 0.128271, 0.292994, 0.737236", \
          "0.0279098, 0.0288495, 0.0297506, 0.0320012, 0.0341254, 0.0393427, 0.044237, 0.068016, 0.128277, 0.292999, 0.737319", \
          "0.0279226, 0.0288503, 0.0297617, 0.032002, 0.034141, 0.0393459, 0.0442569, 0.0680186, 0.128279, 0.293019, 0.737319", \
          "0.027932, 0.028877, 0.0297702, 0.0320241, 0.0341646, 0.039399, 0.0443107, 0.0680678, 0.128303, 0.292997, 0.737332", \
          "0.0280185, 0.0289562, 0.0298655, 0.032126, 0.0343004, 0.0395379, 0.0445017, 0.0682838, 0.128397, 0.293011, 0.737361", \
          "0.0290428, 0.029961, 0.0308104, 0.0330165, 0.0351292, 0.0402668, 0.0451465, 0.0687382, 0.128596, 0.293126, 0.737293", \
          "0.033839, 0.034699, 0.035563, 0.037731, 0.03976, 0.044663, 0.049261, 0.071606, 0.129868, 0.293424, 0.737411", \
          "0.052919, 0.053937, 0.054904, 0.057329, 0.05959, 0.065004, 0.070039, 0.091902, 0.145205, 0.299922, 0.738497" \
          );
        }
      }
    }
  }
}
