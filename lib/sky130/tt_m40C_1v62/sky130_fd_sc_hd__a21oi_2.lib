/* grazespan_sky130_fd_sc_hd__a21oi_2_tt_m40C_1v62: written by `graze liberty sky130 tt_m40C_1v62 sky130_fd_sc_hd__a21oi_2`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__a21oi_2_tt_m40C_1v62") {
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
  lu_table_template ("sky130_fd_sc_hd__a21oi_2_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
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
      capacitance : 0.0044084;
      rise_capacitance : 0.00438854;
      fall_capacitance : 0.00442825;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.00474478;
      rise_capacitance : 0.00473425;
      fall_capacitance : 0.00475531;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.00458418;
      rise_capacitance : 0.00458446;
      fall_capacitance : 0.0045839;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0901444, 0.0941083, 0.0980295, 0.106782, 0.115394, 0.134616, 0.153605, 0.196199, 0.238544, 0.334089, 0.429325, 0.860323, 1.83545", \
          "0.0915212, 0.0955545, 0.0995483, 0.108471, 0.117247, 0.136797, 0.156041, 0.199018, 0.241602, 0.337459, 0.432863, 0.864138, 1.8394", \
          "0.0969866, 0.100975, 0.104939, 0.113845, 0.122655, 0.142362, 0.161804, 0.205207, 0.248125, 0.344477, 0.440169, 0.871965, 1.84752", \
          "0.113341, 0.117214, 0.121071, 0.129773, 0.13842, 0.157887, 0.177225, 0.220674, 0.263792, 0.360624, 0.456702, 0.889391, 1.8655", \
          "0.153173, 0.156966, 0.160743, 0.169269, 0.177747, 0.196883, 0.215947, 0.258966, 0.301847, 0.398565, 0.494795, 0.928427, 1.90545", \
          "0.238257, 0.242459, 0.24655, 0.255388, 0.263936, 0.282959, 0.301849, 0.344478, 0.387033, 0.483235, 0.579162, 1.01273, 1.99074", \
          "0.400557, 0.406366, 0.412009, 0.424271, 0.435917, 0.46064, 0.483675, 0.531734, 0.575848, 0.671967, 0.767702, 1.20061, 2.17878", \
          "0.56053, 0.568199, 0.575627, 0.591614, 0.606599, 0.637904, 0.666431, 0.724465, 0.776707, 0.882933, 0.979831, 1.41297, 2.39109", \
          "0.706445, 0.715913, 0.725046, 0.744649, 0.76292, 0.800743, 0.834821, 0.902898, 0.962946, 1.08245, 1.1888, 1.62533, 2.60352" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.054854, 0.0596822, 0.0645215, 0.0754648, 0.0863963, 0.111123, 0.13584, 0.191713, 0.247553, 0.373903, 0.50006, 1.07144, 2.36478", \
          "0.0548902, 0.0597163, 0.0645447, 0.0754838, 0.0864007, 0.111133, 0.135841, 0.191711, 0.247547, 0.373904, 0.500067, 1.07147, 2.3648", \
          "0.0549456, 0.0597657, 0.0645781, 0.0755094, 0.0864213, 0.111139, 0.135842, 0.191717, 0.247555, 0.373918, 0.500068, 1.07146, 2.36479", \
          "0.0550036, 0.059819, 0.064625, 0.0755482, 0.0864493, 0.111144, 0.135851, 0.19172, 0.247556, 0.373917, 0.500071, 1.07146, 2.36481", \
          "0.0551493, 0.0599413, 0.064729, 0.0756243, 0.0865063, 0.111184, 0.135868, 0.191724, 0.247563, 0.373927, 0.500065, 1.07147, 2.36481", \
          "0.0618029, 0.0661485, 0.0704773, 0.0804148, 0.0905064, 0.113685, 0.137234, 0.191938, 0.247606, 0.37393, 0.500075, 1.07149, 2.36481", \
          "0.0876217, 0.0926527, 0.0975409, 0.108416, 0.118901, 0.141677, 0.163195, 0.211097, 0.261128, 0.379217, 0.50133, 1.07151, 2.36483", \
          "0.116428, 0.122306, 0.127947, 0.140307, 0.152053, 0.177098, 0.200547, 0.250371, 0.297328, 0.404992, 0.518902, 1.0716, 2.36487", \
          "0.1448, 0.151465, 0.157854, 0.171718, 0.184754, 0.21217, 0.23745, 0.290154, 0.339208, 0.443791, 0.549952, 1.0792, 2.36489" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0225216, 0.0236515, 0.0247619, 0.0272154, 0.0295954, 0.0348127, 0.0398614, 0.050928, 0.0617109, 0.0856329, 0.109198, 0.214817, 0.452494", \
          "0.0249387, 0.0260653, 0.0271705, 0.0296153, 0.0319914, 0.0372003, 0.0422445, 0.0533025, 0.0640836, 0.0880046, 0.111572, 0.217194, 0.454877", \
          "0.0307348, 0.0318339, 0.0329175, 0.0353294, 0.0376777, 0.0428567, 0.0478783, 0.0589268, 0.0696998, 0.0936223, 0.117194, 0.222824, 0.460501", \
          "0.0445103, 0.04562, 0.0467024, 0.048986, 0.0511867, 0.0561502, 0.0610563, 0.0719882, 0.0827308, 0.106641, 0.130217, 0.235849, 0.473536", \
          "0.0675359, 0.0691746, 0.0707563, 0.0741583, 0.0773573, 0.0840213, 0.0900832, 0.102218, 0.112965, 0.136573, 0.16008, 0.265675, 0.503347", \
          "0.101179, 0.10367, 0.106084, 0.111296, 0.116188, 0.126363, 0.135581, 0.154021, 0.170147, 0.201399, 0.228028, 0.333564, 0.571028", \
          "0.146944, 0.150878, 0.154693, 0.162887, 0.170593, 0.186627, 0.201101, 0.229982, 0.255066, 0.303322, 0.344046, 0.48465, 0.724876", \
          "0.178019, 0.183307, 0.188383, 0.199407, 0.209712, 0.231098, 0.250437, 0.28878, 0.321991, 0.385476, 0.438722, 0.620692, 0.900289", \
          "0.197609, 0.204073, 0.210354, 0.22389, 0.236525, 0.262735, 0.286378, 0.333133, 0.373438, 0.450237, 0.514361, 0.731908, 1.06228" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0201346, 0.0213197, 0.022512, 0.0251772, 0.027819, 0.0337484, 0.0396403, 0.0528936, 0.0661894, 0.0962537, 0.12637, 0.263496, 0.574042", \
          "0.0199199, 0.0211431, 0.0223227, 0.0250052, 0.0276765, 0.0336283, 0.0395346, 0.0528508, 0.0661306, 0.0962318, 0.126398, 0.263391, 0.574289", \
          "0.0192578, 0.0205342, 0.0217801, 0.024565, 0.0272787, 0.0333584, 0.0393316, 0.0527297, 0.0660579, 0.0961763, 0.126392, 0.263378, 0.574378", \
          "0.0213872, 0.0223743, 0.0234028, 0.025734, 0.0281041, 0.0336207, 0.0392579, 0.0523808, 0.065775, 0.0961466, 0.126365, 0.2635, 0.574135", \
          "0.0310098, 0.0322936, 0.0335373, 0.0362345, 0.0387407, 0.0440248, 0.048785, 0.0592891, 0.0705446, 0.0978726, 0.126689, 0.263407, 0.574159", \
          "0.0488844, 0.0508038, 0.0526096, 0.0564824, 0.0601038, 0.0675398, 0.0742611, 0.0876376, 0.0994736, 0.122868, 0.145866, 0.266653, 0.574264", \
          "0.0820058, 0.0849686, 0.0878211, 0.0938419, 0.0993685, 0.110677, 0.120646, 0.140233, 0.157055, 0.189354, 0.216998, 0.319905, 0.585606", \
          "0.114636, 0.11863, 0.122419, 0.13043, 0.137734, 0.152524, 0.165509, 0.190625, 0.211991, 0.252443, 0.286437, 0.406541, 0.638456", \
          "0.145078, 0.149951, 0.154551, 0.164286, 0.173222, 0.191007, 0.206591, 0.236522, 0.261715, 0.309059, 0.348536, 0.48595, 0.715787" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.11952, 0.123298, 0.127058, 0.13554, 0.143961, 0.162927, 0.18179, 0.224288, 0.266637, 0.362282, 0.45763, 0.888977, 1.86447", \
          "0.121668, 0.125486, 0.12928, 0.137832, 0.146321, 0.1654, 0.184346, 0.226972, 0.269399, 0.365144, 0.460548, 0.891988, 1.86752", \
          "0.127985, 0.131824, 0.135655, 0.144281, 0.15283, 0.172048, 0.19111, 0.233943, 0.27652, 0.372471, 0.467999, 0.899655, 1.87531", \
          "0.144747, 0.148576, 0.15239, 0.160993, 0.169538, 0.188767, 0.207864, 0.250821, 0.293527, 0.389738, 0.485436, 0.917484, 1.89338", \
          "0.18479, 0.188599, 0.192392, 0.200939, 0.209439, 0.22859, 0.24763, 0.290503, 0.333181, 0.429437, 0.525273, 0.957795, 1.93411", \
          "0.271588, 0.275391, 0.279183, 0.287704, 0.296171, 0.315244, 0.334219, 0.376966, 0.419547, 0.515655, 0.611389, 1.04403, 2.02082", \
          "0.44671, 0.451617, 0.456437, 0.4671, 0.477415, 0.499768, 0.521047, 0.566304, 0.609064, 0.705235, 0.800983, 1.23355, 2.21065", \
          "0.620868, 0.627058, 0.633108, 0.646374, 0.659118, 0.686404, 0.712012, 0.765615, 0.815033, 0.917401, 1.01355, 1.44656, 2.42401", \
          "0.780648, 0.788087, 0.795386, 0.811256, 0.826438, 0.858699, 0.888654, 0.950458, 1.00657, 1.12089, 1.22431, 1.65925, 2.63697" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0739803, 0.0788984, 0.0838059, 0.0949099, 0.105962, 0.130911, 0.155791, 0.211962, 0.268009, 0.394707, 0.521093, 1.09311, 2.38702", \
          "0.0739796, 0.0789066, 0.0838105, 0.0949138, 0.105958, 0.130912, 0.155799, 0.211964, 0.268011, 0.394714, 0.521088, 1.09311, 2.38701", \
          "0.0739946, 0.0789108, 0.0838241, 0.0949178, 0.105969, 0.130923, 0.155801, 0.211956, 0.268004, 0.39471, 0.521095, 1.0931, 2.38696", \
          "0.0740132, 0.0789251, 0.0838341, 0.0949215, 0.105965, 0.130918, 0.155805, 0.211969, 0.268015, 0.394713, 0.521086, 1.09311, 2.38698", \
          "0.074044, 0.0789592, 0.0838523, 0.0949454, 0.105988, 0.130925, 0.1558, 0.211974, 0.268021, 0.394704, 0.521105, 1.09311, 2.38703", \
          "0.0767938, 0.0814428, 0.0861154, 0.0967062, 0.10731, 0.131485, 0.156065, 0.212021, 0.268025, 0.394727, 0.521112, 1.09313, 2.387", \
          "0.101092, 0.105976, 0.110794, 0.121417, 0.131706, 0.15404, 0.175735, 0.225958, 0.277602, 0.397978, 0.521504, 1.09317, 2.38707", \
          "0.129688, 0.135215, 0.140564, 0.152426, 0.163762, 0.188375, 0.211669, 0.261637, 0.309061, 0.420219, 0.536254, 1.0932, 2.38702", \
          "0.158172, 0.164316, 0.170324, 0.183332, 0.195817, 0.222404, 0.247406, 0.300132, 0.349558, 0.455533, 0.564524, 1.09919, 2.38712" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.027045, 0.0281713, 0.0292777, 0.0317222, 0.0340979, 0.0393048, 0.0443457, 0.0554053, 0.0661842, 0.0901023, 0.113669, 0.219285, 0.456963", \
          "0.0297655, 0.0308903, 0.0319949, 0.0344381, 0.0368112, 0.042016, 0.047054, 0.0581083, 0.0688844, 0.0927979, 0.116367, 0.221987, 0.459665", \
          "0.0355884, 0.0367065, 0.0378047, 0.0402376, 0.0426032, 0.0477954, 0.0528299, 0.0638788, 0.0746523, 0.0985706, 0.122138, 0.227756, 0.465445", \
          "0.0481405, 0.0492566, 0.0503349, 0.0527075, 0.055023, 0.0601504, 0.0651541, 0.0761845, 0.0869618, 0.11089, 0.134468, 0.240106, 0.477796", \
          "0.0713979, 0.0728098, 0.0741844, 0.077148, 0.0799723, 0.0859763, 0.091594, 0.103405, 0.114398, 0.138431, 0.162106, 0.267903, 0.505667", \
          "0.109414, 0.111493, 0.113507, 0.117849, 0.121941, 0.130519, 0.138369, 0.154237, 0.168419, 0.197028, 0.222903, 0.330163, 0.568403", \
          "0.166442, 0.169715, 0.172915, 0.179764, 0.186236, 0.199755, 0.212021, 0.236633, 0.258166, 0.299864, 0.335473, 0.465111, 0.708869", \
          "0.210343, 0.214778, 0.21904, 0.228318, 0.237076, 0.255263, 0.271786, 0.304684, 0.333319, 0.388305, 0.434589, 0.595299, 0.865071", \
          "0.24253, 0.248005, 0.253317, 0.264808, 0.275592, 0.298053, 0.318388, 0.358852, 0.393846, 0.460743, 0.516656, 0.70747, 1.0104" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0199827, 0.0211742, 0.0223805, 0.0250475, 0.0277084, 0.0336587, 0.0395699, 0.052877, 0.0661575, 0.0962316, 0.12637, 0.263399, 0.574032", \
          "0.0198956, 0.0210998, 0.0223014, 0.0249869, 0.0276304, 0.0335984, 0.0395119, 0.0528128, 0.0661214, 0.0962419, 0.126364, 0.263504, 0.574056", \
          "0.0196918, 0.0209119, 0.0221114, 0.024823, 0.0275002, 0.0334919, 0.0394236, 0.0527669, 0.0660591, 0.0962183, 0.126402, 0.26345, 0.574273", \
          "0.0204571, 0.0215739, 0.0226931, 0.0252273, 0.0277538, 0.0335549, 0.0393524, 0.0525952, 0.0659655, 0.0961754, 0.126346, 0.263355, 0.574115", \
          "0.0267071, 0.0278331, 0.0289423, 0.0313969, 0.0338086, 0.0391575, 0.0442989, 0.056178, 0.0684913, 0.0971884, 0.126671, 0.26339, 0.574069", \
          "0.0409763, 0.0424047, 0.0437914, 0.0468171, 0.0497342, 0.0559881, 0.0618606, 0.0742532, 0.0860969, 0.111751, 0.137678, 0.265676, 0.574164", \
          "0.0685614, 0.0706913, 0.0727433, 0.0771873, 0.0814354, 0.0902071, 0.098186, 0.114383, 0.128791, 0.158031, 0.184695, 0.297833, 0.581539", \
          "0.096006, 0.09879, 0.101532, 0.107321, 0.112802, 0.124075, 0.134305, 0.15454, 0.172227, 0.206735, 0.236885, 0.355164, 0.613795", \
          "0.12179, 0.125125, 0.128445, 0.135492, 0.141935, 0.155513, 0.167636, 0.191436, 0.212022, 0.251533, 0.285353, 0.411742, 0.663637" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0895026, 0.0934091, 0.0972877, 0.10601, 0.114635, 0.133964, 0.15309, 0.195977, 0.238561, 0.334501, 0.430004, 0.861606, 1.83722", \
          "0.0904505, 0.0943748, 0.0982774, 0.107056, 0.115744, 0.135222, 0.154488, 0.197634, 0.24041, 0.33663, 0.432302, 0.864211, 1.84", \
          "0.0949777, 0.0988905, 0.102796, 0.111577, 0.120274, 0.139805, 0.159156, 0.202526, 0.245519, 0.34212, 0.438053, 0.870508, 1.84663", \
          "0.109301, 0.113169, 0.117024, 0.125713, 0.134338, 0.15374, 0.17301, 0.216339, 0.259384, 0.356228, 0.452417, 0.885641, 1.86238", \
          "0.145732, 0.149554, 0.153362, 0.16196, 0.170498, 0.189734, 0.208859, 0.251903, 0.29475, 0.391404, 0.487588, 0.921304, 1.89885", \
          "0.231165, 0.235193, 0.239096, 0.247505, 0.255653, 0.274551, 0.293494, 0.336232, 0.378839, 0.475053, 0.570938, 1.00428, 1.98229", \
          "0.393817, 0.400097, 0.406221, 0.419422, 0.431912, 0.458101, 0.481973, 0.530057, 0.572651, 0.668124, 0.763543, 1.19572, 2.17309", \
          "0.548531, 0.556862, 0.564983, 0.582541, 0.599044, 0.633538, 0.664851, 0.727523, 0.782282, 0.888218, 0.983027, 1.41394, 2.39033", \
          "0.687702, 0.697896, 0.707776, 0.729071, 0.749109, 0.790904, 0.828752, 0.90418, 0.969725, 1.09584, 1.20254, 1.63313, 2.60849" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.073919, 0.07885, 0.0837698, 0.0948802, 0.10594, 0.130905, 0.15579, 0.211962, 0.268007, 0.394713, 0.521098, 1.09309, 2.38698", \
          "0.0739052, 0.0788304, 0.0837555, 0.0948736, 0.105936, 0.130908, 0.155795, 0.211964, 0.268011, 0.394705, 0.521099, 1.09311, 2.38697", \
          "0.0738647, 0.0788038, 0.0837283, 0.0948569, 0.105922, 0.130905, 0.155789, 0.211956, 0.268003, 0.3947, 0.521093, 1.09311, 2.38702", \
          "0.07375, 0.0787047, 0.0836484, 0.0947967, 0.105888, 0.130886, 0.155783, 0.211966, 0.268014, 0.394718, 0.521092, 1.0931, 2.38701", \
          "0.0728052, 0.0777662, 0.0828664, 0.0942523, 0.105494, 0.130714, 0.15571, 0.211957, 0.26802, 0.394717, 0.521104, 1.09312, 2.38698", \
          "0.0862784, 0.0902218, 0.0942769, 0.103578, 0.113095, 0.135266, 0.158146, 0.211895, 0.267713, 0.394738, 0.521119, 1.09313, 2.38704", \
          "0.134939, 0.139904, 0.144785, 0.155145, 0.164967, 0.185445, 0.203684, 0.245522, 0.291135, 0.403212, 0.522789, 1.09316, 2.38704", \
          "0.1835, 0.189731, 0.19569, 0.208558, 0.220449, 0.245098, 0.267342, 0.312113, 0.351605, 0.446185, 0.551702, 1.09305, 2.38712", \
          "0.228088, 0.235411, 0.242543, 0.257568, 0.271483, 0.299974, 0.325516, 0.376199, 0.420661, 0.509419, 0.602438, 1.10412, 2.38713" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.0116412, 0.0122036, 0.0127621, 0.0140087, 0.0152389, 0.0179954, 0.0207286, 0.0268861, 0.0330282, 0.0469059, 0.0607518, 0.123445, 0.265338", \
          "0.0142529, 0.0148339, 0.0154056, 0.0166787, 0.0179291, 0.0207162, 0.0234732, 0.0296545, 0.0358074, 0.0497042, 0.063558, 0.126264, 0.26816", \
          "0.0202296, 0.0208965, 0.0215098, 0.0228045, 0.0240725, 0.0268936, 0.0296677, 0.0358887, 0.0420642, 0.055977, 0.0698469, 0.13258, 0.274483", \
          "0.0298497, 0.030917, 0.0319298, 0.0340601, 0.0360032, 0.0399139, 0.0433485, 0.0499981, 0.0561811, 0.070106, 0.0839829, 0.146717, 0.288631", \
          "0.0439149, 0.0456342, 0.0472683, 0.0507033, 0.0538357, 0.0601258, 0.065615, 0.0761711, 0.0850852, 0.101861, 0.11602, 0.178646, 0.32048", \
          "0.0632534, 0.0660807, 0.0687566, 0.0743718, 0.0794776, 0.0896984, 0.0985845, 0.115581, 0.129822, 0.156303, 0.178065, 0.251156, 0.392556", \
          "0.0853666, 0.0902314, 0.0948133, 0.104373, 0.112997, 0.130101, 0.144833, 0.172732, 0.1959, 0.23854, 0.273211, 0.387571, 0.556686", \
          "0.0945635, 0.101478, 0.107971, 0.12146, 0.133567, 0.157404, 0.177768, 0.21598, 0.247416, 0.304804, 0.351121, 0.502265, 0.722677", \
          "0.09455, 0.103368, 0.111673, 0.128825, 0.144174, 0.174258, 0.199808, 0.247431, 0.286336, 0.356852, 0.413389, 0.596443, 0.860786" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__a21oi_2_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.000816, 0.001132, 0.001848, 0.002563, 0.004183, 0.005803, 0.009471, 0.01314, 0.02145, 0.02975, 0.06736, 0.1525");
          values ( \
          "0.00929355, 0.0100687, 0.010848, 0.0125908, 0.0143387, 0.0182435, 0.0221081, 0.0306009, 0.0388404, 0.0571349, 0.0752544, 0.157157, 0.342673", \
          "0.00930368, 0.0100794, 0.0108495, 0.012603, 0.0143403, 0.0182483, 0.0221095, 0.0306041, 0.0388442, 0.0571365, 0.0752534, 0.157223, 0.342684", \
          "0.0106039, 0.0112248, 0.0118445, 0.0133414, 0.0148942, 0.0184967, 0.0221823, 0.0306104, 0.0388454, 0.0571357, 0.0752543, 0.157229, 0.342669", \
          "0.0179256, 0.0184256, 0.0189166, 0.0200428, 0.0211429, 0.0234848, 0.0262868, 0.0331583, 0.0403235, 0.0573593, 0.0752564, 0.157215, 0.342691", \
          "0.0324486, 0.0330279, 0.0336169, 0.0349502, 0.0362969, 0.0392736, 0.0421256, 0.0480875, 0.053421, 0.0664048, 0.0810869, 0.157355, 0.342678", \
          "0.0580401, 0.0587895, 0.0595506, 0.061284, 0.0630781, 0.0670397, 0.0708602, 0.0789853, 0.0864089, 0.101288, 0.114229, 0.173577, 0.343333", \
          "0.107337, 0.108127, 0.109004, 0.111135, 0.113355, 0.118525, 0.123732, 0.134948, 0.145362, 0.166442, 0.184833, 0.251227, 0.383225", \
          "0.158129, 0.158838, 0.159705, 0.161933, 0.164384, 0.170305, 0.176354, 0.189813, 0.202465, 0.228409, 0.251364, 0.33391, 0.466714", \
          "0.206346, 0.207016, 0.207782, 0.210058, 0.212523, 0.21893, 0.225627, 0.240728, 0.255054, 0.284865, 0.311248, 0.406848, 0.560611" \
          );
        }
      }
    }
  }
}
