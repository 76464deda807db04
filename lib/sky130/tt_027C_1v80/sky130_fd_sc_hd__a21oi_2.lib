/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_027C_1v80: written by `graze liberty sky130 tt_027C_1v80 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_027C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
  }
  cell ("sky130_fd_sc_hd__a21oi_2") {
    area : 8.758400000;
    cell_footprint : "sky130_fd_sc_hd__a21oi";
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
    pin ("A1") {
      direction : input;
      capacitance : 0.00466763;
      rise_capacitance : 0.00464851;
      fall_capacitance : 0.00468676;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00505661;
      rise_capacitance : 0.00504821;
      fall_capacitance : 0.00506502;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00482939;
      rise_capacitance : 0.00482879;
      fall_capacitance : 0.00483;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!B1) | (!A2&!B1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0635915, 0.0662242, 0.068822, 0.0746069, 0.080291, 0.0929269, 0.105374, 0.133236, 0.160883, 0.223245, 0.28545, 0.426062, 0.566658, 0.884861, 1.20298", \
          "0.0648904, 0.0675703, 0.0702234, 0.0761352, 0.0819398, 0.0948187, 0.107455, 0.13561, 0.16344, 0.22604, 0.288375, 0.429132, 0.569793, 0.888093, 1.20622", \
          "0.0696624, 0.0723149, 0.0749403, 0.0808354, 0.0866584, 0.0996393, 0.11242, 0.140887, 0.168966, 0.231939, 0.294485, 0.435518, 0.576318, 0.894774, 1.21298", \
          "0.0832598, 0.0858262, 0.088375, 0.0941092, 0.0998047, 0.112598, 0.125284, 0.153759, 0.181969, 0.24529, 0.308132, 0.449576, 0.590613, 0.909358, 1.22771", \
          "0.113176, 0.115808, 0.118387, 0.124118, 0.129742, 0.142322, 0.154804, 0.182932, 0.210942, 0.274141, 0.337073, 0.478904, 0.620265, 0.939445, 1.25806", \
          "0.140354, 0.143492, 0.14656, 0.153291, 0.159772, 0.173762, 0.186802, 0.214933, 0.242802, 0.305795, 0.368612, 0.510383, 0.651874, 0.971339, 1.29013", \
          "0.163699, 0.167277, 0.170755, 0.178334, 0.185567, 0.201019, 0.215525, 0.246124, 0.274324, 0.337231, 0.399982, 0.541675, 0.683159, 1.00275, 1.32165", \
          "0.207506, 0.212125, 0.216592, 0.22623, 0.235313, 0.254336, 0.271789, 0.307671, 0.340362, 0.40781, 0.470684, 0.612363, 0.753837, 1.07362, 1.3927", \
          "0.24337, 0.248981, 0.254397, 0.266038, 0.276954, 0.299613, 0.320129, 0.361498, 0.398398, 0.472988, 0.540501, 0.68298, 0.824506, 1.14434, 1.46364", \
          "0.309076, 0.316635, 0.323907, 0.339524, 0.354128, 0.384251, 0.411266, 0.464791, 0.511286, 0.601973, 0.681226, 0.839851, 0.983955, 1.30419, 1.62367", \
          "0.36448, 0.373616, 0.382424, 0.4013, 0.418933, 0.455296, 0.487877, 0.552192, 0.60766, 0.714093, 0.804995, 0.982313, 1.13922, 1.464, 1.78377" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0409585, 0.044226, 0.0474872, 0.0548863, 0.0622831, 0.0790276, 0.0957336, 0.13353, 0.171275, 0.256712, 0.342097, 0.53534, 0.728596, 1.1662, 1.60362", \
          "0.0410217, 0.0442756, 0.0475333, 0.054915, 0.062302, 0.0790366, 0.0957487, 0.133542, 0.171274, 0.256713, 0.342099, 0.535328, 0.728622, 1.16614, 1.60357", \
          "0.0411133, 0.0443566, 0.0476012, 0.0549713, 0.062337, 0.0790547, 0.0957577, 0.133533, 0.171267, 0.256729, 0.342098, 0.535332, 0.728596, 1.16616, 1.60361", \
          "0.0412403, 0.0444728, 0.0477111, 0.0550515, 0.0624078, 0.0790914, 0.0957753, 0.133552, 0.171287, 0.256721, 0.342094, 0.535344, 0.728618, 1.16619, 1.60367", \
          "0.0444791, 0.0474305, 0.0504104, 0.0572271, 0.0641217, 0.0799776, 0.0962401, 0.133652, 0.171314, 0.25673, 0.342132, 0.535333, 0.728638, 1.16613, 1.60367", \
          "0.053225, 0.0562301, 0.059025, 0.0652277, 0.07153, 0.0862299, 0.101376, 0.136598, 0.172709, 0.256815, 0.342137, 0.53536, 0.728641, 1.1662, 1.60369", \
          "0.0612664, 0.0643521, 0.0674234, 0.0742635, 0.080992, 0.0956464, 0.109708, 0.143068, 0.177679, 0.258892, 0.342383, 0.535365, 0.728659, 1.16622, 1.6037", \
          "0.0800617, 0.0834133, 0.0867569, 0.0941195, 0.101327, 0.117036, 0.132193, 0.165147, 0.196539, 0.27181, 0.350828, 0.536828, 0.728639, 1.16624, 1.60363", \
          "0.0986582, 0.102345, 0.105962, 0.113907, 0.121639, 0.138338, 0.154261, 0.188355, 0.220938, 0.292043, 0.366617, 0.545272, 0.731578, 1.16626, 1.60372", \
          "0.138515, 0.14286, 0.147064, 0.156442, 0.165411, 0.184512, 0.202357, 0.23975, 0.2745, 0.348459, 0.419374, 0.581863, 0.75624, 1.1725, 1.60378", \
          "0.175801, 0.180685, 0.185432, 0.195811, 0.205876, 0.227242, 0.247055, 0.288001, 0.325449, 0.403406, 0.47651, 0.634695, 0.797655, 1.1952, 1.61325" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0248691, 0.0259834, 0.0270733, 0.0294868, 0.0318323, 0.0369562, 0.0419092, 0.0527486, 0.0632921, 0.0866715, 0.109709, 0.161364, 0.212757, 0.328738, 0.444481", \
          "0.0267763, 0.02789, 0.0289807, 0.0313905, 0.0337356, 0.038859, 0.043811, 0.054654, 0.0651998, 0.0885822, 0.111624, 0.16328, 0.214677, 0.330658, 0.446403", \
          "0.0315097, 0.0326023, 0.0336802, 0.0360679, 0.0383985, 0.0435196, 0.0484704, 0.0593241, 0.0698776, 0.0932777, 0.116326, 0.167995, 0.219401, 0.335388, 0.451136", \
          "0.0431622, 0.0442842, 0.0453675, 0.0477129, 0.0498823, 0.054765, 0.0596024, 0.0703654, 0.0809115, 0.104335, 0.127405, 0.179101, 0.230512, 0.346518, 0.462273", \
          "0.0604047, 0.0620394, 0.0636228, 0.067055, 0.0702957, 0.0770828, 0.0832737, 0.095786, 0.106849, 0.129996, 0.153011, 0.204691, 0.256097, 0.372099, 0.48785", \
          "0.0721604, 0.0742251, 0.0762325, 0.0806008, 0.0847211, 0.0933497, 0.101247, 0.117188, 0.131242, 0.158741, 0.182447, 0.233884, 0.285244, 0.401184, 0.516915", \
          "0.0800086, 0.0824377, 0.0847936, 0.0899258, 0.0947673, 0.104959, 0.114272, 0.133095, 0.14968, 0.182067, 0.209812, 0.263385, 0.314576, 0.4304, 0.546072", \
          "0.0901526, 0.0932506, 0.0962582, 0.102798, 0.108993, 0.122041, 0.134009, 0.158225, 0.179566, 0.221172, 0.256736, 0.324272, 0.381133, 0.496841, 0.612252", \
          "0.0942467, 0.0978802, 0.101409, 0.109115, 0.116437, 0.131885, 0.146046, 0.174725, 0.200031, 0.249385, 0.291478, 0.371273, 0.438121, 0.563783, 0.678839", \
          "0.0919125, 0.0965075, 0.101073, 0.1109, 0.120272, 0.140107, 0.158277, 0.195239, 0.227895, 0.291652, 0.346082, 0.44894, 0.534843, 0.694955, 0.827727", \
          "0.080491, 0.086001, 0.091293, 0.102886, 0.113962, 0.137297, 0.158823, 0.202552, 0.241273, 0.316965, 0.381604, 0.503769, 0.605705, 0.795028, 0.95134" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0233233, 0.0244886, 0.0256435, 0.0282763, 0.030911, 0.0368067, 0.0426856, 0.0558984, 0.069129, 0.099154, 0.129187, 0.197356, 0.265734, 0.420507, 0.57517", \
          "0.0231203, 0.0243142, 0.0254772, 0.0281532, 0.0307748, 0.0367178, 0.042606, 0.0558787, 0.0691291, 0.0991731, 0.129265, 0.197477, 0.265651, 0.420493, 0.57489", \
          "0.0223395, 0.0235962, 0.0248527, 0.0276355, 0.0303713, 0.0364411, 0.0424147, 0.0557698, 0.0690453, 0.0991299, 0.129264, 0.197458, 0.265692, 0.420499, 0.575154", \
          "0.0252989, 0.0262779, 0.0272746, 0.0295918, 0.0319244, 0.0373229, 0.042841, 0.0556552, 0.0687991, 0.0990684, 0.129242, 0.197481, 0.265796, 0.420258, 0.575187", \
          "0.0365459, 0.0378725, 0.0391364, 0.0419054, 0.0444902, 0.0500062, 0.0551027, 0.0653534, 0.0762646, 0.1026, 0.130609, 0.197385, 0.265704, 0.420501, 0.575167", \
          "0.0475422, 0.0491792, 0.0507391, 0.0540781, 0.0572229, 0.0637948, 0.0697871, 0.0820028, 0.0930786, 0.116028, 0.140675, 0.201656, 0.266572, 0.420495, 0.57522", \
          "0.0574326, 0.0593143, 0.0611365, 0.0650392, 0.0686684, 0.0762599, 0.0831181, 0.0969575, 0.109284, 0.134046, 0.156489, 0.212092, 0.272836, 0.420912, 0.575144", \
          "0.0770025, 0.0794346, 0.0817753, 0.0867865, 0.0914534, 0.101044, 0.109687, 0.126858, 0.141877, 0.171373, 0.197195, 0.248608, 0.301541, 0.434624, 0.579197", \
          "0.0940859, 0.0969914, 0.0998079, 0.105774, 0.11135, 0.122782, 0.132969, 0.153146, 0.170643, 0.204517, 0.233751, 0.29078, 0.341224, 0.462248, 0.596402", \
          "0.12754, 0.131392, 0.135073, 0.14295, 0.150196, 0.165178, 0.178534, 0.204644, 0.22708, 0.269826, 0.30605, 0.374983, 0.43425, 0.550769, 0.66677", \
          "0.156795, 0.161426, 0.165871, 0.175371, 0.184149, 0.20213, 0.218149, 0.24944, 0.276143, 0.326858, 0.369246, 0.449192, 0.516608, 0.646734, 0.760529" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!B1";
        sdf_cond : "A1&!B1";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0825992, 0.0850502, 0.0874975, 0.0929855, 0.0984471, 0.110723, 0.122905, 0.150338, 0.177642, 0.239322, 0.30088, 0.440051, 0.579202, 0.894124, 1.20891", \
          "0.0844901, 0.0869682, 0.0894297, 0.0949877, 0.100494, 0.112851, 0.125098, 0.152628, 0.179989, 0.24175, 0.303349, 0.44257, 0.581742, 0.896686, 1.2115", \
          "0.0898794, 0.0923791, 0.0948636, 0.100462, 0.106018, 0.118471, 0.130805, 0.158482, 0.185954, 0.247867, 0.309555, 0.448885, 0.588114, 0.903125, 1.21795", \
          "0.103694, 0.106188, 0.108669, 0.114251, 0.119791, 0.132251, 0.144605, 0.172362, 0.199929, 0.262024, 0.32385, 0.463362, 0.6027, 0.917837, 1.23273", \
          "0.133688, 0.136165, 0.138639, 0.144182, 0.149696, 0.162088, 0.17439, 0.202071, 0.229605, 0.291717, 0.353625, 0.493333, 0.632807, 0.948133, 1.26314", \
          "0.163799, 0.166561, 0.169283, 0.175357, 0.181223, 0.193829, 0.206151, 0.233804, 0.261307, 0.323376, 0.385247, 0.524993, 0.664541, 0.979994, 1.29509", \
          "0.18955, 0.192596, 0.195586, 0.202227, 0.208685, 0.222745, 0.236223, 0.264856, 0.292397, 0.354475, 0.416361, 0.556121, 0.695696, 1.01125, 1.32638", \
          "0.239205, 0.242936, 0.246578, 0.254616, 0.262356, 0.279045, 0.294792, 0.32807, 0.359067, 0.423983, 0.485991, 0.625869, 0.76556, 1.08138, 1.39665", \
          "0.280709, 0.285129, 0.28945, 0.298926, 0.308023, 0.327401, 0.345514, 0.383227, 0.417798, 0.489234, 0.554867, 0.695229, 0.835019, 1.15101, 1.4665", \
          "0.357037, 0.362874, 0.3686, 0.381086, 0.393025, 0.418326, 0.441686, 0.48944, 0.532178, 0.617885, 0.69431, 0.849303, 0.991345, 1.30788, 1.62368", \
          "0.420397, 0.42744, 0.434352, 0.44939, 0.463747, 0.494171, 0.522203, 0.57925, 0.62981, 0.729536, 0.816636, 0.989255, 1.1435, 1.4644, 1.78061" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0554663, 0.0587496, 0.0620222, 0.0694305, 0.0768246, 0.0935135, 0.110156, 0.147736, 0.185238, 0.27005, 0.354774, 0.546366, 0.737944, 1.17155, 1.60498", \
          "0.0554796, 0.0587607, 0.0620338, 0.0694398, 0.0768304, 0.0935213, 0.110155, 0.147747, 0.185228, 0.270054, 0.354766, 0.546366, 0.737938, 1.17156, 1.60492", \
          "0.055505, 0.0587775, 0.0620491, 0.0694467, 0.0768338, 0.0935195, 0.110166, 0.147749, 0.185243, 0.270059, 0.354775, 0.546368, 0.737957, 1.17157, 1.60496", \
          "0.0555387, 0.0588108, 0.0620707, 0.0694731, 0.0768538, 0.0935351, 0.110174, 0.147749, 0.185243, 0.270043, 0.354771, 0.546366, 0.737928, 1.17155, 1.60491", \
          "0.0568318, 0.0599401, 0.0630668, 0.0701765, 0.0773791, 0.0938221, 0.11033, 0.147782, 0.185243, 0.270055, 0.354773, 0.546375, 0.73792, 1.17154, 1.60499", \
          "0.0637165, 0.0666147, 0.0695317, 0.0761906, 0.0829119, 0.0983115, 0.113882, 0.149643, 0.185947, 0.270102, 0.354774, 0.546379, 0.737913, 1.17154, 1.60501", \
          "0.0719319, 0.0750407, 0.0780836, 0.0849335, 0.0915255, 0.106024, 0.120802, 0.155108, 0.190179, 0.271599, 0.354895, 0.546394, 0.737983, 1.17159, 1.60501", \
          "0.0902397, 0.0935649, 0.0968226, 0.104156, 0.111282, 0.126948, 0.14207, 0.174937, 0.207068, 0.283358, 0.362454, 0.547683, 0.737969, 1.17154, 1.60498", \
          "0.108732, 0.112311, 0.115833, 0.1236, 0.13121, 0.147733, 0.163538, 0.197649, 0.230339, 0.302305, 0.377435, 0.555759, 0.740777, 1.17161, 1.60506", \
          "0.148792, 0.152975, 0.157047, 0.166149, 0.174825, 0.193496, 0.211039, 0.248177, 0.282963, 0.357171, 0.42823, 0.591571, 0.765268, 1.17811, 1.60508", \
          "0.18572, 0.190467, 0.195183, 0.205395, 0.215159, 0.236144, 0.255559, 0.29617, 0.3335, 0.411509, 0.48482, 0.643469, 0.806221, 1.20113, 1.61544" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0295493, 0.0306593, 0.0317489, 0.0341589, 0.0364964, 0.0416168, 0.0465616, 0.0573967, 0.0679386, 0.0913172, 0.114356, 0.16601, 0.217405, 0.333384, 0.449129", \
          "0.0317589, 0.0328653, 0.0339565, 0.0363629, 0.0387034, 0.0438253, 0.0487706, 0.0596063, 0.0701489, 0.0935274, 0.11657, 0.168225, 0.219622, 0.335603, 0.451348", \
          "0.0363603, 0.037466, 0.0385559, 0.0409605, 0.0433018, 0.0484231, 0.0533752, 0.0642204, 0.0747716, 0.0981631, 0.12121, 0.172874, 0.224272, 0.340259, 0.456006", \
          "0.0462126, 0.0473449, 0.0484539, 0.0508425, 0.0531409, 0.0582002, 0.0631341, 0.0739935, 0.0845679, 0.108008, 0.131097, 0.182799, 0.234213, 0.350226, 0.465979", \
          "0.0629647, 0.064361, 0.0657308, 0.068707, 0.0715467, 0.0776002, 0.083269, 0.0952028, 0.10634, 0.130039, 0.153255, 0.20509, 0.256568, 0.372638, 0.488425", \
          "0.075976, 0.0777242, 0.0794133, 0.0831001, 0.0865952, 0.0939699, 0.100758, 0.114731, 0.127442, 0.153655, 0.177864, 0.230073, 0.281723, 0.397937, 0.513776", \
          "0.0853153, 0.0873602, 0.0893595, 0.093685, 0.0978009, 0.106447, 0.11439, 0.130566, 0.14501, 0.174113, 0.20038, 0.254705, 0.306627, 0.423136, 0.539055", \
          "0.0987647, 0.10141, 0.103993, 0.109599, 0.114913, 0.126112, 0.136361, 0.157157, 0.175525, 0.211627, 0.242993, 0.305214, 0.361295, 0.479486, 0.595908", \
          "0.105956, 0.109119, 0.1122, 0.118897, 0.125252, 0.138642, 0.150908, 0.175732, 0.197648, 0.240383, 0.277027, 0.347767, 0.40955, 0.534868, 0.652092", \
          "0.109919, 0.114058, 0.118097, 0.126869, 0.13522, 0.152791, 0.168918, 0.201531, 0.230248, 0.28606, 0.333546, 0.423414, 0.499063, 0.644914, 0.773951", \
          "0.104329, 0.10928, 0.114109, 0.124626, 0.134631, 0.155735, 0.175095, 0.214274, 0.248781, 0.315784, 0.372685, 0.479757, 0.569021, 0.736696, 0.879912" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0231593, 0.0243362, 0.0255228, 0.0281691, 0.0307936, 0.0367268, 0.0426056, 0.0558808, 0.0691287, 0.09912, 0.129261, 0.197438, 0.26578, 0.42049, 0.574903", \
          "0.0230984, 0.0242755, 0.0254607, 0.0281029, 0.0307357, 0.0366779, 0.0425645, 0.0558538, 0.0690826, 0.0991672, 0.129223, 0.197429, 0.265754, 0.42047, 0.574886", \
          "0.022821, 0.0240276, 0.0252219, 0.0279222, 0.0305849, 0.0365652, 0.0424793, 0.055815, 0.0690828, 0.0991428, 0.129249, 0.197438, 0.265734, 0.420512, 0.57514", \
          "0.0240521, 0.0251514, 0.0262458, 0.0287752, 0.0312783, 0.0370122, 0.0427246, 0.0557843, 0.0689876, 0.0991328, 0.129258, 0.197422, 0.265796, 0.420504, 0.575179", \
          "0.0318881, 0.0329735, 0.0340912, 0.0365197, 0.0389265, 0.0442674, 0.049472, 0.0610271, 0.0730661, 0.101243, 0.130297, 0.1975, 0.26581, 0.420521, 0.575188", \
          "0.040994, 0.0422189, 0.043437, 0.0461108, 0.0487121, 0.0543669, 0.0598375, 0.0717081, 0.0831699, 0.108895, 0.136049, 0.200292, 0.266523, 0.420267, 0.575197", \
          "0.0495338, 0.0509402, 0.0522806, 0.0552802, 0.0581372, 0.0643424, 0.0701496, 0.0826356, 0.094441, 0.120208, 0.145463, 0.20639, 0.270476, 0.42106, 0.575204", \
          "0.0671058, 0.06883, 0.0704842, 0.0741651, 0.0776772, 0.0850881, 0.0919401, 0.106273, 0.119305, 0.146691, 0.172514, 0.228818, 0.287331, 0.429494, 0.578276", \
          "0.0829665, 0.0849831, 0.0869364, 0.0912184, 0.0952955, 0.103828, 0.111761, 0.127975, 0.14257, 0.172191, 0.199452, 0.257054, 0.312836, 0.446183, 0.588814", \
          "0.114983, 0.117612, 0.120101, 0.125585, 0.130837, 0.141732, 0.151701, 0.171888, 0.18979, 0.22502, 0.256175, 0.319055, 0.3771, 0.50328, 0.631547", \
          "0.143728, 0.146788, 0.14987, 0.156362, 0.162555, 0.17548, 0.187267, 0.21101, 0.231884, 0.272598, 0.307735, 0.377117, 0.439005, 0.568541, 0.693824" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        sdf_cond : "(!A1&!A2) | (!A1&A2) | (A1&!A2)";
        cell_rise ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0592279, 0.0617858, 0.064325, 0.0700131, 0.0756393, 0.0882069, 0.100604, 0.128349, 0.155846, 0.217764, 0.279449, 0.418755, 0.55797, 0.872971, 1.18779", \
          "0.0601436, 0.0627192, 0.0652667, 0.0710026, 0.076676, 0.0893524, 0.101861, 0.129812, 0.15746, 0.219604, 0.28142, 0.420892, 0.56019, 0.875266, 1.19013", \
          "0.0640781, 0.0666429, 0.0691898, 0.0749131, 0.0805873, 0.0932968, 0.105862, 0.133976, 0.161785, 0.224219, 0.286239, 0.425989, 0.565435, 0.880713, 1.19566", \
          "0.0760373, 0.0785431, 0.0810373, 0.0866682, 0.0922702, 0.10486, 0.117353, 0.145406, 0.173235, 0.235834, 0.298041, 0.438131, 0.57782, 0.893394, 1.2085", \
          "0.10677, 0.109197, 0.111468, 0.116776, 0.122179, 0.134491, 0.146791, 0.174534, 0.20216, 0.264524, 0.326674, 0.466873, 0.606741, 0.922648, 1.238", \
          "0.136825, 0.139958, 0.143011, 0.149684, 0.156017, 0.169415, 0.18164, 0.208942, 0.236356, 0.298399, 0.360342, 0.500328, 0.640154, 0.95615, 1.27161", \
          "0.161968, 0.165672, 0.169267, 0.177108, 0.184559, 0.200281, 0.214735, 0.24416, 0.271171, 0.332915, 0.394656, 0.53436, 0.674045, 0.989963, 1.30544", \
          "0.209185, 0.213916, 0.218522, 0.228578, 0.238125, 0.258253, 0.276706, 0.314105, 0.347153, 0.412044, 0.473338, 0.612401, 0.751694, 1.06718, 1.38253", \
          "0.248986, 0.254547, 0.259985, 0.271773, 0.283037, 0.306777, 0.328561, 0.372656, 0.411578, 0.487611, 0.552901, 0.691271, 0.83016, 1.14508, 1.46017", \
          "0.325647, 0.332613, 0.339435, 0.354287, 0.368483, 0.398619, 0.426361, 0.482718, 0.532564, 0.629688, 0.71268, 0.870452, 1.00909, 1.3227, 1.63698", \
          "0.392961, 0.400957, 0.408762, 0.425914, 0.442326, 0.477288, 0.5096, 0.575624, 0.63422, 0.748755, 0.846595, 1.03202, 1.18771, 1.50177, 1.81519" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0552847, 0.0585834, 0.0618792, 0.0693256, 0.0767424, 0.0934758, 0.110138, 0.147741, 0.185232, 0.270046, 0.354774, 0.546345, 0.737954, 1.17152, 1.60498", \
          "0.0552319, 0.0585466, 0.0618453, 0.0692974, 0.0767228, 0.0934636, 0.110128, 0.147735, 0.185233, 0.270058, 0.354772, 0.546363, 0.737959, 1.17157, 1.60496", \
          "0.0551038, 0.0584181, 0.0617408, 0.069219, 0.0766645, 0.0934334, 0.110112, 0.147736, 0.185233, 0.270057, 0.354749, 0.546368, 0.737925, 1.17148, 1.60494", \
          "0.0544621, 0.0578561, 0.0612367, 0.0688153, 0.0763503, 0.0932652, 0.110018, 0.147722, 0.185234, 0.270064, 0.35478, 0.546367, 0.737948, 1.17155, 1.60499", \
          "0.0608743, 0.0636778, 0.0665014, 0.0729959, 0.0795771, 0.0948668, 0.110565, 0.147209, 0.185058, 0.27006, 0.354785, 0.546379, 0.737972, 1.17154, 1.6049", \
          "0.0753565, 0.0785109, 0.0813051, 0.0867311, 0.0923918, 0.105725, 0.119583, 0.152623, 0.187273, 0.269732, 0.354762, 0.546378, 0.73796, 1.17157, 1.60501", \
          "0.0866786, 0.0900754, 0.0934046, 0.100608, 0.107487, 0.121125, 0.133615, 0.163646, 0.195643, 0.273047, 0.354865, 0.546379, 0.737985, 1.17151, 1.60499", \
          "0.110385, 0.114493, 0.118427, 0.126996, 0.13507, 0.151967, 0.167366, 0.198672, 0.22626, 0.294262, 0.368083, 0.547896, 0.737999, 1.17156, 1.60501", \
          "0.130924, 0.135682, 0.140354, 0.150289, 0.159589, 0.178916, 0.196345, 0.231621, 0.262934, 0.326178, 0.393455, 0.560833, 0.741212, 1.17158, 1.60503", \
          "0.16921, 0.175378, 0.181277, 0.194016, 0.205899, 0.230491, 0.252504, 0.296149, 0.334093, 0.408305, 0.472797, 0.61836, 0.779628, 1.1789, 1.60511", \
          "0.201021, 0.208243, 0.215198, 0.23018, 0.244262, 0.273338, 0.299392, 0.350889, 0.395304, 0.48066, 0.553825, 0.697266, 0.84364, 1.21362, 1.61646" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0116476, 0.0122158, 0.0127769, 0.0140252, 0.0152529, 0.0179874, 0.0206878, 0.0267448, 0.0327685, 0.0463744, 0.0599581, 0.0906764, 0.121392, 0.190928, 0.260436", \
          "0.013854, 0.0144373, 0.0150118, 0.0162947, 0.01755, 0.0203321, 0.0230616, 0.0291653, 0.0352132, 0.0488555, 0.0624527, 0.0931891, 0.123918, 0.193458, 0.262971", \
          "0.0187824, 0.0194885, 0.0201618, 0.0215643, 0.0228301, 0.0256481, 0.0284117, 0.0345662, 0.040652, 0.0543358, 0.0679563, 0.098722, 0.129463, 0.199026, 0.268547", \
          "0.0253182, 0.0264325, 0.0274932, 0.0297388, 0.0318021, 0.0359684, 0.0396387, 0.0467622, 0.0529129, 0.0666221, 0.0802532, 0.111038, 0.141792, 0.211369, 0.280901", \
          "0.0321843, 0.0339388, 0.0356153, 0.0391708, 0.0424327, 0.0490419, 0.0548416, 0.0660614, 0.0755487, 0.093395, 0.108252, 0.13896, 0.169676, 0.239182, 0.308691", \
          "0.0351917, 0.0374963, 0.0396941, 0.0443503, 0.0486399, 0.0573295, 0.0649619, 0.0797278, 0.0922005, 0.115558, 0.134869, 0.170575, 0.20134, 0.270699, 0.340147", \
          "0.0358799, 0.038636, 0.0412707, 0.0468631, 0.0519989, 0.0624128, 0.0715757, 0.089305, 0.104284, 0.132305, 0.155409, 0.197964, 0.232854, 0.302413, 0.371777", \
          "0.0329261, 0.0365496, 0.0400037, 0.0473213, 0.0540643, 0.0677284, 0.0797452, 0.103026, 0.122702, 0.159509, 0.1898, 0.245374, 0.290704, 0.373689, 0.443535", \
          "0.0264151, 0.030762, 0.0348978, 0.0436759, 0.0517459, 0.068121, 0.0825351, 0.110449, 0.134051, 0.178211, 0.214549, 0.281109, 0.335257, 0.434032, 0.51437", \
          "0.0049608, 0.0105707, 0.0159837, 0.0274053, 0.0379854, 0.0594068, 0.0782909, 0.114893, 0.145865, 0.203841, 0.251549, 0.338859, 0.409737, 0.53849, 0.642695", \
          "-0.021746, -0.015078, -0.008644, 0.004941, 0.017536, 0.043103, 0.065656, 0.109509, 0.146633, 0.216158, 0.273407, 0.378164, 0.463135, 0.617245, 0.741673" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.2121, 0.294, 0.4791, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002564, 0.004185, 0.005805, 0.009473, 0.01314, 0.02145, 0.02976, 0.04857, 0.06739, 0.11, 0.1526");
          values ( \
          "0.0103159, 0.0111296, 0.0119289, 0.013723, 0.015471, 0.0192976, 0.0229892, 0.0311124, 0.0390881, 0.0569949, 0.0748353, 0.115248, 0.155696, 0.247298, 0.338845", \
          "0.0103281, 0.0111286, 0.0119284, 0.0137255, 0.0154745, 0.0193015, 0.0229931, 0.0311169, 0.0390898, 0.0569897, 0.0748409, 0.115228, 0.155687, 0.247321, 0.338925", \
          "0.0122256, 0.0128207, 0.0134391, 0.0149074, 0.0163883, 0.0197975, 0.0232083, 0.0311212, 0.0390911, 0.0570022, 0.0748363, 0.115234, 0.155707, 0.247299, 0.338909", \
          "0.0209179, 0.0213993, 0.0218771, 0.0229525, 0.02404, 0.0262807, 0.0286631, 0.0348111, 0.0414459, 0.0576785, 0.0748715, 0.115303, 0.155744, 0.247248, 0.338743", \
          "0.0358795, 0.036505, 0.0371266, 0.0385274, 0.0399059, 0.0429426, 0.0458257, 0.051935, 0.0575391, 0.0696265, 0.0833373, 0.118331, 0.156374, 0.247306, 0.338631", \
          "0.0497206, 0.0504847, 0.0512371, 0.0529556, 0.0546563, 0.0583518, 0.0618756, 0.0692949, 0.0760648, 0.0897253, 0.101686, 0.131127, 0.164739, 0.248752, 0.338637", \
          "0.0619171, 0.0628061, 0.0637016, 0.0656768, 0.0676537, 0.0719424, 0.076057, 0.0846314, 0.0924079, 0.108046, 0.121784, 0.149133, 0.179024, 0.256174, 0.341112", \
          "0.0862112, 0.0873248, 0.0884369, 0.0909362, 0.0934308, 0.0988879, 0.104055, 0.114863, 0.124654, 0.144213, 0.161274, 0.194269, 0.222681, 0.287414, 0.361818", \
          "0.107827, 0.109083, 0.110387, 0.113322, 0.116227, 0.122626, 0.128759, 0.14149, 0.15303, 0.175869, 0.19578, 0.234037, 0.266809, 0.329646, 0.395886", \
          "0.151238, 0.152811, 0.154458, 0.158166, 0.16187, 0.170039, 0.17785, 0.194251, 0.209025, 0.238267, 0.263618, 0.31196, 0.352916, 0.430409, 0.495892", \
          "0.190123, 0.192055, 0.193979, 0.198334, 0.202655, 0.212315, 0.2216, 0.241011, 0.258571, 0.293271, 0.323142, 0.380143, 0.427983, 0.518403, 0.594213" \
          );
        }
      }
    }
  }
}
