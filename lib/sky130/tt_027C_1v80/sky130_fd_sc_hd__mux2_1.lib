/* grazespan_sky130_fd_sc_hd__mux2_1_tt_027C_1v80: written by `graze liberty sky130 tt_027C_1v80 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_027C_1v80") {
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
  lu_table_template ("sky130_fd_sc_hd__mux2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
    index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
  }
  cell ("sky130_fd_sc_hd__mux2_1") {
    area : 11.260800000;
    cell_footprint : "sky130_fd_sc_hd__mux2";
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
    pin ("A0") {
      direction : input;
      capacitance : 0.00180085;
      rise_capacitance : 0.00180057;
      fall_capacitance : 0.00180113;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00218666;
      rise_capacitance : 0.00218674;
      fall_capacitance : 0.00218659;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.0041174;
      rise_capacitance : 0.00411986;
      fall_capacitance : 0.00411495;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S";
        sdf_cond : "!S";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0909715, 0.0939206, 0.0967326, 0.10254, 0.108289, 0.130601, 0.173738, 0.262112, 0.450859, 0.857229", \
          "0.0932159, 0.096164, 0.0989744, 0.104768, 0.110516, 0.132828, 0.175978, 0.264352, 0.453104, 0.85947", \
          "0.098233, 0.101179, 0.103992, 0.109755, 0.115504, 0.137808, 0.180952, 0.269354, 0.458103, 0.864463", \
          "0.109505, 0.112456, 0.115269, 0.121001, 0.1267, 0.148946, 0.192042, 0.280486, 0.469297, 0.875695", \
          "0.134966, 0.137897, 0.140692, 0.146391, 0.151762, 0.17384, 0.21687, 0.305319, 0.494292, 0.90083", \
          "0.176141, 0.179281, 0.182245, 0.188235, 0.193843, 0.215842, 0.259601, 0.348217, 0.53721, 0.943882", \
          "0.20491, 0.20832, 0.211507, 0.217883, 0.223755, 0.246132, 0.290411, 0.379605, 0.568863, 0.975566", \
          "0.224153, 0.22788, 0.231324, 0.238166, 0.244356, 0.267432, 0.312359, 0.401524, 0.591239, 0.997964", \
          "0.257797, 0.262755, 0.26734, 0.276228, 0.284079, 0.311586, 0.360578, 0.451045, 0.63993, 1.04721" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0310044, 0.033778, 0.0365105, 0.0423173, 0.0480687, 0.0726715, 0.127342, 0.249533, 0.518335, 1.09953", \
          "0.0310551, 0.0338043, 0.0364967, 0.0423626, 0.0480804, 0.0726831, 0.127351, 0.249538, 0.518316, 1.09958", \
          "0.0310202, 0.0338132, 0.0365064, 0.0423525, 0.0480725, 0.0726918, 0.127323, 0.249515, 0.518322, 1.09957", \
          "0.0310508, 0.0338324, 0.0365217, 0.0423302, 0.0481013, 0.0727168, 0.127359, 0.249534, 0.518343, 1.09952", \
          "0.0315114, 0.0342775, 0.0369578, 0.0427913, 0.0485007, 0.0730147, 0.127479, 0.249572, 0.518341, 1.09958", \
          "0.0364721, 0.0390283, 0.0415596, 0.0470139, 0.0524506, 0.0762964, 0.129545, 0.250275, 0.518312, 1.09957", \
          "0.0422646, 0.0447167, 0.0471075, 0.0522141, 0.0572902, 0.0799637, 0.131798, 0.251795, 0.519029, 1.09958", \
          "0.0477423, 0.0501563, 0.0525257, 0.0574751, 0.0623629, 0.0839223, 0.134113, 0.252874, 0.519701, 1.09995", \
          "0.066384, 0.069496, 0.072368, 0.077819, 0.08295, 0.103004, 0.147341, 0.257827, 0.520936, 1.10167" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.263288, 0.267197, 0.270838, 0.277952, 0.284338, 0.306955, 0.343592, 0.403448, 0.507788, 0.708519", \
          "0.264845, 0.268745, 0.272377, 0.279509, 0.285898, 0.308525, 0.34517, 0.405035, 0.509379, 0.710087", \
          "0.268321, 0.272241, 0.275861, 0.282967, 0.28937, 0.31201, 0.348651, 0.408531, 0.512879, 0.71358", \
          "0.278117, 0.282014, 0.285637, 0.292744, 0.299143, 0.32176, 0.358408, 0.418287, 0.52265, 0.72337", \
          "0.305424, 0.309323, 0.312939, 0.320045, 0.326426, 0.349032, 0.385621, 0.445419, 0.549751, 0.750501", \
          "0.374414, 0.378308, 0.381931, 0.389031, 0.395424, 0.417986, 0.454556, 0.514351, 0.618616, 0.819426", \
          "0.455178, 0.459048, 0.462662, 0.46976, 0.476132, 0.498644, 0.53521, 0.595055, 0.699427, 0.90011", \
          "0.533221, 0.5373, 0.541095, 0.548436, 0.555033, 0.577992, 0.614935, 0.674996, 0.779523, 0.98021", \
          "0.807754, 0.812851, 0.817614, 0.826887, 0.835163, 0.863618, 0.907008, 0.973207, 1.08265, 1.28656" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0454286, 0.0477012, 0.0498087, 0.0544786, 0.0592813, 0.0775768, 0.108419, 0.161987, 0.269261, 0.507029", \
          "0.0454153, 0.0476884, 0.0498061, 0.0544735, 0.0592792, 0.0776029, 0.108387, 0.161951, 0.269259, 0.506966", \
          "0.0453996, 0.0476878, 0.0497908, 0.0545036, 0.0592958, 0.0776021, 0.108398, 0.161981, 0.269292, 0.506951", \
          "0.045446, 0.0476996, 0.0498158, 0.0545008, 0.0592987, 0.0776014, 0.10844, 0.161966, 0.269354, 0.507054", \
          "0.0454499, 0.047723, 0.0498382, 0.05452, 0.0593267, 0.0776065, 0.108439, 0.162044, 0.269377, 0.507058", \
          "0.0454585, 0.0477779, 0.0498979, 0.0546024, 0.0593924, 0.0777281, 0.108604, 0.162137, 0.269454, 0.507143", \
          "0.0456727, 0.0482024, 0.0505886, 0.055593, 0.0603712, 0.078536, 0.109255, 0.162708, 0.269777, 0.507284", \
          "0.051102, 0.05368, 0.056135, 0.061115, 0.065757, 0.083466, 0.113243, 0.165287, 0.27109, 0.507783", \
          "0.070578, 0.073622, 0.076569, 0.082292, 0.087781, 0.107838, 0.139686, 0.189843, 0.289553, 0.518203" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S";
        sdf_cond : "S";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0938816, 0.0968284, 0.0996449, 0.105382, 0.11111, 0.13344, 0.1766, 0.264985, 0.453742, 0.860105", \
          "0.0960601, 0.0990094, 0.10182, 0.107559, 0.113267, 0.135597, 0.17877, 0.26717, 0.455923, 0.862285", \
          "0.100961, 0.103909, 0.106724, 0.112458, 0.118127, 0.14045, 0.183626, 0.272044, 0.460794, 0.867148", \
          "0.112058, 0.115011, 0.117829, 0.123556, 0.12914, 0.151412, 0.194537, 0.282984, 0.471795, 0.878199", \
          "0.137422, 0.140355, 0.143154, 0.148854, 0.15423, 0.176162, 0.219212, 0.307692, 0.496664, 0.903194", \
          "0.178876, 0.182021, 0.184983, 0.190988, 0.196593, 0.218472, 0.262191, 0.350832, 0.539823, 0.946509", \
          "0.207912, 0.211291, 0.214481, 0.22083, 0.226697, 0.249111, 0.29304, 0.382405, 0.571734, 0.978455", \
          "0.227362, 0.231102, 0.234546, 0.241345, 0.247516, 0.27062, 0.315059, 0.404371, 0.594373, 1.00107", \
          "0.262036, 0.266982, 0.271576, 0.280381, 0.288312, 0.315747, 0.363937, 0.454506, 0.643515, 1.05112" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0311371, 0.0338736, 0.0365988, 0.0424459, 0.0481365, 0.0727228, 0.127357, 0.249535, 0.518372, 1.09957", \
          "0.031157, 0.0338939, 0.0366088, 0.0424046, 0.0481496, 0.0727141, 0.127342, 0.249537, 0.518371, 1.09959", \
          "0.0311096, 0.033902, 0.0366228, 0.0424435, 0.0481432, 0.0727338, 0.127357, 0.249509, 0.518342, 1.0996", \
          "0.031159, 0.0339261, 0.0366272, 0.042463, 0.0481897, 0.0727653, 0.127384, 0.249535, 0.518357, 1.09957", \
          "0.0316109, 0.0343654, 0.0370655, 0.0428614, 0.0485419, 0.0730493, 0.127504, 0.249549, 0.518336, 1.09958", \
          "0.0365284, 0.0390854, 0.0416588, 0.0471359, 0.0526086, 0.0764403, 0.12972, 0.250366, 0.518371, 1.09958", \
          "0.0423834, 0.0447937, 0.0471806, 0.0522382, 0.0573896, 0.0799829, 0.132079, 0.252081, 0.519174, 1.09961", \
          "0.0478489, 0.0501752, 0.0525958, 0.0575402, 0.0624847, 0.0840043, 0.134285, 0.253217, 0.519963, 1.09998", \
          "0.06654, 0.069522, 0.072389, 0.077955, 0.083167, 0.102923, 0.147182, 0.258051, 0.521248, 1.10218" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.272589, 0.27649, 0.280122, 0.287241, 0.293643, 0.316268, 0.352902, 0.412747, 0.517072, 0.717855", \
          "0.273726, 0.277644, 0.281272, 0.288394, 0.294797, 0.317444, 0.354083, 0.413936, 0.518268, 0.719056", \
          "0.276525, 0.280443, 0.284073, 0.291187, 0.297587, 0.32023, 0.356883, 0.416741, 0.521077, 0.721867", \
          "0.285412, 0.289321, 0.292939, 0.300042, 0.306427, 0.329067, 0.365698, 0.425573, 0.529884, 0.730683", \
          "0.311787, 0.31568, 0.319299, 0.326397, 0.33278, 0.355374, 0.391964, 0.451735, 0.556088, 0.756873", \
          "0.380027, 0.383909, 0.387547, 0.394639, 0.401005, 0.423585, 0.460149, 0.51993, 0.624215, 0.824981", \
          "0.460481, 0.464371, 0.467962, 0.475043, 0.48141, 0.503976, 0.540502, 0.60033, 0.704691, 0.905421", \
          "0.538456, 0.542525, 0.54629, 0.553705, 0.560252, 0.583237, 0.620128, 0.680217, 0.784709, 0.985464", \
          "0.812132, 0.817346, 0.822064, 0.831366, 0.839636, 0.868153, 0.911536, 0.977816, 1.08757, 1.2919" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0454352, 0.0477034, 0.0498157, 0.0543541, 0.0591432, 0.0776899, 0.10911, 0.163112, 0.270298, 0.507526", \
          "0.045436, 0.0476751, 0.0498213, 0.0543495, 0.0591406, 0.0776928, 0.1091, 0.163137, 0.270289, 0.507537", \
          "0.0454062, 0.0476712, 0.0497955, 0.0543636, 0.0591761, 0.0776902, 0.109104, 0.163103, 0.270283, 0.507592", \
          "0.0454209, 0.0477092, 0.0498301, 0.05437, 0.0591757, 0.0777059, 0.109146, 0.163096, 0.270239, 0.507653", \
          "0.0454485, 0.047717, 0.0498559, 0.0544044, 0.0591964, 0.0777212, 0.109198, 0.163213, 0.270348, 0.507569", \
          "0.0455061, 0.0477799, 0.0498578, 0.0544747, 0.059236, 0.0778545, 0.109364, 0.163311, 0.270428, 0.507693", \
          "0.0456467, 0.0480187, 0.0504469, 0.0554797, 0.0602254, 0.078573, 0.109964, 0.163852, 0.270716, 0.507717", \
          "0.051085, 0.053651, 0.056074, 0.061062, 0.065696, 0.083649, 0.114081, 0.166523, 0.272175, 0.508437", \
          "0.070564, 0.073656, 0.07653, 0.082209, 0.087692, 0.107938, 0.140719, 0.19175, 0.291398, 0.519789" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "!A0&A1";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0997538, 0.102707, 0.105519, 0.111253, 0.116666, 0.138047, 0.180493, 0.268788, 0.457682, 0.864192", \
          "0.101993, 0.104944, 0.107757, 0.113495, 0.118905, 0.140281, 0.182738, 0.271039, 0.459939, 0.866431", \
          "0.106613, 0.109564, 0.112377, 0.11811, 0.123518, 0.1449, 0.187355, 0.27567, 0.464577, 0.87108", \
          "0.116093, 0.119046, 0.121861, 0.127596, 0.133003, 0.154368, 0.196794, 0.285116, 0.47404, 0.880568", \
          "0.136681, 0.139628, 0.142434, 0.148157, 0.153554, 0.174844, 0.217209, 0.30554, 0.494584, 0.901193", \
          "0.172827, 0.175965, 0.178941, 0.184962, 0.190599, 0.212515, 0.255446, 0.343915, 0.533042, 0.939807", \
          "0.201112, 0.20446, 0.207622, 0.213954, 0.219824, 0.24234, 0.285548, 0.374493, 0.563916, 0.970746", \
          "0.221294, 0.224895, 0.228239, 0.234919, 0.241048, 0.264225, 0.307837, 0.396714, 0.58662, 0.993482", \
          "0.262931, 0.267552, 0.271878, 0.280234, 0.287715, 0.314463, 0.360682, 0.449985, 0.639338, 1.04699" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0284916, 0.0312886, 0.0340016, 0.0398185, 0.0456368, 0.0705497, 0.126092, 0.249317, 0.518373, 1.0996", \
          "0.0284891, 0.0312586, 0.0340115, 0.0398622, 0.045579, 0.0705711, 0.126081, 0.24931, 0.518365, 1.09957", \
          "0.0285056, 0.0312862, 0.0340158, 0.0398732, 0.0456199, 0.0705543, 0.126103, 0.249328, 0.518343, 1.09959", \
          "0.0285001, 0.0312836, 0.0340331, 0.0398623, 0.0456249, 0.0705571, 0.1261, 0.249331, 0.518332, 1.09956", \
          "0.0286261, 0.0314401, 0.0341777, 0.0400109, 0.0457994, 0.0706602, 0.126147, 0.249323, 0.518377, 1.09962", \
          "0.0312936, 0.0340531, 0.0367464, 0.0425313, 0.0483028, 0.0728547, 0.127582, 0.249865, 0.518416, 1.09964", \
          "0.0342719, 0.0369801, 0.0396402, 0.0452984, 0.0508816, 0.0750139, 0.129029, 0.250993, 0.519039, 1.09962", \
          "0.0374419, 0.0400851, 0.0427207, 0.0482364, 0.0536728, 0.0771586, 0.1303, 0.251591, 0.519665, 1.10003", \
          "0.05063, 0.053515, 0.056299, 0.061912, 0.067145, 0.088802, 0.137853, 0.254325, 0.520579, 1.10166" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.290867, 0.294761, 0.298395, 0.30551, 0.311891, 0.334508, 0.371146, 0.431002, 0.535321, 0.736065", \
          "0.291846, 0.295748, 0.299368, 0.3065, 0.312884, 0.335518, 0.372167, 0.432025, 0.536356, 0.7371", \
          "0.295618, 0.299523, 0.303152, 0.31027, 0.31666, 0.339316, 0.375972, 0.435845, 0.540185, 0.740925", \
          "0.305941, 0.309838, 0.31348, 0.320586, 0.326975, 0.349604, 0.386264, 0.446148, 0.550478, 0.751246", \
          "0.330837, 0.334744, 0.338362, 0.345463, 0.351849, 0.374445, 0.411062, 0.470894, 0.575249, 0.776011", \
          "0.38943, 0.393329, 0.396973, 0.404058, 0.410427, 0.433012, 0.469617, 0.529422, 0.633763, 0.834575", \
          "0.456508, 0.460435, 0.464025, 0.471132, 0.477502, 0.500087, 0.536668, 0.596551, 0.700957, 0.901766", \
          "0.518767, 0.522836, 0.526628, 0.534087, 0.54072, 0.564112, 0.601407, 0.661775, 0.766456, 0.967326", \
          "0.751679, 0.756462, 0.760814, 0.76931, 0.777013, 0.803667, 0.845583, 0.911488, 1.02171, 1.22659" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0454326, 0.0476928, 0.0498134, 0.0540004, 0.0579097, 0.0724395, 0.099186, 0.150849, 0.258988, 0.500782", \
          "0.0454236, 0.04767, 0.0498055, 0.053999, 0.0578981, 0.0724557, 0.0991409, 0.150808, 0.259001, 0.500786", \
          "0.0454468, 0.0476962, 0.0498259, 0.0539982, 0.0578932, 0.0724727, 0.0991747, 0.150832, 0.259019, 0.500681", \
          "0.0454443, 0.0477142, 0.0498073, 0.0540198, 0.0578944, 0.0724737, 0.0992122, 0.150888, 0.25907, 0.500785", \
          "0.0454663, 0.0477058, 0.0498056, 0.05403, 0.0579204, 0.0725041, 0.0992414, 0.150859, 0.259074, 0.500725", \
          "0.0454893, 0.0477771, 0.0498922, 0.0541129, 0.0579931, 0.072594, 0.0993625, 0.151008, 0.259099, 0.50074", \
          "0.0457987, 0.0480726, 0.0501544, 0.0544356, 0.0582739, 0.0728239, 0.0995492, 0.151191, 0.259187, 0.500936", \
          "0.049112, 0.051444, 0.053627, 0.057838, 0.06168, 0.075915, 0.10193, 0.152645, 0.259958, 0.501215", \
          "0.06039, 0.062896, 0.06526, 0.069946, 0.074128, 0.089344, 0.116274, 0.167148, 0.27237, 0.509276" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "A0&!A1";
        cell_rise ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.168368, 0.17133, 0.174154, 0.179903, 0.18532, 0.206687, 0.249057, 0.337281, 0.526223, 0.932838", \
          "0.169784, 0.17274, 0.175565, 0.181318, 0.186735, 0.208102, 0.250478, 0.338697, 0.527658, 0.93429", \
          "0.174726, 0.177679, 0.180504, 0.186258, 0.191672, 0.213036, 0.255423, 0.343659, 0.5326, 0.93923", \
          "0.188638, 0.191601, 0.194427, 0.200172, 0.205587, 0.226962, 0.269352, 0.357584, 0.546524, 0.953162", \
          "0.222533, 0.225499, 0.228323, 0.234077, 0.239492, 0.260869, 0.303238, 0.391478, 0.580425, 0.987032", \
          "0.291009, 0.293976, 0.296807, 0.302578, 0.30801, 0.329398, 0.371774, 0.46002, 0.648982, 1.05558", \
          "0.35169, 0.354659, 0.35749, 0.363254, 0.368679, 0.390006, 0.432289, 0.520537, 0.709477, 1.1161", \
          "0.402847, 0.405835, 0.408675, 0.414463, 0.419899, 0.441293, 0.483572, 0.571593, 0.760517, 1.16719", \
          "0.581972, 0.585022, 0.587924, 0.593801, 0.599323, 0.620911, 0.663364, 0.7516, 0.940369, 1.34661" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.02872, 0.0314838, 0.0342719, 0.0400976, 0.0458134, 0.0707253, 0.12617, 0.249312, 0.518312, 1.0995", \
          "0.0287456, 0.0315281, 0.0342714, 0.0401044, 0.0458716, 0.0706974, 0.126176, 0.249328, 0.518335, 1.09951", \
          "0.0287283, 0.0315215, 0.0342736, 0.0400615, 0.045872, 0.070748, 0.126162, 0.249314, 0.518313, 1.09952", \
          "0.0287241, 0.0315194, 0.0342592, 0.0400641, 0.0458195, 0.0707439, 0.12617, 0.249299, 0.518338, 1.09956", \
          "0.0287285, 0.0315237, 0.0342655, 0.0400881, 0.0458548, 0.0707893, 0.126194, 0.249313, 0.518342, 1.09957", \
          "0.0288002, 0.03162, 0.0343687, 0.040185, 0.0459607, 0.0709105, 0.126267, 0.249324, 0.518327, 1.09959", \
          "0.0289298, 0.0316856, 0.0344382, 0.0402366, 0.0459883, 0.0708077, 0.126202, 0.24938, 0.518383, 1.0996", \
          "0.0291401, 0.0319002, 0.0346096, 0.0404616, 0.0461968, 0.0710729, 0.126084, 0.249075, 0.518254, 1.09965", \
          "0.030122, 0.032874, 0.035613, 0.04141, 0.047124, 0.071837, 0.127037, 0.249465, 0.517949, 1.09911" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.282407, 0.286292, 0.289905, 0.297003, 0.303364, 0.325912, 0.362442, 0.422198, 0.526467, 0.727179", \
          "0.285675, 0.289573, 0.293196, 0.300296, 0.306667, 0.329229, 0.365785, 0.425558, 0.529858, 0.730613", \
          "0.291825, 0.295738, 0.299358, 0.306475, 0.312845, 0.335447, 0.372026, 0.431809, 0.536131, 0.736912", \
          "0.303351, 0.307254, 0.310881, 0.317991, 0.324373, 0.346991, 0.383604, 0.443416, 0.547735, 0.748534", \
          "0.320952, 0.324853, 0.328483, 0.335587, 0.341968, 0.364576, 0.401202, 0.461029, 0.565371, 0.76615", \
          "0.342793, 0.346696, 0.350323, 0.357436, 0.363827, 0.386426, 0.423046, 0.482891, 0.587255, 0.78802", \
          "0.358393, 0.362192, 0.365781, 0.372743, 0.379006, 0.401255, 0.437459, 0.497044, 0.601259, 0.801995", \
          "0.368825, 0.372695, 0.376267, 0.383288, 0.389574, 0.411917, 0.448115, 0.50724, 0.610571, 0.810941", \
          "0.377384, 0.381243, 0.384884, 0.391955, 0.398289, 0.42078, 0.457221, 0.51677, 0.620617, 0.820272" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0453883, 0.0476385, 0.049774, 0.0539889, 0.057864, 0.0723789, 0.0991224, 0.150749, 0.258773, 0.500565", \
          "0.0454008, 0.0476739, 0.0498062, 0.0540175, 0.0578695, 0.0724318, 0.0991349, 0.15079, 0.258885, 0.500668", \
          "0.0454002, 0.0476708, 0.0498024, 0.0540261, 0.0579048, 0.0724387, 0.0991628, 0.150779, 0.258946, 0.500722", \
          "0.0454475, 0.0476973, 0.0498123, 0.0540519, 0.0579186, 0.0724631, 0.0991918, 0.150791, 0.258904, 0.500613", \
          "0.0454699, 0.0477313, 0.0498183, 0.0540242, 0.0579171, 0.0724731, 0.0992182, 0.150833, 0.25897, 0.500753", \
          "0.0455117, 0.0477628, 0.049887, 0.0540808, 0.0578954, 0.0725234, 0.0992046, 0.150924, 0.258958, 0.500829", \
          "0.0444817, 0.0467443, 0.0488482, 0.0530278, 0.0568059, 0.0713154, 0.0982711, 0.150439, 0.25882, 0.500595", \
          "0.0447531, 0.0470193, 0.0491512, 0.0533569, 0.0572037, 0.0715729, 0.0981073, 0.149199, 0.257486, 0.5001", \
          "0.045185, 0.047499, 0.049582, 0.053818, 0.057707, 0.07233, 0.098968, 0.150408, 0.258017, 0.498576" \
          );
        }
      }
    }
  }
}
