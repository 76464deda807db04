/* grazespan_sky130_fd_sc_hd__mux2_1_tt_150C_1v62: written by `graze liberty sky130 tt_150C_1v62 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_150C_1v62") {
  /* model extrapolation: tt_150C_1v62 lies at 150 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_temperature : 150;
  nom_voltage : 1.62;
  operating_conditions ("tt_150C_1v62") {
    process : 1;
    temperature : 150;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_150C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__mux2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
    index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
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
      capacitance : 0.00182201;
      rise_capacitance : 0.00182217;
      fall_capacitance : 0.00182186;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00220776;
      rise_capacitance : 0.00220816;
      fall_capacitance : 0.00220736;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00416247;
      rise_capacitance : 0.00416588;
      fall_capacitance : 0.00415906;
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.11769, 0.121228, 0.124582, 0.137581, 0.16164, 0.208236, 0.300331, 0.492682, 0.902864", \
          "0.119934, 0.123467, 0.126823, 0.139828, 0.163886, 0.21046, 0.302561, 0.494913, 0.905111", \
          "0.124964, 0.128496, 0.131852, 0.144854, 0.168912, 0.215449, 0.307553, 0.499897, 0.910099", \
          "0.136246, 0.139785, 0.143138, 0.156134, 0.180167, 0.22658, 0.318726, 0.511109, 0.921322", \
          "0.162024, 0.165543, 0.168883, 0.181819, 0.205754, 0.251853, 0.343981, 0.536487, 0.94679", \
          "0.211875, 0.215589, 0.219078, 0.23248, 0.256941, 0.302603, 0.394046, 0.586668, 0.997343", \
          "0.249683, 0.253666, 0.257419, 0.271603, 0.296889, 0.343378, 0.435672, 0.628259, 1.0389", \
          "0.27716, 0.281503, 0.285561, 0.300639, 0.326863, 0.373983, 0.466292, 0.659605, 1.07013", \
          "0.344859, 0.35048, 0.355708, 0.374984, 0.406433, 0.457712, 0.551748, 0.74491, 1.15616" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0409909, 0.0441694, 0.0471639, 0.0596162, 0.0854299, 0.141568, 0.266817, 0.543111, 1.13917", \
          "0.0409811, 0.0441709, 0.0471538, 0.0596089, 0.0854353, 0.141578, 0.266828, 0.543118, 1.13919", \
          "0.0410446, 0.044183, 0.0472001, 0.0596049, 0.0854516, 0.141557, 0.266805, 0.543122, 1.1392", \
          "0.0409804, 0.0441946, 0.0471682, 0.059649, 0.0854701, 0.14159, 0.266804, 0.543099, 1.13917", \
          "0.0412166, 0.0443715, 0.0474302, 0.0598327, 0.0856692, 0.141706, 0.266856, 0.543127, 1.13916", \
          "0.0466623, 0.0496737, 0.0525344, 0.064491, 0.0891909, 0.143779, 0.267509, 0.543114, 1.13916", \
          "0.0537745, 0.0567611, 0.0595614, 0.0708044, 0.0946139, 0.147947, 0.269933, 0.54368, 1.13923", \
          "0.0602535, 0.0633027, 0.066177, 0.0772817, 0.100021, 0.15149, 0.272218, 0.544908, 1.13931", \
          "0.082064, 0.085989, 0.089643, 0.102467, 0.124735, 0.170499, 0.281511, 0.548336, 1.14186" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.290602, 0.294978, 0.299086, 0.314541, 0.341078, 0.384817, 0.456911, 0.582566, 0.823742", \
          "0.292269, 0.296647, 0.300752, 0.316213, 0.342758, 0.386502, 0.458608, 0.584265, 0.825459", \
          "0.295534, 0.299917, 0.304027, 0.319487, 0.346034, 0.38979, 0.461897, 0.587562, 0.828755", \
          "0.303984, 0.308355, 0.312458, 0.327922, 0.354447, 0.398192, 0.470318, 0.595992, 0.837165", \
          "0.327207, 0.331574, 0.335689, 0.351123, 0.377624, 0.421339, 0.493385, 0.618998, 0.860161", \
          "0.387212, 0.391576, 0.395676, 0.411095, 0.437576, 0.481228, 0.55328, 0.678893, 0.920072", \
          "0.458661, 0.463019, 0.467108, 0.482471, 0.508892, 0.552519, 0.6246, 0.750317, 0.991471", \
          "0.526605, 0.531126, 0.535324, 0.551186, 0.578147, 0.622185, 0.694585, 0.82048, 1.06166", \
          "0.753619, 0.75904, 0.764091, 0.782959, 0.814338, 0.864155, 0.943041, 1.07473, 1.31998" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0558448, 0.0593119, 0.0626221, 0.0751037, 0.0964269, 0.132412, 0.198396, 0.332755, 0.62812", \
          "0.0558464, 0.0593223, 0.0626346, 0.0750998, 0.0964216, 0.132427, 0.198427, 0.332768, 0.628155", \
          "0.0558565, 0.0593185, 0.062602, 0.0750979, 0.0964166, 0.132401, 0.198431, 0.332777, 0.628215", \
          "0.0558482, 0.0593468, 0.0626497, 0.0751182, 0.0964292, 0.13244, 0.198444, 0.33278, 0.628206", \
          "0.0558506, 0.059344, 0.0626504, 0.0751197, 0.096466, 0.13251, 0.198464, 0.332845, 0.628137", \
          "0.055932, 0.0593754, 0.0627314, 0.0752338, 0.096652, 0.132703, 0.198609, 0.332921, 0.628229", \
          "0.0575875, 0.0609788, 0.0641483, 0.0765266, 0.0977156, 0.133598, 0.199286, 0.333294, 0.628325", \
          "0.063743, 0.067239, 0.070492, 0.082787, 0.103417, 0.138132, 0.202045, 0.334713, 0.628944", \
          "0.086612, 0.090697, 0.094408, 0.107957, 0.129764, 0.164377, 0.226326, 0.354273, 0.640454" \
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.121638, 0.125177, 0.128534, 0.141535, 0.165604, 0.211966, 0.30407, 0.496421, 0.906617", \
          "0.1238, 0.127341, 0.130701, 0.143702, 0.167768, 0.214108, 0.306233, 0.498575, 0.908772", \
          "0.128669, 0.132205, 0.13557, 0.148577, 0.172633, 0.218935, 0.311058, 0.503415, 0.913569", \
          "0.139739, 0.143276, 0.146633, 0.159633, 0.183668, 0.229819, 0.32197, 0.514359, 0.924535", \
          "0.165238, 0.168761, 0.172109, 0.185055, 0.209004, 0.254773, 0.346918, 0.539428, 0.949732", \
          "0.215248, 0.218961, 0.222462, 0.235903, 0.260407, 0.306085, 0.397555, 0.590188, 1.0009", \
          "0.253209, 0.25721, 0.260965, 0.275142, 0.300448, 0.347034, 0.439501, 0.632136, 1.04281", \
          "0.280868, 0.285194, 0.28925, 0.304305, 0.330536, 0.377705, 0.47022, 0.663731, 1.07427", \
          "0.349307, 0.354889, 0.360097, 0.379263, 0.410702, 0.461944, 0.555537, 0.748555, 1.16044" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0411693, 0.0442789, 0.0473114, 0.0597253, 0.0854993, 0.141576, 0.266824, 0.543182, 1.13924", \
          "0.0412226, 0.0443223, 0.0473657, 0.059719, 0.0854838, 0.141601, 0.266826, 0.543145, 1.13927", \
          "0.0411704, 0.0443512, 0.0473707, 0.0597275, 0.0854733, 0.141589, 0.266817, 0.543175, 1.13926", \
          "0.041187, 0.0443423, 0.0473151, 0.0597652, 0.0855083, 0.141619, 0.266802, 0.543146, 1.1392", \
          "0.0413878, 0.0445399, 0.0475722, 0.0599396, 0.0857565, 0.141753, 0.266868, 0.543189, 1.13922", \
          "0.046869, 0.0498923, 0.0528126, 0.0646947, 0.0894763, 0.143882, 0.267565, 0.543154, 1.13926", \
          "0.0539836, 0.0569536, 0.0597387, 0.0710788, 0.0948243, 0.148228, 0.27023, 0.543734, 1.13931", \
          "0.060462, 0.0635698, 0.0664104, 0.0775322, 0.100286, 0.151741, 0.272587, 0.545203, 1.13942", \
          "0.082424, 0.086365, 0.089947, 0.102699, 0.124794, 0.170663, 0.281608, 0.548855, 1.1424" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.300986, 0.305371, 0.309484, 0.324957, 0.351509, 0.395266, 0.467365, 0.593006, 0.834258", \
          "0.302331, 0.306727, 0.310836, 0.326315, 0.352875, 0.396649, 0.468758, 0.5944, 0.83565", \
          "0.305042, 0.309426, 0.313543, 0.329028, 0.355594, 0.399366, 0.471487, 0.597136, 0.838384", \
          "0.312716, 0.317092, 0.321202, 0.336663, 0.363205, 0.406945, 0.47907, 0.604703, 0.845971", \
          "0.334951, 0.339309, 0.343424, 0.358868, 0.385385, 0.429113, 0.501157, 0.626736, 0.868046", \
          "0.394106, 0.39849, 0.402598, 0.418019, 0.444503, 0.488176, 0.560226, 0.685815, 0.92709", \
          "0.46531, 0.469676, 0.473768, 0.489148, 0.515589, 0.559208, 0.63129, 0.756996, 0.998231", \
          "0.533355, 0.537869, 0.542102, 0.55801, 0.584933, 0.628995, 0.701385, 0.82725, 1.06851", \
          "0.760107, 0.765481, 0.770577, 0.789391, 0.820905, 0.870796, 0.949791, 1.08188, 1.32769" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0558034, 0.0593113, 0.0626535, 0.0754084, 0.0972595, 0.133745, 0.199805, 0.333946, 0.628893", \
          "0.0557998, 0.0593189, 0.062658, 0.0754139, 0.0972481, 0.133739, 0.199773, 0.333907, 0.628881", \
          "0.0558073, 0.0593155, 0.0626407, 0.0754162, 0.097277, 0.133756, 0.199752, 0.333959, 0.628879", \
          "0.0558168, 0.0593148, 0.0626912, 0.0754369, 0.0972822, 0.133792, 0.199802, 0.333882, 0.628944", \
          "0.0558256, 0.0593674, 0.0626996, 0.0754186, 0.0973034, 0.133857, 0.199833, 0.333966, 0.628938", \
          "0.0559055, 0.0593824, 0.0627481, 0.0755137, 0.0974689, 0.134035, 0.200075, 0.334111, 0.628968", \
          "0.0574151, 0.0608414, 0.0641424, 0.0767515, 0.0985047, 0.13495, 0.200717, 0.334382, 0.629133", \
          "0.063883, 0.0674, 0.070736, 0.083296, 0.104475, 0.139639, 0.203511, 0.335877, 0.629633", \
          "0.086836, 0.09085, 0.094669, 0.108647, 0.131326, 0.166568, 0.228728, 0.356549, 0.64228" \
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.12957, 0.133102, 0.136453, 0.149458, 0.173519, 0.219075, 0.310582, 0.503087, 0.91354", \
          "0.13178, 0.135318, 0.138676, 0.151679, 0.175741, 0.221294, 0.312816, 0.505323, 0.915754", \
          "0.136608, 0.140145, 0.143499, 0.156506, 0.180568, 0.22613, 0.31766, 0.510174, 0.920598", \
          "0.146148, 0.149686, 0.153041, 0.166048, 0.190095, 0.235651, 0.32719, 0.519731, 0.930166", \
          "0.166696, 0.170222, 0.17357, 0.186529, 0.210513, 0.255995, 0.347555, 0.540165, 0.950664", \
          "0.206481, 0.210202, 0.213721, 0.227227, 0.251854, 0.297757, 0.389377, 0.582065, 0.992691", \
          "0.239782, 0.243747, 0.247459, 0.261632, 0.287058, 0.33384, 0.426399, 0.619223, 1.02992", \
          "0.265518, 0.269725, 0.273651, 0.288505, 0.314751, 0.362199, 0.454932, 0.648495, 1.05922", \
          "0.332775, 0.33805, 0.342939, 0.360965, 0.391359, 0.442483, 0.536817, 0.730299, 1.14223" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0369924, 0.0400688, 0.0431486, 0.0556139, 0.0817434, 0.138855, 0.265809, 0.543166, 1.13923", \
          "0.0369906, 0.0400966, 0.0431391, 0.0556263, 0.0817443, 0.138866, 0.265798, 0.543162, 1.13924", \
          "0.0369772, 0.0401139, 0.0431494, 0.0556185, 0.081758, 0.138845, 0.265824, 0.543127, 1.13925", \
          "0.0369682, 0.0401313, 0.0430873, 0.0556546, 0.0817769, 0.138886, 0.26583, 0.543158, 1.13919", \
          "0.0370484, 0.0401819, 0.0432223, 0.0557286, 0.0818274, 0.138889, 0.265836, 0.543162, 1.13927", \
          "0.0397979, 0.0429327, 0.0459908, 0.0585038, 0.0841814, 0.140308, 0.266262, 0.543191, 1.13929", \
          "0.0431298, 0.0462963, 0.0493352, 0.0619013, 0.0873596, 0.143099, 0.268039, 0.543834, 1.13929", \
          "0.0465568, 0.0496952, 0.0528585, 0.0652619, 0.0904478, 0.145111, 0.269591, 0.544763, 1.13955", \
          "0.060983, 0.064521, 0.067892, 0.080848, 0.104996, 0.156071, 0.274823, 0.547287, 1.14202" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.322465, 0.32684, 0.330943, 0.346393, 0.372909, 0.416638, 0.488721, 0.614326, 0.855477", \
          "0.32344, 0.32782, 0.331923, 0.34737, 0.373902, 0.417637, 0.489733, 0.615317, 0.856484", \
          "0.32708, 0.331456, 0.335556, 0.351028, 0.377559, 0.421315, 0.493412, 0.619027, 0.860195", \
          "0.336263, 0.340634, 0.344745, 0.360194, 0.386724, 0.430485, 0.502602, 0.628216, 0.869392", \
          "0.35686, 0.361224, 0.365338, 0.380779, 0.40729, 0.451024, 0.523059, 0.648687, 0.889891", \
          "0.404977, 0.409351, 0.413447, 0.428894, 0.455366, 0.499045, 0.571091, 0.696694, 0.937901", \
          "0.461038, 0.465424, 0.469496, 0.484896, 0.51134, 0.555012, 0.627119, 0.752833, 0.994017", \
          "0.511689, 0.516278, 0.520592, 0.536694, 0.564177, 0.608796, 0.681587, 0.807682, 1.04904", \
          "0.693051, 0.698254, 0.703134, 0.721496, 0.752428, 0.802427, 0.882286, 1.01559, 1.26215" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0530792, 0.0559353, 0.0586184, 0.0689071, 0.0875511, 0.121562, 0.186651, 0.32185, 0.621737", \
          "0.0531094, 0.0559354, 0.0585878, 0.0688936, 0.0875587, 0.121559, 0.186669, 0.321841, 0.621749", \
          "0.053098, 0.0559556, 0.0585953, 0.0689083, 0.0875778, 0.121589, 0.186641, 0.321895, 0.621672", \
          "0.0531227, 0.0559464, 0.0586333, 0.0689282, 0.0875978, 0.121608, 0.186665, 0.32192, 0.621766", \
          "0.0531343, 0.0559679, 0.0586512, 0.068956, 0.087666, 0.121628, 0.186709, 0.321841, 0.62168", \
          "0.0532069, 0.0560234, 0.0586998, 0.0690075, 0.0877565, 0.121799, 0.186863, 0.322025, 0.621824", \
          "0.0537209, 0.0564744, 0.0591622, 0.0695296, 0.0881898, 0.122214, 0.187218, 0.322148, 0.621845", \
          "0.058164, 0.06101, 0.063707, 0.073922, 0.092368, 0.125595, 0.18933, 0.323266, 0.622348", \
          "0.071236, 0.074519, 0.0774, 0.088576, 0.108392, 0.143283, 0.208005, 0.33949, 0.632536" \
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
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.205837, 0.209383, 0.212748, 0.225779, 0.249831, 0.295322, 0.386769, 0.579307, 0.989817", \
          "0.207222, 0.210767, 0.214134, 0.227166, 0.251223, 0.29673, 0.388189, 0.580736, 0.991276", \
          "0.211561, 0.21511, 0.218481, 0.231515, 0.255569, 0.301082, 0.392542, 0.585102, 0.99564", \
          "0.224116, 0.22767, 0.231028, 0.24406, 0.268129, 0.313637, 0.405111, 0.597662, 1.00823", \
          "0.255676, 0.259224, 0.262594, 0.275631, 0.299688, 0.345196, 0.436638, 0.629184, 1.03972", \
          "0.319234, 0.322791, 0.326168, 0.339226, 0.363294, 0.40882, 0.500282, 0.692769, 1.1033", \
          "0.373219, 0.376786, 0.380149, 0.393211, 0.4172, 0.462718, 0.554186, 0.746698, 1.15724", \
          "0.417521, 0.4211, 0.424486, 0.437607, 0.461726, 0.507135, 0.598305, 0.790809, 1.20137", \
          "0.568316, 0.571968, 0.575424, 0.588753, 0.613136, 0.658841, 0.750243, 0.942503, 1.35242" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0372941, 0.0403153, 0.0434249, 0.0558897, 0.0819527, 0.138971, 0.265782, 0.543025, 1.13909", \
          "0.0372876, 0.0403282, 0.0434323, 0.0558815, 0.0819794, 0.138992, 0.265821, 0.543086, 1.13914", \
          "0.0373094, 0.0403781, 0.0434343, 0.055896, 0.0819638, 0.138987, 0.265825, 0.543117, 1.13918", \
          "0.0372981, 0.0404067, 0.043416, 0.0558651, 0.0819696, 0.139023, 0.265844, 0.543122, 1.13919", \
          "0.0373264, 0.0403826, 0.0434875, 0.0559651, 0.0820067, 0.138983, 0.265848, 0.543115, 1.13922", \
          "0.0374468, 0.0405252, 0.0435884, 0.0561129, 0.0821134, 0.139093, 0.265865, 0.543149, 1.13923", \
          "0.037546, 0.0406443, 0.0435908, 0.0560306, 0.0822087, 0.139131, 0.265935, 0.54315, 1.13917", \
          "0.0378611, 0.0409792, 0.0439344, 0.0564791, 0.082447, 0.138945, 0.265604, 0.543041, 1.13928", \
          "0.038971, 0.042106, 0.045122, 0.057591, 0.083591, 0.13998, 0.26594, 0.542337, 1.13856" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.317179, 0.321537, 0.325631, 0.34104, 0.367488, 0.4111, 0.483053, 0.608553, 0.849649", \
          "0.320662, 0.325026, 0.32913, 0.344547, 0.370998, 0.414636, 0.4866, 0.612122, 0.85321", \
          "0.327468, 0.331853, 0.335958, 0.351396, 0.377878, 0.421539, 0.493546, 0.61911, 0.860249", \
          "0.340226, 0.344599, 0.348715, 0.364161, 0.390687, 0.434398, 0.506451, 0.632053, 0.873271", \
          "0.361149, 0.365514, 0.369621, 0.385089, 0.411607, 0.455348, 0.527432, 0.653067, 0.894317", \
          "0.387754, 0.392139, 0.396259, 0.411698, 0.438237, 0.481983, 0.554067, 0.679698, 0.92097", \
          "0.40626, 0.410568, 0.414635, 0.429975, 0.456415, 0.5001, 0.572092, 0.697688, 0.938916", \
          "0.421006, 0.425342, 0.429402, 0.444701, 0.470877, 0.514103, 0.585298, 0.710391, 0.951472", \
          "0.447336, 0.451681, 0.455788, 0.47116, 0.497613, 0.541143, 0.612827, 0.737716, 0.977474" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.4791, 0.6641, 1.5");
          index_2 ("0.0005, 0.000785, 0.00107, 0.00229, 0.004901, 0.01049, 0.02245, 0.04804, 0.1028");
          values ( \
          "0.0530661, 0.0558905, 0.0585816, 0.0688413, 0.0875085, 0.121499, 0.186513, 0.321627, 0.621499", \
          "0.0531072, 0.0559062, 0.058595, 0.068887, 0.087549, 0.121505, 0.186557, 0.321651, 0.621559", \
          "0.0531483, 0.0559617, 0.0586392, 0.0689356, 0.0876072, 0.121596, 0.186593, 0.321789, 0.621642", \
          "0.0531713, 0.0560148, 0.0586774, 0.0689779, 0.0876613, 0.12166, 0.186705, 0.321885, 0.621687", \
          "0.053203, 0.0560373, 0.0587119, 0.0690246, 0.0877363, 0.121689, 0.186778, 0.321928, 0.621813", \
          "0.053269, 0.056093, 0.0587783, 0.0690571, 0.0877559, 0.12178, 0.186823, 0.322037, 0.621855", \
          "0.0522718, 0.0551303, 0.0578628, 0.068256, 0.0872283, 0.121461, 0.186734, 0.321957, 0.6219", \
          "0.0524467, 0.0552233, 0.0579166, 0.0681227, 0.0866902, 0.120179, 0.185344, 0.320939, 0.621721", \
          "0.053002, 0.055794, 0.058485, 0.068847, 0.087597, 0.121473, 0.186497, 0.320646, 0.618456" \
          );
        }
      }
    }
  }
}
