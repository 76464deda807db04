/* grazespan_sky130_fd_sc_hd__inv_1_tt_m55C_1v80: written by `graze liberty sky130 tt_m55C_1v80 sky130_fd_sc_hd__inv_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__inv_1_tt_m55C_1v80") {
  /* model extrapolation: tt_m55C_1v80 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.8;
  operating_conditions ("tt_m55C_1v80") {
    process : 1;
    temperature : -55;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_m55C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__inv_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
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
      capacitance : 0.00235541;
      rise_capacitance : 0.00235558;
      fall_capacitance : 0.00235523;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0255836, 0.0282031, 0.0307786, 0.0361834, 0.0414986, 0.0527047, 0.0637841, 0.0873279, 0.110748, 0.160804, 0.210784, 0.317657, 0.42457, 0.882069", \
          "0.0279141, 0.0305206, 0.0330981, 0.0385382, 0.0439022, 0.0552181, 0.0663948, 0.0900887, 0.113604, 0.163781, 0.213826, 0.320778, 0.427727, 0.885281", \
          "0.0346136, 0.0371526, 0.0396751, 0.0450365, 0.0503598, 0.0616611, 0.0728681, 0.0966725, 0.120298, 0.170638, 0.220791, 0.327873, 0.434897, 0.892576", \
          "0.0510789, 0.0535371, 0.0559916, 0.0612339, 0.0664635, 0.0776173, 0.0887339, 0.112462, 0.136093, 0.18653, 0.236789, 0.344044, 0.451187, 0.909073", \
          "0.083829, 0.0875747, 0.0910518, 0.0978106, 0.103874, 0.115238, 0.12621, 0.149722, 0.17322, 0.223523, 0.27376, 0.381082, 0.488325, 0.946481", \
          "0.141669, 0.147744, 0.15336, 0.164192, 0.173816, 0.191687, 0.207065, 0.23492, 0.258738, 0.308714, 0.35875, 0.465854, 0.573015, 1.03129", \
          "0.196351, 0.204586, 0.212175, 0.226771, 0.239687, 0.263549, 0.28394, 0.320544, 0.351216, 0.405811, 0.455632, 0.56246, 0.669463, 1.1275", \
          "0.245285, 0.255409, 0.264719, 0.282605, 0.298408, 0.327524, 0.352314, 0.396604, 0.433504, 0.498695, 0.552833, 0.659404, 0.766226, 1.22394", \
          "0.344128, 0.357923, 0.370627, 0.394966, 0.416431, 0.455849, 0.489281, 0.548727, 0.597896, 0.683985, 0.754698, 0.878486, 0.985536, 1.44244", \
          "0.433418, 0.450381, 0.465996, 0.495946, 0.522351, 0.570771, 0.611744, 0.684424, 0.744345, 0.848774, 0.934071, 1.08226, 1.20401, 1.66152" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.0219746, 0.0253141, 0.0286542, 0.0357964, 0.0429408, 0.0582299, 0.0735252, 0.106269, 0.139001, 0.209135, 0.279276, 0.429358, 0.579568, 1.22242", \
          "0.0219793, 0.0253159, 0.0286496, 0.035794, 0.0429422, 0.0582282, 0.0735258, 0.10627, 0.138999, 0.209139, 0.279275, 0.429361, 0.579556, 1.22243", \
          "0.021974, 0.0253151, 0.0286566, 0.0357964, 0.0429433, 0.0582362, 0.0735245, 0.106273, 0.138995, 0.209136, 0.279272, 0.42936, 0.579575, 1.22243", \
          "0.0240268, 0.026846, 0.0297557, 0.0362596, 0.0430152, 0.0582395, 0.0735315, 0.106272, 0.139006, 0.209142, 0.279262, 0.429365, 0.579563, 1.22242", \
          "0.0363983, 0.0389481, 0.0412095, 0.0458719, 0.0510396, 0.0632462, 0.0764723, 0.106839, 0.139014, 0.209148, 0.279285, 0.429364, 0.579578, 1.22243", \
          "0.0604248, 0.0639794, 0.0673027, 0.0738374, 0.0797774, 0.0912446, 0.101354, 0.124545, 0.150825, 0.213033, 0.279874, 0.429359, 0.579571, 1.22241", \
          "0.0837005, 0.0882491, 0.092477, 0.100691, 0.108107, 0.122099, 0.134512, 0.157871, 0.179294, 0.232376, 0.292008, 0.431339, 0.579616, 1.22247", \
          "0.104629, 0.110053, 0.115122, 0.124852, 0.133578, 0.149943, 0.164256, 0.190843, 0.214106, 0.260845, 0.314125, 0.442826, 0.58304, 1.22243", \
          "0.14686, 0.154125, 0.160791, 0.173592, 0.184961, 0.206078, 0.224301, 0.257519, 0.286076, 0.338562, 0.384488, 0.492577, 0.616266, 1.22254", \
          "0.184598, 0.193531, 0.201675, 0.217264, 0.231022, 0.256378, 0.278063, 0.317351, 0.350622, 0.411077, 0.462937, 0.561808, 0.671279, 1.23503" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.010677, 0.0115352, 0.0123852, 0.0141758, 0.0159475, 0.0197047, 0.0234426, 0.0314234, 0.0393836, 0.0564224, 0.0734487, 0.109877, 0.146323, 0.302326", \
          "0.0129637, 0.013842, 0.0147043, 0.0165241, 0.0183169, 0.0221018, 0.0258569, 0.0338534, 0.0418277, 0.0588746, 0.0759151, 0.112351, 0.148796, 0.304816", \
          "0.01792, 0.0190175, 0.0200365, 0.021983, 0.0237883, 0.0276002, 0.0313719, 0.0393988, 0.0473792, 0.0644533, 0.0815002, 0.117948, 0.154404, 0.310424", \
          "0.0248041, 0.0265213, 0.0281196, 0.0312242, 0.0340072, 0.0392168, 0.0437431, 0.0520712, 0.0600475, 0.0771111, 0.0941517, 0.130614, 0.167082, 0.323105", \
          "0.0332973, 0.0360045, 0.0385143, 0.0433918, 0.0477604, 0.0559201, 0.0629733, 0.0757832, 0.0866248, 0.106031, 0.123058, 0.159403, 0.195836, 0.351822", \
          "0.041085, 0.0454454, 0.0494771, 0.0572669, 0.0642067, 0.0771047, 0.0882015, 0.108257, 0.125125, 0.155123, 0.180086, 0.224218, 0.261411, 0.416832", \
          "0.0421556, 0.0480676, 0.0535208, 0.0639939, 0.0732865, 0.0904602, 0.105156, 0.131578, 0.153708, 0.192893, 0.225393, 0.282548, 0.329866, 0.490907", \
          "0.0389616, 0.046266, 0.052986, 0.065855, 0.0772247, 0.098174, 0.116019, 0.147944, 0.174591, 0.221597, 0.260463, 0.328583, 0.384848, 0.565487", \
          "0.0226706, 0.0328275, 0.0421018, 0.0598248, 0.0753897, 0.103879, 0.127961, 0.170758, 0.206203, 0.26834, 0.319375, 0.408422, 0.481604, 0.714749", \
          "-0.001328, 0.011325, 0.022965, 0.045047, 0.06441, 0.099651, 0.129308, 0.181741, 0.224912, 0.300193, 0.361757, 0.468701, 0.556254, 0.833979" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__inv_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007855, 0.001071, 0.001682, 0.002293, 0.003601, 0.004909, 0.00771, 0.01051, 0.01651, 0.02251, 0.03535, 0.0482, 0.1032");
          values ( \
          "0.00697973, 0.00802835, 0.00907664, 0.0113286, 0.0135821, 0.018399, 0.0232168, 0.0335246, 0.0438451, 0.0659639, 0.088037, 0.135355, 0.182718, 0.385192", \
          "0.00697926, 0.00802719, 0.0090775, 0.0113257, 0.0135789, 0.0183902, 0.0232094, 0.0335377, 0.0438458, 0.0659438, 0.0880723, 0.135358, 0.182711, 0.385353", \
          "0.00913568, 0.00987797, 0.0106714, 0.0124763, 0.0143917, 0.018742, 0.0232985, 0.0335387, 0.0438533, 0.0659665, 0.0880703, 0.135343, 0.182711, 0.385229", \
          "0.0147509, 0.0158532, 0.0168837, 0.0189144, 0.0207616, 0.0242461, 0.0277389, 0.0360866, 0.0451951, 0.0660687, 0.088063, 0.135385, 0.182644, 0.385368", \
          "0.0246803, 0.0263067, 0.027824, 0.0307909, 0.0334757, 0.0385678, 0.0430418, 0.0513519, 0.0584977, 0.0748847, 0.0933056, 0.136515, 0.182753, 0.385313", \
          "0.0427814, 0.0452113, 0.0474842, 0.0518884, 0.0558762, 0.0633697, 0.0699069, 0.0819922, 0.0923199, 0.111198, 0.127217, 0.16023, 0.198171, 0.38589", \
          "0.0606305, 0.0637408, 0.0666191, 0.0722151, 0.0772605, 0.0867468, 0.0950217, 0.110244, 0.123249, 0.146892, 0.166924, 0.203035, 0.23474, 0.39946", \
          "0.077152, 0.080841, 0.0842294, 0.0908266, 0.0967326, 0.107828, 0.117487, 0.135268, 0.150491, 0.178045, 0.201382, 0.243372, 0.27885, 0.42657", \
          "0.111743, 0.116558, 0.120961, 0.129477, 0.13703, 0.151068, 0.163323, 0.185747, 0.204952, 0.23965, 0.269043, 0.321831, 0.366299, 0.513929", \
          "0.143933, 0.149765, 0.155142, 0.165357, 0.174328, 0.190971, 0.205332, 0.231558, 0.253938, 0.294479, 0.328775, 0.390319, 0.442276, 0.613156" \
          );
        }
      }
    }
  }
}
