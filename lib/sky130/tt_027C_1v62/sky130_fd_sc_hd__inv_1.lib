/* grazespan_sky130_fd_sc_hd__inv_1_tt_027C_1v62: written by `graze liberty sky130 tt_027C_1v62 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_027C_1v62") {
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
  nom_voltage : 1.62;
  operating_conditions ("tt_027C_1v62") {
    process : 1;
    temperature : 27;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_027C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
    index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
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
      capacitance : 0.00239979;
      rise_capacitance : 0.00240004;
      fall_capacitance : 0.00239954;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0246199, 0.0295206, 0.039879, 0.0619996, 0.109831, 0.214202, 0.442387, 0.941742", \
          "0.0268598, 0.0318164, 0.0423231, 0.0646382, 0.112642, 0.217118, 0.445362, 0.944736", \
          "0.0329966, 0.0378944, 0.0483987, 0.0708493, 0.119079, 0.223747, 0.452105, 0.951543", \
          "0.0481931, 0.0529249, 0.0632322, 0.0855936, 0.13393, 0.238839, 0.467399, 0.966951", \
          "0.0747133, 0.0826378, 0.0967352, 0.12022, 0.16834, 0.273303, 0.502073, 1.00182", \
          "0.115918, 0.12917, 0.152538, 0.190273, 0.247493, 0.352056, 0.580767, 1.08064", \
          "0.17773, 0.199906, 0.239073, 0.302015, 0.395916, 0.530956, 0.759831, 1.2594", \
          "0.269079, 0.30486, 0.369062, 0.473702, 0.630299, 0.852508, 1.16207, 1.665" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0212987, 0.0277915, 0.0420162, 0.0731381, 0.14121, 0.290283, 0.616508, 1.33057", \
          "0.0212987, 0.0277922, 0.0420142, 0.0731365, 0.141209, 0.290287, 0.616505, 1.33059", \
          "0.0212944, 0.027789, 0.0420183, 0.0731353, 0.141213, 0.290289, 0.616527, 1.33055", \
          "0.0246268, 0.0298307, 0.0425009, 0.0731396, 0.141215, 0.290278, 0.616499, 1.33056", \
          "0.0398859, 0.0449234, 0.054012, 0.0781551, 0.141303, 0.290293, 0.616516, 1.33061", \
          "0.0678724, 0.0753268, 0.0887144, 0.111534, 0.159061, 0.291927, 0.616514, 1.33055", \
          "0.117473, 0.129792, 0.151164, 0.185568, 0.239406, 0.339701, 0.622983, 1.33059", \
          "0.200366, 0.221817, 0.258897, 0.316554, 0.400801, 0.524873, 0.741022, 1.35009" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.0146782, 0.0171609, 0.0224547, 0.0338252, 0.0585085, 0.112432, 0.230352, 0.488447", \
          "0.0170818, 0.0196267, 0.0250078, 0.0364556, 0.0611931, 0.115149, 0.233096, 0.491203", \
          "0.022901, 0.0254727, 0.030921, 0.0424709, 0.0672873, 0.121303, 0.239286, 0.497403", \
          "0.0337329, 0.0375463, 0.0444165, 0.0563068, 0.0812036, 0.135224, 0.253266, 0.511408", \
          "0.0496804, 0.0557647, 0.0666946, 0.0848036, 0.113054, 0.167075, 0.284947, 0.543118", \
          "0.0721639, 0.0820416, 0.099657, 0.128568, 0.173107, 0.239476, 0.357228, 0.614907", \
          "0.100153, 0.11655, 0.145548, 0.192596, 0.264004, 0.368743, 0.520517, 0.778565", \
          "0.125648, 0.152826, 0.200972, 0.278831, 0.395575, 0.563904, 0.803445, 1.14589" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.5");
          index_2 ("0.0005, 0.001094, 0.002395, 0.005242, 0.01147, 0.02511, 0.05496, 0.1203");
          values ( \
          "0.00999157, 0.0130824, 0.0198519, 0.0346719, 0.0671056, 0.138162, 0.293619, 0.634009", \
          "0.0099984, 0.0130791, 0.0198494, 0.0346676, 0.0671156, 0.138147, 0.293659, 0.63391", \
          "0.0106707, 0.0134041, 0.0198572, 0.0346738, 0.0671184, 0.138171, 0.293649, 0.633945", \
          "0.0165955, 0.0190478, 0.0237711, 0.0360804, 0.0671266, 0.138176, 0.293664, 0.634013", \
          "0.0280364, 0.0316275, 0.0382119, 0.0495654, 0.0735602, 0.138497, 0.293643, 0.633949", \
          "0.0490687, 0.0545304, 0.0643588, 0.0809154, 0.107711, 0.157701, 0.29565, 0.633951", \
          "0.0880148, 0.0966815, 0.111904, 0.136886, 0.176308, 0.237619, 0.344797, 0.640687", \
          "0.15965, 0.174108, 0.199009, 0.238571, 0.298564, 0.389294, 0.527391, 0.759834" \
          );
        }
      }
    }
  }
}
