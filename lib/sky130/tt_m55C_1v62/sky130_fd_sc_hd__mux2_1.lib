/* grazespan_sky130_fd_sc_hd__mux2_1_tt_m55C_1v62: written by `graze liberty sky130 tt_m55C_1v62 sky130_fd_sc_hd__mux2_1`, graze-span 0.1.0, from its own ngspice runs */
library ("grazespan_sky130_fd_sc_hd__mux2_1_tt_m55C_1v62") {
  /* model extrapolation: tt_m55C_1v62 lies at -55 C, outside the -40 C to 125 C over which the kit's device models are qualified */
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
  nom_voltage : 1.62;
  operating_conditions ("tt_m55C_1v62") {
    process : 1;
    temperature : -55;
    voltage : 1.62;
  }
  default_operating_conditions : "tt_m55C_1v62";
  voltage_map ("VPWR", 1.62);
  voltage_map ("VPB", 1.62);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("sky130_fd_sc_hd__mux2_1_delay") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
    index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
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
      capacitance : 0.00174245;
      rise_capacitance : 0.00174268;
      fall_capacitance : 0.00174222;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.00212871;
      rise_capacitance : 0.00212881;
      fall_capacitance : 0.0021286;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.00398667;
      rise_capacitance : 0.00398875;
      fall_capacitance : 0.00398459;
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.107549, 0.111413, 0.115118, 0.122736, 0.130006, 0.144963, 0.159373, 0.219386, 0.346134, 0.618396, 1.20499", \
          "0.110198, 0.114059, 0.117764, 0.125381, 0.132655, 0.147609, 0.162031, 0.222052, 0.348813, 0.621075, 1.20765", \
          "0.116217, 0.120083, 0.123788, 0.131405, 0.138672, 0.153624, 0.168033, 0.228069, 0.354861, 0.627129, 1.21371", \
          "0.129734, 0.133594, 0.137289, 0.144894, 0.152145, 0.16706, 0.181429, 0.241425, 0.368274, 0.640625, 1.22724", \
          "0.160335, 0.164167, 0.167849, 0.175408, 0.182627, 0.197478, 0.211802, 0.271678, 0.398579, 0.671161, 1.25795", \
          "0.22111, 0.225097, 0.228906, 0.236689, 0.244076, 0.259165, 0.273591, 0.333453, 0.460252, 0.732921, 1.31996", \
          "0.317639, 0.322013, 0.326137, 0.334443, 0.342218, 0.357802, 0.372554, 0.433029, 0.560538, 0.83316, 1.42022", \
          "0.397952, 0.402828, 0.407413, 0.416442, 0.424738, 0.441104, 0.456261, 0.517092, 0.644144, 0.91766, 1.50463", \
          "0.462344, 0.46779, 0.472821, 0.482742, 0.491681, 0.508947, 0.524669, 0.586153, 0.712929, 0.986031, 1.57373" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0358348, 0.0396925, 0.0435106, 0.0516741, 0.0598342, 0.0776091, 0.0956042, 0.175163, 0.350389, 0.730491, 1.55085", \
          "0.0358443, 0.0396892, 0.0435308, 0.0516725, 0.0598593, 0.0776204, 0.095586, 0.175154, 0.350391, 0.730486, 1.55084", \
          "0.0358458, 0.0397143, 0.0435012, 0.0517158, 0.0598682, 0.0776289, 0.0956107, 0.175172, 0.35039, 0.730504, 1.55085", \
          "0.0358646, 0.039725, 0.043517, 0.0517023, 0.0599011, 0.0776175, 0.0956233, 0.175161, 0.350394, 0.730511, 1.55085", \
          "0.0359452, 0.0398277, 0.043618, 0.0518703, 0.0600426, 0.0777612, 0.0956914, 0.175212, 0.350394, 0.730514, 1.55088", \
          "0.0381302, 0.0419429, 0.0457687, 0.0537782, 0.0618596, 0.0793159, 0.0969703, 0.17566, 0.350382, 0.730508, 1.55084", \
          "0.0440362, 0.047559, 0.0511696, 0.0588145, 0.0664788, 0.0833114, 0.100463, 0.178272, 0.351907, 0.731087, 1.55083", \
          "0.0514, 0.054755, 0.058144, 0.065267, 0.07253, 0.088335, 0.104811, 0.180181, 0.352829, 0.732289, 1.55144", \
          "0.058917, 0.062188, 0.065455, 0.072339, 0.079197, 0.094149, 0.109837, 0.182577, 0.353311, 0.733034, 1.55231" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.388094, 0.392469, 0.396495, 0.404334, 0.411326, 0.424449, 0.435834, 0.475132, 0.538724, 0.647926, 0.854222", \
          "0.389958, 0.394321, 0.398359, 0.406211, 0.4132, 0.42633, 0.437726, 0.477028, 0.540641, 0.649845, 0.856128", \
          "0.394171, 0.398517, 0.402549, 0.4104, 0.417411, 0.430556, 0.441922, 0.481249, 0.544881, 0.654074, 0.86038", \
          "0.406058, 0.410417, 0.414446, 0.422284, 0.429272, 0.442408, 0.453798, 0.493131, 0.556831, 0.666059, 0.872352", \
          "0.439314, 0.44366, 0.447686, 0.455511, 0.462484, 0.475595, 0.486965, 0.526221, 0.58973, 0.699037, 0.905331", \
          "0.522949, 0.52731, 0.531325, 0.539155, 0.546129, 0.559229, 0.570602, 0.60985, 0.67339, 0.782449, 0.988601", \
          "0.718993, 0.723374, 0.727369, 0.735186, 0.742161, 0.755218, 0.766583, 0.805777, 0.869364, 0.978631, 1.18459", \
          "0.942418, 0.946805, 0.950807, 0.958624, 0.965594, 0.978714, 0.990055, 1.02929, 1.09296, 1.20228, 1.40837", \
          "1.15628, 1.16103, 1.1654, 1.17391, 1.18134, 1.1953, 1.20727, 1.24801, 1.31267, 1.4225, 1.62873" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0533349, 0.0555798, 0.0577368, 0.0620716, 0.0664017, 0.0753916, 0.0840499, 0.118337, 0.176922, 0.285051, 0.52016", \
          "0.0533335, 0.0556056, 0.057743, 0.0620656, 0.0664009, 0.0753913, 0.0840501, 0.118324, 0.176924, 0.285067, 0.520155", \
          "0.0533366, 0.0556077, 0.0577499, 0.0620535, 0.066408, 0.0754027, 0.0840245, 0.118346, 0.176899, 0.285059, 0.520203", \
          "0.0533352, 0.0556099, 0.057759, 0.0620773, 0.0664112, 0.0754124, 0.0840675, 0.118346, 0.176917, 0.285114, 0.52028", \
          "0.0533684, 0.0556331, 0.0577599, 0.0621033, 0.06645, 0.0754475, 0.0840751, 0.118392, 0.176967, 0.285114, 0.520253", \
          "0.0534023, 0.0556511, 0.057844, 0.062147, 0.066471, 0.0755243, 0.084187, 0.118451, 0.177048, 0.285178, 0.520329", \
          "0.053491, 0.055789, 0.057886, 0.062302, 0.066703, 0.075759, 0.084457, 0.118751, 0.177165, 0.285315, 0.520319", \
          "0.056664, 0.058893, 0.061022, 0.065328, 0.069583, 0.078151, 0.086539, 0.120088, 0.178253, 0.286016, 0.520786", \
          "0.065589, 0.067935, 0.070176, 0.074631, 0.07888, 0.087344, 0.095653, 0.128332, 0.185189, 0.290385, 0.522581" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.1106, 0.114464, 0.118168, 0.125795, 0.133063, 0.148025, 0.162448, 0.222471, 0.349246, 0.621499, 1.20808", \
          "0.113193, 0.117061, 0.120766, 0.128388, 0.135662, 0.150621, 0.165041, 0.225088, 0.351876, 0.624138, 1.2107", \
          "0.119104, 0.122967, 0.12667, 0.134295, 0.141568, 0.156523, 0.170941, 0.231004, 0.357817, 0.63009, 1.21664", \
          "0.132435, 0.136302, 0.140006, 0.147613, 0.154869, 0.169794, 0.184182, 0.244184, 0.37106, 0.643428, 1.23003", \
          "0.162831, 0.166671, 0.170353, 0.177914, 0.185138, 0.199994, 0.214331, 0.274221, 0.401147, 0.673748, 1.26052", \
          "0.223828, 0.227825, 0.231647, 0.239458, 0.246871, 0.261983, 0.276413, 0.3363, 0.463114, 0.735786, 1.32284", \
          "0.320766, 0.325123, 0.329258, 0.337559, 0.34533, 0.360956, 0.375702, 0.436303, 0.56406, 0.8367, 1.42378", \
          "0.401529, 0.406434, 0.41097, 0.419995, 0.428302, 0.44465, 0.459817, 0.520717, 0.647947, 0.921806, 1.50872", \
          "0.466332, 0.471834, 0.476857, 0.486762, 0.4957, 0.512901, 0.52862, 0.590162, 0.717139, 0.990468, 1.57835" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0359141, 0.0397177, 0.0435662, 0.0516994, 0.0598725, 0.0776371, 0.0956161, 0.175175, 0.350406, 0.730527, 1.55087", \
          "0.0358757, 0.0397483, 0.0435319, 0.0517216, 0.0598961, 0.0776319, 0.0955896, 0.175172, 0.350423, 0.73053, 1.5509", \
          "0.0359117, 0.0397553, 0.0435372, 0.051747, 0.0599107, 0.0776138, 0.0956134, 0.175173, 0.350423, 0.730542, 1.5509", \
          "0.0359161, 0.0397641, 0.0435732, 0.0517632, 0.0598925, 0.0776492, 0.0956392, 0.175181, 0.350428, 0.730547, 1.55088", \
          "0.0360302, 0.0398597, 0.0436996, 0.0518922, 0.0600393, 0.0777545, 0.0956962, 0.175215, 0.350406, 0.730523, 1.55092", \
          "0.0383045, 0.0421016, 0.0458761, 0.0539248, 0.0620141, 0.0793973, 0.0970196, 0.175662, 0.350394, 0.730515, 1.55086", \
          "0.0440584, 0.0475824, 0.0512052, 0.0587939, 0.06654, 0.0834105, 0.100595, 0.178583, 0.35216, 0.731206, 1.55088", \
          "0.051414, 0.054719, 0.058136, 0.065219, 0.072536, 0.088384, 0.104809, 0.180251, 0.353278, 0.732677, 1.55151", \
          "0.058804, 0.062108, 0.065392, 0.072287, 0.07901, 0.094009, 0.109847, 0.182823, 0.353677, 0.733522, 1.55262" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.401612, 0.405989, 0.410016, 0.417864, 0.424845, 0.437972, 0.449355, 0.488646, 0.55222, 0.661382, 0.86778", \
          "0.403012, 0.407375, 0.411407, 0.419269, 0.426256, 0.439387, 0.450789, 0.490086, 0.553674, 0.662855, 0.869228", \
          "0.406423, 0.410789, 0.41482, 0.422655, 0.42966, 0.442803, 0.454186, 0.493505, 0.557115, 0.66628, 0.872669", \
          "0.417189, 0.421546, 0.425576, 0.433398, 0.44039, 0.453516, 0.464917, 0.504249, 0.567874, 0.677073, 0.883474", \
          "0.449174, 0.453538, 0.457557, 0.465367, 0.472346, 0.485443, 0.496812, 0.536053, 0.599575, 0.708782, 0.915176", \
          "0.531747, 0.536097, 0.54011, 0.547947, 0.554907, 0.568002, 0.579369, 0.618615, 0.682121, 0.791139, 0.997407", \
          "0.726927, 0.731262, 0.735258, 0.743065, 0.750031, 0.7631, 0.774446, 0.813647, 0.877207, 0.986448, 1.19245", \
          "0.949839, 0.954197, 0.958214, 0.966029, 0.973005, 0.986091, 0.997471, 1.03666, 1.10029, 1.20964, 1.41573", \
          "1.16362, 1.16843, 1.17273, 1.18121, 1.18871, 1.20256, 1.21461, 1.25526, 1.31986, 1.42968, 1.63594" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.053271, 0.0555181, 0.0576817, 0.0620056, 0.0662299, 0.0752113, 0.0838226, 0.118426, 0.177946, 0.286466, 0.520996", \
          "0.0532668, 0.0555464, 0.0576847, 0.0620177, 0.0662544, 0.0752128, 0.0838149, 0.118425, 0.177931, 0.286424, 0.521059", \
          "0.0532832, 0.0555385, 0.057687, 0.0620281, 0.0662584, 0.0752107, 0.0838344, 0.118447, 0.177941, 0.286439, 0.521058", \
          "0.0532911, 0.0555477, 0.0576992, 0.062023, 0.0662509, 0.0752279, 0.0838412, 0.118455, 0.177954, 0.286488, 0.520974", \
          "0.0532965, 0.055551, 0.0576966, 0.0620471, 0.0662826, 0.0752555, 0.0838546, 0.118448, 0.177971, 0.286479, 0.521128", \
          "0.0533653, 0.0555953, 0.0577723, 0.0620977, 0.0663526, 0.0753339, 0.0839336, 0.118579, 0.17806, 0.286551, 0.521111", \
          "0.053423, 0.055737, 0.057839, 0.062207, 0.066613, 0.075552, 0.084278, 0.118807, 0.178271, 0.286673, 0.521195", \
          "0.056378, 0.05863, 0.060691, 0.065176, 0.069341, 0.077952, 0.086149, 0.120158, 0.179222, 0.287256, 0.521437", \
          "0.065424, 0.067737, 0.06987, 0.074313, 0.078598, 0.087167, 0.095259, 0.128451, 0.186148, 0.291892, 0.523329" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.114016, 0.117667, 0.121182, 0.128467, 0.135486, 0.150084, 0.164296, 0.224154, 0.351074, 0.623515, 1.21025", \
          "0.11679, 0.120434, 0.123952, 0.131236, 0.138261, 0.152857, 0.167071, 0.226937, 0.353877, 0.626318, 1.21304", \
          "0.122746, 0.126397, 0.12991, 0.137195, 0.144208, 0.158813, 0.17303, 0.232906, 0.359872, 0.632325, 1.21905", \
          "0.135312, 0.138962, 0.142474, 0.14976, 0.156779, 0.171364, 0.185563, 0.245411, 0.37241, 0.644916, 1.23165", \
          "0.163034, 0.166663, 0.170173, 0.177427, 0.184427, 0.198962, 0.213119, 0.272881, 0.399911, 0.672568, 1.25943", \
          "0.220028, 0.223777, 0.227379, 0.234813, 0.241932, 0.256657, 0.270883, 0.330571, 0.457542, 0.730346, 1.31742", \
          "0.318858, 0.322869, 0.326681, 0.334473, 0.341833, 0.356876, 0.37132, 0.431448, 0.55903, 0.831887, 1.41907", \
          "0.405504, 0.409816, 0.413883, 0.42208, 0.429765, 0.445265, 0.459927, 0.520205, 0.647452, 0.921137, 1.50834", \
          "0.477688, 0.482318, 0.486667, 0.495349, 0.503366, 0.519366, 0.53438, 0.594927, 0.721983, 0.995363, 1.58323" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0338407, 0.0377212, 0.0415477, 0.049843, 0.0581082, 0.0761582, 0.0944689, 0.17488, 0.350419, 0.730533, 1.55091", \
          "0.033848, 0.0376708, 0.0415246, 0.0497967, 0.0581376, 0.0761606, 0.0944496, 0.17489, 0.350415, 0.730545, 1.5509", \
          "0.0338287, 0.0377093, 0.0415663, 0.0498507, 0.0581066, 0.0761873, 0.0944659, 0.174877, 0.350415, 0.73053, 1.55091", \
          "0.0338379, 0.0376906, 0.0415332, 0.0498469, 0.0581445, 0.0762042, 0.094473, 0.174892, 0.350423, 0.730548, 1.5509", \
          "0.0338686, 0.0377527, 0.0415667, 0.0498574, 0.0582097, 0.0762302, 0.0945044, 0.174898, 0.350424, 0.730556, 1.55091", \
          "0.0353732, 0.0392341, 0.0431079, 0.0513431, 0.0595929, 0.0774008, 0.0954517, 0.175206, 0.350469, 0.730553, 1.55092", \
          "0.0387759, 0.0425318, 0.0462621, 0.0543249, 0.0623954, 0.0799723, 0.0977899, 0.177099, 0.3518, 0.731093, 1.55097", \
          "0.042926, 0.046561, 0.050172, 0.057994, 0.065808, 0.082811, 0.100193, 0.178188, 0.352599, 0.73213, 1.55142", \
          "0.047344, 0.050913, 0.054391, 0.061975, 0.069488, 0.086029, 0.10295, 0.179552, 0.352767, 0.732845, 1.55223" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.425899, 0.430258, 0.434278, 0.442123, 0.449106, 0.462224, 0.473609, 0.512906, 0.576507, 0.685693, 0.891974", \
          "0.42698, 0.431342, 0.435374, 0.443212, 0.450206, 0.463337, 0.474742, 0.514043, 0.57766, 0.68686, 0.893101", \
          "0.43132, 0.435691, 0.439723, 0.447583, 0.454562, 0.467711, 0.479113, 0.518451, 0.582076, 0.691277, 0.897528", \
          "0.444458, 0.44882, 0.452852, 0.46069, 0.467683, 0.480815, 0.492225, 0.531602, 0.595267, 0.704462, 0.910747", \
          "0.478777, 0.483133, 0.48715, 0.494971, 0.501965, 0.515064, 0.526437, 0.565709, 0.62932, 0.738628, 0.944886", \
          "0.558749, 0.563099, 0.567112, 0.574938, 0.581923, 0.595025, 0.606418, 0.645693, 0.709241, 0.818446, 1.02474", \
          "0.74138, 0.745708, 0.749726, 0.757543, 0.764513, 0.77761, 0.788955, 0.828207, 0.891812, 1.0011, 1.20725", \
          "0.947292, 0.951632, 0.955713, 0.963517, 0.970561, 0.983654, 0.99505, 1.03434, 1.09808, 1.20747, 1.41361", \
          "1.14296, 1.14761, 1.15189, 1.16019, 1.16756, 1.18133, 1.19323, 1.23401, 1.29899, 1.40913, 1.6156" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0533314, 0.0556048, 0.0577325, 0.0620622, 0.0660932, 0.0740306, 0.0813272, 0.109202, 0.162097, 0.270414, 0.51094", \
          "0.0533313, 0.0555974, 0.0577493, 0.0620776, 0.0660981, 0.0740251, 0.0813114, 0.109187, 0.162094, 0.270421, 0.51099", \
          "0.0533368, 0.0555968, 0.0577297, 0.0620747, 0.0660855, 0.0740381, 0.0813203, 0.109186, 0.162102, 0.270445, 0.510942", \
          "0.0533305, 0.0555973, 0.0577605, 0.0620664, 0.0660806, 0.0740251, 0.081329, 0.109204, 0.162089, 0.27044, 0.510982", \
          "0.0533627, 0.0556367, 0.0577748, 0.0621075, 0.0661037, 0.0740543, 0.0813657, 0.109218, 0.162114, 0.270463, 0.51097", \
          "0.0534231, 0.0556644, 0.0578347, 0.0621329, 0.0661593, 0.0740865, 0.081415, 0.109301, 0.162218, 0.270488, 0.510989", \
          "0.053494, 0.055774, 0.057943, 0.062212, 0.066321, 0.074296, 0.081612, 0.109503, 0.162388, 0.270649, 0.511049", \
          "0.054263, 0.056567, 0.058599, 0.062975, 0.066874, 0.074886, 0.082143, 0.109993, 0.162725, 0.270815, 0.511152", \
          "0.058926, 0.061194, 0.063337, 0.067641, 0.071642, 0.079636, 0.086929, 0.114327, 0.166114, 0.27282, 0.512013" \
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
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.214036, 0.217695, 0.221213, 0.228504, 0.235518, 0.250081, 0.264257, 0.323974, 0.450814, 0.723324, 1.31025", \
          "0.215871, 0.219519, 0.223045, 0.230332, 0.237354, 0.25192, 0.266096, 0.325814, 0.452636, 0.725147, 1.31207", \
          "0.221901, 0.225557, 0.22908, 0.23636, 0.243379, 0.257951, 0.272129, 0.331839, 0.458683, 0.73119, 1.31811", \
          "0.238534, 0.242189, 0.245714, 0.253002, 0.260016, 0.27459, 0.288752, 0.3485, 0.47536, 0.747845, 1.33476", \
          "0.27898, 0.282636, 0.286157, 0.293447, 0.300461, 0.31502, 0.329186, 0.388899, 0.515767, 0.788282, 1.37515", \
          "0.371343, 0.375007, 0.378523, 0.385831, 0.392831, 0.407411, 0.421581, 0.481298, 0.608149, 0.880646, 1.46751", \
          "0.559397, 0.563057, 0.566599, 0.573889, 0.580941, 0.595505, 0.609659, 0.669361, 0.79627, 1.06878, 1.65559", \
          "0.739558, 0.743241, 0.746779, 0.754098, 0.76112, 0.775657, 0.789822, 0.849353, 0.976083, 1.24865, 1.83539", \
          "0.901317, 0.905011, 0.908574, 0.915915, 0.922956, 0.937539, 0.951709, 1.01127, 1.13797, 1.41034, 1.99713" \
          );
        }
        rise_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.034092, 0.0379353, 0.0417709, 0.0500064, 0.0582955, 0.0763448, 0.0945954, 0.174906, 0.350393, 0.730487, 1.55086", \
          "0.034094, 0.0379615, 0.0417932, 0.0500011, 0.0583299, 0.0763477, 0.0945912, 0.174915, 0.350383, 0.730507, 1.55085", \
          "0.0340924, 0.0379185, 0.0417754, 0.0500431, 0.0583086, 0.0763463, 0.0945679, 0.174915, 0.350378, 0.730486, 1.55088", \
          "0.0340795, 0.0379517, 0.0418004, 0.0500531, 0.0583507, 0.0763394, 0.0945871, 0.174917, 0.350387, 0.73048, 1.55083", \
          "0.0340887, 0.0379554, 0.0417854, 0.050081, 0.0583778, 0.0763651, 0.0945684, 0.174927, 0.350406, 0.730522, 1.55084", \
          "0.034081, 0.0379401, 0.0418327, 0.0500766, 0.0583637, 0.0763595, 0.0946259, 0.174945, 0.350417, 0.730521, 1.55087", \
          "0.034156, 0.037987, 0.041852, 0.05018, 0.058448, 0.0766, 0.094799, 0.175029, 0.350466, 0.730559, 1.5509", \
          "0.034453, 0.038259, 0.042084, 0.050354, 0.058629, 0.076651, 0.094783, 0.174808, 0.35021, 0.730537, 1.55091", \
          "0.034747, 0.038594, 0.042397, 0.050623, 0.058848, 0.076826, 0.095032, 0.17509, 0.349995, 0.730286, 1.55092" \
          );
        }
        cell_fall ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.403168, 0.407522, 0.411523, 0.419303, 0.426256, 0.439304, 0.450635, 0.489795, 0.553285, 0.662426, 0.868822", \
          "0.407693, 0.412055, 0.416062, 0.423873, 0.43083, 0.443896, 0.455237, 0.494408, 0.557886, 0.667037, 0.873423", \
          "0.415902, 0.42026, 0.424279, 0.432109, 0.43909, 0.452185, 0.463548, 0.502742, 0.566268, 0.675412, 0.881802", \
          "0.43025, 0.434611, 0.438635, 0.446468, 0.453453, 0.466555, 0.477948, 0.517191, 0.580746, 0.68992, 0.8963", \
          "0.456819, 0.461174, 0.465195, 0.473022, 0.479989, 0.49311, 0.504486, 0.54375, 0.607324, 0.716518, 0.922912", \
          "0.499747, 0.50409, 0.5081, 0.515922, 0.522898, 0.536008, 0.547387, 0.586646, 0.650215, 0.759427, 0.965773", \
          "0.569574, 0.573898, 0.577896, 0.585701, 0.592626, 0.60569, 0.617034, 0.656224, 0.719754, 0.828962, 1.03526", \
          "0.634242, 0.638517, 0.6425, 0.650211, 0.657114, 0.670099, 0.681331, 0.720235, 0.783193, 0.891436, 1.09668", \
          "0.685254, 0.689548, 0.693536, 0.701293, 0.708215, 0.721204, 0.732531, 0.77156, 0.834742, 0.943262, 1.14787" \
          );
        }
        fall_transition ("sky130_fd_sc_hd__mux2_1_delay") {
          index_1 ("0.005, 0.01129, 0.02551, 0.05762, 0.1302, 0.294, 0.6641, 1.082, 1.5");
          index_2 ("0.0005, 0.0007895, 0.001079, 0.001704, 0.00233, 0.003679, 0.005029, 0.01086, 0.02343, 0.05059, 0.1092");
          values ( \
          "0.0532696, 0.0555318, 0.0576901, 0.0620138, 0.0660356, 0.0739507, 0.0812758, 0.10915, 0.16202, 0.270352, 0.510862", \
          "0.0532756, 0.0555192, 0.0576913, 0.0620185, 0.0660379, 0.0739623, 0.0812616, 0.10914, 0.162043, 0.270337, 0.510837", \
          "0.0532796, 0.0555388, 0.057701, 0.0620154, 0.0660337, 0.0739561, 0.0812643, 0.109152, 0.162039, 0.270359, 0.510765", \
          "0.053284, 0.0555543, 0.0576871, 0.0620117, 0.0660227, 0.0739655, 0.0812675, 0.109181, 0.162067, 0.270334, 0.510838", \
          "0.053289, 0.0555837, 0.0577273, 0.0620394, 0.0660731, 0.0740148, 0.0812876, 0.109194, 0.162087, 0.270349, 0.510923", \
          "0.053364, 0.0556155, 0.0577712, 0.0620682, 0.0660921, 0.0740208, 0.0813389, 0.109232, 0.162102, 0.270415, 0.510883", \
          "0.052474, 0.054793, 0.056987, 0.061412, 0.065514, 0.073593, 0.08106, 0.109117, 0.162092, 0.27039, 0.510953", \
          "0.052523, 0.054836, 0.05696, 0.061308, 0.065331, 0.073232, 0.080432, 0.108192, 0.160535, 0.268318, 0.50957", \
          "0.052781, 0.055101, 0.05726, 0.061572, 0.065583, 0.073541, 0.080824, 0.108663, 0.161112, 0.2687, 0.508023" \
          );
        }
      }
    }
  }
}
