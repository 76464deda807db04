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
    index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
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
      capacitance : 0.0018017;
      rise_capacitance : 0.00180154;
      fall_capacitance : 0.00180186;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00218732;
      rise_capacitance : 0.00218745;
      fall_capacitance : 0.00218718;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00411526;
      rise_capacitance : 0.00411788;
      fall_capacitance : 0.00411263;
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0933711, 0.0963869, 0.0992674, 0.105345, 0.111197, 0.133857, 0.177559, 0.266654, 0.455084, 0.857279", \
          "0.0956229, 0.0986361, 0.10152, 0.107583, 0.113433, 0.136096, 0.179806, 0.268908, 0.457337, 0.859518", \
          "0.100668, 0.103681, 0.106564, 0.112594, 0.118441, 0.141099, 0.18481, 0.273926, 0.462358, 0.864542", \
          "0.111986, 0.115004, 0.117887, 0.12386, 0.129691, 0.152294, 0.195946, 0.285095, 0.473583, 0.875814", \
          "0.137621, 0.140618, 0.143483, 0.149287, 0.154858, 0.177377, 0.220946, 0.310093, 0.498753, 0.901133", \
          "0.179772, 0.182961, 0.185982, 0.192055, 0.197749, 0.220298, 0.264539, 0.353795, 0.542443, 0.944982", \
          "0.209691, 0.213118, 0.216349, 0.22275, 0.228687, 0.251622, 0.296313, 0.386189, 0.575072, 0.977636", \
          "0.230152, 0.233843, 0.237298, 0.24412, 0.250332, 0.273888, 0.319214, 0.409018, 0.598414, 1.00094", \
          "0.269133, 0.274027, 0.278549, 0.287312, 0.295073, 0.322313, 0.371884, 0.462721, 0.651248, 1.05446" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0319684, 0.0348006, 0.0376465, 0.0435753, 0.0494549, 0.0746037, 0.130044, 0.252804, 0.520088, 1.09315", \
          "0.0319552, 0.0348332, 0.0376293, 0.0436107, 0.0495044, 0.0746256, 0.130024, 0.252817, 0.520102, 1.09315", \
          "0.031964, 0.0348233, 0.0376386, 0.0435684, 0.0495034, 0.074649, 0.130047, 0.252824, 0.520102, 1.09311", \
          "0.0319665, 0.0348392, 0.0376372, 0.0436044, 0.0495375, 0.0746801, 0.13007, 0.252799, 0.520095, 1.09317", \
          "0.0323416, 0.035205, 0.0380368, 0.0439445, 0.0498465, 0.0748768, 0.130151, 0.252822, 0.520109, 1.09317", \
          "0.0369087, 0.0395667, 0.0422761, 0.0479171, 0.0536244, 0.0780135, 0.132075, 0.253519, 0.520128, 1.09314", \
          "0.0423122, 0.0448377, 0.0473484, 0.0527557, 0.0580526, 0.0813855, 0.134349, 0.255012, 0.52075, 1.09314", \
          "0.0475047, 0.0500187, 0.0525447, 0.057705, 0.0627507, 0.0851027, 0.136436, 0.256015, 0.521471, 1.09354", \
          "0.065747, 0.068852, 0.071639, 0.077517, 0.082633, 0.103123, 0.148658, 0.260662, 0.522598, 1.09529" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.256333, 0.260153, 0.263705, 0.270602, 0.276788, 0.298518, 0.333415, 0.389959, 0.487081, 0.670767", \
          "0.257892, 0.261709, 0.265271, 0.272172, 0.278349, 0.300099, 0.335007, 0.391554, 0.488678, 0.67237", \
          "0.261381, 0.265201, 0.268753, 0.275651, 0.281838, 0.303585, 0.338497, 0.39506, 0.492192, 0.675874", \
          "0.271144, 0.274962, 0.278508, 0.285399, 0.291586, 0.313326, 0.348231, 0.404814, 0.501933, 0.685609", \
          "0.298318, 0.30213, 0.305671, 0.312551, 0.318727, 0.340439, 0.375306, 0.431786, 0.528894, 0.712622", \
          "0.366859, 0.370678, 0.374216, 0.381092, 0.387275, 0.408942, 0.44378, 0.500276, 0.597323, 0.781058", \
          "0.446985, 0.450825, 0.454329, 0.461205, 0.467367, 0.489033, 0.523847, 0.580394, 0.677562, 0.861168", \
          "0.523482, 0.527477, 0.531215, 0.538421, 0.544837, 0.56719, 0.602508, 0.659396, 0.75674, 0.940419", \
          "0.789823, 0.794885, 0.799656, 0.808955, 0.817018, 0.844884, 0.886946, 0.950285, 1.05292, 1.24008" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0448941, 0.0470906, 0.0491066, 0.0531548, 0.0577028, 0.0751054, 0.104433, 0.154844, 0.253494, 0.468524", \
          "0.0448996, 0.0470875, 0.0491124, 0.0531474, 0.0577048, 0.0751051, 0.104436, 0.154857, 0.253509, 0.468694", \
          "0.0449078, 0.0470878, 0.0491266, 0.053175, 0.0576819, 0.075092, 0.104469, 0.154827, 0.253507, 0.468691", \
          "0.0448971, 0.0470674, 0.0491231, 0.0531656, 0.0577094, 0.0751218, 0.10446, 0.154888, 0.253466, 0.468609", \
          "0.0448998, 0.0471, 0.0491083, 0.0532092, 0.0577053, 0.0751245, 0.104493, 0.154882, 0.25356, 0.468694", \
          "0.0449388, 0.0471449, 0.0492058, 0.0532789, 0.05779, 0.0752418, 0.104691, 0.155062, 0.253538, 0.468635", \
          "0.0453477, 0.0477212, 0.0500624, 0.0547304, 0.0591001, 0.0762962, 0.105496, 0.155682, 0.253937, 0.46889", \
          "0.050938, 0.05345, 0.055795, 0.060519, 0.064884, 0.081638, 0.110049, 0.158816, 0.255664, 0.469695", \
          "0.070711, 0.073715, 0.076463, 0.081915, 0.087096, 0.106102, 0.136889, 0.184355, 0.275305, 0.481431" \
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0962146, 0.0992313, 0.102112, 0.108075, 0.113933, 0.136609, 0.180325, 0.269428, 0.457861, 0.860039", \
          "0.0983977, 0.101412, 0.104295, 0.110246, 0.116098, 0.138775, 0.182505, 0.271618, 0.460043, 0.862238", \
          "0.103325, 0.106341, 0.10922, 0.115129, 0.120976, 0.143644, 0.187372, 0.276511, 0.464946, 0.86713", \
          "0.114463, 0.117483, 0.120365, 0.126201, 0.13204, 0.154654, 0.198334, 0.287495, 0.475991, 0.878216", \
          "0.139977, 0.142974, 0.145842, 0.151649, 0.157133, 0.179578, 0.223155, 0.312329, 0.500992, 0.903354", \
          "0.182343, 0.185526, 0.188548, 0.19463, 0.200336, 0.22257, 0.266914, 0.356197, 0.544868, 0.947401", \
          "0.212414, 0.215826, 0.219042, 0.225433, 0.231364, 0.254036, 0.298644, 0.388703, 0.57765, 0.980201", \
          "0.232987, 0.236714, 0.240155, 0.246942, 0.253139, 0.276425, 0.321536, 0.411486, 0.601143, 1.00369", \
          "0.272562, 0.277462, 0.281987, 0.290743, 0.298469, 0.325645, 0.374416, 0.465357, 0.654022, 1.05753" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0320475, 0.034875, 0.0377029, 0.0436515, 0.0494914, 0.0746704, 0.130036, 0.252788, 0.520112, 1.09318", \
          "0.0320483, 0.0349118, 0.0376959, 0.0436458, 0.0495477, 0.0746676, 0.130043, 0.252806, 0.520131, 1.09318", \
          "0.0320393, 0.0348999, 0.0376848, 0.043607, 0.0495536, 0.0746685, 0.130021, 0.252815, 0.520095, 1.09315", \
          "0.0320312, 0.0349118, 0.037677, 0.0436568, 0.0495476, 0.0747012, 0.130038, 0.252788, 0.520125, 1.09312", \
          "0.0324031, 0.0352471, 0.0380889, 0.0440208, 0.0499014, 0.0749462, 0.130186, 0.252812, 0.520091, 1.09312", \
          "0.0369547, 0.0397011, 0.0423766, 0.0480682, 0.0537222, 0.0782103, 0.132254, 0.253552, 0.520158, 1.09314", \
          "0.0423763, 0.0449129, 0.0474285, 0.0528472, 0.058177, 0.0813745, 0.134562, 0.255325, 0.520913, 1.09318", \
          "0.0475694, 0.0501145, 0.0525054, 0.0577788, 0.0627171, 0.0850959, 0.136552, 0.256352, 0.521771, 1.09363", \
          "0.065771, 0.068838, 0.071746, 0.077361, 0.082738, 0.103053, 0.148674, 0.260728, 0.522909, 1.09568" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.266022, 0.269856, 0.273408, 0.280313, 0.286515, 0.308275, 0.343191, 0.399754, 0.496887, 0.680629", \
          "0.267193, 0.271005, 0.274567, 0.281485, 0.28768, 0.309456, 0.34439, 0.400953, 0.4981, 0.681855", \
          "0.269997, 0.273835, 0.27739, 0.284296, 0.290488, 0.312266, 0.347212, 0.403779, 0.500931, 0.684672", \
          "0.278884, 0.282708, 0.286252, 0.293145, 0.299339, 0.321085, 0.356015, 0.412594, 0.509738, 0.693493", \
          "0.305135, 0.308954, 0.3125, 0.319401, 0.325565, 0.347294, 0.382169, 0.438655, 0.535802, 0.719583", \
          "0.372993, 0.376813, 0.380364, 0.387246, 0.393431, 0.415122, 0.449969, 0.506484, 0.603587, 0.787337", \
          "0.452916, 0.456746, 0.460287, 0.467174, 0.473328, 0.495009, 0.529844, 0.586402, 0.683572, 0.867278", \
          "0.529486, 0.533498, 0.537247, 0.544484, 0.550896, 0.573237, 0.608565, 0.665442, 0.762817, 0.946518", \
          "0.795889, 0.801028, 0.805779, 0.815027, 0.823141, 0.851028, 0.893152, 0.956593, 1.05946, 1.24705" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0449639, 0.0471539, 0.049183, 0.0531887, 0.0576592, 0.0752474, 0.105202, 0.156032, 0.25455, 0.469341", \
          "0.0449636, 0.0471448, 0.0491793, 0.0531796, 0.0576632, 0.0752487, 0.105186, 0.156074, 0.254592, 0.469324", \
          "0.0449681, 0.047131, 0.0491982, 0.0532136, 0.0576527, 0.0752387, 0.105175, 0.156078, 0.254566, 0.469387", \
          "0.0449628, 0.047175, 0.0491904, 0.0532095, 0.0576774, 0.0752637, 0.105199, 0.156085, 0.254624, 0.469267", \
          "0.0449668, 0.0471718, 0.0492181, 0.0532248, 0.0576821, 0.0752885, 0.105262, 0.156132, 0.254639, 0.469281", \
          "0.0450242, 0.0472223, 0.0492072, 0.0532741, 0.057816, 0.0754271, 0.105439, 0.156256, 0.254719, 0.469432", \
          "0.0452793, 0.0476829, 0.0499963, 0.0545759, 0.0590328, 0.0763705, 0.1062, 0.156915, 0.255062, 0.469551", \
          "0.050994, 0.053471, 0.055818, 0.060432, 0.064906, 0.08187, 0.110846, 0.160103, 0.256715, 0.470218", \
          "0.07072, 0.073719, 0.076452, 0.081884, 0.086976, 0.106283, 0.137865, 0.186219, 0.277381, 0.483125" \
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.102075, 0.105093, 0.107977, 0.113813, 0.119335, 0.141088, 0.18413, 0.273158, 0.46173, 0.864068", \
          "0.104314, 0.107335, 0.110214, 0.116056, 0.121574, 0.143333, 0.186381, 0.275412, 0.463998, 0.866333", \
          "0.108942, 0.111963, 0.114841, 0.120681, 0.126201, 0.147957, 0.191007, 0.280056, 0.468632, 0.87096", \
          "0.118431, 0.121446, 0.124332, 0.130171, 0.135689, 0.157428, 0.200438, 0.289499, 0.478122, 0.880472", \
          "0.139069, 0.14208, 0.144956, 0.150777, 0.156281, 0.177955, 0.220892, 0.309951, 0.498669, 0.901112", \
          "0.175635, 0.178832, 0.181868, 0.187976, 0.193697, 0.215962, 0.259434, 0.348582, 0.537392, 0.939993", \
          "0.204461, 0.207864, 0.211057, 0.217452, 0.2234, 0.246199, 0.289921, 0.379554, 0.568638, 0.971332", \
          "0.225246, 0.228853, 0.232231, 0.238951, 0.245135, 0.268537, 0.312596, 0.402157, 0.591754, 0.994452", \
          "0.269677, 0.274304, 0.278581, 0.286844, 0.294281, 0.32093, 0.36733, 0.457258, 0.646238, 1.04978" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0294165, 0.0322675, 0.0351451, 0.0410799, 0.047073, 0.0725419, 0.12884, 0.252621, 0.520101, 1.09312", \
          "0.0294127, 0.0323051, 0.0351013, 0.0411379, 0.0470533, 0.0725788, 0.128816, 0.252626, 0.520131, 1.09318", \
          "0.0294025, 0.0323063, 0.0350982, 0.0410888, 0.0470856, 0.0725866, 0.12883, 0.252633, 0.520129, 1.09318", \
          "0.0294249, 0.0323036, 0.0351407, 0.0411389, 0.0470794, 0.072553, 0.128856, 0.252638, 0.5201, 1.09314", \
          "0.029564, 0.0324353, 0.035249, 0.0412425, 0.0472261, 0.0726607, 0.128855, 0.252635, 0.520152, 1.09313", \
          "0.0320948, 0.034971, 0.0377911, 0.0437202, 0.0495802, 0.0748428, 0.130325, 0.253165, 0.52014, 1.09322", \
          "0.0349145, 0.0377296, 0.0404875, 0.0463047, 0.0520732, 0.0767926, 0.13171, 0.254265, 0.52082, 1.09327", \
          "0.0379468, 0.0407062, 0.043421, 0.0491075, 0.0547467, 0.0788722, 0.132895, 0.254926, 0.521462, 1.09363", \
          "0.050893, 0.053764, 0.056578, 0.062219, 0.067529, 0.08964, 0.139688, 0.257364, 0.522346, 1.0952" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.283765, 0.287577, 0.291128, 0.298019, 0.304201, 0.325927, 0.360825, 0.417374, 0.514472, 0.69817", \
          "0.284761, 0.288574, 0.292139, 0.299039, 0.30522, 0.326971, 0.361872, 0.41842, 0.515529, 0.699218", \
          "0.288568, 0.292398, 0.295936, 0.302847, 0.309023, 0.330786, 0.365702, 0.422269, 0.519387, 0.703094", \
          "0.298904, 0.302716, 0.306266, 0.313166, 0.31935, 0.341096, 0.376031, 0.432601, 0.529703, 0.713411", \
          "0.323807, 0.327623, 0.33117, 0.338049, 0.344217, 0.365934, 0.400802, 0.457332, 0.554462, 0.738204", \
          "0.382324, 0.38614, 0.389686, 0.396585, 0.402729, 0.424449, 0.459288, 0.515807, 0.61293, 0.796686", \
          "0.44924, 0.453039, 0.456582, 0.463468, 0.469646, 0.491348, 0.526219, 0.582798, 0.679989, 0.863745", \
          "0.510634, 0.514655, 0.518393, 0.525682, 0.532096, 0.554732, 0.59043, 0.647595, 0.745144, 0.929007", \
          "0.74038, 0.745099, 0.749425, 0.757884, 0.765267, 0.79125, 0.831503, 0.894322, 0.997544, 1.18563" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.044884, 0.04708, 0.0491045, 0.0531133, 0.0567917, 0.0705888, 0.095739, 0.143903, 0.243075, 0.461848", \
          "0.0449049, 0.0470841, 0.049112, 0.0531107, 0.0568124, 0.0705796, 0.09575, 0.143911, 0.24311, 0.461832", \
          "0.0448965, 0.0470707, 0.0490891, 0.0531199, 0.0568138, 0.0706034, 0.095716, 0.14394, 0.243073, 0.461805", \
          "0.044896, 0.0470646, 0.0491199, 0.0531371, 0.0568145, 0.0705993, 0.095759, 0.143952, 0.24304, 0.461786", \
          "0.0449072, 0.0471017, 0.0491379, 0.0531624, 0.0568438, 0.0706003, 0.0957883, 0.143998, 0.243117, 0.461881", \
          "0.044979, 0.047161, 0.0492032, 0.0532095, 0.0569167, 0.0706592, 0.0959028, 0.144078, 0.243245, 0.461915", \
          "0.0454362, 0.0475489, 0.0495943, 0.0536513, 0.0572883, 0.0710499, 0.0961977, 0.144299, 0.243381, 0.462032", \
          "0.048972, 0.051189, 0.053218, 0.057299, 0.060915, 0.074457, 0.098913, 0.146001, 0.244339, 0.4624", \
          "0.060576, 0.063009, 0.065302, 0.069712, 0.073699, 0.08813, 0.113479, 0.160787, 0.257236, 0.471164" \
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.173778, 0.176805, 0.1797, 0.185551, 0.191081, 0.212828, 0.255795, 0.344749, 0.533363, 0.935814", \
          "0.175125, 0.178157, 0.18105, 0.1869, 0.192428, 0.214176, 0.257145, 0.346107, 0.534727, 0.93719", \
          "0.180051, 0.183083, 0.185979, 0.191832, 0.19736, 0.219116, 0.262081, 0.35104, 0.539646, 0.942114", \
          "0.194097, 0.197123, 0.200019, 0.205872, 0.2114, 0.233154, 0.276124, 0.365086, 0.553704, 0.956155", \
          "0.228417, 0.231448, 0.234342, 0.240197, 0.245732, 0.26748, 0.310431, 0.399417, 0.588026, 0.990471", \
          "0.299292, 0.302331, 0.305225, 0.311102, 0.31664, 0.338399, 0.381363, 0.470321, 0.658965, 1.0614", \
          "0.363067, 0.366107, 0.369005, 0.374869, 0.380404, 0.402079, 0.445003, 0.533971, 0.722591, 1.12506", \
          "0.41736, 0.420406, 0.423322, 0.429204, 0.434754, 0.456515, 0.499358, 0.588123, 0.776726, 1.17923", \
          "0.610105, 0.613219, 0.616184, 0.622165, 0.627773, 0.649724, 0.692744, 0.78167, 0.970081, 1.3722" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0296694, 0.0325305, 0.0353968, 0.0413757, 0.0473047, 0.0727171, 0.128919, 0.252627, 0.52008, 1.09305", \
          "0.0296723, 0.0325502, 0.0353495, 0.0413566, 0.0472912, 0.0727367, 0.128921, 0.252633, 0.520079, 1.09311", \
          "0.0296867, 0.0325544, 0.0353565, 0.0413512, 0.0473102, 0.0727337, 0.128927, 0.252623, 0.520093, 1.09314", \
          "0.0296849, 0.0325407, 0.0353889, 0.0413564, 0.0473365, 0.072766, 0.128931, 0.252612, 0.52009, 1.09315", \
          "0.0296553, 0.0325605, 0.0353709, 0.0413322, 0.0473298, 0.0727611, 0.128947, 0.252637, 0.52011, 1.09316", \
          "0.0297524, 0.0326152, 0.0354393, 0.0414622, 0.0474314, 0.0729128, 0.128964, 0.25265, 0.520098, 1.09313", \
          "0.0298148, 0.0327056, 0.0355327, 0.0415047, 0.0473894, 0.0728866, 0.128972, 0.252682, 0.520136, 1.09318", \
          "0.0300616, 0.032896, 0.0357539, 0.0416954, 0.0475874, 0.0730126, 0.128867, 0.252476, 0.520067, 1.09323", \
          "0.031001, 0.03386, 0.036679, 0.042627, 0.048489, 0.073789, 0.129553, 0.252661, 0.51955, 1.0927" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.275454, 0.279272, 0.282811, 0.289695, 0.29586, 0.317525, 0.352346, 0.408821, 0.505893, 0.689575", \
          "0.278731, 0.282537, 0.286095, 0.292985, 0.299145, 0.320843, 0.355679, 0.41217, 0.509271, 0.692984", \
          "0.284819, 0.288647, 0.292189, 0.299091, 0.305267, 0.326988, 0.361857, 0.418359, 0.51549, 0.699216", \
          "0.296157, 0.299979, 0.303531, 0.310428, 0.316619, 0.338362, 0.373255, 0.429784, 0.52692, 0.710689", \
          "0.313011, 0.316834, 0.320384, 0.327277, 0.333458, 0.355204, 0.390102, 0.446652, 0.543804, 0.727549", \
          "0.333115, 0.336951, 0.340489, 0.347402, 0.353569, 0.375315, 0.410223, 0.466776, 0.563949, 0.747688", \
          "0.346971, 0.350754, 0.354213, 0.36101, 0.36706, 0.388456, 0.422866, 0.47907, 0.576036, 0.759754", \
          "0.355311, 0.359081, 0.362575, 0.369419, 0.375499, 0.396993, 0.431507, 0.487391, 0.583497, 0.766698", \
          "0.354188, 0.357953, 0.361463, 0.368324, 0.374478, 0.39617, 0.430907, 0.487149, 0.583871, 0.766565" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00168, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0449287, 0.0471138, 0.0491312, 0.0531413, 0.0568184, 0.0706008, 0.0957387, 0.143865, 0.242982, 0.461633", \
          "0.0449548, 0.0471406, 0.0491656, 0.0531653, 0.0568612, 0.0706427, 0.0957982, 0.143902, 0.243064, 0.461788", \
          "0.0449508, 0.0471273, 0.0491647, 0.053196, 0.056855, 0.0706443, 0.0957845, 0.143985, 0.243089, 0.46184", \
          "0.0449719, 0.0471662, 0.0491941, 0.0532122, 0.0568669, 0.0706767, 0.0958392, 0.14398, 0.243075, 0.461886", \
          "0.0449831, 0.0471769, 0.0492208, 0.0532321, 0.0569191, 0.070702, 0.0958283, 0.144025, 0.243164, 0.461892", \
          "0.0449967, 0.0471844, 0.0492434, 0.053241, 0.0569263, 0.0706962, 0.095854, 0.144011, 0.243225, 0.461914", \
          "0.0440629, 0.0462128, 0.0481753, 0.0521887, 0.0558417, 0.0694574, 0.0947746, 0.143326, 0.242896, 0.461796", \
          "0.0443449, 0.046516, 0.0485613, 0.0524746, 0.0562286, 0.0698459, 0.0947938, 0.14246, 0.241439, 0.460793", \
          "0.044745, 0.046956, 0.049006, 0.053039, 0.056736, 0.070462, 0.095656, 0.143654, 0.242414, 0.45984" \
          );
        }
      }
    }
  }
}
